# ------------------------------------------------------------------------
# templates.py
# Layout templates built from the kit's PCells
# ------------------------------------------------------------------------
import json
import math
import os
import re
import sys
from pathlib import Path

import pya

if not os.environ.get("KLAYOUT_PATH"):
    raise RuntimeError("KLAYOUT_PATH must name the kit's klayout folder")
KIT = Path(os.environ["KLAYOUT_PATH"].split(":")[0])
TECH_JSON = KIT / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
LAYER_FILE = KIT / "tech" / "sg13g2.lyp"
LIBRARY = "SG13_dev"
LIBNAME = "dasil_templates"

# Wire classes, in nm. Tank lines run on Metal3 and up, DC lines stay thin.
WIRES = {
    "thin": 300,
    "gate": 3000,
    "tank": 2000,
    "top":  2500,
}

# Three contact rows on every poly gate bar, because the gate link of the
# large PMOS pair is limited by the contacts and Via1 cuts of its bar. A
# fourth row would make the Via1 array take the wider array space.
GATE_ROWS = 3


# ---------------------------------------------------------------- kit data
def read_rules():
    params = json.loads(TECH_JSON.read_text())["techParams"]
    rules = {}
    for key, value in params.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            rules[key] = value
    return rules


def nm(rules, key):
    return int(round(rules[key] * 1000))


def read_layers():
    text = LAYER_FILE.read_text()
    pairs = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


# ---------------------------------------------------------------- sizes
# KLayout runs its own interpreter, so the project root is put on its path
# to read the family file with the project's reader.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dasil import family as family_reader  # noqa: E402
from dasil.layout import cuts  # noqa: E402


def read_block(path, name):
    block = family_reader.block(path, name)
    devices = {key: {"w": device.w, "l": device.l, "ng": device.ng} for key, device in block.transistors.items()}
    devices.update({key: {"w": device.w, "l": device.l} for key, device in block.capacitors.items()})
    return devices


def micron_text(value):
    return f"{round(value * 1e6, 4):g}u"


