# ------------------------------------------------------------------------
# operating.py
# DC operating point of the coupled core from the tables
# ------------------------------------------------------------------------
from dataclasses import dataclass

from dasil import tables, tank


class OperatingError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    """One cross-coupled pair at DC, each value for one device of the pair."""
    current: float
    negative_conductance: float


@dataclass(frozen=True)
class Point:
    corner: str
    ntank: float
    nsrc: float
    psrc: float
    ptank: float
    nmos: Pair
    pmos: Pair
    tail_current: float
    ntail_current: float
    ibias_p: float
    ibias_n: float

    @property
    def supply_current(self):
        """The block's draw from vdd: the NMOS pair through its chokes, the PMOS tail and both references."""
        return 2 * self.nmos.current + self.tail_current + self.ibias_p + self.ibias_n


def coupled_point(block, corner, vwell, ibias_p, folder="build/tables", limits=tables.LIMITS):
    """DC point of a coupled core with the bench's chokes: the tank equations at no swing.

    The tank inductors carry no DC current, so each NMOS drain sits one choke
    drop below the supply and each PMOS drain one choke drop above ground.
    """
    try:
        state = tank.core(block, corner, folder, limits)
        ntank, nsrc, nmos = tank.nmos_side(state, 0.0, exact=True)
        psrc, ptank, pmos = tank.pmos_side(state, 0.0, vwell, ibias_p, exact=True)
        tail_current = float(tank.tail_current(state, state.ptail,
                                               tank.diode_voltage(state, state.preference, ibias_p),
                                               block.supply - psrc))
        ntail_current = float(tank.tail_current(state, state.ntail,
                                                tank.diode_voltage(state, state.nreference, block.ibias_n), nsrc))
    except tank.TankError as error:
        raise OperatingError(str(error)) from error
    return Point(corner=corner, ntank=ntank, nsrc=nsrc, psrc=psrc, ptank=ptank,
                 nmos=Pair(nmos.average_current, -nmos.conductance),
                 pmos=Pair(pmos.average_current, -pmos.conductance),
                 tail_current=tail_current, ntail_current=ntail_current, ibias_p=ibias_p, ibias_n=block.ibias_n)
