* Small-signal elements of one npn13G2 at a set bias
* ------------------------------------------------------------------
* jcopt_operating_point.sp  VBIC transconductance and charges for f_T
* ------------------------------------------------------------------

.param nx  = 4
.param vbe = 0.8
.param vce = 1.2

Xq c b 0 0 npn13G2 Nx={nx}
Vcollector c 0 dc {vce}
Vbase      b 0 dc {vbe}
.nodeset v(xq.t) = 0

.control
set num_threads = 1
op
let ic = -i(vcollector)
let gm = @q.xq.qnpn13g2[gm]
let cbe = @q.xq.qnpn13g2[cbe]
let cbex = @q.xq.qnpn13g2[cbex]
let cbc = @q.xq.qnpn13g2[cbc]
let cbcx = @q.xq.qnpn13g2[cbcx]
let cbep = @q.xq.qnpn13g2[cbep]
let cbeo = @xq:npn13g2_nx_vbic[cbeo]
let cbco = @xq:npn13g2_nx_vbic[cbco]
echo "ic = $&ic"
echo "gm = $&gm"
echo "cbe = $&cbe"
echo "cbex = $&cbex"
echo "cbc = $&cbc"
echo "cbcx = $&cbcx"
echo "cbep = $&cbep"
echo "cbeo = $&cbeo"
echo "cbco = $&cbco"
.endc
.end
