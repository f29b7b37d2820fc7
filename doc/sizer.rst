.. ------------------------------------------------------------------------
.. sizer.rst
.. Sizer of the coupled VCO and its proof
.. ------------------------------------------------------------------------

=========================
Sizer of the coupled VCO
=========================

1. Method
=========

dasil/sizer.py sizes a block of design/family.toml from the gm/ID and capacitance tables
(doc/tables.rst) and the tank equations (doc/tank_equations.rst). It runs no simulation. The search
is scipy's differential evolution with a fixed seed, a fixed population and a fixed number of
generations, so the record comes out equal on every machine. Each generation's trials come to the
objective at once (the vectorised mode, with the deferred update). They are shared out among one
process per core that the sizer may use, and each process runs the tank equations on its share as
one set of arrays (section 7). A sizing's score does not depend on the sizings beside it nor on
the number of processes.

The searched variables are listed below with their ranges from the block's [search] table. The
ranges hold the schematic probe's sizing (tests/cases/probe_250.toml) well inside them.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Range
     - Rounded to
   * - NMOS pair width (M1, M2)
     - 6 um to 20 um, 0.13 um, 2.5 um fingers
     - 10 nm per finger, even finger count
   * - PMOS pair width (M3, M4)
     - 150 um to 320 um
     - 10 nm per finger, even finger count
   * - PMOS pair length
     - 0.13 um to 0.25 um, table lengths only
     - a length of the tables
   * - PMOS finger width
     - 2 um to 6 um
     - 10 nm
   * - PMOS tail width (M5)
     - 40 um to 160 um, 0.13 um, 2 um fingers
     - the reference M6 on its grid, and M5 as 16 of it
   * - NMOS tail width (M7)
     - 20 um to 100 um, 0.13 um, 2 um fingers
     - the reference M8 on its grid, and M7 as 16 of it
   * - choke inductance
     - 3.5 nH to 10 nH
     - 0.1 nH
   * - PMOS reference current ibias_p, both ends
     - 100 uA to 400 uA
     - 1 uA, with a middle point on the same step
   * - NMOS reference current ibias_n
     - 60 uA to 250 uA
     - 1 uA
   * - vwell span, both ends
     - 0.2 V to 1.0 V
     - 10 mV, at least 50 mV wide

Each tail is written as its reference repeated pmos_ratio or nmos_ratio times (16 for both), so
the record holds M6 and M8, and the reader builds M5 and M7 from them. The tail and pair currents
come from the mirrors. Each tail is read at its own VDS from the tables, with psrc and nsrc solved
along the cycle, and M1 and M2 are read at VSB = v(nsrc). The sizer keeps M7 and M8, because it
does not run the core without them and so has no figure that every budget holds there.

A sizing is run at ss_hot first, on the full control grid, where the weakest setting is taken as
the one with the least swing. ff_cold follows, where the strongest setting is the one with the
greatest current. tt and the two crossed passive corners come last, at the four ends of the grid.
The grid holds both vwell ends times three PMOS reference currents, the two ends and the middle.
During the search a sizing whose points fail by more than half a point in the first stages is not
run further and is charged for the stages left out. The search runs ss_hot alone and then the
other four corners together. A sizing cut after ff_cold drops the corners that follow, so its score
is the one that a run corner by corner gives.

2. Budgets
==========

Every budget is a row of the specification with a margin of its own, stated in the block's [budget]
table. The bounds are read from signoff/coupled_vco_8g7.limits.toml and signoff/coupled_vco_8g7.toml,
so a limit is never copied into the sizer. The table below gives each budget.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Budget
     - Bound
     - Where
   * - start-up
     - loop gain of both pairs over the tank loss at least 1.6
     - ss_hot, weakest setting
   * - swing
     - least swing at least 0.4 V x 1.15
     - tt, ss_hot and ff_cold, every setting
   * - current
     - greatest core current at most 9 mA x 0.97
     - tt, ss_hot and ff_cold, every setting
   * - span
     - band span at least 400 MHz x 1.50
     - each of the five corners
   * - band low
     - lowest fo at most 8.7 GHz x 0.98
     - each of the five corners
   * - band high
     - highest fo at least 8.7 GHz x 1.015
     - each of the five corners
   * - tank balance
     - at most the row's bound x 0.95
     - tt, ss_hot and ff_cold, every setting
   * - gate stress
     - at most the row's bound x 0.95
     - tt, ss_hot and ff_cold, every setting
   * - well forward
     - at most the row's bound x 0.90
     - tt, ss_hot and ff_cold, every setting
   * - saturation
     - least VDS - (VGS - VT) of M5 to M8 at least 0 V
     - tt, ss_hot and ff_cold, every setting

