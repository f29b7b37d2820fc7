# ------------------------------------------------------------------------
# checks.py
# Own layout checks of a built VCO core
# ------------------------------------------------------------------------
import json
import math
import os
import re
import sys
from pathlib import Path

# KLayout's own interpreter has pya, and the tests import the klayout package
try:
    import pya
except ImportError:
    import klayout.db as pya

RULE_FILE  = Path("tech") / "drc" / "rule_decks" / "sg13g2_tech_default.json"
LAYER_FILE = Path("tech") / "sg13g2.lyp"

# ---------------------------------------------------------------- rings
# device kind: tap of its ring, and the nets that ring may sit on
RINGS = {
    "nmos": ("p+", ("vss",)),
    "pmos": ("n+", ("vwell", "vdd")),
}

# conductors from a tap to the port labels, in order
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LABEL_PURPOSES = ("pin", "label", "text")

# ---------------------------------------------------------------- symmetry
SYMMETRIC = ("Activ", "GatPoly", "pSD", "nSD", "NWell", "ThickGateOx", "Cont", "Metal1", "Via1", "Metal2",
             "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim",
             "TopVia2", "TopMetal2")

# The drains of a cross-coupled pair reach the far gates on Metal2 and on
# Metal4, so inside the box of the pair these two layers and their vias
# trade places across the axis. Both and either of each pair are compared.
CROSSINGS = (("M1", "M2"), ("M3", "M4"))
EXCHANGED = (("Metal2", "Metal4"), ("Via2", "Via3"))

# C3 lies on the axis with its top plate on one tank net and its bottom
# plate on the other, so its two joints cannot mirror each other. Between
# C1 and C2, in the rows of C3, its plate layers are not compared.
PLATE            = "C3"
PLATE_NEIGHBOURS = ("C1", "C2")
PLATE_UNCOMPARED = ("Metal5", "TopVia1", "TopMetal1")

