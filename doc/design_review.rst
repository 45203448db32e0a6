=================================
Stelix LNA design review findings
=================================

The 17.35 GHz LNA follows the two-stage topology of The Design of a 17.35 GHz
LNA and Mixer (Section IV), with a degenerated common-emitter npn13G2 stage (Q1,
L_E), a cascode stage (Q2, Q3) and octagonal TopMetal2 spirals. Its architecture
was examined twice against the locked specification before the LNA was built,
and twice more once the schematic was sized, each time by working concrete
cases in which the design or its tests would fail.
This document keeps the cases, the fixes taken into the architecture and the
test or run that must cover each.

1 Status
========

Every primitive of the first release is built and signed off by ``signoff
run signoff/primitives.toml``: the guard ring, the common-centroid npn13G2
pair, the HBT current mirror, the cap_cmim array, the rppd ladder, the
TopMetal2 pad and the octagonal TopMetal2 spiral with its lumped model and
the project's extraction (``extract/pex.tcl``). The spiral covers R8 and R9 for its own cells and parts
of R7 and S1. The LNA is sized by ``make size`` and exists as a schematic
with its bias, enable and trim, held to the rows by ``signoff run
signoff/lna.toml`` at schematic level, which covers R1 to R5, R7, R10, S3
and S5 and part of R11. Every other row reads "not built yet" and names the
test or run that is planned to cover it. Sections 5 and 6 keep the changes
that the primitives made to the plan and the cases found in them, Section 7
those of the sizing, Section 8 those of the enable and trim control, Section
9 those of the schematic benches, Section 10 the cases of the third
review and of the changed plan and Section 11 those of the review of the
control and the schematic benches.

2 Findings of the first design review
=====================================

The first design review worked its cases with short ngspice runs of the kit's
npn13G2 model and a net-only run of the kit's LVS deck on ``inductor2`` cells.
Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - finding
     - severity
     - fix or reason for none
     - covering test or run
   * - **R1** The input cannot be noise matched with an L-match. The 90 fF pad
       across the 50 ohm source lets the L-match only step down, to 40.3 ohm,
       while Re{Zs_opt} of Q1 at J_C,opt within 2.5 mA is about 120 ohm. The
       best S11 over L_B of 0.5 to 2 nH is then -5.7 dB.
     - high
     - The matcher sizes two forms and keeps the better one at slow_hot. One
       is the L-match at the lower density where Re{Zs_opt} falls to 40.3 ohm
       within the budget (about 29 emitters). The other is the pi form with a
       shunt C_b at the Q1 base at J_C,opt. Both are tabled.
     - built. ``make size`` sizes and refines both forms with five Q2 and
       Q3 sizes each and keeps one (Section 7, ``doc/noise_match.rst``).
       ``design-sopt-s11-*`` and ``design-sopt-equations-*`` simulate the
       first stage of each form at 2.0 and 1.2 mA and find S_opt within 0.1
       of conj(S11) and of the equations. The rows s11_db/schematic and
       nf_db/schematic of ``signoff run signoff/lna.toml`` hold the kept
       design
   * - **R2** The noise and power match is underdetermined. At a fixed
       density every npn13G2 parameter scales with the emitter count, so
       Ys_opt = conj(Y_in) fixes only the product of count and L_E, and a
       solver for both the real and imaginary parts would not converge.
     - medium
     - The emitter count is the current budget divided by the current per
       emitter at the density. L_E then sets Re{Y_in} = Re{Ys_opt}, and the
       input network closes the reactance.
     - built, with L_E set from the real parts of the impedances (Section
       7, D1). ``design-count-*`` holds the count against the budget at 2.0
       and 1.2 mA, and ``design-sopt-s11-*`` holds S_opt within 0.1 of
       conj(S11) at both
   * - **R3** Q1 is unstable below the band. Its shunt L_1 load is inductive
       there, so the input resistance seen through C_mu goes negative. The
       first stage alone at fast_cold gives mu_min of -0.92 at 6.3 GHz, and
       still -0.24 with 10 ohm in series with L_1.
     - high
     - R_d in series with the L_1 bypass capacitor lowers the Q of L_1 below
       the band, and a resistive path sets the loss at low frequency. The
       stability bench is run on the schematic at fast_cold before layout,
       with a target mu of 1.05.
     - built. R_d and the 4 pF bypass de-Q L_1, and a 1 kohm DC return at
       the output pad keeps mu above 1 far below the band (Section 7, L7).
       ``lna-stab-fast-cold`` runs ``signoff sim signoff/lna.toml stab
       --schematic --corner fast_cold`` and prints mu_min and its frequency
   * - **R4** The disabled current exceeds the 10 uA row. With ``en`` low a
       cascode base divider still draws VDD / R_upper. A divider stiff enough
       for the base current of Q3 at slow_hot, with 0.7 V of headroom at
       2.25 V, draws at least 23 uA.
     - high
     - The base of Q3 is fed from a V_BE-referenced stack that the reference
       supplies, so it stops with the reference. No divider or ladder conducts
       with ``en`` low.
     - built. ``wake.sp`` prints idd_off_ua, held to the off_current_ua row
       at the three corners on the schematic (Section 8), and
       ``lna-vce-cascode-*`` holds V_CE of Q2 at 2.25 V
   * - **R5** A fixed cascode divider ratio has no window. Holding V_CE3 at
       1.6 V at 2.5 V and fast_cold leaves V_CE2 only 22 mV above 0.7 V at
       2.25 V and fast_cold, and at slow and cold V_CE3 reaches 1.61 V.
     - medium
     - V_B3 comes from the V_BE stack with an rppd segment, so it tracks
       V_BE3. This is the fix of R4.
     - built in ``stelix/design/bias.tcl``. signoff holds vce_max_v at 2.5
       V through its schematic item, and ``lna-vce-cascode-*`` holds V_CE
       of Q2 and Q3 at 2.25 V at the three corners. The crossings and 2.75 V at every
       corner are not run here (Section 7, L1)
   * - **R6** The supply current leaves the 6 mA row at the fast and hot
       crossing. A PTAT reference with rppd at bcs scales the current by 1.31
       there, so 4.6 mA at tt becomes 6.03 mA, and one trim step up gives
       6.5 mA. The bias alone needs about 0.5 mA rather than 0.4 mA.
     - high
     - The tt budget is 4.4 mA including 0.5 mA of bias, and the default trim
       is the middle code (01). The reference slope may lie between PTAT and
       flat, with the cost carried in the gain budget. If the fast and hot
       crossing still fails, it stays a listed row.
     - not built yet (corners study with sp.sp at ff, bcs and 85 C at 2.25,
       2.5 and 2.75 V, and trim.sp at the same points)
   * - **R7** The gain margin at slow_hot is gone. f_T falls from about 154
       to 120 GHz (about -2.1 dB in stage 1), the g_m of Q2 falls as I/T
       (-0.9 dB) and the spiral resistance rises by about 23 % at 85 C. A
       21 dB design target leaves 18.0 dB before any loss.
     - medium
     - The targets are 23 dB at tt on the schematic and 19 dB at slow_hot
       extracted. The gain budget is written per stage, Q2 may run at a
       higher density, and the spiral model carries the temperature
       coefficient of the metal.
     - partly built. The spiral model carries the kit's coefficients, 3800
       ppm/K for TopMetal2 and 3700 ppm/K for TopMetal1, so a one-turn spiral
       has 22.0 % more resistance at 85 C (tests ``model-temperature-tcl``
       and ``model-temperature-ngspice``), and the spiral cells hold their Q
       rows at slow_hot in ``signoff run signoff/primitives.toml``. sp.sp at
       slow_hot on the LNA schematic is built, and signoff holds s21_db and
       s21_low_supply_db there through their schematic items, with the
       spirals at 85 C
   * - **R8** Extracted spirals cannot be simulated. The kit LVS deck writes
       each spiral as an unprefixed three-node ``inductor`` line that ngspice
       rejects. It forms the device only from the full set of recognition
       layers, and it compares w, s and d but not nr_r.
     - medium
     - The extraction script rewrites each line as
       ``X<name> LA LB inductor2 w= s= d= nr_r=``, and the spiral generator
       draws every recognition layer.
     - built. ``spiral-deck-*`` runs the deck net-only on the 1-, 2- and
       3-turn cells and checks w, s, d and nr_r. ``pex-deck-*`` holds the
       rewrite and refuses garbled, short or unknown deck lines.
       ``spiral-extract-*`` simulates the rewritten netlist with
       ``models/inductor2.lib`` in ngspice. The deck's third, substrate node
       is kept (Section 5), so the line reads
       ``X<name> LA LB sub inductor2 w= s= d= nr_r= cpar=0``. signoff's lvs
       compares nr_r, which the planted fault ``spiral_extra_turn`` shows
   * - **R9** The extracted netlist holds too little capacitance. Without the
       spiral bodies, kpex gives 0.3 to 0.45 of the capacitance that Magic
       reports, because Magic counts the four spirals as 150 to 250 fF of
       TopMetal2 wiring. signoff needs at least half for an own extracted
       netlist.
     - medium
     - The capacitors of the spiral model are written into the extracted
       netlist as elements, and the model used there runs with ``cpar=0`` to
       avoid counting them twice.
     - built for the spiral cells. signoff's pex check refuses an own
       netlist under half of Magic's capacitance, and it passes on the
       three spiral cells with 18.7, 51.9 and 69.2 fF in
       ``signoff run signoff/primitives.toml``. The LNA is not built yet
   * - **R10** The noise figure is referred to the wrong temperature.
       Converting .noise with 4kTR at the corner temperature reads 0.54 dB
       high at 85 C for a 2.5 dB LNA and counts the noise of the load.
       Dividing by 4kTR at the corner reads 0.4 dB low.
     - medium
     - The source resistor runs at 290 K (``temp=16.85``), the load is
       ``noisy=0``, and the output noise is divided by the gain and by
       4k x 290 x 50.
     - built, with both terminations noiseless and the source's 4k x 290 x
       50 added in the control script, because ngspice 45 adds the model's
       tnom to a resistor's instance temp= in its noise (Section 7, D6).
       ``lnabench-noise-290k-*`` reads 3.01 dB for a 3 dB pad at 290 K at the
       three corners, and ``lnabench-noise-corner-*`` reads 1 + (L - 1) T /
       290 for a pad at the corner temperature
   * - **R11** The emitter_length fault cannot fail. NF_min moves only from
       0.58 to 0.67 dB over a 4:1 density range and halving Q1 gives about
       2.2 dB NF, so nf_db passes. If the patch acts before the matcher, the
       match is redone and S11 passes too. signoff takes one check and item
       per entry.
     - medium
     - The patch halves the count of Q1 in the committed sizing file only,
       ``make lna`` never reruns the sizing, and the entry names the single
       item spec:s11_db.
     - partly built. ``lna-q1-halved`` writes a copy of the netlist with Q1's
       count halved in the sizes alone and finds s11_max_db above -10 dB. The
       fault entry comes with the layout

