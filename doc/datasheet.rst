==================
REMLIM datasheet
==================

Two-speed CMOS limiting post-amplifier, IHP SG13G2 (sg13_lv, 1.2 V)

1. Description
==============

REMLIM amplifies the differential output of a transimpedance amplifier and
drives the sampler of a clock-and-data-recovery circuit with a limited CML
signal. The ``fast`` and ``quarter`` pins select fast mode, for 6 Gb/s
NRZ, low-power mode, for 2.5 Gb/s, where every stage runs at half its
current with twice its load, or quarter-rate mode, for 1.25 Gb/s, at a
quarter of the current with four times the load. Six resistor-loaded NMOS CML stages give at least 24 dB of gain.
Each stage that gains is neutralized: a cut-off sg13_lv dummy of half the
pair's width, gate on one input and diffusion on the opposite output,
cancels the pair's gate-drain capacitance, so each stage's input carries
no Miller term. A gm-C loop on cap_cmim cancels the input offset,
and its acquisition pair (``acq``) speeds it up after a mode change.
remlim_ctrl, a small synchronous block on a 100 MHz housekeeping clock,
sequences the mode pin, the acquisition and a ``ready`` flag.

The input stage and the first gain stage, with their neutralization
devices, are drawn (remlim_front, 42.2 x 67.4 um). Every figure of the
chain in this datasheet is simulated with that front extracted
(capacitance only) and the other blocks as schematic with estimated wire
loads, unless it says otherwise.

2. Block diagram
================

::

                remlim_front (drawn)                  remlim_gain x3       remlim_buffer
   inp ─┬─[2x50 Ω]─┐  ┌───────────┐  ┌──────────┐   ┌────┐ ┌────┐ ┌────┐   ┌──────┐
   inn ─┘  centre  └─▶│ input     │─▶│ gain 1   │──▶│ g2 │▶│ g3 │▶│ g4 │──▶│ CML  │──▶ outp, outn
        tap on cmim   │ stage +CN │  │ stage+CN │   │+CN │ │+CN │ │+CN │   │ +CN  │    (50 fF each)
                      └─────▲─────┘  └──────────┘   └────┘ └────┘ └────┘   └──┬───┘
      cascoded correction   │ corp, corn                                      │
                            └────────── remlim_offset: gm-C integrator ◀──────┘
                                        (cap_cmim, acq boost)
   remlim_bias + remlim_replica: beta-multiplier reference, balanced replica
   stage with headroom and swing loops ──▶ vtail to every tail but the input
   stage's; input tail loop, gain 1's tail node held at the replica's ──▶ vtin
   fast: tail leg and load segment of every stage and the replica; integrator gm
   remlim_ctrl (100 MHz clk): rst_n, rate_req[1:0] ──▶ fast, quarter, acq, ready

3. Pins
=======

The analog block remlim has the pins below.

========== ========= ==========================================================
Pin        Direction Function
========== ========= ==========================================================
vdd        supply    1.08 to 1.32 V
vss        supply    ground
inp, inn   input     differential input, 2 x 50 ohm on-chip termination
outp, outn output    limited CML output, drives the sampler (50 fF each)
fast       input     1.2 V CMOS, high for fast mode
quarter    input     1.2 V CMOS, high with ``fast`` low for quarter mode;
                     both low select low-power mode, and ``fast`` wins
acq        input     1.2 V CMOS, high during offset acquisition
========== ========= ==========================================================

The control block remlim_ctrl has the pins below. Every output is a
flip-flop output.

========= ========= ==========================================================
Pin       Direction Function
========= ========= ==========================================================
clk       input     100 MHz housekeeping clock
rst_n     input     asynchronous reset, active low; release only with a valid
                    supply (it is released through two flip-flops)
rate_req  input     requested rate, two bits: 1x fast, 01 quarter, 00
                    low-power mode; each bit passes two flip-flops
fast      output    to remlim's ``fast`` pin through a kit buffer or inverter
quarter   output    to remlim's ``quarter`` pin, never high with ``fast``
acq       output    to remlim's ``acq`` pin
ready     output    high when the chain's output may be sampled
========= ========= ==========================================================

remlim_ctrl has the parameters below.

