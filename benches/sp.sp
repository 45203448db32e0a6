* sp.sp  S-parameters, supply current and V_CE of the LNA

* ------------------------------------------------------------------
* LNA and ports
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
.include $ROOT/benches/lna_ports.inc

.control
set num_threads = 1
op

* ------------------------------------------------------------------
* HBT collector-emitter voltages
* ------------------------------------------------------------------
* Every HBT of the LNA, the bias devices included, needs a let here
* and its name in hbt_devices.
let vce_q1  = v(xdut.c1) - v(xdut.e1)
* ngspice has no v(0), so a device with its emitter on ground is
* read at its collector alone.
let vce_q2  = v(xdut.c2)
let vce_q3  = v(xdut.c3) - v(xdut.c2)
let vce_qa  = v(xdut.bias_nb)
let vce_qb  = v(xdut.bias_cb) - v(xdut.bias_ne)
let vce_qr1 = v(xdut.bias_c1)
let vce_qr2 = v(xdut.bias_c2)
let vce_d1  = v(xdut.bias_x1)
let vce_d2  = v(xdut.bias_x2) - v(xdut.bias_x1)
set hbt_devices = ( q1 q2 q3 qa qb qr1 qr2 d1 d2 )

* supply current
let idd = -i(vsupply) * 1e3
echo "idd_ma = $&idd"

* largest V_CE
let vce_max = vce_$hbt_devices[1]
foreach device $hbt_devices
  let vce = vce_$device
  if vce > vce_max
    let vce_max = vce
  end
  echo "vce_{$device}_v = $&vce"
end
echo "vce_max_v = $&vce_max"

* ------------------------------------------------------------------
* Band figures
* ------------------------------------------------------------------
sp lin 41 17.15g 17.55g
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
let s21_min = vecmin(s21_db)
let s11_max = vecmax(s11_db)
let s22_max = vecmax(s22_db)
echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
echo "s22_max_db = $&s22_max"
.endc
.end
