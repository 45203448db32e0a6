* lnabench_attenuator.spice  Matched 3 dB pad at 290 K for the LNA benches
*
* A pi pad with K = sqrt(2) has a loss of exactly 2 (3.0103 dB), with
* shunt arms of 50 (K + 1) / (K - 1) = 291.421 ohm and a series arm
* of 50 (K^2 - 1) / (2 K) = 17.6777 ohm. At 290 K its noise figure
* equals its loss. The arms use a model with tnom=0 because ngspice
* 45 adds the model's tnom in Celsius to an instance temp= in the
* noise, so that temp=16.85 puts them at 290 K at every corner.

.subckt lna in out vdd vss en trim1 trim0
.model r_290k r tnom=0
Rshunt_in  in  vss r_290k r=291.421356 temp=16.85
Rseries    in  out r_290k r=17.6776695 temp=16.85
Rshunt_out out vss r_290k r=291.421356 temp=16.85
.ends
