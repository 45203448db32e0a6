* ------------------------------------------------------------------
* stx_hbt_mirror_nx2_le0p9_x4  npn13G2 Nx=2 mirror, 2 reference and 8 output units
* ------------------------------------------------------------------

.subckt stx_hbt_mirror_nx2_le0p9_x4 ref out e sub
XR1 ref ref e sub npn13G2 Nx=2
XR2 ref ref e sub npn13G2 Nx=2
XO1 out ref e sub npn13G2 Nx=2
XO2 out ref e sub npn13G2 Nx=2
XO3 out ref e sub npn13G2 Nx=2
XO4 out ref e sub npn13G2 Nx=2
XO5 out ref e sub npn13G2 Nx=2
XO6 out ref e sub npn13G2 Nx=2
XO7 out ref e sub npn13G2 Nx=2
XO8 out ref e sub npn13G2 Nx=2
XD1 e e e sub npn13G2 Nx=2
XD2 e e e sub npn13G2 Nx=2
.ends
