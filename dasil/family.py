# ------------------------------------------------------------------------
# family.py
# Reader of the family parameter file
# ------------------------------------------------------------------------
import copy
import functools
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dasil import spice

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "M": 1e6, "G": 1e9}

# ---------------------------------------------------------------- schema
# Each key maps to its unit ("" for a plain number, "int" for a count).
BLOCK_KEYS = {
    "topology":           "text",
    "supply":             "V",
    "centre":             "Hz",
    "tank_inductor":      "H",
    "choke_inductor":     "H",
    "inductor_q":         "",
    "dc_resistance":      "ohm/H",
    "coupling_capacitor": "F",
    "pmos_ratio":         "int",
    "nmos_ratio":         "int",
    "ibias_n":            "A",
}
TABLE_KEYS = {"controls", "grid", "weakest"}

# A sized record adds the strongest setting and the sizer's own table
RECORD_TABLES = {"strongest", "sizer"}
CONTROLS = {"vwell": "V", "ibias_p": "A"}
TRANSISTOR_KEYS = {"w": "m", "l": "m", "ng": "int"}
CAPACITOR_KEYS = {"w": "m", "l": "m"}
TRANSISTORS = ("M1", "M2", "M3", "M4", "M6", "M8")

# Each tail repeats the fingers of its diode-connected reference, ratio
# times over, so a record holds the reference and the ratio only.
MIRRORS = {"M5": ("M6", "pmos_ratio"), "M7": ("M8", "nmos_ratio")}
CAPACITORS = ("C1", "C2")
OPTIONAL_CAPACITORS = ("C3",)
TOPOLOGIES = ("coupled",)
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*$")

# ---------------------------------------------------------------- kit limits
KIT          = spice.KIT
TECH_FILE    = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
KIT_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
KIT_LENGTH   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
KIT_COUNT    = re.compile(r"^\d+$")
MARGIN       = 1e-9
LAYOUT_GRID  = 5e-9

# The PCells divide w by ng before they apply the minimum width, and the
# models take max(w/ng, wmin), so the width limits bound the width per finger.
# The LV PMOS PCell reads the pmos_ entries, although the json names its model pmos.
KIT_ENTRIES = {
    "nmos": {"w": ("nmos_minW", "nmos_maxW"), "l": ("nmos_minL", "nmos_maxL"), "ng": (None, "nmos_maxNG")},
    "pmos": {"w": ("pmos_minW", "pmos_maxW"), "l": ("pmos_minL", "pmos_maxL"), "ng": (None, "pmos_maxNG")},
    "cmim": {"w": ("cmim_minLW", "cmim_maxLW"), "l": ("cmim_minLW", "cmim_maxLW")},
}
DEVICE_KINDS = {
    "M1": "nmos", "M2": "nmos",
    "M3": "pmos", "M4": "pmos", "M5": "pmos", "M6": "pmos",
    "M7": "nmos", "M8": "nmos",
    "C1": "cmim", "C2": "cmim", "C3": "cmim",
}


class FamilyError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    w: float
    l: float
    ng: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Block:
    name: str
    topology: str
    supply: float
    centre: float
    tank_inductor: float
    choke_inductor: float
    inductor_q: float
    dc_resistance: float
    coupling_capacitor: float
    pmos_ratio: int
    nmos_ratio: int
    ibias_n: float
    controls: dict
    grid: dict
    weakest: dict
    strongest: dict = None
    transistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Limit:
    least: float
    greatest: float
    entries: str


# ---------------------------------------------------------------- values
def parse_quantity(text, unit, where):
    if unit == "":
        if isinstance(text, bool) or not isinstance(text, (int, float)):
            raise FamilyError(f"{where}: expected a plain number, got {text!r}")
        value = float(text)
    elif unit == "int":
        if isinstance(text, bool) or not isinstance(text, int):
            raise FamilyError(f"{where}: expected a whole number, got {text!r}")
        value = text
    elif unit == "text":
        if not isinstance(text, str):
            raise FamilyError(f"{where}: expected text, got {text!r}")
        value = text
    else:
        if not isinstance(text, str):
            raise FamilyError(f"{where}: expected a value with the unit {unit}, got {text!r}")
        match = NUMBER.match(text)
        if not match:
            raise FamilyError(f"{where}: cannot read {text!r} as a number with a unit")
        number, spelled = float(match.group(1)), match.group(2)
        value = number * unit_scale(spelled, unit, where)
    if isinstance(value, float) and not math.isfinite(value):
        raise FamilyError(f"{where}: {text!r} is not finite")
    return value


def unit_scale(spelled, unit, where):
    if "/" in unit:
        numerator, denominator = unit.split("/")
        parts = spelled.split("/")
        if len(parts) != 2:
            raise FamilyError(f"{where}: unit {spelled!r} is not {unit}")
        return unit_scale(parts[0], numerator, where) / unit_scale(parts[1], denominator, where)
    if not spelled.endswith(unit):
        raise FamilyError(f"{where}: unit {spelled!r} is not {unit}")
    prefix = spelled[: len(spelled) - len(unit)]
    if prefix not in PREFIXES:
        raise FamilyError(f"{where}: unit {spelled!r} is not {unit}")
    return PREFIXES[prefix]


