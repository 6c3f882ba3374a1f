REMLIM startup: bias start-up from 1 us and 100 us supply ramps and from the zero-current state
* ============================================================================
* startup.sp                bias start-up against the conducting state
* ============================================================================

.param fast=1 acq=0 quarter=0
.param ramp=1u start=0 dead=0
.include ../cells/remlim.spice

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

vdd  vdd  0 dc {vdd}        pwl(0 {start*vdd}        {ramp} {vdd})
vfst fast 0 dc {fast*vdd}   pwl(0 {start*fast*vdd}   {ramp} {fast*vdd})
vqtr quarter 0 dc {quarter*vdd} pwl(0 {start*quarter*vdd} {ramp} {quarter*vdd})
vacq acq  0 dc {acq*vdd}    pwl(0 {start*acq*vdd}    {ramp} {acq*vdd})
vcm  cm   0 dc {vdd-0.1}    pwl(0 {start*(vdd-0.1)}  {ramp} {vdd-0.1})

rsp  cm   inp 50
rsn  cm   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

* Zero-current state of the beta-multiplier, held only through the
* transient's initial solution. With dead = 0 the same lines pin the gates
* to 0 V at zero supply, where every node already sits.
.ic v(xdut.xbias.pg)={dead*vdd} v(xdut.xbias.ng)=0 v(xdut.xbias.rs)=0

.control
set num_threads=1
save v(xdut.vtail) v(xdut.xbias.ng) v(xdut.vtin)

* ----------------------------------------------------------------------------
* Conducting state at full supply
* ----------------------------------------------------------------------------

* The operating point takes the sources' DC values, full supply. A case
* whose bias stays dead ends away from it and reports its whole run.
op
let vtail_op = v(xdut.vtail)
let vref_op = v(xdut.xbias.ng)
let vtin_op = v(xdut.vtin)
print vtail_op vref_op vtin_op
set vtail_op = "$&vtail_op"
set vref_op = "$&vref_op"
set vtin_op = "$&vtin_op"

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* 1 us ramp, 100 us ramp, zero-current state at full supply. The 100 us
* ramp is timed from the end of its ramp, because the bias follows the
* supply until then. The other two are timed from zero. The slow ramp's
* internal step is held to 20 ns because a late start of the reference
* stopped it with a time step too small at 100 ns.
set case_ramp  = ( 1u   100u  1u   )
set case_start = ( 0    0     1    )
set case_dead  = ( 0    0     1    )
set case_t0    = ( 0    100u  0    )
set case_stop  = ( 20u  120u  20u  )
set case_step  = ( 10n  100n  10n  )
set case_max   = ( 10n  20n   10n  )

set input_settle_max = 0
set input_end_max = 0
foreach c 1 2 3
  alterparam ramp = $case_ramp[$c]
  alterparam start = $case_start[$c]
  alterparam dead = $case_dead[$c]
  reset
  tran $case_step[$c] $case_stop[$c] 0 $case_max[$c]

  * worst of the two relative errors at every sample
  let tail_err = abs(v(xdut.vtail)/$vtail_op - 1)
  let ref_err = abs(v(xdut.xbias.ng)/$vref_op - 1)
  let worst = (tail_err + ref_err + abs(tail_err - ref_err))/2
  let n = length(worst)
  let end_pct = worst[n-1]*100
  set end_$c = "$&end_pct"

  * last sample outside 1 %, counted back from the end
  let k = n - 1
  while k > 0
    if worst[k] > 0.01
      break
    end
    let k = k - 1
  end
  let settle = (time[k] - $case_t0[$c])*1e6
  if settle < 0
    let settle = 0
  end
  if worst[n-1] > 0.01
    let settle = (time[n-1] - $case_t0[$c])*1e6
    echo "startup: case $c ends outside 1 % of the conducting state"
  end
  set settle_$c = "$&settle"

  * vtin follows the offset integrator's common mode as it comes up, so it
  * is timed apart: the last time outside 1 %
  let input_err = abs(v(xdut.vtin)/$vtin_op - 1)
  let input_end_pct = input_err[n-1]*100
  let input_settle = (vecmax(time*(input_err gt 0.01)) - $case_t0[$c])*1e6
  if input_settle < 0
    let input_settle = 0
  end
  if input_settle > $input_settle_max
    set input_settle_max = "$&input_settle"
  end
  if input_end_pct > $input_end_max
    set input_end_max = "$&input_end_pct"
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let settle_ramp_1us_us = $settle_1
let settle_ramp_100us_us = $settle_2
let settle_dead_us = $settle_3
print settle_ramp_1us_us settle_ramp_100us_us settle_dead_us

let end_error_pct = $end_1
if $end_2 > end_error_pct
  let end_error_pct = $end_2
end
if $end_3 > end_error_pct
  let end_error_pct = $end_3
end
let settle_us = settle_ramp_1us_us
if settle_ramp_100us_us > settle_us
  let settle_us = settle_ramp_100us_us
end
if settle_dead_us > settle_us
  let settle_us = settle_dead_us
end
print end_error_pct settle_us

let input_settle_us = $input_settle_max
let input_end_error_pct = $input_end_max
print input_settle_us input_end_error_pct
rusage time
.endc
.end
