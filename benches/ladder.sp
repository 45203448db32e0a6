* ladder.sp  Tap ratios and total resistance of the rppd ladders

* ------------------------------------------------------------------
* Each ladder is driven at a with b and the substrate ring grounded,
* so v(t<k>) / v(a) is k / N for equal segments.
* ------------------------------------------------------------------
.param vdrive = 1.0

Xn8  a1 0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 0 stx_rppd_ladder_w1_l4_n8
Xn16 a2 0 t2_13 t2_14 t2_15 0 stx_rppd_ladder_w2_l10_n16_t13_14_15
Vdrive1 a1 0 dc {vdrive}
Vdrive2 a2 0 dc {vdrive}

.control
set num_threads = 1
op
let ratio_n8_t1   = v(t1_1) / v(a1)
let ratio_n8_t3   = v(t1_3) / v(a1)
let ratio_n8_t6   = v(t1_6) / v(a1)
let ratio_n16_t13 = v(t2_13) / v(a2)
let ratio_n16_t14 = v(t2_14) / v(a2)
let ratio_n16_t15 = v(t2_15) / v(a2)
let r_n8  = -v(a1) / i(vdrive1)
let r_n16 = -v(a2) / i(vdrive2)
echo "ratio_n8_t1 = $&ratio_n8_t1"
echo "ratio_n8_t3 = $&ratio_n8_t3"
echo "ratio_n8_t6 = $&ratio_n8_t6"
echo "ratio_n16_t13 = $&ratio_n16_t13"
echo "ratio_n16_t14 = $&ratio_n16_t14"
echo "ratio_n16_t15 = $&ratio_n16_t15"
echo "r_n8_ohm = $&r_n8"
echo "r_n16_ohm = $&r_n16"
.endc
.end
