# REMLIM

REMLIM is a two-speed CMOS limiting post-amplifier on IHP SG13G2 (sg13_lv devices, 1.2 V). It takes
a TIA's differential output and drives a CDR sampler (50 fF a side) with limited CML: 6 Gb/s in fast
mode, 2.5 Gb/s in low-power mode, where the stages run at half current with doubled loads, and
1.25 Gb/s in quarter-rate mode, at a quarter of the current with four times the loads. Every gain
stage is neutralized by cross-coupled capacitors: a cut-off sg13_lv dummy of half the pair's width,
gate on one input and diffusion on the opposite output. An offset loop (a gm-C integrator on
cap_cmim) cancels the input offset, and `acq` raises its gm for a fast acquisition. remlim_ctrl, a
synthesisable SystemVerilog block on a 100 MHz housekeeping clock, sequences the mode, the
acquisition and a `ready` flag.

The input stage and first gain stage, with their neutralization devices, are drawn by a KLayout
script from the kit's PCells. Every chain bench simulates that front extracted, on its mended
netlist (Magic's extraction with each C_N dummy given its drawn junctions, `make prepare`), with the
other blocks as schematic with estimated wire loads. The whole circuit runs in ngspice with
remlim_ctrl in Icarus through d_cosim. A Python model of the chain takes its parameters from block
benches at each corner and is compared with the transistors on the 6 Gb/s eye. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst). What is not met or not built is listed in
`signoff/pending`, which CI prints.

## Block diagram

```
            remlim_front                          remlim_gain x3        remlim_buffer
inp ─┬─[2x50 Ω]─┐  ┌──────────┐  ┌──────────┐   ┌─────┐ ┌─────┐ ┌─────┐   ┌──────┐
inn ─┘  centre  └─▶│ input    │─▶│ gain 1   │──▶│ g2  │▶│ g3  │▶│ g4  │──▶│ CML  │──▶ outp/outn
     tap on cmim   │ stage+CN │  │ stage+CN │   │ +CN │ │ +CN │ │ +CN │   │ +CN  │     (50 fF)
                   └────▲─────┘  └──────────┘   └─────┘ └─────┘ └─────┘   └──┬───┘
   cascoded correction  │ corp/corn     (drawn: layout/remlim_front.py)      │ senp/senn
                        └──────────── remlim_offset: gm-C integrator ◀───────┘
                                      (resistor divider, cap_cmim, acq boost)
remlim_bias: beta-multiplier reference, 10 uA nbias, tail diode with two steal loops driven by
remlim_replica (a balanced w = 4 stage): headroom loop (replica tail node >= 7 % of vdd) and
swing clamp (output common mode >= 77 % of vdd, 0.55 V of swing at 1.2 V) -> vtail to every tail
but the input stage's. Input tail loop: a third diode and steal, whose OTA holds gain stage 1's
tail node (gtail) at the replica's -> vtin to the input stage's tail, whose node follows the
input common mode.
fast, quarter: tail legs 1:1:2 and load segments 1:2:4 in every stage and the replica (leg c
         and the lower bypass in fast mode, leg b and the upper bypass off in quarter mode);
         gm and boost of the offset integrator. fast wins when both are high.
acq:     acquisition pair of the offset integrator.

remlim_ctrl (rtl/remlim_ctrl.sv, clk 100 MHz): rst_n, rate_req[1:0] -> fast, quarter, acq, ready
  reset -> wait 1000 cycles -> acq 16 cycles -> ready
  rate_req change -> 2-flip-flop synchroniser, 2-sample filter -> fast or quarter changes,
  ready falls -> wait 12 cycles -> acq 16 cycles (120 into quarter mode, 64 on leaving it)
  -> ready
```

Ports of `remlim` (cells/remlim.spice): `vdd vss inp inn outp outn fast quarter acq`. Ports of
`remlim_ctrl`: `clk rst_n rate_req[1:0] fast quarter acq ready`. A request of 1x selects fast mode,
01 quarter mode and 00 low-power mode, and `fast` and `quarter` are never high together.

## Results