===================== ======= =================================================
Parameter             Default Function
===================== ======= =================================================
POWERUP_CYCLES        1000    wait after reset release before the first
                              acquisition
SETTLE_CYCLES         12      wait after a mode change before ``acq`` rises
ACQUIRE_FAST          16      cycles of ``acq`` on entering fast mode
ACQUIRE_LOW_POWER     16      cycles of ``acq`` on entering low-power mode
ACQUIRE_QUARTER       120     cycles of ``acq`` on entering quarter mode
ACQUIRE_AFTER_QUARTER 64      cycles of ``acq`` on entering fast or low-power
                              mode while the correction was last acquired in
                              quarter mode
RESET_RATE            2'b10   rate code taken at reset (fast mode)
===================== ======= =================================================

SETTLE_CYCLES and every ACQUIRE_* count must be at least 1, and the
counter widens to hold the largest count.

4. Operating conditions
=======================

The figures of section 5 hold over the conditions below.

============================== ================================ =============
Condition                      Range                            Note
============================== ================================ =============
supply vdd                     1.08 to 1.32 V
temperature                    -40 to 85 C
process                        tt, ss with wcs passives, ff     corners typ,
                               with bcs passives                slow_hot,
                                                                slow_cold,
                                                                fast_cold
input common mode              vdd - 0.15 V to vdd              see 10.1
input amplitude                25 mVppd to 1 Vppd differential  at the pins;
                                                                see 10.1
source                         50 ohm each side, 30 ps edges
output load                    50 fF each side
clk                            100 MHz
============================== ================================ =============

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C),
slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with the
resistors and capacitors at wcs for ss and bcs for ff.

5. Electrical characteristics
=============================

The tables below are generated by model/tables.py from the values of
``signoff run`` on the three configurations in the clean-clone CI run of
commit 2c09425 (38 min of wall time on 8 cores). Min and max are taken
over the
corners, both modes where the row names them and, for mismatch rows, over
the fixed-seed samples (mean - 3 sigma and mean + 3 sigma for the offset
rows). The margin is the distance of the worst value from the limit, in the
row's unit. Rows marked stretch gate nothing.

Gain is read at 100 MHz. The bandwidth is where the gain has fallen 3 dB
below that value, and the peaking is the highest gain at any frequency
less that value, so a rise of the gain below 100 MHz counts as peaking.

5.1 Chain (signoff/remlim.toml)
-------------------------------

The chain's rows are the specification's, then the project's own. The
logic's rows (ctrl_*) come from the Icarus testbench and the OpenROAD flow,
at no process corner, and their source reads "logic". In every chain
bench the drawn front is simulated extracted and the other blocks as
schematic with estimated wire loads.

.. include:: tables/remlim.rst

5.2 Drawn front (signoff/remlim_front.toml)
-------------------------------------------

The front alone, extracted, into its next stage.

.. include:: tables/remlim_front.rst

5.3 Crossings (signoff/remlim_crossings.toml)
---------------------------------------------

Rows kept from the crossing runs: the fast-mode gain where ss transistors
meet bcs passives, over the whole input common-mode range, and the input
tail loop's phase margin with ff transistors at 85 C.

.. include:: tables/remlim_crossings.rst

5.4 Further figures
-------------------

These figures have no row of their own. Each names its bench and source.
Apart from the area, which is the current drawing's, they come from the
clean-clone CI run of commit ab5cb81, before the quarter rate, and were
not run again.

================================ ============================ ================================
Figure                           Value                        Source
================================ ============================ ================================
low-power mode power, typ        11.7 mW                      eye bench with fast = 0
                                                              (``signoff sim``), extracted
                                                              front
drawn front area                 42.2 x 67.4 um (2844 um2)    layout/remlim_front.py
C_N/C_gd, input stage and        0.986 and 1.006 at typ,      front_cn bench, extracted front
gain stage 1                     0.985 and 1.018 at slow_hot
input noise, typ                 196.5 and 150.3 uVrms in     model bench (.noise at the pins,
                                 fast and low-power mode      1 MHz to 20 GHz)
remlim_ctrl                      129 cells, 24 flip-flops,    ctrl_flow bench (OpenROAD,
                                 101.2 x 101.2 um die         ihp-sg13g2)
================================ ============================ ================================

6. Modes and control sequence
=============================

