#!/usr/bin/env python3
"""Flow bench: the differentiator through the OpenROAD flow, then its routing and its timing at slow and fast."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from elaramp.flowreport import ReportError, check_reset_paths, routing, worst_slacks  # noqa: E402

DESIGN = "elaramp_diff"
PLATFORM = "ihp-sg13g2"
VARIANT = "elaramp"
CORNERS = ("slow", "fast")
SYNCHRONISER = ("sync[0]", "sync[1]")


class FlowError(RuntimeError):
    pass


def output_folder(default, under_signoff="."):
    """SIGNOFF_DIR/under_signoff in a sign-off run, else build/default."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / under_signoff
    else:
        folder = ROOT / "build" / default
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_flow(folder):
    """The whole flow into folder/orfs, from scratch; returns the ORFS work folder."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    log = folder / "flow.log"
    with open(log, "w") as stream:
        status = subprocess.run(["tclsh", str(ROOT / "flow" / "run.tcl"), str(work)],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow failed (exit status {status}); the end of {log}:\n{tail(log)}")
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (stage_folder(work, "results") / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return work


def corner_timing(work, corner, folder):
    """Slacks at one corner from a session of its own on the routed layout."""
    reports = folder / "timing" / corner
    if reports.exists():
        shutil.rmtree(reports)
    reports.mkdir(parents=True)
    environment = dict(os.environ,
                       TIMING_CORNER=corner,
                       TIMING_REPORTS=str(reports),
                       TIMING_ODB=str(stage_folder(work, "results") / "6_final.odb"),
                       TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"))
    log = reports / "openroad.log"
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "timing.tcl")],
                                cwd=reports, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"timing at {corner} failed (exit status {status}); the end of {log}:\n{tail(log)}")

    problems = read(reports / "check_setup.rpt").strip()
    if problems:
        raise FlowError(f"check_setup at {corner}:\n{problems}")

    slacks = worst_slacks(read(reports / "max.rpt"), read(reports / "min.rpt"))
    registers = read(reports / "registers.txt").split()
    checked = check_reset_paths(read(reports / "asynchronous.rpt"), registers, *SYNCHRONISER)
    return slacks, checked


def main():
    folder = output_folder("flow")
    try:
        work = run_flow(folder)
        routed = routing(read(stage_folder(work, "logs") / "5_2_route.log"))
        timing = {corner: corner_timing(work, corner, folder) for corner in CORNERS}
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    checked = {count for _, count in timing.values()}
    print(f"note: recovery and removal from {SYNCHRONISER[1]} timed at {', '.join(map(str, sorted(checked)))} "
          f"registers, slow and fast")
    print(f"drc_violations = {routed.drc}")
    print(f"antenna_violations = {routed.antenna}")
    print(f"route_violations = {routed.violations}")
    for corner, (slacks, _) in timing.items():
        for check, slack in slacks.items():
            print(f"{check}_{corner}_ns = {slack:.3f}")
    print(f"setup_slack_ns = {min(slacks['setup'] for slacks, _ in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(slacks['hold'] for slacks, _ in timing.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
