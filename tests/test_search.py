"""Controller benches in Icarus: calibration search, conversion and reset."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "noarc_ctrl.sv"
LOGIC = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"

# 41 gains by 21 offsets, 5 gains by 2 offset sets by 95 levels, and wake-up
SEARCH_TOTAL = 41 * 21 + 5 * 2 * (33 + 62) + 1
RESET_TOTAL = 6

CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
MISS = re.compile(r"^miss: (.+?) \| ", re.MULTILINE)


def listed_misses(path):
    lines = Path(path).read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def run_bench(tmp_path, sources, name, plusargs=()):
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
        check=True, capture_output=True, text=True, timeout=120,
    )
    print(f"running {name}")
    result = subprocess.run(
        ["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=900,
    )
    print(result.stdout)
    return result.returncode, result.stdout


def check_run(returncode, output, total, expected):
    closings = CLOSING.findall(output)
    assert len(closings) == 1, "no closing line"
    passed, failed = map(int, closings[0])
    assert passed + failed == total, f"{passed + failed} of {total} cases checked"
    misses = MISS.findall(output)
    assert len(misses) == failed, "a failed case is not named"
    assert len(set(misses)) == len(misses), "two cases share a name"
    assert "error:" not in output
    assert returncode == 0 or failed > 0, f"the bench exited with {returncode}"
    unlisted = sorted(set(misses) - expected)
    fixed = sorted(expected - set(misses))
    assert not unlisted, f"misses not in the list: {unlisted[:5]} ({len(unlisted)} in all)"
    assert not fixed, f"listed misses that now pass: {fixed[:5]} ({len(fixed)} in all)"
    return passed, failed


def test_check_run():
    assert CLOSING.findall("x\n12 passed, 3 failed\n") == [("12", "3")]
    assert CLOSING.findall("12 passed, 3 failed, extra\n") == []
    one_miss = "miss: case a | detail\n10 passed, 1 failed\n"
    assert check_run(1, one_miss, 11, {"case a"}) == (10, 1)

    # an unlisted miss, a listed case that passes, a short count, no closing line
    with pytest.raises(AssertionError, match="not in the list"):
        check_run(1, one_miss, 11, set())
    with pytest.raises(AssertionError, match="now pass"):
        check_run(0, "11 passed, 0 failed\n", 11, {"case a"})
    with pytest.raises(AssertionError, match="of 12 cases"):
        check_run(1, one_miss, 12, {"case a"})
    with pytest.raises(AssertionError, match="closing"):
        check_run(0, "no result\n", 11, set())

    # a failure that no miss line names, and a crash with nothing missed
    with pytest.raises(AssertionError, match="not named"):
        check_run(1, "10 passed, 1 failed\n", 11, set())
    with pytest.raises(AssertionError, match="exited"):
        check_run(2, "11 passed, 0 failed\n", 11, set())


def test_search(tmp_path):
    returncode, output = run_bench(
        tmp_path,
        [CONTROLLER, LOGIC / "stage_model.sv", LOGIC / "protocol_monitor.sv", LOGIC / "search_tb.sv"],
        "search_tb",
    )
    expected = listed_misses(CASES / "search_misses.txt")
    passed, failed = check_run(returncode, output, SEARCH_TOTAL, expected)
    print(f"search bench: {passed} passed, {failed} listed misses")


def test_reset(tmp_path):
    returncode, output = run_bench(tmp_path, [CONTROLLER, LOGIC / "reset_tb.sv"], "reset_tb")
    expected = listed_misses(CASES / "reset_misses.txt")
    passed, failed = check_run(returncode, output, RESET_TOTAL, expected)
    print(f"reset bench: {passed} passed, {failed} listed misses")
