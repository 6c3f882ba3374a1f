* ============================================================================
* remlim_bias.spice         reference, replica and tail bias
* ============================================================================

.subckt remlim_bias vdd vss vtail nbias rout rtail gtail vtin

.param rbl = 24

* ----------------------------------------------------------------------------
* Beta-multiplier reference, about 20 uA
* ----------------------------------------------------------------------------

* long devices for matching; K = 4 between the two NMOS
xr1  ng   ng   vss  vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr2  pg   ng   rs   vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
xrb  rs   vss  vss rppd w=1u l='rbl*1u'
xr3  pg   pg   vdd  vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
xr4  ng   pg   vdd  vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u

* start-up: pulls the PMOS gates down until the NMOS side conducts
xs1  pg   su   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2  su   vss  vdd  vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs3  su   ng   vss  vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Reference copies
* ----------------------------------------------------------------------------

* nbias: 10 uA into a 2/1 diode for the offset loop
xc1  nbias pg  vdd  vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb  nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* most tail current the chain may take: 20 times the reference, so that the
* cold corner, where the reference is weakest, still reaches the headroom
* limit. At slow_cold in fast mode the headroom and clamp limits lie within
* 4 % of each other, and at 14, 16 and 24 times neither loop stole there,
* which left the replica loop without gain (loop_replica bench)
xc3  vtail pg  vdd  vdd sg13_lv_pmos w=80u l=1u ng=4 ad=15.2p as=22.8p pd=44.8u ps=67.4u

* OTA tails, 10 uA each: little gm, so that with the 2.4 pF on each OTA
* output the loops cross unity at 0.3 to 22 MHz, below the vtail node's pole
* (loop_replica bench, all corners)
xc4  ot   pg   vdd  vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc5  ct   nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp and headroom references from one rppd divider: the output common
* mode may fall 23 % of vdd below vdd (0.55 V of swing at 1.2 V), and the
* replica tail node is held at 7 % of vdd; ratios of like resistors track
* no process or temperature corner
xda  vdd    vclamp vss rppd w=0.5u l=11u
xdm  vclamp vhr    vss rppd w=0.5u l=33.6u
xdb  vhr    vss    vss rppd w=0.5u l=3.4u

* ----------------------------------------------------------------------------
* Tail diode and the two steal devices
* ----------------------------------------------------------------------------

* same L and finger width as the stage tail legs; whichever loop binds
* steals the excess, the other one idles with its gate held just below
* threshold
xmd  vtail vtail vss vss sg13_lv_nmos w=10u l=0.26u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xms  vtail oout vss  vss sg13_lv_nmos w=10u l=0.26u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmc  vtail cm   vss  vss sg13_lv_nmos w=10u l=0.26u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xcv  vtail vss cap_cmim w=30u l=30u

* ----------------------------------------------------------------------------
* Headroom OTA: steals tail current when the replica tail node falls below vhr
* ----------------------------------------------------------------------------

xpa  oout rtail ot  vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
xpb  od   vhr   ot  vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
* wide NMOS mirror: little V_GS, so od (0.26 V at typ) stays well below
* the pair's sources (0.66 V)
xna  od   od    vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.4u
xnb2 oout od    vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.4u
* dominant pole of the headroom loop
xcc  oout vss cap_cmim w=40u l=40u

* idle clamp: a follower holds oout a little below the level at which xms
* conducts, so that after a mode change this loop starts to steal from near
* its threshold instead of from vss. xhd1 copies xms, and the follower is an
* eighth of xhd2's width, which leaves an idle steal below 0.1 uA.
xhb  hb   pg    vdd  vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhd2 hb   hb    hm   vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.4u
xhd1 hm   hm    vss  vss sg13_lv_nmos w=10u l=0.26u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xhf  vdd  hb    oout vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Clamp OTA: steals tail current when the replica swing exceeds the clamp
* ----------------------------------------------------------------------------

* An NMOS pair at this common mode cannot pull its output below about 0.3 V,
* so its output drives a PMOS whose current is mirrored into the steal device.
* cout falls as rout falls below vclamp.
xka  cd   rout   ct  vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
xkb  cout vclamp ct  vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
* wide PMOS mirror: little V_SG keeps cd (0.84 V at typ) well above the
* pair's sources (0.56 V); at 4/1 it needed 0.69 V and left the pair in
* triode
xkc  cd   cd     vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xkd  cout cd     vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* dominant pole of the clamp loop, larger than the headroom loop's, since
* the clamp steals most at fast_cold: at 40 x 40 um and a feed of 16 times
* the reference it kept only 60.7 degrees there in low-power mode
* (loop_replica bench)
xck  cout vss cap_cmim w=52u l=52u
* wide, so that the steal it needs leaves cout (0.69 V at typ) above the
* pair's sources
xke  cm   cout   vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.4u
xkf  cm   cm     vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* idle clamp: a follower holds cout a little above the level at which xke
* conducts, sized as the headroom loop's. Through the xkf mirror the idle
* steal is larger, 1.4 uA at slow_cold in fast mode against the 5 uA that
* the headroom loop steals there. A narrower follower slowed the hand-over.
xcb  cb   nbias vss  vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcd2 cb   cb    cm1  vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.4u
xcd1 cm1  cm1   vdd  vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.4u
xcf  vss  cb    cout vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Input stage tail: diode, feed and steal
* ----------------------------------------------------------------------------

* 10 times the reference into 4 um, a quarter more density than the tail
* diode at its full feed, so that with no steal vtin lies above the highest
* gate voltage that the input stage needs (vtail + 40 mV at ff_wcs_hot in
* fast mode with the input at vdd - 0.15 V)
xc6  vtin pg   vdd vdd sg13_lv_pmos w=40u l=1u ng=2 ad=7.6p as=11.4p pd=22.4u ps=33.7u
xid  vtin vtin vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xis  vtin iout vss vss sg13_lv_nmos w=30u l=0.26u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
xiv  vtin vss cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* Input tail OTA: steals when gain stage 1's tail node falls below rtail
* ----------------------------------------------------------------------------

xc7  it   pg    vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xia  iout gtail it  vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
xib  id   rtail it  vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.2u
* long mirror: iout settles about 0.1 V above id, and at L = 0.5 um that
* difference left gtail 9 mV below rtail at ss with bcs passives
xim1 id   id    vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xim2 iout id    vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* dominant pole of this loop
xic  iout vss cap_cmim w=42u l=42u

.ends remlim_bias
