.. ------------------------------------------------------------------------
.. design_review.rst
.. Findings of the plan review and their cover
.. ------------------------------------------------------------------------

=====================
Design review results
=====================

1. Findings of the first review
===============================

The findings below come from the design review of the plan, which worked concrete cases through
it before any design work. Each finding is kept with its failing case, its severity, the fix taken
into the plan and the test or run that covers it. A cover that is not built yet is named as such,
and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At Q = 4 the tank resonates at w^2 = 1/(LC) - (R/L)^2, so a band centred with 1/sqrt(LC)
       on 0.778 nH lands at 8.424 GHz, 3.2% low.
     - high
     - The sizer uses the lossy form and the band is centred on a simulated fo by trimming C3.
     - tests/test_tank.py::test_lossy_form_of_a_band_centred_without_loss (8.424 GHz). The tank
       equations solve the whole lumped network, which reduces to the lossy form, and the kick of
       both testbenches uses it. `make check-sizer` holds fmin and fmax of the sized record within
       1.4% of the schematic tune bench at tt, ss_hot and ff_cold (doc/sizer.rst, section 4). The
       band is placed by C3 from the equations, and the sized record needs no C3. No C3 is
       trimmed on a simulated fo yet, as the record has none and its band lies above 8.7 GHz at tt
       and ss_hot after extraction.
   * - R2
     - A 47.8 ohm choke loss resistor also carries the bias, so the NMOS tank sits near 0.92 V and
       the pair draws about 18% less than on silicon.
     - high
     - The loss resistor is bypassed at DC by 20 L, and 0.5 ohm per nH is put in series.
     - tests/test_inductor.py (Q at fo within 1%) and
       tests/test_benches.py::test_nmos_tank_sits_one_choke_dc_drop_below_vdd (within 2 mV of
       VDD - (In/2) R_dc). The sizer's DC solve holds the same drop, to 1e-6, in
       tests/test_tables.py::test_dc_point_current_balances.
   * - R3
     - With 90% of the final amplitude as the end point, a pair of half width still starts in
       about 3 ns at a smaller amplitude, and an unsettled run reports a start-up time.
     - high
     - Start-up ends at both 90% and 0.4 V, the run lasts 40 ns, and the last 20 cycles must agree
       within 2% with the 20 before them. The length and the limits were changed since (R21, R22).
     - dasil/measure.py with tests/test_measure.py, and
       tests/test_benches.py::test_weak_core_prints_failing_startup. On the first cut the PMOS
       pair carries most of the loss, and with the NMOS pair cut alone to 2 um the schematic start-up
       run at tt still settled at 0.489 V, so that case also halves the tail M5. The
       half_nmos_width fault entry is not built yet.
   * - R4
     - With 0.1 pF coupling capacitors the tanks resonate apart, and the tuning range can narrow,
       stay or widen.
     - high
     - The tune bench prints tune.tank_ratio_max, held by the row tank_balance at 1.25.
     - The ratio is tested with unequal amplitudes in both orders in tests/test_measure.py. The two
       coupling fault entries are not built yet.
   * - R5
     - For pairs sized to 9 mA a flipped series Cgs moves fo by 2 to 4.6%, inside the 5% aim.
     - medium
     - The fo check runs on fixed sizes and holds a case with no C3 whose pair capacitance is a
       third of the tank.
     - The case no_c3 of `make check-fo` (tests/cases/fo_no_c3.toml), whose PMOS pair gives the
       whole tank, and the [[fault]] flipped_series_cgs in signoff/coupled_vco_8g7.toml. The
       equations work in farads, so the flipped term makes every case miss, not only no_c3.
   * - R6
     - A wildcard pending row hides a row that was met and is later missed.
     - medium
     - At the first run with a layout every wildcard row is replaced by named rows.
     - signoff/pending after the first whole run with a layout of coupled_vco_8g7.
   * - R7
     - The tank loss is about 5.5 mS, the tail-less NMOS pair gives about 1 mS per mA, and its
       current spreads by 1.58 from ss to ff, so start-up at ss_hot and 9 mA at ff_cold conflict.
     - high
     - The PMOS pair carries part of the loss, the vbias_p span is narrow and the choke is a free
       parameter. Both budgets are checked by the sizer.
     - The sizer's start-up and current budgets (doc/sizer.rst, section 2). The sized record has a
       loop gain of 1.805 at ss_hot and 6.98 mA at ff_cold on the equations, over an ibias_p range
       of 104 uA to 278 uA. After extraction it draws 6.82 mA at ff_cold and settles at 0.456 V at
       ss_hot.
   * - R8
     - If a fixed MIM carries 70% of the tank, the MIM corners move the band by -3.3% and +3.7%,
       and it misses 8.7 GHz at both extremes.
     - high
     - C3 is kept small, the tank capacitance comes from the PMOS pair, and the tt range target
       holds the corner spread.
     - The tuning rows at the three corners and the sizer proof (doc/sizer.rst, sections 4 and 5).
       The sized record has a C3 of 1.63 um square, so the MIM corners move mostly the coupling
       capacitors.
   * - R9
     - With M5 saturated the back gate moves only the drain junction, about 9 MHz.
     - medium
     - The share of each control is measured per corner and stated in the datasheet.
     - Not built yet (dasil:datasheet).
   * - R10
     - The stacked block's back-gate row is inflated by current pushing through vbias_p.
     - medium
     - Each block's control grid is stated in the family file, and the stacked block sweeps vwell
       only.
     - Not built yet (dasil:block:stacked_vco_8g7). The grid of coupled_vco_8g7 is read from its
       sized record in design/sized/.

