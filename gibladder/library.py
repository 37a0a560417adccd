from .cell import REGISTRY, lookup  # noqa: F401
from .primitives import (cmim_array, diff_pair, guard_ring, inverter_tap, mirror_array, rppd_string,  # noqa: F401
                         transmission_gate)
