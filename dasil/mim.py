# ------------------------------------------------------------------------
# mim.py
# Area and perimeter capacitance of cap_cmim
# ------------------------------------------------------------------------
import ast
import functools
import json
import math
import operator
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

from dasil import family, netlist, spice

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "coupled_vco_8g7.limits.toml"
FOLDER    = "build/tables"

MODELS         = Path("libs.tech/ngspice/models")
CORNER_LIBRARY = "cornerCAP.lib"

DEVICE      = "cap_cmim"
CORNERS     = ("cap_typ", "cap_bcs", "cap_wcs")
TYPICAL     = "cap_typ"
TEMPERATURE = 27
# The model puts 55 mOhm in series with the plate and holds no inductance,
# so 100 MHz is far below any resonance and Im(Y)/w is the capacitance.
FREQUENCY   = 100e6
# The 5 um x 20 um plate has the area of the 10 um square and a longer
# perimeter, so the fit can tell the two terms apart.
SIZES = ((5e-6, 5e-6), (10e-6, 10e-6), (20e-6, 20e-6), (5e-6, 20e-6))

OUTPUT = "admittance.raw"
RESULT = "cap_cmim.json"
KEYS   = ("Ca", "Cp", "kit_Ca", "kit_Cp", "deviation_Ca", "deviation_Cp", "residual",
          "relative_residual", "frequency", "temperature")
UNITS  = {"Ca": "F/m2", "Cp": "F/m", "kit_Ca": "F/m2", "kit_Cp": "F/m", "deviation_Ca": "ratio",
          "deviation_Cp": "ratio", "residual": "F", "relative_residual": "ratio", "frequency": "Hz",
          "temperature": "C", "sizes": "m", "capacitances": "F"}

# Largest departure of a fitted value from the kit's stated one that load
# accepts. The corners lie 10% apart, so a swapped corner is refused.
AGREEMENT = 0.01

UM  = 1e-6
UM2 = 1e-12


class MimError(ValueError):
    pass


# ---------------------------------------------------------------- SPICE numbers
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?(?![\w.])")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


def evaluate(text, names=None, where="expression"):
    """Value of a SPICE parameter expression of numbers, names and + - * / **."""
    names = names or {}
    source = str(text).strip().strip("{}'\"").strip().lower()
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)),
                        source)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise MimError(f"{where}: cannot parse '{text}'") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MimError(f"{where}: '{text}' uses {node.id}, which is not defined there")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            except ZeroDivisionError as error:
                raise MimError(f"{where}: '{text}' divides by zero") from error
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        raise MimError(f"{where}: cannot evaluate '{text}'")

    result = value(tree)
    if not math.isfinite(result):
        raise MimError(f"{where}: '{text}' is not finite")
    return result


def assignments(text):
    """name = value pairs of a .param line, .model card or instance line."""
    return {name.lower(): value for name, value in
            re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s()]+)", text)}


# ---------------------------------------------------------------- kit model files
def models_folder():
    return spice.pdk_root() / spice.KIT / MODELS


def logical_lines(path):
    """(line number, text) of a SPICE file with comments dropped and + lines joined."""
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path}: no such model file")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MimError(f"{path}:{number}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def corner_sections(path):
    """Lines of every .LIB section of a corner library, by lower-case name."""
    sections = {}
    current = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib":
            if len(words) != 2:
                raise MimError(f"{path}:{number}: unparsed .LIB line '{line}'")
            current = words[1].lower()
            sections[current] = []
        elif keyword == ".endl":
            current = None
        elif current is not None:
            sections[current].append((number, line))
    if not sections:
        raise MimError(f"{path}: holds no .LIB section")
    return sections


