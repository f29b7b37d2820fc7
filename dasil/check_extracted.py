# ------------------------------------------------------------------------
# check_extracted.py
# Tank equations with wiring against the extracted benches
# ------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dasil import family, measure, sizer, tank
from dasil.check_fo import CORNERS, PREDICTION_ERRORS, Line

ROOT    = Path(__file__).resolve().parent.parent
MISSES  = ROOT / "tests" / "cases" / "extracted_misses.toml"
PENDING = ROOT / "signoff" / "pending"
LABEL   = "check-extracted"

# ---------------------------------------------------------------- aims
AIMS = {
    "fmin":  0.02,
    "fmax":  0.02,
    "span":  0.10,
    "swing": 0.10,
}

# ---------------------------------------------------------------- rows of the specification
ROWS = {
    "fmin":  ("tuning_low",   "GHz"),
    "fmax":  ("tuning_high",  "GHz"),
    "span":  ("tuning_range", "MHz"),
    "swing": ("swing",        "V"),
}
HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff writes "layout" in the netlist column for a run on the extracted
# netlist, and "schematic" where no layout was extracted or --schematic was given.
EXTRACTED = "layout"
SCHEMATIC = "schematic"
NETLISTS  = (EXTRACTED, SCHEMATIC, "configured")

MISS_KEYS = ("block", "corner", "figure", "row", "reason")
MISS_ROW  = "dasil:miss:"


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Listed:
    block: str
    corner: str
    figure: str
    row: str
    reason: str