From run M4 on, the equations take the layout estimate of design/wiring_estimate.toml (doc/wiring.rst,
section 4): each tank's wiring capacitance less the allowance that the kit's schematic model
already holds, and the series resistance of each pair's drains and gates. The margins then cover
the equations' error against the extracted benches, not the whole fall of fo and swing that
extraction brings. On the record of run M2 drawn on the reworked layout, the extracted span was 69%
to 82% of the predicted one, the bottom end of the band 0.7% to 1.7% above it, the top end within
1% and the swing 5% to 7% under it. So the span must reach 50% past the row, the band may start 2%
under the centre and must reach 1.5% above it, and the swing margin is 0.15. Before run M4 the band
margins held the fall of fo to extraction itself (band high 6% above the centre, band low up to 2.6%
above it, from run M1 of section 5), the span margin 10% and the swing margin 0.45, which run S7 had
raised from 0.10 after extraction cut the swing at ss_hot by 57% in run S6 (section 6). The low margin
is the only one that may be negative, and the start-up margin of 1.6 still covers the loop gain,
which the equations take without the wiring.

The saturation budget has no row of the specification behind it. It holds each tail and its
reference in saturation by the long-channel edge, because a tail in triode no longer sets the pair
current that the mirror ratio gives. Its margin is 0 V, as no extraction figure of the
current-biased core has yet justified another.

The score of a sizing is the sum of its shortfalls, each as a share of its bound. The current,
tank balance, gate stress, well forward and band high budgets weigh ten times as much, because the
first cut meets those rows after extraction, and a row once met fails CI when it is missed.
Start-up weighs as much, because a core with a loop gain near 1.1 at ss_hot starts in about 30 ns,
and the tune bench there then gives no figure at all. A sizing that meets every budget scores
minus its least slack. During the search tt and ff_cold are read at the four ends of the control
grid, and the record's report reads the whole grid at every corner.

