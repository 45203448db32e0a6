* ------------------------------------------------------------------
* stx_npn_pair_nx2_le2p5_r1  npn13G2l Nx=2 le=2.5u pair, common centroid, 2 devices a side
* ------------------------------------------------------------------

.subckt stx_npn_pair_nx2_le2p5_r1 ca cb ba bb e sub
XA1 ca ba e sub npn13G2l Nx=2 le=2.5u
XA2 ca ba e sub npn13G2l Nx=2 le=2.5u
XB1 cb bb e sub npn13G2l Nx=2 le=2.5u
XB2 cb bb e sub npn13G2l Nx=2 le=2.5u
XD1 e e e sub npn13G2l Nx=2 le=2.5u
XD2 e e e sub npn13G2l Nx=2 le=2.5u
.ends
