# ------------------------------------------------------------------------
# test_sweep.py
# Tank equations as arrays against the one-setting solver
# ------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT

from dasil import check_fo, family, sizer, sweep, tables, tank

BLOCK = "coupled_vco_8g7"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Relative agreement of the arrays with tank.py
AGREEMENT = 1e-6

FIGURES = ("frequency", "swing", "pmos_swing", "current", "tank_capacitance", "lossy_frequency", "loss", "psrc",
           "nsrc")
PAIR_FIGURES = ("conductance", "average_current", "gate", "drain", "cross")


def built():
    if not (ROOT / "build" / "tables" / "manifest.json").is_file():
        raise AssertionError("build/tables: the tables are not built (run make tables)")
    return str(ROOT / "build" / "tables")


def case_blocks(path):
    cases, _ = check_fo.read_cases(path)
    return [(case.name, family.block(case.family, BLOCK)) for case in cases]


def entries_of(blocks, folder):
    entries, labels = [], []
    for name, block in blocks:
        for corner in CORNERS:
            state = tank.core(block, corner, folder)
            for vwell in block.grid["vwell"]:
                for ibias_p in block.grid["ibias_p"]:
                    entries.append((state, vwell, ibias_p))
                    labels.append(f"{name} {corner} vwell {vwell:g} ibias_p {ibias_p * 1e6:g} uA")
    return entries, labels


@pytest.fixture(scope="module")
def fixed_cases():
    """Every setting of the fixed cases of check-fo and check-sizer at tt, ss_hot and ff_cold, swept once."""
    folder = built()
    blocks = case_blocks(check_fo.CASES) + case_blocks(ROOT / "tests" / "cases" / "sizer_cases.toml")
    entries, labels = entries_of(blocks, folder)
    run = sweep.Sweep(entries)
    return entries, labels, run, run.oscillate()


# ---------------------------------------------------------------- against tank.py
def test_every_setting_agrees_with_tank(fixed_cases):
    entries, labels, run, found = fixed_cases
    compared = failed = 0
    for element, ((state, vwell, ibias_p), label) in enumerate(zip(entries, labels)):
        try:
            expected = tank.oscillate(state, vwell, ibias_p)
        except (tank.TankError, tables.TableError, ValueError, ArithmeticError) as error:
            assert run.elements.failure[element], f"{label}: tank.py fails ({error}), the arrays give a figure"
            failed += 1
            continue
        assert not run.elements.failure[element], f"{label}: the arrays fail ({run.elements.failure[element]})"
        for name in FIGURES:
            # abs=0, because the default absolute tolerance of 1e-12 would pass any capacitance
            assert getattr(found, name)[element] == pytest.approx(getattr(expected, name), rel=AGREEMENT, abs=0), \
                f"{label}: {name}"
        for side in ("nmos", "pmos"):
            for name in PAIR_FIGURES:
                assert getattr(getattr(found, side), name)[element] == pytest.approx(
                    getattr(getattr(expected, side), name), rel=AGREEMENT, abs=0), f"{label}: {side} {name}"
        compared += 1
    # long_pmos does not start at ss_hot at five of its six settings
    assert compared >= 100 and failed >= 1


def test_failures_name_their_setting(fixed_cases):
    entries, labels, run, _ = fixed_cases
    failures = [text for text in run.elements.failure if text]
    assert failures and all("no start-up" in text and "vwell" in text for text in failures)


def test_mirror_margins_agree_with_tank(fixed_cases):
    entries, labels, run, found = fixed_cases
    margins = run.saturation(found)
    for element, ((state, vwell, ibias_p), label) in enumerate(zip(entries, labels)):
        if run.elements.failure[element]:
            continue
        expected = tank.saturation(state, found.nsrc[element], found.psrc[element], ibias_p).margins
        for device, value in expected.items():
            assert margins[device][element] == pytest.approx(value, rel=AGREEMENT, abs=1e-9), f"{label}: {device}"


def test_start_up_agrees_with_tank(fixed_cases):
    entries, labels, run, _ = fixed_cases
    for element in range(0, len(entries), 7):
        state, vwell, ibias_p = entries[element]
        expected = tank.start_up(state, vwell, ibias_p)
        for name, value in expected.items():
            assert run.startup[name][element] == pytest.approx(value, rel=AGREEMENT), f"{labels[element]}: {name}"


def test_high_supply_agrees_with_tank():
    folder = built()
    block = family.block(ROOT / "design" / "sized" / f"{BLOCK}.toml", BLOCK)
    state = tank.core(replace(block, supply=1.05), "ff_cold", folder)
    setting = block.strongest
    run = sweep.Sweep([(state, setting["vwell"], setting["ibias_p"])])
    found = run.oscillate()
    try:
        expected = tank.oscillate(state, setting["vwell"], setting["ibias_p"])
    except (tank.TankError, tables.TableError) as error:
        assert run.elements.failure[0], f"tank.py fails ({error}), the arrays give a figure"
        return
    assert not run.elements.failure[0]
    assert found.swing[0] == pytest.approx(expected.swing, rel=AGREEMENT)
    assert found.current[0] == pytest.approx(expected.current, rel=AGREEMENT)


