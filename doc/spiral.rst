================================
Stelix octagonal spiral inductor
================================

1 Design
========

``stelix::spiral w s d turns`` draws an octagonal TopMetal2 spiral of
``turns`` concentric rings, each ``w`` wide and ``s`` apart, whose innermost
ring has the inner flat-to-flat diameter ``d``. Every ring is broken on its
bottom flat. A TopMetal1 jumper with a TopVia2 array at each end joins the end
of one ring to the start of the next ring inward, and the innermost ring
leaves through a TopMetal1 underpass that runs straight down under the bottom
flats of the outer rings. The underpass steps up to TopMetal2 through a
TopVia2 array right outside the inductor marker. A one-turn spiral has two
TopMetal2 leads and no TopMetal1. Both ports are on the bottom edge of the
marker, 10 um below the outer ring, and each ends in a short TopMetal2 stub.
A ptap ring, 1 um wide, is placed 5 um outside the marker and around the
stubs, so that the substrate under the spiral is a tied net of the cell. The
ring is cut by 2 um in the middle of its top side, because a closed ring is a
shorted turn around the coil. A closed ring took the Q of the two-turn cell
at 17.35 GHz from 15.8 to 12.1, and neither the model nor KLayout-PEX sees
that loss. The test ``spiral-ring-open-*`` finds no hole in the merged Activ
and Metal1 of the ring of each spiral cell.

Diagonals are drawn on the 5 nm grid and rounded outward, so the drawn width
and space are never under ``w`` and ``s`` anywhere. The landings of the LA
lead, of each jumper and of the underpass form one row on the bottom flats,
and each ring must hold its own two landings on its straight flat. This sets
the least inner diameter

    d_min = (w + (w + s)(n - (n - 1) tan 22.5)) / tan 22.5 + 0.1 um

rounded up to 0.1 um, where n is the number of turns.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - parameter
     - range
     - note
   * - ``w``
     - 2.0 to 50 um
     - 2.0 um is the kit's least inductor width, on the 5 nm grid
   * - ``s``
     - 2.1 to 50 um
     - 2.1 um is the kit's least inductor space, on the 5 nm grid
   * - ``d``
     - d_min and above
     - on a 10 nm grid, so that the octagon is centred on the grid
   * - ``turns``
     - 1 to 5
     -

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - port
     - net
   * - LA
     - outer end, TopMetal2 stub at the bottom left
   * - LB
     - inner end, TopMetal2 stub at the bottom right
   * - sub
     - substrate ring, Metal1

The body is written to GDS by ``stelix/layout/spiral.py`` and read into
Magic read-only, because Magic's technology file has no layer for the
inductor pins and texts that the kit's deck needs and would cut every 45
degree edge into split tiles. The ring and the port labels are drawn in
Magic around it.

2 Recognition by the kit's LVS deck
===================================

The kit's KLayout LVS deck forms an ``inductor2`` device only from the full
set of recognition layers, which the body carries as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - layer
     - GDS
     - shape
   * - IND
     - 27/0
     - octagon 10 um outside the outer ring, with its bottom flat on the ports
   * - IND pin
     - 27/2
     - one box per port, 1 um either side of the marker edge
   * - IND text
     - 27/25
     - LA and LB at the port boxes
   * - TEXT
     - 63/0
     - ``inductor2`` inside the marker
   * - PWell block
     - 46/21
     - the marker octagon
   * - NoRCX and the nofill layers
     - 148/0, x/23
     - the marker octagon

The deck counts turns as separate TopMetal2 shapes inside the marker, and it
takes the diameter from the width of the device's extent less the metal of
every turn. The topology above makes both equal to the drawn values. The
deck compares w, s and d within 5 % but not nr_r. signoff's own comparison
of the deck's device with the schematic does include nr_r, and the planted
fault ``spiral_extra_turn`` (one ring more on every spiral of two or more
turns, with w, s and d unchanged) is caught by signoff's lvs.

The deck writes the device with a third, substrate node. The schematic, the
netlist that ``extract/pex.tcl`` writes and the model therefore all carry
it, as
``X1 LA LB sub inductor2 w= s= d= nr_r=``.

3 Lumped model
==============

``stelix/model/spiral.tcl`` computes a single-pi model from the geometry
and the SG13G2 stack, and writes ``models/inductor2.lib``, one subcircuit
``inductor2 LA LB sub`` with parameters ``w``, ``s``, ``d``, ``nr_r`` and
``cpar``. Each equation is held once as text, which Tcl evaluates and the
library writes as subcircuit parameters. The series branch is R_dc, L_s and
two parallel R-L sections. C_s lies across the ports, and each port has C_ox
to an inner node that returns to ``sub`` through C_sub in parallel with
R_sub. ``cpar=0`` leaves every capacitor out.

