# ------------------------------------------------------------------------
# estimate.py
# Wiring resistance and capacitance of the core from sizes
# ------------------------------------------------------------------------
import argparse
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from dasil import family, netlist, tables, tank
from dasil import wiring as extraction

ROOT     = Path(__file__).resolve().parent.parent
BLOCK    = "coupled_vco_8g7"
ESTIMATE = "design/wiring_estimate.toml"
CASES    = "tests/cases/layout_*.toml"
RECORD   = f"design/sized/{BLOCK}.toml"
BUILD    = "build/estimate"
LIMITS   = f"signoff/{BLOCK}.limits.toml"
SIGNOFF  = f"signoff/{BLOCK}.toml"
TABLES   = "build/tables"

# The layout is being reworked while it is fitted, so a run during which
# one of these changes fails rather than mix two generators in one table.
SOURCES = ("dasil/layout/*.py", "dasil/wiring.py", "dasil/netlist.py", "templates/*.j2")

# ---------------------------------------------------------------- judging
# A figure passes while measured over estimate lies in [1/RATIO_LIMIT,
# RATIO_LIMIT], and a pair while the larger over the smaller is at most
# MIRROR_LIMIT. Figures under the floor are reported and not judged: an
# estimate under it, or a pair whose larger figure is under it.
RATIO_LIMIT  = 1.5
MIRROR_LIMIT = 1.10
FLOOR        = {"resistance": 0.2, "capacitance": 2e-15}
UNITS        = {"resistance": ("ohm", 1.0), "capacitance": ("fF", 1e-15)}

# A block may lie this factor past the least or greatest size of the
# cases, and past the least or greatest width of one finger
RANGE_FACTOR = 1.5

# Forms whose errors differ by less than TIE are equal, and the simpler is kept
MOST_COEFFICIENTS = 3
TIE               = 1e-9

# Every terminal of the core, and half the source-to-source resistance of each pair
RESISTANCES = tuple(extraction.TERMINALS) + tuple(extraction.PAIR_SOURCES)
NETS        = ("ntank_p", "ntank_n", "ptank_p", "ptank_n", "psrc", "nsrc")
TRANSISTORS = ("M1", "M3", "M5", "M7")
CAPACITORS  = ("C1", "C3")
OPTIONAL    = ("C3",)

# ---------------------------------------------------------------- capacitance allowance
# The kit's model carries an allowance for layout capacitance that the
# extraction replaces, so each side of the tank takes its measured wiring
# capacitance less an allowance for each um of its pair's gate width. Each
# case's allowance is the one at which the equations move the small-signal
# fo as the extracted admittance bench moves its resonance, at BENCH_CORNER
# and the case's weakest setting. The fit averages the cases whose pair
# sizes lie inside the sizer's search ranges, because the allowance differs
# on long gates and tiny pairs, which the sizer never asks about.
BENCH_NAME      = "admittance"
BENCH_CORNER    = "tt"
ALLOWANCE_UNIT  = ("fF/um", 1e-9)
ALLOWANCE_RANGE = (0.0, 1.0)
SHARE_RANGE     = (0.0, 1.5)

# Sizes on the end of a range count as inside it
FAMILY          = "design/family.toml"
SEARCH_SIZES    = {"nmos_width": "M1.w", "pmos_width": "M3.w", "pmos_length": "M3.l"}
SEARCH_EDGE     = 1e-9

# Bench figures and file keys
BENCH_FIGURES   = ("fo_ghz", "real_ms", "core_ms")
BENCH_KEYS      = ("fo_schematic_ghz", "fo_extracted_ghz", "core_schematic_ms", "core_extracted_ms",
                   "allowance_ff_per_um", "core_predicted_ms", "share")
ALLOWANCE_KEYS  = ("unit", "value", "cases", "least", "greatest", "deviation", "left_out")

# ---------------------------------------------------------------- size features
# Sizes are held in um, so w, finger and edge are in um, area in um^2 and
# the inverse features in 1/um. gate is the squares of poly in one finger
# over the count of fingers, which a gate fed from one end of every finger
# scales with.
def features(sizes):
    """Every size feature of one case: name to value."""
    values = {"1": 1.0}
    for name in TRANSISTORS:
        w, l, ng = (sizes[f"{name}.{key}"] for key in ("w", "l", "ng"))
        values.update({f"{name}.w":              w,
                       f"{name}.inverse_w":      1 / w,
                       f"{name}.ng":             ng,
                       f"{name}.inverse_ng":     1 / ng,
                       f"{name}.finger":         w / ng,
                       f"{name}.inverse_finger": ng / w,
                       f"{name}.gate":           w / (ng * ng * l)})
    for name in CAPACITORS:
        present = f"{name}.w" in sizes
        w, l = (sizes[f"{name}.w"], sizes[f"{name}.l"]) if present else (0.0, 0.0)
        values.update({f"{name}.edge": math.sqrt(w * l), f"{name}.area": w * l})
    return values


FEATURE_NAMES = tuple(features({**{f"{name}.{key}": 1.0 for name in TRANSISTORS for key in ("w", "l", "ng")},
                                **{f"{name}.{key}": 1.0 for name in CAPACITORS for key in ("w", "l")}}))

# ---------------------------------------------------------------- candidate forms
# Each figure is fitted as a constant plus at most two features of its
# pool: the features of its own device, and of the device it meets on an
# inner net. A _p figure and its _n mirror share one form, fitted on both.
def own(name):
    return tuple(f"{name}.{feature}" for feature in ("w", "inverse_w", "ng", "inverse_ng", "finger",
                                                      "inverse_finger"))


POOLS = {
    "M1.D":      own("M1"),
    "M1.S":      own("M1") + ("M7.inverse_w",),
    "M1.G":      own("M1") + ("M1.gate",),
    "M3.D":      own("M3"),
    "M3.S":      own("M3") + ("M5.inverse_w",),
    "M3.G":      own("M3") + ("M3.gate",),
    "M5.D":      own("M5") + ("M3.inverse_w",),
    "M5.S":      own("M5"),
    "M7.D":      own("M7") + ("M1.inverse_w",),
    "M7.S":      own("M7"),
    "nsrc.pair": own("M1"),
    "psrc.pair": own("M3"),
    "C1.PLUS":   ("C1.edge", "M1.w", "M1.ng", "M3.w", "M3.ng"),
    "C1.MINUS":  ("C1.edge", "M1.w", "M1.ng", "M3.w", "M3.ng"),
    "C3.PLUS":   ("C3.edge", "C3.area", "M1.w", "M1.ng"),
    "C3.MINUS":  ("C3.edge", "C3.area", "M1.w", "M1.ng"),
    "ntank_p":   ("M1.w", "M1.ng", "C1.edge", "C3.edge", "M3.w"),
    "ptank_p":   ("M3.w", "M3.ng", "M3.inverse_w", "C1.edge", "M1.w", "M5.w"),
    "psrc":      ("M3.w", "M3.ng", "M5.w", "M5.ng"),
    "nsrc":      ("M1.w", "M1.ng", "M7.w", "M7.ng"),
}


