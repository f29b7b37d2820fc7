# ------------------------------------------------------------------------
# test_tank.py
# Tank equations and the paper's worked numbers
# ------------------------------------------------------------------------
import math
import shutil
import subprocess

import pytest

from conftest import ROOT

from dasil import family, tables, tank

FAMILY = ROOT / "tests" / "cases" / "first_cut.toml"
BLOCK = "coupled_vco_8g7"


def built():
    if not (ROOT / "build" / "tables" / "manifest.json").is_file():
        raise AssertionError("build/tables: the tables are not built (run make tables)")
    return ROOT / "build" / "tables"


@pytest.fixture
def block():
    return family.block(FAMILY, BLOCK)


# ---------------------------------------------------------------- series combination
@pytest.mark.parametrize("first, second", [(10e-15, 30e-15), (30e-15, 10e-15)])
def test_series_of_unequal_capacitances(first, second):
    # 1 / (1/10 + 1/30) = 7.5 fF, whichever comes first
    assert tank.series(first, second) == pytest.approx(7.5e-15, rel=1e-12)


def test_series_of_equal_capacitances_is_half():
    assert tank.series(40e-15, 40e-15) == pytest.approx(20e-15, rel=1e-12)


def test_series_is_below_the_smaller():
    assert tank.series(1e-15, 1e-12) < 1e-15


def test_printed_eq1_gives_another_value():
    # The paper's printed term (Cgs1 + Cgs2) / (Cgs1 Cgs2) is an inverse capacitance
    first, second = 10e-15, 30e-15
    printed = (first + second) / (first * second)
    assert printed == pytest.approx(1 / tank.series(first, second))
    assert not math.isclose(printed, tank.series(first, second), rel_tol=0.5)


def test_pair_capacitance_of_a_reciprocal_pair():
    # With CDG = CGD the pair reduces to Cgd1 + Cgd2 + series gate terms + series drain terms
    gate, drain, cgd = 60e-15, 20e-15, 5e-15
    value = tank.pair_capacitance(gate, gate, drain, drain, cgd, cgd)
    assert value == pytest.approx(2 * cgd + gate / 2 + drain / 2)


@pytest.mark.parametrize("order", [0, 1])
def test_pair_capacitance_of_unequal_devices(order):
    devices = [(60e-15, 20e-15, 5e-15), (30e-15, 10e-15, 3e-15)]
    first, second = devices[order], devices[1 - order]
    value = tank.pair_capacitance(first[0], second[0], first[1], second[1], first[2], second[2])
    assert value == pytest.approx(20e-15 + 6.666666666666667e-15 + 8e-15)


# ---------------------------------------------------------------- worked numbers
def test_coupling_capacitor_at_the_centre():
    reactance = 1 / (2 * math.pi * 8.7e9 * 2.5e-12)
    assert reactance == pytest.approx(7.32, abs=0.005)
    assert 7 <= reactance <= 8


def test_chokes_against_the_tank():
    omega = 2 * math.pi * 8.7e9
    assert omega * 3.5e-9 == pytest.approx(191.3, abs=0.05)
    assert omega * 1e-9 == pytest.approx(54.66, abs=0.01)
    # 2 nH differential inductors, two per tank, and four 3.5 nH chokes
    assert tank.tank_inductance(2e-9, 3.5e-9) == pytest.approx(0.7778e-9, rel=1e-4)
    assert tank.choke_ratio(3.5e-9, 1e-9) == pytest.approx(3.5)
    # The chokes raise fo by sqrt(1 nH / 0.778 nH), about 13%
    assert math.sqrt(1e-9 / tank.tank_inductance(2e-9, 3.5e-9)) == pytest.approx(1.134, abs=0.001)


def test_lossy_form_of_a_band_centred_without_loss():
    inductance = tank.tank_inductance(2e-9, 3.5e-9)
    omega = 2 * math.pi * 8.7e9
    capacitance = 1 / (omega**2 * inductance)
    resistance = omega * inductance / 4
    frequency = tank.lossy_frequency(inductance, capacitance, resistance)
    assert frequency / 1e9 == pytest.approx(8.424, abs=0.0005)
    assert 1 - frequency / 8.7e9 == pytest.approx(0.032, abs=0.0005)


