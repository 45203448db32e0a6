* stab.sp  Edwards-Sinsky stability factor of the LNA, 0.1 to 120 GHz

* ------------------------------------------------------------------
* LNA and ports
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
.include $ROOT/benches/lna_ports.inc

.control
set num_threads = 1

* ------------------------------------------------------------------
* Sweep to 120 GHz
* ------------------------------------------------------------------
* The sweep ends with the row at 120 GHz. npn13G2 has its f_max far
* above the band, but above 100 GHz the LNA's S21 is under -50 dB,
* so mu there is 1/|S22| of the output, a passive limit.
* A hundred points a decade resolve a dip a few percent wide, and a
* decade sweep ends at its last point under the stop, so the stop of
* 120.3 GHz puts the last point at 120.2 GHz.
sp dec 100 0.1g 120.3g

* ------------------------------------------------------------------
* mu and its least value
* ------------------------------------------------------------------
* tests/lnabench.test runs the lines between the two markers on
* S-parameters of its own, so keep them whole.
* mu begin
let delta    = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu       = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta * conj(S_1_1)) + mag(S_1_2 * S_2_1))
let mu_min   = vecmin(mu)
let point    = vector(length(mu))
let mu_point = vecmin(point + (mu gt mu_min) * length(mu))
let mu_freq  = vecmax(real(frequency) * (point eq mu_point)) / 1e9
echo "mu_min = $&mu_min"
echo "mu_freq_ghz = $&mu_freq"
* mu end

* ------------------------------------------------------------------
* Least mu below and above 10 GHz
* ------------------------------------------------------------------
* Below 10 GHz the least mu is 1/|S22| of the output's DC return, a
* passive limit, so it is printed with 1/|S22| at its frequency. The
* split lies at 9.9 GHz, because the sweep's point at 10 GHz may read
* a hair under it.
* split begin
let below        = real(frequency) lt 9.9e9
let mu_below     = mu + 1e6 * (1 - below)
let mu_above     = mu + 1e6 * below
let mu_low_min   = vecmin(mu_below)
let low_point    = vecmin(point + (mu_below gt mu_low_min) * length(mu))
let mu_low_freq  = vecmax(real(frequency) * (point eq low_point)) / 1e9
let mu_low_s22   = 1 / vecmax(mag(S_2_2) * (point eq low_point))
let mu_high_min  = vecmin(mu_above)
let high_point   = vecmin(point + (mu_above gt mu_high_min) * length(mu))
let mu_high_freq = vecmax(real(frequency) * (point eq high_point)) / 1e9
echo "mu_low_min = $&mu_low_min"
echo "mu_low_freq_ghz = $&mu_low_freq"
echo "mu_low_inv_s22 = $&mu_low_s22"
echo "mu_high_min = $&mu_high_min"
echo "mu_high_freq_ghz = $&mu_high_freq"

* Greatest S21 from 100 GHz up, where mu should follow 1/|S22|. The
* point at 100 GHz may read a hair under it, so the bound is 99.5 GHz.
let top          = real(frequency) ge 99.5e9
let s21_top_db   = vecmax(db(S_2_1) * top - 1e3 * (1 - top))
echo "s21_top_db = $&s21_top_db"
* split end
.endc
.end
