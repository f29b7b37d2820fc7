.. ------------------------------------------------------------------------
.. wiring.rst
.. Wiring of the coupled VCO core and its estimate
.. ------------------------------------------------------------------------

===============================
Wiring of the coupled VCO core
===============================

1. Measurement
==============

`python -m dasil.wiring NETLIST` reads the flat netlist that `signoff extract` writes with
parasitics = "rc" and gives the series resistance of each terminal of the pairs, tails and
capacitors, and the wiring capacitance of each net. Magic names every node of a net NET__place, so
each finger of the extraction is matched to its schematic device by its model, gate net and channel
nets (drain and source in either order). A line that cannot be read, a finger that matches no
device, a device of the core without a finger, a resistor that joins two nets or a terminal with no
wiring path to its reference fails the measurement.

The series resistance of a terminal is that of the resistor network of its net, with every finger
of the terminal drawing an equal share of 1 A and the reference held at 0 V, taken as the power of
the network over the square of the current. The references are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Terminal
     - Reference
   * - drains and gates of M1 to M4, plates of C1 to C3
     - the port of the terminal's net, where the label lies and the tank inductor joins
   * - nsrc.pair, psrc.pair
     - the pair's common node, taken as half the resistance from one source of the pair to the other,
       the path of the differential current
   * - sources of M1 to M4
     - the drain of their tail, for the mirror check
   * - drains of M5 and M7
     - both sources of their pair
   * - sources of M5 and M7
     - vdd and vss

The wiring capacitance of a net is the sum of the extraction's capacitors from any node of the net
to any other net, so a capacitor between two nets counts on both.

The network solve was compared with hand calculations on small networks (series, parallel, two
fingers on a shared resistor, a node drawn by two fingers, an unbalanced bridge, a reference of two
nodes) to 1e-9, and with an ngspice .op run of an eight-resistor network driven by the finger
currents, which agreed within 2% (tests/test_wiring.py). A hand-written extraction of the core in
tests/cases/wiring_core.spice gives the hand figures of eleven terminals and the summed capacitance
of the four tank nets.

2. Layout rework
================

Run L0 is the layout of the generator at commit ccebdf0, and run L1 that of this rework, both drawn
for the record of run M2 of doc/sizer.rst and measured on `signoff extract` with parasitics = "rc".
The rework made five changes, and DRC and LVS of signoff pass on every layout case and on records
M2 and M5 (`signoff run --only drc,lvs` on each).

- The TopMetal1 pad of each NMOS drain grows outward over the ring by one TopMetal1 width, where no
  other metal lies, so its TopVia1 cuts go from 4 to 10.
- A Metal5 bridge joins the two NMOS source drops under the pair, on the path of the differential
  current from one source to the other.
- The joint of each cross-coupling link stacks the whole gate bar from Metal2 to Metal4. It stacked
  two tracks at the inner end before, which left the PMOS gates 13% apart.
- Every poly gate bar carries three rows of contacts and Via1 instead of two. A fourth row would
  make the Via1 array take the wider space of V1.b1.
- The TopMetal1 strap to C3 stops one TM1.b space short of the other tank's TopMetal1 where the plate
  is narrower than the strap. The new case layout_j, the smallest devices of the sizer's search,
  failed TM1.b without it, on the generator of L0 as well.

The figures of the record on both layouts are listed below, in ohm and fF.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - L0
     - L1
     - Budget
   * - M1.D / M2.D
     - 3.43 / 3.40
     - 2.89 / 2.87
     - 3, within 10%
   * - nsrc.pair
     - 3.98
     - 3.74
     - 3
   * - M1.S / M2.S to the tail drain
     - 4.82 / 4.82
     - 4.69 / 4.69
     - within 10%
   * - M3.D / M4.D
     - 0.30 / 0.30
     - 0.30 / 0.30
     - 3, within 10%
   * - psrc.pair
     - 0.93
     - 0.93
     - 3
   * - M1.G / M2.G
     - 2.91 / 3.14
     - 1.97 / 2.21
     - reported
   * - M3.G / M4.G
     - 1.30 / 1.48
     - 1.06 / 1.06
     - reported
   * - ntank_p / ntank_n
     - 28.0 / 28.5
     - 29.0 / 29.3
     - 7.8 (2% of C_tank), within 10%
   * - ptank_p / ptank_n
     - 96.5 / 95.2
     - 99.7 / 98.4
     - 7.8 (2% of C_tank), within 10%
   * - psrc / nsrc
     - 117.4 / 33.4
     - 119.2 / 34.7
     - none

