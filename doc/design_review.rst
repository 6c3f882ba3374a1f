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
     - covered: gain_stage bench, peaking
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
       run, 20 us, when either ends outside 1 %. No run with a dead
       reference was made: with the start-up device removed, the supply
       ramp still started the reference (startup bench on a copy without
       the device, typ, schematic: 1.05 us).
     - startup row
   * - S3
     - ready can rise microseconds before the bias has settled, so the
       boosted acquisition is spent on a chain without current.
     - medium
     - remlim_ctrl waits at least 1000 cycles (the 10 us start-up limit)
       after reset release before acq, and needs a valid supply at release;
       the 4-cycle wait stays for mode changes.
     - waits: remlim_ctrl and its power-up bench are not built
   * - S4
     - The binding chain rows are judged on the schematic front, while the
       fast-mode bandwidth sits at the topology's limit.
     - high
     - The extracted front, from the scripted layout, replaces the schematic
       front in every binding chain bench; a missing netlist fails the run.
     - waits: the front's layout is not built
