.. ------------------------------------------------------------------------
.. tables.rst
.. gm/ID and capacitance tables of the SG13G2 devices
.. ------------------------------------------------------------------------

==========================================
gm/ID and capacitance tables of SG13G2
==========================================

1. Tables
=========

The tank equations and the sizer read the devices of the family from tables, never from a
simulation of their own. The tables of sg13_lv_nmos and sg13_lv_pmos come from batch ngspice DC
sweeps of the PSP operating-point values, and the capacitance of cap_cmim comes from .ac runs of
four plates. `make tables` (``python -m dasil tables --plot``) builds all of them from source into
build/tables, and nothing of them is committed. Every sweep is one deck in its own folder with one
ngspice thread and the kit's .spiceinit, and a process pool runs as many decks at once as the
machine has cores.

The files are written in the layout of pygmid, the Python gm/ID starter kit, one MATLAB file a
device, corner and temperature (build/tables/sg13_lv_pmos/mos_ss_85C.mat, for example). Every
quantity is an array over L, VGS, VDS and VSB, so pygmid's ``Lookup`` reads a file as it stands.

2. Grid
=======

The grid is stated once, in dasil/tables.py, and is listed below. Voltages of the PMOS are
magnitudes (VGS is VSG, VDS is VSD), and its VSB is the well voltage less the source voltage, so a
negative VSB is a forward-biased source junction. The tank swing takes the pairs well past the
1.0 V supply, so VGS and VDS run to 2.0 V, past the 1.65 V limit of the gate-stress row. The
tank equations then give a figure for a sizing whose swing passes 1.3 V, and the gate-stress budget
of the sizer, not the edge of a table, rejects it. VGS starts at
-0.25 V, because a pair near cut-off swings its gate past its source. VDS starts at zero, because
PSP reports a reversed device (drain below source) in its own swapped frame, with a positive current
and the gate-source and gate-drain capacitances exchanged, so such a point is not taken into a table.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
     - Values
   * - L
     - 7
     - 0.13, 0.18, 0.25, 0.35, 0.45, 0.7 and 1.0 um
   * - VGS
     - 91
     - -0.25 V to 2.0 V in 25 mV
   * - VDS
     - 41
     - 0 V to 2.0 V in 50 mV
   * - VSB, sg13_lv_nmos
     - 7
     - 0 V to 0.6 V in 0.1 V
   * - VSB, sg13_lv_pmos
     - 11
     - -0.4 V (forward) to 0.6 V in 0.1 V

Each device is swept at the five MOS corners of cornerMOSlv.lib (mos_tt, mos_ss, mos_ff, mos_sf
and mos_fs), each at -40 C, 27 C and 85 C. That is 30 tables from 210 decks, with 7.05 million
operating points. The specification's corners map onto them as tt at mos_tt and 27 C, ss_hot at
mos_ss and 85 C, and ff_cold at mos_ff and -40 C, read from the corner table of the limits file so
that a table can never be taken at the wrong temperature. A step of 25 mV in VGS is needed near
threshold, where halving the grid moves an interpolated NMOS current by up to 18%.

3. Quantities
=============

The quantities of each table are listed below. Every one except VT is divided by the width of the
reference device, so the tables hold values per metre of gate width in SI units. The intrinsic
capacitances that PSP reports leave out the overlap and junction capacitances, which an .ac run of
the device does see, so these are added into the totals.

.. list-table::
   :header-rows: 1

   * - Name
     - Content
     - PSP values summed
   * - ID
     - drain current, positive in normal operation for both types
     - ids
   * - GM, GMB, GDS
     - transconductances and output conductance
     - gm, gmb, gds
   * - VT
     - threshold voltage, positive for both types
     - vth
   * - CGG
     - gate capacitance
     - cgg, cgsol, cgdol
   * - CGS, CGD
     - gate-source and gate-drain capacitance
     - cgs, cgsol and cgd, cgdol
   * - CDG
     - drain-gate transcapacitance, which PSP does not make equal to CGD
     - cdg, cgdol
   * - CDD
     - drain capacitance
     - cdd, cgdol, cjd
   * - CDB, CSB
     - drain-bulk and source-bulk capacitance
     - cdb, cjd and csb, cjs
   * - OVS, OVD, CJS, CJD
     - overlap and junction parts
     - cgsol, cgdol, cjs, cjd
   * - STH, SFL
     - drain current noise, white and flicker at 1 Hz (A2/Hz)
     - sid, sfl

4. Reference device and fingers
===============================

