====================================
Stelix common-centroid npn13G2 pair
====================================

1 Design
========

``stelix::npn_pair device nx le ?rows?`` draws a matched pair of kit
npn13G2 (or npn13G2l) devices of ``nx`` emitters. Each half, A and B, has
its own collector and base, and both halves share the emitter. Every device
is the kit's KLayout PCell, read into Magic read-only, and no instance
carries ``m=``.

One row is placed as D A B B A D, where D is a dummy, so each half holds two
devices with one centroid. A second row is placed as D B A A B D, the first
row mirrored, which gives four devices a half on the same centroid. The
collector, base and emitter of each dummy are tied to ``e``. With the
dummies every device of the pair has a kit device on each side.

The rows are drawn by ``stelix::hbt_rows``, the same procedure that draws the
mirror. Above each row lie the ``ca`` collector bus, nearest the devices,
and the ``cb`` bus, and below it lie the ``ba`` and ``bb`` base buses, all
on Metal3, 0.6 um wide and 0.4 um apart. Each device reaches its buses
through a Metal2 strap with Via1 and Via2, and its emitter reaches a Metal3
bar over the row through Via2. With two rows, every net is joined across
the rows by a Metal4 riser left of the rows. A ptap ring 0.8 um wide,
0.6 um outside all the wiring, closes the cell on net ``sub``. Neighbouring
PCells overlap on their substrate rings.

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
     - emitters of each device
   * - ``le``
     - 0.9 um (npn13G2), 1.0 to 2.5 um (npn13G2l)
     - emitter length
   * - ``rows``
     - 1 or 2
     - 1 by default, two or four devices a half

A bad parameter stops the generator with an error that names it. The cell
is named ``stx_npn_pair_nx<nx>_le<le>_r<rows>``.

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - port
     - net
   * - ca
     - collector of half A, Metal3
   * - cb
     - collector of half B, Metal3
   * - ba
     - base of half A, Metal3
   * - bb
     - base of half B, Metal3
   * - e
     - common emitter, with every dummy terminal, Metal3
   * - sub
     - substrate ring, Metal1

2 Offset and current ratio
==========================

The bench ``benches/pair.sp`` takes two figures of each pair. The first is
the base-emitter offset V_BE(A) - V_BE(B) at equal collector currents. Each
collector is fed the same current, about 50 uA for each 0.9 um of emitter
(100 uA a half at Nx 1, 800 uA at Nx 4 in two rows and 550 uA for the
npn13G2l cell), and each base follows its collector 0.2 V below it. The
second is the collector-current ratio I_C(A) / I_C(B) with both collectors
at 1.0 V and both bases at the mean of the two V_BE of the first step.

Magic extracts no wire resistance to an npn13G2, so the nominal offset on
the extracted netlists is below 1e-11 mV at every corner. The rows of
``signoff/primitives.toml`` hold the nominal offset within 0.2 mV and the
ratio within 0.75 % at every corner. That is a tenth of the least random
one-sigma offset of the kit's mismatch model over the signed-off cells,
1.86 mV for four devices a half.

The kit's mismatch library draws the area of each npn13G2 instance with a
one-sigma spread of 10 %, whatever Nx. A half of k devices then spreads by
10 % / sqrt(k), so the random offset falls only as the square root of the
device count a half and not with the emitter area. The pair's offset
spreads by nf Vt 0.1 sqrt(2 / k) and its current ratio by 0.1 sqrt(2 / k).
The model values and the limits of the sigma rows, which allow the model
value times 1.35 for the scatter of a 40-sample estimate, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - devices a half
     - offset sigma, model
     - offset sigma, limit
     - ratio sigma, model
     - ratio sigma, limit
   * - k = 2
     - 2.63 mV
     - 3.55 mV
     - 0.1
     - 0.135
   * - k = 4
     - 1.86 mV
     - 2.51 mV
     - 0.0707
     - 0.0955

3 Signed-off cells
==================

The figures below are from ``signoff run signoff/primitives.toml`` as
``make`` ran it on 2026-12-22, which ended in SIGNOFF OPEN with only the lvs
of the device-less ring and pads open. The three pairs are clean in the
kit's DRC, match their schematics in LVS and meet every row at tt, slow_hot
and fast_cold. The sigma is over 40 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - cell
     - device, size
     - area um2
     - wiring fF
     - offset sigma mV
     - ratio sigma
   * - stx_npn_pair_nx1_le0p9_r1
     - npn13G2 Nx 1, 1 row
     - 538.7
     - 23.2
     - 2.26
     - 0.0839
   * - stx_npn_pair_nx4_le0p9_r2
     - npn13G2 Nx 4, 2 rows
     - 1958.4
     - 114.2
     - 2.38
     - 0.0840
   * - stx_npn_pair_nx2_le2p5_r1
     - npn13G2l Nx 2, le 2.5 um
     - 964.1
     - 55.4
     - 2.90
     - 0.1041

4 Tests
=======

``tests/bench.test`` runs the bench on stand-in pairs with two devices in
half A and one in half B (``tests/cases/pair_unequal.spice``) at 1 uA a
collector, where it must read an offset within 5 % of
-nf Vt ln 2 and a ratio within 3 % of 2. ``tests/layout.test`` draws every
pair of ``cells/primitives.tcl`` in Magic (``tests/probe_pair.tcl``) and
finds the nets of each device's collector, base and emitter. The halves
must share a centroid within 5 nm, every row must end in a dummy, and the
device count of A, B and the dummies must be two of each a row.

Two planted faults of the pair are run by signoff. ``pair_collector_swap``
lands the collector strap of every A device on the ``cb`` bus, which lvs
catches. ``pair_dummy_inside`` moves the dummies in from the row ends, which
lvs cannot see, and the test ``layout-ends-stx_npn_pair_nx1_le0p9_r1`` fails
on it.
