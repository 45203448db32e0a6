* noise.sp  Noise figure of the LNA between 50 ohm terminations

* ------------------------------------------------------------------
* LNA and noiseless terminations
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
Vsource src   0   dc 0 ac 1
* Write no temp=16.85 here for 290 K, because ngspice 45 adds the
* model's tnom of 27 C to an instance temp= and puts the source at
* 317 K.
Rsource src   in  50 noisy=0
Rload   out   0   50 noisy=0

.control
set num_threads = 1
noise v(out) vsource lin 41 17.15g 17.55g

* ------------------------------------------------------------------
* NF referred to 290 K
* ------------------------------------------------------------------
* The noise analysis ends on its integrated plot, so the spectrum is
* the plot before.
setplot previous

* The source's 4 k 290 50 is added here at every corner, because
* both terminations are silent.
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db  = 10 * log10(factor)
let nf_max = vecmax(nf_db)
let nf_min = vecmin(nf_db)
echo "nf_max_db = $&nf_max"
echo "nf_min_db = $&nf_min"
.endc
.end
