import math
import re
import statistics

import pytest

from gibladder import kit, sim
from gibladder.library import lookup
from kit_library import section_body, section_files

SEEDS = range(1, 41)
CAP_SECTION = "cap_typ"
AREA_PARAMETER = "cap_carea"
CORE_MODEL = "cmim_core"
CAP_BENCH = "benches/cmim_array_capacitance.sp"
TAP_BENCH = "benches/rppd_string_taps.sp"
CAP_FIGURES = ("sampling_cap_ff", "sampling_bottom_parasitic_ff", "decoupler_cap_ff", "decoupler_bottom_parasitic_ff")


# KIT CAPACITOR CONSTANTS
def positive_number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} in {where} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {text} in {where} is not a positive number")
    return value


def area_capacitance(library, section=CAP_SECTION, name=AREA_PARAMETER):
    """cap_carea in F per um2, as the section sets it."""
    values = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(.*?)\s*$", section_body(library, section),
                        re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise ValueError(f"section {section} of {library} sets {name} {len(values)} times, not once")
    return positive_number(values[0], name, f"section {section} of {library}")


def sidewall_capacitance(library, section=CAP_SECTION, model=CORE_MODEL):
    """CJSW of cmim_core in F per um of perimeter.

    Both constants are per um only if cap_cmim hands cmim_core its width and length in um and takes CJ from
    cap_carea, so those forms are checked in the same file before the number is used.
    """
    for path in section_files(library, section):
        text = path.read_text()
        found = re.search(rf"^\.model\s+{model}\s+C\s*\((.*?)\)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            continue
        settings = {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found.group(1))}
        if settings.get("CJ", "").lower() != AREA_PARAMETER:
            raise ValueError(f"model {model} in {path} does not take CJ from {AREA_PARAMETER}")
        compact = re.sub(r"\s+", "", text).lower()
        if f"{model}l=l/sfw=w/sf" not in compact or ".paramsf=1e-6" not in compact:
            raise ValueError(f"cap_cmim in {path} does not hand {model} its width and length in um")
        if "CJSW" not in settings:
            raise ValueError(f"model {model} in {path} sets no CJSW")
        return positive_number(settings["CJSW"], "CJSW", f"model {model} in {path}")
    raise ValueError(f"no .model {model} in the files of section {section} of {library}")


def array_ff(cell, area, sidewall):
    units = sum(cell.groups)
    return units * (area * cell.width * cell.length + sidewall * 2 * (cell.width + cell.length)) * 1e15


SECTION = """.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ
"""
MODEL = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)"
UNIT = """.subckt cap_cmim PLUS MINUS
.param sf=1E-6
C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
"""


def cap_library(folder, section=SECTION, model=MODEL, unit=UNIT):
    library = folder / "cornerCAP.lib"
    library.write_text(section)
    (folder / "capacitors_mod.lib").write_text(f"{model}\n\n{unit}")
    return library


def test_constants_are_read_from_the_section(tmp_path):
    library = cap_library(tmp_path)
    assert (area_capacitance(library), sidewall_capacitance(library)) == (1.5e-15, 40e-18)


def test_missing_cap_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        area_capacitance(tmp_path / "cornerCAP.lib")


def test_missing_included_file_fails(tmp_path):
    library = cap_library(tmp_path)
    (tmp_path / "capacitors_mod.lib").unlink()
    with pytest.raises(FileNotFoundError, match="capacitors_mod.lib, included by section cap_typ"):
        sidewall_capacitance(library)


def test_missing_cap_section_fails(tmp_path):
    library = cap_library(tmp_path, SECTION.replace("cap_typ", "cap_wcs"))
    with pytest.raises(ValueError, match="no section cap_typ"):
        area_capacitance(library)


def test_missing_area_parameter_fails(tmp_path):
    library = cap_library(tmp_path, SECTION.replace(".param cap_carea = 1.5E-15\n", ""))
    with pytest.raises(ValueError, match="cap_carea 0 times"):
        area_capacitance(library)