def corner_parameters(corner, models=None):
    """Parameters that a cornerCAP.lib section sets, and the files that it includes."""
    models = Path(models) if models else models_folder()
    path = models / CORNER_LIBRARY
    sections = corner_sections(path)
    if corner not in sections:
        raise MimError(f"{path}: has no section {corner} (known: {', '.join(sections)})")
    parameters = {}
    includes = []
    for number, line in sections[corner]:
        keyword = line.split()[0].lower()
        where = f"{path}:{number}"
        if keyword == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+?)\s*", line, re.IGNORECASE)
            if not match:
                raise MimError(f"{where}: unparsed .param line '{line}'")
            parameters[match.group(1).lower()] = evaluate(match.group(2), parameters, where)
        elif keyword == ".include":
            includes.append(models / line.split(None, 1)[1].strip().strip("'\""))
        else:
            raise MimError(f"{where}: unparsed line in {corner} '{line}'")
    return parameters, includes


@dataclass(frozen=True)
class KitModel:
    path: Path
    subcircuit: dict
    instances: tuple
    model: dict


def read_model(path):
    """cap_cmim subcircuit of one model file and the .model card that it uses."""
    lines = logical_lines(path)
    found, inside = False, False
    subcircuit, instances, cards = {}, [], {}
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == DEVICE:
            found, inside = True, True
            subcircuit.update(assignments(" ".join(words[2:])))
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            if keyword == ".param":
                found = assignments(line[len(".param"):])
                if not found:
                    raise MimError(f"{path}:{number}: unparsed .param line '{line}'")
                subcircuit.update(found)
            elif keyword.startswith("c"):
                instances.append((number, words))
        elif keyword == ".model":
            match = re.fullmatch(r"\.model\s+(\w+)\s+(\w+)\s*\((.*)\)\s*", line, re.IGNORECASE)
            if not match:
                raise MimError(f"{path}:{number}: unparsed .model card '{line}'")
            cards[match.group(1).lower()] = (match.group(2).lower(), assignments(match.group(3)))
    if not found:
        raise MimError(f"{path}: has no subcircuit {DEVICE}")
    if not instances:
        raise MimError(f"{path}: {DEVICE} holds no capacitor")

    # The .if and .else branches hold one capacitor each, alike but for ic.
    forms = set()
    for number, words in instances:
        if len(words) < 4:
            raise MimError(f"{path}:{number}: unparsed capacitor line '{' '.join(words)}'")
        given = assignments(" ".join(words[4:]))
        given.pop("ic", None)
        forms.add((words[3].lower(), tuple(sorted(given.items()))))
    if len(forms) != 1:
        raise MimError(f"{path}: the capacitors of {DEVICE} differ in more than their initial condition")
    name, given = forms.pop()
    if name not in cards:
        raise MimError(f"{path}: {DEVICE} uses the model {name}, which the file does not define")
    kind, model = cards[name]
    if kind != "c":
        raise MimError(f"{path}: the model {name} is of type {kind}, not a capacitor")
    return KitModel(Path(path), subcircuit, dict(given), model)


@dataclass(frozen=True)
class KitValues:
    corner: str
    area: float
    perimeter: float
    source: str


def kit_capacitance(model, parameters, width, length, temperature=TEMPERATURE):
    """Capacitance of one plate by the semiconductor capacitor equation of ngspice."""
    names = dict(parameters)
    for key, text in model.subcircuit.items():
        if key not in ("w", "l"):
            names[key] = evaluate(text, names, f"{model.path}: {DEVICE} {key}")
    names.update(w=width, l=length)
    where = f"{model.path}: {DEVICE}"
    for key in ("w", "l"):
        if key not in model.instances:
            raise MimError(f"{where}: the capacitor is given no {key}")
    unknown = set(model.instances) - {"w", "l", "scale", "m"}
    if unknown:
        raise MimError(f"{where}: the capacitor sets {', '.join(sorted(unknown))}, which are not read here")
    card = {key: evaluate(text, parameters, f"{where} model {key}") for key, text in model.model.items()}
    if "cap" in card:
        raise MimError(f"{where}: the model states a fixed capacitance, not one per area")
    for key in ("cj", "cjsw"):
        if key not in card:
            raise MimError(f"{where}: the model lacks {key.upper()}")
    plate_width = evaluate(model.instances["w"], names, where) - card.get("narrow", 0.0)
    plate_length = evaluate(model.instances["l"], names, where) - card.get("short", 0.0)
    scale = evaluate(model.instances.get("scale", "1"), names, where)
    multiplier = evaluate(model.instances.get("m", "1"), names, where)
    rise = temperature - card.get("tnom", 27.0)
    factor = 1 + card.get("tc1", 0.0) * rise + card.get("tc2", 0.0) * rise ** 2
    plate = card["cj"] * plate_width * plate_length + 2 * card["cjsw"] * (plate_width + plate_length)
    return plate * factor * scale * multiplier


