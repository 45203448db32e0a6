* kick.sp  Ringing of the LNA's inner nodes after a current kick

* ------------------------------------------------------------------
* An internal loop (bias, supply or ground return, or Q3's base
* through C_mu into Q2) can oscillate while mu at the two ports holds.
* The enabled LNA therefore sits between 50 ohm terminations with no
* RF source, and a current pulse kicks the Q1 collector c1 and the Q3
* base b3 together. A source at top level on node xdut.c1 joins the
* inner net when ngspice flattens the deck.
*
* The pulse is 50 uA high, 4 ps flat with 1 ps edges from 10 ps, so it
* leaves 0.25 fC on each node. That moves c1 by about 1 mV and b3 by
* about 0.1 mV, and the response stays linear (at tt the ratios agree
* within 0.2 % at 25 and 100 uA). The transient starts from the operating
* point, so each node's value at time 0 is its operating point.
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
Rin      in    0       50
Rout     out   0       50

* kicks
Ikick_c1 0     xdut.c1 pulse(0 50u 10p 1p 1p 4p 20n)
Ikick_b3 0     xdut.b3 pulse(0 50u 10p 1p 1p 4p 20n)

.control
set num_threads = 1
tran 1p 10n 0 1p
let ring_c1 = v(xdut.c1)
let ring_b3 = v(xdut.b3)

* ------------------------------------------------------------------
* early and late are the largest deviations from the operating point
* from 0 to 1 ns and from 9 to 10 ns. A slow return of the bias to its
* operating point counts as late deviation, just as ringing does.
* ring_ratio is the greater of late / early over the two nodes.
*
* The windows are masks on time, not index ranges, because ngspice
* clamps an index past the end without a word. Nothing is printed
* unless the run starts at 0, reaches 10 ns and holds two points or
* more in each window. The source of a kick on a net that the LNA
* does not hold makes a dangling node of that name, which ngspice
* solves at 0 V without an error, so nothing is printed either when a
* node's operating point is under 0.1 V (c1 and b3 are biased near 1
* and 2 V). An early deviation under 1 uV, the transient's absolute
* voltage tolerance, means that the kick did not land, and then that
* node has no ratio and ring_ratio is not printed.
* tests/kick.test runs the lines between the two markers on vectors
* of its own, so keep them whole.
* ------------------------------------------------------------------
* ring begin
let ring_count        = length(time)
let ring_end          = time[ring_count - 1]
let ring_early_window = time le 1e-9
let ring_late_window  = (time ge 9e-9) * (time le 1e-8)
let ring_early_points = mean(ring_early_window) * ring_count
let ring_late_points  = mean(ring_late_window) * ring_count
let ring_biased       = (abs(ring_c1[0]) ge 0.1) * (abs(ring_b3[0]) ge 0.1)
let ring_ok           = (time[0] eq 0) * (ring_end ge 0.999999e-8) * (ring_early_points ge 2) * (ring_late_points ge 2)
if ring_ok * ring_biased
  let ring_deviation_c1 = abs(ring_c1 - ring_c1[0])
  let ring_deviation_b3 = abs(ring_b3 - ring_b3[0])
  let c1_op             = ring_c1[0]
  let b3_op             = ring_b3[0]
  let c1_early          = vecmax(ring_deviation_c1 * ring_early_window) * 1e3
  let c1_late           = vecmax(ring_deviation_c1 * ring_late_window) * 1e3
  let b3_early          = vecmax(ring_deviation_b3 * ring_early_window) * 1e3
  let b3_late           = vecmax(ring_deviation_b3 * ring_late_window) * 1e3
  let c1_landed         = c1_early ge 1e-3
  let b3_landed         = b3_early ge 1e-3
  echo "c1_op_v = $&c1_op"
  echo "b3_op_v = $&b3_op"
  echo "c1_early_mv = $&c1_early"
  echo "c1_late_mv = $&c1_late"
  echo "b3_early_mv = $&b3_early"
  echo "b3_late_mv = $&b3_late"
  if c1_landed
    let ring_ratio_c1 = c1_late / c1_early
    echo "ring_ratio_c1 = $&ring_ratio_c1"
  end
  if b3_landed
    let ring_ratio_b3 = b3_late / b3_early
    echo "ring_ratio_b3 = $&ring_ratio_b3"
  end
  if c1_landed * b3_landed
    let ring_ratio = ring_ratio_c1
    if ring_ratio_b3 gt ring_ratio_c1
      let ring_ratio = ring_ratio_b3
    end
    echo "ring_ratio = $&ring_ratio"
  else
    echo "kick: an early deviation under 1 uV, so no ring_ratio"
  end
else
  let ring_start = time[0]
  let ring_c1_op = ring_c1[0]
  let ring_b3_op = ring_b3[0]
  echo "kick: the run spans $&ring_start to $&ring_end s with $&ring_early_points and $&ring_late_points points in the windows, c1 at $&ring_c1_op V and b3 at $&ring_b3_op V, so no figures"
end
* ring end
.endc
.end