The first design review also left the CI time budget, the spiral area, the wake
timing and the guard-ring rule deck unmeasured. These are budgets rather than
findings and are not tabled here.

3 Cases of the second review
============================

The second review of the architecture raised five further cases. Each was
checked against the architecture and the specification, and all five hold for
the architecture as written. The arithmetic of S1 and S2 was redone for this
document. Nothing else was simulated, because none of the blocks involved is
built. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - finding
     - severity
     - fix or reason for none
     - covering test or run
   * - **S1** The extracted netlist has no wire inductance, because kpex
       gives wiring R and C only. At 17.35 GHz an RF wire rivals L_E (about
       24 pH). With the closed form of Ruehli and Grover for a rectangular
       bar, L = (mu0 l / 2 pi) [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l], a
       TopMetal2 wire 10 um wide and 3 um thick has 26.0 pH (2.83 ohm at
       17.35 GHz) at 50 um and 65.3 pH (7.11 ohm) at 100 um. These figures
       come from the closed form, not a field solver. In the emitter path
       26 pH adds about 14 ohm to Re{Z_in} at an f_T of 87 GHz. The case
       holds.
     - high
     - The partial self and mutual inductance of every RF wire and its ground
       return is computed with the Greenhouse code of the spiral model and
       added to the extracted netlist in series with the kpex resistance.
       L_E and the matches are sized with the wire inductance included. The
       closed form assumes uniform current, so at 17.35 GHz it reads slightly
       high.
     - partly built. ``model-hand-bar`` holds the bar code at 26.0 pH for
       50 by 10 um and ``model-hand-split-bar`` holds the Greenhouse sum of a
       bar cut in two. Wire inductance in the extracted LNA and sp.sp,
       noise.sp and stab.sp on it are not built yet
   * - **S2** V_CE exceeds 1.6 V at 2.75 V and -40 C. With a PTAT reference
       and matched rppd the stack and R_f1 drops scale with absolute
       temperature, which gives V_CE3 = 1.78 V and V_CE1 = 1.82 V at that
       point (Section 4). The crossings study runs 2.75 V only when fast and
       hot, where V_CE is lowest, and no row covers the point. The case
       holds.
     - high
     - The stack and R_f1 drops must be flat enough over temperature to keep
       every V_CE at or below 1.6 V from 2.25 to 2.75 V. At the present drops
       this allows at most 0.36 of the PTAT slope for the stack and 0.19 for
       R_f1 (1190 and 620 ppm/K), unless the drops at 27 C are lowered. The
       point 2.75 V, -40 C is added to the crossings study.
     - partly built. The row vce_max_high_supply_v runs sp.sp at 2.75 V at
       the three corners. The R_f1 drop is still PTAT, so V_CE1 at tt was
       lowered from 1.2 to 1.06 V (R_f1 of 720 ohm), which keeps Q1 at
       1.568 V at fast_cold and 2.75 V and leaves it at 0.58 V at slow_hot
       and 2.25 V. A drop flat over temperature and 2.75 V at -40 C in the
       crossings study are not built yet
   * - **S3** A reference that never starts can pass wake_ns. The row
       measures settling against the final value of the supply current, and
       the off state is a stable final value, so a dead reference settles at
       once. The operating point of sp.sp need not show it, because the DC
       solution can reach the on state while a transient from the off state
       stays off. The case holds.
     - medium
     - wake_ns is measured against the supply current of the enabled
       operating point and fails when that current is never reached. wake.sp
       is run at slow, -40 C and 2.25 V in the crossings study.
     - built. ``wake.sp`` measures against the enabled operating point and
       prints no wake_ns when the run ends outside 1 % or that point draws
       under 1 mA. ``wake-no-startup`` runs a copy without the injector at
       slow_hot, -40 C and 2.25 V and finds no wake_ns; the ``wake-lines-*``
       cases hold the measure (Section 8)
   * - **S4** mu at the two ports can pass while the LNA oscillates between
       its stages. The mu test assumes that the LNA has no growing internal
       mode with 50 ohm at both ports, so a loop through the bias, supply or
       ground return is not seen. The case holds.
     - high
     - At each corner a transient of the enabled LNA with 50 ohm ports and a
       step of at most 1 ps (16 steps per 60 GHz period) receives small kicks
       at the Q1 collector and the Q3 base. The ringing must decay within the
       10 ns run.
     - built on the schematic. ``kick.sp`` is the row ringing_decay at tt,
       slow_hot and fast_cold. ``kick-fault-negative-r`` adds a negative
       conductance at the Q1 collector to a copy and reads a ring ratio
       above 1, and ``kick-hand-tank`` holds the measure against RLC tanks. The
       first run found no ringing but a 6 ns return of the 3 pF Q3 base
       bypass, so the bypass is now 1 pF. The extracted netlist waits for
       the layout
   * - **S5** The enable and trim register exists only as Verilog. The kit
       standard cells run at 1.2 V while the MOS devices of the LNA run at
       2.5 V, so a 1.2 V high leaves a 2.5 V sg13_hv inverter with both
       devices conducting, against the 10 uA off row. The state of the
       register at power-up is undefined. The case holds.
     - high
     - The pins are static, each with an input stage of sg13_hv devices that
       reads 1.2 V and 2.5 V logic and a pull-down, so that an open pin reads
       low, and the internal trim code is the pin code XOR 01. The tile's
       register ``blocks/lna/control.v`` resets to ``en`` low and pins 00 and
       drives the pins in the benches through d_cosim at 1.2 V levels.
     - built as the architecture now has it: static pins with input stages
       inside ``lna`` and the register outside it (Section 8).
       ``wake-pins-off-*`` holds the off current with each pin low, open, at
       1.2 V and at 2.5 V, ``wake-raw-trim-pins`` shows that the off row
       catches 2.5 V gates on the pins, ``control-*`` run the register under
       Icarus and the rows input_low_v and input_high_v hold the input
       levels. LVS of ``lna`` waits
       for its layout