def kit_values(corner, models=None):
    """Area and perimeter capacitance that the kit's model files state for one corner."""
    check_corner(corner)
    parameters, includes = corner_parameters(corner, models)
    found = []
    for path in includes:
        try:
            found.append(read_model(path))
        except MimError as error:
            if "has no subcircuit" not in str(error):
                raise
    if len(found) != 1:
        raise MimError(f"{corner}: {len(found)} of the files that cornerCAP.lib includes define {DEVICE}")
    model = found[0]
    stated = np.array([kit_capacitance(model, parameters, width, length) for width, length in SIZES])
    area, perimeter, residuals = fit(SIZES, stated)
    # A NARROW or SHORT on the model card would add terms that the fit has no column for.
    if np.max(np.abs(residuals / stated)) > 1e-9:
        raise MimError(f"{model.path}: the kit's {DEVICE} is not a sum of area and perimeter terms")
    if area <= 0 or perimeter == 0:
        raise MimError(f"{model.path}: the kit states Ca = {area:.4g} F/m2 and Cp = {perimeter:.4g} F/m")
    return KitValues(corner, area, perimeter, str(model.path))


# ---------------------------------------------------------------- size limits
@dataclass(frozen=True)
class PlateLimits:
    min_side: float
    max_side: float
    min_area: float
    max_area: float
    source: str


