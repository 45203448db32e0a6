* noise.sp  Noise figure of the LNA between 50 ohm terminations

* ------------------------------------------------------------------
* NF is referred to 290 K at every corner. Both terminations are
* noiseless (noisy=0) and the source's 4 k 290 50 is added in the
* control script, so F = 1 + inoise^2 / (4 k 290 50), where inoise
* is the LNA's own noise referred to the source EMF.
*
* A source written with temp=16.85 would not sit at 290 K. ngspice
* 45 adds the resistor model's tnom in Celsius to an instance temp=
* in its noise, which puts that source at 317 K with the default
* tnom of 27 C.
* ------------------------------------------------------------------
Xdut    in    out vdd 0 en trim1 trim0 lna
Vsupply vdd   0   dc {vdd}
Ven     en    0   dc {vdd}
Vtrim1  trim1 0   dc 0
Vtrim0  trim0 0   dc 0
Vsource src   0   dc 0 ac 1
Rsource src   in  50 noisy=0
Rload   out   0   50 noisy=0

.control
set num_threads = 1
noise v(out) vsource lin 41 17.15g 17.55g

* ngspice leaves the integrated noise current, one plot after the
* spectrum
setplot previous

let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db  = 10 * log10(factor)
let nf_max = vecmax(nf_db)
let nf_min = vecmin(nf_db)
echo "nf_max_db = $&nf_max"
echo "nf_min_db = $&nf_min"
.endc
.end
