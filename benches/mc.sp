* mc.sp  One mismatch sample of the LNA against its pass rule

* ------------------------------------------------------------------
* signoff runs this deck once for each mismatch sample, and each
* instance keeps its draw across the analyses of a run, so the
* operating point, the S-parameters and the noise figure below all
* belong to the one sample. A second LNA instance would be a second
* sample, so S21, S11 and NF all come from the one circuit driven
* by a 50 ohm source. With both ports at 50 ohm and EMF v(src),
* S21 = 2 v(out) / v(src) and S11 = 2 v(in) / v(src) - 1.
*
* NF is referred to 290 K at every corner, as in noise.sp. Both
* terminations are noiseless (noisy=0) and the source's 4 k 290 50
* is added in the control script.
* ------------------------------------------------------------------
.include $ROOT/benches/lna_drive.inc
Vsource src   0   dc 0 ac 1
Rsource src   in  50 noisy=0
Rload   out   0   50 noisy=0

* ------------------------------------------------------------------
* Held state. A plain op can land on a DC solution that the circuit
* leaves within picoseconds, with Q1 saturated and f1 below ground, as
* it does for some samples at tt and 2.25 V. The sample is powered up
* from zero in a transient, and op is then steered to where each node
* below settled, through these nodesets, which alterparam sets.
* ------------------------------------------------------------------
.param held_b1       = 0 held_e1       = 0 held_c1       = 0 held_f1       = 0
+      held_b2       = 0 held_c2       = 0 held_c3       = 0 held_b3       = 0
+      held_bias_pg  = 0 held_bias_cb  = 0 held_bias_nb  = 0 held_bias_ne  = 0
+      held_bias_st  = 0 held_bias_g1  = 0 held_bias_e1  = 0 held_bias_c1  = 0
+      held_bias_r1  = 0 held_bias_f1  = 0 held_bias_g2  = 0 held_bias_e2  = 0
+      held_bias_c2  = 0 held_bias_r2  = 0 held_bias_f2  = 0 held_bias_x1  = 0
+      held_bias_x2  = 0
.nodeset v(xdut.b1)      = {held_b1}      v(xdut.e1)      = {held_e1}
+        v(xdut.c1)      = {held_c1}      v(xdut.f1)      = {held_f1}
+        v(xdut.b2)      = {held_b2}      v(xdut.c2)      = {held_c2}
+        v(xdut.c3)      = {held_c3}      v(xdut.b3)      = {held_b3}
+        v(xdut.bias_pg) = {held_bias_pg} v(xdut.bias_cb) = {held_bias_cb}
+        v(xdut.bias_nb) = {held_bias_nb} v(xdut.bias_ne) = {held_bias_ne}
+        v(xdut.bias_st) = {held_bias_st} v(xdut.bias_g1) = {held_bias_g1}
+        v(xdut.bias_e1) = {held_bias_e1} v(xdut.bias_c1) = {held_bias_c1}
+        v(xdut.bias_r1) = {held_bias_r1} v(xdut.bias_f1) = {held_bias_f1}
+        v(xdut.bias_g2) = {held_bias_g2} v(xdut.bias_e2) = {held_bias_e2}
+        v(xdut.bias_c2) = {held_bias_c2} v(xdut.bias_r2) = {held_bias_r2}
+        v(xdut.bias_f2) = {held_bias_f2} v(xdut.bias_x1) = {held_bias_x1}
+        v(xdut.bias_x2) = {held_bias_x2}

.control
set num_threads = 1
set held_nodes = ( b1 e1 c1 f1 b2 c2 c3 b3 bias_pg bias_cb bias_nb bias_ne bias_st bias_g1 bias_e1 bias_c1 bias_r1 bias_f1 bias_g2 bias_e2 bias_c2 bias_r2 bias_f2 bias_x1 bias_x2 )

* Power-up with vdd and en ramped from 0 V in 100 ns and every node
* at 0 V, held at the last point; reset restores the dc sources.
* Backward Euler (gear of order 1), because the second-order gear and
* trapezoidal rules stop some samples at slow_hot with a time step too
* small in the stack bias diode, before the reference has started.
let held_vdd = @vsupply[dc]
alter @vsupply[pwl] = [ 0 0 100n $&held_vdd ]
alter @ven[pwl] = [ 0 0 100n $&held_vdd ]
option method = gear maxord = 1
tran 5n 1u uic
let held_last = length(time) - 1
let held_late = time ge 0.8u
set held_ends  = ( )
set held_moves = ( )
foreach node $held_nodes
  let held_value = v(xdut.$node)[held_last]
  let held_move  = vecmax(abs(v(xdut.$node) - held_value) * held_late)
  set held_ends  = ( $held_ends $&held_value )
  set held_moves = ( $held_moves $&held_move )
  alterparam held_$node = $&held_value
