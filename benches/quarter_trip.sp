REMLIM quarter_trip: remlim_ctrl drives low-power mode to the quarter rate and back
* ============================================================================
* quarter_trip.sp           quarter-rate round trip through d_cosim
* ============================================================================

* benches/quarter_trip.py runs this deck. Its run include holds the request
* and data times derived from the image's counts, the three PRBS7 segments,
* the pin offset and the settled low-power correction.
.param amp=25m
.include ../cells/remlim.spice
.include quarter_trip_pins.inc
.include quarter_trip_run.inc

vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* remlim_ctrl in Icarus
* ----------------------------------------------------------------------------

* The vvp leaves reset in low-power mode with a power-up wait of 2 cycles,
* and its fast output is not inverted, so the operating point with every
* digital output at 0 is the low-power chain. Rising clock edge k comes at
* (k - 0.5) period + 50 ps, and the outputs follow it by about 1.1 ns.
vclk clk  0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
vrst rst  0 pwl(0 0 2n 0 2.1n {vdd})
vrq1 req1 0 0
vrq0 req0 0 pwl(0 0 {t_quarter_request} 0 {t_quarter_request+0.1n} {vdd}
+               {t_lp_request} {vdd} {t_lp_request+0.1n} 0)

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

* Each segment starts 20 ns before ready rises and ends at the next mode
* change, so the input is quiet while acq runs. A source holds its last
* bit's level, so an edge of its own ends it.
vlp1on lp1_on     0 pwl(0 1 {t_quarter_change} 1 {t_quarter_change+30p} 0)
vqrton quarter_on 0 pwl(0 1 {t_lp_change} 1 {t_lp_change+30p} 0)
bsel bits 0 v = v(bits_lp1)*v(lp1_on) + v(bits_quarter)*v(quarter_on) + v(bits_lp2)

* The operating point with the full offset can fall to a wrong state, so
* the correction is held there at the low-power sweep's settled values.
.ic v(xdut.corp)={corp_start} v(xdut.corn)={corn_start}

.csparam t_stop = {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn ready fast quarter acq xdut.corp xdut.corn

* An op or dc before the tran runs the vvp to its end, and the tran then
* holds every logic output at 0 without an error. The transient's first
* point is therefore the operating point. ngspice's own step control
* resolves the 30 ps data edges, and the 400 ps limit lets the quiet
* acquisitions pass quickly: the eyes cross zero within 0.4 ps of a 40 ps
* run.
tran 20p $&t_stop 0 400p

* ready and mode pin times
meas tran ready_lp_time when v(ready)=0.5 rise=1
meas tran quarter_change_time when v(ready)=0.5 fall=1
meas tran ready_quarter_time when v(ready)=0.5 rise=2
meas tran lp_change_time when v(ready)=0.5 fall=2
meas tran ready_back_time when v(ready)=0.5 rise=3
meas tran quarter_rise_time when v(quarter)=0.5 rise=1
meas tran quarter_fall_time when v(quarter)=0.5 fall=1
meas tran fast_high max v(fast) from=0 to=$&t_stop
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

* correction at the start and at each ready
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
