# ------------------------------------------------------------------------
# test_family.py
# Tests of the family parameter reader
# ------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dasil import family

ROOT = Path(__file__).resolve().parent.parent
FAMILY = ROOT / "tests" / "cases" / "first_cut.toml"
CASES = Path(__file__).resolve().parent / "cases"
BLOCK = "coupled_vco_8g7"


# ---------------------------------------------------------------- helpers
def set_key(text, section, key, value):
    """Copy of text with key in [section] set to value, or removed for None."""
    lines = text.split("\n")
    current = None
    hits = 0
    for index, line in enumerate(lines):
        header = re.match(r"^\s*\[([^\]]+)\]\s*$", line)
        if header:
            current = header.group(1).strip()
        elif current == section and re.match(rf"^\s*{re.escape(key)}\s*=", line):
            lines[index] = "" if value is None else f"{key} = {value}"
            hits += 1
    assert hits == 1, f"{key} found {hits} times in [{section}] of {FAMILY}"
    return "\n".join(lines)


def add_key(text, section, line):
    header = f"[{section}]\n"
    assert text.count(header) == 1, f"[{section}] not found once in {FAMILY}"
    return text.replace(header, header + line + "\n")


def snapshot(folder):
    return {path.relative_to(folder): (path.stat().st_mtime_ns,
                                       path.read_bytes() if path.is_file() else None)
            for path in sorted(folder.rglob("*"))}


def rejects(tmp_path, text, *words):
    """Load text as a family file, expect a FamilyError naming the file and words."""
    path = tmp_path / "family.toml"
    path.write_text(text)
    before = snapshot(tmp_path)
    with pytest.raises(family.FamilyError) as caught:
        family.load(path)
    with pytest.raises(family.FamilyError):
        family.block(path, BLOCK)
    assert snapshot(tmp_path) == before
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


def volts(value):
    return f'"{value * 1e3:.6g} mV"'


def microamps(value):
    return f'"{value * 1e6:.6g} uA"'


def written(control, value):
    return microamps(value) if control == "ibias_p" else volts(value)


def pair(low, high, control="vwell"):
    return f"[{written(control, low)}, {written(control, high)}]"


def drop_section(text, section):
    """Copy of text without [section] and its keys."""
    header = f"[{section}]\n"
    assert text.count(header) == 1, f"[{section}] not found once in {FAMILY}"
    start = text.index(header)
    end = text.find("\n[", start + len(header))
    return text[:start] + (text[end + 1:] if end >= 0 else "")


@pytest.fixture
def text():
    return FAMILY.read_text()


@pytest.fixture
def real():
    return family.block(FAMILY, BLOCK)


# ---------------------------------------------------------------- good file
def test_real_file_reads_with_units(real):
    assert real.supply == pytest.approx(1.0)
    assert real.centre == pytest.approx(8.7e9)
    assert real.tank_inductor == pytest.approx(2e-9)
    assert real.dc_resistance == pytest.approx(0.5e9)
    assert real.coupling_capacitor == pytest.approx(2.5e-12)
    assert real.transistors["M3"].w == pytest.approx(240e-6)
    assert real.transistors["M3"].ng == 60


def test_reading_writes_nothing(tmp_path, text):
    path = tmp_path / "family.toml"
    path.write_text(text)
    before = snapshot(tmp_path)
    family.load(path)
    family.block(path, BLOCK)
    assert snapshot(tmp_path) == before


# ---------------------------------------------------------------- bad files
def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(family.FamilyError, match=re.escape(str(path))):
        family.load(path)
    assert snapshot(tmp_path) == {}


def test_unparsable_file():
    path = CASES / "family_unparsable.toml"
    with pytest.raises(family.FamilyError, match=re.escape(str(path))):
        family.load(path)


def test_file_without_block():
    path = CASES / "family_no_block.toml"
    with pytest.raises(family.FamilyError, match=re.escape(str(path))):
        family.load(path)


