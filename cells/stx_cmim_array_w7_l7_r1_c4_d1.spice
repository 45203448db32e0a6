* ------------------------------------------------------------------
* stx_cmim_array_w7_l7_r1_c4_d1  7 x 7 um cap_cmim ABBA array, one dummy ring
* ------------------------------------------------------------------

.subckt stx_cmim_array_w7_l7_r1_c4_d1 a b bot
XA1 a bot cap_cmim w=7u l=7u
XA2 a bot cap_cmim w=7u l=7u
XB1 b bot cap_cmim w=7u l=7u
XB2 b bot cap_cmim w=7u l=7u
XD1 bot bot cap_cmim w=7u l=7u
XD2 bot bot cap_cmim w=7u l=7u
XD3 bot bot cap_cmim w=7u l=7u
XD4 bot bot cap_cmim w=7u l=7u
XD5 bot bot cap_cmim w=7u l=7u
XD6 bot bot cap_cmim w=7u l=7u
XD7 bot bot cap_cmim w=7u l=7u
XD8 bot bot cap_cmim w=7u l=7u
XD9 bot bot cap_cmim w=7u l=7u
XD10 bot bot cap_cmim w=7u l=7u
XD11 bot bot cap_cmim w=7u l=7u
XD12 bot bot cap_cmim w=7u l=7u
XD13 bot bot cap_cmim w=7u l=7u
XD14 bot bot cap_cmim w=7u l=7u
.ends stx_cmim_array_w7_l7_r1_c4_d1