# ---------------------------------------------------------------- builder
class Builder:
    def __init__(self):
        self.rules = read_rules()
        self.grid = nm(self.rules, "grid")
        self.layer_numbers = read_layers()
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.library = pya.Library.library_by_name(LIBRARY)
        if self.library is None:
            raise RuntimeError(f"PCell library {LIBRARY} not found; set KLAYOUT_PATH to the kit's klayout folder")
        self.templates = {}
        self.vias = {}

    def r(self, key):
        return nm(self.rules, key)

    def layer(self, name, purpose="drawing"):
        layer, datatype = self.layer_numbers[f"{name}.{purpose}"]
        return self.layout.layer(layer, datatype)

    def snap_down(self, value):
        return self.grid * math.floor(value / self.grid)

    def snap_up(self, value):
        return self.grid * math.ceil(value / self.grid)

    def boxes(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {name}")
        return cell

    # cut arrays
    def cut_positions(self, low, high, size, space):
        return cuts.positions(low, high, size, space, self.grid)

    def cuts(self, cell, layer, box, size, space):
        xs = self.cut_positions(box.left, box.right, size, space)
        ys = self.cut_positions(box.bottom, box.top, size, space)
        for x in xs:
            for y in ys:
                cell.shapes(self.layer(layer)).insert(pya.Box(x, y, x + size, y + size))
        return len(xs) * len(ys)

    # ------------------------------------------------------------ transistor
    def transistor(self, name, kind, size):
        r = self.r
        finger = size["w"] / size["ng"]
        finger_nm = finger * 1e9
        if finger < 0.3e-6 and abs(finger_nm - 10 * round(finger_nm / 10)) > 1e-6:
            raise ValueError(f"{name}: finger width {finger_nm:.1f} nm under 0.3 um must be a multiple of 10 nm")

        cell = self.layout.create_cell(f"tpl_{name}")
        device = self.pcell(kind, {"w": micron_text(size["w"]), "l": micron_text(size["l"]), "ng": str(size["ng"])})
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        strips = [box for box in self.boxes(device, "Metal1") if box.height() > box.width()]
        gates = self.boxes(device, "GatPoly")
        active = pya.Region(device.begin_shapes_rec(self.layer("Activ"))).bbox()
        if len(strips) != size["ng"] + 1 or len(gates) != size["ng"]:
            raise RuntimeError(f"{name}: PCell drew {len(strips)} strips and {len(gates)} gates for ng={size['ng']}")

        # gate bar below the channel
        strip_bottom = min(box.bottom for box in strips)
        cont = self.snap_down(min(strip_bottom - r("M1_b") - r("M1_c1") - r("Cnt_a"),
                                  active.bottom - r("Cnt_e") - r("Cnt_a")))
        poly_left, poly_right = gates[0].left, gates[-1].right
        least = r("Cnt_a") + 2 * r("Cnt_d")
        if poly_right - poly_left < least:
            middle = (poly_left + poly_right) // 2
            poly_left, poly_right = self.snap_down(middle - least // 2), self.snap_up(middle + least // 2)
        rows = [cont - index * (r("Cnt_a") + r("Cnt_b")) for index in range(GATE_ROWS)]
        poly_bar = pya.Box(poly_left, rows[-1] - r("Cnt_d"), poly_right, cont + r("Cnt_a") + r("Cnt_d"))
        cell.shapes(self.layer("GatPoly")).insert(poly_bar)
        for gate in gates:
            cell.shapes(self.layer("GatPoly")).insert(pya.Box(gate.left, poly_bar.bottom, gate.right, gate.bottom))
        xs = self.cut_positions(poly_bar.left + r("Cnt_d"), poly_bar.right - r("Cnt_d"), r("Cnt_a"), r("Cnt_b"))
        for y in rows:
            for x in xs:
                cell.shapes(self.layer("Cont")).insert(pya.Box(x, y, x + r("Cnt_a"), y + r("Cnt_a")))

        centre = cont + r("Cnt_a") // 2
        bar_left = xs[0] - r("M1_c1")
        bar_right = xs[-1] + r("Cnt_a") + r("M1_c1")
        least = max(r("V1_a") + 2 * r("V1_c1"), self.snap_up(r("Mn_d") * 1000 / WIRES["thin"]))
        if bar_right - bar_left < least:
            middle = (bar_left + bar_right) // 2
            bar_left, bar_right = self.snap_down(middle - least // 2), self.snap_up(middle + least // 2)
        bar_top = cont + r("Cnt_a") + r("M1_c1")
        vias_height = GATE_ROWS * r("V1_a") + (GATE_ROWS - 1) * r("V1_b") + 2 * r("V1_c1")
        bar_bottom = self.snap_down(min(rows[-1] - r("M1_c1"), bar_top - vias_height))
        metal1_bar = pya.Box(bar_left, bar_bottom, bar_right, bar_top)
        cell.shapes(self.layer("Metal1")).insert(metal1_bar)
        inner = metal1_bar.enlarged(-r("V1_c1"), -r("V1_c1"))
        for x in self.cut_positions(inner.left, inner.right, r("V1_a"), r("V1_b")):
            for y in self.cut_positions(inner.bottom, inner.top, r("V1_a"), r("V1_b")):
                cell.shapes(self.layer("Via1")).insert(pya.Box(x, y, x + r("V1_a"), y + r("V1_a")))
        # The Metal2 gate bar grows away from the channel to the gate wire
        # width, so the buses above it keep their height.
        gate_top = centre + WIRES["thin"] // 2
        gate_bar = pya.Box(bar_left, gate_top - WIRES["gate"], bar_right, gate_top)
        cell.shapes(self.layer("Metal2")).insert(gate_bar)

        # source and drain buses on Metal2
        gap = 2 * r("Mn_e")
        low = self.snap_up(gate_bar.top + r("Mn_e"))
        high = max(box.top for box in strips)
        height = self.snap_down((high - low - gap) // 2)
        least = r("V1_a") + 2 * r("Mn_c1")

        # Fingers near 1 um leave too little height for two buses. The drain
        # bus is then raised past the strip ends, with its Metal1 patches
        # reaching back down, and the wide gap keeps the drain capacitance low.
        if height < least:
            height = least
            high = self.snap_up(low + 2 * least + gap)
        rows = {"S": (low, low + height), "D": (high - height, high)}
        pins = {}
        for net, (bottom, top) in rows.items():
            chosen = strips[0::2] if net == "S" else strips[1::2]
            left = right = None
            for strip in chosen:
                middle = strip.center().x
                half = r("V1_a") // 2
                patch = pya.Box(middle - half - r("V1_c"), min(bottom, strip.top), middle + half + r("V1_c"), top)
                cell.shapes(self.layer("Metal1")).insert(patch)
                column = pya.Box(middle - half, bottom + r("Mn_c1"), middle + half, top - r("Mn_c1"))
                for y in self.cut_positions(column.bottom, column.top, r("V1_a"), r("V1_b")):
                    cell.shapes(self.layer("Via1")).insert(pya.Box(column.left, y, column.right, y + r("V1_a")))
                left = column.left - r("Mn_c1") if left is None else left
                right = column.right + r("Mn_c1")
            # A bus on a single strip of short fingers is widened to the Metal2 area
            least_width = self.snap_up(r("Mn_d") * 1000 / (top - bottom))
            if right - left < least_width:
                middle = (left + right) // 2
                left, right = self.snap_down(middle - least_width // 2), self.snap_up(middle + least_width // 2)
            bus = pya.Box(left, bottom, right, top)
            cell.shapes(self.layer("Metal2")).insert(bus)
            pins[net] = self.pin("Metal2", bus)
        pins["G"] = self.pin("Metal2", gate_bar)
        self.record(cell, pins, {"kind": kind, "w_nm": int(round(size["w"] * 1e9)), "l_nm": int(round(size["l"] * 1e9)),
                                 "fingers": size["ng"], "finger_nm": int(round(finger_nm))})

    # ------------------------------------------------------------ capacitor
    def capacitor(self, name, size):
        cell = self.layout.create_cell(f"tpl_{name}")
        device = self.pcell("cmim", {"w": micron_text(size["w"]), "l": micron_text(size["l"])})
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        top = pya.Region(device.begin_shapes_rec(self.layer("TopMetal1"))).bbox()
        bottom = pya.Region(device.begin_shapes_rec(self.layer("Metal5"))).bbox()
        mim = pya.Region(device.begin_shapes_rec(self.layer("MIM"))).bbox()
        pins = {"PLUS": self.pin("TopMetal1", top), "MINUS": self.pin("Metal5", bottom), "MIM": self.pin("MIM", mim)}
        self.record(cell, pins, {"kind": "cmim", "w_nm": int(round(size["w"] * 1e9)), "l_nm": int(round(size["l"] * 1e9))})

    # ------------------------------------------------------------ vias
    def via(self, lower, cut, upper, width, height, size, space, lower_enclosure, upper_enclosure):
        name = f"via_{lower}_{upper}_{width}x{height}"
        if name in self.vias:
            return name
        cell = self.layout.create_cell(name)
        outline = pya.Box(-width // 2, -height // 2, width // 2, height // 2)
        cell.shapes(self.layer(lower)).insert(outline)
        cell.shapes(self.layer(upper)).insert(outline)
        margin = max(lower_enclosure, upper_enclosure)
        count = self.cuts(cell, cut, outline.enlarged(-margin, -margin), size, space)
        self.vias[name] = {"bbox": self.box_list(outline), "lower": lower, "upper": upper, "cuts": count}
        return name

    def standard_vias(self):
        r = self.r
        names = {}
        names["Metal5_TopMetal1_tank"] = self.via("Metal5", "TopVia1", "TopMetal1", WIRES["top"], WIRES["top"],
                                                  r("TV1_a"), r("TV1_b"), r("TV1_c"), r("TV1_d"))
        return names

    # ------------------------------------------------------------ taps
    def tap_recipe(self, name):
        probe = self.pcell(name, {"w": "1u", "l": "1u"})
        active = pya.Region(probe.begin_shapes_rec(self.layer("Activ"))).bbox()
        recipe = {}
        for layer in ("pSD", "NWell", "Metal1"):
            box = pya.Region(probe.begin_shapes_rec(self.layer(layer))).bbox()
            if not box.empty():
                recipe[layer] = max(active.left - box.left, box.right - active.right,
                                    active.bottom - box.bottom, box.top - active.top)
        cuts = self.boxes(probe, "Cont")
        recipe["Cont_margin"] = min(cut.left for cut in cuts) - active.left
        recipe["Cont_size"] = cuts[0].width()
        return recipe

    # ------------------------------------------------------------ records
    def box_list(self, box):
        return [[box.left, box.bottom], [box.right, box.top]]

    def pin(self, layer, box):
        return {"layer": layer, "xy": self.box_list(box)}

    def record(self, cell, pins, info):
        # Move the template so that its box starts at the origin, because
        # laygo2 sizes an instance from the template's box alone.
        corner = cell.bbox().p1
        cell.transform(pya.Trans(-corner.x, -corner.y))
        for pin in pins.values():
            pin["xy"] = [[x - corner.x, y - corner.y] for x, y in pin["xy"]]
        self.templates[cell.name] = {"bbox": self.box_list(cell.bbox()), "pins": pins, **info}


# ---------------------------------------------------------------- main
def main(block_name, family_path, out_dir):
    devices = read_block(family_path, block_name)
    builder = Builder()
    for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"):
        builder.transistor(name, family_reader.DEVICE_KINDS[name], devices[name])
    for name in ("C1", "C2", "C3"):
        if name in devices:
            builder.capacitor(name, devices[name])
    vias = builder.standard_vias()
    taps = {"ptap": builder.tap_recipe("ptap1"), "ntap": builder.tap_recipe("ntap1")}

    keep = [builder.layout.cell(name).cell_index() for name in list(builder.templates) + list(builder.vias)]
    for cell in list(builder.layout.top_cells()):
        if cell.cell_index() not in keep:
            cell.prune_cell()

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "templates.gds"
    builder.layout.write(str(gds))
    used = ("Activ", "pSD", "NWell", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
            "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM")
    layers = {}
    for name in used:
        for purpose in ("drawing", "pin"):
            key = f"{name}.{purpose}"
            if key in builder.layer_numbers:
                layers.setdefault(name, {})[purpose] = list(builder.layer_numbers[key])
    data = {
        "block":     block_name,
        "libname":   LIBNAME,
        "gds":       str(gds),
        "grid":      builder.grid,
        "wires":     WIRES,
        "rules":     {key: nm(builder.rules, key) for key in builder.rules
                      if re.match(r"^(M1|Mn|V1|Vn|TV1|TM1|Cnt|Act|Gat|NW|pSD|LU)_", key) and not key.endswith("_nr")},
        "layers":    layers,
        "templates": builder.templates,
        "vias":      builder.vias,
        "via_names": vias,
        "taps":      taps,
    }
    (out / "templates.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"templates: {len(builder.templates)} devices, {len(builder.vias)} vias in {gds}")


block_name = globals().get("block", "coupled_vco_8g7")
main(block_name, globals().get("family", f"design/sized/{block_name}.toml"), globals().get("out", "build/layout"))
