* ============================================================================
* remlim_replica.spice      balanced replica of one gain stage
* ============================================================================

* A w = 4 copy of remlim_gain, a sixth of a chain stage, with its inputs
* tied to its outputs, so that the pair sits at the chain's own common mode.
* rout and rtail are sensed by the loops in remlim_bias.
.subckt remlim_replica vdd vss vtail fast quarter rout rtail

* pair and neutralization dummies
xq1  rout rout rtail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xq2  rout rout rtail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xqn1 rout rout rout  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.2u ps=1.2u
xqn2 rout rout rout  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.2u ps=1.2u

* loads, 4.6 kohm.um as in the chain, 1:2:4 over the three modes
xql1 rout  rmid1 vss rppd w=2u l=6.595u
xql2 rout  rmid2 vss rppd w=2u l=6.595u
xqm1 rmid1 rtop1 vss rppd w=2u l=8.712u
xqm2 rmid2 rtop2 vss rppd w=2u l=8.712u
xqu1 rtop1 vdd   vss rppd w=2u l=19.673u
xqu2 rtop2 vdd   vss rppd w=2u l=19.673u
xqb1 rmid1 fastb vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=1 ad=1.178p as=1.178p pd=6.58u ps=6.58u
xqb2 rmid2 fastb vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=1 ad=1.178p as=1.178p pd=6.58u ps=6.58u
xqq1 rtop1 qrt   vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=1 ad=1.178p as=1.178p pd=6.58u ps=6.58u
xqq2 rtop2 qrt   vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=1 ad=1.178p as=1.178p pd=6.58u ps=6.58u

* tail legs 1:1:2 and switches 1.5 times their legs as in the chain
xqta rtail vtail vss   vss sg13_lv_nmos w=10u l=0.26u ng=2 ad=1.9p as=3.8p pd=10.76u ps=21.52u
xqtb rtail vtail rlegb vss sg13_lv_nmos w=10u l=0.26u ng=2 ad=1.9p as=3.8p pd=10.76u ps=21.52u
xqsb rlegb nqrt  vss   vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=2.85p as=4.75p pd=16.14u ps=26.9u
xqtc rtail vtail rlegc vss sg13_lv_nmos w=20u l=0.26u ng=4 ad=3.8p as=5.7p pd=21.52u ps=32.28u
xqsw rlegc fast  vss   vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.6p pd=32.28u ps=43.04u

* mode decode as in the chain
xip  fastb fast    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin  fastb fast    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdp1 nqrt  fastb   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 nqrt  quarter vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn1 nqrt  fastb   dmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn2 dmid  quarter vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp  qrt   nqrt    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn  qrt   nqrt    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends remlim_replica
