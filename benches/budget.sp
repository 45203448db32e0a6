* budget.sp  Gain of the LNA by stage at the band centre

* ------------------------------------------------------------------
* The LNA sits between a 50 ohm source of EMF 1 V and a 50 ohm load.
* Each figure is the voltage ratio in dB from one node to the next, so
* that they add up to S21 = 2 v(out) / EMF: the input match to the Q1
* base, the first stage to its collector, the interstage to the Q2
* base, the cascode to the Q3 collector and the output match.
* ------------------------------------------------------------------
Xdut    in    out vdd 0 en trim1 trim0 lna
Vsupply vdd   0   dc {vdd}
Ven     en    0   dc {vdd}
Vtrim1  trim1 0   dc 0
Vtrim0  trim0 0   dc 0
Vsource src   0   dc 0 ac 1
Rsource src   in  50
Rload   out   0   50

.control
set num_threads = 1
ac lin 1 17.35g 17.35g
let input_db      = db(2 * v(xdut.b1))
let first_db      = db(v(xdut.c1) / v(xdut.b1))
let interstage_db = db(v(xdut.b2) / v(xdut.c1))
let cascode_db    = db(v(xdut.c3) / v(xdut.b2))
let output_db     = db(v(out) / v(xdut.c3))
let total_db      = db(2 * v(out))
echo "input_db = $&input_db"
echo "first_db = $&first_db"
echo "interstage_db = $&interstage_db"
echo "cascode_db = $&cascode_db"
echo "output_db = $&output_db"
echo "total_db = $&total_db"
.endc
.end