The report (build/sized/coupled_vco_8g7.report.txt, and the record's comments) prints every budget
with its figure and the setting that gave it, the PMOS current floor at ss_hot (design review R13),
the ff_cold current at the strongest setting at 1.0 V and at 1.05 V (R14) and the band at tt,
ss_hot, ff_cold, ss with MIM bcs at 85 C and ff with MIM wcs at -40 C (R15). A budget that no
sizing meets is named as missed in the report and in the record's [sizer] table, and the best
sizing is still written.

3. Sized record
===============

design/sized/coupled_vco_8g7.toml is the record that `make size` writes into build/sized, committed.
It was sized in run M5 of section 6 (936 evaluations in 12 generations, 85 s on two cores), with the
layout estimate of run W2, and its sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Size
   * - M1, M2 (NMOS pair)
     - 19.2 um by 0.13 um, 8 fingers
   * - M3, M4 (PMOS pair)
     - 192.32 um by 0.18 um, 32 fingers of 6.01 um
   * - M6 (PMOS reference) and M5 (tail)
     - 8.36 um by 0.13 um, 4 fingers, and M5 as 16 of it (133.76 um)
   * - M8 (NMOS reference) and M7 (tail)
     - 4.26 um by 0.13 um, 2 fingers, and M7 as 16 of it (68.16 um)
   * - C1, C2
     - 40.77 um square plates
   * - C3
     - 3.19 um square plate, which places the ff_cold top end
   * - chokes
     - 9.3 nH
   * - vwell
     - 0.27 V to 0.88 V
   * - ibias_p
     - 119 uA to 374 uA, with 246 uA in the middle of the grid
   * - ibias_n
     - 161 uA

The weakest setting is vwell 0.27 V and ibias_p 119 uA, and the strongest is vwell 0.27 V and
ibias_p 374 uA. The budgets of the record are listed below as the sizer prints them, with the
layout estimate in every figure.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Budget
     - Figure
     - Bound
     - Verdict
   * - start-up, ss_hot weakest
     - 1.800
     - 1.6
     - met
   * - swing, ss_hot weakest
     - 0.583 V
     - 0.46 V
     - met
   * - current, ff_cold strongest
     - 8.305 mA
     - 8.73 mA
     - met
   * - tank balance, ff_cold strongest
     - 1.135
     - 1.188
     - met
   * - gate stress, ff_cold
     - 1.517 V
     - 1.567 V
     - met
   * - well forward, ss_hot
     - 0.290 V
     - 0.36 V
     - met
   * - saturation, M5 at ss_hot, vwell 0.88 V, 374 uA
     - 0.009 V
     - 0 V
     - met
   * - span at tt, ss_hot, ff_cold
     - 568, 554, 569 MHz
     - 600 MHz
     - missed by 5% to 8%
   * - band low at tt, ss_hot, ff_cold
     - 8.408, 8.496, 8.306 GHz
     - 8.569 GHz
     - met
   * - band high at tt, ss_hot, ff_cold
     - 8.976, 9.050, 8.875 GHz
     - 8.831 GHz
     - met
   * - band at ss with MIM bcs, 85 C
     - 8.573 to 9.133 GHz, 560 MHz
     - 600 MHz
     - span and band low (by 4 MHz) missed
   * - band at ff with MIM wcs, -40 C
     - 8.229 to 8.798 GHz, 569 MHz
     - 600 MHz
     - span and band high (by 33 MHz) missed

No sizing of the search met the span budget of 600 MHz. The extracted span of the record meets the
row at every corner, with 41 MHz to spare at ss_hot (section 5), because the budget's margin of 50%
holds the largest error of the equations that run L1 showed (doc/wiring.rst, section 5).

The PMOS current floor at ss_hot is 1.377 mA for the start-up margin of 1.6 (tank loss 4.177 mS,
NMOS pair 3.046 mS, PMOS gm/ID 10.56 /V), and the pair carries 1.747 mA at the weakest setting.
At ff_cold and the strongest setting the core draws 8.305 mA at 1.0 V and 8.496 mA at 1.05 V,
the reference branches included, a rise of 2.3%. The DC point gives no figure: at 1.05 V the PMOS
side's root finder finds no sign change in its bracket (ValueError of brentq), so the report prints
no DC rise for this record, and the oscillating figures stand alone (R14).

4. Proof against the schematic
==============================

`make check-sizer` runs the comparison of doc/tank_equations.rst, section 5, on the sized record
and on the record with the planted fault half_nmos_width applied (tests/cases/sizer_cases.toml),
and on the fixed cases of `make check-fo`. It adds the negative conductance of the core at the
weakest setting, Re(Y) at the NMOS tank from the admittance bench (an .ac run at the operating
point, 4 GHz to 16 GHz), at tt and ss_hot, and the swing at the strongest setting at ff_cold. It
runs the equations without the layout estimate, as the benches are those of the schematic. The
table below gives record M5 from the check sizer stage of CI run T9 (section 8), whose figures
equal those of a `make check-sizer` run on the record before its commit.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Corner
     - Figure
     - Predicted
     - Simulated
     - Error
   * - tt
     - fmin, fmax
     - 8.688, 9.316 GHz
     - 8.624, 9.378 GHz
     - +0.7%, -0.7%
   * - tt
     - span
     - 628.1 MHz
     - 754.7 MHz
     - -16.8%, listed miss
   * - tt
     - conductance
     - -5.629 mS
     - -5.585 mS
     - +0.8%
   * - tt
     - start-up, weakest
     - 1.371 ns
     - 1.470 ns
     - -6.7%
   * - ss_hot
     - fmin, fmax
     - 8.782, 9.429 GHz
     - 8.742, 9.474 GHz
     - +0.5%, -0.5%
   * - ss_hot
     - span
     - 646.3 MHz
     - 732.0 MHz
     - -11.7%, listed miss
   * - ss_hot
     - swing, weakest
     - 0.696 V
     - 0.645 V
     - +7.9%
   * - ss_hot
     - conductance
     - -4.901 mS
     - -4.856 mS
     - +0.9%
   * - ss_hot
     - start-up, weakest
     - 1.658 ns
     - 1.786 ns
     - -7.2%
   * - ff_cold
     - fmin, fmax
     - 8.579, 9.185 GHz
     - 8.490, 9.260 GHz
     - +1.1%, -0.8%
   * - ff_cold
     - span
     - 606.5 MHz
     - 770.8 MHz
     - -21.3%, listed miss
   * - ff_cold
     - swing, strongest
     - 1.072 V
     - 0.995 V
     - +7.7%

The span is predicted narrow wherever the swing is large, as on the fixed cases: record M5 runs its
PMOS tail current over a 3.1 to 1 range, wider than record M2's 2.7 to 1, and its spans miss at all
three corners (dasil:miss:fo_span), while every fo lies within 1.1%. The swing is predicted 7.7% to
7.9% high. Record M2 gave fo within 0.7%, spans 2.4% to 11.2% narrow and swings 6.7% to 9.2% high.

The record with M1 and M2 halved (case half_nmos) is predicted at ss_hot and the weakest setting
with a loop gain of 1.731 (1.913 for the record) and a swing of 0.619 V, against 0.591 V on the
schematic (+4.7%). Its negative conductance there is -3.944 mS predicted and -3.897 mS simulated
(+1.2%), and its start-up time 2.262 ns predicted and 2.398 ns simulated (-5.7%; 1.721 ns and
1.766 ns at tt). Its spans miss at tt and ff_cold (-13.6% and -18.4%, listed). The NMOS tail holds
the pair current, so halving the pair costs 10% of the loop gain, and on the schematic it starts
with a swing 0.19 V above the 0.4 V end point of the start-up row (design review R18).

5. The block after extraction
=============================

Run X2 is a whole `signoff run` of record M5 on eight cores, on the reworked layout of
doc/wiring.rst. DRC is clean, LVS matches, the area is 11102 um2, and every row of the specification
is met at tt, ss_hot and ff_cold and under mismatch. The rows are listed below with their worst
figure and its margin over the limit.

.. list-table::
   :header-rows: 1
   :widths: 26 16 22 18 18

   * - Row
     - Limit
     - tt / ss_hot / ff_cold
     - Worst
     - Margin
   * - core current
     - at most 9 mA
     - 7.84 / 7.63 / 8.06 mA
     - 8.06 mA at ff_cold
     - 10.4%
   * - tuning range
     - at least 400 MHz
     - 500.1 / 444.0 / 549.1 MHz
     - 444.0 MHz at ss_hot
     - 11.0%
   * - lowest frequency
     - at most 8.7 GHz
     - 8.473 / 8.534 / 8.397 GHz
     - 8.534 GHz at ss_hot
     - 1.9%
   * - highest frequency
     - at least 8.7 GHz
     - 8.973 / 8.978 / 8.946 GHz
     - 8.946 GHz at ff_cold
     - 2.8%
   * - start-up
     - at most 20 ns
     - 1.87 / 2.43 / 1.41 ns
     - 2.43 ns at ss_hot
     - 88%
   * - start-up under mismatch, 10 samples at tt
     - at most 20 ns
     - at most 1.98 ns
     - 1.98 ns
     - 90%
   * - swing
     - at least 0.4 V
     - 0.589 / 0.548 / 0.620 V
     - 0.548 V at ss_hot
     - 37%
   * - swing under mismatch, 10 samples at tt
     - at least 0.4 V
     - at least 0.551 V
     - 0.551 V
     - 38%
   * - tank balance
     - at most 1.25
     - 1.113 / 1.098 / 1.131
     - 1.131 at ff_cold
     - 9.5%
   * - gate stress
     - at most 1.65 V
     - 1.109 / 1.124 / 1.103 V
     - 1.124 V at ss_hot
     - 32%
   * - well forward bias
     - at most 0.4 V
     - 0.319 / 0.342 / 0.292 V
     - 0.342 V at ss_hot
     - 14%
   * - area
     - at most 50000 um2
     - 11102 um2
     - 11102 um2
     - 78%
   * - power flatness (stretch)
     - at most 3.5 dB
     - 4.05 / 4.59 / 3.67 dB
     - 4.59 dB at ss_hot
     - missed

A margin is the distance from the limit as a share of it. The tightest are the two ends of the band:
the bottom end lies 166 MHz under 8.7 GHz at ss_hot and the top end 246 MHz over it at ff_cold.
At ss, -40 C with bcs passives, outside the three corners, the bottom end lies above 8.7 GHz, so
tuning_low fails there (dasil:crossings). The stretch row power_flatness is missed, as the swing
follows the PMOS tail current over its 3.1 to 1 range (dasil:miss:power_flatness), and phase noise
is not measured yet.

The planted faults of signoff/coupled_vco_8g7.toml gave the results below in run X2, whose faults
took 280 s on eight cores, and in CI run T9 (section 8), which gave the same verdicts and ran the
entry added after run X2.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Fault
     - Row
     - Result
   * - half_nmos_width
     - startup
     - not caught: the halved pair still starts in 2.38, 3.60 and 1.71 ns to 0.546, 0.464 and
       0.600 V at tt, ss_hot and ff_cold, as the PMOS pair gives most of the loop gain (design
       review R18); pending as coupled_vco_8g7:faults:half_nmos_width
   * - half_nmos_width_band
     - tuning_low
     - caught in CI run T9 (section 8), where the entry first ran: the halved pair's capacitance
       leaves the NMOS tank, and the bottom end of the band rises to 8.761 GHz at ss_hot (8.699 and
       8.624 GHz at tt and ff_cold)
   * - small_coupling_cap, tuning range
     - tuning_range
     - caught, now that the clean block meets the row
   * - small_coupling_cap, tank balance
     - tank_balance
     - caught
   * - flipped_series_cgs
     - `make check-fo`
     - caught

The earlier records were signed off on the layout of their time, before the rework and the layout
estimate, and their runs are kept below for comparison.

A whole `signoff run` (its spec check on eight cores and its faults on two), made by hand on the
layout of the record of M2 before the commit that holds it, gives the binding rows below. They
stand beside the voltage-biased record of run S7 (whole run on commit 8dd6eae) and the first
current-biased record of run M1 (the spec check of a whole run on six cores, stopped during its
faults). DRC is clean, LVS matches and the area is 10894 um2.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - M2, tt / ss_hot / ff_cold
     - S7, tt / ss_hot / ff_cold
     - M1, tt / ss_hot / ff_cold
   * - tuning range
     - 383.3 / 324.4 / 430.2 MHz
     - 277.3 / 168.5 / 321.1 MHz
     - 317.6 / 273.4 / 362.6 MHz
   * - lowest frequency
     - 8.612 / 8.667 / 8.542 GHz
     - 8.868 / 8.971 / 8.602 GHz
     - 8.372 / 8.425 / 8.306 GHz
   * - highest frequency
     - 8.996 / 8.992 / 8.972 GHz
     - 9.146 / 9.139 / 8.923 GHz
     - 8.689 / 8.699 / 8.668 GHz
   * - start-up
     - 2.33 / 3.23 / 1.76 ns
     - 2.06 ns / no figure / 1.29 ns
     - 2.04 / 2.63 / 1.70 ns
   * - swing
     - 0.516 / 0.456 / 0.558 V
     - 0.675 / 0.394 / 0.864 V
     - 0.551 / 0.514 / 0.582 V
   * - core current
     - 6.63 / 6.44 / 6.82 mA
     - 6.29 / 4.71 / 8.21 mA
     - 7.09 / 6.90 / 7.28 mA
   * - tank balance, worst
     - 1.150 at ff_cold
     - 1.174 at ff_cold
     - 1.153 at ff_cold
   * - gate stress, worst
     - 1.086 V at ss_hot
     - 1.494 V at ff_cold
     - 1.016 V at ss_hot
   * - well forward bias, worst
     - 0.314 V at ss_hot
     - 0.275 V at ff_cold
     - 0.319 V at ss_hot
   * - start-up under mismatch, 10 samples at tt
     - at most 2.554 ns
     - at most 2.065 ns
     - not read
   * - swing under mismatch, 10 samples at tt
     - at least 0.486 V
     - at least 0.670 V
     - not read

tuning_low, tuning_high, start-up and swing are met at all three corners, and tuning_range at
ff_cold only. The bottom end of the band at ss_hot lies 33 MHz under 8.7 GHz. Against the
schematic figures of section 4, extraction lowers the bottom end of the band by 2.1%, 2.8% and 1.3%
at tt, ss_hot and ff_cold and the top end by 5.0%, 6.1% and 3.9%, so the span falls from 658 MHz to
324 MHz at ss_hot. The swing at ss_hot falls from 0.595 V to 0.456 V (-23%). On the record of M1
the top end fell 5.3% to 7.4% and fell under 8.7 GHz at all three corners, which set the band
margins of run M2 (section 2).

The planted faults of signoff/coupled_vco_8g7.toml were run in the same signoff run, and their
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Fault
     - Row
     - Result
   * - half_nmos_width
     - startup
     - caught: no start-up at ss_hot, where the swing settles at 0.300 V, under the 0.4 V end point
       (3.73 ns and 0.423 V at tt, 2.40 ns and 0.503 V at ff_cold)
   * - small_coupling_cap, tank balance
     - tank_balance
     - caught: 5.52 to 6.69 over the three corners
   * - small_coupling_cap, tuning range
     - tuning_range
     - not counted, as the clean block already misses the row. With the fault the range is 41 MHz
       to 78 MHz (pending as coupled_vco_8g7:faults:small_coupling_cap_range)
   * - flipped_series_cgs
     - `make check-fo`
     - caught: every figure of every case misses

The halved NMOS pair costs 11% of the predicted loop gain at ss_hot (section 4), because the NMOS
tail keeps the pair current. It is caught after extraction only, where the wiring takes the swing
at the weakest setting from 0.500 V on the schematic down to 0.300 V.

The stretch row power_flatness is missed, with 3.43 dB to 4.86 dB (at most 3.5 dB) over the PMOS
current range at fixed vwell. The swing follows the tail current over its 2.7 to 1 range, so the
output power changes with the control that tunes the band.

6. Runs and search cost
=======================

The runs of the sizer on the current-biased core are listed below. Each ran the search of section
1 with seed 1, a population of 6 and 12 generations (936 evaluations) on the tables of build/tables.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Settings
     - Outcome
   * - M1
     - band low margin 0, band high margin 3.5%
     - band low missed at ss_hot (8.776 GHz) on the equations. After extraction tuning_high was
       missed at all three corners (8.668 GHz to 8.699 GHz), and tuning_range gave 273 MHz to
       363 MHz (section 5)
   * - M2
     - band low margin -2.6%, band high margin 6%
     - the record before the layout estimate, section 5 and doc/wiring.rst
   * - M2c
     - as M2, with the tank equations as arrays (section 7)
     - the record of M2 with every size equal. Ten budget figures moved in the fifth or sixth digit,
       the most the ff_cold span, from 605.116 MHz to 605.103 MHz
   * - M3
     - as M2 with band low margin 0.5% and band high margin 1%, aimed at the schematic
     - every binding row met on the schematic (search-cost study C3 below). On the equations band
       high at ff_mim_wcs is missed (8.760 GHz)
   * - M4
     - the layout estimate of run W2, span margin 50%, swing margin 0.15, band low margin -2%,
       band high margin 1.5%
     - every row met after extraction, the range at ss_hot 406.5 MHz, 1.6% over its limit
       (doc/wiring.rst, section 5)
   * - M5
     - as M4 with band low margin 1.5%
     - the record, sections 3 and 5. 85 s under `taskset -c 0,1`

M1 was sized on six processes, once before and once after the table lookups moved to the length
slice (run M1b), and the two records came out equal. M2 was sized on eight processes in 9 min 27 s
on a machine shared with other runs. M2c was sized with `make size` under `taskset -c 2,3` in 74 s
(140 CPU seconds) on the same machine while other runs used its other cores.

The runs on the voltage-biased core, which led to its record, are listed below. A record named
"simulated" was run through the schematic benches at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Settings
     - Outcome
   * - S1
     - vbias_p 0 V to 0.3 V, C3 centring the tt band, start-up weighed once
     - simulated: no start-up at ss_hot (0.276 V), tuning_high 8.917 GHz at ff_cold
   * - S2
     - vbias_p 0 V to 0.45 V, C3 centring the tt band
     - simulated: tuning_high 8.688 GHz at ff_cold, which the first cut meets
   * - S3
     - vbias_p 0 V to 0.6 V, C3 placing the ff_cold top end, start-up weighed once
     - loop gain 1.088 at ss_hot; simulated: start-up in 29.1 ns at ss_hot, and the tune bench
       gives no figure there
   * - S4
     - as S3 with vbias_p 0 V to 0.45 V
     - loop gain 1.209; simulated: start-up 11.2 ns and 0.488 V at ss_hot, span 299 MHz at ff_cold
   * - S5
     - as S3 with start-up held, a population of 5 and 12 generations
     - current 9.45 mA and loop gain 1.149, both missed
   * - S6
     - vbias_p 0 V to 0.45 V, start-up held, margins 1.3 and 0.10
     - whole sign-off run: swing 0.189 V at ss_hot after extraction (0.435 V on the schematic)
   * - S7
     - as S6 with start-up margin 1.6 and swing margin 0.45
     - the record, sections 3 to 5
   * - S8
     - as S7 with swing margin 0.60
     - swing 0.528 V predicted and band high 8.957 GHz at ff_cold, both missed

The settings of S6 were sized a second time from design/family.toml on five processes (run S6b),
and the record came out equal to the one of S6 on seven processes.

The search-cost study (`python -m dasil.search_cost`, outside CI) counts the ngspice runs until a
sizing meets every binding row on the schematic at tt, ss_hot and ff_cold. The stretch rows
power_flatness and phase_noise do not bind. A sizing costs six runs, the start-up and tune benches
at three corners. The sizer's records are confirmed in order until one meets every binding row.
The random search draws the sizer's own variables, with C3 as one more, from seed 1 and up to a cap
of 100 sizings. It runs four sizings side by side, each in a folder of its own, and its count is
that of a search run one sizing at a time. Study C1 was run on the voltage-biased core (run S7).

On the current-biased core the record M2 misses tuning_low on the schematic, 8.915 GHz at ss_hot
against at most 8.7 GHz. Its band is placed for extraction (section 2), which lowers fo, so on the
schematic it starts above 8.7 GHz. Run M3 sizes the same block with band margins aimed at the
schematic, and study C3 confirms M2 and then M3, with the code of commit a7bef9f. Study C2 ran the
random search on commit 0794036 with the random search of the study as committed in a7bef9f, whose
draws use the same variables. The table below gives both counts.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Search
     - ngspice runs and outcome
   * - sizer (C3)
     - 12 runs: 6 for M2, which misses tuning_low, and 6 for M3, which meets every binding row
       (tuning_range 442.9 MHz at ss_hot, tuning_low 8.586 GHz at ss_hot, tuning_high 8.884 GHz at
       ff_cold, start-up 2.79 ns and swing 0.608 V at ss_hot)
   * - random (C2)
     - no sizing met every binding row in 100 sizings (600 runs). Every sizing ran. The fewest
       rows missed was one, by sizing 6 (tuning_range)

The ratio of the random search's count to the sizer's is therefore more than 600 / 12 = 50, and
more than 100 against M3's six runs alone. Over the 100 random sizings tuning_range was missed by
96, tuning_high by 81, startup and swing by 50 each, tuning_low by 49, core_current by 34,
tank_balance by 32 and well_forward_bias by one. The random search was not run past its cap, so
the ratio has a lower bound only.

7. Evaluation as arrays
=======================

dasil/sweep.py runs the steps of tank.oscillate on many elements at once, where an element is one
sizing at one corner and one control setting. Each step works on the elements still active, as
arrays over the elements, the grid points of psrc or nsrc and the points of the cycle, with one
interpolation of each table slice and quantity. The roots of the swing, the resonance and the
reference diodes are taken by scipy's elementwise find_root. The steps give the figures of
tank.py by the following means.

* The balance of a side is monotonic in psrc or nsrc, so its crossing on the 5 mV grid is found
  from the last crossing's step, one step along the secant and then by halves. This is the step
  that the coarse and fine scan of tank.py finds, and both ends of the grid are checked against the
  tables as the scan reads them.
* The resonance scan is read first within four steps of the guess. A crossing nearer than the
  window's edge is the scan's nearest, and the whole scan is read where there is none.
* Points k and 64 - k of the cycle sit at the same cos t, so half the cycle is read.
* The describing functions read sums such as GM - GDS as one slice, because the interpolation is
  linear.
* The two ends of the swing's bracket were read while stepping and are not read again.

tank.oscillate took the swing's root to 0.1 mV before, and the arrays cannot follow brentq's
path, so its tolerance became 1e-12 V. tests/test_sweep.py holds every figure of every setting of
the fixed cases of check-fo and check-sizer at tt, ss_hot and ff_cold (frequency, swing, current,
tank capacitance, psrc, nsrc and both pairs' describing functions) within 1e-6 of tank.py, and a
setting that fails in one must fail in the other. It also holds the mirror margins, the start-up
figures, the high-supply point, a crossing found from any hint and a resonance inside and past the
window.
A sizing's score is the same alone and in a batch of two, in both orders.

Run B1 (`python -m dasil.speed --before 0794036`) timed one evaluation of the record's sizing in CPU
seconds, median of three, under `taskset -c 2,3` on a machine of 8 cores. The table below gives its
figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Evaluation
     - CPU seconds
     - Ratio to before
   * - before (commit 0794036, one setting at a time)
     - 1.937
     - 1
   * - after, the sizing alone
     - 1.222
     - 1.6
   * - after, in a batch of 36 copies of the sizing, the share of one process of the search on two
       cores
     - 0.129
     - 15.0

The batched figure predicts 936 x 0.129 s / 2 = 60 s for the search on two cores. Run M2c took
74 s in all, which holds the search, the final assessment, the exact DC points and the reading of
the tables.

8. CI stage times
=================

Run T16 is `bash .ci/run` on a clean clone of main at commit 28709b2, which changed documents
only, and run T17 the same at its parent bb9723a, one after the other under `taskset -c 0,1` on
another machine of 8 cores with no other run. Both ended with exit 0 and SIGNOFF OPEN, with
half_nmos_width and cut_wide_spacing open as signoff/pending lists them. By the rows of the table
below, T16 took 1.1 times (size) to 1.6 times (signoff) as long as T12, and T17 lies within 6% of
T16, so the change of T16 does not set these times. Run T12 is the same at commit dd650cf, the own
layout checks and their faults, beside ../shared with an empty HOME and CI=true, under
`taskset -c 0,1` on a machine of 8 cores with no other run. Run T11 is the same at commit 9fabc65,
the same checks before two commits of tests and docs, under `taskset -c 2,3` while run T10 ran on
cores 0 and 1 for most of its length. Run T10 is the same on main at commit 59306b1, before that
change, under `taskset -c 0,1`. T10, T11 and T12 ended with exit 0 and SIGNOFF OPEN, with
half_nmos_width open as signoff/pending lists it, and T11 and T12 also with cut_wide_spacing open
as a 'tool:' row (doc/layout_checks.rst, section 7). Run T9 is the same on commit 1fb3b0c under
`taskset -c 0,1`. It sized a record equal to the committed one and caught the fault
half_nmos_width_band on tuning_low at ss_hot (8.761 GHz, and 8.699 and 8.624 GHz at tt and
ff_cold). Runs T7 and T8, at commit a7bef9f before the layout estimate, ran under
`taskset -c 0,1` and on all 8 cores. The budgets are those of architecture section 10 on 2 cores,
and the stage times are listed below as .ci/run printed them.

.. list-table::
   :header-rows: 1
   :widths: 24 14 8 8 8 8 8 8 8 11

   * - Stage
     - Budget on 2 cores
     - T16, 2 cores
     - T17, 2 cores
     - T12, 2 cores
     - T11, 2 cores
     - T10, 2 cores
     - T9, 2 cores
     - T7, 2 cores
     - T8, 8 cores
   * - install, tables, check tables
     - 10 minutes for the rest
     - 232 s
     - 245 s
     - 190 s
     - 179 s
     - 178 s
     - 201 s
     - 164 s
     - 77 s
   * - size coupled_vco_8g7
     - 120 s a block
     - 102 s
     - 108 s
     - 91 s
     - 79 s
     - 76 s
     - 104 s
     - 79 s
     - 43 s
   * - check sizer, build, check layout, check wiring, tests, check extracted
     - (the rest)
     - 455 s
     - 445 s
     - 379 s
     - 380 s
     - 343 s
     - 332 s
     - 268 s
     - 240 s
   * - signoff coupled_vco_8g7
     - 840 s a block
     - 1351 s
     - 1373 s
     - 861 s
     - 960 s
     - 1011 s
     - 978 s
     - 684 s
     - 365 s
   * - whole run
     - 3600 s with three blocks
     - 2140 s
     - 2171 s
     - 1521 s
     - 1598 s
     - 1608 s
     - 1615 s
     - 1195 s
     - 725 s

In T16 the rest comes to 687 s against its 600 s (690 s in T17), of which the tests took 274 s,
the size stage to 102 s of 120 s, and signoff to 1351 s against 840 s, the spec check 366 s and
the faults 985 s (355 s and 1017 s in T17). Three blocks at the rates of T16 would take
3 x (102 s + 1351 s) + 687 s = 5046 s (an estimate, not a run).

In T12 the rest comes to 569 s of its 600 s (521 s in T10), of which the tests took 227 s against
204 s and check layout 4 s, and the size stage to 91 s of 120 s. Signoff takes 861 s against its
840 s: the spec check 251 s and the faults 609 s, against 245 s and 715 s in T11 and 262 s and
748 s in T10. The five layout fault entries took 10 s to 26 s each in T11 by the times of their
files, so most of the spread between runs lies in the spec faults. The miss is listed as
dasil:miss:ci_time. Three blocks that each size and sign off as coupled_vco_8g7 does in T12, with
the rest as it is, would take 3 x (91 s + 861 s) + 569 s = 3425 s, and 3676 s at the rates of
T11 (estimates, not runs).
