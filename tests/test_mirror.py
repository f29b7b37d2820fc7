# ------------------------------------------------------------------------
# test_mirror.py
# Mirror model of the tank equations against an ngspice .op
# ------------------------------------------------------------------------
import re

import pytest
from conftest import ROOT

from dasil import family, netlist, spice, tables, tank

PROBE = ROOT / "tests" / "cases" / "probe_250.toml"
BLOCK = "coupled_vco_8g7"
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)$")

# One point in saturation on each mirror, near the probe's DC point at tt
IBIAS_P = 230e-6
PSRC    = 0.44
NSRC    = 0.29


@pytest.fixture
def built():
    folder = ROOT / "build" / "tables"
    if not (folder / "manifest.json").is_file():
        raise AssertionError(f"{folder}: the tables are not built (run make tables)")
    return folder


def um(value):
    return f"{value * 1e6:.6g}u"


def simulated(block, corner, folder):
    mos, temperature = tables.corner_conditions()[corner]
    devices = {name.lower(): {"w": um(device.w), "l": um(device.l), "ng": device.ng}
               for name, device in block.transistors.items()}
    deck = netlist.environment().get_template("mirror_op.sp.j2").render(
        block=BLOCK, corner=mos, temperature=temperature, supply=block.supply, ibias_p=IBIAS_P,
        ibias_n=block.ibias_n, psrc=PSRC, nsrc=NSRC, **devices)
    (path,) = spice.run(spice.Job(folder, deck, ("op.txt",)))
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("v(ibias_p)", "v(ibias_n)", "i(vpsrc)", "i(vnsrc)"):
        if name not in values:
            raise AssertionError(f"{path}: ngspice printed no {name}")
    return values


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_mirrors_match_an_op_of_the_tails_alone(built, tmp_path, corner):
    block = family.block(PROBE, BLOCK)
    state = tank.core(block, corner, built)
    found = simulated(block, corner, tmp_path)

    # Reference gates, then tail currents, each tail at its own drain voltage.
    # The tables hold 2 um fingers and the references 1.25 um and 1.625 um
    # ones, so a gate reads up to about 10 mV off; the tail repeats the
    # reference's fingers, so the error cancels in its current.
    pgate = tank.diode_voltage(state, state.preference, IBIAS_P)
    ngate = tank.diode_voltage(state, state.nreference, block.ibias_n)
    assert block.supply - found["v(ibias_p)"] == pytest.approx(pgate, abs=0.02)
    assert found["v(ibias_n)"] == pytest.approx(ngate, abs=0.02)
    ptail = float(tank.tail_current(state, state.ptail, pgate, block.supply - PSRC))
    ntail = float(tank.tail_current(state, state.ntail, ngate, NSRC))
    assert ptail == pytest.approx(abs(found["i(vpsrc)"]), rel=0.03)
    assert ntail == pytest.approx(abs(found["i(vnsrc)"]), rel=0.03)

    # The tails carry about the ratio times their reference, and less at a lower VDS
    assert 0.7 * block.pmos_ratio * IBIAS_P < ptail < 1.3 * block.pmos_ratio * IBIAS_P
    assert 0.7 * block.nmos_ratio * block.ibias_n < ntail < 1.3 * block.nmos_ratio * block.ibias_n


def test_saturation_margins_follow_the_tail_drain(built):
    block = family.block(PROBE, BLOCK)
    state = tank.core(block, "tt", built)
    high = tank.saturation(state, 0.35, 0.40, IBIAS_P).margins
    low = tank.saturation(state, 0.20, 0.60, IBIAS_P).margins
    assert high["M7"] > low["M7"] and high["M5"] > low["M5"]
    assert high["M7"] - low["M7"] == pytest.approx(0.15, abs=0.02)
    assert high["M6"] == pytest.approx(low["M6"]) and high["M6"] > 0


def test_least_saturation_margin_is_picked_in_both_orders():
    assert tank.Saturation({"M5": 0.10, "M7": -0.02}).least == ("M7", -0.02)
    assert tank.Saturation({"M5": -0.02, "M7": 0.10}).least == ("M5", -0.02)


def test_reference_past_the_tables_fails(built):
    block = family.block(PROBE, BLOCK)
    state = tank.core(block, "tt", built)
    with pytest.raises(tank.TankError, match="edge of the tables"):
        tank.diode_voltage(state, state.preference, 1.0)
    with pytest.raises(tank.TankError, match="positive"):
        tank.diode_voltage(state, state.preference, 0.0)