class EstimateError(ValueError):
    pass


class NoFigure(EstimateError):
    """A case whose benches or equations give no figure, with the reason."""


def groups():
    """Figures fitted together: (kind, leading name, names), mirrors with their lead."""
    mirrors = dict(extraction.MIRRORS + extraction.GATE_MIRRORS) | dict(extraction.NET_MIRRORS)
    following = set(mirrors.values())
    found = []
    for kind, names in (("resistance", RESISTANCES), ("capacitance", NETS)):
        for name in names:
            if name in following:
                continue
            members = (name, mirrors[name]) if name in mirrors else (name,)
            found.append((kind, name, members))
    return found


def candidates(lead):
    mirrors = {second: first for first, second in extraction.MIRRORS + extraction.GATE_MIRRORS + extraction.NET_MIRRORS}
    pool = POOLS.get(lead) or POOLS.get(mirrors.get(lead))
    if pool is None:
        raise EstimateError(f"{lead}: no candidate features")
    forms = [("1",)]
    for count in range(1, MOST_COEFFICIENTS):
        forms += [("1",) + chosen for chosen in itertools.combinations(pool, count)]
    return forms


# ---------------------------------------------------------------- cases
@dataclass
class Bench:
    """Admittance bench of one case at BENCH_CORNER, and the allowance it gives.

    Figures a run did not give are None, and a case without an allowance
    keeps the reason. The share of the whole wiring capacitance is kept
    for reference.
    """
    fo_schematic_ghz:    float = None
    fo_extracted_ghz:    float = None
    core_schematic_ms:   float = None
    core_extracted_ms:   float = None
    allowance_ff_per_um: float = None
    core_predicted_ms:   float = None
    share:               float = None
    reason:              str   = ""

    @property
    def ratio(self):
        if self.fo_schematic_ghz is None or self.fo_extracted_ghz is None:
            return None
        return self.fo_extracted_ghz / self.fo_schematic_ghz


@dataclass
class Case:
    name: str
    source: str
    sizes: dict
    resistance: dict
    capacitance: dict
    bench: Bench = None


@dataclass
class Allowance:
    """Allowance in fF per um of pair width, over the cases it averages."""
    value: float
    cases: tuple
    least: float
    greatest: float
    deviation: float
    left_out: dict


@dataclass
class Fit:
    kind: str
    form: tuple
    coefficients: tuple
    error: float
    worst: float
    fitted_on: tuple


@dataclass
class Estimate:
    run: str
    cases: list
    fits: dict = field(default_factory=dict)
    allowance: Allowance = None


def block_sizes(block):
    """Sizes of one block in um, by DEVICE.KEY."""
    sizes = {}
    for name in TRANSISTORS:
        device = block.transistors[name]
        sizes.update({f"{name}.w": device.w * 1e6, f"{name}.l": device.l * 1e6, f"{name}.ng": device.ng})
    for name in CAPACITORS:
        if name in block.capacitors:
            device = block.capacitors[name]
            sizes.update({f"{name}.w": device.w * 1e6, f"{name}.l": device.l * 1e6})
        elif name not in OPTIONAL:
            raise EstimateError(f"the block has no {name}")
    return {key: round(value, 9) for key, value in sizes.items()}


def rows(cases, kind, members):
    """Feature rows and measured figures (ohm, fF) of a group, a row for each case and member."""
    table, measured, owners = [], [], []
    scale = UNITS[kind][1]
    for case in cases:
        figures = getattr(case, kind)
        for member in members:
            if member in figures:
                table.append(features(case.sizes))
                measured.append(figures[member] / scale)
                owners.append(case.name)
    return table, np.array(measured), owners


# ---------------------------------------------------------------- fitting
def solve(matrix, measured, floor):
    """Least squares on relative error, with the floor as the least scale."""
    weights = 1 / np.maximum(np.abs(measured), floor)
    weighted = matrix * weights[:, None]
    scale = np.abs(weighted).max(axis=0)
    scale[scale == 0] = 1.0
    if np.linalg.matrix_rank(weighted / scale) < matrix.shape[1]:
        return None
    solution, *_ = np.linalg.lstsq(weighted / scale, measured * weights, rcond=None)
    return solution / scale


def leave_one_out(table, measured, owners, form, floor):
    """Relative errors of each case's figures predicted from the other cases, or None."""
    matrix = np.array([[row[name] for name in form] for row in table])
    owners = np.array(owners)
    errors = []
    for owner in dict.fromkeys(owners):
        kept = owners != owner
        coefficients = solve(matrix[kept], measured[kept], floor)
        if coefficients is None:
            return None
        left = ~kept
        predicted = matrix[left] @ coefficients
        errors += list((predicted - measured[left]) / np.maximum(np.abs(measured[left]), floor))
    return np.array(errors)


def fit_group(cases, kind, lead, members):
    table, measured, owners = rows(cases, kind, members)
    if len(set(owners)) < 2:
        raise EstimateError(f"{lead}: measured in {len(set(owners))} cases, two at least are needed")
    floor = FLOOR[kind] / UNITS[kind][1]
    scored = []
    for form in candidates(lead):
        errors = leave_one_out(table, measured, owners, form, floor)
        if errors is not None:
            scored.append((float(np.sqrt(np.mean(errors ** 2))), float(np.abs(errors).max()), form))
    if not scored:
        raise EstimateError(f"{lead}: no candidate form can be fitted on {len(set(owners))} cases")

    # Least error, the simplest form first among equals
    least = min(error for error, _, _ in scored)
    error, worst, form = next(entry for entry in scored if entry[0] <= least + TIE)
    matrix = np.array([[row[name] for name in form] for row in table])
    coefficients = solve(matrix, measured, floor)
    return Fit(kind, form, tuple(float(value) for value in coefficients), error, worst, members)


