.. ------------------------------------------------------------------------
.. tank_equations.rst
.. Tank equations of the coupled VCO and their proof
.. ------------------------------------------------------------------------

===================================
Tank equations of the coupled VCO
===================================

1. Equations
============

dasil/tank.py predicts fo, swing and current of a coupled core from the gm/ID and capacitance
tables (doc/tables.rst) and the sizes of a block. It never runs a simulation. The NMOS tank and the
PMOS tank are each a differential node pair, joined by the two coupling capacitors, and every
inductor is the lumped model of models/lumped_inductor.sp. For each control setting and corner the
equations find the differential swing A at which the describing-function conductance of both pairs
meets the loss of the inductors, and the frequency at which the whole network has no susceptance.

1.1 Series combination
----------------------

Two capacitors in series carry one charge, so their voltages add and their inverses add:
1/C = 1/C1 + 1/C2, or C = C1 C2 / (C1 + C2). The printed Eq. 1 of the paper has
(C1 + C2) / (C1 C2), which is the inverse of this and not a capacitance at all. The test
test_printed_eq1_gives_another_value holds the two apart, and the series term is tested with 10 fF
and 30 fF in both orders (7.5 fF).

1.2 Pair capacitance
--------------------

Each drain node of a cross-coupled pair carries the drain of one device and the gate of the other.
The gate of each device sees its own node against an AC ground (the source, and for M3 and M4 also
the well on vwell), so the two gates form a series pair across the tank. The same holds for the two
drains. The gate-drain coupling of each device lies directly across the tank. With the tables'
totals this gives, per pair:

    C_pair = series(CGG1 - CGD1, CGG2 - CGD2) + series(CDD1 - CDG1, CDD2 - CDG2)
             + (CGD1 + CDG1)/2 + (CGD2 + CDG2)/2

CGG - CGD is Cgs + Cgb, so the gate-to-well capacitance of the PMOS pair is held (R12). PSP does not
make CDG equal to CGD, so both are read. With CDG = CGD the expression reduces to the corrected
Eq. 1, Cgd1 + Cgd2 plus the series gate terms plus the series drain terms.

1.3 Tank inductance and fo
--------------------------

Each tank carries a differential inductor 2L and two chokes Lb through AC ground, so each tank sees
2L in parallel with 2Lb, and the two tanks in parallel give L_tank = L Lb / (L + Lb). Every inductor
carries its loss, so a series R and L across C resonate at w^2 = 1/(L C) - (R/L)^2. The equations
solve the whole network of models/lumped_inductor.sp (the 20 L bypass and the DC resistance
included) with the coupling capacitors in it, which reduces to this lossy form for one series
branch. The lossy form with the coupling capacitors taken as shorts is reported beside it.

1.4 Coupling and choke conditions
---------------------------------

The coupling capacitors join the tanks when 2C is much larger than C_tank. The ratio 2C/C_tank is
coded with a margin of 10, so the coupling capacitors move fo by under 5%. The paper's choke
condition, that the half impedance of a choke be much larger than the parallel impedance of the tank
inductor and capacitor (Eq. 3), gives Eq. 4, Lb >> 2 L_tank / (1 + w^2 L_tank C_tank). At resonance
w^2 L_tank C_tank = 1, so Eq. 4 becomes Lb >> L_tank. The ratio Lb / L_tank is coded with a margin of
3, so the chokes carry at most a quarter of the inductive current of the tank. Their share is in
the tank inductance in any case, so the ratio is a loss budget, not an fo correction.

1.5 Describing functions
------------------------

The drain of the first device of a pair moves by (A/2) cos t and its gate by -(A/2) cos t about
the DC point. Every capacitance is read from the tables along that trajectory and averaged as
C_eff = (1/pi) times the integral over a period of C(t) sin^2 t, 64 points a cycle. The fundamental
of the drain current, integrated by parts, is the same sin^2 average of gm - gds, so the pair's
conductance is G(A) = -(1/2) times that average. The tables' own gm and gds are read, because the
slope of a linear interpolation of ID between grid points is off by up to 9% near threshold. The DC
point moves with the swing: the NMOS tank sits one choke drop below the supply, psrc settles
where the average current of the PMOS pair meets the tail current of M5, and nsrc where the
average current of the NMOS pair meets the tail current of M7. Each tail is read at its own VDS
(vdd - psrc for M5, nsrc for M7) with its gate at the diode voltage of its reference, M6 or M8,
at the reference current, and M1 and M2 are read at VSB = nsrc. psrc and nsrc are held constant
over the cycle, although the benches show psrc ripple by about 0.04 V at twice fo. Where a swing would take a
device past VDS = 0 or below VGS = -0.25 V, it is read at the table's edge, and the excursion is
kept with the result.

