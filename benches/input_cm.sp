REMLIM input_cm: chain gain and input stage headroom against input common mode
* ============================================================================
* input_cm.sp               gain at two input common modes
* ============================================================================

.param fast=1 acq=0 quarter=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

* ----------------------------------------------------------------------------
* Common mode 0.15 V below vdd
* ----------------------------------------------------------------------------

vcm015 cm015 0 {vdd-0.15}
vsp015 sp015 cm015 dc 0 ac 0.5
vsn015 sn015 cm015 dc 0 ac -0.5
rsp015 sp015 inp015 50
rsn015 sn015 inn015 50

xcm015 vdd 0 inp015 inn015 outp015 outn015 fast quarter acq remlim
clp015 outp015 0 50f
cln015 outn015 0 50f

* ----------------------------------------------------------------------------
* Common mode at vdd
* ----------------------------------------------------------------------------

vcm000 cm000 0 {vdd}
vsp000 sp000 cm000 dc 0 ac 0.5
vsn000 sn000 cm000 dc 0 ac -0.5
rsp000 sp000 inp000 50
rsn000 sn000 inn000 50

xcm000 vdd 0 inp000 inn000 outp000 outn000 fast quarter acq remlim
clp000 outp000 0 50f
cln000 outn000 0 50f

.control
set num_threads=1

op
let itail_vds_cm015 = v(xcm015.xfront.itail)
let itail_vds_cm000 = v(xcm000.xfront.itail)
let gtail_vds_cm015 = v(xcm015.gtail)
let gtail_vds_cm000 = v(xcm000.gtail)
let vtail_cm015     = v(xcm015.vtail)
let vtail_cm000     = v(xcm000.vtail)
print itail_vds_cm015 itail_vds_cm000 gtail_vds_cm015 gtail_vds_cm000 vtail_cm015 vtail_cm000

* input stage output common mode, the next stage's input
let icm_cm015 = (v(xcm015.xfront.in_p)+v(xcm015.xfront.in_n))/2
let icm_cm000 = (v(xcm000.xfront.in_p)+v(xcm000.xfront.in_n))/2
print icm_cm015 icm_cm000

* 40 points a decade from 1 kHz puts a point on 100 MHz exactly (index 200)
ac dec 40 1k 1G
let gain_cm015 = db(v(outp015)-v(outn015)) - db(v(inp015)-v(inn015))
let gain_cm000 = db(v(outp000)-v(outn000)) - db(v(inp000)-v(inn000))
let gain_db_cm015 = gain_cm015[200]
let gain_db_cm000 = gain_cm000[200]
print gain_db_cm015 gain_db_cm000
.endc
.end
