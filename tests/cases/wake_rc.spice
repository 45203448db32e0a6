* wake_rc.spice  Stand-in LNA whose supply current rises as an RC step
*
* With en over 0.6 V, Gsupply draws 2 mA times the voltage of an RC
* of tau = 1 kohm x 100 pF = 100 ns, so the current comes within 1 %
* of its final value tau ln(100) = 460.5 ns after the en edge. The
* 1 Mohm leak adds 2.5 uA, which moves that by under 0.1 ns.

.subckt lna in out vdd vss en trim1 trim0
Rin      in     vss  50
Rout     out    vss  50
Rleak    vdd    vss  1meg
Benable  drive  vss  V = v(en, vss) > 0.6 ? 1 : 0
Rtau     drive  rc   1k
Ctau     rc     vss  100p
Gsupply  vdd    vss  rc vss 2m
.ends
