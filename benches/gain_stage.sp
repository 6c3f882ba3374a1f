REMLIM gain_stage: one gain stage against its neutralization dummy scale
* ============================================================================
* gain_stage.sp             stage ablation of the neutralization dummy
* ============================================================================

.param fast=1 acq=0 quarter=0

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

* ----------------------------------------------------------------------------
* Bias and replica
* ----------------------------------------------------------------------------

* no input stage here, so the input tail loop idles with gtail on rtail
xbias vdd 0 vtail nbias rout rtail rtail vtin remlim_bias
xrep  vdd 0 vtail fast quarter rout rtail remlim_replica

* ideal drive at the replica's common mode, no source resistance
ecm  cm   0 rout 0 1

* ----------------------------------------------------------------------------
* Stage under test, its real load and the load's own load
* ----------------------------------------------------------------------------

* The chain is untapered (w = 24 throughout), so the stage drives another
* w = 24 stage, and that one a third, to give the load its working gain.
* A dummy's benefit shows at its own stage's input, so the cnNN variants
* scale the dummies of all three stages alike. The own_cnNN variants scale
* the stage under test alone and show only the cost at its output.

* ngspice evaluates the cell's .if with the subcircuit default, so cn = 0
* keeps zero-width dummies and crashes the simulator. cn = 0.0125 (0.15 um,
* the model's least width) stands in for the removed dummy.

vp_cn100     ip_cn100     cm dc 0 ac 0.5
vn_cn100     in_cn100     cm dc 0 ac -0.5
xa_cn100     vdd 0 ip_cn100 in_cn100 ap_cn100 an_cn100 vtail fast quarter remlim_gain w=24 cn=1
xb_cn100     vdd 0 ap_cn100 an_cn100 bp_cn100 bn_cn100 vtail fast quarter remlim_gain w=24 cn=1
xc_cn100     vdd 0 bp_cn100 bn_cn100 cp_cn100 cn_cn100 vtail fast quarter remlim_gain w=24 cn=1

vp_cn0       ip_cn0       cm dc 0 ac 0.5
vn_cn0       in_cn0       cm dc 0 ac -0.5
xa_cn0       vdd 0 ip_cn0 in_cn0 ap_cn0 an_cn0 vtail fast quarter remlim_gain w=24 cn=0.0125
xb_cn0       vdd 0 ap_cn0 an_cn0 bp_cn0 bn_cn0 vtail fast quarter remlim_gain w=24 cn=0.0125
xc_cn0       vdd 0 bp_cn0 bn_cn0 cp_cn0 cn_cn0 vtail fast quarter remlim_gain w=24 cn=0.0125

vp_cn70      ip_cn70      cm dc 0 ac 0.5
vn_cn70      in_cn70      cm dc 0 ac -0.5
xa_cn70      vdd 0 ip_cn70 in_cn70 ap_cn70 an_cn70 vtail fast quarter remlim_gain w=24 cn=0.7
xb_cn70      vdd 0 ap_cn70 an_cn70 bp_cn70 bn_cn70 vtail fast quarter remlim_gain w=24 cn=0.7
xc_cn70      vdd 0 bp_cn70 bn_cn70 cp_cn70 cn_cn70 vtail fast quarter remlim_gain w=24 cn=0.7

vp_cn130     ip_cn130     cm dc 0 ac 0.5
vn_cn130     in_cn130     cm dc 0 ac -0.5
xa_cn130     vdd 0 ip_cn130 in_cn130 ap_cn130 an_cn130 vtail fast quarter remlim_gain w=24 cn=1.3
xb_cn130     vdd 0 ap_cn130 an_cn130 bp_cn130 bn_cn130 vtail fast quarter remlim_gain w=24 cn=1.3
xc_cn130     vdd 0 bp_cn130 bn_cn130 cp_cn130 cn_cn130 vtail fast quarter remlim_gain w=24 cn=1.3

vp_own_cn0   ip_own_cn0   cm dc 0 ac 0.5
vn_own_cn0   in_own_cn0   cm dc 0 ac -0.5
xa_own_cn0   vdd 0 ip_own_cn0 in_own_cn0 ap_own_cn0 an_own_cn0 vtail fast quarter remlim_gain w=24 cn=0.0125
xb_own_cn0   vdd 0 ap_own_cn0 an_own_cn0 bp_own_cn0 bn_own_cn0 vtail fast quarter remlim_gain w=24 cn=1
xc_own_cn0   vdd 0 bp_own_cn0 bn_own_cn0 cp_own_cn0 cn_own_cn0 vtail fast quarter remlim_gain w=24 cn=1

vp_own_cn70  ip_own_cn70  cm dc 0 ac 0.5
vn_own_cn70  in_own_cn70  cm dc 0 ac -0.5
xa_own_cn70  vdd 0 ip_own_cn70 in_own_cn70 ap_own_cn70 an_own_cn70 vtail fast quarter remlim_gain w=24 cn=0.7
xb_own_cn70  vdd 0 ap_own_cn70 an_own_cn70 bp_own_cn70 bn_own_cn70 vtail fast quarter remlim_gain w=24 cn=1
xc_own_cn70  vdd 0 bp_own_cn70 bn_own_cn70 cp_own_cn70 cn_own_cn70 vtail fast quarter remlim_gain w=24 cn=1

vp_own_cn130 ip_own_cn130 cm dc 0 ac 0.5
vn_own_cn130 in_own_cn130 cm dc 0 ac -0.5
xa_own_cn130 vdd 0 ip_own_cn130 in_own_cn130 ap_own_cn130 an_own_cn130 vtail fast quarter remlim_gain w=24 cn=1.3
xb_own_cn130 vdd 0 ap_own_cn130 an_own_cn130 bp_own_cn130 bn_own_cn130 vtail fast quarter remlim_gain w=24 cn=1
xc_own_cn130 vdd 0 bp_own_cn130 bn_own_cn130 cp_own_cn130 cn_own_cn130 vtail fast quarter remlim_gain w=24 cn=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let vtail_v  = v(vtail)
let in_cm_v  = v(rout)
let out_cm_v = (v(ap_cn100)+v(an_cn100))/2
let tail_vds_v = v(xa_cn100.tail)
print vtail_v in_cm_v out_cm_v tail_vds_v

* ----------------------------------------------------------------------------
* Response of each variant
* ----------------------------------------------------------------------------

* 40 points a decade from 1 kHz puts a point on 100 MHz exactly (index 200)
ac dec 40 1k 30G
let ref = 200
let lf = log10(frequency)

foreach tag cn100 cn0 cn70 cn130 own_cn0 own_cn70 own_cn130
  let resp = db(v(ap_$tag)-v(an_$tag))
  let gain_db = resp[ref]
  let gain_$tag = 10^(gain_db/20)
  let peak_db_$tag = vecmax(resp) - gain_db
  print gain_$tag peak_db_$tag

* first point above 100 MHz that lies 3 dB down, interpolated in log f
  let target = gain_db - 3.0103
  let n = length(resp)
  let k = ref + 1
  let found = 0
  while k < n
    if resp[k] <= target
      let found = 1
      break
    end
    let k = k + 1
  end
  if found
    let x = lf[k-1] + (target - resp[k-1])*(lf[k] - lf[k-1])/(resp[k] - resp[k-1])
    let bw_ghz_$tag = 10^x/1e9
    print bw_ghz_$tag
  else
    echo "gain_stage: $tag stays within 3 dB up to the sweep end, no bandwidth"
  end
end
.endc
.end
