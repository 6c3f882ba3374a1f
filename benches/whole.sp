REMLIM whole: remlim_ctrl drives a mode change from 6 Gb/s to 2.5 Gb/s
* ============================================================================
* whole.sp                  whole circuit with its logic through d_cosim
* ============================================================================

.param amp=25m
.include ../cells/remlim.spice
.include whole_6g.inc
.include whole_2g5.inc

vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* remlim_ctrl in Icarus
* ----------------------------------------------------------------------------

* The run starts past power-up: the vvp is built with a power-up wait of
* 2 cycles instead of 1000, from an operating point with the bias settled
* in fast mode. The power-up bench runs the full wait.
* Clock edge k is at (k - 0.5) x 10 ns: ready rises on edge 21 (206 ns).
* The low-power request falls half a period before edge 22, so the mode
* changes on edge 25 (ready falls at 246 ns) and ready rises again on
* edge 53 (526 ns), after the 12-cycle wait and the 16-cycle acquisition.
* The run ends 64 ns later, past one PRBS7 period at 2.5 Gb/s.
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst 0 pwl(0 0 2n 0 2.1n {vdd})
vrq1 req1 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vrq0 req0 0 0

* equal thresholds: a band between them reads as X, and 0-X-1 is two
* rising edges to Icarus
.model to_logic  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model ctrl      d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/remlim_ctrl_whole.vvp"]

atol  [clk rst req1 req0] [clk_d rst_d req1_d req0_d] to_logic
actrl [clk_d rst_d req1_d req0_d] [fast_n_d quarter_d acq_d ready_d] ctrl
atoa  [fast_n_d quarter_d acq_d ready_d] [fast_n_l quarter_l acq_l ready] to_analog

* kit inverters to the mode pins
xif  fast      fast_n_l  vdd 0 sg13g2_inv_1
xiq1 quarter_n quarter_l vdd 0 sg13g2_inv_1
xiq2 quarter   quarter_n vdd 0 sg13g2_inv_1
xia1 acq_n     acq_l     vdd 0 sg13g2_inv_1
xia2 acq       acq_n     vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Data around the mode change
* ----------------------------------------------------------------------------

* 6 Gb/s data from 20 ns before the first ready to the mode change at
* 250 ns, then 2.5 Gb/s data through the wait, the acquisition and the
* low-power window. The input is quiet only during the first acquisition,
* which lets the run take long steps there. The 6 Gb/s source holds its
* last bit's level, so fast_on ends it with an edge of its own.
vfon fast_on 0 pwl(0 1 250n 1 250.03n 0)
bsel bits 0 v = v(bits_fast)*v(fast_on) + v(bits_lp)
vcm  cm   0 {vdd-0.1}
esp  sp   cm bits 0 {amp/2}
esn  sn   cm bits 0 {-amp/2}
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn ready fast acq

* d_cosim runs once, so the operating point is the transient's own.
* ngspice's own step control resolves the 30 ps data edges, so the quiet
* first acquisition can pass at up to 100 ps. That limit keeps the 6 Gb/s eye
* within 1 mV and its crossings within 0.8 ps of a 5 ps run (typ,
* slow_hot), where 400 ps lowered the eye by 9 mV at slow_hot.
tran 2p 590n 0 100p
meas tran ready_fast_time when v(ready)=0.5 rise=1
meas tran mode_change_time when v(ready)=0.5 fall=1
meas tran ready_lp_time when v(ready)=0.5 rise=2
meas tran fast_fall_time when v(fast)=0.5 fall=1
meas tran acq_rise_time when v(acq)=0.5 rise=2
let ready_fast_ns = ready_fast_time*1e9
let mode_change_ns = mode_change_time*1e9
let ready_lp_ns = ready_lp_time*1e9
let fast_fall_ns = fast_fall_time*1e9
let acq_rise_ns = acq_rise_time*1e9
print ready_fast_ns mode_change_ns ready_lp_ns fast_fall_ns acq_rise_ns

let vout = v(outp)-v(outn)
let gate = v(ready)
let fast_pin = v(fast)
let acq_pin = v(acq)
linearize vout gate fast_pin acq_pin
wrdata whole.dat vout gate fast_pin acq_pin
rusage time
.endc
.end
