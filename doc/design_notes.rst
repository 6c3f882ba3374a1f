=====================
REMLIM design notes
=====================

Each note records a design failure met while building the chain, its
cause and its fix, at the corner named. Notes 1 to 13 are from the
schematic chain of the first cut, where "the CI run" means ``signoff run``
as ``.ci/run`` ran it on the commit that closed the first cut. From note 14
on, each figure says whether the front was schematic or extracted, and
"the CI run" means the clean-clone run of the final commit, with the
extracted front. A bench name means that bench in benches/, run alone with
``signoff sim``; "scratch deck" means an ngspice deck made for the
diagnosis and not kept.

Stage count, current density and taper
======================================

Chosen with ``python3 model/budget.py`` (the equations of the plan's sections
3.2 to 3.4, fed by the device bench's figures for sg13_lv_nmos at L = 0.13 um;
model, not simulation). Six stages of 24 um at 50 uA/um in fast mode
(25 uA/um in low-power mode), untapered, give:

========== ======= ============ ========== =========== ==========
corner     swing V fast gain dB fast GHz   low-power   power mW
                                           GHz
========== ======= ============ ========== =========== ==========
typ        0.550   31.2         3.20       1.68        18.6
slow_hot   0.482   25.1         2.91       1.54        13.5
slow_cold  0.416   28.5         2.88       1.51        12.0
fast_cold  0.550   33.1         3.48       1.82        22.8
========== ======= ============ ========== =========== ==========

Five stages miss the 24 dB gain row at slow_hot (note 4). Seven or more
stages lower each stage's bandwidth further for gain that no row asks for.
A taper toward the load gains nothing here: at 24 um a stage's input is
already close to the 50 fF sampler load, so the last node's pole is within
7 % of the others. The fast-mode bandwidth row (3 GHz) is out of reach of
this topology at slow_hot and slow_cold by the model (2.91 and 2.88 GHz); the
schematic chain agrees (signoff/pending holds the measured figures).

1. Reference-set swing collapsed at the cold corners
====================================================

The first bias set the chain's swing clamp as a copy of the beta-multiplier
current into the tail diode. The reference runs near weak inversion, so its
current fell from 18.8 uA at typ to 11.4 uA at slow_cold, and the replica
swing fell from 0.50 V to 0.32 V there (bias cell alone, scratch deck), costing every stage gain where the
headroom was not the limit.

The clamp now compares the replica's output common mode with a tap of an rppd
divider at 77 % of vdd (0.55 V of swing at 1.2 V), and the headroom loop's
0.12 V reference is a second tap at 10.5 % of vdd. Ratios of like resistors
track no process or temperature corner. The tail diode is fed with 14 times
the reference current, enough for the cold corner, and each loop steals the
excess that it must. Replica swing after the fix (schematic, remlim_bias with
one stage, scratch deck). In the whole chain now (replica bench): 0.58 V
typ, 0.52 V slow_hot, 0.45 V slow_cold, 0.62 V fast_cold.

2. Clamp amplifier could not turn its steal device off
======================================================

The clamp OTA has an NMOS input pair at the replica's output common mode
(about 0.9 V), and its output drove the steal device's gate directly. An
NMOS-pair OTA cannot pull its output below its own tail node, about 0.3 V
here and 0.6 V at fast_cold, where the steal device then took all 236 uA of
the tail diode's feed and vtail fell to 0.2 V. The bias came up with no tail
current.

The OTA output now drives a PMOS whose drain current is mirrored into the
steal device, so the output's high level turns the steal fully off. The fault
showed at one operating point of the bias cell at fast_cold (scratch
deck).

3. First gain stage starved of tail voltage at the slow corners
===============================================================

The input stage sits at an input common mode near vdd, so its tail has about
0.4 V across it, while the replica's tail has 0.12 V. Its tail legs therefore
carry more current than the replica's, its output common mode sits lower than
the replica's, and gain stage 1 (whose inputs it drives) had only 0.05 V on
its tail node at slow_cold (scratch deck of the chain). The input stage
loads are now 11 % below the chain's 5.5 kohm.um to carry the correction
pair's current, and a further 12 % below that for the tail excess. With the
correction tails of note 13, gain stage 1's tail node sits 25 to 41 mV below
the replica's (replica bench: 0.16 V against 0.19 V at typ, 0.064 V against
0.105 V at slow_hot, 0.077 V against 0.106 V at slow_cold, 0.24 V against
0.28 V at fast_cold). That is still a little headroom short at slow_hot;
making the loads a further 5 % lower won only 4 to 9 mV and was not kept.
A loop now holds gain stage 1's tail node at the replica's (note 39).

4. Five stages left slow_hot short of gain
==========================================

A first chain of five tapered stages (16, 16, 20, 24 and 28 um) reached
28.3 dB and 3.10 GHz at typ, but 22.8 dB at slow_hot, where the headroom loop
holds the swing near 0.48 V and g_m/I_D is lowest (ac bench on that chain,
whose netlist was not kept). Six untapered stages of 24 um give 28.9 dB at
slow_hot in the CI run; the budget model, which leaves out the neutralization
and the loops, gives 25.1 dB. The price is bandwidth: 2.78 GHz at slow_hot.

5. Half-width dummies over-neutralize
=====================================

The device bench, run at typ with the dummy drawn in 2 um fingers, showed
that a cut-off dummy of half the pair's width has about 1.3 times the pair's
C_gd, because every finger end adds fringe capacitance. The dummies now have
4 um fingers (half the finger count), which keeps their width at half the
pair's and raised the chain's fast-mode bandwidth by 1 % at typ and slow_hot
(ac bench before and after).

6. Long-channel integrator pair fed its input through to the capacitors
=======================================================================