def fit(cases):
    """The chosen form of every terminal and net, fitted on the cases."""
    if not cases:
        raise EstimateError("no cases to fit")
    fits = {}
    for kind, lead, members in groups():
        found = fit_group(cases, kind, lead, members)
        for member in members:
            fits[member] = found
    return fits


# ---------------------------------------------------------------- capacitance allowance
def take_allowance(wiring, allowance, nmos_width, pmos_width):
    """The wiring with each side's capacitance less the allowance (F/m) times its pair width (m), never under zero."""
    return replace(wiring, nmos_capacitance=max(wiring.nmos_capacitance - allowance * nmos_width, 0.0),
                   pmos_capacitance=max(wiring.pmos_capacitance - allowance * pmos_width, 0.0))


def solve_wiring(block, wiring_of, bracket, ratio, name, folder=None):
    """The value in the bracket at which the equations move fo by the ratio, and the core conductance (S) there.

    wiring_of gives the equations' wiring at a value. Raises NoFigure where
    the equations give no figure or no value in the bracket moves fo so.
    """
    folder = folder or ROOT / TABLES
    vwell, ibias_p = block.weakest["vwell"], block.weakest["ibias_p"]

    def core(value):
        return tank.core(block, BENCH_CORNER, folder, wiring=wiring_of(value))

    # Tables are read outside the guard, so a missing one fails the run
    least, greatest = bracket
    bare_core = tank.core(block, BENCH_CORNER, folder)
    try:
        bare = tank.small_signal_frequency(bare_core, vwell, ibias_p)

        def moved(value):
            return tank.small_signal_frequency(core(value), vwell, ibias_p) / bare - ratio

        ends = (moved(least), moved(greatest))
        if ends[0] * ends[1] > 0:
            raise NoFigure(f"no {name} in [{least:g}, {greatest:g}] gives the fo ratio {ratio:.5f}, the equations "
                           f"give {ends[0] + ratio:.5f} to {ends[1] + ratio:.5f}")
        value = brentq(moved, least, greatest, xtol=1e-6)
        conductance = tank.core_conductance(core(value), vwell, ibias_p).core
    except tank.TankError as error:
        raise NoFigure(f"the tank equations give no figure ({error})") from error
    except tables.TableError as error:
        raise NoFigure(f"the tank tables do not reach the case ({error})") from error
    return float(value), float(conductance)


def case_allowance(case, block, folder=None):
    """The case's bench with its allowance, predicted core conductance and share, or the reason it has none.

    The resistance is taken whole.
    """
    bench = case.bench
    if bench is None:
        return Bench(reason="no admittance bench")
    cleared = replace(bench, allowance_ff_per_um=None, core_predicted_ms=None, share=None)
    if bench.ratio is None:
        return replace(cleared, reason=bench.reason or "no fo from both benches")
    measured = tank.Wiring.from_figures(case.resistance, case.capacitance, source="measured")
    widths = (block.transistors["M1"].w, block.transistors["M3"].w)

    def allowed(allowance):
        return take_allowance(measured, allowance * ALLOWANCE_UNIT[1], *widths)

    def shared(share):
        return replace(measured, nmos_capacitance=share * measured.nmos_capacitance,
                       pmos_capacitance=share * measured.pmos_capacitance)

    try:
        allowance, conductance = solve_wiring(block, allowed, ALLOWANCE_RANGE, bench.ratio, "allowance", folder)
    except NoFigure as error:
        return replace(cleared, reason=str(error))
    found = replace(cleared, allowance_ff_per_um=allowance, core_predicted_ms=conductance * 1e3, reason="")
    try:
        share, _ = solve_wiring(block, shared, SHARE_RANGE, bench.ratio, "share", folder)
    except NoFigure as error:
        return replace(found, reason=f"no share for reference: {error}")
    return replace(found, share=share)


def search_ranges(path=None):
    """The sizer's search range of each pair size in um: size to (range name, least, greatest)."""
    path = Path(path or ROOT / FAMILY)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise EstimateError(f"{path}: cannot read the search ranges ({error})") from error
    search = data.get(BLOCK, {}).get("search") if isinstance(data.get(BLOCK), dict) else None
    if not isinstance(search, dict):
        raise EstimateError(f"{path}: no [{BLOCK}.search] table")
    ranges = {}
    for key, size in SEARCH_SIZES.items():
        where = f"{path}: {BLOCK}.search.{key}"
        entry = search.get(key)
        if not isinstance(entry, list) or len(entry) != 2:
            raise EstimateError(f"{where}: expected [least, greatest]")
        try:
            least, greatest = (family.parse_quantity(item, "m", where) * 1e6 for item in entry)
        except family.FamilyError as error:
            raise EstimateError(str(error)) from error
        if not 0 < least <= greatest:
            raise EstimateError(f"{where}: {entry} is not a range of positive sizes")
        ranges[size] = (key, least, greatest)
    return ranges


def outside(sizes, ranges):
    """Why the sizes lie outside the search ranges, or an empty string."""
    found = []
    for size, (key, least, greatest) in ranges.items():
        value = sizes[size]
        if not least * (1 - SEARCH_EDGE) <= value <= greatest * (1 + SEARCH_EDGE):
            found.append(f"{size} = {value:g} um ({key} {least:g} to {greatest:g} um)")
    return f"outside the search ranges: {', '.join(found)}" if found else ""


def fit_allowance(cases, ranges):
    """The allowance in fF/um: the mean over the cases inside the search ranges that gave one, with its spread."""
    found, left_out = [], {}
    for case in cases:
        bench = case.bench or Bench(reason="no admittance bench")
        reason = outside(case.sizes, ranges)
        if reason:
            left_out[case.name] = reason
        elif bench.allowance_ff_per_um is None:
            left_out[case.name] = bench.reason
        else:
            found.append((case.name, bench.allowance_ff_per_um))
    if not found:
        raise EstimateError("no case inside the search ranges gives a capacitance allowance")
    values = np.array([allowance for _, allowance in found])
    deviation = float(values.std(ddof=1)) if len(values) > 1 else 0.0
    return Allowance(float(values.mean()), tuple(name for name, _ in found), float(values.min()),
                     float(values.max()), deviation, left_out)