# ---------------------------------------------------------------- batches
def test_an_element_does_not_depend_on_its_batch(fixed_cases):
    entries, _, run, found = fixed_cases
    chosen = [entries[3], entries[40]]
    for order in (chosen, chosen[::-1]):
        alone = sweep.Sweep(order).oscillate()
        for position, entry in enumerate(order):
            element = entries.index(entry)
            assert alone.frequency[position] == found.frequency[element]
            assert alone.swing[position] == found.swing[element]


def test_scores_of_a_population_equal_those_one_at_a_time():
    spec = sizer.read_spec(ROOT / "design" / "family.toml", BLOCK)
    folder = built()
    names, bounds, integral = sizer.variables(spec)
    generator = np.random.default_rng(7)
    vectors = [[generator.integers(int(low), int(high) + 1) if whole else generator.uniform(low, high)
                for (low, high), whole in zip(bounds, integral)] for _ in range(2)]
    alone = [sizer.objective([vector], spec, folder)[0] for vector in vectors]
    assert alone[0] != alone[1]
    assert sizer.objective(vectors, spec, folder) == alone
    assert sizer.objective(vectors[::-1], spec, folder) == alone[::-1]


# ---------------------------------------------------------------- search inside a side
@pytest.mark.parametrize("hint", [0, 5, 40, 10_000])
def test_side_from_any_hint_finds_the_scan_crossing(fixed_cases, hint):
    # A bracket one step off would extrapolate the balance past its two
    # points, which moves psrc by far more than the reference's tolerance
    entries, _, run, _ = fixed_cases
    elements = run.elements
    index = np.arange(0, len(entries), 9)
    swing = np.full(index.size, 0.6)
    gates = run.pgate[index]
    found = elements.side("pmos", index, swing, np.full(index.size, hint), vwell=elements.vwell[index], gate=gates)
    for position, element in enumerate(index):
        state, vwell, ibias_p = entries[element]
        psrc, drop, _ = tank.pmos_side(state, 0.6, vwell, ibias_p)
        assert found.source[position] == pytest.approx(psrc, rel=1e-9)
        assert found.tank[position] == pytest.approx(drop, rel=1e-9)


@pytest.mark.parametrize("offset", [0.96, 1.04, 0.9, 1.1])
def test_resonance_inside_and_past_the_window(fixed_cases, offset):
    # 3 to 4 percent lies inside the window of 4 scan steps of 1.16%, 9 and
    # 10 percent lie past it, where the whole scan is read
    entries, _, run, found = fixed_cases
    element = 0
    state, vwell, ibias_p = entries[element]
    nmos = found.nmos.take([element])
    pmos = found.pmos.take([element])
    guess = found.frequency[element] * offset
    value = run.elements.resonance(np.array([element]), nmos, pmos, np.array([guess]))[0]
    scalar_nmos = tank.PairCycle(0.0, nmos.conductance[0], nmos.average_current[0], nmos.gate[0], nmos.drain[0],
                                 nmos.cross[0])
    scalar_pmos = tank.PairCycle(0.0, pmos.conductance[0], pmos.average_current[0], pmos.gate[0], pmos.drain[0],
                                 pmos.cross[0])
    assert value == pytest.approx(tank.resonance(state, scalar_nmos, scalar_pmos, guess), rel=1e-12)


# ---------------------------------------------------------------- inputs
def test_no_element_fails():
    with pytest.raises(tank.TankError, match="no element"):
        sweep.Sweep([])


def test_length_off_the_tables_fails():
    folder = built()
    block = family.block(ROOT / "tests" / "cases" / "first_cut.toml", BLOCK)
    state = tank.core(block, "tt", folder)
    off = replace(state, nmos=replace(state.nmos, length=0.15e-6))
    with pytest.raises(tank.TankError, match="not a length of the tables"):
        sweep.Sweep([(off, 0.5, 100e-6)])


def test_negative_reference_current_fails_the_element_only():
    folder = built()
    block = family.block(ROOT / "tests" / "cases" / "first_cut.toml", BLOCK)
    state = tank.core(block, "tt", folder)
    run = sweep.Sweep([(state, block.grid["vwell"][0], -10e-6), (state, block.grid["vwell"][0],
                                                                 block.grid["ibias_p"][0])])
    found = run.oscillate()
    assert "must be positive" in run.elements.failure[0]
    assert not run.elements.failure[1] and math.isfinite(found.frequency[1])
