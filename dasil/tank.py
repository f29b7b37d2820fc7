# ------------------------------------------------------------------------
# tank.py
# Tank equations of the coupled VCO
# ------------------------------------------------------------------------
import functools
import math
import numbers
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import quad, trapezoid
from scipy.optimize import brentq

from dasil import mim, tables

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ---------------------------------------------------------------- conditions
# 2C must exceed the tank capacitance ten times, so the coupling capacitors
# move fo by under 5%. The chokes must exceed the tank inductance three
# times, so they carry at most a quarter of the tank's inductive current.
COUPLING_MARGIN = 10.0
CHOKE_MARGIN    = 3.0

# Points of one cycle for the describing functions, and of the frequency
# scan that brackets the resonance
CYCLE_POINTS     = 64
RESONANCE_POINTS = 121
PSRC_STEP        = 0.005
PSRC_COARSE      = 8
EXACT_PASSES     = 8

# Smallest differential swing of the search, a start-up in all but name,
# the step by which the search brackets the swing, and the tolerance of
# its root
SMALLEST_SWING  = 0.01
SWING_STEP      = 0.1
SWING_TOLERANCE = 1e-12


class TankError(ValueError):
    pass


# ---------------------------------------------------------------- capacitors
def series(first, second):
    """Two capacitances in series: the charge is shared, so the inverses add."""
    return first * second / (first + second)


def coupling_ratio(coupling, tank_capacitance):
    """2C / C_tank of the two coupling capacitors against the tank they join."""
    return 2 * coupling / tank_capacitance


def choke_ratio(choke, tank_inductance):
    """Lb / L_tank, the paper's choke condition taken at resonance."""
    return choke / tank_inductance


# ---------------------------------------------------------------- inductors
@dataclass(frozen=True)
class Inductor:
    """The lumped model of models/lumped_inductor.sp."""
    inductance: float
    q: float
    centre: float
    dc_resistance_per_henry: float

    @property
    def dc_resistance(self):
        return self.dc_resistance_per_henry * self.inductance

    @property
    def loss_resistance(self):
        # Root of the quadratic that gives Im/Re = q at the centre with the
        # bypass of 20 L and the DC resistance included.
        main = 2 * math.pi * self.centre * self.inductance
        bypass = 20 * main
        a = self.q * self.dc_resistance - main - bypass
        b = self.q * bypass**2
        c = (self.q * self.dc_resistance - main) * bypass**2
        return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)

    def impedance(self, omega):
        bypass = 1j * omega * 20 * self.inductance
        lossy = self.loss_resistance * bypass / (self.loss_resistance + bypass)
        return 1j * omega * self.inductance + lossy + self.dc_resistance


def inductors(block):
    tank = Inductor(block.tank_inductor, block.inductor_q, block.centre, block.dc_resistance)
    choke = Inductor(block.choke_inductor, block.inductor_q, block.centre, block.dc_resistance)
    return tank, choke


def tank_inductance(tank_inductor, choke_inductor):
    """Differential inductance of both tanks: 2L and two chokes across each tank, the tanks in parallel."""
    per_tank = 1 / (1 / tank_inductor + 1 / (2 * choke_inductor))
    return per_tank / 2


def side_admittance(block, omega):
    """Differential admittance of the inductors of one tank: 2L across it, two chokes in series."""
    tank, choke = inductors(block)
    return 1 / tank.impedance(omega) + 1 / (2 * choke.impedance(omega))


def series_resistance(block, omega):
    """R and L of the series branch equal to the inductors of both tanks at omega."""
    impedance = 1 / (2 * side_admittance(block, omega))
    return impedance.real, impedance.imag / omega


# ---------------------------------------------------------------- frequency
def lossy_frequency(inductance, capacitance, resistance):
    """fo of a series R L branch across C: w^2 = 1/(L C) - (R/L)^2."""
    square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if square <= 0:
        raise TankError(f"R = {resistance:.4g} ohm over L = {inductance:.4g} H leaves no resonance "
                        f"with C = {capacitance:.4g} F")
    return math.sqrt(square) / (2 * math.pi)


def capacitance_for(frequency, inductance, resistance):
    """Capacitance that the lossy form needs for a frequency."""
    omega = 2 * math.pi * frequency
    return 1 / (inductance * (omega**2 + (resistance / inductance) ** 2))


# ---------------------------------------------------------------- devices along a cycle
@dataclass(frozen=True)
class Device:
    table: tables.Table
    width: float
    length: float
    fingers: int
    sign: int  # +1 for NMOS, -1 for PMOS (the tables hold magnitudes)


def device(table, transistor, sign):
    return Device(table, transistor.w, transistor.l, transistor.ng, sign)


