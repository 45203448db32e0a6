* lnabench_series_l.spice  Series 0.917 nH for the band picks of benches/sp.sp
*
* About 100 ohm of reactance at 17.35 GHz, rising over the band, so
* S21 falls and S11 and S22 rise from 17.15 to 17.55 GHz. The HBT
* nets are held as in lnabench_lpad.spice.

.subckt lna in out vdd vss en trim1 trim0
Lseries in  out 0.917n
Vc1     c1  vss dc {v_c1}
Ve1     e1  vss dc {v_e1}
Vc2     c2  vss dc {v_c2}
Vc3     c3  vss dc {v_c3}
* bias HBT nets at 0.1 V of V_CE, below every RF device
Vqa     bias_nb vss     dc 0.1
Vqb     bias_cb bias_ne dc 0.1
Vqbe    bias_ne vss     dc 0.2
Vqr1    bias_c1 vss     dc 0.1
Vqr2    bias_c2 vss     dc 0.1
Vd1     bias_x1 vss     dc 0.1
Vd2     bias_x2 bias_x1 dc 0.1
.ends
