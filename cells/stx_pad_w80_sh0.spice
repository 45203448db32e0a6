* ------------------------------------------------------------------
* stx_pad_w80_sh0  80 um TopMetal2 pad, no shield
* ------------------------------------------------------------------

.subckt stx_pad_w80_sh0 pad sub
.ends stx_pad_w80_sh0
