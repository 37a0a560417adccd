from .cell import REGISTRY, lookup  # noqa: F401
from .primitives import inverter_tap, transmission_gate  # noqa: F401