@pytest.mark.parametrize("value", ["1.5fF", "'1.5E-15'", "0.9*1.5E-15", "-1.5E-15", "nan", "0"])
def test_garbled_area_parameter_fails(tmp_path, value):
    library = cap_library(tmp_path, SECTION.replace("1.5E-15", value))
    with pytest.raises(ValueError, match="cap_carea"):
        area_capacitance(library)


def test_missing_core_model_fails(tmp_path):
    library = cap_library(tmp_path, model=MODEL.replace("cmim_core", "rfcmim_core"))
    with pytest.raises(ValueError, match="no .model cmim_core"):
        sidewall_capacitance(library)


@pytest.mark.parametrize("model, message", [(MODEL.replace(" CJSW=40E-18", ""), "sets no CJSW"),
                                            (MODEL.replace("40E-18", "40aF"), "CJSW"),
                                            (MODEL.replace("40E-18", "-40E-18"), "CJSW"),
                                            (MODEL.replace("CJ=cap_carea", "CJ=1.5E-15"), "CJ from cap_carea")])
def test_garbled_core_model_fails(tmp_path, model, message):
    library = cap_library(tmp_path, model=model)
    with pytest.raises(ValueError, match=message):
        sidewall_capacitance(library)


@pytest.mark.parametrize("unit", [UNIT.replace("l=l/sf w=w/sf", "l=l w=w"), UNIT.replace("1E-6", "1")])
def test_unit_not_in_um_fails(tmp_path, unit):
    library = cap_library(tmp_path, unit=unit)
    with pytest.raises(ValueError, match="in um"):
        sidewall_capacitance(library)


def test_array_on_round_numbers():
    cell = lookup("cmim_array")
    assert array_ff(cell, 1e-15, 0) == pytest.approx(4 * cell.width * cell.length)


# CAPACITANCE BENCH
def plain_arrays(values):
    """cmim_array and cmim_decoupler as one capacitor TOP to BOT and one BOT to ground, in fF."""
    lines = []
    for name, (plates, bottom) in values.items():
        lines += [f".subckt {name} TOP BOT", f"CPLATES TOP BOT {plates}f", f"CBOTTOM BOT 0 {bottom}f", ".ends"]
    return "\n".join(lines + [""])


@pytest.mark.parametrize("values", [{"cmim_array": (400, 20), "cmim_decoupler": (2200, 130)},
                                    {"cmim_array": (400, 130), "cmim_decoupler": (2200, 20)}])
def test_capacitance_bench_on_plain_capacitors(root, tmp_path, values):
    deck = (root / CAP_BENCH).read_text()
    found = sim.run(deck, [plain_arrays(values)], tmp_path)
    expected = [*values["cmim_array"], *values["cmim_decoupler"]]
    assert sim.need(found, *CAP_FIGURES) == pytest.approx(expected, rel=1e-3)


def test_capacitance_bench_on_an_extracted_stand_in(root, tmp_path):
    deck = (root / CAP_BENCH).read_text()
    found = sim.run(deck, [(root / "tests/cases/cmim_arrays_extracted.spice").read_text()], tmp_path)

    # 1.5 fF on TOP, 18 fF on BOT and 0.4 fF through FLOAT
    assert sim.need(found, *CAP_FIGURES) == pytest.approx([401.9, 19.9, 2200, 96], rel=1e-3)


def test_capacitance_bench_without_a_cell_fails(root, tmp_path):
    deck = (root / CAP_BENCH).read_text()
    with pytest.raises(RuntimeError, match="ngspice failed"):
        sim.run(deck, [plain_arrays({"cmim_array": (400, 20)})], tmp_path)


