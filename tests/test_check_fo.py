# ------------------------------------------------------------------------
# test_check_fo.py
# Verdicts and inputs of the fo check
# ------------------------------------------------------------------------
import json
import math
import re
from types import SimpleNamespace

import pytest

from conftest import ROOT

from dasil import check_fo, family, tank

CASE = check_fo.Case("first_cut", ROOT / "tests" / "cases" / "first_cut.toml", "first cut")
TWO_CASES = ROOT / "tests" / "cases" / "fo_two_cases.toml"


STRONG = (0.3, 240e-6)
WEAK   = (0.3, 175e-6)


def figures(**changes):
    values = {}
    for corner in check_fo.CORNERS:
        values.update({(corner, "fmin"): 9.0, (corner, "fmax"): 9.2, (corner, "span"): 200.0,
                       (corner, "swing"): 0.5, (corner, "conductance"): -5.0, (corner, "strong_swing"): 0.9,
                       (corner, "startup"): 2.0, (corner, "strong_setting"): STRONG,
                       (corner, "points"): [(*WEAK, 9.2, 0.6), (*STRONG, 9.0, 0.9)]})
    values.update(changes)
    return values


def verdicts(predicted, listed=(), notes=None):
    lines = check_fo.compare(CASE, predicted, notes or {}, figures(), list(listed))
    return {(line.corner, line.figure): line.verdict for line in lines}


# ---------------------------------------------------------------- aims
@pytest.mark.parametrize("figure, truth", [("fmin", 9.0), ("fmax", 9.2), ("span", 200.0)])
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_and_past_each_aim(figure, truth, side):
    aim = check_fo.AIMS[figure]
    inside = figures()
    inside[("tt", figure)] = truth * (1 + side * aim * 0.99)
    assert verdicts(inside)[("tt", figure)] == "met"
    past = figures()
    past[("tt", figure)] = truth * (1 + side * aim * 1.01)
    assert verdicts(past)[("tt", figure)] == "miss"


@pytest.mark.parametrize("side", [1, -1])
def test_swing_aim_at_ss_hot(side):
    predicted = figures()
    predicted[("ss_hot", "swing")] = 0.5 * (1 + side * 0.101)
    assert verdicts(predicted)[("ss_hot", "swing")] == "miss"
    predicted[("ss_hot", "swing")] = 0.5 * (1 + side * 0.099)
    assert verdicts(predicted)[("ss_hot", "swing")] == "met"


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("corner, figure, truth", [("tt", "conductance", -5.0), ("ss_hot", "conductance", -5.0),
                                                   ("ff_cold", "strong_swing", 0.9)])
def test_conductance_and_strong_swing_aims(corner, figure, truth, side):
    predicted = figures()
    predicted[(corner, figure)] = truth * (1 + side * 0.101)
    assert verdicts(predicted)[(corner, figure)] == "miss"
    predicted[(corner, figure)] = truth * (1 + side * 0.099)
    assert verdicts(predicted)[(corner, figure)] == "met"


def test_strong_swing_read_at_the_predicted_setting():
    predicted = figures()
    predicted[("ff_cold", "strong_swing")] = 0.6
    assert verdicts(predicted)[("ff_cold", "strong_swing")] == "miss"
    predicted[("ff_cold", "strong_setting")] = WEAK
    assert verdicts(predicted)[("ff_cold", "strong_swing")] == "met"


@pytest.mark.parametrize("setting", [(0.5, 240e-6), (0.3, 208e-6), (0.3, 240.1e-6)])
def test_strong_setting_off_the_grid_is_a_miss(setting):
    predicted = figures()
    predicted[("ff_cold", "strong_setting")] = setting
    assert verdicts(predicted)[("ff_cold", "strong_swing")] == "miss"


def test_strong_setting_matched_within_the_printed_digits():
    # The note prints the current to four digits, so 240.01 uA is read as 240 uA
    predicted = figures()
    predicted[("ff_cold", "strong_setting")] = (0.3, 240.01e-6)
    assert verdicts(predicted)[("ff_cold", "strong_swing")] == "met"


