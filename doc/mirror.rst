=========================
Stelix HBT current mirror
=========================

1 Design
========

``stelix::hbt_mirror device nx le ratio`` draws a current mirror of kit
npn13G2 (or npn13G2l) devices of ``nx`` emitters. Two reference units are
diode-connected, with their collectors on the common base net ``ref``, and
2 x ``ratio`` output units of the same device carry the output current on
``out``. Every unit has its emitter on ``e``. The ratio is set by repeated
instances, so every unit is the same kit PCell and no instance carries
``m=``.

The units are placed in one row with a dummy at each end. Each half of the
row holds one reference unit among ``ratio`` output units, and the right half
is the left half reversed, so the row is a palindrome and the reference and
output units share one centroid. Ratio 1 gives D R O O R D, ratio 2 gives
D O R O O R O D and ratio 4 gives D O O R O O O O R O O D. The collector,
base and emitter of each dummy are tied to ``e``.

The row is drawn by ``stelix::hbt_rows``, the same procedure that draws the
rows of ``stelix::npn_pair``. Above the row lie the ``ref`` collector bus,
nearest the devices, and the ``out`` bus, and below it lies the base bus,
all on Metal3. Each unit reaches its buses through a Metal2 strap with Via1
and Via2, and its emitter reaches a Metal3 bar over the row through Via2.
A Metal4 riser left of the row joins the ``ref`` collector bus to the base
bus. A ptap ring 0.8 um wide, 0.6 um outside all the wiring, closes the
cell on net ``sub``. Neighbouring PCells share their own substrate ring.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - parameter
     - range
     - note
   * - ``device``
     - npn13G2, npn13G2l
     -
   * - ``nx``
     - 1 to 10 (npn13G2), 1 to 4 (npn13G2l)
     - emitters of each unit
   * - ``le``
     - 0.9 um (npn13G2), 1.0 to 2.5 um (npn13G2l)
     - emitter length
   * - ``ratio``
     - 1 to 8
     - output units per reference unit, a row of at most 20 devices

A bad parameter stops the generator with an error that names it. The cell
is named ``stx_hbt_mirror_nx<nx>_le<le>_x<ratio>``.

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - port
     - net
   * - ref
     - reference collectors and every base, Metal3
   * - out
     - output collectors, Metal3
   * - e
     - common emitter, with every dummy terminal, Metal3
   * - sub
     - substrate ring, Metal1

2 Output ratio
==============

The normalised output ratio is I_out / (ratio x I_ref), where I_ref is the
current fed into ``ref``. The bench ``benches/mirror.sp`` feeds 20 uA and
300 uA per reference unit, the span of the LNA's bias branches from the
reference to the output density, and holds the output collectors at
V_CE = 1.0 V through an ammeter. The emitters and the ring are grounded.

Three effects move the ratio from 1. The base currents of all 2 + 2 ratio
units are taken from the reference current, which lowers the ratio by
(1 + ratio) / beta. The outputs sit V_CE - V_BE above the diode-connected
reference units, which raises their current through the forward Early
voltage of the card (vef = 189 V). The same voltage makes each output unit
dissipate more than a reference unit, and its own heating in the card's
thermal resistance (11.4 kK/W at Nx 1, 6.1 kK/W at Nx 2) raises its current
further. Heating leads at 300 uA and the base current leads at 20 uA.

``stelix::mirror_estimate`` computes this first-order figure from the kit's
npn13G2 card (``stelix::hbt_card``) and corner factors
(``stelix::hbt_corner``). It takes beta from ibei, iben and the reverse Early
term of the card at the bias, scales the card to the corner temperature as
VBIC does, and reduces the Early and heating terms by high injection (ikf)
and the emitter resistance. The nominal rows of ``signoff/primitives.toml``
are the span of this figure over the three corners, widened by 0.005 on each
side. The tests ``mirror-estimate-ratio_x4_low`` and
``mirror-estimate-ratio_x1_high`` hold the figure's error from 1 within a
fifth of the simulated error on the schematics at tt.

The kit's mismatch library draws the area of each unit with a one-sigma
spread of 10 %. At one V_BE every current of a unit scales with its area,
so the normalised ratio of k reference and m output units spreads by
0.1 sqrt(1/k + 1/m), which is 0.100 for ratio 1 and 0.0791 for ratio 4. At
300 uA the heating of each unit adds to this spread, and a 300-sample run
at tt (``signoff sim signoff/primitives.toml mirror --corner tt --samples
300``) gave 0.108 and
0.0866.

3 Signed-off cells
==================

The figures below are from ``signoff run signoff/primitives.toml`` as ``make`` ran it on
2026-12-22, which ended in SIGNOFF OPEN with only the lvs of the
device-less ring and pads open. Both mirrors are clean in the kit's DRC and match
their schematics in LVS.

The cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 18 18

   * - cell
     - device, units
     - area um2
     - wiring fF
   * - stx_hbt_mirror_nx1_le0p9_x1
     - npn13G2 Nx 1, 2 + 2 + 2 dummies
     - 513.1
     - 19.3
   * - stx_hbt_mirror_nx2_le0p9_x4
     - npn13G2 Nx 2, 2 + 8 + 2 dummies
     - 1252.4
     - 54.1

The normalised output ratio on the extracted netlists is listed below, with
the one-sigma spread of 40 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - cell, current a reference unit
     - tt
     - slow_hot
     - fast_cold
     - limits
     - sigma, tt
   * - ratio 1, 20 uA
     - 1.0010
     - 0.9974
     - 1.0024
     - 0.9926 to 1.0073
     - 0.0788
   * - ratio 1, 300 uA
     - 1.0129
     - 1.0091
     - 1.0139
     - 1.0040 to 1.0172
     - 0.1248
   * - ratio 4, 20 uA
     - 0.9961
     - 0.9869
     - 1.0004
     - 0.9821 to 1.0054
     - 0.0787
   * - ratio 4, 300 uA
     - 1.0055
     - 0.9962
     - 1.0093
     - 0.9915 to 1.0134
     - 0.0893

Magic extracts no wire resistance to an npn13G2, so the extracted ratios
equal those of the schematics (``signoff sim`` with ``--schematic``) to the
six digits that the bench prints.
