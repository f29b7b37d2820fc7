.. ------------------------------------------------------------------------
.. layout_checks.rst
.. Own layout checks of the VCO cores
.. ------------------------------------------------------------------------

==================
Own layout checks
==================

1. Design
=========

`make check-layout` runs dasil/layout/checks.py in `klayout -zz -r` on the built GDS of a block
(build/gds/BLOCK.gds) and writes its figures to build/layout/BLOCK.checks.json. It reads the GDS
and the rule values of the SG13G2 Layout Rules as the kit states them for its DRC deck
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json), with the layer numbers of the
kit's layer file, and never reads a report of `signoff`. The kit's DRC and LVS are run by
`signoff` alone. The script passes only where every check below passes, and its last line is
`LAYOUT CHECKS PASS` or `LAYOUT CHECKS FAIL` with the block's name. A missing GDS, a file that is
not a layout, a layout without the block's cell, a missing kit folder or a rule that the kit file
does not hold fails with the reason.

The checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Passes where
   * - rings
     - every transistor lies inside a closed ring of its tap (p+ for an NMOS, n+ for a PMOS), the
       ring is on one port (vss around an NMOS, vwell or vdd around a PMOS), an n+ ring lies in the
       device's own well, and the two devices of each mirror pair share one ring
   * - symmetry
     - the drawn device, contact, via and metal layers equal their mirror image about the y axis of
       the top cell, within one grid step, outside the windows of section 3
   * - LU.b
     - every part of an N+ area outside a well lies within 20 um of a substrate tie
   * - wide metal
     - the space beside a wide line holds each wide-metal rule of section 5 on its layers

CI runs the script on every built block after the build stage, and the tests run it on every
layout that they build (section 6). The five wide-metal rules and the latch-up distance that the
checks use are listed below, as read from the kit file.

.. list-table::
   :header-rows: 1
   :widths: 14 26 20 20 20

   * - Rule
     - Layers
     - Line wider than
     - Run above
     - Least space
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10 um
     - 10 um
     - 0.6 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Mn.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um
   * - LU.b
     - N+ Activ outside NWell
     - 
     - 
     - at most 20 um to a tie

2. Rings
========

A transistor is an Activ polygon crossed by GatPoly. It is an NMOS where it lies outside NWell
without pSD, and a PMOS where it lies inside NWell under pSD; any other device fails. A p+ tap is
Activ under pSD outside NWell, and an n+ tap is Activ without pSD inside NWell. A ring is a tap
polygon with a hole, so a gap of one grid step in its diffusion opens it. The ring of a device is
the tap ring of smallest hole that holds the whole device. Its net is traced from the tap through
Cont and every metal and via to the labels of the top cell (TopVia1 over MIM reaches the top plate
only), and must carry exactly one label, from the device's list. A device is named after the
instance of the top cell that holds it, so messages read M1 to M8 on a built block.

3. Symmetry
===========

Each layer is merged and compared with its mirror image about x = 0, the axis on which the
generator centres the tails, the references and C3. A difference narrower than one grid step
(5 nm) is dropped, and one a grid step wide fails, so a device moved by one grid step fails on
Activ and GatPoly. Markers (Substrate, HeatTrans) and pin shapes are not compared.

Two kinds of window are compared differently, because the two sides of the core cannot be drawn
alike there.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Window
     - Box
     - Comparison
   * - crossing of M1 and M2, crossing of M3 and M4
     - the boxes of the two instances of the pair and their mirror image
     - The drain of each side reaches the far gate on Metal4 on one side and on Metal2 on the
       other, so the two layers trade places. Metal2 and Metal4 where both are drawn, and where
       either one alone is drawn, must each mirror, and Via2 and Via3 likewise.
   * - rows of C3
     - the height of the C3 instance, between the inner edges of C1 and C2
     - C3 is one cap_cmim on the axis with its top plate on ntank_p and its bottom plate on
       ntank_n, so its two joints cannot mirror. Metal5, TopVia1 and TopMetal1 are not compared
       there (dasil:miss:c3_symmetry). Two halves joined in opposite senses would mirror.

