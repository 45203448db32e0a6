* pins.sp  Input levels of the en, trim1 and trim0 stages of the LNA

* ------------------------------------------------------------------
* Each pin is swept from 0 to 2.5 V with the others low, and en held
* at 1.2 V while a trim pin is swept. A stage's low level is the pin
* voltage at which its internal signal (bias_en, bias_t1, bias_t0)
* rises through 10 % of vdd, and its high level where it passes 90 %.
* vil_v is the least low level of the three stages and vih_v the
* greatest high level, printed only when all six were found.
* ------------------------------------------------------------------
Xdut      in       out      vdd 0 en trim1 trim0 lna
Vsupply   vdd      0        dc {vdd}
Ven       en       0        dc 0
Vtrim1    trim1    0        dc 0
Vtrim0    trim0    0        dc 0
Rin       in       0        50
Rout      out      0        50

.control
set num_threads = 1
op
let level_low  = 0.1 * v(vdd)
let level_high = 0.9 * v(vdd)
set level_low  = $&level_low
set level_high = $&level_high

* en
dc ven 0 2.5 0.005
meas dc en_low  when v(xdut.bias_en)=$level_low  rise=1
meas dc en_high when v(xdut.bias_en)=$level_high rise=1
set en_low  = $&en_low
set en_high = $&en_high

* trim1 and trim0, enabled
alter ven dc = 1.2
dc vtrim1 0 2.5 0.005
meas dc trim1_low  when v(xdut.bias_t1)=$level_low  rise=1
meas dc trim1_high when v(xdut.bias_t1)=$level_high rise=1
set trim1_low  = $&trim1_low
set trim1_high = $&trim1_high
dc vtrim0 0 2.5 0.005
meas dc trim0_low  when v(xdut.bias_t0)=$level_low  rise=1
meas dc trim0_high when v(xdut.bias_t0)=$level_high rise=1
set trim0_low  = $&trim0_low
set trim0_high = $&trim0_high

compose pin_low  values $en_low $trim1_low $trim0_low
compose pin_high values $en_high $trim1_high $trim0_high
let pin_count = length(pin_low) + length(pin_high)
if pin_count = 6
  let vil = vecmin(pin_low)
  let vih = vecmax(pin_high)
  echo "vil_v = $&vil"
  echo "vih_v = $&vih"
else
  echo "pins: $&pin_count levels where six were measured, so no vil_v or vih_v"
end
.endc
.end