def test_capacitance_against_hand_calculation(root, tmp_path):
    sampling, decoupler = lookup("cmim_array"), lookup("cmim_decoupler")
    deck = (root / CAP_BENCH).read_text()
    found = sim.run(deck, [sampling.spice(), decoupler.spice()], tmp_path)
    measured = sim.need(found, "sampling_cap_ff", "decoupler_cap_ff")

    library = kit.ngspice_folder() / "models" / "cornerCAP.lib"
    area, sidewall = area_capacitance(library), sidewall_capacitance(library)
    for value, cell in zip(measured, (sampling, decoupler)):
        estimate = array_ff(cell, area, sidewall)
        assert abs(value / estimate - 1) < 0.01, f"{cell.name} gives {value:.2f} fF, by hand {estimate:.2f} fF"


def test_unit_capacitance_defaults_are_the_kit_constants():
    library = kit.ngspice_folder() / "models" / "cornerCAP.lib"
    cell = lookup("cmim_array")
    expected = array_ff(cell, area_capacitance(library), sidewall_capacitance(library)) / sum(cell.groups)
    assert cell.unit_ff() == pytest.approx(expected)


# TAP BENCH COUNTS
def bench_counts(deck):
    """Counts that the tap bench takes its ideal ratios from: taps, bottom and segments."""
    counts = []
    for name in ("taps", "bottom", "segments"):
        found = re.search(rf"^let\s+{name}\s*=\s*(\S+)\s*$", deck, re.MULTILINE)
        if not found:
            raise ValueError(f"the tap bench sets no {name}")
        if not found.group(1).isdigit() or int(found.group(1)) == 0:
            raise ValueError(f"{name} in the tap bench is not a count: {found.group(0)!r}")
        counts.append(int(found.group(1)))
    return tuple(counts)


def test_bench_counts_are_the_cell_counts(root):
    string = lookup("rppd_string")
    deck = (root / TAP_BENCH).read_text()
    assert bench_counts(deck) == (string.taps, string.bottom, string.segments)


@pytest.mark.parametrize("name", ["taps", "bottom", "segments"])
def test_bench_without_a_count_fails(root, name):
    deck = (root / TAP_BENCH).read_text()
    with pytest.raises(ValueError, match=f"sets no {name}"):
        bench_counts(re.sub(rf"^let {name} =.*$", "", deck, flags=re.MULTILINE))


@pytest.mark.parametrize("value", ["sixteen", "16.0", "0", "-16", "{taps}"])
def test_bench_with_a_garbled_count_fails(root, value):
    deck = (root / TAP_BENCH).read_text()
    with pytest.raises(ValueError, match="segments in the tap bench"):
        bench_counts(re.sub(r"^let segments =.*$", f"let segments = {value}", deck, flags=re.MULTILINE))


# TAP BENCH ON STAND-INS
def plain_string(string, ohms, open_tap=None, extra=""):
    """rppd_string as plain resistors, from BOT up; open_tap joins no segment to its tap port."""
    def node(joint):
        name = string.node(joint)
        return "OPEN" if name == f"TAP{open_tap}" else name
    lines = [f".subckt rppd_string {' '.join(string.ports)}"]
    lines += [f"R{segment} {node(segment)} {node(segment + 1)} {value:g}" for segment, value in enumerate(ohms)]
    return "\n".join(lines + [".ends", extra])


def planted_errors(string, ohms):
    """Tap errors in ppm of a string of these segment resistances."""
    total = sum(ohms)
    return [(sum(ohms[:string.bottom + tap]) / total - string.ratio(tap)) * 1e6 for tap in range(string.taps)]


def tap_figures(found, string):
    errors = sim.need(found, *[f"tap_error_{tap}_ppm" for tap in range(string.taps)])
    worst, tap = sim.need(found, "tap_error_worst_ppm", "tap_worst")
    return errors, worst, tap


@pytest.mark.parametrize("segment, worst_tap, sign", [(52, 7, -1), (10, 0, 1), (70, 15, -1)],
                         ids=["inside_the_taps", "worst_low", "worst_high"])
