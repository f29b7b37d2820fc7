# ------------------------------------------------------------------------
# sweep.py
# Tank equations of many cores and settings as arrays
# ------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import trapezoid
from scipy.ndimage import map_coordinates
from scipy.optimize import elementwise

from dasil import tables, tank

# Each element is one core at one setting. Every step below runs on the
# elements that are still active, as arrays over the elements, the grid
# points of a side and the points of the cycle, with one interpolation of
# each table slice and quantity. The steps and their stopping rules are
# those of tank.py, and tests/test_sweep.py holds the two to 1e-6.
ROLES = ("nmos", "pmos", "ptail", "preference", "ntail", "nreference")
SIGNS = {"nmos": 1, "ntail": 1, "nreference": 1, "pmos": -1, "ptail": -1, "preference": -1}

# Roots are taken to the last digits that the figures carry
FREQUENCY_TOLERANCE = 1e-3
DIODE_TOLERANCE     = 1e-12
ROOT_ITERATIONS     = 200

# Scan steps either side of the guess that the resonance reads first
WINDOW = 4

# The describing functions read sums and differences of the stored
# quantities, and a linear interpolation of a sum is the sum of the
# interpolations, so each sum is one slice. A finger part that cancels in a
# sum is not read.
COMBINED = {
    "ID":      {"ID": 1.0},
    "VT":      {"VT": 1.0},
    "GM-GDS":  {"GM": 1.0, "GDS": -1.0},
    "CGG-CGD": {"CGG": 1.0, "CGD": -1.0},
    "CDD-CDG": {"CDD": 1.0, "CDG": -1.0},
    "CGD+CDG": {"CGD": 1.0, "CDG": 1.0},
}
PAIR_QUANTITIES = ("ID", "GM-GDS", "CGG-CGD", "CDD-CDG", "CGD+CDG")

# The cycle's points k and CYCLE_POINTS - k sit at the same cos t, so only
# the first half and the middle point are read.
HALF = tank.CYCLE_POINTS // 2


def finger_terms(name):
    """Companion differences of a combined quantity and their weights, those that cancel left out."""
    terms = {}
    for quantity, weight in COMBINED[name].items():
        for reference, companion in tables.FINGER_PARTS.get(quantity, ()):
            terms[(reference, companion)] = terms.get((reference, companion), 0.0) + weight
    return {parts: weight for parts, weight in terms.items() if weight != 0.0}


def mirrored(values, closed):
    """The whole cycle from the points 0 to HALF along the last axis; closed adds the point at 2 pi."""
    back = values[..., HALF - 1:0:-1]
    parts = [values, back] + ([values[..., :1]] if closed else [])
    return np.concatenate(parts, axis=-1)


# ---------------------------------------------------------------- table slices
class Slice:
    """One length of one table, each quantity a contiguous array over VGS, VDS and VSB."""

    def __init__(self, table, index):
        self.table, self.index = table, index
        self.arrays = {}

    def array(self, name):
        if name not in self.arrays:
            lookup = self.table.lookup
            if name.startswith("delta "):
                reference, companion = name.split()[1:]
                data = np.asarray((lookup[companion] - lookup[reference])[self.index], dtype=float)
            else:
                data = sum(weight * np.asarray(lookup[quantity][self.index], dtype=float)
                           for quantity, weight in COMBINED[name].items())
            self.arrays[name] = np.ascontiguousarray(data)
        return self.arrays[name]


@dataclass
class Role:
    """A device of every element: its table slice, width and finger share."""
    group: np.ndarray
    width: np.ndarray
    share: np.ndarray
    slices: list
    axes: dict
    lows: np.ndarray
    highs: np.ndarray
    tolerance: np.ndarray


# ---------------------------------------------------------------- pair values
@dataclass
class Pairs:
    """Describing-function values of one pair for a set of elements."""
    conductance: np.ndarray
    average_current: np.ndarray
    gate: np.ndarray
    drain: np.ndarray
    cross: np.ndarray

    @property
    def capacitance(self):
        return tank.pair_capacitance(self.gate, self.gate, self.drain, self.drain, self.cross, self.cross)

    def take(self, where):
        return Pairs(*(getattr(self, name)[where] for name in ("conductance", "average_current", "gate", "drain",
                                                                "cross")))

    @staticmethod
    def empty(count):
        return Pairs(*(np.full(count, math.nan) for _ in range(5)))

    def put(self, where, other):
        for name in ("conductance", "average_current", "gate", "drain", "cross"):
            getattr(self, name)[where] = getattr(other, name)


@dataclass
class Side:
    """A pair on its tail: source node, tank-node offset and pair values, with the crossing's grid step."""
    source: np.ndarray
    tank: np.ndarray
    pairs: Pairs
    step: np.ndarray
    failure: np.ndarray