6.1 Sequence
------------

Each tail is three legs in the ratio 1:1:2 and each load three rppd
segments with a PMOS bypass at each of the two upper taps. The mode pins
switch them in every stage and in the replica at once, so the swing and
vtail hardly move between the modes:

============== ==== ======= ===== ===== ============ ============
Mode           fast quarter leg b leg c lower bypass upper bypass
============== ==== ======= ===== ===== ============ ============
fast           1    any     on    on    on           on
low power      0    0       on    off   off          on
quarter rate   0    1       off   off   off          off
============== ==== ======= ===== ===== ============ ============

Leg a is always on. The load is 1, 2 and 4 times the fast-mode load with
the bypasses' on-resistance counted. The offset integrator's gm and its
acquisition boost follow the mode as well, the boost in quarter mode a
quarter of low-power mode's (design note 29). After a mode change the idle bias loop hands over to the
other, and vtail needs up to 277 ns to come within 1 % where ss transistors
meet bcs passives at -40 C (mode_settle bench, crossing runs). remlim_ctrl
therefore waits 12 cycles before it raises ``acq``.

After reset, remlim_ctrl is in the mode of RESET_RATE (fast mode) with
``acq`` and ``ready`` low. It waits POWERUP_CYCLES + 1 cycles after its
internal reset release, which covers the 10 us start-up limit, holds
``acq`` high for the mode's ACQUIRE_* count, and raises ``ready`` on the
edge where ``acq`` falls. A new mode on ``rate_req`` is taken once two
consecutive synchronised samples agree, because the two bits can resolve
on different edges. It reaches ``fast`` and ``quarter`` on the fourth
rising edge after the change, and both pins move on that edge. On that
edge ``ready`` falls. ``acq`` rises 12 cycles later and stays high for the
new mode's count, and ``ready`` rises with its fall. The same sequence
follows each of the six changes between the three modes, and a change
between the codes 10 and 11 is none. A request that changes during a
sequence restarts it, and during the power-up wait it restarts the whole
wait. A code seen at one rising edge only is ignored.

With 25 mVppd of data present the offset loop corrects much more slowly
than on a DC offset, and a correction acquired in quarter mode stands for
about twice the offset in the other modes. The acquisition therefore lasts
120 cycles on entering quarter mode (ACQUIRE_QUARTER) and 64 cycles on the
first change out of it (ACQUIRE_AFTER_QUARTER), and 16 cycles between fast
and low-power mode (section 11.2).

The cycle counts are below, with edge 1 the first rising edge of ``clk``
after ``rst_n`` rises and ``count`` the acquisition count of the change.

============================================== ==============================
Event                                          Rising edge of clk
============================================== ==============================
internal reset released                        2
power-up wait counted                          3 to POWERUP_CYCLES + 2
acq rises after power-up                       POWERUP_CYCLES + 3 (1003)
ready rises after power-up                     POWERUP_CYCLES + 3 + count
rate_req first sampled                         k
fast and quarter change, ready falls           k + 3 (= D)
acq rises                                      D + 12
acq falls, ready rises                         D + 12 + count
============================================== ==============================

6.2 Timing diagram
------------------

The whole bench runs the chain with remlim_ctrl in Icarus through
ngspice's d_cosim and the kit's inverters on ``fast``, ``quarter`` and
``acq``. 25 mVppd PRBS7 arrives at 6 Gb/s from 186 ns, 20 ns before the
first ``ready``, until the mode change at 250 ns, and at 2.5 Gb/s from
then on, through the wait, the acquisition and the low-power window. The
input is quiet only during the first acquisition. The bench starts past
power-up, from an operating point with the bias settled, and its logic is
built with a 2-cycle power-up wait, because the full 10 us would cost more
than CI allows. Bit errors are counted while ``ready`` is high. The
power-up bench covers the full 1000-cycle wait at a 2 ns step with no
data.

.. image:: plots/timing_typ.png

The edges measured in the whole bench at typ, with ``rate_req[1]``
falling at 210 ns, are below (the sign-off run of section 5, front
extracted, dummy junctions mended).

