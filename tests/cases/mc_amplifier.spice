* mc_amplifier.spice  Stand-in LNA of known S21, S11 and NF for mc.sp
*
* Rin of 75 ohm gives S11 = 25 / 125 = 0.2 (-13.979 dB), and the source
* EMF reaches in as 0.6 of itself. Gamp drives 1/3 S into Rout and the
* 50 ohm load, 25 ohm in all, so S21 = 2 x 0.6 x 25 / 3 = 10 (20 dB).
* At 290 K Rin adds Rs / Rin = 2/3 to F, and Rout adds
* (25^2 / 50) / 5^2 / 50 = 0.01, 5 being the gain from the EMF to out,
* so F = 1.676667 (2.2445 dB). Both resistors sit at
* 290 K through a model with tnom=0, as in lnabench_attenuator.spice.
*
* The supply draws vdd / 1 kohm and four times the collector current
* of one npn13G2 at a V_BE of 0.85 V, about 0.6 mA at tt and 27 C. The
* kit draws that device's emitter area in each mismatch sample, so the
* samples differ.
*
* The nodes that mc.sp reads for V_CE are held by sources that draw
* nothing from vdd: V_CE of Q1 is 0.9 V and of Q3 1.1 V. The other
* nodes that mc.sp steers to the end of its power-up transient are
* tied to vss, so each reads 0 V there and at the operating point.

.subckt lna in out vdd vss en trim1 trim0
.model r_290k r tnom=0
Rin      in     vss    r_290k r=75 temp=16.85
Gamp     vss    out    in vss 0.333333333333
Rout     out    vss    r_290k r=50 temp=16.85
Rsupply  vdd    vss    1k
Vbase    base   vss    0.85
Vcollect feed   vss    1.2
Vsense   feed   coll   0
XQsense  coll   base   vss vss npn13G2 Nx=1
Fsupply  vdd    vss    Vsense 4
Vc1      c1     vss    1.0
Ve1      e1     vss    0.1
Vc2      c2     vss    0.6
Vc3      c3     vss    1.7
Rheld_b1         b1       vss    1k
Rheld_f1         f1       vss    1k
Rheld_b2         b2       vss    1k
Rheld_b3         b3       vss    1k
Rheld_bias_pg    bias_pg  vss    1k
Rheld_bias_cb    bias_cb  vss    1k
Rheld_bias_nb    bias_nb  vss    1k
Rheld_bias_ne    bias_ne  vss    1k
Rheld_bias_st    bias_st  vss    1k
Rheld_bias_g1    bias_g1  vss    1k
Rheld_bias_e1    bias_e1  vss    1k
Rheld_bias_c1    bias_c1  vss    1k
Rheld_bias_r1    bias_r1  vss    1k
Rheld_bias_f1    bias_f1  vss    1k
Rheld_bias_g2    bias_g2  vss    1k
Rheld_bias_e2    bias_e2  vss    1k
Rheld_bias_c2    bias_c2  vss    1k
Rheld_bias_r2    bias_r2  vss    1k
Rheld_bias_f2    bias_f2  vss    1k
Rheld_bias_x1    bias_x1  vss    1k
Rheld_bias_x2    bias_x2  vss    1k
.ends