The first offset integrator set its small gm with W/L 1/20 input devices.
Such a device's drain transcapacitance equals its gm near 1 MHz, so above
that the integrator became a capacitive divider with inverted phase (the
cell alone, scratch deck: 33 dB below its DC gain and flat from 10 MHz). With the
loop closed the chain's response rose 4 dB between 3 and 20 MHz and drooped
to 1 GHz (ac bench, typ, low-power mode: 3.3 dB peaking, 1.12 GHz). A
resistor-degenerated short pair was tried next: its gm rose again above the
source node's pole, with the same result. The integrator now divides its
input with an rhigh ladder and uses a short pair in weak inversion. A
short pair at the outputs' common mode sat with 0.07 V across it, in
triode, and the cell's DC gain fell to 0.2 (scratch deck); a level shift
(a current sink on the ladder's centre) and cascodes fixed that. Peaking
fell to 0.06 dB (ac bench, typ) and the loop's phase margin rose to 80 to
90 degrees (loop_offset bench, typ).

7. Idle half-pairs joined the integrator's outputs
==================================================

The half of the integrator pair that serves fast mode only, and the
acquisition pair, were first switched off at their tails alone. With the
gates still on the inputs, the two devices of an idle pair conduct in series
through their floating common source and short corp to corn: R_out fell to
0.6 Mohm (the cell alone, scratch deck, typ). Their gates are now parted from the inputs and pulled to vss.

8. Unit copies in weak inversion did not scale
==============================================

The integrator's currents are copies of a 0.32 uA unit in weak inversion. A
tail of two units drawn as one 16 um finger with its degeneration resistor
at twice the width gave three units, and the output common mode fell from
0.70 to 0.56 V (operating point of the cell alone, scratch deck, typ): the threshold depends on width and rppd's sheet resistance
on its width, and both count exponentially here. Every multiple is now drawn
as fingers of the unit's 8 um, with the unit's resistor width and a
divided length.

9. Acquisition loads loaded the common-mode control
===================================================

The acquisition pair's PMOS loads, 18 units a side drawn at the unit's
8/4 um, hung about 8 pF (by gate area) on the common-mode control node. Through the 160 ns of
acquisition the outputs' common mode sagged by 0.25 V (the acquire bench's
transient, typ), and the fast-mode residual when ready rose was 4.1 mV
(acquire bench, typ). Drawn at W/L 2/1
(the same ratio on a sixteenth of the area) the sag is gone and the residual
is 0.54 mV (acquire bench, typ).

10. The stimulus's first level was cancelled as an offset
=========================================================

The PRBS sources held the first bit's level from t = 0, so the operating
point saw 12.5 mV of DC at the pins and the closed offset loop cancelled it.
When the data started, every bit was shifted by that much: the eye bench
gave 580 mV and the whole bench counted 68 errors at typ; with the sources
fixed the same benches gave 944 mV and no error. The sources now
hold zero before the first bit (model/prbs.py --hold 0).

11. Clamp amplifier ran in triode
=================================

The clamp OTA's PMOS mirror (W/L 4/1) needed 0.69 V of V_SG at 20 uA, which
put its diode node at 0.51 V, just above the input pair's common source
(0.47 V): the pair ran in triode and the clamp loop's DC gain was 0.5, so
the clamp barely held the swing (loop_replica bench, typ: no unity-gain
crossing). The mirror is now 32/0.5 and the headroom OTA's NMOS mirror
16/0.5. The loop then gained 24 dB but crossed unity at 55 to 69 MHz with
24 to 36 degrees of margin (loop_replica bench, typ), near the vtail node's pole. The OTA tails are
now 10 uA and their output capacitors 40 x 40 um: 72 degrees (low-power
mode) and 80 degrees (fast mode) at typ, 68.5 degrees at worst (fast_cold,
low-power mode; loop_replica bench, schematic). At 20 uA fast_cold had 59.6
degrees (signoff run before the change).

12. Acquisition slewed too slowly at the slow corners
=====================================================

With three units a side in low-power mode the acquisition pair's full
current charged the integrating capacitors at about 0.7 V/us at slow_hot,
too slowly to reach the correction that 15 mV needs within 160 ns: 2.96 mV
was left when ready rose (acquire bench, slow_hot, low-power mode). The pair
now has eight units a side in low-power mode and 28 in fast mode, and its
taps divide the input by 0.27 instead of 0.72, so its small-signal gm is
about where it was while its slew rate is 2.7 times higher. Worst residual
after the change: 0.89 mV (slow_hot, fast mode, the CI run).

13. Correction range short of 25 mV at two corners
==================================================

The offset bench sweeps an offset added at the pins and finds how far the
loop can follow it. With correction tails of 4 x 3.75 um (0.3 mA in fast
mode) the range was 24.3 mV each way at slow_hot in fast mode and at
slow_cold in low-power mode, against the 25 mV of finding R7. The tails are
now 4 x 4.75 um; the worst range is 27.0 mV (slow_hot, fast mode, offset
bench and the CI run). Fast-mode power at typ rose from 19.42 to 19.51 mW
(the eye bench in the CI runs before and after).

14. Fast-mode bandwidth short of 3 GHz at the slow corners
==========================================================

The first cut reached 2.77 GHz at slow_cold and 2.78 GHz at slow_hot (the
CI run of the first cut), after two attempts there (stage count, note 4,
and the dummies' finger width, note 5). Three more levers were priced
first in the budget model (``python3 model/budget.py --levers``, model
from the device bench at each corner) and then tried in transistors, each
on top of the one before. The node capacitance that the budget lists by
contributor puts about half of each interstage node in the next stage's
gate, a quarter in the two C_gd, and the rest in the dummy's strip, the
drain, the wire and, on the input stage's output only, 21 fF of
correction pair drain.

The transistor figures below are from the ac bench, fast mode, run alone
with ``signoff sim`` on a copy of the tree with the change. The first six
lines are schematic with 8 fF wire estimates, the last three have the
extracted front in place.

================================================= ========= ========= ========= =========
change                                            slow_cold slow_hot  gain dB   model
                                                  GHz       GHz       slow_hot  GHz
================================================= ========= ========= ========= =========
first cut                                         2.77      2.78      28.9      2.83
A: one finger plan, dummy strip as drawn          2.64      2.66      30.7      2.75
A+B: correction through an 8 um cascode           2.70      2.72      30.8      2.85
A+B+C: tail V_DS 7 % of vdd, legs 2x, 5.0 kohm.um 2.92      2.92      29.2      3.13
C with the input stage's legs at 0.75x            2.92      2.92      29.1
C with loads of 4.8 kohm.um                       3.01      3.02      28.4
extracted front, 10 fF estimates, 4.8 kohm.um     2.83      2.83      28.7
extracted front, 10 fF estimates, 4.6 kohm.um     2.93      2.92      27.9
the same, dummies' junctions as drawn             3.02      3.02      27.8
================================================= ========= ========= ========= =========

A. The first cut's schematic gave each dummy half a contacted strip per
finger, which no drawing can reach. Pair and dummy are now drawn in 4 um
fingers, and each dummy finger splits a drain strip of the opposite
device, adding one contacted strip (4 um by 0.38 um) to the output it
loads. The schematic carries that strip, so the bandwidth fell by 4.6 %.
The 4 um pair fingers also raised each stage's gain by about 3 %.

B. The correction pair's drains moved behind cascodes with their gates at
vdd, which leaves 8 um of drain on the input stage's outputs. This raised
the bandwidth by 2.3 %. The correction pair keeps 0.14 to 0.17 V of V_DS,
near the edge of saturation at slow_hot, and the correction range row
covers it.

C. The headroom loop now holds the replica's tail node at 7 % of vdd
instead of 10.5 %, and every tail leg, its switch, the correction tails
and the bias's tail diode and steal devices are twice as wide. The swing
this frees at the slow corners pays for lower loads. With the legs near
the edge of saturation, each stage's current followed its own tail V_DS,
and the input stage, whose input common mode sits higher, carried too
much: gain stage 1's tail fell to 0.054 V and the stages alternated
between 0.054 and 0.113 V at slow_cold (replica bench). The input stage's
legs at three quarters of the chain's width even this out (0.080 to
0.084 V at slow_cold, 0.100 to 0.102 V at slow_hot).

