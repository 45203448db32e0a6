* pair bench on unequal halves
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
.include /work/main/tests/cases/pair_unequal.spice

* ------------------------------------------------------------------
* Fixture. With force = 1 each collector is fed ic and its base
* follows the collector less shift, so both halves carry equal
* collector currents. With force = 0 the collectors sit at vce and
* both bases at vbe.
* ------------------------------------------------------------------
.subckt pair_fixture ca cb ba bb e sub params: ic=100u vbe=0.8 force=1
Vsupply    s  0  dc {vce}
Vammeter_a s  fa dc 0
Vammeter_b s  fb dc 0
Bfeed_a    fa ca i = {force} * {ic} + (1 - {force}) * (v(fa) - v(ca)) * 1e3
Bfeed_b    fb cb i = {force} * {ic} + (1 - {force}) * (v(fb) - v(cb)) * 1e3
Bbase_a    ba e  v = {force} * (v(ca) - v(e) - {shift}) + (1 - {force}) * {vbe}
Bbase_b    bb e  v = {force} * (v(cb) - v(e) - {shift}) + (1 - {force}) * {vbe}
Vground    e  0  dc 0
Vsub       sub 0 dc 0
.ends

.param vce   = 1.0
.param shift = 0.2
.param force = 1
.param vbe_nx1 = 0.8  vbe_nx4 = 0.8  vbe_l2p5 = 0.8

* collector current per side: about 50 uA per 0.9 um emitter
.param ic_nx1  = 1u
.param ic_nx4  = 1u
.param ic_l2p5 = 1u

Xnx1  ca1 cb1 ba1 bb1 e1 s1 stx_npn_pair_nx1_le0p9_r1
Xf1   ca1 cb1 ba1 bb1 e1 s1 pair_fixture ic={ic_nx1}  vbe={vbe_nx1}  force={force}
Xnx4  ca2 cb2 ba2 bb2 e2 s2 stx_npn_pair_nx4_le0p9_r2
Xf2   ca2 cb2 ba2 bb2 e2 s2 pair_fixture ic={ic_nx4}  vbe={vbe_nx4}  force={force}
Xl2p5 ca3 cb3 ba3 bb3 e3 s3 stx_npn_pair_nx2_le2p5_r1
Xf3   ca3 cb3 ba3 bb3 e3 s3 pair_fixture ic={ic_l2p5} vbe={vbe_l2p5} force={force}

.control
op
let vos_nx1  = (v(ba1) - v(bb1)) * 1e3
let vos_nx4  = (v(ba2) - v(bb2)) * 1e3
let vos_l2p5 = (v(ba3) - v(bb3)) * 1e3
let mid_nx1  = (v(ba1) + v(bb1)) / 2
let mid_nx4  = (v(ba2) + v(bb2)) / 2
let mid_l2p5 = (v(ba3) + v(bb3)) / 2
echo "vos_nx1_mv = $&vos_nx1"
echo "vos_nx4_mv = $&vos_nx4"
echo "vos_l2p5_mv = $&vos_l2p5"

* equal base voltages at the mean of the servoed ones
alterparam force = 0
alterparam vbe_nx1 = $&mid_nx1
alterparam vbe_nx4 = $&mid_nx4
alterparam vbe_l2p5 = $&mid_l2p5
reset
op
let ratio_nx1  = i(v.xf1.vammeter_a) / i(v.xf1.vammeter_b)
let ratio_nx4  = i(v.xf2.vammeter_a) / i(v.xf2.vammeter_b)
let ratio_l2p5 = i(v.xf3.vammeter_a) / i(v.xf3.vammeter_b)
echo "ratio_nx1 = $&ratio_nx1"
echo "ratio_nx4 = $&ratio_nx4"
echo "ratio_l2p5 = $&ratio_l2p5"
.endc
.end

