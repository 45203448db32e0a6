===================================
Stelix LNA ringing after a kick
===================================

1 Design
========

An internal loop of the LNA (the bias, the supply or ground return, or the
base of Q3 through C_mu into Q2) can oscillate while mu at the two ports
holds, and the linear ``.sp`` analysis shows no growth there. The testbench
``benches/kick.sp`` therefore kicks two inner nodes of the enabled LNA with
a short current pulse and watches them settle. The nodes are the Q1
collector ``c1``, the interstage node, and the Q3 base ``b3``, which is
bypassed by a MIM capacitor.

The LNA is enabled (``en`` at vdd, both trim pins at 0 V), and ``in`` and
``out`` are terminated in 50 ohm to ground with no RF source. A 10 ns
transient starts from the operating point with a step of 1 ps (tstep and
tmax). The value of each node at time 0 is therefore its operating point.
The row ``ringing_decay`` of the specification holds the figure
``kick.ring_ratio`` to at most 0.1 at every corner.

2 Kick
======

One current source at top level is placed on each node. A source on node
``xdut.c1`` joins the inner net ``c1`` when ngspice flattens the deck, so
the testbench stays a plain deck. The pulse is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - parameter
     - value
   * - height
     - 50 uA into each node
   * - timing
     - starts at 10 ps, 1 ps edges, 4 ps flat
   * - charge
     - 0.25 fC on each node
   * - first swing on the LNA at tt
     - about 1.04 mV at ``c1`` and 0.29 mV at ``b3``

The response is linear. At tt the ratios of both nodes agree within 0.2 %
with pulses of 25, 50 and 100 uA.

3 Measure
=========

For each node, the early deviation is the largest absolute difference from
the operating point from 0 to 1 ns, and the late deviation is the largest
from 9 to 10 ns, both window ends included. The node's ratio is late over
early, and ``ring_ratio`` is the greater of the two ratios. A slow return of
the bias to its operating point counts as late deviation, just as ringing
does.

The windows are masks on the time vector, because ngspice clamps an index
past the end of a vector without a warning. Nothing is printed unless the
run starts at 0, reaches 10 ns and holds two points or more in each window.
Nothing is printed either when the operating point of a node is under
0.1 V. A kick on a net name that the LNA does not hold makes a dangling node
of that name, and ngspice solves it at 0 V without an error. An early
deviation under 1 uV (the absolute voltage tolerance of the transient) means
that the kick did not land, and then that node has no ratio and
``ring_ratio`` is not printed.

The figures that the testbench prints are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - ``ring_ratio``
     - the greater of ``ring_ratio_c1`` and ``ring_ratio_b3``, the row's figure
   * - ``ring_ratio_c1``, ``ring_ratio_b3``
     - late over early deviation of each node
   * - ``c1_early_mv``, ``b3_early_mv``
     - largest deviation from 0 to 1 ns (mV)
   * - ``c1_late_mv``, ``b3_late_mv``
     - largest deviation from 9 to 10 ns (mV)
   * - ``c1_op_v``, ``b3_op_v``
     - operating point, the value at time 0 (V)

4 Hand check
============

``tests/kick.test`` runs the testbench through signoff on a stand-in LNA
that holds a parallel RLC tank at each node, biased from a source like the
LNA's nodes. A kick of charge q starts a tank ringing from q / C under an
envelope exp(-t pi f / Q). At 5 GHz the first peak in the late window comes
exactly 9 ns (45 periods) after the first peak in the early window, so the
ratio is exp(-pi f 9 ns / Q). The tanks have C = 1 pF, L = 1.0132 nH and
R = Q sqrt(L / C). Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 20 19 19

   * - node
     - Q
     - R (ohm)
     - quantity
     - expected
     - read
   * - ``c1``
     - 150
     - 4775
     - ratio
     - 0.3897
     - 0.3917
   * - ``b3``
     - 100
     - 3183
     - ratio
     - 0.2432
     - 0.2446
   * - ``c1``
     - 150
     - 4775
     - first swing (mV)
     - 0.25
     - 0.2484

The test allows 10 % on each ratio and 5 % on the first swing. Stand-ins
whose nodes are driven by sources hold the row's verdict at ratios of
0.0999 and 0.1001 on either node. A stand-in without ``c1`` or without
``b3`` prints no figure, and the row is not measured.

5 Planted fault
===============

The patch ``tests/faults/lna_interstage_negative_r.patch`` adds a negative
conductance of 1/60 S from ``c1`` to vss to a copy of the LNA. The
conductance senses ``c1`` through a 0.1 pF and 1 kohm high-pass, so it
draws no direct current and the operating point is kept, and a tanh limits
its current to 0.33 mA. The conductances at tt are listed below. They were
read by the AC deck of the case ``kick-fault-conductance`` in
``tests/kick.test``, run outside the test suite on the schematic after the
sizing rerun.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - netlist
     - tank resonance at ``c1``
     - conductance there
   * - the LNA
     - 16.24 GHz
     - 10.46 mS
   * - the patched copy
     - 16.62 GHz
     - -5.00 mS

The patched copy oscillates near 16.6 GHz and reads a ``ring_ratio`` of
1.16 at tt, so the row is missed. The operating point of ``c1`` agrees with
that of the LNA within 0.1 mV. These figures come from ``signoff sim
signoff/lna.toml kick --schematic --corner tt`` on the patched copy, which
is the run of the case ``kick-fault-negative-r`` (``tclsh tests/all.tcl
kick``).

6 Figures of the LNA
====================

The figures below come from ``signoff sim signoff/lna.toml kick
--schematic`` on the schematic of 2026-12-22 after the sizing rerun (R_f1
of 720 ohm and a 1 pF bypass at ``b3``). The run takes about 10 s for the
three corners.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - ``c1_op_v``
     - 1.1074
     - 0.8130
     - 1.4068
   * - ``b3_op_v``
     - 2.0582
     - 2.0556
     - 2.0558
   * - ``c1_early_mv``
     - 1.0379
     - 0.9794
     - 1.1012
   * - ``c1_late_mv``
     - 0.0086
     - 0.0107
     - 0.0057
   * - ``b3_early_mv``
     - 0.2874
     - 0.2549
     - 0.3264
   * - ``b3_late_mv``
     - 0.0094
     - 0.0138
     - 0.0052
   * - ``ring_ratio_c1``
     - 0.0083
     - 0.0109
     - 0.0052
   * - ``ring_ratio_b3``
     - 0.0327
     - 0.0541
     - 0.0161
   * - ``ring_ratio``
     - 0.0327
     - 0.0541
     - 0.0161

Neither node rings. The late deviation of ``b3`` is the return of its
bypass capacitor to the operating point through the base stack, a
monotonic tail that reads about exp(-9 ns / tau) on its own. On the
earlier schematic (R_f1 of 650 ohm, a 3 pF bypass) that tail had a time constant of about 6.3 ns at tt
and 7.1 ns at slow_hot, and ``ring_ratio`` read 0.195 at tt and 0.234 at
slow_hot, which missed the row. The bypass is now 1 pF, which still
holds ``b3`` at about 9 ohm in the band. The kick of ``c1`` also reaches
``b3`` within the first nanosecond, so ``ring_ratio_b3`` reads a little
lower with both kicks than with ``b3`` kicked alone. At ``c1`` the late
deviation is a tail of about 10 uV.
