* lnabench_lpad_shunt_c.spice  L-pad whose mu rises with frequency
*
* The 50 ohm series arm of lnabench_lpad.spice with a shunt arm of
* 200 ohm in series with 0.5 pF. The shunt arm is open at low
* frequency, so mu rises from about 1 at 0.1 GHz towards 5/3.

.subckt lna in out vdd vss en trim1 trim0
Rseries in    out   50
Rshunt  out   shunt 200
Cshunt  shunt vss   0.5p
.ends
