# ------------------------------------------------------------------------
# test_search_cost.py
# Row parsing of the search-cost study
# ------------------------------------------------------------------------
import pytest

from conftest import ROOT

from dasil import search_cost

SIM = ROOT / "tests" / "cases" / "search_cost_sim.txt"


# ---------------------------------------------------------------- rows
def test_rows_of_a_schematic_run():
    rows = search_cost.parse_rows(SIM.read_text(), SIM)
    assert len(rows) == 11
    assert rows["startup"][0] and not rows["tuning_range"][0]
    assert rows["tuning_high"] == (False, "8.68813 GHz (at least 8.7) at ff_cold; 3 values from 8.6881 to "
                                          "9.3335, 1 outside")


def test_stretch_rows_do_not_bind():
    rows = {"swing": (True, ""), "power_flatness": (False, "")}
    assert search_cost.binding_met(rows, {"power_flatness"})
    assert not search_cost.binding_met(rows, set())
    assert not search_cost.binding_met({**rows, "startup": (False, "")}, {"power_flatness"})


def test_stretch_rows_come_from_the_specification():
    assert search_cost.stretch_rows() == {"power_flatness", "phase_noise"}


def test_row_without_a_value_is_missed():
    text = SIM.read_text().replace("row swing, met on the schematic: 0.490621 V (at least 0.4) at ss_hot; 3 values "
                                   "from 0.49062 to 0.91473",
                                   "row swing, not measured: 1 of 3 runs gave no value: at ss_hot, no start-up")
    rows = search_cost.parse_rows(text, SIM)
    assert rows["swing"] == (False, "not measured: 1 of 3 runs gave no value: at ss_hot, no start-up")
    assert not search_cost.binding_met(rows, set())


def test_garbled_row_line_fails():
    text = SIM.read_text().replace("row swing, met on the schematic:", "row swing met:")
    with pytest.raises(search_cost.CostError, match="cannot read the row line"):
        search_cost.parse_rows(text, SIM)


def test_run_without_rows_fails():
    text = "\n".join(line for line in SIM.read_text().splitlines() if not line.startswith("row "))
    with pytest.raises(search_cost.CostError, match="printed no row"):
        search_cost.parse_rows(text, SIM)


# ---------------------------------------------------------------- fewest misses
def entry(sizing, missed, ran=True):
    return {"sizing": sizing, "ran": ran, "met": not missed, "missed": missed}


def test_fewest_missed_in_both_orders():
    few, many = entry(3, ["tuning_range"]), entry(7, ["tuning_range", "swing"])
    assert search_cost.fewest_missed([few, many]) is few
    assert search_cost.fewest_missed([many, few]) is few


def test_sizing_not_run_is_never_the_fewest():
    failed = entry(2, ["no run: 120 fingers"], ran=False)
    two = entry(5, ["tuning_range", "swing"])
    assert search_cost.fewest_missed([failed, two]) is two
    assert search_cost.fewest_missed([failed]) is None


# ---------------------------------------------------------------- margins aimed at the schematic
FAMILY = ROOT / "design" / "family.toml"


def test_margins_replaced_in_the_family():
    text = search_cost.with_margins(FAMILY.read_text(), {"low_margin": 0.005, "high_margin": 0.01})
    assert "\nlow_margin      = 0.005\n" in text and "\nhigh_margin     = 0.01\n" in text
    assert "-0.026" not in text.split("[coupled_vco_8g7.budget]")[1].split("[")[0]


def test_missing_margin_key_fails():
    text = FAMILY.read_text().replace("low_margin", "lowest_margin")
    with pytest.raises(search_cost.CostError, match="expected one low_margin line, found 0"):
        search_cost.with_margins(text, {"low_margin": 0.005})


def test_margin_key_twice_fails():
    text = FAMILY.read_text() + "\nlow_margin = 0.1\n"
    with pytest.raises(search_cost.CostError, match="found 2"):
        search_cost.with_margins(text, {"low_margin": 0.005})