4 V_CE over temperature with a PTAT reference
=============================================

The drops of S2 at 27 C are 1.25 V across the cascode stack and 1.2 V
across R_f1, and both scale as T / 300.15 K. V_CE3 is the supply less the stack
drop, and V_CE1 is the supply less the R_f1 drop. The resulting voltages are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - temperature
     - stack drop
     - R_f1 drop
     - V_CE3 at 2.75 V
     - V_CE1 at 2.75 V
     - V_CE1 at 2.5 V
   * - -40 C
     - 0.971 V
     - 0.932 V
     - 1.779 V
     - 1.818 V
     - 1.568 V
   * - 27 C
     - 1.250 V
     - 1.200 V
     - 1.500 V
     - 1.550 V
     - 1.300 V
   * - 85 C
     - 1.492 V
     - 1.432 V
     - 1.258 V
     - 1.318 V
     - 1.068 V

Note that at fast_cold and 2.5 V, a binding corner, V_CE1 sits only 32 mV
under the limit. At 85 C and 2.25 V, V_CE3 is 0.758 V, which keeps the 0.7 V
headroom of the cascode.

5 Changes made while building the spiral
=========================================

The spiral was built with three departures from the plan. The model
subcircuit is ``inductor2 LA LB sub``, because the kit's deck extracts the
device with a substrate terminal and signoff matches it only against a
three-node schematic line, so the schematic, the netlist of extract/pex.tcl and
the model all keep it and the model's shunt network returns to ``sub``. Each
spiral cell holds a ptap ring with port ``sub``, so that this terminal is a
tied net in a lone cell. KLayout-PEX 0.6.12 stops on the inductor layers, so
it runs on a copy without the metal under each marker, and the spiral joins
the wiring at a label placed where each device pin leaves its marker.

