# ------------------------------------------------------------------------
# test_tank_pair.py
# Pair values of the tank equations against .ac runs
# ------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

import pytest

from conftest import ROOT

from dasil import netlist, spice, tables, tank

BUILT = ROOT / "build" / "tables"

CORNER      = "mos_tt"
TEMPERATURE = 27
FREQUENCY   = 100e6

# Largest relative error of the equations against the .ac run
LIMIT = 0.05

# Elements placed across the two drain nodes to prove the signs of the deck
KNOWN_RESISTANCE  = 1e3
KNOWN_CAPACITANCE = 100e-15

PRINTED = ("swing", "conductance", "capacitance")
LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")


# ---------------------------------------------------------------- pairs
@dataclass(frozen=True)
class Pair:
    name: str
    device: str
    width: float
    length: float
    fingers: int
    source: float
    drain: float
    well: float

    @property
    def sign(self):
        return tables.SIGN[self.device]

    @property
    def gate_source(self):
        return self.sign * (self.drain - self.source)

    @property
    def vsb(self):
        return self.sign * (self.source - self.well)


# Node voltages are those of the deck. The long PMOS pair of R12 has its
# well tied to its source (VSB 0).
PAIRS = (
    #    name          device        W         L        ng  source  drain   well
    Pair("nmos_cut",   tank.NMOS,    5e-6,     0.13e-6,  2, 0.0,    0.9978, 0.0),
    Pair("pmos_cut",   tank.PMOS,    240e-6,   0.13e-6, 60, 0.5006, 0.0025, 0.3),
    Pair("pmos_r12",   tank.PMOS,    40e-6,    0.45e-6,  8, 0.3,    0.0,    0.3),
)
NAMES = [pair.name for pair in PAIRS]


def pair_named(name):
    return next(pair for pair in PAIRS if pair.name == name)


# ---------------------------------------------------------------- decks
def deck(pair):
    return netlist.environment().get_template("tank_pair_ac.sp.j2").render(
        device=pair.device, corner=CORNER, temperature=TEMPERATURE, width=pair.width, length=pair.length,
        fingers=pair.fingers, sign=pair.sign, source=pair.source, drain=pair.drain, well=pair.well,
        frequency=FREQUENCY, si=tables.si, um=tables.um)


def known_deck(pair):
    """The pair's own deck with a resistor and a capacitor across the drain nodes in place of M1 and M2."""
    text = deck(pair)
    text, first = re.subn(r"^xm1 .*$", f"r1 p n {tables.si(KNOWN_RESISTANCE)}", text, flags=re.MULTILINE)
    text, second = re.subn(r"^xm2 .*$", f"c1 p n {tables.si(KNOWN_CAPACITANCE)}", text, flags=re.MULTILINE)
    if (first, second) != (1, 1):
        raise AssertionError(f"{pair.name}: the deck does not hold exactly one xm1 and one xm2")
    return text


