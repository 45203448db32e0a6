=======================
Stelix rppd bias ladder
=======================

1 Design
========

``stelix::rppd_ladder w l segments ?taps?`` draws ``segments`` equal kit
rppd resistors of width ``w`` and length ``l`` in series. Each segment is
the kit's KLayout PCell with no bends (b = 0), written to GDS and read into
Magic read-only. The segments stand side by side in one row at a pitch of
w + 1 um, which keeps the SalBlock of neighbours 0.6 um apart. They are
joined head to head on Metal1 in a serpentine, so odd joints lie on the top
heads and even joints on the bottom heads. An rppd dummy at each end of the
row has both heads strapped out to a 0.8 um ptap ring, placed 0.8 um outside
the kit cells, so that it is shorted and on the substrate net. The third
terminal of every rppd is the substrate.

Segments and joints are counted from ``b``. Joint k joins segment k to
segment k + 1, so that with ``b`` grounded the tap ``t<k>`` sits at k / N of
``v(a)``. A joint that ``taps`` lists carries a port label on its strap. A
joint that is not listed is joined in the same way but left unlabelled. The
default is every joint. The cell name carries the sizes and the segment count
(``stx_rppd_ladder_w1_l4_n8``), and a tap list that is not every joint adds
its joints in rising order (``stx_rppd_ladder_w2_l10_n16_t13_14_15``).

The kit PCell draws EXTBlock (111/0) over the body and both heads. Because
the kit cell is read read-only, Magic copies it into the GDS that it writes,
and EXTBlock stays over every resistor. The test
``ladder-layout-extblock-*`` holds this on the written GDS.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - parameter
     - range
     - note
   * - ``w``
     - 0.5 to 10 um
     - 0.5 um is the PCell's rppd_minW, on the 5 nm grid
   * - ``l``
     - 0.5 to 50 um
     - 0.5 um is the PCell's rppd_minL, on the 5 nm grid
   * - ``segments``
     - 2 to 32
     - whole number
   * - ``taps``
     - joints 1 to segments - 1
     - distinct whole numbers in any order, at least one

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - port
     - net
   * - a
     - free head of segment N, Metal1
   * - b
     - free head of segment 1, Metal1
   * - t<k>
     - joint k, on the Metal1 strap between segments k and k + 1
   * - sub
     - substrate ring, Metal1, with both heads of each dummy

2 Resistance and ratios
=======================

The kit's ngspice model takes the body as rsh l / (w + 0.012 um), because
the subcircuit widens it by 0.006 um and the r3_cmc card by xw = 0.006 um,
and adds rzspec / w = 35 ohm um / w at each head. The typical rsh_rppd is
260 ohm/sq, and the wcs and bcs corners move it by 10 %. The body has a
temperature coefficient of 170 ppm/K and the heads of -950 ppm/K. Every
segment carries the same heads, so the tap ratios are k / N whatever the
corner.

The cells are signed off on Magic's extraction with wire resistance. It puts
15 ohm on each 0.16 um cut of a head's contact bar and 0.11 ohm/sq on the
joint straps, and the model then runs with postsim = 1, which leaves
4.5 ohm um / w of each head to the extraction. A strap of resistance s
moves a tap ratio by s (k - N / 2) / (N R_total), which is under 5e-5 in
both cells. The segment values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 22

   * - cell
     - segment ohm
     - contact ohm
     - strap ohm
     - total ohm, hand
   * - stx_rppd_ladder_w1_l4_n8
     - 1098.67
     - 5.0
     - 0.733
     - 8794.5
   * - stx_rppd_ladder_w2_l10_n16_t13_14_15
     - 1327.75
     - 2.5
     - 1.10
     - 21260.5

The kit's mismatch library varies rsh, w and l of each rppd by 1.5 % um /
sqrt(l w), 0.01 um^1.5 / sqrt(l) and 0.01 um^1.5 / sqrt(w) at one sigma.
For N equal segments of relative spread sigma_s, a tap ratio spreads by
sigma_s sqrt(k (N - k) / N^3). sigma_s is 0.870 % for a w 1 um, l 4 um
segment and 0.366 % for w 2 um, l 10 um, heads and contacts included. Note
that the kit draws each mismatch factor from a normal distribution of mean
1 and not 0, so every sample is shifted by one sigma of each factor. The
ratios do not move, but the mean resistance of the w 1 um ladder over 300
samples at tt (``signoff sim signoff/primitives.toml ladder --corner tt
--samples 300``) is 0.48 % above its nominal value.

3 Signed-off cells
==================

The LNA takes ladders for its bias and for its trim, and one cell of each
kind is signed off.