One fresh reviewer then read these changes against the plan and worked its
cases with the Greenhouse code, ngspice and kpex. Its findings are listed
below. V3, V4 and V6 are fixed in the spiral. The others bind the LNA layout
and extraction, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - finding
     - severity
     - fix or reason for none
     - covering test or run
   * - **V1** Flat runs join every label on a net. A top cell with the
       two-turn spiral and labels in, out and gnd gives deck nets LA|in,
       LB|out and gnd|sub, and pex.tcl stops because the top cell has no
       port in. Two spirals give deck nets LA and LA$1 while kpex gives
       LA|spiral1_LA and LA|spiral2_LA, and pex.tcl finds no terminal for
       the second. kpex also merges like-named labels, which took a 100 um
       TopMetal2 wire from about 0.28 to 0.0069 ohm.
     - high
     - Not fixed here, because only lone spiral cells are extracted so far.
       The LNA extraction must drop subcell port texts from both flat copies,
       split deck net names on | and bind each deck spiral to its marker by
       position.
     - not built yet (tcltest running pex.tcl on a top cell with two
       spirals, labelled ports and a labelled ground strap, which must write
       a netlist and keep the wire's resistance). Listed under
       ``lna:pex:*``
   * - **V2** kpex in mode RC stops on every npn13G2, which has no
       resistance layer for the emitter window (33/0), and pex.tcl has no
       rule for any deck device but the inductor. Mode CC runs but has no
       resistors, so the wire inductance of S1 has no node to go on.
     - high
     - Not fixed here. The LNA extraction must clear 33/0 in the clipped copy
       (kpex RC then ran on the Nx 1 pair with 680 elements), add a labelled
       pin at each HBT terminal, and give pex.tcl rules for npn13G2,
       cap_cmim, rppd and the sg13_hv MOS.
     - not built yet (tcltest running pex.tcl on a cell with one pair and
       one spiral, with resistors on the emitter net). Listed under
       ``lna:pex:*``
   * - **V3** The closed ptap ring around each spiral was a shorted turn. The
       two-turn cell couples with k = 0.19 to a ring of 487 pH and 46.8 ohm,
       which took its Q at 17.35 GHz from 15.8 to 12.1, and the three-turn
       cell lost 34 %. Neither the model nor kpex sees this loss.
     - high
     - The ring is cut by 2 um in the middle of its top side, away from the
       leads (``stelix::guard_ring`` takes a gap). Any ground loop around a
       spiral in the LNA floorplan must be cut the same way.
     - ``spiral-ring-open-*`` finds no hole in the merged Activ and Metal1
       of each spiral cell, and signoff's drc and lvs pass with the cut
   * - **V4** C_ox was a parallel-plate figure with no fringe. At 11 um
       above the silicon the fringe is most of the capacitance, and kpex on
       the bare coils gave 3.4 to 5.9 times more. With kpex's figure the
       three-turn cell reads L_eff 1281 pH, Q 15.8 and a self-resonance near
       52 GHz, and the error was hidden because the extracted netlist carries
       the model's capacitance.
     - high
     - The coil is taken as one octagonal annulus, and it and the leads take
       the line formula of Sakurai and Tamaru (Simple Formulas for Two- and
       Three-Dimensional Capacitances). The model's two C_ox now lie at
       1.13, 0.96 and 0.90 of kpex on the three cells.
     - ``spiral-oxide-kpex-*`` holds the model within 20 % of kpex in mode
       CC on each bare coil, then the spiral rows in
       ``signoff run signoff/primitives.toml``
   * - **V5** The least-d rule and the fixed 10 um lead set a floor of about
       10 pH per um of w on a one-turn spiral (28.1 pH at Q 5.5 for w 2 at
       d 14.9 um), so the 24 pH L_E of S1 cannot be drawn, and an L_E of
       74 pH less 26 pH of feed leaves 48 pH, which only w 4 um or less
       reaches.
     - medium
     - The lead stays fixed, because the kit's deck does not measure it and
       the model must know it from w, s, d and nr_r alone. The sizing must
       stop with a named error when L_E less the feed inductance falls under
       the floor at the chosen w, and must not clamp d.
     - not built yet (tcltest that the sizing refuses an L_E under the
       floor). Listed under ``stelix:design:matching``
   * - **V6** The one-pole ladder was exact only at its fit points, 1 and
       17.35 GHz. At 6.3 GHz, where R3 found mu of -0.92, R read 12 to 19 %
       above the skin law, which makes stability_mu look better than it is.
       At 60 GHz it read 27 to 35 % low.
     - medium
     - The ladder has two R-L sections with corners at 2 and 30 GHz, fitted
       exactly at 6.3 and 17.35 GHz by a linear solve, with the series L set
       to give the current-sheet L at 17.35 GHz.
     - ``model-ladder-law`` holds R within 5 % of the skin law at 1, 3, 10,
       30 and 60 GHz, ``model-ladder-fit`` at the fit points and
       ``model-ladder-inductance`` the L at 17.35 GHz
   * - **V7** No extraction holds the magnetic coupling between a spiral and
       the wires near it. A 100 um TopMetal2 wire 27 um from a one-turn coil
       of 50 pH couples 2.9 pH, and if it is the emitter feed or return of
       L_E, L_E moves by about 11 % and R_in by 4.5 ohm.
     - medium
     - Not fixed here. The wire code of S1 must take the spiral's segments
       (``stelix::spiral_segments``) into the Greenhouse sum of the wires of
       the same current loop, or L_E's feed and return must keep one coil
       diameter away.
     - not built yet (tcltest comparing the S1 wire code on an L_E with a
       parallel return against the Greenhouse sum of the whole loop).
       Listed under ``lna:pex:*``
   * - **V8** At w 5 um the via arrays carry much of the DC loss. A w by w
       landing holds 2 by 2 TopVia2 at 1.1 ohm each, 1.1 of the 2.24 ohm
       r_dc of the two-turn cell. From w 5.82 um a landing holds 3 by 3.
     - low
     - None in the generator. The sizing should prefer a w just over
       5.82 um for multi-turn spirals.
     - not built yet (table of Q against w at fixed L in
       ``doc/noise_match.rst``)
   * - **V9** The cell's ports lie w + 1 um beyond the marker edge, where the
       model ends. The two stubs add about 1.5 pH at w 4 um, 3 % of a 50 pH
       L_E, which neither the model nor kpex carries.
     - low
     - The lead inductance of the floorplan (S1) must be measured from the
       marker edge, not from the cell's port labels.
     - not built yet (S1 wire test on one drawn L_E cell)

The reviewer also found that these cases hold. The exit via of the underpass
is counted once. The deck measures bodies drawn at the least d exactly.
Foreign TopMetal1 under a marker makes lvs fail rather than open the netlist
unseen. Two spirals 50 um apart couple with k of 0.005. R_sub adds under
0.01 dB of noise, and the temperature scaling of the metal errs on the safe
side. The three-node model changes no bench, provided that ``sub`` is the
LNA's ground net.

6 Changes made while building the mirror, capacitor array, ladder and pad
===========================================================================

The four remaining primitives were built with these departures from the
plan. The plan joins the top plates of ``cmim_array`` on Metal5, but the
kit's cmim places the MIM top plate under TopMetal1 (through Vmim) and the
bottom plate on Metal5, so the top plates are joined on TopMetal1, with
TopMetal2 risers over the dummy ring, and every bottom plate lies on one
Metal5 sheet. The array is split into two sub-arrays ``a`` and ``b`` in
A B B A columns around a common ``bot``, so that a matched ratio can be
measured, and a single capacitor joins ``a`` and ``b`` one level up. The
mirror's ports are ``ref``, ``out``, ``e`` and ``sub``, with the reference
diode-connected in the cell. The ladder's taps are a list of joints counted
from ``b``. The pads hold no device, so signoff's lvs refuses them, as it
refuses the lone guard ring, and a probe test stands in.

One fresh reviewer read these choices against the plan before they were
merged, and worked its cases with ngspice on the kit's models, a 2D field
solve of the pad edge and the kit's DRC and density decks. Its findings F1
to F8 are listed below, with P1 and C1, which were found while the pad and
the array were built. C1 and F6 are fixed in the array. The others bind the
LNA's sizing and bias, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - finding
     - severity
     - fix or reason for none
     - covering test or run
   * - **F1** A mirror whose outputs are separate devices cannot bias Q1 or
       Q2, because the plan makes the RF device itself the mirror output,
       fed through rppd at its base. That needs a ratio near 15 and a base
       port apart from the reference collector. beta of npn13G2 runs 820 at
       tt, 324 at slow_hot and 2940 at fast_cold, so two Nx 1 diodes
       feeding 3 x Nx 10 at V_CE 1.3 V through 5 kohm give I_C1 / (15 I_ref)
       of 0.743, 0.589 and 0.903, a spread of 1.53 against the x 1.31 of
       the budget (1 kohm: 0.933, 0.845, 0.997).
     - high
     - Not fixed here. The mirror cell serves the reference and the
       cascode stack. The LNA's sizing must add a reference-only row (c, b
       and e apart) and choose a base feed and helper that hold the bias
       over the beta range, with the reference V_CE near that of Q1.
     - not built yet (a bias bench driving a stand-in for Q1 at three
       corners within 5 %, and a 40-seed row). Listed under
       ``stelix:design:noise_match``
   * - **F2** cap_cmim has 55 mohm in series and no inductance, and Magic's
       extraction adds none, so an RF-path capacitor signs off at its low-
       frequency value. The kit's cap_rfcmim of 25 x 25 um reads 941.5 fF
       at 0.1 GHz and 1179 fF at 17.35 GHz (Q 16), 12 x 12 um reads 3.2 %
       high, and 50 x 50 um is past its self-resonance.
     - high
     - Not fixed here. ``cmim_array`` stays for bypass and ratio use. C_in,
       C_1, C_2A and C_2B must be drawn as kit rfcmim devices or carry their
       series inductance in the sizing and the extracted netlist.
     - not built yet (a row on the effective capacitance at 17.35 GHz of
       each RF-path capacitor against cap_rfcmim of the same area, within
       5 %). Listed under ``stelix:design:matching``
   * - **F3** A tool: row on the bare pads can never pass a release, since a
       pending item fails at ``--release``. signoff refuses a device-less
       analog schematic on purpose.
     - medium
     - The pads stay in ``signoff/primitives.toml`` with a tool: row and the
       probe test, as the lone ring does. The row is closed when the input
       shunt arm (pad and its cap_cmim top-up), which holds a device, is
       signed off as a cell of the LNA.
     - ``pad-probe-*``; listed under ``primitives:lvs:stx_pad_*``
   * - **F4** The kit draws the area of every npn13G2 instance with a
       10 % one-sigma spread, whatever Nx. The mirror cells read 0.104 for
       ratio 1 at Nx 1 and 0.078 for ratio 4 at Nx 2 in the reviewer's 40-seed
       runs (model 0.10 and 0.079). A two-instance reference against 3 x Nx 10 puts
       about 9.1 % on I_C1, which mc_yield must carry.
     - medium
     - The mirror's sigma rows are the model value x 1.35. The LNA's sizing
       must spread the emitters over more instances of smaller Nx (four
       reference instances against 6 x Nx 5 give about 6.5 %).
     - ``mirror_*_ratio_sigma`` in ``signoff run signoff/primitives.toml``;
       ``mc.sp`` at 2.25 V is the row mc_yield over 40 samples, and a run of
       300 samples is tabled in ``doc/lna_mc.rst``. The reference and mirror
       devices are still single instances
   * - **F5** The trim ladder's steps are uneven. One 2 x 10 um segment is
       1327 ohm, 35 ohm of it head resistance. Taps 13, 14 and 15 of 16
       give ideal steps of 6.7, 7.1 and 7.7 %, and with a 10 / 0.45 um
       sg13_hv switch (182 ohm at tt, 242 ohm at slow_hot, 130 ohm at
       fast_cold) 5.8, 7.0 and 7.6 %. The 21.2 kohm ladder also suits a
       V_BE / R current near 40 uA, not a Delta V_BE one.
     - medium
     - The ladder cell stays as a primitive. The reference design must size
       the segments and tap places and pass every code through one equal
       switch, so that its resistance is a common offset.
     - built. ``trim.sp`` gives steps of 5.30 to 6.56 % of the code 1
       supply current at the three corners, and the project's trim rows,
       judged by signoff, hold 4 to 8 % a step (Section 8)
   * - **F6** A ratio row held to a tenth of the mismatch would fail on
       routing alone: a TopMetal2 crossing of 2 x 12 um on b adds about
       1.4 fF (0.23 % of 600 fF), against a 40-seed ratio sigma of 0.072 %.
     - low
     - Fixed with C1. The nominal windows come from the residual asymmetry
       of the risers (0.34 fF at bcs).
     - ``cmim_w7_ratio`` and ``cmim_w10_ratio``
   * - **C1** With plain A B B A columns only a's outer columns face the
       dummy ring, and the extracted C_a exceeded C_b by about 2 fF (7 um
       units) and 8 fF (10 um units), in signoff runs of the two array
       cells alone while the array was built (configuration not committed).
     - medium
     - A TopMetal1 shield on bot runs in every column gap beside an active
       column, and neighbouring risers keep 8.5 um apart. The extracted
       difference is under 0.08 fF in both cells in ``signoff run
       signoff/primitives.toml`` as ``make`` ran it on 2026-12-22.
     - ``cmim_w7_ratio`` and ``cmim_w10_ratio`` at three corners
   * - **F7** The mirror's ratio moves by 0.985 to 1.018 over corners,
       current and V_CE, and self-heating adds 1.4 to 1.8 % at 1.3 V.
     - low
     - The mirror's hand figure carries base current, Early effect and the
       outputs' own heating from the kit card (``stelix::mirror_estimate``),
       and each window is its span over the corners widened by 0.005.
     - ``mirror-estimate-*`` against a simulation; the mirror rows
   * - **F8** The Metal5 bottom plate adds 7.1 aF/um2 and 27.5 aF/um of
       perimeter to the substrate, about 1.2 % of a 12 um unit, and a
       dummy ring on bot about doubles it.
     - low
     - The LNA puts each bottom plate on the quieter node: ground for the
       bypass and shunt capacitors, the pad side of C_in, the Q1 collector
       side of C_1 and the output node for the series member of the output
       match.
     - not built yet (the LNA schematic and layout)
   * - **P1** The pad formula (plate term of Sakurai and Tamaru and the
       fringe of four edges in one dielectric) reads 24.84, 39.99 and
       35.92 fF for the three pads, about 17 % above KLayout-PEX (21.14,
       34.13, 30.67 fF, run as the test ``pad-kpex-*`` runs it) and Magic
       (21.23, 34.26, 30.67 fF, ``signoff run signoff/primitives.toml`` as
       ``make`` ran it on 2026-12-22). The kit's stack has air 3.4 um above
       the underside of TopMetal2, which the formula does not see. The
       reviewer's 2D field solve gave 21.8, 35.1 and 31.7 fF.
     - medium
     - The formula is kept as the independent estimate, and each pad row
       holds the extraction within 11.6 fF of it. The top-up of the input
       pad must be sized from the extracted capacitance, or a 90 fF shunt
       arm comes out 4 to 6 fF low.
     - ``pad-kpex-*`` and the pad rows. Listed under
       ``stelix:design:matching``

