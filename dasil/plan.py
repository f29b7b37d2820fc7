# ------------------------------------------------------------------------
# plan.py
# Planned simulated time of the sign-off runs
# ------------------------------------------------------------------------
import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dasil import family, netlist

ROOT = Path(__file__).resolve().parent.parent

# About 42 minutes of signoff on 2 cores at 1.7 CPU s a simulated
# nanosecond of the extracted core, held as a count.
LIMIT_NS = 2900.0
TYPICAL = "tt"


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Item:
    what: str
    runs: int
    length: float

    @property
    def total(self):
        return self.runs * self.length


# ---------------------------------------------------------------- configuration
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such sign-off file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: cannot parse TOML ({error})") from error


def configuration(path, root=ROOT):
    """The sign-off configuration with its included files added up, as signoff reads it."""
    data = read_toml(path)
    merged = {"corner": [], "spec": [], "bench": [], "fault": []}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        for key, value in read_toml(Path(root) / included).items():
            if key in merged:
                merged[key] += value
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def runs_per_deck(block, bench):
    return len(block.grid["vwell"]) * len(block.grid["ibias_p"]) if bench == "tune" else 1


# ---------------------------------------------------------------- the sum
def row_runs(row, corners, where):
    """The bench of one row and how many runs of its deck the row asks for."""
    figure = row.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise PlanError(f"{where}: row {row.get('name')} has no figure of the form BENCH.NAME")
    bench = figure.split(".")[0]
    if row.get("samples"):
        return bench, set(), int(row["samples"])
    return bench, set(row.get("corners", corners)), 0


def block_plan(name, root=ROOT):
    """Every transient run of one block's whole signoff run, each at the length it is planned at.

    Spec runs are counted at their first count and the reruns of a planted
    fault at their caps, because a fault may never settle. The rows that
    read one bench share its run at each corner and its mismatch samples.
    """
    root = Path(root)
    where = root / "signoff" / f"{name}.toml"
    config = configuration(where, root)
    block = family.block(root / "design" / "sized" / f"{name}.toml", name)
    corners = [corner["name"] for corner in config["corner"]]
    if TYPICAL not in corners:
        raise PlanError(f"{where}: the specification has no {TYPICAL} corner")
    benches = {bench["name"] for bench in config["bench"]} & set(netlist.CAP)

    nominal, samples, items = {}, {}, []
    for row in config["spec"]:
        bench, at, count = row_runs(row, corners, where)
        if bench in benches:
            nominal.setdefault(bench, set()).update(at)
            samples[bench] = max(samples.get(bench, 0), count)
        elif bench != name:
            items.append(Item(f"row {row.get('name')} reads {bench}, which is no transient bench here", 0, 0.0))
    for bench in sorted(nominal):
        decks = len(nominal[bench]) + samples[bench]
        items.append(Item(f"{bench}, {len(nominal[bench])} corners and {samples[bench]} samples at the first count",
                          decks * runs_per_deck(block, bench), netlist.run_length(block, bench).first))

    rows = {row.get("name"): row for row in config["spec"]}
    for fault in config["fault"]:
        fails = fault.get("fails", "")
        if not fails.startswith("spec:"):
            continue
        row = rows.get(fails[len("spec:"):])
        if row is None:
            raise PlanError(f"{where}: fault {fault.get('name')} fails {fails}, which no row names")
        bench, at, count = row_runs(row, corners, where)
        if bench in benches:
            items.append(Item(f"fault {fault.get('name')} ({fails}) at the cap",
                              (len(at) + count) * runs_per_deck(block, bench), netlist.CAP[bench]))
    return items


def blocks(root=ROOT):
    """Blocks with a sign-off configuration of their own."""
    return sorted(path.stem for path in (Path(root) / "signoff").glob("*.toml") if not path.stem.endswith(".limits"))


def report(root=ROOT, stream=None):
    """Print each block's planned sum and the whole; True while the whole is within the limit."""
    stream = stream or sys.stdout
    whole = 0.0
    for name in blocks(root):
        items = block_plan(name, root)
        total = sum(item.total for item in items)
        print(f"planned simulation of {name}: {total * 1e9:.1f} ns", file=stream)
        for item in items:
            if not item.runs:
                print(f"  {item.what}, not counted", file=stream)
                continue
            print(f"  {item.what:64} {item.runs:3d} x {item.length * 1e9:6.3f} ns  {item.total * 1e9:7.1f} ns",
                  file=stream)
        whole += total
    fits = whole * 1e9 <= LIMIT_NS
    print(f"planned simulation of the CI run: {whole * 1e9:.1f} ns, at most {LIMIT_NS:.0f} ns, "
          f"{'within' if fits else 'over'} the limit", file=stream)
    return fits


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.plan")
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    try:
        return 0 if report(arguments.root) else 1
    except (PlanError, family.FamilyError) as error:
        print(f"dasil.plan: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
