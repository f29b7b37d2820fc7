# ------------------------------------------------------------------------
# test_tank_wiring.py
# Wiring resistance and capacitance in the tank equations
# ------------------------------------------------------------------------
import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from conftest import ROOT
from test_sweep import AGREEMENT, FIGURES, PAIR_FIGURES, built

from dasil import family, sweep, tank, wiring

BLOCK  = "coupled_vco_8g7"
RECORD = ROOT / "design" / "sized" / f"{BLOCK}.toml"
CORE   = ROOT / "tests" / "cases" / "wiring_core.spice"
EXACT  = 1e-12

# pytest.approx allows 1e-12 absolute by default, which would pass any
# capacitance, so every comparison below sets abs to zero.

RESISTANCE = {"M1.D": 5.0, "M2.D": 6.0, "M1.G": 2.0, "M2.G": 3.0, "M1.S": 9.0,
              "M3.D": 4.0, "M4.D": 4.5, "M3.G": 1.0, "M4.G": 0.5, "M3.S": 9.0}
CAPACITANCE = {"ntank_p": 3e-15, "ntank_n": 4e-15, "ptank_p": 5.5e-15, "ptank_n": 5e-15, "vdd": 9e-15}


@pytest.fixture(scope="module")
def block():
    return family.block(RECORD, BLOCK)


@pytest.fixture(scope="module")
def state(block):
    return tank.core(block, "tt", built())


@pytest.fixture(scope="module")
def base(block, state):
    setting = block.weakest
    return tank.oscillate(state, setting["vwell"], setting["ibias_p"])


def wired(state, **figures):
    # The copy shares the core's cache of NMOS sides, which the wiring does not change
    return replace(state, wiring=tank.Wiring(**figures))


# ---------------------------------------------------------------- figures of the layout
def test_figures_by_hand():
    found = tank.Wiring.from_figures(RESISTANCE, CAPACITANCE, "hand")
    # (3 + 4) / 4 fF, (5.5 + 5) / 4 fF, (5 + 6 + 2 + 3) / 2 ohm, (4 + 4.5 + 1 + 0.5) / 2 ohm
    assert found.nmos_capacitance == pytest.approx(1.75e-15, rel=EXACT, abs=0)
    assert found.pmos_capacitance == pytest.approx(2.625e-15, rel=EXACT, abs=0)
    assert found.nmos_resistance == pytest.approx(8.0, rel=EXACT, abs=0)
    assert found.pmos_resistance == pytest.approx(5.0, rel=EXACT, abs=0)
    assert found.source == "hand"


def test_figures_of_an_extraction():
    figures = wiring.measure(CORE)
    found = tank.Wiring.from_figures(figures["resistance"], figures["capacitance"], CORE.name)
    ohms, farads = figures["resistance"], figures["capacitance"]
    assert found.nmos_resistance == pytest.approx(sum(ohms[key] for key in ("M1.D", "M2.D", "M1.G", "M2.G")) / 2,
                                                   rel=EXACT, abs=0)
    assert found.pmos_capacitance == pytest.approx((farads["ptank_p"] + farads["ptank_n"]) / 4, rel=EXACT, abs=0)
    assert found.nmos_resistance > 0 and found.pmos_capacitance > 0


def test_zero_figures_are_no_wiring():
    zero = tank.Wiring.from_figures(dict.fromkeys(RESISTANCE, 0.0), dict.fromkeys(CAPACITANCE, 0.0), "empty")
    assert zero == tank.NO_WIRING


@pytest.mark.parametrize("resistance, capacitance, match", [
    ({key: value for key, value in RESISTANCE.items() if key != "M2.G"}, CAPACITANCE, "no ohm figure for M2.G"),
    (RESISTANCE, {key: value for key, value in CAPACITANCE.items() if key != "ptank_n"}, "no F figure for ptank_n"),
    ({**RESISTANCE, "M3.D": -1.0}, CAPACITANCE, "M3.D in ohm of -1.0 is not a finite value"),
    (RESISTANCE, {**CAPACITANCE, "ntank_p": math.nan}, "ntank_p in F of nan"),
    (RESISTANCE, {**CAPACITANCE, "ntank_n": math.inf}, "ntank_n in F of inf"),
    ({**RESISTANCE, "M1.D": "5 ohm"}, CAPACITANCE, "M1.D in ohm of '5 ohm' is not a number"),
    ([5.0, 6.0], CAPACITANCE, "not a table of names"),
])
def test_bad_figures_fail(resistance, capacitance, match):
    with pytest.raises(tank.TankError, match=match):
        tank.Wiring.from_figures(resistance, capacitance, "bad")


