* ------------------------------------------------------------------
* stx_rppd_ladder_w1_l4_n8  eight rppd 1 x 4 um, every joint tapped
* ------------------------------------------------------------------

.subckt stx_rppd_ladder_w1_l4_n8 a b t1 t2 t3 t4 t5 t6 t7 sub
XR1 t1 b  sub rppd w=1u l=4u b=0
XR2 t2 t1 sub rppd w=1u l=4u b=0
XR3 t3 t2 sub rppd w=1u l=4u b=0
XR4 t4 t3 sub rppd w=1u l=4u b=0
XR5 t5 t4 sub rppd w=1u l=4u b=0
XR6 t6 t5 sub rppd w=1u l=4u b=0
XR7 t7 t6 sub rppd w=1u l=4u b=0
XR8 a  t7 sub rppd w=1u l=4u b=0
XD1 sub sub sub rppd w=1u l=4u b=0
XD2 sub sub sub rppd w=1u l=4u b=0
.ends stx_rppd_ladder_w1_l4_n8
