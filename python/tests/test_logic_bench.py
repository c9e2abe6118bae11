import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

from logic import BenchError, judged_lines, read_count  # noqa: E402

BENCH_OUTPUT = """\
note: clock stopped 1 edges after the jump from 0 to 255 holds n_on 63 p_on 0, reference 63 0
fail: clock 1038 at 1037.002 us, code 160 n_on 0 p_on 0 ovf 0 clear 0, expected 63 0 1 0
fail: clock 1038 at 1037.002 us, delivered sum 96, expected acc 159
note: 4508 clocks judged
failures = 2
"""


def test_failures_and_their_lines_are_read():
    count, lines = judged_lines(BENCH_OUTPUT, "failures", "fail: ")
    assert count == 2
    assert lines[1].endswith("expected acc 159")


def test_count_is_read_whole():
    assert read_count("unknown_outputs = 12\n", "unknown_outputs") == 12
    assert read_count("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_count_that_disagrees_with_its_lines_fails():
    with pytest.raises(BenchError):
        judged_lines(BENCH_OUTPUT.replace("failures = 2", "failures = 1"), "failures", "fail: ")


@pytest.mark.parametrize("text", [
    "",
    "note: 4508 clocks judged\n",
    "failures = two\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "failures = 3 4\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        read_count(text, "failures")
