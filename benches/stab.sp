* stab.sp  Edwards-Sinsky stability factor of the LNA, 0.1 to 60 GHz

* ------------------------------------------------------------------
* mu of at least 1 at every frequency makes the two ports stable for
* any passive source and load. A hundred points a decade resolve a
* dip a few percent wide. A decade sweep ends at its last point under
* the stop frequency, 58.9 GHz for a stop of 60 GHz, so the stop is
* 60.3 GHz and the last point 60.26 GHz. The ports and pins are as in
* sp.sp.
* ------------------------------------------------------------------
Xdut    in    out vdd 0 en trim1 trim0 lna
Vsupply vdd   0   dc {vdd}
Ven     en    0   dc {vdd}
Vtrim1  trim1 0   dc 0
Vtrim0  trim0 0   dc 0
Vin     in    0   dc 0 ac 1 portnum 1 z0 50
Vout    out   0   dc 0 ac 0 portnum 2 z0 50

.control
set num_threads = 1
sp dec 100 0.1g 60.3g

* ------------------------------------------------------------------
* mu and its least value. tests/lnabench.test runs the lines between
* the two markers on S-parameters of its own, so keep them whole.
* ------------------------------------------------------------------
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
