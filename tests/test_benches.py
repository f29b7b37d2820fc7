# ------------------------------------------------------------------------
# test_benches.py
# Start-up bench on the schematic at tt
# ------------------------------------------------------------------------
import math

import pytest
from conftest import ROOT, figures_of, signoff_sim

from dasil import family, operating

FAMILY = ROOT / "tests" / "cases" / "first_cut.toml"
WEAK = ROOT / "tests" / "cases" / "weak_core.toml"


# ---------------------------------------------------------------- choke DC drop
def test_nmos_tank_sits_one_choke_dc_drop_below_vdd(bench_project):
    block = family.block(FAMILY, "coupled_vco_8g7")
    project = bench_project(FAMILY)
    figures = figures_of(signoff_sim(project, "startup", "--schematic", "--corner", "tt", "--samples", "0"),
                         "startup", "tt")

    # Each choke carries half the NMOS pair current through 0.5 ohm/nH x 3.5 nH.
    nmos_current = figures["dc_nmos_ma"] * 1e-3
    dc_resistance = block.dc_resistance * block.choke_inductor
    expected = block.supply - nmos_current / 2 * dc_resistance
    assert abs(figures["dc_ntank_v"] - expected) < 2e-3

    # The loss resistor at fo, were it not bypassed, would drop far more than 2 mV.
    loss_resistance = 2 * math.pi * block.centre * block.choke_inductor / block.inductor_q
    assert nmos_current / 2 * loss_resistance > 20e-3

    # The NMOS pair carries what its tail M7 passes at the DC point of the tables
    point = operating.coupled_point(block, "tt", block.weakest["vwell"], block.weakest["ibias_p"],
                                    ROOT / "build" / "tables")
    assert nmos_current == pytest.approx(point.ntail_current, rel=0.03)


# ---------------------------------------------------------------- weak core
def test_weak_core_prints_failing_startup(bench_project):
    project = bench_project(WEAK)
    figures = figures_of(signoff_sim(project, "startup", "--schematic", "--corner", "tt", "--samples", "0"),
                         "startup", "tt")
    assert figures["swing_v"] < 0.4
    assert figures["startup_ns"] > 20


# ---------------------------------------------------------------- well forward bias
def test_low_well_prints_failing_forward_bias(bench_project):
    case = ROOT / "tests" / "cases" / "low_well.toml"
    project = bench_project(case)
    output = signoff_sim(project, "tune", "--schematic", "--corner", "tt", "--samples", "0",
                         family_file=case)
    figures = figures_of(output, "tune", "tt")
    assert figures["well_forward_v"] > 0.4


def test_first_cut_well_forward_bias_is_below_the_row(bench_project):
    project = bench_project(FAMILY)
    figures = figures_of(signoff_sim(project, "tune", "--schematic", "--corner", "tt", "--samples", "0",
                                     family_file=FAMILY), "tune", "tt")
    assert 0 < figures["well_forward_v"] < 0.4
