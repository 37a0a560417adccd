"""Every cell that make builds, by name."""

from .cell import REGISTRY, lookup  # noqa: F401
from .primitives import inverter_tap, transmission_gate  # noqa: F401
