# ------------------------------------------------------------------------
# test_sizer.py
# Budgets, picks, rounding and records of the sizer
# ------------------------------------------------------------------------
import math
import shutil
import tomllib
from dataclasses import replace

import pytest

from conftest import ROOT

from dasil import family, operating, sizer, tables, tank

FAMILY   = ROOT / "design" / "family.toml"
EXPLICIT = ROOT / "tests" / "cases" / "sizer_explicit.toml"
RECORD   = ROOT / "design" / "sized" / "coupled_vco_8g7.toml"
TABLES   = ROOT / "build" / "tables"
BLOCK    = "coupled_vco_8g7"


def point(corner, swing=0.5, current=5e-3, vwell=0.3, ibias_p=160e-6, saturation=0.1):
    return sizer.Point(corner, vwell, ibias_p, frequency=8.7e9, swing=swing, current=current,
                       saturation=saturation)


# ---------------------------------------------------------------- family file
def test_committed_family_reads():
    spec = sizer.read_spec(FAMILY, BLOCK)
    assert spec.limits["swing"] == 0.4 and spec.limits["core_current"] == 9.0
    assert spec.limits["well_forward_bias"] == 0.4
    assert set(spec.corners) == {"tt", "ss_hot", "ff_cold", "ss_mim_bcs", "ff_mim_wcs"}
    assert spec.corners["ss_mim_bcs"] == ("mos_ss", 85, "cap_bcs")
    assert spec.corners["ss_hot"] == ("mos_ss", 85, "cap_wcs")


def without(text, key):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{key} "))


