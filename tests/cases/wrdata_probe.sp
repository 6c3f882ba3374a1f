wrdata format probe for the measurement parser
* ============================================================================
* wrdata_probe.sp           wrdata output of AC and transient plots
* ============================================================================

vin in 0 dc 0 ac 1 pwl(0 0 1n 1 2n -1)
r1 in outp 1k
c1 outp 0 1p
r2 in outn 2k
c2 outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AC plot
ac dec 10 1e6 1e10
let gain = mag(v(outp) - v(outn))
wrdata ac_complex.dat v(outp)
wrdata ac_magnitude.dat gain
wrdata ac_two.dat v(outp) gain
wrdata ac_spaced.dat v(outp) - v(outn)

* Transient plot
tran 10p 3n
let vdiff = v(outp) - v(outn)
wrdata tran_named.dat vdiff
wrdata tran_spaced.dat v(outp) - v(outn)
wrdata tran_two.dat vdiff v(outp)
wrdata tran_two_spaced.dat v(outp) - v(outn) v(outn) - v(outp)
option numdgt=5
wrdata tran_short.dat vdiff v(outp)
.endc
.end
