* pair_unequal.spice  Pairs with two devices on A and one on B
*
* Side A has twice the saturation current of side B, so at equal
* collector currents V_BE(A) - V_BE(B) = -nf Vt ln 2 and at equal
* V_BE the current ratio is 2.

.subckt stx_npn_pair_nx1_le0p9_r1 ca cb ba bb e sub
XA1 ca ba e sub npn13G2 Nx=1
XA2 ca ba e sub npn13G2 Nx=1
XB1 cb bb e sub npn13G2 Nx=1
.ends

.subckt stx_npn_pair_nx4_le0p9_r2 ca cb ba bb e sub
XA1 ca ba e sub npn13G2 Nx=4
XA2 ca ba e sub npn13G2 Nx=4
XB1 cb bb e sub npn13G2 Nx=4
.ends

.subckt stx_npn_pair_nx2_le2p5_r1 ca cb ba bb e sub
XA1 ca ba e sub npn13G2l Nx=2 le=2.5u
XA2 ca ba e sub npn13G2l Nx=2 le=2.5u
XB1 cb bb e sub npn13G2l Nx=2 le=2.5u
.ends