# ---------------------------------------------------------------- elements
class Elements:
    """Cores at settings, as arrays over the elements."""

    def __init__(self, entries):
        if not entries:
            raise tank.TankError("no element to evaluate")
        self.count = len(entries)
        cores = [core for core, _, _ in entries]
        self.vwell = np.array([vwell for _, vwell, _ in entries], dtype=float)
        self.ibias_p = np.array([current for _, _, current in entries], dtype=float)
        blocks = [core.block for core in cores]
        self.supply = np.array([block.supply for block in blocks], dtype=float)
        self.ibias_n = np.array([block.ibias_n for block in blocks], dtype=float)
        self.coupling = np.array([core.coupling for core in cores], dtype=float)
        self.fixed = np.array([core.fixed for core in cores], dtype=float)
        self.nmos_wiring_capacitance = np.array([core.wiring.nmos_capacitance for core in cores], dtype=float)
        self.pmos_wiring_capacitance = np.array([core.wiring.pmos_capacitance for core in cores], dtype=float)
        self.nmos_wiring_resistance = np.array([core.wiring.nmos_resistance for core in cores], dtype=float)
        self.pmos_wiring_resistance = np.array([core.wiring.pmos_resistance for core in cores], dtype=float)
        self.choke_resistance = np.array([core.choke_resistance for core in cores], dtype=float)
        self.tank_inductor = np.array([block.tank_inductor for block in blocks], dtype=float)
        self.choke_inductor = np.array([block.choke_inductor for block in blocks], dtype=float)
        self.inductors = [tank.inductors(block) for block in blocks]
        self.tank_loss = np.array([pair[0].loss_resistance for pair in self.inductors])
        self.choke_loss = np.array([pair[1].loss_resistance for pair in self.inductors])
        self.tank_dc = np.array([pair[0].dc_resistance for pair in self.inductors])
        self.choke_dc = np.array([pair[1].dc_resistance for pair in self.inductors])
        self.names = [f"{core.block.name} {core.corner} vwell {vwell:g} V, ibias_p {current * 1e6:.4g} uA"
                      for core, vwell, current in entries]
        self.roles = {name: self.role(cores, name) for name in ROLES}
        self.failure = [""] * self.count

    def role(self, cores, name):
        slices, keys, groups = [], {}, []
        axes = None
        for core in cores:
            unit = getattr(core, name)
            lengths = unit.table.axes["L"]
            match = np.flatnonzero(lengths == unit.length)
            if not match.size:
                raise tank.TankError(f"{core.block.name}: {name} length {unit.length * 1e6:g} um is not a "
                                     f"length of the tables")
            key = (id(unit.table), int(match[0]))
            if key not in keys:
                keys[key] = len(slices)
                slices.append(Slice(unit.table, int(match[0])))
            groups.append(keys[key])
            if axes is None:
                axes = unit.table.axes
            elif any(not np.array_equal(axes[axis], unit.table.axes[axis]) for axis in tables.AXES[1:]):
                raise tank.TankError(f"{name}: the tables of the elements have different axes")
            if not unit.table.even:
                raise tank.TankError(f"{unit.table}: the axes are not evenly stepped")
        units = [getattr(core, name) for core in cores]
        lows = np.array([axes[axis][0] for axis in tables.AXES[1:]])
        highs = np.array([axes[axis][-1] for axis in tables.AXES[1:]])
        return Role(group=np.array(groups), width=np.array([unit.width for unit in units], dtype=float),
                    share=np.array([tables.finger_share(unit.fingers) for unit in units], dtype=float),
                    slices=slices, axes=axes, lows=lows, highs=highs,
                    tolerance=1e-9 * np.maximum(np.abs(lows), np.abs(highs)))

    def fail(self, index, message):
        for element, text in zip(np.atleast_1d(index), np.broadcast_to(message, np.shape(np.atleast_1d(index)))):
            if not self.failure[element]:
                self.failure[element] = str(text)

    def failed(self, index):
        return np.array([bool(self.failure[element]) for element in index], dtype=bool)

    # ------------------------------------------------------------ lookups
    def outside(self, role, vgs, vds, vsb):
        """Elements whose points leave the table, past the rounding that tables.py allows."""
        unit = self.roles[role]
        bad = np.zeros(np.shape(vgs)[0], dtype=bool)
        for row, values in enumerate((vgs, vds, vsb)):
            values = np.asarray(values, dtype=float).reshape(len(bad), -1)
            bad |= ~np.all(np.isfinite(values), axis=1)
            bad |= values.min(axis=1) < unit.lows[row] - unit.tolerance[row]
            bad |= values.max(axis=1) > unit.highs[row] + unit.tolerance[row]
        return bad

    def look(self, role, names, index, vgs, vds, vsb):
        """Quantities per metre at points of the elements index: arrays of the shape of vgs, first axis the elements."""
        unit = self.roles[role]
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        shape = vgs.shape
        bad = self.outside(role, vgs, vds, vsb)
        flat = [np.clip(value.reshape(len(index), -1), unit.lows[row], unit.highs[row])
                for row, value in enumerate((vgs, vds, vsb))]
        coordinates = np.empty((3,) + flat[0].shape)
        for row, axis_name in enumerate(tables.AXES[1:]):
            axis = unit.axes[axis_name]
            coordinates[row] = (flat[row] - axis[0]) * ((len(axis) - 1) / (axis[-1] - axis[0]))

        groups = unit.group[index]
        share = unit.share[index][:, None]
        needed = set()
        for name in names:
            needed.add(name)
            for reference, companion in finger_terms(name):
                needed.add(f"delta {reference} {companion}")
        values = {name: np.empty(flat[0].shape) for name in needed}
        for group in np.unique(groups):
            rows = np.flatnonzero(groups == group)
            points = coordinates[:, rows].reshape(3, -1)
            for name in needed:
                values[name][rows] = map_coordinates(unit.slices[group].array(name), points, order=1,
                                                     mode="nearest").reshape(len(rows), -1)
        result = {}
        for name in names:
            value = values[name]
            for (reference, companion), weight in finger_terms(name).items():
                value = value + weight * share * values[f"delta {reference} {companion}"]
            result[name] = value.reshape(shape)
        return result, bad

    # ------------------------------------------------------------ mirrors
    def diode(self, role, index, current):
        """|VGS| of each diode-connected reference that carries the current, at VDS = VGS."""
        unit = self.roles[role]
        low = max(unit.axes["VGS"][0], unit.axes["VDS"][0])
        high = min(unit.axes["VGS"][-1], unit.axes["VDS"][-1])
        width = unit.width[index]

        def excess(vgs, rows):
            rows = rows.astype(int)
            found, _ = self.look(role, ("ID",), index[rows], vgs[:, None], vgs[:, None], np.zeros((len(rows), 1)))
            return width[rows] * found["ID"][:, 0] - current[rows]

        result = np.full(len(index), math.nan)
        positive = current > 0
        self.fail(index[~positive], [f"reference of {value * 1e6:.4g} uA: the reference current must be positive"
                                     for value in current[~positive]])
        rows = np.flatnonzero(positive)
        if rows.size:
            top = excess(np.full(rows.size, high), rows.astype(float))
            short = top < 0
            self.fail(index[rows[short]], f"the reference carries less even at {high:.3g} V, the edge of the tables")
            rows = rows[~short]
        if rows.size:
            found = elementwise.find_root(excess, (np.full(rows.size, low), np.full(rows.size, high)),
                                          args=(rows.astype(float),), maxiter=ROOT_ITERATIONS,
                                          tolerances={"xatol": DIODE_TOLERANCE})
            good = found.success
            result[rows[good]] = found.x[good]
            self.fail(index[rows[~good]], "no diode voltage inside the tables")
        return result

    def tail_current(self, role, index, gate, drain):
        unit = self.roles[role]
        drain = np.maximum(drain, unit.axes["VDS"][0])
        gate = np.broadcast_to(np.asarray(gate, dtype=float).reshape(len(index), *([1] * (drain.ndim - 1))),
                               drain.shape)
        found, bad = self.look(role, ("ID",), index, gate, drain, np.zeros_like(drain))
        return unit.width[index].reshape(len(index), *([1] * (drain.ndim - 1))) * found["ID"], bad

    # ------------------------------------------------------------ pairs along a cycle
    def average_currents(self, role, index, gate_sources, swing, vsbs):
        """Average drain current of one device of each pair, at K points of each element: arrays (m, K)."""
        unit = self.roles[role]
        t = tank.cycle()[:HALF + 1]
        motion = SIGNS[role] * swing[:, None, None] / 2 * np.cos(t)
        gate_sources = gate_sources[:, :, None]
        vgs = np.maximum(gate_sources - motion, unit.axes["VGS"][0])
        vds = np.maximum(gate_sources + motion, unit.axes["VDS"][0])
        vsb = np.broadcast_to(vsbs[:, :, None], vgs.shape)
        found, bad = self.look(role, ("ID",), index, vgs, vds, vsb)
        return unit.width[index][:, None] * mirrored(found["ID"], closed=False).mean(axis=2), bad

    def pair_cycle(self, role, index, gate_source, swing, vsb):
        unit = self.roles[role]
        t = tank.cycle()
        motion = SIGNS[role] * swing[:, None] / 2 * np.cos(t[:HALF + 1])
        vgs = np.maximum(gate_source[:, None] - motion, unit.axes["VGS"][0])
        vds = np.maximum(gate_source[:, None] + motion, unit.axes["VDS"][0])
        half, bad = self.look(role, PAIR_QUANTITIES, index, vgs, vds, np.broadcast_to(vsb[:, None], vgs.shape))
        look = {name: mirrored(value, closed=True) for name, value in half.items()}
        width = unit.width[index]
        weight = np.sin(t) ** 2

        def describe(values):
            return width * trapezoid(values * weight, t, axis=1) / math.pi

        current = width[:, None] * look["ID"]
        pairs = Pairs(conductance=-describe(look["GM-GDS"]) / 2,
                      average_current=trapezoid(current, t, axis=1) / (2 * math.pi),
                      gate=describe(look["CGG-CGD"]), drain=describe(look["CDD-CDG"]),
                      cross=describe(look["CGD+CDG"]) / 2)
        return pairs, bad

    # ------------------------------------------------------------ pairs on their tails
    def side(self, kind, index, swing, hint=None, vwell=None, gate=None):
        """The source node where the tail meets the pair's average current, for each element.

        The balance is read on the grid of tank.py. The crossing is looked
        for at the hint's step, then one step along the secant of the two
        values read there, then by halves between a grid end and the nearer
        value. The balance is monotonic, so this is the step that the coarse
        and fine scan of tank.py finds. The two ends are checked against the
        tables as the scan reads them.
        """
        count = len(index)
        failure = np.array([""] * count, dtype=object)
        supply = self.supply[index]
        resistance = self.choke_resistance[index]
        if kind == "nmos":
            unit = self.roles["nmos"]
            axes = unit.axes
            lowest = np.full(count, axes["VSB"][0] + 1e-4)
            highest = np.minimum(axes["VSB"][-1], supply - swing / 2 - axes["VGS"][0] - 1e-3)
        else:
            unit = self.roles["pmos"]
            axes = unit.axes
            lowest = np.maximum(1e-3, vwell - axes["VSB"][-1])
            highest = np.minimum(np.minimum(supply - 1e-3, vwell - axes["VSB"][0]), axes["VGS"][-1] - swing / 2)
        room = lowest < highest
        failure[~room] = "no room inside the tables"
        points = np.maximum(3, ((highest - lowest) / tank.PSRC_STEP).astype(int) + 1)
        points = np.where(room, points, 3)
        spacing = (highest - lowest) / (points - 1)

        def grid(step, rows):
            return np.where(step == points[rows] - 1, highest[rows], step * spacing[rows] + lowest[rows])

        def balance(step, rows):
            """Balance and tank-node offset at grid steps (rows, K), with the elements that leave the tables."""
            node = grid(step, rows[:, None])
            if kind == "nmos":
                offset = np.broadcast_to(supply[rows, None], node.shape)
                for _ in range(2):
                    pair, bad = self.average_currents("nmos", index[rows], offset - node, swing[rows], node)
                    offset = supply[rows, None] - pair * resistance[rows, None]
                tail, tail_bad = self.tail_current("ntail", index[rows], gate[rows], node)
                return tail - 2 * pair, offset, bad | tail_bad
            drop = np.zeros_like(node)
            for _ in range(2):
                pair, bad = self.average_currents("pmos", index[rows], node - drop, swing[rows],
                                                  vwell[rows, None] - node)
                drop = pair * resistance[rows, None]
            tail, tail_bad = self.tail_current("ptail", index[rows], gate[rows], supply[rows, None] - node)
            # The PMOS balance falls with psrc, so it is turned to rise like the NMOS one
            return -(tail - 2 * pair), drop, bad | tail_bad

        # The scan of tank.py reads both ends in its first pass, with no drop
        # under the tank node, and a point past the tables fails the side.
        ends = np.stack([lowest, highest], axis=1)
        if kind == "nmos":
            upper = supply[:, None] - ends + swing[:, None] / 2
            vsb = ends
        else:
            upper = ends + swing[:, None] / 2
            vsb = vwell[:, None] - ends
        past = self.outside(kind, np.maximum(upper, axes["VGS"][0]), np.maximum(upper, axes["VDS"][0]), vsb)
        failure[room & past] = "the side runs past the tables"

        # Balance at the hint's step and the next, then at an end where the
        # hint missed, then by halves until the bracket is one step wide
        low = np.zeros(count, dtype=int)
        high = np.ones(count, dtype=int)
        values = np.full((count, 2), math.nan)
        offsets = np.full((count, 2), math.nan)

        def read(steps, rows):
            value, offset, bad = balance(steps[:, None], rows)
            failure[rows[bad]] = "the side runs past the tables"
            return value[:, 0], offset[:, 0]

        def read_pair(start, rows):
            value, offset, bad = balance(np.stack([start, start + 1], axis=1), rows)
            failure[rows[bad]] = "the side runs past the tables"
            low[rows], high[rows] = start, start + 1
            values[rows], offsets[rows] = value, offset

        rows = np.flatnonzero(failure == "")
        if rows.size:
            start = np.zeros(rows.size, dtype=int) if hint is None else np.asarray(hint)[rows]
            read_pair(np.clip(start, 0, points[rows] - 2), rows)

            # One step along the secant of the pair where the hint missed
            moved = rows[(failure[rows] == "") & ((values[rows, 0] >= 0) | (values[rows, 1] < 0))
                         & (values[rows, 1] > values[rows, 0])]
            if moved.size:
                estimate = low[moved] - values[moved, 0] / (values[moved, 1] - values[moved, 0])
                read_pair(np.clip(np.floor(estimate), 0, points[moved] - 2).astype(int), moved)

            lower = rows[(failure[rows] == "") & (values[rows, 0] >= 0)]
            if lower.size:
                value, offset = read(np.zeros(lower.size, dtype=int), lower)
                high[lower], values[lower, 1], offsets[lower, 1] = low[lower], values[lower, 0], offsets[lower, 0]
                low[lower], values[lower, 0], offsets[lower, 0] = 0, value, offset
            upper = rows[(failure[rows] == "") & (values[rows, 1] < 0)]
            if upper.size:
                value, offset = read(points[upper] - 1, upper)
                low[upper], values[upper, 0], offsets[upper, 0] = high[upper], values[upper, 1], offsets[upper, 1]
                high[upper], values[upper, 1], offsets[upper, 1] = points[upper] - 1, value, offset
            missing = rows[(failure[rows] == "") & ((values[rows, 0] >= 0) | (values[rows, 1] < 0))]
            failure[missing] = "no solution between the ends of the grid"

            while True:
                open_rows = rows[(failure[rows] == "") & (high[rows] - low[rows] > 1)]
                if not open_rows.size:
                    break
                middle = (low[open_rows] + high[open_rows]) // 2
                value, offset = read(middle, open_rows)
                rising = value >= 0
                moved = open_rows[rising]
                high[moved], values[moved, 1], offsets[moved, 1] = middle[rising], value[rising], offset[rising]
                kept = open_rows[~rising]
                low[kept], values[kept, 0], offsets[kept, 0] = middle[~rising], value[~rising], offset[~rising]

        # The crossing, between the two steps of the bracket
        rows = np.flatnonzero(failure == "")
        source = np.full(count, math.nan)
        offset = np.full(count, math.nan)
        if rows.size:
            share = values[rows, 0] / (values[rows, 0] - values[rows, 1])
            nodes = grid(np.stack([low[rows], high[rows]], axis=1), rows[:, None])
            source[rows] = nodes[:, 0] + share * (nodes[:, 1] - nodes[:, 0])
            offset[rows] = offsets[rows, 0] + share * (offsets[rows, 1] - offsets[rows, 0])

        # The pair's describing functions at the crossing
        rows = np.flatnonzero(failure == "")
        pairs = Pairs.empty(count)
        if rows.size:
            if kind == "nmos":
                found, bad = self.pair_cycle("nmos", index[rows], offset[rows] - source[rows], swing[rows],
                                             source[rows])
            else:
                found, bad = self.pair_cycle("pmos", index[rows], source[rows] - offset[rows], swing[rows],
                                             vwell[rows] - source[rows])
            pairs.put(rows, found)
            failure[rows[bad]] = "the pair runs past the tables"
        return Side(source=source, tank=offset, pairs=pairs, step=np.where(failure == "", low, -1),
                    failure=failure)

    # ------------------------------------------------------------ admittance
    def side_admittance(self, index, omega):
        """Differential admittance of the inductors of one tank: 2L across it, two chokes in series."""
        def impedance(inductance, loss, dc):
            bypass = 1j * omega * 20 * inductance
            lossy = loss * bypass / (loss + bypass)
            return 1j * omega * inductance + lossy + dc

        shape = (len(index),) + (1,) * (np.ndim(omega) - 1)
        tank_part = impedance(self.tank_inductor[index].reshape(shape), self.tank_loss[index].reshape(shape),
                              self.tank_dc[index].reshape(shape))
        choke_part = impedance(self.choke_inductor[index].reshape(shape), self.choke_loss[index].reshape(shape),
                               self.choke_dc[index].reshape(shape))
        return 1 / tank_part + 1 / (2 * choke_part)

    def tank_capacitance(self, index, nmos, pmos):
        """Capacitance of both tanks with the coupling capacitors as shorts, as tank.tank_capacitance."""
        return nmos.capacitance + self.fixed[index] + self.nmos_wiring_capacitance[index] + pmos.capacitance \
            + self.pmos_wiring_capacitance[index]

    def admittance(self, index, omega, nmos, pmos):
        shape = (len(index),) + (1,) * (np.ndim(omega) - 1)

        def column(values):
            return np.asarray(values).reshape(shape)

        def through(pairs, resistance):
            # Rows without wiring resistance keep the pair's values exactly, as in tank.through_resistance
            conductance, capacitance = column(pairs.conductance), column(pairs.capacitance)
            resistance = column(resistance)
            pair = conductance + 1j * omega * capacitance
            seen = pair / (1 + resistance * pair)
            return (np.where(resistance == 0, conductance, seen.real),
                    np.where(resistance == 0, capacitance, seen.imag / omega))

        inductive = self.side_admittance(index, omega)
        conductance, capacitance = through(nmos, self.nmos_wiring_resistance[index])
        nside = conductance + 1j * omega * (capacitance + column(self.fixed[index])
                                            + column(self.nmos_wiring_capacitance[index])) + inductive
        conductance, capacitance = through(pmos, self.pmos_wiring_resistance[index])
        pside = conductance + 1j * omega * (capacitance + column(self.pmos_wiring_capacitance[index])) + inductive
        coupled = 1j * omega * column(self.coupling[index]) / 2
        ratio = coupled / (coupled + pside)
        return nside + pside * ratio, np.abs(ratio)

    def resonance(self, index, nmos, pmos, guess):
        """Frequency nearest the guess where Im(Y) turns from inductive to capacitive; NaN where none.

        The scan of tank.resonance is read first in a window about the guess.
        A crossing in the window that lies nearer than the window's edge is
        the scan's nearest; elsewhere the whole scan is read.
        """
        scan = np.geomspace(0.5, 2.0, tank.RESONANCE_POINTS)
        centre = int(np.argmin(np.abs(np.log(scan))))
        count = len(index)
        nearest = np.full(count, -1)
        frequencies = guess[:, None] * scan

        def crossings(rows, first, last):
            """Nearest rising crossing of the scan points first to last of the rows, and its distance in steps."""
            values = self.admittance(index[rows], 2 * math.pi * frequencies[rows, first:last + 1],
                                     nmos.take(rows), pmos.take(rows))[0].imag
            rising = (values[:, :-1] < 0) & (values[:, 1:] >= 0)
            distance = np.where(rising, np.abs(np.log(frequencies[rows, first:last] / guess[rows, None])), np.inf)
            return first + np.argmin(distance, axis=1), rising.any(axis=1), np.min(distance, axis=1)

        everything = np.arange(count)
        found, rising, distance = crossings(everything, centre - WINDOW, centre + WINDOW)
        inside = rising & (distance < np.abs(np.log(scan[centre - WINDOW])) * (1 - 1e-9))
        nearest[inside] = found[inside]
        rest = everything[~inside]
        if rest.size:
            found, rising, _ = crossings(rest, 0, tank.RESONANCE_POINTS - 1)
            nearest[rest[rising]] = found[rising]

        result = np.full(count, math.nan)
        rows = np.flatnonzero(nearest >= 0)
        if rows.size:
            lower = frequencies[rows, nearest[rows]]
            upper = frequencies[rows, nearest[rows] + 1]

            def imaginary(frequency, rows_of):
                rows_of = rows[rows_of.astype(int)]
                return self.admittance(index[rows_of], 2 * math.pi * frequency, nmos.take(rows_of),
                                       pmos.take(rows_of))[0].imag

            root = elementwise.find_root(imaginary, (lower, upper), args=(np.arange(rows.size, dtype=float),),
                                         maxiter=ROOT_ITERATIONS, tolerances={"xatol": FREQUENCY_TOLERANCE})
            result[rows[root.success]] = root.x[root.success]
        return result

    def series_resistance(self, index, omega):
        impedance = 1 / (2 * self.side_admittance(index, omega))
        return impedance.real, impedance.imag / omega


