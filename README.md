# dasil

dasil sizes, draws and signs off one family of LC oscillators on IHP SG13G2. One parameter file,
design/family.toml, holds every block with its budgets and search ranges. The sizer writes each
block's record into design/sized/, and the netlists and testbenches are written from Jinja2
templates, the layouts are drawn with laygo2 on the project's own templates, and every block is
judged by the `signoff` command.

## 1. Blocks

The blocks of the family are listed below with their state.

| Block | Topology | Supply | State |
|---|---|---|---|
| coupled_vco_8g7 | capacitively coupled NMOS and PMOS tanks, 8.7 GHz | 1.0 V | sized by dasil.sizer with the layout estimate, every row of the specification met after extraction at tt, ss_hot and ff_cold, and tuning_low failing at ss, -40 C with bcs passives (doc/sizer.rst), items open in signoff/pending |
| coupled_vco_10g | capacitively coupled NMOS and PMOS tanks, 10 GHz | 1.0 V | not built yet |
| stacked_vco_8g7 | stacked complementary pair, 8.7 GHz | 1.2 V | not built yet |

The parts of the tool are listed below with their state. A part is proved where a check in CI
holds it against a second simulation.

| Part | State |
|---|---|
| gm/ID and capacitance tables | proved by `make check-tables` (doc/tables.rst) |
| tank equations | proved by `make check-fo` on fixed sizes, with listed misses (doc/tank_equations.rst) |
| sizer | proved by `make check-sizer` on the sized coupled_vco_8g7 against the schematic, and by `make check-extracted` after the sign-off run against the extracted benches, both with listed misses (doc/sizer.rst, doc/wiring.rst) |
| layout estimate | fitted on the layout size cases by `make estimate RUN=NAME`, and `make check-wiring` holds each built layout's wiring against it (doc/wiring.rst) |
| own layout checks | `make check-layout` measures the guard rings, the mirror symmetry, LU.b and the wide-metal spaces of each built GDS, with listed misses (doc/layout_checks.rst) |
| netlists, benches and layout | built from the sized record and judged by `signoff run` |
| phase-noise bench, views, datasheets, crossings study | not built yet (signoff/pending) |

## 2. Set-up on a fresh machine

The machine must have ngspice, KLayout, Magic, Netgen, the ihp-sg13g2 kit under `$PDK_ROOT` and the
`signoff` command, which is the project's sign-off. Two commands are needed.

```
make        # installs the package in .venv, builds the tables, sizes coupled_vco_8g7 and builds its netlist, benches and layout
make test   # installs the package, builds the tables and passes the tests
```

`make tables` builds the gm/ID and capacitance tables into build/tables (doc/tables.rst), in about
a minute and a half on two cores, and `make check-tables` holds them against a second simulation.
Both run before anything reads the tables. `make size` runs the sizer into build/sized
(doc/sizer.rst), which took 85 s on two cores in run M5 of doc/sizer.rst. The netlist, benches
and layout are always built from the committed record in design/sized/, and the sign-off run holds
that record equal to the one just sized, so a changed family file or table needs the new record
committed. `make check-fo` holds the tank equations (doc/tank_equations.rst) against the
schematic benches on fixed sizes, and `make check-sizer` does the same for the sized record as
well. `make check-wiring` extracts the built layout and holds each tank and source net against the
layout estimate, and `make check-extracted` holds the sized record's prediction against the
extracted benches of the last `signoff run`. All four need `signoff` on `PATH`. `make check-layout`
runs the project's own layout checks on the built GDS in KLayout (doc/layout_checks.rst).

The package depends on jinja2, numpy, scipy, pygmid, laygo2 and klayout from PyPI, with pytest as
the test extra. laygo2 imports PyYAML and matplotlib without declaring them, so both are listed too.
The layout checks run in the KLayout of the machine, and the tests import the same script with the
klayout module. Every named package is served. laygo2's own GDS writer needs gdspy and drops
instance transforms, so the generator writes its placement and routing as JSON and a KLayout script
assembles the GDS from it.

The tables are written in pygmid's layout and read with its `Lookup`. Its `look_up` serves lookups
over the outer product of the axes, as the charts use them. It does not serve lookups point by
point along a swing, nor the finger terms of the overlap and junction capacitances, and it
extrapolates past the grid without an error, so those lookups use scipy's `map_coordinates` on the
slice of the device's length (`RegularGridInterpolator` between lengths) behind a bounds check of
our own.

## 3. Sign-off

A block is signed off with

```
PDK=ihp-sg13g2 signoff run signoff/coupled_vco_8g7.toml
```

with the virtual environment on `PATH`, because the benches reduce their waveforms with
`python3 -m dasil.measure`, and the transient benches call it at each pause to decide whether the
run goes on (doc/benches.rst). `make benches` prints the planned simulated time of every block's
sign-off run and fails when the whole CI run would pass 2900 ns.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending, the list of rows, cells and faults that are not met or not built yet.
`bash .ci/run` builds everything from source, runs the tests and the whole sign-off of every built
block, and prints that list with the stage times and the planned simulation.

## 4. Layout of the tree

The folders are listed below.

| Folder | Contents |
|---|---|
| dasil/ | family reader, gm/ID tables, tank equations, sizer, netlist writer, waveform measurements, layout generator |
| design/ | family.toml, and the sizer's records in sized/ |
| templates/ | Jinja2 templates of the cores and testbenches |
| models/ | lumped_inductor.sp, the stand-in for the spiral inductors |
| signoff/ | sign-off configurations, the locked limits and pending |
| doc/ | design review table, the first-cut hand calculation, the tables, the tank equations, the sizer, the wiring of the layout, the own layout checks and the benches |
| tests/ | pytest tests, with own inputs in tests/cases/ and planted faults in tests/faults/ |

The tank and choke inductors are lumped models with a series loss set by a stated Q, because no
field solver is available. Every figure of a block rests on that assumption.
