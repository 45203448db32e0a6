* ------------------------------------------------------------------
* stx_hbt_mirror_nx1_le0p9_x1  npn13G2 Nx=1 mirror, 2 reference and 2 output units
* ------------------------------------------------------------------

.subckt stx_hbt_mirror_nx1_le0p9_x1 ref out e sub
XR1 ref ref e sub npn13G2 Nx=1
XR2 ref ref e sub npn13G2 Nx=1
XO1 out ref e sub npn13G2 Nx=1
XO2 out ref e sub npn13G2 Nx=1
XD1 e e e sub npn13G2 Nx=1
XD2 e e e sub npn13G2 Nx=1
.ends
