* First stage with its ideal input network, S-parameters and noise
* ------------------------------------------------------------------
* design_first_stage.sp  Second simulation of the Q1 noise match
* ------------------------------------------------------------------

.param l_e   = 100p
.param c_pad = 90f
.param c_in  = 1p
.param l_b   = 1n
.param c_b   = 1f
.param vce   = 1.2
.param ic    = 2m
.param z2    = 25
.param f_sp  = 17.35g

.csparam ic   = {ic}
.csparam f_sp = {f_sp}

* the test adds the Q1 instances on c1 b1 e1

* input network, port 1 across the pad
Cpad p1 0  {c_pad}
Cin  p1 n1 {c_in}
Lb   n1 b1 {l_b}
Cb   b1 0  {c_b}

Le e1 0 {l_e}

* bias through chokes, the base current set for ic below
Ibase      0     bfeed dc 1u
Lbase      bfeed b1    1
Vcollector cfeed 0     dc {vce}
Lcollector cfeed c1    1

* collector into port 2, DC-blocked
Cblock c1 p2 1u
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 {z2}

* circuit temperature in kelvin, for the 290 K reference
Bkelvin kelvin 0 v = temper + 273.15
Rkelvin kelvin 0 1

.control
set num_threads = 1

* base current for the total collector current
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
let vce_dc = v(c1) - v(e1)
set kelvin = $&kelvin
echo "ic_a = $&ic_dc"
echo "vce_v = $&vce_dc"
echo "kelvin = $kelvin"

* ngspice normalises the noise to 4kT at the circuit temperature
sp lin 1 $&f_sp $&f_sp 1
let fmin = 1 + (10 ^ (real(nfmin) / 10) - 1) * $kelvin / 290
let nfmin_db = 10 * log10(fmin)
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let sopt_re = real(sopt)
let sopt_im = imag(sopt)
echo "nfmin_db = $&nfmin_db"
echo "s11_re = $&s11_re"
echo "s11_im = $&s11_im"
echo "sopt_re = $&sopt_re"
echo "sopt_im = $&sopt_im"
.endc
.end
