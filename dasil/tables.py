# ------------------------------------------------------------------------
# tables.py
# gm/ID and capacitance tables of the kit's devices
# ------------------------------------------------------------------------
import json
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io
from pygmid import Lookup
from scipy.interpolate import RegularGridInterpolator
from scipy.ndimage import map_coordinates

from dasil import mim, spice
from dasil.netlist import environment, si, um

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "coupled_vco_8g7.limits.toml"

# ---------------------------------------------------------------- grid
# One reference device per type: 2 fingers of 2 um. Every table is divided
# by its width, so it holds per metre of gate width.
REFERENCE_FINGER_WIDTH = 2e-6
REFERENCE_FINGERS      = 2

LENGTHS      = (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.45e-6, 0.7e-6, 1.0e-6)
VGS_STEP     = 0.025
VDS_STEP     = 0.05
# The tank swing takes the pairs past the 1.0 V supply, so VGS and VDS run
# to 2.0 V, past the 1.65 V gate-stress limit of the specification, and a
# sizing that swings that far gets a figure that the gate-stress budget
# rejects rather than no figure at all. A pair near
# cut-off swings its gate past its source, so VGS starts below zero. PSP
# reports a reversed device (drain below source) in its own swapped frame,
# so VDS starts at zero and a reversed point is never read from a table.
VOLTAGE_STOP = 2.0
VGS_START    = -0.25
VDS_START    = 0.0
# The NMOS tail lifts nsrc about 0.2 V at DC and more under the swing.
VSB_POINTS   = {
    "sg13_lv_nmos": tuple(round(0.1 * step, 3) for step in range(7)),
    "sg13_lv_pmos": tuple(round(-0.4 + 0.1 * step, 3) for step in range(11)),
}
SIGN = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}

CORNERS      = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES = (-40, 27, 85)

# ---------------------------------------------------------------- quantities
# Table name: PSP operating-point values summed into it. The intrinsic
# values of PSP leave out the overlap and junction capacitances, which an
# .ac run of the device sees, so they are added here.
QUANTITIES = {
    "ID":  ("ids",),
    "GM":  ("gm",),
    "GMB": ("gmb",),
    "GDS": ("gds",),
    "VT":  ("vth",),
    "CGG": ("cgg", "cgsol", "cgdol"),
    "CGS": ("cgs", "cgsol"),
    "CGD": ("cgd", "cgdol"),
    "CDG": ("cdg", "cgdol"),
    "CDD": ("cdd", "cgdol", "cjd"),
    "CDB": ("cdb", "cjd"),
    "CSB": ("csb", "cjs"),
    "OVS": ("cgsol",),
    "OVD": ("cgdol",),
    "CJD": ("cjd",),
    "CJS": ("cjs",),
    "STH": ("sid",),
    "SFL": ("sfl",),
}
# The same parts of the companion device of twice the fingers
COMPANION = {"OVS4": "cgsol", "OVD4": "cgdol", "CJD4": "cjd", "CJS4": "cjs"}
# Finger-dependent parts of each capacitance: (reference part, companion part)
FINGER_PARTS = {
    "CGG": (("OVS", "OVS4"), ("OVD", "OVD4")),
    "CGS": (("OVS", "OVS4"),),
    "CGD": (("OVD", "OVD4"),),
    "CDG": (("OVD", "OVD4"),),
    "CDD": (("OVD", "OVD4"), ("CJD", "CJD4")),
    "CDB": (("CJD", "CJD4"),),
    "CSB": (("CJS", "CJS4"),),
    "OVS": (("OVS", "OVS4"),),
    "OVD": (("OVD", "OVD4"),),
    "CJD": (("CJD", "CJD4"),),
    "CJS": (("CJS", "CJS4"),),
}
# PSP reports ids and vth of both types in the sense of normal operation,
# so a PMOS table reads like an NMOS one, and ID turns negative where the
# drain passes the source.
SAVED = sorted({name for parts in QUANTITIES.values() for name in parts})
STORED = tuple(QUANTITIES) + tuple(COMPANION)
AXES = ("L", "VGS", "VDS", "VSB")
KELVIN = 273.15


class TableError(ValueError):
    pass


# ---------------------------------------------------------------- grid helpers
def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return np.round(start + np.arange(count + 1) * step, 9)


