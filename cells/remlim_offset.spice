* ============================================================================
* remlim_offset.spice       offset loop: gm-C integrator into cap_cmim
* ============================================================================
*
* The pair's drains are crossed, so the integrator is non-inverting from
* senp - senn to corp - corn. Every current is a copy of one 0.32 uA unit
* (typ) from the beta multiplier.

.subckt remlim_offset vdd vss senp senn corp corn nbias fast quarter acq

* ----------------------------------------------------------------------------
* Mode inverters (minimum size: they drive gates only)
* ----------------------------------------------------------------------------
xiqn acq_b  acq  vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiqp acq_b  acq  vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xifn fast_b fast vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xifp fast_b fast vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* qrt high in quarter mode only, nqrt its complement
xdp1 nqrt fast_b  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 nqrt quarter vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn1 nqrt fast_b  dmid vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn2 dmid quarter vss  vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xiqtn qrt nqrt    vss  vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiqtp qrt nqrt    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Unit current, about 0.32 uA at typ
* ----------------------------------------------------------------------------
* a small fraction of the 10 uA nbias diode (2/1): W/L 0.5/14 gives
* 0.32 uA at typ (operating point of the cell with an ideal 10 uA)
xmref pmirror nbias vss vss sg13_lv_nmos w=0.5u l=14u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS unit diode: L = 4 um and 120 kohm degeneration (rppd 0.5/230) make
* every PMOS copy match to a few percent without a cascode
xmpref  pmirror pmirror ps_ref  vdd sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpref  pref_top ps_ref vss rppd w=0.5u l=230u
* always-on switch, a copy of the load switches so that the copies match
xsref   pref_top vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* one PMOS unit into the NMOS unit diode
xmpcopy ntail pmirror ps_copy vdd sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcopy pcopy_top ps_copy vss rppd w=0.5u l=230u
xscopy  pcopy_top vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* NMOS unit diode: 8/2 with 50 kohm degeneration (rppd 0.5/96); the series
* switch copies the tail switches. Every multiple of the unit keeps the
* resistor's 0.5 um width and divides its length, since rppd's sheet
* resistance depends on width
xsnref  ntail vdd ntail_d vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnref  ntail_d ntail ns_ref vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrnref  ns_ref vss vss rppd w=0.5u l=96u

* ----------------------------------------------------------------------------
* Input attenuator, also the isolation from the buffer outputs
* ----------------------------------------------------------------------------
* ladder: 33 kohm to q, 2 x 14 kohm across, 59 kohm to m, 2 x 32 kohm
* across; the difference is divided by 0.27 at q and 0.097 at m
* first arm and q shunt rhigh (less capacitance on the buffer outputs),
* second arm and main shunt rppd, which matches about seven times better
xr1p senp qp vss rhigh w=0.5u l=10u
xr1n senn qn vss rhigh w=0.5u l=10u
xr3p qp   qc vss rhigh w=0.5u l=4.29u
xr3n qn   qc vss rhigh w=0.5u l=4.29u
xr2p qp   mp vss rppd  w=0.5u l=115.7u
xr2n qn   mn vss rppd  w=0.5u l=115.7u
xr4p mp   mc vss rppd  w=0.5u l=63.05u
xr4n mn   mc vss rppd  w=0.5u l=63.05u
* 16 units through both series arms set the taps' common mode (q 0.10 V,
* m 0.27 V below the outputs); the rppd values are 1.3 times the rhigh
* match, for 0.13 V of V_DS on the main pair at slow_cold
xsmc mc vdd mcs vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmmc mcs ntail ns_mc vss sg13_lv_nmos w=128u l=2u ng=16 ad=24.32p as=26.72p pd=134.08u ps=150.68u
xrmc ns_mc vss vss rppd w=0.5u l=6u

