* trim.sp  Supply current of the LNA at its four trim codes

* ------------------------------------------------------------------
* en and the trim pins are driven at the 1.2 V levels of the tile
* register. The internal code is the pin code XOR 01, so internal
* codes 0 to 3 take pins 01, 00, 11 and 10. Each step is the rise in
* supply current from one code to the next, as a percentage of the
* current at code 1, the default.
* ------------------------------------------------------------------
Xdut      in       out      vdd 0 en trim1 trim0 lna
Vsupply   vdd      0        dc {vdd}
Ven       en       0        dc 1.2
Vtrim1    trim1    0        dc 0
Vtrim0    trim0    0        dc 0
Rin       in       0        50
Rout      out      0        50

.control
set num_threads = 1

* internal codes 0 to 3
alter vtrim1 dc = 0
alter vtrim0 dc = 1.2
op
let idd = -i(vsupply)
set idd_code0 = $&idd

alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let idd = -i(vsupply)
set idd_code1 = $&idd

alter vtrim1 dc = 1.2
alter vtrim0 dc = 1.2
op
let idd = -i(vsupply)
set idd_code2 = $&idd

alter vtrim1 dc = 1.2
alter vtrim0 dc = 0
op
let idd = -i(vsupply)
set idd_code3 = $&idd

compose idd_code values $idd_code0 $idd_code1 $idd_code2 $idd_code3

* ------------------------------------------------------------------
* A code whose operating point gave no current leaves fewer than four,
* and then no step is printed. tests/trim.test runs the lines between
* the two markers on currents of its own, so keep them whole.
* ------------------------------------------------------------------
* steps begin
let trim_count = length(idd_code)
if trim_count = 4
  let trim_ma        = idd_code * 1e3
  let trim_code0     = trim_ma[0]
  let trim_code1     = trim_ma[1]
  let trim_code2     = trim_ma[2]
  let trim_code3     = trim_ma[3]
  let trim_steps     = (idd_code[1,3] - idd_code[0,2]) / idd_code[1] * 100
  let trim_step_min  = vecmin(trim_steps)
  let trim_step_max  = vecmax(trim_steps)
  let trim_monotonic = vecmin(trim_steps gt 0)
  echo "idd_code0_ma = $&trim_code0"
  echo "idd_code1_ma = $&trim_code1"
  echo "idd_code2_ma = $&trim_code2"
  echo "idd_code3_ma = $&trim_code3"
  echo "step_min_pct = $&trim_step_min"
  echo "step_max_pct = $&trim_step_max"
  echo "monotonic = $&trim_monotonic"
else
  echo "trim: $&trim_count currents where four were run, so no steps"
end
* steps end
.endc
.end
