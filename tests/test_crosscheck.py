# ------------------------------------------------------------------------
# test_crosscheck.py
# Tests of the second simulation of the tables
# ------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dasil import crosscheck, spice, tables
from dasil.crosscheck import BIASES, LIMITS, CrosscheckError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"

QUANTITIES = ("CGG", "CGD", "GM")


def find(rows, device, quantity):
    found = [row for row in rows if row.device.split()[0] == device and row.quantity == quantity]
    assert len(found) == 1, f"{len(found)} rows of {quantity} for {device}"
    return found[0]


# ---------------------------------------------------------------- real runs
@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    if not TABLES.is_dir():
        pytest.fail(f"{TABLES}: no tables, run `make tables`")
    try:
        return crosscheck.run(TABLES, tmp_path_factory.mktemp("crosscheck"), processes=3)
    except tables.TableError as error:
        pytest.fail(f"{error}: run `make tables`")


def test_limits_are_those_of_the_check():
    assert LIMITS == {"CGG": 0.03, "CGD": 0.03, "GM": 0.02}


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("name", [bias.name for bias in BIASES])
def test_table_agrees_with_second_simulation(rows, name, quantity):
    row = find(rows, name, quantity)
    assert math.isfinite(row.simulated) and math.isfinite(row.table)
    assert row.passed, (f"{row.device} {quantity}: table {row.table:.5g}, simulated {row.simulated:.5g}, "
                        f"error {row.error:.2%} past {row.limit:.0%}")
    assert abs(row.error) <= LIMITS[quantity]


@pytest.mark.parametrize("quantity", ["VT rise over VSB", "ID fall over VSB"])
def test_body_effect_sense(rows, quantity):
    row = find(rows, "sense", quantity)
    assert row.passed, f"{quantity}: table least step {row.table:.5g}, op runs {row.simulated:.5g}"
    assert row.table > 0 and row.simulated > 0


def test_report_of_real_rows(rows, tmp_path):
    report = json.loads(crosscheck.write(rows, tmp_path / "crosscheck.json").read_text())
    assert report["passed"] is True
    assert len(report["rows"]) == len(BIASES) * len(QUANTITIES) + 2


# ---------------------------------------------------------------- signs of the .ac deck
def test_ac_signs_on_known_capacitors(tmp_path):
    """Linear capacitors in place of the devices give back their own values, both positive."""
    deck = crosscheck.ac_deck(BIASES[0])
    deck = re.sub(r"^xm1 .*$", "c1 g1 0 1p", deck, flags=re.MULTILINE)
    deck = re.sub(r"^xm2 .*$", "c2 g2 d2 0.5p", deck, flags=re.MULTILINE)
    assert "c1 g1 0 1p" in deck and "c2 g2 d2 0.5p" in deck
    (path,) = spice.run(spice.Job(tmp_path / "ac", deck, ("ac.txt",)))
    printed = crosscheck.read_printed(path)
    assert printed["cgg"] == pytest.approx(1e-12, rel=1e-6)
    assert printed["cgd"] == pytest.approx(0.5e-12, rel=1e-6)


def test_run_with_no_output_fails(tmp_path):
    deck = crosscheck.ac_deck(BIASES[0]).replace("print cgg cgd > ac.txt\n", "")
    with pytest.raises(spice.SpiceError, match="wrote no output"):
        spice.run(spice.Job(tmp_path / "ac", deck, ("ac.txt",)))


# ---------------------------------------------------------------- comparison
@pytest.mark.parametrize("side", [1, -1], ids=["table above", "table below"])
@pytest.mark.parametrize("quantity", QUANTITIES)
def test_limit_edges(quantity, side):
    limit = LIMITS[quantity]
    simulated = 5.2e-10
    inside = crosscheck.compare("M1", quantity, simulated * (1 + side * (limit - 1e-4)), simulated, limit)
    past = crosscheck.compare("M1", quantity, simulated * (1 + side * (limit + 1e-4)), simulated, limit)
    assert inside.passed
    assert not past.passed
    assert math.copysign(1, past.error) == side


@pytest.mark.parametrize("table, simulated", [(2 * 5.2e-10, 5.2e-10), (5.2e-10, 2 * 5.2e-10)],
                         ids=["table doubled", "simulation doubled"])
