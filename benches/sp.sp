* sp.sp  S-parameters, supply current and V_CE of the LNA

* ------------------------------------------------------------------
* The ports are ngspice port sources of 50 ohm. Their dc 0 ties in
* and out to ground through 50 ohm, so the LNA must block DC at both
* pads. The enable is held high and both trim pins low.
* ------------------------------------------------------------------
Xdut    in    out vdd 0 en trim1 trim0 lna
Vsupply vdd   0   dc {vdd}
Ven     en    0   dc {vdd}
Vtrim1  trim1 0   dc 0
Vtrim0  trim0 0   dc 0
Vin     in    0   dc 0 ac 1 portnum 1 z0 50
Vout    out   0   dc 0 ac 0 portnum 2 z0 50

.control
set num_threads = 1
op

* ------------------------------------------------------------------
* HBT collector-emitter voltages, one let a device, each device also
* named in hbt_devices. Every HBT of the LNA belongs here, the bias
* devices included. ngspice has no v(0), so a device with its emitter
* on ground is written as its collector alone.
* ------------------------------------------------------------------
let vce_q1  = v(xdut.c1) - v(xdut.e1)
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

* band figures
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
