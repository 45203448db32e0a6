* mirror.sp  Normalised output ratio of the HBT current mirrors

* ------------------------------------------------------------------
* Fixture. The reference units are fed iref into ref, and the output
* collectors are held at vce through an ammeter.
* ------------------------------------------------------------------
.subckt mirror_fixture ref out e sub params: iref=40u
Iref     0    feed dc {iref}
Vfeed    feed ref  dc 0
Vhold    hold 0    dc {vce}
Vammeter hold out  dc 0
Vground  e    0    dc 0
Vsub     sub  0    dc 0
.ends

* V_CE of the LNA's bias devices at 2.5 V
.param vce = 1.0

* current per reference unit
.param i_low  = 20u
.param i_high = 300u

Xx1_low   r1 o1 e1 s1 stx_hbt_mirror_nx1_le0p9_x1
Xf1       r1 o1 e1 s1 mirror_fixture iref={2 * i_low}
Xx1_high  r2 o2 e2 s2 stx_hbt_mirror_nx1_le0p9_x1
Xf2       r2 o2 e2 s2 mirror_fixture iref={2 * i_high}
Xx4_low   r3 o3 e3 s3 stx_hbt_mirror_nx2_le0p9_x4
Xf3       r3 o3 e3 s3 mirror_fixture iref={2 * i_low}
Xx4_high  r4 o4 e4 s4 stx_hbt_mirror_nx2_le0p9_x4
Xf4       r4 o4 e4 s4 mirror_fixture iref={2 * i_high}

.control
set num_threads = 1
op

* output over ratio times the reference current
let ratio_x1_low  = i(v.xf1.vammeter) / (1 * i(v.xf1.vfeed))
let ratio_x1_high = i(v.xf2.vammeter) / (1 * i(v.xf2.vfeed))
let ratio_x4_low  = i(v.xf3.vammeter) / (4 * i(v.xf3.vfeed))
let ratio_x4_high = i(v.xf4.vammeter) / (4 * i(v.xf4.vfeed))
echo "ratio_x1_low = $&ratio_x1_low"
echo "ratio_x1_high = $&ratio_x1_high"
echo "ratio_x4_low = $&ratio_x4_low"
echo "ratio_x4_high = $&ratio_x4_high"
.endc
.end
