* budget.sp  Gain of the LNA by stage at the band centre

* ------------------------------------------------------------------
* LNA and ports
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
.include $ROOT/benches/lna_ports.inc

.control
set num_threads = 1
ac lin 1 17.35g 17.35g

* ------------------------------------------------------------------
* Voltage ratios from node to node
* ------------------------------------------------------------------
* Port 1 is an EMF of 1 V behind 50 ohm, so the ratios add up to S21
* = 2 v(out).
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