The reviewer also found these cases sound. The plan's Metal5 joint of the
top plates could be made only through TopVia1 islands among the bottom
plates. signoff's lvs drops a device whose first three nets coincide, which
covers the dummies of the mirror, the array and the ladder, and a dummy
whose tie breaks shows as an extra device. Merging the series segments
between unlabelled joints hides no bypassed segment, because 13 merged
segments change L by 7.7 % against a 1 % tolerance. Each ladder segment
carries its own heads, so the tap ratios stay exact. Magic's pad
capacitance is within 3 % of the field solve. The unshielded pad's
substrate costs about 0.031 dB of NF at 17.35 GHz, since the 50 ohm cm
substrate relaxes at 3.0 GHz. The kit's density deck does not flag solid
80 um plates of TopMetal2 and Metal1.

Three facts of the kit were found on the way and need no change here. The
kit's rppd mismatch draws its nsmm factors as gauss(1, 1), so each sample
is shifted by one sigma, which leaves the ratios alone and moves the mean
resistance of the 8-segment ladder by 0.48 % over 300 samples. Magic reads
the kit's nofill layers as obstructions and then leaves out the fringe of
the metal beside them, by 1.5 to 31 % on the pads. ``sg13g2_typ.itf``
lists ``oxTopMetal2`` twice.

7 Changes made while sizing the LNA
===================================

The sizing steps and the schematic depart from the plan in these ways. Each
is described with its reasons in ``doc/noise_match.rst``.

- **D1** L_E is set so that the real part of the input impedance equals that
  of Zs_opt. Equal real parts of the admittances have no root for npn13G2,
  because Re{Y_in} peaks under G_s,opt (2.56 mS at best against 3.49 mS for
  10 emitters at 0.2 mA an emitter).
- **D2** The equations hold Y_in with the collector shorted. On the
  schematic the resonant interstage load moves Q1's input through C_mu and
  left \|S11\| between 0.63 and 0.89 before refinement, so each candidate is refined on the schematic at tt
  by a Nelder-Mead search over the spiral diameters and capacitor sides.
- **D3** Q2's input is more capacitive than a conjugate shunt-L, series-C
  match allows, so C_1 starts as a DC block and L_1 resonates the collector
  node.
- **D4** An rppd R_2 across L_2 sets the Q3 collector resistance to 250 ohm
  (output match Q of 2), and a 1 kohm rppd returns the output pad to ground.
- **D5** RF-path capacitors are cap_rfcmim from 7 to 75 um sides and
  cap_cmim below, where the series inductance moves C by under 1 %. The
  input's 90 fF is one cap_rfcmim in the schematic, because the pad metal
  has no schematic device. The top-up is sized from the extracted pad when
  the layout is drawn (P1).
- **D6** noise.sp makes both terminations noiseless and adds the source's
  4k x 290 x 50 in the control script, because ngspice 45 adds the model's
  tnom to a resistor's instance temp= in its noise, so temp=16.85 reads 317 K.
- **D7** Of the candidates, one whose S21 at slow_hot on the schematic
  reaches 21 dB beats one that does not, and of two that reach it the lower
  NF at tt wins.

