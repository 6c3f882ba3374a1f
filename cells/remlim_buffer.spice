* ============================================================================
* remlim_buffer.spice       neutralized CML output buffer
* ============================================================================

* w is the pair width per side in um, a multiple of 8. Loads scale as 1/w and
* tails as w, so every instance has the same swing and current density
* (60 uA/um per side at the 0.55 V clamp, 4.6 kohm.um of fast-mode load).
* rppd of 2 um width: 130 ohm per um of length plus 17.5 ohm of heads.
.subckt remlim_buffer vdd vss inp inn outp outn vtail fast quarter w=28

* derived sizes
.param nf    = 'w/2'
.param nleg  = '2*nf'
.param npair = 'w/4'
.param wdum  = 'w/2'
.param wleg  = '5*w'
.param wbyp  = '1.55*w'
.param rlow  = '(3500/w - 17.5)/130'
.param rmid  = '(4600/w - 17.5)/130'
.param rtop  = '(10300/w - 17.5)/130'
.param wlegh = '2.5*w'
.param nlegh = 'w/2'
.param wswh  = '3.75*w'
.param nswh  = '3*w/4'
.param wsw   = '7.5*w'
.param nsw   = '3*w/2'

* pair: 4 um fingers, drains shared between finger pairs
xm1 outn inp tail vss sg13_lv_nmos w='w*1u' l=0.13u ng='npair'
+ ad='w*0.19p' as='w*0.19p+0.76p' pd='w*1.095u' ps='w*1.095u+4.38u'
xm2 outp inn tail vss sg13_lv_nmos w='w*1u' l=0.13u ng='npair'
+ ad='w*0.19p' as='w*0.19p+0.76p' pd='w*1.095u' ps='w*1.095u+4.38u'

* neutralization: cut-off dummies of half the pair width, one 4 um gate
* finger in each drain strip of the opposite device; each adds one contacted
* strip of diffusion to the output it loads
xn1 outp inp outp vss sg13_lv_nmos w='wdum*1u' l=0.13u ng='npair/2'
+ ad='wdum*0.19p' as='wdum*0.19p' pd='wdum*1.095u' ps='wdum*1.095u'
xn2 outn inn outn vss sg13_lv_nmos w='wdum*1u' l=0.13u ng='npair/2'
+ ad='wdum*0.19p' as='wdum*0.19p' pd='wdum*1.095u' ps='wdum*1.095u'

* loads 1:2:4 (fast, low-power, quarter) from three segments. The lower
* bypass shorts the two upper segments in fast mode and the upper one shorts
* the top segment in low-power mode. Each bypass is counted as 1100 ohm.um
* of on-resistance, so the middle segment is that much short of the
* low-power step and the top segment that much over the quarter step. The
* output node keeps one segment end in every mode. The bypasses are 1.55 w
* wide: at 1.5 w the chain reached 2.99 GHz at slow_hot in fast mode, and
* at 1.6 w the gain at the ss/bcs crossing fell to 23.97 dB (ac bench).
xrl1 outp midp vss rppd w=2u l='rlow*1u'
xrl2 outn midn vss rppd w=2u l='rlow*1u'
xrm1 midp topp vss rppd w=2u l='rmid*1u'
xrm2 midn topn vss rppd w=2u l='rmid*1u'
xru1 topp vdd  vss rppd w=2u l='rtop*1u'
xru2 topn vdd  vss rppd w=2u l='rtop*1u'
xbp1 midp fastb vdd vdd sg13_lv_pmos w='wbyp*1u' l=0.13u ng='nf/2'
+ ad='wbyp*0.19p' as='wbyp*0.19p' pd='(wbyp/2)*2.38u' ps='(wbyp/2)*2.38u'
xbp2 midn fastb vdd vdd sg13_lv_pmos w='wbyp*1u' l=0.13u ng='nf/2'
+ ad='wbyp*0.19p' as='wbyp*0.19p' pd='(wbyp/2)*2.38u' ps='(wbyp/2)*2.38u'
xbq1 topp qrt   vdd vdd sg13_lv_pmos w='wbyp*1u' l=0.13u ng='nf/2'
+ ad='wbyp*0.19p' as='wbyp*0.19p' pd='(wbyp/2)*2.38u' ps='(wbyp/2)*2.38u'
xbq2 topn qrt   vdd vdd sg13_lv_pmos w='wbyp*1u' l=0.13u ng='nf/2'
+ ad='wbyp*0.19p' as='wbyp*0.19p' pd='(wbyp/2)*2.38u' ps='(wbyp/2)*2.38u'

* tail legs 1:1:2. Leg a is always on, leg b is off in quarter mode and
* leg c is on in fast mode only. The legs are twice the first cut's width,
* so that the replica's 7 % of vdd of tail V_DS leaves them near saturation.
* The switches are 1.5 times their legs' width. Three quarters of the tail
* now sits behind a switch, and at equal widths their drop left the
* replica loop 0.45 dB of gain at slow_cold in fast mode (loop_replica).
xta tail vtail vss  vss sg13_lv_nmos w='wlegh*1u' l=0.26u ng='nlegh'
+ ad='wlegh*0.19p' as='wlegh*0.19p+1.9p' pd='wlegh*1.076u' ps='wlegh*1.076u+10.76u'
xtb tail vtail legb vss sg13_lv_nmos w='wlegh*1u' l=0.26u ng='nlegh'
+ ad='wlegh*0.19p' as='wlegh*0.19p+1.9p' pd='wlegh*1.076u' ps='wlegh*1.076u+10.76u'
xsb legb nqrt  vss  vss sg13_lv_nmos w='wswh*1u' l=0.13u ng='nswh'
+ ad='wswh*0.19p' as='wswh*0.19p+1.9p' pd='wswh*1.076u' ps='wswh*1.076u+10.76u'
xtc tail vtail legc vss sg13_lv_nmos w='wleg*1u' l=0.26u ng='nleg'
+ ad='wleg*0.19p' as='wleg*0.19p+1.9p' pd='wleg*1.076u' ps='wleg*1.076u+10.76u'
xsw legc fast  vss  vss sg13_lv_nmos w='wsw*1u' l=0.13u ng='nsw'
+ ad='wsw*0.19p' as='wsw*0.19p+1.9p' pd='wsw*1.076u' ps='wsw*1.076u+10.76u'

* mode decode: qrt is high in quarter mode only (quarter and not fast),
* nqrt its complement
xip fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdp1 nqrt fastb   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 nqrt quarter vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn1 nqrt fastb   dmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn2 dmid quarter vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp  qrt  nqrt    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn  qrt  nqrt    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire load estimate to the sampler pins, 10 fF a side; the sampler's own
* 50 fF is outside the block
cwp outp vss 10f
cwn outn vss 10f

.ends remlim_buffer
