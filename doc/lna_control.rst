===================================
Stelix LNA enable and trim control
===================================

1 Design
========

The LNA's bias is switched on and off by the pin ``en`` and trimmed in four
steps by the pins ``trim1`` and ``trim0``. The pins are static. In the tile
they are driven by the register ``blocks/lna/control.v`` from 1.2 V logic,
and they also accept 2.5 V logic. Every device of the control is an sg13_hv
MOS device inside ``lna``, drawn by ``stelix::bias_input`` and
``stelix::bias_elements`` in ``stelix/design/bias.tcl``.

Each pin has an input stage. An NMOS receiver (w 4 um, l 0.45 um) pulls an
internal node low against a PMOS load of about 1 uA, so the stage trips near
the NMOS threshold, and two inverters give the full-swing signal and its
complement (``bias_en`` and ``bias_enb``, ``bias_t1`` and ``bias_t1n``,
``bias_t0`` and ``bias_t0n``). A long NMOS (w 0.5 um, l 80 um) pulls each
pin down, so that an open pin reads low. It draws 0.72 to 1.42 uA from a
pin at 1.2 V over the corners at -40 and 85 C (``trim-lna-pulldown``). The ``en`` pull-down is always on. The loads and
pull-downs of the two trim stages are switched by the internal enable, and
a reset device holds each trim stage while the LNA is disabled, so that no
level on a trim pin makes a path from vdd or from the pin's driver.

With ``en`` low the PMOS clamps pull the reference's gate line and the
start-up node to vdd, and NMOS clamps pull the follower gates and base feeds
of Q1 and Q2 low. The cascode base stack is fed from the reference and stops
with it. No branch from vdd to ground is then left on, and the supply draws
only leakage.

The reference is a Delta-V_BE core of QA against eight QB units, with the
trim ladder in QB's emitter. A decoder selects one of four equal switches,
one for each internal code, and each code up divides the ladder path and its
switch by 1.06, so the reference current rises by about 6 % a step. The
internal code is the pin code XOR 01, so that low or open pins give code 1,
the tuned middle code. While the LNA is disabled the trim stages read pins
11 (code 2), which draws nothing because the core is off.

The reference starts through an injector. A sense copy of the reference
current lifts the start-up node against a weak pull-down. While the
reference is off that node is low, and a PMOS injector feeds the QA node
until the reference current turns it off. The injector is off in the
enabled state.

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - pin
     - function
   * - ``en``
     - high enables the bias; low or open stops the reference and pulls the
       base feeds of Q1 and Q2 low
   * - ``trim1``, ``trim0``
     - reference trim; internal code = pins XOR 01, so 00 or open pins give
       code 1

The internal codes and their pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - pins ``trim1 trim0``
     - internal code
     - reference current
   * - 01
     - 0
     - least
   * - 00
     - 1
     - the tuned value, the default
   * - 11
     - 2
     - one step above code 1
   * - 10
     - 3
     - greatest

2 Tile register
===============

``blocks/lna/control.v`` is the register that drives the pins in the tile.
It loads a 3-bit word {``en``, ``trim1``, ``trim0``} on the rising edge of
``strobe`` and holds it between strobes. ``reset`` is asynchronous and
active high, and clears the word to 000, which leaves the LNA disabled with
pins 00. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - ``reset``
     - input
     - asynchronous, active high; clears the word to 000
   * - ``strobe``
     - input
     - loads ``word`` on its rising edge
   * - ``word[2:0]``
     - input
     - {``en``, ``trim1``, ``trim0``}
   * - ``en``, ``trim1``, ``trim0``
     - output
     - the loaded word, to the LNA's pins

``make control`` builds it with ngspice's ``vlnggen`` and Verilator into
``build/control/control.so``, which the benches load into d_cosim, and
``make`` builds that library from source. Verilator starts every register
at zero, so a d_cosim run cannot show whether the reset works. The Icarus
testbench ``tests/control_tb.v`` is the check of that. It checks the reset
state from time 0, each of the eight words loaded on a strobe, a word that
changes without a strobe, a word that changes while the strobe is high, an
asynchronous reset of a loaded word and a strobe during reset.
``tests/control.test`` runs it from ``make test``, and also on three planted
faults of the register under ``tests/faults/``, each of which it must fail.

3 Input levels
==============

``benches/pins.sp`` sweeps each pin from 0 to 2.5 V with the other pins low
(``en`` at 1.2 V while a trim pin is swept). A stage's low level is the pin
voltage at which its internal signal passes 10 % of vdd, and its high level
the voltage at which it passes 90 %. VIL is the least low level of the three
stages and VIH the greatest high level. The table below gives them at each
corner at -40 and 85 C and at 2.25 and 2.75 V, from ``signoff sim
signoff/lna.toml pins --schematic`` on the schematic of 2026-12-22 after
the sizing rerun, with R_f1 of 720 ohm, the one that every later table of
this document is run on.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - corner
     - VIL, -40 C, 2.25 V
     - VIL, 85 C, 2.25 V
     - VIH, -40 C, 2.75 V
     - VIH, 85 C, 2.75 V
     - unit
   * - tt
     - 0.620
     - 0.520
     - 0.640
     - 0.549
     - V
   * - slow_hot
     - 0.690
     - 0.589
     - 0.708
     - 0.615
     - V
   * - fast_cold
     - 0.553
     - 0.454
     - 0.572
     - 0.480
     - V

