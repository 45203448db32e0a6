* ------------------------------------------------------------------
* stx_pad_w60_sh1  60 um TopMetal2 pad over a Metal1 shield
* ------------------------------------------------------------------

.subckt stx_pad_w60_sh1 pad sub
.ends stx_pad_w60_sh1
