REMLIM acquire: residual offset when ready rises, from an uncorrected +-15 mV offset, with and without a mode change
* ============================================================================
* acquire.sp                offset acquisition from an uncorrected offset
* ============================================================================
*
* The chain starts with the offset loop's capacitors at no correction
* (corp = corn = 0.70 V) and a DC difference of 15 mV at the pins, which
* stands for a raw input offset of 3 sigma. Both pins are driven as
* remlim_ctrl will drive them, through kit inverters.
*
* Without a mode change (change = 0) acq is high for 16 cycles of 10 ns
* after a 1-cycle wait and ready rises as acq falls, at 170 ns. With a mode
* change (change = 1) the chain starts in the other mode, the mode pin
* switches at 10 ns, acq follows after the 4-cycle wait and ready rises at
* 210 ns. remlim_ctrl waits 12 cycles; the bench keeps the first plan's 4,
* which leaves the bias less time to settle before acq than the logic does. The residual is judged then and again at 510 ns, after the bias
* has settled. residual_mv is the input-referred offset left, the worst of
* every case and sign: the output difference over the mid-band gain.

.param fast=1 acq=0 quarter=0
.param change=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}

vfc  fast_req 0 pwl(0 {(1-abs(fast-change))*vdd} 10n {(1-abs(fast-change))*vdd} 10.1n {(1-fast)*vdd})
vac  acq_req  0 pwl(0 {vdd} {10e-9+40e-9*change} {vdd} {10.1e-9+40e-9*change} 0
+                   {170e-9+40e-9*change} 0 {170.1e-9+40e-9*change} {vdd})
xif  fast fast_req vdd 0 sg13g2_inv_1
xia  acq  acq_req  vdd 0 sg13g2_inv_1
vqtr quarter 0 {quarter*vdd}

* the open source's difference is twice that at the pins
vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 15m ac 0.5
vsn  sn   cm dc -15m ac -0.5
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.ic v(xdut.corp)=0.7 v(xdut.corn)=0.7

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.corp) v(xdut.corn) v(acq) v(xdut.vtail) v(xdut.xfront.gtail)

* ----------------------------------------------------------------------------
* Settled chain in the final mode
* ----------------------------------------------------------------------------

* mid-band gain at the corrected operating point
op
let vtail_op = v(xdut.vtail)
let gtail_op = v(xdut.xfront.gtail)
set vtail_op = "$&vtail_op"
set gtail_op = "$&gtail_op"
ac lin 3 100meg 102meg
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac gain_mid find gain at=100meg
set gain_mid = "$&gain_mid"

* ----------------------------------------------------------------------------
* Acquisition without a mode change
* ----------------------------------------------------------------------------

tran 0.2n 200n
let vout = v(outp)-v(outn)
meas tran vout_pos find vout at=170.2n
meas tran corr_pos find v(xdut.corp) at=170.2n
let res_pos = vout_pos/$gain_mid*1000
set res_pos = "$&res_pos"

* then the other sign
alter vsp dc = -15m
alter vsn dc = 15m
tran 0.2n 200n
let vout = v(outp)-v(outn)
meas tran vout_neg find vout at=170.2n
let res_neg = vout_neg/$gain_mid*1000
set res_neg = "$&res_neg"

* ----------------------------------------------------------------------------
* Acquisition after a mode change
* ----------------------------------------------------------------------------

alterparam change = 1
reset
set offset_p = ( 15m  -15m )
set offset_n = ( -15m 15m  )
foreach s 1 2
  alter vsp dc = $offset_p[$s]
  alter vsn dc = $offset_n[$s]
  tran 0.2n 520n
  let vout = v(outp)-v(outn)
  meas tran vout_ready find vout at=210.2n
  meas tran vout_settled find vout at=510n
  meas tran vtail_ready find v(xdut.vtail) at=210.2n
  meas tran gtail_ready find v(xdut.xfront.gtail) at=210.2n
  let res_ready = vout_ready/$gain_mid*1000
  let res_settled = vout_settled/$gain_mid*1000
  let tail_ready = (vtail_ready/$vtail_op - 1)*100
  let gate_ready = (gtail_ready/$gtail_op - 1)*100
  set res_ready_$s = "$&res_ready"
  set res_settled_$s = "$&res_settled"
  set vtail_ready_$s = "$&tail_ready"
  set gtail_ready_$s = "$&gate_ready"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let residual_pos_mv = $res_pos
let residual_neg_mv = $res_neg
let change_pos_ready_mv = $res_ready_1
let change_neg_ready_mv = $res_ready_2
let change_pos_settled_mv = $res_settled_1
let change_neg_settled_mv = $res_settled_2
let change_vtail_ready_pct = $vtail_ready_1
let change_gtail_ready_pct = $gtail_ready_1
print residual_pos_mv residual_neg_mv change_pos_ready_mv change_neg_ready_mv
print change_pos_settled_mv change_neg_settled_mv change_vtail_ready_pct change_gtail_ready_pct

let residual_mv = residual_pos_mv
if abs(residual_neg_mv) > abs(residual_mv)
  let residual_mv = residual_neg_mv
end
if abs(change_pos_ready_mv) > abs(residual_mv)
  let residual_mv = change_pos_ready_mv
end
if abs(change_neg_ready_mv) > abs(residual_mv)
  let residual_mv = change_neg_ready_mv
end
if abs(change_pos_settled_mv) > abs(residual_mv)
  let residual_mv = change_pos_settled_mv
end
if abs(change_neg_settled_mv) > abs(residual_mv)
  let residual_mv = change_neg_settled_mv
end
print residual_mv
.endc
.end
