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
script from the kit's PCells, and every chain bench simulates that front extracted, with the other
blocks as schematic with estimated wire loads. The front is simulated on its mended extraction,
Magic's netlist with each C_N dummy given its drawn junctions (`make prepare`). The whole circuit
runs in ngspice with remlim_ctrl in Icarus through d_cosim. A Python model of the chain takes its parameters from block benches at each
corner and is compared with the transistors on the 6 Gb/s eye. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst). The clean-clone CI run of commit 5a736ba is red: two mismatch rows that were met before regressed
(see Results), and its 34.5 min of wall time is over the 30 min budget. What is not met or not
built is listed in `signoff/pending`, which CI prints.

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
swing clamp (output common mode >= 77 % of vdd, 0.55 V of swing at 1.2 V) -> vtail to every tail.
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

The quarter rate and the mended extraction are new in this revision, and the table further below
is still the clean-clone CI run of commit ab5cb81, before them. Figures of this revision, each from
`signoff sim` with the front extracted and its dummy junctions mended (cells of commit 4815a04):

| Row | Limit | Result | Status |
|---|---|---|---|
| bandwidth, fast mode | >= 3 GHz | 3.007 GHz (slow_hot), 3.021 GHz (slow_cold) | met |
| gain where ss transistors meet bcs passives (own row) | >= 24 dB | 24.24 dB (85 C) | met |
| gain, quarter rate (own row) | >= 24 dB | 45.2 dB (slow_hot) | met |
| bandwidth, quarter rate (own row) | >= 0.6 GHz | 0.748 GHz (slow_cold) | met |
| peaking, quarter rate (own row) | <= 1.5 dB | 0.68 dB (fast_cold) | met |
| replica loop phase margin, quarter rate (own row) | >= 60 deg | 69.5 deg (fast_cold) | met |
| acquisition with data, six mode changes (outside CI) | +-2 mV | 3.46 mV low power to fast (slow_hot); the other five within 1.53 mV | missed, pending |
| bit errors, round trip to the quarter rate (outside CI) | 0 | 0 at typ; other corners not run | pending |

The quarter-rate eye, power, offset, correction range and offset-loop rows run in CI; their figures
are in the CI run's report.
The model's 1.25 Gb/s eye agrees with the transistors' within 0.05 % at typ (datasheet, section 7).

