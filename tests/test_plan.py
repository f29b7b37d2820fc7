# ------------------------------------------------------------------------
# test_plan.py
# Planned simulated time of the sign-off runs
# ------------------------------------------------------------------------
import io
import shutil
from pathlib import Path

import pytest

from dasil import netlist, plan

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "coupled_vco_8g7"
CENTRE = 8.7e9


def project(tmp_path):
    """A copy of the sign-off files and the committed record."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "design" / "sized").mkdir(parents=True)
    shutil.copy2(ROOT / "design" / "sized" / f"{BLOCK}.toml", tmp_path / "design" / "sized")
    return tmp_path


def total(root):
    return sum(item.total for item in plan.block_plan(BLOCK, root))


# ---------------------------------------------------------------- hand count
def test_committed_plan_by_hand():
    # Start-up at three corners and ten samples, six tune settings at three
    # corners, each of 80 cycles; the faults at 40 ns start-up and 30 ns
    # tune caps, at three corners each, one on the start-up bench and three
    # on the tune bench.
    first = 80 / CENTRE
    expected = 13 * first + 18 * first + 3 * 40e-9 + 3 * 18 * 30e-9
    assert total(ROOT) == pytest.approx(expected, rel=1e-12)
    assert expected * 1e9 == pytest.approx(2025.1, abs=0.05)


def test_first_count_and_caps():
    class Block:
        centre = 10e9

    length = netlist.run_length(Block, "tune")
    assert (length.first, length.step, length.cap) == pytest.approx((8e-9, 4e-9, 30e-9))
    assert netlist.run_length(Block, "startup").cap == pytest.approx(40e-9)


# ---------------------------------------------------------------- the limit
@pytest.mark.parametrize("margin, fits", [(-0.05, False), (0.05, True)])
def test_limit_just_either_side(monkeypatch, margin, fits):
    monkeypatch.setattr(plan, "LIMIT_NS", total(ROOT) * 1e9 + margin)
    printed = io.StringIO()
    assert plan.report(ROOT, printed) is fits
    assert ("within the limit" in printed.getvalue()) is fits


def test_command_fails_over_the_limit(monkeypatch):
    monkeypatch.setattr(plan, "LIMIT_NS", 100.0)
    assert plan.main(["--root", str(ROOT)]) == 1


@pytest.mark.parametrize("first, second", [(10, 12), (12, 10)])
def test_rows_of_one_bench_share_the_largest_sample_count(tmp_path, first, second):
    root = project(tmp_path)
    path = root / "signoff" / f"{BLOCK}.toml"
    text = path.read_text()
    for name, count in (("first", first), ("second", second)):
        text += (f'\n[[spec]]\nname = "{name}_samples"\nfigure = "startup.swing_v"\nmin = 0.4\n'
                 f'unit = "V"\nsamples = {count}\n')
    path.write_text(text)
    items = plan.block_plan(BLOCK, root)
    startup = next(item for item in items if item.what.startswith("startup"))
    assert startup.runs == 3 + 12


# ---------------------------------------------------------------- bad input
def test_missing_configuration(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / f"{BLOCK}.toml").unlink()
    with pytest.raises(plan.PlanError, match="no such sign-off file"):
        plan.block_plan(BLOCK, root)


def test_missing_included_limits(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / f"{BLOCK}.limits.toml").unlink()
    with pytest.raises(plan.PlanError, match="no such sign-off file"):
        plan.block_plan(BLOCK, root)


@pytest.mark.parametrize("old, new, words", [
    ('name = "startup"', 'name = "startup', "cannot parse TOML"),
    ('fails = "spec:startup"', 'fails = "spec:no_such_row"', "no_such_row"),
    ('figure = "tune.well_forward_v"', 'figure = "well_forward_v"', "BENCH.NAME"),
], ids=["garbled", "fault_of_an_unknown_row", "row_without_a_figure"])
def test_bad_configuration(tmp_path, old, new, words):
    root = project(tmp_path)
    path = root / "signoff" / f"{BLOCK}.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(plan.PlanError, match=words):
        plan.block_plan(BLOCK, root)


def test_command_fails_on_a_bad_configuration(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / f"{BLOCK}.limits.toml").write_text("[[corner]\n")
    assert plan.main(["--root", str(root)]) == 1
