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
.endc
.end
