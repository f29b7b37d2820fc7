# ------------------------------------------------------------------------
# search_cost.py
# ngspice runs to a sizing that meets the rows
# ------------------------------------------------------------------------
import argparse
import json
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from dasil import check_fo, family, mim, sizer

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/coupled_vco_8g7.toml"
ROW    = re.compile(r"^row (\w+), (met|missed) on the schematic: (.*)$")

# Every corner runs the start-up deck and the tune deck once
BENCHES = ("startup", "tune")
CORNERS = ("tt", "ss_hot", "ff_cold")
RUNS_PER_SIZING = len(BENCHES) * len(CORNERS)


class CostError(RuntimeError):
    pass


def stretch_rows(name="coupled_vco_8g7"):
    return {row["name"] for row in sizer.spec_rows(name, ROOT / "signoff") if row.get("stretch")}


def simulate_rows(family_file, project):
    """Rows of the schematic benches at the three corners: name to met."""
    project = Path(project)
    if project.exists():
        shutil.rmtree(project)
    environment = check_fo.bench_copy(family_file, project)
    result = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--samples", "0"],
                            cwd=project, env=environment, capture_output=True, text=True)
    (project / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise CostError(f"{project}: signoff sim exited {result.returncode}")
    return parse_rows(result.stdout, project)


def parse_rows(text, where):
    """Rows that signoff sim prints: name to (met, figure)."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise CostError(f"{where}: cannot read the row line '{line}'")
        rows[match.group(1)] = (match.group(2) == "met", match.group(3))
    if not rows:
        raise CostError(f"{where}: signoff sim printed no row")
    return rows


def fewest_missed(entries):
    """The run sizing with the fewest binding rows missed, the first of equals, or None."""
    ran = [entry for entry in entries if entry["ran"]]
    return min(ran, key=lambda entry: len(entry["missed"])) if ran else None


def binding_met(rows, stretch):
    return all(met for name, (met, _) in rows.items() if name not in stretch)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.search_cost")
    parser.add_argument("--family", default="design/family.toml")
    parser.add_argument("--record", default="design/sized/coupled_vco_8g7.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--work", default="build/search-cost")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cap", type=int, default=100, help="sizings the random search may simulate")
    arguments = parser.parse_args(argv)

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    stretch = stretch_rows()
    spec = sizer.read_spec(arguments.family, "coupled_vco_8g7")
    results = {"sizer": {}, "random": []}

    # The sizer's record, confirmed once
    rows = simulate_rows(ROOT / arguments.record, work / "sizer")
    results["sizer"] = {"runs": RUNS_PER_SIZING, "met": binding_met(rows, stretch),
                        "missed": sorted(name for name, (met, _) in rows.items()
                                         if not met and name not in stretch)}
    print(f"sizer: {RUNS_PER_SIZING} ngspice runs, every binding row met: {results['sizer']['met']}"
          f" (missed: {', '.join(results['sizer']['missed']) or 'none'})", flush=True)

    # Random sizings over the sizer's own variables
    names, bounds, integral = sizer.variables(spec)
    generator = np.random.default_rng(arguments.seed)
    first = None
    for index in range(arguments.cap):
        vector = [generator.integers(int(low), int(high) + 1) if whole else generator.uniform(low, high)
                  for (low, high), whole in zip(bounds, integral)]
        block = sizer.sized_block(spec, vector, arguments.tables)
        # C3, which the sizer solves for, is one more random variable here
        side = sizer.snap(generator.uniform(*spec.ranges["c3_side"]), sizer.SIDE_STEP)
        limits = mim.size_limits()
        if side >= max(limits.min_side, limits.min_area ** 0.5):
            block = replace(block, capacitors={**block.capacitors, "C3": family.Capacitor("C3", side, side)})
        path = work / f"random_{index:03d}.toml"
        path.write_text(sizer.block_text(block))
        try:
            family.block(path, block.name)
            rows = simulate_rows(path, work / f"random_{index:03d}")
            ran, met = True, binding_met(rows, stretch)
            missed = sorted(name for name, (passed, _) in rows.items() if not passed and name not in stretch)
        except (CostError, family.FamilyError, subprocess.CalledProcessError) as error:
            ran, met, missed = False, False, [f"no run: {error}"]
        results["random"].append({"sizing": index, "ran": ran, "met": met, "missed": missed})
        print(f"random {index:3d}: every binding row met: {met} (missed: {', '.join(missed) or 'none'})",
              flush=True)
        if met:
            first = index
            break

    ran = [entry for entry in results["random"] if entry["ran"]]
    print(f"random search: {len(results['random']) - len(ran)} of {len(results['random'])} sizings could not be run")
    best = fewest_missed(results["random"])
    if best:
        print(f"random search: fewest binding rows missed {len(best['missed'])}, by sizing {best['sizing']} "
              f"({', '.join(best['missed']) or 'none'}), against {len(results['sizer']['missed'])} for the sizer")
    results["random_runs"] = (first + 1) * RUNS_PER_SIZING if first is not None else None
    results["random_cap_runs"] = arguments.cap * RUNS_PER_SIZING
    if first is not None:
        print(f"random search: {results['random_runs']} ngspice runs to the first sizing (seed {arguments.seed})")
    else:
        print(f"random search: no sizing met every binding row in {results['random_cap_runs']} ngspice runs "
              f"(seed {arguments.seed})")
    (work / "search_cost.json").write_text(json.dumps(results, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
