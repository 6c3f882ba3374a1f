* ============================================================================
* remlim_buffer.spice       neutralized CML output buffer
* ============================================================================

* w is the pair width per side in um, a multiple of 8. Loads scale as 1/w and
* tails as w, so every instance has the same swing and current density
* (50 uA/um per side at the 0.55 V clamp, 5.5 kohm.um of fast-mode load).
* rppd of 2 um width: 130 ohm per um of length plus 17.5 ohm of heads.
.subckt remlim_buffer vdd vss inp inn outp outn vtail fast w=28

* derived sizes
.param nf    = 'w/2'
.param wdum  = 'w/2'
.param wleg  = '2.5*w'
.param wbyp  = '1.5*w'
.param rlow  = '(4400/w - 17.5)/130'
.param rup   = '(6600/w - 17.5)/130'

* pair: 2 um fingers, drains shared between finger pairs
xm1 outn inp tail vss sg13_lv_nmos w='w*1u' l=0.13u ng='nf'
+ ad='w*0.19p' as='w*0.19p+0.6p' pd='w*1.19u' ps='w*1.19u+4.6u'
xm2 outp inn tail vss sg13_lv_nmos w='w*1u' l=0.13u ng='nf'
+ ad='w*0.19p' as='w*0.19p+0.6p' pd='w*1.19u' ps='w*1.19u+4.6u'

* neutralization: cut-off dummies of half the pair width, drawn as gate
* fingers in the opposite drain, so their two overlaps match the pair's C_gd
* and their diffusion is one shared strip
xn1 outp inp outp vss sg13_lv_nmos w='wdum*1u' l=0.13u ng='nf/4'
+ ad='wdum*0.095p' as='wdum*0.095p' pd='wdum*0.6u' ps='wdum*0.6u'
xn2 outn inn outn vss sg13_lv_nmos w='wdum*1u' l=0.13u ng='nf/4'
+ ad='wdum*0.095p' as='wdum*0.095p' pd='wdum*0.6u' ps='wdum*0.6u'

* loads: lower segment always in, upper segment bypassed in fast mode
xrl1 outp midp vss rppd w=2u l='rlow*1u'
xrl2 outn midn vss rppd w=2u l='rlow*1u'
xru1 midp vdd vss rppd w=2u l='rup*1u'
xru2 midn vdd vss rppd w=2u l='rup*1u'
xbp1 midp fastb vdd vdd sg13_lv_pmos w='wbyp*1u' l=0.13u ng='nf/2'
+ ad='wbyp*0.19p' as='wbyp*0.19p' pd='(wbyp/2)*2.38u' ps='(wbyp/2)*2.38u'
xbp2 midn fastb vdd vdd sg13_lv_pmos w='wbyp*1u' l=0.13u ng='nf/2'
+ ad='wbyp*0.19p' as='wbyp*0.19p' pd='(wbyp/2)*2.38u' ps='(wbyp/2)*2.38u'

* tail: leg a always on, leg b switched off in low-power mode
xta tail vtail vss vss sg13_lv_nmos w='wleg*1u' l=0.26u ng='nf'
+ ad='wleg*0.19p' as='wleg*0.19p+1.5p' pd='w*2.69u' ps='w*2.69u+10.6u'
xtb tail vtail legb vss sg13_lv_nmos w='wleg*1u' l=0.26u ng='nf'
+ ad='wleg*0.19p' as='wleg*0.19p+1.5p' pd='w*2.69u' ps='w*2.69u+10.6u'
xsw legb fast vss vss sg13_lv_nmos w='wleg*1u' l=0.13u ng='nf'
+ ad='wleg*0.19p' as='wleg*0.19p+1.5p' pd='w*2.69u' ps='w*2.69u+10.6u'

* mode inverter
xip fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire load estimate to the sampler pins, 8 fF a side; the sampler's own
* 50 fF is outside the block
cwp outp vss 8f
cwn outn vss 8f

.ends remlim_buffer