The loads were then lowered as far as the gain allows where ss
transistors meet bcs passives at 85 C, whose fast-mode gain is a row of
the project's own (gain_fast_crossing, 24.5 dB at 4.6 kohm.um on the
schematic front, ac bench at that crossing). With the extracted front and
the wire estimates that the drawing showed (note 20), the chain reaches
2.92 GHz at slow_hot and 2.93 GHz at slow_cold. Of the 3 % still missing,
Magic's reading of the dummies' junctions takes all (note 19): with the
junctions as drawn the same chain reaches 3.02 GHz at both slow corners
(``make dummy-check``). bw_fast therefore stays in signoff/pending with
these attempts. Fast-mode power at typ rose from 19.5 to 22.5 mW (eye
bench, the CI run), against 24 mW.

15. Replica loop without gain at slow_cold
==========================================

With the tail legs twice as wide, the tail diode's feed of 14 times the
reference was just enough at slow_cold in fast mode: neither steal
device conducted, the replica loop had -27 dB of gain at 1 Hz and its
phase margin could not be measured (loop_replica bench, slow_cold, fast
mode). The headroom and clamp limits also lie within 4 % of each other
there, since the headroom now allows 0.48 V of swing and the clamp
0.50 V at 1.08 V, so both loops hand over near that corner. A feed of 16
times the reference gave 2 to 3 dB of loop gain there with 4.8 kohm.um
loads and -3.1 dB with the final 4.6 kohm.um (the first CI run of the
final loads, which failed on this row), and 24 times again left neither
loop stealing. The feed is now 20 times the reference, with 4.6 dB of
loop gain at slow_cold in fast mode and 126 degrees of margin. The larger
feed makes the clamp steal more at fast_cold, so its capacitor grew from
40 x 40 um to 52 x 52 um: the least margin is now 70.4 degrees (fast_cold,
low-power mode, the CI run). A narrower tail diode was tried first and
left the clamp loop 29 to 44 degrees at typ and fast_cold. The slow_cold
loop gain is small, and the row has no other margin against a change of
the loads.

16. Bias hand-over after a mode change
======================================

At slow_cold the headroom loop binds in fast mode and the clamp in
low-power mode, so a mode change hands the steal from one OTA to the
other. The idle OTA had integrated its output to the rail, and after the
change both loops shared the steal with only a few millivolts of error,
so the idle output crawled 0.3 to 0.4 V onto its capacitor: vtail was
2.3 % off at ready and settled only after 274 ns (mode_settle bench,
slow_cold, fast to low-power). More slew at the same unity-gain frequency
would not help, since the error driving the OTAs is small. Each OTA output
is now held by a source follower just short of its steal path's
threshold, whose gate is set by a diode stack that copies the steal path
and is fed with about 1 uA from the reference. With the feed of 16 times
the reference vtail then settled within 1 % in 123 ns. With the final
feed of 20 times and the larger clamp capacitor (note 15) it settles in
230 ns and is 1.3 % off when ready rises 200 ns after the change
(mode_settle bench, slow_cold, fast to low-power mode, ``make
crossings``); from low-power to fast mode it settles in 52 ns. The
acquire row, judged at ready and after the bias settles, is met, and the
logic's wait after a mode change must cover the 230 ns (signoff/pending). Gain stage 1's tail node still moves for 0.3 to
1.2 us after ready (mode_settle bench, schematic, before note 18's
change), driven by the offset integrator's output common mode, which acq
pulls down and which then recovers over about 1 us.

17. Start-up bench blind to a missing start-up leg
==================================================

A 1 us supply ramp woke the reference through its capacitive coupling
even with the start-up leg removed (startup bench on a copy without it,
typ: 1.05 us), so the row could not tell the two apart. The bench now
also starts from the zero-current state (the reference's gates held at
their dead levels by .ic with the supply at full) and from a 100 us ramp,
and reports the worst case. Without the leg the dead state stays dead at
slow_cold and fast_cold and takes 14.1 us at typ (startup bench on a
patched copy). Leakage starts it in 5.5 us at slow_hot, so the fault is
caught at the other corners. The 100 us ramp first ran with a 100 ns
internal step, which stopped with "timestep too small" on the patched copy
at slow_cold, a crash rather than a catch; the step is now 20 ns.

18. Offset row with little margin
=================================

The locked offset row was met at 1.95 of 2 mV (mean plus 3 sigma, 50
samples at typ), within the spread of such an estimate. The offset left
at the pins is the integrator's own, divided by the chain's gain ahead of
the sense point: the front's input pair and gain stage 1 are inside the
loop and cancelled. In the integrator, the rhigh ladder's series arms
carry the level-shift current, so a mismatch between its two sides is an
input offset, and with every arm in rhigh the ladder gave two thirds of
the variance at the pins. The second arm and the main shunt are now rppd,
which matches about seven times better at the same value. Because the
unit current falls at cold and rppd does not rise to make up for it as
rhigh did, those arms are 1.3 times the values that matched at typ: at the
first values the main pair kept 0.10 V of V_DS at slow_cold, and the
residual after a mode change grew from 0.2 to 1.2 mV (acquire bench). The
integrator's pairs then set about 85 % of the variance, and their length
went from 2 to 4 um, which halves their share and lowers gm by 14 %. The
offset row is now -0.78 to +0.81 mV at typ and -1.26 to +1.32 mV at
slow_hot (the CI run of the final commit, extracted front). The range
measure of the offset bench now interpolates the 1 mV crossing between
sweep points; it had read up to a whole 2.5 mV step short.

19. Magic misreads the dummies' junctions
=========================================

Each C_N dummy has its drain and source on one net. Magic writes such a
device with a single terminal area: the first one on a net gets the whole
net's diffusion and metal as its source junction, and every later one
as=0, which makes the kit's model recompute both junctions from its
defaults (build/extracted/remlim_front.spice after ``signoff extract``).
in_p then carries about 20 um2 of junction where 10.6 um2 is drawn. No
drawing avoids it, because it follows from the tied diffusion itself. The
extraction's own figures are kept for sign-off, and bw_fast is pending
with a reason that starts with "tool:". ``make dummy-check`` stands in: it
gives each tied-diffusion device its drain side's extracted figures on
the source side too (layout/dummy_junctions.py, which fails unless it
finds the 16 such devices drawn) and runs the ac bench at both slow
corners on that netlist. The drawn junctions are worth 3 % of bandwidth
(note 14).