def capacitance_allowance(path=None):
    """Wiring capacitance the kit's model already holds, in F per metre of pair gate width."""
    return load_once(path or ROOT / ESTIMATE).allowance.value * ALLOWANCE_UNIT[1]


# ---------------------------------------------------------------- prediction
def ranged(sizes):
    """Sizes held to the fitted range: widths, lengths and plates, and the finger width of each transistor.

    The finger count follows from the width and the finger width, so it is
    not held on its own.
    """
    held = {key: value for key, value in sizes.items() if not key.endswith(".ng")}
    return {**held, **{f"{name}.finger": sizes[f"{name}.w"] / sizes[f"{name}.ng"] for name in TRANSISTORS}}


def size_ranges(cases):
    """Least and greatest of each size over the cases that hold it."""
    ranges = {}
    for case in cases:
        for key, value in ranged(case.sizes).items():
            least, greatest = ranges.get(key, (value, value))
            ranges[key] = (min(least, value), max(greatest, value))
    return ranges


def check_range(sizes, cases):
    ranges = size_ranges(cases)
    for key, value in ranged(sizes).items():
        if key not in ranges:
            raise EstimateError(f"{key}: no fitted case holds {key.split('.')[0]}")
        least, greatest = ranges[key]
        if not least / RANGE_FACTOR <= value <= greatest * RANGE_FACTOR:
            raise EstimateError(f"{key} = {value:g} lies past the fitted range {least:g} to {greatest:g} "
                                f"by more than a factor of {RANGE_FACTOR:g}")
    for name in OPTIONAL:
        if f"{name}.w" not in sizes and all(f"{name}.w" in case.sizes for case in cases):
            raise EstimateError(f"the block has no {name}, and every fitted case has one")


def predict(estimate, sizes):
    """Predicted figures of one set of sizes, in ohms and farads."""
    check_range(sizes, estimate.cases)
    values = features(sizes)
    result = {"resistance": {}, "capacitance": {}}
    for name, entry in estimate.fits.items():
        device = name.split(".")[0]
        if entry.kind == "resistance" and device in OPTIONAL and f"{device}.w" not in sizes:
            continue
        unit = UNITS[entry.kind][1]
        floor = FLOOR[entry.kind] / unit
        amount = sum(coefficient * values[feature] for coefficient, feature in zip(entry.coefficients, entry.form))

        # A form is fitted to within the floor, so a little under zero is zero
        if amount < -floor:
            raise EstimateError(f"{name}: the fitted form {' + '.join(entry.form)} gives {amount:.3g} "
                                f"{UNITS[entry.kind][0]} at these sizes")
        result[entry.kind][name] = max(amount, 0.0) * unit
    return result


def wiring(block, path=None):
    """Predicted series resistance of each terminal (ohm) and capacitance of each net (F)."""
    return predict(load_once(path or ROOT / ESTIMATE), block_sizes(block))


# ---------------------------------------------------------------- estimate file
def number(value):
    text = f"{value:.9g}"
    return text if re.search(r"[.eEn]", text) else text + ".0"


def quoted(name):
    return f'"{name}"' if "." in name else name


def table_lines(values, digits=6):
    width = max(len(quoted(key)) for key in values)
    return [f"{quoted(key):{width}s} = {float(f'{value:.{digits}g}')!r}" for key, value in values.items()]


def bench_lines(bench):
    if bench is None:
        return []
    values = {key: getattr(bench, key) for key in BENCH_KEYS if getattr(bench, key) is not None}
    lines = ["", "[case.bench]"] + (table_lines(values) if values else [])
    if bench.reason:
        lines.append(f"reason = {json.dumps(bench.reason)}")
    return lines


def allowance_lines(allowance):
    if allowance is None:
        raise EstimateError("no capacitance allowance to write")
    unit = ALLOWANCE_UNIT[0]
    *names, last = SEARCH_SIZES
    about = ("Wiring capacitance that the kit's model already holds, in fF per um of the pair's gate width on "
             f"each side of the tank. It is the mean of the cases' allowances at {BENCH_CORNER} over the cases "
             f"whose {', '.join(names)} and {last} lie inside the sizer's search ranges of {FAMILY}. deviation "
             "is their sample standard deviation, and left_out gives the reason for each other case.")
    lines = ["", f"# {'-' * 64} capacitance allowance", ""] + ["# " + line for line in textwrap.wrap(about, 72)]
    listed = ", ".join(f'"{name}"' for name in allowance.cases)
    lines += ["[capacitance_allowance]",
              f'unit      = "{unit}"',
              f"value     = {allowance.value:.6g}",
              f"cases     = [{listed}]",
              f"least     = {allowance.least:.6g}",
              f"greatest  = {allowance.greatest:.6g}",
              f"deviation = {allowance.deviation:.6g}",
              "", "[capacitance_allowance.left_out]"]
    width = max((len(name) for name in allowance.left_out), default=0)
    lines += [f"{name:{width}s} = {json.dumps(reason)}" for name, reason in allowance.left_out.items()]
    return lines


def render(estimate, command):
    about = (f"Generated by `{command}` (run {estimate.run}) from the extracted layouts of the cases below, "
             "so it is never edited by hand. Each figure is a constant plus at most two size features, the form "
             "of least leave-one-out error, and a _p figure shares the form of its _n mirror. Sizes are in um, "
             "resistance in ohm and capacitance in fF. error is the RMS of the leave-one-out errors, each over "
             "the larger of the figure and the floor, and worst is the largest of them. Each case's bench holds "
             f"the fo (GHz) and core conductance (mS) of its {BENCH_NAME} bench at {BENCH_CORNER} on the "
             "schematic and the extraction, the allowance (fF/um) at which the tank equations move fo by the "
             "same ratio, the core conductance they predict with it, and for reference the share of the whole "
             "wiring capacitance that moves fo so.")
    lines = ["# " + "-" * 72, "# wiring_estimate.toml", "# Wiring estimate of the core, written by dasil.estimate",
             "# " + "-" * 72] + ["# " + line for line in textwrap.wrap(about, 72)] + [
        "",
        f'run   = "{estimate.run}"',
        f'block = "{BLOCK}"',
    ]
    for kind in ("resistance", "capacitance"):
        lines += ["", f"# {'-' * 64} {kind}"]
        for name, entry in estimate.fits.items():
            if entry.kind != kind:
                continue
            form = ", ".join(f'"{feature}"' for feature in entry.form)
            coefficients = ", ".join(number(value) for value in entry.coefficients)
            fitted = ", ".join(f'"{member}"' for member in entry.fitted_on)
            lines += ["", f"[{kind}.{quoted(name)}]",
                      f"form         = [{form}]",
                      f"coefficients = [{coefficients}]",
                      f"error        = {entry.error:.4f}",
                      f"worst        = {entry.worst:.4f}",
                      f"fitted_on    = [{fitted}]"]
    lines += allowance_lines(estimate.allowance)
    lines += ["", f"# {'-' * 64} cases"]
    for case in estimate.cases:
        lines += ["", "[[case]]", f'name   = "{case.name}"', f'source = "{case.source}"',
                  "", "[case.sizes]"] + table_lines(case.sizes)
        lines += ["", "[case.resistance]"] + table_lines(case.resistance)
        lines += ["", "[case.capacitance]"] + table_lines({net: value / UNITS["capacitance"][1]
                                                          for net, value in case.capacitance.items()})
        lines += bench_lines(case.bench)
    return "\n".join(lines) + "\n"