# ---------------------------------------------------------------- balance at one swing
@dataclass
class Balance:
    frequency: np.ndarray
    pmos_swing: np.ndarray
    real: np.ndarray
    nmos: Pairs
    pmos: Pairs
    psrc: np.ndarray
    nsrc: np.ndarray
    nstep: np.ndarray
    pstep: np.ndarray

    def take(self, where):
        return Balance(*(value.take(where) if isinstance(value, Pairs) else value[where]
                         for value in (self.frequency, self.pmos_swing, self.real, self.nmos, self.pmos, self.psrc,
                                       self.nsrc, self.nstep, self.pstep)))


class Archive:
    """Every balance read during the search for the swing, to give the one at the root without a second read."""

    def __init__(self):
        self.reads = []

    def add(self, rows, swing, found):
        self.reads.append((np.asarray(rows), np.asarray(swing, dtype=float), found))

    def balance_at(self, rows, swing):
        """The balance read at exactly each swing, or None where a row was never read there."""
        wanted = {(int(row), float(value)): position for position, (row, value) in enumerate(zip(rows, swing))}
        chosen = [None] * len(rows)
        for found_rows, found_swing, found in self.reads:
            for match, key in enumerate(zip(found_rows.tolist(), found_swing.tolist())):
                position = wanted.get(key)
                if position is not None:
                    chosen[position] = (found, match)
        return chosen