20. Wire estimates below the drawn interstage node
==================================================

The first cut estimated 8 fF of wiring on every stage output. In the
drawn front the interstage node (input stage drains to gain stage 1's
gates) extracts at 9.9 fF (in_p) and 11.2 fF (in_n), of which 3.3 fF is
drain-to-tail coupling inside the kit's transistor cells and 0.8 fF lies
between the two sides. The first draft had 3.0 fF between the sides,
and separating the gate straps and drain buses brought it to 0.8 fF.
Gain stage 1's outputs extract at 5.4 and 5.7 fF up to the cell's pins.
The other stages' estimates are now 10 fF a node, and the route from the
front's pins to gain stage 2 is estimated at 5 fF a side in the top level.
With the extracted front and 4.8 kohm.um loads the chain fell from 2.90
to 2.83 GHz at the slow corners when the estimates rose from 8 to 10 fF
(ac bench, slow_cold and slow_hot).

21. Crossings
=============

``make crossings`` ran each block's shortest bench in both modes at
slow_cold and at the crossings of signoff/remlim_crossings.toml, with the
extracted front, once on the final commit. Every block worked at every
crossing: the bias started from the dead state within 1.12 us, the
replica loops closed, the offset integrator kept a DC gain of 21 to 49 in
fast mode, and no tail fell to zero under a 1 Vppd overdrive. The figures
that matter most are below (fast mode unless noted).

============= ======== ======== ======= =================== =============
crossing      gain dB  bw GHz   low-    vtail settle after  gain stage 1
                                power   a mode change, ns   tail V_DS at
                                GHz     (to fast, to low)   overdrive, V
============= ======== ======== ======= =================== =============
slow_cold     33.5     2.93     1.52    52, 230             0.075
ss_bcs_hot    24.0     3.25     1.84    140, 108            0.046
ss_bcs_cold   30.5     3.26     1.76    277, 261            0.065
ff_wcs_hot    30.2     3.40     1.61    17, 14              0.343
ff_wcs_cold   37.5     3.36     1.53    21, 20              0.310
fast_hot_low  25.6     3.60     1.85    21, 16              0.148
============= ======== ======== ======= =================== =============

Three cases are close to a limit and are kept. The fast-mode gain where
ss transistors meet bcs passives at 85 C is 24.01 dB, with almost no
margin; it is the row gain_fast_crossing, and it bounds how far the loads
can fall for bandwidth (note 14). At that crossing the input stage's
output common mode sits 97 mV below the replica's, because its legs were
set for the wcs resistors, and gain stage 1's tail keeps only 46 mV under
overdrive; the chain still limits cleanly (overdrive bench). After a mode
change where ss meets bcs at -40 C, vtail settles in up to 277 ns and is
1.8 % off when ready rises 200 ns after the change, so the wait that
remlim_ctrl must keep after a mode change is sized from that case
(signoff/pending).

22. Two failures of the build
=============================

A subcircuit parameter named like a device instance's own parameter is
read as the instance's: tail legs drawn with ``ng='w'`` took the leg's
own w (in metres) as their finger count, and ngspice stopped with
"Parameter NF is out of bounds" (ac bench on a copy of the tree). The
finger counts are now their own parameters (npair, nleg).

The kit's PCell library writes its preprocessed modules into the system's
temporary folder, so two ``make layout`` runs at once in two trees broke
each other with a missing via_stack module (``make dummy-check`` beside
``make crossings``). The layout target now gives KLayout a temporary
folder of its own under build/layout.

23. The logic in ngspice
========================

remlim_ctrl runs inside the whole and power-up benches through d_cosim
(Icarus). Three failures of the bench were met on the way, each in a
scratch deck around the logic alone.

The synchroniser seemed one flip-flop short: a request that fell at
150 ns changed ``fast`` one clock early. The adc_bridge that carries the
clock into the logic reads its input as X between in_low and in_high, and
Icarus counts both 0 to X and X to 1 as rising edges, so every clock edge
clocked the registers twice. Both thresholds are now 0.6 V.

The logic ran only in the operating point and then stopped with "This VVP
simulation has already run and can not be reused", because an ``op``
before the ``tran`` had used up the co-simulation. The benches take the
transient's own operating point.

The digital outputs are 0 in that operating point, whatever the reset
values. A ``fast`` carried by a buffer would start the chain in low-power
mode and then switch it at the first clock, before the bias could settle.
The wrapper around the logic for d_cosim (benches/remlim_ctrl_pins.sv)
carries ``fast`` inverted, so one kit inverter gives the chain fast mode
from the start, as after reset; ``acq`` passes two inverters.