# ---------------------------------------------------------------- listed misses
def pending_rows(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no pending list")
    return {line.split()[0] for line in path.read_text(encoding="utf-8").splitlines()
            if line.strip() and not line.startswith("#")}


def read_misses(path=MISSES, pending=PENDING):
    """Listed misses of every block, each checked against the figures and the pending list."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no list of misses")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot parse TOML ({error})") from error
    if set(data) - {"miss"}:
        raise CheckError(f"{path}: unknown table {sorted(set(data) - {'miss'})[0]}, expected [[miss]] alone")
    entries = data.get("miss", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: miss must be an array of tables ([[miss]])")

    rows = pending_rows(pending) if entries else set()
    listed = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: miss {number}"
        if set(entry) != set(MISS_KEYS):
            raise CheckError(f"{where}: expected exactly the keys {', '.join(MISS_KEYS)}, got {', '.join(entry)}")
        if not all(isinstance(entry[key], str) and entry[key].strip() for key in MISS_KEYS):
            raise CheckError(f"{where}: every key needs a text that is not empty")
        miss = Listed(**{key: entry[key] for key in MISS_KEYS})
        if miss.corner not in CORNERS:
            raise CheckError(f"{where}: no corner {miss.corner!r} in the check ({', '.join(CORNERS)})")
        if miss.figure not in AIMS:
            raise CheckError(f"{where}: no figure {miss.figure!r} in the check ({', '.join(AIMS)})")
        if not miss.row.startswith(MISS_ROW):
            raise CheckError(f"{where}: the row {miss.row!r} is no {MISS_ROW} row")
        if miss.row not in rows:
            raise CheckError(f"{where}: the row {miss.row} is not in {pending}")
        if any((other.block, other.corner, other.figure) == (miss.block, miss.corner, miss.figure)
               for other in listed):
            raise CheckError(f"{where}: {miss.block} {miss.corner} {miss.figure} is listed twice")
        listed.append(miss)
    return listed


# ---------------------------------------------------------------- simulated figures
def read_values(path):
    """Values of signoff's spec/values.csv by (row, where, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no values of signoff (run signoff run or signoff sim first)")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise CheckError(f"{path}: cannot read the file ({error})") from error
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != HEADER:
        raise CheckError(f"{path}: expected the header {','.join(HEADER)}")

    values = {}
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(HEADER):
            raise CheckError(f"{path}: line {number}: cannot read {','.join(record)!r}, expected five fields")
        row, where, value, unit, netlist = record
        if netlist not in NETLISTS:
            raise CheckError(f"{path}: line {number}: unknown netlist {netlist!r}")
        try:
            amount = float(value)
        except ValueError:
            raise CheckError(f"{path}: line {number}: {row} at {where} has no number ({value!r})") from None
        if not math.isfinite(amount):
            raise CheckError(f"{path}: line {number}: {row} at {where} is {value}")
        key = (row, where, netlist)
        if key in values:
            raise CheckError(f"{path}: line {number}: {row} at {where} on the {netlist} netlist is repeated")
        values[key] = (amount, unit)
    return values


def simulated(values, corners=CORNERS):
    """Extracted figures at each corner, and the reason of each figure that has none."""
    figures, unread = {}, {}
    for corner in corners:
        for figure, (row, unit) in ROWS.items():
            figures[(corner, figure)] = math.nan
            if (row, corner, EXTRACTED) not in values:
                if (row, corner, SCHEMATIC) in values:
                    unread[(corner, figure)] = (f"{row} at {corner} is on the schematic only "
                                                f"({values[(row, corner, SCHEMATIC)][0]:g} {unit}), not extracted")
                else:
                    unread[(corner, figure)] = f"no extracted row {row} at {corner}"
                continue
            amount, given = values[(row, corner, EXTRACTED)]
            if given != unit:
                unread[(corner, figure)] = f"{row} at {corner} is in {given!r}, expected {unit}"
            elif amount <= measure.FAIL_LOW or (unit == "GHz" and amount >= measure.FAIL_HIGH):
                unread[(corner, figure)] = f"{row} at {corner} is {amount:g} {unit}, the bench's mark of no figure"
            else:
                figures[(corner, figure)] = amount
    return figures, unread


# ---------------------------------------------------------------- prediction
def layout_wiring(block):
    try:
        return sizer.layout_wiring(block)
    except (ValueError, KeyError, OSError) as error:
        raise CheckError(f"{block.name}: no wiring of the layout to predict with ({error})") from error


def predict(family_path, name, folder="build/tables"):
    """Predicted figures of one block with its layout wiring, and the reason where a figure has none.

    An error of the equations at one corner is the miss of the figures it
    stops, never a crash of the check. A block or wiring that cannot be
    read stops the whole check.
    """
    try:
        block = family.block(family_path, name)
    except (ValueError, OSError) as error:
        raise CheckError(str(error)) from error
    wiring = layout_wiring(block)

    figures, notes = {}, {}

    def unknown(corner, names, error):
        for figure in names:
            figures[(corner, figure)] = math.nan
            notes[(corner, figure)] = f"no prediction, {type(error).__name__}: {error}"

    for corner in CORNERS:
        try:
            band = tank.band(block, corner, folder, wiring=wiring)
            figures[(corner, "fmin")] = band.fmin / 1e9
            figures[(corner, "fmax")] = band.fmax / 1e9
            figures[(corner, "span")] = band.span / 1e6
        except PREDICTION_ERRORS as error:
            unknown(corner, ("fmin", "fmax", "span"), error)
        try:
            figures[(corner, "swing")] = tank.weakest(block, corner, folder, wiring=wiring).swing
        except PREDICTION_ERRORS as error:
            unknown(corner, ("swing",), error)
    return figures, notes


# ---------------------------------------------------------------- comparison
def compare(block, predicted, notes, measured, unread, listed):
    """A line for each corner and figure with its verdict.

    A figure that signoff did not give is unread, listed or not, because a
    listed error of the equations must never hide a missing simulation.
    """
    marked = {(miss.corner, miss.figure): miss for miss in listed if miss.block == block}
    lines = []
    for corner in CORNERS:
        for figure, aim in AIMS.items():
            guess = predicted.get((corner, figure), math.nan)
            truth = measured.get((corner, figure), math.nan)
            note = notes.get((corner, figure), "")
            miss = marked.get((corner, figure))
            if (corner, figure) in unread or not math.isfinite(truth):
                reason = unread.get((corner, figure), "no simulated figure")
                lines.append(Line(block, corner, figure, guess, truth, math.nan, aim, "UNREAD",
                                  "; ".join(part for part in (note, reason) if part)))
                continue
            error = guess / truth - 1 if math.isfinite(guess) else math.nan
            met = math.isfinite(error) and abs(error) <= aim
            if miss is None:
                verdict = "met" if met else "MISSED"
            else:
                verdict = "listed but met" if met else "listed"
                note = "; ".join(part for part in (note, f"{miss.row}: {miss.reason}") if part)
            lines.append(Line(block, corner, figure, guess, truth, error, aim, verdict, note))
    return lines


def passed(lines):
    return all(line.verdict in ("met", "listed") for line in lines)


def shown(value):
    return f"{value:10.4f}" if math.isfinite(value) else f"{'-':>10}"


def report(lines, stream=None):
    stream = stream or sys.stdout
    print(f"{'case':16} {'corner':8} {'figure':6} {'predicted':>10} {'simulated':>10} {'unit':4} "
          f"{'error':>8} {'aim':>4}  verdict", file=stream)
    for line in lines:
        error = f"{line.error:+.2%}" if math.isfinite(line.error) else "-"
        print(f"{line.case:16} {line.corner:8} {line.figure:6} {shown(line.predicted)} {shown(line.simulated)} "
              f"{ROWS[line.figure][1]:4} {error:>8} {line.aim:4.0%}  {line.verdict}", file=stream)
        if line.note:
            print(f"{'':16} {line.note}", file=stream)


def summary(lines):
    counts = {verdict: sum(line.verdict == verdict for line in lines)
              for verdict in ("met", "listed", "MISSED", "listed but met", "UNREAD")}
    if passed(lines):
        return f"PASS, {counts['met']} met, {counts['listed']} listed"
    return (f"FAIL, {counts['MISSED']} missed, {counts['listed but met']} listed but met, "
            f"{counts['UNREAD']} unread, {counts['met']} met, {counts['listed']} listed")


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.check_extracted")
    parser.add_argument("block")
    parser.add_argument("--values", help="signoff's values (default build/signoff/BLOCK/spec/values.csv)")
    parser.add_argument("--family", help="sized record (default design/sized/BLOCK.toml)")
    parser.add_argument("--misses", default=str(MISSES))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--tables", default="build/tables")
    arguments = parser.parse_args(argv)
    block = arguments.block
    values = arguments.values or Path("build") / "signoff" / block / "spec" / "values.csv"
    family_path = arguments.family or ROOT / "design" / "sized" / f"{block}.toml"

    try:
        listed = read_misses(arguments.misses, arguments.pending)
        measured, unread = simulated(read_values(values))
        predicted, notes = predict(family_path, block, arguments.tables)
    except CheckError as error:
        print(f"{LABEL} {block}: FAIL, {error}", file=sys.stderr)
        return 1

    lines = compare(block, predicted, notes, measured, unread, listed)
    report(lines)
    print(f"{LABEL} {block}: {summary(lines)}")
    return 0 if passed(lines) else 1


if __name__ == "__main__":
    sys.exit(main())
