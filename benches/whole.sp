REMLIM whole: 6 Gb/s fast mode, mode change with acquisition, 2.5 Gb/s low-power mode
* ============================================================================
* whole.sp                  whole circuit through a mode change
* ============================================================================

.param fast=1 acq=0 amp=25m
.include ../cells/remlim.spice
.include prbs7_6g.inc
.include prbs7_2g5.inc

vdd  vdd  0 {vdd}

* mode pins as remlim_ctrl will drive them, through kit inverters: fast
* falls at 45 ns, acq is high for 16 cycles of 10 ns after a 4-cycle wait
vfc  fast_req 0 pwl(0 {(1-fast)*vdd} 45n {(1-fast)*vdd} 45.1n {vdd})
vac  acq_req  0 pwl(0 {(1-acq)*vdd} 85n {(1-acq)*vdd} 85.1n 0 245n 0 245.1n {vdd})
xif  fast fast_req vdd 0 sg13g2_inv_1
xia  acq  acq_req  vdd 0 sg13g2_inv_1

* 6 Gb/s bits until the mode change, 2.5 Gb/s bits from 250 ns
bsel bits 0 v = time < 150n ? v(bits_fast) : v(bits_lp)
vcm  cm   0 {vdd-0.1}
esp  sp   cm bits 0 {amp/2}
esn  sn   cm bits 0 {-amp/2}
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_op = v(xdut.vtail)
print vtail_op
tran 2p 355n 0 5p
let vout = v(outp)-v(outn)
linearize vout
wrdata whole.dat vout
rusage time
.endc
.end
