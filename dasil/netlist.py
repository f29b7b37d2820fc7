# ------------------------------------------------------------------------
# netlist.py
# Core netlists and testbenches from Jinja2 templates
# ------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

from dasil import family

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
BENCHES = ("startup", "tune", "admittance")

# Every run first lasts the same count of cycles of the centre frequency
# and goes on in steps while it is unsettled, up to its cap: twice the
# start-up row for the start-up run, and 30 ns for a tune setting.
STEP = 2e-12
FIRST_CYCLES = 80
STEP_CYCLES = 40
CAP = {"startup": 40e-9, "tune": 30e-9}

# The admittance sweep runs from 4 to 16 GHz in 10 MHz steps, so the
# resonance of any sizing from 5 to 15 GHz is bracketed with room to spare.
SWEEP = {"points": 1201, "start": 4e9, "stop": 16e9}


def um(value):
    return f"{value * 1e6:.6g}u"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def core(block):
    template = environment().get_template(f"{block.topology}_vco.spice.j2")
    return template.render(block=block, m=block.transistors, c=block.capacitors, um=um)


@dataclass(frozen=True)
class Kick:
    capacitance: float
    current: float


# Charge of the start-up bench's kick: a pulse of KICK_WIDTH that leaves
# KICK_VOLTS across the nominal tank capacitance
KICK_VOLTS = 1e-3
KICK_WIDTH = 3e-12


def kick(block, volts=KICK_VOLTS, width=KICK_WIDTH):
    """Current pulse that leaves volts across the nominal tank capacitance."""
    inductance = 1 / (2 / block.tank_inductor + 1 / block.choke_inductor)
    omega = 2 * math.pi * block.centre
    capacitance = 1 / (omega**2 * inductance * (1 + 1 / block.inductor_q**2))
    return Kick(capacitance, volts * capacitance / width)


@dataclass(frozen=True)
class Length:
    first: float
    step: float
    cap: float


def run_length(block, name):
    """First count, step and cap of one transient bench, from the centre frequency alone."""
    return Length(FIRST_CYCLES / block.centre, STEP_CYCLES / block.centre, CAP[name])


def bench(block, name):
    template = environment().get_template(f"bench_{name}.sp.j2")
    if name not in CAP:
        return template.render(block=block, um=um, si=si, sweep=SWEEP, kick=None)
    return template.render(block=block, um=um, si=si, step=si(STEP), length=run_length(block, name),
                           first_cycles=FIRST_CYCLES, step_cycles=STEP_CYCLES, kick=kick(block))


def grid_files(block):
    return [f"tune_{si(vwell)}_{si(ibias)}.txt" for vwell in block.grid["vwell"] for ibias in block.grid["ibias_p"]]


def si(value):
    return f"{value:.6g}"


def write_core(block, build):
    path = Path(build) / "netlist" / f"{block.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(core(block))
    return [path]


def write_benches(block, build):
    written = []
    for name in BENCHES:
        path = Path(build) / "benches" / block.name / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(bench(block, name))
        written.append(path)
    return written
