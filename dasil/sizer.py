# ------------------------------------------------------------------------
# sizer.py
# Sizes a coupled VCO block against its budgets
# ------------------------------------------------------------------------
import argparse
import functools
import math
import multiprocessing
import os
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, differential_evolution

from dasil import estimate, family, mim, netlist, sweep, tables, tank

ROOT    = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "design" / "sized"

# ---------------------------------------------------------------- layout grid
# Widths per finger, MIM sides and controls are rounded to these steps, so a
# record rebuilt on another machine comes out equal to the digit.
WIDTH_STEP   = 10e-9
SIDE_STEP    = 10e-9
CHOKE_STEP   = 0.1e-9
CONTROL_STEP = 0.01
LEAST_SPAN   = 0.05
CURRENT_STEP = 1e-6
LEAST_CURRENT_SPAN = 20e-6

# ---------------------------------------------------------------- corners
# The band must hold 8.7 GHz at the three corners of the specification and
# at the two crossed passive corners, where the MIM corner runs against the
# MOS corner.
CROSSED = {
    "ss_mim_bcs": ("mos_ss", 85, "cap_bcs"),
    "ff_mim_wcs": ("mos_ff", -40, "cap_wcs"),
}
HIGH_SUPPLY = 1.05

# ---------------------------------------------------------------- family keys
BUDGET_KEYS = {
    "start_up_margin": "",
    "swing_margin":    "",
    "current_margin":  "",
    "span_margin":     "",
    "low_margin":      "",
    "high_margin":     "",
    "balance_margin":  "",
    "stress_margin":   "",
    "forward_margin":  "",
    "saturation_margin": "V",
}
SIGNED_MARGINS = ("saturation_margin", "low_margin")
RANGE_KEYS = {
    "nmos_width":     "m",
    "pmos_width":     "m",
    "pmos_length":    "m",
    "pmos_finger":    "m",
    "tail_width":     "m",
    "ntail_width":    "m",
    "c3_side":        "m",
    "choke_inductor": "H",
    "ibias_p":        "A",
    "ibias_n":        "A",
    "vwell":          "V",
}
# Each tail is its reference repeated by the block's ratio, so the search
# sets the tail's width and the reference takes its share of it.
FIXED_KEYS = {
    "nmos_length":  "m",
    "nmos_finger":  "m",
    "tail_length":  "m",
    "tail_finger":  "m",
    "ntail_length": "m",
    "ntail_finger": "m",
    "seed":        "int",
    "population":  "int",
    "generations": "int",
}
# C3 is not searched: it is solved for each sizing so that the band's top
# end at ff_cold lies on the band high bound, inside its stated range. The
# slack covers the single correction run and the 10 nm grid.
CENTRING_KEYS  = ("c3_side",)
PLACING_CORNER = "ff_cold"
PLACING_SLACK  = 0.005
SIZED_KEYS = ("M1", "M2", "M3", "M4", "M6", "M8", "C1", "C2", "C3", "choke_inductor", "ibias_n", "controls")
CONTROL_KEYS = ("vwell", "ibias_p")
ROWS = {
    "swing":             "min",
    "core_current":      "max",
    "tuning_range":      "min",
    "tank_balance":      "max",
    "gate_stress":       "max",
    "well_forward_bias": "max",
}

# A failed point (no start-up, no DC point) costs as much as a budget missed
# by its whole bound, and a stage left out after a large miss costs more.
POINT_PENALTY = 1.0

# Rows that the first cut meets after extraction weigh ten times more in
# the search, band high among them. Start-up weighs as much, because a core
# that starts slowly at ss_hot leaves the tune bench there without any
# figure.
HELD        = ("start-up", "current", "tank balance", "gate stress", "well forward", "saturation")
HELD_WEIGHT = 10.0
STAGE_PENALTY = 2.0

# The saturation budget's bound may be zero volts, so its miss is counted
# against a tenth of a volt, about the room a tail has on a 1 V supply.
SATURATION_SCALE = 0.1
STAGE_CUT     = 0.5


class SizerError(ValueError):
    pass


# ---------------------------------------------------------------- specification of a block
@dataclass
class Spec:
    name: str
    source: str
    values: dict
    budget: dict
    ranges: dict
    fixed: dict
    explicit: dict
    limits: dict
    corners: dict


def spec_rows(name, signoff_folder):
    """Every [[spec]] row of the specification and of the project's own configuration."""
    found = []
    for path in (signoff_folder / f"{name}.limits.toml", signoff_folder / f"{name}.toml"):
        if not path.is_file():
            raise SizerError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SizerError(f"{path}: cannot parse TOML ({error})") from error
        found += data.get("spec", [])
    return found


def read_rows(name, signoff_folder):
    """Bounds of the rows that the budgets hold, from the specification and the project's own rows."""
    rows = {}
    for row in spec_rows(name, signoff_folder):
        if row.get("name") in ROWS and ROWS[row["name"]] in row:
            rows[row["name"]] = float(row[ROWS[row["name"]]])
    missing = sorted(set(ROWS) - set(rows))
    if missing:
        raise SizerError(f"{signoff_folder}: the rows {', '.join(missing)} are not stated for {name}")
    return rows