def test_missing_block(tmp_path, text):
    path = tmp_path / "family.toml"
    path.write_text(text)
    with pytest.raises(family.FamilyError, match="nokit_vco"):
        family.block(path, "nokit_vco")


@pytest.mark.parametrize("section, key", [
    (BLOCK, "tank_inductor"),
    (BLOCK, "inductor_q"),
    (f"{BLOCK}.M1", "ng"),
    (f"{BLOCK}.grid", "ibias_p"),
    (BLOCK, "pmos_ratio"),
    (BLOCK, "ibias_n"),
    (f"{BLOCK}.weakest", "vwell"),
])
def test_missing_key(tmp_path, text, section, key):
    rejects(tmp_path, set_key(text, section, key, None), key, "missing")


@pytest.mark.parametrize("section, line, key", [
    (BLOCK, 'tank_inductance = "2 nH"', "tank_inductance"),
    (f"{BLOCK}.M2", 'width = "8 um"', "width"),
    (f"{BLOCK}.controls", 'vtune = ["0 V", "1 V"]', "vtune"),
])
def test_unknown_key(tmp_path, text, section, line, key):
    rejects(tmp_path, add_key(text, section, line), key, "unknown")


@pytest.mark.parametrize("value", ['"2 n H"', '"two nH"', '"2 nH 3"', '"2e nH"', '""'])
def test_garbled_value(tmp_path, text, value):
    rejects(tmp_path, set_key(text, BLOCK, "tank_inductor", value), "tank_inductor")


@pytest.mark.parametrize("section, key, value", [
    (BLOCK, "tank_inductor", '"2 pF"'),
    (BLOCK, "tank_inductor", '"2 nh"'),
    (BLOCK, "tank_inductor", '"2 n"'),
    (BLOCK, "tank_inductor", "2e-9"),
    (BLOCK, "centre", '"8.7 GV"'),
    (BLOCK, "dc_resistance", '"0.5 ohm/nF"'),
    (BLOCK, "dc_resistance", '"0.5 ohm"'),
    (f"{BLOCK}.C1", "w", '"40.8 uF"'),
    (f"{BLOCK}.M1", "ng", "4.0"),
    (BLOCK, "inductor_q", '"4"'),
])
def test_wrong_unit(tmp_path, text, section, key, value):
    rejects(tmp_path, set_key(text, section, key, value), key)


@pytest.mark.parametrize("key, value", [
    ("tank_inductor", '"-2 nH"'),
    ("inductor_q", "0"),
    ("inductor_q", "nan"),
])
def test_value_not_positive_or_finite(tmp_path, text, key, value):
    rejects(tmp_path, set_key(text, BLOCK, key, value), key)


# ---------------------------------------------------------------- control limits
# Every bad case moves one value one step (1 mV or 1 uA) past an edge of its control range.
CONTROLS = ("vwell", "ibias_p")
STEPS    = {"vwell": 1e-3, "ibias_p": 1e-6}

OUTSIDE = [
    pytest.param("grid", "vwell", "low", id="grid-vwell-low"),
    pytest.param("grid", "vwell", "high", id="grid-vwell-high"),
    pytest.param("grid", "ibias_p", "low", id="grid-ibias-low"),
    pytest.param("grid", "ibias_p", "high", id="grid-ibias-high"),
    pytest.param("weakest", "vwell", "low", id="weakest-vwell-low"),
    pytest.param("weakest", "ibias_p", "low", id="weakest-ibias-low"),
    pytest.param("weakest", "ibias_p", "high", id="weakest-ibias-high"),
]


def grid_value(table, control, span, point):
    if table == "weakest":
        return written(control, point)
    inner = [value for value in span if value != span[0 if point < span[0] else 1]]
    return pair(*sorted([point] + inner), control=control)


