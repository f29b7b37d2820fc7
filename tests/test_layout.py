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

from dasil.layout import generator

ROOT = Path(__file__).resolve().parents[1]
BLOCK = "coupled_vco_8g7"
FAMILY = ROOT / "design" / "family.toml"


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


def assert_mirrored(generated):
    for left, right in generator.PAIRS:
        left_box, right_box = boxes(generated, left), boxes(generated, right)
        assert left_box[1][0] <= 0 <= right_box[0][0], f"{left} and {right} are not on either side of the axis"
        assert left_box[0][0] == -right_box[1][0] and left_box[1][0] == -right_box[0][0], (left, right)
        assert (left_box[:, 1] == right_box[:, 1]).all(), (left, right)
        assert generated.devices[right].transform == generator.MIRRORED[generated.devices[left].transform]


# ---------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return build(tmp_path_factory.mktemp("nominal"), FAMILY)


@pytest.fixture(scope="module")
def variant(tmp_path_factory):
    folder = tmp_path_factory.mktemp("variant")
    return folder, build(folder, variant_family(folder / "family.toml"))


# ---------------------------------------------------------------- placement
def test_pairs_mirror_about_axis(nominal):
    assert_mirrored(nominal)


def test_axis_devices_centred(nominal):
    tail = boxes(nominal, "M5")
    assert tail[0][0] == -tail[1][0]
    mim = np.asarray(nominal.devices["C3"].pins["MIM"].xy)
    assert mim[:, 0].min() == -mim[:, 0].max()


def test_rows_stack_upwards(nominal):
    tops = {name: boxes(nominal, name)[1][1] for name in ("M1", "C1", "M3")}
    bottoms = {name: boxes(nominal, name)[0][1] for name in ("C1", "M3", "M5")}
    assert tops["M1"] < bottoms["C1"] and tops["C1"] < bottoms["M3"] and tops["M3"] < bottoms["M5"]


def test_every_port_labelled_on_metal(nominal):
    nets = {label["net"] for label in nominal.labels}
    assert nets == set(generator.PORTS)
    assert all(label["layer"].startswith(("Metal", "TopMetal")) for label in nominal.labels)


def test_rings_enclose_their_devices(nominal):
    groups = {"vss": ("M1", "M2"), "vwell": ("M3", "M4"), "vdd": ("M5",)}
    for ring in nominal.rings:
        inner = np.asarray(ring["inner"])
        for name in groups[ring["net"]]:
            box = boxes(nominal, name)
            assert (box[0] > inner[0]).all() and (box[1] < inner[1]).all(), (ring["net"], name)


def test_variant_without_tank_capacitor(variant):
    _, generated = variant
    assert "C3" not in generated.devices
    assert_mirrored(generated)
    assert {label["net"] for label in generated.labels} == set(generator.PORTS)


def test_stale_templates_refused(variant):
    folder, _ = variant
    with pytest.raises(ValueError, match="M3"):
        generator.generate(BLOCK, folder / "layout" / "templates.json", folder / "stale.json", FAMILY)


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


def test_written_gds_keeps_mirror_and_labels(nominal, tmp_path):
    gds = Path(nominal.tech.data["gds"]).parent.parent / "gds" / f"{BLOCK}.gds"
    assert gds.is_file()
    script = tmp_path / "gds_check.py"
    script.write_text(GDS_CHECK)
    result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}"],
                            env=klayout_environment(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line[len("GDS "):] for line in result.stdout.splitlines() if line.startswith("GDS ")]
    assert len(lines) == 1, result.stdout + result.stderr
    data = json.loads(lines[0])
    assert data["top"] == BLOCK
    for left, right in generator.PAIRS:
        (left_box,), (right_box,) = data["cells"][f"tpl_{left}"], data["cells"][f"tpl_{right}"]
        assert left_box[0] == -right_box[2] and left_box[2] == -right_box[0], (left, right)
        assert left_box[1] == right_box[1] and left_box[3] == right_box[3], (left, right)
    pins = {name for name, _, datatype in data["labels"] if datatype == 2}
    assert pins == set(generator.PORTS)