def test_conductance_compared_at_tt_and_ss_hot_only():
    found = verdicts(figures())
    assert ("tt", "conductance") in found and ("ss_hot", "conductance") in found
    assert ("ff_cold", "conductance") not in found
    assert ("ff_cold", "strong_swing") in found and ("tt", "strong_swing") not in found


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_startup_aim(corner, side):
    predicted = figures()
    predicted[(corner, "startup")] = 2.0 * (1 + side * 0.251)
    assert verdicts(predicted)[(corner, "startup")] == "miss"
    predicted[(corner, "startup")] = 2.0 * (1 + side * 0.249)
    assert verdicts(predicted)[(corner, "startup")] == "met"


def test_startup_compared_at_tt_and_ss_hot_only():
    found = verdicts(figures())
    assert ("tt", "startup") in found and ("ss_hot", "startup") in found
    assert ("ff_cold", "startup") not in found


def test_swing_compared_at_ss_hot_only():
    found = verdicts(figures())
    assert ("ss_hot", "swing") in found
    assert ("tt", "swing") not in found and ("ff_cold", "swing") not in found


def test_factor_of_two_misses():
    predicted = figures()
    predicted[("tt", "fmin")] = 18.0
    predicted[("ff_cold", "fmax")] = 4.6
    found = verdicts(predicted)
    assert found[("tt", "fmin")] == "miss" and found[("ff_cold", "fmax")] == "miss"


def test_no_prediction_is_a_miss():
    predicted = figures()
    predicted[("ss_hot", "span")] = math.nan
    lines = check_fo.compare(CASE, predicted, {("ss_hot", "span"): "no start-up"}, figures(), [])
    line = next(line for line in lines if (line.corner, line.figure) == ("ss_hot", "span"))
    assert line.verdict == "miss" and line.note == "no start-up"
    assert not check_fo.passed(lines)


# ---------------------------------------------------------------- strongest setting
def band_of(currents):
    points = {setting: SimpleNamespace(current=current) for setting, current in currents}
    return tank.Band("ff_cold", points)


@pytest.mark.parametrize("reverse", [False, True])
def test_strongest_setting_of_most_current_in_both_orders(reverse):
    currents = [(WEAK, 7.9e-3), (STRONG, 8.4e-3), ((1.0, 240e-6), 8.1e-3)]
    band = band_of(currents[::-1] if reverse else currents)
    assert check_fo.strongest(SimpleNamespace(strongest=None), band) == STRONG


def test_strongest_setting_of_the_record_wins():
    band = band_of([(WEAK, 7.9e-3), (STRONG, 8.4e-3)])
    block = SimpleNamespace(strongest={"vwell": WEAK[0], "ibias_p": WEAK[1]})
    assert check_fo.strongest(block, band) == WEAK


# ---------------------------------------------------------------- listed misses
def test_listed_miss_passes_and_unlisted_fails():
    predicted = figures()
    predicted[("tt", "span")] = 100.0
    listed = [check_fo.Listed("first_cut", "tt", "span", "dasil:miss:fo_span")]
    assert verdicts(predicted, listed)[("tt", "span")] == "listed miss"
    assert check_fo.passed(check_fo.compare(CASE, predicted, {}, figures(), listed))
    assert not check_fo.passed(check_fo.compare(CASE, predicted, {}, figures(), []))


def test_listed_miss_that_is_met_fails():
    listed = [check_fo.Listed("first_cut", "tt", "span", "dasil:miss:fo_span")]
    lines = check_fo.compare(CASE, figures(), {}, figures(), listed)
    assert {line.verdict for line in lines} == {"met", "listed miss now met"}
    assert not check_fo.passed(lines)


def test_listed_miss_of_another_case_does_not_cover():
    predicted = figures()
    predicted[("tt", "span")] = 100.0
    listed = [check_fo.Listed("no_c3", "tt", "span", "dasil:miss:fo_span")]
    assert verdicts(predicted, listed)[("tt", "span")] == "miss"


# ---------------------------------------------------------------- case list
def test_committed_case_list_reads():
    cases, listed = check_fo.read_cases()
    assert {case.name for case in cases} == {"first_cut", "no_c3", "long_pmos", "probe_250"}
    assert all(case.family.is_file() for case in cases)
    assert all(miss.row.startswith("dasil:miss:") for miss in listed)


def test_sizer_case_list_reads():
    cases, listed = check_fo.read_cases(ROOT / "tests" / "cases" / "sizer_cases.toml")
    assert [case.name for case in cases] == ["sized", "half_nmos"]
    assert all(case.family.is_file() for case in cases)
    assert [case.patch.name for case in cases if case.patch] == ["half_nmos_width.patch"]
    assert {miss.case for miss in listed} <= {"sized", "half_nmos"}


