import dataclasses
import re
from collections import defaultdict

import pytest

from gibladder.blocks.reference_time_generator import ReferenceTimeGenerator
from gibladder.library import lookup

BLOCK = lookup("reference_time_generator")
INVERTERS = ("inverter_tap", "pulse_inverter")
LEAVES = ("inverter_tap", "pulse_inverter", "pulse_nand")


def limits(name):
    item = next(item for item in dataclasses.fields(ReferenceTimeGenerator) if item.name == name)
    return item.metadata["low"], item.metadata["high"]


def inputs(cell, nets):
    return nets[:2] if cell == "pulse_nand" else nets[:1]


def tap_loads(block):
    """Every instance that takes a ladder tap as an input, by tap."""
    found = defaultdict(list)
    for name, cell, nets in block.netlist():
        for net in inputs(cell, nets):
            if re.fullmatch(r"TAP\d+", net):
                found[net].append((name, cell))
    return found


def source_taps(block, net):
    """The ladder taps that a net is built from, tracing back through every driver until a tap is reached."""
    drivers = {nets[-1]: (cell, nets) for _, cell, nets in block.netlist()}
    found, pending, seen = set(), [net], set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        if re.fullmatch(r"TAP\d+", current):
            found.add(current)
        elif current in drivers:
            pending += inputs(*drivers[current])
        else:
            raise ValueError(f"net {current} has no driver")
    return found


# PARAMETERS
@pytest.mark.parametrize("name, arguments", [("delay", {"delay": 4}), ("delay", {"delay": 6, "short_delay": 1}),
                                             ("short_delay", {"short_delay": 2}),
                                             ("short_delay", {"delay": 7, "short_delay": 4})])
def test_even_delay_fails(name, arguments):
    with pytest.raises(ValueError, match=rf"^{name} = {arguments[name]} is even"):
        ReferenceTimeGenerator(**arguments)


@pytest.mark.parametrize("delay, short_delay", [(3, 3), (3, 5), (5, 5)])
def test_short_delay_from_delay_up_fails(delay, short_delay):
    with pytest.raises(ValueError, match=rf"short_delay = {short_delay} must be below delay = {delay}"):
        ReferenceTimeGenerator(delay=delay, short_delay=short_delay)


@pytest.mark.parametrize("delay, short_delay", [(3, 1), (5, 3), (7, 5), (7, 1)])
def test_short_delay_below_delay_passes(delay, short_delay):
    block = ReferenceTimeGenerator(delay=delay, short_delay=short_delay)
    assert (block.delay, block.short_delay) == (delay, short_delay)


@pytest.mark.parametrize("name", ["taps", "delay", "short_delay"])
def test_past_each_limit_fails(name):
    low, high = limits(name)
    for value, word in ((low - 1, "below"), (high + 1, "above")):
        with pytest.raises(ValueError, match=rf"^{name} = {value} is {word} its limit"):
            ReferenceTimeGenerator(**{name: value})


@pytest.mark.parametrize("name", ["delay", "short_delay"])
def test_each_limit_can_be_built(name):
    """A declared limit must leave at least one odd partner that keeps short_delay below delay."""
    partner = "short_delay" if name == "delay" else "delay"
    for value in limits(name):
        low, high = limits(partner)
        built = []
        for other in range(low, high + 1):
            try:
                built.append(ReferenceTimeGenerator(**{name: value, partner: other}))
            except ValueError:
                pass
        assert built, f"{name} = {value} is inside its limits, yet no {partner} from {low} to {high} is accepted"


@pytest.mark.parametrize("taps", [2, 9, 16])
def test_taps_set_the_ladder_and_ports(taps):
    block = ReferenceTimeGenerator(taps=taps)
    ladder = [name for name, _, _ in block.netlist() if re.fullmatch(r"XL\d+", name)]
    assert len(ladder) == 2 * taps
    assert block.ports == ("CLK_REF", *(f"REF[{index}]" for index in reversed(range(taps))), "VDD", "VSS")


# TAP LOADS
def test_every_tap_has_three_inverter_loads():
    loads = tap_loads(BLOCK)
    assert sorted(loads, key=lambda net: int(net[3:])) == [f"TAP{stage}" for stage in range(1, 33)]
    for stage in range(1, 33):
        found = loads[f"TAP{stage}"]
        assert len(found) == 3, f"TAP{stage} drives {found}"
        assert all(cell in INVERTERS for _, cell in found), f"TAP{stage} drives {found}"
        names = [name for name, _ in found]
        following = [name for name in names if name in (f"XL{stage + 1}", "XLAST")]
        side = [name for name in names if re.fullmatch(r"X(DA|DB|BA|BB)\d+", name)]
        assert len(following) == 1 and len(side) == 2, f"TAP{stage} drives {names}"


def test_load_count_catches_a_missing_dummy():
    class Short(ReferenceTimeGenerator):
        def netlist(self):
            return [entry for entry in super().netlist() if entry[0] != "XDB7"]

    assert len(tap_loads(Short())["TAP7"]) == 2


# REFERENCE ORDER
def test_ref15_from_the_first_even_tap_and_ref0_from_the_last():
    assert source_taps(BLOCK, "REF[15]") == {"TAP2"}
    assert source_taps(BLOCK, "REF[0]") == {"TAP32"}


@pytest.mark.parametrize("index", range(16))
def test_each_reference_from_its_own_tap(index):
    assert source_taps(BLOCK, f"REF[{index}]") == {f"TAP{2 * (16 - index)}"}


def test_trace_stops_at_an_undriven_net():
    class Cut(ReferenceTimeGenerator):
        def netlist(self):
            return [entry for entry in super().netlist() if entry[0] not in ("XNA7", "XNB7")]

    with pytest.raises(ValueError, match="P7 has no driver"):
        source_taps(Cut(), "REF[7]")


def test_end_paths_have_their_stages():
    stages = defaultdict(int)
    for name, _, _ in BLOCK.netlist():
        found = re.fullmatch(r"XD(\d+)_\d+", name)
        if found:
            stages[int(found.group(1))] += 1
    assert stages == {index: 3 if index else 1 for index in range(16)}


# NETLIST TEXT
@pytest.mark.parametrize("name", [*LEAVES, "reference_time_generator"])
def test_no_multiplier(name):
    assert not re.search(r"\bm\s*=", lookup(name).spice(), re.IGNORECASE)


def test_twin_nands_share_their_nets():
    nands = defaultdict(list)
    for name, cell, nets in BLOCK.netlist():
        if cell == "pulse_nand":
            nands[name[3:]].append((name[:3], nets))
    assert sorted(nands, key=int) == [str(index) for index in range(16)]
    for index, pair in nands.items():
        assert [name for name, _ in pair] == ["XNA", "XNB"], f"generator {index} has {pair}"
        assert pair[0][1] == pair[1][1] == (f"E{index}", f"S{index}", f"P{index}")