def test_capacitance_for_inverts_the_lossy_form():
    inductance, resistance = 0.778e-9, 10.6
    capacitance = tank.capacitance_for(8.7e9, inductance, resistance)
    assert tank.lossy_frequency(inductance, capacitance, resistance) == pytest.approx(8.7e9, rel=1e-12)
    assert capacitance == pytest.approx(405e-15, rel=0.01)


def test_no_resonance_past_critical_loss():
    with pytest.raises(tank.TankError):
        tank.lossy_frequency(1e-9, 1e-12, 100.0)


@pytest.mark.parametrize("coupling, capacitance, met", [
    (2.5e-12, 405e-15, True),
    (2.5e-12, 2 * 2.5e-12 / tank.COUPLING_MARGIN * 1.001, False),
    (2.5e-12, 2 * 2.5e-12 / tank.COUPLING_MARGIN * 0.999, True),
])
def test_coupling_condition(coupling, capacitance, met):
    assert (tank.coupling_ratio(coupling, capacitance) >= tank.COUPLING_MARGIN) is met


def test_coupling_ratio_of_the_first_cut():
    assert tank.coupling_ratio(2.5e-12, 405e-15) == pytest.approx(12.3, abs=0.05)


@pytest.mark.parametrize("choke, met", [(3.5e-9, True), (3e-9 * 1.001, True), (3e-9 * 0.999, False)])
def test_choke_condition(choke, met):
    assert (tank.choke_ratio(choke, 1e-9) >= tank.CHOKE_MARGIN) is met


# ---------------------------------------------------------------- inductors
def test_inductor_q_at_the_centre(block):
    tank_inductor, choke = tank.inductors(block)
    for inductor in (tank_inductor, choke):
        impedance = inductor.impedance(2 * math.pi * block.centre)
        assert impedance.imag / impedance.real == pytest.approx(block.inductor_q, rel=1e-9)
        assert inductor.impedance(0).real == pytest.approx(0.5e9 * inductor.inductance)


DECK = """* lumped inductor against the tank equations
.include {model}
xl a 0 lumped_inductor l=2n q=4 fo=8.7g rdc_per_nh=0.5
iac 0 a dc 0 ac 1
.control
ac lin 1 {at} {at}
let re = real(v(a))
let im = imag(v(a))
echo "re = $&re"
echo "im = $&im"
.endc
.end
"""


def test_inductor_model_against_ngspice(tmp_path, block):
    # At 10 GHz, away from the centre where the Q is set, the Python model
    # must give the impedance of models/lumped_inductor.sp.
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    deck = tmp_path / "inductor.sp"
    deck.write_text(DECK.format(model=ROOT / "models" / "lumped_inductor.sp", at=10e9))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith(("re = ", "im = ")):
            values[line[:2]] = float(line.split("=")[1])
    assert set(values) == {"re", "im"}, result.stdout
    impedance = tank.inductors(block)[0].impedance(2 * math.pi * 10e9)
    assert impedance.real == pytest.approx(values["re"], rel=1e-4)
    assert impedance.imag == pytest.approx(values["im"], rel=1e-4)


# ---------------------------------------------------------------- devices
# DC point of the first cut at tt and its weakest setting in an op run of
# the netlist with the bench's inductors and references: ntank 0.9989 V,
# nsrc 0.1420 V, psrc 0.4899 V and ptank 0.0021 V, and (gm - gds)/2 of
# 1.460 mS for M1 at tt and 1.186 mS at ss_hot.
NMOS_BIAS = (0.9989 - 0.1420, 0.1420)
PMOS_BIAS = (0.4899 - 0.0021, 0.3 - 0.4899)


