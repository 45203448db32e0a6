* ------------------------------------------------------------------
* stx_pad_w80_sh1  80 um TopMetal2 pad over a Metal1 shield
* ------------------------------------------------------------------

.subckt stx_pad_w80_sh1 pad sub
.ends stx_pad_w80_sh1