The cut rows of every stack are centred on the grid with the centre snapped toward the axis, so a
box and its mirror image get mirrored cuts. The rows were snapped downward before, and on the
first-cut case the Via2 to Via4 cuts of one side lay a grid step off their mirror, which the check
found. With the new rows, DRC and LVS of `signoff run --only drc,lvs` pass on every layout of run
K1 (run K3, section 7).

A transistor of one finger on the axis cannot mirror, because its source and drain lie on either
side of its gate. The layout cases layout_e and layout_j place such an M8, and the check fails them
(dasil:miss:odd_axis_fingers). Record M5 has even finger counts on the axis.

4. LU.b
=======

The N+ areas are the Activ outside NWell and without pSD, the gates included, and the substrate
ties are the Activ under pSD outside NWell that carries a contact. Each tie is cut into boxes, and
each box is grown by a radius as the box stretched in x and in y with a 512-point circle at each
corner, which lies within 1 nm of the true circle at 20 um. The check passes where no N+ area is
left outside the ties grown by 20 um, and the worst distance is found by bisection on the radius to
1 nm. Where no N+ area exists the check passes with a note, and N+ areas without a tie fail.

On record M5 the check gives 3.580 um. By hand, the lower edge of M1's Activ (y = 3.160 um) lies
3.580 um below the upper inner edge of its ring (6.740 um) and 4.160 um above the lower one
(-1.000 um), and 5.380 um from the left one, and no point of M7 or M8 lies farther than 3.310 um
from their ring.

5. Wide-metal spaces
====================

For each rule and layer the metal is merged and opened by half the rule's width, which keeps the
parts strictly wider than it. The sides of a wide line are the edges of that part that lie on the
metal's own edges. Every metal edge that faces such a side from outside, with a parallel run above
the rule's run, is measured, and any space under the rule fails. The least space is searched up to
twice the rule and printed, or "none" where nothing lies that close.

The kit's DRC deck, which `signoff` runs, derives the wide part of a layer in the same way but
measures the separation from the layer to its wide part, and that finds a space only where the
neighbour of the wide line is not wide itself. The fault cut_wide_spacing sets the Metal2 gate bar
and the source bus of every transistor template 0.235 um apart, two wide lines over a run of
several um under the 0.24 um of Mn.e, and drc passes it while `make check-layout` fails it
(section 7). The item stands in signoff/pending as a 'tool:' row, and the own check stands in for
the deck on these rules. In run K2, outside CI, the deck was run in `klayout -b` on a drawn case of
each rule: two wide lines 5 nm under the rule's space gave no result, where one wide line beside a
narrow one did.

On record M5 the least space beside a wide line is 0.240 um on Metal2, Metal3 and Metal4 (Mn.e),
between the gate bar of a transistor template and its source bus, which the template places
exactly one Mn.e space apart. No Metal1, Metal5 or TopMetal2 space lies within twice its rule.

6. Tests
========

tests/test_layout_checks.py draws small layouts with KLayout's module: an NMOS pair in a p+ ring
and a PMOS pair in an n+ ring and well, mirrored about the axis, and single lines and ties. Each
case below fails one grid step past its limit and passes on the limit or on the clean drawing.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Limit
   * - ring with a gap in its diffusion
     - 5 nm gap against none
   * - ring of the wrong tap
     - n+ around the NMOS pair outside a well, p+ around the PMOS pair
   * - ring on the wrong net, on two ports, on none, outside the device's well
     - vdd or vss against vss and vwell or vdd
   * - mirror pair in two rings
     - two rings against one
   * - device off its mirror
     - 5 nm in x either way and in y, against none
   * - Metal2 and Metal4 exchanged inside and outside a crossing window
     - exchange inside passes, one layer alone or outside the window fails
   * - N+ area beside a tie, in both orders, with a farther second tie
     - 20.005 um against 20.000 um
   * - N+ area diagonal to a tie corner
     - 20.004 um against 20.000 um, (12, 16.005) and (12, 16) um
   * - two N+ areas in both orders
     - worst of 19.000 um and 20.005 um
   * - wide line beside a narrow line and beside a wide line, each rule and layer
     - space 5 nm under the rule against the rule
   * - width and run of each rule
     - 5 nm past each against on each
   * - least of two spaces in both orders, a notch
     - 0.215 um picked from 0.215 and 0.230 um

