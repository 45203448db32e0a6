* ------------------------------------------------------------------
* stx_cmim_array_w10_l10_r4_c4_d1  10 x 10 um cap_cmim ABBA array, one dummy ring
* ------------------------------------------------------------------

.subckt stx_cmim_array_w10_l10_r4_c4_d1 a b bot
XA1 a bot cap_cmim w=10u l=10u
XA2 a bot cap_cmim w=10u l=10u
XA3 a bot cap_cmim w=10u l=10u
XA4 a bot cap_cmim w=10u l=10u
XA5 a bot cap_cmim w=10u l=10u
XA6 a bot cap_cmim w=10u l=10u
XA7 a bot cap_cmim w=10u l=10u
XA8 a bot cap_cmim w=10u l=10u
XB1 b bot cap_cmim w=10u l=10u
XB2 b bot cap_cmim w=10u l=10u
XB3 b bot cap_cmim w=10u l=10u
XB4 b bot cap_cmim w=10u l=10u
XB5 b bot cap_cmim w=10u l=10u
XB6 b bot cap_cmim w=10u l=10u
XB7 b bot cap_cmim w=10u l=10u
XB8 b bot cap_cmim w=10u l=10u
XD1 bot bot cap_cmim w=10u l=10u
XD2 bot bot cap_cmim w=10u l=10u
XD3 bot bot cap_cmim w=10u l=10u
XD4 bot bot cap_cmim w=10u l=10u
XD5 bot bot cap_cmim w=10u l=10u
XD6 bot bot cap_cmim w=10u l=10u
XD7 bot bot cap_cmim w=10u l=10u
XD8 bot bot cap_cmim w=10u l=10u
XD9 bot bot cap_cmim w=10u l=10u
XD10 bot bot cap_cmim w=10u l=10u
XD11 bot bot cap_cmim w=10u l=10u
XD12 bot bot cap_cmim w=10u l=10u
XD13 bot bot cap_cmim w=10u l=10u
XD14 bot bot cap_cmim w=10u l=10u
XD15 bot bot cap_cmim w=10u l=10u
XD16 bot bot cap_cmim w=10u l=10u
XD17 bot bot cap_cmim w=10u l=10u
XD18 bot bot cap_cmim w=10u l=10u
XD19 bot bot cap_cmim w=10u l=10u
XD20 bot bot cap_cmim w=10u l=10u
.ends stx_cmim_array_w10_l10_r4_c4_d1
