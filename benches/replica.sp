REMLIM replica: replica swing and tail headroom against the chain stages
* ============================================================================
* replica.sp                replica and stage tail operating point
* ============================================================================

.param fast=1 acq=0 quarter=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

vcm  cm   0 {vdd-0.1}
rsp  cm   inp 50
rsn  cm   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1

op

* ----------------------------------------------------------------------------
* Replica and its loops
* ----------------------------------------------------------------------------

let vdd_v      = v(vdd)
let swing_v    = 2*(v(vdd) - v(xdut.rout))
let tail_vds_v = v(xdut.rtail)
let vtail_v    = v(xdut.vtail)
let vclamp_v   = v(xdut.xbias.vclamp)
let vhr_v      = v(xdut.xbias.vhr)
let iref_ua    = @n.xdut.xbias.xr1.nsg13_lv_nmos[ids]*1e6
print swing_v tail_vds_v vtail_v vclamp_v vhr_v iref_ua

* gates of the two steal devices, the bound loop's is the higher
let steal_head_v  = v(xdut.xbias.oout)
let steal_clamp_v = v(xdut.xbias.cm)
print steal_head_v steal_clamp_v

* ----------------------------------------------------------------------------
* Chain stages
* ----------------------------------------------------------------------------

let tail_vds_input  = v(xdut.xfront.itail)
let tail_vds_gain1  = v(xdut.gtail)
let tail_vds_gain2  = v(xdut.xgain2.tail)
let tail_vds_gain3  = v(xdut.xgain3.tail)
let tail_vds_gain4  = v(xdut.xgain4.tail)
let tail_vds_buffer = v(xdut.xbuffer.tail)
print tail_vds_input tail_vds_gain1 tail_vds_gain2 tail_vds_gain3 tail_vds_gain4 tail_vds_buffer

* output common mode of each stage against the replica's
let cm_err_input_mv  = ((v(xdut.xfront.in_p)+v(xdut.xfront.in_n))/2 - v(xdut.rout))*1e3
let cm_err_gain1_mv  = ((v(xdut.s1p)+v(xdut.s1n))/2 - v(xdut.rout))*1e3
let cm_err_gain4_mv  = ((v(xdut.s4p)+v(xdut.s4n))/2 - v(xdut.rout))*1e3
let cm_err_buffer_mv = ((v(outp)+v(outn))/2 - v(xdut.rout))*1e3
print cm_err_input_mv cm_err_gain1_mv cm_err_gain4_mv cm_err_buffer_mv

let idd_ma = -i(vdd)*1e3
print idd_ma
.endc
.end