The elements are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - element
     - source
   * - L_s
     - current-sheet expression for an octagon (Mohan et al., Simple Accurate
       Expressions for Planar Spiral Inductances), each turn taken as a
       strip w + t wide, plus the two leads as bars less their mutual
   * - R_dc, ladder
     - sheet resistances of TopMetal2 and TopMetal1 and 1.1 ohm per TopVia2,
       with skin depth on all four sides and a proximity factor. The two
       sections have their corners at 2 and 30 GHz and meet this law exactly
       at 6.3 and 17.35 GHz, and within 5 % from 1 to 60 GHz
   * - C_s
     - the n - 1 crossings of w by w through the 2.8 um TopMetal1 to
       TopMetal2 oxide
   * - C_ox
     - the coil as one octagonal annulus, and its leads, by the line formula
       of Sakurai and Tamaru (Simple Formulas for Two- and Three-Dimensional
       Capacitances) through the kit's dielectric stack, half at each port
   * - C_sub, R_sub
     - a disc of the outer octagon's area on a half-space of 50 ohm cm bulk,
       because PWell is blocked under the marker

The figures taken from the SG13G2 Process Specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - TopMetal2
     - TopMetal1
   * - sheet resistance (Section 2.13)
     - 11 mohm/sq
     - 18 mohm/sq
   * - temperature coefficient (Section 2.13)
     - 3800 ppm/K
     - 3700 ppm/K
   * - thickness (Section 2.16)
     - 3.0 um
     - 2.0 um

The metal resistors carry these coefficients from 27 C in ngspice, so the
resistance of a one-turn spiral is 22.0 % higher at 85 C. A second,
independent inductance is the Greenhouse sum of the self and mutual partial
inductances of the drawn segments. The two agree within 10 % at every size
that the test ``model-greenhouse-*`` lists, and within 2.5 % at the three
signed-off cells. The fringe is most of the shunt capacitance at this height,
and the model's two C_ox lie at 1.13, 0.96 and 0.90 of KLayout-PEX on the
bare coils of the three cells (test ``spiral-oxide-kpex-*``). The ladder
sheds inductance as the frequency rises, so L reads high below the band
(57.2 pH at 1 GHz for the one-turn cell of 51.4 pH, from
``stelix::spiral_l_q`` at 27 C).

4 Extraction
============

``extract/pex.tcl`` writes the netlist that signoff simulates. The devices
and their measured sizes come from the kit's LVS deck, and each
``inductor`` line of the deck becomes
``XL<k> spiral<k>_LA spiral<k>_LB sub inductor2 w= s= d= nr_r= cpar=0``.
The wiring comes from KLayout-PEX 0.6.12 with its 2.5D engine in mode RC, in
a Python 3.12 environment that ``make kpex`` installs under ``build/``.
KLayout-PEX stops on the inductor layers, so it is run on a flat copy
without the metal under each marker and without the IND layers. The copy
carries a TopMetal2 pin ``spiral<k>_LA`` or ``spiral<k>_LB`` where each
device pin leaves its marker, and the spiral is joined to the wiring at those
nodes. A deck spiral finds its terminals by the deck's net name among the
labels of each terminal's net, so every net that meets a spiral must carry a
label. The model's capacitors and substrate resistors are written at the
same nodes as elements, which keeps the netlist above half of the
capacitance that Magic finds in the spiral metal.

Note that KLayout-PEX in mode RC stops on an npn13G2, for which it has no
resistance layer of the emitter window, and that the clipped copy loses the
coupling between a spiral body and wiring routed near it.

5 Signed-off cells
==================

The bench ``benches/spiral.sp`` drives LA of each extracted cell with LB and
the ring grounded, and prints L and Q at 17.35 GHz and the self-resonance,
where Im(Z) falls through zero. The rows hold L within 5 % of the model at
27 C, Q at 0.9 of the model's Q at 85 C, and the self-resonance above
35 GHz.

The figures below are from ``signoff run signoff/primitives.toml`` as
``make`` ran it on 2026-12-22, which ended in SIGNOFF OPEN with only the lvs
of the device-less ring and pads open, each listed as a tool row in
``signoff/pending``. Every spiral is clean in the kit's DRC, matches its
schematic in LVS and meets its rows.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - cell
     - area um2
     - wiring fF
     - L nH, tt
     - Q, tt
     - Q, slow_hot
     - Q, fast_cold
     - SRF GHz, tt
   * - stx_spiral_w4_s2p1_d26_n1
     - 4694
     - 18.7
     - 0.0514
     - 10.2
     - 8.98
     - 12.0
     - 430
   * - stx_spiral_w5_s2p1_d60_n2
     - 14214
     - 51.9
     - 0.491
     - 14.3
     - 12.4
     - 17.4
     - 89.2
   * - stx_spiral_w5_s2p1_d66_n3
     - 19440
     - 69.2
     - 1.288
     - 15.9
     - 14.1
     - 18.6
     - 50.3

The model alone (``stelix::spiral_l_q`` at 27 C) gives L of 0.0514, 0.489
and 1.273 nH and Q of 10.4, 14.4 and 16.1 for the same cells. The extracted netlist adds the stubs,
the exit via of the underpass and their capacitance.