One fresh reviewer read these changes against the plan before the last
``make size`` run and worked its cases with about 150 short ngspice runs on
the netlist of the run before, which lacked the fixes of L2, L3, L4 and L8.
Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 8 28 24

   * - finding and failing case
     - severity
     - fix or reason for none
     - test or run
   * - **L1** Q1's V_CE passes 1.6 V at 2.75 V and -40 C for every process:
       1.619 V (tt), 1.637 V (ss, wcs) and 1.605 V (fast_cold), so
       vce_max_high_supply_v misses at fast_cold. The I1 x 650 ohm drop
       across R_f1 is PTAT, and VDD reaches the collector one to one.
     - high
     - Not fixed here. The row belongs to the next schematic issue, whose
       fix is a collector feed that neither follows VDD nor drops a PTAT
       voltage. Listed under ``lna:spec:vce_max_high_supply_v/schematic``
       with its figure
     - item vce_max_high_supply_v/schematic of ``signoff run
       signoff/lna.toml``
   * - **L2** The refinement and the choice took NF from ngspice's
       noise-enabled .sp, which read 2.40 dB on the LNA at tt against 1.79
       dB from .noise. This record first said that the two disagree on
       networks with resistors (a 3 dB pad read 4.77 dB in .sp). That is
       wrong. .sp refers NF to the circuit temperature T, and
       F290 = 1 + (F_sp - 1) T / 290 reproduces .noise (T6, Section 10). The
       deck that gave 2.40 and 4.77 dB was not kept, so their cause is not
       known.
     - high
     - The refinement and the choice take NF from .noise, as noise.sp does.
       The J_C,opt sweep keeps .sp's NF_min of the bare device and refers it
       to 290 K by that formula, which ``jcopt-nf-*`` holds against .noise
       with a source at Z_opt
     - ``lna-tune-nf-noise-bench`` holds the refinement's NF against
       noise.sp within 0.05 dB, ``jcopt-nf-hot`` the sweep's NF_min at 85
       C within 0.05 dB, and ``spnoise-*`` the formula (T6)
   * - **L3** The interstage was tuned below the band. S21 peaked at 14.05
       GHz (tt), 13.45 GHz (slow_hot) and 14.65 GHz (fast_cold), so the band
       sat on a slope of about 1.4 dB/GHz.
     - medium
     - The refinement adds a penalty for S21 at 15.5 or 19.2 GHz above its
       band-centre value
     - ``lna-s21-peak-in-band``
   * - **L4** L_E sat at the refinement's clamp, the least diameter of its
       w 10 um turn (110 pH against 208 pH from the equations). With L_E a
       wire S11 still read -13.9 dB at tt while mu fell to -1.68, so a
       shorted_le_design fault aimed at s11_db would not fail.
     - medium
     - The refinement refuses a spiral under its least diameter instead of
       clamping it, and L_E is drawn 3 to 6 um wide so that its one-turn
       floor lies well under it. The shorted_le_design fault must be aimed at
       the row that its patched run fails, which is written into the reason
       of ``stelix:fault:shorted_le``
     - ``lna-tune-least-diameter`` and ``lna-tune-inside-least-diameter``
   * - **L5** The supply current is 4.66 mA at tt against the 4.4 mA budget,
       and 6.04 mA (2.25 V) and 6.28 mA (2.75 V) at the fast and hot
       crossing (ff, bcs, 85 C). Q2 draws 2.06 mA against 1.9 mA, because its
       V_CE and heating differ from the bias tuning's stand-in.
     - medium
     - Not fixed here. The crossing belongs to the corners study, whose row
       ``stelix:study:crossings`` now names it
     - corners study, sp.sp at ff, bcs and 85 C
   * - **L6** The 2.5 kohm R_b1 feed costs 0.14 dB of NF at tt and 0.15 dB at
       slow_hot.
     - low
     - None. The NF row keeps more than 1.5 dB of margin at every corner
     - noise.sp on a copy with R_b1 noiseless
   * - **L7** mu_min is set by the output return alone: 1.10 flat from 0.1 to
       5 GHz, equal to 1/\|S22\| there. Without it mu is 1.00000 below 5 GHz
       at the three corners, so the row passed or failed on rounding.
     - low
     - The return stays. A loop inside the LNA that the ports cannot see is
       the kick bench's to find (S4). Since the sweep reaches 120 GHz the
       least mu lies at its end, and the least below 10 GHz is printed
       apart (T3)
     - ``lna-stab-fast-cold``; ``kick.sp`` at the three corners (S4)
   * - **L8** C_1 was one cap_rfcmim of 78.08 um, outside the model's 7 to
       75 um, because the refinement scaled the side without redrawing.
     - low
     - The refinement draws each scaled capacitor again through
       ``stelix::mim_for``, which splits it into equal units in range
     - ``lna-rfcmim-range``

The reviewer also found these cases sound on the earlier netlist. Every
binding row held on the schematic at 2.5 V and the three corners, and S21 at
2.25 V read 20.58 dB at slow_hot. A source pull with .noise put NF_min 0.11
to 0.14 dB under the 50 ohm NF, the cost of the S11 compromise. S11 stayed
under -10 dB from 14.35 to 23.2 GHz at tt. The bias HBTs stayed at or under
1.46 V in every crossing run, and Q2 and Q3 kept at least 1.01 V at 2.25 V.
Q1 at 5 of 11 instances read S11 of -6.98 dB at tt, so the emitter_length
fault fails s11_db as planned. The pad as one cap_rfcmim moved NF by 0.02 to
0.04 dB against an ideal 90 fF.

8 Enable, trim and the tile register
====================================

The enable and the trim were built with these departures from the plan.
They are described with their figures in ``doc/lna_control.rst``.

- **C1** Each pin has an input stage inside ``lna``. An NMOS receiver of
  4 / 0.45 um pulls its node low against a PMOS load of about 1 uA, so the
  trip point follows the NMOS threshold, and two inverters give the
  full-swing signal and its complement. Every former use of a raw pin now
  takes the internal signal.
- **C2** The trim stages' loads and pull-downs are switched by the internal
  enable, and a reset device holds each stage while disabled. The ``en``
  pull-down is always on. An open trim pin therefore floats while the LNA is
  disabled, which no state of the register gives.
- **C3** The off current of ``wake.sp`` is the greatest supply current of
  the four disabled register words 000 to 011, read in the transient before
  the enable edge, rather than that of the reset state alone.
- **C4** The trim and input-level rows of the project were first stretch
  rows in ``signoff/lna.toml``, held at every corner by the test suite,
  because the locked list then admitted only the rows of the specification
  to ``signoff/pending``. The locked list now holds ``lna:spec:trim_*`` and
  ``lna:spec:input_*``, so the rows gate on the schematic and their layout
  items are listed.

One fresh reviewer read the control design against the specification
before it was built, and worked its cases with about 25 short ngspice runs
on a copy of the netlist with the proposed input stages, and with a
register built by vlnggen. Its findings are listed below. The figures are
the reviewer's runs unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 40 8 28 24

   * - finding and failing case
     - severity
     - fix or reason for none
     - test or run
   * - **E1** An off current read in the reset state alone cannot see S5.
       The netlist before this work drew 0.41 nA at fast_cold with ``en``
       low and pins 00, but 202 uA with both trim pins at 1.2 V and 96 uA
       with pins 10.
     - high
     - ``wake.sp`` loads the disabled words 001, 010 and 011 after reset and
       prints the greatest of the four currents as idd_off_ua (C3). On the
       earlier netlist it reads 202.5 uA at fast_cold
       (``signoff sim signoff/lna.toml wake --schematic --corner fast_cold``)
     - ``wake-raw-trim-pins``, ``wake-off-*``, ``wake-pins-off-*``
   * - **E2** The pull-downs draw more than the stated 1 uA, and while
       disabled they draw it from the register. At 1.2 V a w 0.5 l 40 um
       device takes 2.0 uA at tt and 2.9 uA at fast_cold, -40 C.
     - medium
     - The pull-downs are w 0.5 l 80 um, 0.72 to 1.42 uA at 1.2 V over the
       corners at -40 and 85 C, and those of the trim pins are off while
       disabled (C2). With
       ``en`` low the pin sources then give at most 5e-8 uA. An open trim
       pin charged high discharges through its pull-down after the enable,
       which for 1 pF of pin takes 1 to 3 us, and gives a wrong code until
       then. No register state leaves a pin open, so this is accepted
     - ``wake-pins-off-*`` prints the pin sources' current, and
       ``trim-lna-pulldown`` the pull-downs' current
   * - **E3** The trim ladder lies in QB's emitter, so it trims only the
       PTAT part of the reference. A reference of PTAT plus V_BE / R, flat to
       +-10 % over temperature, has a PTAT share of about 40 % at 27 C, so a
       6 % step there moves the total by about 2.4 %. The need for that
       reference is simulated: with fast devices at 85 C the netlist draws
       6.14 mA at code 1. The rest is reasoning.
     - high
     - None here. The reference is today's PTAT core, whose steps are 5.3 to
       6.6 % of the code 1 current. The temperature-flat reference must trim
       a scale that both parts share, and the trim rows hold whatever it is
     - the project's trim rows; the crossings study
   * - **E4** A wake measure by ``meas ... cross=last`` errors on a dead
       reference, which voids the run and with it the off current. The
       enabled current read as ``$&idd_on`` is gone once the next analysis
       starts.
     - medium
     - The crossing is found by vector arithmetic and printed only when the
       run ends inside 1 % and the enabled point draws at least 1 mA. The
       enabled current is kept in a variable after the first operating point
     - ``wake-no-startup``, ``wake-lines-end-outside``,
       ``wake-lines-floor-*``
   * - **E5** Verilator starts every register at zero, so the d_cosim bench
       passes a register whose reset never acts. A register built that way by
       vlnggen read en 0 and pins 00 throughout.
     - medium
     - None in the bench. The Icarus testbench checks the outputs with
       ``!==`` under reset from time 0 and resets a loaded word
       asynchronously
     - ``control-icarus``, ``control-fault-reset_word``
   * - **E6** The trip points lie at 0.49 to 0.71 V over the corners with
       no hysteresis, about 70 mV inside the 0.42 and 0.78 V that 1.2 V
       logic is often given.
     - low
     - The levels are measured over the corners at -40 and 85 C and 2.25
       and 2.75 V by ``pins.sp`` and stated in the datasheet, held to 0.3 and
       0.9 V against rail-to-rail 1.2 V logic. The pins are static, so no
       hysteresis is added
     - rows input_low_v and input_high_v, ``pins-rows-*``
   * - **E7** A transient that started enabled would pass wake_ns at once.
       This is reasoning.
     - low
     - The off current comes from the same transient before the enable edge
       (C3), so such a run fails the off row
     - ``wake-off-row-*``

