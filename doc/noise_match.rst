=====================================
Stelix LNA sizing and noise match
=====================================

1 Design
========

The LNA is sized by code in four steps, each of which writes a file that the
next one reads. ``make size`` runs them and rewrites the committed
``blocks/lna/sizing.tcl``; ``make lna`` only reads that file and writes the
schematic netlist ``blocks/lna/lna.spice``.

The steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - step
     - does
     - writes
   * - ``stelix/design/jcopt.tcl``
     - sweeps the collector current density of npn13G2 (Nx 1, 4 and 10) and
       npn13G2l at 17.35 GHz with ``benches/design/jcopt.sp``
     - ``build/design/jcopt.csv``
   * - ``stelix/design/noise_match.tcl``
     - forms R_n, G_n, C_r, C_i, NF_min and Ys_opt of Q1 from a small-signal
       Pi model of its operating point, sets the emitter count from the
       current budget and L_E from the real parts, for both input forms
     - ``build/design/noise_match.tcl``
   * - ``stelix/design/match.tcl``
     - sizes the input, interstage and output networks of both forms with
       each of five Q2 and Q3 sizes, turns every inductance into a spiral,
       refines each candidate on the schematic and keeps one
     - ``blocks/lna/sizing.tcl``
   * - ``blocks/lna/schematic.tcl``
     - writes the LNA with its bias from the sizes
     - ``blocks/lna/lna.spice``

The figures in this document come from the ``make size`` run of 2026-12-22
with the V_CE1 target at 1.06 V, the 1 pF cascode base bypass and the
refinement's search from tcllib, unless a section names another run. The figures of the schematic in Sections 5 and 6
come from ``signoff sim signoff/lna.toml`` on the netlist that ``make lna``
writes from those sizes.

2 Optimum collector current density
===================================

``jcopt.sp`` holds V_CE at 1.2 V and steps the collector current over 25
points from 0.3 to 30 mA/um2 of drawn emitter area (0.07 x 0.9 um for each
npn13G2 emitter). At each point the noise-enabled ``.sp`` analysis gives
NF_min, R_n and S_opt, and \|h21\| at 5 GHz gives f_T. ngspice refers the
``.sp`` noise to the circuit temperature T, so the bench refers NF_min to
290 K as F = 1 + (F_sp - 1) T / 290 and R_n as R_n T / 290, the referral
that noise.sp makes for the LNA. The test ``spnoise-pad-converted`` runs
the bench's own referral lines on a matched rppd pad at 85 C and finds
.noise within 0.01 dB, and ``jcopt-nf-hot`` finds NF_min at slow_hot
against .noise with a source at S_opt within 0.05 dB. The least NF_min is refined by a parabola in ln J through the
three least points and the bench is run again there. The kept design runs
Q1 at a lower V_CE, 1.106 V at tt and 2.5 V on the schematic (``signoff sim
signoff/lna.toml sp --schematic``). The sweep has not been rerun at that
voltage, so its figures are those of a V_CE about 0.1 V above Q1's. The
result of ``tclsh stelix/design/jcopt.tcl --write build/design/jcopt.csv
--corner tt --corner slow_hot --corner fast_cold`` is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 12 10 10 12 10

   * - corner
     - device
     - J_C,opt mA/um2
     - I_C per emitter mA
     - NF_min dB
     - R_n ohm
     - S_opt
     - f_T GHz
   * - tt
     - npn13G2 Nx 1
     - 3.14
     - 0.198
     - 0.587
     - 244.9
     - 0.972 at 2.0 deg
     - 154
   * - tt
     - npn13G2 Nx 4
     - 3.05
     - 0.192
     - 0.591
     - 63.6
     - 0.896 at 7.8 deg
     - 153
   * - tt
     - npn13G2 Nx 10
     - 2.99
     - 0.189
     - 0.594
     - 26.1
     - 0.767 at 19.3 deg
     - 153
   * - tt
     - npn13G2l Nx 1, le 2.5 um
     - 2.85
     - 0.499
     - 0.545
     - 79.1
     - 0.923 at 5.5 deg
     - 153
   * - slow_hot
     - npn13G2 Nx 10
     - 2.73
     - 0.172
     - 0.994
     - 39.1
     - 0.739 at 21.4 deg
     - 107
   * - fast_cold
     - npn13G2 Nx 10
     - 3.27
     - 0.206
     - 0.303
     - 15.4
     - 0.798 at 17.1 deg
     - 233

