* cmim.sp  Capacitance and ratio of the cap_cmim arrays

* ------------------------------------------------------------------
* Each half is driven in turn with 1 V AC while the other half and
* bot stay at ground, so C = -Im(I) / omega holds the wiring to both.
* At 100 MHz omega R C of the kit's 55 mohm unit resistance is under
* 1e-5, so the series resistance moves C by less than 1e-10.
* ------------------------------------------------------------------
.param f_probe = 100e6

Xw7  a1 b1 0 stx_cmim_array_w7_l7_r1_c4_d1
Va1  a1 0 dc 0 ac 1
Vb1  b1 0 dc 0 ac 0
Xw10 a2 b2 0 stx_cmim_array_w10_l10_r4_c4_d1
Va2  a2 0 dc 0 ac 1
Vb2  b2 0 dc 0 ac 0

.control
set num_threads = 1
let omega = 2 * pi * 100e6

* half a driven
ac lin 1 100e6 100e6
let ca_w7  = -imag(i(va1)) / const.omega * 1e15
let ca_w10 = -imag(i(va2)) / const.omega * 1e15
echo "ca_w7_ff = $&ca_w7"
echo "ca_w10_ff = $&ca_w10"

* half b driven
alter @va1[acmag] = 0
alter @vb1[acmag] = 1
alter @va2[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 100e6 100e6
let cb_w7  = -imag(i(vb1)) / const.omega * 1e15
let cb_w10 = -imag(i(vb2)) / const.omega * 1e15
let ratio_w7  = ac1.ca_w7 / cb_w7
let ratio_w10 = ac1.ca_w10 / cb_w10
echo "cb_w7_ff = $&cb_w7"
echo "cb_w10_ff = $&cb_w10"
echo "ratio_w7 = $&ratio_w7"
echo "ratio_w10 = $&ratio_w10"
.endc
.end
