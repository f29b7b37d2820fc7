# ------------------------------------------------------------------------
# test_check_extracted.py
# Verdicts and inputs of the extracted check
# ------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from conftest import ROOT

from dasil import check_extracted, estimate, family, sizer, tank

BLOCK  = "coupled_vco_8g7"
CASES  = ROOT / "tests" / "cases"
VALUES = CASES / "extracted_values.csv"
RECORD = ROOT / "design" / "sized" / f"{BLOCK}.toml"
NONE   = CASES / "extracted_none.toml"
LISTED = CASES / "extracted_listed.toml"

# Extracted figures of extracted_values.csv
SIMULATED = {
    "tt":      {"fmin": 8.6, "fmax": 9.0, "span": 400.0, "swing": 0.5},
    "ss_hot":  {"fmin": 8.7, "fmax": 9.1, "span": 400.0, "swing": 0.45},
    "ff_cold": {"fmin": 8.5, "fmax": 8.9, "span": 400.0, "swing": 0.55},
}


# ---------------------------------------------------------------- stubs and files
def figures(**errors):
    """Predicted figures off the simulated ones by a relative error, keyed corner_figure."""
    found = {}
    for corner, row in SIMULATED.items():
        for figure, value in row.items():
            found[(corner, figure)] = value * (1 + errors.get(f"{corner}_{figure}", 0.0))
    return found


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\ndasil:miss:extracted_fmax   the top end is predicted high\n")
    return path


@pytest.fixture
def run(monkeypatch, capsys, pending):
    """Exit status and output of the check with a stubbed prediction."""

    def go(predicted=None, values=VALUES, misses=NONE, notes=None):
        stub = (predicted or figures(), notes or {})
        monkeypatch.setattr(check_extracted, "predict", lambda family_path, name, folder: stub)
        status = check_extracted.main([BLOCK, "--values", str(values), "--misses", str(misses),
                                       "--pending", str(pending)])
        output = capsys.readouterr()
        return SimpleNamespace(status=status, out=output.out, err=output.err, verdicts=verdicts(output.out))

    return go


