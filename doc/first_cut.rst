.. ------------------------------------------------------------------------
.. first_cut.rst
.. Hand sizing of the first coupled_vco_8g7 cut
.. ------------------------------------------------------------------------

=================================
coupled_vco_8g7 first cut sizing
=================================

1. Tank
=======

Each tank has a 2 nH differential inductor, and four 3.5 nH chokes load the differential tank with
two 7 nH branches, so the tank inductance is 1/(2/2 nH + 2/7 nH) = 0.778 nH. Every inductor has
Q = 4 at 8.7 GHz, so the whole tank has Q = 4 there. The numbers of the tank are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand value
   * - wL at 8.7 GHz
     - 42.5 ohm
   * - Parallel loss resistance (wL/Q)(1 + Q^2)
     - 180.7 ohm
   * - Tank loss conductance
     - 5.53 mS
   * - Capacitance for 8.7 GHz, lossy form w^2 = 1/(LC) - (R/L)^2
     - 405 fF
   * - Capacitance for 8.7 GHz, lossless form
     - 430 fF
   * - Reactance of one 2.5 pF coupling capacitor at 8.7 GHz
     - 7.32 ohm
   * - 2C / C_tank
     - 12.3

2. Pairs
========

The NMOS pair has no tail, so its gates and drains sit at VDD and its current is set by its width.
Its gm/ID is near 3.3 /V, which makes it a poor source of negative conductance per milliampere. The
PMOS pair is drawn wide (240 um) so that it runs near threshold at a gm/ID near 15 /V, carries most
of the loss and gives most of the tank capacitance. M5 sets the PMOS current from vbias_p.

The negative conductance of each pair is (gm - gds)/2 at the DC operating point of the weakest
setting (vwell 0.3 V, vbias_p 0.25 V). The values below come from the PSP operating-point values of
an ngspice op run of the first-cut netlist with the bench's inductors, at each corner's MOS, MIM and
temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS pair
     - PMOS pair
     - Sum
     - Loop gain against 5.53 mS
     - Supply current at DC
   * - tt
     - 2.98 mS
     - 5.35 mS
     - 8.33 mS
     - 1.51
     - 5.33 mA
   * - ss_hot
     - 2.23 mS
     - 3.87 mS
     - 6.10 mS
     - 1.10
     - 4.01 mA
   * - ff_cold
     - 3.82 mS
     - 7.50 mS
     - 11.32 mS
     - 2.05
     - 6.50 mA

In the current-limited regime the differential amplitude is near (2/pi) I R_p, which gives 0.61 V
at tt for 5.33 mA. The startup bench at tt settles at 0.573 V. At ss_hot the loop gain of 1.10
limits the amplitude instead, and the bench settles at 0.226 V.

3. Frequency
============

The small-signal capacitance at the operating point is about 10 fF from the NMOS pair, 238 fF from
the PMOS pair (in series with the 1.25 pF of the two coupling capacitors, 200 fF) and 81 fF from
C3, 291 fF in all. With the lossy form this gives 10.36 GHz, while the tune bench at the same
setting gives 9.08 GHz. The estimate at the DC point misses about 120 fF of large-signal
capacitance, mostly the PMOS gate capacitance near the peaks of the swing, so C3 was set by
simulation and not by this estimate. The miss stands in signoff/pending as
dasil:miss:first_cut_fo_estimate until the tank equations replace this hand estimate.

4. Recorded attempts
====================

The first cut shows the conflict between start-up at ss_hot and 9 mA at ff_cold. The attempts
below were run with `signoff sim signoff/coupled_vco_8g7.toml startup tune --schematic --samples 0`
on copies of the family file that differ from the first cut only in the listed values.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the first cut
     - tt range
     - ss_hot swing
     - ff_cold current
   * - first cut
     - none
     - 320 MHz
     - 0.226 V
     - 9.41 mA
   * - a1
     - M1, M2 4 um (ng 2)
     - 171 MHz
     - no oscillation
     - 6.70 mA
   * - a2
     - M1, M2 4 um, vbias_p 0 V to 0.15 V
     - 247 MHz
     - 0.262 V
     - 8.23 mA
   * - a3
     - M5 30 um, vbias_p 0.05 V to 0.2 V
     - 283 MHz
     - 0.221 V
     - 8.97 mA
   * - a4
     - a2 with C3 9 um x 9 um
     - 156 MHz
     - 0.149 V
     - 8.22 mA
   * - a5
     - M1, M2 6 um, C3 9 um x 9 um, vbias_p 0.05 V to 0.25 V
     - 178 MHz
     - no oscillation
     - 8.79 mA

No attempt meets both the ss_hot swing and the ff_cold current. A larger C3 centres the band lower
but lowers the tank's parallel resistance, because the loss resistor of every inductor is fixed at
its value for 8.7 GHz. The first cut keeps the first sizes, and the sizer takes the budgets up.
