import math
import re
import statistics

import pytest

from gibladder import kit, sim
from gibladder.library import lookup
from kit_library import section_files

SAMPLES = 40
MISMATCH_SECTION = "mos_tt_mismatch"
THRESHOLD_PARAMETER = "sg13g2_lv_nmos_delvto_mm"


# KIT MISMATCH PARAMETERS
def threshold_area_constant(library, section=MISMATCH_SECTION, name=THRESHOLD_PARAMETER):
    """A_VT in V um: the kit's one-device threshold sigma times sqrt(W L).

    The value is only an area constant if the model divides it by sqrt(m l w) in um2, so that form is
    checked in the same section before the number is used.
    """
    value = None
    scaled = False
    for path in section_files(library, section):
        text = path.read_text()
        for line in text.splitlines():
            found = re.match(rf"\s*\.param\s+{name}\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
            if found:
                try:
                    value = float(found.group(1))
                except ValueError:
                    raise ValueError(f"{name} in {path} is not a number: {line.strip()!r}") from None
        if f"{name}/sqrt(m*l*w*1e12)" in text.replace(" ", ""):
            scaled = True
    if value is None:
        raise ValueError(f"no .param {name} in the files of section {section} of {library}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value} in section {section} of {library} is not a positive number")
    if not scaled:
        raise ValueError(f"no model in section {section} of {library} divides {name} by sqrt(m*l*w*1e12)")
    return value


def pelgrom_offset_sigma_mv(area_constant, width, length):
    """Input offset sigma of a pair from threshold mismatch alone, with W and L in um."""
    return math.sqrt(2) * area_constant / math.sqrt(width * length) * 1000


SECTION = """.LIB mos_tt_mismatch
  .include pair_mismatch.lib
  .include pair_models.lib
.ENDL mos_tt_mismatch
"""


def corner_library(folder, text):
    library = folder / "cornerMOSlv.lib"
    library.write_text(text)
    (folder / "pair_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.004\n")
    (folder / "pair_models.lib").write_text(
        "+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)'\n")
    return library


def test_area_constant_is_read_from_the_section(tmp_path):
    assert threshold_area_constant(corner_library(tmp_path, SECTION)) == 0.004


def test_missing_corner_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        threshold_area_constant(tmp_path / "cornerMOSlv.lib")


def test_missing_section_fails(tmp_path):
    library = corner_library(tmp_path, SECTION.replace("mos_tt_mismatch", "mos_tt"))
    with pytest.raises(ValueError, match="no section mos_tt_mismatch"):
        threshold_area_constant(library)


def test_missing_parameter_fails(tmp_path):
    library = corner_library(tmp_path, SECTION)
    (tmp_path / "pair_mismatch.lib").write_text(".param sg13g2_lv_pmos_delvto_mm = 0.002\n")
    with pytest.raises(ValueError, match="no .param sg13g2_lv_nmos_delvto_mm"):
        threshold_area_constant(library)


@pytest.mark.parametrize("value", ["4mV", "'0.004'", "-0.004", "nan"])
def test_garbled_parameter_fails(tmp_path, value):
    library = corner_library(tmp_path, SECTION)
    (tmp_path / "pair_mismatch.lib").write_text(f".param sg13g2_lv_nmos_delvto_mm = {value}\n")
    with pytest.raises(ValueError, match="sg13g2_lv_nmos_delvto_mm"):
        threshold_area_constant(library)


def test_parameter_without_area_scaling_fails(tmp_path):
    library = corner_library(tmp_path, SECTION)
    (tmp_path / "pair_models.lib").write_text("+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm, 1)'\n")
    with pytest.raises(ValueError, match="divides"):
        threshold_area_constant(library)


def test_pelgrom_on_round_numbers():
    assert pelgrom_offset_sigma_mv(0.004, 2.0, 1.0) == pytest.approx(4.0)


# PAIR OFFSET BENCH
def planted_pair(offset_mv):
    """A diff_pair of two exponential current sources whose balance is at INP - INN = offset_mv."""
    return "\n".join([
        ".subckt diff_pair INP INN DP DN TAIL VSS",
        f"BP DP TAIL I = 1u * exp((v(INP) - v(TAIL) - {offset_mv / 1000:g}) / 0.05)",
        "BN DN TAIL I = 1u * exp((v(INN) - v(TAIL)) / 0.05)",
        "RLEAK TAIL VSS 1G",
        ".ends", ""])


@pytest.mark.parametrize("offset_mv", [5.0, -12.0, 29.0])
def test_pair_bench_finds_a_planted_offset(root, tmp_path, offset_mv):
    deck = (root / "benches/diff_pair_offset.sp").read_text()
    found = sim.run(deck, [planted_pair(offset_mv)], tmp_path)
    measured, magnitude = sim.need(found, "offset_mv", "offset_magnitude_mv")
    assert measured == pytest.approx(offset_mv, abs=0.01)
    assert magnitude == pytest.approx(abs(offset_mv), abs=0.01)


def test_pair_bench_fails_past_its_sweep(root, tmp_path):
    deck = (root / "benches/diff_pair_offset.sp").read_text()
    found = sim.run(deck, [planted_pair(31.0)], tmp_path)
    with pytest.raises(ValueError, match="offset_mv"):
        sim.need(found, "offset_mv")


def test_offset_sigma_against_pelgrom(root, tmp_path):
    pair = lookup("diff_pair")
    deck = (root / "benches/diff_pair_offset.sp").read_text()
    offsets = []
    for seed in range(1, SAMPLES + 1):
        found = sim.run(deck, [pair.spice()], tmp_path / f"sample_{seed}", seed=seed)
        offsets.append(sim.need(found, "offset_mv")[0])

    # each side is `units` pairs of devices
    library = kit.ngspice_folder() / "models" / "cornerMOSlv.lib"
    side_width = 2 * pair.units * pair.width
    estimate = pelgrom_offset_sigma_mv(threshold_area_constant(library), side_width, pair.length)
    measured = statistics.stdev(offsets)

    # seeds 1 to 40 give about 0.79 of the estimate and 300 samples about 1.0, so a factor of 2
    # either way falls outside
    assert 0.6 < measured / estimate < 1.4, f"sigma {measured:.2f} mV, Pelgrom {estimate:.2f} mV"


# MIRROR RATIO BENCH
def bench_units(deck):
    """Unit counts that the ratio bench holds its outputs to: the reference, then OUT0 to OUT4."""
    counts = {}
    for name in ["reference"] + [f"out{k}" for k in range(5)]:
        found = re.search(rf"^let\s+{name}_units\s*=\s*(\S+)\s*$", deck, re.MULTILINE)
        if not found:
            raise ValueError(f"the ratio bench sets no {name}_units")
        if not found.group(1).isdigit() or int(found.group(1)) == 0:
            raise ValueError(f"{name}_units in the ratio bench is not a count: {found.group(0)!r}")
        counts[name] = int(found.group(1))
    return counts["reference"], tuple(counts[f"out{k}"] for k in range(5))


def test_bench_units_are_the_cell_units(root):
    mirror = lookup("mirror_array")
    deck = (root / "benches/mirror_array_ratio.sp").read_text()
    assert bench_units(deck) == (mirror.reference, tuple(mirror.outputs))


def test_bench_without_a_count_fails(root):
    deck = (root / "benches/mirror_array_ratio.sp").read_text()
    with pytest.raises(ValueError, match="out3_units"):
        bench_units(re.sub(r"^let out3_units.*$", "", deck, flags=re.MULTILINE))


@pytest.mark.parametrize("value", ["four", "4.0", "0", "-4"])
def test_bench_with_a_garbled_count_fails(root, value):
    deck = (root / "benches/mirror_array_ratio.sp").read_text()
    with pytest.raises(ValueError, match="out3_units"):
        bench_units(re.sub(r"^let out3_units.*$", f"let out3_units = {value}", deck, flags=re.MULTILINE))


def planted_mirror(reference, outputs, errors):
    """A mirror_array whose output k is off by errors[k] percent at 0.5 V and at 0.9 V, linear between.

    REF sits 0.4 V below VDD at 10 uA.
    """
    lines = [".subckt mirror_array REF OUT0 OUT1 OUT2 OUT3 OUT4 VDD", "RREF VDD REF 40k"]
    for k, (units, (low, high)) in enumerate(zip(outputs, errors)):
        ideal = 10e-6 * units / reference
        lines.append(f"B{k} VDD OUT{k} I = {ideal:g} * (1 + ({low:g} + ({high:g} - {low:g}) * "
                     f"(v(OUT{k}) - 0.5) / 0.4) / 100)")
    return "\n".join(lines + [".ends", ""])


PLANTED = [(-2, 4), (1, 1), (0, -3), (-6, 0), (2, -1)]


@pytest.mark.parametrize("errors", [PLANTED, PLANTED[::-1]], ids=["worst_at_out3", "worst_at_out1"])
def test_ratio_bench_reports_magnitudes_and_the_worst(root, tmp_path, errors):
    mirror = lookup("mirror_array")
    deck = (root / "benches/mirror_array_ratio.sp").read_text()
    found = sim.run(deck, [planted_mirror(mirror.reference, mirror.outputs, errors)], tmp_path)
    names = [f"ratio_error_out{k}_pct" for k in range(5)]
    measured = sim.need(found, *names)
    assert measured == pytest.approx([max(abs(low), abs(high)) for low, high in errors], abs=0.01)
    (worst, vsg) = sim.need(found, "ratio_error_worst_pct", "vsg_reference_mv")
    assert worst == pytest.approx(6, abs=0.01)
    assert vsg == pytest.approx(400, abs=0.5)


def test_mirror_ratio_against_unit_counts(root, tmp_path):
    mirror = lookup("mirror_array")
    deck = (root / "tests/cases/mirror_ratio_point.sp").read_text()
    found = sim.run(deck, [mirror.spice()], tmp_path)
    (reference,) = sim.need(found, "reference_ua")
    currents = sim.need(found, *[f"out{k}_ua" for k in range(5)])

    # within 5% at 0.7 V: a swap of the 7- and 8-unit outputs is 12.5% off, a halved output 50%
    for k, (current, units) in enumerate(zip(currents, mirror.outputs)):
        ratio = current / reference
        ideal = units / mirror.reference
        assert abs(ratio / ideal - 1) < 0.05, f"OUT{k} gives {ratio:.4f} of the reference, the units {ideal:.4f}"