The quarter-rate round trip starts from the settled low-power chain. Its
image leaves reset in low-power mode (RESET_RATE = 2'b00), and the wrapper
passes ``fast`` uninverted (FAST_INVERTED = 0) through two inverters like
the other pins. An ``op`` or a short ``dc`` before the ``tran``, a
``reset`` between them, and a second ``tran`` all fail in the same way in
a scratch deck: the later analysis prints only a warning that the
co-simulator has no inputs or outputs, and every logic output stays at 0.
The failure shows only as measures of ``ready`` that find no edge.

24. C_N against C_gd read from the wrong side
=============================================

The front's C_N/C_gd bench read 0.72 to 0.77 on the extracted front, which
would mean that a third of each stage's Miller capacitance was left
uncancelled. It drove each gate and read the current into the drains, so
its C_gd was the on device's C_dg, which holds a transcapacitance that the
previous stage never sees. The model's own capacitance run, which drives
each output and reads the gate, found 0.99 to 1.07 in every stage. A second
error hid behind the first: vtail was left free, so driving gain stage 1's
outputs swung the next stage's tail, and through vtail the correction
tails, which showed up at gain stage 1's gates as -20 fF. The bench now
drives each drain with both bias nets held and reads the gates. C_N/C_gd
is 0.986 (input stage) and 1.006 (gain stage 1) at typ and 0.985 and 1.018
at slow_hot (front_cn bench, extracted front); the dummy sizes were right
and are unchanged.

25. The offset loop's low corner at fast_cold
=============================================

f_low, a stretch row, reads 1509 kHz at fast_cold in low-power mode against
1000 kHz (extracted front, clean-clone CI run of commit ab5cb81). The
loop's unity gain is the integrator's gm times the chain's and the
correction's gain over the integrating capacitance, and the chain's gain
alone varies about three times over the corners. Two attempts, neither
kept; the row stays listed in signoff/pending.

1. cap_cmim 61 x 61 um a side in place of 41 x 41 um, nothing else
   changed (``signoff sim`` on the working tree with this change): f_low
   677 kHz (fast mode) and 707 kHz (low-power mode) at fast_cold (ac
   bench), but the acquisition pair could no longer slew the larger
   capacitors within the 160 ns of acq: 2.71 and 3.77 mV were left at
   ready at slow_hot against 2 mV (acquire bench).
2. cap_cmim 58 x 58 um a side (twice the area) and a second, equal copy of
   the acquisition pair with its legs and loads, so that each capacitor
   keeps its slew current. In the clean-clone CI run of commit 6235b44,
   which carried this change, f_low fell to 774 kHz at worst (fast_cold,
   low-power mode) and the acquire row read 1.76 mV at worst (typ, fast
   mode), but acquire_mismatch read -2.74 to 2.48 mV over its 10 samples,
   5 of 20 values outside +-2 mV; every other row but the pending bw_fast
   held. The residual grows after acq falls, in the sign of the offset
   acquired, and the main integrator then removes it at f_L. In a scratch
   transient of the acquire deck at typ, fast mode, from 15 mV without a
   mode change, the residual went from 0.97 mV at ready to 1.40 mV at
   510 ns and 0.21 mV at 3 us, against 0.85, 0.66 and 0.13 mV with the
   41 x 41 um capacitors: halving f_L halves the rate at which the rise is
   removed.

Meeting f_low without losing the acquisition needs the cause of that rise
after acq falls found and removed, or an integrator gm that follows the
chain's gain over the corners; neither is tried yet.

26. remlim_ctrl through the stock flow
======================================

The stock power grid of the ihp-sg13g2 platform cannot be built on a core
narrower than about 53 um (PDN-0185), and remlim_ctrl's 119 cells take
only 1782 um2. At CORE_UTILIZATION 50 the core is 3348 um2, about 58 um a
side, and the die 94.7 x 94.7 um with the platform's 17.5 um margins; the
grid builds (ctrl_flow bench, CI run of commit 60e485d). The platform's routing
tracks miss the cells' 0.48 x 0.42 um grid, which slowed the detailed
router; flow/tracks.tcl puts Metal1 to Metal5 on the cells' grid.

The SDC took signoff's helper file (at_mean_arrival) from a fixed folder of
this machine. flow/ctrl_flow.py now finds it beside the signoff command
and passes it to the SDC in SIGNOFF_SDC_TCL, and stops with an error where
either is missing.

27. The front signed off on its mended extraction
=================================================

Magic reads each tied-diffusion C_N dummy of the drawn front with the
whole net's junction as its source, or with none (note 19), so the chain
was judged on junctions that the drawing does not have. Every
configuration now names the mended netlist with ``extracted``: ``make
prepare`` runs ``signoff extract`` and layout/dummy_junctions.py, which
gives each tied device its drawn strips and changes nothing else, and
tests/test_front_junctions.py holds the result net by net against the
schematic's junction figures (within 5 %). Junction area and fast-mode
bandwidth of the two netlists, cells of commit 4815a04 (extracted front,
ac bench):

========== ============= ============= ====================
Net        Magic (um2)   mended (um2)  drawn strips (um2)
========== ============= ============= ====================
in_p       15.84         10.64         10.64
in_n       16.24         10.64         10.64
outp       11.45         9.12          9.12
outn       11.45         9.12          9.12
========== ============= ============= ====================

The chain then reads 2.912 GHz (slow_hot) and 2.931 GHz (slow_cold) on
Magic's netlist and 3.007 and 3.021 GHz on the mended one.

The extraction runs with ``-D front_netlist=``, because ``signoff
extract`` checks and keeps the netlist that ``extracted`` names instead of
writing Magic's. The planted fault front_dummy_wrong_input still reaches
LVS, which reads the GDS.

28. The quarter-rate stage priced
=================================

Each stage and the replica took a third tail leg and load segment. Before
it was kept, the change was priced on the three thin margins of the
landed design (extracted front, mended):

======================================== ========= ========= =========
Figure                                   landed    first cut kept
======================================== ========= ========= =========
bw_fast, slow_hot (GHz)                  3.018     2.992     3.007
bw_fast, slow_cold (GHz)                 3.02      3.007     3.021
gain at the ss/bcs crossing, 85 C (dB)   24.01     24.52     24.24
replica loop gain, slow_cold, fast (dB)  4.6       0.45      3.9
======================================== ========= ========= =========

The first cut split each tail 1:1:2 with switches as wide as their legs
and hung the bypasses of the two upper taps on three segments. Three
quarters of the tail then sat behind a switch instead of half, and the
switches' drop left the replica loop almost without gain at slow_cold
(loop_replica bench). Switches 1.5 times their legs' width gave the loop
back 4.45 dB and left the bandwidth unchanged.

The stage alone lost 0.8 % of bandwidth at slow_hot (gain_stage bench,
8.884 to 8.812 GHz) and gained 0.15 % of gain. Putting the old two
segments back in the new cell restored 8.883 GHz, so the loss comes with
the third segment: the lower bypass now meets two segments in series
instead of one, and its on-resistance weighs more in the fast-mode load.
Widening the bypasses moves gain into bandwidth at about 0.55 dB of
crossing gain for each 1 % of bandwidth (ac bench at slow_hot and the
crossing): 1.5 w gave 2.992 GHz and 24.52 dB, 1.6 w 3.021 GHz and
23.97 dB, which misses the crossing's 24 dB. 1.55 w is kept.

29. The boosted offset loop in quarter mode
===========================================

The chain gains about 50 dB in quarter mode, and with the acquisition
pair's full 16 units the boosted loop reached 97 MHz of unity gain and
42 degrees of margin at fast_cold (loop_offset bench, schematic). Leg 1
of the pair was split, and its larger part is off in quarter mode: with 6
of 16 units left the margin was 60.0 degrees, with 4 it is 65.5 degrees
(42 MHz) at fast_cold and 73.5 degrees at slow_cold. The pair runs near
weak inversion only at low current, so its gm falls with the square root
of the units at first.

30. Acquisition with data present
=================================

The first version of the acquire bench with data applied none. ngspice
pastes a brace expression into a B source without parentheses, so the
selector ``{mode_to == 1 ? 1 : 0}*v(bits_quarter)`` collapsed to a
constant, and the pins saw 12.5 mV more DC instead of PRBS7. Its figures
(0.1 mV into quarter mode at 40 cycles) were wrong; the review of the
acquisition found it. The selectors are parameters now, and the bench
prints the data source's minimum and maximum.

With data, the limited output carries the offset only in its duty
cycle, and the loop is much slower than on a DC offset. Into quarter mode
from fast mode at slow_cold (schematic, a 200-cycle window), the residual
fell from -10.7 mV to -3.0 mV at 800 ns, -2.05 mV at 1000 ns and
-1.10 mV at 1300 ns. Leaving quarter mode for low-power mode at slow_cold
it fell from 5.7 mV to 2.0 mV at 500 ns and then held at 1.78 mV, which
the data's own imbalance sets. The attempts:

1. 16 cycles in every mode: -4.9 mV at the quarter-mode ready of the
   round trip (quarter_trip, typ).
2. 40 cycles into quarter mode: -3.89 mV at typ and -4.79 mV at slow_cold
   from fast mode; 16 cycles out of it left 3.5 mV (low power, slow_cold;
   fast, slow_hot).
3. Correction tails halved in quarter mode, so that a carried correction
   stands for about the same offset in every mode: the start fell from
   -15.3 to -9.1 mV (fast to quarter, typ) but the loop slowed with it,
   and -3.61 mV was left at 40 cycles; the correction range fell from
   50 to 32 mV at slow_cold. Not kept.
4. 120 cycles into quarter mode, and ACQUIRE_AFTER_QUARTER, 64 cycles,
   for the first acquisition after it. Kept; the figures are in the
   datasheet, section 11.2. Low power to fast mode still left 3.46 mV
   at slow_hot. The data were first given as the cause and a longer
   acquisition as no help. Both were wrong: the bench left 3.45 mV with
   no data (amp = 0) and 0.96 mV with a 64-cycle acquisition. The cause
   was a kick of the integrator's common mode when ``acq`` rose, which
   note 37 describes and removes.

31. Time step of the acquire bench
==================================

The acquire bench's residual is a slow figure, so it runs at 5 ps into
fast mode, 20 ps into low-power mode and 40 ps into quarter mode instead
of the eye benches' 2, 5 and 10 ps. At typ, low power to fast mode gave
2.628 mV at 2 ps (schematic front) and 2.629 mV at 5 ps (make
acquire-search, extracted front); fast to low-power mode gave -0.244 mV
at 5 ps (schematic front) and -0.242 mV at 20 ps (the search). The 40 ps
step into quarter mode was compared only on eyes at 1.25 and 2.5 Gb/s
(zero crossings within 2.6 ps of a 5 ps run, quarter_trip), not on the
residual.

32. Crossings in quarter-rate mode
==================================

``make crossings`` ran each block's shortest bench in quarter-rate mode
at slow_cold and at the five crossings as well (cells of commit 4815a04,
extracted front, dummy junctions mended; 21 min of
wall time on 8 cores with other runs beside it). The chain's ac bench:

============== ========= ========= ============ ==========
Corner         gain (dB) bw (GHz)  peaking (dB) f_L (kHz)
============== ========= ========= ============ ==========
slow_cold      53.6      0.748     0.50         1441
ss_bcs_hot     44.4      0.915     0.24         662
ss_bcs_cold    52.2      0.870     0.52         1907
ff_wcs_hot     47.5      0.814     0.28         764
ff_wcs_cold    56.4      0.764     0.66         2317
fast_hot_low   42.7      0.927     0.21         626
============== ========= ========= ============ ==========

Every figure meets the quarter-rate rows' limits (24 dB, 0.6 GHz,
1.5 dB), and start-up settles within 1.05 us. The mode_settle bench, run
with ``quarter`` high, changes the chain from quarter-rate to fast mode:
when ``ready`` would rise, vtail is 2.0 % from its final value at
ss_bcs_cold and 0.56 % at ss_bcs_hot, against 1 % for the change between
fast and low-power mode (note 16). The acquisition after quarter mode
lasts 64 cycles instead of 16, so the bias has about 480 ns more before
``ready`` than this bench allows it; the acquire rows out of quarter mode
judge the result with that count.