def size_limits():
    """Side limits of the cmim PCell, as the family reader has them, and area limits MIM.f and MIM.g."""
    try:
        sides = family.kit_limits()["cmim"]["w"]
    except family.FamilyError as error:
        raise MimError(str(error)) from error
    path = family.tech_file()
    try:
        parameters = json.loads(path.read_text())["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MimError(f"{path}: holds no readable techParams") from error
    values = {}
    for key in ("Mim_f", "Mim_g"):
        if key not in parameters:
            raise MimError(f"{path}: techParams lacks {key}")
        values[key] = evaluate(parameters[key], where=f"{path}: {key}")
    # Mim_f and Mim_g are areas in um2, as the layout rules state them.
    limits = PlateLimits(sides.least, sides.greatest, values["Mim_f"] * UM2, values["Mim_g"] * UM2, str(path))
    if not 0 < limits.min_side < limits.max_side or not 0 < limits.min_area < limits.max_area:
        raise MimError(f"{path}: the cmim limits are not in order ({limits})")
    return limits


def check_plate(width, length, limits=None):
    limits = limits or size_limits()
    for name, value in (("w", width), ("l", length)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise MimError(f"{DEVICE} {name} = {value!r} is not a positive length")
    # The family reader's rounding margin lets a plate drawn exactly at a limit pass.
    margin = 1 + family.MARGIN
    for name, value in (("w", width), ("l", length)):
        if value * margin < limits.min_side:
            raise MimError(f"{DEVICE} {name} = {value / UM:.6g} um is below the cmim PCell's "
                           f"minimum {limits.min_side / UM:.6g} um ({limits.source})")
        if value > limits.max_side * margin:
            raise MimError(f"{DEVICE} {name} = {value / UM:.6g} um is above the cmim PCell's "
                           f"maximum {limits.max_side / UM:.6g} um ({limits.source})")
    area = width * length
    if area * margin < limits.min_area:
        raise MimError(f"{DEVICE} {width / UM:.6g} um x {length / UM:.6g} um: the area {area / UM2:.6g} um2 "
                       f"is below MIM.f, {limits.min_area / UM2:.6g} um2 ({limits.source})")
    if area > limits.max_area * margin:
        raise MimError(f"{DEVICE} {width / UM:.6g} um x {length / UM:.6g} um: the area {area / UM2:.6g} um2 "
                       f"is above MIM.g, {limits.max_area / UM2:.6g} um2 ({limits.source})")


# ---------------------------------------------------------------- corners
def check_corner(corner):
    if corner not in CORNERS:
        raise MimError(f"{corner}: not a cap_cmim corner of cornerCAP.lib that is run here "
                       f"(known: {', '.join(CORNERS)})")


def corner_for(name, limits=LIMITS):
    """Cap corner of a corner of the specification, from its cap key (cap_typ without one)."""
    path = Path(limits)
    if not path.is_file():
        raise MimError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MimError(f"{path}: cannot parse ({error})") from error
    corners = {entry.get("name"): entry for entry in data.get("corner", []) if isinstance(entry, dict)}
    if name not in corners:
        raise MimError(f"{name}: the specification has no such corner (known: {', '.join(map(str, corners))})")
    cap = corners[name].get("cap")
    corner = TYPICAL if cap is None else f"cap_{cap}"
    check_corner(corner)
    return corner


# ---------------------------------------------------------------- decks
def deck(corner, width, length, frequency=FREQUENCY):
    check_corner(corner)
    template = netlist.environment().get_template("tables_cmim.sp.j2")
    return template.render(corner=corner, temperature=TEMPERATURE, width=width, length=length,
                           frequency=frequency, output=OUTPUT, si=netlist.si, um=netlist.um)


def run_folder(folder, corner, width, length):
    return Path(folder) / "runs" / f"{corner}_w{width * 1e9:.0f}n_l{length * 1e9:.0f}n"


def plate_job(folder, corner, width, length, limits=None):
    check_plate(width, length, limits)
    return spice.Job(run_folder(folder, corner, width, length), deck(corner, width, length), (OUTPUT,))


def read_capacitance(path, frequency=FREQUENCY):
    """Im(Y)/w of one plate from its raw file."""
    plots = spice.read_raw(path)
    if len(plots) != 1:
        raise MimError(f"{path}: holds {len(plots)} plots, not one")
    plot = plots[0]
    for name in ("frequency", "conductance", "susceptance"):
        if name not in plot:
            raise MimError(f"{path}: lacks the vector {name}")
        if len(plot[name]) != 1:
            raise MimError(f"{path}: {name} holds {len(plot[name])} points, not one")
    at = float(plot["frequency"][0])
    if not math.isclose(at, frequency, rel_tol=1e-9):
        raise MimError(f"{path}: the run is at {at:.6g} Hz, not {frequency:.6g} Hz")
    susceptance = float(plot["susceptance"][0])
    if not math.isfinite(susceptance) or susceptance <= 0:
        raise MimError(f"{path}: the susceptance {susceptance!r} S is not that of a capacitor")
    return susceptance / (2 * math.pi * at)


# ---------------------------------------------------------------- fit
def fit(sizes, capacitances):
    """Least-squares Ca (F/m2) and Cp (F/m) of C = Ca * area + Cp * perimeter, and the residuals."""
    sizes = np.asarray(sizes, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if sizes.ndim != 2 or sizes.shape[1] != 2 or len(sizes) != len(capacitances):
        raise MimError(f"{len(capacitances)} capacitances for {len(sizes)} plates")
    if len(sizes) < 3:
        raise MimError(f"{len(sizes)} plates leave no residual for a fit of two terms")
    widths, lengths = sizes.T
    # Columns in um2 and um keep the matrix well conditioned.
    design = np.column_stack([widths * lengths / UM2, 2 * (widths + lengths) / UM])
    if np.linalg.matrix_rank(design) < 2:
        raise MimError("the plates cannot tell the area term from the perimeter term")
    solution, _, _, _ = scipy.linalg.lstsq(design, capacitances)
    residuals = capacitances - design @ solution
    return float(solution[0] / UM2), float(solution[1] / UM), residuals


# ---------------------------------------------------------------- build
def build(folder, processes=None):
    """Run every plate at every corner, fit Ca and Cp and write FOLDER/cap_cmim.json."""
    folder = Path(folder)
    limits = size_limits()
    job_list = [plate_job(folder, corner, width, length, limits) for corner in CORNERS for width, length in SIZES]
    results = spice.run_all(job_list, processes)
    measured = iter(read_capacitance(paths[0]) for paths in results)
    corners = {}
    for corner in CORNERS:
        capacitances = np.array([next(measured) for _ in SIZES])
        area, perimeter, residuals = fit(SIZES, capacitances)
        kit = kit_values(corner)
        corners[corner] = {
            "Ca":                area,
            "Cp":                perimeter,
            "kit_Ca":            kit.area,
            "kit_Cp":            kit.perimeter,
            "deviation_Ca":      area / kit.area - 1,
            "deviation_Cp":      perimeter / kit.perimeter - 1,
            "residual":          float(np.max(np.abs(residuals))),
            "relative_residual": float(np.max(np.abs(residuals / capacitances))),
            "frequency":         FREQUENCY,
            "temperature":       TEMPERATURE,
            "sizes":             [[width, length] for width, length in SIZES],
            "capacitances":      capacitances.tolist(),
        }
    data = {"device": DEVICE, "units": UNITS, "models": kit.source,
            "limits": {"min_side": limits.min_side, "max_side": limits.max_side, "min_area": limits.min_area,
                       "max_area": limits.max_area, "source": limits.source},
            "corners": corners}
    path = folder / RESULT
    path.write_text(json.dumps(data, indent=2) + "\n")
    load(folder)
    return path


# ---------------------------------------------------------------- lookup
def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load(folder=FOLDER, models=None):
    """Per-corner entries of FOLDER/cap_cmim.json, checked against the kit's stated values."""
    path = Path(folder) / RESULT
    if not path.is_file():
        raise MimError(f"{path}: no such file (run dasil.mim.build)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MimError(f"{path}: not readable JSON ({error})") from error
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise MimError(f"{path}: holds no corners")
    for corner in CORNERS:
        entry = corners.get(corner)
        if not isinstance(entry, dict):
            raise MimError(f"{path}: lacks the corner {corner}")
        for key in KEYS:
            if key not in entry:
                raise MimError(f"{path}: {corner} lacks {key}")
            if not finite(entry[key]):
                raise MimError(f"{path}: {corner} {key} = {entry[key]!r} is not a finite number")
        sizes = entry.get("sizes")
        if not isinstance(sizes, list) or len(sizes) < 3 or not all(
                isinstance(size, list) and len(size) == 2 and all(finite(side) and side > 0 for side in size)
                for size in sizes):
            raise MimError(f"{path}: {corner} sizes are missing or not pairs of positive lengths")

        # Kit values
        kit = kit_values(corner, models)
        for key, stated in (("Ca", kit.area), ("Cp", kit.perimeter)):
            if not math.isclose(entry[f"kit_{key}"], stated, rel_tol=1e-9):
                raise MimError(f"{path}: {corner} kit_{key} = {entry[f'kit_{key}']:.6g} differs from the "
                               f"{stated:.6g} that {kit.source} states now (rebuild)")
            if abs(entry[key] / stated - 1) > AGREEMENT:
                raise MimError(f"{path}: {corner} {key} = {entry[key]:.6g} departs from the kit's {stated:.6g} "
                               f"by more than {AGREEMENT:.0%}")
    return {corner: corners[corner] for corner in CORNERS}


@functools.lru_cache(maxsize=8)
def load_stamped(folder, stamp):
    return load(folder)


def load_once(folder=FOLDER):
    """load, read again only where the file has changed since."""
    path = Path(folder) / RESULT
    if not path.is_file():
        return load(folder)
    status = path.stat()
    return load_stamped(str(path.resolve().parent), (status.st_mtime_ns, status.st_size))


def capacitance(w, l, corner, folder=FOLDER):
    """Ca * w * l + Cp * 2 * (w + l) of one plate at a cap corner, in F."""
    check_corner(corner)
    check_plate(w, l)
    entry = load_once(folder)[corner]
    return entry["Ca"] * w * l + entry["Cp"] * 2 * (w + l)
