* J_C,opt sweep of one HBT at 17.35 GHz
* ------------------------------------------------------------------
* jcopt.sp  Noise parameters and f_T against collector current density
* ------------------------------------------------------------------

* device: long = 0 for npn13G2 (le fixed at 0.9 um), 1 for npn13G2l
.param long = 0
.param nx   = 1
.param le   = 0.9u

* grid of drawn-emitter current density, mA/um2, log spaced
.param jc_min = 0.3
.param jc_max = 30
.param points = 25

.param vce     = 1.2
.param f_noise = 17.35g
.param f_h21   = 5g

* drawn emitter area, 0.07 um wide
.param area_um2 = {nx * 0.07 * le / 1u}

.csparam jc_min   = {jc_min}
.csparam jc_max   = {jc_max}
.csparam points   = {points}
.csparam area_um2 = {area_um2}
.csparam f_noise  = {f_noise}
.csparam f_h21    = {f_h21}

* ------------------------------------------------------------------
* Device and bias
* ------------------------------------------------------------------
.if (long == 1)
Xq c b 0 0 npn13G2l Nx={nx} le={le}
.else
Xq c b 0 0 npn13G2 Nx={nx}
.endif

* Both terminals are driven through chokes, and V_BE is set for each
* target I_C from a DC sweep.
Vcollector cfeed 0 dc {vce}
Lcollector cfeed c 1
Vbase      bfeed 0 dc 0.8
Lbase      bfeed b 1

* Without a starting guess for the self-heating node, the operating
* point at 85 C needs gmin stepping through singular matrices.
.nodeset v(xq.t) = 0

* ports, DC-blocked
Cblock1 p1 b 1u
Cblock2 p2 c 1u
Vport1  p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2  p2 0 dc 0 ac 0 portnum 2 z0 50

* circuit temperature in kelvin, for the 290 K reference
Bkelvin kelvin 0 v = temper + 273.15
Rkelvin kelvin 0 1

* ------------------------------------------------------------------
* Sweep. ngspice normalises the .sp noise to 4kT at the circuit
* temperature, so NF_min and Rn are referred to 290 K here, as the
* noise bench of the LNA refers its NF. tests/spnoise.test runs the
* lines between the nf290 markers on a pad of its own.
* ------------------------------------------------------------------
.control
set num_threads = 1
echo "points = $&points"
echo "area_um2 = $&area_um2"

* one point runs at jc_min
let step = 0
if points > 1
  let step = 1 / (points - 1)
end

let k = 0
while k < points
  let jc = jc_min * (jc_max / jc_min) ^ (k * step)
  let ic = jc * 1e-3 * area_um2

  * V_BE of the target, interpolated in ln I_C
  dc vbase 0.5 1.1 1m
  let ln_ic = ln(-i(vcollector))
  let ln_target = ln(ic)
  meas dc vbe_found find v(bfeed) when ln_ic = $&ln_target
  set vbe_set = "$&vbe_found"
  alter vbase dc = $vbe_set

  * operating point
  op
  let ic_ma = -i(vcollector) * 1e3
  let vbe = v(b)
  let vce_dc = v(c)
  set kelvin = $&kelvin
  echo "ic_ma_$&k = $&ic_ma"
  echo "vbe_v_$&k = $&vbe"
  echo "vce_v_$&k = $&vce_dc"

  * noise parameters
  sp lin 1 $&f_noise $&f_noise 1
* nf290 begin
  let fmin = 1 + (10 ^ (real(nfmin) / 10) - 1) * $kelvin / 290
  let nfmin_db = 10 * log10(fmin)
  let rn_ohm = real(rn) * $kelvin / 290
* nf290 end
  let sopt_mag = mag(sopt)
  let sopt_deg = ph(sopt) * 180 / pi
  echo "nfmin_db_$&k = $&nfmin_db"
  echo "rn_ohm_$&k = $&rn_ohm"
  echo "sopt_mag_$&k = $&sopt_mag"
  echo "sopt_deg_$&k = $&sopt_deg"

  * f_T as |h21| times frequency, above the beta corner
  sp lin 1 $&f_h21 $&f_h21 0
  let ft_ghz = mag(y_2_1 / y_1_1) * f_h21 / 1e9
  echo "ft_ghz_$&k = $&ft_ghz"

  destroy all
  let k = k + 1
end
.endc
.end
