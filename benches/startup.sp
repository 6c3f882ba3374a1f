REMLIM startup: bias start-up from a 1 us supply ramp
* ============================================================================
* startup.sp                bias start-up against the conducting state
* ============================================================================

.param fast=1 acq=0
.include ../cells/remlim.spice

vdd  vdd  0 dc {vdd} pwl(0 0 1u {vdd})
vfst fast 0 dc {fast*vdd} pwl(0 0 1u {fast*vdd})
vacq acq  0 dc {acq*vdd} pwl(0 0 1u {acq*vdd})

vcm  cm   0 dc {vdd-0.1} pwl(0 0 1u {vdd-0.1})
rsp  cm   inp 50
rsn  cm   inn 50

xdut vdd 0 inp inn outp outn fast acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1

* The operating point at full supply (the sources' DC values) is the
* conducting state. The transient starts from the sources' values at time
* zero and must end in that state; a reference that stays dead ends
* elsewhere and must not count as settled.
op
let vtail_op = v(xdut.vtail)
let vref_op = v(xdut.xbias.ng)
print vtail_op vref_op
set vtail_op = "$&vtail_op"
set vref_op = "$&vref_op"

tran 10n 20u 0 10n
let tail_err = abs(v(xdut.vtail)/$vtail_op - 1)
let ref_err = abs(v(xdut.xbias.ng)/$vref_op - 1)
let worst = tail_err
let k = 0
let n = length(worst)
while k < n
  if ref_err[k] > worst[k]
    let worst[k] = ref_err[k]
  end
  let k = k + 1
end
let end_error_pct = worst[n-1]*100
print end_error_pct

* last sample outside 1 %, counted back from the end
let k = n - 1
while k > 0
  if worst[k] > 0.01
    break
  end
  let k = k - 1
end
let settle_us = time[k]*1e6
if worst[n-1] > 0.01
  let settle_us = time[n-1]*1e6
  echo "startup: bias ends outside 1 % of the conducting state"
end
print settle_us
.endc
.end