* ----------------------------------------------------------------------------
* Main pair: half A always, half B in fast mode
* ----------------------------------------------------------------------------
* Half A: 2/4, one unit a side, near weak inversion, low-power mode's gm;
* L = 4 um halves the pairs' share of the offset left at the pins
xmap dn mp sa vss sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xman dp mn sa vss sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two tail units behind switches that copy half B's; the second is off in
* quarter mode, which halves gm there
xswa  sa  vdd  ta  vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmta  ta  ntail ns_ta vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrta  ns_ta vss vss rppd w=0.5u l=96u
xswa2 sa  nqrt ta2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmta2 ta2 ntail ns_ta2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrta2 ns_ta2 vss vss rppd w=0.5u l=96u
* cascodes shared by both halves, gates on the centre of the q shunt,
* 0.17 V above the pair's gates, so the pair's V_DS (0.18 V at typ) follows
* the level shift. They raise R_out by their own gain.
xkcn corn qc dn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xkcp corp qc dp vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* one PMOS unit a side as load, in two halves (the unit's ratio on half its
* width, with twice its degeneration), so that one half follows the tail
* unit that quarter mode turns off. Their gate is the common-mode control.
xmlap  corp vcmfb ps_lap vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrlap  loadap ps_lap vss rppd w=0.5u l=460u
xslap  loadap vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlap2 corp vcmfb ps_lap2 vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrlap2 loadap2 ps_lap2 vss rppd w=0.5u l=460u
xslap2 loadap2 qrt vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlan  corn vcmfb ps_lan vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrlan  loadan ps_lan vss rppd w=0.5u l=460u
xslan  loadan vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlan2 corn vcmfb ps_lan2 vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrlan2 loadan2 ps_lan2 vss rppd w=0.5u l=460u
xslan2 loadan2 qrt vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Half B: four units a side, five times half A's gm in all; off in
* low-power mode, with its drains parted from the cascodes by NMOS switches
xmbp dnb mp sb vss sg13_lv_nmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xsdbp dn fast dnb vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbn dpb mn sb vss sg13_lv_nmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xsdbn dp fast dpb vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xswb sb fast tb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtb tb ntail ns_tb vss sg13_lv_nmos w=64u l=2u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xrtb ns_tb vss vss rppd w=0.5u l=12u
xmlbp corp vcmfb ps_lbp vdd sg13_lv_pmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xrlbp loadbp ps_lbp vss rppd w=0.5u l=57.5u
xslbp loadbp fast_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlbn corn vcmfb ps_lbn vdd sg13_lv_pmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xrlbn loadbn ps_lbn vss rppd w=0.5u l=57.5u
xslbn loadbn fast_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Acquisition pair (acq high): 17x the main pair's gm in low-power mode,
* 8x in fast mode, sized for slew rate
* ----------------------------------------------------------------------------
* On the q taps, W/L 4/2. Leg 1 (8 units a side) while acq is high, leg 2
* (20 units) while acq and fast are; 8 units slew 15 mV away in 160 ns at
* slow_hot. Gates parted from the taps and pulled to vss while acq is low
xgqp  gqp acq_b qp  vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgqpo gqp acq_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgqn  gqn acq_b qn  vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgqno gqn acq_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqp corn gqp sq vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmqn corp gqn sq vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* leg 1 split 4:12, the larger part off in quarter mode for the boosted
* loop's phase margin at fast_cold
xsq1 sq acq tq1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmq1 tq1 ntail ns_q1 vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xrq1 ns_q1 vss vss rppd w=0.5u l=24u
xsq4 sq acq tq4a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsq5 tq4a nqrt tq4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmq4 tq4 ntail ns_q4 vss sg13_lv_nmos w=96u l=2u ng=12 ad=18.24p as=20.64p pd=100.56u ps=117.16u
xrq4 ns_q4 vss vss rppd w=0.5u l=8u
xsq2 sq acq tq2a vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq3 tq2a fast tq2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmq2 tq2 ntail ns_q2 vss sg13_lv_nmos w=320u l=2u ng=40 ad=60.8p as=63.2p pd=335.2u ps=351.8u
xrq2 ns_q2 vss vss rppd w=0.5u l=2.4u
* PMOS loads, half of each leg a side: W/L 2/1 units, so that little
* capacitance hangs on vcmfb; switched at the drain, so that acq does not
* kick vcmfb through their gates
xpq1p dq1p vcmfb ps_pq1p vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrq1p vdd ps_pq1p vss rppd w=0.5u l=115u
xsq1p corp acq_b dq1p vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpq1n dq1n vcmfb ps_pq1n vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrq1n vdd ps_pq1n vss rppd w=0.5u l=115u
xsq1n corn acq_b dq1n vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpq4p dq4p vcmfb ps_pq4p vdd sg13_lv_pmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xrq4p vdd ps_pq4p vss rppd w=0.5u l=38.33u
xsq4p corp acq_b lq4pa vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsq5p lq4pa qrt dq4p vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpq4n dq4n vcmfb ps_pq4n vdd sg13_lv_pmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xrq4n vdd ps_pq4n vss rppd w=0.5u l=38.33u
xsq4n corn acq_b lq4na vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsq5n lq4na qrt dq4n vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpq2p dq2p vcmfb ps_pq2p vdd sg13_lv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrq2p vdd ps_pq2p vss rppd w=0.5u l=11.5u
xsq2p corp acq_b lq2pa vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq3p lq2pa fast_b dq2p vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpq2n dq2n vcmfb ps_pq2n vdd sg13_lv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrq2n vdd ps_pq2n vss rppd w=0.5u l=11.5u
xsq2n corn acq_b lq2na vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq3n lq2na fast_b dq2n vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
* cap_cmim 41 x 41 um, about 2.5 pF a side (5 pF differential pair as in
* the plan's 3300 um2), for f_L under 1 MHz with the chain's gain
xcip corp vss cap_cmim w=41u l=41u
xcin corn vss cap_cmim w=41u l=41u

* ----------------------------------------------------------------------------
* Common-mode control
* ----------------------------------------------------------------------------
* 0.70 V reference: rhigh 169/237 divider, about 0.5 uA
xrrt vdd  vref vss rhigh w=0.5u l=169u
xrrb vref vss  vss rhigh w=0.5u l=237u
* two degenerated pairs compare corp and corn with vref; the reference
* sides feed the diode vcmfb that gates every PMOS load, so a rise of the
* output common mode lowers vcmfb's current share and raises the loads'
* gate: negative feedback. 8/1 at four units a side, 68 um of
* rhigh between the sources keeps the pair linear over the output range
xcas sensedrain corp cmas vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcar vcmfb      vref cmar vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrca cmas cmar vss rhigh w=0.5u l=68u
xsas cmas vdd cmtas vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtas cmtas ntail ns_tas vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xrtas ns_tas vss vss rppd w=0.5u l=24u
xsar cmar vdd cmtar vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtar cmtar ntail ns_tar vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xrtar ns_tar vss vss rppd w=0.5u l=24u
xcbs sensedrain corn cmbs vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcbr vcmfb      vref cmbr vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrcb cmbs cmbr vss rhigh w=0.5u l=68u
xsbs cmbs vdd cmtbs vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtbs cmtbs ntail ns_tbs vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xrtbs ns_tbs vss vss rppd w=0.5u l=24u
xsbr cmbr vdd cmtbr vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtbr cmtbr ntail ns_tbr vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xrtbr ns_tbr vss vss rppd w=0.5u l=24u
* vcmfb diode: eight PMOS units, at the loads' unit gate voltage at balance
xsfd cmdiode vss vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmfd vcmfb vcmfb ps_fd vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xrfd cmdiode ps_fd vss rppd w=0.5u l=28.75u
* the sense sides' drains: a matching eight-unit diode to vdd
xmsd sensedrain sensedrain ps_sd vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xrsd vdd ps_sd vss rppd w=0.5u l=28.75u

.ends remlim_offset

