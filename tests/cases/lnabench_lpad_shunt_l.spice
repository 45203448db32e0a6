* lnabench_lpad_shunt_l.spice  L-pad whose mu falls with frequency
*
* The 50 ohm series arm of lnabench_lpad.spice with a shunt arm of
* 200 ohm in series with 1 nH. The shunt arm opens as the frequency
* rises, so mu falls from 5/3 at 0.1 GHz towards 1.

.subckt lna in out vdd vss en trim1 trim0
Rseries in    out   50
Rshunt  out   shunt 200
Lshunt  shunt vss   1n
.ends
