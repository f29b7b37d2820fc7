# ------------------------------------------------------------------------
# check_fo.py
# Tank equations against the schematic benches
# ------------------------------------------------------------------------
import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from dasil import family, measure, netlist, tables, tank

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fo_cases.toml"
BLOCK = "coupled_vco_8g7"

CORNERS = ("tt", "ss_hot", "ff_cold")

# ---------------------------------------------------------------- aims
AIMS = {
    "fmin":         0.05,
    "fmax":         0.05,
    "span":         0.10,
    "swing":        0.10,
    "strong_swing": 0.10,
    "conductance":  0.10,
    "startup":      0.25,
}
SWING_CORNERS = ("ss_hot",)

# A corner whose benches give no figure is listed under this name alone,
# so a listed error of the equations never hides a dead bench.
DEAD = "bench"

# Figures compared at some corners only: the swing at the weakest setting
# at ss_hot and at the strongest at ff_cold, and the negative conductance of
# the core at its operating point at tt and ss_hot. The start-up time of the
# weakest setting is compared at tt and ss_hot, where the start-up row binds.
FIGURE_CORNERS = {
    "swing":        SWING_CORNERS,
    "strong_swing": ("ff_cold",),
    "conductance":  ("tt", "ss_hot"),
    "startup":      ("tt", "ss_hot"),
}
UNITS = {"fmin": "GHz", "fmax": "GHz", "span": "MHz", "swing": "V", "strong_swing": "V", "conductance": "mS",
         "startup": "ns", "bench": ""}

# The benches of the simulation and what they hand to it
CONFIG  = "signoff/coupled_vco_8g7.toml"
BENCHES = ("startup", "tune", "admittance")
INPUTS  = ("signoff", "models", "templates", "dasil/netlist.py", "dasil/measure.py")
NOTE    = re.compile(r"^\* tune_\S+\.txt: vwell (\S+) V, ibias_p (\S+) uA, fo (\S+) GHz, swing (\S+) V")
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    family: Path
    about: str
    patch: Path = None


@dataclass(frozen=True)
class Listed:
    case: str
    corner: str
    figure: str
    row: str


@dataclass
class Line:
    case: str
    corner: str
    figure: str
    predicted: float
    simulated: float
    error: float
    aim: float
    verdict: str
    note: str = ""


# ---------------------------------------------------------------- cases
def read_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such case list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot parse TOML ({error})") from error
    cases, listed = [], []
    for entry in data.get("case", []):
        try:
            patch = ROOT / entry["patch"] if "patch" in entry else None
            cases.append(Case(entry["name"], ROOT / entry["family"], entry["about"], patch))
        except (KeyError, TypeError) as error:
            raise CheckError(f"{path}: a case lacks its name, family or about") from error
        if patch is not None and not patch.is_file():
            raise CheckError(f"{path}: case {entry['name']}: no such patch {patch}")
    names = {case.name for case in cases}
    if not cases or len(names) != len(cases):
        raise CheckError(f"{path}: expected cases with distinct names")
    for entry in data.get("miss", []):
        try:
            miss = Listed(entry["case"], entry["corner"], entry["figure"], entry["row"])
        except (KeyError, TypeError) as error:
            raise CheckError(f"{path}: a listed miss lacks its case, corner, figure or row") from error
        if miss.case not in names or miss.corner not in CORNERS or miss.figure not in (*AIMS, DEAD):
            raise CheckError(f"{path}: listed miss {miss} names no case, corner or figure of the check")
        if not miss.row.startswith("dasil:miss:"):
            raise CheckError(f"{path}: listed miss {miss} has no dasil:miss row")
        listed.append(miss)
    return cases, listed


# ---------------------------------------------------------------- prediction
# An error of the equations in one case is that case's miss, never a crash
# of the check: a wrong formula shows up as an arithmetic error as often as
# a wrong figure.
PREDICTION_ERRORS = (tank.TankError, tables.TableError, ValueError, ArithmeticError)