The reviewer also found these cases sound. From the disabled state at -40 C
and 2.25 V the reference started 249, 277 and 306 ns after the enable edge
at fast, typical and slow devices, and with the input stages and 1.2 V
levels the same. The injector was off in the enabled state, its gate within
30 mV of vdd. With ``en`` low or open and each trim pin low, open, at 1.2 V
or at 2.5 V the supply drew 0.3 to 1.9 nA. ``en`` at 1.2 V gave the same
supply current as at 2.5 V, and pins 00 or open gave code 1. The trim steps
rose at every point run. A netlist without the injector reached 3.49 mA at
its operating point while its transient stayed at 50 nA.

9 Changes made by the schematic benches
=======================================

The kick, Monte Carlo and two-tone benches and the 2.75 V row changed the
schematic as listed below. The figures come from ``signoff sim
signoff/lna.toml BENCH --schematic`` on 2026-12-22.

- **C5** V_CE1 at tt and 2.5 V is 1.06 V (R_f1 of 720 ohm) instead of
  1.2 V. The R_f1 drop is PTAT, so V_CE1 is largest at fast_cold, where it
  read 1.616 V at 2.75 V and now reads 1.568 V. At slow_hot and 2.25 V it
  falls to 0.58 V.
- **C6** The Q3 base bypass is 1 pF instead of 3 pF. The kick found no
  ringing, but the 3 pF bypass returned to its operating point through the
  stack with a time constant of about 6 ns, and the ring ratio read 0.23 at
  slow_hot. It now reads 0.054.
- **C7** ``make size`` was rerun with both changes. The sizing committed
  before had been written by an earlier ``match.tcl``, so the rerun also
  moved the refined sizes and kept Q3 as one npn13G2 Nx 10. S11 at
  fast_cold is -11.01 dB, 1 dB inside its limit before any layout
  capacitance.
- **C8** mc_yield is missed on the schematic at 37 of 40 samples. The three
  failing samples draw 5.3 to 5.6 mA and have lost their gain. C5 takes
  headroom from Q1 at 2.25 V while the single-instance reference spreads
  the stage current, so the yield needs the flat collector drop and the
  common-centroid reference that the temperature-flat bias is to bring.

10 Cases of the third review and of the changed plan
====================================================

