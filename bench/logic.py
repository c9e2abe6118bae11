#!/usr/bin/env python3
"""Runs the differentiator's self-checking bench with the model, and its reset test, in Icarus.

Both are compiled here from the sources, so the bench needs no build and
reads nothing that another bench wrote.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/elaramp_diff.sv"
MODEL = "model/elaramp_model.sv"
PARAMETERS = "tests/cases/model_nominal.params"
BENCH = "bench/logic/elaramp_diff_tb.sv"
RESET_BENCH = "bench/logic/elaramp_diff_reset_tb.sv"
ECHOED_LINES = 20


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The count printed once in text as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} lines where one was expected")
    if not re.fullmatch(r"[0-9]+", values[0].strip()):
        raise BenchError(f"{name}: cannot read {values[0]!r}")
    return int(values[0])


def judged_lines(text, figure, prefix):
    """The count under figure and the lines that start with prefix, which must agree."""
    count = read_count(text, figure)
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != count:
        raise BenchError(f"{figure} = {count}, but {len(lines)} lines start with '{prefix}'")
    return count, lines


def simulate(folder, name, sources, plusargs=()):
    """Compiles sources into folder/name.vvp, runs it, and returns what it printed."""
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                              cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=ROOT, capture_output=True,
                         text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise BenchError(f"vvp exited with {run.returncode} on {name}:\n{tail}")
    return run.stdout


def echo(lines, log):
    for line in lines[:ECHOED_LINES]:
        print(line)
    if len(lines) > ECHOED_LINES:
        print(f"note: {len(lines) - ECHOED_LINES} more such lines in {log}")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in (RTL, MODEL, PARAMETERS, BENCH, RESET_BENCH):
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    text = simulate(folder, "logic_tb", [RTL, MODEL, BENCH], [f"+model_params={ROOT / PARAMETERS}"])
    failures, failing = judged_lines(text, "failures", "fail: ")
    reset_text = simulate(folder, "reset_tb", [RTL, RESET_BENCH])
    unknown, unknown_lines = judged_lines(reset_text, "unknown_outputs", "unknown: ")

    echo([line for line in text.splitlines() if line.startswith("note: ")], folder / "logic_tb.log")
    echo(failing, folder / "logic_tb.log")
    echo(unknown_lines, folder / "reset_tb.log")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