def test_small_signal_conductance_of_the_first_cut(block):
    table = tables.load("sg13_lv_nmos", "mos_tt", 27, built())
    unit = tank.device(table, block.transistors["M1"], 1)
    values = tank.small_signal(unit, *NMOS_BIAS)
    assert -values.conductance == pytest.approx(1.460e-3, rel=0.03)


@pytest.mark.parametrize("device, sign, gate_source, vsb", [
    ("sg13_lv_nmos", 1, *NMOS_BIAS),
    ("sg13_lv_pmos", -1, *PMOS_BIAS),
])
def test_describing_function_at_a_small_swing(block, device, sign, gate_source, vsb):
    table = tables.load(device, "mos_tt", 27, built())
    unit = tank.device(table, block.transistors["M1" if sign > 0 else "M3"], sign)
    small = tank.small_signal(unit, gate_source, vsb)
    cycle = tank.pair_cycle(unit, gate_source, 0.002, vsb)
    assert cycle.conductance == pytest.approx(small.conductance, rel=0.01)
    assert cycle.capacitance == pytest.approx(small.capacitance, rel=0.01)
    assert cycle.average_current == pytest.approx(small.average_current, rel=0.01)


def test_negative_conductance_falls_with_swing(block):
    table = tables.load("sg13_lv_nmos", "mos_tt", 27, built())
    unit = tank.device(table, block.transistors["M1"], 1)
    values = [-tank.pair_cycle(unit, 0.998, swing, 0.0).conductance for swing in (0.1, 0.4, 0.8)]
    assert values[0] > values[1] > values[2] > 0


def test_swing_past_the_tables_is_an_error(block):
    table = tables.load("sg13_lv_nmos", "mos_tt", 27, built())
    unit = tank.device(table, block.transistors["M1"], 1)
    tank.pair_cycle(unit, 1.0, 1.98, 0.0)
    with pytest.raises(tables.TableError, match="above the table's upper bound"):
        tank.pair_cycle(unit, 1.0, 2.2, 0.0)


# ---------------------------------------------------------------- whole core
def test_first_cut_weakest_setting_at_tt(block):
    # The tune bench of the first cut at tt gives 9.114 GHz and 0.499 V at
    # this setting (signoff sim tune --schematic --corner tt).
    result = tank.weakest(block, "tt", built())
    assert result.frequency == pytest.approx(9.114e9, rel=0.05)
    assert result.swing == pytest.approx(0.499, rel=0.10)
    assert result.frequency == pytest.approx(result.lossy_frequency, rel=0.10)


def test_start_up_of_the_first_cut(block):
    state = tank.core(block, "ss_hot", built())
    values = tank.start_up(state, block.weakest["vwell"], block.weakest["ibias_p"])
    assert values["loop_gain"] > 1
    assert values["nmos"] == pytest.approx(1.186e-3, rel=0.05)


def test_core_without_start_up(block, tmp_path):
    # NMOS pair of 1 um, and each tail the size of its own reference
    text = FAMILY.read_text().replace('w  = "5 um"', 'w  = "1 um"')
    text = text.replace("pmos_ratio         = 16", "pmos_ratio         = 1")
    text = text.replace("nmos_ratio         = 16", "nmos_ratio         = 1")
    path = tmp_path / "family.toml"
    path.write_text(text)
    weak = family.block(path, BLOCK)
    with pytest.raises(tank.TankError, match="no start-up"):
        tank.weakest(weak, "ss_hot", built())


def test_tail_past_the_well_range(block):
    # At vwell 0 V psrc would sit more than 0.4 V above the well, past the tables
    state = tank.core(block, "tt", built())
    with pytest.raises(tank.TankError, match="psrc"):
        tank.oscillate(state, 0.0, 175e-6)


# ---------------------------------------------------------------- mirrors
@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_reference_without_current_fails(block, current):
    state = tank.core(block, "tt", built())
    with pytest.raises(tank.TankError, match="must be positive"):
        tank.diode_voltage(state, state.preference, current)


def test_reference_past_the_tables_fails(block):
    # 2.5 um of M8 carries far less than 50 mA even at 2 V
    state = tank.core(block, "tt", built())
    with pytest.raises(tank.TankError, match="edge of the tables"):
        tank.diode_voltage(state, state.nreference, 50e-3)