def predict(block, folder="build/tables"):
    """Predicted figures of one block, with the reason where a figure has none."""
    figures, notes = {}, {}

    def unknown(corner, names, error):
        for figure in names:
            figures[(corner, figure)] = math.nan
            notes[(corner, figure)] = f"{type(error).__name__}: {error}"

    for corner in CORNERS:
        try:
            band = tank.band(block, corner, folder)
            figures[(corner, "fmin")] = band.fmin / 1e9
            figures[(corner, "fmax")] = band.fmax / 1e9
            figures[(corner, "span")] = band.span / 1e6
            if corner in FIGURE_CORNERS["strong_swing"]:
                setting = strongest(block, band)
                figures[(corner, "strong_setting")] = setting
                figures[(corner, "strong_swing")] = band.points[setting].swing
        except PREDICTION_ERRORS as error:
            unknown(corner, ("fmin", "fmax", "span") + (("strong_swing",) if corner == "ff_cold" else ()), error)
        if corner in SWING_CORNERS:
            try:
                figures[(corner, "swing")] = tank.weakest(block, corner, folder).swing
            except PREDICTION_ERRORS as error:
                unknown(corner, ("swing",), error)
        if corner in FIGURE_CORNERS["conductance"]:
            try:
                state = tank.core(block, corner, folder)
                found = tank.core_conductance(state, block.weakest["vwell"], block.weakest["ibias_p"])
                figures[(corner, "conductance")] = found.core * 1e3
            except PREDICTION_ERRORS as error:
                unknown(corner, ("conductance",), error)
            else:
                try:
                    gain = tank.start_up(state, block.weakest["vwell"], block.weakest["ibias_p"])["loop_gain"]
                    notes[(corner, "conductance")] = f"predicted loop gain {gain:.3f} at the weakest setting"
                except PREDICTION_ERRORS as error:
                    notes[(corner, "conductance")] = f"no loop gain, {type(error).__name__}: {error}"
        if corner in FIGURE_CORNERS["startup"]:
            try:
                found = tank.startup_time(tank.core(block, corner, folder), block.weakest["vwell"],
                                          block.weakest["ibias_p"], kick_charge(block),
                                          measure.STARTUP_FRACTION, measure.STARTUP_AMPLITUDE)
                figures[(corner, "startup")] = found.time * 1e9
                notes[(corner, "startup")] = (f"predicted end point {found.end:.3f} V of a final {found.final:.3f} V, "
                                              f"{found.linear * 1e9:.2f} ns of small-signal growth")
            except PREDICTION_ERRORS as error:
                unknown(corner, ("startup",), error)
    return figures, notes


def kick_charge(block):
    """Charge that the start-up bench's kick leaves on the NMOS tank."""
    kick = netlist.kick(block)
    return kick.current * netlist.KICK_WIDTH


def strongest(block, band):
    """The record's strongest setting, or the grid point of most predicted current."""
    if block.strongest is not None:
        return (block.strongest["vwell"], block.strongest["ibias_p"])
    return max(band.points, key=lambda setting: band.points[setting].current)


# ---------------------------------------------------------------- planted faults
def patched(case, work):
    """The case with its patch applied to a copy of its family file.

    A fault of tests/faults names the committed file, so the copy keeps its
    path under a tree of its own.
    """
    if case.patch is None:
        return case
    tree = Path(work).resolve() / f"{case.name}.tree"
    if tree.exists():
        shutil.rmtree(tree)
    relative = case.family.resolve().relative_to(ROOT)
    (tree / relative).parent.mkdir(parents=True)
    shutil.copy2(case.family, tree / relative)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(case.patch)], cwd=tree,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"{case.name}: {case.patch.name} does not apply ({(result.stdout + result.stderr).strip()})")
    return Case(case.name, tree / relative, case.about)


# ---------------------------------------------------------------- simulation
def fingerprint(case):
    digest = hashlib.sha256(case.family.read_bytes())
    for name in INPUTS:
        path = ROOT / name
        files = sorted(path.rglob("*")) if path.is_dir() else [path]
        for item in files:
            if item.is_file() and "__pycache__" not in item.parts:
                digest.update(str(item.relative_to(ROOT)).encode())
                digest.update(item.read_bytes())
    return digest.hexdigest()


def bench_copy(family_file, project, block=BLOCK):
    """A copy of the sign-off set-up whose netlist and benches come from a family file.

    Returns the environment that signoff and the benches' measurements need.
    """
    project = Path(project)
    project.mkdir(parents=True, exist_ok=True)
    for folder in ("signoff", "models"):
        shutil.copytree(ROOT / folder, project / folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", DASIL_FAMILY=str(family_file))
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment['PATH']}"
    for command in ("netlist", "benches"):
        subprocess.run([sys.executable, "-m", "dasil", "--family", str(family_file), "--build",
                        str(project / "build"), command, block], check=True, cwd=ROOT, env=environment,
                       capture_output=True)
    return environment