def test_factor_of_two_fails(table, simulated):
    assert not crosscheck.compare("M1", "CGD", table, simulated, LIMITS["CGD"]).passed


@pytest.mark.parametrize("table, simulated", [(5.2e-10, -5.2e-10), (-5.2e-10, 5.2e-10)],
                         ids=["simulation flipped", "table flipped"])
def test_flipped_sign_of_cgd_fails(table, simulated):
    row = crosscheck.compare("M1", "CGD", table, simulated, LIMITS["CGD"])
    assert not row.passed
    assert abs(row.error) == pytest.approx(2.0)


@pytest.mark.parametrize("simulated", [math.nan, None, "", 0.0], ids=["nan", "none", "blank", "zero"])
def test_simulation_without_a_number_fails(simulated):
    row = crosscheck.compare("M1", "GM", 787.0, simulated, LIMITS["GM"])
    assert not row.passed
    assert math.isnan(row.error)


def test_table_without_a_number_fails():
    assert not crosscheck.compare("M1", "GM", math.nan, 787.0, LIMITS["GM"]).passed


# ---------------------------------------------------------------- printed .ac values
def test_printed_values_are_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("cgg = 6.3204247894e-15\ncgd = 2.0804762931e-15\n")
    assert crosscheck.read_printed(path) == {"cgg": 6.3204247894e-15, "cgd": 2.0804762931e-15}


@pytest.mark.parametrize("case, message", [
    ("crosscheck_ac_empty.txt", "no value of cgg, cgd"),
    ("crosscheck_ac_garbled.txt", "line 2 is not 'name = number'"),
    ("crosscheck_ac_letter.txt", "not a number"),
    ("no_such_output.txt", "no such output"),
])
def test_bad_printed_values_fail(case, message):
    with pytest.raises(CrosscheckError, match=re.escape(message)):
        crosscheck.read_printed(CASES / case)


def test_printed_nan_fails_its_row():
    printed = crosscheck.read_printed(CASES / "crosscheck_ac_nan.txt")
    assert math.isnan(printed["cgg"])
    assert not crosscheck.compare("M1", "CGG", 1.58e-9, printed["cgg"] / 4e-6, LIMITS["CGG"]).passed


