======================================
Stelix LNA two-tone intercept
======================================

1 Testbench
===========

The input third-order intercept of the LNA is read from a two-tone
transient in ``benches/iip3.sp``. Two sine sources in series drive ``in``
through a 50 ohm source resistor, and ``out`` is loaded by 50 ohm. The LNA
is enabled (``en`` at vdd, both trim pins at 0 V). The specification's
stretch row ``iip3_dbm`` holds the figure ``iip3.iip3_dbm`` to at least
-15 dBm.

The tones are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - value
   * - frequencies
     - 17.30 and 17.40 GHz, 100 MHz apart
   * - level
     - ``pin_dbm`` each, -40 dBm by default, as available power from the
       50 ohm source
   * - IM3 products
     - 17.20 GHz (2 f1 - f2) and 17.50 GHz (2 f2 - f1)

The level is a parameter of the deck, so it can be set from the command
line, for example ``signoff sim signoff/lna.toml iip3 --schematic --corner
tt --at pin_dbm=-50``. The tone power is not taken from the parameter but
read back from the spectrum of the source EMF, as E^2 / (8 x 50 ohm) for a
peak EMF E. Output power is V^2 / (2 x 50 ohm) for a peak amplitude V at
``out``.

The intercept of each side is the tone power plus half the distance from
the fundamental to its IM3 product, the lower side taking the 17.30 GHz
tone and the 17.20 GHz product and the upper side the 17.40 GHz tone and
the 17.50 GHz product. ``iip3_dbm`` is the lower of the two.

2 Spectrum
==========

The transient runs to 60 ns with a step of at most 1 ps (tstep and tmax).
Two windows of 10 ns, 40 to 50 ns and 50 to 60 ns, are linearized onto the
1 ps grid and passed to ngspice ``spec`` at 28 bins of 100 MHz from 16.0 to
18.7 GHz. A window of 10 ns is exactly one period of the tone spacing, so
both tones and every intermodulation product fall on a bin and no leakage
window is needed. ``spec`` applies a Hanning window unless told otherwise,
so the bench sets ``specwindow`` to ``none``. ``spec`` leaves out the first
of the 10001 points of a window, so it sums exactly one period. The figures
come from the later window.

The levels take some tens of nanoseconds to settle after the tones
start. The effect of the settling time on the readings at tt was measured
by moving both windows later, as listed below (1 ps step, -40 dBm). The
bench row is from ``signoff sim signoff/lna.toml iip3 --schematic`` on the
schematic of 2026-12-22 after the sizing rerun. The other rows were run by
ngspice on copies of its deck at tt with the windows moved, which are not
kept.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - measured window
     - fundamental 17.40 GHz
     - IM3 17.20 GHz
     - IM3 17.50 GHz
     - iip3_dbm
   * - 50 to 60 ns (bench)
     - -15.041 dBm
     - -59.007 dBm
     - -54.854 dBm
     - -20.104 dBm
   * - 60 to 70 ns
     - -15.041 dBm
     - -59.011 dBm
     - -54.858 dBm
     - -20.102 dBm
   * - 80 to 90 ns
     - -15.041 dBm
     - -59.011 dBm
     - -54.858 dBm
     - -20.102 dBm

The step was chosen in the same way, with the bench's windows at tt, on
copies of the deck with the step changed, as listed below. At 1 ps the
intercept is within 0.04 dB of the 0.5 ps run.
The read-back tone power lies 0.011 dB under the set level at 1 ps, which
is the loss of the linear interpolation onto the grid.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - step
     - tone power
     - IM3 17.20 GHz
     - iip3_dbm
     - floor
   * - 2.5 ps
     - -40.066 dBm
     - -59.545 dBm
     - -20.163 dBm
     - -105.0 dBm
   * - 1 ps (bench)
     - -40.011 dBm
     - -59.007 dBm
     - -20.104 dBm
     - -122.1 dBm
   * - 0.5 ps
     - -40.003 dBm
     - -58.841 dBm
     - -20.071 dBm
     - -109.9 dBm

3 Numerical floor and withheld figures
======================================

Bins 16.0 to 16.6 GHz and 18.1 to 18.7 GHz lie seven or more bins from both
tones, where only products of order 15 and higher fall, far below any level
the simulator can resolve. The greatest output level over these 14 bins is
taken as the numerical floor (``floor_dbm``). The bins between them and the
IM3 products hold the IM5 and higher products and are not used.

