# ------------------------------------------------------------------------
# test_mim.py
# cap_cmim area and perimeter fit at the cap corners
# ------------------------------------------------------------------------
import json
import math
import shutil

import numpy as np
import pytest

from dasil import mim, spice

# First-cut coupling capacitor, 2.5 pF in the hand sizing
PLATE = 40.8e-6
FIRST_CUT = 2.5e-12

# Hand values: 1.5 fF/um2 and 40 aF/um, the corners at 0.9 and 1.1 of the area term
HAND_AREA      = 1.5e-15 / 1e-12
HAND_PERIMETER = 40e-18 / 1e-6
HAND_SCALE     = {"cap_bcs": 0.9, "cap_typ": 1.0, "cap_wcs": 1.1}

# Layout grid of the kit
GRID = 5e-9


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("mim")
    mim.build(folder, processes=3)
    return folder


def garbled(built, tmp_path, change):
    data = json.loads((built / mim.RESULT).read_text())
    change(data)
    (tmp_path / mim.RESULT).write_text(json.dumps(data))
    return tmp_path


# ---------------------------------------------------------------- kit values
def test_kit_values_match_the_hand_values():
    for corner, scale in HAND_SCALE.items():
        kit = mim.kit_values(corner)
        assert kit.area == pytest.approx(scale * HAND_AREA, rel=1e-9)
        assert kit.perimeter == pytest.approx(HAND_PERIMETER, rel=1e-9)


def test_fit_agrees_with_the_kit(built):
    entries = mim.load(built)
    for corner, entry in entries.items():
        assert abs(entry["deviation_Ca"]) < 1e-6, corner
        assert abs(entry["deviation_Cp"]) < 1e-6, corner
        assert entry["relative_residual"] < 1e-6, corner
        assert entry["frequency"] == mim.FREQUENCY
        assert len(entry["sizes"]) == len(entry["capacitances"]) >= 3


# ---------------------------------------------------------------- first-cut coupling capacitor
def test_first_cut_coupling_capacitor(built, tmp_path):
    value = mim.capacitance(PLATE, PLATE, "cap_typ", built)

    # Hand calculation
    hand = HAND_AREA * PLATE ** 2 + HAND_PERIMETER * 4 * PLATE
    assert value == pytest.approx(hand, rel=1e-4)
    assert value == pytest.approx(FIRST_CUT, rel=0.01)

    # Direct .ac run of the plate
    paths = spice.run_all([mim.plate_job(tmp_path, "cap_typ", PLATE, PLATE)], 1)
    assert value == pytest.approx(mim.read_capacitance(paths[0][0]), rel=1e-6)


# ---------------------------------------------------------------- corner order
def test_corners_run_from_bcs_to_wcs(built):
    entries = mim.load(built)
    order = ("cap_bcs", "cap_typ", "cap_wcs")
    fitted = [entries[corner]["Ca"] for corner in order]
    stated = [mim.kit_values(corner).area for corner in order]
    plates = [mim.capacitance(PLATE, PLATE, corner, built) for corner in order]
    for values in (fitted, stated, plates):
        assert values[0] < values[1] < values[2]
    for corner in order:
        assert entries[corner]["Ca"] == pytest.approx(HAND_SCALE[corner] * HAND_AREA, rel=1e-6)


def test_swapped_corner_entries_are_refused(built, tmp_path):
    def swap(data):
        corners = data["corners"]
        corners["cap_bcs"], corners["cap_wcs"] = corners["cap_wcs"], corners["cap_bcs"]

    with pytest.raises(mim.MimError, match="differs from"):
        mim.load(garbled(built, tmp_path, swap))


def test_swapped_fitted_values_are_refused(built, tmp_path):
    def swap(data):
        corners = data["corners"]
        corners["cap_bcs"]["Ca"], corners["cap_wcs"]["Ca"] = corners["cap_wcs"]["Ca"], corners["cap_bcs"]["Ca"]

    with pytest.raises(mim.MimError, match="departs from"):
        mim.load(garbled(built, tmp_path, swap))


# ---------------------------------------------------------------- size limits
def test_limits_are_read_from_the_kit():
    limits = mim.size_limits()
    assert limits.min_side == pytest.approx(1.14e-6)
    assert limits.max_side == pytest.approx(1e-3)
    assert limits.min_area == pytest.approx(1.3e-12)
    assert limits.max_area == pytest.approx(5625e-12)


def test_plates_at_the_limits_pass():
    limits = mim.size_limits()
    largest = math.sqrt(limits.max_area)
    mim.check_plate(largest, largest)
    mim.check_plate(limits.min_side, limits.min_area / limits.min_side)
    mim.check_plate(limits.max_side, limits.min_side)


def test_plates_past_each_limit_are_refused():
    limits = mim.size_limits()
    largest = math.sqrt(limits.max_area)
    # The narrowest square falls short of the least area on its own.
    assert limits.min_side ** 2 < limits.min_area
    cases = [
        ((limits.min_side - GRID, 10e-6), "below the cmim PCell's minimum"),
        ((10e-6, limits.min_side - GRID), "below the cmim PCell's minimum"),
        ((limits.max_side + GRID, limits.min_side), "above the cmim PCell's maximum"),
        ((limits.min_side, limits.max_side + GRID), "above the cmim PCell's maximum"),
        ((limits.min_side, limits.min_side), "below MIM.f"),
        ((largest, largest + GRID), "above MIM.g"),
        ((largest + GRID, largest), "above MIM.g"),
        ((float("nan"), 10e-6), "not a positive length"),
        ((10e-6, 0.0), "not a positive length"),
    ]
    for (width, length), message in cases:
        with pytest.raises(mim.MimError, match=message):
            mim.check_plate(width, length)


