* pad_known.spice  Stand-in pads of known capacitance for benches/pad.sp
.subckt stx_pad_w60_sh1 pad sub
C1 pad sub 12f
.ends
.subckt stx_pad_w80_sh1 pad sub
C1 pad sub 34f
R1 pad sub 2k
.ends
.subckt stx_pad_w80_sh0 pad sub
C1 pad sub 27f
.ends