# ---------------------------------------------------------------- kit
def tech_file():
    try:
        return spice.kit_folder() / TECH_FILE
    except spice.SpiceError as error:
        raise FamilyError(str(error)) from error


def kit_value(entries, name, path, count):
    if name not in entries:
        raise FamilyError(f"{path}: techParams.{name}: missing entry")
    text = entries[name]
    if count:
        if not isinstance(text, str) or not KIT_COUNT.match(text):
            raise FamilyError(f"{path}: techParams.{name}: cannot read {text!r} as a whole number")
        return int(text)
    match = KIT_LENGTH.match(text) if isinstance(text, str) else None
    if not match:
        raise FamilyError(f"{path}: techParams.{name}: cannot read {text!r} as a length such as 0.13u")
    return float(match.group(1)) * KIT_PREFIXES[match.group(2)]


def kit_limits():
    """Least and greatest W, L and ng of each device kind, as the kit's PCells declare them."""
    path = tech_file()
    if not path.is_file():
        raise FamilyError(f"{path}: the kit's technology file is missing (set PDK_ROOT)")
    status = path.stat()
    return copy.deepcopy(read_kit_limits(str(path), status.st_mtime_ns, status.st_size))


@functools.lru_cache(maxsize=8)
def read_kit_limits(name, modified, size):
    """kit_limits of one version of the technology file, read once."""
    path = Path(name)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FamilyError(f"{path}: cannot parse JSON ({error})") from error
    entries = data.get("techParams") if isinstance(data, dict) else None
    if not isinstance(entries, dict):
        raise FamilyError(f"{path}: techParams: missing section")

    limits = {}
    for kind, keys in KIT_ENTRIES.items():
        limits[kind] = {}
        for key, (least_name, greatest_name) in keys.items():
            count = key == "ng"

            # The kit states no least ng, and one finger is the least a transistor has
            least = 1 if least_name is None else kit_value(entries, least_name, path, count)
            greatest = kit_value(entries, greatest_name, path, count)
            names = ", ".join(name for name in (least_name, greatest_name) if name)
            if not 0 < least <= greatest:
                raise FamilyError(f"{path}: techParams.{names}: {least!r} to {greatest!r} is not a range")
            limits[kind][key] = Limit(least, greatest, names)
    return limits


def shown(value, key):
    return f"{value}" if key == "ng" else f"{value * 1e6:.9g} um"


def check_limits(values, limits, where):
    for key in ("ng", "l", "w"):
        if key not in values:
            continue
        limit = limits[key]
        value = values[key]
        label = shown(value, key)
        if key == "w" and "ng" in values:
            value = values["w"] / values["ng"]
            label = f"width per finger (w/ng) {shown(value, key)}"

        # A value written exactly on a limit can differ from it in the last bit
        if not limit.least * (1 - MARGIN) <= value <= limit.greatest * (1 + MARGIN):
            raise FamilyError(f"{where}.{key}: {label} lies outside the kit's range "
                              f"{shown(limit.least, key)} to {shown(limit.greatest, key)} ({limit.entries})")

        # The PCell snaps each finger to the layout grid, so a finger off it
        # would draw a device narrower than the netlist states.
        if key != "ng":
            steps = value / LAYOUT_GRID
            if abs(steps - round(steps)) > 1e-6:
                raise FamilyError(f"{where}.{key}: {label} is not on the {LAYOUT_GRID * 1e9:g} nm layout grid")