The table gives the figures of `signoff run` on the three configurations in the clean-clone CI
run of commit 2c09425 (38 min of wall time on 8 cores, nothing else running).
remlim_front, remlim and remlim_crossings all end in SIGNOFF PASS. Chain rows have the front
extracted with its dummy junctions mended and the other blocks as schematic with wire estimates.
Each figure is the worst over the corners typ, slow_hot, slow_cold and fast_cold, and over the modes
that the row names, unless a corner is given. Mismatch rows use fixed seeds. The full tables, with
min, typ, max and margins, are in section 5 of the datasheet. Rows marked own are the project's.
Gain is read at 100 MHz. The bandwidth is where the gain has fallen 3 dB below that value, and the
peaking is the highest gain at any frequency less that value, so a rise of the gain below 100 MHz
counts as peaking.

| Row | Limit | Result | Status |
|---|---|---|---|
| gain, fast mode | >= 24 dB | 27.50 dB (slow_hot); 31.98 dB typ | met |
| bandwidth, fast mode | >= 3 GHz | 3.031 GHz (slow_hot); 3.489 GHz typ | met |
| bandwidth, low-power mode | >= 1.2 GHz | 1.461 GHz (slow_cold) | met |
| peaking, fast and low-power mode | <= 1.5 dB | 0.40 dB (fast_cold, fast mode) | met |
| eye, 25 mVppd PRBS7 at 6 Gb/s | >= 200 mVppd | 537.5 mVppd (slow_hot); 845 mVppd typ | met |
| offset after cancellation, mean +- 3 sigma, typ | +-2 mV | -0.83 to +0.81 mV (50 samples) | met |
| fast-mode power, typ | <= 24 mW | 23.54 mW | met |
| bit errors, whole circuit with remlim_ctrl (6 Gb/s, mode change, 2.5 Gb/s) | 0 | 0 at every corner | met |
| offset loop phase margin, both modes, acq high and low | >= 60 deg | 74.4 deg (fast_cold, acq, low power) | met |
| replica loop phase margin, both modes | >= 60 deg | 75.6 deg (fast_cold, low power) | met |
| start-up, 1 us and 100 us ramps, zero-current state | <= 10 us | 1.13 us (slow_hot) | met |
| model eye against the transistor eye, 6 Gb/s | <= 15 % | 6.50 % (fast_cold) | met |
| remlim_ctrl testbench failures, reset unknowns, router violations | 0 | 0, 0, 0 | met |
| remlim_ctrl setup and hold slack, 5 % derate | >= 0 ns | 1.644 ns (slow), 0.117 ns (fast) | met |
| S11 up to 3 GHz, chain and front (stretch) | >= 10 dB | 21.42 dB (slow_cold) | met |
| input noise (stretch) | <= 250 uVrms | 243.4 uVrms (slow_hot, fast mode) | met |
| offset loop low corner, fast and low-power mode (stretch) | <= 1000 kHz | 1616 kHz (fast_cold, low power); 609 to 652 kHz typ. In quarter-rate mode the low corner is higher and also misses 1000 kHz. | missed, pending |
| gain at the ss/bcs crossings, input common mode vdd - 0.15 V to vdd (own) | >= 24 dB | 25.02 dB (85 C, input at vdd) | met |
| input tail loop phase margin, fast and low-power mode, input common mode at both ends (own) | >= 60 deg | 73.1 deg (fast_cold, low power); 68.7 deg with ff, bcs passives, 1.32 V, 85 C | met |
| front alone, fast-mode bandwidth (own) | >= 3 GHz | 5.74 GHz (slow_hot) | met |
| acquisition from 15 mV, also after a mode change (own) | +-2 mV | 0.85 mV (slow_hot, fast mode) | met |
| acquisition under mismatch, 10 samples at typ (own) | +-2 mV | 1.47 mV (fast mode) | met |
| offset at slow_hot and slow_cold, 50 samples (own) | +-2 mV | -1.40 to +1.37 mV (slow_hot) | met |
| correction range each way (own) | >= 25 mV | 38.4 mV (slow_cold, low power) | met |
| correction range beyond each sample's offset, 50 samples (own) | >= 25 mV | 33.3 mV fast (typ), 28.5 mV low power (slow_cold), 40.2 mV quarter | met |
| power-up to ready, full 1000-cycle wait (own) | <= 12 us | 11.39 us | met |
| vtail error when acq first rises after power-up (own) | <= 1 % | 0.00017 % | met |
| gain, quarter rate (own) | >= 24 dB | 46.6 dB (slow_hot) | met |
| bandwidth, quarter rate (own) | >= 0.6 GHz | 0.752 GHz (slow_cold) | met |
| peaking, quarter rate (own) | <= 1.5 dB | 0.85 dB (fast_cold) | met |
| eye, 25 mVppd PRBS7 at 1.25 Gb/s (own) | >= 200 mVppd | 1198 mVppd (slow_cold) | met |
| quarter-rate power, typ (own) | <= 7 mW | 6.81 mW | met |
| quarter-rate offset, typ, slow_hot, slow_cold (own) | +-2 mV | -0.24 to +0.27 mV (slow_hot) | met |
| quarter-rate offset, replica and input tail loop phase margin (own) | >= 60 deg | 66.0, 72.1 and 77.4 deg (fast_cold) | met |
| bit errors, round trip to the quarter rate, every corner (own) | 0 | 0 | met |
| acquisition with data from an uncorrected offset, low-power mode (own, outside CI) | +-2 mV | 4.85 mV (slow_hot, acquire_data bench with `signoff sim` on the cells of commit 2c09425, extracted front) | missed, pending |
| DRC and LVS of the drawn front | 0 errors, match | 0 errors, match | met |