def test_missing_case_list(tmp_path):
    with pytest.raises(check_fo.CheckError, match="no such case list"):
        check_fo.read_cases(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, words", [
    ("[[case\nname = 1", "cannot parse"),
    ("", "distinct names"),
    ('[[case]]\nname = "a"\n', "lacks its name"),
    ('[[case]]\nname = "a"\nfamily = "f"\nabout = ""\n[[case]]\nname = "a"\nfamily = "f"\nabout = ""\n',
     "distinct names"),
    ('[[case]]\nname = "a"\nfamily = "f"\nabout = ""\n[[miss]]\ncase = "nokit"\ncorner = "tt"\n'
     'figure = "span"\nrow = "dasil:miss:x"\n', "names no case"),
    ('[[case]]\nname = "a"\nfamily = "f"\nabout = ""\n[[miss]]\ncase = "a"\ncorner = "tt"\n'
     'figure = "span"\nrow = "fo_span"\n', "no dasil:miss row"),
    ('[[case]]\nname = "a"\nfamily = "f"\nabout = ""\n[[miss]]\ncase = "a"\ncorner = "hot"\n'
     'figure = "span"\nrow = "dasil:miss:x"\n', "names no case"),
])
def test_garbled_case_list(tmp_path, text, words):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(check_fo.CheckError, match=words):
        check_fo.read_cases(path)


# ---------------------------------------------------------------- bench logs
TUNE = """* tune_0.3_0.00024.txt: vwell 0.3 V, ibias_p 240 uA, fo 8.9368 GHz, swing 0.7976 V, ptank 0.7316 V, current 6.779 mA, settled
fmin_ghz = 8.93677
fmax_ghz = 9.21383
range_mhz = 277.061
"""
STARTUP = """supply_v = 1
startup_ns = 1.58566
swing_v = 0.659837
"""
ADMITTANCE = """* crossing at 8.7517 GHz, Re(Y) -3.8248 mS
fo_ghz = 8.7517
real_ms = -3.8248
core_ms = -6.5534
"""
DEAD_TUNE = "fmin_ghz = 999\nfmax_ghz = 0\nrange_mhz = 0\n"


def write_logs(project, tune=TUNE, startup=STARTUP, admittance=ADMITTANCE, corners=check_fo.CORNERS):
    for bench, text in (("tune", tune), ("startup", startup), ("admittance", admittance)):
        for corner in corners:
            path = check_fo.logs(project) / bench / corner / "post.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


def test_logs_read(tmp_path):
    write_logs(tmp_path)
    values, dead = check_fo.simulated(tmp_path)
    assert dead == {}
    assert values[("tt", "fmin")] == pytest.approx(8.93677)
    assert values[("ss_hot", "swing")] == pytest.approx(0.659837)
    assert values[("tt", "points")] == [pytest.approx((0.3, 240e-6, 8.9368, 0.7976), rel=1e-12)]
    assert values[("ss_hot", "conductance")] == pytest.approx(-6.5534)


def test_note_in_the_old_voltage_form_is_not_read(tmp_path):
    old = "* tune_0.3_0.txt: vwell 0.3 V, vbias_p 0 V, fo 8.9368 GHz, swing 0.7976 V, settled\n"
    write_logs(tmp_path, tune=old + TUNE)
    _, points = check_fo.read_post(check_fo.logs(tmp_path) / "tune" / "tt" / "post.log")
    assert len(points) == 1 and points[0][1] == pytest.approx(240e-6)


def dead_corners(tmp_path, words):
    """Corners that the logs left without figures, each of which must name the fault."""
    values, dead = check_fo.simulated(tmp_path)
    for corner, reason in dead.items():
        assert re.search(words, reason), reason
        assert all(math.isnan(values[(corner, figure)]) for figure in check_fo.AIMS)
        assert values[(corner, "points")] == []
    return values, dead


def test_admittance_log_without_core_figure(tmp_path):
    write_logs(tmp_path, admittance=ADMITTANCE.replace("core_ms = -6.5534\n", ""))
    _, dead = dead_corners(tmp_path, "core_ms")
    assert set(dead) == set(check_fo.CORNERS)


