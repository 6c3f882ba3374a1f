# REMLIM

REMLIM is a two-speed CMOS limiting post-amplifier on IHP SG13G2 (sg13_lv devices, 1.2 V). It takes
a TIA's differential output and drives a CDR sampler (50 fF a side) with limited CML: 6 Gb/s in fast
mode, 2.5 Gb/s in low-power mode, where the stages run at half current with doubled loads. Every gain
stage is neutralized by cross-coupled capacitors: a cut-off sg13_lv dummy of half the pair's width,
gate on one input and diffusion on the opposite output. An offset loop (a gm-C integrator on
cap_cmim) cancels the input offset; `acq` raises its gm for a fast acquisition.

The analog chain is complete and meets its rows at the four corners with its front drawn: the input
stage and first gain stage, with their neutralization devices, are a KLayout script from the kit's
PCells, and every chain bench simulates that front extracted, with the other blocks as schematic
with estimated wire loads. The fast-mode bandwidth is 2.5 % short at the slow corners. The mode
and acquisition logic and the behavioural model are not built yet. What is not met or not built is
listed in `signoff/pending`, which CI prints.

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
fast: tail leg and load segment in every stage and the replica; gm of the offset integrator.
acq:  acquisition pair of the offset integrator.
```

Ports of `remlim` (cells/remlim.spice): `vdd vss inp inn outp outn fast acq`.

## Results

Figures of `signoff run` on the three configurations, as `.ci/run` ran them in a clean clone of the
final commit. Chain rows (signoff/remlim.toml) have the extracted front (Magic, capacitance only) in
place and the other blocks as schematic with wire estimates. Worst over the corners typ, slow_hot,
slow_cold and fast_cold unless a corner is named; mismatch rows use fixed seeds.

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| gain, fast mode | >= 24 dB | 28.0 dB (slow_hot); 32.1 dB typ | extracted front | met |
| bandwidth, fast mode | >= 3 GHz | 2.92 GHz (slow_hot), 2.93 GHz (slow_cold); 3.36 GHz typ | extracted front | missed, pending |
| bandwidth, low-power mode | >= 1.2 GHz | 1.52 GHz (slow_cold); 1.69 GHz typ | extracted front | met |
| peaking, both modes | <= 1.5 dB | 0.53 dB (slow_cold, fast mode) | extracted front | met |
| eye, 25 mVppd PRBS7 at 6 Gb/s | >= 200 mVppd | 558 mVppd (slow_hot); 843 mVppd typ | extracted front | met |
| offset after cancellation, mean +- 3 sigma | +-2 mV | -0.78 to +0.81 mV (typ, 50 samples) | extracted front | met |
| fast-mode power, typ | <= 24 mW | 22.5 mW | extracted front | met |
| bit errors, whole circuit (6 Gb/s, mode change, 2.5 Gb/s) | 0 | 0 at every corner | extracted front | met |
| offset loop phase margin | >= 60 deg | 75.8 deg (fast_cold, acq, low-power mode) | extracted front | met |
| replica loop phase margin | >= 60 deg | 70.4 deg (fast_cold, low-power mode) | extracted front | met |
| start-up: 1 us and 100 us ramps, zero-current state | <= 10 us | 1.12 us (slow_hot) | extracted front | met |
| acquisition from 15 mV, also after a mode change (own row) | +-2 mV | -1.11 mV (slow_hot, fast mode) | extracted front | met |
| acquisition under mismatch (own row, 10 samples at typ) | +-2 mV | -1.76 mV (fast mode) | extracted front | met |
| offset at slow_hot and slow_cold (own row, 50 samples) | +-2 mV | -1.26 to +1.32 mV (slow_hot) | extracted front | met |
| correction range each way (own row) | >= 25 mV | 35.3 mV (slow_hot, fast mode) | extracted front | met |
| correction range beyond each sample's offset (own rows, 50 samples) | >= 25 mV | 26.0 mV (slow_hot, fast mode) | extracted front | met |
| gain where ss transistors meet bcs passives (own row) | >= 24 dB | 24.01 dB (85 C, 1.08 V) | extracted front | met |
| S11 up to 3 GHz, front alone (stretch) | >= 10 dB | 21.4 dB (slow_cold) | extracted front | met |
| S11 up to 3 GHz, chain (stretch) | >= 10 dB | 21.4 dB (slow_cold) | extracted front | met |
| input noise (stretch) | <= 250 uVrms | 225 uVrms (slow_hot, fast mode) | extracted front | met |
| offset loop low corner (stretch) | <= 1000 kHz | 1509 kHz (fast_cold); 628 kHz typ | extracted front | missed |
| front alone, fast-mode bandwidth (own row) | >= 3 GHz | 5.17 GHz (slow_hot) | extracted front | met |
| DRC and LVS of the drawn front | 0 errors, match | 0 errors, 43 devices match | layout | met |
| model, remlim_ctrl rows | | not built | | pending |

The bandwidth row misses because Magic gives the C_N dummies, whose drain and source are one
net, wrong junctions (design note 19). `make dummy-check` runs the same chain with the dummies'
junctions as drawn and gives 3.02 GHz at slow_hot and slow_cold. Both planted faults are caught:
`startup_leg_missing` by the startup row and `front_dummy_wrong_input` by LVS. The whole CI run took
10 min 10 s of wall time on an 8-core machine (12 min 7 s in the run that made the figures above).

The drawn front (`make layout`, 42.2 x 65.0 um) is shown below; the plots from `make plots` are
the chain at typ with the extracted front: `doc/plots/ac_typ.png` (gain against frequency, both
modes) and `doc/plots/eye_typ.png` (the 6 Gb/s eye).

![Drawn front](doc/plots/layout_front.png)

## Commands

- `make` runs the chain's ac, eye and whole benches at the typical corner (`build/sim`) and draws
  the plots.
- `make layout` runs layout/remlim_front.py in KLayout, writing build/layout/remlim_front.gds and
  doc/plots/layout_front.png. Every sign-off and chain target runs it first.
- `make check` runs every test (pytest on the measurement code, the budget model, the extraction
  mending and the C_N/C_gd deck writer) and then `signoff run` on signoff/remlim_front.toml,
  signoff/remlim.toml and signoff/remlim_crossings.toml, after printing `signoff/pending`.
- `make blocks` runs the block benches that no row uses (gain stage with C_N at 0, 0.7, 1 and 1.3,
  replica, mode change, input common mode, overdrive, offset integrator, C_N/C_gd of the extracted
  front) and the device bench at typ, slow_hot and slow_cold.
- `make crossings` runs each block's shortest bench, in both modes, at slow_cold and at the
  crossings of signoff/remlim_crossings.toml (ss with bcs passives and ff with wcs passives at both
  temperatures, ff at 85 C and 1.08 V). It runs outside CI; its figures are in design note 21.
- `make dummy-check` runs the chain's ac bench at the slow corners with the front's extraction
  mended for the dummies' junctions (design note 19).
- `python3 model/budget.py --levers` prices each bandwidth lever node by node at the named corners.

CI (`.ci/run`) checks that ngspice, KLayout, Magic, Netgen and `signoff` are installed, installs
numpy, scipy, matplotlib and pytest from PyPI and calls `make check`.

## Sign-off

The project needs the `signoff` command (with ngspice, KLayout, Magic, Netgen and the IHP SG13G2
kit under `$PDK_ROOT`). It is the project's sign-off; the project writes no check of its own for
what it judges. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list in `signoff/pending`. The drawn front
(signoff/remlim_front.toml) and the crossing rows (signoff/remlim_crossings.toml) end in
`SIGNOFF PASS`; the chain (signoff/remlim.toml) ends in `SIGNOFF OPEN`.

## Layout of the repository

| Path | What |
|---|---|
| cells/ | one block a file, hand-written SPICE: remlim_bias, remlim_replica, remlim_front, remlim_gain, remlim_buffer, remlim_offset, and the top remlim |
| layout/ | remlim_front.py (the drawn front, from the kit's PCells), dummy_junctions.py (the mended extraction of `make dummy-check`) |
| benches/ | plain ngspice decks; front_*.sp and front_cn.py belong to the drawn front's configuration; prbs7_*.inc are generated by model/prbs.py (command in their banner) |
| model/ | measure.py (eye, bandwidth, error count, loop gain, noise, S11 extractors), budget.py (stage budget and levers), prbs.py, plots.py |
| signoff/ | remlim.limits.toml and remlim_front.limits.toml (copies of the locked limits), remlim.toml, remlim_front.toml, remlim_crossings.toml, pending |
| tests/ | pytest tests; tests/cases/ holds the project's own test inputs, tests/faults/ the deliberate-bug patches |
| doc/ | design_notes.rst (design failures, causes and fixes), design_review.rst (review findings and their coverage), plots/ |
