# ------------------------------------------------------------------------
# test_estimate.py
# Wiring estimate fit, prediction and check
# ------------------------------------------------------------------------
import math
import re
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import ROOT

from dasil import estimate, family, sizer, tank

CASES    = ROOT / "tests" / "cases"
CORE     = CASES / "estimate_core.spice"
KNOWN    = CASES / "estimate_core.toml"
GARBLED  = CASES / "estimate_garbled.toml"
BLOCK    = CASES / "estimate_block.toml"
NAME     = "coupled_vco_8g7"
EXACT    = 1e-9
FEMTO    = 1e-15

# Known laws of the synthetic cases: form and coefficients (ohm, fF)
LAWS = {
    "M1.D":    (("1", "M1.inverse_w"), (1.2, 32.0)),
    "M3.G":    (("1", "M3.inverse_finger", "M3.gate"), (0.3, 4.0, 2.0)),
    "M7.S":    (("1", "M7.inverse_w"), (0.5, 20.0)),
    "C3.MINUS": (("1", "C3.area"), (0.4, 0.01)),
    "ntank_p": (("1", "M1.w"), (12.0, 0.4)),
    "psrc":    (("1", "M3.w", "M5.ng"), (5.0, 0.3, 0.2)),
}
CONSTANT = {"resistance": 1.0, "capacitance": 20.0}

# Search ranges that hold every synthetic case
WIDE = {"M1.w": ("nmos_width", 1.0, 100.0), "M3.w": ("pmos_width", 1.0, 1000.0),
        "M3.l": ("pmos_length", 0.1, 1.0)}


# ---------------------------------------------------------------- synthetic cases
def synthetic_sizes(count, seed=7):
    generator = np.random.default_rng(seed)
    cases = []
    for index in range(count):
        sizes = {}
        for name, (least, greatest, most_fingers) in {"M1": (4, 40, 40), "M3": (20, 320, 100),
                                                      "M5": (10, 100, 64), "M7": (2, 96, 40)}.items():
            sizes[f"{name}.w"] = round(float(generator.uniform(least, greatest)), 3)
            sizes[f"{name}.l"] = round(float(generator.uniform(0.13, 0.45)), 3)
            sizes[f"{name}.ng"] = float(generator.integers(1, most_fingers))
        sizes["C1.w"] = sizes["C1.l"] = round(float(generator.uniform(38, 44)), 3)
        if index % 3:
            sizes["C3.w"] = sizes["C3.l"] = round(float(generator.uniform(1.5, 14)), 3)
        cases.append(sizes)
    return cases


def law_of(name):
    pairs = estimate.extraction.MIRRORS + estimate.extraction.GATE_MIRRORS + estimate.extraction.NET_MIRRORS
    mirrors = {second: first for first, second in pairs}
    return LAWS.get(name) or LAWS.get(mirrors.get(name))


def figure(name, kind, sizes):
    law = law_of(name)
    if law is None:
        return CONSTANT[kind]
    values = estimate.features(sizes)
    return sum(coefficient * values[feature] for feature, coefficient in zip(*law))


def synthetic_cases(count=8, seed=7):
    cases = []
    for index, sizes in enumerate(synthetic_sizes(count, seed)):
        resistance = {name: figure(name, "resistance", sizes) for name in estimate.RESISTANCES
                      if not name.startswith("C3") or "C3.w" in sizes}
        capacitance = {net: figure(net, "capacitance", sizes) * FEMTO for net in estimate.NETS}
        bench = estimate.Bench(8.8, 8.5, -5.2, -4.6, allowance_ff_per_um=round(0.15 + 0.01 * index, 6),
                               core_predicted_ms=-4.7, share=0.4)
        cases.append(estimate.Case(f"case_{index}", "synthetic", sizes, resistance, capacitance, bench))
    return cases


@pytest.fixture(scope="module")
def fitted():
    cases = synthetic_cases()
    return cases, estimate.fit(cases)


def core_block():
    return family.block(BLOCK, NAME)


def sized(**changes):
    """Sizes of the hand-written block with some changed, in um."""
    sizes = estimate.block_sizes(core_block())
    sizes.update(changes)
    return sizes


