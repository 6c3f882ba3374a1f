REMLIM offset_cell: the offset integrator alone, in all four modes
* ============================================================================
* offset_cell.sp            remlim_offset block bench
* ============================================================================
*
* Prints, for each mode (f = fast, a = acq): gm (2 di/dv of the short-circuit
* differential current), DC gain and R_out of the integrator, its unity-gain
* frequency and the phase there, output common mode and swing, common-mode
* loop peaking and supply current. The sense inputs sit at vdd - 0.28 V,
* the buffer outputs' common mode at typ.

.param fast=1 acq=0 quarter=0
.param vcm_in='vdd-0.28'

* supplies and modes: one supply a copy of the cell
vdd      vdd      0  {vdd}
vddsw    vddsw    0  {vdd}
vddcm    vddcm    0  {vdd}
vddbias  vddbias  0  {vdd}
vfast    fast     0  {fast*vdd}
vacq     acq      0  {acq*vdd}
vqtr     quarter  0  {quarter*vdd}

* the bias diode of remlim_bias, fed by an ideal 10 uA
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

* gm, output resistance and integrator. The inductor shorts corp to corn at
* DC only, so the operating point holds while the AC response above 0.1 Hz
* sees the open integrator.
xoff     vdd    0  senp    senn    corp    corn    nbias  fast quarter  acq  remlim_offset
lhold    corp   corn   1e12

* output swing, with 0.3 V of input difference
xsw      vddsw  0  senpsw  sennsw  corpsw  cornsw  nbias  fast quarter  acq  remlim_offset

* common-mode loop, driven by a common-mode current
xcm      vddcm  0  incm    incm    corpcm  corncm  nbias  fast quarter  acq  remlim_offset
lholdcm  corpcm corncm 1e12
icmp     0      corpcm dc 0 ac 1n
icmn     0      corncm dc 0 ac 1n

.control
set num_threads=1
save v(vdd) v(corp) v(corn) v(corpsw) v(cornsw) v(corpcm) v(corncm) i(lhold) i(vdd)
op
set vsup = "$&v(vdd)"
foreach fv 1 0
 foreach av 0 1
  let vf = $fv*$vsup
  let va = $av*$vsup
  alter vfast dc = $&vf
  alter vacq dc = $&va
  set mode = f{$fv}a{$av}

  * operating point and swing
  alter vidsw dc = 0.3
  op
  let vcm_out = (v(corp)+v(corn))/2
  let idd_ua = -i(vdd)*1e6
  set vcm_out = "$&vcm_out"
  set idd_ua = "$&idd_ua"
  let sw = v(corpsw)-v(cornsw)
  set swing_hi = "$&sw"
  alter vidsw dc = -0.3
  op
  let sw = v(cornsw)-v(corpsw)
  let swing_v = $swing_hi
  if sw < swing_v
    let swing_v = sw
  end
  set swing_v = "$&swing_v"

  * transconductance and the cell's own offset
  dc vid -2m 2m 0.5m
  let islope = deriv(i(lhold))
  let gm_us = 2*islope[4]*1e6
  let vos_mv = -i(lhold)[4]/islope[4]*1e3
  set gm_us = "$&gm_us"
  set vos_mv = "$&vos_mv"

  * integrator and common-mode loop
  ac dec 20 0.1 1g
  let vod = v(corp)-v(corn)
  meas ac a_dc find vm(vod) at=1
  meas ac ugf_hz when vm(vod)=1 fall=1
  meas ac ph_ugf find vp(vod) when vm(vod)=1 fall=1
  let zcm = (v(corpcm)+v(corncm))/2/1n
  meas ac zcm_low find vm(zcm) at=0.1
  meas ac zcm_max max vm(zcm)
  let rout_mohm = a_dc/$gm_us
  let ugf_khz = ugf_hz/1e3
  let ph_ugf_deg = ph_ugf*180/pi
  let cm_peak_db = 20*log10(zcm_max/zcm_low)
  let vcm_out_$mode = $vcm_out
  let swing_v_$mode = $swing_v
  let gm_us_$mode = $gm_us
  let vos_mv_$mode = $vos_mv
  let idd_ua_$mode = $idd_ua
  let a_dc_$mode = a_dc
  let rout_mohm_$mode = rout_mohm
  let ugf_khz_$mode = ugf_khz
  let ph_ugf_deg_$mode = ph_ugf_deg
  let cm_peak_db_$mode = cm_peak_db
  print vcm_out_$mode swing_v_$mode gm_us_$mode vos_mv_$mode a_dc_$mode rout_mohm_$mode ugf_khz_$mode ph_ugf_deg_$mode cm_peak_db_$mode idd_ua_$mode
 end
end
.endc
.end
