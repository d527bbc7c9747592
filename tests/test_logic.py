"""Controller self-checking bench in Icarus, around the stage model."""

import re

from test_search import CASES, CONTROLLER, LOGIC, MISS, check_run, listed_misses, run_bench

# edge timing of two wake-ups (14 groups a period, the release and the hazards)
TIMING_TOTAL = (1 + (7 + 1 + 5 + 10) * 14 + 1) + (1 + (7 + 1 + 5 + 5) * 14 + 1)
# forced correction rows, forced test codes, clip levels, model test codes
CODE_TOTAL = 32 + 32 + 2 + 8 + 2 + 4
# PD at 93 edges, RST_N at 12
INTERRUPT_TOTAL = 93 + 12
# 41 gains by 5 offset sets
SEARCH_TOTAL = 41 * 5
LOGIC_TOTAL = TIMING_TOTAL + CODE_TOTAL + INTERRUPT_TOTAL + SEARCH_TOTAL

FIGURE = re.compile(r"^failures = (\d+)$", re.MULTILINE)
MISSES = CASES / "logic_misses.txt"


def test_logic(tmp_path):
    sources = [CONTROLLER, LOGIC / "stage_model.sv", LOGIC / "protocol_monitor.sv", LOGIC / "logic_tb.sv"]
    returncode, output = run_bench(tmp_path, sources, "logic_tb", [f"+misses={MISSES}"])
    expected = listed_misses(MISSES)

    # Hold the figure against the misses that the list does not hold
    figures = FIGURE.findall(output)
    assert len(figures) == 1, "no failures figure"
    unlisted = set(MISS.findall(output)) - expected
    assert int(figures[0]) == len(unlisted), f"failures = {figures[0]} against {len(unlisted)} unlisted misses"

    passed, failed = check_run(returncode, output, LOGIC_TOTAL, expected)
    print(f"logic bench: {passed} passed, {failed} listed misses")
