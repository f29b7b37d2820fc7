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
generations, so the record comes out equal on every machine. The population is evaluated in a
process pool, and the deferred update makes the result independent of the number of processes.

The searched variables are listed below with their ranges from the block's [search] table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Range
     - Rounded to
   * - NMOS pair width (M1, M2)
     - 4 um to 40 um, 0.13 um, 2.5 um fingers
     - 10 nm per finger, even finger count
   * - PMOS pair width (M3, M4)
     - 20 um to 320 um
     - 10 nm per finger, even finger count
   * - PMOS pair length
     - 0.13 um to 0.45 um, table lengths only
     - a length of the tables
   * - PMOS finger width
     - 2 um to 6 um
     - 10 nm
   * - tail width (M5)
     - 10 um to 100 um, 0.13 um, 2 um fingers
     - 10 nm per finger, even finger count
   * - choke inductance
     - 3.5 nH to 10 nH
     - 0.1 nH
   * - vbias_p span, both ends
     - 0 V to 0.45 V
     - 10 mV, at least 50 mV wide
   * - vwell span, both ends
     - 0.2 V to 1.0 V
     - 10 mV, at least 50 mV wide

C3 is not searched. For each sizing it is solved so that the highest fo at ff_cold lies 0.5%
above the band high bound. ff_cold runs lowest of the three corners, so its top end places the
band, and tuning_high is the row that the first cut meets and the band must keep. The first guess
takes the top end to move as 1/sqrt(C) of its own tank capacitance. The coupling capacitors hide
part of the PMOS tank, so the guess is run once and corrected, because 1/f^2 is linear in C3. The
0.5% covers that single correction and the 10 nm grid. Where the top end already lies below the
target, C3 is left out. The plate is square and inside 0 um to 14 um. The coupling capacitors C1
and C2 are square plates of the block's stated 2.5 pF at the typical MIM corner.

A sizing is run at ss_hot first, on the full control grid, where the weakest setting is taken as
the one with the least swing. ff_cold follows, where the strongest setting is the one with the
greatest current. tt and the two crossed passive corners come last, at the four ends of the grid.
During the search a sizing whose points fail by more than half a point in the first stages is not
run further and is charged for the stages left out.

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
     - least swing at least 0.4 V x 1.45
     - tt, ss_hot and ff_cold, every setting
   * - current
     - greatest core current at most 9 mA x 0.97
     - tt, ss_hot and ff_cold, every setting
   * - span
     - band span at least 400 MHz x 1.10
     - each of the five corners
   * - band low
     - lowest fo at most 8.7 GHz
     - each of the five corners
   * - band high
     - highest fo at least 8.7 GHz x 1.035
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

The band high margin of 3.5% covers the 1.6% to 1.9% by which extraction lowered the first cut's
fo. The span margin covers the equations' error against the schematic benches. Extraction cut the
swing at ss_hot by 31% on the first cut and by 57% in run S6 (section 6), so the start-up and
swing margins were raised from 1.3 and 0.10 to 1.6 and 0.45 in run S7.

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
It was sized in run S7 of section 6 (960 evaluations in 15 generations, 8 min 36 s on six
processes, 41 CPU minutes), and its sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Size
   * - M1, M2 (NMOS pair)
     - 5.88 um by 0.13 um, 2 fingers
   * - M3, M4 (PMOS pair)
     - 220.44 um by 0.18 um, 66 fingers of 3.34 um
   * - M5 (tail)
     - 43.56 um by 0.13 um, 22 fingers
   * - C1, C2
     - 40.77 um square plates
   * - C3
     - none, as the plate that would move the ff_cold top end from 9.063 GHz to 9.050 GHz lies
       below the kit's least plate
   * - chokes
     - 6.7 nH
   * - vwell
     - 0.25 V to 1.0 V
   * - vbias_p
     - 0.09 V to 0.14 V