=================================== ==========
Event                               Time
=================================== ==========
ready rises (fast mode)             206.1 ns
ready falls (mode change)           246.1 ns
fast pin falls, after the inverter  250.4 ns
acq rises                           366.2 ns
ready rises (low-power mode)        526.1 ns
=================================== ==========

In the power-up bench the supply ramps from 0 in 1 us and ``rst_n`` is
released at 1.2 us. ``acq`` rises at 11.23 us and ``ready`` at 11.39
us, when vtail is within 0.0002 % of its final value (typ, the sign-off
run of section 5).

6.3 Quarter-rate round trip
---------------------------

The quarter_trip bench starts from the low-power chain settled with a DC
offset of 15.6 mV at the pins, with remlim_ctrl built to leave reset in
low-power mode after a 2-cycle wait. It requests quarter mode once
``ready`` has been high for 6 cycles and low-power mode again 11 cycles
after the quarter-mode ``ready``. Each segment carries 25 mVppd PRBS7 from
20 ns before its ``ready`` to its mode change (2.5 Gb/s, 1.25 Gb/s, then
2.5 Gb/s), at least one PRBS7 period while ``ready`` is high, and the
input is quiet in between. The acquisitions with data are judged by the
acquire_data bench (section 11.2). The residual is the offset at the pins
that the correction leaves when ``ready`` rises, against the settled
correction and its slope from a DC sweep of the offset in that mode. At
typ ``ready`` rises at 206.1 ns in low-power mode, at 1586.1 ns in
quarter mode and at 2456.1 ns back in low-power mode, and the ``fast``
pin stays below 3 mV throughout.

The function_quarter row runs the bench at every corner in CI. The
figures below are from the sign-off run of section 5, front extracted,
dummy junctions mended. The first acquisition is quiet, so
its residual is that of a DC offset.

=========== ========== =========================================
Corner      bit errors residual at ready (mV): first, quarter,
                       back in low-power mode
=========== ========== =========================================
typ         0          0.95, 0.20, 0.91
slow_hot    0          0.86, 0.27, 0.93
slow_cold   0          0.76, 0.22, 0.92
fast_cold   0          1.21, 0.24, 1.13
=========== ========== =========================================

7. Behavioural model
====================

model/chain.py is a cascade of the six stages, each a tanh pair with its
small-signal gain into its output node's resistance and capacitance, with
a second pole. The residual of neutralization, A_next (C_gd - C_N), is
kept apart in each node's capacitance. The 50 ohm sources and the
termination, the offset loop (a high-pass at f_L with its DC loop gain) and
the input noise (a seeded sequence shaped to the density from .noise at
the pins) surround them. The model bench measures every parameter at the
corner in the same run: stage gains and poles from an AC of the closed
loop chain, node R and C with C_gd and C_N from an open-loop AC, the
limiting swing from a DC sweep, and the noise from .noise. It then runs the
transistor eye bench and compares the two 6 Gb/s eyes with the model's
noise off, on the same PRBS7 record, window and extractor.

The agreement and the model's own figures are below (model bench, the
sign-off run of section 5, extracted front).
The 2^15-bit eyes and the bathtub include the input noise; the
sensitivity is the input amplitude for a bit error ratio of 1e-12.

=========== ========== ========== ======= ========== ========== ============ ============
Corner      transistor model eye  error   PRBS15 eye PRBS15 eye bathtub at   sensitivity
            eye (mV)   (mV)       (%)     6 Gb/s     2.5 Gb/s   1e-12, 6     (uVpp)
                                          (mV)       (mV)       Gb/s (UI)
=========== ========== ========== ======= ========== ========== ============ ============
typ         844.8      806.5      4.53    746.8      1293       0.904        3044
slow_hot    537.5      527.3      1.90    477.5      1153       0.882        3754
slow_cold   890.8      842.4      5.44    779.0      1243       0.889        2725
fast_cold   1166       1090       6.50    1014       1445       0.897        2616
=========== ========== ========== ======= ========== ========== ============ ============

.. image:: plots/model_eye_typ.png

.. image:: plots/bathtub_typ.png

