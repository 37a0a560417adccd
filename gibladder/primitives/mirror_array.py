from dataclasses import dataclass

from .. import kit
from ..cell import choice, count, counts, length, register
from .inverter_tap import check_fingers
from .matched import Group, MatchedArray


@dataclass(frozen=True)
class MirrorArray(MatchedArray):
    """A current mirror of equal units: a diode-connected reference and outputs given in units.

    Each unit is two devices of `width`, placed point-symmetric about the array centre.
    """

    name: str = "mirror_array"
    device: str = choice("pmos", ("pmos", "nmos"))
    width: float = length(4.0, kit.MOS_W_MIN, 10.0)
    length: float = length(1.0, 0.5, 5.0)
    fingers: int = count(1, 1, 8)
    reference: int = count(5, 1, 16)
    outputs: tuple = counts((7, 1, 2, 4, 8), 1, 32, 8)
    rows: int = count(4, 1, 16)

    kind = "mirror"
    directions = {}

    def check(self):
        check_fingers("width", "fingers", self.width, self.fingers)

    @property
    def ports(self):
        return ("REF", *(f"OUT{index}" for index in range(len(self.outputs))), self.body_net)

    @property
    def rail_net(self):
        return self.body_net

    def groups(self):
        return [Group("REF", self.reference, "REF", "REF")] + \
               [Group(f"OUT{index}", units, "REF", f"OUT{index}") for index, units in enumerate(self.outputs)]


register(MirrorArray())