# ---------------------------------------------------------------- tables
def read_device(table, keys, where):
    if not isinstance(table, dict):
        raise FamilyError(f"{where}: expected a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise FamilyError(f"{where}.{unknown[0]}: unknown key")
    values = {}
    for key, unit in keys.items():
        if key not in table:
            raise FamilyError(f"{where}.{key}: missing key")
        values[key] = parse_quantity(table[key], unit, f"{where}.{key}")
        if values[key] <= 0:
            raise FamilyError(f"{where}.{key}: must be positive, got {table[key]!r}")
    return values


def read_controls(table, where, listed):
    if not isinstance(table, dict):
        raise FamilyError(f"{where}: expected a table")
    unknown = sorted(set(table) - set(CONTROLS))
    if unknown:
        raise FamilyError(f"{where}.{unknown[0]}: unknown key")
    values = {}
    for control, unit in CONTROLS.items():
        if control not in table:
            raise FamilyError(f"{where}.{control}: missing key")
        entry = table[control]
        if listed:
            if not isinstance(entry, list) or not entry:
                raise FamilyError(f"{where}.{control}: expected a list of values in {unit}")
            values[control] = [parse_quantity(item, unit, f"{where}.{control}") for item in entry]
        else:
            values[control] = parse_quantity(entry, unit, f"{where}.{control}")
    return values


def read_block(name, table, source, limits):
    where = f"{source}: {name}"
    if not isinstance(table, dict):
        raise FamilyError(f"{where}: expected a table")
    devices = set(TRANSISTORS) | set(CAPACITORS) | set(OPTIONAL_CAPACITORS)
    for tail, (reference, ratio) in MIRRORS.items():
        if tail in table:
            raise FamilyError(f"{where}.{tail}: the tail is not written, it is {ratio} times {reference}")
    unknown = sorted(set(table) - set(BLOCK_KEYS) - TABLE_KEYS - RECORD_TABLES - devices)
    if unknown:
        raise FamilyError(f"{where}.{unknown[0]}: unknown key")
    missing = [key for key in list(BLOCK_KEYS) + sorted(TABLE_KEYS) + list(TRANSISTORS) + list(CAPACITORS)
               if key not in table]
    references = {reference: tail for tail, (reference, _) in MIRRORS.items()}
    if missing and missing[0] in references:
        raise FamilyError(f"{where}.{missing[0]}: missing key, the diode-connected reference of the tail "
                          f"{references[missing[0]]}")
    if missing:
        raise FamilyError(f"{where}.{missing[0]}: missing key")

    values = {key: parse_quantity(table[key], unit, f"{where}.{key}") for key, unit in BLOCK_KEYS.items()}
    if values["topology"] not in TOPOLOGIES:
        raise FamilyError(f"{where}.topology: unknown topology {values['topology']!r}")
    for key, unit in BLOCK_KEYS.items():
        if unit not in ("text",) and values[key] <= 0:
            raise FamilyError(f"{where}.{key}: must be positive, got {table[key]!r}")

    controls = read_controls(table["controls"], f"{where}.controls", listed=True)
    grid = read_controls(table["grid"], f"{where}.grid", listed=True)
    weakest = read_controls(table["weakest"], f"{where}.weakest", listed=False)
    strongest = None
    if "strongest" in table:
        strongest = read_controls(table["strongest"], f"{where}.strongest", listed=False)

    # The well stays inside the rails and the reference current is positive
    for control, span in controls.items():
        if len(span) != 2 or not span[0] < span[1]:
            raise FamilyError(f"{where}.controls.{control}: expected [low, high] with low under high, got "
                              f"{table['controls'][control]}")
        if control == "vwell" and not 0.0 <= span[0] < span[1] <= values["supply"]:
            raise FamilyError(f"{where}.controls.vwell: expected [low, high] inside 0 V to the supply")
        if control == "ibias_p" and not span[0] > 0:
            raise FamilyError(f"{where}.controls.ibias_p: the reference current must be positive")
        points = [("grid", point) for point in grid[control]] + [("weakest", weakest[control])]
        if strongest is not None:
            points.append(("strongest", strongest[control]))
        for table_name, point in points:
            if not span[0] - 1e-12 * abs(span[1]) <= point <= span[1] * (1 + 1e-12):
                raise FamilyError(f"{where}.{table_name}.{control}: {point} {CONTROLS[control]} lies outside "
                                  f"the control range")
        if len(set(grid[control])) != len(grid[control]):
            raise FamilyError(f"{where}.grid.{control}: a grid point is repeated")

    devices = {}
    for device in TRANSISTORS + CAPACITORS + OPTIONAL_CAPACITORS:
        if device not in table:
            continue
        keys = TRANSISTOR_KEYS if device in TRANSISTORS else CAPACITOR_KEYS
        devices[device] = read_device(table[device], keys, f"{where}.{device}")
        check_limits(devices[device], limits[DEVICE_KINDS[device]], f"{where}.{device}")
    transistors = {device: Transistor(device, **devices[device]) for device in TRANSISTORS}
    for tail, (reference, ratio) in MIRRORS.items():
        transistors[tail] = mirrored(tail, transistors[reference], values[ratio], limits, f"{where}.{ratio}")
    transistors = {name: transistors[name] for name in sorted(transistors)}
    capacitors = {device: Capacitor(device, **devices[device])
                  for device in CAPACITORS + OPTIONAL_CAPACITORS if device in devices}

    return Block(name=name, controls=controls, grid=grid, weakest=weakest, strongest=strongest,
                 transistors=transistors, capacitors=capacitors, **values)


def mirrored(name, reference, ratio, limits, where):
    """The tail of a mirror: the reference's fingers repeated ratio times."""
    tail = Transistor(name, round(reference.w * ratio, 12), reference.l, reference.ng * ratio)
    kind = limits[DEVICE_KINDS[name]]["ng"]
    if tail.ng > kind.greatest:
        raise FamilyError(f"{where}: {ratio} times the {reference.ng} fingers of {reference.name} gives {name} "
                          f"{tail.ng} fingers, past the kit's {kind.greatest} ({kind.entries})")
    return tail


# ---------------------------------------------------------------- file
def load(path):
    path = Path(path)
    if not path.is_file():
        raise FamilyError(f"{path}: no such family file")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise FamilyError(f"{path}: cannot parse TOML ({error})") from error
    if not data:
        raise FamilyError(f"{path}: holds no block")
    limits = kit_limits()
    return {name: read_block(name, table, path, limits) for name, table in data.items()}


def block(path, name):
    blocks = load(path)
    if name not in blocks:
        raise FamilyError(f"{path}: {name}: missing block")
    return blocks[name]