def figures_of(table, where, names=None):
    if not isinstance(table, dict) or not table:
        raise EstimateError(f"{where}: expected a table of numbers")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EstimateError(f"{where}.{key}: {value!r} is not a finite number")
        if names is not None and key not in names:
            raise EstimateError(f"{where}.{key}: unknown name")
    return {key: float(value) for key, value in table.items()}


def read_case(table, index, path):
    where = f"{path}: case {index + 1}"
    if not isinstance(table, dict) or not isinstance(table.get("name"), str):
        raise EstimateError(f"{where}: expected a table with a name")
    size_names = {f"{name}.{key}" for name in TRANSISTORS for key in ("w", "l", "ng")} | \
                 {f"{name}.{key}" for name in CAPACITORS for key in ("w", "l")}
    sizes = figures_of(table.get("sizes"), f"{where}.sizes", size_names)
    missing = sorted(name for name in size_names if name not in sizes and name.split(".")[0] not in OPTIONAL)
    if missing:
        raise EstimateError(f"{where}.sizes: missing {missing[0]}")
    if any(value <= 0 for value in sizes.values()):
        raise EstimateError(f"{where}.sizes: a size is not positive")
    resistance = figures_of(table.get("resistance"), f"{where}.resistance", RESISTANCES)
    capacitance = figures_of(table.get("capacitance"), f"{where}.capacitance", NETS)
    return Case(table["name"], str(table.get("source", "")), sizes, resistance,
                {net: value * UNITS["capacitance"][1] for net, value in capacitance.items()},
                read_bench(table.get("bench"), f"{where}.bench"))


def read_bench(table, where):
    if not isinstance(table, dict):
        raise EstimateError(f"{where}: expected a table of the case's {BENCH_NAME} bench")
    unknown = sorted(set(table) - set(BENCH_KEYS) - {"reason"})
    if unknown:
        raise EstimateError(f"{where}.{unknown[0]}: unknown name")
    reason = table.get("reason", "")
    if not isinstance(reason, str):
        raise EstimateError(f"{where}.reason: expected a string")
    figures = {key: value for key, value in table.items() if key != "reason"}
    values = figures_of(figures, where, BENCH_KEYS) if figures else {}
    bench = Bench(**values, reason=reason)
    if bench.allowance_ff_per_um is None and not reason:
        raise EstimateError(f"{where}: no allowance and no reason for it")
    if bench.allowance_ff_per_um is not None:
        missing = [key for key in BENCH_KEYS if key not in values and key != "share"]
        if missing:
            raise EstimateError(f"{where}: an allowance without {missing[0]}")
        if bench.share is None and not reason:
            raise EstimateError(f"{where}: no share and no reason for it")
    for key, (least, greatest) in (("allowance_ff_per_um", ALLOWANCE_RANGE), ("share", SHARE_RANGE)):
        value = getattr(bench, key)
        if value is not None and not least <= value <= greatest:
            raise EstimateError(f"{where}.{key}: {value:g} lies outside [{least:g}, {greatest:g}]")
    return bench


def read_allowance(table, cases, path):
    where = f"{path}: capacitance_allowance"
    if not isinstance(table, dict):
        raise EstimateError(f"{where}: no [capacitance_allowance] table (run python -m dasil.estimate fit)")
    unknown = sorted(set(table) - set(ALLOWANCE_KEYS))
    missing = [key for key in ALLOWANCE_KEYS if key not in table]
    if unknown or missing:
        raise EstimateError(f"{where}: expected exactly {', '.join(ALLOWANCE_KEYS)}")
    if table["unit"] != ALLOWANCE_UNIT[0]:
        raise EstimateError(f"{where}.unit: expected \"{ALLOWANCE_UNIT[0]}\", got {table['unit']!r}")
    values = figures_of({key: table[key] for key in ("value", "least", "greatest", "deviation")}, where)
    least, greatest = ALLOWANCE_RANGE
    if not least <= values["value"] <= greatest:
        raise EstimateError(f"{where}.value: {values['value']:g} lies outside [{least:g}, {greatest:g}]")
    if not values["least"] <= values["value"] <= values["greatest"] or values["deviation"] < 0:
        raise EstimateError(f"{where}: expected least <= value <= greatest and a deviation of zero or more")

    # Every case is either averaged or left out with its reason
    names = table["cases"]
    allowed = {case.name for case in cases if case.bench.allowance_ff_per_um is not None}
    if not isinstance(names, list) or not names or any(not isinstance(name, str) or name not in allowed
                                                       for name in names):
        raise EstimateError(f"{where}.cases: expected the names of cases that give an allowance")
    left_out = table["left_out"]
    if not isinstance(left_out, dict) or any(not isinstance(reason, str) or not reason
                                             for reason in left_out.values()):
        raise EstimateError(f"{where}.left_out: expected a reason for each case left out")
    every = [case.name for case in cases]
    if sorted(names + list(left_out)) != sorted(every):
        raise EstimateError(f"{where}: expected each case in either cases or left_out, exactly once")
    return Allowance(values["value"], tuple(names), values["least"], values["greatest"], values["deviation"],
                     dict(left_out))


