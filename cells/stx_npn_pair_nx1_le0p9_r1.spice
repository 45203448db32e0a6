* ------------------------------------------------------------------
* stx_npn_pair_nx1_le0p9_r1  npn13G2 Nx=1 pair, common centroid, 2 devices a side
* ------------------------------------------------------------------

.subckt stx_npn_pair_nx1_le0p9_r1 ca cb ba bb e sub
XA1 ca ba e sub npn13G2 Nx=1
XA2 ca ba e sub npn13G2 Nx=1
XB1 cb bb e sub npn13G2 Nx=1
XB2 cb bb e sub npn13G2 Nx=1
XD1 e e e sub npn13G2 Nx=1
XD2 e e e sub npn13G2 Nx=1
.ends
