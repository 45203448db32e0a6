===============================
Stelix cap_cmim capacitor array
===============================

1 Design
========

``stelix::cmim_array w l rows columns ?dummies?`` draws ``rows`` by
``columns`` kit cmim units of ``w`` by ``l`` um and splits them into two
halves, a and b, by column in the order A B B A, repeated. Each half is
mirror-symmetric about the middle of the array, so both share one centroid.
The active units are surrounded by ``dummies`` rings of dummy units (one by
default) at the same pitch. Every unit is the kit's KLayout PCell, read into
Magic read-only. The units stand 5.1 um apart along x and 2.2 um apart
along y.

In SG13G2 the MIM top plate is reached only through Vmim and TopMetal1. The
kit's cmim PCell puts PLUS on TopMetal1 and MINUS on the Metal5 plate, and
Magic extracts cap_cmim between the MIM layer and Metal5. The top plates
are therefore joined on TopMetal1, with TopMetal2 where a route crosses the
dummy ring, and the bottom plates on Metal5.

One Metal5 sheet lies under every unit and joins all bottom plates. In each
active column the TopMetal1 plates are strapped across the row gaps at full
plate width. The A columns leave upwards and the B columns downwards, each
through a TopVia2 landing on its end plate and a TopMetal2 riser over the
dummy rings to a TopMetal1 bus beyond the rings. Each column gap beside an
active column holds a TopMetal1 shield, 1.64 um wide, tied to the sheet by
TopVia1 along its length. With the shields every active column faces bot on
both sides, as the outer columns face the dummy ring. The top plate of every
dummy is joined to its dummy neighbours on TopMetal1, and each joint drops to
the sheet through TopVia1, so the dummies are shorted.

Used as a single capacitor, the cell's a and b are joined at the level
above. With a and b joined, the two signed-off cells give 298 fF and
2.43 pF, near the ends of the LNA's range of about 100 fF to 2 pF.

The kit's cap_cmim model has 55 mohm in series and no inductance, and
Magic's extraction adds none, so the array is meant for bypass and ratio
use. A capacitor in the LNA's signal path reads low at 17.35 GHz in this
model (25 % for a 25 um unit, against the kit's cap_rfcmim), so it must be
drawn as a kit cap_rfcmim or carry its series inductance in the sizing and
in the extracted netlist. The Metal5 bottom plate and a dummy ring on bot
add capacitance to the substrate, so bot is placed on the quieter of the
two nodes. In the LNA that is ground for the bypass and shunt capacitors,
the pad side of C_in, the Q1 collector side of C_1 and the output node for
the series capacitor of the output match.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - parameter
     - range
     - note
   * - ``w``, ``l``
     - 2.4 to 75 um
     - on the 5 nm grid. The kit's techparams allow 1.14 um (cmim_minLW),
       but under 2.4 um the PCell's TopMetal1 plate is 1.26 um wide, under
       TM1.a. 75 um a side is MIM.g, 5625 um2 for one MIM device
   * - ``rows``
     - 1 to 8
     -
   * - ``columns``
     - 4 to 16, a multiple of 4
     - ABBA needs a multiple of 4 for equal, mirror-symmetric halves
   * - ``dummies``
     - 0 to 3
     - rings of dummy units, default 1

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - port
     - net
   * - a
     - top plates of half a, TopMetal1 bus above the rings
   * - b
     - top plates of half b, TopMetal1 bus below the rings
   * - bot
     - every bottom plate, the shields and the dummies, Metal5 sheet

2 Dummies in LVS
================

A dummy's top and bottom plate are both on bot. signoff's lvs drops shorted
devices from the layout and from the schematic alike before it compares
them. A schematic without the dummies matched the drawn cells as well as one
with them (``signoff run`` with ``--only lvs`` on a scratch configuration that is
not committed).
The schematics in ``cells/`` list every dummy as ``cap_cmim bot bot``, so
that they match what is drawn. LVS does not see a lost dummy, so the test
``cmim-layout-ring-*`` checks the rings on the drawn cells.

3 Capacitance
=============

The hand value of a half of n units is taken from the kit's ``cmim_core``
card, with CJ (``cap_carea``) over the area and CJSW over the perimeter:

    C = n (CJ w l + 2 CJSW (w + l))

CJ is 1.5 fF/um2 at tt, 0.9 times that at bcs and 1.1 times at wcs, and
CJSW is 40 aF/um at every corner. The bench ``benches/cmim.sp`` drives each
half in turn with 1 V AC at 100 MHz while the other half and bot are held at
ground, and takes C = -Im(I) / omega. At that frequency omega R C of the
kit's 55 mohm unit resistance is under 1e-5. It prints C_a, C_b and their
ratio for each cell. The test ``cmim-bench-hand`` holds C_a of the
schematic of the 10 um cell within 0.1 % of the hand value (1212.8 fF at tt).

4 Matching
==========

The kit's mismatch library scales each unit by agauss(1, 0.01) divided by
the square root of its area in um2. A half of n units then spreads by
0.01 / sqrt(n w l), and the ratio C_a / C_b by sqrt(2) times that.

In Magic's extraction the halves differ only in where their risers stand.
Half a owns the outer columns, so its risers stand 1.35 um (7 um unit) or
1.74 um (10 um unit) inside the ends of its bus, while those of half b stand
more than Magic's 8 um side halo in. Risers of neighbouring columns are
narrowed to stand 8.5 um apart, which holds for units of 5.4 um and wider.
Before the shields were added, the A columns alone faced the dummy ring, and
the sidewall coupling put C_a 0.5 % over C_b in the 10 um cell. The limits
of the rows and their reasons are given in ``signoff/primitives.toml``.

5 Signed-off cells
==================

The figures below are from ``signoff run signoff/primitives.toml`` as ``make`` ran it on
2026-12-22, which ended in SIGNOFF OPEN with only the lvs of the
device-less ring and pads open. Both cells are clean in the
kit's DRC and match their schematics in LVS.

The cells and their extraction are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 22 14 14 14

   * - cell
     - units
     - area um2
     - wiring fF
     - C_a hand fF, tt
   * - stx_cmim_array_w7_l7_r1_c4_d1
     - 7 x 7 um, 1 x 4, 14 dummies
     - 2577.6
     - 53.6
     - 149.24
   * - stx_cmim_array_w10_l10_r4_c4_d1
     - 10 x 10 um, 4 x 4, 20 dummies
     - 7206.5
     - 157.3
     - 1212.8

The bench figures on the extracted cells are listed below. The sigma is over
40 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - cell
     - C_a fF, tt
     - C_a fF, slow_hot
     - C_a fF, fast_cold
     - C_a / C_b, three corners
     - sigma C_a / C_b
   * - stx_cmim_array_w7_l7_r1_c4_d1
     - 164.54
     - 179.28
     - 149.81
     - 1.00042 to 1.00051
     - 0.00134
   * - stx_cmim_array_w10_l10_r4_c4_d1
     - 1260.5
     - 1380.8
     - 1140.3
     - 1.00006 to 1.00007
     - 0.000511

The model's one-sigma ratio is 0.00143 for two 7 um units a side and
0.000500 for eight 10 um units. The wiring dilutes it by the share of C_a
that is not in the units.
