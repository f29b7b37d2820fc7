# ------------------------------------------------------------------------
# crosscheck.py
# Second simulation of the tables at the first-cut bias
# ------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from dasil import netlist, spice, tables


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bias:
    name: str
    device: str
    vgs: float
    vds: float
    vsb: float
    length: float


@dataclass(frozen=True)
class Row:
    device: str
    quantity: str
    table: float
    simulated: float
    error: float
    limit: float
    passed: bool


# ---------------------------------------------------------------- bias points
# The first cut's DC point at the weakest control setting, from an op run of
# the first-cut netlist with the bench's inductors at tt (mos_tt, 27 C).
# Voltages are magnitudes as the tables hold them. VSB of sg13_lv_pmos is
# V(well) - V(source), so M3's 0.3 V well under its 0.5006 V source is a
# forward bias of 0.2006 V. M1_tail is a round point of M1 above the NMOS
# tail, where its source sits 0.3 V over the substrate.
CORNER      = "mos_tt"
TEMPERATURE = 27

BIASES = (
    #    name       device          VGS     VDS     VSB      L
    Bias("M1",      "sg13_lv_nmos", 0.9978, 0.9978,  0.0,    0.13e-6),
    Bias("M3",      "sg13_lv_pmos", 0.4981, 0.4981, -0.2006, 0.13e-6),
    Bias("M5",      "sg13_lv_pmos", 0.9,    0.4994,  0.0,    0.13e-6),
    Bias("M1_tail", "sg13_lv_nmos", 0.7,    0.7,     0.3,    0.13e-6),
)

# ---------------------------------------------------------------- settings
# 100 MHz is far below the transit frequency of every point, so the .ac
# currents are quasi-static and comparable with the operating-point values.
FREQUENCY    = 100e6
AC_AMPLITUDE = 1.0
SWEEP_SPAN   = 0.010
SWEEP_STEP   = 0.001

LIMITS = {
    "CGG": 0.03,
    "CGD": 0.03,
    "GM":  0.02,
}

# Sense of the body effect of sg13_lv_pmos, from the table over its VSB grid
# and from two op runs at the ends of that grid.
SENSE_DEVICE = "sg13_lv_pmos"
SENSE_LENGTH = 0.13e-6
SENSE_VGS    = 0.6
SENSE_VDS    = 0.6
SENSE_RUNS   = (-0.4, 0.6)

PRINTED = re.compile(r"^(\w+) = (\S+)$")
OPERATING = re.compile(r"@n\.xm1\.\w+\[(\w+)\]")


# ---------------------------------------------------------------- decks
def render(name, **values):
    return netlist.environment().get_template(name).render(
        corner=CORNER, temperature=TEMPERATURE, width=tables.reference_width(),
        fingers=tables.REFERENCE_FINGERS, si=tables.si, um=tables.um, **values)


def ac_deck(bias):
    tables.check_device(bias.device)
    return render("tables_ac.sp.j2", device=bias.device, sign=tables.SIGN[bias.device],
                  length=bias.length, vgs=bias.vgs, vds=bias.vds, vsb=bias.vsb,
                  frequency=FREQUENCY, amplitude=AC_AMPLITUDE)


def dc_deck(device, length, points, sweep):
    tables.check_device(device)
    return render("tables_dc.sp.j2", device=device, sign=tables.SIGN[device], length=length,
                  points=points, sweep=sweep, span=SWEEP_SPAN, step=SWEEP_STEP)


def sense_points():
    return [Bias("sense", SENSE_DEVICE, SENSE_VGS, SENSE_VDS, vsb, SENSE_LENGTH) for vsb in SENSE_RUNS]