def cycle():
    return np.linspace(0.0, 2 * math.pi, CYCLE_POINTS + 1)


@dataclass(frozen=True)
class PairCycle:
    """Describing-function values of one pair at one differential swing, per pair."""
    swing: float
    conductance: float
    average_current: float
    gate: float
    drain: float
    cross: float
    beyond: float = 0.0

    @property
    def capacitance(self):
        return pair_capacitance(self.gate, self.gate, self.drain, self.drain, self.cross, self.cross)


def pair_capacitance(gate_first, gate_second, drain_first, drain_second, cross_first, cross_second):
    """Differential capacitance of a cross-coupled pair.

    Each gate and each drain sees its own node against an AC ground (the
    source, and for M3 and M4 the well), so the two gates and the two drains
    each add in series across the tank. The gate-drain coupling of each
    device lies directly across it.
    """
    return series(gate_first, gate_second) + series(drain_first, drain_second) + cross_first + cross_second


def pair_cycle(unit, gate_source, swing, vsb):
    """Describing functions of a pair whose gate and drain nodes sit gate_source above the source.

    The drain of the first device moves by +a cos t and its gate by -a cos t,
    a = swing / 2, in the device's own sense (magnitudes for the PMOS).
    """
    t = cycle()
    motion = unit.sign * swing / 2 * np.cos(t)
    vgs = gate_source - motion
    vds = gate_source + motion

    # Where the swing would reverse the device or cut it off past the table,
    # it is read at the table's edge and the excursion is kept.
    axes = unit.table.axes
    beyond = max(0.0, axes["VDS"][0] - vds.min(), axes["VGS"][0] - vgs.min())
    vds = np.maximum(vds, axes["VDS"][0])
    vgs = np.maximum(vgs, axes["VGS"][0])
    look = unit.table.many(("ID", "GM", "GDS", "CGG", "CGD", "CDG", "CDD"), unit.length, vgs, vds, vsb,
                           unit.fingers)
    current = unit.width * look["ID"]
    weight = np.sin(t) ** 2

    def describe(values):
        return unit.width * trapezoid(values * weight, t) / math.pi

    # The fundamental of the drain current over the swing, integrated by parts,
    # is the sin^2 average of gm - gds. The tables' own gm and gds are read,
    # because the slope of a linear interpolation of ID between grid points
    # is off by up to 9% near threshold.
    conductance = -describe(look["GM"] - look["GDS"]) / 2
    return PairCycle(swing=swing, conductance=conductance, beyond=beyond,
                     average_current=trapezoid(current, t) / (2 * math.pi),
                     gate=describe(look["CGG"] - look["CGD"]),
                     drain=describe(look["CDD"] - look["CDG"]),
                     cross=describe(look["CGD"] + look["CDG"]) / 2)


def small_signal(unit, gate_source, vsb):
    """Pair values at the DC point, the limit of pair_cycle for a vanishing swing."""
    look = {name: unit.width * unit.table.at(name, unit.length, gate_source, gate_source, vsb, unit.fingers)
            for name in ("ID", "GM", "GDS", "CGG", "CGD", "CDG", "CDD")}
    return PairCycle(swing=0.0, conductance=-(look["GM"] - look["GDS"]) / 2, average_current=look["ID"],
                     gate=look["CGG"] - look["CGD"], drain=look["CDD"] - look["CDG"],
                     cross=(look["CGD"] + look["CDG"]) / 2)


# ---------------------------------------------------------------- wiring
def wiring_amount(amount, what):
    """A wiring figure as a float, which must be finite and not negative."""
    if isinstance(amount, bool) or not isinstance(amount, numbers.Real):
        raise TankError(f"{what} of {amount!r} is not a number")
    if not math.isfinite(amount) or amount < 0:
        raise TankError(f"{what} of {amount!r} is not a finite value of zero or more")
    return float(amount)


