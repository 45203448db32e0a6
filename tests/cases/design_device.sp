* One npn13G2 between two 50 ohm ports, S-parameters and noise
* ------------------------------------------------------------------
* design_device.sp  Second simulation of the small-signal Pi model
* ------------------------------------------------------------------

.param nx   = 10
.param vce  = 1.2
.param ic   = 2m
.param f_sp = 17.35g

.csparam ic   = {ic}
.csparam f_sp = {f_sp}

Xq c b 0 0 npn13G2 Nx={nx}

* bias through chokes, the base current set for ic below
Ibase      0     bfeed dc 1u
Lbase      bfeed b     1
Vcollector cfeed 0     dc {vce}
Lcollector cfeed c     1

* ports, DC-blocked
Cblock1 p1 b 1u
Cblock2 c  p2 1u
Vport1  p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2  p2 0 dc 0 ac 0 portnum 2 z0 50

* circuit temperature in kelvin, for the 290 K reference
Bkelvin kelvin 0 v = temper + 273.15
Rkelvin kelvin 0 1

.control
set num_threads = 1

* base current for the collector current
let ibias = ic / 500
repeat 60
  alter ibase dc = ibias
  op
  let ratio = ic / (-i(vcollector))
  let ibias = ibias * ratio
  if abs(ratio - 1) < 1e-6
    break
  end
end
alter ibase dc = ibias
op
let ic_dc = -i(vcollector)
let vce_dc = v(c)
set kelvin = $&kelvin
echo "ic_a = $&ic_dc"
echo "vce_v = $&vce_dc"
echo "kelvin = $kelvin"

* ngspice normalises the noise to 4kT at the circuit temperature
sp lin 1 $&f_sp $&f_sp 1
let fmin = 1 + (10 ^ (real(nfmin) / 10) - 1) * $kelvin / 290
let nfmin_db = 10 * log10(fmin)
let sopt_re = real(sopt)
let sopt_im = imag(sopt)
echo "nfmin_db = $&nfmin_db"
echo "sopt_re = $&sopt_re"
echo "sopt_im = $&sopt_im"
foreach entry 1_1 1_2 2_1 2_2
  let value = real(s_$entry)
  echo "s{$entry}_re = $&value"
  let value = imag(s_$entry)
  echo "s{$entry}_im = $&value"
end
.endc
.end