def jobs(work):
    work = Path(work)
    listed = []
    for bias in BIASES:
        listed.append(spice.Job(work / bias.name / "ac", ac_deck(bias), ("ac.txt",)))
        listed.append(spice.Job(work / bias.name / "dc", dc_deck(bias.device, bias.length, [bias], True),
                                ("dc.raw",)))
    listed.append(spice.Job(work / "sense", dc_deck(SENSE_DEVICE, SENSE_LENGTH, sense_points(), False),
                            ("dc.raw",)))
    return listed


# ---------------------------------------------------------------- outputs
def read_printed(path, names=("cgg", "cgd")):
    """Values of the 'name = number' lines that ngspice prints; nan is kept for the row to fail."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such output (the run printed nothing)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise CrosscheckError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        name, text = match.groups()
        if name not in names:
            raise CrosscheckError(f"{path}: line {number} prints {name}, which the deck does not compute")
        if name in values:
            raise CrosscheckError(f"{path}: {name} is printed twice")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise CrosscheckError(f"{path}: line {number} gives {name} as {text!r}, not a number") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise CrosscheckError(f"{path}: no value of {', '.join(missing)} (the run printed no result)")
    return values


def column(plot, name, path):
    for key, array in plot.items():
        match = OPERATING.search(key)
        if key == name or (match and match.group(1) == name):
            return array
    raise CrosscheckError(f"{path}: the plot lacks the column {name}")


def read_points(path, device, points, sweep):
    """Gate voltage, drain current per metre and VT of each point, as magnitudes."""
    plots = spice.read_raw(path)
    if len(plots) != len(points):
        raise CrosscheckError(f"{path}: holds {len(plots)} plots for {len(points)} bias points")
    sign = tables.SIGN[device]
    width = tables.reference_width()
    count = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1 if sweep else 1
    results = []
    for index, (plot, point) in enumerate(zip(plots, points)):
        vgs = sign * column(plot, "v(g)", path)
        if len(vgs) != count:
            raise CrosscheckError(f"{path}: plot {index + 1} holds {len(vgs)} points, not {count}")
        expected = point.vgs + SWEEP_STEP * (np.arange(count) - count // 2) if sweep else np.array([point.vgs])
        checks = ((vgs, expected), (sign * column(plot, "v(d)", path), point.vds),
                  (-sign * column(plot, "v(b)", path), point.vsb))
        if any(np.max(np.abs(actual - wanted)) > 1e-6 for actual, wanted in checks):
            raise CrosscheckError(f"{path}: plot {index + 1} is not at VGS {point.vgs:g} V, "
                                  f"VDS {point.vds:g} V, VSB {point.vsb:g} V")
        # The drain source takes the drain current of an NMOS out of its
        # positive node, and gives that of a PMOS into it.
        current = -sign * column(plot, "i(vd)", path) / width
        results.append({"VGS": vgs, "ID": current, "VT": np.abs(column(plot, "vth", path))})
    return results


def transconductance(vgs, current):
    """Central difference of the drain current at the middle of a sweep."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if len(vgs) < 3 or len(vgs) % 2 == 0 or len(current) != len(vgs):
        raise CrosscheckError(f"a sweep of {len(vgs)} gate voltages and {len(current)} currents "
                              f"has no middle point for a central difference")
    return float(np.gradient(current, vgs)[len(vgs) // 2])


# ---------------------------------------------------------------- comparison
def number(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        return math.nan
    return value


def compare(device, quantity, table, simulated, limit):
    """Row of one table value against its simulation, relative to the simulation."""
    table, simulated = number(table), number(simulated)
    if math.isfinite(table) and math.isfinite(simulated) and simulated != 0:
        error = (table - simulated) / abs(simulated)
    else:
        error = math.nan
    return Row(device, quantity, table, simulated, error, limit, bool(abs(error) <= limit))


def rises(values):
    values = np.asarray(values, dtype=float)
    return bool(len(values) > 1 and np.all(np.isfinite(values)) and np.all(np.diff(values) > 0))


def sense(device, quantity, table_values, simulated_values):
    """Row of a rise along VSB: the table's least step over its grid and the rise between two runs."""
    table_values = np.asarray(table_values, dtype=float)
    simulated_values = np.asarray(simulated_values, dtype=float)
    table = float(np.min(np.diff(table_values))) if len(table_values) > 1 else math.nan
    simulated = float(simulated_values[-1] - simulated_values[0]) if len(simulated_values) > 1 else math.nan
    passed = rises(table_values) and rises(simulated_values)
    return Row(device, quantity, table, simulated, math.nan, 0.0, passed)


# ---------------------------------------------------------------- run
def run(folder="build/tables", work="build/crosscheck", processes=None):
    """Rows of the table against an .ac and a DC run at each bias point, and the body-effect sense."""
    loaded = {device: tables.load(device, CORNER, TEMPERATURE, folder)
              for device in sorted({bias.device for bias in BIASES} | {SENSE_DEVICE})}
    job_list = jobs(work)
    outputs = iter(spice.run_all(job_list, processes))

    rows = []
    for bias in BIASES:
        table = loaded[bias.device]
        name = f"{bias.name} {bias.device}"
        point = (bias.length, bias.vgs, bias.vds, bias.vsb)
        printed = read_printed(next(outputs)[0])
        for quantity in ("CGG", "CGD"):
            simulated = printed[quantity.lower()] / tables.reference_width()
            rows.append(compare(name, quantity, table.at(quantity, *point), simulated, LIMITS[quantity]))
        swept = read_points(next(outputs)[0], bias.device, [bias], True)[0]
        simulated = transconductance(swept["VGS"], swept["ID"])
        rows.append(compare(name, "GM", table.at("GM", *point), simulated, LIMITS["GM"]))

    # VT rises and ID falls with reverse bias, so both are checked as rises.
    table = loaded[SENSE_DEVICE]
    grid = table.axes["VSB"]
    runs = read_points(next(outputs)[0], SENSE_DEVICE, sense_points(), False)
    name = f"sense {SENSE_DEVICE}"
    for quantity, sign in (("VT", 1), ("ID", -1)):
        along = sign * table.at(quantity, SENSE_LENGTH, SENSE_VGS, SENSE_VDS, grid)
        simulated = [sign * float(result[quantity][0]) for result in runs]
        label = "VT rise over VSB" if sign > 0 else "ID fall over VSB"
        rows.append(sense(name, label, along, simulated))
    return rows


# ---------------------------------------------------------------- report
def finite(value):
    return value if isinstance(value, float) and math.isfinite(value) else None


def write(rows, path):
    """JSON report of the rows, with the bias points and settings they come from."""
    report = {
        "corner": CORNER,
        "temperature": TEMPERATURE,
        "frequency": FREQUENCY,
        "sweep": {"span": SWEEP_SPAN, "step": SWEEP_STEP},
        "bias": [asdict(bias) for bias in BIASES],
        "sense": {"device": SENSE_DEVICE, "L": SENSE_LENGTH, "VGS": SENSE_VGS, "VDS": SENSE_VDS,
                  "runs": list(SENSE_RUNS), "table": "least step over the VSB grid",
                  "simulated": "change from the first op run to the second"},
        "rows": [{key: finite(value) if isinstance(value, float) else value
                  for key, value in asdict(row).items()} for row in rows],
        "passed": bool(rows) and all(row.passed for row in rows),
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2, allow_nan=False) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.crosscheck")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--work", default="build/crosscheck")
    parser.add_argument("--report", default="build/crosscheck/crosscheck.json")
    parser.add_argument("--processes", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        rows = run(arguments.tables, arguments.work, arguments.processes)
    except (CrosscheckError, tables.TableError, spice.SpiceError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row.device:20} {row.quantity:17} table {row.table: .5g}  simulated {row.simulated: .5g}  "
              f"error {row.error: .3%}  {'pass' if row.passed else 'FAIL'}")
    print(f"wrote {write(rows, arguments.report)}")
    return 0 if all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
