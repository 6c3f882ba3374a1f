REMLIM noise: integrated noise referred to the input pins, loop closed
* ============================================================================
* noise.sp                  input-referred noise at the pins
* ============================================================================

.param fast=1 acq=0 quarter=0
.include ../cells/remlim.spice

vdd  vdd  0 {vdd}
vfst fast 0 {fast*vdd}
vqtr quarter 0 {quarter*vdd}
vacq acq  0 {acq*vdd}

* The source resistors are noiseless, so that the figure is the amplifier's
* own noise (termination included) and not the 50 ohm source's.
vcm  cm   0 {vdd-0.1}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac 0.5 180
rsp  sp   inp 50 noisy=0
rsn  sn   inn 50 noisy=0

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

* Output noise density, integrated from 1 MHz (above the offset loop's low
* corner) to 20 GHz (well past the chain's last pole) out of a sweep to
* 30 GHz. ngspice's own input referral lands behind the 2:1 divider of
* source and termination, so measure.py divides the integral by the gain
* from the pins at 100 MHz instead.
noise v(outp,outn) vsp dec 20 1meg 30g
setplot previous
wrdata noise.dat onoise_spectrum

* gain from the pins
ac dec 20 1meg 30g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata gain.dat gain
.endc
.end