@dataclass(frozen=True)
class Wiring:
    """Wiring of the layout on the tank nets.

    The capacitances (F) lie across each tank, the resistances (ohm) in
    series between each tank and its cross-coupled pair, both differential.
    """
    nmos_capacitance: float = 0.0
    pmos_capacitance: float = 0.0
    nmos_resistance:  float = 0.0
    pmos_resistance:  float = 0.0
    source:           str   = field(default="", compare=False)

    def __post_init__(self):
        for name in ("nmos_capacitance", "pmos_capacitance", "nmos_resistance", "pmos_resistance"):
            amount = wiring_amount(getattr(self, name), f"wiring {self.source or 'given'}: {name}")
            object.__setattr__(self, name, amount)

    @classmethod
    def from_figures(cls, resistance, capacitance, source=""):
        """Differential figures from the ohms of each terminal and the farads of each tank net.

        A net's capacitance counts its coupling to every other net as if to
        ground, and a grounded C on each net of a pair is C/2 across it, so
        the pair's sum is quartered. The coupling between the two nets of a
        tank acts in full across it, so that part is undercounted by half.
        Each side's series resistance is the mean of its drain and gate
        terminals, and the two sides of a tank lie in series.
        """
        where = f"wiring {source or 'given'}"

        def read(figures, keys, unit):
            if not isinstance(figures, dict):
                raise TankError(f"{where}: the {unit} figures are not a table of names")
            missing = [key for key in keys if key not in figures]
            if missing:
                raise TankError(f"{where}: no {unit} figure for {', '.join(missing)}")
            return [wiring_amount(figures[key], f"{where}: {key} in {unit}") for key in keys]

        nmos_nets = read(capacitance, ("ntank_p", "ntank_n"), "F")
        pmos_nets = read(capacitance, ("ptank_p", "ptank_n"), "F")
        nmos_terminals = read(resistance, ("M1.D", "M2.D", "M1.G", "M2.G"), "ohm")
        pmos_terminals = read(resistance, ("M3.D", "M4.D", "M3.G", "M4.G"), "ohm")
        return cls(nmos_capacitance=sum(nmos_nets) / 4, pmos_capacitance=sum(pmos_nets) / 4,
                   nmos_resistance=sum(nmos_terminals) / 2, pmos_resistance=sum(pmos_terminals) / 2,
                   source=source)


NO_WIRING = Wiring()


def through_resistance(conductance, capacitance, omega, resistance):
    """Conductance and capacitance of G + jwC seen through a series R: Y / (1 + R Y).

    Where R is zero the pair's own values are returned, because Im(Y) / w
    need not give C back to the last digit and a core without wiring must
    keep its figures exactly.
    """
    if resistance == 0:
        return conductance, capacitance
    pair = conductance + 1j * omega * capacitance
    seen = pair / (1 + resistance * pair)
    return seen.real, seen.imag / omega


# ---------------------------------------------------------------- core at one setting
@dataclass
class Core:
    """The tables, sizes and passives of one block at one corner."""
    block: object
    corner: str
    nmos: Device
    pmos: Device
    ptail: Device
    preference: Device
    ntail: Device
    nreference: Device
    coupling: float
    fixed: float
    wiring: Wiring = NO_WIRING
    diodes: dict = field(default_factory=dict)
    nsides: dict = field(default_factory=dict)

    @property
    def supply(self):
        return self.block.supply

    @property
    def choke_resistance(self):
        return self.block.dc_resistance * self.block.choke_inductor


@functools.lru_cache(maxsize=64)
def table(device, corner, temperature, folder):
    """One table, read once, so that its interpolators are built once."""
    return tables.load(device, corner, temperature, folder)


def core(block, corner, folder="build/tables", limits=tables.LIMITS, wiring=None):
    """The core at a corner of the specification, with its MIM corner."""
    conditions = tables.corner_conditions(limits)
    if corner not in conditions:
        raise TankError(f"{corner}: the specification has no such corner")
    mos, temperature = conditions[corner]
    return core_at(block, corner, mos, temperature, mim.corner_for(corner, limits), folder, wiring)


def core_at(block, name, mos, temperature, cap_corner, folder="build/tables", wiring=None):
    """The core at any MOS corner, temperature and MIM corner, such as a crossed one."""
    if wiring is None:
        wiring = NO_WIRING
    if not isinstance(wiring, Wiring):
        raise TankError(f"{block.name} {name}: the wiring is a {type(wiring).__name__}, not a Wiring")
    transistors = block.transistors
    capacitors = block.capacitors

    def plate(device):
        if device not in capacitors:
            return 0.0
        return mim.capacitance(capacitors[device].w, capacitors[device].l, cap_corner, folder)

    nmos_table = table(NMOS, mos, temperature, str(folder))
    pmos_table = table(PMOS, mos, temperature, str(folder))
    return Core(block=block, corner=name,
                nmos=device(nmos_table, transistors["M1"], 1),
                pmos=device(pmos_table, transistors["M3"], -1),
                ptail=device(pmos_table, transistors["M5"], -1),
                preference=device(pmos_table, transistors["M6"], -1),
                ntail=device(nmos_table, transistors["M7"], 1),
                nreference=device(nmos_table, transistors["M8"], 1),
                coupling=plate("C1"), fixed=plate("C3"), wiring=wiring)