def edited(tmp_path, old, new, source=KNOWN, name="estimate.toml"):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def run_check(capsys, netlist=CORE, estimate_path=KNOWN):
    status = estimate.main(["check", NAME, "--netlist", str(netlist), "--family", str(BLOCK),
                            "--estimate", str(estimate_path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ---------------------------------------------------------------- fit
@pytest.mark.parametrize("lead", list(LAWS))
def test_fit_recovers_known_law(fitted, lead):
    _, fits = fitted
    form, coefficients = LAWS[lead]
    assert fits[lead].form == form
    assert fits[lead].coefficients == pytest.approx(coefficients, rel=1e-7)
    assert fits[lead].error < 1e-9


def test_constant_figure_takes_the_constant_form(fitted):
    _, fits = fitted
    assert fits["M5.S"].form == ("1",)
    assert fits["M5.S"].coefficients == pytest.approx((CONSTANT["resistance"],), rel=EXACT)
    assert fits["nsrc"].coefficients == pytest.approx((CONSTANT["capacitance"],), rel=EXACT)


def test_mirror_shares_the_form_of_its_lead(fitted):
    _, fits = fitted
    for first, second in estimate.extraction.MIRRORS + estimate.extraction.GATE_MIRRORS + estimate.extraction.NET_MIRRORS:
        assert fits[first] == fits[second]
        assert fits[first].fitted_on == (first, second)


def test_every_figure_gets_a_form(fitted):
    _, fits = fitted
    assert set(fits) == set(estimate.RESISTANCES) | set(estimate.NETS)
    assert all(len(entry.form) <= estimate.MOST_COEFFICIENTS for entry in fits.values())


@pytest.mark.parametrize("pool", [("M7.w", "M7.inverse_w"), ("M7.inverse_w", "M7.w")])
def test_least_error_form_wins_in_either_order(monkeypatch, pool):
    monkeypatch.setitem(estimate.POOLS, "M7.S", pool)
    cases = synthetic_cases()
    found = estimate.fit_group(cases, "resistance", "M7.S", ("M7.S",))
    assert found.form == ("1", "M7.inverse_w")


def test_fit_weighs_relative_error_above_the_floor():
    ones = np.ones((2, 1))
    relative = estimate.solve(ones, np.array([1.0, 10.0]), 0.2)
    assert relative[0] == pytest.approx((1 + 1 / 10) / (1 + 1 / 100), rel=EXACT)
    absolute = estimate.solve(ones, np.array([0.01, 0.1]), 0.2)
    assert absolute[0] == pytest.approx(0.055, rel=EXACT)


def test_leave_one_out_sees_a_wrong_form():
    cases = synthetic_cases()
    table, measured, owners = estimate.rows(cases, "resistance", ("M1.D", "M2.D"))
    exact = estimate.leave_one_out(table, measured, owners, ("1", "M1.inverse_w"), 0.2)
    wrong = estimate.leave_one_out(table, measured, owners, ("1", "M1.w"), 0.2)
    assert np.abs(exact).max() < 1e-9
    assert np.abs(wrong).max() > 0.05


def test_fit_of_one_case_fails():
    with pytest.raises(estimate.EstimateError, match="two at least"):
        estimate.fit(synthetic_cases(count=1))


def test_fit_of_no_case_fails():
    with pytest.raises(estimate.EstimateError, match="no cases"):
        estimate.fit([])


def test_written_estimate_reads_back(tmp_path, fitted):
    cases, fits = fitted
    path = tmp_path / "estimate.toml"
    written = estimate.Estimate("T1", cases, fits, estimate.fit_allowance(cases, WIDE))
    path.write_text(estimate.render(written, "python -m dasil.estimate fit --run T1"))
    text = path.read_text()
    assert "`python -m dasil.estimate fit --run T1`" in text and "(run T1)" in text
    loaded = estimate.load(path)
    assert loaded.run == "T1" and [case.name for case in loaded.cases] == [case.name for case in cases]
    for name, entry in fits.items():
        assert loaded.fits[name].form == entry.form
        assert loaded.fits[name].coefficients == pytest.approx(entry.coefficients, rel=1e-8)
    assert loaded.allowance.value == pytest.approx(0.185, rel=1e-6)
    assert loaded.allowance.cases == tuple(case.name for case in cases) and loaded.allowance.left_out == {}
    assert [case.bench for case in loaded.cases] == [case.bench for case in cases]


def search_family(tmp_path, nmos_width='["1 um", "100 um"]'):
    path = tmp_path / "family.toml"
    path.write_text(f'[{NAME}.search]\nnmos_width  = {nmos_width}\npmos_width  = ["1 um", "1000 um"]\n'
                    'pmos_length = ["0.1 um", "1 um"]\n')
    return path


def test_fit_command_refits_a_stored_table(tmp_path, fitted):
    cases, fits = fitted
    table = tmp_path / "table.toml"
    table.write_text(estimate.render(estimate.Estimate("T1", cases, fits, estimate.fit_allowance(cases, WIDE)),
                                     "fit"))
    out = tmp_path / "refit.toml"
    assert estimate.main(["fit", "--run", "T2", "--from", str(table), "--family", str(search_family(tmp_path)),
                          "--out", str(out)]) == 0
    again = estimate.load(out)
    assert again.run == "T2"
    assert again.fits["M3.G"].form == LAWS["M3.G"][0]
    assert again.allowance.least == pytest.approx(0.15) and again.allowance.greatest == pytest.approx(0.22)


def test_fit_command_on_a_garbled_table_fails(tmp_path, capsys):
    assert estimate.main(["fit", "--run", "T3", "--from", str(GARBLED), "--out", str(tmp_path / "x.toml")]) == 1
    assert "cannot parse TOML" in capsys.readouterr().err
    assert not (tmp_path / "x.toml").exists()


# ---------------------------------------------------------------- estimate on a block
def test_estimate_on_a_block():
    predicted = estimate.wiring(core_block(), KNOWN)
    assert predicted["resistance"]["M1.D"] == pytest.approx(1.0 + 40.0 / 20.0, rel=EXACT)
    assert predicted["resistance"]["M5.S"] == pytest.approx(2.5, rel=EXACT)
    assert predicted["resistance"]["C3.MINUS"] == pytest.approx(0.3 + 0.02 * 25.0, rel=EXACT)
    assert predicted["capacitance"]["ntank_p"] == pytest.approx(30e-15, rel=EXACT)
    assert predicted["capacitance"]["psrc"] == pytest.approx(100e-15, rel=EXACT)
    assert set(predicted["resistance"]) == set(estimate.RESISTANCES)


def test_synthetic_estimate_predicts_its_law(fitted):
    cases, fits = fitted
    sizes = cases[1].sizes
    predicted = estimate.predict(estimate.Estimate("T1", cases, fits), sizes)
    assert predicted["resistance"]["M3.G"] == pytest.approx(figure("M3.G", "resistance", sizes), rel=1e-7)
    assert predicted["capacitance"]["psrc"] == pytest.approx(figure("psrc", "capacitance", sizes) * FEMTO, rel=1e-7)


# Cases span M1.w from 10 to 40 um, so the block may take 10/1.5 to 40*1.5,
# and the fingers are chosen to keep their width inside its own range
@pytest.mark.parametrize("width, fingers, passes", [(6.6, 3, False), (6.7, 3, True), (59.5, 24, True),
                                                    (60.5, 24, False)])
def test_size_past_the_range_fails(width, fingers, passes):
    loaded = estimate.load(KNOWN)
    for cases in (loaded.cases, loaded.cases[::-1]):
        sizes = sized(**{"M1.w": width, "M1.ng": fingers})
        if passes:
            estimate.predict(estimate.Estimate("hand", cases, loaded.fits), sizes)
        else:
            with pytest.raises(estimate.EstimateError, match=r"M1.w = .* factor of 1.5"):
                estimate.predict(estimate.Estimate("hand", cases, loaded.fits), sizes)


def test_block_without_c3_fails_when_every_case_has_one():
    sizes = {key: value for key, value in sized().items() if not key.startswith("C3")}
    with pytest.raises(estimate.EstimateError, match="no C3, and every fitted case has one"):
        estimate.predict(estimate.load(KNOWN), sizes)


def test_block_without_c3_has_no_c3_terminals(fitted):
    cases, fits = fitted
    sizes = next(case.sizes for case in cases if "C3.w" not in case.sizes)
    predicted = estimate.predict(estimate.Estimate("T1", cases, fits), sizes)
    assert "C3.PLUS" not in predicted["resistance"] and "M1.D" in predicted["resistance"]


@pytest.mark.parametrize("coefficient, passes", [(-0.19, True), (-0.21, False)])
def test_prediction_under_zero(tmp_path, coefficient, passes):
    path = edited(tmp_path, '[resistance."C3.PLUS"]\nform         = ["1"]\ncoefficients = [0.1]',
                  f'[resistance."C3.PLUS"]\nform         = ["1"]\ncoefficients = [{coefficient}]')
    if passes:
        assert estimate.wiring(core_block(), path)["resistance"]["C3.PLUS"] == 0.0
    else:
        with pytest.raises(estimate.EstimateError, match="C3.PLUS: the fitted form"):
            estimate.wiring(core_block(), path)


# ---------------------------------------------------------------- estimate file
def test_missing_estimate_fails(tmp_path):
    with pytest.raises(estimate.EstimateError, match="no wiring estimate"):
        estimate.wiring(core_block(), tmp_path / "absent.toml")


def test_garbled_estimate_fails():
    with pytest.raises(estimate.EstimateError, match="cannot parse TOML"):
        estimate.wiring(core_block(), GARBLED)


@pytest.mark.parametrize("old, new, match", [
    ('[resistance."M7.S"]', '[resistance."M9.S"]', "M9.S: not a figure of the core"),
    ('coefficients = [2.5]', 'coefficients = [2.5, 1.0]', "one number for each feature"),
    ('form         = ["1", "C3.area"]', 'form         = ["1", "C3.volume"]', "expected a list of features"),
    ('coefficients = [90.0]', 'coefficients = [nan]', "not a finite number"),
    ('"M1.w"  = 10.0', '"M1.w"  = "10 um"', "is not a finite number"),
    ('block = "coupled_vco_8g7"', 'block = "stacked_vco_8g7"', "block ="),
    ('name   = "small"', 'title  = "small"', "expected a table with a name"),
])
def test_damaged_estimate_fails(tmp_path, old, new, match):
    with pytest.raises(estimate.EstimateError, match=match):
        estimate.load(edited(tmp_path, old, new))


def test_estimate_without_a_form_fails(tmp_path):
    text = KNOWN.read_text()
    start = text.index('[resistance."M5.S"]')
    path = tmp_path / "estimate.toml"
    path.write_text(text[:start] + text[text.index("[", start + 1):])
    with pytest.raises(estimate.EstimateError, match="M5.S: no form"):
        estimate.load(path)


# ---------------------------------------------------------------- judging
@pytest.mark.parametrize("ratio, verdict", [(1.49, "pass"), (1.5, "pass"), (1.51, "FAIL"),
                                            (0.67, "pass"), (1 / 1.5, "pass"), (0.66, "FAIL")])
@pytest.mark.parametrize("kind, scale", [("resistance", 1.0), ("capacitance", 10e-15)])
def test_ratio_bound(ratio, verdict, kind, scale):
    row = estimate.judge(kind, "figure", ratio * scale, scale)
    assert row.verdict == verdict
    assert row.ratio == pytest.approx(ratio, rel=EXACT)


@pytest.mark.parametrize("kind, under, over", [("resistance", 0.19, 0.21), ("capacitance", 1.9e-15, 2.1e-15)])
def test_floor(kind, under, over):
    assert estimate.judge(kind, "figure", 0.9 * under, under).verdict == "not judged (under floor)"
    assert estimate.judge(kind, "figure", 3 * over, over).verdict == "FAIL"


@pytest.mark.parametrize("kind, small", [("resistance", 0.03), ("capacitance", 0.5e-15)])
def test_measured_over_floor_judged_on_a_small_estimate(kind, small):
    assert estimate.judge(kind, "figure", 100 * small, small).verdict == "FAIL"


@pytest.mark.parametrize("share, verdict", [(1.099, "pass"), (1.101, "FAIL")])
@pytest.mark.parametrize("kind, base", [("resistance", 2.0), ("capacitance", 30e-15)])
@pytest.mark.parametrize("larger", ["first", "second"])
def test_mirror_bound_in_both_orders(share, verdict, kind, base, larger):
    values = {"a": base * share, "b": base} if larger == "first" else {"a": base, "b": base * share}
    row = estimate.judge_mirror(kind, "a", "b", values)
    assert row.verdict == verdict
    assert row.ratio == pytest.approx(share, rel=EXACT)


@pytest.mark.parametrize("kind, under, over", [("resistance", 0.19, 0.21), ("capacitance", 1.9e-15, 2.1e-15)])
def test_mirror_floor(kind, under, over):
    assert estimate.judge_mirror(kind, "a", "b", {"a": under, "b": under / 2}).verdict == "not judged (under floor)"
    assert estimate.judge_mirror(kind, "a", "b", {"a": over / 2, "b": over}).verdict == "FAIL"


def test_missing_figure_fails():
    assert estimate.judge("resistance", "M1.D", None, 1.0).verdict.startswith("FAIL")
    assert estimate.judge("resistance", "M1.D", 1.0, None).verdict.startswith("FAIL")
    assert estimate.judge_mirror("resistance", "M1.D", "M2.D", {"M1.D": 1.0}).verdict.startswith("FAIL")


# ---------------------------------------------------------------- check command
def test_check_passes_on_the_hand_extraction(capsys):
    status, out, _ = run_check(capsys)
    assert status == 0, out
    lines = {line.split()[0]: line for line in out.splitlines() if line.strip()}
    assert "3.000 ohm" in lines["M1.D"] and lines["M1.D"].endswith("pass")
    assert lines["C1.PLUS"].endswith("not judged (under floor)")
    assert "30.000 fF" in lines["ntank_p"]
    assert "reported and not judged" in out
    assert "0 failed" in out


@pytest.mark.parametrize("ratio, status", [(1.49, 0), (1.51, 1), (0.67, 0), (0.66, 1)])
def test_check_ratio_bound(tmp_path, capsys, ratio, status):
    path = edited(tmp_path, "coefficients = [2.5]", f"coefficients = [{2.5 / ratio!r}]")
    found, out, _ = run_check(capsys, estimate_path=path)
    assert found == status, out
    assert next(line for line in out.splitlines() if line.startswith("M5.S")).endswith(
        "pass" if status == 0 else "FAIL")


@pytest.mark.parametrize("resistor", ["Rw6 ptank_p__d3 ptank_p 1", "Rw7 ptank_n__d4 ptank_n 1"])
@pytest.mark.parametrize("share, status", [(1.099, 0), (1.101, 1)])
def test_check_mirror_bound_in_both_orders(tmp_path, capsys, resistor, share, status):
    netlist = edited(tmp_path, resistor, resistor.replace(" 1", f" {share!r}"), source=CORE,
                     name="core.spice")
    found, out, _ = run_check(capsys, netlist=netlist)
    assert found == status, out
    assert next(line for line in out.splitlines() if line.startswith("M3.D / M4.D")).endswith(
        "pass" if status == 0 else "FAIL")


@pytest.mark.parametrize("resistor", ["Rw10 ptank_n__g3 ptank_n 1.5", "Rw11 ptank_p__g4 ptank_p 1.5"])
def test_check_reports_gate_mirror_without_judging(tmp_path, capsys, resistor):
    netlist = edited(tmp_path, resistor, resistor.replace(" 1.5", " 3.0"), source=CORE, name="core.spice")
    found, out, _ = run_check(capsys, netlist=netlist)
    line = next(line for line in out.splitlines() if line.startswith("M3.G / M4.G"))
    assert "reported" in line and "2.000" in line, out


def test_check_of_a_missing_netlist_fails(tmp_path, capsys):
    status, _, err = run_check(capsys, netlist=tmp_path / "absent.spice")
    assert status == 1 and "no extracted netlist" in err


def test_check_of_a_garbled_netlist_fails(tmp_path, capsys):
    netlist = edited(tmp_path, "Rw3 nsrc__s2 nsrc__d7 5", "Rw3 nsrc__s2 nsrc__d7 five", source=CORE,
                     name="core.spice")
    status, _, err = run_check(capsys, netlist=netlist)
    assert status == 1 and "'five' is not a number" in err


def test_check_of_a_missing_estimate_fails(tmp_path, capsys):
    status, _, err = run_check(capsys, estimate_path=tmp_path / "absent.toml")
    assert status == 1 and "no wiring estimate" in err


def test_check_of_a_garbled_estimate_fails(capsys):
    status, _, err = run_check(capsys, estimate_path=GARBLED)
    assert status == 1 and "cannot parse TOML" in err


def test_check_of_a_netlist_without_c3_fails(tmp_path, capsys):
    text = CORE.read_text()
    kept = [line for line in text.splitlines() if "__c3" not in line]
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join(kept) + "\n")
    status, out, _ = run_check(capsys, netlist=netlist)
    assert status == 1
    assert "FAIL (no measured)" in next(line for line in out.splitlines() if line.startswith("C3.MINUS"))


def test_features_of_a_block_without_c3_are_zero():
    sizes = {key: value for key, value in sized().items() if not key.startswith("C3")}
    values = estimate.features(sizes)
    assert values["C3.area"] == 0.0 and values["C3.edge"] == 0.0
    assert values["M1.inverse_finger"] == pytest.approx(8 / 20.0, rel=EXACT)
    assert values["M3.gate"] == pytest.approx(100.0 / (20 * 20 * 0.18), rel=EXACT)
    assert math.isclose(values["C1.edge"], 40.0)


def test_block_sizes_read_the_tails():
    sizes = estimate.block_sizes(core_block())
    assert sizes["M5.w"] == pytest.approx(40.0) and sizes["M5.ng"] == 20
    assert sizes["M7.w"] == pytest.approx(16.0) and sizes["M7.ng"] == 16


def test_block_sizes_need_c1():
    block = SimpleNamespace(transistors=core_block().transistors, capacitors={})
    with pytest.raises(estimate.EstimateError, match="no C1"):
        estimate.block_sizes(block)


# Both cases have 2.5 um fingers on M1, so the 20 um block takes 1.67 to 3.75 um
@pytest.mark.parametrize("fingers, passes", [(5, False), (6, True), (11, True), (13, False)])
def test_finger_width_past_the_range_fails(fingers, passes):
    loaded = estimate.load(KNOWN)
    sizes = sized(**{"M1.ng": fingers})
    if passes:
        estimate.predict(loaded, sizes)
    else:
        with pytest.raises(estimate.EstimateError, match="M1.finger"):
            estimate.predict(loaded, sizes)


def test_check_of_another_block_fails(capsys):
    status = estimate.main(["check", "stacked_vco_8g7", "--netlist", str(CORE), "--family", str(BLOCK),
                            "--estimate", str(KNOWN)])
    assert status == 1 and "fitted on coupled_vco_8g7" in capsys.readouterr().err


def test_digest_sees_a_changed_source(tmp_path, monkeypatch):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "generator.py").write_text("pitch = 1\n")
    (tmp_path / "wiring.py").write_text("floor = 1\n")
    monkeypatch.setattr(estimate, "ROOT", tmp_path)
    monkeypatch.setattr(estimate, "SOURCES", ("layout/*.py", "wiring.py"))
    first = estimate.digest()
    assert estimate.digest() == first
    (tmp_path / "layout" / "generator.py").write_text("pitch = 2\n")
    assert estimate.digest() != first


# ---------------------------------------------------------------- capacitance allowance
# Stand-in equations: fo falls as 1/sqrt(1 + C/C0) with the wiring C across
# both tanks, and the core conductance rises 0.1 mS for each ohm of wiring
BARE_FREQUENCY   = 9e9
BARE_CAPACITANCE = 100e-15
WEAKEST          = {"vwell": 0.3, "ibias_p": 160e-6}
STAND_IN         = SimpleNamespace(weakest=WEAKEST, transistors={"M1": SimpleNamespace(w=10e-6),
                                                                 "M3": SimpleNamespace(w=100e-6)})

# Quartered, these come to 20 fF and 30 fF across the tanks, and halved to
# 6 ohm and 4 ohm in series with the pairs
MEASURED_RESISTANCE  = {"M1.D": 2.0, "M2.D": 2.0, "M1.G": 4.0, "M2.G": 4.0,
                        "M3.D": 1.0, "M4.D": 1.0, "M3.G": 3.0, "M4.G": 3.0}
MEASURED_CAPACITANCE = {"ntank_p": 40e-15, "ntank_n": 40e-15, "ptank_p": 60e-15, "ptank_n": 60e-15}


@pytest.fixture
def equations(monkeypatch):
    calls = []

    def core(block, corner, folder, wiring=None):
        return SimpleNamespace(wiring=wiring or tank.NO_WIRING, corner=corner)

    def small_signal_frequency(core, vwell, ibias_p):
        calls.append((core.corner, vwell, ibias_p))
        wiring = core.wiring
        return BARE_FREQUENCY / math.sqrt(1 + (wiring.nmos_capacitance + wiring.pmos_capacitance) / BARE_CAPACITANCE)

    def core_conductance(core, vwell, ibias_p):
        calls.append((core.corner, vwell, ibias_p))
        wiring = core.wiring
        return SimpleNamespace(core=-5e-3 + 1e-4 * (wiring.nmos_resistance + wiring.pmos_resistance))

    monkeypatch.setattr(estimate.tank, "core", core)
    monkeypatch.setattr(estimate.tank, "small_signal_frequency", small_signal_frequency)
    monkeypatch.setattr(estimate.tank, "core_conductance", core_conductance)
    return calls


def allowance_case(fo_schematic, fo_extracted, reason=""):
    bench = estimate.Bench(fo_schematic, fo_extracted, -5.2, -4.6, reason=reason)
    return estimate.Case("hand", "stand-in", {}, MEASURED_RESISTANCE, MEASURED_CAPACITANCE, bench)


# The 10 um NMOS side keeps 20 - 10 a fF and the 100 um PMOS side 30 - 100 a
# fF, held at zero from 0.3 fF/um on
@pytest.mark.parametrize("allowance, kept", [(0.02, 47.8), (0.1, 39.0), (0.25, 22.5), (0.6, 14.0)])
def test_allowance_solve_on_a_known_law(equations, allowance, kept):
    fo_extracted = 9.0 / math.sqrt(1 + kept * FEMTO / BARE_CAPACITANCE)
    found = estimate.case_allowance(allowance_case(9.0, fo_extracted), STAND_IN)
    assert found.allowance_ff_per_um == pytest.approx(allowance, abs=1e-5)
    assert found.share == pytest.approx(kept / 50.0, abs=1e-5)
    assert found.core_predicted_ms == pytest.approx(-4.0, rel=EXACT)
    assert found.reason == "" and found.ratio == pytest.approx(fo_extracted / 9.0, rel=EXACT)
    assert set(equations) == {("tt", 0.3, 160e-6)}


@pytest.mark.parametrize("fo_extracted, match", [(9.2, "no allowance in \\[0, 1\\]"), (5.0, "no allowance in")])
def test_case_without_an_allowance_in_range_is_recorded(equations, fo_extracted, match):
    found = estimate.case_allowance(allowance_case(9.0, fo_extracted), STAND_IN)
    assert found.allowance_ff_per_um is None and found.core_predicted_ms is None and found.share is None
    assert re.search(match, found.reason)
    assert found.fo_extracted_ghz == fo_extracted


def test_case_without_a_share_keeps_its_allowance(equations, monkeypatch):
    monkeypatch.setattr(estimate, "SHARE_RANGE", (0.0, 0.5))
    found = estimate.case_allowance(allowance_case(9.0, 9.0 / math.sqrt(1.39)), STAND_IN)
    assert found.allowance_ff_per_um == pytest.approx(0.1, abs=1e-5) and found.share is None
    assert found.reason.startswith("no share for reference: no share in [0, 0.5]")


def test_equations_without_a_resonance_are_recorded(equations, monkeypatch):
    def no_resonance(core, vwell, ibias_p):
        raise tank.TankError("hand tt: no parallel resonance between 4.500 and 18.000 GHz")

    monkeypatch.setattr(estimate.tank, "core_conductance", no_resonance)
    found = estimate.case_allowance(allowance_case(9.0, 8.4), STAND_IN)
    assert found.allowance_ff_per_um is None and found.core_predicted_ms is None
    assert found.reason.startswith("the tank equations give no figure")
    assert "no parallel resonance" in found.reason


def test_case_past_the_tables_is_recorded(equations, monkeypatch):
    def odd_fingers(core, vwell, ibias_p):
        raise estimate.tables.TableError("fingers = 1: the tables hold even finger counts of 2 or more")

    monkeypatch.setattr(estimate.tank, "small_signal_frequency", odd_fingers)
    found = estimate.case_allowance(allowance_case(9.0, 8.6), STAND_IN)
    assert found.allowance_ff_per_um is None
    assert found.reason.startswith("the tank tables do not reach the case") and "fingers = 1" in found.reason


def test_case_without_both_fo_is_recorded(equations):
    found = estimate.case_allowance(allowance_case(9.0, None, "the extracted admittance bench failed: no figures"),
                                    STAND_IN)
    assert found.allowance_ff_per_um is None
    assert found.reason == "the extracted admittance bench failed: no figures"
    assert not equations


def test_search_ranges_of_the_family():
    ranges = estimate.search_ranges()
    assert ranges["M1.w"] == ("nmos_width", pytest.approx(6.0), pytest.approx(20.0))
    assert ranges["M3.w"] == ("pmos_width", pytest.approx(150.0), pytest.approx(320.0))
    assert ranges["M3.l"] == ("pmos_length", pytest.approx(0.13), pytest.approx(0.25))


@pytest.mark.parametrize("nmos_width, match", [
    (None, "no \\[coupled_vco_8g7.search\\] table"),
    ('"6 um"', "nmos_width: expected \\[least, greatest\\]"),
    ('["6 um", "twenty"]', "cannot read 'twenty'"),
    ('["6 V", "20 V"]', "nmos_width"),
    ('["20 um", "6 um"]', "not a range"),
])
def test_damaged_search_ranges_fail(tmp_path, nmos_width, match):
    path = search_family(tmp_path, nmos_width)
    if nmos_width is None:
        path.write_text("[coupled_vco_8g7]\ntopology = \"coupled\"\n")
    with pytest.raises(estimate.EstimateError, match=match):
        estimate.search_ranges(path)


def test_missing_search_ranges_fail(tmp_path):
    with pytest.raises(estimate.EstimateError, match="cannot read the search ranges"):
        estimate.search_ranges(tmp_path / "absent.toml")


# The family's ranges: nmos_width 6 to 20 um, pmos_width 150 to 320 um,
# pmos_length 0.13 to 0.25 um
@pytest.mark.parametrize("size, value, kept", [
    ("M1.w", 5.99, False), ("M1.w", 6.0, True), ("M1.w", 20.0, True), ("M1.w", 20.01, False),
    ("M3.w", 149.9, False), ("M3.w", 150.0, True), ("M3.w", 320.0, True), ("M3.w", 320.1, False),
    ("M3.l", 0.12, False), ("M3.l", 0.13, True), ("M3.l", 0.25, True), ("M3.l", 0.26, False),
])
def test_allowance_fit_keeps_the_cases_inside_the_search(size, value, kept):
    cases = synthetic_cases(count=3)
    for case in cases:
        case.sizes.update({"M1.w": 10.0, "M3.w": 200.0, "M3.l": 0.18})
    cases[1].sizes[size] = value
    found = estimate.fit_allowance(cases, estimate.search_ranges())
    if kept:
        assert found.cases == ("case_0", "case_1", "case_2") and found.left_out == {}
        assert found.value == pytest.approx(0.16, rel=EXACT)
    else:
        assert found.cases == ("case_0", "case_2")
        assert re.fullmatch(f"outside the search ranges: {re.escape(size)} = {value:g} um \\(\\w+ [0-9.]+ to "
                            "[0-9.]+ um\\)", found.left_out["case_1"])
        assert found.value == pytest.approx(0.16, rel=EXACT)
        assert (found.least, found.greatest) == pytest.approx((0.15, 0.17), rel=EXACT)


def test_allowance_fit_is_the_mean_with_its_spread():
    cases = synthetic_cases(count=4)
    for case, allowance in zip(cases, (0.1, 0.2, 0.3, None)):
        case.bench.allowance_ff_per_um = allowance
        case.bench.reason = "" if allowance is not None else "no resonance"
    found = estimate.fit_allowance(cases, WIDE)
    assert found.value == pytest.approx(0.2, rel=EXACT)
    assert (found.least, found.greatest) == pytest.approx((0.1, 0.3), rel=EXACT)
    assert found.deviation == pytest.approx(0.1, rel=EXACT)
    assert found.cases == ("case_0", "case_1", "case_2") and found.left_out == {"case_3": "no resonance"}


def test_allowance_fit_without_a_case_fails():
    cases = synthetic_cases(count=2)
    cases[0].bench.allowance_ff_per_um, cases[0].bench.reason = None, "no resonance"
    cases[1].sizes["M3.w"] = 2000.0
    with pytest.raises(estimate.EstimateError, match="no case inside the search ranges gives"):
        estimate.fit_allowance(cases, WIDE)


def test_capacitance_allowance_reads_the_file():
    assert estimate.capacitance_allowance(KNOWN) == pytest.approx(0.4e-9, rel=EXACT)


def test_missing_capacitance_allowance_fails(tmp_path):
    text = KNOWN.read_text()
    start = text.index("[capacitance_allowance]")
    path = tmp_path / "estimate.toml"
    path.write_text(text[:start] + text[text.index("# ----", start):])
    with pytest.raises(estimate.EstimateError, match="no \\[capacitance_allowance\\] table"):
        estimate.capacitance_allowance(path)


@pytest.mark.parametrize("old, new, match", [
    ("value     = 0.4", 'value     = "0.4"', "value: '0.4' is not a finite number"),
    ("value     = 0.4", "value     = nan", "value: nan is not a finite number"),
    ("value     = 0.4", "value     = 4.0", "outside"),
    ("least     = 0.4", "least     = 0.5", "least <= value <= greatest"),
    ('unit      = "fF/um"', 'unit      = "aF/um"', 'unit: expected "fF/um"'),
    ("deviation = 0.0", "spread    = 0.0", "expected exactly"),
    ('cases     = ["small"]', 'cases     = ["large"]', "cases that give an allowance"),
    ("large = ", "huge = ", "either cases or left_out"),
    ("large = ", "small = ", "either cases or left_out"),
    ('large = "the extracted admittance bench failed: no figures (no parallel resonance between 4 and 16 GHz)"',
     'large = ""', "a reason for each case left out"),
    ("allowance_ff_per_um = 0.4", "allowance_ff_per_um = -0.4", "outside"),
    ("allowance_ff_per_um = 0.4\n", "", "no allowance and no reason"),
    ("share               = 0.7\n", "", "no share and no reason"),
    ("core_predicted_ms   = -4.7\n", "", "an allowance without core_predicted_ms"),
    ("core_predicted_ms   = -4.7", 'core_predicted_ms   = "-4.7 mS"', "is not a finite number"),
    ("fo_schematic_ghz    = 8.8", "fo_schematic_GHz    = 8.8", "fo_schematic_GHz: unknown name"),
])
def test_damaged_capacitance_allowance_fails(tmp_path, old, new, match):
    with pytest.raises(estimate.EstimateError, match=match):
        estimate.capacitance_allowance(edited(tmp_path, old, new))


def test_render_lists_the_cases_left_out(fitted):
    cases, fits = fitted
    cases = [estimate.Case(case.name, case.source, dict(case.sizes), case.resistance, case.capacitance,
                           estimate.Bench(**vars(case.bench))) for case in cases]
    cases[2].bench = estimate.Bench(fo_schematic_ghz=8.8, reason="no resonance on the extraction")
    cases[3].sizes.update({"M1.w": 200.0, "M3.l": 2.0})
    text = estimate.render(estimate.Estimate("T1", cases, fits, estimate.fit_allowance(cases, WIDE)), "fit")
    data = tomllib.loads(text)
    assert data["capacitance_allowance"]["left_out"] == {
        "case_2": "no resonance on the extraction",
        "case_3": "outside the search ranges: M1.w = 200 um (nmos_width 1 to 100 um), M3.l = 2 um (pmos_length 0.1 "
                  "to 1 um)"}
    assert 'reason = "no resonance on the extraction"' in text


# ---------------------------------------------------------------- sizer's layout wiring
# The hand-written estimate gives the block 15 fF across the NMOS tank and
# 45 fF across the PMOS tank, and its pairs are 20 um and 100 um wide
@pytest.mark.parametrize("allowance, nmos, pmos", [(0.0, 15.0, 45.0), (0.4, 7.0, 5.0), (0.5, 5.0, 0.0),
                                                   (0.8, 0.0, 0.0)])
def test_layout_wiring_takes_the_allowance_off_each_side(tmp_path, monkeypatch, allowance, nmos, pmos):
    text = KNOWN.read_text()
    for key in ("value    ", "least    ", "greatest "):
        text = text.replace(f"{key} = 0.4", f"{key} = {allowance}")
    path = tmp_path / "estimate.toml"
    path.write_text(text)
    monkeypatch.setattr(estimate, "ESTIMATE", str(path))
    block = core_block()
    found = sizer.layout_wiring(block)
    assert found.nmos_capacitance == pytest.approx(nmos * FEMTO, abs=1e-21)
    assert found.pmos_capacitance == pytest.approx(pmos * FEMTO, abs=1e-21)
    whole = tank.Wiring.from_figures(estimate.wiring(block, path)["resistance"],
                                     estimate.wiring(block, path)["capacitance"])
    assert (found.nmos_resistance, found.pmos_resistance) == (whole.nmos_resistance, whole.pmos_resistance)


# ---------------------------------------------------------------- admittance bench
GOOD_RUN = ("admittance tt: fo_ghz=8.5618, real_ms=-2.0645, core_ms=-4.6322\n"
            "Not a sign-off. Extracted netlists; runs in build/estimate/hand/sim/extracted/spec\n")
FAILED_RUN = ("admittance tt: the post of bench admittance exited with 1: dasil.measure: "
              "build/estimate/hand/sim/extracted/spec/admittance/tt/admittance.txt: no parallel resonance between "
              "4 and 16 GHz; see build/estimate/hand/sim/extracted/spec/admittance/tt/post.log\n"
              "Not a sign-off. Extracted netlists; runs in build/estimate/hand/sim/extracted/spec\n")


def test_bench_figures_of_a_run():
    assert estimate.bench_figures(GOOD_RUN) == {"fo_ghz": 8.5618, "real_ms": -2.0645, "core_ms": -4.6322}


@pytest.mark.parametrize("output, match", [
    (FAILED_RUN, "no figures .*no parallel resonance"),
    (GOOD_RUN.replace(", core_ms=-4.6322", ""), "no core_ms"),
    (GOOD_RUN.replace("8.5618", "8.56l8"), "fo_ghz = 8.56l8 is not a number"),
    (GOOD_RUN.replace("8.5618", "nan"), "not finite"),
    (GOOD_RUN.replace("admittance tt", "admittance ss_hot"), "0 lines of admittance at tt"),
    (GOOD_RUN + GOOD_RUN, "2 lines of admittance at tt"),
    ("", "no output"),
])
def test_bench_figures_without_figures_fail(output, match):
    with pytest.raises(estimate.NoFigure, match=match):
        estimate.bench_figures(output)


def stub_runs(schematic, extracted, status=1):
    commands = []

    def runner(command, **_):
        commands.append(command)
        output = schematic if "--schematic" in command else extracted
        return SimpleNamespace(returncode=0 if output is GOOD_RUN else status, stdout=output, stderr="")

    return runner, commands


def test_bench_without_a_resonance_is_recorded(tmp_path, monkeypatch, equations):
    built = []
    monkeypatch.setattr(estimate, "ROOT", tmp_path)
    monkeypatch.setattr(estimate, "tool", lambda command, where, environment=None: built.append(command))
    runner, commands = stub_runs(GOOD_RUN.replace("8.5618", "8.829").replace("-4.6322", "-5.2375"), FAILED_RUN)
    bench = estimate.measure_bench("hand", "tests/cases/layout_a.toml", "build/estimate/hand", runner)
    assert "benches" in built[0] and "--family" in built[0]
    assert [command[:4] for command in commands] == [["signoff", "sim", "build/estimate/hand/signoff.toml",
                                                      "admittance"]] * 2
    assert all(command[4:8] == ["--corner", "tt", "--samples", "0"] for command in commands)
    assert bench.fo_schematic_ghz == 8.829 and bench.core_schematic_ms == -5.2375
    assert bench.fo_extracted_ghz is None and bench.core_extracted_ms is None
    assert bench.reason == ("the extracted admittance bench failed: no figures (the post of bench admittance "
                            "exited with 1: dasil.measure: admittance.txt: no parallel resonance between 4 and "
                            "16 GHz)")
    assert (tmp_path / "build/estimate/hand/sim/extracted.log").read_text() == FAILED_RUN

    case = allowance_case(None, None)
    case.bench = bench
    found = estimate.case_allowance(case, STAND_IN)
    assert found.allowance_ff_per_um is None and found.reason == bench.reason
    assert not equations


def test_bench_failing_on_both_netlists_is_recorded_once(tmp_path, monkeypatch):
    monkeypatch.setattr(estimate, "ROOT", tmp_path)
    monkeypatch.setattr(estimate, "tool", lambda command, where, environment=None: None)
    runner, _ = stub_runs(FAILED_RUN, FAILED_RUN)
    bench = estimate.measure_bench("hand", "tests/cases/layout_a.toml", "build/estimate/hand", runner)
    assert bench.fo_schematic_ghz is None and bench.fo_extracted_ghz is None
    assert bench.reason.startswith("the schematic and extracted admittance benches failed: no figures")
    assert bench.reason.count("no parallel resonance") == 1


def test_bench_on_an_unreadable_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(estimate, "ROOT", tmp_path)
    monkeypatch.setattr(estimate, "tool", lambda command, where, environment=None: None)
    runner, _ = stub_runs("SIGNOFF ERROR: there is no corner tt\n", "", status=2)
    with pytest.raises(estimate.EstimateError, match="signoff exited 2"):
        estimate.measure_bench("hand", "tests/cases/layout_a.toml", "build/estimate/hand", runner)


def test_case_configuration_points_at_the_case():
    config = tomllib.loads(estimate.signoff_config("hand", "build/estimate/hand"))
    assert config["library"]["layout"] == "build/estimate/hand/gds/{cell}.gds"
    assert [bench["name"] for bench in config["bench"]] == ["admittance"]
    assert config["bench"][0]["deck"] == "build/estimate/hand/benches/coupled_vco_8g7/admittance.sp"
    block = tomllib.loads((ROOT / estimate.SIGNOFF).read_text())
    assert config["spice"] == block["spice"]
    assert config["bench"][0]["post"] == next(bench["post"] for bench in block["bench"]
                                              if bench["name"] == "admittance")


# ---------------------------------------------------------------- reading once
def test_estimate_read_again_after_a_change(tmp_path):
    path = tmp_path / "estimate.toml"
    path.write_text(KNOWN.read_text())
    first = estimate.load_once(path)
    assert estimate.load_once(path) is first
    text = KNOWN.read_text()
    path.write_text(text.replace("coefficients = [2.5]", "coefficients = [5.0]") + "\n")
    assert estimate.load_once(path) is not first


def test_missing_estimate_read_once_fails(tmp_path):
    with pytest.raises(estimate.EstimateError, match="no wiring estimate"):
        estimate.load_once(tmp_path / "absent.toml")
