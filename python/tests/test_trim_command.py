import os
import subprocess
import sys
from pathlib import Path

import pytest

from elaramp.trim import NOMINAL_CODE, PHASE_CODES, TARGET_SLOPE, capacitance

PACKAGE_ROOT = Path(__file__).resolve().parents[1]
BASELINE = 0.6


def run(*arguments):
    # numpy's BLAS threads spin at import, so each run is held to one
    environment = dict(os.environ, PYTHONPATH=str(PACKAGE_ROOT), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "elaramp.trim", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, check=False)


def results(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def measurement(path, code, rising, falling=None):
    """A measurement file of a part with the given slopes in volts per code."""
    falling = rising if falling is None else falling
    top = BASELINE + PHASE_CODES * rising
    path.write_text(f"code {code}\nlevels {BASELINE:.6f} {top:.9f} {top - PHASE_CODES * falling:.9f}\n")
    return path


def part_slope(scale, code):
    """Slope at code of a part whose slope at the start code is scale times the target."""
    return TARGET_SLOPE * scale * capacitance(NOMINAL_CODE) / capacitance(code)


# 2 % high needs 10.0488 pF x 1.02 = 10.2498 pF, code 18.08; 3 % low needs 9.7473 pF, code 12.89
@pytest.mark.parametrize("scale, code", [(1.02, 18), (0.97, 13)])
def test_start_measurement_gives_the_hand_computed_code(tmp_path, scale, code):
    start = measurement(tmp_path / "start.txt", NOMINAL_CODE, part_slope(scale, NOMINAL_CODE))
    finished = run("--start", start)
    assert finished.returncode == 0, finished.stderr
    values = results(finished.stdout)
    assert values["trim_code"] == code
    assert values["start_rising_error_pct"] == pytest.approx((scale - 1) * 100, abs=1e-3)
    assert values["start_falling_error_pct"] == pytest.approx((scale - 1) * 100, abs=1e-3)
    assert "trimmed_rising_error_pct" not in values


def test_trimmed_measurement_reports_both_slopes(tmp_path):
    start = measurement(tmp_path / "start.txt", NOMINAL_CODE, TARGET_SLOPE * 1.02)
    # 1.02 x 10.0488 pF / 10.2424 pF leaves +0.072 %, and the falling slope is set 0.5 % lower
    trimmed = measurement(tmp_path / "trimmed.txt", 18, part_slope(1.02, 18), part_slope(1.02, 18) * 0.995)
    finished = run("--start", start, "--trimmed", trimmed)
    assert finished.returncode == 0, finished.stderr
    values = results(finished.stdout)
    assert values["trimmed_rising_error_pct"] == pytest.approx(0.072, abs=1e-3)
    assert values["trimmed_falling_error_pct"] == pytest.approx(-0.428, abs=1e-3)


def test_trimmed_measurement_at_another_code_fails(tmp_path):
    start = measurement(tmp_path / "start.txt", NOMINAL_CODE, TARGET_SLOPE * 1.02)
    trimmed = measurement(tmp_path / "trimmed.txt", 17, part_slope(1.02, 17))
    finished = run("--start", start, "--trimmed", trimmed)
    assert finished.returncode == 2
    assert "measured at code 17, the chosen code is 18" in finished.stderr
    assert finished.stdout == ""


@pytest.mark.parametrize("rising, falling, message", [
    (-TARGET_SLOPE, -TARGET_SLOPE, "sign swapped"),
    (TARGET_SLOPE / 2, TARGET_SLOPE, "one sign"),
    (TARGET_SLOPE * 1.25, TARGET_SLOPE * 1.25, "beyond the bank"),
])
def test_bad_part_fails(tmp_path, rising, falling, message):
    start = measurement(tmp_path / "start.txt", NOMINAL_CODE, rising, falling)
    finished = run("--start", start)
    assert finished.returncode == 1
    assert message in finished.stderr
    assert finished.stdout == ""


def test_sign_swapped_trimmed_measurement_fails(tmp_path):
    start = measurement(tmp_path / "start.txt", NOMINAL_CODE, TARGET_SLOPE * 1.02)
    trimmed = measurement(tmp_path / "trimmed.txt", 18, -TARGET_SLOPE)
    finished = run("--start", start, "--trimmed", trimmed)
    assert finished.returncode == 1
    assert "trimmed.txt" in finished.stderr and "sign swapped" in finished.stderr


@pytest.mark.parametrize("text", [
    "",
    "code 16\n",
    "levels 0.6 0.6704 0.6\n",
    "code 16\nlevels 0.6 0.6704\n",
    "code 16\nlevels 0.6 0.6704 0.6 0.6\n",
    "code 16\nlevels 0.6 0.67o4 0.6\n",
    "code 16\nlevels 0.6 nan 0.6\n",
    "code 16.0\nlevels 0.6 0.6704 0.6\n",
    "code 32\nlevels 0.6 0.6704 0.6\n",
    "code 16\ncode 16\nlevels 0.6 0.6704 0.6\n",
    "code 16\nlevels 0.6 0.6704 0.6\nsimulation aborted\n",
])
def test_garbled_measurement_fails(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    finished = run("--start", path)
    assert finished.returncode == 2
    assert finished.stderr.startswith(f"error: {path}")
    assert finished.stdout == ""


def test_missing_file_fails(tmp_path):
    finished = run("--start", tmp_path / "absent.txt")
    assert finished.returncode == 2
    assert "absent.txt" in finished.stderr


def test_comments_and_blank_lines_are_ignored(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(f"# part 7\n\nlevels 0.6 {BASELINE + PHASE_CODES * TARGET_SLOPE * 1.02:.6f} 0.6  # volts\n"
                    "code 16\n")
    finished = run("--start", path)
    assert finished.returncode == 0, finished.stderr
    assert results(finished.stdout)["trim_code"] == 18