def test_negative_wiring_fails():
    with pytest.raises(tank.TankError, match="pmos_resistance of -2.0"):
        tank.Wiring(pmos_resistance=-2.0)


def test_core_takes_only_a_wiring(block):
    with pytest.raises(tank.TankError, match="not a Wiring"):
        tank.core(block, "tt", built(), wiring={"nmos_capacitance": 1e-15})


# ---------------------------------------------------------------- pair through a series resistance
OMEGA = 2 * math.pi * 10e9


def test_capacitive_pair_gains_loss():
    # 100 fF at 10 GHz is 6.283 mS, R wC = 0.0251, so
    # G' = R (wC)^2 / (1 + (R wC)^2) = 157.8 uS and C' = C / (1 + (R wC)^2)
    conductance, capacitance = tank.through_resistance(0.0, 100e-15, OMEGA, 4.0)
    assert conductance == pytest.approx(157.81e-6, rel=1e-4, abs=0)
    assert capacitance == pytest.approx(99.937e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("pair, resistance, expected", [
    # wC of 6.28 mS exceeds |G|, so the loss rises
    ((-1e-3, 100e-15), 4.0, (-0.84429e-3, 100.741e-15)),
    # |G| of 4 mS exceeds wC of 1.88 mS, so the negative resistance outweighs R and G falls
    ((-4e-3, 30e-15), 10.0, (-4.12652e-3, 32.540e-15)),
])
def test_negative_pair_through_resistance(pair, resistance, expected):
    conductance, capacitance = tank.through_resistance(*pair, OMEGA, resistance)
    series = 1 / (1 / (pair[0] + 1j * OMEGA * pair[1]) + resistance)
    assert conductance == pytest.approx(series.real, rel=EXACT, abs=0)
    assert capacitance == pytest.approx(series.imag / OMEGA, rel=EXACT, abs=0)
    assert conductance == pytest.approx(expected[0], rel=1e-4, abs=0)
    assert capacitance == pytest.approx(expected[1], rel=1e-4, abs=0)


def test_zero_resistance_keeps_the_pair():
    assert tank.through_resistance(-2e-3, 80e-15, OMEGA, 0.0) == (-2e-3, 80e-15)


# Stand-ins for the pairs and the core around them
NMOS_PAIR = SimpleNamespace(conductance=-3e-3, capacitance=25e-15)
PMOS_PAIR = SimpleNamespace(conductance=-1e-3, capacitance=300e-15)


def stand_in(block, layout):
    return SimpleNamespace(block=block, fixed=4e-15, coupling=2.5e-12, wiring=layout)


def test_admittance_against_the_network(block):
    layout = tank.Wiring(nmos_capacitance=2e-15, pmos_capacitance=3e-15, nmos_resistance=8.0, pmos_resistance=5.0)
    omega = 2 * math.pi * 9e9
    total, ratio = tank.admittance(stand_in(block, layout), omega, NMOS_PAIR, PMOS_PAIR)

    inductive = tank.side_admittance(block, omega)
    nside = 1 / (1 / (-3e-3 + 1j * omega * 25e-15) + 8.0) + 1j * omega * (4e-15 + 2e-15) + inductive
    pside = 1 / (1 / (-1e-3 + 1j * omega * 300e-15) + 5.0) + 1j * omega * 3e-15 + inductive
    coupled = 1j * omega * 2.5e-12 / 2
    expected = nside + pside * coupled / (coupled + pside)
    assert total.real == pytest.approx(expected.real, rel=EXACT, abs=0)
    assert total.imag == pytest.approx(expected.imag, rel=EXACT, abs=0)
    assert ratio == pytest.approx(abs(coupled / (coupled + pside)), rel=EXACT, abs=0)


def test_nmos_wiring_capacitance_adds_its_susceptance(block):
    omega = 2 * math.pi * 9e9
    added = tank.admittance(stand_in(block, tank.Wiring(nmos_capacitance=2e-15)), omega, NMOS_PAIR, PMOS_PAIR)[0]
    plain = tank.admittance(stand_in(block, tank.NO_WIRING), omega, NMOS_PAIR, PMOS_PAIR)[0]
    difference = added - plain
    # 2 fF at 9 GHz is 113.1 uS
    assert difference.imag == pytest.approx(113.10e-6, rel=1e-4, abs=0)
    assert difference.real == pytest.approx(0.0, abs=1e-12)


# ---------------------------------------------------------------- the sized core
def test_zero_wiring_equals_no_wiring(block, state, base):
    setting = block.weakest
    zero = tank.core(block, "tt", built(), wiring=tank.Wiring(source="empty"))
    assert zero.wiring == tank.NO_WIRING and state.wiring is tank.NO_WIRING
    assert tank.oscillate(zero, setting["vwell"], setting["ibias_p"]) == base


def test_wiring_capacitance_enters_the_tank(block, state, base):
    setting = block.weakest
    found = tank.oscillate(wired(state, nmos_capacitance=2e-15, pmos_capacitance=3e-15), setting["vwell"],
                           setting["ibias_p"])
    own = found.nmos.capacitance + state.fixed + found.pmos.capacitance
    assert found.tank_capacitance - own == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert found.lossy_frequency < base.lossy_frequency
    plain = tank.small_signal_frequency(state, setting["vwell"], setting["ibias_p"])
    assert tank.small_signal_frequency(wired(state, nmos_capacitance=2e-15), setting["vwell"],
                                       setting["ibias_p"]) < plain


def test_capacitance_lowers_fo_by_the_hand_figure(block, state, base):
    # 2% of the tank, half on each tank, against f (1 - dC / 2 C_tank)
    setting = block.weakest
    added = 0.02 * base.tank_capacitance
    found = tank.oscillate(wired(state, nmos_capacitance=added / 2, pmos_capacitance=added / 2), setting["vwell"],
                           setting["ibias_p"])
    shift = found.frequency - base.frequency
    hand = -base.frequency * added / (2 * base.tank_capacitance)
    assert shift == pytest.approx(hand, rel=0.10, abs=0)


def test_capacitance_on_either_tank(block, state, base):
    # The PMOS tank is seen through the coupling capacitors, 2C about 14
    # times the tank, so the same capacitance moves fo about a quarter less
    # there than on the NMOS tank. Each stays within 20% of the hand figure.
    setting = block.weakest
    added = 0.02 * base.tank_capacitance
    hand = -base.frequency * added / (2 * base.tank_capacitance)
    shifts = {}
    for side in ("nmos", "pmos"):
        found = tank.oscillate(wired(state, **{f"{side}_capacitance": added}), setting["vwell"], setting["ibias_p"])
        shifts[side] = found.frequency - base.frequency
        assert shifts[side] == pytest.approx(hand, rel=0.20, abs=0), side
    assert shifts["nmos"] < shifts["pmos"] < 0


def test_resistance_lowers_the_swing(block, state, base):
    setting = block.weakest
    layout = tank.Wiring.from_figures(RESISTANCE, CAPACITANCE)
    found = tank.oscillate(wired(state, nmos_resistance=layout.nmos_resistance,
                                 pmos_resistance=layout.pmos_resistance), setting["vwell"], setting["ibias_p"])
    assert found.swing < 0.95 * base.swing
    assert found.tank_capacitance == pytest.approx(base.tank_capacitance, rel=0.05, abs=0)
    assert found.frequency == pytest.approx(base.frequency, rel=0.05, abs=0)


# ---------------------------------------------------------------- arrays
def test_arrays_agree_with_tank(block, state):
    # A core without wiring rides in the same batch and must come out as it does alone
    layout = tank.Wiring.from_figures(RESISTANCE, CAPACITANCE)
    settings = [block.weakest, block.strongest]
    entries = [(replace(state, wiring=layout), setting["vwell"], setting["ibias_p"]) for setting in settings]
    entries.append((state, block.weakest["vwell"], block.weakest["ibias_p"]))
    run = sweep.Sweep(entries)
    found = run.oscillate()
    for element, (core, vwell, ibias_p) in enumerate(entries):
        expected = tank.oscillate(core, vwell, ibias_p)
        assert not run.elements.failure[element], run.elements.failure[element]
        for name in FIGURES:
            assert getattr(found, name)[element] == pytest.approx(getattr(expected, name), rel=AGREEMENT, abs=0), \
                f"{element}: {name}"
        for side in ("nmos", "pmos"):
            for name in PAIR_FIGURES:
                assert getattr(getattr(found, side), name)[element] == pytest.approx(
                    getattr(getattr(expected, side), name), rel=AGREEMENT, abs=0), f"{element}: {side} {name}"
        for name, value in tank.start_up(core, vwell, ibias_p).items():
            assert run.startup[name][element] == pytest.approx(value, rel=AGREEMENT, abs=0), f"{element}: {name}"

    alone = sweep.Sweep(entries[2:]).oscillate()
    assert alone.frequency[0] == found.frequency[2]
    assert alone.swing[0] == found.swing[2]
