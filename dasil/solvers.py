# ------------------------------------------------------------------------
# solvers.py
# Bench figures of two solvers side by side
# ------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

from dasil import family, measure

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 1e-6


class SolverError(ValueError):
    pass


def figures(runs, block, corner="tt"):
    """Start-up and tune figures of one signoff sim run folder, at full precision.

    Each grid setting's fo and swing are added to the rows' figures, so a
    difference that one worst-of figure hides still shows.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise SolverError(f"{runs}: no such run folder")
    found = {}
    startup = measure.judged(runs / "startup" / corner / "startup.txt", "startup")
    paths, tune = measure.tune_runs(runs / "tune" / corner, block)

    # Two runs that both fail print the same failing figures, which is no agreement
    for path, run in zip([runs / "startup" / corner / "startup.txt", *paths], [startup, *tune]):
        if not run.settled.ok:
            raise SolverError(f"{path}: {run.settled.reason}, so it has no figures to compare")
    found.update({f"startup.{name}": value for name, value in measure.startup_figures(startup).items()})
    found.update({f"tune.{name}": value for name, value in measure.tune_figures(tune).items()})
    for path, run in zip(paths, tune):
        found[f"{path.name}.fo"] = run.settled.frequency
        found[f"{path.name}.swing"] = run.settled.amplitude
    return found


def differences(first, second):
    """Relative difference of each figure that both hold; a figure held by one alone fails."""
    if set(first) != set(second):
        raise SolverError(f"the runs hold other figures: {sorted(set(first) ^ set(second))}")
    result = {}
    for name in first:
        scale = max(abs(first[name]), abs(second[name]))
        result[name] = abs(first[name] - second[name]) / scale if scale else 0.0
    if not all(math.isfinite(value) for value in result.values()):
        raise SolverError("a figure is not finite")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.solvers")
    parser.add_argument("first", help="spec folder of one signoff sim run")
    parser.add_argument("second", help="spec folder of the other")
    parser.add_argument("--block", default="coupled_vco_8g7")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    record = os.environ.get("DASIL_FAMILY", ROOT / "design" / "sized" / f"{arguments.block}.toml")
    try:
        block = family.block(record, arguments.block)
        first = figures(arguments.first, block, arguments.corner)
        second = figures(arguments.second, block, arguments.corner)
        found = differences(first, second)
    except (SolverError, measure.WaveformError, family.FamilyError) as error:
        print(f"dasil.solvers: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name:32} {first[name]:18.10g} {second[name]:18.10g} {value:9.2e}")
    worst = max(found, key=found.get)
    agree = found[worst] <= TOLERANCE
    print(f"largest difference {found[worst]:.2e} in {worst}, {'within' if agree else 'past'} {TOLERANCE:.0e}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
