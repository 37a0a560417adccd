from .cell import REGISTRY, lookup  # noqa: F401
from .primitives import diff_pair, guard_ring, inverter_tap, mirror_array, transmission_gate  # noqa: F401