``make model-quarter`` fits the model from quarter-mode block benches and
sets its 1.25 Gb/s eye beside the transistor quarter-rate eye bench. At typ
(model_quarter bench, front extracted, dummy junctions mended, cells of
commit 4815a04) the transistor eye is 1295 mV and the model's 1295 mV
(0.05 %). Both are fully limited at this rate, so the agreement says
little about the fitted poles. The model's PRBS15 eye at 1.25 Gb/s is
1287 mV, its bathtub 0.891 UI wide at 1e-12, its input noise 134 uVrms
and its sensitivity 2176 uVpp. The fit finds no second pole below 20 GHz
in this mode.

The planted fault gain_dummy_same_side puts each remlim_gain dummy on its
own side's output. In the model at typ (model bench run by ``signoff sim``
on a patched copy, fast mode), C_N/C_gd of gain stages 2 to 4 falls from 1.06 to 0, the
residual on the nodes ahead of them rises from -1.3 fF to +42 fF a side,
gain stage 2's pole falls from 10.0 to 7.6 GHz, and the model's eye falls
from 805 to 733 mV. The transistor eye falls from 843 to 700 mV, so the
agreement holds at 4.6 %. The bw_lp row catches the fault (0.98 to 1.10 GHz
against 1.2 GHz).

8. Typical performance
======================

Gain against frequency in the three modes at typ, with the offset loop
closed (ac bench, extracted front):

.. image:: plots/ac_typ.png

The 6 Gb/s eye for 25 mVppd PRBS7 at typ and at slow_hot, the corner with
the smallest opening (eye bench, extracted front):

.. image:: plots/eye_typ.png

.. image:: plots/eye_slow_hot.png

The 1.25 Gb/s eye in quarter-rate mode for 25 mVppd PRBS7 at typ
(eye_quarter bench, extracted front):

.. image:: plots/eye_quarter_typ.png

The input offset after cancellation over 50 fixed-seed mismatch samples
at typ (offset bench, extracted front):

.. image:: plots/offset_typ.png

9. Layout of the front
======================

remlim_front is placed by layout/remlim_front.py from the kit's PCells.
Each pair is interdigitated in 4 um fingers with a C_N dummy finger in each
drain strip of the opposite device, and the loads and terminations are
mirrored about the axis. It passes the kit's DRC with no error and matches
its schematic in LVS (61 devices, 14 ports) in the sign-off of
signoff/remlim_front.toml (the sign-off run of section 5).

.. image:: plots/layout_front.png

10. Integration notes
=====================

10.1 Input
----------

The input common mode must lie between vdd - 0.15 V and vdd. The
termination is 2 x 50 ohm between inp and inn with its centre tap on a
cap_cmim and a weak rppd pull-up to vdd, so a DC-coupled CML driver sets
the common mode and no DC current flows in the termination. An AC-coupled
source sits at vdd through the pull-up.

The input stage's tail node follows the input common mode, and its legs
run near triode, so their gate is not vtail but vtin. The input tail loop
in remlim_bias sets vtin so that gain stage 1's tail node sits at the
replica's (design note 39). Every stage after the input stage then runs
at the chain's own common mode over the whole input range. At typ in fast
mode the chain gains 32.1 dB with the input common mode at vdd - 0.15 V
and 31.8 dB at vdd, the input stage's tail keeps 0.30 V and 0.43 V across
it, and gain stage 1's tail node moves 0.2 mV (input_cm bench). The
gain_fast_crossing row holds the fast-mode gain where ss transistors meet
bcs passives over the whole range (section 5.3).

With 1 Vppd PRBS7 at 6 Gb/s the output swings 1.41 Vppd differential and
no stage's tail falls below 0.124 V (overdrive bench). The input_cm and
overdrive figures come from ``signoff sim`` at typ on the cells of commit
2c09425, extracted front.
Neither bench has a row, and neither runs at the other corners or in CI.

10.2 Output
-----------

outp and outn sit near vdd minus half the swing and are sized for 50 fF a
side, the sampler's input with its wiring. More load lowers the last
stage's bandwidth.

10.3 Supply
-----------

The chain draws 23.54 mW in fast mode at typ (power_fast row) and, on the
cells before the input tail loop, 11.7 mW in low-power mode (section 5.4).
The bias starts from a 1 us or a 100 us ramp and from its zero-current
state within 10 us (startup row, 1.13 us at worst). Both rows are from
the sign-off run of section 5, extracted front. vtin settles later,
because it follows the offset integrator's common mode as that comes up:
within 1 % after 12.4 us at worst (slow_cold, low-power mode, startup
bench, same run). In quarter-rate mode, which the startup row does not
run, vtin is still 1.5 % off after 20 us at slow_cold (``make
crossings``). rst_n of remlim_ctrl must stay low until the supply is
valid.

