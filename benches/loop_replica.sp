REMLIM loop_replica: replica bias loop gain by a Tian probe at the replica's vtail pin
* ============================================================================
* loop_replica.sp           replica bias loop phase margin
* ============================================================================

.param fast=1 acq=0 quarter=0

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 0
vsn  sn   cm dc 0
rsp  sp   inp 50
rsn  sn   inn 50

* ----------------------------------------------------------------------------
* Top level, opened at the replica's vtail pin
* ----------------------------------------------------------------------------

* Instances and nets as in cells/remlim.spice, so that every chain tail
* loads vtail on the bias side of the probe; only xrep moves to vrep.
xbias   vdd 0 vtail nbias rout rtail gtail vtin remlim_bias
xrep    vdd 0 vrep fast quarter rout rtail remlim_replica

xfront  vdd 0 inp inn s1p s1n corp corn vtail vtin gtail nbias fast quarter remlim_front
cwti    vtin  0 20f
cwgt    gtail 0 20f
cw1p    s1p 0 5f
cw1n    s1n 0 5f
xgain2  vdd 0 s1p s1n s2p s2n vtail fast quarter remlim_gain w=24
xgain3  vdd 0 s2p s2n s3p s3n vtail fast quarter remlim_gain w=24
xgain4  vdd 0 s3p s3n s4p s4n vtail fast quarter remlim_gain w=24
xbuffer vdd 0 s4p s4n outp outn vtail fast quarter remlim_buffer w=24

xoffset vdd 0 outp outn corp corn nbias fast quarter acq remlim_offset

clp  outp 0 50f
cln  outn 0 50f

* ----------------------------------------------------------------------------
* Tian probe
* ----------------------------------------------------------------------------

* vprb drives the forward side (vrep) against the return side (vtail);
* iprb injects into the return side
vprb vrep vtail dc 0 ac 1
iprb 0    vtail dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_v = v(vtail)
let headroom_gate_v = v(xbias.oout)
let clamp_gate_v = v(xbias.cm)
let swing_v = v(vdd)-v(rout)
print vtail_v headroom_gate_v clamp_gate_v swing_v

* voltage injection
ac dec 40 1 10G

* current injection
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 40 1 10G

let v_return = ac1.v(vtail)
let v_forward = ac1.v(vrep)
let i_forward = -i(vprb)
let i_return = -i(vprb) - 1
wrdata loop.dat v_return v_forward i_return i_forward
.endc
.end