def vgs_points():
    return steps(VGS_START, VOLTAGE_STOP, VGS_STEP)


def vds_points():
    return steps(VDS_START, VOLTAGE_STOP, VDS_STEP)


def reference_width():
    return REFERENCE_FINGER_WIDTH * REFERENCE_FINGERS


def check_device(device):
    if device not in VSB_POINTS:
        raise TableError(f"{device}: no table is built for this device (known: {', '.join(VSB_POINTS)})")


def check_corner(corner, temperature):
    if corner not in CORNERS:
        raise TableError(f"{corner}: the kit's cornerMOSlv.lib has no such corner "
                         f"(known: {', '.join(CORNERS)})")
    if temperature not in TEMPERATURES:
        raise TableError(f"{temperature} C: no table is built at this temperature "
                         f"(built: {', '.join(str(value) for value in TEMPERATURES)} C)")


def temperature_name(temperature):
    return f"{temperature}C"


def table_path(folder, device, corner, temperature):
    return Path(folder) / device / f"{corner}_{temperature_name(temperature)}.mat"


def run_folder(folder, device, corner, temperature, length):
    return Path(folder) / "runs" / device / f"{corner}_{temperature_name(temperature)}_l{length * 1e9:.0f}n"


# ---------------------------------------------------------------- decks
def deck(device, corner, temperature, length):
    check_device(device)
    check_corner(corner, temperature)
    template = environment().get_template("tables_sweep.sp.j2")
    return template.render(device=device, corner=corner, temperature=temperature, length=length,
                           width=reference_width(), fingers=REFERENCE_FINGERS, sign=SIGN[device],
                           saved=SAVED, companion=sorted(set(COMPANION.values())), vsb_points=VSB_POINTS[device],
                           vgs_start=VGS_START, vgs_stop=VOLTAGE_STOP, vgs_step=VGS_STEP,
                           vds_start=VDS_START, vds_stop=VOLTAGE_STOP, vds_step=VDS_STEP, si=si, um=um)


def jobs(folder, devices=None, corners=CORNERS, temperatures=TEMPERATURES, lengths=LENGTHS):
    for device in devices or tuple(VSB_POINTS):
        for corner in corners:
            for temperature in temperatures:
                for length in lengths:
                    yield spice.Job(run_folder(folder, device, corner, temperature, length),
                                    deck(device, corner, temperature, length), ("sweep.raw",))


# ---------------------------------------------------------------- parsing
def operating_name(variable):
    """('xm1', 'gm') for '@n.xm1.nsg13_lv_nmos[gm]', however ngspice wraps it."""
    match = re.search(r"@n\.(xm\d)\.\w+\[(\w+)\]", variable)
    return (match.group(1), match.group(2)) if match else variable


def read_sweep(path, device):
    """Arrays [VSB, VGS, VDS] of every saved PSP value from one length's raw file."""
    check_device(device)
    plots = spice.read_raw(path)
    vsb = VSB_POINTS[device]
    if len(plots) != len(vsb):
        raise TableError(f"{path}: holds {len(plots)} sweeps where the grid has {len(vsb)} VSB points")
    vgs, vds = vgs_points(), vds_points()
    sign = SIGN[device]
    expected_g = np.repeat(vgs, len(vds)) * sign
    expected_d = np.tile(vds, len(vgs)) * sign
    columns = [("xm1", name) for name in SAVED] + [("xm2", name) for name in sorted(set(COMPANION.values()))]
    values = {column: np.empty((len(vsb), len(vgs), len(vds))) for column in columns}
    for index, plot in enumerate(plots):
        named = {operating_name(key): array for key, array in plot.items()}
        for column in ("v(g)", "v(d)", "v(b)", *columns):
            if column not in named:
                label = column if isinstance(column, str) else f"{column[1]} of {column[0]}"
                raise TableError(f"{path}: sweep {index + 1} lacks the column {label}")
        points = len(named["v(g)"])
        if points != len(expected_g):
            raise TableError(f"{path}: sweep {index + 1} holds {points} points where the grid has "
                             f"{len(expected_g)} (cut short)")
        if (np.max(np.abs(named["v(g)"] - expected_g)) > 1e-6
                or np.max(np.abs(named["v(d)"] - expected_d)) > 1e-6
                or np.max(np.abs(named["v(b)"] + sign * vsb[index])) > 1e-6):
            raise TableError(f"{path}: sweep {index + 1} does not run over the stated grid")
        for column in columns:
            array = named[column]
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: sweep {index + 1} has a value of {column[1]} of {column[0]} "
                                 f"that is not finite")
            values[column][index] = array.reshape(len(vgs), len(vds))
    return values


