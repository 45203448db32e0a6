* ------------------------------------------------------------------
* stx_npn_pair_nx4_le0p9_r2  npn13G2 Nx=4 pair, common centroid, 4 devices a side
* ------------------------------------------------------------------

.subckt stx_npn_pair_nx4_le0p9_r2 ca cb ba bb e sub
XA1 ca ba e sub npn13G2 Nx=4
XA2 ca ba e sub npn13G2 Nx=4
XA3 ca ba e sub npn13G2 Nx=4
XA4 ca ba e sub npn13G2 Nx=4
XB1 cb bb e sub npn13G2 Nx=4
XB2 cb bb e sub npn13G2 Nx=4
XB3 cb bb e sub npn13G2 Nx=4
XB4 cb bb e sub npn13G2 Nx=4
XD1 e e e sub npn13G2 Nx=4
XD2 e e e sub npn13G2 Nx=4
XD3 e e e sub npn13G2 Nx=4
XD4 e e e sub npn13G2 Nx=4
.ends
