REMLIM quarter_trip: remlim_ctrl drives low-power mode to the quarter rate and back
* ============================================================================
* quarter_trip.sp           quarter-rate round trip through d_cosim
* ============================================================================

.param amp=25m
.include ../cells/remlim.spice
.include quarter_trip_2g5a.inc
.include quarter_trip_1g25.inc
.include quarter_trip_2g5b.inc

vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* remlim_ctrl in Icarus
* ----------------------------------------------------------------------------

* The vvp leaves reset in low-power mode with a power-up wait of 2 cycles,
* and its fast output is not inverted, so the operating point with every
* digital output at 0 is the settled low-power chain.
*
* Request times follow the sequence's cycle counts (10 ns clock, edge k at
* 10k - 4.95 ns). A request is taken 3 edges after the first edge that
* samples it, and the wait of 12 cycles and 16 of acquisition put ready
* 28 edges later. The outputs follow each edge by about 1.1 ns.
*
*   event                        edge   ready
*   reset released at 2.1 ns        1
*   first acquisition done         21   rises at 206 ns
*   quarter requested at 230 ns    27   falls at 266 ns
*   quarter acquisition done       55   rises at 546 ns
*   low power requested at 620 ns  66   falls at 656 ns
*   low-power acquisition done     94   rises at 936 ns
vclk clk  0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst  0 pwl(0 0 2n 0 2.1n {vdd})
vrq1 req1 0 0
vrq0 req0 0 pwl(0 0 230n 0 230.1n {vdd} 620n {vdd} 620.1n 0)

* equal thresholds: a band between them reads as X, and 0-X-1 is two
* rising edges to Icarus
.model to_logic  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model ctrl      d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/remlim_ctrl_quarter.vvp"]

atol  [clk rst req1 req0] [clk_d rst_d req1_d req0_d] to_logic
actrl [clk_d rst_d req1_d req0_d] [fast_d quarter_d acq_d ready_d] ctrl
atoa  [fast_d quarter_d acq_d ready_d] [fast_l quarter_l acq_l ready] to_analog

* kit inverters to the mode pins, two on each
xif1 fast_n    fast_l    vdd 0 sg13g2_inv_1
xif2 fast      fast_n    vdd 0 sg13g2_inv_1
xiq1 quarter_n quarter_l vdd 0 sg13g2_inv_1
xiq2 quarter   quarter_n vdd 0 sg13g2_inv_1
xia1 acq_n     acq_l     vdd 0 sg13g2_inv_1
xia2 acq       acq_n     vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Data through the round trip
* ----------------------------------------------------------------------------

* The source moves to 1.25 Gb/s at 270 ns and back to 2.5 Gb/s at 660 ns,
* each time after ready has fallen.
bsel bits 0 v = time < 270n ? v(bits_lp1) : (time < 660n ? v(bits_quarter) : v(bits_lp2))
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
save outp outn ready fast quarter acq xdut.corp xdut.corn

* An op or dc before the tran runs the vvp to its end, and the tran then
* holds every logic output at 0 without an error. The transient's first
* point is therefore the operating point. Above a 40 ps step the eyes
* gain no speed, and at 40 ps they are within 3 ps of a 5 ps run.
tran 20p 990n 0 40p
meas tran ready_lp_time when v(ready)=0.5 rise=1
meas tran quarter_change_time when v(ready)=0.5 fall=1
meas tran ready_quarter_time when v(ready)=0.5 rise=2
meas tran lp_change_time when v(ready)=0.5 fall=2
meas tran ready_back_time when v(ready)=0.5 rise=3
meas tran quarter_rise_time when v(quarter)=0.5 rise=1
meas tran quarter_fall_time when v(quarter)=0.5 fall=1
meas tran fast_high max v(fast) from=0 to=990n
let fast_high_mv = fast_high*1e3
let ready_lp_ns = ready_lp_time*1e9
let quarter_change_ns = quarter_change_time*1e9
let ready_quarter_ns = ready_quarter_time*1e9
let lp_change_ns = lp_change_time*1e9
let ready_back_ns = ready_back_time*1e9
let quarter_rise_ns = quarter_rise_time*1e9
let quarter_fall_ns = quarter_fall_time*1e9
print ready_lp_ns quarter_change_ns ready_quarter_ns lp_change_ns ready_back_ns
print quarter_rise_ns quarter_fall_ns fast_high_mv

* offset correction held on the integrator at the start and at each ready
let corr = v(xdut.corp)-v(xdut.corn)
meas tran corr_start find corr at=0
meas tran corr_lp find corr when v(ready)=0.5 rise=1
meas tran corr_quarter find corr when v(ready)=0.5 rise=2
meas tran corr_back find corr when v(ready)=0.5 rise=3
let corr_start_mv = corr_start*1e3
let corr_lp_mv = corr_lp*1e3
let corr_quarter_mv = corr_quarter*1e3
let corr_back_mv = corr_back*1e3
print corr_start_mv corr_lp_mv corr_quarter_mv corr_back_mv

let vout = v(outp)-v(outn)
let gate = v(ready)
let fast_pin = v(fast)
let quarter_pin = v(quarter)
let acq_pin = v(acq)
linearize vout gate fast_pin quarter_pin acq_pin
wrdata quarter_trip.dat vout gate fast_pin quarter_pin acq_pin
rusage time
.endc
.end
