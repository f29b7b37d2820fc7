# ------------------------------------------------------------------------
# test_charts.py
# Tests of the gm/ID charts and their summary
# ------------------------------------------------------------------------
import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from dasil import charts, tables
from dasil.charts import ID_FLOOR

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
CASES = Path(__file__).resolve().parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------- helpers
def needed_tables():
    """Table paths, relative to the folder, that the charts read."""
    conditions = tables.corner_conditions()
    return [tables.table_path(".", device, *conditions[corner])
            for device in charts.DEVICES for corner in charts.CORNERS]


def require_built():
    missing = [str(path) for path in needed_tables() if not (BUILT / path).is_file()]
    if missing:
        pytest.fail(f"{BUILT} lacks {', '.join(missing)}: run make tables")


def copy_tables(target, paths=None):
    require_built()
    for path in paths or needed_tables():
        (target / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(BUILT / path, target / path)
    return target


def grid_index(table, axis, value):
    hits = np.flatnonzero(np.isclose(table.axes[axis], value, rtol=0, atol=1e-12))
    assert len(hits) == 1, f"{value} is not a point of the {axis} axis of {table}"
    return int(hits[0])


def raw_point(table, quantity, length, vgs):
    """Value straight from the table array at a grid point and the charts' bias."""
    index = (grid_index(table, "L", length), grid_index(table, "VGS", vgs),
             grid_index(table, "VDS", charts.VDS), grid_index(table, "VSB", charts.VSB))
    return float(table.values(quantity)[index])


def summary_row(rows, device, corner, length_um):
    hits = [row for row in rows if row["device"] == device and row["corner"] == corner
            and math.isclose(float(row["L_um"]), length_um)]
    assert len(hits) == 1, f"summary.csv holds {len(hits)} rows for {device} {corner} {length_um} um"
    return hits[0]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = copy_tables(tmp_path_factory.mktemp("tables"))
    return folder, charts.write(folder)


@pytest.fixture(scope="module")
def summary(written):
    folder, _ = written
    with (folder / "charts" / "summary.csv").open(newline="") as handle:
        return list(csv.DictReader(handle))


# ---------------------------------------------------------------- missing or garbled input
def test_missing_folder(tmp_path):
    with pytest.raises(tables.TableError, match="no table folder.*make tables"):
        charts.write(tmp_path / "absent")


def test_missing_folder_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dasil", "tables", "--plot-only",
                             "--build", str(tmp_path / "absent")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no table folder" in result.stderr and "make tables" in result.stderr


def test_missing_table_file(tmp_path):
    with pytest.raises(tables.TableError, match="no such table file"):
        charts.write(tmp_path)
    assert not (tmp_path / "charts").exists()


def test_garbled_table(tmp_path):
    first = needed_tables()[0]
    (tmp_path / first).parent.mkdir(parents=True)
    shutil.copyfile(CASES / "garbled_table.mat", tmp_path / first)
    with pytest.raises(tables.TableError, match="cannot read the table"):
        charts.write(tmp_path)


def test_missing_limits(tmp_path):
    with pytest.raises(tables.TableError, match="no such limits file"):
        charts.write(tmp_path, limits=tmp_path / "absent.toml")


def test_limits_without_a_corner(tmp_path):
    copy_tables(tmp_path, needed_tables()[:1])
    with pytest.raises(tables.TableError, match="ss_hot: the specification has no such corner"):
        charts.write(tmp_path, limits=CASES / "limits_tt_only.toml")
    assert not (tmp_path / "charts").exists()


# ---------------------------------------------------------------- floor
@pytest.mark.parametrize("current, mask", [
    ([ID_FLOOR * (1 - 1e-6), ID_FLOOR, 2 * ID_FLOOR, 3 * ID_FLOOR], [False, True, True, True]),
    ([3 * ID_FLOOR, 2 * ID_FLOOR, ID_FLOOR, ID_FLOOR * (1 - 1e-6)], [True, True, True, False]),
])
def test_floor_limit(current, mask):
    assert charts.kept(current).tolist() == mask


def test_floor_needs_two_points():
    with pytest.raises(tables.TableError, match="fewer than two points"):
        charts.kept([ID_FLOOR * 0.5, ID_FLOOR, ID_FLOOR * 0.9])


def test_floor_rejects_non_finite():
    with pytest.raises(tables.TableError, match="not finite"):
        charts.kept([ID_FLOOR, np.nan, 2 * ID_FLOOR])


@pytest.mark.parametrize("current, capacitance", [(0.0, 1e-9), (1e-3, 0.0), (-1e-3, 1e-9)])
def test_figures_reject_non_positive(current, capacitance):
    with pytest.raises(tables.TableError, match="not positive"):
        charts.figures(current, 1e-2, capacitance)


def test_clip_on_built_table():
    require_built()
    table = tables.for_corner("sg13_lv_nmos", "tt", BUILT)
    length = table.axes["L"][0]
    first = charts.curves(table)[float(length)]["vgs"][0]
    assert raw_point(table, "ID", length, first) >= ID_FLOOR
    assert raw_point(table, "ID", length, first - tables.VGS_STEP) < ID_FLOOR


# ---------------------------------------------------------------- written charts
def test_charts_written(written):
    folder, paths = written
    expected = {f"{device}_{corner}.png" for device in charts.DEVICES for corner in charts.CORNERS}
    assert {path.name for path in paths} == expected | {"summary.csv"}
    for path in paths:
        assert path.parent == folder / "charts"
        assert path.is_file() and path.stat().st_size > 0
    for path in paths:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == PNG_SIGNATURE
            height, width = matplotlib.image.imread(path).shape[:2]
            assert height > 300 and width > 900


def test_summary_rows(summary):
    assert len(summary) == len(charts.DEVICES) * len(charts.CORNERS) * len(tables.LENGTHS)
    for row in summary:
        assert (row["VGS_V"], row["VDS_V"], row["VSB_V"]) == ("0.6", "0.6", "0")
        for field in ("gm_id_per_V", "id_w_uA_per_um", "ft_GHz", "cgg_w_fF_per_um"):
            assert float(row[field]) > 0


# ---------------------------------------------------------------- hand checks
@pytest.mark.parametrize("device", charts.DEVICES)
def test_ft_by_hand(device, summary):
    table = tables.for_corner(device, "tt", BUILT)
    length = 0.13e-6
    transconductance = raw_point(table, "GM", length, charts.SUMMARY_VGS)
    capacitance = raw_point(table, "CGG", length, charts.SUMMARY_VGS)
    by_hand = transconductance / (2 * math.pi * capacitance) / 1e9
    given = float(summary_row(summary, device, "tt", 0.13)["ft_GHz"])
    assert given == pytest.approx(by_hand, rel=0.01)


@pytest.mark.parametrize("device", charts.DEVICES)
def test_gm_id_from_arrays(device, summary):
    table = tables.for_corner(device, "ss_hot", BUILT)
    length = 0.45e-6
    by_hand = raw_point(table, "GM", length, charts.SUMMARY_VGS) / raw_point(table, "ID", length, charts.SUMMARY_VGS)

    curve = charts.curves(table)[float(table.axes["L"][grid_index(table, "L", length)])]
    at_point = curve["gm_id"][np.flatnonzero(np.isclose(curve["vgs"], charts.SUMMARY_VGS))[0]]
    assert at_point == pytest.approx(by_hand, rel=1e-6)

    given = float(summary_row(summary, device, "ss_hot", 0.45)["gm_id_per_V"])
    assert given == pytest.approx(by_hand, rel=1e-5)
