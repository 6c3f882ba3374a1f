REMLIM acquire with data: residual offset at ready after a mode change, 25 mVppd PRBS7 at the new rate
* ============================================================================
* acquire_data.sp           offset acquisition through a mode change
* ============================================================================
*
* Modes are numbered 0 (low power), 1 (quarter rate) and 2 (fast). The
* chain starts settled in mode_from with a DC difference of 15 mV at the
* pins and the correction that this mode's loop left for it. The mode pins
* move to mode_to at 10 ns, and remlim_ctrl's sequence follows: the 12-cycle
* wait, acq high for the new mode's acquisition count (its own count after
* quarter mode), ready as acq falls.
* Data at the new mode's rate is present from 1 ns on.
*
* With uncorrected = 1 the chain runs in mode_to throughout, as after reset
* into that mode: the correction starts at its centre (corp = corn =
* 0.70 V), acq rises at 10 ns with the bias settled, as at the end of the
* power-up wait, and stays high for mode_to's count. mode_from is ignored.
*
* The residual is the pin difference that the correction at ready leaves
* uncancelled: the correction's distance from the settled correction of
* mode_to for the same offset, over the correction's slope there. Both
* come from a DC sweep of the offset in mode_to without data.

.param mode_from=2 mode_to=0 sign=1 uncorrected=0
.param amp=25m offset=15m
.param period=10n settle=12
.param acquire_fast=16 acquire_low_power=16 acquire_quarter=120 acquire_after_quarter=64

* Largest time steps: the residual is a slow figure, and 2 ps into fast
* mode and 5 ps into low-power mode moved it by less than 0.01 mV.
.param step_fast=5p step_low_power=20p step_quarter=40p

* the acquisition counts are remlim_ctrl's defaults
.param origin={uncorrected==1?mode_to:mode_from}
.param cycles={mode_to==1?acquire_quarter:(origin==1?acquire_after_quarter:(mode_to==2?acquire_fast:acquire_low_power))}
.param t_switch=10n
.param t_acq={t_switch+(1-uncorrected)*settle*period}
.param t_ready={t_acq+cycles*period}

.include ../cells/remlim.spice
.include acquire_6g.inc
.include acquire_2g5.inc
.include acquire_1g25.inc

vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Mode and acq pins, through kit inverters as remlim_ctrl drives them
* ----------------------------------------------------------------------------

vfr  fast_req 0 pwl(0 {(origin == 2 ? 0 : 1)*vdd} {t_switch} {(origin == 2 ? 0 : 1)*vdd}
+                   {t_switch+0.1n} {(mode_to == 2 ? 0 : 1)*vdd})
vqr  qrt_req  0 pwl(0 {(origin == 1 ? 0 : 1)*vdd} {t_switch} {(origin == 1 ? 0 : 1)*vdd}
+                   {t_switch+0.1n} {(mode_to == 1 ? 0 : 1)*vdd})
vac  acq_req  0 pwl(0 {vdd} {t_acq} {vdd} {t_acq+0.1n} 0 {t_ready} 0 {t_ready+0.1n} {vdd})
xif  fast    fast_req vdd 0 sg13g2_inv_1
xiq  quarter qrt_req  vdd 0 sg13g2_inv_1
xia  acq     acq_req  vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Offset and data at the new rate
* ----------------------------------------------------------------------------

* ngspice pastes a brace expression into a B source without parentheses,
* so the selectors are parameters
.param pick_fast={mode_to==2?1:0} pick_quarter={mode_to==1?1:0} pick_lp={mode_to==0?1:0}
bsel bits 0 v = pick_fast*v(bits_fast) + pick_quarter*v(bits_quarter) + pick_lp*v(bits_lp)

* the open source's difference is twice that at the pins
vcm  cm   0  {vdd-0.1}
vos  os   0  dc {sign*offset}
eosp osp  cm os 0 1
eosn osn  cm os 0 -1
esp  sp   osp bits 0 {amp/2}
esn  sn   osn bits 0 {-amp/2}
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

* The transient starts from the old mode's settled correction, which the
* control script finds first. Held there, the operating point converges
* everywhere; the loop closed, it fell to a wrong state at slow_cold in
* quarter mode.
.param corp_old=0.7 corn_old=0.7
.ic v(xdut.corp)={corp_old} v(xdut.corn)={corn_old}

.csparam t_ready = {t_ready}
.csparam from_centre = {uncorrected}
.csparam old_mode = {mode_from}
.csparam new_mode = {mode_to}
.csparam pin_offset = {sign*offset}
.csparam offset_step = {sign*offset/15}
.csparam fine={mode_to==2?step_fast:(mode_to==1?step_quarter:step_low_power)}

.control
set num_threads=1
save v(xdut.corp) v(xdut.corn) v(inp) v(inn) v(fast) v(quarter) v(acq) v(bits)

* ----------------------------------------------------------------------------
* Settled correction and its slope in the new mode
* ----------------------------------------------------------------------------

* The operating point with the full offset does not converge at slow_cold
* in quarter mode, so the offset is stepped up from zero, first in the old
* mode and then with the pins held in the new mode from the start.
if from_centre > 0
  set corp_old = 0.7
  set corn_old = 0.7
else
  dc vos 0 $&pin_offset $&offset_step
  let last = length(v(inp)) - 1
  let corp_old = v(xdut.corp)[last]
  let corn_old = v(xdut.corn)[last]
  set corp_old = "$&corp_old"
  set corn_old = "$&corn_old"
end

set old_mode = "$&old_mode"
alterparam mode_from = $&new_mode
reset
dc vos 0 $&pin_offset $&offset_step
let pins = v(inp)-v(inn)
let corr = v(xdut.corp)-v(xdut.corn)
let last = length(corr) - 1
let slope = (corr[last] - corr[0])/(pins[last] - pins[0])
let settled = corr[last]
set slope = "$&slope"
set corr_settled = "$&settled"

* ----------------------------------------------------------------------------
* Acquisition from the old mode's correction
* ----------------------------------------------------------------------------

alterparam mode_from = $old_mode
alterparam corp_old = $corp_old
alterparam corn_old = $corn_old
reset
let stop = t_ready + 0.5n
tran $&fine $&stop 0 $&fine
let corr = v(xdut.corp)-v(xdut.corn)
meas tran corr_ready find corr at=$&t_ready
meas tran corr_start find corr at=5n
let corr_old = $corp_old - $corn_old
print corr_old
let residual_mv = ($corr_settled - corr_ready)/$slope*1000
let start_mv = ($corr_settled - corr_start)/$slope*1000
let slope_v_per_mv = $slope/1000
let ready_ns = t_ready*1e9
print residual_mv start_mv slope_v_per_mv ready_ns
meas tran bits_min min v(bits)
meas tran bits_max max v(bits)
rusage time
.endc
.end
