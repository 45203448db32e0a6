* lnabench_rppd_pad.spice  Matched 3 dB pi pad of rppd at the corner temperature
*
* Arms of 292 and 17.6 ohm at tt, drawn as kit rppd resistors (2 um
* shunt arms of 1.99 um, a 20 um series arm of 1.09 um). Every arm sits
* at the circuit temperature, so the pad's noise figure referred to
* 290 K is 1 + (L - 1) T / 290.

.subckt lna in out vdd vss en trim1 trim0
XRshunt_in  in  vss vss rppd w=2u  l=1.99u b=0
XRseries    in  out vss rppd w=20u l=1.09u b=0
XRshunt_out out vss vss rppd w=2u  l=1.99u b=0
.ends
