* ============================================================================
* remlim_front.spice        termination, input stage and first gain stage
* ============================================================================

.subckt remlim_front vdd vss inp inn outp outn corp corn vtail nbias fast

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

xi1  in_n inp  itail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xi2  in_p inn  itail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xin1 in_p inp  in_p  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.2u ps=7.2u
xin2 in_n inn  in_n  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.2u ps=7.2u

* loads 11 % below the chain's 5.5 kohm.um, because the correction pair's
* current also flows in them and the output common mode must match gain1's
xil1 in_p imidp vss rppd w=2u l=0.97u
xil2 in_n imidn vss rppd w=2u l=0.97u
xiu1 imidp vdd  vss rppd w=2u l=1.52u
xiu2 imidn vdd  vss rppd w=2u l=1.52u
xib1 imidp fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=6.84p pd=32.3u ps=32.3u
xib2 imidn fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=6.84p pd=32.3u ps=32.3u

xita itail vtail vss   vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xitb itail vtail ilegb vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xisw ilegb fast  vss   vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

cwip in_p vss 8f
cwin in_n vss 8f

* ----------------------------------------------------------------------------
* Offset correction pair on the input stage loads
* ----------------------------------------------------------------------------

* wide, near weak inversion, so its sources stay above 0.12 V with the gates
* at 0.7 V; 2 kohm between the split tails makes the steering linear over
* about +-0.4 V. Tails of 4 x 4.75 um (about 0.38 mA in fast mode, scaled
* from 0.3 mA at 3.75 um) give at
* least 25 mV of range each way at the pins in both modes (offset bench);
* at 3.75 um the range was 24.3 mV at slow_hot (fast mode) and slow_cold
* (low-power mode)
xc1  in_p corp cs1 vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=7.6p as=9.1p pd=41.52u ps=51.6u
xc2  in_n corn cs2 vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=7.6p as=9.1p pd=41.52u ps=51.6u
xcd  cs1  cs2  vss rppd w=1u l=7.5u
xct1a cs1 vtail vss   vss sg13_lv_nmos w=4.75u l=0.26u ng=1 ad=1.62p as=1.62p pd=10.18u ps=10.18u
xct1b cs1 vtail clb1  vss sg13_lv_nmos w=4.75u l=0.26u ng=1 ad=1.62p as=1.62p pd=10.18u ps=10.18u
xcs1  clb1 fast vss   vss sg13_lv_nmos w=4.75u l=0.13u ng=1 ad=1.62p as=1.62p pd=10.18u ps=10.18u
xct2a cs2 vtail vss   vss sg13_lv_nmos w=4.75u l=0.26u ng=1 ad=1.62p as=1.62p pd=10.18u ps=10.18u
xct2b cs2 vtail clb2  vss sg13_lv_nmos w=4.75u l=0.26u ng=1 ad=1.62p as=1.62p pd=10.18u ps=10.18u
xcs2  clb2 fast vss   vss sg13_lv_nmos w=4.75u l=0.13u ng=1 ad=1.62p as=1.62p pd=10.18u ps=10.18u

* ----------------------------------------------------------------------------
* Gain stage 1, w = 24
* ----------------------------------------------------------------------------

xg1  outn in_p gtail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xg2  outp in_n gtail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xgn1 outp in_p outp  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.2u ps=7.2u
xgn2 outn in_n outn  vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.2u ps=7.2u

xgl1 outp gmidp vss rppd w=2u l=1.275u
xgl2 outn gmidn vss rppd w=2u l=1.275u
xgu1 gmidp vdd  vss rppd w=2u l=1.98u
xgu2 gmidn vdd  vss rppd w=2u l=1.98u
xgb1 gmidp fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=6.84p pd=32.3u ps=32.3u
xgb2 gmidn fastb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ad=6.84p as=6.84p pd=32.3u ps=32.3u

xgta gtail vtail vss   vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xgtb gtail vtail glegb vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xgsw glegb fast  vss   vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

cwop outp vss 8f
cwon outn vss 8f

* mode inverter
xfp  fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn  fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends remlim_front