def test_log_missing(tmp_path):
    write_logs(tmp_path)
    (check_fo.logs(tmp_path) / "startup" / "ff_cold" / "post.log").unlink()
    values, dead = dead_corners(tmp_path, "missing")
    assert set(dead) == {"ff_cold"}
    assert values[("tt", "swing")] == pytest.approx(0.659837)


def test_log_with_an_unread_line(tmp_path):
    write_logs(tmp_path, tune=TUNE + "fmin_ghz: 8.9\n")
    _, dead = dead_corners(tmp_path, "cannot read")
    assert set(dead) == set(check_fo.CORNERS)


def test_log_without_a_figure(tmp_path):
    write_logs(tmp_path, tune=TUNE.replace("range_mhz = 277.061\n", ""))
    _, dead = dead_corners(tmp_path, "range_mhz")
    assert set(dead) == set(check_fo.CORNERS)


@pytest.mark.parametrize("tune", [DEAD_TUNE, "fmin_ghz = 999\nfmax_ghz = 9.2\nrange_mhz = 0\n",
                                  "fmin_ghz = 8.9\nfmax_ghz = 0\nrange_mhz = 0\n"])
def test_run_that_gives_no_frequency(tmp_path, tune):
    write_logs(tmp_path, tune=tune)
    _, dead = dead_corners(tmp_path, "no frequency")
    assert set(dead) == set(check_fo.CORNERS)


def test_startup_time_read(tmp_path):
    write_logs(tmp_path)
    values, dead = check_fo.simulated(tmp_path)
    assert dead == {} and values[("ss_hot", "startup")] == pytest.approx(1.58566)


def test_startup_log_without_a_time(tmp_path):
    write_logs(tmp_path, startup=STARTUP.replace("startup_ns = 1.58566\n", ""))
    _, dead = dead_corners(tmp_path, "startup_ns")
    assert set(dead) == set(check_fo.CORNERS)


@pytest.mark.parametrize("text", ["startup_ns = 999\n", "startup_ns = 0\n"])
def test_settled_run_without_a_startup_time_is_a_miss(tmp_path, text):
    # The swing settled but no cycle reached the end point: the corner lives,
    # and the start-up figure alone has no simulated value.
    write_logs(tmp_path, startup=STARTUP.replace("startup_ns = 1.58566\n", text))
    measured, dead = check_fo.simulated(tmp_path)
    assert dead == {} and math.isnan(measured[("tt", "startup")])
    assert measured[("tt", "swing")] == pytest.approx(0.659837)
    lines = check_fo.compare(CASE, measured_like_the_logs(), {}, measured, [], dead)
    missed = {(line.corner, line.figure) for line in lines if line.verdict == "miss"}
    assert missed == {("tt", "startup"), ("ss_hot", "startup")}


@pytest.mark.parametrize("swing, dead", [("0", True), ("-0.01", True), ("0.001", False)])
def test_run_that_gives_no_swing(tmp_path, swing, dead):
    write_logs(tmp_path, startup=f"supply_v = 1\nstartup_ns = 999\nswing_v = {swing}\n")
    _, found = dead_corners(tmp_path, "no swing")
    assert set(found) == (set(check_fo.CORNERS) if dead else set())


# ---------------------------------------------------------------- one corner without a frequency
def one_dead_corner(project, corner="ss_hot"):
    write_logs(project)
    path = check_fo.logs(project) / "tune" / corner / "post.log"
    path.write_text(DEAD_TUNE)


def measured_like_the_logs():
    values = figures()
    for corner in check_fo.CORNERS:
        values.update({(corner, "fmin"): 8.93677, (corner, "fmax"): 9.21383, (corner, "span"): 277.061,
                       (corner, "swing"): 0.659837, (corner, "conductance"): -6.5534,
                       (corner, "startup"): 1.58566, (corner, "strong_swing"): 0.7976,
                       (corner, "strong_setting"): STRONG})
    return values