class Sweep:
    """The oscillation of every element, as tank.oscillate gives it for one."""

    def __init__(self, entries):
        self.elements = Elements(entries)
        elements = self.elements
        everything = np.arange(elements.count)
        self.ngate = elements.diode("nreference", everything, elements.ibias_n)
        self.pgate = elements.diode("preference", everything, elements.ibias_p)

    def failing(self, index, failure, what):
        rows = np.flatnonzero(failure != "")
        if rows.size:
            self.elements.fail(index[rows], [f"{self.elements.names[index[row]]}: {what}: {failure[row]}"
                                             for row in rows])

    def balance(self, index, swing, guess, nhint=None, phint=None):
        """Frequency, PMOS-tank swing and residual conductance at one NMOS-tank swing per element."""
        elements = self.elements
        count = len(index)
        result = Balance(frequency=np.array(guess, dtype=float), pmos_swing=np.array(swing, dtype=float),
                         real=np.full(count, math.nan), nmos=Pairs.empty(count), pmos=Pairs.empty(count),
                         psrc=np.full(count, math.nan), nsrc=np.full(count, math.nan),
                         nstep=np.full(count, -1), pstep=np.full(count, -1))
        nside = elements.side("nmos", index, swing, nhint, gate=self.ngate[index])
        self.failing(index, nside.failure, f"nsrc at {_swings(swing)} V")
        result.nmos, result.nsrc, result.nstep = nside.pairs, nside.source, nside.step
        active = nside.failure == ""
        pstep = np.full(count, -1) if phint is None else np.array(phint)
        for _ in range(6):
            rows = np.flatnonzero(active & ~elements.failed(index))
            if not rows.size:
                break
            chosen = index[rows]
            pside = elements.side("pmos", chosen, result.pmos_swing[rows], pstep[rows], vwell=elements.vwell[chosen],
                                  gate=self.pgate[chosen])
            self.failing(chosen, pside.failure, "psrc")
            good = pside.failure == ""
            rows, chosen = rows[good], chosen[good]
            pairs = pside.pairs.take(good)
            result.psrc[rows], pstep[rows] = pside.source[good], pside.step[good]
            result.pmos.put(rows, pairs)
            nmos = result.nmos.take(rows)
            frequency = elements.resonance(chosen, nmos, pairs, result.frequency[rows])
            missing = ~np.isfinite(frequency)
            elements.fail(chosen[missing], [f"{elements.names[element]}: no parallel resonance near "
                                            f"{result.frequency[row] / 1e9:.3f} GHz"
                                            for element, row in zip(chosen[missing], rows[missing])])
            rows, chosen, frequency = rows[~missing], chosen[~missing], frequency[~missing]
            nmos, pairs = nmos.take(~missing), pairs.take(~missing)
            total, ratio = elements.admittance(chosen, 2 * math.pi * frequency, nmos, pairs)
            settled = np.abs(ratio * swing[rows] - result.pmos_swing[rows]) < 1e-4
            result.frequency[rows] = frequency
            result.pmos_swing[rows] = ratio * swing[rows]
            result.real[rows] = total.real
            active[rows[settled]] = False
        result.pstep = pstep
        failed = elements.failed(index)
        result.real[failed] = math.nan
        return result

    # ------------------------------------------------------------ start-up point
    def small_signal(self, index):
        """Lossy-form fo at the DC point and the start-up figures of tank.start_up."""
        elements = self.elements
        count = len(index)
        swing = np.full(count, tank.SMALLEST_SWING)
        nside = elements.side("nmos", index, swing, gate=self.ngate[index])
        self.failing(index, nside.failure, f"nsrc at {tank.SMALLEST_SWING:.3g} V")
        pside = elements.side("pmos", index, swing, vwell=elements.vwell[index], gate=self.pgate[index])
        self.failing(index, pside.failure, "psrc")
        nmos, pmos = nside.pairs, pside.pairs
        capacitance = nmos.capacitance + elements.fixed[index] + elements.nmos_wiring_capacitance[index] \
            + tank.series(elements.coupling[index] / 2, pmos.capacitance + elements.pmos_wiring_capacitance[index])
        bad = ~(capacitance > 0) & (nside.failure == "") & (pside.failure == "")
        elements.fail(index[bad], [f"{elements.names[element]}: the tank capacitance comes to {value:.4g} F"
                                   for element, value in zip(index[bad], capacitance[bad])])
        inductance = (1 / (1 / elements.tank_inductor[index] + 1 / (2 * elements.choke_inductor[index]))) / 2
        with np.errstate(invalid="ignore", divide="ignore"):
            omega = 1 / np.sqrt(inductance * capacitance)
        resistance, series_inductance = elements.series_resistance(index, omega)
        with np.errstate(invalid="ignore", divide="ignore"):
            square = 1 / (series_inductance * capacitance) - (resistance / series_inductance) ** 2
        lossless = ~(square > 0) & ~elements.failed(index)
        elements.fail(index[lossless], [f"{elements.names[element]}: no resonance with the loss"
                                        for element in index[lossless]])
        with np.errstate(invalid="ignore"):
            frequency = np.sqrt(square) / (2 * math.pi)
        frequency[elements.failed(index)] = math.nan
        loss = 2 * elements.side_admittance(index, 2 * math.pi * frequency).real
        startup = {"nmos": -nmos.conductance, "pmos": -pmos.conductance, "loss": loss,
                   "loop_gain": -(nmos.conductance + pmos.conductance) / loss, "frequency": frequency}
        return frequency, startup, nside.step, pside.step

    # ------------------------------------------------------------ oscillation
    def oscillate(self):
        """Every element's oscillation; a failed element keeps its reason in elements.failure.

        A failed element carries NaN through the arrays, so numpy's warnings
        on NaN are held back here and every failure is named instead.
        """
        with np.errstate(invalid="ignore", divide="ignore"):
            return self.solve()

    def solve(self):
        elements = self.elements
        count = elements.count
        index = np.arange(count)
        for row in np.flatnonzero(~np.isfinite(self.ngate) | ~np.isfinite(self.pgate)):
            elements.failure[row] = f"{elements.names[row]}: {elements.failure[row]}"
        guess, self.startup, nhint, phint = self.small_signal(index)

        # No start-up where the pairs leave part of the loss at the smallest swing
        archive = Archive()
        rows = np.flatnonzero(~elements.failed(index))
        smallest = self.balance(rows, np.full(rows.size, tank.SMALLEST_SWING), guess[rows], nhint[rows], phint[rows])
        archive.add(rows, np.full(rows.size, tank.SMALLEST_SWING), smallest)
        real_low = np.full(count, math.nan)
        real_high = np.full(count, math.nan)
        real_low[rows] = smallest.real
        weak = np.isfinite(smallest.real) & (smallest.real >= 0)
        elements.fail(rows[weak], [f"{elements.names[row]}: no start-up, the pairs leave {value * 1e3:.3f} mS of "
                                   f"the loss" for row, value in zip(rows[weak], smallest.real[weak])])

        # Step the swing up until the pairs no longer cover the loss
        axes = elements.roles["nmos"].axes
        limit = 2 * np.minimum(axes["VDS"][-1] - elements.supply, elements.supply - axes["VGS"][0]) - 1e-3
        low = np.full(count, tank.SMALLEST_SWING)
        high = np.full(count, math.nan)
        nstep, pstep = nhint.copy(), phint.copy()
        nstep[rows], pstep[rows] = smallest.nstep, smallest.pstep
        steps = np.arange(tank.SWING_STEP, limit.max(), tank.SWING_STEP)
        for swing in steps:
            rows = np.flatnonzero(~elements.failed(index) & ~np.isfinite(high) & (swing < limit))
            if not rows.size:
                break
            found = self.balance(rows, np.full(rows.size, swing), guess[rows], nstep[rows], pstep[rows])
            archive.add(rows, np.full(rows.size, swing), found)
            broken = np.flatnonzero(elements.failed(rows))
            for row in rows[broken]:
                elements.failure[row] = (f"{elements.names[row]}: the swing runs past the tables at {swing:.2f} V "
                                         f"before the loss is met ({elements.failure[row]})")
            nstep[rows], pstep[rows] = found.nstep, found.pstep
            rising = found.real > 0
            below = ~rising & np.isfinite(found.real)
            high[rows[rising]], real_high[rows[rising]] = swing, found.real[rising]
            low[rows[below]], real_low[rows[below]] = swing, found.real[below]
        beyond = np.flatnonzero(~elements.failed(index) & ~np.isfinite(high))
        elements.fail(beyond, [f"{elements.names[row]}: the swing runs past {limit[row]:.3f} V, the edge of the "
                               f"tables" for row in beyond])

        # The swing where the pairs meet the loss. The two ends of each
        # bracket were read while stepping, so they are not read again.
        rows = np.flatnonzero(~elements.failed(index))
        self.swing = np.full(count, math.nan)
        if rows.size:
            def real(swing, rows_of):
                chosen = rows[rows_of.astype(int)]
                values = np.where(swing == low[chosen], real_low[chosen],
                                  np.where(swing == high[chosen], real_high[chosen], math.nan))
                fresh = np.flatnonzero(~np.isfinite(values))
                if fresh.size:
                    found = self.balance(chosen[fresh], swing[fresh], guess[chosen[fresh]], nstep[chosen[fresh]],
                                         pstep[chosen[fresh]])
                    archive.add(chosen[fresh], swing[fresh], found)
                    values[fresh] = found.real
                return values

            root = elementwise.find_root(real, (low[rows], high[rows]), args=(np.arange(rows.size, dtype=float),),
                                         maxiter=ROOT_ITERATIONS, tolerances={"xatol": tank.SWING_TOLERANCE})
            for row in rows[~root.success]:
                elements.fail(row, f"{elements.names[row]}: no swing where the pairs meet the loss")
            self.swing[rows[root.success]] = root.x[root.success]

        # Figures at that swing, from the read that gave the root
        rows = np.flatnonzero(~elements.failed(index))
        result = Balance(*(np.full(rows.size, math.nan) for _ in range(3)), Pairs.empty(rows.size),
                         Pairs.empty(rows.size), *(np.full(rows.size, math.nan) for _ in range(2)),
                         np.full(rows.size, -1), np.full(rows.size, -1))
        chosen = archive.balance_at(rows, self.swing[rows])
        missing = np.array([entry is None for entry in chosen], dtype=bool)
        for position, entry in enumerate(chosen):
            if entry is not None:
                found, match = entry
                for name in ("frequency", "pmos_swing", "real", "psrc", "nsrc", "nstep", "pstep"):
                    getattr(result, name)[position] = getattr(found, name)[match]
                result.nmos.put([position], found.nmos.take([match]))
                result.pmos.put([position], found.pmos.take([match]))
        if missing.any():
            found = self.balance(rows[missing], self.swing[rows[missing]], guess[rows[missing]],
                                 nstep[rows[missing]], pstep[rows[missing]])
            for name in ("frequency", "pmos_swing", "real", "psrc", "nsrc", "nstep", "pstep"):
                getattr(result, name)[missing] = getattr(found, name)
            result.nmos.put(missing, found.nmos)
            result.pmos.put(missing, found.pmos)
        rows_failed = elements.failed(rows)
        result = result.take(~rows_failed)
        rows = rows[~rows_failed]
        self.result = result
        self.rows = rows
        return self.figures(rows, result)

    def figures(self, rows, result):
        elements = self.elements
        count = elements.count
        figures = Oscillations.empty(count)
        omega = 2 * math.pi * result.frequency
        capacitance = elements.tank_capacitance(rows, result.nmos, result.pmos)
        resistance, inductance = elements.series_resistance(rows, omega)
        with np.errstate(invalid="ignore"):
            square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
        lossless = ~(square > 0) & ~elements.failed(rows)
        elements.fail(rows[lossless], [f"{elements.names[row]}: no resonance with the loss" for row in rows[lossless]])
        good = ~elements.failed(rows)
        with np.errstate(invalid="ignore"):
            lossy = np.sqrt(square) / (2 * math.pi)
        values = {
            "frequency": result.frequency, "swing": self.swing[rows], "pmos_swing": result.pmos_swing,
            "loss": 2 * elements.side_admittance(rows, omega).real, "tank_capacitance": capacitance,
            "lossy_frequency": lossy, "psrc": result.psrc, "nsrc": result.nsrc,
            "current": 2 * result.nmos.average_current + 2 * result.pmos.average_current + elements.ibias_p[rows]
            + elements.ibias_n[rows],
        }
        for name, value in values.items():
            getattr(figures, name)[rows[good]] = value[good]
        figures.nmos.put(rows[good], result.nmos.take(good))
        figures.pmos.put(rows[good], result.pmos.take(good))
        return figures

    # ------------------------------------------------------------ mirrors at the oscillation
    def saturation(self, figures):
        """VDS - (VGS - VT) of M7, M8, M5 and M6 at each element's psrc and nsrc, as tank.saturation gives it."""
        elements = self.elements
        index = np.arange(elements.count)
        margins = {}
        for tail, reference, gate, drain, tail_role, reference_role in (
                ("M7", "M8", self.ngate, figures.nsrc, "ntail", "nreference"),
                ("M5", "M6", self.pgate, elements.supply - figures.psrc, "ptail", "preference")):
            margins[tail] = drain - self.edge(tail_role, index, gate, drain)
            margins[reference] = gate - self.edge(reference_role, index, gate, gate)
        return margins

    def edge(self, role, index, gate, drain):
        unit = self.elements.roles[role]
        good = np.isfinite(gate) & np.isfinite(drain)
        result = np.full(len(index), math.nan)
        rows = np.flatnonzero(good)
        if rows.size:
            found, bad = self.elements.look(role, ("VT",), index[rows], gate[rows, None],
                                            np.maximum(drain[rows], unit.axes["VDS"][0])[:, None],
                                            np.zeros((rows.size, 1)))
            value = gate[rows] - found["VT"][:, 0]
            value[bad] = math.nan
            result[rows] = value
        return result


@dataclass
class Oscillations:
    frequency: np.ndarray
    swing: np.ndarray
    pmos_swing: np.ndarray
    loss: np.ndarray
    tank_capacitance: np.ndarray
    lossy_frequency: np.ndarray
    psrc: np.ndarray
    nsrc: np.ndarray
    current: np.ndarray
    nmos: Pairs = field(default=None)
    pmos: Pairs = field(default=None)

    @staticmethod
    def empty(count):
        found = Oscillations(*(np.full(count, math.nan) for _ in range(9)))
        found.nmos, found.pmos = Pairs.empty(count), Pairs.empty(count)
        return found


def _swings(swing):
    values = np.unique(np.round(np.atleast_1d(swing), 3))
    return f"{values[0]:.3g}" if values.size == 1 else f"{values.min():.3g} to {values.max():.3g}"