@pytest.mark.parametrize("reference", ["preference", "nreference"])
def test_reference_voltage_rises_with_current(block, reference):
    state = tank.core(block, "tt", built())
    unit = getattr(state, reference)
    low, high = (tank.diode_voltage(state, unit, current) for current in (100e-6, 200e-6))
    assert 0.2 < low < high < 1.0


def test_mirror_rooms_of_the_first_cut(block):
    # A diode-connected reference keeps its VT of room. The first cut's NMOS
    # tail sits in triode, its drain at about 0.14 V under a 0.24 V overdrive.
    state = tank.core(block, "tt", built())
    _, nsrc, _ = tank.nmos_side(state, 0.0, exact=True)
    psrc, _, _ = tank.pmos_side(state, 0.0, block.weakest["vwell"], block.weakest["ibias_p"], exact=True)
    room = tank.saturation(state, nsrc, psrc, block.weakest["ibias_p"])
    assert set(room.margins) == {"M5", "M6", "M7", "M8"}
    assert room.margins["M6"] > 0.2 and room.margins["M8"] > 0.2
    assert room.least[0] == "M7" and room.least[1] < 0


@pytest.mark.parametrize("frequencies, low, high", [
    ((8.9e9, 9.1e9, 9.0e9), 8.9e9, 9.1e9),
    ((9.1e9, 8.9e9, 9.0e9), 8.9e9, 9.1e9),
])
def test_band_picks_the_lowest_and_highest(frequencies, low, high):
    class Point:
        def __init__(self, frequency):
            self.frequency = frequency

    band = tank.Band("tt", {index: Point(value) for index, value in enumerate(frequencies)})
    assert band.fmin == low and band.fmax == high
    assert band.span == pytest.approx(high - low)


# ---------------------------------------------------------------- start-up time
class Fixed:
    def __init__(self, **values):
        self.__dict__.update(values)


def fixed_envelope(monkeypatch, final, rate=lambda swing: 4e9, capacitance=0.4e-12, frequency=9e9):
    """Equations whose envelope grows at rate(swing) on a fixed capacitance."""
    monkeypatch.setattr(tank, "oscillate", lambda *args: Fixed(swing=final, frequency=frequency))
    monkeypatch.setattr(tank, "small_signal_frequency", lambda *args: frequency)
    monkeypatch.setattr(tank, "growth", lambda core, swing, *args: tank.Growth(rate(swing), frequency,
                                                                                capacitance))
    return Fixed(block=Fixed(name="case"), corner="tt")


def test_startup_time_of_a_constant_rate(monkeypatch):
    # A kick of 0.4 fC on 0.4 pF leaves 1 mV; at 4e9 /s the envelope takes
    # ln(0.54 / 0.001) / 4e9 = 1.5729 ns to reach 90% of 0.6 V, and the bench
    # counts the end of that cycle, half a period of 9 GHz later.
    core = fixed_envelope(monkeypatch, 0.6)
    found = tank.startup_time(core, 0.3, 200e-6, 0.4e-15, 0.9, 0.4)
    assert found.start == pytest.approx(1e-3)
    assert found.end == pytest.approx(0.54)
    assert found.time == pytest.approx(math.log(540) / 4e9 + 0.5 / 9e9, rel=1e-6)
    assert found.time == pytest.approx(1.5729e-9 + 0.0556e-9, rel=1e-4)


def test_startup_time_halves_with_twice_the_rate(monkeypatch):
    slow = tank.startup_time(fixed_envelope(monkeypatch, 0.6, rate=lambda swing: 2e9), 0.3, 200e-6,
                             0.4e-15, 0.9, 0.4)
    fast = tank.startup_time(fixed_envelope(monkeypatch, 0.6, rate=lambda swing: 4e9), 0.3, 200e-6,
                             0.4e-15, 0.9, 0.4)
    assert slow.time - 0.5 / 9e9 == pytest.approx(2 * (fast.time - 0.5 / 9e9), rel=1e-6)