The bias ladder ``stx_rppd_ladder_w1_l4_n8`` has eight segments of 1.1 kohm
with every joint tapped, so bias points can be taken in steps of an eighth
of its drop. It draws 284 uA with the full 2.5 V across it, well within the
1.2 mA that the PCell gives a 1 um rppd (ipspec), and it fits in 192 um2.
At twice the least width a tap ratio spreads by at most 0.154 % at one
sigma.

The trim ladder ``stx_rppd_ladder_w2_l10_n16_t13_14_15`` has sixteen
segments, so each of the taps at joints 13, 14 and 15 and the end ``a`` is
one step of 1/16 (6.25 %) of the ladder apart. A current set as V / R by
a resistor switched between these four points moves by 6.7 to 7.7 % a
step.
The segments are 2 um wide so that the random error of a step stays small
against the step: one segment spreads by 0.37 % at one sigma, which is
0.023 % of the ladder against the 6.25 % step, and the tap ratios spread by
at most 0.036 %. A 10 um length gives 1.33 kohm a segment and 21.3 kohm in
all.

The figures below are from ``signoff run signoff/primitives.toml`` as ``make`` ran it on
2026-12-22, which ended in SIGNOFF OPEN with only the lvs of the
device-less ring and pads open. Both cells are clean in the kit's DRC and
match their schematics in LVS (10 and 18 devices with the dummies).

.. list-table::
   :header-rows: 1
   :widths: 40 16 16

   * - cell
     - area um2
     - wiring fF
   * - stx_rppd_ladder_w1_l4_n8
     - 192.16
     - 10.76
   * - stx_rppd_ladder_w2_l10_n16_t13_14_15
     - 820.44
     - 59.13

The tap ratios on the extracted netlists are listed below with their hand
values. Each ratio must hold within a tenth of its model sigma of the hand
value at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 15 15

   * - tap
     - hand
     - tt
     - slow_hot
     - fast_cold
     - sigma, 40 seeds
     - sigma, model
   * - n8 t1
     - 0.124969
     - 0.124969
     - 0.124971
     - 0.124965
     - 0.00104
     - 0.00102
   * - n8 t3
     - 0.374990
     - 0.374989
     - 0.374990
     - 0.374988
     - 0.00136
     - 0.00149
   * - n8 t6
     - 0.750021
     - 0.750021
     - 0.750019
     - 0.750023
     - 0.00150
     - 0.00133
   * - n16 t13
     - 0.812516
     - 0.812516
     - 0.812514
     - 0.812518
     - 0.000302
     - 0.000357
   * - n16 t14
     - 0.875019
     - 0.875019
     - 0.875017
     - 0.875021
     - 0.000239
     - 0.000303
   * - n16 t15
     - 0.937523
     - 0.937523
     - 0.937520
     - 0.937525
     - 0.000193
     - 0.000222

The sigma rows allow the model value times 1.35 for the scatter of a
40-sample estimate. The same run of 300 samples gave 0.00101, 0.00148, 0.00141,
0.000362, 0.000311 and 0.000225 for the same taps, within 6 % of the model.

The resistance from a to b is listed below. The row holds it at tt within
1 % of the hand value. The corner values are from ``signoff sim
signoff/primitives.toml ladder --corner slow_hot`` and ``--corner
fast_cold`` on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - cell
     - hand ohm
     - tt
     - slow_hot
     - fast_cold
   * - stx_rppd_ladder_w1_l4_n8
     - 8794.5
     - 8794.5
     - 9691.1
     - 7932.4
   * - stx_rppd_ladder_w2_l10_n16_t13_14_15
     - 21260.5
     - 21260.5
     - 23556
     - 19045

4 Tests
=======

``tests/ladder.test`` refuses each parameter just past its limits, off the
grid, as text, and a garbled, empty, repeated or out-of-range tap list, and
holds the least sizes to the PCell's rppd_minW and rppd_minL. It draws every
ladder of ``cells/primitives.tcl`` in Magic (``tests/probe_ladder.tcl``),
counts the segments and dummies, follows the chain from b to a and checks
that each listed tap is on its own joint and every other joint is
unlabelled. Planted probe files under ``tests/cases/ladder_*.probe`` hold
that check to a moved dummy, exchanged taps, a ladder counted from a, a
shorted and an open joint, a lost segment and garbled input. The bench is
run on the schematics at the typical corner and 27 C, where the total
resistance must lie within 0.1 % of the hand value from the kit's rsh_rppd,
width offset and rzspec, and each tap ratio within 1e-4 of k / N.
