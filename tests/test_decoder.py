import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gibladder.converter import decoder_check
from gibladder.converter.decoder import ALL_ONES, WORDS, Decoded, decode, decode_words, word_text, word_value
from gibladder.converter.decoder_check import Unusable, read_icarus, run_icarus

ROOT = Path(__file__).resolve().parent.parent


def zeros_at(*latches):
    return ALL_ONES & ~sum(1 << latch for latch in latches)


def by_positions(text):
    """The rule read from where the zeros stand in the written word, latch 15 first."""
    latches = [15 - index for index, bit in enumerate(text) if bit == "0"]
    if not latches:
        return Decoded(0, False)
    if len(latches) == 1:
        return Decoded(2 * latches[0] + 1, False)
    if len(latches) == 2 and latches[0] - latches[1] == 1:
        return Decoded(2 * latches[0], False)
    return Decoded(0, True)


@pytest.fixture(scope="module")
def every_word():
    return [decode(word) for word in range(WORDS)]


# HAND POINTS
@pytest.mark.parametrize("text, code", [("1111111111111111", 0), ("1111111111111110", 1), ("1111111111111100", 2),
                                        ("1111111111111101", 3), ("0111111111111111", 31),
                                        ("0011111111111111", 30), ("1011111111111111", 29)])
def test_hand_points(text, code):
    assert decode(text) == (code, False)
    assert decode(int(text, 2)) == (code, False)


def test_neighbours_in_both_orders():
    assert decode(zeros_at(6, 7)) == (14, False)
    assert decode(zeros_at(7, 8)) == (16, False)
    assert decode(zeros_at(7, 6)) == decode(zeros_at(6, 7))
    assert decode("1111111100111111") == (14, False)
    assert decode("1111111001111111") == (16, False)


@pytest.mark.parametrize("latches", [(6, 8), (0, 15), (5, 6, 7), (0, 1, 2, 3), tuple(range(16))])
def test_other_words_flag(latches):
    assert decode(zeros_at(*latches)) == (0, True)


# ENUMERATION
def test_every_word_against_the_positions_of_its_zeros(every_word):
    for word, result in enumerate(every_word):
        assert result == by_positions(f"{word:016b}"), f"{word:016b}"


def test_every_word_against_the_rule_from_the_codes(every_word):
    assert every_word == decoder_check.expected()


def test_one_unflagged_word_for_each_code(every_word):
    unflagged = {word: result.code for word, result in enumerate(every_word) if not result.flag}
    assert sorted(unflagged.values()) == list(range(32))
    assert decoder_check.unflagged(every_word) == []


def test_vectorised_equals_scalar(every_word):
    codes, flags = decode_words(np.arange(WORDS))
    assert codes.dtype == np.int16 and flags.dtype == bool
    assert [Decoded(int(code), bool(flag)) for code, flag in zip(codes, flags)] == every_word


@pytest.mark.parametrize("dtype", [np.uint16, np.int32, np.uint64])
def test_vectorised_keeps_shape_and_takes_integer_kinds(dtype):
    words = np.array([[zeros_at(0), zeros_at(6, 7)], [zeros_at(7, 8), zeros_at(6, 8)]], dtype)
    codes, flags = decode_words(words)
    assert codes.tolist() == [[1, 14], [16, 0]]
    assert flags.tolist() == [[False, False], [False, True]]


def test_vectorised_empty():
    codes, flags = decode_words(np.array([], np.int64))
    assert codes.size == 0 and flags.size == 0


# GARBLED WORDS
@pytest.mark.parametrize("text, message", [("111111111111111", "15 characters"), ("11111111111111111", "17 characters"),
                                           ("", "0 characters"), ("111111111111111x", "other than 0 and 1"),
                                           (" 111111111111111", "other than 0 and 1"),
                                           ("0b11111111111111", "other than 0 and 1"),
                                           ("1111_11111111111", "other than 0 and 1")])
def test_garbled_string_fails(text, message):
    with pytest.raises(ValueError, match=message):
        decode(text)


@pytest.mark.parametrize("value", [-1, WORDS, np.int64(WORDS)])
def test_number_just_outside_fails(value):
    with pytest.raises(ValueError, match="outside 0 to 65535"):
        decode(value)


@pytest.mark.parametrize("value", [1.0, None, True, b"1111111111111111", np.float64(3)])
def test_other_types_fail(value):
    with pytest.raises(TypeError, match="neither"):
        word_value(value)


@pytest.mark.parametrize("words", [[0, -1], [WORDS, 0]])
def test_vectorised_outside_fails(words):
    with pytest.raises(ValueError, match="1 words lie outside"):
        decode_words(np.array(words))


@pytest.mark.parametrize("words", [np.array([1.0, 2.0]), np.array([True]), np.array(["1111111111111111"])])
def test_vectorised_other_kinds_fail(words):
    with pytest.raises(TypeError, match="integer array"):
        decode_words(words)


def test_word_text():
    assert word_text(1) == "0000000000000001"
    assert word_text("1111111111111110") == "1111111111111110"


# ICARUS
@pytest.fixture(scope="module")
def icarus_text(tmp_path_factory):
    build = tmp_path_factory.mktemp("icarus")
    run_icarus(build)
    return (build / "decoder_tb.txt").read_text()


def test_icarus_against_python(icarus_text, every_word):
    assert read_icarus(icarus_text) == every_word


