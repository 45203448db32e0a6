* NF of one HBT from a fixed source impedance
* ------------------------------------------------------------------
* jcopt_noise.sp  Second simulation of NF_min from the .noise analysis
* ------------------------------------------------------------------

.param nx      = 4
.param vbe     = 0.8
.param vce     = 1.2
.param rs      = 50
.param xs      = 0
.param f_noise = 17.35g
.param celsius = 27

.csparam rs      = {rs}
.csparam f_noise = {f_noise}

Xq c b 0 0 npn13G2 Nx={nx}

Vcollector cfeed 0 dc {vce}
Lcollector cfeed c 1
Vbase      bfeed 0 dc {vbe}
Lbase      bfeed b 1
.nodeset v(xq.t) = 0

* Source resistance at 290 K in series with a noiseless reactance.
* The source is set by dtemp from the corner temperature, celsius,
* because in this ngspice a resistor given temp=16.85 is as noisy as
* at 317 K at every corner. A negative inductance stands for a
* capacitor at f_noise, so one element covers either sign of xs.
Vsource in 0 dc 0 ac 1
Rsource in s {rs} dtemp={16.85 - celsius}
Lsource s  x {xs / (2 * 3.141592653589793 * f_noise)}

Cblock1 x   b 1u
Cblock2 c   out 1u
Rload   out 0 50 noisy=0

* F is the input-referred noise over that of the source resistance
.control
set num_threads = 1
noise v(out) vsource lin 1 $&f_noise $&f_noise
setplot noise1
let nf_db = 10 * log10(inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * rs))
echo "nf_db = $&nf_db"
.endc
.end