2. Cases of the second review
=============================

The second review read the plan and the specification without simulating. Each case that held for
the plan is entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A low vwell at the strongest vbias_p forward-biases the source-to-well junction of M3 and
       M4, and the drains swing above the well too. The four-terminal PSP model has no substrate
       node, so no run shows the PNP current, and the tuning row pushes towards the fault.
     - high
     - The tune bench prints tune.well_forward_v, the largest forward bias of the sources and
       drains of M3 and M4 over their well across the control grid. The project's row
       well_forward_bias holds it at 0.4 V.
     - The row well_forward_bias in signoff/coupled_vco_8g7.toml, with the measurement tested in
       tests/test_measure.py. tests/test_benches.py::test_low_well_prints_failing_forward_bias runs
       the tune bench at tt with vwell at 0 V and the strongest ibias_p and expects a figure above
       0.4 V. The check at the crossings is not built yet (dasil:crossings).

3. Findings of the review of the revised sizing plan
====================================================

The findings below come from the review of section 1.2 of the plan after the first cut. Each is
kept with its failing case and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R11
     - A swing taken from an assumed current gives 0.69 V to 1.14 V at ss_hot where the extracted
       run settles at 0.291 V.
     - high
     - The swing is the A at which the describing-function conductance of both pairs meets the
       tank loss.
     - dasil/tank.py (oscillate). `make check-fo` holds the swing at ss_hot within 10% of the
       start-up bench: +5.2% on the first cut, +3.7% on no_c3 and +4.6% on probe_250, while
       long_pmos does not start at ss_hot (doc/tank_equations.rst, section 5). `make check-sizer`
       holds the sized record at ss_hot (+6.7%) and the swing at the strongest setting at ff_cold
       (+9.2%, and +7.4% on the first cut).
   * - R12
     - Leaving the gate-to-well capacitance of the PMOS pair out makes the span 87 MHz too wide.
     - high
     - The gate term of each device is CGG - CGD, which holds Cgb.
     - The case long_pmos of `make check-fo`, which now starts at ff_cold only
       (dasil:miss:long_pmos), and tests/test_tank_pair.py, whose .ac run of a 40 um
       by 0.45 um pair at VSG 0.3 V gives 68.17 fF against 67.97 fF from the equations. At that
       point the tables give Cgs 30.9 fF (with 16.7 fF of overlap) and Cgb 29.9 fF per device,
       so Cgs is slightly the larger part there, where the review quoted 25.7 fF and 30.6 fF.
       The span is predicted too narrow, not too wide (dasil:miss:fo_span).
   * - R13
     - The tail-less NMOS pair alone needs 7.07 mA at ss_hot and 11.6 mA at ff_cold.
     - high
     - The PMOS pair keeps a current floor that bounds the low end of its current range.
     - The sizer's budget report prints the floor. For the sized record it is 1.203 mA at a
       start-up margin of 1.6, and the pair carries 1.537 mA at the weakest setting
       (doc/sizer.rst, section 3). While the long_pmos case was chosen, NMOS pairs of 16 um and
       18 um with 40 um by 0.45 um PMOS pairs, a 12 um C3 and 6 nH chokes did not start at ss_hot
       on the schematic.
   * - R14
     - The first cut draws about 10.1 mA at ff, -40 C and 1.05 V.
     - high
     - The sizer prints the ff_cold current at 1.05 V, and the crossings study runs the tune grid
       there.
     - The sizer's budget report prints it. For the sized record the equations give 6.981 mA at
       1.0 V and 7.136 mA at 1.05 V, both reference branches included, and the DC point rises
       2.6% (doc/sizer.rst, section 3). tests/test_sizer.py holds the DC currents of the sizer
       against the tables' DC point of the first cut and the DC point of the record at both
       supplies. The crossings study is not run yet (dasil:crossings).
   * - R15
     - At ss, 85 C with MIM bcs the first cut's band moves up by about 2.1% and misses 8.7 GHz.
     - high
     - The band budget also holds at the crossed passive corners.
     - The sizer's band budgets at ss, 85 C with MIM bcs and ff, -40 C with MIM wcs
       (doc/sizer.rst, section 3). No budget holds ss, -40 C with MIM bcs, where tuning_low
       fails. The crossings study is not run yet (dasil:crossings).