# ---------------------------------------------------------------- current mirrors
def diode_voltage(core, reference, current):
    """|VGS| of a diode-connected reference that carries the current, from its table at VDS = VGS."""
    key = (id(reference), current)
    if key not in core.diodes:
        axes = reference.table.axes
        where = f"{core.block.name} {core.corner}: reference of {current * 1e6:.4g} uA"
        if not current > 0:
            raise TankError(f"{where}: the reference current must be positive")

        def excess(vgs):
            return reference.width * reference.table.at("ID", reference.length, vgs, vgs, 0.0,
                                                        reference.fingers) - current

        low, high = max(axes["VGS"][0], axes["VDS"][0]), min(axes["VGS"][-1], axes["VDS"][-1])
        if excess(high) < 0:
            raise TankError(f"{where}: the reference carries less even at {high:.3g} V, the edge of the tables")
        core.diodes[key] = brentq(excess, low, high, xtol=1e-9)
    return core.diodes[key]


def tail_current(core, tail, gate, drain):
    """Drain current of a tail at |VGS| gate and |VDS| drain, read at the drain voltage of its own."""
    return tail.width * tail.table.at("ID", tail.length, gate, np.maximum(drain, tail.table.axes["VDS"][0]),
                                      0.0, tail.fingers)


@dataclass
class Saturation:
    """VDS - (VGS - VT) of each tail and reference, with the model's own VT at the device's bias."""
    margins: dict

    @property
    def least(self):
        return min(self.margins.items(), key=lambda item: item[1])


def edge(unit, gate, drain):
    """VGS - VT of a device at |VGS| gate and |VDS| drain: the long-channel edge of saturation.

    A short device leaves the triode region below this, so the edge is the
    cautious one.
    """
    vt = unit.table.at("VT", unit.length, gate, max(drain, unit.table.axes["VDS"][0]), 0.0, unit.fingers)
    return float(gate - vt)


def saturation(core, nsrc, psrc, ibias_p):
    """Room of each mirror device above the edge of saturation at its DC point."""
    margins = {}
    for tail, reference, gate_current, drain in (
            ("M7", "M8", core.block.ibias_n, nsrc),
            ("M5", "M6", ibias_p, core.supply - psrc)):
        unit = core.ntail if tail == "M7" else core.ptail
        diode = core.nreference if tail == "M7" else core.preference
        gate = diode_voltage(core, diode, gate_current)
        margins[tail] = drain - edge(unit, gate, drain)
        margins[reference] = gate - edge(diode, gate, gate)
    return Saturation(margins)


# ---------------------------------------------------------------- pairs on their tails
def nmos_side(core, swing, exact=False):
    """NMOS pair with nsrc where the average pair current meets the tail under the swing.

    The tank node sits one choke drop below the supply. As for the PMOS
    side, the balance is read on a grid of nsrc and the crossing is
    interpolated, and for the DC point (exact) it is refined by brentq.
    Returns the tank node, nsrc and the pair's describing functions. The
    NMOS side does not depend on the controls, so each swing is solved once
    for a core.
    """
    key = (float(swing), exact)
    if key not in core.nsides:
        core.nsides[key] = solve_nmos_side(core, swing, exact)
    return core.nsides[key]


def solve_nmos_side(core, swing, exact):
    tail = core.ntail
    axes = core.nmos.table.axes
    gate = diode_voltage(core, core.nreference, core.block.ibias_n)
    where = f"{core.block.name} {core.corner} nsrc at {swing:.3g} V"
    lowest = axes["VSB"][0] + 1e-4
    highest = min(axes["VSB"][-1], core.supply - swing / 2 - axes["VGS"][0] - 1e-3)
    if lowest >= highest:
        raise TankError(f"{where}: no room for nsrc inside the tables")
    nsrc = np.linspace(lowest, highest, max(3, int((highest - lowest) / PSRC_STEP) + 1))

    def balance_on(points):
        ntank = np.full_like(points, core.supply)
        for _ in range(2):
            pair = average_currents(core.nmos, ntank - points, swing, points)
            ntank = core.supply - pair * core.choke_resistance
        return tail_current(core, tail, gate, points) - 2 * pair, ntank

    def first_crossing(balance):
        return np.nonzero((balance[:-1] < 0) & (balance[1:] >= 0))[0]

    # The balance rises with nsrc (the tail's drain opens, the pair's drive
    # falls), so a coarse grid brackets the one crossing.
    coarse = np.unique(np.append(np.arange(0, len(nsrc), PSRC_COARSE), len(nsrc) - 1))
    bracket = first_crossing(balance_on(nsrc[coarse])[0])
    if not len(bracket):
        raise TankError(f"{where}: no solution between {lowest:.4g} and {highest:.4g} V")
    nsrc = nsrc[coarse[bracket[0]]:coarse[bracket[0] + 1] + 1]
    balance, ntanks = balance_on(nsrc)
    crossing = first_crossing(balance)
    if not len(crossing):
        raise TankError(f"{where}: no solution between {lowest:.4g} and {highest:.4g} V")
    index = crossing[0]
    if exact:
        def settled(point):
            ntank = core.supply
            for _ in range(EXACT_PASSES):
                current = average_currents(core.nmos, [ntank - point], swing, [point])[0]
                ntank = core.supply - current * core.choke_resistance
            return tail_current(core, tail, gate, point) - 2 * current, ntank

        # The settled balance can cross a grid step away from the two-pass one
        low, high = nsrc[max(index - 1, 0)], nsrc[min(index + 2, len(nsrc) - 1)]
        solved = brentq(lambda point: settled(point)[0], low, high, xtol=1e-10)
        ntank = settled(solved)[1]
    else:
        share = balance[index] / (balance[index] - balance[index + 1])
        solved = nsrc[index] + share * (nsrc[index + 1] - nsrc[index])
        ntank = ntanks[index] + share * (ntanks[index + 1] - ntanks[index])
    return ntank, solved, pair_cycle(core.nmos, ntank - solved, swing, solved)