10.4 Mode pin
-------------

Drive ``fast``, ``quarter`` and ``acq`` from remlim_ctrl's flip-flops
through kit buffers or inverters, and change modes only through
``rate_req``, so the 12-cycle wait and the acquisition follow every
change. Between fast and quarter mode both pins move on one clock edge,
and an overlap of the two paths' delays reads as fast mode. Data may keep
arriving during a mode change. The sampler must ignore the output while
``ready`` is low.

11. Verification summary
========================

CI (``.ci/run``) runs every pytest test and then ``signoff run`` on the
three configurations. Its clean-clone run of commit 2c09425, with an
empty HOME and nothing else running, took 38 min (2279 s) of wall time on
8 cores: the chain's rows took 31 min (1868 s) and its planted faults
5.7 min (341 s). That is above the 30 minutes that CI aims at (section
11.1).

- Quarter rate: every quarter-rate row runs in CI, the round trip
  (function_quarter) at every corner and the offset and correction range
  over mismatch at typ, slow_hot and slow_cold. The acquisitions with data
  (section 11.2) are make targets outside CI and stand in signoff/pending.
- Corners: every row at typ, slow_hot, slow_cold and fast_cold, in both
  modes where the row names them.
- Crossings: each block's shortest bench at slow_cold, ss against bcs and
  ff against wcs passives at both temperatures, and ff with bcs passives
  at 85 C at 1.08 and 1.32 V (``make crossings``, outside CI, design notes
  21 and 32). The gain where ss meets bcs, over the whole input
  common-mode range, and the input tail loop's phase margin with ff
  transistors at 85 C are rows of their own in CI.
- Mismatch: the offset rows (50 samples at typ, slow_hot and slow_cold, in
  every mode), the correction range rows (50 samples at the same corners)
  and acquisition (10 samples at typ), all with fixed seeds.