33. Two mismatch rows regressed
===============================

In the clean-clone CI run of commit 5a736ba (front extracted, dummy
junctions mended) two rows that the landed design met failed under
mismatch in fast mode: acquire_mismatch read 2.065 mV at typ (sample 6,
against 2 mV; -1.76 mV before) and correction_range_mismatch 24.84 mV at
slow_hot (sample 30, against 25 mV; 26.0 mV before). Both moved with this
revision's stage changes (three tail legs with switches 1.5 times their
width, three load segments and 1.55 w bypasses, note 28), which were
priced on the nominal circuit only. Both rows are met again: the
correction range by note 36, the acquisition by note 37.

34. Offset bench lost its operating point in quarter mode
=========================================================

In quarter mode at slow_cold the offset bench stopped on samples 2, 11 and
16 of 20 (default seed) with "Transient op failed, timestep too small".
The operating point itself converged every time. The correction-range
sweep started at its far end, about -50 mV at the pins with the correction
at its limit, and Newton's method from scratch failed there (gmin and
source stepping too). The sweep now runs outward from the operating point
in two halves, and the residual offset is read from its first point, so
the separate operating point is gone. Every sample converges at slow_hot
and slow_cold (50 samples each), and the figures of the other modes at
typ agree with the old bench within 0.001 mV (offset bench, front
extracted, dummy junctions mended).

35. Time step of the whole and round-trip benches
=================================================

The whole bench ran at a fixed 5 ps step over 642 ns, about 137,000
steps and 19.5 min a corner, which made it CI's long pole. ngspice's own
step control resolves the 30 ps data edges, so the step limit only has to
hold where the input is quiet. With the input quiet during both
acquisitions and a 100 ps limit it took about 3 min at typ, with the
6 Gb/s eye within 1 mV and its zero crossings within 0.8 ps of a 5 ps run
(typ and slow_hot) and the same bit decisions. The bench keeps 2.5 Gb/s
data through the mode change and the second acquisition, because a mode
change with data arriving is what an integrator will see, and then takes
about 5 min at typ. A 400 ps limit was faster but
lowered the 6 Gb/s eye at slow_hot by 9 mV, so it was not kept for that
bench. The round trip runs at 400 ps, where its eyes cross zero within
0.4 ps of a 40 ps run, and takes 3 to 6 min a corner instead of 12.4 min.
Its first acquisition is now quiet as well, so the residual at the first
``ready`` is that of a DC offset (1.04 mV at typ) instead of 0.01 mV with
data.

36. Correction range under mismatch
===================================

