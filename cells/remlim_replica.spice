* ============================================================================
* remlim_replica.spice      balanced replica of one gain stage
* ============================================================================

* A w = 4 copy of remlim_gain, a sixth of a chain stage, with its inputs
* tied to its outputs, so that the pair sits at the chain's own common mode.
* rout and rtail are sensed by the loops in remlim_bias.
.subckt remlim_replica vdd vss vtail fast rout rtail

* pair and neutralization dummies
xq1  rout rout rtail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xq2  rout rout rtail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xqn1 rout rout rout  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.2u ps=1.2u
xqn2 rout rout rout  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.2u ps=1.2u

* loads, 4.6 kohm.um as in the chain
xql1 rout  rmid1 vss rppd w=2u l=6.595u
xql2 rout  rmid2 vss rppd w=2u l=6.595u
xqu1 rmid1 vdd   vss rppd w=2u l=10.825u
xqu2 rmid2 vdd   vss rppd w=2u l=10.825u
xqb1 rmid1 fastb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.14p as=1.14p pd=6.38u ps=6.38u
xqb2 rmid2 fastb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.14p as=1.14p pd=6.38u ps=6.38u

* tail legs, leg b off in low-power mode
xqta rtail vtail vss   vss sg13_lv_nmos w=20u l=0.26u ng=4 ad=3.8p as=5.7p pd=21.52u ps=32.28u
xqtb rtail vtail rlegb vss sg13_lv_nmos w=20u l=0.26u ng=4 ad=3.8p as=5.7p pd=21.52u ps=32.28u
xqsw rlegb fast  vss   vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.7p pd=21.52u ps=32.28u

* mode inverter
xip  fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin  fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends remlim_replica