def test_corner_without_a_frequency_is_that_corners_miss(tmp_path):
    one_dead_corner(tmp_path)
    measured, dead = check_fo.simulated(tmp_path)
    assert set(dead) == {"ss_hot"} and "no frequency" in dead["ss_hot"]
    assert measured[("tt", "fmin")] == pytest.approx(8.93677)
    assert measured[("ff_cold", "span")] == pytest.approx(277.061)

    lines = check_fo.compare(CASE, measured_like_the_logs(), {}, measured, [], dead)
    for line in lines:
        if line.corner == "ss_hot":
            assert line.verdict == "miss" and math.isnan(line.simulated)
            assert "no simulated figure" in line.note and "no frequency" in line.note
        else:
            assert line.verdict == "met" and line.note == ""
    assert {line.corner for line in lines} == set(check_fo.CORNERS)
    assert not check_fo.passed(lines)


def test_dead_corner_keeps_the_prediction_note(tmp_path):
    one_dead_corner(tmp_path)
    measured, dead = check_fo.simulated(tmp_path)
    notes = {("ss_hot", "span"): "no start-up"}
    lines = check_fo.compare(CASE, measured_like_the_logs(), notes, measured, [], dead)
    line = next(line for line in lines if (line.corner, line.figure) == ("ss_hot", "span"))
    assert line.note.startswith("no start-up; no simulated figure: ")


def test_dead_corner_fails_even_where_its_misses_are_listed(tmp_path):
    write_logs(tmp_path)
    (check_fo.logs(tmp_path) / "startup" / "ff_cold" / "post.log").unlink()
    measured, dead = check_fo.simulated(tmp_path)
    listed = [check_fo.Listed("first_cut", "ff_cold", figure, "dasil:miss:long_pmos")
              for figure in ("fmin", "fmax", "span", "strong_swing")]
    lines = check_fo.compare(CASE, measured_like_the_logs(), {}, measured, listed, dead)
    assert not check_fo.passed(lines)


def test_dead_corner_listed_as_bench_passes(tmp_path):
    write_logs(tmp_path)
    (check_fo.logs(tmp_path) / "startup" / "ff_cold" / "post.log").unlink()
    measured, dead = check_fo.simulated(tmp_path)
    listed = [check_fo.Listed("first_cut", "ff_cold", check_fo.DEAD, "dasil:miss:long_pmos")]
    lines = check_fo.compare(CASE, measured_like_the_logs(), {}, measured, listed, dead)
    assert check_fo.passed(lines)
    assert {line.verdict for line in lines if line.corner == "ff_cold"} == {"listed miss"}


def test_bench_listing_of_a_live_corner_fails(tmp_path):
    write_logs(tmp_path)
    measured, dead = check_fo.simulated(tmp_path)
    listed = [check_fo.Listed("first_cut", "ff_cold", check_fo.DEAD, "dasil:miss:long_pmos")]
    lines = check_fo.compare(CASE, measured_like_the_logs(), {}, measured, listed, dead)
    assert not check_fo.passed(lines)
    assert [line.verdict for line in lines if line.figure == check_fo.DEAD] == ["listed miss now met"]


def test_check_goes_on_past_a_dead_corner(tmp_path, monkeypatch, capsys):
    # The first case loses ss_hot and the second is whole; both are reported
    # and the check fails on the first one alone.
    projects = {"first_cut": tmp_path / "first_cut", "probe_250": tmp_path / "probe_250"}
    one_dead_corner(projects["first_cut"])
    write_logs(projects["probe_250"])
    monkeypatch.setattr(check_fo, "predict", lambda block, folder: (measured_like_the_logs(), {}))
    monkeypatch.setattr(check_fo, "simulate", lambda case, work: projects[case.name])
    work = tmp_path / "work"
    assert check_fo.main(["--cases", str(TWO_CASES), "--work", str(work), "--label", "two"]) == 1

    lines = json.loads((work / "two.json").read_text())
    verdicts = {(line["case"], line["corner"], line["figure"]): line["verdict"] for line in lines}
    assert {case for case, _, _ in verdicts} == {"first_cut", "probe_250"}
    missed = {key for key, verdict in verdicts.items() if verdict != "met"}
    assert missed == {key for key in verdicts if key[:2] == ("first_cut", "ss_hot")}
    printed = capsys.readouterr().out
    assert "two: FAIL, 6 unlisted miss(es)" in printed