No figure is printed, so that the row fails, unless every one of the
following holds.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - reason
   * - the transient reached 60 ns
     - a run cut short leaves no full window
   * - each output spectrum has 28 bins
     - the bins are taken by position
   * - both tones are present at the source
     - the intercept is referred to them
   * - every level from 17.2 to 17.5 GHz stands more than 20 dB over the
       floor
     - the floor then moves an IM3 reading by under 1 dB and the intercept
       by under 0.5 dB
   * - no level from 17.2 to 17.5 GHz moved by more than 0.1 dB from the
       40 to 50 ns window
     - the run has settled

With the 1 ps step the floor of the LNA lies at -116.5 to -122.1 dBm at
-40 dBm a tone over the three corners, and at -125.8 dBm at -50 dBm a tone
at tt, so its IM3 products stand 39 to 70 dB over it.

4 Printed figures
=================

The bench prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - figure
     - meaning
   * - ``iip3_dbm``
     - the lower of the two intercepts, dBm
   * - ``iip3_low_dbm``, ``iip3_high_dbm``
     - intercept of the lower and upper side, dBm
   * - ``pin_dbm``, ``fund_dbm``, ``im3_dbm``
     - tone power, fundamental and IM3 product of the side that sets
       ``iip3_dbm``, so that ``iip3_dbm`` = ``pin_dbm`` + (``fund_dbm`` -
       ``im3_dbm``) / 2
   * - ``im3_low_dbm``, ``fund_low_dbm``, ``fund_high_dbm``, ``im3_high_dbm``
     - output power at 17.2, 17.3, 17.4 and 17.5 GHz, dBm
   * - ``floor_dbm``
     - numerical floor, dBm
   * - ``drift_db``
     - greatest change of the four output levels from the earlier window,
       dB

5 Hand check
============

``tests/iip3.test`` runs the bench through signoff on a stand-in LNA that
holds a memoryless cubic. A 50 ohm resistor matches the input, so the input
voltage x carries the available power of each tone, and a behavioural
source drives 7.5 x - 1000 x^3 through 50 ohm into the load. Its intercept
is at an input amplitude of sqrt(4/3 x 7.5 / 1000) = 0.1 V, which is
0.1^2 / (2 x 50 ohm) = -10 dBm. At -40 dBm the two tones also compress each
fundamental by 0.3 %, so the bench should read -10.013 dBm. It reads
-9.972 dBm on both sides, with the tone power at -40.011 dBm. Halving the
step gives -10.003 dBm. The test allows 0.5 dB.

A linear stand-in (the same with no cubic term) leaves the IM3 bins at the
floor, and the bench prints no ``iip3_dbm``.

6 Small-signal slopes
=====================

The LNA was run at tt with -40 dBm a tone (the run of section 7) and with
-50 dBm a tone (``signoff sim signoff/lna.toml iip3 --schematic --corner tt
--at pin_dbm=-50``). Over the 10 dB step the output levels rose as listed
below. The case ``iip3-lna-slopes`` of ``tclsh tests/all.tcl iip3`` makes
the same two runs and holds the fundamentals to a slope of 1 +- 0.05 and
the IM3 products to 3 +- 0.3.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - output
     - at -50 dBm
     - at -40 dBm
     - slope
   * - IM3 17.20 GHz
     - -86.772 dBm
     - -59.007 dBm
     - 2.776
   * - fundamental 17.30 GHz
     - -24.993 dBm
     - -14.932 dBm
     - 1.006
   * - fundamental 17.40 GHz
     - -25.113 dBm
     - -15.041 dBm
     - 1.007
   * - IM3 17.50 GHz
     - -84.168 dBm
     - -54.854 dBm
     - 2.931

The lower IM3 product rises more slowly than a cubic, so its intercept
moves from -19.12 dBm at -50 dBm to -17.97 dBm at -40 dBm. The upper side
sets ``iip3_dbm`` at both levels (-20.48 and -20.10 dBm).

7 LNA figures
=============

The figures of the schematic at the three corners, at -40 dBm a tone, came
from ``signoff sim signoff/lna.toml iip3 --schematic`` on the schematic of
2026-12-22 after the sizing rerun and are listed below. The LNA misses the
stretch row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - iip3_dbm
     - lower side
     - upper side
     - fundamental
     - IM3
     - floor
   * - tt
     - -20.10 dBm
     - -17.97 dBm
     - -20.10 dBm
     - -15.04 dBm
     - -54.85 dBm
     - -122.1 dBm
   * - slow_hot
     - -18.18 dBm
     - -15.57 dBm
     - -18.18 dBm
     - -18.38 dBm
     - -62.04 dBm
     - -119.1 dBm
   * - fast_cold
     - -22.42 dBm
     - -22.36 dBm
     - -22.42 dBm
     - -11.75 dBm
     - -46.94 dBm
     - -116.5 dBm

The fundamental and IM3 columns are those of the side that sets
``iip3_dbm``.