correction_range_mismatch fell from 26.0 to 24.84 mV at slow_hot in fast
mode with the quarter-rate stage changes (note 33), though neither of its
causes moved: the nominal range rose from 35.33 to 35.80 mV, and the
spread of the samples' own offsets fell from 3.52 to 3.13 mV (offset
bench, 50 samples, extracted front, cells of 627788a against 4fba445).
Each change of the netlist deals the kit's mismatch draws to other
devices, so every revision sees a new set of samples. Over 80 draws the
input pair gives 41 % of the offset's variance, gain stage 1 23 %, the
input stage's loads and bypasses 22 % and gain stages 2 to 4 12 %. A
margin of about 11 mV beyond 25 mV was roughly 2.5 sigma, and the row had
been met by the draw.

The range ends where the driven side's correction device and the other
side's tail leave saturation, near 0.4 V of corp - corn at slow_hot,
inside the integrator's +-0.68 V. Within that window it follows the
pair's transconductance. Three attempts were recorded (offset bench,
slow_hot, fast mode, extracted front, worst of 50 samples):

========================================== ========= =========== ===========
Change                                     nominal   default     seed 23
                                           (mV)      seed (mV)   (mV)
========================================== ========= =========== ===========
8 kohm switched across the degeneration    38.26     24.94       27.93
4.7 kohm switched across the degeneration  39.89     30.41       25.43
leg b twice leg a, lower load 0.60 um      44.96     31.91       37.37
========================================== ========= =========== ===========

A lower degeneration widens the range less for the same rise in loop
gain. The extra tail current of the third attempt lowers the input
stage's output common mode, and leg b at 1.5 times alone cost 0.46 dB of
gain at the ss/bcs crossing (23.78 dB, ac bench, schematic). The shorter
lower load segment (0.60 instead of 0.745 um, with the middle segment as
much longer) restores the common mode and leaves the low-power and
quarter loads as they were. The third attempt is kept. Priced on the
extracted front: bw_fast 3.038 GHz at slow_hot and 3.053 GHz at slow_cold
(from 3.007 and 3.020), the gain at the ss/bcs crossing 24.29 dB (from
24.24), the replica loop gain at slow_cold unchanged at 3.89 dB, noise at
slow_hot 242 uVrms (from 229), fast-mode power at typ 22.82 mW (from
22.54) and the 6 Gb/s eye at slow_hot 537 mVppd (from 563). Low-power
mode is unchanged and reads 25.74 mV at slow_cold on the default seed,
from one sample with a 12.3 mV offset.

37. Acquisition kicked the integrator's common mode
===================================================

The acquisition pair's PMOS loads were switched at their sources. When
``acq`` rose, the loads' sources rose about 0.3 V, kicked vcmfb up through
their gates and started the loads at about 60 % of the tails' current.
The integrator's common mode then sagged 0.13 V, which starved the low
side of the correction pair, and the residual grew back after the first
40 ns of the acquisition. This is the transient that left 3.45 mV from
low power to fast mode at slow_hot with and without data (note 30), and
it slowed every acquisition, which is why acquire_mismatch read 2.065 mV
at typ (acquire bench, sample 6). The switches now sit between each
load's drain and its output, and the degeneration goes straight to vdd,
so ``acq`` no longer moves vcmfb.

The fast-mode half of the integrator pair had its gates parted from the
divider by PMOS switches and pulled to vss while idle. At the taps' 0.5 V
at slow_cold those switches hardly conduct, so for 300 ns after each
change into fast mode the half stayed steered by a stale difference of up
to 0.26 V and drove the capacitors with 1.5 uA (acquire bench, slow_cold,
low power to fast mode). Its gates now stay on the divider, and NMOS
switches part its drains from the cascodes instead.

The acquisition counts were not changed (16 cycles in fast and low-power
mode). With both repairs and the correction tails of note 36, the acquire
row reads 0.76 mV at typ in fast mode and -0.88 mV at worst (slow_hot),
and acquire_mismatch -1.39 to +1.36 mV over its 10 samples (clean-clone
CI run of commit 962e3c2, front extracted, dummy junctions mended).

38. Sizes of the offset integrator
==================================

The cell's comments give each device's reason in a line. The history
behind them is kept here.

Figures of the offset_cell bench at typ (schematic, before notes 36 and
37, gm as 2 di/dv): in fast mode gm 3.4 uS, DC gain 38, R_out 11 Mohm and
11 uA; in low-power mode 0.69 uS, 38, 56 Mohm and 8.3 uA; with ``acq``
high 31 uS (9 times) in fast mode and 14 uS (20 times) in low-power mode.
The level shift draws 3.1 uA from each sense pin.

The input is divided, not the pair degenerated, to set the small gm: a
degenerated pair's gm rises again above its source node's pole, and a
long-channel pair's drain transcapacitance fed the input through to the
capacitors above about 1 MHz, inside the loop. The ladder's series arms
carry the level-shift current, so their mismatch is an input offset of
the integrator. With every arm in rhigh the ladder gave two thirds of the
offset's variance at the pins, so the second arm and the main shunt are
rppd (0.35 % against 2.5 % sigma at 33 kohm). The first arm stays rhigh,
because an rppd arm would hang 2.6 fF more on each buffer output. The
unit current falls at cold and the rppd arm does not rise to make up for
it as rhigh did, so the rppd values are 1.3 times those that matched the
rhigh ladder at typ. That gives the main pair 0.13 V of V_DS at slow_cold
instead of 0.10 V, where the common mode sagged through an acquisition
after a mode change and the residual at ready grew from 0.2 to 1.2 mV
(acquire bench).

The main pairs set about 85 % of the offset's variance at the pins at
L = 2 um. L = 4 um halves their share, lowers gm 14 % and raises the
closed loop's bump above f_low from 0.29 to 0.52 dB at slow_cold in fast
mode (ac bench). The tail units run in weak inversion, where the
threshold's width dependence would skew any ratio other than whole
units. Eight acquisition units slew the capacitors fast enough to remove
15 mV within 160 ns at slow_hot in low-power mode, and three did not. At
W/L 8/4 the acquisition loads put 8 pF on vcmfb, and the common mode
sagged 0.25 V through the acquisition; at 2/1 they hang a sixteenth of
that.

39. Input stage current followed the input common mode
=======================================================

With the input common mode at vdd the chain gained 23.11 dB where ss
transistors meet bcs passives at 85 C, against 24 dB (ac bench, fast mode,
front extracted, dummy junctions mended). gain_fast_crossing had run at
vdd - 0.1 V only (24.29 dB), and at vdd - 0.15 V the chain gained
24.83 dB. The input stage's tail node follows the input common mode, from
0.157 V at vdd - 0.15 V to 0.259 V at vdd at that crossing, and its legs
run near triode (saturation voltage 0.24 V). The stage's current rose
16 %, its output common mode fell 43 mV and gain stage 1's tail node fell
from 57 to 45 mV. With triode tails each stage's common-mode gain is close
to -1 there, so the error alternated down the whole chain (tails at 45,
105, 44, 104 and 44 mV with the input at vdd) and every odd stage lost
about 1 dB. At the corners of remlim.limits.toml the same step of the
input moves the gain by 0.2 dB or less (scratch deck of the chain,
schematic front).