def average_currents(unit, gate_sources, swing, vsbs):
    """Average drain current of one device of a pair over a cycle, for arrays of DC points."""
    t = cycle()[:-1]
    motion = unit.sign * swing / 2 * np.cos(t)
    gate_sources = np.asarray(gate_sources, dtype=float)[:, None]
    vsbs = np.broadcast_to(np.asarray(vsbs, dtype=float)[:, None], (len(gate_sources), len(t)))
    axes = unit.table.axes
    vgs = np.maximum(gate_sources - motion, axes["VGS"][0])
    vds = np.maximum(gate_sources + motion, axes["VDS"][0])
    current = unit.table.many(("ID",), unit.length, vgs, vds, vsbs, unit.fingers)["ID"]
    return unit.width * current.mean(axis=1)


def pmos_side(core, swing, vwell, ibias_p, exact=False):
    """PMOS pair with psrc where the average pair current meets the tail under the swing.

    The balance is evaluated on a grid of psrc, coarse and then fine inside
    the bracket, and the crossing is interpolated, because a root search of
    single points costs fifty times as much. The choke drop under ptank is a
    few millivolts, so two passes settle it. For the DC point (exact) the crossing is refined by brentq and
    the drop settled to the last digit.
    """
    tail = core.ptail
    axes = core.pmos.table.axes
    gate = diode_voltage(core, core.preference, ibias_p)
    where = (f"{core.block.name} {core.corner} psrc at {swing:.3g} V, vwell {vwell:g} V, "
             f"ibias_p {ibias_p * 1e6:.4g} uA")
    lowest = max(1e-3, vwell - axes["VSB"][-1])
    highest = min(core.supply - 1e-3, vwell - axes["VSB"][0], axes["VGS"][-1] - swing / 2)
    if lowest >= highest:
        raise TankError(f"{where}: no room for psrc inside the tables")
    psrc = np.linspace(lowest, highest, max(3, int((highest - lowest) / PSRC_STEP) + 1))

    def balance_on(points):
        drop = np.zeros_like(points)
        for _ in range(2):
            pair = average_currents(core.pmos, points - drop, swing, vwell - points)
            drop = pair * core.choke_resistance
        return tail_current(core, tail, gate, core.supply - points) - 2 * pair, drop

    def first_crossing(balance):
        return np.nonzero((balance[:-1] > 0) & (balance[1:] <= 0))[0]

    # The balance falls with psrc (the tail's drop shrinks, the pair's
    # drive grows), so every PSRC_COARSE-th point brackets the one crossing
    # and only the points inside that bracket are read on the fine grid.
    coarse = np.unique(np.append(np.arange(0, len(psrc), PSRC_COARSE), len(psrc) - 1))
    bracket = first_crossing(balance_on(psrc[coarse])[0])
    if not len(bracket):
        raise TankError(f"{where}: no solution between {lowest:.4g} and {highest:.4g}")
    offset = coarse[bracket[0]]
    psrc = psrc[offset:coarse[bracket[0] + 1] + 1]
    balance, ptank = balance_on(psrc)
    crossing = first_crossing(balance)
    if not len(crossing):
        raise TankError(f"{where}: no solution between {lowest:.4g} and {highest:.4g}")
    index = crossing[0]
    if exact:
        def settled(point):
            drop = 0.0
            for _ in range(EXACT_PASSES):
                current = average_currents(core.pmos, [point - drop], swing, [vwell - point])[0]
                drop = current * core.choke_resistance
            return tail_current(core, tail, gate, core.supply - point) - 2 * current, drop

        # The settled balance can cross a grid step away from the two-pass one
        low, high = psrc[max(index - 1, 0)], psrc[min(index + 2, len(psrc) - 1)]
        solved = brentq(lambda point: settled(point)[0], low, high, xtol=1e-10)
        drop = settled(solved)[1]
    else:
        share = balance[index] / (balance[index] - balance[index + 1])
        solved = psrc[index] + share * (psrc[index + 1] - psrc[index])
        drop = ptank[index] + share * (ptank[index + 1] - ptank[index])
    return solved, drop, pair_cycle(core.pmos, solved - drop, swing, vwell - solved)