def test_capacitance_refuses_a_plate_past_a_limit(built):
    limits = mim.size_limits()
    with pytest.raises(mim.MimError, match="below the cmim PCell's minimum"):
        mim.capacitance(limits.min_side - GRID, 10e-6, "cap_typ", built)


# ---------------------------------------------------------------- missing and garbled results
def test_missing_json_is_refused(tmp_path):
    with pytest.raises(mim.MimError, match="no such file"):
        mim.load(tmp_path)
    with pytest.raises(mim.MimError, match="no such file"):
        mim.capacitance(10e-6, 10e-6, "cap_typ", tmp_path)


def drop_corner(data):
    del data["corners"]["cap_wcs"]


def drop_key(data):
    del data["corners"]["cap_typ"]["Cp"]


def not_a_number(data):
    data["corners"]["cap_typ"]["Ca"] = float("nan")


def infinite(data):
    data["corners"]["cap_bcs"]["residual"] = float("inf")


def text_value(data):
    data["corners"]["cap_typ"]["Ca"] = "1.5m"


def bad_sizes(data):
    data["corners"]["cap_typ"]["sizes"] = [[5e-6], [10e-6, 10e-6], [20e-6, 20e-6]]


@pytest.mark.parametrize("change, message", [
    (drop_corner,  "lacks the corner cap_wcs"),
    (drop_key,     "cap_typ lacks Cp"),
    (not_a_number, "cap_typ Ca = nan is not a finite number"),
    (infinite,     "cap_bcs residual = inf is not a finite number"),
    (text_value,   "cap_typ Ca = '1.5m' is not a finite number"),
    (bad_sizes,    "cap_typ sizes"),
])
def test_garbled_json_is_refused(built, tmp_path, change, message):
    with pytest.raises(mim.MimError, match=message):
        mim.load(garbled(built, tmp_path, change))


def test_unreadable_json_is_refused(tmp_path):
    (tmp_path / mim.RESULT).write_text('{"corners": {"cap_typ": ')
    with pytest.raises(mim.MimError, match="not readable JSON"):
        mim.load(tmp_path)


# ---------------------------------------------------------------- corners of the specification
def test_corner_for_reads_the_cap_key():
    assert mim.corner_for("tt") == "cap_typ"
    assert mim.corner_for("ss_hot") == "cap_wcs"
    assert mim.corner_for("ff_cold") == "cap_bcs"


def test_corner_for_refuses_an_unknown_name():
    with pytest.raises(mim.MimError, match="nokit: the specification has no such corner"):
        mim.corner_for("nokit")


def test_corner_for_refuses_an_unknown_cap_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ncap = "nokit"\n')
    with pytest.raises(mim.MimError, match="cap_nokit: not a cap_cmim corner"):
        mim.corner_for("tt", limits)


def test_capacitance_refuses_an_unknown_corner(built):
    with pytest.raises(mim.MimError, match="nokit: not a cap_cmim corner"):
        mim.capacitance(10e-6, 10e-6, "nokit", built)


# ---------------------------------------------------------------- parsers and fit
def kit_copy(tmp_path):
    for name in (mim.CORNER_LIBRARY, "capacitors_mod.lib"):
        shutil.copy(mim.models_folder() / name, tmp_path / name)
    return tmp_path


def test_unparsed_corner_parameter_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / mim.CORNER_LIBRARY
    path.write_text(path.read_text().replace(".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-15 *", 1))
    with pytest.raises(mim.MimError, match="cannot parse"):
        mim.kit_values("cap_typ", models)


def test_missing_corner_section_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / mim.CORNER_LIBRARY
    path.write_text(path.read_text().replace(".LIB cap_wcs\n", ".LIB cap_nokit\n", 1))
    with pytest.raises(mim.MimError, match="has no section cap_wcs"):
        mim.kit_values("cap_wcs", models)


def test_missing_model_card_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / "capacitors_mod.lib"
    path.write_text(path.read_text().replace(".model cmim_core", "* .model cmim_core", 1))
    with pytest.raises(mim.MimError, match="does not define"):
        mim.kit_values("cap_typ", models)


def test_raw_file_without_susceptance_is_refused(tmp_path):
    path = tmp_path / mim.OUTPUT
    spice.write_raw(path, [{"frequency": np.array([mim.FREQUENCY]), "conductance": np.array([0.0])}])
    with pytest.raises(mim.MimError, match="lacks the vector susceptance"):
        mim.read_capacitance(path)


def test_raw_file_at_another_frequency_is_refused(tmp_path):
    path = tmp_path / mim.OUTPUT
    spice.write_raw(path, [{"frequency": np.array([2 * mim.FREQUENCY]), "conductance": np.array([0.0]),
                            "susceptance": np.array([1e-4])}])
    with pytest.raises(mim.MimError, match="not 1e\\+08 Hz"):
        mim.read_capacitance(path)


def test_fit_needs_plates_that_tell_area_from_perimeter():
    with pytest.raises(mim.MimError, match="cannot tell"):
        mim.fit([(10e-6, 10e-6)] * 3, [1.5e-13] * 3)
    with pytest.raises(mim.MimError, match="leave no residual"):
        mim.fit([(5e-6, 5e-6), (10e-6, 10e-6)], [3.8e-14, 1.5e-13])
