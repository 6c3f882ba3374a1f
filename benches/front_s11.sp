REMLIM front_s11: differential input reflection of the drawn front end against 100 ohm
* ============================================================================
* front_s11.sp              input return loss of the front end alone
* ============================================================================

.param fast=1 quarter=0
.include ../cells/remlim_bias.spice
.include ../cells/remlim_replica.spice
.include ../cells/remlim_gain.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}

* ----------------------------------------------------------------------------
* Bias, correction inputs and the next stage
* ----------------------------------------------------------------------------

xbias vdd 0 vtail nbias rout rtail gtail vtin remlim_bias
xrep  vdd 0 vtail fast quarter rout rtail remlim_replica

* The integrator's outputs rest at 0.70 V with no correction. Each is held
* there through about 20 kohm and a 2.5 pF integrating capacitor.
vcor  cor  0    0.70
xrcp  cor  corp 0 rppd w=0.5u l=38u
xrcn  cor  corn 0 rppd w=0.5u l=38u
xccp  corp 0    cap_cmim w=41u l=41u
xccn  corn 0    cap_cmim w=41u l=41u

xdut  vdd 0 inp inn s1p s1n corp corn vtail vtin gtail nbias fast quarter remlim_front
cwti  vtin  0 20f
cwgt  gtail 0 20f

* the next stage, and one after it to give it its working gain
xnext vdd 0 s1p s1n s2p s2n vtail fast quarter remlim_gain w=24
xlast vdd 0 s2p s2n s3p s3n vtail fast quarter remlim_gain w=24

* ----------------------------------------------------------------------------
* 50 ohm differential source, common mode 0.1 V below vdd
* ----------------------------------------------------------------------------

vcm  cm   0  {vdd-0.1}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac 0.5 180
rsp  sp   inp 50
rsn  sn   inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_v = v(vtail)
let in_cm_v = (v(inp)+v(inn))/2
print vtail_v in_cm_v

* differential impedance at the pins, from the source currents
ac dec 40 1meg 10g
let zin = (v(inp)-v(inn))/((i(vsn)-i(vsp))/2)
wrdata s11.dat zin
.endc
.end