# ---------------------------------------------------------------- oscillation
@dataclass
class Oscillation:
    frequency: float
    swing: float
    pmos_swing: float
    nmos: PairCycle
    pmos: PairCycle
    loss: float
    tank_capacitance: float
    lossy_frequency: float
    psrc: float
    nsrc: float
    current: float


def admittance(core, omega, nmos, pmos):
    """Total differential admittance at the NMOS tank, and the ratio of the PMOS-tank voltage to it.

    Each pair is seen through its wiring resistance and the wiring
    capacitance lies across its tank. The pairs are read at the tank swing,
    so the small drop across the wiring resistance is left out of them.
    """
    wiring = core.wiring
    inductive = side_admittance(core.block, omega)
    conductance, capacitance = through_resistance(nmos.conductance, nmos.capacitance, omega,
                                                  wiring.nmos_resistance)
    nside = conductance + 1j * omega * (capacitance + core.fixed + wiring.nmos_capacitance) + inductive
    conductance, capacitance = through_resistance(pmos.conductance, pmos.capacitance, omega,
                                                  wiring.pmos_resistance)
    pside = conductance + 1j * omega * (capacitance + wiring.pmos_capacitance) + inductive
    coupled = 1j * omega * core.coupling / 2
    ratio = coupled / (coupled + pside)
    return nside + pside * ratio, abs(ratio)


def resonance(core, nmos, pmos, guess):
    """Frequency nearest the guess where the core's admittance turns from inductive to capacitive.

    The two coupled tanks have a second mode and a series resonance of the
    coupling capacitors, so the nearest crossing is taken, not any root.
    """
    def imaginary(frequency):
        return admittance(core, 2 * math.pi * frequency, nmos, pmos)[0].imag

    frequencies = guess * np.geomspace(0.5, 2.0, RESONANCE_POINTS)
    values = imaginary(frequencies)
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if not len(rising):
        raise TankError(f"{core.block.name} {core.corner}: no parallel resonance between "
                        f"{frequencies[0] / 1e9:.3f} and {frequencies[-1] / 1e9:.3f} GHz")
    nearest = rising[np.argmin(np.abs(np.log(frequencies[rising] / guess)))]
    return brentq(imaginary, frequencies[nearest], frequencies[nearest + 1], xtol=1e-3)


@dataclass
class Balance:
    frequency: float
    pmos_swing: float
    real: float
    nmos: PairCycle
    pmos: PairCycle
    psrc: float
    nsrc: float


def balance_at(core, swing, vwell, ibias_p, guess):
    """Frequency, PMOS-tank swing and residual conductance at one NMOS-tank swing."""
    _, nsrc, nmos = nmos_side(core, swing)
    pmos_swing, frequency = swing, guess
    for _ in range(6):
        psrc, _, pmos = pmos_side(core, pmos_swing, vwell, ibias_p)
        frequency = resonance(core, nmos, pmos, frequency)
        total, ratio = admittance(core, 2 * math.pi * frequency, nmos, pmos)
        settled = abs(ratio * swing - pmos_swing) < 1e-4
        pmos_swing = ratio * swing
        if settled:
            break
    return Balance(frequency, pmos_swing, total.real, nmos, pmos, psrc, nsrc)


def swing_limit(core):
    """Largest NMOS-tank swing whose trajectory stays inside the NMOS table."""
    axes = core.nmos.table.axes
    return 2 * min(axes["VDS"][-1] - core.supply, core.supply - axes["VGS"][0]) - 1e-3


