* ============================================================================
* remlim_front.spice        termination, input stage and first gain stage
* ============================================================================

.subckt remlim_front vdd vss inp inn outp outn corp corn vtail vtin gtail nbias fast quarter

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------

* 2 x 50 ohm rppd (32.5 ohm/um at 8 um width plus heads); no DC path to vdd
* other than the weak pull-up, so a DC-coupled driver sets the common mode
xtp  inp  ctap vss rppd w=8u l=1.4u
xtn  inn  ctap vss rppd w=8u l=1.4u
xtc  ctap vss cap_cmim w=36u l=36u
xtu  ctap vdd vss rppd w=1u l=38u

* ----------------------------------------------------------------------------
* Input stage, w = 24
* ----------------------------------------------------------------------------

* 4 um fingers, each dummy a gate finger in a drain strip of the opposite
* device, so each drain strip is split in two contacted strips. The end
* dummies (gate and diffusion on itail) are not listed: their diffusion is
* counted in the source of the pair device beside each
xi1  in_n inp  itail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=6.68p pd=26.28u ps=39.34u
xi2  in_p inn  itail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=6.68p pd=26.28u ps=39.34u
xin1 in_p inp  in_p  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.28p as=2.28p pd=13.14u ps=13.14u
xin2 in_n inn  in_n  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.28p as=2.28p pd=13.14u ps=13.14u

* loads below the chain's 4.6 kohm.um, because the correction pair's
* current also flows in them. The input tail loop sets this stage's current
* so that its output common mode matches gain1's, so the loads set its gain.
* Fast mode sees the lower segment, about 3.2 kohm.um. A longer middle
* segment lowers the current that the loop settles at in low-power mode, and
* with it the correction needed for each millivolt at the pins, but raises
* the offset loop's low corner, and 1.5 um balances the two (design note
* 39). The top segment is as much shorter, which leaves the quarter-mode
* load as it was.
xil1 in_p imidp vss rppd w=2u l=0.60u
xil2 in_n imidn vss rppd w=2u l=0.60u
xim1 imidp itopp vss rppd w=2u l=1.5u
xim2 imidn itopn vss rppd w=2u l=1.5u
xiu1 itopp vdd  vss rppd w=2u l=1.475u
xiu2 itopn vdd  vss rppd w=2u l=1.475u
xib1 imidp fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xib2 imidn fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xiq1 itopp qrt   vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xiq2 itopn qrt   vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u

* tail legs 1:1:2 as in the chain, at three quarters of its width, gated by
* vtin. The tail node follows the input common mode and the legs run near
* triode, so their current would follow it too. remlim_bias servoes vtin
* until gain stage 1's tail node (gtail) sits at the replica's, which holds
* the input stage's output common mode at the chain's.
xita itail vtin  vss   vss sg13_lv_nmos w=45u l=0.26u ng=9 ad=9.3p as=9.3p pd=53.72u ps=53.72u
xitb itail vtin  ilegb vss sg13_lv_nmos w=45u l=0.26u ng=9 ad=9.3p as=9.3p pd=53.72u ps=53.72u
xisb ilegb nqrt  vss   vss sg13_lv_nmos w=45u l=0.13u ng=9 ad=9.3p as=9.3p pd=53.72u ps=53.72u
xitc itail vtin  ilegc vss sg13_lv_nmos w=90u l=0.26u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.44u
xisw ilegc fast  vss   vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.44u

* ----------------------------------------------------------------------------
* Offset correction pair on the input stage loads
* ----------------------------------------------------------------------------

* Wide and near weak inversion, so its sources stay above 0.07 V with the
* gates at 0.7 V. 2 kohm between the split tails keeps the steering linear
* over about +-0.4 V. The cascodes (gate at vdd) hang 8 um of drain on the
* input stage outputs instead of the pair's 32 um.
xc1  ccp  corp cs1 vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xc2  ccn  corn cs2 vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xcd  cs1  cs2  vss rppd w=1u l=7.5u
xcc1 in_p vdd  ccp vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcc2 in_n vdd  ccn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* Leg a alone in low-power and quarter mode, where the range is 39 mV or
* more. The range ends where the driven side's pair device and the other
* side's tail leave saturation, near 0.4 V of corp - corn at slow_hot, and
* inside that window it follows the pair's gm. Leg b is therefore twice leg
* a, which takes fast mode from 36 to 45 mV at slow_hot (offset bench). A
* lower degeneration widens it less for the same rise in loop gain.
xct1a cs1 vtail vss   vss sg13_lv_nmos w=9.5u l=0.26u ng=2 ad=1.805p as=3.23p pd=10.26u ps=20.36u
xct1b cs1 vtail clb1  vss sg13_lv_nmos w=19u l=0.26u ng=4 ad=3.61p as=5.035p pd=20.52u ps=30.62u
xcs1  clb1 fast vss   vss sg13_lv_nmos w=19u l=0.13u ng=4 ad=3.61p as=5.035p pd=20.52u ps=30.62u
xct2a cs2 vtail vss   vss sg13_lv_nmos w=9.5u l=0.26u ng=2 ad=1.805p as=3.23p pd=10.26u ps=20.36u
xct2b cs2 vtail clb2  vss sg13_lv_nmos w=19u l=0.26u ng=4 ad=3.61p as=5.035p pd=20.52u ps=30.62u
xcs2  clb2 fast vss   vss sg13_lv_nmos w=19u l=0.13u ng=4 ad=3.61p as=5.035p pd=20.52u ps=30.62u

* ----------------------------------------------------------------------------
* Gain stage 1, w = 24
* ----------------------------------------------------------------------------

xg1  outn in_p gtail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=6.68p pd=26.28u ps=39.34u
xg2  outp in_n gtail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=6.68p pd=26.28u ps=39.34u
xgn1 outp in_p outp  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.28p as=2.28p pd=13.14u ps=13.14u
xgn2 outn in_n outn  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.28p as=2.28p pd=13.14u ps=13.14u

xgl1 outp gmidp vss rppd w=2u l=0.985u
xgl2 outn gmidn vss rppd w=2u l=0.985u
xgm1 gmidp gtopp vss rppd w=2u l=1.34u
xgm2 gmidn gtopn vss rppd w=2u l=1.34u
xgu1 gtopp vdd  vss rppd w=2u l=3.168u
xgu2 gtopn vdd  vss rppd w=2u l=3.168u
xgb1 gmidp fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xgb2 gmidn fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xgq1 gtopp qrt   vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xgq2 gtopn qrt   vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u

xgta gtail vtail vss   vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xgtb gtail vtail glegb vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xgsb glegb nqrt  vss   vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xgtc gtail vtail glegc vss sg13_lv_nmos w=120u l=0.26u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u
xgsw glegc fast  vss   vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u

* mode decode: qrt is high in quarter mode only (quarter and not fast),
* nqrt its complement
xfp  fastb fast    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn  fastb fast    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdp1 nqrt  fastb   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 nqrt  quarter vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn1 nqrt  fastb   dmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn2 dmid  quarter vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp  qrt   nqrt    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn  qrt   nqrt    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends remlim_front
