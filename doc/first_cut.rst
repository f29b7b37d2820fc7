.. ------------------------------------------------------------------------
.. first_cut.rst
.. Hand sizing of the first coupled_vco_8g7 cut
.. ------------------------------------------------------------------------

=================================
coupled_vco_8g7 first cut sizing
=================================

The block is now sized by dasil.sizer (doc/sizer.rst). The figures below belong to the
hand-sized first cut on the voltage-biased core, with M5 driven from vbias_p and the NMOS pair's
sources on ground. tests/cases/first_cut.toml keeps its pairs and tank on the current-biased core,
with mirrored tails and reference currents in place of vbias_p, as a fixed case of `make check-fo`
(doc/tank_equations.rst, section 5).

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

2. Sizes
========

The NMOS pair has no tail, so its gates and drains sit at VDD and its current is set by its width.
Its gm/ID is near 3.2 /V, which makes it a poor source of negative conductance per milliampere. The
PMOS pair is drawn wide so that it runs near threshold at a gm/ID near 12 /V, carries most of the
loss and gives most of the tank capacitance. M5 sets the PMOS current from vbias_p. The sizes of
the first cut are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - W
     - L
     - Fingers
   * - M1, M2
     - 5 um
     - 0.13 um
     - 2
   * - M3, M4
     - 240 um
     - 0.13 um
     - 60
   * - M5
     - 40 um
     - 0.13 um
     - 20
   * - C1, C2
     - 40.8 um x 40.8 um (2.5 pF)
     -
     -
   * - C3
     - 7.3 um x 7.3 um (81 fF)
     -
     -

The controls span vwell from 0.3 V to 1.0 V and vbias_p from 0 V to 0.1 V. The weakest setting is
vwell 0.3 V and vbias_p 0.1 V.

3. Loop gain
============

The negative conductance of each pair is (gm - gds)/2 at the DC operating point of the weakest
setting. The values below come from the PSP operating-point values of an ngspice op run of the
first-cut netlist with the bench's inductors, at each corner's MOS, MIM and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS pair
     - PMOS pair
     - Sum
     - Loop gain against 5.53 mS
     - Supply current at DC
   * - tt
     - 1.89 mS
     - 8.31 mS
     - 10.20 mS
     - 1.84
     - 5.35 mA
   * - ss_hot
     - 1.41 mS
     - 6.31 mS
     - 7.73 mS
     - 1.40
     - 4.05 mA
   * - ff_cold
     - 2.43 mS
     - 11.29 mS
     - 13.72 mS
     - 2.48
     - 7.03 mA

In the current-limited regime the differential amplitude is near (2/pi) I R_p. This gives 0.62 V at
tt and 0.47 V at ss_hot. In `signoff sim signoff/coupled_vco_8g7.toml startup tune --schematic` on
attempt a8, the startup bench, run at the weakest setting, settles at 0.660 V and 0.425 V, and the
least swing over the tune grid at ss_hot is 0.422 V.

4. Frequency
============

The small-signal capacitance at the operating point is about 7 fF from the NMOS pair, 243 fF from
the PMOS pair (203 fF in series with the 1.25 pF of the two coupling capacitors) and 81 fF from C3,
291 fF in all. With the lossy form this gives 10.35 GHz, while the tune bench of the same schematic
run at tt gives 8.94 GHz to 9.21 GHz. The estimate at the DC point misses about 120 fF of
large-signal capacitance, mostly the PMOS gate capacitance near the peaks of the swing, so C3 was
set by simulation and not by this estimate. The miss stands in signoff/pending as
dasil:miss:first_cut_fo_estimate until the tank equations replace this hand estimate.

5. Recorded attempts
====================

The attempts below were run with `signoff sim signoff/coupled_vco_8g7.toml startup tune --schematic
--samples 0` on copies of the family file. Attempt b0 is the starting point (M1 and M2 8 um with 4
fingers, vbias_p 0.1 V to 0.25 V), and every other attempt differs from it only in the listed
values. The first cut is attempt a8.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from b0
     - tt range
     - ss_hot swing, least over the tune grid
     - ff_cold current
   * - b0
     - none
     - 320 MHz
     - 0.226 V
     - 9.41 mA
   * - a1
     - M1, M2 4 um (2 fingers)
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
   * - a6
     - M1, M2 4 um, vbias_p 0 V to 0.1 V
     - 248 MHz
     - 0.366 V
     - 8.23 mA
   * - a7
     - M1, M2 6 um (3 fingers), vbias_p 0 V to 0.1 V
     - 290 MHz
     - 0.473 V
     - 9.56 mA
   * - a8
     - M1, M2 5 um (2 fingers), vbias_p 0 V to 0.1 V
     - 277 MHz
     - 0.422 V
     - 8.96 mA
   * - a9
     - M1, M2 6 um, vbias_p 0.04 V to 0.12 V
     - 258 MHz
     - 0.431 V
     - 8.96 mA

Attempt a8 meets the start-up, swing and current rows on the schematic at all three corners, with
0.4% margin on the current at ff_cold and 5% on the swing at ss_hot. No attempt reaches 400 MHz of
tuning at ss_hot, because the narrow vbias_p span that holds the current budget also holds the
current tuning. A larger C3 centres the band lower but lowers the tank's parallel resistance,
because the loss resistor of every inductor is fixed at its value for 8.7 GHz.

6. After extraction
===================

