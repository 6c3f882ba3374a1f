=====================
REMLIM design notes
=====================

Each note records a design failure met while building the schematic chain,
its cause and its fix. Figures come from ngspice runs of the schematic at the
corner named, with the kit's typical or corner models (pre_layout=1).

1. Reference-set swing collapsed at the cold corners
====================================================

The first bias set the chain's swing clamp as a copy of the beta-multiplier
current into the tail diode. The reference runs near weak inversion, so its
current fell from 18.8 uA at typ to 11.4 uA at slow_cold, and the replica
swing fell from 0.50 V to 0.32 V there, costing every stage gain where the
headroom was not the limit.

The clamp now compares the replica's output common mode with a tap of an rppd
divider at 77 % of vdd (0.55 V of swing at 1.2 V), and the headroom loop's
0.12 V reference is a second tap at 10.5 % of vdd. Ratios of like resistors
track no process or temperature corner. The tail diode is fed with 14 times
the reference current, enough for the cold corner, and each loop steals the
excess that it must. Replica swing after the fix (schematic, remlim_bias with
one stage): 0.57 V typ, 0.48 V slow_hot, 0.47 V slow_cold, 0.61 V fast_cold.

2. Clamp amplifier could not turn its steal device off
=======================================================

The clamp OTA has an NMOS input pair at the replica's output common mode
(about 0.9 V), and its output drove the steal device's gate directly. An
NMOS-pair OTA cannot pull its output below its own tail node, about 0.3 V
here and 0.6 V at fast_cold, where the steal device then took all 236 uA of
the tail diode's feed and vtail fell to 0.2 V. The bias came up with no tail
current.

The OTA output now drives a PMOS whose drain current is mirrored into the
steal device, so the output's high level turns the steal fully off. The fault
showed at one operating point of the bias cell at fast_cold.

3. First gain stage starved of tail voltage at the slow corners
==============================================================

The input stage sits at an input common mode near vdd, so its tail has about
0.4 V across it, while the replica's tail has 0.12 V. Its tail legs therefore
carry more current than the replica's, its output common mode sits lower than
the replica's, and gain stage 1 (whose inputs it drives) had only 0.05 V on
its tail node at slow_cold. The input stage loads are now 11 % below the
chain's 5.5 kohm.um to carry the correction pair's 0.3 mA, and a further 12 %
below that for the tail excess. Gain stage 1's tail node is then within
30 mV of the replica's at every corner (0.18 V typ, 0.09 V slow_cold).

4. Five stages left slow_hot short of gain
==========================================

A first chain of five tapered stages (16, 16, 20, 24 and 28 um) reached
28.3 dB and 3.10 GHz at typ, but 22.8 dB at slow_hot, where the headroom loop
holds the swing at 0.48 V and g_m/I_D is lowest. Six untapered stages of
24 um give 28.1 dB at slow_hot, as the budget model predicted. The price is
bandwidth (section 5).

5. Half-width dummies over-neutralize
=====================================

The device bench shows that a cut-off dummy of half the pair's width, drawn
with 2 um fingers, has about 1.3 times the pair's C_gd, because every finger
end adds fringe capacitance. The dummies now have 4 um fingers (half the
finger count), which keeps their width at half the pair's and raised the
chain's fast-mode bandwidth by 1 % at typ and slow_hot.
