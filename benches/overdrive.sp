REMLIM overdrive: 1 Vppd PRBS7 at 6 Gb/s in fast mode, output swing and stage headroom
* ============================================================================
* overdrive.sp              output swing and tail headroom under full overdrive
* ============================================================================

.param fast=1 acq=0 quarter=0 amp=1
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
save outp outn inp inn xdut.vtail xdut.rout xdut.rtail
save xdut.xfront.itail xdut.gtail xdut.xgain2.tail xdut.xgain3.tail
save xdut.xgain4.tail xdut.xbuffer.tail

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let vtail_op = v(xdut.vtail)
let outcm_op = (v(outp)+v(outn))/2
let itail_op = v(xdut.xfront.itail)
print vtail_op outcm_op itail_op

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

tran 2p 44n 0 5p

* after the first 3 ns of pattern, as in the eye window
let outcm = (v(outp)+v(outn))/2
meas tran outcm_min min outcm from=4n to=44n
meas tran outcm_max max outcm from=4n to=44n
meas tran vtail_min min v(xdut.vtail) from=4n to=44n
meas tran vtail_max max v(xdut.vtail) from=4n to=44n
meas tran tail_min_replica min v(xdut.rtail) from=4n to=44n

meas tran tail_min_input  min v(xdut.xfront.itail) from=4n to=44n
meas tran tail_min_gain1  min v(xdut.gtail) from=4n to=44n
meas tran tail_min_gain2  min v(xdut.xgain2.tail)  from=4n to=44n
meas tran tail_min_gain3  min v(xdut.xgain3.tail)  from=4n to=44n
meas tran tail_min_gain4  min v(xdut.xgain4.tail)  from=4n to=44n
meas tran tail_min_buffer min v(xdut.xbuffer.tail) from=4n to=44n

let vout = v(outp)-v(outn)
meas tran swing_max max vout from=4n to=44n
meas tran swing_min min vout from=4n to=44n
let swing_ppd = swing_max - swing_min
print swing_ppd

linearize vout
wrdata overdrive.dat vout
.endc
.end