The figures below come from a whole `signoff run signoff/coupled_vco_8g7.toml` on the layout of
commit d24790e, built by `make all`, with RC extraction (262.1 fF of wiring capacitance). The run was
made twice and gave the same figures. The CI run of commit 1a9d0e5 on a clean clone gave the same
figures for the four failing rows, the power flatness row and the area. DRC is clean, LVS matches 8 devices and 8 ports, and the cell is
7931.3 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - tuning range
     - 124.7 MHz
     - 118.2 MHz
     - 233.7 MHz
     - fails
   * - lowest frequency
     - 8.770 GHz
     - 8.682 GHz
     - 8.668 GHz
     - fails at tt
   * - highest frequency
     - 8.895 GHz
     - 8.800 GHz
     - 8.902 GHz
     - met
   * - start-up
     - 1.974 ns
     - no figure, the swing settles below 0.4 V
     - 1.169 ns
     - fails at ss_hot
   * - swing
     - 0.561 V
     - 0.291 V
     - 0.779 V
     - fails at ss_hot
   * - core current
     - 6.56 mA
     - 4.94 mA
     - 8.61 mA
     - met

The mismatch rows (start-up at most 1.975 ns, swing at least 0.558 V), the tank balance (1.111 at
most), the gate stress (1.478 V at most) and the well forward bias (0.234 V at most) are met. The
power flatness stretch row is missed at ss_hot with 4.20 dB (2.35 dB at tt, 1.47 dB at ff_cold). The
run reports a missed stretch row as a note, and its help asks that a pending row under which
nothing fails be removed, so the miss stood in signoff/pending as the project's own row
dasil:miss:power_flatness (the locked pending list takes project misses only as dasil:miss rows).
The sized block meets the row (doc/sizer.rst, section 5), and the row has left the list.

The layout before this one (commit cb96599, attempt a8 on the reworked layout) stacked the
source buses of M3 and M4 from Metal2 to Metal5, stacked the whole gate bars from Metal2 to Metal4,
and laid a Metal5 plate of psrc over the whole PMOS pair. Its whole run gave a lowest frequency of
8.672 GHz at tt, a highest frequency of 8.691 GHz at ss_hot (failing) and a swing of 0.287 V at
ss_hot, with 312.2 fF of wiring capacitance. In this layout the source buses stay on Metal2 and rise
to Metal5 only at their inner ends, the gate bars are stacked only over a joint two tracks long, and
the psrc plate spans only the inner ends and the tail drain.

Capacitance. In Magic's plain extraction of the run (flat.ext) each PMOS tank node has the
capacitances below, in fF, against those of the layout before.

.. list-table::
   :header-rows: 1

   * - To
     - ptank_p, this layout
     - ptank_n, this layout
     - ptank_p, layout before
   * - psrc
     - 52.3
     - 50.2
     - 73.9
   * - substrate
     - 19.6
     - 19.6
     - 20.2
   * - vwell
     - 18.3
     - 19.1
     - 18.8
   * - the other PMOS tank node
     - 11.6
     - 11.6
     - 10.6
   * - the NMOS tank node on the same side
     - 4.0
     - 4.2
     - 4.0

For the differential mode psrc, the substrate and vwell are grounds, so the wiring adds about
(52.3 + 19.6 + 18.3)/2 + 11.6 = 56.7 fF across the PMOS tank, against 67.0 fF before. The lowest
frequency at tt rose by 1.1%, which fits 10.3 fF less on a tank of about 460 fF. Of the psrc
coupling, about 44 fF per node remains when the stacked metal is taken away in copies of the layout
before, so it comes from the Metal2 source bus and the Metal1 fingers of M3 and M4 and grows with
their width.

The netlist that the run simulates holds the same capacitance as flat.ext: summing its 82 wiring
capacitors gives 106.0 fF at ptank_p, as flat.ext does. Magic's own RC output (rc/flat.spice of
the run) holds 140.1 fF there, because its extresist step adds each coupling to the substrate
while keeping the coupling too. The netlist that the run simulates does not carry that excess.

Resistance. A C-only extraction (a copy with parasitics = "c", `signoff sim
signoff/coupled_vco_8g7.toml startup --corner ss_hot --samples 0`) gives a swing of 0.374 V at
ss_hot (0.355 V on the layout before), against 0.291 V with RC. In copies of the run's start-up deck
at ss_hot, run with ngspice, the resistors of chosen nets were scaled by 1/1000 and the swing was
taken as half the peak-to-peak differential NMOS tank voltage over the last 10 ns, a cruder measure
than the bench's. The deck as run gives 0.303 V, psrc alone 0.315 V, vdd and vss 0.314 V, the PMOS
tank nets 0.347 V and all nets 0.373 V. The resistance of the PMOS tank nets costs the most, but
with no wiring at all the swing at ss_hot stays under 0.4 V, so the fix lies in the sizing (finding
R7 of the design review), and the layout alone can't meet the row. The wiring stays in
signoff/pending as dasil:miss:tank_wiring.

Centring. With about 120 MHz of range, the band meets 8.7 GHz at all three corners only in a narrow
window. A copy with C3 at 7.7 um x 7.7 um (attempt c1, a whole run) moved the band to 8.661 to
8.776 GHz at tt, 8.548 to 8.664 GHz at ss_hot and 8.575 to 8.801 GHz at ff_cold. The lowest
frequency was met, the highest failed at ss_hot, and the swing at ss_hot fell to 0.267 V. Linear
interpolation between the two runs meets both at C3 sides from 7.557 um to 7.594 um, with at most
about 6 MHz of margin, so C3 stays at 7.3 um and the centring waits for a wider range.