- Faults: five planted faults, each a patch applied to a copy of the
  project, each caught. startup_leg_missing removes the bias start-up
  device (caught by the startup row). front_dummy_wrong_input puts a drawn
  dummy on the wrong input (caught by LVS). gain_dummy_same_side puts the
  remlim_gain dummies on the same-side output (caught by bw_lp, and moves
  the model's figures as in section 7). ctrl_acq_early ends the acquisition
  a cycle early (caught by ctrl_bench). gain_leg_b_wrong_pin switches
  remlim_gain's tail leg b with fastb instead of nqrt, so it runs in
  quarter mode (caught by power_quarter: 7.94 mW at typ, ``signoff sim``
  on a patched copy).
- Logic: the Icarus testbench checks every cycle against a reference model
  written in the testbench, through resets and request changes in every
  phase, short request pulses and 300,000 random cycles (seed 20260). The
  reset test fails on any X or Z output after reset. The OpenROAD flow
  times the routed block at the slow and fast Liberty corners with a 5 %
  derate.
- Design review: doc/design_review.rst holds every finding of the reviews
  with the test or run that covers it, and doc/design_notes.rst every
  design failure met, with its cause and fix.

11.1 CI budget
--------------

Each run of signoff/remlim.toml was priced in core-minutes from one run
of its bench at typ with ``signoff sim`` (two at a time on a shared
machine, cells of commit 4fba445), times the runs that the rows ask for.
The whole bench's figure is for a quiet input during both acquisitions.
Its data through the second acquisition (the bench as committed) took
5.0 min at typ in the same conditions instead of 3.25 min, about 7
core-minutes more over the four corners.

==================================== ====== ========== ========== ==========
Run                                  runs   core-min   core-min   a run
                                            before     after
==================================== ====== ========== ========== ==========
whole bench                          4      77.9       12.8       2.8-3.4 min
offset, all rows and samples         462    41.0       41.1       5.2 s
quarter-rate round trip              4      -          15.9-19.4  3.2-6.4 min
acquire, also under mismatch         28     31.7       31.7       68 s
quarter-rate eye                     4      15.6       15.6       234 s
power-up                             4      13.7       13.7       206 s
model                                4      9.4        9.4        141 s
start-up                             8      9.2        9.2        69 s
6 Gb/s eye                           4      4.9        4.9        74 s
ac, loops, noise, S11, logic, flow   66     7.5        7.5        5-78 s
==================================== ====== ========== ========== ==========

The offset runs grew by 100 for the quarter-rate rows at the slow corners
and each fell from 6.8 to 5.2 s (design note 34). The quarter-rate eye
then moved to a 100 ps step limit, which took 100 s instead of 234 s at
typ (not in the table). The schedule of these costs gives about 21 min
for the chain's rows and 5 min for the faults on an idle machine, which
was computed, not measured. The acquisitions with data, at 5 to 15
core-minutes a case, stay outside CI in ``make acquire-search``.

11.2 Acquisition with data
--------------------------

``make acquire-search`` runs the acquire_data bench with 25 mVppd PRBS7 at
the new mode's rate through all six mode changes at the four corners, from
the old mode's correction of a 15 mV offset. Before the repair of design
note 37 (cells of commit 4815a04, counts 16, 120 and 64) the residual at
``ready`` in mV was:

================= ======= ======== ========= =========
Change            typ     slow_hot slow_cold fast_cold
================= ======= ======== ========= =========
low power, fast   2.63    3.46     2.48      1.46
quarter, fast     0.77    0.94     -0.74     0.83
fast, low power   -0.24   0.30     0.32      -0.18
quarter, low pow. 0.46    0.91     1.25      -0.13
low power, quart. -0.76   -0.65    -1.29     -0.79
fast, quarter     -0.97   -0.87    -1.53     -0.93
================= ======= ======== ========= =========

On the cells of commit 2c09425, with the repair of design note 37, the
correction tails of note 36 and the input tail loop of note 39, low power
to fast mode at slow_hot leaves 1.29 and -1.19 mV with data (acquire_data
bench run with ``signoff sim``, front extracted, dummy junctions
mended). The other five changes were not
run again on these cells.

The bench also starts from an uncorrected 15 mV offset (correction at its
centre, ``uncorrected`` = 1), as the first acquisition after reset does,
with data at the mode's rate and the mode's own count. Residuals in mV
for both signs of the offset (acquire_data bench run with ``signoff sim``
on the cells of commit 2c09425, front extracted, dummy junctions
mended):

=========== ================ ================
Corner      fast mode, 16    low-power mode,
            cycles           16 cycles
=========== ================ ================
typ         0.36, -1.08      4.08, -4.09
slow_hot    0.30, -0.82      4.85, -4.79
=========== ================ ================

Low-power mode misses 2 mV from an uncorrected offset with data. On the
cells before the input tail loop, 48 cycles left 1.49 mV at typ and 100
cycles 0.83 mV, and these longer counts were not run again. A first
acquisition after
reset into low-power mode (RESET_RATE = 00) therefore needs a longer
count than the 16 cycles of a change from fast mode. This is not sized
yet, and quarter mode and the other corners were not run from an
uncorrected offset. Both stand in signoff/pending.

12. Figures pending
===================

signoff/pending lists what is not met or not built, and CI prints it.

- f_low (stretch), fast and low-power mode: 1616 kHz at fast_cold in
  low-power mode against 1000 kHz (the sign-off run of section 5). Two
  attempts are recorded in design note 25, and design note 39 gives the
  figure's move from 1487 kHz with the input tail loop. In quarter-rate
  mode the low corner is higher and also misses 1000 kHz.
- acquire_data: the acquisitions with data (section 11.2) run outside CI.
- fast_hot_crossing: with ff transistors, bcs passives, 1.32 V and 85 C,
  the correction range left beyond each sample's own offset in fast mode
  is 19.5 mV at worst over 50 samples against 25 mV (offset bench run
  with ``signoff sim`` on the cells of commit 2c09425, front extracted),
  and
  the offset_cell bench finds no unity gain for the integrator alone in
  quarter mode with ``acq`` high. No row runs this corner for the offset
  loop, and it is not mended yet.
- The trimmed C_N bank is not built yet.

A release would still need the rows above met or their out-of-reach
records, and a layout of the remaining blocks and of the top level.
