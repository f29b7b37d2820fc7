# ------------------------------------------------------------------------
# test_layout.py
# Tests of the VCO core layout generator
# ------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import klayout.db as pya

from dasil import family
from dasil.layout import checks, generator

ROOT = Path(__file__).resolve().parents[1]
BLOCK = "coupled_vco_8g7"
FAMILY = ROOT / "tests" / "cases" / "first_cut.toml"

# Smallest devices with the largest C3, 1 um NMOS fingers on the smallest pairs, a
# single-finger NMOS reference on the axis, the current-biased probe with its 76-finger
# PMOS pair, a single-finger NMOS pair whose source bus lies under the drain pad, and the
# committed record of the block
CASES = {
    "layout_d":  ROOT / "tests" / "cases" / "layout_d.toml",
    "layout_h":  ROOT / "tests" / "cases" / "layout_h.toml",
    "layout_j":  ROOT / "tests" / "cases" / "layout_j.toml",
    "probe_250": ROOT / "tests" / "cases" / "probe_250.toml",
    "weak_core": ROOT / "tests" / "cases" / "weak_core.toml",
    "sized":     ROOT / "design" / "sized" / f"{BLOCK}.toml",
}

CASE_PARAMS = list(CASES)

# own layout checks that a case is listed to miss, with the pending row that lists it
LAYOUT_CHECK_MISSES = {
    "layout_j": ("symmetry", "dasil:miss:odd_axis_fingers"),
}

# the kit's layout grid, in nm
GRID = 5

# devices on the symmetry axis, and the devices each ring encloses
AXIS = ("M5", "M6", "M7", "M8")
RINGS = (
    ("vss",   ("M1", "M2")),
    ("vss",   ("M7", "M8")),
    ("vwell", ("M3", "M4")),
    ("vdd",   ("M5", "M6")),
)


# ---------------------------------------------------------------- helpers
def klayout_environment():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), f"kit klayout folder {kit} is missing"
    assert shutil.which("klayout"), "klayout is not on PATH"
    return {**os.environ, "KLAYOUT_PATH": str(kit)}


