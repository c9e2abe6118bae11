#!/usr/bin/env python3
"""The differentiator's power during the test tone: routed netlist in Icarus, activity into OpenSTA."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

from elaramp.flowreport import ReportError, activity_annotation, power_report  # noqa: E402
from elaramp.sequence import delivered_steps, tone_sequence  # noqa: E402
from elaramp.stimulus import RESET_PULSE  # noqa: E402
from elaramp.waveform import CLOCK_PERIOD, FIRST_EDGE  # noqa: E402
from flow import DESIGN, FlowError, output_folder, read, run_flow, stage_folder, tail  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
BENCH = "elaramp_diff_power_tb"
NS = 1e9
OUTPUTS = re.compile(r"^(\d+) ([01]+) ([01]+) ([01]) ([01])$")


def wait(nanoseconds):
    return f"#{nanoseconds:.3f}"


def events(sequence):
    """(time in ns, statement) for every pin change, as the analog benches drive the pins."""
    changes = [(0.0, f"code = 8'd{sequence.codes[0]};"), (0.0, "rst_n = 1'b0;")]
    for edge, code in enumerate(sequence.codes[1:], start=1):
        changes.append(((FIRST_EDGE + edge * CLOCK_PERIOD - CLOCK_PERIOD / 2) * NS, f"code = 8'd{code};"))
    for number, edge in enumerate(sorted(sequence.releases)):
        rise = (FIRST_EDGE + edge * CLOCK_PERIOD - CLOCK_PERIOD / 2) * NS
        if number:
            changes.append((rise - RESET_PULSE * NS, "rst_n = 1'b0;"))
        changes.append((rise, "rst_n = 1'b1;"))
    return sorted(changes, key=lambda change: change[0])


def testbench(sequence, window):
    """Drives the pins, prints the outputs a quarter clock after every edge, and dumps the window."""
    period, first = CLOCK_PERIOD * NS, FIRST_EDGE * NS
    lines = [
        "`timescale 1ns / 1ps",
        f"module {BENCH};",
        "  reg clk = 1'b0;",
        "  reg rst_n;",
        "  reg [7:0] code;",
        "  wire [5:0] n_on, p_on;",
        "  wire ovf, clear;",
        "  integer outputs;",
        "  integer clock_edge;",
        "",
        f"  {DESIGN} dut (.clk(clk), .rst_n(rst_n), .code(code), .n_on(n_on), .p_on(p_on), .ovf(ovf), .clear(clear));",
        "",
        "  initial begin",
        f"    {wait(first)};",
        "    forever begin",
        "      clk = 1'b1;",
        f"      {wait(period / 2)} clk = 1'b0;",
        f"      {wait(period / 2)};",
        "    end",
        "  end",
        "",
        "  initial begin",
    ]
    now = 0.0
    for time, statement in events(sequence):
        if time > now:
            lines.append(f"    {wait(time - now)};")
            now = time
        lines.append(f"    {statement}")
    lines += [
        "  end",
        "",
        "  initial begin",
        '    outputs = $fopen("outputs.txt", "w");',
        f"    {wait(first + period / 4)};",
        f"    for (clock_edge = 0; clock_edge < {sequence.clocks}; clock_edge = clock_edge + 1) begin",
        '      $fdisplay(outputs, "%0d %b %b %b %b", clock_edge, n_on, p_on, ovf, clear);',
        f"      {wait(period)};",
        "    end",
        "  end",
        "",
        "  initial begin",
        f"    {wait(window[0])};",
        '    $dumpfile("tone.vcd");',
        "    $dumpvars(0, dut);",
        f"    {wait(window[1] - window[0])};",
        "    $dumpflush;",
        "    $fclose(outputs);",
        "    $finish;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def check_outputs(text, sequence, clocks):
    """Every edge's n_on and p_on against the delivered steps, and no unknown output."""
    steps, _ = delivered_steps(sequence.codes, sequence.releases)
    rows = text.splitlines()
    if len(rows) < clocks:
        raise FlowError(f"the simulation printed {len(rows)} edges of {clocks}")
    for edge, row in enumerate(rows[:clocks]):
        match = OUTPUTS.match(row)
        if not match:
            raise FlowError(f"edge {edge}: unreadable or unknown outputs: {row!r}")
        n_on, p_on = int(match.group(2), 2), int(match.group(3), 2)
        step = steps[edge]
        if (n_on, p_on) != (max(step, 0), max(-step, 0)):
            raise FlowError(f"edge {edge}: n_on {n_on} and p_on {p_on} where the step is {step}")


def simulate(netlist, folder, sequence, window):
    clocks = sum(1 for edge in range(sequence.clocks) if (FIRST_EDGE + edge * CLOCK_PERIOD) * NS < window[1])
    (folder / "testbench.v").write_text(testbench(sequence, window))
    sources = ["testbench.v", str(Path(netlist).resolve()), str(KIT / "verilog" / "sg13g2_stdcell.v"),
               str(KIT / "verilog" / "sg13g2_udp.v")]
    log = folder / "icarus.log"
    with open(log, "w") as stream:
        for command in (["iverilog", "-g2012", "-o", "tone.vvp", "-s", BENCH] + sources, ["vvp", "-n", "tone.vvp"]):
            status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
            if status:
                raise FlowError(f"{command[0]} failed (exit status {status}); the end of {log}:\n{tail(log)}")
    vcd = folder / "tone.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the simulation left no {vcd.name}")
    check_outputs(read(folder / "outputs.txt"), sequence, clocks)
    return vcd


def logic_power(corner, folder=None):
    """Flow, simulation and OpenSTA in folder; returns flowreport.Power in watts."""
    if corner not in LIBERTY:
        raise FlowError(f"no Liberty for corner {corner}")
    folder = Path(folder).resolve() if folder else output_folder(f"flow_power/{corner}", "logic_power")
    folder.mkdir(parents=True, exist_ok=True)
    work = run_flow(folder)
    results = stage_folder(work, "results")

    sequence = tone_sequence()
    (first, _), (last, _) = sequence.points
    window = ((FIRST_EDGE + (first - 0.25) * CLOCK_PERIOD) * NS, (FIRST_EDGE + (last - 0.25) * CLOCK_PERIOD) * NS)
    simulation = folder / "simulation"
    if simulation.exists():
        shutil.rmtree(simulation)
    simulation.mkdir()
    vcd = simulate(results / "6_final.v", simulation, sequence, window)

    reports = folder / "power"
    if reports.exists():
        shutil.rmtree(reports)
    reports.mkdir()
    environment = dict(os.environ,
                       POWER_LIBERTY=str(KIT / "lib" / LIBERTY[corner]),
                       POWER_NETLIST=str(results / "6_final.v"),
                       POWER_SPEF=str(results / "6_final.spef"),
                       POWER_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       POWER_VCD=str(vcd),
                       POWER_SCOPE=f"{BENCH}/dut",
                       POWER_REPORTS=str(reports))
    log = reports / "sta.log"
    with open(log, "w") as stream:
        status = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")],
                                cwd=reports, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"OpenSTA failed (exit status {status}); the end of {log}:\n{tail(log)}")
    activity_annotation(read(reports / "annotation.rpt"))
    return power_report(read(reports / "power.rpt"))


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        power = logic_power(corner)
    except (FlowError, ReportError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_internal_uw = {power.internal * 1e6:.4f}")
    print(f"logic_switching_uw = {power.switching * 1e6:.4f}")
    print(f"logic_leakage_uw = {power.leakage * 1e6:.5f}")
    print(f"logic_power_uw = {power.total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