# ---------------------------------------------------------------- DC sweeps
def sweep_plot(bias, current, count=None, vds=None):
    sign = tables.SIGN[bias.device]
    count = count or int(round(2 * crosscheck.SWEEP_SPAN / crosscheck.SWEEP_STEP)) + 1
    vgs = bias.vgs + crosscheck.SWEEP_STEP * (np.arange(count) - count // 2)
    flat = np.ones(count)
    return {
        "v(v-sweep)": sign * vgs,
        "v(g)": sign * vgs,
        "v(d)": sign * (bias.vds if vds is None else vds) * flat,
        "v(b)": -sign * bias.vsb * flat,
        "i(vd)": -sign * current(vgs),
        f"v(@n.xm1.n{bias.device}[vth])": sign * 0.4 * flat,
    }


@pytest.mark.parametrize("bias", BIASES, ids=[bias.name for bias in BIASES])
def test_sweep_gives_gm_per_metre(tmp_path, bias):
    path = tmp_path / "dc.raw"
    spice.write_raw(path, [sweep_plot(bias, lambda vgs: 1e-3 * vgs ** 2)])
    (swept,) = crosscheck.read_points(path, bias.device, [bias], True)
    gm = crosscheck.transconductance(swept["VGS"], swept["ID"])
    assert gm == pytest.approx(2e-3 * bias.vgs / tables.reference_width(), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_central_difference_in_either_order(order):
    vgs = np.linspace(0.99, 1.01, 21)[::order]
    assert crosscheck.transconductance(vgs, 3 * vgs ** 2) == pytest.approx(6.0, rel=1e-9)


def test_even_sweep_has_no_middle():
    with pytest.raises(CrosscheckError, match="no middle point"):
        crosscheck.transconductance(np.arange(4.0), np.arange(4.0))


def test_short_sweep_fails(tmp_path):
    bias = BIASES[0]
    path = tmp_path / "dc.raw"
    spice.write_raw(path, [sweep_plot(bias, lambda vgs: vgs, count=11)])
    with pytest.raises(CrosscheckError, match="holds 11 points, not 21"):
        crosscheck.read_points(path, bias.device, [bias], True)


def test_sweep_at_another_bias_fails(tmp_path):
    bias = BIASES[1]
    path = tmp_path / "dc.raw"
    spice.write_raw(path, [sweep_plot(bias, lambda vgs: vgs, vds=0.6)])
    with pytest.raises(CrosscheckError, match="is not at VGS 0.4981 V"):
        crosscheck.read_points(path, bias.device, [bias], True)


def test_sweep_without_drain_current_fails(tmp_path):
    bias = BIASES[2]
    plot = sweep_plot(bias, lambda vgs: vgs)
    del plot["i(vd)"]
    path = tmp_path / "dc.raw"
    spice.write_raw(path, [plot])
    with pytest.raises(CrosscheckError, match=r"lacks the column i\(vd\)"):
        crosscheck.read_points(path, bias.device, [bias], True)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such raw file"):
        crosscheck.read_points(tmp_path / "dc.raw", "sg13_lv_nmos", [BIASES[0]], True)


# ---------------------------------------------------------------- body-effect sense
@pytest.mark.parametrize("values, expected", [
    ([0.35, 0.37, 0.39], True),
    ([0.39, 0.37, 0.35], False),
    ([0.35, 0.39, 0.37], False),
    ([0.35, 0.35, 0.39], False),
    ([0.35, math.nan], False),
    ([0.35], False),
])
def test_rises(values, expected):
    assert crosscheck.rises(values) is expected


@pytest.mark.parametrize("table, simulated, expected", [
    ([0.35, 0.37, 0.39], [0.35, 0.49], True),
    ([0.35, 0.37, 0.39], [0.49, 0.35], False),
    ([0.39, 0.37, 0.35], [0.35, 0.49], False),
], ids=["both rise", "runs fall", "table falls"])
def test_sense_row(table, simulated, expected):
    row = crosscheck.sense("sg13_lv_pmos", "VT rise over VSB", table, simulated)
    assert row.passed is expected
    assert row.table == pytest.approx(np.min(np.diff(table)))
    assert row.simulated == pytest.approx(simulated[-1] - simulated[0])


def test_op_points_are_read(tmp_path):
    points = crosscheck.sense_points()
    plots = []
    for point, current in zip(points, (2.4e-5, 1.2e-5)):
        plot = sweep_plot(point, lambda vgs: current * np.ones_like(vgs), count=1)
        plots.append(plot)
    path = tmp_path / "dc.raw"
    spice.write_raw(path, plots)
    runs = crosscheck.read_points(path, "sg13_lv_pmos", points, False)
    assert [float(run["ID"][0]) for run in runs] == pytest.approx([6.0, 3.0])
    assert [float(run["VT"][0]) for run in runs] == pytest.approx([0.4, 0.4])


# ---------------------------------------------------------------- tables and report
def test_missing_table_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such table file"):
        crosscheck.run(tmp_path / "tables", tmp_path / "work", processes=1)


def test_unreadable_table_file_fails(tmp_path):
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        path = tables.table_path(tmp_path / "tables", device, crosscheck.CORNER, crosscheck.TEMPERATURE)
        path.parent.mkdir(parents=True)
        path.write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="cannot read the table"):
        crosscheck.run(tmp_path / "tables", tmp_path / "work", processes=1)


def test_report_keeps_a_failed_row(tmp_path):
    rows = [crosscheck.compare("M1 sg13_lv_nmos", "CGG", 1.58e-9, 1.58e-9, 0.03),
            crosscheck.compare("M1 sg13_lv_nmos", "GM", 787.0, math.nan, 0.02)]
    report = json.loads(crosscheck.write(rows, tmp_path / "crosscheck.json").read_text())
    assert report["passed"] is False
    assert report["rows"][1]["simulated"] is None
    assert report["rows"][1]["passed"] is False
    assert report["frequency"] == crosscheck.FREQUENCY


def test_empty_report_does_not_pass(tmp_path):
    report = json.loads(crosscheck.write([], tmp_path / "crosscheck.json").read_text())
    assert report["passed"] is False
