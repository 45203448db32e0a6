* Test input in the form of the kit deck's netlist

.SUBCKT stx_case sub
+ LB LA
1$1 LA LB sub inductor w=5u s=2.1u d=60u
+ nr_r=2 stray
.ENDS stx_case
