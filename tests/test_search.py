"""Controller benches in Icarus: calibration search, conversion and reset."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "noarc_ctrl.sv"
LOGIC = ROOT / "tests" / "logic"

# 41 gains by 21 offsets, 5 gains by 2 offset sets by 95 levels, and wake-up
SEARCH_TOTAL = 41 * 21 + 5 * 2 * (33 + 62) + 1
RESET_TOTAL = 6

CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run_bench(tmp_path, sources, name):
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
        check=True, capture_output=True, text=True, timeout=120,
    )
    print(f"running {name}")
    result = subprocess.run(
        ["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=900,
    )
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


def check_closing(output, total):
    closings = CLOSING.findall(output)
    assert len(closings) == 1, "no closing line"
    passed, failed = map(int, closings[0])
    assert passed + failed == total, f"{passed + failed} of {total} cases checked"
    misses = [line for line in output.splitlines() if line.startswith("miss: ")]
    assert len(misses) == failed, "a failed case is not listed"
    assert "error:" not in output
    return passed, failed


def test_closing_pattern():
    assert CLOSING.findall("x\n12 passed, 3 failed\n") == [("12", "3")]
    assert CLOSING.findall("12 passed, 3 failed, extra\n") == []
    with pytest.raises(AssertionError):
        check_closing("10 passed, 1 failed\n", 11)
    with pytest.raises(AssertionError):
        check_closing("9 passed, 1 failed\nmiss: one\n", 11)
    with pytest.raises(AssertionError):
        check_closing("no result\n", 11)
    assert check_closing("10 passed, 1 failed\nmiss: one\n", 11) == (10, 1)


def test_search(tmp_path):
    output = run_bench(
        tmp_path, [CONTROLLER, LOGIC / "stage_model.sv", LOGIC / "search_tb.sv"], "search_tb"
    )
    passed, failed = check_closing(output, SEARCH_TOTAL)
    print(f"search bench: {passed} passed, {failed} listed misses")


def test_reset(tmp_path):
    output = run_bench(tmp_path, [CONTROLLER, LOGIC / "reset_tb.sv"], "reset_tb")
    passed, failed = check_closing(output, RESET_TOTAL)
    print(f"reset bench: {passed} passed, {failed} listed misses")
