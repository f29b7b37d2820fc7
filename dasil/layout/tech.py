# ------------------------------------------------------------------------
# tech.py
# laygo2 technology of the SG13G2 templates
# ------------------------------------------------------------------------
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

TEMPLATES = Path("build/layout/templates.json")

# ---------------------------------------------------------------- rings and wells
# Ring widths follow NBL.a, so an ntap ring is never narrower than 1 um.
RING_WIDTH     = 1000
RING_CLEARANCE = 1000
TANK_SPACE     = "Mn_f"
WELL_SPACE     = "NW_b1"

# ---------------------------------------------------------------- routing grids
# name: vertical layer, horizontal layer, vertical wire, horizontal wire, via
ROUTING = {
    "top":    ("TopMetal1", "Metal5",    "top",  "tank", "Metal5_TopMetal1_tank"),
    "strap":  ("TopMetal1", "TopMetal1", "top",  "top",  "Metal5_TopMetal1_tank"),
}


@dataclass
class Technology:
    data: dict
    templates: TemplateLibrary
    grids: dict = field(default_factory=dict)

    @property
    def pitch(self):
        return self.data["grid"]

    def rule(self, key):
        return self.data["rules"][key]

    def wire(self, kind):
        return self.data["wires"][kind]

    def steps(self, length):
        return -(-int(length) // self.pitch)

    @property
    def tank_pitch(self):
        return self.steps(self.wire("tank") + self.rule(TANK_SPACE))

    @property
    def ring_width(self):
        return self.steps(RING_WIDTH)

    @property
    def ring_clearance(self):
        return self.steps(RING_CLEARANCE)

    @property
    def well_space(self):
        return self.steps(max(self.rule(WELL_SPACE), RING_CLEARANCE))


def one_dim(name, pitch):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[0])


def mapping(value, dtype=int):
    return CircularMapping(elements=[value], dtype=dtype)


def routing_grid(name, spec, data, templates):
    vlayer, hlayer, vwire, hwire, via = spec
    pitch = data["grid"]
    vwidth, hwidth = data["wires"][vwire], data["wires"][hwire]
    via_template = templates[data["via_names"][via]]
    return RoutingGrid(
        name=name,
        vgrid=one_dim(f"{name}_x", pitch),
        hgrid=one_dim(f"{name}_y", pitch),
        vwidth=mapping(vwidth),
        hwidth=mapping(hwidth),
        vextension=mapping(vwidth // 2),
        hextension=mapping(hwidth // 2),
        vlayer=mapping([vlayer, "drawing"], object),
        hlayer=mapping([hlayer, "drawing"], object),
        pin_vlayer=mapping([vlayer, "pin"], object),
        pin_hlayer=mapping([hlayer, "pin"], object),
        viamap=CircularMappingArray(elements=np.array([[via_template]]), dtype=object),
        xcolor=mapping(None, object),
        ycolor=mapping(None, object),
        primary_grid="vertical",
        vextension0=mapping(vwidth // 2),
        hextension0=mapping(hwidth // 2),
    )


def load(path=TEMPLATES):
    data = json.loads(Path(path).read_text())
    libname = data["libname"]
    templates = TemplateLibrary(name=libname)
    for cellname, entry in {**data["templates"], **data["vias"]}.items():
        pins = {}
        for pin_name, pin in entry.get("pins", {}).items():
            pins[pin_name] = Pin(xy=np.array(pin["xy"]), layer=[pin["layer"], "pin"], netname=pin_name)
        templates.append(NativeInstanceTemplate(libname=libname, cellname=cellname,
                                                bbox=np.array(entry["bbox"]), pins=pins))
    technology = Technology(data=data, templates=templates)
    pitch = data["grid"]
    technology.grids["place"] = PlacementGrid(name="place", vgrid=one_dim("place_x", pitch),
                                              hgrid=one_dim("place_y", pitch))
    for name, spec in ROUTING.items():
        technology.grids[name] = routing_grid(name, spec, data, templates)
    return technology
