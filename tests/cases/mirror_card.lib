* mirror_card.lib  Cut-down npn13G2 card in the kit's form, for the card reader
.subckt npn13G2 c b e bn
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ vef = 189
+ ver = 5.3
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
+ nf = 1.018
+ ibei = '1.9E-19*(Nx*0.25)*vbic_ibei'
+ nei = 1.066
+ iben = '4.00E-16*(Nx*0.25)'
+ nen = 2.00
+ ikf = '0.009*(Nx*0.25)'
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
+ ea = 1.056
+ eaie = 1.056
+ eane = 1.12
+ xre = -0.42
+ xis = 2.30
+ xii = 3.30
+ xin = 3.30
+ tnf = 0.00015

Rt t 0 R = 1e9
.ends npn13G2
