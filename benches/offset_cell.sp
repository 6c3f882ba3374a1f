* remlim_offset block testbench
* ============================================================================
* offset_cell.sp   remlim_offset block testbench
* ============================================================================

.param fast=1 acq=0
.param vcm_in='vdd-0.28'

* supplies and modes
vdd      vdd      0  {vdd}
vddsw    vddsw    0  {vdd}
vddcm    vddcm    0  {vdd}
vddbias  vddbias  0  {vdd}
vfast    fast     0  {fast*vdd}
vacq     acq      0  {acq*vdd}

* bias diode of remlim_bias
ibias    vddbias  nbias  10u
xbias    nbias    nbias  0  0  sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input drive
vcm      incm     0      {vcm_in}
vid      id       0      dc 0 ac 1
esenp    senp     incm   id    0   0.5
esenn    senn     incm   id    0  -0.5
vidsw    idsw     0      dc 0.3
esenpsw  senpsw   incm   idsw  0   0.5
esennsw  sennsw   incm   idsw  0  -0.5

* gm, output resistance and integrator
* The inductor shorts corp to corn at DC only, so the operating point holds even with
* offset while the AC response above 0.1 Hz sees the open integrator.
xoff     vdd    0  senp    senn    corp    corn    nbias  fast  acq  remlim_offset
lhold    corp   corn   1e12

* output swing
xsw      vddsw  0  senpsw  sennsw  corpsw  cornsw  nbias  fast  acq  remlim_offset

* common-mode loop
xcm      vddcm  0  incm    incm    corpcm  corncm  nbias  fast  acq  remlim_offset
lholdcm  corpcm corncm 1e12
icmp     0      corpcm dc 0 ac 1n
icmn     0      corncm dc 0 ac 1n

.control
set num_threads=1
save v(corp) v(corn) v(corpsw) v(cornsw) v(corpcm) v(corncm) v(xoff.gatep) v(xoff.gaten) i(lhold) i(vdd)

* operating point and swing
op
let vcm_out = (v(corp)+v(corn))/2
let idd_op_ua = -i(vdd)*1e6
let vout_diff_max = v(corpsw)-v(cornsw)
let vcm_swing_max = (v(corpsw)+v(cornsw))/2
print vcm_out idd_op_ua vout_diff_max vcm_swing_max
set vcm_keep = "$&vcm_out"

alter vidsw dc = -0.3
op
let vout_diff_min = v(corpsw)-v(cornsw)
let vcm_swing_min = (v(corpsw)+v(cornsw))/2
print vout_diff_min vcm_swing_min

* transconductance and offset
dc vid -2m 2m 0.5m
let islope = deriv(i(lhold))
let gm_us = 2*islope[4]*1e6
let vos_mv = -i(lhold)[4]/islope[4]*1e3
print gm_us vos_mv
set gm_keep = "$&gm_us"

* linear range, gm within 80 %, capped at the 200 mV sweep end
dc vid -200m 200m 2m
let gm_sweep = deriv(i(lhold))
let ratio = gm_sweep/gm_sweep[100]
let k = 100
while k < 200
  if ratio[k] < 0.8
    break
  end
  let k = k + 1
end
let lin_hi = (k-100)*2
let k = 100
while k > 0
  if ratio[k] < 0.8
    break
  end
  let k = k - 1
end
let lin_lo = (100-k)*2
let lin_range_mv = lin_hi
if lin_lo < lin_hi
  let lin_range_mv = lin_lo
end
print lin_range_mv

* integrator, common-mode loop and isolation
ac dec 20 0.1 1g
let vod = v(corp)-v(corn)
meas ac a_dc find vm(vod) at=1
meas ac ugf_hz when vm(vod)=1 fall=1
let zcm = (v(corpcm)+v(corncm))/2/1n
meas ac zcm_low find vm(zcm) at=0.1
meas ac zcm_max max vm(zcm)
let vin_iso = v(xoff.gatep)-v(xoff.gaten)
meas ac iso_pole_hz when vm(vin_iso)=0.7071 fall=1
let rout_mohm = a_dc/$gm_keep
let ugf_mhz = ugf_hz/1e6
let cm_peak_db = 20*log10(zcm_max/zcm_low)
let iso_pole_mhz = iso_pole_hz/1e6
print a_dc rout_mohm ugf_mhz cm_peak_db iso_pole_mhz

* supply current and settling from the operating point
tran 50n 20u
meas tran idd_avg avg i(vdd) from=1u to=20u
let vcm_tran = (v(corp)+v(corn))/2
meas tran vcm_end find vcm_tran at=20u
let idd_ua = -idd_avg*1e6
let op_drift_mv = abs(vcm_end - $vcm_keep)*1e3
print idd_ua op_drift_mv
.endc
.end