The reference device has 2 fingers of 2 um. The channel values (ID, GM, GDS, the intrinsic
capacitances) of a wider device scale with its width, but the overlap and junction parts do not.
The kit's subcircuit gives each device an outer source and a fringe of one finger on top of the
part that grows with the fingers, so at a fixed finger width each such part per metre follows
a + b/ng. Each sweep therefore also holds a companion device of 4 fingers of 2 um on the same
nodes, and its overlap and junction parts are stored as OVS4, OVD4, CJS4 and CJD4. A lookup for a
device of ng fingers moves each part by 2 (1 - 2/ng) times its change from 2 to 4 fingers. For an
even finger count the drain area per metre is z2/2 whatever the finger count, so only the source
junction and the overlaps move. The tables hold even finger counts only, and a lookup with an odd
count is refused.

The finger dependence was checked at one point against a device of other fingers, the first cut's
M3 (240 um in 60 fingers of 4 um) at its DC point at tt (VSG = VSD = 0.4981 V, 0.2006 V of forward
well bias), in the test test_sixty_fingers_against_the_table. The figures below come from that
point, with the table read at 60 fingers and at the reference.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Op run, 240 um in 60 fingers
     - Table at 60 fingers
     - Table at the reference
   * - CGG
     - 1.162 nF/m
     - 1.156 nF/m (-0.5%)
     - 1.254 nF/m (+7.9%)
   * - CDB
     - 195.7 pF/m
     - 198.6 pF/m (+1.5%)
     - 198.6 pF/m (+1.5%)
   * - CSB
     - 265.4 pF/m
     - 268.6 pF/m (+1.2%)
     - 453.6 pF/m (+70.9%)
   * - ID
     - 6.008 A/m
     - 5.981 A/m (-0.5%)
     - 5.981 A/m (-0.5%)

The 1.5% left in CDB is the STI edge of the drain junction, whose length per metre goes as
z2/wf and so halves from 2 um to 4 um fingers. The finger width also moves the channel current
through the narrow-width effect. In op runs at the first cut's NMOS DC point at tt, a device of
2 fingers of 2.5 um (first-cut M1) carries 2.2% more current per metre than the table, and one of
16 fingers of 2.25 um carries 1.2% more, where the tail M5, at the reference finger width, agrees
to 0.01%. The tables do not follow the finger width, so this error stands in every current that
is read for another finger width.

5. Lookup
=========

``tables.load(device, corner, temperature)`` returns a Table that holds pygmid's ``Lookup`` of the
file. ``Table.grid`` is pygmid's ``look_up`` over the outer product of the given L, VGS, VDS and VSB,
at the reference fingers, which the charts use. ``Table.at`` reads point by point along arrays of
equal length, with scipy's ``RegularGridInterpolator``, and takes a finger count. pygmid's lookup serves the first
use but not the second, because it only forms outer products and cannot add the finger terms.
Both interpolate linearly. Every lookup first checks each axis against the grid and raises an
error that names the quantity, the axis and the bound, because pygmid itself extrapolates without
a word.

6. Accuracy
===========

6.1 Second simulation
---------------------

At the first cut's DC point of each device at tt, the table's CGG and CGD were compared with
Im(Y)/w of an .ac run of the reference device at 100 MHz, and GM with a central difference of the
drain current over a DC sweep of VGS of plus and minus 10 mV in 1 mV steps. The limits are 3% for
the capacitances and 2% for GM. The figures below come from `make check-tables`
(``python -m dasil.crosscheck``) on the tables of this release, and the same rows are held in
tests/test_crosscheck.py.

.. list-table::
   :header-rows: 1

   * - Device and point
     - CGG table, .ac
     - CGD table, .ac
     - GM table, DC sweep
   * - M1, sg13_lv_nmos, VGS = VDS = 0.9978 V
     - 1.58009, 1.58011 nF/m (-0.001%)
     - 520.120, 520.119 pF/m (+0.000%)
     - 786.99, 787.09 S/m (-0.013%)
   * - M3, sg13_lv_pmos, VSG = VSD = 0.4981 V, VSB = -0.2006 V
     - 1.25363, 1.25490 nF/m (-0.101%)
     - 423.687, 423.680 pF/m (+0.002%)
     - 73.185, 73.152 S/m (+0.045%)
   * - M5, sg13_lv_pmos, VSG = 0.9 V, VSD = 0.4994 V
     - 1.40997, 1.41111 nF/m (-0.081%)
     - 479.481, 479.466 pF/m (+0.003%)
     - 266.08, 266.10 S/m (-0.005%)
   * - M1 over its tail, sg13_lv_nmos, VSB = 0.3 V
     - 1.4510, 1.4510 nF/m (+0.000%)
     - 510.78, 510.78 pF/m (-0.000%)
     - 316.98, 316.98 S/m (+0.000%)