def oscillate(core, vwell, ibias_p):
    """fo and swing where the describing-function conductance of both pairs meets the tank loss.

    The current is the block's whole draw: both pairs and both reference
    branches, as the bench's vdd source counts it.
    """
    where = f"{core.block.name} {core.corner} vwell {vwell:g} V, ibias_p {ibias_p * 1e6:.4g} uA"
    guess = small_signal_frequency(core, vwell, ibias_p)
    found = {}

    def real(swing):
        if swing not in found:
            found[swing] = balance_at(core, swing, vwell, ibias_p, guess)
        return found[swing].real

    if real(SMALLEST_SWING) >= 0:
        raise TankError(f"{where}: no start-up, the pairs leave {real(SMALLEST_SWING) * 1e3:.3f} mS of the loss")

    # Step the swing up until the pairs no longer cover the loss
    low, high = SMALLEST_SWING, None
    for swing in np.arange(SWING_STEP, swing_limit(core), SWING_STEP):
        try:
            if real(swing) > 0:
                high = swing
                break
        except (TankError, tables.TableError) as error:
            raise TankError(f"{where}: the swing runs past the tables at {swing:.2f} V before the "
                            f"loss is met ({error})") from error
        low = swing
    if high is None:
        raise TankError(f"{where}: the swing runs past {swing_limit(core):.3f} V, the edge of the tables")

    swing = brentq(real, low, high, xtol=SWING_TOLERANCE)
    result = found[swing] if swing in found else balance_at(core, swing, vwell, ibias_p, guess)
    omega = 2 * math.pi * result.frequency
    # The lossy form takes the coupling capacitors as shorts, as Eq. 1 does,
    # where the network above carries them and both tanks' inductors. It
    # leaves out the wiring resistance, which lies in series with the pairs
    # and not with the inductors.
    capacitance = tank_capacitance(core, result.nmos, result.pmos)
    resistance, inductance = series_resistance(core.block, omega)
    return Oscillation(frequency=result.frequency, swing=swing, pmos_swing=result.pmos_swing,
                       nmos=result.nmos, pmos=result.pmos, loss=2 * side_admittance(core.block, omega).real,
                       tank_capacitance=capacitance,
                       lossy_frequency=lossy_frequency(inductance, capacitance, resistance), psrc=result.psrc,
                       nsrc=result.nsrc,
                       current=2 * result.nmos.average_current + 2 * result.pmos.average_current
                       + ibias_p + core.block.ibias_n)


def tank_capacitance(core, nmos, pmos):
    """Capacitance of both tanks with the coupling capacitors as shorts."""
    wiring = core.wiring
    return nmos.capacitance + core.fixed + wiring.nmos_capacitance + pmos.capacitance + wiring.pmos_capacitance


def small_signal_frequency(core, vwell, ibias_p):
    """Lossy-form fo at the DC point, with the inductors of both tanks as one series branch."""
    _, _, nmos = nmos_side(core, SMALLEST_SWING)
    _, _, pmos = pmos_side(core, SMALLEST_SWING, vwell, ibias_p)
    capacitance = nmos.capacitance + core.fixed + core.wiring.nmos_capacitance \
        + series(core.coupling / 2, pmos.capacitance + core.wiring.pmos_capacitance)
    if not capacitance > 0:
        raise TankError(f"{core.block.name} {core.corner}: the tank capacitance comes to {capacitance:.4g} F")
    inductance = tank_inductance(core.block.tank_inductor, core.block.choke_inductor)
    omega = 1 / math.sqrt(inductance * capacitance)
    resistance, inductance = series_resistance(core.block, omega)
    return lossy_frequency(inductance, capacitance, resistance)


@dataclass
class Conductance:
    frequency: float
    total: float
    core: float


def core_conductance(core, vwell, ibias_p):
    """Re(Y) at the NMOS tank at the operating point, where Im(Y) turns capacitive.

    total holds every inductor, core leaves out those of the NMOS tank, so
    it is the core with its PMOS tank as the NMOS tank sees them.
    """
    _, _, nmos = nmos_side(core, SMALLEST_SWING)
    _, _, pmos = pmos_side(core, SMALLEST_SWING, vwell, ibias_p)
    frequency = resonance(core, nmos, pmos, small_signal_frequency(core, vwell, ibias_p))
    omega = 2 * math.pi * frequency
    total, _ = admittance(core, omega, nmos, pmos)
    return Conductance(frequency, total.real, total.real - side_admittance(core.block, omega).real)


def start_up(core, vwell, ibias_p):
    """Negative conductance of both pairs at the DC point against the tank loss at fo."""
    _, _, nmos = nmos_side(core, SMALLEST_SWING)
    _, _, pmos = pmos_side(core, SMALLEST_SWING, vwell, ibias_p)
    frequency = small_signal_frequency(core, vwell, ibias_p)
    loss = 2 * side_admittance(core.block, 2 * math.pi * frequency).real
    return {"nmos": -nmos.conductance, "pmos": -pmos.conductance, "loss": loss,
            "loop_gain": -(nmos.conductance + pmos.conductance) / loss, "frequency": frequency}


