REMLIM offset: input-referred offset after cancellation, loop closed
* ============================================================================
* offset.sp                 residual offset at the operating point
* ============================================================================

.param fast=1 acq=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vacq acq  0 {acq*vdd}

vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac -0.5
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
op
let vout_mv = (v(outp)-v(outn))*1000
let corr_v = v(xdut.corp)-v(xdut.corn)
let corr_cm_v = (v(xdut.corp)+v(xdut.corn))/2
print vout_mv corr_v corr_cm_v
set vout_mv = "$&vout_mv"

* mid-band gain refers the residual output offset to the pins
ac lin 3 100meg 102meg
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac gain_mid find gain at=100meg
let offset_mv = $vout_mv/gain_mid
print gain_mid offset_mv
.endc
.end