def read_printed(path):
    """Values of the 'name = number' lines of the log, each printed exactly once."""
    if not path.is_file():
        raise AssertionError(f"{path}: no log (ngspice did not run)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or match.group(1) not in PRINTED:
            continue
        name, text = match.groups()
        if name in values:
            raise AssertionError(f"{path}: {name} is printed twice (line {number})")
        try:
            value = float(text)
        except ValueError:
            raise AssertionError(f"{path}: line {number} gives {name} as {text!r}, not a number") from None
        if not math.isfinite(value):
            raise AssertionError(f"{path}: line {number} gives {name} as {text!r}")
        values[name] = value
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise AssertionError(f"{path}: no line of {', '.join(missing)} in the log")
    if abs(values["swing"] - 1.0) > 1e-9:
        raise AssertionError(f"{path}: the differential excitation is {values['swing']:.6g} V, not 1 V")
    return values


def run(folder, decks):
    """Run named decks, two at a time, and read the printed values of each."""
    jobs = [spice.Job(folder / name, text, ()) for name, text in decks.items()]
    spice.run_all(jobs, processes=2)
    return {name: read_printed(folder / name / "deck.out") for name in decks}


# ---------------------------------------------------------------- comparison
def error(equation, simulated):
    return equation / simulated - 1


def check(name, quantity, equation, simulated):
    if not (math.isfinite(equation) and math.isfinite(simulated)):
        raise AssertionError(f"{name} {quantity}: equations {equation}, .ac {simulated}")
    miss = error(equation, simulated)
    assert abs(miss) <= LIMIT, (f"{name} {quantity}: equations {equation:.5g}, .ac {simulated:.5g}, "
                                f"error {miss:+.2%} past {LIMIT:.0%}")


def equations(pair):
    table = tables.load(pair.device, CORNER, TEMPERATURE, BUILT)
    unit = tank.Device(table, pair.width, pair.length, pair.fingers, pair.sign)
    return tank.small_signal(unit, pair.gate_source, pair.vsb)


# ---------------------------------------------------------------- runs
@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run(tmp_path_factory.mktemp("known"), {pair.name: known_deck(pair) for pair in PAIRS})


@pytest.fixture(scope="module")
def measured(known, tmp_path_factory):
    # The pair is run only once its deck has given back the known elements.
    for name, values in known.items():
        if values["conductance"] != pytest.approx(1 / KNOWN_RESISTANCE, rel=1e-6):
            raise AssertionError(f"{name}: the known deck gives {values['conductance']:.6g} S")
        if values["capacitance"] != pytest.approx(KNOWN_CAPACITANCE, rel=1e-6):
            raise AssertionError(f"{name}: the known deck gives {values['capacitance']:.6g} F")
    return run(tmp_path_factory.mktemp("pair"), {pair.name: deck(pair) for pair in PAIRS})


@pytest.fixture(scope="module")
def predicted():
    if not (BUILT / "manifest.json").is_file():
        raise AssertionError(f"{BUILT}: the tables are not built (run make tables)")
    return {pair.name: equations(pair) for pair in PAIRS}


# ---------------------------------------------------------------- bias
def test_bias_of_the_pairs():
    assert pair_named("nmos_cut").gate_source == pytest.approx(0.9978, abs=1e-12)
    assert pair_named("nmos_cut").vsb == 0.0
    assert pair_named("pmos_cut").gate_source == pytest.approx(0.4981, abs=1e-12)
    assert pair_named("pmos_cut").vsb == pytest.approx(-0.2006, abs=1e-12)
    assert pair_named("pmos_r12").gate_source == pytest.approx(0.3, abs=1e-12)
    assert pair_named("pmos_r12").vsb == 0.0


def test_limit():
    assert LIMIT == 0.05


# ---------------------------------------------------------------- signs of the deck
@pytest.mark.parametrize("name", NAMES)
def test_known_elements_give_their_own_values(known, name):
    assert known[name]["conductance"] == pytest.approx(1 / KNOWN_RESISTANCE, rel=1e-6)
    assert known[name]["capacitance"] == pytest.approx(KNOWN_CAPACITANCE, rel=1e-6)


@pytest.mark.parametrize("name", NAMES)
def test_pair_conductance_is_negative(measured, name):
    assert measured[name]["conductance"] < 0
    assert measured[name]["capacitance"] > 0


# ---------------------------------------------------------------- equations against .ac
@pytest.mark.parametrize("name", NAMES)
def test_capacitance(predicted, measured, name):
    check(name, "capacitance", predicted[name].capacitance, measured[name]["capacitance"])


# The tables hold gm per width of 2 um fingers. Near cut-off the 5 um
# fingers of this pair give 6% less gm per width, which the equations
# cannot see, so the comparison is expected to miss.
NARROW_FINGERS = pytest.mark.xfail(strict=True, reason=(
    "listed miss dasil:miss:finger_width, pmos_r12 conductance: equations -20.54 uS, .ac -19.27 uS, error +6.6% past 5%, "
    "gm/W of the 2 um table fingers against 5 um fingers near cut-off"))


@pytest.mark.parametrize("name", [pytest.param(name, marks=NARROW_FINGERS) if name == "pmos_r12" else name
                                  for name in NAMES])
def test_conductance(predicted, measured, name):
    check(name, "conductance", predicted[name].conductance, measured[name]["conductance"])


@pytest.mark.parametrize("quantity", ["capacitance", "conductance"])
@pytest.mark.parametrize("name", NAMES)
def test_halved_value_fails(predicted, measured, name, quantity):
    halved = getattr(predicted[name], quantity) / 2
    with pytest.raises(AssertionError, match="past 5%"):
        check(name, quantity, halved, measured[name][quantity])


# ---------------------------------------------------------------- log reader
def write_log(tmp_path, text):
    path = tmp_path / "deck.out"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + text)
    return path


def test_log_reads_when_whole(tmp_path):
    path = write_log(tmp_path, "swing = 1.000000000e+00\nconductance = -1.5e-03\ncapacitance = 8.7e-15\n")
    assert read_printed(path) == {"swing": 1.0, "conductance": -1.5e-3, "capacitance": 8.7e-15}


def test_log_with_a_missing_line_fails(tmp_path):
    path = write_log(tmp_path, "swing = 1.000000000e+00\nconductance = -1.5e-03\n")
    with pytest.raises(AssertionError, match="no line of capacitance"):
        read_printed(path)


@pytest.mark.parametrize("text", ["-1.5e-03,  2.0e-04", "nan", "-1.5e-0x", ""])
def test_log_with_a_garbled_line_fails(tmp_path, text):
    path = write_log(tmp_path, f"swing = 1.0\nconductance = {text}\ncapacitance = 8.7e-15\n")
    with pytest.raises(AssertionError, match="conductance"):
        read_printed(path)


def test_log_printed_twice_fails(tmp_path):
    path = write_log(tmp_path, "swing = 1.0\nconductance = -1e-3\nconductance = -1e-3\ncapacitance = 8.7e-15\n")
    with pytest.raises(AssertionError, match="printed twice"):
        read_printed(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(AssertionError, match="no log"):
        read_printed(tmp_path / "deck.out")