The swing is found by stepping A in 0.1 V until the pairs no longer cover the loss and then by
brentq, to 1e-12 V. At each A the PMOS-tank swing follows from the coupling divider and the frequency from the
nearest parallel resonance, because the coupled tanks also have a second mode. A swing whose NMOS
drain passes 2.0 V, the edge of the tables, has no prediction. The gate-stress budget of the sizer
rejects such a sizing long before, at 1.65 V less its margin.

1.6 Start-up time
-----------------

The start-up bench kicks the NMOS tank with a pulse that leaves 1 mV across the nominal tank
capacitance and counts the end of the first cycle whose amplitude reaches 90% of the settled swing,
and at least 0.4 V. tank.startup_time follows the envelope A of the same run. For a parallel G, L, C
tank the envelope of v'' + (G/C) v' + v/(LC) = 0 grows at -G / 2C, and the slope of Im(Y) at
resonance is 2C, so at each swing the growth rate is -Re(Y) over the slope of Im(Y), both read from
the admittance of the whole coupled network at the NMOS tank at the balance of section 1.5. The
kick's charge over that capacitance gives the starting amplitude. Under 10 mV, the smallest swing
of the search, the rate is the small-signal one, so the time is ln(10 mV / start) over that rate,
and from 10 mV to the end point it is the integral of d(ln A) / rate(A) (scipy's quad, relative
tolerance 1e-3). Half a period is added for the cycle that the bench counts. The end point takes
the predicted settled swing, not the bench's. A rate that reaches zero under the end point gives no
figure. The figure neglects the build-up of the second mode and the settling of psrc and nsrc, which
move with the swing on the bench. tests/test_tank.py holds the hand calculations of a constant and a
falling rate.

1.7 Wiring of the layout
------------------------

tank.Wiring holds what the layout adds to each tank: a differential capacitance across the NMOS tank
and across the PMOS tank, and a differential series resistance between each tank and its
cross-coupled pair. Each pair's admittance Y = G + jwC is seen through its resistance as
Y / (1 + R Y), and the wiring capacitance lies beside it, in the admittance of section 1.5, the
tank capacitance, the small-signal fo and the growth rate of section 1.6. The lossy form of section
1.3 keeps the inductors' series resistance alone, as the wiring's lies in series with the pairs. The
pairs are read at the tank swing, so the small drop across the wiring is left out of them, and the
loop gain of the start-up budget takes the pairs without the wiring. Wiring.from_figures takes a
side's resistance as the mean of its drain and gate terminals, the two sides in series, and its
capacitance as a quarter of the sum of its two nets, which undercounts the coupling between the two
nets by half. With zero wiring every figure is that of the equations without it, and
dasil/sweep.py holds the same terms as arrays (tests/test_tank_wiring.py). The sizer takes the
wiring from the layout estimate (doc/wiring.rst, section 4), and check-fo and the schematic part of
check-sizer take none.

2. Worked numbers
=================

The worked numbers of the paper were recomputed in tests/test_tank.py and are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Test
   * - 2.5 pF at 8.7 GHz
     - 7.32 ohm, inside the paper's 7 to 8 ohm
     - test_coupling_capacitor_at_the_centre
   * - 3.5 nH choke and 1 nH tank at 8.7 GHz
     - 191.3 ohm and 54.66 ohm
     - test_chokes_against_the_tank
   * - Loaded tank inductance
     - 0.778 nH, which raises fo by 13.4%
     - test_chokes_against_the_tank
   * - Band centred with 1/sqrt(LC) on 0.778 nH at Q = 4
     - 8.424 GHz in the lossy form, 3.2% low
     - test_lossy_form_of_a_band_centred_without_loss
   * - 2C / C_tank of the first cut, 405 fF
     - 12.3
     - test_coupling_ratio_of_the_first_cut

3. Second simulation of the pair
================================

The pair capacitance and the negative conductance at the DC point were each compared with an .ac
run of the pair alone at 100 MHz (tests/test_tank_pair.py), whose drain nodes are held at their DC
voltages by sources that carry +0.5 V and -0.5 V of differential excitation. Its signs were first
proved on a resistor and a capacitor in place of the pair. The figures below come from that test at
mos_tt and 27 C, with a limit of 5%.