Figures of `signoff run` on the three configurations, as `.ci/run` ran them in a clean clone of
commit ab5cb81 (18 min 41 s of wall time on 8 cores). The clean-clone run of commit 516a50a, with
the same circuits, gave the same values (its tables written by model/tables.py match those from
ab5cb81) in 25 min 28 s. Chain rows (signoff/remlim.toml) have the
extracted front (Magic, capacitance only) in place and the other blocks as schematic with wire
estimates. Worst over the corners typ, slow_hot, slow_cold and fast_cold unless a corner is named;
mismatch rows use fixed seeds. The full tables, with min, typ, max and margins, are in section 5 of
the datasheet.

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| gain, fast mode | >= 24 dB | 28.0 dB (slow_hot); 32.1 dB typ | extracted front | met |
| bandwidth, fast mode | >= 3 GHz | 2.92 GHz (slow_hot), 2.93 GHz (slow_cold); 3.36 GHz typ | extracted front | missed, pending |
| bandwidth, low-power mode | >= 1.2 GHz | 1.52 GHz (slow_cold); 1.69 GHz typ | extracted front | met |
| peaking, both modes | <= 1.5 dB | 0.53 dB (slow_cold, fast mode) | extracted front | met |
| eye, 25 mVppd PRBS7 at 6 Gb/s | >= 200 mVppd | 558 mVppd (slow_hot); 843 mVppd typ | extracted front | met |
| offset after cancellation, mean +- 3 sigma | +-2 mV | -0.78 to +0.81 mV (typ, 50 samples) | extracted front | met |
| fast-mode power, typ | <= 24 mW | 22.5 mW | extracted front | met |
| bit errors, whole circuit with remlim_ctrl (6 Gb/s, mode change, 2.5 Gb/s) | 0 | 0 at every corner (299 and 264 bits while ready is high) | extracted front, logic in Icarus | met |
| offset loop phase margin | >= 60 deg | 75.8 deg (fast_cold, acq, low-power mode) | extracted front | met |
| replica loop phase margin | >= 60 deg | 70.4 deg (fast_cold, low-power mode) | extracted front | met |
| start-up: 1 us and 100 us ramps, zero-current state | <= 10 us | 1.12 us (slow_hot) | extracted front | met |
| model eye against the transistor eye, 6 Gb/s | <= 15 % | 6.49 % (fast_cold); 2.0 to 5.7 % elsewhere | model and extracted front | met |
| remlim_ctrl testbench failures | 0 | 0 (328,706 checks) | Icarus | met |
| remlim_ctrl unknown outputs after reset | 0 | 0 (4,480 samples) | Icarus | met |
| remlim_ctrl setup slack, slow corner, 5 % derate | >= 0 ns | 1.65 ns | routed, OpenROAD | met |
| remlim_ctrl hold slack, fast corner, 5 % derate | >= 0 ns | 0.099 ns | routed, OpenROAD | met |
| remlim_ctrl router violations | 0 | 0 | routed, OpenROAD | met |
| power-up to ready, full 1000-cycle wait (own row) | <= 12 us | 11.39 us | extracted front, logic in Icarus | met |
| vtail error when acq first rises after power-up (own row) | <= 1 % | 0.00013 % (fast_cold) | extracted front, logic in Icarus | met |
| acquisition from 15 mV, also after a mode change (own row) | +-2 mV | -1.11 mV (slow_hot, fast mode) | extracted front | met |
| acquisition under mismatch (own row, 10 samples at typ) | +-2 mV | -1.76 mV (fast mode) | extracted front | met |
| offset at slow_hot and slow_cold (own row, 50 samples) | +-2 mV | -1.26 to +1.32 mV (slow_hot) | extracted front | met |
| correction range each way (own row) | >= 25 mV | 35.3 mV (slow_hot, fast mode) | extracted front | met |
| correction range beyond each sample's offset (own rows, 50 samples) | >= 25 mV | 26.0 mV (slow_hot, fast mode) | extracted front | met |
| gain where ss transistors meet bcs passives (own row) | >= 24 dB | 24.01 dB (85 C, 1.08 V) | extracted front | met |
| S11 up to 3 GHz, front alone (stretch) | >= 10 dB | 21.4 dB (slow_cold) | extracted front | met |
| S11 up to 3 GHz, chain (stretch) | >= 10 dB | 21.4 dB (slow_cold) | extracted front | met |
| input noise (stretch) | <= 250 uVrms | 225 uVrms (slow_hot, fast mode) | extracted front | met |
| offset loop low corner (stretch) | <= 1000 kHz | 1509 kHz (fast_cold); 538 to 628 kHz typ | extracted front | missed, pending (two attempts, design note 25) |
| front alone, fast-mode bandwidth (own row) | >= 3 GHz | 5.17 GHz (slow_hot) | extracted front | met |
| DRC and LVS of the drawn front | 0 errors, match | 0 errors, 43 devices match | layout | met |

The bandwidth row misses because Magic gives the C_N dummies, whose drain and source are one
net, wrong junctions (design note 19). `make dummy-check` runs the same chain with the dummies'
junctions as drawn and gives 3.02 GHz at slow_hot and slow_cold. Four planted faults are listed and
caught: `startup_leg_missing` by the startup row, `front_dummy_wrong_input` by LVS,
`gain_dummy_same_side` (the remlim_gain dummies on the same-side output) by bw_lp, at 0.98 to
1.10 GHz, and `ctrl_acq_early` (acquisition a cycle short) by ctrl_bench, with 1820 failures. The
same-side dummies move the model's figures: at typ its eye falls from 805 to 733 mV and gain stage
2's pole from 10.0 to 7.6 GHz (datasheet, section 7).

The whole bench starts past power-up: its remlim_ctrl is built with a 2-cycle power-up wait, because
10 us at a 5 ps step would take over an hour a corner. The power-up bench runs the full 1000-cycle
wait from a supply ramp at a 2 ns step with no data and reaches `ready`.

The plots of the datasheet (doc/plots) are drawn from the same CI run by model/plots.py, apart from
the layout. The drawn front (`make layout`, 42.2 x 67.4 um) is shown below.

![Drawn front](doc/plots/layout_front.png)

## Commands

- `make` runs the chain's ac, eye, whole and model benches at the typical corner (`build/sim`), the
  eye at slow_hot and the offset over 50 mismatch samples, and draws the plots of doc/plots with
  model/plots.py.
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
  figures are in design notes 21 and 32.
- `make model-quarter` fits the model from quarter-mode block benches at typ and sets its
  1.25 Gb/s eye beside the transistor quarter-rate eye (benches/eye_quarter.sp), with the
  PRBS15 eye, bathtub width and sensitivity at that rate. It has no row and runs outside CI.
- `make bandwidth` runs the chain's ac bench at slow_hot and slow_cold in fast mode.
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
The drawn front (signoff/remlim_front.toml) and the crossing rows (signoff/remlim_crossings.toml)
end in `SIGNOFF PASS`; the chain (signoff/remlim.toml) ends in `SIGNOFF OPEN`.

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
