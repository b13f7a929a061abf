"""Pattern logic tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("pattern_gen.sv", "gearbox.sv", "prbs_check.sv")]
WORD_BITS = 20

# Lane segments as asked, in bits
SEGMENTS = [("warmup", 80), ("prbs", 340), ("square", 32), ("zeros", 20)]


def progress(message):
    print(f"[test_rtl] {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, folder):
    progress("running " + " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        progress("  " + line)
    return result.returncode, output


def build_and_run(bench, folder, *plusargs):
    image = folder / (bench + ".vvp")
    sources = [str(path) for path in RTL] + [str(ROOT / "tb" / (bench + ".sv"))]
    code, output = run([tool("iverilog"), "-g2012", "-o", str(image)] + sources, folder)
    assert code == 0, f"iverilog failed on {bench}"
    code, output = run([tool("vvp"), "-n", str(image)] + list(plusargs), folder)
    assert code == 0, f"{bench} exited with {code}"
    return output


def prbs7(count):
    """x^7 + x^6 + 1 from an all-ones seed, new bit first"""
    history = [1] * 7
    bits = []
    for _ in range(count):
        bit = history[-6] ^ history[-7]
        bits.append(bit)
        history.append(bit)
    return bits


def sent_bits(asked):
    return -(-asked // WORD_BITS) * WORD_BITS


def test_pattern_bench(tmp_path):
    output = build_and_run("tb_pattern", tmp_path)
    assert re.search(r"^failures = 0$", output, re.MULTILINE), "tb_pattern did not report failures = 0"
    assert re.search(r"^reset_unknown_outputs = 0$", output, re.MULTILINE)


def test_lane_words(tmp_path):
    build_and_run("tb_lane_words", tmp_path, "+words=lane_words.txt", "+bits=lane_bits.txt")
    words = (tmp_path / "lane_words.txt").read_text().split()
    rows = [line.split() for line in (tmp_path / "lane_bits.txt").read_text().splitlines()]

    # Check the counts and the format
    total = sum(sent_bits(asked) for _, asked in SEGMENTS)
    progress(f"checking {len(words)} words and {len(rows)} bits against {total} bits")
    assert len(words) * 10 == total
    assert len(rows) == total
    assert all(re.fullmatch(r"[01]{10}", word) for word in words)

    # Check that both files carry the same stream
    stream = [int(digit) for word in words for digit in reversed(word)]
    assert stream == [int(row[0]) for row in rows]

    # Check the segment markers
    expected_markers = [name for name, asked in SEGMENTS for _ in range(sent_bits(asked))]
    assert [row[1] for row in rows] == expected_markers

    # Check the PRBS7 stretch against the reference
    progress("comparing the first 127 bits with a Python PRBS7")
    assert stream[:127] == prbs7(127)
    prbs_end = sent_bits(80) + sent_bits(340)
    assert stream[:prbs_end] == prbs7(prbs_end)

    # Check the square bursts and the closing zeros
    square = [bit for bit, row in zip(stream, rows) if row[1] == "square"]
    zeros = [bit for bit, row in zip(stream, rows) if row[1] == "zeros"]
    assert square == ([1] * 8 + [0] * 8) * 2 + [1] * 8
    assert zeros == [0] * 20

    # Check that every edge after eight equal bits has eight bits after it
    edges = [index for index in range(8, total) if len(set(stream[index - 8:index])) == 1
             and stream[index] != stream[index - 1]]
    progress(f"edges after eight equal bits at {edges}")
    assert edges == [prbs_end + offset for offset in (8, 16, 24, 32, 40)]
    assert all(edge + 8 <= total for edge in edges)


@pytest.mark.parametrize("top", ["pattern_gen", "gearbox", "prbs_check"])
def test_synthesis(tmp_path, top):
    sources = " ".join(str(path) for path in RTL)
    code, output = run([tool("yosys"), "-p", f"read_slang {sources}; synth -top {top}"], tmp_path)
    assert code == 0, f"yosys failed on {top}"
    assert not re.search(r"\$_DLATCH", output), f"{top} has a latch"
    cells = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    progress(f"{top}: {cells[-1] if cells else '?'} cells, no latch")
