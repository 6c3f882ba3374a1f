REMLIM eye_quarter: 25 mVppd PRBS7 at 1.25 Gb/s in quarter mode, eye opening and power
* ============================================================================
* eye_quarter.sp            1.25 Gb/s eye and supply power
* ============================================================================

.param fast=0 acq=0 quarter=1 amp=25m
.include ../cells/remlim.spice
.include prbs7_1g25.inc

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

* amplitude is the differential peak-to-peak at the pins, half the open
* source's because of the 100 ohm termination
vcm  cm   0 {vdd-0.1}
esp  sp   cm bits_quarter 0 {amp/2}
esn  sn   cm bits_quarter 0 {-amp/2}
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
* The 30 ps edges set the steps where they fall. Between them a 100 ps
* limit moves the eye by 1 mV and the power by 0.01 % against 10 ps (typ).
tran 5p 206n 0 100p
meas tran idd_avg avg i(vdd) from=14n to=205n
meas tran vsup avg v(vdd) from=14n to=205n
let power_mw = -idd_avg*vsup*1000
print power_mw
let vout = v(outp)-v(outn)
linearize vout
wrdata eye_quarter.dat vout
.endc
.end
