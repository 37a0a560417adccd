import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .decoder import ALL_ONES, CODES, WORDS, Decoded, decode, decode_words, word_text

ROOT = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "verilog"
SOURCES = ("decoder.v", "decoder_tb.v")
LINE = re.compile(r"^([01]{16}) (\d+) ([01])$")
END = re.compile(r"^words (\d+)$")
SHOWN = 5                       # differing words printed for each comparison


class Unusable(Exception):
    """A comparison that cannot be made: a missing tool or source, a failed compile or run, or garbled output."""


# THE RULE FROM THE CODE'S SIDE
def code_word(code):
    """The one word that decodes to a code without the flag."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    if code == 0:
        return ALL_ONES
    if code % 2:
        return ALL_ONES & ~(1 << (code - 1) // 2)
    return ALL_ONES & ~(3 << (code // 2 - 1))


def expected():
    valid = {code_word(code): code for code in range(CODES)}
    return [Decoded(valid[word], False) if word in valid else Decoded(0, True) for word in range(WORDS)]


# ICARUS
def read_icarus(text):
    """Decoded words from the testbench's output, which must hold every word once and in order."""
    lines = text.splitlines()
    if not lines or not END.match(lines[-1]):
        raise Unusable(f"Icarus output ends without its 'words N' line after {len(lines)} lines")
    count = int(END.match(lines[-1]).group(1))
    if count != WORDS or len(lines) - 1 != WORDS:
        raise Unusable(f"Icarus output holds {len(lines) - 1} words and says {count}, not {WORDS}")

    found = []
    for number, line in enumerate(lines[:-1], 1):
        match = LINE.match(line)
        if not match:
            raise Unusable(f"Icarus output line {number} is not 'word code flag': {line!r}")
        word, code, flag = int(match.group(1), 2), int(match.group(2)), match.group(3) == "1"
        if word != number - 1:
            raise Unusable(f"Icarus output line {number} holds word {match.group(1)}, not {word_text(number - 1)}")
        if code >= CODES:
            raise Unusable(f"Icarus output line {number} gives code {code}, outside 0 to {CODES - 1}")
        found.append(Decoded(code, flag))
    return found


def run_icarus(build, verilog=VERILOG):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Unusable(f"{tool} is not on PATH")
    sources = [Path(verilog) / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise Unusable(f"{source} is missing")

    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    program = build / "decoder_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise Unusable(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if ran.returncode:
        raise Unusable(f"vvp failed with exit {ran.returncode}: {ran.stderr.strip()}")
    (build / "decoder_tb.txt").write_text(ran.stdout)
    return read_icarus(ran.stdout)


# COMPARISONS
def differences(found, reference):
    if len(found) != len(reference):
        raise Unusable(f"{len(found)} decoded words against {len(reference)}")
    return [word for word, (one, other) in enumerate(zip(found, reference)) if one != other]


def unflagged(found):
    """Problems with the words that decode without the flag: there must be one for each code."""
    codes = sorted(result.code for result in found if not result.flag)
    if codes == list(range(CODES)):
        return []
    missing = sorted(set(range(CODES)) - set(codes))
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    return [f"{len(codes)} words decode without the flag; "
            f"codes missing {missing or 'none'}, codes repeated {repeated or 'none'}"]


def report(title, found, reference, names):
    differ = differences(found, reference)
    for word in differ[:SHOWN]:
        one, other = found[word], reference[word]
        print(f"  {word_text(word)}: {names[0]} code {one.code} flag {one.flag:d}, "
              f"{names[1]} code {other.code} flag {other.flag:d}")
    if differ:
        print(f"decoder_check: {title}: {len(differ)} of {WORDS} words differ")
    else:
        print(f"decoder_check: {title}: {WORDS} words agree")
    return len(differ)


def timed(step):
    start = time.perf_counter()
    result = step()
    return result, time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibladder.converter.decoder_check",
                                     description="Every latch word through the Python decoder, its vectorised "
                                                 "form and the Verilog decoder in Icarus.")
    parser.add_argument("--build", default=str(ROOT / "build" / "verilog"), help="folder for the Icarus files")
    arguments = parser.parse_args(argv)

    rule = expected()
    python, python_seconds = timed(lambda: [decode(word) for word in range(WORDS)])
    vectorised, vector_seconds = timed(lambda: decode_words(np.arange(WORDS)))
    vectorised = [Decoded(int(code), bool(flag)) for code, flag in zip(*vectorised)]
    try:
        icarus, icarus_seconds = timed(lambda: run_icarus(arguments.build))
    except Unusable as error:
        print(f"decoder_check: FAIL, unusable: {error}")
        return 2
    print(f"decoder_check: python {python_seconds:.3f} s, vectorised {vector_seconds:.4f} s, "
          f"icarus {icarus_seconds:.2f} s")

    problems = unflagged(python)
    for problem in problems:
        print(f"decoder_check: python decoder: {problem}")
    differ = report("python decoder against the rule from the codes", python, rule, ("python", "rule"))
    differ += report("vectorised decoder against the python decoder", vectorised, python, ("vectorised", "python"))
    differ += report("python decoder against verilog/decoder.v in Icarus", python, icarus, ("python", "icarus"))
    if problems or differ:
        print(f"decoder_check: FAIL, {differ} differing words, {len(problems)} other problem(s)")
        return 1
    print(f"decoder_check: PASS, {WORDS} words, {CODES} codes without the flag")
    return 0


if __name__ == "__main__":
    sys.exit(main())
