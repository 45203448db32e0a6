* ------------------------------------------------------------------
* stx_guard_ring_ntap_w10_h6_r1_well  ntap ring around 10 x 6 um
* ------------------------------------------------------------------

.subckt stx_guard_ring_ntap_w10_h6_r1_well well
.ends
