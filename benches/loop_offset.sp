REMLIM loop_offset: offset loop gain by a differential Tian probe on corp and corn
* ============================================================================
* loop_offset.sp            offset loop phase margin and DC loop gain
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
* Top level, opened between xoffset and xfront
* ----------------------------------------------------------------------------

* Instances and nets as in cells/remlim.spice, except that xoffset drives
* corp_r and corn_r and the correction gates in xfront sit on corp_f and corn_f.
xbias   vdd 0 vtail nbias rout rtail gtail vtin remlim_bias
xrep    vdd 0 vtail fast quarter rout rtail remlim_replica

xfront  vdd 0 inp inn s1p s1n corp_f corn_f vtail vtin gtail nbias fast quarter remlim_front
cwti    vtin  0 20f
cwgt    gtail 0 20f
cw1p    s1p 0 5f
cw1n    s1n 0 5f
xgain2  vdd 0 s1p s1n s2p s2n vtail fast quarter remlim_gain w=24
xgain3  vdd 0 s2p s2n s3p s3n vtail fast quarter remlim_gain w=24
xgain4  vdd 0 s3p s3n s4p s4n vtail fast quarter remlim_gain w=24
xbuffer vdd 0 s4p s4n outp outn vtail fast quarter remlim_buffer w=24

xoffset vdd 0 outp outn corp_r corn_r nbias fast quarter acq remlim_offset

clp  outp 0 50f
cln  outn 0 50f

* ----------------------------------------------------------------------------
* Differential Tian probe
* ----------------------------------------------------------------------------

* anti-phase halves on the two lines, so only the differential loop is driven
vprp corp_f corp_r dc 0 ac 0.5
vprn corn_f corn_r dc 0 ac 0.5 180
iprp 0      corp_r dc 0 ac 0
iprn 0      corn_r dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let corr_v = v(corp_r)-v(corn_r)
let corr_cm_v = (v(corp_r)+v(corn_r))/2
let vout_mv = (v(outp)-v(outn))*1000
print corr_v corr_cm_v vout_mv

* voltage injection
ac dec 40 1 1G

* current injection
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = 0.5
ac dec 40 1 1G

* the injected differential current is 0.5 - (-0.5) = 1
let v_return = ac1.v(corp_r) - ac1.v(corn_r)
let v_forward = ac1.v(corp_f) - ac1.v(corn_f)
let i_forward = i(vprn) - i(vprp)
let i_return = i(vprn) - i(vprp) - 1
wrdata loop.dat v_return v_forward i_return i_forward
.endc
.end
