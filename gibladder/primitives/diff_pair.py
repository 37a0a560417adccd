from dataclasses import dataclass

from .. import kit
from ..cell import count, length, register
from .inverter_tap import check_fingers
from .matched import Group, MatchedArray


@dataclass(frozen=True)
class DiffPair(MatchedArray):
    """An NMOS input pair, cross-coupled: each side is `units` pairs of devices of `width` on opposite diagonals.

    DP is the drain of the INP side and DN that of the INN side.
    """

    name: str = "diff_pair"
    width: float = length(2.0, kit.MOS_W_MIN, 10.0)
    length: float = length(0.5, 0.5, 5.0)
    fingers: int = count(1, 1, 8)
    units: int = count(1, 1, 8)
    rows: int = count(2, 1, 16)

    kind = "pair"
    device = "nmos"
    ports = ("INP", "INN", "DP", "DN", "TAIL", "VSS")
    directions = {"INP": "INPUT", "INN": "INPUT"}

    def check(self):
        check_fingers("width", "fingers", self.width, self.fingers)

    @property
    def rail_net(self):
        return "TAIL"

    def groups(self):
        return [Group("DP", self.units, "INP", "DP"), Group("DN", self.units, "INN", "DN")]


register(DiffPair())