def simulate(case, work):
    """Run the schematic benches of one case in a copy of the sign-off set-up."""
    project = Path(work) / case.name
    stamp = project / "simulated.sha256"
    key = fingerprint(case)
    kept = all((logs(project) / bench / corner / "post.log").is_file() for bench in BENCHES for corner in CORNERS)
    if kept and stamp.is_file() and stamp.read_text().strip() == key:
        return project
    if project.exists():
        shutil.rmtree(project)
    environment = bench_copy(case.family, project)
    if shutil.which("signoff") is None:
        raise CheckError("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--samples", "0"],
                            cwd=project, env=environment, capture_output=True, text=True)
    (project / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise CheckError(f"{case.name}: signoff sim exited {result.returncode} (see {project / 'sim.log'})")

    # signoff's run folders are not carried into copies of the project, so
    # the measurement logs are kept beside the stamp.
    runs = project / "build" / "signoff" / f"{BLOCK}.sim.{'+'.join(BENCHES)}" / "spec"
    for bench in BENCHES:
        for corner in CORNERS:
            source = runs / bench / corner / "post.log"
            if not source.is_file():
                raise CheckError(f"{source}: the bench's measurement log is missing")
            target = logs(project) / bench / corner / "post.log"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    stamp.write_text(key + "\n")
    return project


def logs(project):
    return project / "logs"


def read_post(path):
    """Figures and grid notes that dasil.measure printed after one run."""
    if not path.is_file():
        raise CheckError(f"{path}: the bench's measurement log is missing")
    figures, points = {}, []
    for line in path.read_text().splitlines():
        note = NOTE.match(line)
        figure = FIGURE.match(line)
        if note:
            vwell, current, frequency, swing = (float(value) for value in note.groups())
            points.append((vwell, current * 1e-6, frequency, swing))
        elif figure:
            figures[figure.group(1)] = float(figure.group(2))
        elif line.strip() and not line.startswith("* "):
            raise CheckError(f"{path}: cannot read the line '{line}'")
    return figures, points


def simulated(project):
    """Figures of the benches as the check compares them, and the reason of each corner that has none.

    A corner whose benches give no figure is that corner's miss, so one
    dead sizing hides neither its other corners nor the other cases.
    """
    figures, dead = {}, {}
    for corner in CORNERS:
        try:
            figures.update(corner_figures(project, corner))
        except CheckError as error:
            dead[corner] = str(error)
            figures.update({(corner, name): math.nan for name in AIMS})
            figures[(corner, "points")] = []
    return figures, dead


def corner_figures(project, corner):
    """Figures of the benches at one corner, or a CheckError for a run with none."""
    folder = logs(project)
    figures = {}
    tune, points = read_post(folder / "tune" / corner / "post.log")
    startup, _ = read_post(folder / "startup" / corner / "post.log")
    for name, key in (("fmin", "fmin_ghz"), ("fmax", "fmax_ghz"), ("span", "range_mhz")):
        if key not in tune:
            raise CheckError(f"{project.name} {corner}: the tune bench printed no {key}")
        figures[(corner, name)] = tune[key]
    if tune["fmin_ghz"] >= measure.FAIL_HIGH or tune["fmax_ghz"] <= measure.FAIL_LOW:
        raise CheckError(f"{project.name} {corner}: the tune bench gave no frequency")
    if "swing_v" not in startup or startup["swing_v"] <= measure.FAIL_LOW:
        raise CheckError(f"{project.name} {corner}: the start-up bench gave no swing")
    figures[(corner, "swing")] = startup["swing_v"]
    if "startup_ns" not in startup:
        raise CheckError(f"{project.name} {corner}: the start-up bench printed no startup_ns")
    begun = startup["startup_ns"]
    figures[(corner, "startup")] = begun if 0 < begun < measure.FAIL_HIGH else math.nan
    figures[(corner, "points")] = points
    admittance, _ = read_post(folder / "admittance" / corner / "post.log")
    if "core_ms" not in admittance or not math.isfinite(admittance["core_ms"]):
        raise CheckError(f"{project.name} {corner}: the admittance bench printed no core_ms")
    figures[(corner, "conductance")] = admittance["core_ms"]
    return figures


def strong_swing(measured, corner, setting):
    """Swing of the tune bench at one grid setting, or nan where the grid lacks it."""
    for vwell, current, _, swing in measured[(corner, "points")]:
        if math.isclose(vwell, setting[0], abs_tol=1e-6) and math.isclose(current, setting[1], rel_tol=1e-4):
            return swing
    return math.nan


# ---------------------------------------------------------------- comparison
def compare(case, predicted, notes, measured, listed, dead=None):
    lines = []
    marked = {(miss.corner, miss.figure) for miss in listed if miss.case == case.name}
    dead = dead or {}
    for corner in CORNERS:
        for figure, aim in AIMS.items():
            if corner not in FIGURE_CORNERS.get(figure, CORNERS):
                continue
            guess = predicted[(corner, figure)]
            if figure == "strong_swing":
                setting = predicted.get((corner, "strong_setting"))
                truth = strong_swing(measured, corner, setting) if setting else math.nan
            else:
                truth = measured[(corner, figure)]
            error = guess / truth - 1 if math.isfinite(guess) and math.isfinite(truth) else math.nan
            met = math.isfinite(error) and abs(error) <= aim
            expected = (corner, DEAD if corner in dead else figure) in marked
            if met:
                verdict = "listed miss now met" if expected else "met"
            else:
                verdict = "listed miss" if expected else "miss"
            note = notes.get((corner, figure), "")
            if corner in dead:
                note = "; ".join(part for part in (note, f"no simulated figure: {dead[corner]}") if part)
            lines.append(Line(case.name, corner, figure, guess, truth, error, aim, verdict, note))
        if (corner, DEAD) in marked and corner not in dead:
            lines.append(Line(case.name, corner, DEAD, math.nan, math.nan, math.nan, 0.0,
                              "listed miss now met", "the benches gave every figure"))
    return lines


def passed(lines):
    return all(line.verdict in ("met", "listed miss") for line in lines)


def report(lines, stream=None):
    stream = stream or sys.stdout
    for line in lines:
        error = f"{line.error:+.1%}" if math.isfinite(line.error) else "no figure"
        print(f"{line.case:12} {line.corner:8} {line.figure:6} predicted {line.predicted:9.4f} "
              f"simulated {line.simulated:9.4f} {UNITS[line.figure]:4} {error:>10} (aim {line.aim:.0%})  "
              f"{line.verdict}", file=stream)
        if line.note:
            print(f"{'':12} {line.note}", file=stream)


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.check_fo")
    parser.add_argument("--cases", nargs="+", default=[str(CASES)], help="case lists, read in turn")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--work", default="build/check-fo")
    parser.add_argument("--only", nargs="*", default=None, help="names of cases to run")
    parser.add_argument("--label", default="check-fo", help="name of the check in its verdict and report")
    arguments = parser.parse_args(argv)
    label = arguments.label

    all_lines = []
    try:
        cases, listed = [], []
        for path in arguments.cases:
            more, marked = read_cases(path)
            if {case.name for case in more} & {case.name for case in cases}:
                raise CheckError(f"{path}: a case name is repeated from another list")
            cases += more
            listed += marked
        for case in cases:
            if arguments.only and case.name not in arguments.only:
                continue
            case = patched(case, arguments.work)
            block = family.block(case.family, BLOCK)
            predicted, notes = predict(block, arguments.tables)
            measured, dead = simulated(simulate(case, arguments.work))
            all_lines += compare(case, predicted, notes, measured, listed, dead)
    except (CheckError, family.FamilyError, tables.TableError, tank.TankError) as error:
        print(f"{label}: FAIL, {error}", file=sys.stderr)
        return 1
    report(all_lines)
    path = Path(arguments.work) / f"{label}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(line) for line in all_lines], indent=2) + "\n")
    if not passed(all_lines):
        unlisted = [line for line in all_lines if line.verdict == "miss"]
        stale = [line for line in all_lines if line.verdict == "listed miss now met"]
        print(f"{label}: FAIL, {len(unlisted)} unlisted miss(es), {len(stale)} listed miss(es) now met")
        return 1
    print(f"{label}: PASS, {sum(line.verdict == 'met' for line in all_lines)} met, "
          f"{sum(line.verdict == 'listed miss' for line in all_lines)} listed misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