# ---------------------------------------------------------------- wide metal
# rule, layers, and the rule keys of width, run and space
WIDE_RULES = (
    ("M1.e",   ("Metal1",),                              "M1_e_w",   "M1_e_cr",   "M1_e"),
    ("M1.f",   ("Metal1",),                              "M1_f_w",   "M1_f_cr",   "M1_f"),
    ("Mn.e",   ("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_e_w",   "Mn_e_cr",   "Mn_e"),
    ("Mn.f",   ("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_f_w",   "Mn_f_cr",   "Mn_f"),
    ("TM2.bR", ("TopMetal2",),                           "TM2_bR_w", "TM2_bR_cr", "TM2_bR"),
)

# The least space is searched up to twice the rule, to print a margin.
SEARCH = 2

# Polygon standing in for a circle in the LU.b distance. At 20 um it lies
# within 1 nm of the circle, vertices rounded to the database unit included.
CIRCLE_POINTS = 512


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- kit data
def kit_folder():
    path = os.environ.get("KLAYOUT_PATH", "").split(":")[0]
    if not path and os.environ.get("PDK_ROOT"):
        path = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    if not path or not Path(path).is_dir():
        raise CheckError("the kit's klayout folder is not found: set KLAYOUT_PATH or PDK_ROOT")
    return Path(path)


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no rule file at {path}")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise CheckError(f"cannot read the rules in {path}: {error}") from None


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layer file at {path}")
    pairs = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", path.read_text())
    if not pairs:
        raise CheckError(f"no layers in {path}")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def read_gds(path, block):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as a layout: {error}") from None
    top = layout.cell(block)
    if top is None:
        names = sorted(cell.name for cell in layout.top_cells())
        raise CheckError(f"{path} has no cell {block} (top cells: {', '.join(names) or 'none'})")
    return layout, top


# ---------------------------------------------------------------- connectivity
def connectivity(layout, top, layer_map):
    """Nets of a flat top cell, from the taps through Cont and every metal and via.

    TopVia1 over MIM reaches the top plate only, never Metal5."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("Activ", "pSD", "NWell", "GatPoly", "MIM") + CONDUCTORS:
        key = f"{name}.drawing"
        if key not in layer_map:
            raise CheckError(f"the kit's layer file holds no {key}")
        layers[name] = l2n.make_layer(layout.layer(*layer_map[key]), name)
    layers["tap"] = (((layers["Activ"] & layers["pSD"]) - layers["NWell"])
                     + ((layers["Activ"] - layers["pSD"]) & layers["NWell"])) - layers["GatPoly"]
    plate_cuts = layers["TopVia1"] & layers["MIM"]
    plain_cuts = layers["TopVia1"] - layers["MIM"]
    l2n.register(layers["tap"], "tap")
    l2n.register(plate_cuts, "plate_cuts")
    l2n.register(plain_cuts, "plain_cuts")
    chain = [layers["tap"]] + [plain_cuts if name == "TopVia1" else layers[name] for name in CONDUCTORS]
    for region in chain + [plate_cuts, layers["MIM"]]:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["MIM"], plate_cuts)
    l2n.connect(plate_cuts, layers["TopMetal1"])
    l2n.extract_netlist()
    return l2n, layers


# ---------------------------------------------------------------- results
class Result:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.notes = []
        self.figures = {}

    @property
    def passed(self):
        return not self.failures

    def as_dict(self):
        return {"passed": self.passed, "figures": self.figures, "failures": self.failures, "notes": self.notes}


def microns(value):
    return f"{value / 1000:.3f}"


def place(box):
    return f"({microns(box.left)}, {microns(box.bottom)}; {microns(box.right)}, {microns(box.top)}) um"


# ---------------------------------------------------------------- checks
class LayoutChecks:
    def __init__(self, layout, top, rules, layers):
        self.layout = layout
        self.top = top
        self.rules = rules
        self.layers = layers
        self.grid = self.nm("grid")
        self.regions = {}

        # Instances name the devices in messages and place the crossing windows
        self.instances = {}
        for instance in top.each_inst():
            name = instance.cell.name
            self.instances[name[4:] if name.startswith("tpl_") else name] = instance.bbox()

        # Labels are read from the top cell before the subcells are flattened
        # into it, because the kit's PCells carry texts of their own.
        self.labels = []
        for name in CONDUCTORS:
            for purpose in LABEL_PURPOSES:
                key = f"{name}.{purpose}"
                index = self.index(key) if key in layers else None
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        self.labels.append((shape.text.string, name, shape.text.trans.disp))
        top.flatten(-1, True)

    def nm(self, key):
        if key not in self.rules:
            raise CheckError(f"the kit's rules hold no {key}")
        return int(round(self.rules[key] * 1000))

    def index(self, key):
        if key not in self.layers:
            raise CheckError(f"the kit's layer file holds no {key}")
        layer, datatype = self.layers[key]
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        if name not in self.regions:
            index = self.index(f"{name}.drawing")
            region = pya.Region() if index is None else pya.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def owner(self, box):
        for name, instance in self.instances.items():
            if instance.contains(box.center()):
                return name
        return None

    # ------------------------------------------------------------ devices
    def devices(self):
        activ, nwell, psd = self.region("Activ"), self.region("NWell"), self.region("pSD")
        gates = self.region("GatPoly") & activ
        found = []
        for polygon in activ.interacting(gates).each():
            piece = pya.Region(polygon)
            in_well = not piece.inside(nwell).is_empty()
            p_plus = not piece.interacting(psd).is_empty()
            kind = "pmos" if in_well and p_plus else "nmos" if not in_well and not p_plus else None
            box = polygon.bbox()
            name = self.owner(box) or f"{kind or 'device'} at {place(box)}"
            found.append({"name": name, "kind": kind, "polygon": polygon})
        return found

    def taps(self):
        activ, nwell, psd = self.region("Activ"), self.region("NWell"), self.region("pSD")
        gates = self.region("GatPoly")
        return {"p+": ((activ & psd) - nwell) - gates, "n+": ((activ - psd) & nwell) - gates}

    def nets(self):
        # Port labels on the net of each tap polygon
        l2n, layers = connectivity(self.layout, self.top, self.layers)
        named = {}
        for text, layer, point in self.labels:
            net = l2n.probe_net(layers[layer], pya.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu))
            if net is not None:
                named.setdefault(net.cluster_id, set()).add(text)

        def labels_of(polygon):
            inside = pya.Region(polygon).sized(-1)
            if inside.is_empty():
                return set()
            point = next(inside.each()).point_hull(0)
            net = l2n.probe_net(layers["tap"], pya.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu))
            return set() if net is None else named.get(net.cluster_id, set())

        return labels_of

    # ------------------------------------------------------------ rings
    def rings(self):
        result = Result("rings")
        devices = self.devices()
        taps = self.taps()
        nwell = self.region("NWell")
        labels_of = self.nets()
        if not devices:
            result.failures.append("no transistor found (no GatPoly over Activ)")
            return result

        # closed rings: tap polygons with a hole, by tap kind
        closed = {kind: [(polygon, pya.Polygon(list(polygon.each_point_hole(hole))))
                         for polygon in region.each() for hole in range(polygon.holes())]
                  for kind, region in taps.items()}
        diffusion = [(polygon, pya.Polygon(list(polygon.each_point_hole(hole))))
                     for polygon in self.region("Activ").each() for hole in range(polygon.holes())]

        ring_of = {}
        for device in devices:
            name, kind = device["name"], device["kind"]
            if kind is None:
                result.failures.append(f"{name} is neither an NMOS outside a well nor a PMOS inside one")
                continue
            tap, nets = RINGS[kind]
            piece = pya.Region(device["polygon"])
            around = [(ring, hole) for ring, hole in closed[tap]
                      if (piece - pya.Region(hole)).is_empty()]
            if not around:
                wrong = any((piece - pya.Region(hole)).is_empty() for _, hole in diffusion)
                extra = f" (the diffusion ring around it is no {tap} tap)" if wrong else ""
                result.failures.append(f"{name} ({kind}): no closed {tap} ring encloses it{extra}")
                continue
            ring, hole = min(around, key=lambda entry: entry[1].area())
            found = labels_of(ring)
            where = f"{tap} ring {place(ring.bbox())}"
            if len(found) != 1:
                text = ", ".join(sorted(found)) if found else "no port"
                result.failures.append(f"{name} ({kind}): its {where} is on {text}, not on one of {', '.join(nets)}")
                continue
            (net,) = found
            if net not in nets:
                result.failures.append(f"{name} ({kind}): its {where} is on {net}, not on one of {', '.join(nets)}")
                continue
            if kind == "pmos":
                wells = [well for well in nwell.each() if (piece - pya.Region(well)).is_empty()]
                if not wells or not (pya.Region(ring) - pya.Region(wells[0])).is_empty():
                    result.failures.append(f"{name} ({kind}): its {where} does not lie in the device's own well")
                    continue
            ring_of[name] = (hole.bbox(), net, tap)
            result.figures[name] = f"{tap} ring on {net}"

        # the two devices of a mirror pair share one ring
        mirror = pya.Trans(pya.Trans.M90, 0, 0)
        by_polygon = {str(device["polygon"]): device["name"] for device in devices}
        for device in devices:
            image = str(device["polygon"].transformed(mirror))
            partner = by_polygon.get(image)
            name = device["name"]
            if partner is None or partner == name or name not in ring_of or partner not in ring_of:
                continue
            if ring_of[name][0] != ring_of[partner][0]:
                result.failures.append(f"{name} and its mirror {partner} lie in different rings")
        return result

    # ------------------------------------------------------------ symmetry
    def windows(self):
        mirror = pya.Trans(pya.Trans.M90, 0, 0)
        found = []
        for left, right in CROSSINGS:
            if left in self.instances and right in self.instances:
                box = pya.Region(self.instances[left] + self.instances[right])
                found.append({"name": f"crossing of {left} and {right}", "region": box + box.transformed(mirror),
                              "exchanged": EXCHANGED, "uncompared": ()})
        if PLATE in self.instances:
            plate = self.instances[PLATE]
            left, right = PLATE_NEIGHBOURS
            if left in self.instances and right in self.instances:
                low, high = self.instances[left].right, self.instances[right].left
            else:
                full = self.top.bbox()
                low, high = full.left, full.right
            reach = max(abs(low), abs(high))
            rows = pya.Region(pya.Box(-reach, plate.bottom, reach, plate.top))
            found.append({"name": f"rows of {PLATE}", "region": rows, "exchanged": (),
                          "uncompared": PLATE_UNCOMPARED})
        return found

    def symmetry(self):
        result = Result("symmetry")
        mirror = pya.Trans(pya.Trans.M90, 0, 0)
        # A difference narrower than one grid step is dropped; one a step
        # wide keeps a sliver after this shrink.
        shrink = (self.grid - 1) // 2
        windows = self.windows()

        def differs(label, region):
            deviation = region ^ region.transformed(mirror)
            if not deviation.sized(-shrink).is_empty():
                result.failures.append(f"{label} differs from its mirror image over "
                                       f"{deviation.area() * 1e-6:.4f} um2 within {place(deviation.bbox())}")

        compared = 0
        for name in SYMMETRIC:
            region = self.region(name)
            if region.is_empty():
                continue
            compared += 1
            for window in windows:
                layers = [layer for pair in window["exchanged"] for layer in pair]
                if name in layers or name in window["uncompared"]:
                    region = region - window["region"]
            differs(name, region)

        for window in windows:
            for first, second in window["exchanged"]:
                one, other = self.region(first) & window["region"], self.region(second) & window["region"]
                differs(f"{first} and {second} together in the {window['name']}", one & other)
                differs(f"{first} or {second} alone in the {window['name']}", one ^ other)
            if window["uncompared"]:
                result.notes.append(f"{', '.join(window['uncompared'])} not compared in the {window['name']} "
                                    f"{place(window['region'].bbox())}")
            if window["exchanged"]:
                result.notes.append(f"{' and '.join(' with '.join(pair) for pair in window['exchanged'])} "
                                    f"exchanged in the {window['name']} {place(window['region'].bbox())}")
        result.figures["layers"] = compared
        result.figures["windows"] = [window["name"] for window in windows]
        if not compared:
            result.failures.append("no drawn layer to compare")
        return result

    # ------------------------------------------------------------ LU.b
    def circle(self, radius):
        return pya.Polygon([pya.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                      round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                            for step in range(CIRCLE_POINTS)])

    def latchup(self):
        result = Result("LU.b")
        limit = self.nm("LU_b")
        activ, nwell, psd = self.region("Activ"), self.region("NWell"), self.region("pSD")
        n_plus = (activ - psd) - nwell
        ties = ((activ & psd) - nwell).interacting(self.region("Cont"))
        if n_plus.is_empty():
            result.notes.append("no N+ area outside a well")
            return result
        if ties.is_empty():
            result.failures.append("N+ areas outside a well and no substrate tie")
            return result

        # Each tie is cut into boxes, and a box grown by a circle is the box
        # stretched each way plus a circle at each corner.
        pieces = [piece for polygon in ties.each() for piece in polygon.decompose_trapezoids()]

        def grown(radius):
            area = pya.Region()
            circle = self.circle(radius)
            for piece in pieces:
                if not piece.is_box():
                    area += pya.Region(piece).minkowski_sum(circle)
                    continue
                box = piece.bbox()
                area.insert(box.enlarged(radius, 0))
                area.insert(box.enlarged(0, radius))
                for x, y in ((box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)):
                    area.insert(circle.moved(x, y))
            return area

        def reaches(radius):
            return (n_plus - grown(radius)).is_empty()

        far = n_plus - grown(limit)
        if not far.is_empty():
            result.failures.append(f"N+ area farther than {microns(limit)} um from a substrate tie "
                                   f"within {place(far.bbox())}")

        # worst distance to the nearest tie, to one database unit
        low, high = 0, SEARCH * limit
        if not reaches(high):
            result.figures["worst_um"] = None
            result.notes.append(f"worst distance above {microns(high)} um")
            return result
        while high - low > 1:
            middle = (low + high) // 2
            if reaches(middle):
                high = middle
            else:
                low = middle
        result.figures["worst_um"] = round(high / 1000, 3)
        result.figures["limit_um"] = limit / 1000
        return result

    # ------------------------------------------------------------ wide metal
    def wide_spacing(self):
        results = []
        for rule, layers, width_key, run_key, space_key in WIDE_RULES:
            width, run, space = self.nm(width_key), self.nm(run_key), self.nm(space_key)
            for layer in layers:
                result = Result(f"{layer} {rule}")
                metal = self.region(layer)
                # Opening by half the width keeps the parts strictly wider
                # than it, and their own edges are the wide line's sides.
                wide = metal.sized(-(width // 2)).sized(width // 2)
                sides = (wide.edges() & metal.edges()).merged()
                pairs = sides.separation_check(metal.edges(), SEARCH * space, False, pya.Edges.Projection,
                                               None, run + 1, None)
                spaces = sorted(pair.distance() for pair in pairs.each())
                result.figures["least_um"] = round(spaces[0] / 1000, 3) if spaces else None
                result.figures["limit_um"] = space / 1000

                # Two wide lines give the same space from each side
                found = {}
                for pair in pairs.each():
                    if pair.distance() < space:
                        found[str(pair.bbox())] = pair
                for pair in found.values():
                    result.failures.append(f"{microns(pair.distance())} um beside a line wider than "
                                           f"{microns(width)} um over a run above {microns(run)} um "
                                           f"(at least {microns(space)} um) at {place(pair.bbox())}")
                if wide.is_empty():
                    result.notes.append(f"no line wider than {microns(width)} um")
                results.append(result)
        return results

    def run(self):
        return [self.rings(), self.symmetry(), self.latchup()] + self.wide_spacing()


# ---------------------------------------------------------------- entry
def check(gds, block, kit=None):
    kit = Path(kit) if kit else kit_folder()
    rules = read_rules(kit / RULE_FILE)
    layers = read_layers(kit / LAYER_FILE)
    layout, top = read_gds(gds, block)
    return LayoutChecks(layout, top, rules, layers).run()


def report(results, block, gds):
    return {"block": block, "gds": str(gds), "passed": all(result.passed for result in results),
            "checks": {result.name: result.as_dict() for result in results}}


def summary(result):
    figures = result.figures
    if "least_um" in figures:
        least = "none" if figures["least_um"] is None else f"{figures['least_um']:.3f} um"
        return f"least space {least} searched to {SEARCH * figures['limit_um']:.3f} um (at least {figures['limit_um']:.3f} um)"
    if "worst_um" in figures:
        worst = "above the search" if figures["worst_um"] is None else f"{figures['worst_um']:.3f} um"
        return f"worst distance to a substrate tie {worst} (at most {figures.get('limit_um', 0):.3f} um)"
    if "layers" in figures:
        return f"{figures['layers']} layers compared, windows: {', '.join(figures['windows']) or 'none'}"
    return ", ".join(f"{name} {value}" for name, value in figures.items())


def main(gds, block, out=None):
    try:
        results = check(gds, block)
    except CheckError as error:
        print(f"check-layout {block}: error: {error}")
        print(f"LAYOUT CHECKS FAIL {block}")
        return 1
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        print(f"check-layout {block}: {result.name:<18} {verdict}  {summary(result)}")
        for line in result.failures:
            print(f"    {line}")
        for line in result.notes:
            print(f"    note: {line}")
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(report(results, block, gds), indent=1) + "\n")
    passed = all(result.passed for result in results)
    print(f"LAYOUT CHECKS {'PASS' if passed else 'FAIL'} {block}")
    return 0 if passed else 1


if __name__ == "__main__":
    if "gds" in globals():
        # klayout -zz -r checks.py -rd block=NAME -rd gds=PATH [-rd report=PATH]
        sys.exit(main(gds, block, globals().get("out")))  # noqa: F821
    elif len(sys.argv) >= 3:
        sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None))
    else:
        print("usage: klayout -zz -r checks.py -rd block=NAME -rd gds=PATH [-rd out=REPORT]")
        sys.exit(2)