def read_table(table, keys, where, required=True):
    if not isinstance(table, dict):
        raise SizerError(f"{where}: expected a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SizerError(f"{where}.{unknown[0]}: unknown key")
    values = {}
    for key, unit in keys.items():
        if key not in table:
            if required:
                raise SizerError(f"{where}.{key}: missing key")
            continue
        entry = table[key]
        try:
            if isinstance(entry, list):
                if len(entry) != 2:
                    raise SizerError(f"{where}.{key}: expected [least, greatest]")
                pair = [family.parse_quantity(item, unit, f"{where}.{key}") for item in entry]
                if not pair[0] <= pair[1]:
                    raise SizerError(f"{where}.{key}: {entry} is not a range")
                values[key] = tuple(pair)
            else:
                values[key] = family.parse_quantity(entry, unit, f"{where}.{key}")
        except family.FamilyError as error:
            raise SizerError(str(error)) from error
    return values


def read_spec(path, name, signoff_folder=ROOT / "signoff"):
    """A block of the family file with its budgets, search ranges and explicit sizes."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"{path}: no such family file")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: cannot parse TOML ({error})") from error
    if name not in data or not isinstance(data[name], dict):
        raise SizerError(f"{path}: {name}: missing block")
    table = data[name]
    where = f"{path}: {name}"
    known = set(family.BLOCK_KEYS) | {"budget", "search"} | set(SIZED_KEYS)
    unknown = sorted(set(table) - known)
    if unknown:
        raise SizerError(f"{where}.{unknown[0]}: unknown key")

    values = {}
    for key, unit in family.BLOCK_KEYS.items():
        if key in ("choke_inductor", "ibias_n"):
            continue
        if key not in table:
            raise SizerError(f"{where}.{key}: missing key")
        try:
            values[key] = family.parse_quantity(table[key], unit, f"{where}.{key}")
        except family.FamilyError as error:
            raise SizerError(str(error)) from error
    if "budget" not in table:
        raise SizerError(f"{where}.budget: missing table")
    if "search" not in table:
        raise SizerError(f"{where}.search: missing table")
    budget = read_table(table["budget"], BUDGET_KEYS, f"{where}.budget")
    # Extraction only lowers fo, so the band may start above the centre on
    # the equations: the low margin alone may be negative.
    for key, value in budget.items():
        if isinstance(value, tuple) or (value < 0 and key not in SIGNED_MARGINS):
            raise SizerError(f"{where}.budget.{key}: expected one number of at least zero")
    search = read_table(table["search"], {**RANGE_KEYS, **FIXED_KEYS}, f"{where}.search", required=False)

    # Explicit sizes, read with the family reader's own limits
    explicit = {}
    limits = family.kit_limits()
    for device in ("M1", "M2", "M3", "M4", "M6", "M8", "C1", "C2", "C3"):
        if device in table:
            keys = family.TRANSISTOR_KEYS if device.startswith("M") else family.CAPACITOR_KEYS
            try:
                values_of = family.read_device(table[device], keys, f"{where}.{device}")
                family.check_limits(values_of, limits[family.DEVICE_KINDS[device]], f"{where}.{device}")
            except family.FamilyError as error:
                raise SizerError(str(error)) from error
            explicit[device] = values_of
    for key, unit in (("choke_inductor", "H"), ("ibias_n", "A")):
        if key in table:
            try:
                explicit[key] = family.parse_quantity(table[key], unit, f"{where}.{key}")
            except family.FamilyError as error:
                raise SizerError(str(error)) from error
    if "controls" in table:
        try:
            explicit["controls"] = family.read_controls(table["controls"], f"{where}.controls", listed=True)
        except family.FamilyError as error:
            raise SizerError(str(error)) from error
    for pair in (("M1", "M2"), ("M3", "M4"), ("C1", "C2")):
        if (pair[0] in explicit) != (pair[1] in explicit) or explicit.get(pair[0]) != explicit.get(pair[1]):
            raise SizerError(f"{where}: {pair[0]} and {pair[1]} must be given alike or not at all")

    # Every range that an explicit value does not replace must be stated
    needed = dict(FIXED_KEYS)
    for key, devices in (("nmos_width", "M1"), ("pmos_width", "M3"), ("pmos_length", "M3"),
                         ("pmos_finger", "M3"), ("tail_width", "M6"), ("ntail_width", "M8"), ("c3_side", "C3"),
                         ("choke_inductor", "choke_inductor"), ("ibias_n", "ibias_n"), ("ibias_p", "controls"),
                         ("vwell", "controls")):
        if devices not in explicit:
            needed[key] = RANGE_KEYS[key]
    if "M1" in explicit:
        needed.pop("nmos_length")
        needed.pop("nmos_finger")
    if "M6" in explicit:
        needed.pop("tail_length")
        needed.pop("tail_finger")
    if "M8" in explicit:
        needed.pop("ntail_length")
        needed.pop("ntail_finger")
    missing = sorted(set(needed) - set(search))
    if missing:
        raise SizerError(f"{where}.search.{missing[0]}: missing key")
    ranges = {key: value for key, value in search.items() if key in RANGE_KEYS and key in needed}
    for key, value in ranges.items():
        if not isinstance(value, tuple):
            raise SizerError(f"{where}.search.{key}: expected [least, greatest]")
    fixed = {key: value for key, value in search.items() if key in FIXED_KEYS}
    for key, value in fixed.items():
        if isinstance(value, tuple):
            raise SizerError(f"{where}.search.{key}: expected one value")

    # Fixed lengths and finger widths lie inside the kit's ranges
    kinds = {"nmos_length": ("nmos", "l"), "nmos_finger": ("nmos", "w"), "tail_length": ("pmos", "l"),
             "tail_finger": ("pmos", "w"), "ntail_length": ("nmos", "l"), "ntail_finger": ("nmos", "w")}
    for key, (kind, limit_key) in kinds.items():
        if key in fixed:
            try:
                family.check_limits({limit_key: fixed[key]}, limits[kind], f"{where}.search.{key}")
            except family.FamilyError as error:
                raise SizerError(str(error)) from error

    rows = read_rows(name, Path(signoff_folder))
    corners = corner_list(Path(signoff_folder) / f"{name}.limits.toml")
    return Spec(name=name, source=str(path), values=values, budget=budget, ranges=ranges, fixed=fixed,
                explicit=explicit, limits=rows, corners=corners)


def corner_list(limits):
    """MOS corner, temperature and MIM corner of each corner of the specification, then the crossed ones."""
    try:
        conditions = tables.corner_conditions(limits)
        corners = {name: (mos, temperature, mim.corner_for(name, limits))
                   for name, (mos, temperature) in conditions.items()}
    except (tables.TableError, mim.MimError) as error:
        raise SizerError(str(error)) from error
    for needed in ("tt", "ss_hot", "ff_cold"):
        if needed not in corners:
            raise SizerError(f"{limits}: the specification has no corner {needed}")
    return {**corners, **CROSSED}


# ---------------------------------------------------------------- variables
def variables(spec):
    """Names and bounds of the searched variables, in order."""
    names, bounds, integral = [], [], []
    for key in RANGE_KEYS:
        if key not in spec.ranges or key in CENTRING_KEYS:
            continue
        least, greatest = spec.ranges[key]
        if key == "pmos_length":
            lengths = allowed_lengths(least, greatest)
            least, greatest = 0, len(lengths) - 1
        if key in CONTROL_KEYS:
            names += [f"{key}_low", f"{key}_high"]
            bounds += [(least, greatest), (least, greatest)]
            integral += [False, False]
            continue
        names.append(key)
        bounds.append((least, greatest))
        integral.append(key == "pmos_length")
    return names, bounds, integral


def allowed_lengths(least, greatest):
    """Table lengths inside a range: the sizer reads lengths at grid points only."""
    lengths = [length for length in tables.LENGTHS if least * (1 - 1e-9) <= length <= greatest * (1 + 1e-9)]
    if not lengths:
        raise SizerError(f"no table length lies between {least * 1e6:g} and {greatest * 1e6:g} um")
    return lengths


def snap(value, step):
    return round(round(value / step) * step, 12)


def even_fingers(width, finger):
    return max(2, 2 * round(width / finger / 2))


@functools.lru_cache(maxsize=1)
def kit_limits():
    return family.kit_limits()


def transistor(name, width, length, finger):
    """A device of about the width, held to the kit's finger count and width per finger."""
    limits = kit_limits()[family.DEVICE_KINDS[name]]
    most = int(limits["ng"].greatest) // 2 * 2
    fingers = min(even_fingers(width, finger), most)
    least_finger = math.ceil(limits["w"].least / WIDTH_STEP - 1e-9) * WIDTH_STEP
    most_finger = math.floor(limits["w"].greatest / WIDTH_STEP + 1e-9) * WIDTH_STEP
    per_finger = min(max(snap(width / fingers, WIDTH_STEP), least_finger), most_finger)
    device = family.Transistor(name, round(per_finger * fingers, 12), length, fingers)
    try:
        family.check_limits({"w": device.w, "l": device.l, "ng": device.ng}, limits, f"{name}")
    except family.FamilyError as error:
        raise SizerError(str(error)) from error
    return device


def coupling_side(capacitance, folder):
    """Side of a square plate with the coupling capacitance at the typical MIM corner, on the grid."""
    limits = mim.size_limits()
    least = max(limits.min_side, math.sqrt(limits.min_area))
    most = min(limits.max_side, math.sqrt(limits.max_area))
    side = plate_side(capacitance, folder)
    if not least <= side <= most:
        raise SizerError(f"no square plate of {least * 1e6:g} to {most * 1e6:g} um holds "
                         f"{capacitance * 1e12:g} pF")
    return snap(side, SIDE_STEP)


def controls_from(low, high, span, step=CONTROL_STEP, least_span=LEAST_SPAN):
    """A control range on its step, at least least_span wide and inside the searched span."""
    low, high = sorted((low, high))
    low, high = snap(low, step), snap(high, step)
    if high - low < least_span:
        high = min(span[1], low + least_span)
        low = max(span[0], high - least_span)
    return [round(low, 12), round(high, 12)]


def control_grid(controls):
    """Both vwell ends times three PMOS reference currents: the ends and the middle on the current step."""
    current = controls["ibias_p"]
    middle = snap((current[0] + current[-1]) / 2, CURRENT_STEP)
    if middle in (current[0], current[-1]):
        raise SizerError(f"the ibias_p range {current[0] * 1e6:g} to {current[-1] * 1e6:g} uA holds no middle "
                         f"point on the {CURRENT_STEP * 1e6:g} uA step")
    return {"vwell": [controls["vwell"][0], controls["vwell"][-1]],
            "ibias_p": [current[0], round(middle, 12), current[-1]]}


def mirror(name, tail, ratio, length, finger):
    """The reference of a tail of about the width: its fingers times the ratio make the tail."""
    reference = transistor(name, tail / ratio, length, finger)
    tail_name = {"M6": "M5", "M8": "M7"}[name]
    try:
        family.mirrored(tail_name, reference, ratio, kit_limits(), f"{name} ratio")
    except family.FamilyError as error:
        raise SizerError(str(error)) from error
    return reference


def sized_block(spec, vector, folder):
    """The block that a vector of the search gives, every size on the layout grid."""
    names, _, _ = variables(spec)
    value = dict(zip(names, vector))
    explicit = spec.explicit
    fixed = spec.fixed

    transistors = {}
    if "M1" in explicit:
        for name in ("M1", "M2"):
            transistors[name] = family.Transistor(name, **explicit[name])
    else:
        for name in ("M1", "M2"):
            transistors[name] = transistor(name, value["nmos_width"], fixed["nmos_length"], fixed["nmos_finger"])
    if "M3" in explicit:
        for name in ("M3", "M4"):
            transistors[name] = family.Transistor(name, **explicit[name])
    else:
        length = allowed_lengths(*spec.ranges["pmos_length"])[int(round(value["pmos_length"]))]
        for name in ("M3", "M4"):
            transistors[name] = transistor(name, value["pmos_width"], length, value["pmos_finger"])
    values = spec.values
    if "M6" in explicit:
        transistors["M6"] = family.Transistor("M6", **explicit["M6"])
    else:
        transistors["M6"] = mirror("M6", value["tail_width"], values["pmos_ratio"], fixed["tail_length"],
                                   fixed["tail_finger"])
    if "M8" in explicit:
        transistors["M8"] = family.Transistor("M8", **explicit["M8"])
    else:
        transistors["M8"] = mirror("M8", value["ntail_width"], values["nmos_ratio"], fixed["ntail_length"],
                                   fixed["ntail_finger"])
    for tail, (reference, ratio) in family.MIRRORS.items():
        try:
            transistors[tail] = family.mirrored(tail, transistors[reference], values[ratio], kit_limits(), ratio)
        except family.FamilyError as error:
            raise SizerError(str(error)) from error
    transistors = {name: transistors[name] for name in sorted(transistors)}

    capacitors = {}
    if "C1" in explicit:
        for name in ("C1", "C2"):
            capacitors[name] = family.Capacitor(name, **explicit[name])
    else:
        side = coupling_side(spec.values["coupling_capacitor"], folder)
        for name in ("C1", "C2"):
            capacitors[name] = family.Capacitor(name, side, side)
    if "C3" in explicit:
        capacitors["C3"] = family.Capacitor("C3", **explicit["C3"])

    choke = explicit.get("choke_inductor")
    if choke is None:
        choke = snap(value["choke_inductor"], CHOKE_STEP)
    ibias_n = explicit.get("ibias_n")
    if ibias_n is None:
        ibias_n = snap(value["ibias_n"], CURRENT_STEP)
    if "controls" in explicit:
        controls = explicit["controls"]
    else:
        controls = {"vwell": controls_from(value["vwell_low"], value["vwell_high"], spec.ranges["vwell"]),
                    "ibias_p": controls_from(value["ibias_p_low"], value["ibias_p_high"], spec.ranges["ibias_p"],
                                             CURRENT_STEP, LEAST_CURRENT_SPAN)}
    grid = control_grid(controls)

    # The weakest and strongest settings are picked once the corners are run.
    return family.Block(name=spec.name, controls=controls, grid=grid,
                        weakest={"vwell": grid["vwell"][0], "ibias_p": grid["ibias_p"][0]},
                        strongest={"vwell": grid["vwell"][0], "ibias_p": grid["ibias_p"][-1]},
                        transistors=transistors, capacitors=capacitors, choke_inductor=choke, ibias_n=ibias_n,
                        **spec.values)


# ---------------------------------------------------------------- figures of one setting
@dataclass
class Point:
    corner: str
    vwell: float
    ibias_p: float
    frequency: float = math.nan
    swing: float = math.nan
    current: float = math.nan
    ratio: float = math.nan
    stress: float = math.nan
    forward: float = math.nan
    pmos_current: float = math.nan
    capacitance: float = math.nan
    saturation: float = math.nan
    saturated: str = ""
    failure: str = ""


EVALUATION_ERRORS = (tank.TankError, tables.TableError, ValueError, ArithmeticError)


def sweep_points(requests):
    """Figures of many settings, each (state, corner, vwell, ibias_p), from one sweep of the tank equations.

    Each tail and reference is read at the psrc and nsrc of the oscillation.
    Returns the points and the sweep, whose start-up figures the search reads.
    """
    try:
        run = sweep.Sweep([(state, vwell, ibias_p) for state, _, vwell, ibias_p in requests])
    except tank.TankError as error:
        raise SizerError(f"the tank equations cannot sweep these cores: {error}") from error
    found = run.oscillate()
    margins = run.saturation(found)
    points = []
    for element, (state, corner, vwell, ibias_p) in enumerate(requests):
        failure = run.elements.failure[element]
        room = {name: float(values[element]) for name, values in margins.items()}
        if not failure and not all(math.isfinite(value) for value in room.values()):
            failure = f"{run.elements.names[element]}: a mirror device is read past the tables"
        if failure:
            points.append(Point(corner, vwell, ibias_p, failure=failure))
            continue
        supply = state.supply
        ntank = supply - found.nmos.average_current[element] * state.choke_resistance
        ptank = found.pmos.average_current[element] * state.choke_resistance
        swing, pmos_swing = float(found.swing[element]), float(found.pmos_swing[element])
        psrc = float(found.psrc[element])
        diodes = (float(run.pgate[element]), float(run.ngate[element]))
        stress = max(ntank + swing / 2, swing, psrc - ptank + pmos_swing / 2, pmos_swing, *diodes)
        forward = max(psrc, ptank + pmos_swing / 2) - vwell
        device, margin = tank.Saturation(room).least
        points.append(Point(corner, vwell, ibias_p, frequency=float(found.frequency[element]), swing=swing,
                            current=float(found.current[element]), ratio=max(pmos_swing / swing, swing / pmos_swing),
                            stress=float(stress), forward=float(forward),
                            pmos_current=2 * float(found.pmos.average_current[element]),
                            capacitance=float(found.tank_capacitance[element]), saturation=margin, saturated=device))
    return points, run


def point(state, corner, vwell, ibias_p):
    """Figures of one setting."""
    return sweep_points([(state, corner, vwell, ibias_p)])[0][0]


def settings(block, every=True):
    """Control settings of the grid; the search reads only its four ends."""
    currents = block.grid["ibias_p"] if every else [block.grid["ibias_p"][0], block.grid["ibias_p"][-1]]
    return [(vwell, ibias_p) for vwell in block.grid["vwell"] for ibias_p in currents]


def layout_wiring(block):
    """Wiring R and C of the block's layout, from the layout estimate at its sizes.

    The kit's schematic model already carries an allowance for layout
    capacitance, which extraction replaces, so each side of the tank takes
    its wiring capacitance less the fitted allowance for its pair's gate
    width, never under zero, and the whole of its resistance.
    """
    figures = estimate.wiring(block)
    allowance = estimate.capacitance_allowance()
    wiring = tank.Wiring.from_figures(figures["resistance"], figures["capacitance"], source=estimate.ESTIMATE)
    return estimate.take_allowance(wiring, allowance, block.transistors["M1"].w, block.transistors["M3"].w)


def corner_state(block, spec, corner, folder, supply=None):
    mos, temperature, cap = spec.corners[corner]
    wiring = layout_wiring(block)
    if supply is not None:
        block = replace(block, supply=supply)
    return tank.core_at(block, corner, mos, temperature, cap, folder, wiring)


# ---------------------------------------------------------------- centring
def plate_side(capacitance, folder):
    """Side of a square cap_cmim plate of a capacitance at the typical MIM corner."""
    entry = mim.load_once(folder)[mim.TYPICAL]
    area, perimeter = entry["Ca"], 4 * entry["Cp"]
    return (-perimeter + math.sqrt(perimeter**2 + 4 * area * capacitance)) / (2 * area)


def centred(spec, block, folder):
    """The block with C3 sized so that the highest fo at ff_cold lies on the band high bound."""
    placed, points = centred_many(spec, [block], folder)
    return placed[0], points[0]


def centred_many(spec, blocks, folder):
    """Each block with C3 sized so that the highest fo at ff_cold lies on the band high bound.

    ff_cold runs lowest of the corners, so its top end places the band and
    the band low budgets of the other corners take what the spread leaves.
    The top end moves as 1/sqrt(C) of its own tank capacitance. Where the
    band is already low, or the plate falls below the range, C3 is left out;
    above the range it is held at the largest. Where the core does not start
    with the first guess, the guess is kept, so that the core fails there.
    Returns the blocks and the ff_cold points of each before C3 was sized.
    """
    target = spec.values["centre"] * (1 + spec.budget["high_margin"]) * (1 + PLACING_SLACK)
    states = [corner_state(block, spec, PLACING_CORNER, folder) for block in blocks]
    requests, owners = [], []
    for number, (block, state) in enumerate(zip(blocks, states)):
        for vwell, ibias_p in settings(block, every=False):
            requests.append((state, PLACING_CORNER, vwell, ibias_p))
            owners.append(number)
    found, _ = sweep_points(requests)
    points = [[entry for entry, owner in zip(found, owners) if owner == number] for number in range(len(blocks))]

    placed = list(blocks)
    trials = []
    for number, (block, state) in enumerate(zip(blocks, states)):
        high = greatest(points[number], "frequency")
        if high is None or high.frequency <= target:
            continue

        def top(added, high=high):
            return high.frequency * math.sqrt(high.capacitance / (high.capacitance + added))

        guess = brentq(lambda value: top(value) - target, 0.0, 10e-12, xtol=1e-17)

        # The coupling capacitors hide part of the PMOS tank, so the guess is
        # run once more and corrected, as 1/f^2 is linear in C3.
        trial = with_plate(block, guess, state.fixed, folder, spec.ranges["c3_side"])
        if trial is not None:
            trials.append((number, trial, high, guess, state))
    if trials:
        ends, _ = sweep_points([(corner_state(trial, spec, PLACING_CORNER, folder), PLACING_CORNER, high.vwell,
                                 high.ibias_p) for _, trial, high, _, _ in trials])
        for (number, trial, high, guess, state), end in zip(trials, ends):
            if not math.isfinite(end.frequency):
                placed[number] = trial
                continue
            before, after = 1 / high.frequency**2, 1 / end.frequency**2
            added = guess * (1 / target**2 - before) / (after - before)
            placed[number] = with_plate(blocks[number], added, state.fixed, folder, spec.ranges["c3_side"]) \
                or blocks[number]
    return placed, points


def with_plate(block, added, present, folder, span=(0.0, math.inf)):
    """The block with a C3 of present + added at the typical corner, on the grid, or None below the kit's least."""
    least, greatest = span
    side = min(snap(plate_side(present + added, folder), SIDE_STEP), greatest)
    limits = mim.size_limits()
    if side < max(least, limits.min_side, math.sqrt(limits.min_area)):
        return None
    capacitors = {**block.capacitors, "C3": family.Capacitor("C3", side, side)}
    return replace(block, capacitors=capacitors)


# ---------------------------------------------------------------- picks
def least(points, figure):
    """The point with the least finite figure, or None."""
    found = [entry for entry in points if math.isfinite(getattr(entry, figure))]
    return min(found, key=lambda entry: getattr(entry, figure)) if found else None


def greatest(points, figure):
    found = [entry for entry in points if math.isfinite(getattr(entry, figure))]
    return max(found, key=lambda entry: getattr(entry, figure)) if found else None


# ---------------------------------------------------------------- budgets
@dataclass
class Budget:
    name: str
    value: float
    bound: float
    sense: str
    unit: str
    where: str = ""
    weight: float = 1.0
    scale: float = 0.0

    @property
    def norm(self):
        """What a miss is counted against: the bound, or the stated scale where the bound is zero."""
        return self.scale or abs(self.bound)

    @property
    def met(self):
        if not math.isfinite(self.value):
            return False
        return self.value >= self.bound if self.sense == "min" else self.value <= self.bound

    @property
    def shortfall(self):
        """Miss as a share of the bound, 0 when met, 1 when there is no figure."""
        if not math.isfinite(self.value):
            return 1.0
        miss = self.bound - self.value if self.sense == "min" else self.value - self.bound
        return max(0.0, miss / self.norm)

    @property
    def slack(self):
        if not math.isfinite(self.value):
            return -1.0
        room = self.value - self.bound if self.sense == "min" else self.bound - self.value
        return room / self.norm


@dataclass
class Assessment:
    block: object
    budgets: list = field(default_factory=list)
    points: list = field(default_factory=list)
    skipped: int = 0
    notes: dict = field(default_factory=dict)

    @property
    def missed(self):
        return [budget for budget in self.budgets if not budget.met]

    @property
    def failed(self):
        return [entry for entry in self.points if entry.failure]

    def score(self):
        """Sum of the misses, or below zero by the least slack when every budget is met."""
        miss = (sum(budget.weight * budget.shortfall for budget in self.budgets)
                + POINT_PENALTY * len(self.failed)
                + STAGE_PENALTY * self.skipped)
        if miss > 0:
            return miss
        return -min(min(budget.slack for budget in self.budgets), 1.0)


def band_budgets(spec, points_of):
    """Span and centring of every corner's band."""
    budgets = []
    centre = spec.values["centre"]
    low_margin, high_margin = spec.budget["low_margin"], spec.budget["high_margin"]
    for corner, points in points_of.items():
        found = [entry.frequency for entry in points if math.isfinite(entry.frequency)]
        low, high = (min(found), max(found)) if found else (math.nan, math.nan)
        budgets.append(Budget(f"span {corner}", (high - low) / 1e6,
                              spec.limits["tuning_range"] * (1 + spec.budget["span_margin"]), "min", "MHz", corner))
        budgets.append(Budget(f"band low {corner}", low / 1e9, centre * (1 - low_margin) / 1e9, "max", "GHz", corner))
        budgets.append(Budget(f"band high {corner}", high / 1e9, centre * (1 + high_margin) / 1e9, "min", "GHz", corner,
                              HELD_WEIGHT))
    return budgets


def assess(spec, block, folder, every=True):
    """Every budget of one block; the search stops early after a large miss."""
    return assess_many(spec, [block], folder, every)[0]


def assess_many(spec, blocks, folder, every=True):
    """Every budget of each block, the tank equations of all of them swept together.

    In the search (every False) a block whose running miss passes STAGE_CUT
    after a corner is not run at the corners that follow.
    """
    results = [Assessment(block) for block in blocks]
    if "C3" not in spec.explicit and "c3_side" in spec.ranges:
        placed, _ = centred_many(spec, blocks, folder)
        for result, block in zip(results, placed):
            result.block = block
    order = ["ss_hot", "ff_cold", "tt"] + [name for name in spec.corners if name not in ("ss_hot", "ff_cold", "tt")]
    running = [0.0] * len(blocks)
    points_of = [{} for _ in blocks]
    going = list(range(len(blocks)))

    # The search sweeps ss_hot alone, where most cuts fall, and then the
    # other corners together; a block cut after ff_cold drops what it has
    # past the cut, so its score is that of a block run corner by corner.
    groups = [order] if every else [order[:1], order[1:]]
    position = 0

    def cut():
        if every:
            return going
        for number in going:
            if running[number] > STAGE_CUT:
                results[number].skipped = len(order) - position
        return [number for number in going if running[number] <= STAGE_CUT]

    for group in groups:
        going = cut()
        swept = {}
        requests, owners = [], []
        for corner in group:
            for number in going:
                block = results[number].block
                state = corner_state(block, spec, corner, folder)
                # The middle of the ibias_p span can fail to start where both ends do.
                every_setting = every or corner == "ss_hot"
                for vwell, ibias_p in settings(block, every_setting):
                    requests.append((state, corner, vwell, ibias_p))
                    owners.append((number, corner))
                swept[(number, corner)] = state
        if not requests:
            break
        found, run = sweep_points(requests)
        elements_of = {}
        for element, owner in enumerate(owners):
            elements_of.setdefault(owner, []).append(element)
        for corner in group:
            going = cut()
            position += 1
            for number in going:
                elements = elements_of[(number, corner)]
                points_of[number][corner] = [found[element] for element in elements]
                running[number] = book(spec, results[number], corner, points_of[number][corner],
                                       {requests[element][2:]: element for element in elements}, run,
                                       swept[(number, corner)])

    for result, points in zip(results, points_of):
        finish(spec, result, points)
    return results


def book(spec, result, corner, points, elements, run, state):
    """Adds one corner's points to an assessment and returns its running miss."""
    budget, limits = spec.budget, spec.limits
    block = result.block
    result.points += points
    running = sum(1.0 for entry in result.points if entry.failure)

    if corner == "ss_hot":
        weakest = least(points, "swing")
        if weakest is not None:
            block = replace(block, weakest={"vwell": weakest.vwell, "ibias_p": weakest.ibias_p})
            result.block = block
        setting = block.weakest
        gain, result.notes["start_up"] = start_up(run, elements.get((setting["vwell"], setting["ibias_p"])), state,
                                                  setting)
        result.budgets.append(Budget("start-up", gain, budget["start_up_margin"], "min", "", "ss_hot weakest",
                                     HELD_WEIGHT))
        running += result.budgets[-1].shortfall
        swing = least(points, "swing")
        bound = limits["swing"] * (1 + budget["swing_margin"])
        running += max(0.0, (bound - swing.swing) / bound) if swing else 1.0
    if corner == "ff_cold":
        strongest = greatest(points, "current")
        if strongest is not None:
            result.block = replace(block, strongest={"vwell": strongest.vwell, "ibias_p": strongest.ibias_p})
            bound = limits["core_current"] * (1 - budget["current_margin"])
            running += max(0.0, (strongest.current * 1e3 - bound) / bound)
    return running


def start_up(run, element, state, setting):
    """Loop gain at the weakest setting and its note, from the sweep where it read that setting."""
    if element is None:
        try:
            start = tank.start_up(state, setting["vwell"], setting["ibias_p"])
        except EVALUATION_ERRORS as error:
            return math.nan, str(error)
        return start["loop_gain"], start
    start = {name: float(values[element]) for name, values in run.startup.items()}
    if not math.isfinite(start["loop_gain"]):
        return math.nan, run.elements.failure[element] or "no loop gain at the DC point"
    return start["loop_gain"], start


def finish(spec, result, points_of):
    """Rows over the corners of the specification, and the band of every corner."""
    budget, limits = spec.budget, spec.limits
    spec_points = [entry for entry in result.points if entry.corner in ("tt", "ss_hot", "ff_cold")]
    rows = (("swing", "swing", least, limits["swing"] * (1 + budget["swing_margin"]), "min", "V", 1.0),
            ("current", "current", greatest, limits["core_current"] * (1 - budget["current_margin"]), "max", "mA",
             1e3),
            ("tank balance", "ratio", greatest, limits["tank_balance"] * (1 - budget["balance_margin"]), "max", "",
             1.0),
            ("gate stress", "stress", greatest, limits["gate_stress"] * (1 - budget["stress_margin"]), "max", "V",
             1.0),
            ("well forward", "forward", greatest,
             limits["well_forward_bias"] * (1 - budget["forward_margin"]), "max", "V", 1.0),
            ("saturation", "saturation", least, budget["saturation_margin"], "min", "V", 1.0))
    for name, figure, pick, bound, sense, unit, scale in rows:
        chosen = pick(spec_points, figure)
        value = getattr(chosen, figure) * scale if chosen else math.nan
        where = (f"{chosen.corner} vwell {chosen.vwell:g} V ibias_p {chosen.ibias_p * 1e6:g} uA"
                 + (f" {chosen.saturated}" if figure == "saturation" else "")) if chosen else ""
        weight = HELD_WEIGHT if name in HELD else 1.0
        result.budgets.append(Budget(name, value, bound, sense, unit, where, weight,
                                     SATURATION_SCALE if name == "saturation" else 0.0))
    result.budgets += band_budgets(spec, points_of)


# ---------------------------------------------------------------- search
def objective(vectors, spec, folder):
    """Scores of a set of vectors of the search, one row each."""
    blocks = []
    for vector in vectors:
        try:
            blocks.append(sized_block(spec, vector, folder))
        except (SizerError, family.FamilyError, mim.MimError) as error:
            raise SizerError(f"cannot build a block from {list(vector)}: {error}") from error
    return [result.score() for result in assess_many(spec, blocks, folder, every=False)]


@dataclass
class Search:
    vector: np.ndarray
    score: float
    evaluations: int
    generations: int


def search(spec, folder, processes=None):
    """Differential evolution over the variables, each generation's trials shared out among the processes.

    The whole population comes to the objective at once, and each process
    sweeps its share of it as one array.
    """
    names, bounds, integral = variables(spec)
    if not names:
        return Search(np.array([]), math.nan, 0, 0)
    function = functools.partial(objective, spec=spec, folder=str(folder))
    processes = processes or len(os.sched_getaffinity(0))
    options = dict(seed=spec.fixed["seed"], popsize=spec.fixed["population"], maxiter=spec.fixed["generations"],
                   tol=0.0, atol=0.0, polish=False, init="latinhypercube", updating="deferred",
                   integrality=integral, vectorized=True)

    evaluations = []

    def scores(population, share_map, share):
        vectors = list(np.asarray(population).T)
        evaluations.append(len(vectors))
        result = np.empty(len(vectors))
        for start, part in enumerate(share_map(function, [vectors[start::share] for start in range(share)])):
            result[start::share] = part
        return result

    if processes > 1:
        with multiprocessing.get_context("fork").Pool(processes) as pool:
            found = differential_evolution(lambda population: scores(population, pool.map, processes), bounds,
                                           **options)
    else:
        found = differential_evolution(lambda population: scores(population, map, 1), bounds, **options)
    return Search(found.x, float(found.fun), sum(evaluations), int(found.nit))


# ---------------------------------------------------------------- report
@dataclass
class Report:
    spec: Spec
    assessment: Assessment
    search: Search
    floor: dict
    high_supply: Point
    dc: tuple = (math.nan, math.nan)


def pmos_floor(spec, assessment, folder):
    """Least PMOS pair current at ss_hot that start-up needs, 4 (m G - Gm,N) / (gm/ID)p."""
    block = assessment.block
    state = corner_state(block, spec, "ss_hot", folder)
    setting = block.weakest
    start = tank.start_up(state, setting["vwell"], setting["ibias_p"])
    psrc, drop, pair = tank.pmos_side(state, tank.SMALLEST_SWING, setting["vwell"], setting["ibias_p"], exact=True)
    unit = state.pmos
    gate = psrc - drop
    current = unit.table.at("ID", unit.length, gate, gate, setting["vwell"] - psrc, unit.fingers)
    slope = unit.table.at("GM", unit.length, gate, gate, setting["vwell"] - psrc, unit.fingers)
    ratio = slope / current
    needed = 4 * (spec.budget["start_up_margin"] * start["loss"] - start["nmos"]) / ratio
    return {"floor": needed, "pair": 2 * unit.width * current, "gm_id": ratio, "nmos": start["nmos"],
            "loss": start["loss"]}


def high_supply_point(spec, block, folder):
    setting = block.strongest
    state = corner_state(block, spec, "ff_cold", folder, supply=HIGH_SUPPLY)
    return point(state, "ff_cold", setting["vwell"], setting["ibias_p"])


def dc_currents(spec, block, folder):
    """Core current at the DC point at ff_cold, strongest setting, at the nominal and the high supply.

    Where the swing at the high supply runs past the tables, the rise of the
    DC current stands in for the rise of the oscillating one.
    """
    setting = block.strongest
    currents = []
    for supply in (block.supply, HIGH_SUPPLY):
        state = corner_state(block, spec, "ff_cold", folder, supply=supply)
        _, _, nmos = tank.nmos_side(state, 0.0, exact=True)
        _, _, pmos = tank.pmos_side(state, 0.0, setting["vwell"], setting["ibias_p"], exact=True)
        currents.append(2 * nmos.average_current + 2 * pmos.average_current + setting["ibias_p"] + block.ibias_n)
    return tuple(currents)


def check_tables(spec, folder):
    """Read every table that the corners need before the search, so a bad one stops it at once."""
    for mos, temperature, _ in spec.corners.values():
        for device in (tank.NMOS, tank.PMOS):
            tank.table(device, mos, temperature, str(folder))
    mim.load(folder)


def size(spec, folder="build/tables", processes=None):
    check_tables(spec, folder)
    found = search(spec, folder, processes)
    block = sized_block(spec, found.vector, folder)
    assessment = assess(spec, block, folder, every=True)
    block = assessment.block
    try:
        floor = pmos_floor(spec, assessment, folder)
    except (tank.TankError, tables.TableError, ValueError, ArithmeticError) as error:
        floor = {"failure": str(error)}
    try:
        dc = dc_currents(spec, block, folder)
    except (tank.TankError, tables.TableError, ValueError, ArithmeticError):
        dc = (math.nan, math.nan)
    return Report(spec, assessment, found, floor, high_supply_point(spec, block, folder), dc)


def format_value(value, unit):
    if not math.isfinite(value):
        return "no figure"
    return f"{value:.4g} {unit}".strip()


def report_lines(report):
    spec, assessment = report.spec, report.assessment
    block = assessment.block
    lines = [f"{spec.name}: sized from {spec.source}, {report.search.evaluations} evaluations of the tank "
             f"equations in {report.search.generations} generations"]
    lines.append("")
    lines.append("budgets")
    for budget in assessment.budgets:
        sign = ">=" if budget.sense == "min" else "<="
        verdict = "met" if budget.met else "MISSED"
        lines.append(f"  {budget.name:22} {format_value(budget.value, budget.unit):>14} {sign} "
                     f"{format_value(budget.bound, budget.unit):<12} {verdict:7} {budget.where}")
    floor = report.floor
    lines.append("")
    if "failure" in floor:
        lines.append(f"PMOS current floor at ss_hot: no figure ({floor['failure']})")
    else:
        lines.append(f"PMOS current floor at ss_hot: {floor['floor'] * 1e3:.3f} mA for a start-up margin of "
                     f"{spec.budget['start_up_margin']:g} (loss {floor['loss'] * 1e3:.3f} mS, NMOS pair "
                     f"{floor['nmos'] * 1e3:.3f} mS, PMOS gm/ID {floor['gm_id']:.2f} /V); the pair carries "
                     f"{floor['pair'] * 1e3:.3f} mA at the weakest setting")
    strongest = block.strongest
    nominal = [entry for entry in assessment.points if entry.corner == "ff_cold"
               and (entry.vwell, entry.ibias_p) == (strongest["vwell"], strongest["ibias_p"])]
    nominal_current = nominal[0].current * 1e3 if nominal else math.nan
    high = report.high_supply
    lines.append(f"ff_cold current at the strongest setting (vwell {strongest['vwell']:g} V, ibias_p "
                 f"{strongest['ibias_p'] * 1e6:g} uA): {nominal_current:.3f} mA at {block.supply:g} V, "
                 + (f"{high.current * 1e3:.3f} mA at {HIGH_SUPPLY:g} V" if not high.failure
                    else f"no figure at {HIGH_SUPPLY:g} V ({high.failure})"))
    nominal_dc, high_dc = report.dc
    if math.isfinite(nominal_dc) and math.isfinite(high_dc):
        lines.append(f"  at the DC point {nominal_dc * 1e3:.3f} mA at {block.supply:g} V and {high_dc * 1e3:.3f} mA "
                     f"at {HIGH_SUPPLY:g} V ({(high_dc / nominal_dc - 1) * 100:+.1f}%), so about "
                     f"{nominal_current * high_dc / nominal_dc:.3f} mA oscillating at {HIGH_SUPPLY:g} V")
    else:
        lines.append("  at the DC point: no figure")
    lines.append("")
    lines.append("band")
    for corner in spec.corners:
        points = [entry for entry in assessment.points if entry.corner == corner]
        found = [entry.frequency for entry in points if math.isfinite(entry.frequency)]
        swings = [entry.swing for entry in points if math.isfinite(entry.swing)]
        if found:
            lines.append(f"  {corner:11} {min(found) / 1e9:.4f} to {max(found) / 1e9:.4f} GHz, span "
                         f"{(max(found) - min(found)) / 1e6:.1f} MHz, swing {min(swings):.3f} to {max(swings):.3f} V")
        for entry in points:
            if entry.failure:
                lines.append(f"  {corner:11} vwell {entry.vwell:g} V ibias_p {entry.ibias_p * 1e6:g} uA: "
                             f"{entry.failure}")
    lines.append("")
    lines.append("The NMOS tail M7 and its reference M8 are kept: the sizer does not run the core without them, "
                 "so it has no figure that every budget holds there.")
    missed = assessment.missed
    lines.append("")
    lines.append("every budget met" if not missed else
                 "missed: " + ", ".join(f"{budget.name} ({format_value(budget.value, budget.unit)})"
                                        for budget in missed))
    return lines


# ---------------------------------------------------------------- record
def quantity(value, unit):
    if unit == "um":
        return f"{value * 1e6:.6g} um"
    if unit == "nH":
        return f"{value * 1e9:.6g} nH"
    if unit == "pF":
        return f"{value * 1e12:.6g} pF"
    if unit == "uA":
        return f"{value * 1e6:.6g} uA"
    if unit == "GHz":
        return f"{value / 1e9:.6g} GHz"
    if unit == "ohm/nH":
        return f"{value * 1e-9:.6g} ohm/nH"
    return f"{value:.6g} {unit}"


def record_text(report):
    spec, assessment = report.spec, report.assessment
    block = assessment.block
    template = netlist.environment().get_template("sized_record.toml.j2")
    explicit = sorted(spec.explicit)
    searched = [key for key in SIZED_KEYS if key not in spec.explicit]
    budgets = [{"name": budget.name, "value": "no figure" if not math.isfinite(budget.value)
                else f"{budget.value:.6g}", "bound": f"{budget.bound:.6g}", "unit": budget.unit,
                "met": budget.met, "where": budget.where} for budget in assessment.budgets]
    fitted = estimate.load_once(estimate.ROOT / estimate.ESTIMATE)
    return template.render(block=block, spec=spec, quantity=quantity, explicit=explicit, searched=searched,
                           budgets=budgets, missed=[budget.name for budget in assessment.missed],
                           evaluations=report.search.evaluations, report=report_lines(report),
                           mirrored=family.MIRRORS, estimate=f"{estimate.ESTIMATE} (run {fitted.run})")


def block_text(block):
    """One sizing in the record's form without the sizer's report, for studies that simulate it."""
    template = netlist.environment().get_template("sized_record.toml.j2")
    return template.render(block=block, spec=None, quantity=quantity, mirrored=family.MIRRORS)


def write_record(report, build):
    path = Path(build) / "sized" / f"{report.spec.name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record_text(report))
    (path.parent / f"{report.spec.name}.report.txt").write_text("\n".join(report_lines(report)) + "\n")
    return path


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.sizer")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--family", default="design/family.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--build", default="build")
    parser.add_argument("--processes", type=int, default=None)
    arguments = parser.parse_args(argv)
    for name in arguments.blocks:
        try:
            spec = read_spec(arguments.family, name)
            report = size(spec, arguments.tables, arguments.processes)
        except (SizerError, family.FamilyError, tables.TableError, mim.MimError, tank.TankError) as error:
            print(f"sizer: {error}", file=sys.stderr)
            return 1
        path = write_record(report, arguments.build)
        print("\n".join(report_lines(report)))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
