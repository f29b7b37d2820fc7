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
    psrc: float
    ptank: float
    nmos: Pair
    pmos: Pair
    tail_current: float

    @property
    def supply_current(self):
        return 2 * self.nmos.current + self.tail_current


def coupled_point(block, corner, vwell, vbias_p, folder="build/tables", limits=tables.LIMITS):
    """DC point of a coupled core with the bench's chokes: the tank equations at no swing.

    The tank inductors carry no DC current, so each NMOS drain sits one choke
    drop below the supply and each PMOS drain one choke drop above ground.
    """
    try:
        state = tank.core(block, corner, folder, limits)
        ntank, nmos = tank.nmos_side(state, 0.0, exact=True)
        psrc, ptank, pmos = tank.pmos_side(state, 0.0, vwell, vbias_p, exact=True)
    except tank.TankError as error:
        raise OperatingError(str(error)) from error
    tail = state.tail
    tail_current = tail.width * tail.table.at("ID", tail.length, block.supply - vbias_p, block.supply - psrc, 0.0,
                                              tail.fingers)
    return Point(corner=corner, ntank=ntank, psrc=psrc, ptank=ptank,
                 nmos=Pair(nmos.average_current, -nmos.conductance),
                 pmos=Pair(pmos.average_current, -pmos.conductance),
                 tail_current=tail_current)