def test_startup_time_of_a_falling_rate(monkeypatch):
    # rate = r0 (1 - A / 0.6): the integral of dA / (A rate) from 0.01 V to
    # 0.54 V is (ln(0.54 / 0.01) - ln(0.06 / 0.59)) / r0
    r0 = 4e9
    core = fixed_envelope(monkeypatch, 0.6, rate=lambda swing: r0 * (1 - swing / 0.6))
    found = tank.startup_time(core, 0.3, 200e-6, 0.4e-15, 0.9, 0.4)
    settling = (math.log(0.54 / 0.01) - math.log((1 - 0.54 / 0.6) / (1 - 0.01 / 0.6))) / r0
    assert found.settling == pytest.approx(settling, rel=1e-4)
    assert found.linear == pytest.approx(math.log(0.01 / 1e-3) / (r0 * (1 - 0.01 / 0.6)), rel=1e-9)


@pytest.mark.parametrize("final, end", [(0.6, 0.54), (0.42, 0.4)])
def test_startup_end_point_takes_the_larger_of_fraction_and_floor(monkeypatch, final, end):
    found = tank.startup_time(fixed_envelope(monkeypatch, final), 0.3, 200e-6, 0.4e-15, 0.9, 0.4)
    assert found.end == pytest.approx(end)


@pytest.mark.parametrize("final, fails", [(0.4, True), (0.401, False)])
def test_startup_end_point_at_the_final_swing(monkeypatch, final, fails):
    core = fixed_envelope(monkeypatch, final)
    if fails:
        with pytest.raises(tank.TankError, match="under the end point"):
            tank.startup_time(core, 0.3, 200e-6, 0.4e-15, 0.9, 0.4)
    else:
        assert tank.startup_time(core, 0.3, 200e-6, 0.4e-15, 0.9, 0.4).end == pytest.approx(0.4)


def test_startup_envelope_that_stops_growing(monkeypatch):
    core = fixed_envelope(monkeypatch, 0.6, rate=lambda swing: 4e9 if swing < 0.3 else -1e8)
    with pytest.raises(tank.TankError, match="stops growing"):
        tank.startup_time(core, 0.3, 200e-6, 0.4e-15, 0.9, 0.4)


@pytest.mark.parametrize("rate", [0.0, -1e9, math.nan])
def test_startup_without_growth(monkeypatch, rate):
    core = fixed_envelope(monkeypatch, 0.6, rate=lambda swing: rate)
    with pytest.raises(tank.TankError, match="does not grow"):
        tank.startup_time(core, 0.3, 200e-6, 0.4e-15, 0.9, 0.4)


@pytest.mark.parametrize("charge", [4e-15, 0.0])
def test_startup_kick_outside_the_small_signal_range(monkeypatch, charge):
    # 4 fC on 0.4 pF leaves 10 mV, the smallest swing of the search
    core = fixed_envelope(monkeypatch, 0.6)
    with pytest.raises(tank.TankError, match="the kick leaves"):
        tank.startup_time(core, 0.3, 200e-6, charge, 0.9, 0.4)


def test_growth_of_a_parallel_tank(block):
    # For the first cut at tt the slope of Im(Y) gives a capacitance between
    # the NMOS side alone and the sum of both sides, and the rate at the
    # smallest swing is -Re(Y) / 2C of the same balance.
    state = tank.core(block, "tt", built())
    vwell, current = block.weakest["vwell"], block.weakest["ibias_p"]
    guess = tank.small_signal_frequency(state, vwell, current)
    found = tank.growth(state, tank.SMALLEST_SWING, vwell, current, guess)
    balance = tank.balance_at(state, tank.SMALLEST_SWING, vwell, current, guess)
    assert found.rate == pytest.approx(-balance.real / (2 * found.capacitance), rel=1e-12)
    assert found.rate > 0
    low = balance.nmos.capacitance + state.fixed
    high = low + balance.pmos.capacitance
    assert low < found.capacitance < 2 * high
