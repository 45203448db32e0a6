* lnabench_lpad.spice  Resistive L-pad with HBT nets for benches/sp.sp
*
* A 50 ohm series arm from in to out and a 200 ohm shunt arm at out,
* so that S11 = 2/7, S22 = 1/7 and S21 = 4/7. vdd feeds 1.6 kohm
* alone. The HBT nets are held by sources at v_c1, v_e1, v_c2 and
* v_c3, which the deck that includes this file must define.

.subckt lna in out vdd vss en trim1 trim0
Rseries in  out 50
Rshunt  out vss 200
Rsupply vdd vss 1.6k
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
