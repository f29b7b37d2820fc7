# ------------------------------------------------------------------------
# test_check_fo.py
# Verdicts and inputs of the fo check
# ------------------------------------------------------------------------
import math

import pytest

from conftest import ROOT

from dasil import check_fo

CASE = check_fo.Case("first_cut", ROOT / "tests" / "cases" / "first_cut.toml", "first cut")


STRONG = (0.3, 0.0)


def figures(**changes):
    values = {}
    for corner in check_fo.CORNERS:
        values.update({(corner, "fmin"): 9.0, (corner, "fmax"): 9.2, (corner, "span"): 200.0,
                       (corner, "swing"): 0.5, (corner, "conductance"): -5.0, (corner, "strong_swing"): 0.9,
                       (corner, "strong_setting"): STRONG,
                       (corner, "points"): [(0.3, 0.1, 9.2, 0.6), (*STRONG, 9.0, 0.9)]})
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
    predicted[("ff_cold", "strong_setting")] = (0.3, 0.1)
    assert verdicts(predicted)[("ff_cold", "strong_swing")] == "met"


def test_strong_setting_off_the_grid_is_a_miss():
    predicted = figures()
    predicted[("ff_cold", "strong_setting")] = (0.5, 0.0)
    assert verdicts(predicted)[("ff_cold", "strong_swing")] == "miss"


def test_conductance_compared_at_tt_and_ss_hot_only():
    found = verdicts(figures())
    assert ("tt", "conductance") in found and ("ss_hot", "conductance") in found
    assert ("ff_cold", "conductance") not in found
    assert ("ff_cold", "strong_swing") in found and ("tt", "strong_swing") not in found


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
    assert {case.name for case in cases} == {"first_cut", "no_c3", "long_pmos"}
    assert all(case.family.is_file() for case in cases)
    assert all(miss.row.startswith("dasil:miss:") for miss in listed)


def test_sizer_case_list_reads():
    cases, listed = check_fo.read_cases(ROOT / "tests" / "cases" / "sizer_cases.toml")
    assert [case.name for case in cases] == ["sized"]
    assert all(case.family.is_file() for case in cases)
    assert all(miss.case == "sized" for miss in listed)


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
TUNE = """* tune_0.3_0.txt: vwell 0.3 V, vbias_p 0 V, fo 8.9368 GHz, swing 0.7976 V, ptank 0.7316 V, current 6.779 mA, settled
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


def write_logs(project, tune=TUNE, startup=STARTUP, admittance=ADMITTANCE):
    for bench, text in (("tune", tune), ("startup", startup), ("admittance", admittance)):
        for corner in check_fo.CORNERS:
            path = check_fo.logs(project) / bench / corner / "post.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


def test_logs_read(tmp_path):
    write_logs(tmp_path)
    values = check_fo.simulated(tmp_path)
    assert values[("tt", "fmin")] == pytest.approx(8.93677)
    assert values[("ss_hot", "swing")] == pytest.approx(0.659837)
    assert values[("tt", "points")] == [(0.3, 0.0, 8.9368, 0.7976)]
    assert values[("ss_hot", "conductance")] == pytest.approx(-6.5534)


def test_admittance_log_without_core_figure(tmp_path):
    write_logs(tmp_path, admittance=ADMITTANCE.replace("core_ms = -6.5534\n", ""))
    with pytest.raises(check_fo.CheckError, match="core_ms"):
        check_fo.simulated(tmp_path)


def test_log_missing(tmp_path):
    write_logs(tmp_path)
    (check_fo.logs(tmp_path) / "startup" / "ff_cold" / "post.log").unlink()
    with pytest.raises(check_fo.CheckError, match="missing"):
        check_fo.simulated(tmp_path)


def test_log_with_an_unread_line(tmp_path):
    write_logs(tmp_path, tune=TUNE + "fmin_ghz: 8.9\n")
    with pytest.raises(check_fo.CheckError, match="cannot read"):
        check_fo.simulated(tmp_path)


def test_log_without_a_figure(tmp_path):
    write_logs(tmp_path, tune=TUNE.replace("range_mhz = 277.061\n", ""))
    with pytest.raises(check_fo.CheckError, match="range_mhz"):
        check_fo.simulated(tmp_path)


def test_run_that_gives_no_frequency(tmp_path):
    write_logs(tmp_path, tune="fmin_ghz = 999\nfmax_ghz = 0\nrange_mhz = 0\n")
    with pytest.raises(check_fo.CheckError, match="no frequency"):
        check_fo.simulated(tmp_path)


def test_run_that_gives_no_swing(tmp_path):
    write_logs(tmp_path, startup="supply_v = 1\nstartup_ns = 999\nswing_v = 0\n")
    with pytest.raises(check_fo.CheckError, match="no swing"):
        check_fo.simulated(tmp_path)
