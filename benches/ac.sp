REMLIM ac: small-signal gain, bandwidth, peaking and low corner, loop closed
* ============================================================================
* ac.sp                     chain AC response with the offset loop closed
* ============================================================================

.param fast=1 acq=0 quarter=0 cm_below=0.1
.include ../cells/remlim.spice

* supply and mode pins
vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

* 50 ohm differential source, common mode cm_below under vdd (0 to 0.15 V)
vcm  cm   0 {vdd-cm_below}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac -0.5
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

* sampler input capacitance
clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_op = v(xdut.vtail)
let outcm_op = (v(outp)+v(outn))/2
print vtail_op outcm_op
ac dec 40 1k 30G
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
wrdata ac.dat gain
.endc
.end