The third review simulated the sized schematic again with decks of its own
(S-parameters from .ac, .noise with a noisy source, mu to 200 GHz), at 27
crossings of process, temperature and supply, and with layout parasitics
added by hand. Its decks agreed with the project's benches within 1e-4 dB.
A further review read the plan as changed by the third and worked its cases
on the sized schematic. Every case below holds. Those marked "not built
yet" name the work that is to cover them. The repairs that came with them
also moved the refinement's search to tcllib, so ``make size`` was rerun
and kept the same candidate (Section 4 of ``doc/noise_match.rst``). The
mismatch yield of the rerun is given in ``doc/lna_mc.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 8 28 24

   * - finding and failing case
     - severity
     - fix or reason for none
     - test or run
   * - **T1** Ground inductance shared by the two stages. With every return
       through one inductance to both port grounds, 5 pH gives mu 0.97 at
       14.7 GHz at tt and S11 -7.4 dB at fast_cold, 20 pH gives mu of -2 in
       the band, and 50 pH oscillates after a kick. The benches tie ``vss``
       to the port ground and cannot see it.
     - high
     - Two ground-signal-ground pad groups, a solid plane and star returns
       with no strap shared by the two stages. The inductance list splits
       the ground net into return regions joined by the plane's partial
       inductance, and each port is referred to its own pad group (U2)
     - not built yet (LNA layout drawn whole; project extraction of the
       LNA with its inductive bench, whose inductive rows must catch a
       shared return)
   * - **T2** Spiral coupling at the 50 um least spacing. The Greenhouse
       mutual inductance of the LNA's spirals is 3 to 10 pH (k of 0.010 to
       0.015). L_B to L_2 takes mu to 0.13 at fast_cold and S11 to -6.5 dB,
       and L_1 to L_2 gives S11 of -9.1 dB. The extraction writes every
       spiral independent.
     - high
     - Coupling from the signed Greenhouse mutual inductance of the drawn
       coils, added by the inductive bench (U1), and a spacing table for
       each pair with L_B to L_2 at least 200 um (U4), held by the RF rule
       deck
     - not built yet (LNA layout drawn whole, with the RF rule deck;
       project extraction of the LNA, with the test of two bars against
       Grover's closed form)
   * - **T3** Stability above 60 GHz. With the Q3 base bypass as a
       cap_rfcmim and 20 pH of wire, mu is 0.95 near 100 GHz at fast_cold.
       The schematic's least mu above 60 GHz is 1.066 at 169 GHz. The 0.1
       to 60 GHz sweep missed both. The schematic's least mu, 1.095 at 3.3
       GHz, is 1/\|S22\| of the R_out return and no loop margin.
     - medium
     - stab.sp sweeps 0.1 to 120 GHz, as the row stability_mu now reads
       (U5). The bypasses on RF nodes become cap_rfcmim, and the Q3 base
       bypass is split into units at the base
     - ``stab.sp`` sweeps to 120.2 GHz at every corner. On the schematic
       after the sizing rerun (``signoff sim signoff/lna.toml stab
       --schematic``, 2026-12-22) the least mu is 1.078 (tt), 1.074
       (slow_hot) and 1.088 (fast_cold), each at 120.2 GHz, and below 10
       GHz 1.104, 1.095 and 1.116 at 3.2 to 4.1 GHz, equal to 1/\|S22\|
       there. ``lnabench-stab-sweep-last`` holds the last point,
       ``lnabench-stab-split-*`` the least mu below and above 10 GHz on
       pads of known S-parameters, and ``lna-stab-fast-cold`` the LNA. The
       cap_rfcmim bypasses and the split Q3 base bypass are not built yet
       (LNA layout drawn whole)
   * - **T4** S11 at fast_cold keeps 1.56 dB of margin because the
       refinement optimised tt. 10 fF at the Q1 base costs about 1.1 dB
       there and 1 fF from base to collector 0.3 dB, so 20 fF and 1.5 fF of
       routing fail the row. Since the rerun of Section 9 the margin is 1.0
       dB.
     - medium
     - The refinement holds the worst of the three corners with a budget
       of 15 fF and 1 fF at the Q1 base. C_b and the top-ups are set again
       from the extracted netlist
     - not built yet (temperature-flat bias, worst-corner refinement and
       the corners study; project extraction of the LNA)
   * - **T5** A PTAT reference fails rows at crossings that the three
       corners miss: 6.14 mA with fast devices and rppd at bcs at 85 C; S11
       of -9.97 dB with fast HBTs and rppd and MIM at wcs at -40 C; V_CE of
       Q1 of 1.60 to 1.66 V at every -40 C crossing at 2.75 V; the Q1
       base-collector junction forward biased by up to 54 mV at slow_hot
       and 2.25 V. Trim cannot mend the current and V_CE together, because
       it moves them in opposite directions.
     - high
     - A reference current within +-10 % from -40 to 85 C (PTAT plus
       V_BE / R) and a flat Q1 collector drop. The corners study runs on
       the schematic before layout, and failing crossings become corners of
       ``signoff/lna.toml``
     - not built yet (temperature-flat bias, worst-corner refinement and
       the corners study), listed as ``stelix:study:crossings``
   * - **T6** This record said that ngspice's noise-enabled .sp disagrees
       with .noise on networks with resistors (L2). It does not. .sp
       refers NF to the circuit temperature, and F290 = 1 + (F_sp - 1) T /
       290 reproduces .noise. On a matched 3 dB pi pad of rppd at 85 C
       (slow_hot), .sp reads 2.993 dB, which that formula refers to 3.474
       dB, and .noise reads 3.474 dB.
     - low
     - L2 is corrected. The J_C,opt sweep refers NF_min and R_n to 290 K by
       the same formula (``benches/design/jcopt.sp``, the nf290 lines), and
       no figure of the project is taken from an unreferred .sp NF
     - ``spnoise-pad-converted`` (within 0.01 dB), ``spnoise-pad-unconverted``
       (the unreferred figure more than 0.3 dB off), ``spnoise-pad-hand``
       and ``spnoise-fault-no-nf290``, which runs the sweep's lines from a
       copy patched without the referral (``tests/faults/jcopt_no_nf290.patch``)
       and reads the pad more than 0.3 dB off; ``jcopt-nf-hot``
   * - **U1** signoff's project extraction accepts only kit devices,
       resistors and capacitors. An L or K line stops pex with "is no kit
       device, resistor or capacitor", and ngspice refuses a K inside
       ``.subckt lna`` that names an inductor of a nested spiral subcircuit.
       So the inductance of T1, T2 and S1 cannot sit in the signed-off
       netlist.
     - high
     - The signed-off netlist keeps kit devices, R and C. The extraction
       also lists the partial, plane and coupling inductance, and a command
       bench ``inductive`` adds the list to the netlist that signoff
       simulates. Five locked rows hold it at the plain rows' limits
     - not built yet (project extraction of the LNA, an inductive
       extraction with its bench). The five rows are listed in
       ``signoff/pending``
   * - **U2** With both ports on ``vss`` at the output pads and the first
       stage joined through the plane, 100 pH of plane takes S11 at
       fast_cold to -5.3 dB and mu to -1.62 at 33 GHz, and reads NF 0.2 dB
       low. With port 1 referred to the input pad group, as the probe
       lands, the same 100 pH gives S11 of -17.4 dB and mu 1.065.
     - high
     - Each port is referred to its own pad group's ground in the
       inductive bench, with a node of its own for the input group, and the
       plane lies only in the interstage path
     - not built yet (project extraction of the LNA, with the inductive
       rows and a shared-ground fault)
   * - **U3** A temperature-flat reference does not by itself hold V_CE of
       Q1. The targets (0.9 V at 85 C and 2.25 V, 1.55 V at -40 C and 2.75
       V) leave the collector drop +-5.9 %, and +-10 % from temperature
       alone gives 1.60 and 0.85 V before process, supply and trim. A flat
       stack drop moves V_CE3 to 1.59 V at 85 C and 2.75 V and leaves the
       stack PMOS at a V_SD of 0.07 V at slow, -40 C and 2.25 V.
     - high
     - The Q1 collector drop is held within +-5 % over temperature, supply,
       process and trim together, V_CE3 at most 1.55 V hot and cold at 2.75
       V, and every stack MOS keeps a V_DS of 0.2 V at slow, -40 C and 2.25
       V
     - not built yet (temperature-flat bias, worst-corner refinement and
       the corners study, at every trim code at the V_CE crossings)
   * - **U4** S11 at fast_cold tolerates a k of about 0.003 between L_B and
       L_2 (0.005 gives -9.46 dB, and 0.01 gives -6.7 dB and mu 0.89). The
       Neumann k of the drawn octagons is 0.0125 at 50 um, 0.0052 at 100 um
       and 0.0016 at 200 um. The 50 um rule is the only guard that signoff
       runs.
     - high
     - A spacing table for each spiral pair in the floorplan, with L_B to
       L_2 at least 200 um and the others from a run at k = 0.005, held by
       the RF rule deck
     - not built yet (LNA layout drawn whole, with rule deck tests just
       past the table's spacings)
   * - **U5** Above about 100 GHz S21 is under -70 dB and mu becomes
       1/\|S22\|, the output pad's loss. With a 50 pH lead and a 60 fF pad mu
       is 1.007 at 199.5 GHz at every corner, so a 200 GHz row would judge
       the pad and not stability.
     - medium
     - The row stability_mu reads 0.1 to 120 GHz, which holds the 98 to 107
       GHz dips of T3. The design target of 1.05 holds to 60 GHz
     - ``stab.sp`` to 120 GHz (T3). On this schematic S21 from 100 GHz up
       is under -50 dB rather than -70 dB. stab.sp prints its greatest
       there as s21_top_db, which reads -54.2 dB (tt), -57.9 dB (slow_hot)
       and -50.4 dB (fast_cold) in ``signoff sim signoff/lna.toml stab
       --schematic`` of 2026-12-22 after the sizing rerun, and
       ``lnabench-stab-s21-top-*`` hold it on two pads. The row's upper
       end still judges the output's loss. The 60 GHz design target is
       held by no test

11 Cases of the review of the control and the schematic benches
===============================================================

A review of the control, the kick, mismatch and IIP3 benches and the review
repairs read the benches, the pending list and the lock, and repeated the
mismatch run with node voltages. Its two cases are listed below. The
figures of V1 come from ``signoff sim signoff/lna.toml mc --schematic
--out build/docs/mc40`` of 2026-12-23, tabled in ``doc/lna_mc.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 8 28 24

   * - finding and failing case
     - severity
     - fix or reason for none
     - test or run
   * - **V1** A plain op put samples 6, 11, 20, 23 and 39 at tt and 2.25 V
       in a saturated state that a power-up transient does not reach. At
       their held states the row misses only at fast_cold, 0.85, on S11.
     - high
     - ``benches/mc.sp`` powers each sample up in a transient, steers the
       operating point to where it ended with nodesets, and prints no pass
       where the two differ by more than 1 mV. The S11 miss at fast_cold is
       listed under mc_yield/schematic in ``signoff/pending``
     - ``mc-lna-held-sample-6``, the ``mc-held-*`` cases of the held lines,
       ``mc-stand-in-not-held`` and ``mc-stand-in-drifting``
   * - **V2** With a resistor feed, V_CE of Q1 is the supply less the drop,
       so the 0.5 V supply range uses most of the 0.65 V window between 0.9
       V (85 C, 2.25 V) and 1.55 V (-40 C, 2.75 V). The drop must then hold
       1.20 to 1.35 V (+-5.9 %), and three sigma of a 3 % current spread
       alone is +-9 %.
     - high
     - The collector feed of Q1 takes out the supply term, either by a drop
       that rises with the supply at about 1 V/V or by a regulated feed
       node, so that V_CE of Q1 keeps the whole window for temperature,
       process, mismatch and trim
     - not built yet (corners study of the temperature-flat bias at every
       trim code, and V_CE of Q1 over 40 samples at 2.25 and 2.75 V)
