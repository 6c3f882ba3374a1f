REMLIM offset: input-referred offset after cancellation, correction range and loop DC gain
* ============================================================================
* offset.sp                 residual offset at the operating point
* ============================================================================

.param fast=1 acq=0 quarter=0
.include ../cells/remlim.spice

* Plain Newton never reaches this closed loop's operating point, and each
* of the three analyses needs one, so they go straight to gmin stepping.
.option noopiter

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac -0.5
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1

* mid-band gain refers the residual output offset to the pins
ac lin 3 100meg 102meg
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac gain_mid find gain at=100meg
print gain_mid
set gain_mid = "$&gain_mid"

* Correction range and DC loop gain: an offset added at the pins, in 5 mV
* steps of the open source (2.5 mV at the pins). The residual is the output
* difference over the mid-band gain. The range is the added offset, each
* way, at which the residual has moved 1 mV from its value with nothing
* added: it is the range left beyond this sample's own offset. The crossing
* is interpolated between sweep points, because the last point inside 1 mV
* falls short of it by up to a whole step. A range that reaches the sweep's
* end is given as the end. The loop's DC gain is the added offset over the
* residual's change across the centre, less one.
* The sweep runs outward from the operating point, one half each way. Its
* far end, with the correction at its limit, can fail to converge from
* scratch (quarter mode, slow_cold, under mismatch). Each half starts
* at the operating point, whose output difference gives the residual offset.
set sweep_stop = ( 0.1 -0.1 )
set sweep_step = ( 0.005 -0.005 )
set sweep_sign = ( 1 -1 )
foreach s 1 2
  dc vsp 0 $sweep_stop[$s] $sweep_step[$s]
  let vpin = v(inp)-v(inn)
  let vres = (v(outp)-v(outn))/$gain_mid
  let n = length(vpin)
  let k = 0
  while k < n-1
    if abs(vres[k+1] - vres[0]) > 1e-3
      break
    end
    let k = k + 1
  end
  let range_mv = $sweep_sign[$s]*vpin[k]*1000
  if k < n-1
    let inside = abs(vres[k] - vres[0])
    let outside = abs(vres[k+1] - vres[0])
    let range_mv = $sweep_sign[$s]*(vpin[k] + (vpin[k+1] - vpin[k])*(1e-3 - inside)/(outside - inside))*1000
  end
  let pin_next = vpin[1]
  let res_next = vres[1]
  set range_$s = "$&range_mv"
  set pin_next_$s = "$&pin_next"
  set res_next_$s = "$&res_next"
end

let vout_mv = (v(outp)[0]-v(outn)[0])*1000
let corr_v = v(xdut.corp)[0]-v(xdut.corn)[0]
let corr_cm_v = (v(xdut.corp)[0]+v(xdut.corn)[0])/2
let offset_mv = vout_mv/$gain_mid
print vout_mv corr_v corr_cm_v offset_mv

let range_pos_mv = $range_1
let range_neg_mv = $range_2
let corr_range_mv = range_pos_mv
if range_neg_mv < range_pos_mv
  let corr_range_mv = range_neg_mv
end
let loop_dc_gain = ($pin_next_1 - $pin_next_2)/($res_next_1 - $res_next_2) - 1
print range_pos_mv range_neg_mv corr_range_mv loop_dc_gain
.endc
.end