@pytest.mark.parametrize("key", list(sizer.BUDGET_KEYS))
def test_missing_budget_key_fails_and_writes_no_record(tmp_path, key):
    path = tmp_path / "family.toml"
    path.write_text(without(FAMILY.read_text(), key))
    with pytest.raises(sizer.SizerError, match=f"budget.{key}: missing key"):
        sizer.read_spec(path, BLOCK)
    assert sizer.main([BLOCK, "--family", str(path), "--build", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "build" / "sized").exists()


@pytest.mark.parametrize("key", ["nmos_width", "choke_inductor", "vwell", "ibias_p", "ibias_n", "ntail_width",
                                 "ntail_finger", "seed"])
def test_missing_search_key_fails(tmp_path, key):
    path = tmp_path / "family.toml"
    path.write_text(without(FAMILY.read_text(), key))
    with pytest.raises(sizer.SizerError, match=f"search.{key}: missing key"):
        sizer.read_spec(path, BLOCK)


@pytest.mark.parametrize("old, new, words", [
    ("swing_margin    = 0.15", 'swing_margin    = "a lot"', "plain number"),
    ("swing_margin    = 0.15", "swing_margin    = -0.1", "at least zero"),
    ("high_margin     = 0.015", "high_margin     = -0.001", "at least zero"),
    ('nmos_width     = ["6 um", "20 um"]', 'nmos_width     = ["20 um", "6 um"]', "not a range"),
    ('nmos_width     = ["6 um", "20 um"]', 'nmos_width     = ["6 um"]', "least, greatest"),
    ('nmos_length    = "0.13 um"', 'nmos_length    = "0.13 m"', "outside the kit's range"),
    ('tail_finger    = "2 um"', 'tail_finger    = "20 um"', "outside the kit's range"),
    ('ntail_finger   = "2 um"', 'ntail_finger   = "20 um"', "outside the kit's range"),
    ('ibias_p        = ["100 uA", "400 uA"]', 'ibias_p        = ["400 uA", "100 uA"]', "not a range"),
    ('ibias_p        = ["100 uA", "400 uA"]', 'ibias_p        = ["100 uV", "400 uA"]', "ibias_p"),
    ('ibias_n        = ["60 uA", "250 uA"]', 'ibias_n        = "lots"', "ibias_n"),
    ('saturation_margin = "0 V"', 'saturation_margin = "0 A"', "saturation_margin"),
    ("[coupled_vco_8g7.budget]", "[coupled_vco_8g7.budgets]", "unknown key"),
])
def test_garbled_family_fails(tmp_path, old, new, words):
    path = tmp_path / "family.toml"
    text = FAMILY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(sizer.SizerError, match=words):
        sizer.read_spec(path, BLOCK)


def test_missing_block_and_file(tmp_path):
    with pytest.raises(sizer.SizerError, match="missing block"):
        sizer.read_spec(FAMILY, "no_such_block")
    with pytest.raises(sizer.SizerError, match="no such family file"):
        sizer.read_spec(tmp_path / "absent.toml", BLOCK)


def test_pairs_given_alike(tmp_path):
    path = tmp_path / "family.toml"
    path.write_text(EXPLICIT.read_text().replace('[coupled_vco_8g7.M2]\nw  = "5 um"', '[coupled_vco_8g7.M2]\nw  = "6 um"'))
    with pytest.raises(sizer.SizerError, match="M1 and M2"):
        sizer.read_spec(path, BLOCK)


# ---------------------------------------------------------------- rounding
def test_transistor_on_the_layout_grid():
    device = sizer.transistor("M3", 146.123e-6, 0.35e-6, 3.3e-6)
    assert device.ng % 2 == 0
    per_finger = device.w / device.ng
    assert per_finger / sizer.WIDTH_STEP == pytest.approx(round(per_finger / sizer.WIDTH_STEP), abs=1e-6)
    assert device.w == pytest.approx(146.123e-6, rel=0.001)


def test_controls_keep_a_least_span():
    assert sizer.controls_from(0.304, 0.301, (0.0, 1.0)) == [0.3, 0.35]
    assert sizer.controls_from(0.58, 0.1, (0.0, 0.6)) == [0.1, 0.58]
    assert sizer.controls_from(0.6, 0.59, (0.0, 0.6)) == [0.55, 0.6]


def test_current_controls_keep_a_least_span():
    step, span = sizer.CURRENT_STEP, sizer.LEAST_CURRENT_SPAN
    assert sizer.controls_from(190.4e-6, 180.2e-6, (100e-6, 400e-6), step, span) == [180e-6, 200e-6]
    assert sizer.controls_from(150e-6, 170e-6, (100e-6, 400e-6), step, span) == [150e-6, 170e-6]
    assert sizer.controls_from(399e-6, 395e-6, (100e-6, 400e-6), step, span) == [380e-6, 400e-6]


@pytest.mark.parametrize("high, middle", [(177e-6, 176e-6), (240e-6, 208e-6), (241e-6, 208e-6)])
def test_control_grid_takes_the_middle_current(high, middle):
    grid = sizer.control_grid({"vwell": [0.3, 1.0], "ibias_p": [175e-6, high]})
    assert grid["vwell"] == [0.3, 1.0]
    assert grid["ibias_p"] == [175e-6, pytest.approx(middle, abs=1e-12), high]


def test_control_grid_without_a_middle_current_fails():
    # 1 uA apart, the middle lands on an end of the range
    with pytest.raises(sizer.SizerError, match="holds no middle point"):
        sizer.control_grid({"vwell": [0.3, 1.0], "ibias_p": [175e-6, 176e-6]})


@pytest.mark.parametrize("name", ["M6", "M8"])
def test_mirror_reference_just_inside_the_kit(name):
    # 223 um over 16 is 6 fingers of about 2 um, so the tail has 96
    reference = sizer.mirror(name, 223e-6, 16, 0.13e-6, 2e-6)
    assert reference.ng * 16 <= 100


@pytest.mark.parametrize("name", ["M6", "M8"])
def test_mirror_tail_past_the_kit_fails(name):
    # 225 um over 16 rounds to 8 fingers, so the tail would have 128
    with pytest.raises(sizer.SizerError, match="past the kit's 100"):
        sizer.mirror(name, 225e-6, 16, 0.13e-6, 2e-6)


def test_lengths_at_table_points():
    assert sizer.allowed_lengths(0.13e-6, 0.45e-6) == [0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.45e-6]
    with pytest.raises(sizer.SizerError, match="no table length"):
        sizer.allowed_lengths(0.5e-6, 0.6e-6)


def test_coupling_side_by_hand():
    # Ca s^2 + 4 Cp s = 2.5 pF with Ca 1.5 fF/um2 and Cp 0.04 fF/um at cap_typ
    side = (-0.16 + math.sqrt(0.16**2 + 4 * 1.5 * 2500)) / 3
    assert sizer.coupling_side(2.5e-12, str(TABLES)) == pytest.approx(side * 1e-6, abs=10e-9)


# ---------------------------------------------------------------- budgets
@pytest.mark.parametrize("sense, bound, inside, past", [("min", 0.44, 0.4401, 0.4399), ("max", 8.73, 8.729, 8.731)])
def test_budget_just_inside_and_past(sense, bound, inside, past):
    assert sizer.Budget("b", inside, bound, sense, "").met
    missed = sizer.Budget("b", past, bound, sense, "")
    assert not missed.met and missed.shortfall > 0
    assert not sizer.Budget("b", math.nan, bound, sense, "").met
    assert sizer.Budget("b", math.nan, bound, sense, "").shortfall == 1.0


def test_score_below_zero_only_when_every_budget_is_met():
    met = sizer.Assessment(None, budgets=[sizer.Budget("a", 0.5, 0.44, "min", "V"),
                                          sizer.Budget("b", 8.0, 8.73, "max", "mA")])
    assert met.score() == pytest.approx(-min(0.06 / 0.44, 0.73 / 8.73))
    missed = sizer.Assessment(None, budgets=met.budgets + [sizer.Budget("c", 300, 440, "min", "MHz")])
    assert missed.score() == pytest.approx(140 / 440)
    held = sizer.Assessment(None, budgets=[sizer.Budget("d", 9.0, 8.73, "max", "mA", weight=10.0)])
    assert held.score() == pytest.approx(10 * 0.27 / 8.73)


# ---------------------------------------------------------------- worst picks
def test_least_swing_picked_in_both_orders():
    weak, strong = point("ss_hot", swing=0.45, ibias_p=175e-6), point("ss_hot", swing=0.62, ibias_p=240e-6)
    assert sizer.least([weak, strong], "swing") is weak
    assert sizer.least([strong, weak], "swing") is weak


def test_greatest_current_picked_in_both_orders():
    low, high = point("ff_cold", current=7e-3, ibias_p=175e-6), point("ff_cold", current=8.9e-3, ibias_p=240e-6)
    assert sizer.greatest([low, high], "current") is high
    assert sizer.greatest([high, low], "current") is high


@pytest.mark.parametrize("reverse", [False, True])
def test_least_saturation_picked_in_both_orders(reverse):
    points = [point("tt", saturation=0.12, ibias_p=175e-6), point("ff_cold", saturation=-0.03, ibias_p=240e-6),
              point("ss_hot", saturation=0.02, ibias_p=208e-6)]
    points = points[::-1] if reverse else points
    assert sizer.least(points, "saturation").corner == "ff_cold"


@pytest.mark.parametrize("order", [("M5", "M6", "M7", "M8"), ("M8", "M7", "M6", "M5")])
def test_least_room_of_the_mirrors_in_both_orders(order):
    rooms = {"M5": 0.08, "M6": 0.31, "M7": -0.02, "M8": 0.27}
    assert tank.Saturation({name: rooms[name] for name in order}).least == ("M7", -0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_weakest_and_strongest_settings_in_both_orders(reverse):
    # The weakest swing and the most current fall on different settings
    points = [point("ss_hot", swing=0.52, current=6.1e-3, vwell=0.3, ibias_p=175e-6),
              point("ss_hot", swing=0.61, current=7.4e-3, vwell=1.0, ibias_p=240e-6),
              point("ss_hot", swing=0.49, current=6.6e-3, vwell=1.0, ibias_p=175e-6)]
    points = points[::-1] if reverse else points
    weakest, strongest = sizer.least(points, "swing"), sizer.greatest(points, "current")
    assert (weakest.vwell, weakest.ibias_p) == (1.0, 175e-6)
    assert (strongest.vwell, strongest.ibias_p) == (1.0, 240e-6)


def test_failed_points_not_picked():
    failed = sizer.Point("ss_hot", 0.3, 175e-6, failure="no start-up")
    good = point("ss_hot", swing=0.7)
    assert sizer.least([failed, good], "swing") is good
    assert sizer.least([good, failed], "swing") is good
    assert sizer.least([failed], "swing") is None


def test_band_budgets_take_each_corner():
    spec = sizer.read_spec(FAMILY, BLOCK)
    low_bound = 8.7e9 * (1 - spec.budget["low_margin"])
    high_bound = 8.7e9 * (1 + spec.budget["high_margin"])
    points = {"tt": [replace_frequency(point("tt"), 8.5e9), replace_frequency(point("tt"), high_bound + 1e7)],
              "ss_hot": [replace_frequency(point("ss_hot"), low_bound + 1e7),
                         replace_frequency(point("ss_hot"), high_bound - 1e7)]}
    found = {budget.name: budget for budget in sizer.band_budgets(spec, points)}
    assert found["span tt"].value == pytest.approx((high_bound + 1e7 - 8.5e9) / 1e6)
    assert found["band low tt"].met and found["band high tt"].met
    assert not found["band low ss_hot"].met and found["band low ss_hot"].value == pytest.approx(low_bound / 1e9 + 0.01)
    assert not found["band high ss_hot"].met and not found["span ss_hot"].met


def replace_frequency(entry, frequency):
    entry.frequency = frequency
    return entry


# ---------------------------------------------------------------- records
@pytest.fixture(scope="module")
def explicit_record(tmp_path_factory):
    if not (TABLES / "manifest.json").is_file():
        pytest.fail("the tables are not built (make tables)")
    folder = tmp_path_factory.mktemp("explicit")
    assert sizer.main([BLOCK, "--family", str(EXPLICIT), "--tables", str(TABLES), "--build", str(folder),
                       "--processes", "1"]) == 0
    return folder / "sized" / f"{BLOCK}.toml"


def test_explicit_sizes_override_and_are_recorded(explicit_record):
    data = tomllib.loads(explicit_record.read_text())[BLOCK]
    assert set(data["sizer"]["explicit"]) == {"M1", "M2", "M3", "M4", "M6", "M8", "C1", "C2", "C3",
                                              "choke_inductor", "ibias_n", "controls"}
    assert data["sizer"]["searched"] == []
    block = family.block(explicit_record, BLOCK)
    assert block.transistors["M3"].w == pytest.approx(240e-6) and block.capacitors["C3"].w == pytest.approx(7.3e-6)
    assert block.choke_inductor == pytest.approx(3.5e-9)
    assert block.ibias_n == pytest.approx(125e-6)
    assert block.transistors["M5"].ng == 16 * block.transistors["M6"].ng
    assert block.transistors["M7"].w == pytest.approx(16 * block.transistors["M8"].w)
    assert block.grid["ibias_p"] == pytest.approx([175e-6, 208e-6, 240e-6], abs=1e-12)


def test_record_names_the_first_cut_misses(explicit_record):
    # The first cut misses the span it was built without a budget for.
    data = tomllib.loads(explicit_record.read_text())[BLOCK]
    assert "span ss_hot" in data["sizer"]["missed"]
    assert "missed: " in explicit_record.read_text()


def test_impossible_budget_is_named(tmp_path):
    path = tmp_path / "family.toml"
    path.write_text(EXPLICIT.read_text().replace("swing_margin    = 0.10", "swing_margin    = 5.0"))
    assert sizer.main([BLOCK, "--family", str(path), "--tables", str(TABLES), "--build", str(tmp_path),
                       "--processes", "1"]) == 0
    record = tmp_path / "sized" / f"{BLOCK}.toml"
    data = tomllib.loads(record.read_text())[BLOCK]
    assert "swing" in data["sizer"]["missed"]
    swing = next(entry for entry in data["sizer"]["budget"] if entry["name"] == "swing")
    assert swing["bound"] == "2.4" and swing["met"] is False
    assert "swing (" in (tmp_path / "sized" / f"{BLOCK}.report.txt").read_text()


def test_garbled_table_fails_and_writes_no_record(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder, ignore=shutil.ignore_patterns("runs", "charts"))
    target = next((folder / tank_device()).glob("*mos_ss*85*.mat"))
    shutil.copy(ROOT / "tests" / "cases" / "garbled_table.mat", target)
    assert sizer.main([BLOCK, "--family", str(EXPLICIT), "--tables", str(folder), "--build", str(tmp_path / "build"),
                       "--processes", "1"]) == 1
    assert not (tmp_path / "build" / "sized").exists()


def tank_device():
    return "sg13_lv_nmos"


def test_committed_record_reads():
    block = family.block(RECORD, BLOCK)
    assert block.strongest is not None
    for name in ("M1", "M3", "M5", "M6", "M7", "M8"):
        device = block.transistors[name]
        assert device.ng % 2 == 0
        assert device.l in tables.LENGTHS


# ---------------------------------------------------------------- centring
def test_c3_places_the_ff_cold_top_end(tmp_path):
    text = EXPLICIT.read_text()
    start = text.index("[coupled_vco_8g7.C3]")
    text = text[:start].replace("generations = 1\n", 'generations = 1\nc3_side     = ["0 um", "30 um"]\n')
    path = tmp_path / "family.toml"
    path.write_text(text)
    spec = sizer.read_spec(path, BLOCK)
    assert "C3" not in spec.explicit and sizer.variables(spec)[0] == []
    block = sizer.sized_block(spec, [], str(TABLES))
    assert "C3" not in block.capacitors
    placed, before = sizer.centred(spec, block, str(TABLES))
    side = placed.capacitors["C3"].w
    assert side / sizer.SIDE_STEP == pytest.approx(round(side / sizer.SIDE_STEP), abs=1e-6)

    # The first cut without C3 runs high, so C3 comes back below its hand value
    # of 7.3 um, and the top end at ff_cold lands on 8.7 GHz x 1.035 x 1.005.
    assert 2e-6 < side < 12e-6
    target = 8.7e9 * 1.035 * 1.005
    state = sizer.corner_state(placed, spec, "ff_cold", str(TABLES))
    after = [sizer.point(state, "ff_cold", vwell, ibias_p) for vwell, ibias_p in sizer.settings(placed, every=False)]
    assert max(entry.frequency for entry in after) == pytest.approx(target, rel=0.003)
    assert max(entry.frequency for entry in before) > target


# ---------------------------------------------------------------- high supply
def test_dc_current_holds_both_references_and_rises_at_high_supply():
    # The DC draw of the first cut at ff_cold and the strongest setting, as
    # the DC point reads it through the PMOS tail and the sizer through the
    # PMOS pair. Both count the two reference currents.
    spec = sizer.read_spec(EXPLICIT, BLOCK)
    block = family.block(ROOT / "tests" / "cases" / "first_cut.toml", BLOCK)
    block = replace(block, strongest={"vwell": 0.3, "ibias_p": 240e-6})
    nominal, high = sizer.dc_currents(spec, block, str(TABLES))
    dc = operating.coupled_point(block, "ff_cold", 0.3, 240e-6, str(TABLES))
    assert nominal == pytest.approx(dc.supply_current, rel=1e-6)
    assert nominal - 2 * dc.nmos.current - 2 * dc.pmos.current == pytest.approx(365e-6, rel=1e-6)
    assert 1.0 < high / nominal < 1.3


# ---------------------------------------------------------------- kit limits
@pytest.mark.parametrize("width, fingers", [(200e-6, 100), (204e-6, 100), (320e-6, 100), (196e-6, 98)])
def test_fingers_held_to_the_kit(width, fingers):
    # 2 um fingers: 200 um is the kit's 100 fingers, 204 um would be 102
    device = sizer.transistor("M3", width, 0.18e-6, 2e-6)
    assert device.ng == fingers
    assert device.w / device.ng <= 10e-6 + 1e-12


def test_width_per_finger_held_to_the_kit():
    # 1200 um at 10 um fingers would be 120 fingers, so 100 fingers of 10 um are drawn
    device = sizer.transistor("M3", 1200e-6, 0.18e-6, 10e-6)
    assert device.ng == 100
    assert device.w == pytest.approx(1000e-6)


def test_dc_point_where_the_settled_balance_moves_a_step():
    spec = sizer.read_spec(FAMILY, BLOCK)
    block = family.block(ROOT / "tests" / "cases" / "dc_bracket.toml", BLOCK)
    nominal, high = sizer.dc_currents(spec, block, TABLES)
    assert math.isfinite(nominal) and math.isfinite(high)
    assert 1.0 < high / nominal < 1.2
