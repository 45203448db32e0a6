* ------------------------------------------------------------------
* stx_rppd_ladder_w2_l10_n16_t13_14_15  sixteen rppd 2 x 10 um, trim taps
* ------------------------------------------------------------------

.subckt stx_rppd_ladder_w2_l10_n16_t13_14_15 a b t13 t14 t15 sub
XR1  j1  b   sub rppd w=2u l=10u b=0
XR2  j2  j1  sub rppd w=2u l=10u b=0
XR3  j3  j2  sub rppd w=2u l=10u b=0
XR4  j4  j3  sub rppd w=2u l=10u b=0
XR5  j5  j4  sub rppd w=2u l=10u b=0
XR6  j6  j5  sub rppd w=2u l=10u b=0
XR7  j7  j6  sub rppd w=2u l=10u b=0
XR8  j8  j7  sub rppd w=2u l=10u b=0
XR9  j9  j8  sub rppd w=2u l=10u b=0
XR10 j10 j9  sub rppd w=2u l=10u b=0
XR11 j11 j10 sub rppd w=2u l=10u b=0
XR12 j12 j11 sub rppd w=2u l=10u b=0
XR13 t13 j12 sub rppd w=2u l=10u b=0
XR14 t14 t13 sub rppd w=2u l=10u b=0
XR15 t15 t14 sub rppd w=2u l=10u b=0
XR16 a   t15 sub rppd w=2u l=10u b=0
XD1  sub sub sub rppd w=2u l=10u b=0
XD2  sub sub sub rppd w=2u l=10u b=0
.ends stx_rppd_ladder_w2_l10_n16_t13_14_15