The last point stands for the NMOS pair above its tail M7, whose source nsrc sits some tenths of a
volt above ground. It lies on a node of the VSB grid, so it holds the tables' VSB sweep against a
second simulation but does not test the interpolation between two VSB steps.

The sense of the body effect was checked on the PMOS table at mos_tt, 27 C, L = 0.13 um and
VSG = VSD = 0.6 V. More reverse well bias raises VT and lowers ID at every step of the VSB grid,
from 0.3492 V and 23.50 A/m at -0.4 V to 0.4931 V and 5.569 A/m at 0.6 V, and two op runs of the
device at the ends of the grid give the same values.

6.2 cap_cmim
------------

Plates of 5, 10 and 20 um square and one of 5 um by 20 um were run in .ac at 100 MHz and 27 C at
each MIM corner, and C = Ca A + Cp P was fitted by least squares. The kit's model file states the
area and perimeter terms of each corner, and the fit is compared with them below. The figures
come from the cap_cmim build of `make tables`, written to build/tables/cap_cmim.json.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ca fitted
     - Cp fitted
     - Kit's Ca and Cp
     - Largest residual of the fit
   * - cap_bcs
     - 1.3500 fF/um2
     - 0.0400 fF/um
     - 1.35 fF/um2, 0.04 fF/um
     - 3.4e-10 of C
   * - cap_typ
     - 1.5000 fF/um2
     - 0.0400 fF/um
     - 1.50 fF/um2, 0.04 fF/um
     - 4.2e-10 of C
   * - cap_wcs
     - 1.6500 fF/um2
     - 0.0400 fF/um
     - 1.65 fF/um2, 0.04 fF/um
     - 5.1e-10 of C

The MIM corners scale the area term only. The first cut's 40.8 um square coupling capacitor comes
to 2.504 pF at cap_typ, 2.254 pF at cap_bcs and 2.753 pF at cap_wcs. The plate limits are read from
the kit's technology file (sides of 1.14 um to 1 mm, areas of 1.3 um2 to 5625 um2).

6.3 Corners
-----------

The DC point of the first cut at the weakest setting (vwell 0.3 V, ibias_p 175 uA) was solved from
the tables alone, with the chokes' DC resistance in series with each drain
(``operating.coupled_point``, the DC sides of the tank equations at no swing, with psrc and nsrc
solved by scipy's brentq and each tail read at its own VDS), and the negative conductance
(gm - gds)/2 of each pair and the supply current were held against an op run of the first-cut
netlist with the bench's inductors and reference currents at each corner. The limit is 3%. The
figures below were printed from test_first_cut_dc_point_from_the_tables's functions on the tables
of this release.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS pair, tables and op
     - PMOS pair, tables and op
     - Supply current, tables and op
   * - tt
     - 1.442, 1.460 mS (-1.2%)
     - 7.465, 7.493 mS (-0.4%)
     - 4.025, 4.041 mA (-0.4%)
   * - ss_hot
     - 1.171, 1.186 mS (-1.3%)
     - 6.717, 6.729 mS (-0.2%)
     - 3.793, 3.813 mA (-0.5%)
   * - ff_cold
     - 1.693, 1.710 mS (-1.0%)
     - 8.498, 8.554 mS (-0.7%)
     - 4.227, 4.234 mA (-0.2%)

The NMOS pair reads 1.0% to 1.3% low because M1 has fingers of 2.5 um (section 4). With the
temperature of ss_hot changed to -40 C, or with the MOS corners of ss_hot and ff_cold exchanged,
the same check fails at the corners concerned (test_swapped_temperature_is_caught and
test_swapped_corner_is_caught).

7. Charts
=========

``python -m dasil tables --plot`` writes one chart a device and specification corner into
build/tables/charts, each with gm/ID against ID/W, fT against gm/ID and CGG/W against gm/ID, one
curve a length, at VDS = 0.6 V and VSB = 0. summary.csv beside them gives the same figures at
VGS = 0.6 V for every length.

8. Build time
=============

The build time of the tables is printed by `make tables` and by the CI stage of that name. In the CI
run of commit f45489e on a clean clone held to two cores (taskset), the stage took 91 s, of which the
210 sweeps and the 12 cap_cmim runs took 86.7 s and the charts the rest, against a
budget of 6 minutes on two cores.
