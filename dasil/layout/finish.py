# ------------------------------------------------------------------------
# finish.py
# Assembly, tap rings and port labels of the VCO core
# ------------------------------------------------------------------------
import json
from pathlib import Path

import pya

TRANSFORMS = {
    "R0":   pya.Trans.R0,
    "R90":  pya.Trans.R90,
    "R180": pya.Trans.R180,
    "R270": pya.Trans.R270,
    "MX":   pya.Trans.M0,
    "MY":   pya.Trans.M90,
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
        count = max(1, (stop - start + space) // (size + space))
        offset = (stop - start - (count * size + (count - 1) * space)) // 2
        offset -= offset % self.templates["grid"]
        return [start + offset + index * (size + space) for index in range(count)]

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
        for entry in self.placement["labels"]:
            self.label(entry)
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
