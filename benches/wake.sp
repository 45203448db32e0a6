* wake.sp  Off current and wake time of the LNA, driven by the tile register

* ------------------------------------------------------------------
* The tile register of blocks/lna/control.v runs under d_cosim from
* the library that make control builds. Its inputs are 1.2 V logic
* and its outputs reach the pins through bridges of 0 and 1.2 V. A
* missing library is an ngspice error, which voids the run.
*
* Vforce sits between the register's en output and the pin. It adds
* 1.2 V only for the first operating point, the enabled one, whose
* supply current idd_on the transient must reach. The transient then
* starts from reset and loads the disabled words 001, 010 and 011 and
* at 200 ns word 100 (en high, pins 00). idd_off_ua is the greatest
* supply current of the four disabled words, each read 5 ns before
* the next strobe, so a trim pin at 1.2 V with en low is held to the
* row as well as the reset state.
* ------------------------------------------------------------------
Xdut      in       out      vdd 0 en trim1 trim0 lna
Vsupply   vdd      0        dc {vdd}
Rin       in       0        50
Rout      out      0        50

* register inputs
Vreset    reset_a  0        pwl(0 1.2 20n 1.2 21n 0)
Vstrobe   strobe_a 0        pwl(0 0 50n 0 51n 1.2 60n 1.2 61n 0 100n 0 101n 1.2 110n 1.2 111n 0
+                            150n 0 151n 1.2 160n 1.2 161n 0 200n 0 201n 1.2 210n 1.2 211n 0)
Vword2    word2_a  0        pwl(0 0 180n 0 181n 1.2)
Vword1    word1_a  0        pwl(0 0 80n 0 81n 1.2 180n 1.2 181n 0)
Vword0    word0_a  0        pwl(0 0 30n 0 31n 1.2 80n 1.2 81n 0 130n 0 131n 1.2 180n 1.2 181n 0)

* register and bridges
Ainputs   [reset_a strobe_a word2_a word1_a word0_a] [reset strobe word2 word1 word0] logic_in
Aregister [reset strobe word2 word1 word0] [en_d trim1_d trim0_d] register
Aoutputs  [en_d trim1_d trim0_d] [en_r trim1 trim0] logic_out
Vforce    en       en_r     dc 0
.model logic_in  adc_bridge in_low=0.4 in_high=0.8
.model register  d_cosim simulation="$ROOT/build/control/control.so"
.model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

.control
set num_threads = 1

* enabled operating point
alter vforce dc = 1.2
op
let idd_enabled = -i(vsupply)
let idd_on_ma = idd_enabled * 1e3
echo "idd_on_ma = $&idd_on_ma"
set idd_on = $&idd_enabled
alter vforce dc = 0

* transient from reset
tran 1n 3.2u 0 2n
let idd = -i(vsupply)
meas tran idd_word0 find idd at=45n
meas tran idd_word1 find idd at=95n
meas tran idd_word2 find idd at=145n
meas tran idd_word3 find idd at=195n
compose idd_disabled values $&idd_word0 $&idd_word1 $&idd_word2 $&idd_word3
let idd_off = vecmax(idd_disabled) * 1e6
echo "idd_off_ua = $&idd_off"
meas tran en_edge when v(en)=0.6 rise=1

* ------------------------------------------------------------------
* wake_ns runs from the en edge to the last time the supply current
* lies more than 1 % from idd_on, found between the two points that
* straddle it. Nothing is printed when the run ends outside 1 %, or
* when the enabled operating point draws under 1 mA, because then it
* is the dead state of the reference (Q1 alone takes 2 mA).
* tests/wake.test runs the lines between the two markers on vectors
* of its own, so keep them whole.
* ------------------------------------------------------------------
* wake begin
let wake_point     = vector(length(idd))
let wake_deviation = abs(idd - $idd_on) / $idd_on
let wake_last      = vecmax(wake_point * (wake_deviation gt 0.01))
let wake_final     = length(idd) - 1
let wake_ok        = (wake_last lt wake_final) * ($idd_on ge 1e-3)
if wake_ok
  let wake_next  = wake_last + 1
  let wake_share = (wake_deviation[wake_last] - 0.01) / (wake_deviation[wake_last] - wake_deviation[wake_next])
  let wake_time  = time[wake_last] + wake_share * (time[wake_next] - time[wake_last])
  let wake       = (wake_time - en_edge) * 1e9
  echo "wake_ns = $&wake"
else
  let wake_end = wake_deviation[wake_final]
  echo "wake: no wake_ns, the run ends $&wake_end away from $idd_on A"
end
* wake end
.endc
.end