def assemble(device, corner, temperature, paths):
    """One pygmid table from the raw files of every length, in LENGTHS order."""
    if len(paths) != len(LENGTHS):
        raise TableError(f"{device} {corner} {temperature} C: {len(paths)} raw files for {len(LENGTHS)} lengths")
    width = reference_width()
    shape = (len(LENGTHS), len(vgs_points()), len(vds_points()), len(VSB_POINTS[device]))
    table = {name: np.empty(shape) for name in STORED}
    for index, path in enumerate(paths):
        values = read_sweep(path, device)
        totals = {name: sum(values[("xm1", part)] for part in parts) / width for name, parts in QUANTITIES.items()}
        totals.update({name: values[("xm2", part)] / (2 * width) for name, part in COMPANION.items()})
        totals["VT"] = totals["VT"] * width
        for name, total in totals.items():
            # [VSB, VGS, VDS] to pygmid's [L, VGS, VDS, VSB]
            table[name][index] = np.moveaxis(total, 0, -1)
    for name in STORED:
        # Single precision keeps seven digits and halves the size of the tables.
        table[name] = table[name].astype(np.float32)
    table.update({
        "L": np.array(LENGTHS), "VGS": vgs_points(), "VDS": vds_points(),
        "VSB": np.array(VSB_POINTS[device]), "W": 1.0, "NFING": REFERENCE_FINGERS,
        "WFING": REFERENCE_FINGER_WIDTH, "TEMP": temperature + KELVIN, "CORNER": corner,
        "INFO": (f"{device} {corner} {temperature} C, PSP operating point per metre of width, "
                 f"reference {REFERENCE_FINGERS} fingers of {REFERENCE_FINGER_WIDTH * 1e6:g} um, "
                 f"companion parts at {2 * REFERENCE_FINGERS} fingers"),
    })
    return table


def write_table(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    scipy.io.savemat(path, {"table": table}, do_compression=False)


# ---------------------------------------------------------------- build
def build(folder="build/tables", processes=None, devices=None, corners=CORNERS, temperatures=TEMPERATURES):
    """Sweep, assemble and write every table and the cap_cmim fit, and return the written paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "manifest.json").unlink(missing_ok=True)
    start = time.monotonic()
    job_list = list(jobs(folder, devices, corners, temperatures))
    results = spice.run_all(job_list, processes)
    by_folder = {job.folder: paths[0] for job, paths in zip(job_list, results)}
    written = []
    for device in devices or tuple(VSB_POINTS):
        for corner in corners:
            for temperature in temperatures:
                paths = [by_folder[run_folder(folder, device, corner, temperature, length)] for length in LENGTHS]
                path = table_path(folder, device, corner, temperature)
                write_table(path, assemble(device, corner, temperature, paths))
                for raw in paths:
                    raw.unlink()
                written.append(path)
    written.append(mim.build(folder, processes))
    manifest = {"seconds": round(time.monotonic() - start, 1), "processes": processes or spice.workers(),
                "runs": len(job_list), "tables": [str(path.relative_to(folder)) for path in written]}
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    print(f"tables: {len(job_list)} sweeps in {manifest['seconds']} s on {manifest['processes']} processes")
    return written


# ---------------------------------------------------------------- fingers
def finger_share(fingers):
    """Weight w of the companion in X(ng) = X(2) + w (X(4) - X(2)).

    The overlap and junction parts per width follow a + b/ng at a fixed
    finger width, because the kit's subcircuit gives the outer source and a
    fringe of one finger to the device as a whole, so two finger counts fix them.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)):
        raise TableError(f"fingers = {fingers!r}: expected a whole number")
    if fingers < REFERENCE_FINGERS or fingers % 2:
        raise TableError(f"fingers = {fingers}: the tables hold even finger counts of "
                         f"{REFERENCE_FINGERS} or more, whose drains share one layout rule")
    return 2 * (1 - REFERENCE_FINGERS / fingers)


