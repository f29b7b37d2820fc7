# ------------------------------------------------------------------------
# operating.py
# DC operating point of the coupled core from the tables
# ------------------------------------------------------------------------
from dataclasses import dataclass

from scipy.optimize import brentq

from dasil import tables

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class OperatingError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    """One cross-coupled pair at DC, each value for one device of the pair."""
    current: float
    gm: float
    gds: float
    vgs: float
    vds: float
    vsb: float

    @property
    def negative_conductance(self):
        return (self.gm - self.gds) / 2


@dataclass(frozen=True)
class Point:
    corner: str
    ntank: float
    psrc: float
    ptank: float
    nmos: Pair
    pmos: Pair
    tail_current: float

    @property
    def supply_current(self):
        return 2 * self.nmos.current + self.tail_current

    @property
    def negative_conductance(self):
        return self.nmos.negative_conductance + self.pmos.negative_conductance


def device_table(device, corner, folder, limits):
    return tables.for_corner(device, corner, folder, limits)


def root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-9)
    except ValueError as error:
        raise OperatingError(f"{what}: no DC solution between {low:.4g} V and {high:.4g} V ({error})") from error


# ---------------------------------------------------------------- coupled core
def coupled_point(block, corner, vwell, vbias_p, folder="build/tables", limits=tables.LIMITS):
    """DC point of a coupled core with the bench's chokes, whose DC resistance carries each drain current.

    The tank inductors carry no DC current, so each NMOS drain sits one choke
    drop below the supply and each PMOS drain one choke drop above ground.
    """
    nmos_table = device_table(NMOS, corner, folder, limits)
    pmos_table = device_table(PMOS, corner, folder, limits)
    m1, m3, m5 = (block.transistors[name] for name in ("M1", "M3", "M5"))
    supply = block.supply
    choke = block.dc_resistance * block.choke_inductor

    # NMOS pair: gate and drain on the same DC node
    def nmos_current(ntank):
        return m1.w * nmos_table.at("ID", m1.l, ntank, ntank, 0.0)

    ntank = root(lambda voltage: supply - voltage - nmos_current(voltage) * choke, 0.0, supply,
                 f"{block.name} {corner} NMOS tank")

    # PMOS pair under its tail
    tail_vsg = supply - vbias_p

    def pair_drain(psrc):
        current = lambda ptank: m3.w * pmos_table.at("ID", m3.l, psrc - ptank, psrc - ptank, vwell - psrc)
        return root(lambda ptank: current(ptank) * choke - ptank, 0.0, psrc, f"{block.name} {corner} PMOS tank")

    def balance(psrc):
        ptank = pair_drain(psrc)
        tail = m5.w * pmos_table.at("ID", m5.l, tail_vsg, supply - psrc, 0.0)
        pair = m3.w * pmos_table.at("ID", m3.l, psrc - ptank, psrc - ptank, vwell - psrc)
        return tail - 2 * pair

    # psrc must keep the pair's forward well bias inside the table
    lowest = max(1e-3, vwell - pmos_table.axes["VSB"][-1])
    highest = min(supply, vwell - pmos_table.axes["VSB"][0])
    psrc = root(balance, lowest, highest, f"{block.name} {corner} psrc")
    ptank = pair_drain(psrc)

    def pair(table, device, vgs, vds, vsb):
        values = {name: device.w * table.at(name, device.l, vgs, vds, vsb) for name in ("ID", "GM", "GDS")}
        return Pair(values["ID"], values["GM"], values["GDS"], vgs, vds, vsb)

    return Point(corner=corner, ntank=ntank, psrc=psrc, ptank=ptank,
                 nmos=pair(nmos_table, m1, ntank, ntank, 0.0),
                 pmos=pair(pmos_table, m3, psrc - ptank, psrc - ptank, vwell - psrc),
                 tail_current=m5.w * pmos_table.at("ID", m5.l, tail_vsg, supply - psrc, 0.0))


def weakest(figures):
    """Corner with the least value of a name -> figure mapping."""
    if not figures:
        raise OperatingError("no corner to compare")
    return min(figures, key=lambda name: figures[name])


def strongest(figures):
    """Corner with the greatest value of a name -> figure mapping."""
    if not figures:
        raise OperatingError("no corner to compare")
    return max(figures, key=lambda name: figures[name])
