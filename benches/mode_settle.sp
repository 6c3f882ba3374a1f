REMLIM mode_settle: bias settling after a mode change, against the new mode's operating point
* ============================================================================
* mode_settle.sp            bias settling after a mode change
* ============================================================================

* fast is the mode before the change. The mode pin switches at 20 ns, acq
* is high for 16 cycles of 10 ns after a 4-cycle wait, and ready rises as
* acq falls, at 220 ns.
.param fast=1 acq=0 quarter=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}

vfc  fast_req 0 pwl(0 {(1-fast)*vdd} 20n {(1-fast)*vdd} 20.1n {fast*vdd})
vac  acq_req  0 pwl(0 {(1-acq)*vdd} 60n {(1-acq)*vdd} 60.1n 0 220n 0 220.1n {vdd})
xif  fast fast_req vdd 0 sg13g2_inv_1
vqtr quarter 0 {quarter*vdd}
xia  acq  acq_req  vdd 0 sg13g2_inv_1

vcm  cm   0 {vdd-0.1}
rsp  cm   inp 50
rsn  cm   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
save v(vdd) v(fast) v(xdut.vtail) v(xdut.rtail) v(xdut.gtail)

* ----------------------------------------------------------------------------
* Operating point of the new mode
* ----------------------------------------------------------------------------

op
let mode_before = v(fast)/v(vdd)
let mode_after = 1 - mode_before
set mode_before = "$&mode_before"
set mode_after = "$&mode_after"
alterparam fast = $mode_after
reset
op
let vtail_new = v(xdut.vtail)
let gtail_new = v(xdut.gtail)
let rtail_new = v(xdut.rtail)
let fast_after = $mode_after
print fast_after vtail_new gtail_new rtail_new
set vtail_new = "$&vtail_new"
set gtail_new = "$&gtail_new"
set rtail_new = "$&rtail_new"

* ----------------------------------------------------------------------------
* Mode change
* ----------------------------------------------------------------------------

alterparam fast = $mode_before
reset
tran 0.5n 1.5u 0 2n
let t_change = 20e-9
meas tran vtail_ready find v(xdut.vtail) at=220n
meas tran gtail_ready find v(xdut.gtail) at=220n
meas tran rtail_ready find v(xdut.rtail) at=220n
let vtail_ready_pct = (vtail_ready/$vtail_new - 1)*100
let gtail_ready_pct = (gtail_ready/$gtail_new - 1)*100
let rtail_ready_pct = (rtail_ready/$rtail_new - 1)*100
print vtail_ready_pct gtail_ready_pct rtail_ready_pct

* last sample outside 1 % of the new operating point, counted back
set probe_node = ( xdut.vtail  xdut.rtail  xdut.gtail )
set probe_new  = ( $vtail_new  $rtail_new  $gtail_new        )
foreach c 1 2 3
  let err = abs(v($probe_node[$c])/$probe_new[$c] - 1)
  let n = length(err)
  let k = n - 1
  while k > 0
    if err[k] > 0.01
      break
    end
    let k = k - 1
  end
  let settle = (time[k] - t_change)*1e9
  if settle < 0
    let settle = 0
  end
  if err[n-1] > 0.01
    let settle = (time[n-1] - t_change)*1e9
    echo "mode_settle: $probe_node[$c] ends outside 1 % of the new operating point"
  end
  set settle_$c = "$&settle"
end
let vtail_settle_ns = $settle_1
let rtail_settle_ns = $settle_2
let gtail_settle_ns = $settle_3
print vtail_settle_ns rtail_settle_ns gtail_settle_ns
.endc
.end