def test_truncated_icarus_output_fails(icarus_text):
    lines = icarus_text.splitlines()
    with pytest.raises(Unusable, match="ends without"):
        read_icarus("\n".join(lines[:40000]))
    with pytest.raises(Unusable, match="holds 65535 words"):
        read_icarus("\n".join(lines[:-2] + lines[-1:]))
    with pytest.raises(Unusable, match="ends without"):
        read_icarus("")


@pytest.mark.parametrize("line, message", [("1111111111111110 1", "not 'word code flag'"),
                                           ("1111111111111110 1 x", "not 'word code flag'"),
                                           ("111111111111110 1 0", "not 'word code flag'"),
                                           ("1111111111111110 32 0", "outside 0 to 31"),
                                           ("1111111111111100 2 0", "not 1111111111111110")])
def test_garbled_icarus_line_fails(icarus_text, line, message):
    lines = icarus_text.splitlines()
    lines[WORDS - 2] = line
    with pytest.raises(Unusable, match=message):
        read_icarus("\n".join(lines))


def test_wrong_count_line_fails(icarus_text):
    with pytest.raises(Unusable, match="says 65535"):
        read_icarus(icarus_text.replace("words 65536", "words 65535"))


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Unusable, match="iverilog is not on PATH"):
        run_icarus(tmp_path / "build")


def test_missing_source_fails(tmp_path):
    shutil.copy(ROOT / "verilog" / "decoder_tb.v", tmp_path)
    with pytest.raises(Unusable, match="decoder.v is missing"):
        run_icarus(tmp_path / "build", verilog=tmp_path)


def test_failed_compile_fails(tmp_path):
    shutil.copy(ROOT / "verilog" / "decoder_tb.v", tmp_path)
    (tmp_path / "decoder.v").write_text("module decoder (input [15:0] word\nendmodule\n")
    with pytest.raises(Unusable, match="iverilog failed"):
        run_icarus(tmp_path / "build", verilog=tmp_path)


def test_icarus_unknown_bit_gives_unknown_code(tmp_path):
    bench = tmp_path / "decoder_x_tb.v"
    bench.write_text("""`timescale 1ns / 1ps
module decoder_x_tb;
    reg  [15:0] word;
    wire [4:0]  code;
    wire        flag;
    decoder dut (.word(word), .code(code), .flag(flag));
    initial begin
        word = 16'b1111111x11111111;
        #1 $display("%b %b %b", word, code, flag);
        word = 16'b111111111111111z;
        #1 $display("%b %b %b", word, code, flag);
    end
endmodule
""")
    program = tmp_path / "decoder_x_tb.vvp"
    subprocess.run(["iverilog", "-g2005", "-o", str(program), str(ROOT / "verilog" / "decoder.v"), str(bench)],
                   check=True)
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    assert ran.stdout.splitlines() == ["1111111x11111111 xxxxx x", "111111111111111z xxxxx x"]


# COMPARISONS
def test_differences_in_both_orders(every_word):
    changed = list(every_word)
    changed[zeros_at(3)] = Decoded(9, False)
    assert decoder_check.differences(changed, every_word) == [zeros_at(3)]
    assert decoder_check.differences(every_word, changed) == [zeros_at(3)]
    with pytest.raises(Unusable, match="65535 decoded words"):
        decoder_check.differences(every_word[:-1], every_word)


def test_unflagged_names_a_missing_and_a_repeated_code(every_word):
    changed = list(every_word)
    changed[zeros_at(3)] = Decoded(9, False)
    assert decoder_check.unflagged(changed) == [
        "32 words decode without the flag; codes missing [7], codes repeated [9]"]
    changed[zeros_at(5, 9)] = Decoded(4, False)
    assert decoder_check.unflagged(changed) == [
        "33 words decode without the flag; codes missing [7], codes repeated [4, 9]"]


def test_code_word_outside_fails():
    for code in (-1, 32):
        with pytest.raises(ValueError, match="outside 0 to 31"):
            decoder_check.code_word(code)


def test_check_without_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert decoder_check.main(["--build", str(tmp_path)]) == 2
    assert "FAIL, unusable: iverilog is not on PATH" in capsys.readouterr().out


# PLANTED FAULT
def test_tap_swap_fault_is_caught(tmp_path):
    fault = ROOT / "tests" / "faults" / "decoder_tap_swap.patch"
    assert fault.read_text().startswith("Deliberate test bug")
    for folder in ("gibladder", "verilog"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patched = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    check = subprocess.run([sys.executable, "-m", "gibladder.converter.decoder_check"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert check.returncode == 1, check.stdout + check.stderr
    assert "python decoder against verilog/decoder.v in Icarus: 6 of 65536 words differ" in check.stdout
    assert "python decoder against the rule from the codes: 6 of 65536 words differ" in check.stdout


# COMMAND LINE AND NOTES
def test_command_line(root):
    done = subprocess.run([sys.executable, "-m", "gibladder", "decode", "1111111111111110", "1111111100111011"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["1111111111111110 code 1 flag 0", "1111111100111011 code 0 flag 1"]


def test_command_line_garbled_word_fails(root):
    done = subprocess.run([sys.executable, "-m", "gibladder", "decode", "0111111111111111", "11112"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == "0111111111111111 code 31 flag 0\n"
    assert "'11112' has 5 characters" in done.stderr


def test_notes_table_holds_the_32_words(root):
    rows = re.findall(r"^\s*\*\s+-\s+(\d+)\n\s+-\s+``([01]{16})``", (root / "doc" / "decoder.rst").read_text(),
                      re.MULTILINE)
    assert [int(code) for code, _ in rows] == list(range(32))
    for code, word in rows:
        assert decode(word) == (int(code), False)