def read_fit(kind, name, table, path):
    where = f"{path}: {kind}.{name}"
    if not isinstance(table, dict):
        raise EstimateError(f"{where}: expected a table")
    form, coefficients = table.get("form"), table.get("coefficients")
    if not isinstance(form, list) or not form or any(feature not in FEATURE_NAMES for feature in form):
        raise EstimateError(f"{where}.form: expected a list of features among {', '.join(FEATURE_NAMES)}")
    if len(form) > MOST_COEFFICIENTS:
        raise EstimateError(f"{where}.form: {len(form)} features, {MOST_COEFFICIENTS} at most")
    if not isinstance(coefficients, list) or len(coefficients) != len(form):
        raise EstimateError(f"{where}.coefficients: expected one number for each feature of the form")
    values = figures_of(dict(enumerate(coefficients)), f"{where}.coefficients")
    error = figures_of({key: table.get(key, float("nan")) for key in ("error", "worst")}, where)
    fitted = table.get("fitted_on")
    if not isinstance(fitted, list) or name not in fitted:
        raise EstimateError(f"{where}.fitted_on: expected the list of figures fitted, {name} among them")
    return Fit(kind, tuple(form), tuple(values.values()), error["error"], error["worst"], tuple(fitted))


# The sizer asks for the estimate at every corner of every trial, so each
# process reads the file once for each time it is written
LOADED = {}


def load_once(path):
    """The estimate file as load() reads it, kept while its size and time stay the same."""
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        return load(path)
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in LOADED:
        LOADED.clear()
        LOADED[key] = load(path)
    return LOADED[key]


def load(path):
    """The estimate file, every terminal and net checked for a form."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no wiring estimate (run python -m dasil.estimate fit)")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EstimateError(f"{path}: cannot parse TOML ({error})") from error
    if not isinstance(data.get("run"), str) or data.get("block") != BLOCK:
        raise EstimateError(f"{path}: expected run = NAME and block = \"{BLOCK}\"")
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise EstimateError(f"{path}: no [[case]] table")
    estimate = Estimate(data["run"], [read_case(table, index, path) for index, table in enumerate(cases)])
    for kind, names in (("resistance", RESISTANCES), ("capacitance", NETS)):
        section = data.get(kind)
        if not isinstance(section, dict):
            raise EstimateError(f"{path}: no [{kind}] section")
        unknown = sorted(set(section) - set(names))
        if unknown:
            raise EstimateError(f"{path}: {kind}.{unknown[0]}: not a figure of the core")
        for name in names:
            if name not in section:
                raise EstimateError(f"{path}: {kind}.{name}: no form")
            estimate.fits[name] = read_fit(kind, name, section[name], path)
    estimate.allowance = read_allowance(data.get("capacitance_allowance"), estimate.cases, path)
    return estimate


# ---------------------------------------------------------------- pipeline
def tool(command, where, environment=None):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in result.stderr:
        raise EstimateError(f"{where}: {Path(str(command[0])).name} exited {result.returncode}:\n{output[-1500:]}")
    return output


def block_setup():
    """Post command of the block's admittance bench and its simulator settings, from its sign-off configuration."""
    path = ROOT / SIGNOFF
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EstimateError(f"{SIGNOFF}: cannot read ({error})") from error
    benches = [entry for entry in data.get("bench", []) if entry.get("name") == BENCH_NAME]
    if len(benches) != 1 or not isinstance(benches[0].get("post"), str):
        raise EstimateError(f"{SIGNOFF}: expected one [[bench]] {BENCH_NAME} with a post command")
    spice = data.get("spice")
    if not isinstance(spice, dict):
        raise EstimateError(f"{SIGNOFF}: no [spice] table")
    return benches[0]["post"], spice


def signoff_config(name, folder):
    post, spice = block_setup()
    width = max(len(key) for key in spice)
    return "\n".join([
        "# " + "-" * 72,
        "# signoff.toml",
        f"# Extraction and {BENCH_NAME} bench of estimate case {name}, written by dasil.estimate",
        "# " + "-" * 72,
        f'include = "{LIMITS}"',
        f'name    = "estimate-{name}"',
        "",
        "[library]",
        f'cells      = ["{BLOCK}"]',
        f'layout     = "{folder}/gds/{{cell}}.gds"',
        f'schematic  = "{folder}/netlist/{{cell}}.spice"',
        'parasitics = "rc"',
        "",
        "[[bench]]",
        f'name = "{BENCH_NAME}"',
        f'deck = "{folder}/benches/{BLOCK}/{BENCH_NAME}.sp"',
        f"post = {json.dumps(post)}",
        "",
        "[spice]",
    ] + [f"{key:{width}s} = {json.dumps(value)}" for key, value in spice.items()]) + "\n"


def plain(message):
    """A tool's message without folders and pointers to its logs, which the case keeps in its sim folder."""
    message = re.sub(r"; see \S+", "", message)
    return re.sub(r"[\w./-]*/([\w.-]+)", r"\1", message)


def bench_figures(output, bench=BENCH_NAME, corner=BENCH_CORNER):
    """Figures of the line that signoff sim prints for one bench and corner, each of BENCH_FIGURES among them."""
    head = f"{bench} {corner}: "
    found = [line[len(head):] for line in output.splitlines() if line.startswith(head)]
    if len(found) != 1:
        last = next((line for line in reversed(output.splitlines()) if line.strip()), "no output")
        raise NoFigure(f"{len(found)} lines of {bench} at {corner} ({plain(last.strip())})")
    line = found[0].strip()
    figures = {}
    for item in line.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if match is None:
            raise NoFigure(f"no figures ({plain(line)})")
        name, value = match.groups()
        try:
            amount = float(value)
        except ValueError:
            raise NoFigure(f"{name} = {value} is not a number") from None
        if name in figures or not math.isfinite(amount):
            raise NoFigure(f"{name} is repeated or not finite ({line})")
        figures[name] = amount
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise NoFigure(f"no {missing[0]} ({line})")
    return figures


