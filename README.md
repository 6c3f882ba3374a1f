# REMLIM

REMLIM is a two-speed CMOS limiting post-amplifier on IHP SG13G2 (sg13_lv devices, 1.2 V). It takes
a TIA's differential output and drives a CDR sampler (50 fF a side) with limited CML: 6 Gb/s in fast
mode, 2.5 Gb/s in low-power mode, where the stages run at half current with doubled loads. Every gain
stage is neutralized by cross-coupled capacitors: a cut-off sg13_lv dummy of half the pair's width,
gate on one input and diffusion on the opposite output. An offset loop (a gm-C integrator on
cap_cmim) cancels the input offset; `acq` raises its gm for a fast acquisition.

This is the first cut: every analog block is schematic transistors (no layout yet), and the mode
and acquisition logic, the behavioural model and the planted faults are not built. What is not met
or not built is listed in `signoff/pending`, which CI prints.

## Block diagram

```
            remlim_front                          remlim_gain x3        remlim_buffer
inp ─┬─[2x50 Ω]─┐  ┌──────────┐  ┌──────────┐   ┌─────┐ ┌─────┐ ┌─────┐   ┌──────┐
inn ─┘  centre  └─▶│ input    │─▶│ gain 1   │──▶│ g2  │▶│ g3  │▶│ g4  │──▶│ CML  │──▶ outp/outn
     tap on cmim   │ stage+CN │  │ stage+CN │   │ +CN │ │ +CN │ │ +CN │   │ +CN  │     (50 fF)
                   └────▲─────┘  └──────────┘   └─────┘ └─────┘ └─────┘   └──┬───┘
        correction pair │ corp/corn                                          │ senp/senn
                        └──────────── remlim_offset: gm-C integrator ◀───────┘
                                      (rhigh divider, cap_cmim, acq boost)
remlim_bias: beta-multiplier reference, 10 uA nbias, tail diode with two steal loops driven by
remlim_replica (a balanced w = 4 stage): headroom loop (replica tail node >= 10.5 % of vdd) and
swing clamp (output common mode >= 77 % of vdd, 0.55 V of swing at 1.2 V) -> vtail to every tail.
fast: tail leg and load segment in every stage and the replica; gm of the offset integrator.
acq:  acquisition pair of the offset integrator.
```

Ports of `remlim` (cells/remlim.spice): `vdd vss inp inn outp outn fast acq`.

## Results

Figures of `signoff run signoff/remlim.toml`, as `.ci/run` ran it in a clean clone, on the schematic
netlists (source: schematic; no layout is extracted yet). Worst over the corners typ, slow_hot,
slow_cold and fast_cold unless a corner is named; mismatch: 50 fixed-seed samples at typ.

| Row | Limit | Result | Status |
|---|---|---|---|
| gain, fast mode | >= 24 dB | 28.9 dB (slow_hot); 34.5 dB typ | met |
| bandwidth, fast mode | >= 3 GHz | 2.77 GHz (slow_cold), 2.78 GHz (slow_hot); 3.13 GHz typ | missed, pending |
| bandwidth, low-power mode | >= 1.2 GHz | 1.43 GHz (slow_cold); 1.60 GHz typ | met |
| peaking, both modes | <= 1.5 dB | 0.23 dB (slow_cold) | met |
| eye, 25 mVppd PRBS7 at 6 Gb/s | >= 200 mVppd | 589 mVppd (slow_hot); 994 mVppd typ | met |
| offset after cancellation, mean +- 3 sigma | +-2 mV | -1.66 to +1.95 mV (typ, 50 samples): 2.5 % of margin | met |
| fast-mode power, typ | <= 24 mW | 19.5 mW | met |
| bit errors, whole circuit (6 Gb/s, mode change, 2.5 Gb/s) | 0 | 0 at every corner | met |
| offset loop phase margin | >= 60 deg | 74.3 deg (fast_cold, acq, low-power mode) | met |
| replica loop phase margin | >= 60 deg | 68.5 deg (fast_cold, low-power mode) | met |
| start-up from a 1 us ramp | <= 10 us | 1.29 us (slow_cold) | met |
| acquisition from 15 mV, residual at ready (own row) | +-2 mV | 0.89 mV (slow_hot, fast mode) | met |
| correction range each way (own row) | >= 25 mV | 27.0 mV (slow_hot, fast mode) | met |
| S11 up to 3 GHz (stretch) | >= 10 dB | 21.5 dB | met |
| input noise (stretch) | <= 250 uVrms | 216 uVrms (slow_hot, fast mode) | met |
| offset loop low corner (stretch) | <= 1000 kHz | 2217 kHz (fast_cold); 958 kHz typ | missed |
| model, remlim_ctrl rows | | not built | pending |

The whole bench (6 Gb/s, mode change and acquisition, 2.5 Gb/s: 355 ns) took 161 to 169 s of
ngspice analysis time a corner (`rusage time`, one thread) in that run. The whole CI run took
3 min 31 s of wall time on an 8-core machine.

Plots (from `make plots`, schematic, typ): `doc/plots/ac_typ.png` (gain against frequency, both
modes) and `doc/plots/eye_typ.png` (the 6 Gb/s eye).

## Commands

- `make` runs the chain's ac, eye and whole benches at the typical corner (`build/sim`) and draws
  the plots.
- `make check` runs every test (pytest on the measurement code and the budget model) and then
  `signoff run signoff/remlim.toml`, after printing `signoff/pending`.
- `make blocks` runs the block benches that no row uses (gain stage with C_N at 0, 0.7, 1 and 1.3,
  replica, input common mode, overdrive, offset integrator) and the device bench at typ, slow_hot
  and slow_cold.

CI (`.ci/run`) installs numpy, scipy, matplotlib and pytest from PyPI and calls `make check`.

## Sign-off

The project needs the `signoff` command (with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`).
It is the project's sign-off; the project writes no check of its own for what it judges. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list in `signoff/pending`; this first cut ends there.

## Layout of the repository

| Path | What |
|---|---|
| cells/ | one block a file, hand-written SPICE: remlim_bias, remlim_replica, remlim_front, remlim_gain, remlim_buffer, remlim_offset, and the top remlim |
| benches/ | plain ngspice decks; prbs7_*.inc are generated by model/prbs.py (command in their banner) |
| model/ | measure.py (eye, bandwidth, error count, loop gain, noise, S11 extractors), budget.py (stage budget), prbs.py, plots.py |
| signoff/ | remlim.limits.toml (copy of the locked limits), remlim.toml, pending |
| tests/ | pytest tests; tests/cases/ holds the project's own test inputs |
| doc/ | design_notes.rst (design failures, causes and fixes), design_review.rst (review findings and their coverage), plots/ |
