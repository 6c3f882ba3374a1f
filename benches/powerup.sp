REMLIM powerup: supply ramp, reset release and the full power-up wait to ready
* ============================================================================
* powerup.sp                power-up through remlim_ctrl to ready
* ============================================================================

.include ../cells/remlim.spice

* ----------------------------------------------------------------------------
* Supply, reset and pins
* ----------------------------------------------------------------------------

* 1 us supply ramp; rst_n is released at 1.2 us, once the supply is valid
vdd  vdd  0 pwl(0 0 1u {vdd})
vclk clk  0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst  0 pwl(0 0 1.2u 0 1.2001u {vdd})
vrq1 req1 0 {vdd}
vrq0 req0 0 0

* no data: the input sits at its common mode, 0.1 V under the supply
vcm  cm   0 pwl(0 0 1u {vdd-0.1})
rsp  cm   inp 50
rsn  cm   inn 50

* ----------------------------------------------------------------------------
* remlim_ctrl in Icarus, full 1000-cycle wait
* ----------------------------------------------------------------------------

.model to_logic  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model ctrl      d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/remlim_ctrl_powerup.vvp"]

atol  [clk rst req1 req0] [clk_d rst_d req1_d req0_d] to_logic
actrl [clk_d rst_d req1_d req0_d] [fast_n_d quarter_d acq_d ready_d] ctrl
atoa  [fast_n_d quarter_d acq_d ready_d] [fast_n_l quarter_l acq_l ready] to_analog

* the dac levels are fixed, so the inverters see a full-swing input
* before the supply is up; their own supply is the ramp
xif  fast      fast_n_l  vdd 0 sg13g2_inv_1
xiq1 quarter_n quarter_l vdd 0 sg13g2_inv_1
xiq2 quarter   quarter_n vdd 0 sg13g2_inv_1
xia1 acq_n     acq_l     vdd 0 sg13g2_inv_1
xia2 acq       acq_n     vdd 0 sg13g2_inv_1

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
save xdut.vtail ready acq fast

* coarse step: no data, only the bias and the logic's edges
tran 1n 11.6u 0 2n
meas tran acq_time when v(acq)=0.5 rise=1
meas tran ready_time when v(ready)=0.5 rise=1
meas tran vtail_at_acq find v(xdut.vtail) when v(acq)=0.5 rise=1
meas tran vtail_end find v(xdut.vtail) at=11.6u
meas tran fast_low_v min v(fast) from=1.1u to=11.6u
let acq_us = acq_time*1e6
let ready_us = ready_time*1e6
let vtail_error_pct = 100*abs(vtail_at_acq-vtail_end)/vtail_end
print acq_us ready_us vtail_error_pct
rusage time
.endc
.end