The stated levels are the extremes of that run, listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - level
     - value
     - where
   * - VIL
     - 0.454 V
     - fast devices, 85 C, 2.25 V
   * - VIH
     - 0.708 V
     - slow devices, -40 C, 2.75 V

A pin below 0.45 V therefore reads low and one above 0.71 V reads high at
every corner. The project holds VIL at 0.3 V or more and VIH at 0.9 V or
less (rows ``input_low_v`` and ``input_high_v``), which leaves 0.18 V under
a 1.2 V logic high from a driver at 1.08 V. The stages have no hysteresis,
because the pins are static.

4 Off current and wake
======================

``benches/wake.sp`` drives the pins from the register under d_cosim, with
bridges of 0 and 1.2 V. A first operating point with ``en`` forced to 1.2 V
gives the enabled supply current. The transient then starts from reset,
loads the disabled words 001, 010 and 011 at 50, 100 and 150 ns and word
100 at 200 ns. The off current is the greatest supply current of the four
disabled words. The wake time runs from the ``en`` edge to the last time the
supply current lies more than 1 % from the enabled current. It is not
printed when the 3.2 us run ends outside 1 %, or when the enabled operating
point draws under 1 mA, which is the dead state of the reference, so that a
reference that never starts fails the row.

The figures below are from ``signoff sim signoff/lna.toml wake --schematic``
on that schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 22 16

   * - corner
     - off current, 2.5 V
     - wake, 2.5 V
     - wake, -40 C, 2.25 V
     - enabled current, 2.5 V
   * - tt
     - 0.58 nA
     - 233 ns
     - 249 ns
     - 4.362 mA
   * - slow_hot
     - 1.92 nA
     - 260 ns
     - 276 ns
     - 4.776 mA
   * - fast_cold
     - 0.41 nA
     - 195 ns
     - 223 ns
     - 3.751 mA

The limits are 10 uA for the off current and 1000 ns for both wake rows.
``tests/wake.test`` also runs the LNA with ``en`` low or open and each trim
pin low, open, at 1.2 V and at 2.5 V, at the three corners. The supply draws
at most 1.96 nA in any of those 32 cases, and the pin sources give under
1e-5 uA (``tclsh tests/all.tcl wake``).

5 Trim
======

``benches/trim.sp`` drives ``en`` and the trim pins at 1.2 V and prints the
supply current at the four internal codes, and each step as a percentage of
the current at code 1. The currents below are from ``signoff sim
signoff/lna.toml trim --schematic`` on that schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - corner
     - code 0
     - code 1
     - code 2
     - code 3
     - steps
   * - tt
     - 4.116 mA
     - 4.362 mA
     - 4.630 mA
     - 4.913 mA
     - 5.63 to 6.49 %
   * - slow_hot
     - 4.507 mA
     - 4.776 mA
     - 5.067 mA
     - 5.372 mA
     - 5.65 to 6.38 %
   * - fast_cold
     - 3.551 mA
     - 3.751 mA
     - 3.973 mA
     - 4.210 mA
     - 5.33 to 6.30 %

The project holds the trim monotonic, with every step between 4 and 8 % of
the code 1 current (rows ``trim_monotonic``, ``trim_step_least_pct`` and
``trim_step_greatest_pct``). Note that code 3 at slow_hot draws 5.37 mA,
0.63 mA under the 6 mA limit of the supply current, which the specification
holds at the default code. The same currents at pin levels of 2.5 V agree
with those at 1.2 V within 0.1 %, and open pins give code 1
(``trim-lna-levels``).

6 Verification
==============

The benches and the tests of the control are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - bench or test
     - holds
   * - ``wake.sp``
     - rows off_current_ua, wake_ns and wake_cold_low_supply_ns
   * - ``trim.sp``
     - the project's trim rows, judged by signoff on the schematic at
       every corner
   * - ``pins.sp``
     - the project's input rows, judged by signoff on the schematic at
       every corner, -40 and 85 C and 2.25 and 2.75 V
   * - ``tests/wake.test``
     - the wake measure on waveforms of known settling, an RC stand-in of
       100 ns against tau ln(100) within 5 %, the greatest disabled word,
       the row just past 10 uA, a missing register library, the LNA without
       its start-up injector and with its decoder on the raw trim pins, and
       the off current at every pin level
   * - ``tests/trim.test``
     - the step lines on known currents, each step limit just past and just
       inside, and the LNA at pin levels of 1.2 and 2.5 V
   * - ``tests/pins.test``
     - the levels of stand-ins with linear stages, the least and greatest
       picks in both orders, and each limit just past and just inside
   * - ``tests/control.test``
     - the register under Icarus, and three planted faults of it

The trim and input rows of the project gate like the rows of the
specification. Until the layout exists, signoff judges each through its
ROW/schematic item, and each layout item is listed in ``signoff/pending``
under the locked list's rows ``lna:spec:trim_*`` and ``lna:spec:input_*``.
