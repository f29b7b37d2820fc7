# ------------------------------------------------------------------------
# finish.py
# Assembly, tap rings and port labels of the VCO core
# ------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pya

# KLayout runs its own interpreter, so the project root is put on its path.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dasil.layout import cuts  # noqa: E402

TRANSFORMS = {
    "R0":   pya.Trans.R0,
    "R90":  pya.Trans.R90,
    "R180": pya.Trans.R180,
    "R270": pya.Trans.R270,
    "MX":   pya.Trans.M0,
    "MY":   pya.Trans.M90,
}

# ---------------------------------------------------------------- via stacks
# metal order, and the cut above each metal with its size, space and enclosure rules
METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {
    "Metal2": ("Via2",    "Vn_a",  "Vn_b1", "Mn_c1", "Mn_c1"),
    "Metal3": ("Via3",    "Vn_a",  "Vn_b1", "Mn_c1", "Mn_c1"),
    "Metal4": ("Via4",    "Vn_a",  "Vn_b1", "Mn_c1", "Mn_c1"),
    "Metal5": ("TopVia1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
}


class Finisher:
    def __init__(self, templates, placement):
        self.templates = templates
        self.placement = placement
        self.rules = templates["rules"]
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.layout.read(templates["gds"])
        self.top = self.layout.create_cell(placement["block"])

    def layer(self, name, purpose="drawing"):
        layer, datatype = self.templates["layers"][name][purpose]
        return self.layout.layer(layer, datatype)

    def insert(self, name, shape, purpose="drawing"):
        self.top.shapes(self.layer(name, purpose)).insert(shape)

    @staticmethod
    def box(xy):
        return pya.Box(xy[0][0], xy[0][1], xy[1][0], xy[1][1])

    # ------------------------------------------------------------ assembly
    def assemble(self):
        for entry in self.placement["instances"]:
            cell = self.layout.cell(entry["cellname"])
            if cell is None:
                raise RuntimeError(f"template {entry['cellname']} is not in {self.templates['gds']}")
            trans = pya.Trans(TRANSFORMS[entry["transform"]], entry["xy"][0], entry["xy"][1])
            self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        for rect in self.placement["rects"]:
            self.insert(rect["layer"], self.box(rect["xy"]))

    # ------------------------------------------------------------ rings
    def row(self, start, stop, size, space):
        return cuts.positions(start, stop, size, space, self.templates["grid"])

    def cut_ring(self, layer, inner, width, size, space):
        # Rows run the full length on top and bottom; the side columns stop
        # one pitch short of them so that no two cuts come closer than space.
        outer = inner.enlarged(width, width)
        middle = (width - size) // 2
        middle -= middle % self.templates["grid"]
        margin = middle
        for y in (outer.bottom + middle, inner.top + middle):
            for x in self.row(outer.left + margin, outer.right - margin, size, space):
                self.insert(layer, pya.Box(x, y, x + size, y + size))
        for x in (outer.left + middle, inner.right + middle):
            for y in self.row(outer.bottom + margin + size + space, outer.top - margin - size - space, size, space):
                self.insert(layer, pya.Box(x, y, x + size, y + size))

    def ring(self, entry):
        inner = self.box(entry["inner"])
        width = entry["width"]
        outer = inner.enlarged(width, width)
        band = pya.Region(outer) - pya.Region(inner)
        recipe = self.templates["taps"][entry["kind"]]
        self.top.shapes(self.layer("Activ")).insert(band)
        if entry["kind"] == "ptap":
            grow = recipe["pSD"]
            implant = pya.Region(outer.enlarged(grow, grow)) - pya.Region(inner.enlarged(-grow, -grow))
            self.top.shapes(self.layer("pSD")).insert(implant)
        if entry["well"]:
            grow = recipe["NWell"]
            self.insert("NWell", outer.enlarged(grow, grow))
        self.top.shapes(self.layer("Metal1")).insert(band)
        self.top.shapes(self.layer("Metal2")).insert(band)
        self.cut_ring("Cont", inner, width, recipe["Cont_size"], self.rules["Cnt_b"])
        self.cut_ring("Via1", inner, width, self.rules["V1_a"], self.rules["V1_b"])

    # ------------------------------------------------------------ stacks
    def stack(self, entry):
        # A stack fills its box on each metal from low to high and, unless
        # it only extends a bus, puts a full cut array between neighbours.
        # Cut arrays always take the larger array space, so no array size
        # needs a second rule.
        box = self.box(entry["xy"])
        metals = METALS[METALS.index(entry["low"]):METALS.index(entry["high"]) + 1]
        for metal in metals:
            self.insert(metal, box)
        for metal in metals[:-1] if entry.get("cuts", True) else ():
            cut, size, space, lower, upper = CUTS[metal]
            size, space = self.rules[size], self.rules[space]
            margin = max(self.rules[lower], self.rules[upper])
            inner = box.enlarged(-margin, -margin)
            if inner.width() < size or inner.height() < size:
                raise RuntimeError(f"stack {entry['xy']} is too small for {cut}")
            for x in self.row(inner.left, inner.right, size, space):
                for y in self.row(inner.bottom, inner.top, size, space):
                    self.insert(cut, pya.Box(x, y, x + size, y + size))

    # ------------------------------------------------------------ labels
    def label(self, entry):
        box = self.box(entry["xy"])
        self.insert(entry["layer"], box, "pin")
        text = pya.Text(entry["net"], pya.Trans(box.center().x, box.center().y))
        self.insert(entry["layer"], text, "pin")

    def run(self, out):
        self.assemble()
        for entry in self.placement["rings"]:
            self.ring(entry)
        for entry in self.placement.get("stacks", []):
            self.stack(entry)
        for entry in self.placement["labels"]:
            self.label(entry)

        # Template vias that no wire uses would stay behind as extra top cells
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.top.cell_index():
                cell.prune_cell()
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(out)
        area = self.top.bbox().width() * self.top.bbox().height() * 1e-6
        print(f"{self.placement['block']}: {len(self.placement['instances'])} instances, "
              f"{len(self.placement['rings'])} rings, {area:.0f} um2 box, written to {out}")


def main(block, build):
    build = Path(build)
    templates = json.loads((build / "layout" / "templates.json").read_text())
    placement = json.loads((build / "layout" / f"{block}.json").read_text())
    Finisher(templates, placement).run(str(build / "gds" / f"{block}.gds"))


main(globals().get("block", "coupled_vco_8g7"), globals().get("build", "build"))