def klayout(script, **values):
    command = ["klayout", "-zz", "-r", str(ROOT / "dasil" / "layout" / script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, cwd=ROOT, env=klayout_environment(), capture_output=True, text=True)
    assert result.returncode == 0 and "ERROR" not in result.stderr, result.stdout + result.stderr
    return result


def build(folder, family_path):
    # The record is read here first, so a refused one fails with the reader's error
    family.block(family_path, BLOCK)
    klayout("templates.py", block=BLOCK, family=family_path, out=folder / "layout")
    generated = generator.generate(BLOCK, folder / "layout" / "templates.json",
                                   folder / "layout" / f"{BLOCK}.json", family_path)
    klayout("finish.py", block=BLOCK, build=folder)
    return generated


def variant_family(path):
    text = FAMILY.read_text()
    section = f"[{BLOCK}.C3]"
    start = text.index(section)
    following = text.find("\n[", start + 1)
    text = text[:start] + (text[following + 1:] if following >= 0 else "")
    text = text.replace('w  = "240 um"', 'w  = "150 um"').replace("ng = 60", "ng = 50")
    path.write_text(text)
    return path


def boxes(generated, name):
    return np.asarray(generated.devices[name].bbox)


def written_gds(generated):
    return Path(generated.tech.data["gds"]).parent.parent / "gds" / f"{BLOCK}.gds"


def run_check(script, tmp_path, tag, **values):
    path = tmp_path / f"{tag.lower()}_check.py"
    path.write_text(script)
    command = ["klayout", "-zz", "-r", str(path)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, env=klayout_environment(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line[len(tag) + 1:] for line in result.stdout.splitlines() if line.startswith(tag + " ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return json.loads(lines[0])


def assert_mirrored(generated):
    for left, right in generator.PAIRS:
        left_box, right_box = boxes(generated, left), boxes(generated, right)
        assert left_box[1][0] <= 0 <= right_box[0][0], f"{left} and {right} are not on either side of the axis"
        assert left_box[0][0] == -right_box[1][0] and left_box[1][0] == -right_box[0][0], (left, right)
        assert (left_box[:, 1] == right_box[:, 1]).all(), (left, right)
        assert generated.devices[right].transform == generator.MIRRORED[generated.devices[left].transform]


def assert_on_axis(generated):
    for name in AXIS:
        box = boxes(generated, name)
        assert box[0][0] == -box[1][0], f"{name} is not centred on the axis"


def assert_rings_enclose(generated):
    # Each device must lie inside exactly one ring, the one of its group
    assert len(generated.rings) == len(RINGS)
    for net, names in RINGS:
        for name in names:
            box = boxes(generated, name)
            inside = []
            for ring in generated.rings:
                inner = np.asarray(ring["inner"])
                if (box[0] > inner[0]).all() and (box[1] < inner[1]).all():
                    inside.append(ring)
            assert len(inside) == 1, f"{name} lies in {len(inside)} rings"
            assert inside[0]["net"] == net, (name, inside[0]["net"])
            assert sorted(inside[0]["devices"]) == sorted(names), (name, inside[0]["devices"])


# ---------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return build(tmp_path_factory.mktemp("nominal"), FAMILY)


@pytest.fixture(scope="module", params=CASE_PARAMS)
def case(request, tmp_path_factory):
    return build(tmp_path_factory.mktemp(request.param), CASES[request.param])


@pytest.fixture(scope="module")
def variant(tmp_path_factory):
    folder = tmp_path_factory.mktemp("variant")
    return folder, build(folder, variant_family(folder / "family.toml"))


# ---------------------------------------------------------------- placement
def test_pairs_mirror_about_axis(nominal):
    assert_mirrored(nominal)


def test_axis_devices_centred(nominal):
    assert_on_axis(nominal)
    mim = np.asarray(nominal.devices["C3"].pins["MIM"].xy)
    assert mim[:, 0].min() == -mim[:, 0].max()


def test_rows_stack_upwards(nominal):
    rows = ("M8", "M7", "M1", "C1", "M3", "M5", "M6")
    for lower, upper in zip(rows, rows[1:]):
        assert boxes(nominal, lower)[1][1] < boxes(nominal, upper)[0][1], f"{lower} reaches {upper}"


def test_every_port_labelled_on_metal(nominal):
    nets = {label["net"] for label in nominal.labels}
    assert nets == set(generator.PORTS)
    assert all(label["layer"].startswith(("Metal", "TopMetal")) for label in nominal.labels)


def test_rings_enclose_their_devices(nominal):
    assert_rings_enclose(nominal)


def test_variant_without_tank_capacitor(variant):
    _, generated = variant
    assert "C3" not in generated.devices
    assert_mirrored(generated)
    assert {label["net"] for label in generated.labels} == set(generator.PORTS)


def test_stale_templates_refused(variant):
    folder, _ = variant
    with pytest.raises(ValueError, match="M3"):
        generator.generate(BLOCK, folder / "layout" / "templates.json", folder / "stale.json", FAMILY)


# ---------------------------------------------------------------- sized cases
def test_case_keeps_mirror_rings_and_ports(case):
    assert_mirrored(case)
    assert_rings_enclose(case)
    assert {label["net"] for label in case.labels} == set(generator.PORTS)
    assert_on_axis(case)
    if "C3" in case.devices:
        mim = np.asarray(case.devices["C3"].pins["MIM"].xy)
        assert mim[:, 0].min() == -mim[:, 0].max()


def test_case_buses_keep_their_gap(case):
    rules = case.tech.data["rules"]
    for name in ("M1", "M3", "M5", "M6", "M7", "M8"):
        pins = case.tech.data["templates"][f"tpl_{name}"]["pins"]
        source, drain = np.asarray(pins["S"]["xy"]), np.asarray(pins["D"]["xy"])
        assert drain[0][1] - source[1][1] >= 2 * rules["Mn_e"], name
        for bus in (source, drain):
            assert bus[1][1] - bus[0][1] >= rules["V1_a"] + 2 * rules["Mn_c1"], name


# ---------------------------------------------------------------- written layout
GDS_CHECK = r"""
import json
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
found = {}
for instance in top.each_inst():
    box = instance.bbox()
    found.setdefault(instance.cell.name, []).append([box.left, box.bottom, box.right, box.top])
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append([shape.text.string, info.layer, info.datatype])
print("GDS " + json.dumps({"top": top.name, "cells": found, "labels": labels}))
"""


def check_written_gds(generated, tmp_path):
    gds = written_gds(generated)
    assert gds.is_file()
    data = run_check(GDS_CHECK, tmp_path, "GDS", gds=gds)
    assert data["top"] == BLOCK
    for left, right in generator.PAIRS:
        (left_box,), (right_box,) = data["cells"][f"tpl_{left}"], data["cells"][f"tpl_{right}"]
        assert left_box[0] == -right_box[2] and left_box[2] == -right_box[0], (left, right)
        assert left_box[1] == right_box[1] and left_box[3] == right_box[3], (left, right)
    pins = {name for name, _, datatype in data["labels"] if datatype == 2}
    assert pins == set(generator.PORTS)


def test_written_gds_keeps_mirror_and_labels(nominal, tmp_path):
    check_written_gds(nominal, tmp_path)


def test_case_gds_keeps_mirror_and_labels(case, tmp_path):
    check_written_gds(case, tmp_path)


# ---------------------------------------------------------------- metal connectivity
# Nets are traced on the flattened taps, metals and vias alone, so each device
# terminal is its own net.

# terminals joined on each net
TERMINALS = {
    "ntank_p": ("M1.D", "M2.G", "C1.PLUS", "C3.PLUS"),
    "ntank_n": ("M2.D", "M1.G", "C2.PLUS", "C3.MINUS"),
    "ptank_p": ("M3.D", "M4.G", "C1.MINUS"),
    "ptank_n": ("M4.D", "M3.G", "C2.MINUS"),
    "psrc":    ("M3.S", "M4.S", "M5.D"),
    "nsrc":    ("M1.S", "M2.S", "M7.D"),
    "vss":     ("M7.S", "M8.S"),
    "vdd":     ("M5.S", "M6.S"),
    "ibias_p": ("M5.G", "M6.G", "M6.D"),
    "ibias_n": ("M7.G", "M8.G", "M8.D"),
}


def wiring_probes(generated):
    probes = []
    for net, terminals in TERMINALS.items():
        for terminal in terminals:
            name, pin_name = terminal.split(".")
            if name not in generated.devices:
                continue
            pin = generated.devices[name].pins[pin_name]
            x, y = np.asarray(pin.bbox).mean(axis=0)
            probes.append({"net": net, "what": terminal, "layer": pin.layer[0], "x": float(x), "y": float(y)})
    for label in generated.labels:
        x, y = np.asarray(label["xy"]).mean(axis=0)
        probes.append({"net": label["net"], "what": "label", "layer": label["layer"], "x": float(x), "y": float(y)})
    return probes


def check_wiring(generated):
    probes = wiring_probes(generated)
    layout = pya.Layout()
    layout.read(str(written_gds(generated)))
    top = layout.cell(BLOCK)
    top.flatten(-1, True)
    layer_map = checks.read_layers(checks.kit_folder() / checks.LAYER_FILE)
    l2n, regions = checks.connectivity(layout, top, layer_map)
    clusters = {}
    for probe in probes:
        net = l2n.probe_net(regions[probe["layer"]], pya.DPoint(probe["x"] / 1000, probe["y"] / 1000))
        assert net is not None, f"no metal under {probe['what']} of {probe['net']}"
        clusters.setdefault(probe["net"], set()).add(net.cluster_id)
    for net, found_clusters in clusters.items():
        assert len(found_clusters) == 1, f"{net} is open"
    owners = {}
    for net, (cluster,) in clusters.items():
        assert cluster not in owners, f"{net} is shorted to {owners[cluster]}"
        owners[cluster] = net


def test_wiring_joins_terminals(nominal):
    check_wiring(nominal)


def test_case_wiring_joins_terminals(case):
    check_wiring(case)


# ---------------------------------------------------------------- own layout checks
def layout_checks(gds):
    return {result.name: result for result in checks.check(gds, BLOCK)}


def failed_layout_checks(generated):
    results = layout_checks(written_gds(generated))
    return {name: result.failures for name, result in results.items() if not result.passed}


def assert_layout_checks_pass(generated):
    failed = failed_layout_checks(generated)
    assert not failed


def edited(generated, tmp_path, edit):
    layout = pya.Layout()
    layout.read(str(written_gds(generated)))
    edit(layout, layout.cell(BLOCK))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def layer_index(generated, layout, name):
    return layout.layer(*generated.tech.data["layers"][name]["drawing"])


def moved(name, step):
    def move(layout, top):
        for instance in top.each_inst():
            if instance.cell.name == f"tpl_{name}":
                instance.transform(pya.Trans(*step))

    return move


def test_layout_checks_pass(nominal):
    assert_layout_checks_pass(nominal)


def test_case_layout_checks_pass(case, request):
    name = request.node.callspec.params["case"]
    failed = failed_layout_checks(case)
    if name in LAYOUT_CHECK_MISSES:
        check, row = LAYOUT_CHECK_MISSES[name]
        assert set(failed) == {check}, failed
        pytest.xfail(f"listed miss {row}: {failed[check][0]}")
    assert not failed


@pytest.mark.xfail(strict=True, reason="listed miss dasil:miss:c3_symmetry: Metal5, TopVia1 and TopMetal1 "
                                       "are not compared in the rows of C3")
def test_metal_off_its_mirror_in_the_rows_of_c3(nominal, tmp_path):
    c3 = boxes(nominal, "C3")
    c1 = boxes(nominal, "C1")

    def add(layout, top):
        # a Metal5 box on the left alone, between C1 and C3
        x = (c1[1][0] + c3[0][0]) // 2
        y = (c3[0][1] + c3[1][1]) // 2
        top.shapes(layer_index(nominal, layout, "Metal5")).insert(pya.Box(x - 100, y - 100, x + 100, y + 100))

    assert not layout_checks(edited(nominal, tmp_path, add))["symmetry"].passed


def test_variant_layout_checks_pass(variant):
    _, generated = variant
    assert_layout_checks_pass(generated)


@pytest.mark.parametrize("step, passed", [((GRID, 0), False), ((0, GRID), False),
                                          ((0, 0), True)])
def test_device_one_step_off_its_mirror(nominal, tmp_path, step, passed):
    assert nominal.tech.pitch == GRID
    symmetry = layout_checks(edited(nominal, tmp_path, moved("M2", step)))["symmetry"]
    assert symmetry.passed is passed, symmetry.failures
    if not passed:
        assert any(line.startswith("Activ differs") for line in symmetry.failures)


@pytest.mark.parametrize("gap, passed", [(GRID, False), (0, True)])
def test_nmos_ring_with_a_gap(nominal, tmp_path, gap, passed):
    ring = next(entry for entry in nominal.rings if entry["devices"] == ["M1", "M2"])
    (left, bottom), (_, top_y) = ring["inner"]
    middle = (bottom + top_y) // 2

    def cut(layout, top):
        index = layer_index(nominal, layout, "Activ")
        region = pya.Region(top.shapes(index)) - pya.Region(pya.Box(left - ring["width"], middle, left, middle + gap))
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    rings = layout_checks(edited(nominal, tmp_path, cut))["rings"]
    assert rings.passed is passed, rings.failures
    if not passed:
        assert sorted(line.split()[0] for line in rings.failures) == ["M1", "M2"]


def test_nmos_rings_without_implant(nominal, tmp_path):
    def strip(layout, top):
        top.shapes(layer_index(nominal, layout, "pSD")).clear()

    rings = layout_checks(edited(nominal, tmp_path, strip))["rings"]
    assert sorted(line.split()[0] for line in rings.failures) == ["M1", "M2", "M7", "M8"]
    assert all("no closed p+ ring encloses it (the diffusion ring around it is no p+ tap)" in line
               for line in rings.failures)


def test_check_script_runs_in_klayout(nominal, tmp_path):
    # The way make check-layout runs it, on the clean layout and on one a step off
    script = ROOT / "dasil" / "layout" / "checks.py"
    for gds, code, verdict in ((written_gds(nominal), 0, "PASS"),
                               (edited(nominal, tmp_path, moved("M1", (GRID, 0))), 1, "FAIL")):
        result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"block={BLOCK}", "-rd", f"gds={gds}",
                                 "-rd", f"out={tmp_path / 'report.json'}"],
                                env=klayout_environment(), capture_output=True, text=True)
        assert result.returncode == code, result.stdout + result.stderr
        assert result.stdout.rstrip().endswith(f"LAYOUT CHECKS {verdict} {BLOCK}")
        assert json.loads((tmp_path / "report.json").read_text())["passed"] is (code == 0)