end
reset

* supply current at the steered operating point
op
let idd_ma = -i(vsupply) * 1e3
set op_plot = $curplot
set held_ops = ( )
foreach node $held_nodes
  let held_value = v(xdut.$node)
  set held_ops = ( $held_ops $&held_value )
end
compose held_end  values $held_ends
compose held_move values $held_moves
compose held_op   values $held_ops

* ------------------------------------------------------------------
* The operating point holds when no steered node is more than 1 mV
* from the end of the transient and none moved more than 1 mV over
* its last 200 ns. The node voltages reach these vectors through text
* of six digits, so the offset is resolved to about 0.01 mV.
* tests/mc.test runs the lines between the two markers on vectors of
* its own, so keep them whole.
* ------------------------------------------------------------------
* held begin
let held_count  = length(held_end)
let held_shape  = (length(held_op) eq held_count) * (length(held_move) eq held_count)
let held_finite = vecmin((held_end - held_end) eq 0) * vecmin((held_op - held_op) eq 0) * vecmin((held_move - held_move) eq 0)
let held_ok     = 0
if held_shape * held_finite = 1
  let held_offset_mv = 1e3 * vecmax(abs(held_op - held_end))
  let held_drift_mv  = 1e3 * vecmax(abs(held_move))
  let held_ok        = (held_offset_mv le 1) * (held_drift_mv le 1)
  echo "held_offset_mv = $&held_offset_mv"
  echo "held_drift_mv = $&held_drift_mv"
else
  echo "mc: the held-state vectors are missing, short or not finite"
end
* held end

* V_CE of Q1 and Q3, which name a failing sample's cause and take no
* part in its pass
let vce_q1 = v(xdut.c1) - v(xdut.e1)
let vce_q3 = v(xdut.c3) - v(xdut.c2)
echo "vce_q1_v = $&vce_q1"
echo "vce_q3_v = $&vce_q3"

* S21 and S11 over the band
ac lin 41 17.15g 17.55g
let s21_db = db(2 * v(out) / v(src))
let s11_db = db(2 * v(in) / v(src) - 1)
set ac_plot = $curplot

* noise figure over the band, from the spectrum one plot back
noise v(out) vsource lin 41 17.15g 17.55g
setplot previous
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))

let mc_idd_ma = {$op_plot}.idd_ma
let mc_held   = {$op_plot}.held_ok
let mc_s21_db = {$ac_plot}.s21_db
let mc_s11_db = {$ac_plot}.s11_db
let mc_nf_db  = nf_db

* ------------------------------------------------------------------
* Pass rule of a sample: S21 >= 15 dB, NF <= 4.0 dB, S11 <= -10 dB
* at every point of the band, and a supply current of at most 6 mA.
* vecmin and vecmax step over a nan, so every point is checked to be
* finite first. A band vector of another length, a supply current
* that is not one positive number, a nan or inf anywhere, or an
* operating point that is not the held state prints no figure and no
* pass, which fails the sample. tests/mc.test runs the lines between
* the two markers on vectors of its own, so keep them whole.
* ------------------------------------------------------------------
* pass begin
let mc_points = length(mc_s21_db)
let mc_shape  = (length(mc_s11_db) eq mc_points) * (length(mc_nf_db) eq mc_points) * (length(mc_idd_ma) eq 1)
let mc_finite = vecmin((mc_s21_db - mc_s21_db) eq 0) * vecmin((mc_s11_db - mc_s11_db) eq 0) * vecmin((mc_nf_db - mc_nf_db) eq 0) * vecmin((mc_idd_ma - mc_idd_ma) eq 0)
let mc_valid  = mc_shape * mc_finite * (vecmin(mc_idd_ma) gt 0) * (mc_held eq 1)
if mc_valid = 1
  let mc_s21_min = vecmin(mc_s21_db)
  let mc_s11_max = vecmax(mc_s11_db)
  let mc_nf_max  = vecmax(mc_nf_db)
  let mc_idd     = vecmin(mc_idd_ma)
  let mc_pass    = (mc_s21_min ge 15) * (mc_nf_max le 4.0) * (mc_s11_max le -10) * (mc_idd le 6)
  echo "s21_min_db = $&mc_s21_min"
  echo "s11_max_db = $&mc_s11_max"
  echo "nf_max_db = $&mc_nf_max"
  echo "idd_ma = $&mc_idd"
  echo "pass = $&mc_pass"
else
  echo "mc: a band vector is missing, short or not finite, the supply current is not one positive number, or the operating point is not the held state, so no pass"
end
* pass end
.endc
.end
