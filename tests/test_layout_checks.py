# ------------------------------------------------------------------------
# test_layout_checks.py
# Own layout checks on drawn cases at each limit
# ------------------------------------------------------------------------
import json
import math
from pathlib import Path

import klayout.db as pya
import pytest

from dasil.layout import checks

ROOT = Path(__file__).resolve().parents[1]
TOP = "core"
GRID = 5


# ---------------------------------------------------------------- drawing
class Drawing:
    def __init__(self, top=TOP):
        self.layers = checks.read_layers(checks.kit_folder() / checks.LAYER_FILE)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.layers[f"{name}.{purpose}"])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.index(name)).insert(pya.Box(x1, y1, x2, y2))

    def cut(self, name, x1, y1, x2, y2):
        index = self.index(name)
        region = pya.Region(self.top.shapes(index)) - pya.Region(pya.Box(x1, y1, x2, y2))
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(region)

    def label(self, name, text, x, y):
        self.top.shapes(self.index(name, "pin")).insert(pya.Text(text, pya.Trans(x, y)))

    def ring(self, x1, y1, x2, y2, tap, net, width=1000):
        # band of tap diffusion with contacts and Metal1, labelled on Metal1
        outer = pya.Box(x1 - width, y1 - width, x2 + width, y2 + width)
        band = pya.Region(outer) - pya.Region(pya.Box(x1, y1, x2, y2))
        self.top.shapes(self.index("Activ")).insert(band)
        self.top.shapes(self.index("Metal1")).insert(band)
        if tap == "p+":
            implant = pya.Region(outer.enlarged(100, 100)) - pya.Region(pya.Box(x1, y1, x2, y2).enlarged(-100, -100))
            self.top.shapes(self.index("pSD")).insert(implant)
        middle = (y1 + y2) // 2
        for x in (x1 - width // 2, x2 + width // 2):
            self.box("Cont", x - 80, middle - 80, x + 80, middle + 80)
        if net:
            self.label("Metal1", net, x1 - width // 2, middle)

    def transistor(self, x, y, kind, cell=None):
        # A device drawn in a cell of its own is an instance of the top cell
        target = self.top
        if cell:
            target = self.layout.create_cell(cell)
            self.top.insert(pya.CellInstArray(target.cell_index(), pya.Trans()))
        boxes = [("Activ", x, y, x + 1000, y + 2000), ("GatPoly", x + 435, y - 180, x + 565, y + 2180)]
        if kind == "pmos":
            boxes.append(("pSD", x - 200, y - 200, x + 1200, y + 2200))
        for name, *xy in boxes:
            target.shapes(self.index(name)).insert(pya.Box(*xy))

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def core(nmos_ring="p+", nmos_net="vss", pmos_ring="n+", pmos_net="vwell", shift=(0, 0)):
    """An NMOS pair in its ring and a PMOS pair in its ring and well, mirrored about x = 0."""
    drawing = Drawing()
    drawing.transistor(-3000, 0, "nmos")
    drawing.transistor(2000 + shift[0], shift[1], "nmos")
    drawing.ring(-4000, -1000, 4000, 3000, nmos_ring, nmos_net)
    drawing.transistor(-3000, 10000, "pmos")
    drawing.transistor(2000, 10000, "pmos")
    drawing.ring(-4000, 9000, 4000, 13000, pmos_ring, pmos_net)
    drawing.box("NWell", -5300, 7700, 5300, 14300)
    return drawing


def run(drawing, folder, top=TOP):
    results = checks.check(drawing.write(folder), top)
    return {result.name: result for result in results}


# ---------------------------------------------------------------- rings
def test_clean_core_passes(tmp_path):
    results = run(core(), tmp_path)
    assert all(result.passed for result in results.values()), {name: result.failures for name, result in results.items()}
    assert results["rings"].figures == {
        "nmos at (-3.000, 0.000; -2.000, 2.000) um": "p+ ring on vss",
        "nmos at (2.000, 0.000; 3.000, 2.000) um": "p+ ring on vss",
        "pmos at (-3.000, 10.000; -2.000, 12.000) um": "n+ ring on vwell",
        "pmos at (2.000, 10.000; 3.000, 12.000) um": "n+ ring on vwell",
    }


@pytest.mark.parametrize("gap, passed", [(GRID, False), (0, True)])
def test_ring_with_a_gap(tmp_path, gap, passed):
    drawing = core()
    if gap:
        drawing.cut("Activ", -5000, 500, -4000, 500 + gap)
    rings = run(drawing, tmp_path)["rings"]
    assert rings.passed is passed
    if not passed:
        assert all("no closed p+ ring encloses it" in line for line in rings.failures)
        assert len(rings.failures) == 2


@pytest.mark.parametrize("nmos_ring, pmos_ring, failing", [
    ("n+", "n+", "nmos"),
    ("p+", "p+", "pmos"),
    ("p+", "n+", None),
])
def test_ring_of_the_wrong_tap(tmp_path, nmos_ring, pmos_ring, failing):
    rings = run(core(nmos_ring=nmos_ring, pmos_ring=pmos_ring), tmp_path)["rings"]
    if failing is None:
        assert rings.passed
        return
    assert len(rings.failures) == 2
    assert all(f"({failing}): no closed" in line for line in rings.failures)


def test_wrong_tap_is_named(tmp_path):
    rings = run(core(pmos_ring="p+"), tmp_path)["rings"]
    assert all("no closed n+ ring encloses it (the diffusion ring around it is no n+ tap)" in line
               for line in rings.failures)


@pytest.mark.parametrize("nmos_net, pmos_net, passed", [
    ("vdd", "vwell", False),
    ("vss", "vss", False),
    ("vss", "vdd", True),
    ("", "vwell", False),
])
def test_ring_on_the_wrong_net(tmp_path, nmos_net, pmos_net, passed):
    rings = run(core(nmos_net=nmos_net, pmos_net=pmos_net), tmp_path)["rings"]
    assert rings.passed is passed, rings.failures
    if not passed:
        assert any("not on one of" in line for line in rings.failures)


def test_ring_with_two_ports_fails(tmp_path):
    drawing = core()
    drawing.label("Metal1", "vdd", 4500, 1000)
    rings = run(drawing, tmp_path)["rings"]
    assert any("is on vdd, vss" in line for line in rings.failures)


def test_pmos_ring_outside_the_device_well(tmp_path):
    # the pair's well, and a well of the ring's own 0.3 um away from it
    drawing = core()
    drawing.cut("NWell", -5300, 7700, 5300, 14300)
    drawing.box("NWell", -3400, 9600, 3400, 12400)
    band = pya.Region(pya.Box(-5300, 7700, 5300, 14300)) - pya.Region(pya.Box(-3700, 9300, 3700, 12700))
    drawing.top.shapes(drawing.index("NWell")).insert(band)
    rings = run(drawing, tmp_path)["rings"]
    assert len(rings.failures) == 2
    assert all("does not lie in the device's own well" in line for line in rings.failures)


@pytest.mark.parametrize("shared", [False, True])
def test_mirror_pair_in_one_ring(tmp_path, shared):
    drawing = Drawing()
    drawing.transistor(-3000, 0, "nmos")
    drawing.transistor(2000, 0, "nmos")
    if shared:
        drawing.ring(-4000, -1000, 4000, 3000, "p+", "vss")
    else:
        drawing.ring(-4000, -1000, -1500, 3000, "p+", "vss")
        drawing.ring(1500, -1000, 4000, 3000, "p+", "vss")
    rings = run(drawing, tmp_path)["rings"]
    assert rings.passed is shared, rings.failures
    if not shared:
        assert any("lie in different rings" in line for line in rings.failures)


def test_layout_without_transistors_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(-4000, -1000, 4000, 3000, "p+", "vss")
    assert not run(drawing, tmp_path)["rings"].passed


# ---------------------------------------------------------------- symmetry
@pytest.mark.parametrize("shift, passed", [
    ((GRID, 0), False),
    ((-GRID, 0), False),
    ((0, GRID), False),
    ((0, 0), True),
])
def test_device_off_its_mirror(tmp_path, shift, passed):
    symmetry = run(core(shift=shift), tmp_path)["symmetry"]
    assert symmetry.passed is passed
    if not passed:
        assert any(line.startswith("Activ differs") for line in symmetry.failures)
        assert any(line.startswith("GatPoly differs") for line in symmetry.failures)


def test_metal_off_its_mirror(tmp_path):
    drawing = core()
    drawing.box("Metal3", -2500, 3000, -1000, 3500)
    drawing.box("Metal3", 1000, 3000, 2505, 3500)
    symmetry = run(drawing, tmp_path)["symmetry"]
    assert [line.split()[0] for line in symmetry.failures] == ["Metal3"]


def paired_core():
    drawing = Drawing()
    drawing.transistor(-3000, 0, "nmos", "tpl_M1")
    drawing.transistor(2000, 0, "nmos", "tpl_M2")
    drawing.ring(-4000, -1000, 4000, 3000, "p+", "vss")
    return drawing


@pytest.mark.parametrize("left, right, y, passed", [
    ("Metal2", "Metal4", 500, True),
    ("Metal4", "Metal2", 500, True),
    ("Metal2", "Metal2", 500, True),
    ("Metal2", None, 500, False),
    ("Metal2", "Metal4", 3500, False),
])
def test_crossing_window_exchanges_metal2_and_metal4(tmp_path, left, right, y, passed):
    drawing = paired_core()
    drawing.box(left, -2800, y, -2200, y + 1000)
    if right:
        drawing.box(right, 2200, y, 2800, y + 1000)
    symmetry = run(drawing, tmp_path)["symmetry"]
    assert symmetry.figures["windows"] == ["crossing of M1 and M2"]
    assert symmetry.passed is passed, symmetry.failures


def test_devices_named_by_their_instances(tmp_path):
    rings = run(paired_core(), tmp_path)["rings"]
    assert rings.figures == {"M1": "p+ ring on vss", "M2": "p+ ring on vss"}


def test_exchange_only_inside_a_crossing_window(tmp_path):
    # Without instances there is no crossing window, so layers must mirror
    drawing = core()
    drawing.box("Metal2", -2500, 3000, -1000, 3500)
    drawing.box("Metal4", 1000, 3000, 2500, 3500)
    symmetry = run(drawing, tmp_path)["symmetry"]
    assert sorted(line.split()[0] for line in symmetry.failures) == ["Metal2", "Metal4"]
    assert symmetry.figures["windows"] == []


# ---------------------------------------------------------------- LU.b
def tie(drawing, x1, y1, x2, y2):
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("pSD", x1 - 100, y1 - 100, x2 + 100, y2 + 100)
    middle_x, middle_y = (x1 + x2) // 2, (y1 + y2) // 2
    drawing.box("Cont", middle_x - 80, middle_y - 80, middle_x + 80, middle_y + 80)


def n_area(drawing, x1, y1, x2, y2):
    drawing.box("Activ", x1, y1, x2, y2)


def sorted_box(side, x1, y1, x2, y2):
    # the box, or its mirror image about x = 0
    xs = sorted((side * x1, side * x2))
    return xs[0], y1, xs[1], y2


@pytest.mark.parametrize("far, passed", [(20005, False), (20000, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_n_area_beside_a_tie(tmp_path, far, passed, side):
    drawing = Drawing()
    tie(drawing, *sorted_box(side, -1000, -10000, 0, 10000))
    n_area(drawing, *sorted_box(side, far - 1000, -500, far, 500))
    # a second tie 21 um past the far edge, so the nearest one is picked
    tie(drawing, *sorted_box(side, far + 21000, -10000, far + 22000, 10000))
    latchup = run(drawing, tmp_path)["LU.b"]
    assert latchup.passed is passed
    assert latchup.figures["worst_um"] == pytest.approx(far / 1000, abs=0.001)


@pytest.mark.parametrize("far_y, passed", [(16005, False), (16000, True)])
def test_n_area_diagonal_to_a_tie(tmp_path, far_y, passed):
    # (12, 16) lies 20 um from the tie's corner; a square measure would read 16 um
    drawing = Drawing()
    tie(drawing, -1000, -1000, 0, 0)
    n_area(drawing, 11000, far_y - 1000, 12000, far_y)
    latchup = run(drawing, tmp_path)["LU.b"]
    assert latchup.passed is passed
    assert latchup.figures["worst_um"] == pytest.approx(math.hypot(12, far_y / 1000), abs=0.001)


@pytest.mark.parametrize("left, right", [(19000, 20005), (20005, 19000)])
def test_worst_of_two_n_areas(tmp_path, left, right):
    drawing = Drawing()
    tie(drawing, -500, -10000, 500, 10000)
    n_area(drawing, -500 - left, -500, -500 - left + 1000, 500)
    n_area(drawing, 500 + right - 1000, -500, 500 + right, 500)
    latchup = run(drawing, tmp_path)["LU.b"]
    assert not latchup.passed
    assert latchup.figures["worst_um"] == pytest.approx(20.005, abs=0.001)


def test_n_area_without_a_tie_fails(tmp_path):
    drawing = Drawing()
    n_area(drawing, 0, 0, 1000, 1000)
    # p+ diffusion without a contact is no tie
    drawing.box("Activ", -2000, 0, -1000, 1000)
    drawing.box("pSD", -2100, -100, -900, 1100)
    latchup = run(drawing, tmp_path)["LU.b"]
    assert latchup.failures == ["N+ areas outside a well and no substrate tie"]


def test_n_area_inside_a_well_is_not_measured(tmp_path):
    drawing = Drawing()
    tie(drawing, -1000, -1000, 0, 0)
    n_area(drawing, 40000, 0, 41000, 1000)
    drawing.box("NWell", 39000, -1000, 42000, 2000)
    latchup = run(drawing, tmp_path)["LU.b"]
    assert latchup.passed
    assert latchup.notes == ["no N+ area outside a well"]


# ---------------------------------------------------------------- wide metal
# rule, layer, width and run of the wide line, its space
RULES = [
    ("M1.e",   "Metal1",    1000,  2000,  220),
    ("M1.f",   "Metal1",    10005, 10005, 600),
    ("TM2.bR", "TopMetal2", 5005,  50005, 5000),
] + [("Mn.e", f"Metal{n}", 1000, 2000, 240) for n in range(2, 6)] \
  + [("Mn.f", f"Metal{n}", 10005, 10005, 600) for n in range(2, 6)]

# width and run limits of each rule
LIMITS = {"M1.e": (300, 1000), "M1.f": (10000, 10000), "Mn.e": (390, 1000), "Mn.f": (10000, 10000),
          "TM2.bR": (5000, 50000)}


def lines(layer, width, run_length, space, neighbour=200):
    drawing = Drawing()
    drawing.box(layer, 0, 0, width, run_length)
    drawing.box(layer, width + space, 0, width + space + neighbour, run_length)
    return drawing


@pytest.mark.parametrize("rule, layer, width, run_length, space", RULES)
@pytest.mark.parametrize("step, passed", [(GRID, False), (0, True)])
def test_wide_line_at_its_space(tmp_path, rule, layer, width, run_length, space, step, passed):
    result = run(lines(layer, width, run_length, space - step), tmp_path)[f"{layer} {rule}"]
    assert result.passed is passed, result.failures
    assert result.figures["least_um"] == pytest.approx((space - step) / 1000)


@pytest.mark.parametrize("rule, layer, width, run_length, space", RULES)
@pytest.mark.parametrize("extra, passed", [(GRID, False), (0, True)])
def test_width_limit_of_each_rule(tmp_path, rule, layer, width, run_length, space, extra, passed):
    least_width, _ = LIMITS[rule]
    result = run(lines(layer, least_width + extra, run_length, space - GRID), tmp_path)[f"{layer} {rule}"]
    assert result.passed is passed, result.failures


@pytest.mark.parametrize("rule, layer, width, run_length, space", RULES)
@pytest.mark.parametrize("extra, passed", [(GRID, False), (0, True)])
def test_run_limit_of_each_rule(tmp_path, rule, layer, width, run_length, space, extra, passed):
    _, least_run = LIMITS[rule]
    result = run(lines(layer, width, least_run + extra, space - GRID), tmp_path)[f"{layer} {rule}"]
    assert result.passed is passed, result.failures


@pytest.mark.parametrize("rule, layer, width, run_length, space", RULES)
@pytest.mark.parametrize("step, passed", [(GRID, False), (0, True)])
def test_two_wide_lines_at_their_space(tmp_path, rule, layer, width, run_length, space, step, passed):
    result = run(lines(layer, width, run_length, space - step, neighbour=width), tmp_path)[f"{layer} {rule}"]
    assert result.passed is passed, result.failures
    assert len(result.failures) == (0 if passed else 1)


@pytest.mark.parametrize("left, right", [(230, 215), (215, 230)])
def test_least_of_two_spaces(tmp_path, left, right):
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 1000, 2000)
    drawing.box("Metal1", -left - 200, 0, -left, 2000)
    drawing.box("Metal1", 1000 + right, 0, 1000 + right + 200, 2000)
    result = run(drawing, tmp_path)["Metal1 M1.e"]
    assert result.figures["least_um"] == pytest.approx(0.215)
    assert len(result.failures) == 1


def test_notch_of_a_wide_line(tmp_path):
    drawing = Drawing()
    drawing.box("Metal2", 0, 0, 3000, 1000)
    drawing.box("Metal2", 0, 1000, 1000, 3000)
    drawing.box("Metal2", 1235, 1000, 3000, 3000)
    result = run(drawing, tmp_path)["Metal2 Mn.e"]
    assert not result.passed


# ---------------------------------------------------------------- inputs
def test_missing_gds_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no GDS at"):
        checks.check(tmp_path / "none.gds", TOP)


def test_gds_without_the_top_cell_fails(tmp_path):
    path = core().write(tmp_path)
    with pytest.raises(checks.CheckError, match="has no cell coupled_vco_8g7 \\(top cells: core\\)"):
        checks.check(path, "coupled_vco_8g7")


def test_garbled_gds_fails(tmp_path):
    path = ROOT / "tests" / "cases" / "layout_garbled.txt"
    with pytest.raises(checks.CheckError, match="cannot read .* as a layout"):
        checks.check(path, TOP)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("KLAYOUT_PATH", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(checks.CheckError, match="klayout folder is not found"):
        checks.kit_folder()


def test_rule_file_without_a_rule_fails(tmp_path):
    kit = tmp_path / "kit"
    (kit / checks.RULE_FILE).parent.mkdir(parents=True)
    source = checks.kit_folder()
    rules = json.loads((source / checks.RULE_FILE).read_text())
    del rules["drc_rules"]["Mn_e"]
    (kit / checks.RULE_FILE).write_text(json.dumps(rules))
    (kit / checks.LAYER_FILE).write_text((source / checks.LAYER_FILE).read_text())
    with pytest.raises(checks.CheckError, match="rules hold no Mn_e"):
        checks.check(core().write(tmp_path), TOP, kit)


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("drc_rules = 1")
    with pytest.raises(checks.CheckError, match="cannot read the rules"):
        checks.read_rules(path)


def test_main_reports_an_error_as_a_failure(tmp_path, capsys):
    assert checks.main(tmp_path / "none.gds", TOP) == 1
    output = capsys.readouterr().out
    assert "error: no GDS at" in output
    assert output.rstrip().endswith(f"LAYOUT CHECKS FAIL {TOP}")


def test_main_writes_its_report(tmp_path, capsys):
    report = tmp_path / "report.json"
    assert checks.main(core().write(tmp_path), TOP, report) == 0
    data = json.loads(report.read_text())
    assert data["passed"] is True
    assert set(data["checks"]) >= {"rings", "symmetry", "LU.b", "Metal1 M1.e", "TopMetal2 TM2.bR"}
    assert capsys.readouterr().out.rstrip().endswith(f"LAYOUT CHECKS PASS {TOP}")
