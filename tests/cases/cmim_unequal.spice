* ------------------------------------------------------------------
* cmim_unequal.spice  Arrays with unequal halves for the bench test
* ------------------------------------------------------------------

.subckt stx_cmim_array_w7_l7_r1_c4_d1 a b bot
XA1 a bot cap_cmim w=7u l=7u
XA2 a bot cap_cmim w=7u l=7u
XA3 a bot cap_cmim w=7u l=7u
XB1 b bot cap_cmim w=7u l=7u
XB2 b bot cap_cmim w=7u l=7u
.ends stx_cmim_array_w7_l7_r1_c4_d1

.subckt stx_cmim_array_w10_l10_r4_c4_d1 a b bot
XA1 a bot cap_cmim w=10u l=10u
XA2 a bot cap_cmim w=10u l=10u
XA3 a bot cap_cmim w=10u l=10u
XA4 a bot cap_cmim w=10u l=10u
XA5 a bot cap_cmim w=10u l=10u
XA6 a bot cap_cmim w=10u l=10u
XB1 b bot cap_cmim w=10u l=10u
XB2 b bot cap_cmim w=10u l=10u
XB3 b bot cap_cmim w=10u l=10u
XB4 b bot cap_cmim w=10u l=10u
XB5 b bot cap_cmim w=10u l=10u
XB6 b bot cap_cmim w=10u l=10u
XB7 b bot cap_cmim w=10u l=10u
XB8 b bot cap_cmim w=10u l=10u
.ends stx_cmim_array_w10_l10_r4_c4_d1
