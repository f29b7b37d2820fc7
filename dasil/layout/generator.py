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

PORTS = ("vdd", "vss", "ntank_p", "ntank_n", "ptank_p", "ptank_n", "vwell", "ibias_p", "ibias_n")
PAIRS = (("M1", "M2"), ("M3", "M4"), ("C1", "C2"))
MIRRORED = {"R0": "MY", "MX": "R180", "MY": "R0", "R180": "MX"}
RECORDS = "design/sized"


class Generator:
    def __init__(self, block, tech):
        self.block = block
        self.tech = tech
        self.place_grid = tech.grids["place"]
        self.design = Design(name=block, libname=tech.data["libname"])
        self.devices = {}
        self.rings = []
        self.labels = []
        self.stacks = []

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
        # The right device takes the mirrored transform of the left one and
        # is moved onto the mirror image of its box.
        transform = MIRRORED[self.devices[left].transform]
        self.place(right, [0, 0], transform)
        left_box, right_box = self.box(self.devices[left]), self.box(self.devices[right])
        self.move(right, [-left_box[1][0] - right_box[0][0], left_box[0][1] - right_box[0][1]])
        return self.devices[right]

    def centre_on_axis(self, name, anchor=None):
        instance = self.devices[name]
        reference = self.box(instance.pins[anchor]) if anchor else self.box(instance)
        self.move(name, [-(reference[0][0] + reference[1][0]) // 2, 0])

    # ------------------------------------------------------------ routing
    def route(self, grid, points, via_tag=None):
        return self.design.route(grid=self.tech.grids[grid], mn=[np.asarray(point) for point in points],
                                 via_tag=via_tag)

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
                 "devices": list(names), "inner": (np.array([low, high]) * self.tech.pitch).astype(int).tolist()}
        self.rings.append(entry)
        width = self.tech.ring_width
        return np.array([low - width, high + width]), np.array([low - width // 2, high + width // 2])

    def well_margin(self):
        return self.tech.steps(self.tech.data["taps"]["ntap"].get("NWell", 0))

    # ------------------------------------------------------------ stacks
    def stack(self, low, high, box, cuts=True):
        xy = np.sort(np.asarray(box), axis=0)
        if (xy[1] <= xy[0]).any():
            raise RuntimeError(f"empty {low}-{high} stack at {xy.tolist()}")
        self.stacks.append({"low": low, "high": high, "cuts": cuts,
                            "xy": (xy * self.tech.pitch).astype(int).tolist()})

    def shrink(self, box, toward, amount):
        # Pull back the edge of a bus that faces the other bus of its
        # device, keeping wide Metal5 on different nets far enough apart.
        box = np.array(box)
        if toward > 0:
            box[1][1] -= amount
        else:
            box[0][1] += amount
        return box

    # ------------------------------------------------------------ pairs
    def cross(self, left, right, track, track_x, space):
        # Each drain joins a crossing track in the gap of the pair and reaches
        # the far gate along the gate row. One net runs the row on Metal4 and
        # the other on Metal2, so the two links have the same length and shape
        # and cross only where the layers differ. Below the row each track is
        # a full Metal2 to Metal4 stack that stops one space short of the
        # other net's link layer. A link ends on a joint that stacks its whole
        # gate bar from Metal2 to Metal4. The gate's series resistance costs
        # the PMOS tank more swing and span than the bar's few femtofarads,
        # and a joint at the inner end alone left the two gates 13% apart.
        for drain_side, gate_side, sign, link in ((left, right, -1, "Metal4"), (right, left, 1, "Metal2")):
            drain = self.box(self.pin(drain_side, "D"))
            gate = self.box(self.pin(gate_side, "G"))
            low, high = sign * track_x - track // 2, sign * track_x + track // 2
            joint = gate[1][0] - gate[0][0]
            if sign < 0:
                self.stack("Metal2", "Metal4", [[drain[1][0], drain[0][1]], [high, drain[1][1]]], cuts=False)
                end = gate[0][0] + joint
                row = [[low, gate[0][1]], [end, gate[1][1]]]
                joint_box = [[gate[0][0], gate[0][1]], [end, gate[1][1]]]
            else:
                self.stack("Metal2", "Metal4", [[low, drain[0][1]], [drain[0][0], drain[1][1]]], cuts=False)
                end = gate[1][0] - joint
                row = [[end, gate[0][1]], [high, gate[1][1]]]
                joint_box = [[end, gate[0][1]], [gate[1][0], gate[1][1]]]
            upward = gate[0][1] > drain[0][1]
            far = drain[0][1] if upward else drain[1][1]
            near = gate[0][1] if upward else gate[1][1]
            stop = near - space if upward else near + space
            turn = ("Metal3", "Metal4") if link == "Metal4" else ("Metal2", "Metal3")
            self.stack("Metal2", "Metal4", [[low, far], [high, stop]])
            self.stack(*turn, [[low, stop], [high, near]], cuts=False)
            self.stack(*turn, [[low, gate[0][1]], [high, gate[1][1]]])
            self.stack(link, link, row)
            self.stack("Metal2", "Metal4", joint_box)

    def bus(self, name, pin):
        box = self.box(self.pin(name, pin))
        self.stack("Metal2", "Metal4", box)
        return box

    def lift(self, name, pin, amount):
        box = self.box(self.pin(name, pin))
        other = self.box(self.pin(name, "S" if pin == "D" else "D"))
        toward = 1 if other[0][1] > box[0][1] else -1
        self.stack("Metal4", "Metal5", self.shrink(box, toward, amount))
        return box

    def source_to_ring(self, name, ring_centre, sides=(0, 1)):
        source = self.box(self.pin(name, "S"))
        for side in sides:
            ends = sorted([source[side][0], ring_centre[side][0]])
            self.stack("Metal2", "Metal2", [[ends[0], source[0][1]], [ends[1], source[1][1]]])

    # ------------------------------------------------------------ mirrors
    def stack_above(self, name, below, gap, transform):
        # Place a device centred on the axis, its box one gap above another
        self.place(name, [0, 0], transform)
        bottom = self.box(self.devices[below])[1][1] + gap
        self.move(name, [0, bottom - self.box(self.devices[name])[0][1]])
        self.centre_on_axis(name)

    def stack_below(self, name, above, gap, transform):
        self.place(name, [0, 0], transform)
        top = self.box(self.devices[above])[0][1] - gap
        self.move(name, [0, top - self.box(self.devices[name])[1][1]])
        self.centre_on_axis(name)

    def join_gates(self, first, second):
        # The gate bars of a mirror face each other across the gap
        first_gate, second_gate = self.box(self.pin(first, "G")), self.box(self.pin(second, "G"))
        lower, upper = sorted((first_gate, second_gate), key=lambda box: box[0][1])
        low_x, high_x = max(lower[0][0], upper[0][0]), min(lower[1][0], upper[1][0])
        if high_x <= low_x:
            raise RuntimeError(f"gate bars of {first} and {second} do not overlap")
        self.stack("Metal2", "Metal2", [[low_x, lower[1][1]], [high_x, upper[0][1]]])

    def diode(self, name, reach):
        # The drain reaches the gate bar on Metal3, over the source bus,
        # landing on each with Via2 within reach of the gate's middle.
        drain, gate = self.box(self.pin(name, "D")), self.box(self.pin(name, "G"))
        middle = (gate[0][0] + gate[1][0]) // 2
        lands = []
        for bus in (drain, gate):
            low_x, high_x = max(bus[0][0], middle - reach), min(bus[1][0], middle + reach)
            if high_x <= low_x:
                raise RuntimeError(f"{name}: the drain bus lies out of reach of the gate")
            lands.append([[low_x, bus[0][1]], [high_x, bus[1][1]]])
            self.stack("Metal2", "Metal3", lands[-1])
        low_x = min(land[0][0] for land in lands)
        high_x = max(land[1][0] for land in lands)
        low_y = min(drain[0][1], gate[0][1])
        high_y = max(drain[1][1], gate[1][1])
        self.stack("Metal3", "Metal3", [[low_x, low_y], [high_x, high_y]])

    def source_drop(self, name, pad, track):
        # Span of the inner end of an NMOS source bus that rises to Metal5.
        # The span is kept one space clear of the drain pad where the two
        # share a height.
        wide_space = self.tech.steps(self.tech.rule("Mn_e"))
        source = self.box(self.pin(name, "S"))
        clear = pad[0][1] < source[1][1] + wide_space
        if source[0][0] < 0:
            low_x, high_x = max(source[1][0] - 2 * track, source[0][0]), source[1][0]
            if clear:
                low_x = max(low_x, pad[1][0] + wide_space)
        else:
            low_x, high_x = source[0][0], min(source[0][0] + 2 * track, source[1][0])
            if clear:
                high_x = min(high_x, pad[0][0] - wide_space)
        return low_x, high_x

    def join_rings(self, first, second, width):
        # A Metal2 bar on the axis ties two rings of the same net
        lower, upper = sorted((np.asarray(first), np.asarray(second)), key=lambda box: box[0][1])
        half = width // 2
        self.stack("Metal2", "Metal2", [[-half, lower[1][1] - width], [half, upper[0][1] + width]])

    # ------------------------------------------------------------ build
    def build(self):
        tech = self.tech
        tank = tech.steps(tech.wire("tank"))
        top = tech.steps(tech.wire("top"))
        space = tech.steps(tech.rule("Mn_f"))
        track = tech.steps(tech.wire("gate"))
        track_x = (track + space + 1) // 2
        edge = track_x + track // 2 + space
        shrink = tech.steps(tech.rule("Mn_f") // 2)

        # NMOS pair, drains facing the capacitors
        self.place("M1", [0, 0])
        self.move("M1", [-edge - self.box(self.devices["M1"])[1][0], 0])
        self.mirror("M1", "M2")
        nmos_outer, _ = self.ring("ptap", "vss", ("M1", "M2"))

        # NMOS mirror below the pair in its own ring, tail drain facing up
        gap = tech.ring_clearance
        sink_top = nmos_outer[0][1] - gap - tech.ring_width - tech.ring_clearance
        self.place("M7", [0, 0])
        self.move("M7", [0, sink_top - self.box(self.devices["M7"])[1][1]])
        self.centre_on_axis("M7")
        self.stack_below("M8", "M7", gap, "MX")
        sink_outer, sink_centre = self.ring("ptap", "vss", ("M7", "M8"))

        # capacitors
        cap_bottom = nmos_outer[1][1] + tech.ring_clearance
        has_c3 = self.has("tpl_C3")
        nmos_drain = self.box(self.pin("M1", "D"))
        land_x = -nmos_drain[0][0] + (top + 1) // 2
        if has_c3:
            self.place("C3", [0, cap_bottom])
            self.centre_on_axis("C3", "MIM")
            c3_plus = self.box(self.pin("C3", "PLUS"))
            c3_minus = self.box(self.pin("C3", "MINUS"))
            land_x = max(land_x, c3_plus[1][0] + tech.steps(tech.rule("TM1_b")) + (top + 1) // 2)
        self.place("C2", [0, cap_bottom], "MY")
        inset = self.box(self.devices["C2"])[1][0] - self.box(self.pin("C2", "PLUS"))[1][0]
        c2_left = land_x + (top + 1) // 2 + max(tech.steps(tech.rule("Mn_f")),
                                                 tech.steps(tech.rule("TM1_b")) - inset)
        self.move("C2", [c2_left - self.box(self.devices["C2"])[0][0], 0])
        origin = self.devices["C2"].xy // tech.pitch
        self.place("C1", [-origin[0], origin[1]])
        c1_plus, c2_plus = self.box(self.pin("C1", "PLUS")), self.box(self.pin("C2", "PLUS"))
        strap_y = (c3_plus[0][1] + c3_plus[1][1]) // 2 if has_c3 else c1_plus[0][1] + top

        # PMOS pair above the capacitors, drains facing down
        cap_top = max(self.box(self.devices[name])[1][1] for name in ("C1", "C2"))
        pmos_bottom = cap_top + tech.tank_pitch + tech.ring_width + tech.ring_clearance + self.well_margin()
        self.place("M3", [0, 0], "MX")
        box = self.box(self.devices["M3"])
        self.move("M3", [-edge - box[1][0], pmos_bottom - box[0][1]])
        self.mirror("M3", "M4")
        pmos_outer, _ = self.ring("ntap", "vwell", ("M3", "M4"), well=True)

        # tail on the axis in its own well, drain facing down
        tail_bottom = (pmos_outer[1][1] + 2 * self.well_margin() + tech.well_space
                       + tech.ring_width + tech.ring_clearance)
        self.place("M5", [0, 0], "MX")
        self.move("M5", [0, tail_bottom - self.box(self.devices["M5"])[0][1]])
        self.centre_on_axis("M5")
        self.stack_above("M6", "M5", gap, "R0")
        _, tail_centre = self.ring("ntap", "vdd", ("M5", "M6"), well=True)

        # cross-coupling of both pairs
        for left, right in (("M1", "M2"), ("M3", "M4")):
            self.bus(left, "D")
            self.bus(right, "D")
            self.cross(left, right, track, track_x, space)

        # NMOS drains up to TopMetal1 beside the pair
        # The pad is held one space above the gate row. Short fingers put the
        # drain low, and a pad centred on it would reach the other drain's joint.
        # A single source strip can lie wholly under the pad, which is then
        # raised one space above the source bus to leave room for its drop.
        half = (top + 1) // 2
        least_drop = tech.steps(tech.rule("Vn_a") + 2 * tech.rule("Mn_c1"))
        wide_space = tech.steps(tech.rule("Mn_e"))
        pads = []
        for name, sign, net in (("M1", -1, "ntank_p"), ("M2", 1, "ntank_n")):
            drain = self.box(self.pin(name, "D"))
            gate = self.box(self.pin(name, "G"))
            middle = max((drain[0][1] + drain[1][1]) // 2, gate[1][1] + space + half)
            pad = [[sign * land_x - half, middle - half], [sign * land_x + half, middle + half]]
            low_x, high_x = self.source_drop(name, pad, track)
            if high_x - low_x < least_drop:
                middle = self.box(self.pin(name, "S"))[1][1] + wide_space + half
                pad = [[sign * land_x - half, middle - half], [sign * land_x + half, middle + half]]
            near = drain[0][0] if sign < 0 else drain[1][0]
            self.stack("Metal3", "Metal4", [[sign * land_x, drain[0][1]], [near, drain[1][1]]], cuts=False)
            # The pad grows outward over the ring, where no other metal lies,
            # so that its cut arrays no longer limit the drain's resistance.
            grown = np.array(pad)
            grown[0 if sign < 0 else 1][0] += sign * top
            pad = grown.tolist()
            self.stack("Metal3", "TopMetal1", pad)
            pads.append(pad)
            self.stack("TopMetal1", "TopMetal1", [[sign * land_x - half, middle], [sign * land_x + half, strap_y]])
            self.label(net, "TopMetal1", [sign * land_x, strap_y], top // 2)

        # TopMetal1 straps to the plates
        self.route("strap", [[c1_plus[1][0] - top, strap_y], [-land_x, strap_y]])
        self.route("strap", [[land_x, strap_y], [c2_plus[0][0] + top, strap_y]])
        if has_c3:
            # A plate narrower than the strap stops it short of the other
            # net's TopMetal1, which lies one TM1_b space past the plate
            self.route("strap", [[-land_x, strap_y], [min(c3_plus[0][0] + top, c3_plus[1][0] - top // 2), strap_y]])
            minus_x = (c3_minus[0][0] + c3_minus[1][0]) // 2
            self.route("top", [[minus_x, strap_y], [land_x, strap_y]], via_tag=[False, True])

        # PMOS drains straight down to the bottom plates
        # A small PMOS pair leaves its drain bus beside the plate rather than
        # over it. The drop is then widened sideways over a tank width of plate.
        for name, cap, net, sign in (("M3", "C1", "ptank_p", -1), ("M4", "C2", "ptank_n", 1)):
            drain = self.lift(name, "D", shrink)
            plate = self.box(self.pin(cap, "MINUS"))
            low_x, high_x = max(drain[0][0], plate[0][0]), min(drain[1][0], plate[1][0])
            if high_x - low_x < tank and sign < 0:
                low_x, high_x = min(plate[1][0] - tank, drain[0][0]), drain[1][0]
            elif high_x - low_x < tank:
                low_x, high_x = drain[0][0], max(plate[0][0] + tank, drain[1][0])
            self.stack("Metal5", "Metal5", [[low_x, plate[1][1] - tank], [high_x, drain[1][1] - shrink]])
            self.label(net, "Metal5", [(low_x + high_x) // 2, (plate[1][1] + drain[0][1]) // 2], tank // 2)

        # Tail source: the source buses of M3 and M4 stay on Metal2 along the
        # pair and rise to Metal5 only at their inner ends, where a Metal5
        # plate joins them to the tail drain. A plate over the whole pair
        # would lie over the gate bars, and stacked source buses would run
        # beside the drain buses, and both add tank capacitance to psrc.
        inner = []
        for name in ("M3", "M4"):
            source = self.box(self.pin(name, "S"))
            if source[0][0] < 0:
                end = [[max(source[1][0] - 2 * track, source[0][0]), source[0][1]], [source[1][0], source[1][1]]]
            else:
                end = [[source[0][0], source[0][1]], [min(source[0][0] + 2 * track, source[1][0]), source[1][1]]]
            drain = self.box(self.pin(name, "D"))
            toward = 1 if drain[0][1] > source[0][1] else -1
            self.stack("Metal2", "Metal4", end)
            self.stack("Metal4", "Metal5", self.shrink(end, toward, shrink))
            inner.append(end)
        # The tail's source stays on Metal2, so its drain rises whole. Short
        # tail fingers leave no room for Via4 in a pulled-back bus.
        self.bus("M5", "D")
        tail_drain = self.lift("M5", "D", 0)
        self.stack("Metal5", "Metal5", [[inner[0][0][0], inner[0][0][1] + shrink],
                                        [inner[1][1][0], tail_drain[1][1]]])

        # NMOS pair sources down to the tail drain on Metal5
        # Each source bus rises to Metal5 at its inner end, and the drop runs
        # over the gate bar, whose joint holds Metal2 to Metal4.
        sink_drain = self.box(self.pin("M7", "D"))
        self.stack("Metal2", "Metal5", sink_drain)
        drops = []
        for name, pad in zip(("M1", "M2"), pads):
            source = self.box(self.pin(name, "S"))
            low_x, high_x = self.source_drop(name, pad, track)
            self.stack("Metal2", "Metal5", [[low_x, source[0][1]], [high_x, source[1][1]]])
            self.stack("Metal5", "Metal5", [[low_x, sink_drain[0][1]], [high_x, source[1][1]]])
            drops.append((low_x, high_x))
        # Metal5 bridge between the two source drops under the pair, so the
        # source-to-source path of the differential current stays short
        source = self.box(self.pin("M1", "S"))
        self.stack("Metal5", "Metal5", [[drops[0][0], source[0][1]], [drops[1][1], source[1][1]]])
        self.stack("Metal5", "Metal5", [[min(drops[0][0], sink_drain[0][0]), sink_drain[0][1]],
                                        [max(drops[1][1], sink_drain[1][0]), sink_drain[1][1]]])

        # mirror gates, diodes and supplies
        reach = track // 2
        for tail, reference, centre in (("M5", "M6", tail_centre), ("M7", "M8", sink_centre)):
            self.join_gates(tail, reference)
            self.diode(reference, reach)
            self.source_to_ring(tail, centre)
            self.source_to_ring(reference, centre)
        self.join_rings(nmos_outer, sink_outer, tech.ring_width)

        # bias and ring labels
        thin = tech.steps(tech.wire("thin")) // 2
        self.label("ibias_p", "Metal2", self.centre(self.pin("M6", "G")), thin)
        self.label("ibias_n", "Metal2", self.centre(self.pin("M8", "G")), thin)
        labelled = set()
        for entry in self.rings:
            if entry["net"] in labelled:
                continue
            labelled.add(entry["net"])
            inner = np.asarray(entry["inner"]) // tech.pitch
            point = [inner[0][0] - tech.ring_width // 2, (inner[0][1] + inner[1][1]) // 2]
            self.label(entry["net"], "Metal1", point, tech.ring_width // 2)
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
            "stacks":    self.stacks,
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


def generate(block, templates=technology.TEMPLATES, out=None, family_path=None):
    family_path = family_path or f"{RECORDS}/{block}.toml"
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
    parser.add_argument("--family", default=None, help="sized record (default design/sized/BLOCK.toml)")
    arguments = parser.parse_args()
    generator = generate(arguments.block, arguments.templates, arguments.out, arguments.family)
    print(f"{arguments.block}: {len(generator.devices)} devices, {len(generator.design.rects)} wires")


if __name__ == "__main__":
    main()