@pytest.mark.parametrize("table, control, side", OUTSIDE)
def test_point_past_control_range(tmp_path, text, real, table, control, side):
    span = real.controls[control]
    point = span[0] - STEPS[control] if side == "low" else span[1] + STEPS[control]
    edited = set_key(text, f"{BLOCK}.{table}", control, grid_value(table, control, span, point))
    rejects(tmp_path, edited, f"{table}.{control}", "outside")


@pytest.mark.parametrize("control", CONTROLS)
def test_grid_on_control_edges(tmp_path, text, real, control):
    span = real.controls[control]
    path = tmp_path / "family.toml"
    path.write_text(set_key(text, f"{BLOCK}.grid", control, pair(*span, control=control)))
    assert family.block(path, BLOCK).grid[control] == pytest.approx(span, abs=1e-12)


@pytest.mark.parametrize("control", CONTROLS)
@pytest.mark.parametrize("side", [0, 1])
def test_weakest_on_control_edge(tmp_path, text, real, control, side):
    point = real.controls[control][side]
    path = tmp_path / "family.toml"
    path.write_text(set_key(text, f"{BLOCK}.weakest", control, written(control, point)))
    assert family.block(path, BLOCK).weakest[control] == pytest.approx(point, abs=1e-12)


# The well stays between the rails, and the reference current has no rail but zero.
@pytest.mark.parametrize("control, side, word", [
    pytest.param("vwell", "low", "supply", id="vwell-low"),
    pytest.param("vwell", "high", "supply", id="vwell-high"),
    pytest.param("ibias_p", "low", "positive", id="ibias-negative"),
    pytest.param("ibias_p", "zero", "positive", id="ibias-zero"),
])
def test_control_past_rails(tmp_path, text, real, control, side, word):
    low, high = real.controls[control]
    if side == "low":
        low = -STEPS[control]
    elif side == "zero":
        low = 0.0
    else:
        high = real.supply + STEPS[control]
    rejects(tmp_path, set_key(text, f"{BLOCK}.controls", control, pair(low, high, control=control)),
            f"controls.{control}", word)


def test_control_on_rails(tmp_path, text, real):
    edited = set_key(text, f"{BLOCK}.controls", "vwell", pair(0.0, real.supply))
    path = tmp_path / "family.toml"
    path.write_text(edited)
    assert family.block(path, BLOCK).controls["vwell"] == pytest.approx([0.0, real.supply])


@pytest.mark.parametrize("control", CONTROLS)
def test_control_span_reversed(tmp_path, text, real, control):
    span = real.controls[control]
    message = rejects(tmp_path, set_key(text, f"{BLOCK}.controls", control, pair(span[1], span[0], control)),
                      f"controls.{control}")
    assert "low under high" in message


def test_reversed_current_range_names_its_values(tmp_path, text):
    edited = set_key(text, f"{BLOCK}.controls", "ibias_p", '["240 uA", "175 uA"]')
    message = rejects(tmp_path, edited, "controls.ibias_p", "expected [low, high] with low under high")
    assert "240 uA" in message and "175 uA" in message


# ---------------------------------------------------------------- current mirrors
def test_tails_repeat_their_references(real):
    for tail, reference in (("M5", "M6"), ("M7", "M8")):
        assert real.transistors[tail].w == pytest.approx(16 * real.transistors[reference].w)
        assert real.transistors[tail].l == real.transistors[reference].l
        assert real.transistors[tail].ng == 16 * real.transistors[reference].ng
    assert real.transistors["M5"].w == pytest.approx(40e-6)
    assert real.ibias_n == pytest.approx(125e-6)
    assert real.controls["ibias_p"] == pytest.approx([175e-6, 240e-6])


@pytest.mark.parametrize("reference, tail", [("M6", "M5"), ("M8", "M7")])
def test_missing_reference_is_named(tmp_path, text, reference, tail):
    message = rejects(tmp_path, drop_section(text, f"{BLOCK}.{reference}"), f"{BLOCK}.{reference}")
    assert message.endswith(f"{reference}: missing key, the diode-connected reference of the tail {tail}")


