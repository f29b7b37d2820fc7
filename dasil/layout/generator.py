# ------------------------------------------------------------------------
# generator.py
# laygo2 placement and routing of the VCO core
# ------------------------------------------------------------------------
import argparse
import json
from pathlib import Path

import numpy as np
import laygo2
from laygo2.object.database import Design

from dasil import family
from dasil.layout import tech as technology

PORTS = ("vdd", "vss", "ntank_p", "ntank_n", "ptank_p", "ptank_n", "vwell", "vbias_p")
PAIRS = (("M1", "M2"), ("M3", "M4"), ("C1", "C2"))
FAMILY = "design/family.toml"


class Generator:
    def __init__(self, block, tech):
        self.block = block
        self.tech = tech
        self.place_grid = tech.grids["place"]
        self.design = Design(name=block, libname=tech.data["libname"])
        self.devices = {}
        self.rings = []
        self.labels = []

    # ------------------------------------------------------------ geometry
    def box(self, obj):
        return np.asarray(self.place_grid.mn.bbox(obj))

    def centre(self, obj):
        return np.asarray(self.place_grid.mn.center(obj))

    def pin(self, name, pin):
        return self.devices[name].pins[pin]

    def has(self, name):
        return name in self.tech.templates.keys()

    # ------------------------------------------------------------ placement
    def place(self, name, mn, transform="R0"):
        template = self.tech.templates[f"tpl_{name}"]
        instance = template.generate(name=name, transform=transform)
        self.design.place(inst=instance, grid=self.place_grid, mn=mn)
        self.devices[name] = instance
        return instance

    def move(self, name, offset):
        instance = self.devices[name]
        instance.xy = instance.xy + np.asarray(offset) * self.tech.pitch

    def mirror(self, left, right):
        # Mirror origin of an MY instance: its box spans [xy - width, xy].
        origin = self.box(self.devices[left])[0]
        return self.place(right, [-origin[0], origin[1]], "MY")

    def centre_on_axis(self, name, anchor=None):
        instance = self.devices[name]
        reference = self.box(instance.pins[anchor]) if anchor else self.box(instance)
        self.move(name, [-(reference[0][0] + reference[1][0]) // 2, 0])

    # ------------------------------------------------------------ routing
    def route(self, grid, points, via_tag=None):
        return self.design.route(grid=self.tech.grids[grid], mn=[np.asarray(point) for point in points],
                                 via_tag=via_tag)

    def via(self, grid, point):
        return self.design.via(grid=self.tech.grids[grid], mn=np.asarray(point))

    def label(self, net, layer, point, size):
        half = size // 2
        low = np.asarray(point) - half
        high = np.asarray(point) + half
        self.labels.append({"net": net, "layer": layer,
                            "xy": (np.array([low, high]) * self.tech.pitch).astype(int).tolist()})

    def ring(self, kind, net, names, well=False):
        boxes = np.array([self.box(self.devices[name]) for name in names])
        low = boxes[:, 0, :].min(axis=0) - self.tech.ring_clearance
        high = boxes[:, 1, :].max(axis=0) + self.tech.ring_clearance
        entry = {"kind": kind, "net": net, "well": well, "width": self.tech.ring_width * self.tech.pitch,
                 "inner": (np.array([low, high]) * self.tech.pitch).astype(int).tolist()}
        self.rings.append(entry)
        width = self.tech.ring_width
        return np.array([low - width, high + width]), np.array([low - width // 2, high + width // 2])

    def well_margin(self):
        return self.tech.steps(self.tech.data["taps"]["ntap"].get("NWell", 0))

    # ------------------------------------------------------------ pairs
    def cross(self, left, right, levels, gate_x):
        # Each drain drops to its own level below the pair and runs across to
        # the other gate, so the two crossings use two Metal4 levels.
        corners = []
        for drain_side, gate_side, level, gate_at in ((left, right, levels[0], gate_x),
                                                     (right, left, levels[1], -gate_x)):
            drain = self.centre(self.pin(drain_side, "D"))
            gate = self.centre(self.pin(gate_side, "G"))
            corner = [drain[0], level]
            self.via("tank23", drain)
            self.route("tank34", [drain, corner, [gate_at, level], [gate_at, gate[1]]],
                       via_tag=[False, True, True, False])
            self.via("tank23", [gate_at, gate[1]])
            self.route("thin23", [gate, [gate_at, gate[1]]])
            corners.append(corner)
        return corners

    def source_to_ring(self, name, ring_centre, sides=(0, 1)):
        source = self.box(self.pin(name, "S"))
        height = (source[0][1] + source[1][1]) // 2
        for side in sides:
            self.route("thin23", [[source[side][0], height], [ring_centre[side][0], height]])

    # ------------------------------------------------------------ build
    def build(self):
        tech = self.tech
        tank = tech.steps(tech.wire("tank"))
        top = tech.steps(tech.wire("top"))
        gate_x = (tech.tank_pitch + 1) // 2
        drain_x = gate_x + tech.tank_pitch

        # NMOS pair
        self.place("M1", [0, 0])
        self.move("M1", [-drain_x - self.centre(self.pin("M1", "D"))[0], 0])
        self.mirror("M1", "M2")
        nmos_outer, nmos_centre = self.ring("ptap", "vss", ("M1", "M2"))
        gate_low = self.box(self.pin("M1", "G"))[0][1]
        nmos_levels = (gate_low - tech.tank_pitch, gate_low - 2 * tech.tank_pitch)

        # capacitors
        cap_bottom = nmos_outer[1][1] + tech.ring_clearance
        has_c3 = self.has("tpl_C3")
        if has_c3:
            self.place("C3", [0, cap_bottom])
            self.centre_on_axis("C3", "MIM")
            c3_plus = self.box(self.pin("C3", "PLUS"))
            c3_minus = self.box(self.pin("C3", "MINUS"))
            land_x = c3_plus[1][0] + tech.steps(tech.rule("TM1_b")) + (top + 1) // 2
        else:
            land_x = drain_x + tank
        self.place("C2", [0, cap_bottom], "MY")
        inset = self.box(self.devices["C2"])[1][0] - self.box(self.pin("C2", "PLUS"))[1][0]
        c2_left = land_x + (top + 1) // 2 + max(tech.steps(tech.rule("Mn_f")),
                                                 tech.steps(tech.rule("TM1_b")) - inset)
        self.move("C2", [c2_left - self.box(self.devices["C2"])[0][0], 0])
        origin = self.devices["C2"].xy // tech.pitch
        self.place("C1", [-origin[0], origin[1]])
        c1_plus, c2_plus = self.box(self.pin("C1", "PLUS")), self.box(self.pin("C2", "PLUS"))
        strap_y = (c3_plus[0][1] + c3_plus[1][1]) // 2 if has_c3 else c1_plus[0][1] + top

        # PMOS pair above the capacitors
        cap_top = max(self.box(self.devices[name])[1][1] for name in ("C1", "C2"))
        pmos_bottom = cap_top + 3 * tech.tank_pitch + tech.ring_width + tech.ring_clearance + self.well_margin()
        self.place("M3", [0, pmos_bottom])
        pmos_gap = gate_x + tech.tank_pitch
        self.move("M3", [-pmos_gap - self.box(self.devices["M3"])[1][0], 0])
        self.mirror("M3", "M4")
        pmos_outer, _ = self.ring("ntap", "vwell", ("M3", "M4"), well=True)
        gate_low = self.box(self.pin("M3", "G"))[0][1]
        pmos_levels = (gate_low - tech.tank_pitch, gate_low - 2 * tech.tank_pitch)

        # tail on the axis in its own well
        tail_bottom = (pmos_outer[1][1] + 2 * self.well_margin() + tech.well_space
                       + tech.ring_width + tech.ring_clearance)
        self.place("M5", [0, 0], "MX")
        self.move("M5", [0, tail_bottom - self.box(self.devices["M5"])[0][1]])
        self.centre_on_axis("M5")
        _, tail_centre = self.ring("ntap", "vdd", ("M5",), well=True)

        # NMOS cross-coupling and tank lines to TopMetal1
        for corner, land, net in zip(self.cross("M1", "M2", nmos_levels, gate_x), (-land_x, land_x),
                                     ("ntank_p", "ntank_n")):
            self.via("tank45", corner)
            self.route("top", [corner, [land, corner[1]], [land, strap_y]], via_tag=[False, True, False])
            self.label(net, "TopMetal1", [land, strap_y], top // 2)
        self.source_to_ring("M1", nmos_centre, (0,))
        self.source_to_ring("M2", nmos_centre, (1,))

        # TopMetal1 straps to the plates
        self.route("strap", [[c1_plus[1][0] - top, strap_y], [-land_x, strap_y]])
        self.route("strap", [[land_x, strap_y], [c2_plus[0][0] + top, strap_y]])
        if has_c3:
            self.route("strap", [[-land_x, strap_y], [c3_plus[0][0] + top, strap_y]])
            minus_x = (c3_minus[0][0] + c3_minus[1][0]) // 2
            self.route("top", [[minus_x, strap_y], [land_x, strap_y]], via_tag=[False, True])

        # PMOS cross-coupling and tank lines to the bottom plates
        for corner, cap, net in zip(self.cross("M3", "M4", pmos_levels, gate_x), ("C1", "C2"),
                                    ("ptank_p", "ptank_n")):
            plate = self.box(self.pin(cap, "MINUS"))
            target = int(np.clip(corner[0], plate[0][0] + tank, plate[1][0] - tank))
            self.via("tank45", corner)
            end = [target, plate[1][1] - tank]
            self.route("tank45", [corner, [target, corner[1]], end] if target != corner[0] else [corner, end])
            self.label(net, "Metal5", [corner[0], (corner[1] + plate[1][1]) // 2], tank // 2)

        # tail source line
        thin = tech.steps(tech.wire("thin"))
        drain = self.centre(self.pin("M5", "D"))
        psrc_y = (self.box(self.devices["M3"])[1][1] + self.box(self.devices["M5"])[0][1]) // 2
        taps = []
        for name, side in (("M3", 0), ("M4", 1)):
            source = self.box(self.pin(name, "S"))
            x = source[side][0] + (thin if side == 0 else -thin)
            point = [x, (source[0][1] + source[1][1]) // 2]
            self.via("thin23", point)
            self.route("thin34", [point, [x, psrc_y]], via_tag=[False, True])
            taps.append([x, psrc_y])
        self.route("thin34", [taps[0], taps[1]])
        self.via("thin23", drain)
        self.route("thin34", [drain, [drain[0], psrc_y]], via_tag=[False, True])

        # tail supply, bias and well labels
        self.source_to_ring("M5", tail_centre)
        gate = self.centre(self.pin("M5", "G"))
        self.label("vbias_p", "Metal2", gate, thin // 2)
        for entry, net in zip(self.rings, ("vss", "vwell", "vdd")):
            inner = np.asarray(entry["inner"]) // tech.pitch
            point = [inner[0][0] - tech.ring_width // 2, (inner[0][1] + inner[1][1]) // 2]
            self.label(net, "Metal1", point, tech.ring_width // 2)
        missing = set(PORTS) - {entry["net"] for entry in self.labels}
        if missing:
            raise RuntimeError(f"ports without a label: {sorted(missing)}")

    # ------------------------------------------------------------ export
    def export(self, path):
        instances, rects = [], []
        for name, obj in self.design.items():
            if isinstance(obj, laygo2.object.physical.Instance):
                instances.append({"name": name, "cellname": obj.cellname, "xy": [int(v) for v in obj.xy],
                                  "transform": obj.transform})
            elif isinstance(obj, laygo2.object.physical.Rect):
                xy = np.sort(np.asarray(obj.xy), axis=0)
                low = xy[0] - [obj.hextension, obj.vextension]
                high = xy[1] + [obj.hextension, obj.vextension]
                rects.append({"layer": obj.layer[0], "xy": [[int(v) for v in low], [int(v) for v in high]]})
        data = {
            "block":     self.block,
            "templates": self.tech.data["gds"],
            "instances": instances,
            "rects":     rects,
            "rings":     self.rings,
            "labels":    self.labels,
            "pairs":     [list(pair) for pair in PAIRS],
            "axis":      0,
        }
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")
        return data


def check_sizes(tech, block):
    # The template step reads the TOML in KLayout's own interpreter, so its
    # sizes are compared here with the project's reader before anything is placed.
    expected = {**block.transistors, **block.capacitors}
    built = {name[len("tpl_"):]: entry for name, entry in tech.data["templates"].items()}
    if set(expected) != set(built):
        raise ValueError(f"templates hold {sorted(built)}, the family holds {sorted(expected)}")
    for name, device in expected.items():
        entry = built[name]
        sizes = [(entry["w_nm"], device.w), (entry["l_nm"], device.l)]
        if any(abs(drawn - value * 1e9) > 0.5 for drawn, value in sizes):
            raise ValueError(f"template of {name} is stale: rebuild the templates")
        if hasattr(device, "ng") and entry["fingers"] != device.ng:
            raise ValueError(f"template of {name} has {entry['fingers']} fingers, the family {device.ng}")


def generate(block, templates=technology.TEMPLATES, out=None, family_path=FAMILY):
    tech = technology.load(templates)
    if tech.data["block"] != block:
        raise ValueError(f"templates in {templates} were built for {tech.data['block']}, not {block}")
    check_sizes(tech, family.block(family_path, block))
    generator = Generator(block, tech)
    generator.build()
    out = Path(out) if out else Path(templates).parent / f"{block}.json"
    generator.export(out)
    return generator


def main():
    parser = argparse.ArgumentParser(prog="dasil.layout.generator")
    parser.add_argument("block")
    parser.add_argument("--templates", default=str(technology.TEMPLATES))
    parser.add_argument("--out", default=None)
    parser.add_argument("--family", default=FAMILY)
    arguments = parser.parse_args()
    generator = generate(arguments.block, arguments.templates, arguments.out, arguments.family)
    print(f"{arguments.block}: {len(generator.devices)} devices, {len(generator.design.rects)} wires")


if __name__ == "__main__":
    main()