def verdicts(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == BLOCK and words[1] in check_extracted.CORNERS:
            found[(words[1], words[2])] = line.rsplit("%  ", 1)[1]
    return found


def edited(tmp_path, old, new, source=VALUES):
    text = source.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------- aims
def test_exact_prediction_passes(run):
    result = run()
    assert result.status == 0
    assert len(result.verdicts) == 12 and set(result.verdicts.values()) == {"met"}
    assert "check-extracted coupled_vco_8g7: PASS, 12 met, 0 listed" in result.out


@pytest.mark.parametrize("figure, inside, outside", [
    ("fmin", 0.0199, 0.0201),
    ("fmax", 0.0199, 0.0201),
    ("span", 0.099, 0.101),
    ("swing", 0.099, 0.101),
])
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_and_past_each_aim(run, figure, inside, outside, side):
    met = run(figures(**{f"ss_hot_{figure}": side * inside}))
    assert met.status == 0 and met.verdicts[("ss_hot", figure)] == "met"
    missed = run(figures(**{f"ss_hot_{figure}": side * outside}))
    assert missed.status == 1 and missed.verdicts[("ss_hot", figure)] == "MISSED"
    assert sum(verdict == "MISSED" for verdict in missed.verdicts.values()) == 1
    assert "FAIL, 1 missed" in missed.out


def test_error_is_predicted_over_simulated(run):
    result = run(figures(tt_fmin=0.0150))
    assert "+1.50%" in result.out
    result = run(figures(tt_fmin=-0.0150))
    assert "-1.50%" in result.out


def test_prediction_error_is_that_figures_miss(run):
    predicted = figures()
    predicted[("ff_cold", "swing")] = math.nan
    result = run(predicted, notes={("ff_cold", "swing"): "no prediction, TankError: no balance"})
    assert result.status == 1
    assert result.verdicts[("ff_cold", "swing")] == "MISSED"
    assert "TankError: no balance" in result.out
    assert sum(verdict == "met" for verdict in result.verdicts.values()) == 11


# ---------------------------------------------------------------- simulated values
def test_missing_corner_row_fails(run):
    result = run(values=CASES / "extracted_no_corner.csv")
    assert result.status == 1
    assert result.verdicts[("ff_cold", "swing")] == "UNREAD"
    assert "no extracted row swing at ff_cold" in result.out
    assert "1 unread" in result.out


def test_schematic_row_is_not_extracted(run):
    result = run(values=CASES / "extracted_schematic.csv")
    assert result.status == 1
    assert result.verdicts[("ss_hot", "fmax")] == "UNREAD"
    assert "tuning_high at ss_hot is on the schematic only" in result.out


def test_schematic_row_beside_extracted_is_ignored(run, tmp_path):
    values = edited(tmp_path, "swing,tt,0.5,V,layout\n", "swing,tt,0.5,V,layout\nswing,tt,0.9,V,schematic\n")
    assert run(values=values).status == 0


def test_samples_are_not_the_corner(run):
    # extracted_values.csv holds tuning_low at "tt sample 3" far off the prediction
    result = run()
    assert result.status == 0 and result.verdicts[("tt", "fmin")] == "met"


def test_garbled_value_fails(run):
    result = run(values=CASES / "extracted_garbled.csv")
    assert result.status == 1
    assert "line 3: tuning_low at tt has no number ('8.6x')" in result.err
    assert result.verdicts == {}


def test_missing_values_fail(run, tmp_path):
    result = run(values=tmp_path / "values.csv")
    assert result.status == 1 and "no values of signoff" in result.err


@pytest.mark.parametrize("old, new, message", [
    ("tuning_low,tt,8.6,", "tuning_low,tt,nan,", "tuning_low at tt is nan"),
    ("swing,tt,0.5,V,layout", "swing,tt,0.5,V", "cannot read"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "expected the header"),
    ("swing,tt,0.5,V,layout", "swing,tt,0.5,V,extracted_rc", "unknown netlist"),
    ("swing,tt,0.5,V,layout", "swing,tt,0.5,V,layout\nswing,tt,0.6,V,layout", "is repeated"),
])
def test_unreadable_values_fail(run, tmp_path, old, new, message):
    result = run(values=edited(tmp_path, old, new))
    assert result.status == 1 and message in result.err


@pytest.mark.parametrize("old, new, message", [
    ("tuning_low,tt,8.6,GHz", "tuning_low,tt,8600,MHz", "is in 'MHz', expected GHz"),
    ("tuning_low,tt,8.6,", "tuning_low,tt,999.0,", "the bench's mark of no figure"),
    ("swing,tt,0.5,", "swing,tt,0.0,", "the bench's mark of no figure"),
])
def test_unusable_figure_is_unread(run, tmp_path, old, new, message):
    result = run(values=edited(tmp_path, old, new))
    assert result.status == 1 and message in result.out and "1 unread" in result.out


# ---------------------------------------------------------------- listed misses
def test_listed_miss_that_misses_passes(run):
    result = run(figures(ss_hot_fmax=0.05), misses=LISTED)
    assert result.status == 0
    assert result.verdicts[("ss_hot", "fmax")] == "listed"
    assert "dasil:miss:extracted_fmax: the top end of the band is predicted high" in result.out
    assert "PASS, 11 met, 1 listed" in result.out


def test_listed_miss_that_is_met_fails(run):
    result = run(misses=LISTED)
    assert result.status == 1
    assert result.verdicts[("ss_hot", "fmax")] == "listed but met"
    assert "1 listed but met" in result.out


def test_listed_miss_never_hides_an_unread_figure(run):
    result = run(figures(ss_hot_fmax=0.05), values=CASES / "extracted_schematic.csv", misses=LISTED)
    assert result.status == 1 and result.verdicts[("ss_hot", "fmax")] == "UNREAD"


def test_listed_miss_of_another_block_does_not_apply(run, tmp_path):
    misses = tmp_path / "misses.toml"
    misses.write_text(LISTED.read_text().replace(BLOCK, "coupled_vco_10g"))
    result = run(figures(ss_hot_fmax=0.05), misses=misses)
    assert result.status == 1 and result.verdicts[("ss_hot", "fmax")] == "MISSED"


def test_misses_naming_an_unknown_figure_fail(run):
    result = run(misses=CASES / "extracted_unknown_figure.toml")
    assert result.status == 1 and "no figure 'startup'" in result.err


@pytest.mark.parametrize("old, new, message", [
    ('corner = "ss_hot"', 'corner = "sf_hot"', "no corner 'sf_hot'"),
    ('row    = "dasil:miss:extracted_fmax"', 'row = "fmax"', "is no dasil:miss: row"),
    ('row    = "dasil:miss:extracted_fmax"', 'row = "dasil:miss:unknown"', "is not in"),
    ('reason = "the top end of the band is predicted high after extraction"', "", "expected exactly the keys"),
    ('reason = "the top end of the band is predicted high after extraction"', 'reason = ""', "not empty"),
    ("[[miss]]", "[miss]", "array of tables"),
    ("[[miss]]", "[[misses]]", "unknown table"),
    ("[[miss]]", "[[miss", "cannot parse TOML"),
])
def test_garbled_misses_fail(run, tmp_path, old, new, message):
    misses = tmp_path / "misses.toml"
    text = LISTED.read_text()
    assert old in text
    misses.write_text(text.replace(old, new))
    result = run(misses=misses)
    assert result.status == 1 and message in result.err


def test_repeated_miss_fails(run, tmp_path):
    misses = tmp_path / "misses.toml"
    misses.write_text(LISTED.read_text() * 2)
    result = run(misses=misses)
    assert result.status == 1 and "listed twice" in result.err


def test_missing_misses_fail(run, tmp_path):
    result = run(misses=tmp_path / "misses.toml")
    assert result.status == 1 and "no list of misses" in result.err


def test_missing_pending_list_fails(run, pending):
    pending.unlink()
    result = run(misses=LISTED)
    assert result.status == 1 and "no pending list" in result.err


def test_committed_misses_read():
    check_extracted.read_misses()


# ---------------------------------------------------------------- prediction
def fake_band(corner):
    row = SIMULATED[corner]
    return SimpleNamespace(fmin=row["fmin"] * 1e9, fmax=row["fmax"] * 1e9, span=row["span"] * 1e6)


def test_predict_turns_an_error_into_that_corners_miss(monkeypatch):
    given = []

    def band(block, corner, folder, wiring=None):
        given.append(wiring)
        if corner == "ss_hot":
            raise tank.TankError("no balance")
        return fake_band(corner)

    wiring = tank.Wiring(nmos_capacitance=1e-15)
    monkeypatch.setattr(family, "block", lambda path, name: SimpleNamespace(name=name))
    monkeypatch.setattr(sizer, "layout_wiring", lambda block: wiring)
    monkeypatch.setattr(tank, "band", band)
    monkeypatch.setattr(tank, "weakest", lambda block, corner, folder, wiring=None: SimpleNamespace(swing=0.5))
    predicted, notes = check_extracted.predict(RECORD, BLOCK)
    assert given == [wiring] * 3
    assert predicted[("tt", "fmin")] == pytest.approx(8.6) and predicted[("tt", "span")] == pytest.approx(400.0)
    assert all(math.isnan(predicted[("ss_hot", figure)]) for figure in ("fmin", "fmax", "span"))
    assert predicted[("ss_hot", "swing")] == 0.5
    assert set(notes) == {("ss_hot", "fmin"), ("ss_hot", "fmax"), ("ss_hot", "span")}
    assert "TankError: no balance" in notes[("ss_hot", "fmin")]


def test_missing_wiring_estimate_fails(monkeypatch, capsys, pending, tmp_path):
    monkeypatch.setattr(estimate, "ESTIMATE", str(tmp_path / "wiring_estimate.toml"))
    status = check_extracted.main([BLOCK, "--values", str(VALUES), "--misses", str(NONE), "--pending", str(pending)])
    error = capsys.readouterr().err
    assert status == 1
    assert "no wiring of the layout to predict with" in error and "no wiring estimate" in error


def test_missing_record_fails(capsys, pending, tmp_path):
    status = check_extracted.main([BLOCK, "--values", str(VALUES), "--misses", str(NONE), "--pending", str(pending),
                                   "--family", str(tmp_path / "record.toml")])
    assert status == 1 and "no such family file" in capsys.readouterr().err


def tables():
    folder = ROOT / "build" / "tables"
    if not (folder / "manifest.json").is_file():
        raise AssertionError("build/tables: the tables are not built (run make tables)")
    return folder


def test_real_prediction_of_the_sized_record(monkeypatch):
    # Without a fitted layout estimate the record is predicted with no wiring
    if not (ROOT / estimate.ESTIMATE).is_file():
        monkeypatch.setattr(sizer, "layout_wiring", lambda block: tank.NO_WIRING)
    predicted, notes = check_extracted.predict(RECORD, BLOCK, tables())
    assert notes == {}
    for corner in check_extracted.CORNERS:
        fmin, fmax, span, swing = (predicted[(corner, figure)] for figure in ("fmin", "fmax", "span", "swing"))
        assert 7.0 < fmin < fmax < 11.0
        assert span == pytest.approx((fmax - fmin) * 1e3)
        assert 0.1 < swing < 1.0


def test_committed_misses_are_pending():
    listed = check_extracted.read_misses(check_extracted.MISSES, check_extracted.PENDING)
    assert listed