# ---------------------------------------------------------------- lookup
class Table:
    """A pygmid lookup of one device, corner and temperature that refuses to extrapolate."""

    def __init__(self, path, device, corner, temperature):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table file (run make tables)")
        try:
            self.lookup = Lookup(str(path))
        except Exception as error:
            raise TableError(f"{path}: cannot read the table ({error})") from error
        self.path, self.device, self.corner, self.temperature = path, device, corner, temperature
        for name in AXES + STORED:
            if name not in self.lookup:
                raise TableError(f"{path}: the table lacks {name}")
        self.axes = {name: np.atleast_1d(self.lookup[name]).astype(float) for name in AXES}
        self.lows = np.array([self.axes[name][0] for name in AXES])
        self.highs = np.array([self.axes[name][-1] for name in AXES])
        self.tolerance = 1e-9 * np.maximum(np.abs(self.lows), np.abs(self.highs))
        self.even = all(np.allclose(np.diff(self.axes[name]), np.diff(self.axes[name])[0], rtol=1e-6, atol=0.0)
                        for name in AXES[1:])
        self.interpolators = {}
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name in STORED:
            data = self.lookup[name]
            if data.shape != shape:
                raise TableError(f"{path}: {name} has the shape {data.shape}, not {shape}")
            if not np.all(np.isfinite(data)):
                raise TableError(f"{path}: {name} holds a value that is not finite")

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.temperature} C)"

    def check(self, quantity, **axes):
        for name, value in axes.items():
            if name not in self.axes:
                raise TableError(f"{self}: {name} is not an axis of the table")
            grid = self.axes[name]
            values = np.atleast_1d(np.asarray(value, dtype=float))
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self}: {quantity} asked at {name} = {value}, which is not finite")
            low, high = values.min(), values.max()
            tolerance = 1e-9 * np.max(np.abs(grid))
            if low < grid[0] - tolerance:
                raise TableError(f"{self}: {quantity} asked at {name} = {low:.6g}, below the table's "
                                 f"lower bound {grid[0]:.6g}")
            if high > grid[-1] + tolerance:
                raise TableError(f"{self}: {quantity} asked at {name} = {high:.6g}, above the table's "
                                 f"upper bound {grid[-1]:.6g}")

    def names(self, quantity):
        names = quantity.upper().split("_")
        if len(names) > 2:
            raise TableError(f"{self}: {quantity} is neither a quantity nor a ratio of two")
        for name in names:
            if name not in STORED and not (len(names) == 2 and name == "W"):
                raise TableError(f"{self}: no quantity {name} in the table")
        return names

    def values(self, quantity, fingers=REFERENCE_FINGERS):
        """Array [L, VGS, VDS, VSB] of a quantity or a ratio, per metre of a device of these fingers."""
        share = finger_share(fingers)
        arrays = []
        for name in self.names(quantity):
            if name == "W":
                arrays.append(1.0)
                continue
            data = self.lookup[name].astype(float)
            if share:
                for reference, companion in FINGER_PARTS.get(name, ()):
                    data = data + share * (self.lookup[companion] - self.lookup[reference])
            arrays.append(data)
        if len(arrays) == 1:
            return arrays[0]
        with np.errstate(divide="ignore", invalid="ignore"):
            return arrays[0] / arrays[1]

    def grid(self, quantity, L, VGS, VDS=None, VSB=0.0):
        """pygmid's look_up over the outer product of the given axes, for the reference fingers."""
        VDS = self.axes["VDS"][len(self.axes["VDS"]) // 2] if VDS is None else VDS
        self.names(quantity)
        self.check(quantity, L=L, VGS=VGS, VDS=VDS, VSB=VSB)
        return self.lookup.look_up(quantity.upper(), L=L, VGS=VGS, VDS=VDS, VSB=VSB)

    def at(self, quantity, L, VGS, VDS, VSB=0.0, fingers=REFERENCE_FINGERS):
        """Point by point lookup along arrays of equal length, such as one cycle of a swing."""
        finger_share(fingers)
        key = (quantity.upper(), fingers)
        shape, stacked = self.points(quantity, L, VGS, VDS, VSB)
        result = self.evaluate(key, lambda: self.values(quantity, fingers), stacked)
        return result.reshape(shape) if shape else float(result[0])

    def many(self, quantities, L, VGS, VDS, VSB=0.0, fingers=REFERENCE_FINGERS):
        """Several quantities point by point in one interpolation, as a name -> array mapping."""
        finger_share(fingers)
        key = (tuple(name.upper() for name in quantities), fingers)
        shape, stacked = self.points("/".join(key[0]), L, VGS, VDS, VSB)
        result = self.evaluate(key, lambda: np.stack([self.values(name, fingers) for name in key[0]], axis=-1),
                               stacked)
        return {name: result[:, index].reshape(shape) for index, name in enumerate(key[0])}

    def points(self, quantity, L, VGS, VDS, VSB):
        """Lookup points as rows of (L, VGS, VDS, VSB), checked against the axes."""
        try:
            points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VGS, VDS, VSB)))
        except ValueError:
            self.check(quantity, L=L, VGS=VGS, VDS=VDS, VSB=VSB)
            raise
        shape = points[0].shape
        stacked = np.stack([point.ravel() for point in points], axis=-1)

        # The detailed check runs only on a point that fails the quick one
        low, high = stacked.min(axis=0), stacked.max(axis=0)
        if not (np.all(low >= self.lows - self.tolerance) and np.all(high <= self.highs + self.tolerance)):
            self.check(quantity, L=L, VGS=VGS, VDS=VDS, VSB=VSB)
            raise TableError(f"{self}: {quantity} asked outside the table")

        # A point on an edge within the check's rounding is moved onto it
        return shape, np.clip(stacked, self.lows, self.highs)

    def evaluate(self, key, values, stacked):
        """Linear interpolation, on the slice of one length where every point has it.

        Every device is read at a length of the table, and the other axes are
        evenly stepped, so the slice is interpolated by ndimage on fractional
        indices, which costs far less per call than a grid interpolator.
        """
        lengths = self.axes["L"]
        match = np.flatnonzero(lengths == stacked[0, 0])
        if self.even and match.size and np.all(stacked[:, 0] == stacked[0, 0]):
            index = int(match[0])
            if (key, index) not in self.interpolators:
                data = values()[index]
                self.interpolators[(key, index)] = [np.ascontiguousarray(data[..., part])
                                                    for part in range(data.shape[-1])] if data.ndim == 4 else [data]
            coordinates = np.empty((3, len(stacked)))
            for row, name in enumerate(AXES[1:]):
                axis = self.axes[name]
                coordinates[row] = (stacked[:, row + 1] - axis[0]) * ((len(axis) - 1) / (axis[-1] - axis[0]))
            parts = [map_coordinates(data, coordinates, order=1, mode="nearest")
                     for data in self.interpolators[(key, index)]]
            return np.stack(parts, axis=-1) if len(parts) > 1 or self.stacked(key) else parts[0]
        if key not in self.interpolators:
            self.interpolators[key] = RegularGridInterpolator(
                tuple(self.axes[name] for name in AXES), values(), method="linear", bounds_error=True)
        return self.interpolators[key](stacked)

    @staticmethod
    def stacked(key):
        return isinstance(key[0], tuple)


def load(device, corner, temperature, folder="build/tables"):
    check_device(device)
    check_corner(corner, temperature)
    return Table(table_path(folder, device, corner, temperature), device, corner, temperature)


# ---------------------------------------------------------------- corners of the specification
def corner_conditions(limits=LIMITS):
    """MOS corner and temperature of each corner that the specification names."""
    path = Path(limits)
    if not path.is_file():
        raise TableError(f"{path}: no such limits file")
    data = tomllib.loads(path.read_text())
    conditions = {}
    for corner in data.get("corner", []):
        try:
            conditions[corner["name"]] = (f"mos_{corner['process']}", int(corner["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: a corner lacks its name, process or temperature") from error
    if not conditions:
        raise TableError(f"{path}: names no corner")
    for name, (corner, temperature) in conditions.items():
        check_corner(corner, temperature)
    return conditions


def for_corner(device, name, folder="build/tables", limits=LIMITS):
    conditions = corner_conditions(limits)
    if name not in conditions:
        raise TableError(f"{name}: the specification has no such corner (known: {', '.join(conditions)})")
    corner, temperature = conditions[name]
    return load(device, corner, temperature, folder)