4. Findings on the move to mirrored current bias
================================================

The findings below come from the review of the move of both pairs to mirrored current bias,
which came after the first sized record. They are kept in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R16
     - The NMOS tables held VSB of 0 V and 0.2 V only, while nsrc sits about 0.17 V to 0.22 V
       above ground at DC and rises under swing.
     - high
     - The NMOS tables sweep VSB from 0 V to 0.6 V in 0.1 V, and M1 and M2 are read at
       VSB = v(nsrc) along the cycle.
     - `make check-tables` holds the point M1_tail (VSB 0.3 V) against an .ac and DC run of the
       device within 0.001% (doc/tables.rst, section 6.1). That point lies on a node of the VSB
       grid, so the interpolation between VSB steps is not tested there. `make check-sizer` holds
       the sized record within 0.7% in fmin and fmax, 0.7% in the core's negative conductance and
       6.7% in the ss_hot swing (doc/sizer.rst, section 4).
   * - R17
     - Capacitance alone cost 11.5% of the ss_hot swing of the first sized record, and the NMOS
       drains reached ntank_p through 7.5 ohm and 14.8 ohm.
     - high
     - A budget per net and per side, and an own check of each extracted net against the
       sizer's estimate.
     - `make check-wiring` (python -m dasil.estimate check) on every built block in CI, with
       tests/test_wiring.py and tests/test_estimate.py. The budget is not met yet for the NMOS
       pair's source and the tank capacitance (dasil:miss:tank_wiring, doc/wiring.rst).
   * - R18
     - The NMOS tail holds the pair current when M1 and M2 are halved, so half_nmos_width may
       go uncaught.
     - medium
     - check-sizer predicts the patched record at ss_hot and the weakest setting, and an
       uncaught fault is listed with its figures.
     - The case half_nmos of tests/cases/sizer_cases.toml and the [[fault]] half_nmos_width of
       signoff/coupled_vco_8g7.toml. On record M5 check-sizer (CI run T9 of doc/sizer.rst)
       predicts a loop gain of 1.731 at ss_hot and the weakest setting (1.913 unpatched), a swing
       of 0.619 V there (0.591 V on the schematic) and a start-up time of 2.26 ns (2.40 ns on the
       schematic). The patched record
       still starts after extraction, so half_nmos_width is uncaught and pending
       (coupled_vco_8g7:faults:half_nmos_width), and the [[fault]] half_nmos_width_band takes the
       same patch to tuning_low (doc/sizer.rst, section 5).
   * - R19
     - The own measurements of LU.b and the wide-metal spacing and the cut_spacing fault were
       dropped.
     - high
     - Both measurements and the cut_spacing [[fault]] are restored.
     - `make check-layout` (dasil/layout/checks.py, doc/layout_checks.rst) measures LU.b and the
       wide-metal rules, with the guard rings and the mirror symmetry, on every built block in CI
       and on every layout the tests build. tests/test_layout_checks.py holds a case one grid step
       past each limit and one on it. In CI runs T11 and T12 cut_spacing is caught by drc and
       dropped_guard_ring by `make check-layout` (doc/layout_checks.rst, section 7). The kit's
       deck misses a space between two wide lines, which the fault cut_wide_spacing shows and the
       own check catches (a 'tool:' row in signoff/pending).
   * - R20
     - The revision allowed 90 minutes of CI on 2 cores.
     - high
     - 60 minutes on 2 cores with all three blocks, at most 2 minutes of sizing and 14 minutes of
       signoff per block and 10 minutes for the rest.
     - The stage times that .ci/run prints, measured under taskset on 2 cores (doc/sizer.rst,
       section 7).