# ---------------------------------------------------------------- cases with a planted fault
def test_patched_case_halves_the_nmos_pair(tmp_path):
    case = check_fo.Case("half_nmos", ROOT / "design" / "sized" / "coupled_vco_8g7.toml", "fault",
                         ROOT / "tests" / "faults" / "half_nmos_width.patch")
    found = check_fo.patched(case, tmp_path)
    record = family.block(case.family, check_fo.BLOCK)
    halved = family.block(found.family, check_fo.BLOCK)
    for name in ("M1", "M2"):
        assert halved.transistors[name].w == pytest.approx(record.transistors[name].w / 2)
    for name in ("M5", "M6", "M7", "M8"):
        assert halved.transistors[name] == record.transistors[name]
    assert found.patch is None


def test_patch_that_does_not_apply(tmp_path):
    case = check_fo.Case("half_probe", ROOT / "tests" / "cases" / "probe_250.toml", "fault",
                         ROOT / "tests" / "faults" / "half_nmos_width.patch")
    with pytest.raises(check_fo.CheckError, match="does not apply"):
        check_fo.patched(case, tmp_path)


def test_case_list_with_a_missing_patch(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\nname = "lost"\nfamily = "design/sized/coupled_vco_8g7.toml"\n'
                    'about = "a fault whose patch is gone"\npatch = "tests/faults/nokit.patch"\n')
    with pytest.raises(check_fo.CheckError, match="no such patch"):
        check_fo.read_cases(path)


# ---------------------------------------------------------------- predictions that fail in part
class Fake:
    def __init__(self, **values):
        self.__dict__.update(values)


def fake_equations(monkeypatch, failing):
    """Equations that give fixed figures, with the named one raising a TankError."""
    def fail_or(name, value):
        def call(*args, **kwargs):
            if name in failing:
                raise tank.TankError(f"{name} failed")
            return value
        return call

    block = family.block(CASE.family, check_fo.BLOCK)
    points = {(vwell, current): Fake(frequency=9.1e9, swing=0.7, current=current)
              for vwell in block.grid["vwell"] for current in block.grid["ibias_p"]}
    monkeypatch.setattr(tank, "band", fail_or("band", Fake(fmin=9.0e9, fmax=9.2e9, span=0.2e9, points=points)))
    monkeypatch.setattr(tank, "weakest", fail_or("weakest", Fake(swing=0.5)))
    monkeypatch.setattr(tank, "core", fail_or("core", "state"))
    monkeypatch.setattr(tank, "core_conductance", fail_or("core_conductance", Fake(core=-5e-3)))
    monkeypatch.setattr(tank, "start_up", fail_or("start_up", {"loop_gain": 1.8}))
    monkeypatch.setattr(tank, "startup_time", fail_or("startup_time", Fake(time=2e-9, end=0.54, final=0.6,
                                                                            linear=0.5e-9)))


def test_prediction_of_every_figure(monkeypatch):
    fake_equations(monkeypatch, ())
    block = family.block(CASE.family, check_fo.BLOCK)
    predicted, notes = check_fo.predict(block)
    assert predicted[("ss_hot", "startup")] == pytest.approx(2.0)
    assert predicted[("tt", "conductance")] == pytest.approx(-5.0)
    assert "loop gain 1.800" in notes[("ss_hot", "conductance")]


def test_loop_gain_failure_keeps_the_conductance(monkeypatch):
    fake_equations(monkeypatch, ("start_up",))
    block = family.block(CASE.family, check_fo.BLOCK)
    predicted, notes = check_fo.predict(block)
    assert predicted[("ss_hot", "conductance")] == pytest.approx(-5.0)
    assert notes[("ss_hot", "conductance")] == "no loop gain, TankError: start_up failed"


def test_startup_time_failure_is_that_figures_alone(monkeypatch):
    fake_equations(monkeypatch, ("startup_time",))
    block = family.block(CASE.family, check_fo.BLOCK)
    predicted, notes = check_fo.predict(block)
    assert math.isnan(predicted[("tt", "startup")]) and math.isnan(predicted[("ss_hot", "startup")])
    assert "startup_time failed" in notes[("ss_hot", "startup")]
    assert predicted[("ss_hot", "swing")] == pytest.approx(0.5)


def test_kick_charge_of_the_bench():
    # The bench's pulse of 3 ps leaves 1 mV across the nominal tank capacitance
    block = family.block(CASE.family, check_fo.BLOCK)
    kick = check_fo.netlist.kick(block)
    assert check_fo.kick_charge(block) == pytest.approx(1e-3 * kick.capacitance, rel=1e-12)