C_tank is the capacitance of one tank net at 8.7 GHz, 389 fF, from the 2 nH tank inductor with two
6.2 nH chokes across the tank. The budget of 2% cannot be met by the routing. On L1 each PMOS tank
net couples 44 fF to 46 fF to psrc, 18 fF to 19 fF to vwell and 19 fF to 20 fF to the substrate.
The first follows the width of the PMOS pair over the cases of section 3 (0.13 fF per um on the
tank net's fitted form), as the drain and source strips of Metal1 run side by side over every
finger of the kit's PCell, and the last holds the Metal5 bottom plate of C1 or C2. None of them
depends on the wiring that the generator draws.

The rework moved the extracted band of the record little. At ss_hot the tune bench gave a range of
324.3 MHz on L0 and 326.5 MHz on L1, and a smallest swing of 0.456 V and 0.462 V, against 658.0 MHz
and 0.595 V on the schematic. On L1 with parasitics = "c" it gave 394.1 MHz and 0.534 V, so the
capacitance cost 10.3% of the swing and the resistance a further 12.1%, a loss of 22.4% against the
budget of 20%. Runs of the same bench with the resistors of one group of nets shorted (run L1R, ss_hot)
place that resistance, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Resistors shorted
     - Range
     - Smallest swing
   * - none
     - 326.5 MHz
     - 0.462 V
   * - ptank_p and ptank_n
     - 369.1 MHz
     - 0.508 V
   * - ntank_p and ntank_n
     - 331.0 MHz
     - 0.465 V
   * - psrc
     - 332.9 MHz
     - 0.470 V
   * - nsrc
     - 335.6 MHz
     - 0.472 V
   * - vdd, vss and vwell
     - 336.9 MHz
     - 0.469 V
   * - ibias_p and ibias_n
     - 325.9 MHz
     - 0.461 V

The PMOS tank's resistance, mostly that of the PMOS gates, costs most. Each gate is a lumped node
in Magic's extraction, joined to the metal through its poly contacts, so the third contact row and
the stacked joint were the levers that the layout held, and they took the PMOS gates from 1.30 and
1.48 ohm to 1.06 ohm.

3. Layout size cases
====================

The cases tests/cases/layout_a.toml to layout_j.toml and the record of run M2 were drawn on L1 and
extracted by `python -m dasil.estimate fit --run W2`, which wrote design/wiring_estimate.toml. Their
sizes and figures are listed below, with widths in um, resistance in ohm and capacitance in fF.
layout_i and layout_j hold the largest and smallest devices of the sizer's search ranges.

.. list-table::
   :header-rows: 1
   :widths: 10 11 15 9 9 9 9 9 9 10

   * - Case
     - M1 w / ng
     - M3 w / ng / l
     - M1.D
     - nsrc.pair
     - M1.G
     - M3.D
     - M3.G
     - ntank_p
     - ptank_p
   * - layout_a
     - 36 / 16
     - 40 / 8 / 0.45
     - 1.92
     - 2.28
     - 1.78
     - 1.30
     - 1.29
     - 40.0
     - 50.5
   * - layout_b
     - 8.8 / 4
     - 203.84 / 52 / 0.18
     - 4.87
     - 7.49
     - 2.85
     - 0.34
     - 1.13
     - 23.0
     - 101.5
   * - layout_c
     - 20 / 8
     - 320 / 80 / 0.25
     - 2.76
     - 3.44
     - 1.89
     - 0.20
     - 1.19
     - 30.9
     - 146.4
   * - layout_d
     - 4 / 2
     - 20 / 4 / 0.13
     - 9.15
     - 13.14
     - 6.90
     - 2.84
     - 3.08
     - 23.5
     - 38.0
   * - layout_e
     - 40 / 40
     - 200 / 100 / 0.45
     - 2.44
     - 4.45
     - 4.18
     - 0.39
     - 2.42
     - 62.6
     - 172.3
   * - layout_f
     - 10 / 2
     - 24 / 4 / 0.13
     - 4.15
     - 3.65
     - 6.43
     - 2.45
     - 2.95
     - 22.3
     - 36.8
   * - layout_g
     - 40 / 8
     - 312 / 52 / 0.45
     - 1.63
     - 1.42
     - 1.86
     - 0.21
     - 1.14
     - 37.1
     - 143.5
   * - layout_h
     - 4 / 4
     - 20 / 10 / 0.45
     - 9.50
     - 12.71
     - 2.99
     - 3.10
     - 2.23
     - 22.7
     - 45.6
   * - layout_i
     - 20 / 8
     - 320 / 64 / 0.13
     - 2.85
     - 3.18
     - 2.02
     - 0.23
     - 1.09
     - 32.4
     - 125.8
   * - layout_j
     - 6 / 2
     - 152 / 76 / 0.25
     - 6.42
     - 16.48
     - 6.52
     - 0.47
     - 1.56
     - 22.0
     - 115.9
   * - record M2
     - 17.52 / 8
     - 217.12 / 46 / 0.18
     - 2.89
     - 3.74
     - 1.97
     - 0.30
     - 1.06
     - 29.0
     - 99.7

The NMOS pair sets the drain and source resistance of the NMOS tank, and it falls as 1/w: 9.2 ohm
of drain on the 4 um pair of layout_d and 1.6 ohm on the 40 um pair of layout_g. The strips, contacts
and Via1 of the pair's own fingers hold most of it, as the buses of a 0.8 um tall finger row carry
two rows of cuts. The source (nsrc.pair) of every pair of 20 um or less, and of the 1 um fingers of
layout_e, lies above the budget of 3 ohm, and so does the drain of every pair under about 17 um. The PMOS tank stays well inside it on every case in the
search ranges.

4. Layout estimate
==================

`python -m dasil.estimate fit --run RUN` fits each terminal's resistance and each net's capacitance
as a constant plus at most two size features, picked among the features of its own device and of the
device it meets by the least leave-one-out error, and a _p figure shares the form of its _n mirror.
The forms of run W2 that the tank equations read are listed below, with the RMS and the largest of
the leave-one-out errors relative to each figure.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Figure
     - Form (w in um, finger = w / ng)
     - Error
     - Worst
   * - M1.D, M2.D
     - 0.674 + 32.1 / w(M1) + 0.944 / finger(M1)
     - 4.2%
     - 7.6%
   * - M1.G, M2.G
     - -0.955 + 0.118 ng(M1) + 15.9 / ng(M1)
     - 13.2%
     - 27.6%
   * - M3.D, M4.D
     - -0.010 + 56.3 / w(M3) + 0.220 / finger(M3)
     - 8.1%
     - 15.6%
   * - M3.G, M4.G
     - 0.462 + 2.65 / finger(M3) + 0.224 w / (ng^2 l) of M3
     - 20.3%
     - 45.9%
   * - ntank_p, ntank_n
     - 18.9 fF + 0.300 fF w(M1) + 0.773 fF ng(M1)
     - 7.4%
     - 19.5%
   * - ptank_p, ptank_n
     - 31.6 fF + 0.132 fF w(M3) + 0.935 fF ng(M3)
     - 11.4%
     - 21.3%

The tank equations (doc/tank_equations.rst) take the series resistance of each side as the mean of
its drain and gate terminals, the two sides in series, and the capacitance of each side as a
quarter of the sum of its two nets. The kit's schematic model of the transistors (pre_layout = 1)
already carries an allowance for layout capacitance, which the extraction replaces by the
extracted wiring, so the equations take each side's wiring capacitance less a per-um allowance of
the pair's gate width, never below zero. The fit measures the allowance on each case from the
admittance bench at tt, run on the schematic and on the extraction: it is the value at which the
equations move the small-signal fo by the same ratio. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Case
     - fo ratio
     - Allowance
     - Core, extracted
     - Core, predicted
   * - layout_b
     - 0.9686
     - 0.191 fF/um
     - -3.80 mS
     - -3.95 mS
   * - layout_c
     - 0.9809
     - 0.186 fF/um
     - -3.64 mS
     - -3.97 mS
   * - layout_i
     - 0.9832
     - 0.162 fF/um
     - -5.34 mS
     - -5.58 mS
   * - record M2
     - 0.9683
     - 0.174 fF/um
     - -4.68 mS
     - -4.84 mS

The mean over these four cases, 0.178 fF/um (spread 0.162 to 0.191), is the fitted allowance. They
are the cases inside the sizer's search ranges. The long-gate and small cases outside them gave 0.018
to 0.088 fF/um (layout_a, d, g), and layout_e, f, h and j gave no figure: no resonance inside the
bench's sweep, or a single-finger reference that the tables do not reach. With the allowance and
the whole wiring resistance, the equations predict the negative conductance of each core 3.5% to 9%
stronger than the extracted bench, so their start-up figure is a little optimistic.

`make check-wiring` extracts the built layout and runs `python -m dasil.estimate check`, which fails
where a tank or source net's capacitance or a terminal's resistance lies outside a factor of 1.5 of
the estimate, where a drain, source, plate or tank net differs from its mirror by more than 10%, or
where the netlist or the estimate cannot be read. The gates' mirrors are printed beside them and not
judged, as the two crossing links run on different metals. On record M5 every one of its 31 judged
figures passes, the ratios to the estimate lying between 0.86 and 1.17, and the NMOS gates differ by
12% (1.95 and 2.19 ohm).

5. The record after extraction
==============================

Record M5 of doc/sizer.rst was sized with the estimate of run W2 and drawn on L1. Run X2 is a whole
`signoff run` of it on eight cores, whose spec check took 138 s. The equations with the estimate
and the extracted benches of run X2 compare as listed below (`make check-extracted`).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - fmin, predicted / extracted
     - fmax, predicted / extracted
     - span, predicted / extracted
     - swing, predicted / extracted
   * - tt
     - 8.408 / 8.473 GHz (-0.8%)
     - 8.976 / 8.973 GHz (+0.0%)
     - 568 / 500 MHz (+14%)
     - 0.625 / 0.589 V (+6.1%)
   * - ss_hot
     - 8.496 / 8.534 GHz (-0.5%)
     - 9.050 / 8.978 GHz (+0.8%)
     - 554 / 444 MHz (+25%)
     - 0.583 / 0.548 V (+6.4%)
   * - ff_cold
     - 8.306 / 8.397 GHz (-1.1%)
     - 8.875 / 8.946 GHz (-0.8%)
     - 569 / 549 MHz (+3.6%)
     - 0.656 / 0.620 V (+5.7%)

Every fo lies within the aim of 2% and every swing within 10%. The span misses its aim of 10% at
tt and ss_hot, and both misses are listed in tests/cases/extracted_misses.toml under
dasil:miss:extracted_span. The equations add the wiring as a fixed capacitance. A schematic of
record M2 with its estimated capacitance written out as two capacitors across the tanks gave a span
of 532 MHz at ss_hot against 541 MHz from the equations, so the equations treat a fixed capacitance
as the simulator does, and the extraction narrows the span further at the weak settings, where the
swing is small. The family's span margin of 50% covers it.

At ss_hot the record loses fo and swing to extraction as listed below (run X2, run X2C with
parasitics = "c", and the schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Netlist
     - Band
     - Range
     - Smallest swing
   * - schematic
     - 8.742 to 9.474 GHz
     - 732.0 MHz
     - 0.645 V
   * - extracted, capacitance only
     - 8.531 to 9.017 GHz
     - 486.8 MHz
     - 0.598 V
   * - extracted, R and C
     - 8.534 to 8.978 GHz
     - 444.0 MHz
     - 0.548 V

The capacitance costs 7.2% of the swing and the resistance a further 7.8%, so extraction takes
15.0% of it, inside the budget of 20%, where the record of run M2 lost 22.4% on the same layout.
The bottom end of the band falls 2.4% and the top end 5.2%. The record's figures against the
layout budget are those of `make check-wiring`: 2.78 and 2.75 ohm on the NMOS drains, 3.65 ohm on
the NMOS pair's source (nsrc.pair, over the budget of 3 ohm), 0.34 ohm on the PMOS drains and
0.70 ohm on the PMOS pair's source, every drain and source within 1.1% of its mirror, and 29 fF and
87 fF on the NMOS and PMOS tank nets (over 7.8 fF). dasil:miss:tank_wiring stays on signoff/pending
with these figures.

The record was chosen among the sizing runs listed below. Each was sized from design/family.toml
with the estimate of run W2, with the changes named, and run M4 had a band low margin of -0.02,
which let the band start 2% above the centre.

.. list-table::
   :header-rows: 1
   :widths: 14 36 16 16 18

   * - Run
     - Search and margins
     - Span at ss_hot, predicted
     - Range at ss_hot, extracted
     - Time of the sizer
   * - M4
     - seed 1, 6 per generation, 12 generations, band low margin -0.02
     - 506 MHz
     - 406.5 MHz
     - 67 s on 2 cores
   * - A2
     - as M4, 8 per generation, 24 generations, stress margin 0, swing margin 0.10
     - 602 MHz
     - 476.0 MHz
     - 257 s on 3 cores
   * - A4
     - as A2, 12 generations
     - 552 MHz
     - not extracted
     - 124 s and 152 s on 2 cores
   * - A5, A6
     - as M4, seed 2 and seed 3
     - 515 MHz, and 600 MHz with the current budget missed (8.94 mA)
     - not extracted
     - not timed
   * - band low margins
     - as M4, band low margin 0, 0.01, 0.015, 0.017 and 0.02
     - 600, 554, 554, 526 and 526 MHz
     - 441.5 MHz for 0.015, in `signoff sim` of a copy of the project
     - about 130 s each on 1 to 2 shared cores
   * - M5
     - as M4, band low margin 0.015
     - 554 MHz
     - 444.0 MHz
     - 85 s on 2 cores

Run M4 met every binding row after extraction but held the range at ss_hot only 6.5 MHz (1.6%) over
its limit, and its band low margin did not cover the equations' error, which places the extracted
bottom end 0.5% to 1.5% above the prediction. A2 holds the widest range, but its search takes about
four times the size stage's budget of two minutes on two cores, and A4 runs past that budget too. A
band low margin of 0.015 covers the error, and run M5 with it meets every binding row after
extraction at the three corners and under mismatch inside the budget, with the range at ss_hot
44.0 MHz (11%) over its limit. The same sizing gave 441.5 MHz in `signoff sim` of a copy of the
project and 444.0 MHz in run X2, a difference that was not traced. Each row's worst margin is
listed in doc/sizer.rst, section 5.