# ---------------------------------------------------------------- start-up time
# Relative step of the derivative of Im(Y) and relative tolerance of the
# integral over the envelope
SLOPE_STEP      = 1e-4
GROWTH_TOLERANCE = 1e-3


@dataclass
class Growth:
    rate: float
    frequency: float
    capacitance: float


def growth(core, swing, vwell, ibias_p, guess):
    """Envelope growth rate at one NMOS-tank swing, from the describing-function admittance.

    For a parallel G, L, C tank dIm(Y)/dw = 2C at resonance, and the envelope
    of v'' + (G/C) v' + v/(LC) = 0 grows at -G / 2C. The coupled tanks take
    Re(Y) and the slope of Im(Y) of the whole network at the NMOS tank.
    """
    found = balance_at(core, swing, vwell, ibias_p, guess)
    omega = 2 * math.pi * found.frequency
    step = omega * SLOPE_STEP
    above = admittance(core, omega + step, found.nmos, found.pmos)[0].imag
    below = admittance(core, omega - step, found.nmos, found.pmos)[0].imag
    capacitance = (above - below) / (2 * step) / 2
    if not capacitance > 0:
        raise TankError(f"{core.block.name} {core.corner}: Im(Y) falls with frequency at a swing of {swing:.3f} V")
    return Growth(-found.real / (2 * capacitance), found.frequency, capacitance)


@dataclass
class StartUp:
    time: float
    linear: float
    settling: float
    start: float
    end: float
    final: float
    rate: float


def startup_time(core, vwell, ibias_p, charge, fraction, floor):
    """Time from a kick of charge on the NMOS tank until the envelope reaches the end point.

    The end point is the start-up bench's: fraction of the final swing, and
    at least floor. The envelope A grows as dA/dt = rate(A) A; under the
    smallest swing of the search the rate is the small-signal one, so
    t = ln(smallest / start) / rate(smallest) + the integral of d(ln A) / rate(A)
    from the smallest swing to the end point. The bench counts the end of the
    cycle that reaches the end point, so half a period is added.
    """
    where = f"{core.block.name} {core.corner} vwell {vwell:g} V, ibias_p {ibias_p * 1e6:.4g} uA"
    final = oscillate(core, vwell, ibias_p)
    end = max(fraction * final.swing, floor)
    if end >= final.swing:
        raise TankError(f"{where}: the swing settles at {final.swing:.3f} V, under the end point {end:.3f} V")
    guess = small_signal_frequency(core, vwell, ibias_p)
    first = growth(core, SMALLEST_SWING, vwell, ibias_p, guess)
    if not first.rate > 0:
        raise TankError(f"{where}: no start-up, the envelope does not grow")
    start = charge / first.capacitance
    if not 0 < start < SMALLEST_SWING:
        raise TankError(f"{where}: the kick leaves {start:.4g} V, outside 0 to {SMALLEST_SWING} V")

    def inverse(log_swing):
        rate = growth(core, math.exp(log_swing), vwell, ibias_p, guess).rate
        if not rate > 0:
            raise TankError(f"{where}: the envelope stops growing at {math.exp(log_swing):.3f} V, "
                            f"under the end point {end:.3f} V")
        return 1 / rate

    linear = math.log(SMALLEST_SWING / start) / first.rate
    settling, _ = quad(inverse, math.log(SMALLEST_SWING), math.log(end), epsrel=GROWTH_TOLERANCE, limit=50)
    return StartUp(time=linear + settling + 0.5 / final.frequency, linear=linear, settling=settling,
                   start=start, end=end, final=final.swing, rate=first.rate)


# ---------------------------------------------------------------- band
@dataclass
class Band:
    corner: str
    points: dict

    @property
    def fmin(self):
        return min(point.frequency for point in self.points.values())

    @property
    def fmax(self):
        return max(point.frequency for point in self.points.values())

    @property
    def span(self):
        return self.fmax - self.fmin


def band(block, corner, folder="build/tables", limits=tables.LIMITS, wiring=None):
    """Predicted fo and swing over the block's control grid at one corner."""
    state = core(block, corner, folder, limits, wiring)
    points = {}
    for vwell in block.grid["vwell"]:
        for ibias_p in block.grid["ibias_p"]:
            points[(vwell, ibias_p)] = oscillate(state, vwell, ibias_p)
    return Band(corner, points)


def weakest(block, corner, folder="build/tables", limits=tables.LIMITS, wiring=None):
    state = core(block, corner, folder, limits, wiring)
    return oscillate(state, block.weakest["vwell"], block.weakest["ibias_p"])
