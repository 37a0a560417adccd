from .cell import REGISTRY, lookup  # noqa: F401
from .blocks import reference_time_generator  # noqa: F401
from .primitives import (cmim_array, diff_pair, guard_ring, inverter_tap, mirror_array, nand2,  # noqa: F401
                         rppd_string, transmission_gate)