The budgets of the record are listed below as the sizer prints them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Budget
     - Figure
     - Bound
     - Verdict
   * - start-up, ss_hot weakest
     - 1.757
     - 1.6
     - met
   * - swing, ss_hot
     - 0.612 V
     - 0.58 V
     - met
   * - current, ff_cold strongest
     - 8.409 mA
     - 8.73 mA
     - met
   * - tank balance
     - 1.175
     - 1.188
     - met
   * - gate stress
     - 1.588 V
     - 1.567 V
     - missed (the row's limit is 1.65 V)
   * - well forward
     - 0.235 V
     - 0.36 V
     - met
   * - span at tt, ss_hot, ff_cold
     - 367, 365, 310 MHz
     - 440 MHz
     - missed
   * - band low at tt, ss_hot, ff_cold
     - 9.037, 9.336, 8.752 GHz
     - 8.7 GHz
     - missed
   * - band high at tt, ss_hot, ff_cold
     - 9.404, 9.701, 9.063 GHz
     - 9.005 GHz
     - met
   * - band at ss with MIM bcs, 85 C
     - 9.397 to 9.761 GHz, 363 MHz
     - 
     - span and band low missed
   * - band at ff with MIM wcs, -40 C
     - 8.684 to 8.998 GHz, 314 MHz
     - 
     - span and band high missed

The PMOS current floor at ss_hot is 1.702 mA for the start-up margin of 1.6 (tank loss 3.839 mS,
NMOS pair 1.635 mS, PMOS gm/ID 10.59 /V), and the pair carries 1.992 mA at the weakest setting. At
ff_cold and the strongest setting the core draws 8.409 mA at 1.0 V. At 1.05 V the swing runs past
the tables, so the equations give no oscillating figure there. The DC point rises by 19.4%, from
7.877 mA to 9.402 mA, which puts the oscillating current near 10.0 mA, over the 9 mA of the row at
1.0 V. This stands in signoff/pending as dasil:miss:high_supply_current until the crossings study
simulates it.

No sizing met every budget in the runs of section 6. The bands at the three corners lie apart by
more than the span of any one of them, because the PMOS current at a fixed vbias_p spreads over the
corners and the tank capacitance follows it. The ss_hot band of the record starts 6.7% above the
ff_cold one (9.336 GHz against 8.752 GHz). The start-up and current budgets bound the vbias_p span
from both ends, so the span comes mostly from vwell, 235 MHz to 290 MHz over 0.25 V to 1.0 V
against 69 MHz to 100 MHz over the 50 mV of vbias_p. The band is placed by its top end at ff_cold,
so tuning_high holds, and the band low budgets at tt and ss_hot take the spread.

4. Proof against the schematic
==============================

`make check-sizer` runs the comparison of doc/tank_equations.rst, section 5, on the sized record
(tests/cases/sizer_cases.toml) and on the fixed cases of `make check-fo`. It adds the negative
conductance of the core at the weakest setting, Re(Y) at the NMOS tank from the admittance bench
(an .ac run at the operating point, 4 GHz to 16 GHz), at tt and ss_hot, and the swing at the
strongest setting at ff_cold. The table below gives the sized record in the check sizer stage of
the clean-clone CI run on commit 8dd6eae, which holds the record of S7.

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
     - 9.037, 9.404 GHz
     - 9.033, 9.437 GHz
     - +0.0%, -0.4%
   * - tt
     - span
     - 367.2 MHz
     - 403.9 MHz
     - -9.1%
   * - tt
     - conductance
     - -5.538 mS
     - -5.535 mS
     - +0.0%
   * - ss_hot
     - fmin, fmax
     - 9.337, 9.701 GHz
     - 9.377, 9.748 GHz
     - -0.4%, -0.5%
   * - ss_hot
     - span
     - 364.7 MHz
     - 371.2 MHz
     - -1.8%
   * - ss_hot
     - swing, weakest
     - 0.612 V
     - 0.601 V
     - +1.9%
   * - ss_hot
     - conductance
     - -3.891 mS
     - -3.883 mS
     - +0.2%
   * - ff_cold
     - fmin, fmax
     - 8.752, 9.063 GHz
     - 8.631, 9.031 GHz
     - +1.4%, +0.4%
   * - ff_cold
     - span
     - 310.5 MHz
     - 399.4 MHz
     - -22.3%, listed miss
   * - ff_cold
     - swing, strongest
     - 1.094 V
     - 1.026 V
     - +6.6%

The span at ff_cold is predicted narrow, as on the fixed cases where the swing is large
(dasil:miss:fo_span). On the fixed cases, in the same CI run, the conductance is
-6.553 mS predicted against -6.553 mS simulated for the first cut at tt and -4.542 mS against
-4.543 mS at ss_hot, -6.744 mS against -6.739 mS and -4.882 mS against -4.877 mS for no_c3, and
-4.978 mS against -4.986 mS and -3.112 mS against -3.109 mS for long_pmos. The first cut's swing
at the strongest setting at ff_cold is 1.021 V predicted against 0.998 V simulated. no_c3 and
long_pmos have no predicted swing there, because it runs past the tables
(dasil:miss:fo_beyond_tables).

5. The block after extraction
=============================

A whole `signoff run`, made by hand on the layout of the record of S7 before the commit, gives
the binding rows below, beside the first cut's whole run (doc/first_cut.rst). The signoff stage of
the clean-clone CI run on commit 8dd6eae gave the same worst figures for the four open rows. DRC
is clean, LVS matches and the area is 7888.4 um2.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - Sized, tt / ss_hot / ff_cold
     - First cut, tt / ss_hot / ff_cold
     - Verdict of the sized block
   * - tuning range
     - 277.3 / 168.5 / 321.1 MHz
     - 124.7 / 118.2 / 233.7 MHz
     - missed at all three
   * - lowest frequency
     - 8.868 / 8.971 / 8.602 GHz
     - 8.770 / 8.682 / 8.668 GHz
     - missed at tt and ss_hot
   * - highest frequency
     - 9.146 / 9.139 / 8.923 GHz
     - 8.895 / 8.800 / 8.902 GHz
     - met
   * - start-up
     - 2.06 ns / no figure / 1.29 ns
     - 1.974 ns / no figure / 1.169 ns
     - missed at ss_hot
   * - swing
     - 0.675 / 0.394 / 0.864 V
     - 0.561 / 0.291 / 0.779 V
     - missed at ss_hot
   * - core current
     - 6.29 / 4.71 / 8.21 mA
     - 6.56 / 4.94 / 8.61 mA
     - met
   * - tank balance, worst
     - 1.174 at ff_cold
     - 1.111
     - met
   * - gate stress, worst
     - 1.494 V at ff_cold
     - 1.478 V
     - met
   * - well forward bias, worst
     - 0.275 V at ff_cold
     - 0.234 V
     - met
   * - start-up under mismatch, 10 samples at tt
     - at most 2.065 ns
     - at most 1.975 ns
     - met
   * - swing under mismatch, 10 samples at tt
     - at least 0.670 V
     - at least 0.558 V
     - met

The stretch row power_flatness is met, with 2.46 dB at ss_hot (4.20 dB on the first cut). The
tuning range grows 1.4 to 2.2 times. The swing at ss_hot falls from 0.600 V on the schematic to
0.394 V after extraction, so start-up misses its 0.4 V end point by 6 mV. Extraction lowers the
band ends by 4.3% to 6.2% at ss_hot, 1.8% to 3.1% at tt and 0.3% to 1.2% at ff_cold, against the
schematic figures of section 4.

6. Runs and search cost
=======================

The runs of the sizer that led to the record are listed below. Each ran the search of section 1
with seed 1 on the tables of build/tables. A record named "simulated" was run through the schematic
benches at tt, ss_hot and ff_cold.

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
sizing meets every binding row on the schematic at tt, ss_hot and ff_cold. A sizing costs six runs
(the start-up and tune benches at three corners). The sizer's record takes its six runs, and it
misses tuning_range and tuning_low there, so the sizer reaches no such sizing. The random search
draws the same variables as the sizer, with C3 drawn as one more, from seed 1, and is capped at
100 sizings (600 runs).

The table below gives both counts from run C1 of the study (seed 1, cap 100 sizings), on the
record of S7.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Search
     - ngspice runs and outcome
   * - sizer
     - 6 runs to confirm its record, which misses tuning_range and tuning_low on the schematic, so
       no count to a sizing that meets every binding row
   * - random
     - no sizing met every binding row in 100 sizings. 97 were run (582 runs). The other three
       drew more than 100 PMOS fingers, past the kit's limit, and C1 ran before the sizer held
       fingers to it. The first random sizing that misses no more rows than the sizer's record
       (tuning_range and tuning_low) is sizing 37, after 222 runs, and it is the only one

Over the 97 random sizings, core_current was missed by 94, tuning_range by 95 and tuning_high by
73.
