=================
Stelix guard ring
=================

1 Design
========

``stelix::guard_ring box width kind ?net? ?gap?`` draws a ring of Activ,
Cont and Metal1 of the given ``width`` around ``box`` as a cell of its own,
with its origin at the box's lower-left corner. A ptap ring carries pSD and
an ntap ring nSD, and an ntap ring also sits in NWell that reaches 0.31 um
beyond it on each side. One row of contacts runs along the middle of each
side. The net is labelled as a port on the Metal1 of the bottom side. The
pair, the mirror, the ladder, the pad and the spiral close their cells with
a ptap ring drawn by this generator, on net ``sub``.

A ``gap`` cuts the middle of the top side, so that the ring is no closed
loop. The spiral's ring is cut by 2 um, because a closed ring is a shorted
turn around the coil. The contacts stop short of the cut by their
enclosure, so that the diffusion still holds them.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - parameter
     - range
     - note
   * - ``box``
     - {x1 y1 x2 y2} um
     - the inside of the ring, at least 1 um on each side
   * - ``width``
     - 0.3 to 10 um
     - 0.3 um holds one row of contacts
   * - ``kind``
     - ptap, ntap
     -
   * - ``net``
     - a net name
     - ``sub`` for ptap and ``well`` for ntap by default
   * - ``gap``
     - 0, or 0.3 um up to half the inside width
     - 0 by default, a closed ring

Every length is on the 5 nm grid. A bad parameter stops the generator with
an error that names it. The cell is named
``stx_guard_ring_<kind>_w<inside width>_h<inside height>_r<width>_<net>``,
with ``_g<gap>`` before the net where the ring is cut.

2 Signed-off cell
=================

The ntap ring ``stx_guard_ring_ntap_w10_h6_r1_well``, 1 um wide around an
inside of 10 by 6 um, is signed off alone. The figures below are from
``signoff run signoff/primitives.toml`` as ``make`` ran it on 2026-12-22,
which ended in SIGNOFF OPEN with the lvs of this ring and of the three pads
open. The ring is clean in the kit's DRC and its pex item passes.

.. list-table::
   :header-rows: 1
   :widths: 44 28 14 14

   * - cell
     - kind, size
     - area um2
     - wiring fF
   * - stx_guard_ring_ntap_w10_h6_r1_well
     - ntap ring, 1 um wide
     - 108.8
     - 2.3

signoff's lvs refuses a cell whose schematic holds no device, and a lone
ring has none, so its lvs item is listed as a tool row in
``signoff/pending``. The test ``layout-ring-stx_guard_ring_ntap_w10_h6_r1_well``
stands in. ``tests/probe_pair.tcl`` draws the ring in Magic and finds the
net at the middle of each side, which must be ``well`` on all four. The
planted fault ``ring_open_side`` leaves out the right side of every ring,
and that test fails on it.
