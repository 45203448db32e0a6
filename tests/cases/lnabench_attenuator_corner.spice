* lnabench_attenuator_corner.spice  Matched 3 dB pad at the corner temperature
*
* The pad of lnabench_attenuator.spice with its arms at the circuit
* temperature T, so its noise figure is 1 + (L - 1) T / 290 with a
* loss L of 2.

.subckt lna in out vdd vss en trim1 trim0
Rshunt_in  in  vss 291.421356
Rseries    in  out 17.6776695
Rshunt_out out vss 291.421356
.ends