Two static trims were priced first (ac and noise benches, schematic
front). Both move the input stage's output common mode up over the whole
input range, and both cost input-stage gain, which the input-referred
noise at slow_hot shows against its stretch row of 250 uVrms:

================================================ ============ ============ ===========
Change                                           ss_bcs_hot,  ss_bcs_hot,  noise,
                                                 vdd-0.15 V   vdd          slow_hot
                                                 (dB)         (dB)         (uVrms)
================================================ ============ ============ ===========
none                                             24.83        23.11        244.6
tail legs 8 and 16 fingers instead of 9 and 18   25.14        24.19        253.8
tail legs 7 and 14 fingers                       25.17        24.83        266.6
legs 8 and 16, lower fast-mode load 0.50 um      25.11        24.58        262.6
================================================ ============ ============ ===========

An ideal servo of gain stage 1's tail node onto the replica's (a
behavioural source on the input stage's leg gates, scratch deck) gave
24.95 to 25.19 dB over the range, so the common-mode error was the whole
loss and a static trim can at best centre it. Neither trim was kept.

The input stage's legs now take their gate from vtin, which remlim_bias
makes as it makes vtail: a diode fed from the reference and a steal
device, driven by a third OTA that compares gain stage 1's tail node
(gtail) with the replica's (rtail). Gain stage 1 then runs at the
replica's operating point, and the stages after it see the chain's own
common mode whatever the input common mode and whatever the input stage's
tracking error over the corners. The OTA's NMOS mirror was first 16/0.5 um
as in the headroom loop. Its output rests about 0.1 V above the mirror's
diode, and at L = 0.5 um that left gtail 9 mV below rtail at ss_bcs_hot
and the gain at 24.5 dB (scratch deck, schematic front). At 4/2 um gtail
sits within 1.5 mV of rtail at every corner, mode and input common mode
(same deck). The output capacitor is 42 x 42 um: at 30 x 30 um the phase
margin was 66 degrees at fast_cold in low-power mode (loop_front bench
run with ``signoff sim``, front extracted) and 57.7 degrees with ff
transistors and bcs passives at 1.32 V and 85 C (the review's schematic
prototype, design review V2).

Where the input stage used to run below the balance, at typ and slow_hot
in low-power mode, the loop raises its current and with it the input
pair's gm. The correction needed for each millivolt at the pins is the
ratio of the input pair's gm to the correction pair's, so the first
acquisition after reset into low-power mode (acquire_data bench,
uncorrected 15 mV, 16 cycles, with data) left 17 to 18 % more than before,
on a figure that signoff/pending lists. A longer middle segment of the
input stage's load lowers the current at balance in low-power mode, but
raises the offset loop's gain and with it the low corner, the other listed
figure. The residual is the worse of the two signs, and f_low is read at
fast_cold in low-power mode (acquire_data and ac benches run with
``signoff sim``, on the front named in each row):

=================================== ========== ========= ========= ==========
Input stage loads                   front      typ (mV)  slow_hot  f_low
                                                         (mV)      (kHz)
=================================== ========== ========= ========= ==========
without the loop                    extracted  3.78      4.51      1487
loop, middle segment 1.165 um       extracted  4.48      5.27      1456
loop, middle segment 1.165 um       schematic  4.59      5.35      1459
loop, middle segment 1.45 um        schematic  4.25      4.99      1598
loop, middle segment 1.5 um         extracted  4.09      4.85      1616
loop, middle segment 1.75 um        schematic  3.91      4.64      1744
=================================== ========== ========= ========= ==========

The middle segment is 1.5 um and the top segment 0.335 um shorter, so the
quarter-mode load is unchanged. Both listed figures then stay within 9 %
of their values without the loop. From low-power to fast mode at slow_hot
with data the residual fell from 1.45 to 1.29 mV.

With the loop and the longer middle segment, the clean-clone CI run of
commit 2c09425 (front extracted, dummy junctions mended) gives 25.02 to
25.26 dB where ss meets bcs at 85 C over the input range, and 29.99 to
30.18 dB at -40 C. gtail sits 0.2 to 1.8 mV below rtail wherever the
loop-gain bench runs in CI, and up to 2.1 mV below at the crossings
(``make crossings``). The loop's phase margin is at least 73.1 degrees at
the four corners (fast_cold, low-power mode) and 68.7 degrees with ff
transistors, bcs passives, 1.32 V and 85 C. Fast-mode power at typ rose
from 22.82 to 23.54 mW: the feed and the OTA take about 0.25 mW, and the
input stage carries more current at typ than it did. bw_fast at slow_hot
is 3.031 GHz (3.038 GHz before), the noise at slow_hot 243.4 uVrms
(241.6 uVrms) and quarter-rate power 6.81 mW (6.38 mW). After power-up
vtin follows the offset integrator's common mode as it comes up, and is
within 1 % after 12.4 us at worst (slow_cold, low-power mode, startup
bench in the same run), and in
quarter-rate mode at slow_cold it is still 1.5 % off after 20 us (``make
crossings``). The startup row times vtail and the reference, and the
startup bench prints vtin's time apart.

``make crossings`` ran again on the cells of commit 2c09425 (front
extracted, dummy junctions mended), with fast_hot (ff
transistors, bcs passives, 1.32 V, 85 C) added to the crossings. Every
block started and every loop closed in all three modes. The least
fast-mode gain is 24.86 dB (ff with bcs passives at 1.08 V and 85 C, input
at vdd), and the bias settles within 1.13 us. At fast_hot the target
stops at the quarter-mode offset_cell run: with ``acq`` high the
integrator alone gains 0.66 at DC there, so its unity-gain measure finds
nothing, although the chain's offset loop keeps 43.7 dB of DC gain and
80 degrees of margin in that mode (loop_offset bench). The remaining
corners were run by hand with the same commands. At fast_hot the
correction range beyond each sample's own offset falls to 19.5 mV in
fast mode (offset bench, 50 samples, 19.9 mV before the loop), which no
row runs. Both stand in signoff/pending (fast_hot_crossing).

With gtail a port of the front, the node is xdut.gtail and no longer
xdut.xfront.gtail. The acquire, mode_settle, overdrive, replica and
input_cm benches still probed the old name. This was found while the
first sign-off run of the loop was under way, and that run was stopped
before the acquire rows ran.
Every bench now probes the port.