@pytest.mark.parametrize("tail, reference, ratio", [("M5", "M6", "pmos_ratio"), ("M7", "M8", "nmos_ratio")])
def test_written_tail_is_refused(tmp_path, text, tail, reference, ratio):
    edited = text + f'\n[{BLOCK}.{tail}]\nw  = "40 um"\nl  = "0.13 um"\nng = 32\n'
    message = rejects(tmp_path, edited, f"{BLOCK}.{tail}")
    assert f"the tail is not written, it is {ratio} times {reference}" in message


# M6 of first_cut.toml has 2 fingers, so a ratio of 50 puts M5 on the
# kit's 100-finger limit and 51 puts it two fingers past.
def test_ratio_past_finger_limit(tmp_path, text, limits):
    greatest = limits["pmos"]["ng"].greatest
    ratio = greatest // 2 + 1
    message = rejects(tmp_path, set_key(text, BLOCK, "pmos_ratio", ratio), "pmos_ratio")
    assert f"{ratio} times the 2 fingers of M6 gives M5 {2 * ratio} fingers" in message
    assert f"past the kit's {greatest} (pmos_maxNG)" in message


def test_ratio_on_finger_limit(tmp_path, text, limits):
    greatest = limits["pmos"]["ng"].greatest
    path = tmp_path / "family.toml"
    path.write_text(set_key(text, BLOCK, "pmos_ratio", greatest // 2))
    assert family.block(path, BLOCK).transistors["M5"].ng == greatest


@pytest.mark.parametrize("value", ["0", "-16", "16.0", '"16"'])
def test_ratio_not_a_positive_count(tmp_path, text, value):
    rejects(tmp_path, set_key(text, BLOCK, "nmos_ratio", value), "nmos_ratio")


# ---------------------------------------------------------------- command line
def run_cli(arguments):
    return subprocess.run([sys.executable, "-m", "dasil", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def bad_family(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(set_key(text, BLOCK, "tank_inductor", '"2 pF"'))
    return path


def check_cli_rejects(tmp_path, bad_family, arguments):
    build = tmp_path / "build"
    before = snapshot(tmp_path)
    result = run_cli(arguments)
    assert result.returncode != 0
    assert str(bad_family) in result.stderr
    assert "tank_inductor" in result.stderr
    assert not build.exists()
    assert snapshot(tmp_path) == before


def test_cli_bad_family_build_after_command(tmp_path, bad_family):
    check_cli_rejects(tmp_path, bad_family,
                      ["--family", str(bad_family), "netlist", "--build", str(tmp_path / "build")])


@pytest.mark.parametrize("command", ["netlist", "benches"])
def test_cli_bad_family(tmp_path, bad_family, command):
    check_cli_rejects(tmp_path, bad_family,
                      ["--family", str(bad_family), "--build", str(tmp_path / "build"), command])


# ---------------------------------------------------------------- kit limits
# Every bad case moves one value 1 nm (or one finger) past a limit read from the kit.
NANOMETRE    = 1e-9
MICRON       = 1e-6
MODEL_HEADER = Path("libs.tech/ngspice/models/cornerMOSlv.lib")
VALID_RANGE  = re.compile(r"\b([LW]) = \(([\d.]+) - ([\d.]+)\)um")

EDGES_PAST = ["under", "over"]
EDGES_ON   = ["least", "greatest"]


@pytest.fixture
def limits():
    return family.kit_limits()


def microns(value):
    return f'"{value / MICRON:.9g} um"'


def edge_value(limit, edge, step):
    return {"under": limit.least - step, "over": limit.greatest + step,
            "least": limit.least, "greatest": limit.greatest}[edge]


def transistor_text(text, device, finger, length, fingers):
    section = f"{BLOCK}.{device}"
    text = set_key(text, section, "w", microns(finger * max(fingers, 1)))
    text = set_key(text, section, "l", microns(length))
    return set_key(text, section, "ng", fingers)


def transistor_sizes(limits, key, edge):
    """Width per finger, length and fingers with one of them on or past its kit limit."""
    sizes = {"w": MICRON, "l": MICRON, "ng": 2}
    step = 1 if key == "ng" else NANOMETRE
    sizes[key] = edge_value(limits[key], edge, step)
    return sizes["w"], sizes["l"], sizes["ng"]


def test_transistor_length_in_metres_is_refused(tmp_path, text):
    rejects(tmp_path, set_key(text, f"{BLOCK}.M1", "l", '"0.13 m"'), "M1", "l")


@pytest.mark.parametrize("device", ["M1", "M4"])
@pytest.mark.parametrize("key", ["w", "l", "ng"])
@pytest.mark.parametrize("edge", EDGES_PAST)
def test_transistor_past_kit_limit(tmp_path, text, limits, device, key, edge):
    sizes = transistor_sizes(limits[family.DEVICE_KINDS[device]], key, edge)
    rejects(tmp_path, transistor_text(text, device, *sizes), f"{device}.{key}")


@pytest.mark.parametrize("device", ["M1", "M4"])
@pytest.mark.parametrize("key", ["w", "l", "ng"])
@pytest.mark.parametrize("edge", EDGES_ON)
def test_transistor_on_kit_limit(tmp_path, text, limits, device, key, edge):
    finger, length, fingers = transistor_sizes(limits[family.DEVICE_KINDS[device]], key, edge)
    path = tmp_path / "family.toml"
    path.write_text(transistor_text(text, device, finger, length, fingers))
    transistor = family.block(path, BLOCK).transistors[device]
    assert transistor.w / transistor.ng == pytest.approx(finger)
    assert transistor.l == pytest.approx(length)
    assert transistor.ng == fingers


def test_width_limit_is_per_finger(tmp_path, text, limits):
    width = limits["nmos"]["w"]
    path = tmp_path / "family.toml"
    path.write_text(transistor_text(text, "M1", width.greatest, MICRON, 3))
    assert family.block(path, BLOCK).transistors["M1"].w == pytest.approx(3 * width.greatest)
    message = rejects(tmp_path, transistor_text(text, "M1", 0.75 * width.least, MICRON, 2), "M1.w")
    assert "per finger" in message


def test_least_width_with_every_finger_count(tmp_path, text, limits):
    width, fingers = limits["nmos"]["w"], limits["nmos"]["ng"]
    path = tmp_path / "family.toml"
    for count in range(fingers.least, fingers.greatest + 1):
        path.write_text(transistor_text(text, "M1", width.least, MICRON, count))
        assert family.block(path, BLOCK).transistors["M1"].ng == count


@pytest.mark.parametrize("device", ["C1", "C3"])
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("edge", EDGES_PAST)
def test_capacitor_past_kit_limit(tmp_path, text, limits, device, key, edge):
    value = edge_value(limits["cmim"][key], edge, NANOMETRE)
    message = rejects(tmp_path, set_key(text, f"{BLOCK}.{device}", key, microns(value)),
                      f"{device}.{key}", "outside")
    assert "cmim_minLW, cmim_maxLW" in message


@pytest.mark.parametrize("device", ["C1", "C3"])
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("edge", EDGES_ON)
def test_capacitor_on_kit_limit(tmp_path, text, limits, device, key, edge):
    value = edge_value(limits["cmim"][key], edge, NANOMETRE)
    path = tmp_path / "family.toml"
    path.write_text(set_key(text, f"{BLOCK}.{device}", key, microns(value)))
    capacitor = family.block(path, BLOCK).capacitors[device]
    assert getattr(capacitor, key) == pytest.approx(value)


# ---------------------------------------------------------------- kit file
@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """Write a copy of the kit's technology file under a new PDK_ROOT, with entries changed."""
    source = json.loads(family.tech_file().read_text())
    root = tmp_path / "pdk"
    path = root / family.KIT / family.TECH_FILE
    path.parent.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))

    def write(changes=None, raw=None):
        if raw is not None:
            path.write_text(raw)
            return path
        data = json.loads(json.dumps(source))
        for name, value in (changes or {}).items():
            if value is None:
                del data["techParams"][name]
            else:
                data["techParams"][name] = value
        path.write_text(json.dumps(data))
        return path

    return write


def kit_rejects(*words):
    with pytest.raises(family.FamilyError) as caught:
        family.load(FAMILY)
    message = str(caught.value)
    for word in words:
        assert word in message
    return message


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(family.FamilyError, match="PDK_ROOT is not set"):
        family.load(FAMILY)


def test_kit_missing(tmp_path, monkeypatch):
    root = tmp_path / "nokit"
    monkeypatch.setenv("PDK_ROOT", str(root))
    kit_rejects(str(root / family.KIT / family.TECH_FILE), "missing", "PDK_ROOT")


def test_kit_copy_reads(limits, kit_copy):
    kit_copy()
    assert family.kit_limits() == limits
    assert family.block(FAMILY, BLOCK).transistors["M1"].ng == 2


@pytest.mark.parametrize("name, value", [
    ("nmos_minL", "0.13 um"),
    ("nmos_minL", "0.13uu"),
    ("nmos_maxL", "1M"),
    ("pmos_maxW", "ten"),
    ("pmos_minW", "-0.15u"),
    ("cmim_minLW", ""),
    ("cmim_maxLW", 0.001),
    ("nmos_maxNG", "100.0"),
    ("pmos_maxNG", "-5"),
])
def test_kit_garbled_entry(kit_copy, name, value):
    path = kit_copy({name: value})
    kit_rejects(str(path), name)


def test_kit_entry_missing(kit_copy):
    path = kit_copy({"pmos_minL": None})
    kit_rejects(str(path), "pmos_minL", "missing")


def test_kit_range_reversed(limits, kit_copy):
    length = limits["nmos"]["l"]
    path = kit_copy({"nmos_minL": f"{length.greatest / MICRON:g}u", "nmos_maxL": f"{length.least / MICRON:g}u"})
    kit_rejects(str(path), "nmos_minL, nmos_maxL", "not a range")


@pytest.mark.parametrize("raw, word", [
    ("{", "cannot parse JSON"),
    ('{"Layers": {}}', "techParams"),
    ("[]", "techParams"),
])
def test_kit_file_garbled(kit_copy, raw, word):
    path = kit_copy(raw=raw)
    kit_rejects(str(path), word)


# ---------------------------------------------------------------- kit cross-checks
def test_transistor_limits_match_model_header(limits):
    path = Path(os.environ["PDK_ROOT"]) / family.KIT / MODEL_HEADER
    ranges = {match.group(1): (float(match.group(2)) * MICRON, float(match.group(3)) * MICRON)
              for match in VALID_RANGE.finditer(path.read_text())}
    assert set(ranges) == {"L", "W"}, f"no valid range for L and W in {path}"
    for kind in ("nmos", "pmos"):
        for key, name in (("l", "L"), ("w", "W")):
            limit = limits[kind][key]
            assert (limit.least, limit.greatest) == pytest.approx(ranges[name]), (kind, key)


def test_capacitor_least_side_matches_design_rule(limits):
    rule = json.loads(family.tech_file().read_text())["techParams"]["Mim_a"]
    assert limits["cmim"]["w"].least == pytest.approx(rule * MICRON)


def test_finger_off_the_layout_grid(tmp_path):
    path = tmp_path / "family.toml"
    path.write_text(FAMILY.read_text().replace('w  = "240 um"', 'w  = "204 um"').replace("ng = 60", "ng = 52"))
    with pytest.raises(family.FamilyError, match="M3.w: width per finger .* layout grid"):
        family.load(path)