.. list-table::
   :header-rows: 1

   * - Pair and point
     - C_pair equations, .ac
     - G equations, .ac
   * - First-cut NMOS, 5 um by 0.13 um, 2 fingers, VGS = VDS = 0.9978 V
     - 8.784, 9.200 fF (-4.5%)
     - -1.864, -1.892 mS (-1.5%)
   * - First-cut PMOS, 240 um by 0.13 um, 60 fingers, VSG = 0.4981 V, VSB = -0.2006 V
     - 310.69, 311.83 fF (-0.4%)
     - -8.301, -8.310 mS (-0.1%)
   * - PMOS near cut-off, 40 um by 0.45 um, 8 fingers, VSG = 0.3 V, VSB = 0
     - 67.97, 68.17 fF (-0.3%)
     - -20.54, -19.27 uS (+6.6%, listed miss)

The NMOS pair reads 4.5% low because its gate resistance makes an extra drain-gate
transcapacitance of about gm Rg Cgg in the .ac run, which the operating-point values leave out.
The conductance of the long pair misses because its fingers are 5 um wide and the tables hold
2 um fingers, where gm per metre is 6% higher (doc/tables.rst, section 4). The test is kept as an
expected failure, and the miss stands as dasil:miss:finger_width.

4. fo check
===========

`make check-fo` (``python -m dasil.check_fo``) evaluates the equations on fixed sizes and compares
them with the schematic tune bench at tt, ss_hot and ff_cold, with the start-up bench's swing at
ss_hot, with its start-up time at tt and ss_hot, and with the admittance bench's conductance at tt
and ss_hot. It runs `signoff sim signoff/coupled_vco_8g7.toml startup tune admittance --schematic
--samples 0` on a copy of the sign-off set-up for each case, keeps the measurement logs, and skips
the simulation while the case and the benches are unchanged. The aims are 5% in fmin and fmax, 10%
in the span, the swing and the conductance, and 25% in the start-up time. The check passes while only the misses listed in tests/cases/fo_cases.toml miss,
and fails on any other miss, on a listed miss that is met, and on a run that gives no figure.

The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Family file
     - Content
   * - first_cut
     - tests/cases/first_cut.toml
     - the hand-sized first cut
   * - no_c3
     - tests/cases/fo_no_c3.toml
     - the first cut without C3, where the PMOS pair gives 311 fF of the 320 fF tank at tt
       (R5)
   * - long_pmos
     - tests/cases/fo_long_pmos.toml
     - an 18 um NMOS pair and a 40 um by 0.45 um PMOS pair whose tail runs to near cut-off at
       an ibias_p of 11 uA (R12)
   * - probe_250
     - tests/cases/probe_250.toml
     - the schematic probe's 250 um by 0.18 um PMOS pair on mirrored tails, without C3

5. Predicted against simulated
==============================

The figures below come from a `make check-sizer` run on the current-biased core before the commit
that holds this page (build/check-fo/check-sizer.json), which runs the fixed cases of `make check-fo`
as well. fmin and fmax are in GHz, the span in MHz and the swing in V. The swing is the one at the
weakest setting at ss_hot and at the strongest setting at ff_cold.

.. list-table::
   :header-rows: 1

   * - Case, corner
     - fmin
     - fmax
     - span
     - swing
   * - first_cut, tt
     - 8.977, 9.072 (-1.0%)
     - 9.126, 9.226 (-1.1%)
     - 148.8, 154.1 (-3.4%)
     - 
   * - first_cut, ss_hot
     - 8.977, 9.065 (-1.0%)
     - 9.099, 9.195 (-1.1%)
     - 121.3, 130.6 (-7.2%)
     - 0.4503, 0.4279 (+5.2%)
   * - first_cut, ff_cold
     - 8.955, 9.047 (-1.0%)
     - 9.132, 9.244 (-1.2%)
     - 176.8, 196.9 (-10.2%, listed)
     - 0.7142, 0.6649 (+7.4%), strongest
   * - no_c3, tt
     - 10.27, 10.30 (-0.3%)
     - 10.57, 10.66 (-0.8%)
     - 302.3, 357.4 (-15.4%, listed)
     - 
   * - no_c3, ss_hot
     - 10.43, 10.48 (-0.5%)
     - 10.74, 10.83 (-0.8%)
     - 311.3, 341.7 (-8.9%)
     - 0.7036, 0.6784 (+3.7%)
   * - no_c3, ff_cold
     - 10.10, 10.12 (-0.2%)
     - 10.39, 10.48 (-0.9%)
     - 289.0, 365.6 (-20.9%, listed)
     - 0.8710, 0.8197 (+6.3%), strongest
   * - long_pmos, tt
     - 9.410, none (listed)
     - 9.715, none (listed)
     - 305.4, none (listed)
     - 
   * - long_pmos, ss_hot
     - none, none (listed)
     - none, none (listed)
     - none, none (listed)
     - none, none (listed)
   * - long_pmos, ff_cold
     - 9.492, 9.513 (-0.2%)
     - 10.34, 10.22 (+1.2%)
     - 848.7, 709.4 (+19.6%, listed)
     - 0.6827, 0.5933 (+15.1%, listed), strongest
   * - probe_250, tt
     - 8.474, 8.527 (-0.6%)
     - 8.941, 8.998 (-0.6%)
     - 467.3, 471.0 (-0.8%)
     - 
   * - probe_250, ss_hot
     - 8.578, 8.632 (-0.6%)
     - 9.021, 9.066 (-0.5%)
     - 442.9, 434.5 (+1.9%)
     - 0.5602, 0.5357 (+4.6%)
   * - probe_250, ff_cold
     - 8.359, 8.412 (-0.6%)
     - 8.838, 8.909 (-0.8%)
     - 478.4, 496.6 (-3.7%)
     - 0.8561, 0.7815 (+9.5%), strongest