def test_tap_bench_finds_a_longer_segment(root, tmp_path, segment, worst_tap, sign):
    string = lookup("rppd_string")
    ohms = [1000.0] * string.segments
    ohms[segment] = 1050.0
    deck = (root / TAP_BENCH).read_text()
    errors, worst, tap = tap_figures(sim.run(deck, [plain_string(string, ohms)], tmp_path), string)

    expected = planted_errors(string, ohms)
    assert errors == pytest.approx(expected, abs=0.1)
    assert (tap, math.copysign(1, errors[worst_tap])) == (worst_tap, sign)
    assert worst == pytest.approx(max(abs(error) for error in expected), abs=0.1)


def test_tap_bench_with_an_open_tap_fails(root, tmp_path):
    string = lookup("rppd_string")
    deck = (root / TAP_BENCH).read_text()
    found = sim.run(deck, [plain_string(string, [1000.0] * string.segments, open_tap=6)], tmp_path)
    with pytest.raises(ValueError, match="tap_error_6_ppm"):
        tap_figures(found, string)
    with pytest.raises(ValueError, match="tap_error_worst_ppm, tap_worst"):
        sim.need(found, "tap_error_worst_ppm", "tap_worst")


def test_tap_bench_printing_a_non_number_fails(root, tmp_path):
    string = lookup("rppd_string")
    stand_in = plain_string(string, [1000.0] * string.segments, extra=".control\necho tap_error_3_ppm = open\n.endc\n")
    deck = (root / TAP_BENCH).read_text()
    with pytest.raises(ValueError, match="tap_error_3_ppm has no number"):
        sim.run(deck, [stand_in], tmp_path)


# TAP BENCH ON THE SCHEMATIC
def test_tap_ratios_against_segment_counts(root, tmp_path):
    string = lookup("rppd_string")
    deck = (root / TAP_BENCH).read_text()
    found = sim.run(deck, [string.spice()], tmp_path)

    # one segment more or less below a tap moves its ratio by 13333 ppm
    errors = sim.need(found, *[f"tap_error_{tap}_ppm" for tap in range(string.taps)])
    for tap, error in enumerate(errors):
        assert abs(error) < 100, f"TAP{tap} is {error:.1f} ppm from {string.ratio(tap):.6f}, the counts' ratio"


def string_ratio_sigma(segment_sigma, below, segments):
    """Sigma of a tap ratio with `below` of `segments` independent segments under the tap."""
    return segment_sigma * math.sqrt(below * (segments - below) / segments) / segments


def test_string_formula_on_round_numbers():
    assert string_ratio_sigma(0.01, 20, 100) == pytest.approx(4e-4)


def one_segment(string):
    return "\n".join([".subckt rppd_segment TOP BOT",
                      f"XR0 TOP BOT 0 rppd w={string.width:g}u l={string.length:g}u b=0", ".ends", ""])


def test_tap_sigma_against_segment_mismatch(root, tmp_path):
    string = lookup("rppd_string")
    taps_deck = (root / TAP_BENCH).read_text()
    segment_deck = (root / "tests/cases/rppd_segment_resistance.sp").read_text()
    errors = {tap: [] for tap in range(string.taps)}
    resistances = []
    for seed in SEEDS:
        found = sim.run(taps_deck, [string.spice()], tmp_path / f"string_{seed}", seed=seed)
        for tap, error in enumerate(tap_figures(found, string)[0]):
            errors[tap].append(error)
        found = sim.run(segment_deck, [one_segment(string)], tmp_path / f"segment_{seed}", seed=seed)
        resistances += sim.need(found, "segment_ohm")

    sigmas = {tap: statistics.stdev(values) for tap, values in errors.items()}
    widest = max(sigmas, key=sigmas.get)
    segment_sigma = statistics.stdev(resistances) / statistics.mean(resistances)
    estimate = string_ratio_sigma(segment_sigma, string.bottom + widest, string.segments) * 1e6

    # seeds 1 to 40 give 1.04 of the estimate, at TAP0
    ratio = sigmas[widest] / estimate
    assert 0.6 < ratio < 1.4, f"TAP{widest} sigma {sigmas[widest]:.0f} ppm, string formula {estimate:.0f} ppm"
