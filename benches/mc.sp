* mc.sp  One mismatch sample of the LNA against its pass rule

* ------------------------------------------------------------------
* signoff runs this deck once for each mismatch sample, and each
* instance keeps its draw across the analyses of a run, so the
* operating point, the S-parameters and the noise figure below all
* belong to the one sample. A second LNA instance would be a second
* sample, so S21, S11 and NF all come from the one circuit driven
* by a 50 ohm source. With both ports at 50 ohm and EMF v(src),
* S21 = 2 v(out) / v(src) and S11 = 2 v(in) / v(src) - 1.
*
* NF is referred to 290 K at every corner, as in noise.sp. Both
* terminations are noiseless (noisy=0) and the source's 4 k 290 50
* is added in the control script.
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
Vsource src   0   dc 0 ac 1
Rsource src   in  50 noisy=0
Rload   out   0   50 noisy=0

.control
set num_threads = 1

* supply current
op
let idd_ma = -i(vsupply) * 1e3
set op_plot = $curplot

* V_CE of Q1 and Q3, which name a failing sample's cause and take no
* part in its pass
let vce_q1 = v(xdut.c1) - v(xdut.e1)
let vce_q3 = v(xdut.c3) - v(xdut.c2)
echo "vce_q1_v = $&vce_q1"
echo "vce_q3_v = $&vce_q3"

* S21 and S11 over the band
ac lin 41 17.15g 17.55g
let s21_db = db(2 * v(out) / v(src))
let s11_db = db(2 * v(in) / v(src) - 1)
set ac_plot = $curplot

* noise figure over the band, from the spectrum one plot back
noise v(out) vsource lin 41 17.15g 17.55g
setplot previous
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))

let mc_idd_ma = {$op_plot}.idd_ma
let mc_s21_db = {$ac_plot}.s21_db
let mc_s11_db = {$ac_plot}.s11_db
let mc_nf_db  = nf_db

* ------------------------------------------------------------------
* Pass rule of a sample: S21 >= 15 dB, NF <= 4.0 dB, S11 <= -10 dB
* at every point of the band, and a supply current of at most 6 mA.
* vecmin and vecmax step over a nan, so every point is checked to be
* finite first. A band vector of another length, a supply current
* that is not one positive number, or a nan or inf anywhere prints
* no figure and no pass, which fails the sample. tests/mc.test runs
* the lines between the two markers on vectors of its own, so keep
* them whole.
* ------------------------------------------------------------------
* pass begin
let mc_points = length(mc_s21_db)
let mc_shape  = (length(mc_s11_db) eq mc_points) * (length(mc_nf_db) eq mc_points) * (length(mc_idd_ma) eq 1)
let mc_finite = vecmin((mc_s21_db - mc_s21_db) eq 0) * vecmin((mc_s11_db - mc_s11_db) eq 0) * vecmin((mc_nf_db - mc_nf_db) eq 0) * vecmin((mc_idd_ma - mc_idd_ma) eq 0)
let mc_valid  = mc_shape * mc_finite * (vecmin(mc_idd_ma) gt 0)
if mc_valid = 1
  let mc_s21_min = vecmin(mc_s21_db)
  let mc_s11_max = vecmax(mc_s11_db)
  let mc_nf_max  = vecmax(mc_nf_db)
  let mc_idd     = vecmin(mc_idd_ma)
  let mc_pass    = (mc_s21_min ge 15) * (mc_nf_max le 4.0) * (mc_s11_max le -10) * (mc_idd le 6)
  echo "s21_min_db = $&mc_s21_min"
  echo "s11_max_db = $&mc_s11_max"
  echo "nf_max_db = $&mc_nf_max"
  echo "idd_ma = $&mc_idd"
  echo "pass = $&mc_pass"
else
  echo "mc: a band vector is missing, short or not finite, or the supply current is not one positive number, so no pass"
end
* pass end
.endc
.end
