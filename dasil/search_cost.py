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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from dasil import check_fo, family, mim, sizer

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/coupled_vco_8g7.toml"
ROW    = re.compile(r"^row (\w+), (met|missed) on the schematic: (.*)$")
# A row whose benches gave no value, such as a core that does not start,
# is missed: its reason is kept with it.
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")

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
        if match:
            rows[match.group(1)] = (match.group(2) == "met", match.group(3))
            continue
        match = UNMEASURED.match(line)
        if not match:
            raise CostError(f"{where}: cannot read the row line '{line}'")
        rows[match.group(1)] = (False, f"not measured: {match.group(2)}")
    if not rows:
        raise CostError(f"{where}: signoff sim printed no row")
    return rows


def fewest_missed(entries):
    """The run sizing with the fewest binding rows missed, the first of equals, or None."""
    ran = [entry for entry in entries if entry["ran"]]
    return min(ran, key=lambda entry: len(entry["missed"])) if ran else None


def binding_met(rows, stretch):
    return not binding_missed(rows, stretch)


def binding_missed(rows, stretch):
    return sorted(name for name, (met, _) in rows.items() if not met and name not in stretch)


def with_margins(text, margins, where="family"):
    """A family file's text with band margins of its one block replaced, each key found exactly once."""
    for key, value in margins.items():
        pattern = re.compile(rf"^{key}(\s*)=\s*\S+[^\n]*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise CostError(f"{where}: expected one {key} line, found {len(found)}")
        text = pattern.sub(lambda match: f"{key}{match.group(1)}= {value:g}", text)
    return text


def size_for_schematic(family_file, margins, work, tables):
    """The sizer's record for band margins that aim at the schematic, sized in the work folder."""
    source = Path(family_file)
    derived = work / "family_schematic.toml"
    derived.write_text(with_margins(source.read_text(), margins, source))
    build = work / "sized_schematic"
    result = subprocess.run([sys.executable, "-m", "dasil.sizer", "coupled_vco_8g7", "--family", str(derived),
                             "--tables", str(Path(tables).resolve()), "--build", str(build)], cwd=ROOT,
                            capture_output=True, text=True)
    (work / "sized_schematic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CostError(f"the sizer exited {result.returncode} on {derived}; see {work / 'sized_schematic.log'}")
    return build / "sized" / "coupled_vco_8g7.toml"


def random_blocks(spec, folder, seed, cap):
    """The cap random sizings of the seed, drawn in order before any is run."""
    names, bounds, integral = sizer.variables(spec)
    generator = np.random.default_rng(seed)
    drawn = []
    for _ in range(cap):
        vector = [generator.integers(int(low), int(high) + 1) if whole else generator.uniform(low, high)
                  for (low, high), whole in zip(bounds, integral)]
        # C3, which the sizer solves for, is one more random variable here
        side = sizer.snap(generator.uniform(*spec.ranges["c3_side"]), sizer.SIDE_STEP)
        try:
            block = sizer.sized_block(spec, vector, folder)
        except (sizer.SizerError, family.FamilyError, mim.MimError) as error:
            drawn.append(f"no sizing: {error}")
            continue
        limits = mim.size_limits()
        if side >= max(limits.min_side, limits.min_area ** 0.5):
            block = replace(block, capacitors={**block.capacitors, "C3": family.Capacitor("C3", side, side)})
        drawn.append(block)
    return drawn


def run_random(index, block, work, stretch):
    """Schematic rows of one random sizing, in a folder of its own."""
    entry = {"sizing": index, "ran": False, "met": False, "missed": []}
    if isinstance(block, str):
        entry["missed"] = [block]
        return entry
    path = work / f"random_{index:03d}.toml"
    path.write_text(sizer.block_text(block))
    try:
        family.block(path, block.name)
        rows = simulate_rows(path, work / f"random_{index:03d}")
    except (CostError, family.FamilyError, subprocess.CalledProcessError) as error:
        entry["missed"] = [f"no run: {error}"]
        return entry
    entry.update(ran=True, met=binding_met(rows, stretch), missed=binding_missed(rows, stretch),
                 unmeasured=sorted(name for name, (_, figure) in rows.items()
                                   if figure.startswith("not measured")))
    return entry


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.search_cost")
    parser.add_argument("--family", default="design/family.toml")
    parser.add_argument("--record", nargs="+", default=["design/sized/coupled_vco_8g7.toml"],
                        help="the sizer's records, confirmed in order until one meets every binding row")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--work", default="build/search-cost")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cap", type=int, default=100, help="sizings the random search may simulate")
    parser.add_argument("--workers", type=int, default=1, help="random sizings simulated side by side")
    parser.add_argument("--schematic-margins", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="size once more with these band low and high margins and confirm that record last")
    arguments = parser.parse_args(argv)

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    stretch = stretch_rows()
    spec = sizer.read_spec(arguments.family, "coupled_vco_8g7")
    results = {"sizer": [], "random": []}

    # The sizer's records, each confirmed once, in order
    records = list(arguments.record)
    if arguments.schematic_margins:
        low, high = arguments.schematic_margins
        records.append(str(size_for_schematic(arguments.family, {"low_margin": low, "high_margin": high}, work,
                                              arguments.tables)))
    sizer_runs = None
    for index, record in enumerate(records):
        rows = simulate_rows(Path(record).resolve(), work / f"sizer_{index}")
        met, missed = binding_met(rows, stretch), binding_missed(rows, stretch)
        results["sizer"].append({"record": record, "runs": RUNS_PER_SIZING, "met": met, "missed": missed})
        print(f"sizer record {record}: {RUNS_PER_SIZING} ngspice runs, every binding row met: {met}"
              f" (missed: {', '.join(missed) or 'none'})", flush=True)
        if met:
            sizer_runs = (index + 1) * RUNS_PER_SIZING
            break
    results["sizer_runs"] = sizer_runs

    # Random sizings over the sizer's own variables. They are drawn in order
    # and run in groups of the workers; the count is that of a search run one
    # sizing at a time, and a group past the first success is not started.
    drawn = random_blocks(spec, arguments.tables, arguments.seed, arguments.cap)
    first = None
    workers = max(1, arguments.workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for start in range(0, len(drawn), workers):
            group = range(start, min(start + workers, len(drawn)))
            for entry in pool.map(lambda index: run_random(index, drawn[index], work, stretch), group):
                results["random"].append(entry)
                print(f"random {entry['sizing']:3d}: every binding row met: {entry['met']} "
                      f"(missed: {', '.join(entry['missed']) or 'none'})", flush=True)
                if entry["met"] and first is None:
                    first = entry["sizing"]
            if first is not None:
                break

    ran = [entry for entry in results["random"] if entry["ran"]]
    print(f"random search: {len(results['random']) - len(ran)} of {len(results['random'])} sizings could not be run")
    best = fewest_missed(results["random"])
    if best:
        print(f"random search: fewest binding rows missed {len(best['missed'])}, by sizing {best['sizing']} "
              f"({', '.join(best['missed']) or 'none'})")
    results["random_runs"] = (first + 1) * RUNS_PER_SIZING if first is not None else None
    results["random_cap_runs"] = arguments.cap * RUNS_PER_SIZING
    if first is not None:
        print(f"random search: {results['random_runs']} ngspice runs to the first sizing (seed {arguments.seed})")
    elif arguments.cap == 0:
        print("random search: not run (cap 0)")
    else:
        print(f"random search: no sizing met every binding row in {results['random_cap_runs']} ngspice runs "
              f"(seed {arguments.seed}, cap {arguments.cap} sizings)")
    if sizer_runs is not None:
        print(f"sizer: {sizer_runs} ngspice runs to the first record that meets every binding row")
        if first is not None:
            print(f"ratio random / sizer: {results['random_runs'] / sizer_runs:.3g}")
        elif arguments.cap > 0:
            print(f"ratio random / sizer: more than {results['random_cap_runs'] / sizer_runs:.3g} (the cap)")
    else:
        print("sizer: no record of those given meets every binding row")
    (work / "search_cost.json").write_text(json.dumps(results, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