Every fo that both sides give lies within 1.2% of the bench. The negative conductance of the core
at the weakest setting lies within 0.8% of the admittance bench in every case that starts. The
tables now run to 2.0 V, so no case of the mirrored core has a swing past their edge, and no
figure is missing for that reason.

The start-up time of the weakest setting (section 1.6) was added to the check later; its figures
below come from a `make check-sizer` run on the commit that adds it (predicted, simulated, in ns).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
   * - sized record
     - 1.596, 1.689 (-5.5%)
     - 1.988, 2.109 (-5.7%)
   * - half_nmos
     - 2.180, 2.312 (-5.7%)
     - 3.058, 3.262 (-6.3%)
   * - first_cut
     - 1.891, 2.031 (-6.9%)
     - 2.508, 2.819 (-11.0%)
   * - no_c3
     - 1.158, 1.178 (-1.7%)
     - 1.359, 1.449 (-6.2%)
   * - long_pmos
     - none, none (listed)
     - none, none (listed)
   * - probe_250
     - 2.012, 2.136 (-5.8%)
     - 2.565, 2.694 (-4.8%)

Every start-up time is predicted 2% to 11% short, inside the aim of 25%, which a factor of 2 would
still miss. The bias shared by all cases, about 6%, was not traced; the settling of psrc and nsrc,
which the equations hold constant, is one candidate.

long_pmos does not start at tt or ss_hot within the benches. With its NMOS pair on a 3.2 mA tail
and its PMOS tail at 176 uA, the equations give a loop gain of 1.059 at tt and 0.892 at ss_hot, so
the run reaches no settled swing, and the equations give no band at ss_hot either.

6. Misses
=========

The misses of the check are listed below, each with its row in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Cases
     - Reason
   * - dasil:miss:fo_span
     - first_cut at ff_cold, no_c3 at tt and ff_cold, and the sized record at ff_cold
       (doc/sizer.rst, section 4)
     - The span is predicted 10% to 21% narrower than the bench gives. The error of each fo grows
       with the swing, so the strongest settings land low by about 1% and the band shrinks. The
       harmonic currents of the pairs, which a fundamental-only describing function leaves out,
       are the likely cause. It was not shown.
   * - dasil:miss:long_pmos
     - long_pmos at tt and ss_hot (no start-up) and at ff_cold (span +19.6%, swing at the
       strongest setting +15.1%)
     - The case was sized for an NMOS pair without a tail. On its tail the pair gives too little
       conductance to start at tt and ss_hot, and at ff_cold the span and swing of the long PMOS
       pair at 2.3 mA of tail current are predicted high. The cause of the ff_cold error was not
       found.
   * - dasil:miss:finger_width
     - the long PMOS pair of tests/test_tank_pair.py
     - The tables hold one finger width, and gm per metre at 5 um fingers is 6% below that at
       2 um near cut-off.

7. Planted fault
================

tests/faults/flipped_series_cgs.patch turns the series term upside down. The [[fault]] entry
flipped_series_cgs in signoff/coupled_vco_8g7.toml runs `make check-fo` on the patched copy, which
must print "unlisted miss". Because the equations work in farads, the flipped term is about 1e13 F
and the tank capacitance turns negative, so every figure of every case misses, the R5 case among
them. The check reports such an error as the miss of that figure, never as a crash.