Faults planted by patches and caught in the same run: `startup_leg_missing` (startup row),
`front_dummy_wrong_input` (LVS), `gain_dummy_same_side` (bw_lp), `gain_leg_b_wrong_pin`
(power_quarter) and `ctrl_acq_early` (ctrl_bench). The same-side dummies also move the model's
figures (datasheet, section 7).

The whole bench starts past power-up: its remlim_ctrl is built with a 2-cycle power-up wait. The
power-up bench runs the full 1000-cycle wait from a supply ramp at a 2 ns step with no data.

The plots of the datasheet (doc/plots) are drawn by `make` with model/plots.py, apart from the
layout, which `make layout` draws. The drawn front is shown below.

![Drawn front](doc/plots/layout_front.png)

## Commands

- `make` runs the chain's ac, eye, quarter-rate eye, whole and model benches at the typical corner
  (`build/sim`), the eye at slow_hot and the offset over 50 mismatch samples, and draws the plots of
  doc/plots with model/plots.py.
- `make layout` runs layout/remlim_front.py in KLayout, writing build/layout/remlim_front.gds and
  doc/plots/layout_front.png.
- `make prepare` builds every file that a sign-off run needs: the GDS, the front's extraction with
  `signoff extract`, its mended copy build/mended/remlim_front.spice (layout/dummy_junctions.py,
  which gives each tied C_N dummy its drawn junctions) and the co-simulation images. Every
  sign-off, chain and block target runs it first.
- `make cosim` builds remlim_ctrl for d_cosim: build/cosim/remlim_ctrl_whole.vvp with a 2-cycle
  power-up wait for the whole bench, build/cosim/remlim_ctrl_powerup.vvp with the full 1000
  cycles for the power-up bench, and build/cosim/remlim_ctrl_quarter.vvp for the quarter_trip
  bench, which leaves reset in low-power mode after a 2-cycle wait with `fast` not inverted.
