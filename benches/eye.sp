REMLIM eye: 25 mVppd PRBS7 at 6 Gb/s in fast mode, eye opening and power
* ============================================================================
* eye.sp                    6 Gb/s eye and supply power
* ============================================================================

.param fast=1 acq=0 quarter=0 amp=25m
.include ../cells/remlim.spice
.include prbs7_6g.inc

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

* amplitude is the differential peak-to-peak at the pins, half the open
* source's because of the 100 ohm termination
vcm  cm   0 {vdd-0.1}
esp  sp   cm bits_fast 0 {amp/2}
esn  sn   cm bits_fast 0 {-amp/2}
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_op = v(xdut.vtail)
print vtail_op
tran 2p 44n 0 5p
meas tran idd_avg avg i(vdd) from=4n to=43n
meas tran vsup avg v(vdd) from=4n to=43n
let power_mw = -idd_avg*vsup*1000
print power_mw
let vout = v(outp)-v(outn)
linearize vout
wrdata eye.dat vout
.endc
.end
