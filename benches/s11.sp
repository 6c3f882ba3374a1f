REMLIM s11: differential input reflection against 100 ohm
* ============================================================================
* s11.sp                    differential input return loss
* ============================================================================

.param fast=1 acq=0 quarter=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac 0.5 180
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_v = v(xdut.vtail)
print vtail_v

* differential impedance at the pins; the source currents give the
* differential input current
ac dec 40 1meg 10g
let zin = (v(inp)-v(inn))/((i(vsn)-i(vsp))/2)
wrdata s11.dat zin
.endc
.end
