======================
REMLIM design review
======================

1. Findings on the plan
=======================

Before design work, a review that had no part in the plan and saw only the
specification and the plan worked concrete cases through it (headroom,
range, stability and start-up at the worst corner, the budgets, the CPU time
of the longest run) and reported only faults that it could show. The plan
was then revised. The figures in the failing cases are the review's hand
figures on the plan, not simulations. The table below keeps each
finding with its severity, the fix taken and the test or run that covers it.
"Covered" means the covering run exists and its row is met, "open" that
the run exists but the row is not yet met, and "waits" that the covering
part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PTAT swing of 0.60 V at slow_hot leaves the tail no V_DS, and a
       replica biased with its gate at vdd never sees it. A swing held at
       0.40 V everywhere loses 1.2 to 1.5 dB a stage at 85 C.
     - high
     - Balanced replica at the chain's own common mode. A headroom loop holds
       its tail node at 0.12 V, a clamp loop limits the swing to 0.55 V.
     - covered: replica bench (swing, tail V_DS), gain_fast at slow_hot and
       slow_cold
   * - R2
     - The gain formula ignored r_o (g_m r_o about 20), so five stages of
       1.9 gave only 23.9 dB at typ.
     - high
     - Gain with r_o, stage count from device data (six stages).
     - covered: device bench, gain_fast
   * - R3
     - A buffer twice gain3's width loaded gain3 with 120 fF, a 6 GHz pole.
     - high
     - Every node budgeted with its real load. The budget shows a taper buys
       nothing at 24 um, so the six stages are equal.
     - bw_lp covered; bw_fast open at slow_hot and slow_cold; per-node
       poles of the budget
   * - R4
     - Six stages at 40 to 60 uA/um reach only 2.2 to 3.5 GHz at slow_hot by
       hand, 1.13 GHz in low-power mode.
     - high
     - Device bench first, then n, density and taper from the budget. Low
       power halves current and doubles loads.
     - device bench, budget and bw_lp covered; bw_fast open at the slow
       corners
   * - R5
     - 50 ohm to vdd at an input common mode of vdd - 0.3 V draws 6 mA a
       side, 33 mW against 24 mW.
     - high
     - Differential termination with a decoupled centre tap and a weak
       pull-up.
     - covered: power_fast, input_cm bench
   * - R6
     - At vdd - 0.3 V input common mode the input stage tail is in deep triode
       at slow_cold.
     - medium
     - Input common mode specified as vdd - 0.15 V to vdd.
     - covered: input_cm bench at both ends
   * - R7
     - The correction range (about +-10 mV) is below the 3 sigma raw offset
       (12 to 16 mV).
     - high
     - Range of at least +-25 mV at the input in both modes.
     - covered: offset row over 50 samples; correction_range row (the
       project's own) and the range each sample leaves, both printed by the
       offset bench
   * - R8
     - A resistor-loaded low-pass gives T_DC of about 8 and 1.4 mV of 3 sigma
       residual.
     - medium
     - gm-C integrator with megohm output resistance, T_DC at least 30.
     - covered: offset row, loop_offset (dc_loop_db), offset bench
       (loop_dc_gain)
   * - R9
     - The dummy adds about 0.36 fF/um against a Miller saving of
       0.15 fF/um at A = 1.9.
     - medium
     - Budgeted. The stage bench measures the stage with C_N, without the
       dummy and with 0.7 and 1.3 times C_N.
     - open, as the review foresaw: one stage driving the next reaches
       9.95 GHz with its dummies, 10.67 GHz with every dummy removed and
       12.40 GHz with only its own removed (gain_stage bench, typ,
       schematic; 8.76, 9.44 and 10.93 GHz at slow_cold), so the drawn
       dummies cost 7 % a stage. C_N at 0.7 and 1.3 times gives 10.17 and
       9.73 GHz with no peaking above 0.001 dB in the stage. The chain's
       peaking row covers the far side.
   * - R10
     - Switching only the loads to low-power mode asks 2.4 mA through
       520 ohm, and the stages collapse.
     - medium
     - Tail leg and load segment switch together in every stage and in the
       replica.
     - covered: whole bench with the mode change inside the run,
       function rows
   * - R11
     - With the logic acting, the whole-circuit run is 480 to 800 ns, 10 to
       27 minutes a corner.
     - medium
     - Start from a settled operating point, 16 acquisition cycles, long
       sequences as make targets.
     - covered: analysis time of the whole bench at each corner
       (README); the logic is not in the run yet
   * - R12
     - ngspice refers input noise to the source, behind the 2:1 divider, so
       it reads twice the pin noise.
     - low
     - Noise referred to the pins.
     - covered: noise bench (stretch)

2. Cases from a second reading of the plan
==========================================

A second reading of the plan and the specification, with no simulation,
raised four cases. Each was checked with the shortest run that shows it; the
table keeps those that held for the plan, with what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No row sees acquisition from an uncorrected offset: whole starts
       settled and without mismatch, offset is an operating point. In
       low-power mode the limited chain lets the correction only slew, and
       ready could rise with several mV left.
     - high
     - The project's own row acquire: from 15 mV of either sign with the
       capacitors at no correction, at most 2 mV when ready rises, both
       modes, every corner. The acquisition pair's current was raised for
       slew (design note 12).
     - acquire row (met at every corner in the CI run, schematic: worst
       0.89 mV at slow_hot, fast mode)
   * - S2
     - A start-up bench that settles against its own end value passes when
       the reference never starts.
     - high
     - The startup bench settles against the conducting operating point at
       full supply (vtail and the reference's gate) and reports the whole
       run, 20 us, when either ends outside 1 %. It now also starts from
       the zero-current state and from a 100 us ramp (finding C2 below).
     - startup row; fault startup_leg_missing
   * - S3
     - ready can rise microseconds before the bias has settled, so the
       boosted acquisition is spent on a chain without current.
     - medium
     - remlim_ctrl waits at least 1000 cycles (the 10 us start-up limit)
       after reset release before acq, and needs a valid supply at release.
       The wait after a mode change is 12 cycles (finding C6).
     - ctrl_bench (the power-up wait checked cycle by cycle); own rows
       powerup_ready and powerup_settled (power-up bench, logic through
       d_cosim with the full wait)
   * - S4
     - The binding chain rows are judged on the schematic front, while the
       fast-mode bandwidth sits at the topology's limit.
     - high
     - The extracted front, from the scripted layout, replaces the schematic
       front in every binding chain bench; a missing netlist fails the run.
     - every chain bench of signoff/remlim.toml and the crossing rows
       simulate the extracted front (its layout key); bw_fast is open

3. Review of the first cut
==========================

The first cut's netlists were read and its block benches rerun one corner
at a time (schematic). Each case below was then repaired and has the run
named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - bw_fast is 2.77 GHz at slow_cold and 2.78 GHz at slow_hot. The
       dummies as drawn in the schematic cost 4 to 5 % a stage, and the
       input stage's output carried the 32 um correction pair's drains.
     - high
     - Three levers, priced in the budget model and then in transistors
       (design note 14): one finger plan for pair and dummy with the
       dummy's real strip, the correction through a cascode, and a lower
       tail V_DS paying for lower loads.
     - open: bw_fast, 2.92 GHz at slow_hot and 2.93 GHz at slow_cold with
       the extracted front (CI run) and 3.02 GHz with its dummies'
       junctions as drawn
       (``make dummy-check``); gain_stage bench (finding R9)
   * - C2
     - The startup row passed with the start-up device removed, because
       the 1 us ramp kicked the reference awake.
     - high
     - The startup bench also starts from the zero-current state (.ic at
       full supply) and from a 100 us ramp, both modes, worst case as its
       figure. Removing the start-up leg is the planted fault
       startup_leg_missing.
     - startup row; fault startup_leg_missing (14.1 us at typ and never
       started at slow_cold and fast_cold from the dead state, startup
       bench on a patched copy, schematic)
   * - C3
     - R9 was marked covered while its bench showed the dummies costing
       bandwidth.
     - medium
     - R9 now gives the gain_stage bench's figures.
     - this table
   * - C4
     - The offset row was met at 1.95 of 2 mV, within the spread of a
       3 sigma from 50 samples.
     - medium
     - The integrator's ladder arms that carry the level-shift current are
       rppd instead of rhigh, and its pairs are 4 um long (design note 18).
     - offset row (-0.78 to +0.81 mV at typ, CI run, extracted front); own
       row offset_slow at slow_hot and slow_cold, 50 samples each
   * - C5
     - f_low, a stretch row, is 2.22 MHz at fast_cold.
     - low
     - The repairs above brought it to 1.51 MHz (CI run of commit
       ab5cb81). Two attempts with about twice
       the integrating capacitance (design note 25) met f_low but missed
       the acquisition rows, so neither was kept and the row stays listed.
     - f_low (stretch), printed by every run; acquire and
       acquire_mismatch rows
   * - C6
     - After a mode change at slow_cold the bias settled only after 400 to
       990 ns, far beyond the 4 + 16 cycles before ready, because the idle
       loop's OTA slewed from its rail onto 2.4 pF.
     - medium
     - Each OTA output is held by a follower just short of its steal
       path's threshold (findings B1 and B2 below). vtail now settles
       within 1 % in 230 ns at slow_cold (fast to low-power mode, 1.3 %
       off at ready) and in 52 ns the other way; the logic's wait after a
       mode change is sized from that.
     - mode_settle bench (both directions, every corner and crossing);
       acquire row from a mode change in each direction; function rows
       (whole bench, remlim_ctrl's own 12-cycle wait through d_cosim)
   * - C7
     - Drawing the front drops its 8 fF output estimate, leaving the route
       to gain stage 2 in no netlist, and LVS would not see a dummy drawn
       in other fingers than the schematic.
     - medium
     - The route is estimated at the top level (5 fF a side, the rest of a
       drawn interstage node), the other stages' estimates follow the
       drawn node (10 fF), and the front's bench prints C_N/C_gd of the
       extracted netlist. The wrong-input dummy is the layout fault.
     - front_cn bench (C_N/C_gd 0.99 to 1.02 extracted, typ and slow_hot;
       design note 24); fault front_dummy_wrong_input (lvs)

4. Review of the bandwidth and bias changes
===========================================

The changes of the first cut's repair were each given, with the
specification only, to one reviewer with no part in them, who reported
faults shown by concrete cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At 7 % of vdd the tail legs sit at the edge of saturation whatever
       their width, so a stage whose tail has more V_DS than the replica's
       carries more current, and the replica no longer sets every stage.
     - medium
     - The input stage, whose input common mode sits higher, has legs at
       three quarters of the chain's width. Every later stage's tail is
       within 4 mV of the replica's at slow_cold and slow_hot.
     - replica bench (tail V_DS and common-mode error of every stage, at
       every corner and crossing); gain rows and gain_fast_crossing
   * - P2
     - The schematic's margin on bw_fast is a few percent, which extraction
       and wiring can take.
     - medium
     - The wire estimates of the stages outside the front follow the drawn
       interstage node. No margin was found beyond what the crossing's
       gain allows.
     - bw_fast with the extracted front (open)
   * - P3
     - The cascode's drain is nearer 8 fF than 5 fF, and the correction
       pair keeps only 0.14 to 0.17 V of V_DS.
     - low
     - Drawn with two fingers; the correction range is a row.
     - correction_range row; front_cn bench; offset_loop_pm
   * - P4
     - The kit's model recomputes every junction figure when as is zero.
     - low
     - Every MOSFET in the schematic gives ad and as. The same trap is why
       Magic's extraction misreads the dummies (design note 19).
     - make dummy-check
   * - B1
     - With the headroom follower, the idle output sits 0.1 to 0.16 V
       below the steal level, so the hand-over from low-power to fast mode
       still slews.
     - medium
     - Measured in both directions: from low-power to fast mode vtail is
       within 1 % in 52 ns at slow_cold, less elsewhere.
     - mode_settle bench in both modes at every corner and crossing;
       acquire row
   * - B2
     - The idle steal was measured only at slow_cold, and is larger at
       ff and 85 C.
     - low
     - The crossing runs print the replica's operating point at ff and
       85 C with 1.08 V; the gain there stays above 25 dB.
     - replica bench at fast_hot_low (make crossings); gain_fast_crossing

5. Review of the plan's third revision
======================================

The third revision of the plan, with the first cut's figures, was read by a
reviewer with no part in it, who worked the remaining work by hand. The
logic, the model and the drawn front answer these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With a 1000-cycle power-up wait, the whole bench can't reach the
       mode change in its planned 355 ns. Running 10.5 us at a 5 ps step is
       about 2 million points, 80 to 95 minutes a corner.
     - high
     - The wait is a parameter of remlim_ctrl: 1000 cycles in synthesis,
       in the Icarus testbench and in the power-up bench, 2 cycles in the
       whole bench, which starts past power-up. The power-up bench runs the
       full wait at a 2 ns step with no data. Benches save only what they
       measure.
     - ctrl_bench; powerup_ready and powerup_settled rows; CI wall time in
       the README
   * - Q2
     - Spending the corners' surplus gain on bandwidth breaks the gain row
       where ss transistors meet bcs resistors.
     - high
     - That crossing is a row of its own, and it bounds how far the loads
       may fall (design note 14).
     - gain_fast_crossing (24.01 dB, CI run)
   * - Q3
     - Four cycles after a mode change are too few at slow_cold, because
       the idle OTA slews onto 2.4 pF.
     - medium
     - As C6: idle clamps on both OTAs, and a 12-cycle wait in
       remlim_ctrl.
     - mode_settle bench; acquire row; function rows with the logic
   * - Q4
     - The model's noisy 2^15-bit eye against the noiseless 238-bit
       transistor eye: noise closes 8 to 14 % at slow_hot and tanh misreads
       the last stage, together near 15 % before any pole error.
     - medium
     - model_eye compares the model with its noise off, on the transistor
       bench's PRBS7 record, window and extractor. The noisy 2^15-bit eye
       and the bathtub are printed beside it.
     - model_eye row at every corner
   * - Q5
     - Drawing the front drops its output wire load, and a dummy drawn in
       other fingers than the schematic passes LVS.
     - medium
     - As C7, and the front's schematic and layout share one finger plan.
     - front_cn bench; bw_fast with the extracted front (open)


6. Review of the landed design and of the plan's fourth revision
================================================================

The landed two-rate design was read netlist by netlist and its CI run
repeated, and the fourth revision of the plan (mended extraction, third
rate, trimmed C_N bank, drawn signal path) was read by a reviewer with no
part in it. Its findings and what answers them are listed below. V2 and
V4 concern the trimmed C_N bank, which is the next work.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Magic gives the tied C_N dummies the whole net's junction or none,
       19.8 um2 on the interstage node where 10.6 um2 is drawn, and the
       chain then reads 2.92 GHz where the drawing gives 3.02 GHz.
     - high
     - Every configuration names the mended netlist with ``extracted``,
       built by ``make prepare``; a test holds its junction area net by
       net against the schematic's strips (design note 27).
     - tests/test_front_junctions.py; bw_fast at slow_hot and slow_cold
   * - L2
     - Every margin that a stage change touches is thin: bw_fast 0.7 %,
       the gain at the ss/bcs crossing 0.01 dB, the replica loop 4.6 dB of
       loop gain at slow_cold in fast mode.
     - high
     - The quarter-rate stage change was priced on the three figures and
       repaired before it was kept (design note 28).
     - bw_fast, gain_fast_crossing, loop_replica at slow_cold in fast mode
   * - L3
     - CI takes 23 to 26 of its 30 minutes.
     - medium
     - Each new run priced in core-minutes before it joined CI; sweeps
       that do not fit are make targets (datasheet section 11).
     - CI wall time on a clean clone
   * - V1
     - In quarter mode, with data present, the limited output carries the
       offset only in its duty cycle, so the loop is about 30 times slower
       than on a DC offset, and a correction carried from another mode
       stands for about twice the offset.
     - high
     - acquire_data runs every mode change with 25 mVppd PRBS7 at the new
       rate from the old mode's correction. remlim_ctrl acquires for 120
       cycles on entering quarter mode and 64 on leaving it; the quarter
       integrator's boost is a quarter of low-power mode's (design notes
       29 and 30).
     - make acquire-search (outside CI, figures in the datasheet, section
       11.2, and signoff/pending)
   * - V2
     - A switched C_N bank in every stage adds about 28 fF over the chain.
     - high
     - The bank sits in the input stage alone (next work).
     - not built yet; listed in signoff/pending
   * - V3
     - A quarter round trip inside the whole bench adds 7 to 14 minutes a
       corner.
     - high
     - The round trip is its own deck (quarter_trip) beside the whole
       bench; a CI budget table.
     - quarter_trip bench (make quarter-trip, outside CI); CI wall time
   * - V4
     - A fixed C_N part of 0.75 times today's value is not drawable.
     - low
     - Two fixed 4 um fingers and units of 1, 2 and 4 um (next work).
     - not built yet; listed in signoff/pending

7. Review of the quarter-rate acquisition
=========================================

The split of the acquisition leg and the first acquisition count for
quarter mode were read by a reviewer with no part in them, who ran the
acquire bench at the slow corners. Its findings and their answers are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The acquire bench applied no data: ngspice pastes a brace
       expression into a B source without parentheses, so the selector
       collapsed to a constant and the pins saw 12.5 mV of extra DC.
     - high
     - The selectors are parameters, and the bench prints the data
       source's minimum and maximum (design note 30).
     - acquire_data (bits_min, bits_max)
   * - A2
     - With data, 40 cycles into quarter mode leave -3.9 mV at typ and
       -4.8 mV at slow_cold.
     - high
     - 120 cycles (design note 30).
     - make acquire-search, changes into quarter mode
   * - A3
     - Leaving quarter mode with 16 cycles leaves 3.5 mV at slow_cold
       (low power) and slow_hot (fast).
     - high
     - ACQUIRE_AFTER_QUARTER, 64 cycles, for the first acquisition after
       quarter mode.
     - make acquire-search, changes out of quarter mode; ctrl_bench
   * - A4
     - The bench's counts were not remlim_ctrl's.
     - high
     - A test compares the bench's counts with the logic's defaults.
     - tests/test_acquire_counts.py
   * - A5
     - No row read the acquire bench with data.
     - medium
     - One row for each of the six mode changes was written, but the
       six transients (55 core-minutes, one of 15 minutes) did not fit
       CI's 30 minutes, so they run in make acquire-search and stand in
       signoff/pending.
     - make acquire-search
   * - A6
     - Every change at every corner and both signs is about 310
       core-minutes.
     - medium
     - CI runs each change at its worst corner; the whole search is
       ``make acquire-search``.
     - CI budget table (datasheet section 11)
   * - A7
     - Under mismatch (20 samples, fast_cold, quarter mode, acq high) the
       boosted loop's margin is 64.6 degrees on average with a sigma of
       2.1 degrees, so mean less 3 sigma is 58.2 degrees, though no sample
       fell under 60.
     - low
     - Not changed. The row is judged on the nominal circuit, as in the
       other modes, and this spread is recorded here.
     - offset_loop_pm_quarter (nominal)

8. Review of the landed quarter rate
====================================

The landed quarter rate (commit 4fba445) was read netlist by netlist, its
clean-clone CI run repeated (32.7 min of wall time, SIGNOFF PASS on the
front and the crossings, SIGNOFF OPEN on the chain), and the acquire bench
run again at slow_hot with and without data. Its findings and their
answers are below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - acquire_mismatch (2.065 mV at typ, sample 6) and
       correction_range_mismatch (24.84 mV at slow_hot, sample 30) were met
       before the quarter-rate stage changes and missed after them. Both
       stood in signoff/pending.
     - high
     - The row had been met by the draw of the samples (design note 36).
       Leg b of the correction tails is twice leg a, with the input
       stage's lower load segment shortened: 31.9 mV at worst. The
       acquisition loads are switched at their drains (note 37):
       acquire_mismatch -1.39 to +1.36 mV.
     - acquire_mismatch and correction_range_mismatch in CI
   * - W2
     - From low-power to fast mode at slow_hot the acquire_data bench left
       3.45 mV at ``ready`` with data and the same without, and 0.96 mV
       with a 64-cycle acquisition. Design note 30 gave the data as the
       cause and said that a longer acquisition does not help.
     - high
     - The cause was a kick of the integrator's common mode when ``acq``
       rose, through the acquisition loads' gates, and a stale fast-mode
       half of the integrator pair. Both are removed (note 37), and
       note 30 is corrected: 1.18 mV with data, 1.06 mV without.
     - acquire_data (make acquire-search, outside CI, signoff/pending);
       acquire and acquire_mismatch in CI
   * - W3
     - CI took 32.7 min in a clean clone, the chain's rows 26 min and the
       planted faults 5.5 min.
     - medium
     - The whole bench runs with a 100 ps step limit and a quiet first
       acquisition, the round trip at 400 ps, the quarter eye at 100 ps,
       and the offset bench without its separate operating point (design
       notes 34 and 35). No row was dropped.
     - CI wall time of the final commit (datasheet, section 11.1)
   * - W4
     - bw_fast has 0.24 % of margin at slow_hot and the gain at the ss/bcs
       crossing 0.24 dB, while the C_N bank and the drawn path will load
       the same nodes.
     - high
     - A guard band of 3.1 GHz and 24.5 dB as own rows, from the node
       capacitance of the drawn signal path (next work, plan 9.6).
     - waits: guard-band rows come with the drawn gain stages and buffer
   * - W5
     - The offset bench in quarter mode at slow_cold stopped on 3 of 20
       mismatch samples with "timestep too small", so the quarter offset
       rows ran at typ only.
     - medium
     - The correction-range sweep starts at the operating point and runs
       outward in two halves (design note 34).
     - offset_quarter and correction_range_mismatch_quarter at typ,
       slow_hot and slow_cold
   * - W6
     - ``make`` on a fresh clone took 25.5 min and redrew seven plots
       differently from the committed ones, none with the quarter rate.
     - low
     - The quarter rate was added to the ac plot and a quarter-rate eye plot
       to model/plots.py. The plots were redrawn by ``make`` on the
       cells of commit 962e3c2. A second ``make`` on a clean clone was not
       run, so the unchanged-plots check is still open.
     - ``make`` on a clean clone leaves doc/plots unchanged

9. Review of the plan's fifth revision
======================================

The fifth revision of the plan (guard band, capacitance audit, drawn
signal path, acquisition after a mode change) was read by one reviewer with
no part in it. Its first finding removed the planned lever for the guard
band, so its replacement was read by a second reviewer in the same way.
Both worked by hand. Their findings and what answers them are below. The
drawn signal path and the guard band are the next work.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss and 1.08 V the headroom loop sets the swing, so no bias can
       hold g_m R_L. A load 4.8 % lower for 3.15 GHz takes the gain where
       ss meets bcs to about 22.4 dB.
     - high
     - The bias lever is dropped. The guard band comes from about 4 % less
       capacitance on every interstage node, through the drawing.
     - waits: guard-band rows and the capacitance audit come with the
       drawn signal path
   * - X2
     - A change that lowers the chain's gain raises the offset left after
       cancellation and the acquisition's time constant by the same
       ratio, so windows sized before it fall short after it.
     - medium
     - The acquisition counts were kept at 16 cycles after the repair of
       note 37. From an uncorrected offset with data, low-power mode
       needs about 48 cycles at typ; that count is not sized yet.
     - acquire and acquire_mismatch at every corner; the acquisitions
       with data of the datasheet, section 11.2
   * - X3
     - Low power to fast mode at slow_hot leaves the same residual with
       and without data, which points to something that the loop does not
       act on.
     - medium
     - The signed correction, the integrator's outputs and common mode and
       vcmfb were recorded through the window: ``acq`` kicked vcmfb through
       the acquisition loads' gates (note 37).
     - acquire_data (make acquire-search, outside CI, signoff/pending);
       acquire and acquire_mismatch in CI
   * - X4
     - A g_m reference's threshold mismatch is common to all six stages:
       1.9 to 3.8 dB of 3 sigma in the chain's gain.
     - medium
     - No longer applies, because the bias lever was dropped.
     - none needed
   * - X5
     - A round trip moved out of CI takes a row of the plan with it, and an
       extracted signal path slows every chain bench.
     - medium
     - The round trip is its own deck per corner in CI (function_quarter),
       first among the own rows so that it starts early.
     - function_quarter at every corner; CI wall time
   * - X6
     - A load trim through the bypass's width follows the PMOS over
       temperature, so a -5 % step sized hot gives -3.4 to -3.9 % at
       slow_cold.
     - high
     - The trim is set aside. A later trim would short an rppd segment.
     - later work
   * - X7
     - A guard band of 3.15 GHz and 25 dB leaves a window of 3.3 % of load
       at ss and 85 C against a 3 % step, and the corners check only the
       centre of each bin.
     - high
     - The trim is set aside. A later trim has three bits and is checked
       at the edges of each bin.
     - later work
   * - X8
     - The C_N bank's off units add about 2 fF on the input stage's output,
       which takes bw_fast at slow_hot to about 2.995 GHz.
     - high
     - The bank follows the drawn signal path and is paid for from its
       guard band, priced at code 4.
     - waits: bw_fast and the guard-band rows at code 4

10. Review of the input tail loop
=================================

The first row below is the fault that led to the loop of design note 39.
The loop changes the bias scheme, so the change was read by one reviewer
with no part in it, given only the specification and the changed part of
the plan, who simulated a schematic prototype with a 30 x 30 um output
capacitor (about 50 runs, schematic front). The other rows are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the input at vdd the chain gained 23.11 dB where ss meets bcs
       at 85 C, against 24 dB. gain_fast_crossing ran at vdd - 0.1 V only.
     - high
     - Input tail loop (design note 39).
     - gain_fast_crossing over the input common-mode range
   * - V2
     - ff transistors, bcs passives, 1.32 V, 85 C, low-power mode, input
       at vdd: the loop's phase margin was 57.7 degrees at 46 MHz, against
       the 60 degrees the change claimed at every corner.
     - medium
     - The output capacitor grew to 42 x 42 um. The corner (fast_hot) is
       now one of the crossings.
     - input_loop_pm, input_loop_pm_quarter and input_loop_pm_crossing
   * - V3
     - A static 1 Vppd input for 200 ns, then 25 mVppd PRBS7 at ss_bcs_hot:
       the eye fell to 127 mVppd 90 ns after release, because the offset
       loop had wandered. With the input stage on vtail it fell to
       78 mVppd, so the loop does not cause it.
     - low
     - None. No row of the specification covers a static overdrive, and
       the eye row is for PRBS7.
     - none, recorded here
