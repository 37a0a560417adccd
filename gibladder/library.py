from .cell import REGISTRY, lookup  # noqa: F401
from .blocks import comparator, latch_bank, offset_trim, reference_time_generator, sample_ramp  # noqa: F401
from .primitives import (cmim_array, device_pair, dff, diff_pair, dynamic_nand, guard_ring, inverter_tap, mirror_array,  # noqa: F401
                         nand2, nand_latch, rppd_string, source_follower, transmission_gate)
