REMLIM acquire: residual offset when ready rises, from an uncorrected +-15 mV offset, with and without a mode change
* ============================================================================
* acquire.sp                offset acquisition from an uncorrected offset
* ============================================================================
*
* The chain starts with the offset loop's capacitors at no correction
* (corp = corn = 0.70 V) and a DC difference of 15 mV at the pins, which
* stands for a raw input offset of 3 sigma. Both pins are driven as
* remlim_ctrl will drive them, through kit inverters, and the counts are
* remlim_ctrl's defaults.
*
* Without a mode change (change = 0) acq rises at 10 ns, as after the
* power-up wait, and stays high for the mode's acquisition count. With a
* mode change (change = 1) the chain starts in the other mode, the mode pin
* switches at 10 ns, and acq follows after the settle wait. ready rises as
* acq falls. The residual is judged then and again 300 ns later, after the
* bias has settled. residual_mv is the input-referred offset left, the
* worst of every case and sign: the output difference over the mid-band
* gain.

.param fast=1 acq=0 quarter=0
.param change=0
.param period=10n settle=12
.param acquire_fast=16 acquire_low_power=16

.param cycles={fast==1?acquire_fast:acquire_low_power}
.param t_acq={10n+change*settle*period}
.param t_ready={t_acq+cycles*period}
.param t_late={t_ready+300n}

.include ../cells/remlim.spice

vdd  vdd  0 {vdd}

vfc  fast_req 0 pwl(0 {(1-abs(fast-change))*vdd} 10n {(1-abs(fast-change))*vdd} 10.1n {(1-fast)*vdd})
vac  acq_req  0 pwl(0 {vdd} {t_acq} {vdd} {t_acq+0.1n} 0 {t_ready} 0 {t_ready+0.1n} {vdd})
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

.csparam t_ready = {t_ready}
.csparam t_late  = {t_late}

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.corp) v(xdut.corn) v(acq) v(xdut.vtail) v(xdut.gtail)

* ----------------------------------------------------------------------------
* Settled chain in the final mode
* ----------------------------------------------------------------------------

* mid-band gain at the corrected operating point
op
let vtail_op = v(xdut.vtail)
let gtail_op = v(xdut.gtail)
set vtail_op = "$&vtail_op"
set gtail_op = "$&gtail_op"
ac lin 3 100meg 102meg
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac gain_mid find gain at=100meg
set gain_mid = "$&gain_mid"

* ----------------------------------------------------------------------------
* Acquisition without a mode change
* ----------------------------------------------------------------------------

let judge = t_ready + 0.2n
let stop = t_ready + 30n
set judge = "$&judge"
set stop = "$&stop"
tran 0.2n $stop
let vout = v(outp)-v(outn)
meas tran vout_pos find vout at=$judge
meas tran corr_pos find v(xdut.corp) at=$judge
let res_pos = vout_pos/$gain_mid*1000
set res_pos = "$&res_pos"

* then the other sign
alter vsp dc = -15m
alter vsn dc = 15m
tran 0.2n $stop
let vout = v(outp)-v(outn)
meas tran vout_neg find vout at=$judge
let res_neg = vout_neg/$gain_mid*1000
set res_neg = "$&res_neg"

* ----------------------------------------------------------------------------
* Acquisition after a mode change
* ----------------------------------------------------------------------------

alterparam change = 1
reset
let judge = t_ready + 0.2n
let late = t_late
let stop = t_late + 10n
let ready_ns = t_ready*1e9
set judge = "$&judge"
set late = "$&late"
set stop = "$&stop"
set ready_ns = "$&ready_ns"
set offset_p = ( 15m  -15m )
set offset_n = ( -15m 15m  )
foreach s 1 2
  alter vsp dc = $offset_p[$s]
  alter vsn dc = $offset_n[$s]
  tran 0.2n $stop
  let vout = v(outp)-v(outn)
  meas tran vout_ready find vout at=$judge
  meas tran vout_settled find vout at=$late
  meas tran vtail_ready find v(xdut.vtail) at=$judge
  meas tran gtail_ready find v(xdut.gtail) at=$judge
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
let change_ready_ns = $ready_ns
print residual_pos_mv residual_neg_mv change_pos_ready_mv change_neg_ready_mv
print change_pos_settled_mv change_neg_settled_mv change_vtail_ready_pct change_gtail_ready_pct
print change_ready_ns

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