A missing GDS, a GDS without the block's cell, a garbled file (tests/cases/layout_garbled.txt), a
missing kit folder, a rule file without Mn_e and a garbled rule file each fail with the reason.

tests/test_layout.py runs the checks on every layout it builds: the first cut and its variant
without C3, the layout cases layout_d, layout_h and layout_j, the probe_250 and weak_core cases and
the committed record. On the first cut it moves M2 by one grid step in x and in y, opens the NMOS
pair's ring by one grid step and strips the implant of the NMOS rings, and each fails. It runs the
script once in `klayout -zz -r` as the Makefile does. layout_j and a Metal5 box off its mirror in
the rows of C3 stay in as listed misses.

7. Results
==========

Run K1 built every layout case of tests/cases/ (the ten layout size cases and the first_cut,
probe_250 and weak_core records) and the committed record with `make layout` and ran
`make check-layout` on each, on the working tree of commit ebd0aa2. Run K3 ran
`signoff run --only drc,lvs` on each of these layouts with its record's netlist, and every one
passed both. The table below gives the figures of run K1, with the worst LU.b distance and the
least space beside a wide Metal2 line (Mn.e).

.. list-table::
   :header-rows: 1
   :widths: 18 12 24 16 16 14

   * - Case
     - Rings
     - Symmetry
     - LU.b, worst
     - Mn.e, least
     - Verdict
   * - layout_a
     - pass
     - pass
     - 3.430 um
     - 0.240 um
     - pass
   * - layout_b
     - pass
     - pass
     - 3.340 um
     - 0.240 um
     - pass
   * - layout_c
     - pass
     - pass
     - 3.680 um
     - 0.240 um
     - pass
   * - layout_d
     - pass
     - pass
     - 2.320 um
     - 0.240 um
     - pass
   * - layout_e
     - pass
     - fails on M8 (one finger)
     - 3.180 um
     - 0.240 um
     - fail, listed
   * - layout_f
     - pass
     - pass
     - 3.680 um
     - 0.240 um
     - pass
   * - layout_g
     - pass
     - pass
     - 5.180 um
     - 0.240 um
     - pass
   * - layout_h
     - pass
     - pass
     - 2.180 um
     - 0.240 um
     - pass
   * - layout_i
     - pass
     - pass
     - 4.305 um
     - 0.240 um
     - pass
   * - layout_j
     - pass
     - fails on M8 (one finger)
     - 2.430 um
     - 0.240 um
     - fail, listed
   * - first_cut
     - pass
     - pass
     - 2.430 um
     - 0.240 um
     - pass
   * - probe_250
     - pass
     - pass
     - 3.340 um
     - 0.240 um
     - pass
   * - weak_core
     - pass
     - pass
     - 2.430 um
     - 0.240 um
     - pass
   * - record M5
     - pass
     - pass
     - 3.580 um
     - 0.240 um
     - pass

On every case the least Mn.e space of Metal3 and Metal4 equals that of Metal2, the gate bar of a
template against its source bus (section 5), and no space beside a wide line lies within twice
its rule on Metal5 (Mn.e), on Metal1 (M1.e, M1.f), on Metal2 to Metal5 (Mn.f) or on TopMetal2.

The planted layout faults of signoff/coupled_vco_8g7.toml gave the results below in CI runs T11
and T12 of doc/sizer.rst, section 8. In T11 each took 10 s to 26 s of the faults check.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Fault
     - Patch
     - Result
   * - dropped_guard_ring
     - generator: no ring around M1 and M2
     - caught by `make check-layout`, "M1 (nmos): no closed p+ ring encloses it"
   * - shorted_tank
     - generator: a TopMetal1 bar from the ntank_p land to the ntank_n land
     - caught by lvs, "the ports ntank_p and ntank_n are shorted"
   * - cut_spacing
     - generator: the NMOS source drops 0.205 um from the drain pads (Mn.b, 0.21 um)
     - caught by drc on M3.b, M4.b and M5.b at (-7.663, 4.005) and (7.662, 4.005) um
   * - cut_wide_spacing
     - templates: the source bus 0.235 um from the gate bar (Mn.e, 0.24 um)
     - not caught by drc, as section 5 explains, and pending as a 'tool:' row
   * - cut_wide_spacing_own
     - the same patch
     - caught by `make check-layout`, "beside a line wider than 0.390 um"