def measure_bench(name, source, folder, runner=subprocess.run):
    """fo and core conductance of the case's admittance bench on its schematic and extraction.

    A run that gives no figures is kept as the bench's reason.
    """
    environment = {**os.environ, "PATH": f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"}
    tool([sys.executable, "-m", "dasil", "--family", source, "--build", folder, "benches", BLOCK],
         f"{name} benches", environment)
    cores = len(os.sched_getaffinity(0))
    figures, failures = {}, {}
    for view in ("schematic", "extracted"):
        command = ["signoff", "sim", f"{folder}/signoff.toml", BENCH_NAME, "--corner", BENCH_CORNER,
                   "--samples", "0", "--out", f"{folder}/sim/{view}", "-j", str(cores)]
        if view == "schematic":
            command.append("--schematic")
        result = runner(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        output = (result.stdout + result.stderr).replace(f"{ROOT}/", "")
        (ROOT / folder / "sim").mkdir(parents=True, exist_ok=True)
        (ROOT / folder / "sim" / f"{view}.log").write_text(output)

        # Exit 1 is a run that failed, 2 a configuration signoff cannot read
        if result.returncode not in (0, 1):
            raise EstimateError(f"{name} {view} {BENCH_NAME}: signoff exited {result.returncode}:\n"
                                f"{output[-1500:]}")
        try:
            figures[view] = bench_figures(output)
        except NoFigure as error:
            failures[view] = str(error)
    if len(failures) == 2 and len(set(failures.values())) == 1:
        reason = f"the schematic and extracted {BENCH_NAME} benches failed: {failures['schematic']}"
    else:
        reason = "; ".join(f"the {view} {BENCH_NAME} bench failed: {message}" for view, message in failures.items())
    schematic, extracted = figures.get("schematic", {}), figures.get("extracted", {})
    return Bench(fo_schematic_ghz=schematic.get("fo_ghz"), fo_extracted_ghz=extracted.get("fo_ghz"),
                 core_schematic_ms=schematic.get("core_ms"), core_extracted_ms=extracted.get("core_ms"),
                 reason=reason)


def build_case(name, source):
    """Layout, schematic netlist and extraction of one case, measured."""
    folder = f"{BUILD}/{name}"
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    (ROOT / folder).mkdir(parents=True)
    block = family.block(ROOT / source, BLOCK)
    netlist.write_core(block, ROOT / folder)
    start = time.monotonic()

    tool(["make", "--no-print-directory", "layout", f"BLOCK={BLOCK}", f"BUILD={folder}", f"RECORD={source}"],
         f"{name} layout")
    built = time.monotonic()

    config = ROOT / folder / "signoff.toml"
    config.write_text(signoff_config(name, folder))
    cores = len(os.sched_getaffinity(0))
    tool(["signoff", "extract", f"{folder}/signoff.toml", "--to", f"{folder}/extracted", "-j", cores],
         f"{name} extract")
    extracted = time.monotonic()

    try:
        figures = extraction.measure(ROOT / folder / "extracted" / f"{BLOCK}.spice")
    except extraction.WiringError as error:
        raise EstimateError(f"{name}: {error}") from error
    resistance = {key: figures["resistance"][key] for key in RESISTANCES if key in figures["resistance"]}
    capacitance = {net: figures["capacitance"][net] for net in NETS if net in figures["capacitance"]}
    missing = [key for key in RESISTANCES if key not in resistance and key.split(".")[0] not in OPTIONAL] + \
              [net for net in NETS if net not in capacitance]
    if missing:
        raise EstimateError(f"{name}: the extraction gives no figure of {', '.join(missing)}")
    case = Case(name, source, block_sizes(block), resistance, capacitance)
    case.bench = case_allowance(replace(case, bench=measure_bench(name, source, folder)), block)
    return case, built - start, extracted - built, time.monotonic() - extracted


def digest():
    """One hash of the layout and measurement sources."""
    hashed = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            hashed.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return hashed.hexdigest()


def case_files():
    found = sorted(ROOT.glob(CASES))
    if not found:
        raise EstimateError(f"no case files {CASES}")
    return [(path.stem, str(path.relative_to(ROOT))) for path in found] + [("sized", RECORD)]


# ---------------------------------------------------------------- check
@dataclass
class Row:
    kind: str
    name: str
    measured: float
    estimate: float
    ratio: float
    verdict: str


def judge(kind, name, measured, estimate):
    """One figure against its estimate."""
    if measured is None or estimate is None:
        missing = "measured" if measured is None else "estimate"
        return Row(kind, name, measured, estimate, float("nan"), f"FAIL (no {missing})")
    ratio = measured / estimate if estimate > 0 else float("inf")
    # Judged where either figure passes the floor, so a broken terminal
    # measured far above a small estimate still fails
    if max(measured, estimate) <= FLOOR[kind]:
        return Row(kind, name, measured, estimate, ratio, "not judged (under floor)")
    verdict = "pass" if 1 / RATIO_LIMIT <= ratio <= RATIO_LIMIT else "FAIL"
    return Row(kind, name, measured, estimate, ratio, verdict)


def judge_mirror(kind, first, second, measured, judged=True):
    """A _p figure against its _n mirror; a pair outside the budget is reported only."""
    name = f"{first} / {second}"
    if first not in measured or second not in measured:
        return Row(kind, name, measured.get(first), measured.get(second), float("nan"), "FAIL (not measured)")
    left, right = measured[first], measured[second]
    ratio = extraction.mirror_ratio(left, right)
    if not judged:
        return Row(kind, name, left, right, ratio, "reported (gates lie outside the budget)")
    if max(left, right) <= FLOOR[kind]:
        return Row(kind, name, left, right, ratio, "not judged (under floor)")
    return Row(kind, name, left, right, ratio, "pass" if ratio <= MIRROR_LIMIT else "FAIL")


def compare(measured, estimated):
    """Rows of every figure against the estimate, and of every mirror pair."""
    figures, mirrors = [], []
    for kind, names in (("resistance", RESISTANCES), ("capacitance", NETS)):
        for name in names:
            found, expected = measured[kind].get(name), estimated[kind].get(name)
            if found is None and expected is None and kind == "resistance" and name.split(".")[0] in OPTIONAL:
                continue
            figures.append(judge(kind, name, found, expected))
    for kind, pairs in (("resistance", extraction.MIRRORS), ("capacitance", extraction.NET_MIRRORS)):
        for first, second in pairs:
            if first not in measured[kind] and second not in measured[kind] and first.split(".")[0] in OPTIONAL:
                continue
            mirrors.append(judge_mirror(kind, first, second, measured[kind]))
    for first, second in extraction.GATE_MIRRORS:
        mirrors.append(judge_mirror("resistance", first, second, measured["resistance"], judged=False))
    return figures, mirrors


def shown(value, kind):
    if value is None:
        return "-"
    unit, scale = UNITS[kind]
    return f"{value / scale:.3f} {unit}"


def report(figures, mirrors):
    lines = [f"{'figure':12s} {'measured':>12s} {'estimate':>12s} {'ratio':>7s}  verdict"]
    for row in figures:
        ratio = "-" if math.isnan(row.ratio) else f"{row.ratio:.3f}"
        lines.append(f"{row.name:12s} {shown(row.measured, row.kind):>12s} {shown(row.estimate, row.kind):>12s} "
                     f"{ratio:>7s}  {row.verdict}")
    lines += ["", f"{'mirror':20s} {'_p':>12s} {'_n':>12s} {'ratio':>7s}  verdict"]
    for row in mirrors:
        ratio = "-" if math.isnan(row.ratio) else f"{row.ratio:.3f}"
        lines.append(f"{row.name:20s} {shown(row.measured, row.kind):>12s} {shown(row.estimate, row.kind):>12s} "
                     f"{ratio:>7s}  {row.verdict}")
    floor = ", ".join(f"{FLOOR[kind] / UNITS[kind][1]:g} {UNITS[kind][0]}" for kind in FLOOR)
    lines += ["", f"Figures whose estimate is under the floor ({floor}), and pairs whose larger figure is,",
              f"are reported and not judged. A figure passes within a factor of {RATIO_LIMIT:g} of its estimate,",
              f"a pair within {(MIRROR_LIMIT - 1) * 100:.0f}%."]
    return "\n".join(lines)


def check(block_name, netlist_path, family_path, estimate_path):
    """Report and count of failures of one extraction against the estimate."""
    try:
        figures = extraction.measure(netlist_path)
    except extraction.WiringError as error:
        raise EstimateError(str(error)) from error
    if block_name != BLOCK:
        raise EstimateError(f"the estimate is fitted on {BLOCK}, not {block_name}")
    if figures["cell"] != block_name:
        raise EstimateError(f"{netlist_path}: holds {figures['cell']}, not {block_name}")
    estimated = predict(load(estimate_path), block_sizes(family.block(family_path, block_name)))
    rows, mirrors = compare(figures, estimated)
    judged = [row for row in rows + mirrors if not row.verdict.startswith(("not judged", "reported"))]
    failed = [row for row in judged if row.verdict != "pass"]
    return report(rows, mirrors), len(judged), len(failed)


# ---------------------------------------------------------------- command
def fit_command(arguments):
    command = f"python -m dasil.estimate fit --run {arguments.run}"
    ranges = search_ranges(ROOT / arguments.family)
    if arguments.source:
        command += f" --from {arguments.source}"
        cases = load(ROOT / arguments.source).cases
    else:
        cases = []
        sources = digest()
        for name, source in case_files():
            case, building, extracting, benching = build_case(name, source)
            print(f"{name:10s} built in {building:5.1f} s, extracted in {extracting:5.1f} s, "
                  f"{BENCH_NAME} benches in {benching:5.1f} s", flush=True)
            cases.append(case)
        if digest() != sources:
            raise EstimateError(f"a file of {', '.join(SOURCES)} changed during the run, so the cases may come "
                                "from two generators: run again")
    if arguments.family != FAMILY:
        command += f" --family {arguments.family}"
    estimate = Estimate(arguments.run, cases, fit(cases), fit_allowance(cases, ranges))
    path = ROOT / arguments.out
    path.write_text(render(estimate, command))
    for kind, lead, members in groups():
        entry = estimate.fits[lead]
        print(f"{' / '.join(members):20s} {' + '.join(entry.form):40s} error {entry.error:6.3f}, "
              f"worst {entry.worst:6.3f}")
    print(allowance_report(estimate))
    print(f"wrote {arguments.out}")
    return 0


def allowance_report(estimate):
    def shown(value, width, digits):
        return f"{'-':>{width}s}" if value is None else f"{value:{width}.{digits}f}"

    allowance = estimate.allowance
    lines = [f"{'':36s} {'core conductance (mS)':^29s}",
             f"{'case':10s} {'fF/um':>6s} {'share':>6s} {'fo ratio':>8s} {'schematic':>9s} {'extracted':>9s} "
             f"{'predicted':>9s}  note"]
    for case in estimate.cases:
        bench = case.bench or Bench(reason="no admittance bench")
        note = f"left out: {allowance.left_out[case.name]}" if case.name in allowance.left_out else bench.reason
        lines.append(f"{case.name:10s} {shown(bench.allowance_ff_per_um, 6, 4)} {shown(bench.share, 6, 3)} "
                     f"{shown(bench.ratio, 8, 5)} {shown(bench.core_schematic_ms, 9, 4)} "
                     f"{shown(bench.core_extracted_ms, 9, 4)} {shown(bench.core_predicted_ms, 9, 4)}  {note}".rstrip())
    lines.append(f"capacitance allowance {allowance.value:.4f} {ALLOWANCE_UNIT[0]} over {len(allowance.cases)} cases, "
                 f"{allowance.least:.4f} to {allowance.greatest:.4f}, deviation {allowance.deviation:.4f}")
    return "\n".join(lines)


def check_command(arguments):
    netlist_path = arguments.netlist or f"build/extracted/{arguments.block}.spice"
    family_path = arguments.family or f"design/sized/{arguments.block}.toml"
    text, judged, failed = check(arguments.block, netlist_path, family_path, arguments.estimate)
    print(text)
    print(f"\nestimate check: {judged} judged, {failed} failed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.estimate")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("fit", help="build, extract and measure the cases, then fit the estimate")
    command.add_argument("--run", required=True, help="label of the run, written in the header")
    command.add_argument("--from", dest="source", default=None, help="fit the case table of an estimate file")
    command.add_argument("--family", default=FAMILY, help="family file whose search ranges choose the cases "
                         "averaged for the capacitance allowance")
    command.add_argument("--out", default=ESTIMATE)
    command = commands.add_parser("check", help="an extraction against the estimate")
    command.add_argument("block")
    command.add_argument("--netlist", default=None)
    command.add_argument("--family", default=None)
    command.add_argument("--estimate", default=ESTIMATE)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "fit":
            return fit_command(arguments)
        return check_command(arguments)
    except (EstimateError, family.FamilyError) as error:
        print(f"dasil.estimate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
