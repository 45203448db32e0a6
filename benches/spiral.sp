* spiral.sp  Inductance, Q and self-resonance of the spiral cells

* ------------------------------------------------------------------
* Each spiral is driven at LA by a 1 A AC current with LB and the
* substrate ring grounded, so v(la) is the one-port impedance.
* Above self-resonance Im(Z) turns negative.
* ------------------------------------------------------------------
Xn1 la1 0 0 stx_spiral_w4_s2p1_d26_n1
Xn2 la2 0 0 stx_spiral_w5_s2p1_d60_n2
Xn3 la3 0 0 stx_spiral_w5_s2p1_d66_n3
Idrive1 0 la1 dc 0 ac 1
Idrive2 0 la2 dc 0 ac 1
Idrive3 0 la3 dc 0 ac 1

.control
set num_threads = 1

* band figures
set f_band = 17.35e9
ac lin 1 $f_band $f_band
let omega = 2 * pi * $f_band
let l_n1 = imag(v(la1)) / omega * 1e9
let l_n2 = imag(v(la2)) / omega * 1e9
let l_n3 = imag(v(la3)) / omega * 1e9
let q_n1 = imag(v(la1)) / real(v(la1))
let q_n2 = imag(v(la2)) / real(v(la2))
let q_n3 = imag(v(la3)) / real(v(la3))
echo "l_n1_nh = $&l_n1"
echo "l_n2_nh = $&l_n2"
echo "l_n3_nh = $&l_n3"
echo "q_n1 = $&q_n1"
echo "q_n2 = $&q_n2"
echo "q_n3 = $&q_n3"

* self-resonance, where Im(Z) falls through zero
ac dec 200 1e9 2e12
let x1 = imag(v(la1))
let x2 = imag(v(la2))
let x3 = imag(v(la3))
meas ac f_srf1 when x1 = 0 fall = 1
meas ac f_srf2 when x2 = 0 fall = 1
meas ac f_srf3 when x3 = 0 fall = 1
let srf1 = f_srf1 / 1e9
let srf2 = f_srf2 / 1e9
let srf3 = f_srf3 / 1e9
echo "srf_n1_ghz = $&srf1"
echo "srf_n2_ghz = $&srf2"
echo "srf_n3_ghz = $&srf3"
.endc
.end