J_C,opt lies near 3 mA/um2, or 0.19 mA an emitter, for every emitter count,
so the sizing takes the Nx 10 figure for Q1 whatever instances it draws.
f_T is still rising at 30 mA/um2 (338 GHz at tt), so the optimum noise density
lies far below the f_T peak. ``tests/jcopt.test`` checks NF_min against a
``.noise`` run with an ideal source at Z_opt (0.591042 against 0.591044 dB)
and f_T against g_m / 2 pi (C_pi + C_mu) from the operating point.

3 Noise parameters of Q1
========================

``stelix::hbt_operating_point`` biases one npn13G2 at the wanted collector
current and reads the VBIC conductances and capacitances of the operating
point (g_m, g_pi, g_mu, g_x for r_bi, C_be, C_bc, C_bep, C_bcp), the overlap
capacitances and the access resistances r_bx, r_e and r_cx + r_ci of the
card, the last three scaled to the device temperature including its
self-heating. ``stelix::hbt_pi_elements`` builds the Pi model of the second
reference (Microwave noise sources contributions to SiGe:C/Si and
InP/InGaAs HBT's performances, Section 2) from them, with r_e and the split
of the base resistance into r_bx and r_bi kept, and adds the kit
subcircuit's substrate network. A nodal solve gives the two-port's Y
parameters and the correlation of its short-circuit noise currents, which
are turned into the chain form, and R_n, G_n and C_r + j C_i = <e_n i_n*>
follow, normalised to 4 k 290. NF_min, G_s,opt and B_s,opt then follow from
equations 2 to 4 of The Design of a 17.35 GHz LNA and Mixer (Section III-A).

At 2 mA in one npn13G2 Nx 10 at tt the model's Y parameters lie within 4.3 %
of ngspice's (``tests/design.test``, cases ``design-device-*``), NF_min reads
0.563 dB against 0.595 dB and S_opt 0.700 + j0.259 against 0.721 + j0.251.

The emitter count of Q1 is its current budget over the current an emitter at
the chosen density, drawn as at least four instances (the kit draws each
instance's area with a 10 % spread). L_E is then set so that the real part
of the input impedance equals that of Zs_opt. Equal real parts of the
admittances cannot be met, because for npn13G2 Re{Y_in} peaks under G_s,opt
(at 0.2 mA an emitter, 10 emitters, it reaches 2.56 mS at 200 pH against a
G_s,opt of 3.49 mS), so that condition has no root. The impedances have
one, because Re{Z_in} grows as about omega_T L_E.

Step 2 gives the first stage of each form, listed below for the 2.0 mA
budget at tt (``build/design/noise_match.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 14 20 16

   * - form
     - Q1
     - per emitter mA
     - L_E pH
     - Zs_opt ohm
     - NF_min dB
   * - pi
     - 11 x Nx 1
     - 0.182
     - 207.9
     - 126.1 + j132.0
     - 0.532
   * - L-match
     - 4 x Nx 7
     - 0.071
     - 124.9
     - 40.7 + j60.2
     - 0.609

The check of step 2 is a second simulation. ``tests/design.test`` simulates
Q1 with the ideal input network of each form, at 2.0 and 1.2 mA, and finds
the simulated S_opt at the 50 ohm port within 0.1 of conj(S11) and of the
equations' value at both budgets (cases ``design-sopt-s11-*`` and
``design-sopt-equations-*``). The test loads the collector with 25 ohm for
the pi form and 10 ohm for the L-match form, and L_E is found for that load,
because a simultaneous match exists only with a low load impedance.

4 Input forms and the choice
============================

The 90 fF pad across the 50 ohm source leaves 40.30 - j19.77 ohm behind it,
so an L-match that starts with the pad only reaches 40.3 ohm. The L-match
form (pad, C_in, L_B) therefore runs Q1 at the density where Re{Zs_opt}
falls to 40.3 ohm within the 2.0 mA budget, 0.071 mA an emitter in 28
emitters. The pi form (pad, C_in, L_B and C_b at the base) runs Q1 at
J_C,opt and steps 40.3 ohm up to Re{Zs_opt} with C_b.

The interstage is a shunt L_1 at the Q1 collector and a series C_1 to Q2.
Q2's input is more capacitive than a conjugate match of that topology
allows, so C_1 is sized as a DC block and L_1 resonates the collector node.
An rppd R_d in series with the 4 pF bypass of L_1 de-Qs L_1 below the band,
and a 1 pF bypass without R_d holds the band. The output is a shunt L_2 at
the Q3 collector, a series C_2A and a shunt C_2B at the pad. Q3 alone is
about 16 kohm, so an rppd R_2 across L_2 sets the collector resistance to
50 (1 + Q^2) ohm with Q = 2. A 1 kohm rppd from the output pad to ground is
its DC return and keeps \|S22\| under 1 far below the band, where the blocked
ports alone leave mu at 1.000001.

The equations hold Y_in with the collector shorted. On the schematic the
resonant interstage load moves Q1's input through C_mu, and left \|S11\| of
the kept candidate at 0.62 (-4.1 dB) before refinement. Each candidate is
therefore refined on the whole schematic at tt by tcllib's Nelder-Mead
search (``math::optimize::nelderMead``, called from
``stelix/design/tune.tcl`` with a limit of 100 evaluations a run) that scales the spiral diameters of L_E, L_B,
L_1 and L_2 and the sides of C_1, C_2A and C_b (pi) or C_in (L-match). It
minimises the largest in-band NF from ``.noise`` plus penalties past \|S11\|
0.16, \|S22\| 0.2, S21 under 24 dB, and S21 at 15.5 or 19.2 GHz above its
band-centre value. A spiral may not fall under its least diameter or grow
past 160 um.

A candidate whose S21 at slow_hot on the schematic reaches 21 dB beats one
that does not. The floor is the specification's least in-band S21 of 18 dB
(row s21_db) plus 2 dB for what the extracted layout takes from S21 at
slow_hot and 1 dB for mismatch. Of two that reach it the lower NF at tt
wins, and of two that do not the higher S21. The candidates are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 18 16 16

   * - form
     - Q2
     - Q3
     - S21 slow_hot dB
     - NF tt dB
     - \|S11\| tt
   * - pi
     - 1 x Nx 10
     - 1 x Nx 8
     - 24.09
     - 2.17
     - 0.159
   * - pi
     - 2 x Nx 10
     - 1 x Nx 8
     - 22.65
     - 2.05
     - 0.158
   * - pi
     - 2 x Nx 10
     - 1 x Nx 10
     - 23.04
     - 2.07
     - 0.160
   * - pi
     - 3 x Nx 10
     - 1 x Nx 8
     - 21.24
     - 1.98
     - 0.155
   * - pi, kept
     - 3 x Nx 10
     - 1 x Nx 10
     - 21.51
     - 1.97
     - 0.160
   * - L-match
     - 1 x Nx 10
     - 1 x Nx 8
     - 12.15
     - 4.10
     - 0.160
   * - L-match
     - 2 x Nx 10
     - 1 x Nx 8
     - 13.93
     - 3.67
     - 0.163
   * - L-match
     - 2 x Nx 10
     - 1 x Nx 10
     - 10.97
     - 4.21
     - 0.159
   * - L-match
     - 3 x Nx 10
     - 1 x Nx 8
     - 17.00
     - 2.66
     - 0.131
   * - L-match
     - 3 x Nx 10
     - 1 x Nx 10
     - 17.49
     - 2.40
     - 0.087

Every pi candidate reaches the 21 dB floor and no L-match candidate does.
The L-match form's first stage runs at 0.071 mA an emitter, where f_T is
lower, and its 28 emitters load the interstage with more capacitance, so the
refinement cannot hold S21 while it matches the input. The pi candidate of
least NF at tt, with Q2 as three npn13G2 Nx 10 and Q3 as one Nx 10, is kept.
Its refinement took \|S11\| from 0.62 to 0.160 at the cost of 0.05 dB of NF
(1.92 to 1.97 dB at tt) in 200 evaluations.

5 Kept design
=============

The sizes of ``blocks/lna/sizing.tcl`` are listed below. Inductances and Q
are the spiral model's at 17.35 GHz and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - element
     - drawn
     - value
   * - Q1
     - 11 x npn13G2 Nx 1
     - 2.0 mA, 0.182 mA an emitter
   * - L_E
     - one turn, w 6 um, d 88.81 um
     - 211.7 pH, Q 19.3; 12.8 pH of feed wire comes on top in the layout
   * - L_B
     - two turns, w 8 um, d 84.87 um
     - 734.0 pH, Q 22.8
   * - C_in, C_b
     - cap_rfcmim 25.77 um, cap_cmim 5.95 um
     - 1.00 pF, 54.1 fF
   * - pad and top-up
     - cap_rfcmim 7.69 um
     - 90 fF
   * - L_1
     - two turns, w 6 um, d 56.35 um
     - 449.1 pH, Q 18.4
   * - C_1
     - cap_rfcmim 26.84 um
     - 1.08 pF
   * - R_f1, R_d
     - rppd 2 x 5.30 um, rppd 10 x 0.89 um
     - 720 ohm, 30 ohm
   * - C_f1, C_d
     - cap_cmim 25.77 um, cap_cmim 51.59 um
     - 1.0 pF, 4.0 pF
   * - Q2, Q3
     - 3 x npn13G2 Nx 10, 1 x npn13G2 Nx 10
     - 1.9 mA target
   * - L_2
     - two turns, w 10 um, d 92.05 um
     - 808.8 pH, Q 24.4
   * - R_2, R_out
     - rppd 2 x 1.66 um, rppd 1 x 3.62 um
     - 250 ohm, 1 kohm
   * - C_2A, C_2B
     - cap_rfcmim 8.21 um, cap_cmim 5.11 um
     - 102 fF, 40 fF

The schematic's figures at each corner are listed below, at 2.5 V unless
marked. They come from ``signoff sim signoff/lna.toml BENCH --schematic``
with the sp, noise and stab benches after the ``make size`` run above, and
the rows at 2.25 and 2.75 V from the sp bench with ``--at vdd=2.25`` and
``--at vdd=2.75``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - S21, least in band
     - 24.71 dB
     - 21.51 dB
     - 27.44 dB
   * - S21 at 2.25 V
     - 24.47 dB
     - 21.05 dB
     - 27.32 dB
   * - NF, largest in band
     - 1.97 dB
     - 2.60 dB
     - 1.39 dB
   * - S11, largest in band
     - -15.93 dB
     - -15.13 dB
     - -11.88 dB
   * - S22, largest in band
     - -18.43 dB
     - -26.43 dB
     - -13.05 dB
   * - supply current
     - 4.36 mA
     - 4.78 mA
     - 3.75 mA
   * - mu, least from 0.1 to 120 GHz
     - 1.078 at 120.2 GHz
     - 1.074 at 120.2 GHz
     - 1.088 at 120.2 GHz
   * - mu, least below 10 GHz, equal to 1/\|S22\| there
     - 1.104 at 3.63 GHz
     - 1.095 at 3.24 GHz
     - 1.116 at 4.07 GHz
   * - largest V_CE, bias enabled
     - 1.250 V
     - 1.288 V
     - 1.406 V
   * - largest V_CE at 2.75 V, bias enabled
     - 1.493 V
     - 1.451 V
     - 1.568 V

Neither least mu is a loop margin. Below 10 GHz mu equals 1/\|S22\| of the
1 kohm output return to four places at every corner (``mu_low_inv_s22`` of
stab.sp). From 100 GHz up S21 is under -50 dB (``s21_top_db`` of stab.sp
reads -54.2, -57.9 and -50.4 dB), so the least mu at the sweep's end is
set by the output's loss, which the review of Section 10 of
``doc/design_review.rst`` found as mu equal to 1/\|S22\|. The kick bench
looks for a loop inside the LNA that the ports cannot see
(``doc/lna_kick.rst``).

The largest V_CE at 2.75 V stays under the specification's 1.6 V at every
corner with the bias enabled. With en low no current flows, so Q1 and the
reference's QB units sit at a V_CE equal to the supply. Enabled, the
largest V_CE at 2.75 V is at fast_cold, 1.568 V on Q1, because the R_f1
drop follows the PTAT stage current and is least there. At tt and
slow_hot Q3 holds the largest V_CE.

6 Gain by stage
===============

``benches/budget.sp`` splits the gain at 17.35 GHz into voltage ratios
between the Q1 base, the Q1 collector, the Q2 base and the Q3 collector,
which add up to S21. Its results from ``signoff sim signoff/lna.toml budget
--schematic`` are listed below, with the spirals at the corner temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - stage
     - tt
     - slow_hot
     - fast_cold
   * - input match, EMF / 2 to Q1 base
     - 1.04 dB
     - 1.16 dB
     - 2.56 dB
   * - first stage, Q1 base to collector
     - 14.96 dB
     - 12.31 dB
     - 15.56 dB
   * - interstage, Q1 collector to Q2 base
     - -1.23 dB
     - -1.19 dB
     - -1.26 dB
   * - cascode, Q2 base to Q3 collector
     - 17.55 dB
     - 16.36 dB
     - 18.66 dB
   * - output match, Q3 collector to the 50 ohm load
     - -7.36 dB
     - -6.82 dB
     - -8.00 dB
   * - S21 at 17.35 GHz
     - 24.97 dB
     - 21.82 dB
     - 27.52 dB

From tt to slow_hot the first stage loses 2.6 dB and the cascode 1.2 dB,
while the passive stages move by under 0.6 dB. ``lna-budget-against-sp``
holds the total at tt against the .sp figure within 0.05 dB.

7 Noise sources of Q1
=====================

The second reference's study (Table II) is repeated for Q1 at its bias, 11 x
npn13G2 Nx 1 at 2.0 mA in all and V_CE 1.2 V at tt, on the Pi model of
Section 3 without L_E. The sources are switched off one after another in the
reference's order (r_bi, r_bx, r_e, r_c, then the collector shot noise
i_n2), and each step's fall of F_min - 1 and of R_n is that source's share.
The base shot noise i_n1 holds what is left. The kit's substrate resistors,
which the reference's model lacks, are switched off after r_c and hold
under 0.1 %. The result of ``tclsh stelix/design/noise_match.tcl --study
blocks/lna/sizing.tcl`` is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - source
     - F_min - 1, 1 GHz
     - R_n, 1 GHz
     - F_min - 1, 17.35 GHz
     - R_n, 17.35 GHz
   * - r_bi
     - 17.0 %
     - 32.1 %
     - 23.5 %
     - 31.9 %
   * - r_bx
     - 7.9 %
     - 12.7 %
     - 17.0 %
     - 12.6 %
   * - r_e
     - 9.6 %
     - 13.8 %
     - 16.7 %
     - 13.7 %
   * - r_c
     - 0.0 %
     - 0.0 %
     - 6.7 %
     - 0.1 %
   * - i_n2, collector shot noise
     - 62.2 %
     - 41.5 %
     - 34.5 %
     - 41.5 %
   * - i_n1, base shot noise
     - 3.3 %
     - 0.0 %
     - 1.6 %
     - 0.0 %

NF_min is 0.275 dB at 1 GHz and 0.554 dB at 17.35 GHz, and R_n is 19.5 ohm
at both. As in the reference, r_bi leads the resistors and r_e is not
negligible (17 % of F_min - 1 and 14 % of R_n at 17.35 GHz), which is why
the equations keep it. Unlike the reference's SiGe device, whose base shot
noise gives a third of F_min - 1 at 1 GHz, npn13G2 has a current gain of
804 at this bias, so its base shot noise is small and its collector shot
noise leads at both frequencies. r_c matters only at 17.35 GHz.