- `make check` runs every test (pytest: the extractors, the model, the budget, the logic bench's
  and flow script's parsing, the extraction mending, the deck writers and the table generator) and
  then `signoff run` on signoff/remlim_front.toml, signoff/remlim.toml and
  signoff/remlim_crossings.toml, after printing `signoff/pending`.
- `make tables` writes the datasheet's tables (doc/tables) from the values of the last sign-off
  run with model/tables.py.
- `make blocks` runs the block benches that no row uses (gain stage with C_N at 0, 0.7, 1 and 1.3,
  replica, mode change, input common mode, overdrive, offset integrator, C_N/C_gd of the extracted
  front) and the device bench at typ, slow_hot and slow_cold.
- `make crossings` runs each block's shortest bench, in both modes, at slow_cold and at the
  crossings of signoff/remlim_crossings.toml, and in quarter-rate mode. It runs outside CI; its
  figures are in design notes 21, 32 and 39. It stops at fast_hot's quarter-mode offset_cell run,
  whose unity-gain measure finds nothing (signoff/pending).
- `make model-quarter` fits the model from quarter-mode block benches at typ and sets its
  1.25 Gb/s eye beside the transistor quarter-rate eye (benches/eye_quarter.sp), with the
  PRBS15 eye, bathtub width and sensitivity at that rate. It has no row and runs outside CI.
- `make bandwidth` runs the chain's ac bench at slow_hot and slow_cold in fast mode.
- `make quarter-trip` runs the quarter_trip bench at the four corners, as the function_quarter row
  does in CI.
- `make offset-quarter` runs the quarter-rate offset over 50 mismatch samples at fast_cold, the one
  corner that no row runs in that mode.
- `make acquire-search` runs the acquire bench with data through all six mode changes at the four
  corners (`ACQUIRE_SEARCH=--schematic` takes the front as schematic). The rows of
  signoff/remlim.toml run each change at the corner where it found it worst. It runs outside CI;
  its figures are in the datasheet, section 11.
- `python3 model/budget.py --levers` prices each bandwidth lever node by node at the named corners.
- `python3 flow/ctrl_flow.py` runs remlim_ctrl through the stock OpenROAD flow (ORFS at
  `$FLOW_HOME`, platform ihp-sg13g2) and times it at the slow and fast corners with a 5 % derate.
  It does not call the flow's `make lvs`, which fails as installed.

CI (`.ci/run`) checks that ngspice (with its Icarus co-simulation library), KLayout, Magic, Netgen,
Icarus Verilog, Yosys, OpenROAD, the ORFS platform and `signoff` are installed, installs numpy,
scipy, matplotlib and pytest from PyPI and calls `make check`.

## Sign-off

The project needs the `signoff` command (with ngspice, Icarus Verilog, KLayout, Magic, Netgen,
OpenROAD with ORFS and the IHP SG13G2 kit under `$PDK_ROOT`). It is the project's sign-off; the
project writes no check of its own for what it judges. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.
The drawn front (signoff/remlim_front.toml), the chain (signoff/remlim.toml) and the crossing rows
(signoff/remlim_crossings.toml) each end in `SIGNOFF PASS`. The stretch row f_low is missed and
printed, and gates nothing. The pending list also holds the acquisitions with data, which run
outside CI, the correction range under mismatch at the fast_hot crossing (19.5 mV against 25 mV,
offset bench on the cells of commit 2c09425, front extracted), which no row runs, and the C_N bank, which is not built yet.

## Layout of the repository

| Path | What |
|---|---|
| cells/ | one block a file, hand-written SPICE: remlim_bias, remlim_replica, remlim_front, remlim_gain, remlim_buffer, remlim_offset, and the top remlim |
| rtl/ | remlim_ctrl.sv, the mode and acquisition sequencer |
| tb/ | the Icarus testbench and reset test of remlim_ctrl, and ctrl_sim.py, which runs them for signoff |
| flow/ | ctrl_flow.py with the ORFS configuration, SDC and hook scripts of remlim_ctrl |
| layout/ | remlim_front.py (the drawn front, from the kit's PCells), dummy_junctions.py (the mended extraction of `make prepare`) |
| benches/ | plain ngspice decks; front_*.sp and front_cn.py belong to the drawn front's configuration; remlim_ctrl_pins.sv carries remlim_ctrl into d_cosim; quarter_trip.py runs the quarter-rate round trip; prbs7_*.inc, whole_*.inc and acquire_*.inc are generated by model/prbs.py (command in their banner) |
| model/ | chain.py (behavioural model and its bench), measure.py (eye, bandwidth, error count, loop gain, noise, S11 extractors), budget.py (stage budget and levers), prbs.py, plots.py, tables.py |
| signoff/ | remlim.limits.toml and remlim_front.limits.toml (copies of the locked limits), remlim.toml, remlim_front.toml, remlim_crossings.toml, pending |
| tests/ | pytest tests; tests/cases/ holds the project's own test inputs, tests/faults/ the deliberate-bug patches |
| doc/ | datasheet.rst, tables/ (generated by model/tables.py), design_notes.rst (design failures, causes and fixes), design_review.rst (review findings and their coverage), plots/ |
