REMLIM acquire: residual offset when ready rises, from an uncorrected +-15 mV offset
* ============================================================================
* acquire.sp                offset acquisition from an uncorrected offset
* ============================================================================
*
* The chain starts with the offset loop's capacitors at no correction
* (corp = corn = 0.70 V) and a DC difference of 15 mV at the pins, which
* stands for a raw input offset of 3 sigma. acq is high for 16 cycles of
* 10 ns after a 1-cycle wait, as remlim_ctrl will drive it, through a kit
* inverter; ready rises as acq falls. residual_mv is the input-referred
* offset left at that moment, for the worse of the two signs: the output
* difference over the mid-band gain.

.param fast=1 acq=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}

vac  acq_req 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 170n 0 170.1n {vdd})
xia  acq acq_req vdd 0 sg13g2_inv_1

* the open source's difference is twice that at the pins
vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 15m ac 0.5
vsn  sn   cm dc -15m ac -0.5
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast acq remlim

clp  outp 0 50f
cln  outn 0 50f

.ic v(xdut.corp)=0.7 v(xdut.corn)=0.7

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.corp) v(xdut.corn) v(acq)

* mid-band gain at the corrected operating point
ac lin 3 100meg 102meg
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac gain_mid find gain at=100meg
set gain_mid = "$&gain_mid"

tran 0.2n 200n
let vout = v(outp)-v(outn)
meas tran vout_pos find vout at=170.2n
meas tran corr_pos find v(xdut.corp) at=170.2n
let res_pos = vout_pos/$gain_mid*1000
set res_pos = "$&res_pos"

alter vsp dc = -15m
alter vsn dc = 15m
* then the other sign
tran 0.2n 200n
let vout = v(outp)-v(outn)
meas tran vout_neg find vout at=170.2n
let res_neg = vout_neg/$gain_mid*1000
set res_neg = "$&res_neg"

let residual_mv = $res_pos
if abs($res_neg) > abs($res_pos)
  let residual_mv = $res_neg
end
let residual_pos_mv = $res_pos
let residual_neg_mv = $res_neg
print residual_pos_mv residual_neg_mv residual_mv
.endc
.end
