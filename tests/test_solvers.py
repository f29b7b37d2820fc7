# ------------------------------------------------------------------------
# test_solvers.py
# KLU against the default solver on the schematic benches
# ------------------------------------------------------------------------
import subprocess
import sys

import pytest
from conftest import ROOT, signoff_sim
from test_measure import bench, sine, write

from dasil import check_fo, family, netlist, solvers

RECORD = ROOT / "design" / "sized" / "coupled_vco_8g7.toml"
CONFIG = "signoff/coupled_vco_8g7.toml"
KLU = 'options = "klu"\n'
RUNS = "build/signoff/coupled_vco_8g7.sim.startup+tune/spec"


# ---------------------------------------------------------------- differences
@pytest.mark.parametrize("change, agree", [(0.9e-6, True), (1.1e-6, False)])
@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_differences_either_side_of_the_tolerance(change, agree, order):
    first = {"tune.fmin_ghz": 8.6, "tune.swing_min_v": 0.5}
    second = {"tune.fmin_ghz": 8.6, "tune.swing_min_v": 0.5 * (1 + change)}
    if order == "second larger":
        first, second = second, first
    found = solvers.differences(first, second)
    assert (max(found.values()) <= solvers.TOLERANCE) is agree
    assert max(found, key=found.get) == "tune.swing_min_v"


def test_differences_of_other_figures_fail():
    with pytest.raises(solvers.SolverError, match="other figures"):
        solvers.differences({"tune.fmin_ghz": 8.6}, {"tune.fmax_ghz": 8.9})


def test_differences_not_finite_fail():
    with pytest.raises(solvers.SolverError, match="not finite"):
        solvers.differences({"tune.fmin_ghz": float("nan")}, {"tune.fmin_ghz": 8.6})


def test_unsettled_runs_are_not_compared(tmp_path):
    # A run that keeps growing to its cap prints failing figures, and two such
    # runs would agree on them.
    block = family.block(RECORD, "coupled_vco_8g7")
    runs = [("startup", "startup.txt", 40e-9)] + [("tune", name, 30e-9) for name in netlist.grid_files(block)]
    for folder, name, cap in runs:
        time, ntank = sine(lambda t: 0.2 + 0.3 * t / cap, stop=cap)
        (tmp_path / folder / "tt").mkdir(parents=True, exist_ok=True)
        write(tmp_path / folder / "tt" / name, bench(time, ntank))
    with pytest.raises(solvers.SolverError, match="no figures to compare"):
        solvers.figures(tmp_path, block)


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dasil.solvers", str(tmp_path / "a"), str(tmp_path / "b")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no such run folder" in result.stderr


# ---------------------------------------------------------------- schematic at tt
def test_klu_gives_the_default_solver_figures(tmp_path):
    config = (ROOT / CONFIG).read_text()
    assert KLU in config, "the block no longer sets KLU"

    folders = {}
    for solver in ("klu", "default"):
        project = tmp_path / solver
        check_fo.bench_copy(RECORD, project)
        if solver == "default":
            (project / CONFIG).write_text(config.replace(KLU, ""))
        signoff_sim(project, "startup", "tune", "--schematic", "--corner", "tt", "--samples", "0")
        folders[solver] = project / RUNS
    assert "Using KLU" in (folders["klu"] / "tune" / "tt" / "run.log").read_text()
    assert "Using KLU" not in (folders["default"] / "tune" / "tt" / "run.log").read_text()

    result = subprocess.run([sys.executable, "-m", "dasil.solvers", str(folders["klu"]), str(folders["default"])],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