5. Findings of the review of the benches sized by count
========================================================

The findings below come from the review of the move to benches sized by count and of the solver
change, which worked cases at the limits and against the budgets without simulating. They are kept
in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R21
     - A settle count of twice the predicted start-up time checks the 20 ns row as if it were about
       6 ns, and a patched record that predicts no start-up gets no count at all.
     - high
     - Every run first lasts 80 cycles of the centre frequency and goes on in steps of 40 cycles
       while unsettled, up to 30 ns for a tune setting and 40 ns for the start-up run. No count
       comes from the record.
     - dasil/netlist.py and templates/bench_run.sp.j2, with tests/test_bench_count.py (a run that
       settles at its first count, one that needs a step, one unsettled at its cap of 40 ns, and
       tune settings unsettled at their 30 ns cap) and the cap tests of tests/test_measure.py.
       The fault half_nmos_width runs on the same benches in every signoff run.
   * - R22
     - A 2% settle window reads fo up to about 100 MHz off at the weak end of the band, so a range
       of 380 MHz can print 420 MHz.
     - high
     - Tune runs settle within 0.1% in period and 1% in amplitude, and each figure is read from
       the worse window for its row.
     - tests/test_measure.py (one step either side of each limit, the worse window in both
       orders) and the comparison of runs L1 and S1 at three corners, every figure within 0.05%
       (doc/benches.rst, section 2).
   * - R23
     - By the plan's own lengths one block needed 876 ns to 986 ns of extracted simulation, with
       nothing left for the fixed costs or a phase-noise bench.
     - high
     - 42 minutes of signoff on 2 cores for the three blocks together, about 2900 ns, printed by
       the bench writer, which fails past it.
     - dasil/plan.py with tests/test_plan.py, and the sum that .ci/run prints, 1485.1 ns with one
       block (doc/benches.rst, section 4). The phase-noise bench is not built yet, so it is not
       timed or counted (dasil:phase_noise).
   * - R24
     - A KLU comparison on every extracted bench in CI costs about 11 minutes on 2 cores for one
       block, and `[spice]` options reach every bench of a configuration.
     - high
     - KLU for every bench of the block, compared once outside CI on the extracted startup and
       tune benches at tt, and in CI on the schematic at tt.
     - Runs S1 and D1 agree within 1.1e-9 (doc/benches.rst, section 3), and
       tests/test_solvers.py repeats the comparison on the schematic netlist at tt.
   * - R25
     - 1% of fo would pass a reversed vwell sense or half the current gain in the Verilog-A model.
     - medium
     - The comparison points lie in the outer cells, and the fo differences agree within 10%.
     - Not built yet (dasil:views:verilog_a).
