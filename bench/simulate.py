"""Runs whole-circuit decks for the command benches under signoff's header."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from elaramp.stimulus import pin_sources  # noqa: E402
from elaramp.waveform import FIRST_EDGE, read_table  # noqa: E402

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# supplies and the reference current, which a ramped start takes from zero
RAMPED = {
    "Vdda vdda 0 {vdd}": "Vdda vdda 0 pwl(0 0 {ramp} {{vdd}})",
    "Vddd vddd 0 {vdd}": "Vddd vddd 0 pwl(0 0 {ramp} {{vdd}})",
    "Vref_supply ref_supply 0 {vdd}": "Vref_supply ref_supply 0 pwl(0 0 {ramp} {{vdd}})",
    "Iref ref_supply iref 0.5u": "Iref ref_supply iref pwl(0 0 {ramp} 0.5u)",
}


# the fixture's clock line, its delay being FIRST_EDGE
CLOCK = "Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)"


# With the op-amp extracted, the whole circuit's operating point went to NaN through gmin and source
# stepping at slow, 1.32 V, 0 C and trim code 6, and converged with 1e15 ohm from every node (1 fA at
# 1 V). The shunt in turn lost the leak decay's at slow, 1.08 V, 0 C, which converges without it, so
# a deck whose operating point is lost runs once more with the other setting.
SHUNTS = ["", " rshunt=1e15"]
OPERATING_POINT_LOST = "Transient op failed"


class SimulationError(RuntimeError):
    pass


def write_startup(folder):
    """ngspice's start-up file in folder: one thread and the kit's compiled models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck, folder, log):
    """Runs deck in folder with its log; returns ngspice's exit code, the log's text and its error lines."""
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    return result.returncode, text, errors


def run_folder(supply_ramp=None, clock_delay=None):
    """The run's folder, with ngspice's start-up file and the project's decks.

    The macro and the fixture name files by the project's root, which signoff
    fills in for plain decks only, so the copies here carry it written out.
    With supply_ramp, the fixture's supplies and reference current rise from
    zero over that many seconds. With clock_delay, the clock's first rising
    edge comes that many seconds late.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_startup(folder)
    for source in ("spice/elaramp.sp", "bench/fixture.sp"):
        text = (ROOT / source).read_text().replace("$ROOT", str(ROOT))
        (folder / Path(source).name).write_text(text)
    if supply_ramp is not None:
        ramped_sources(folder, supply_ramp)
    if clock_delay is not None:
        delayed_clock(folder, clock_delay)
    return folder


def delayed_clock(folder, delay):
    """The fixture's copy with the clock held low for delay seconds more."""
    fixture = folder / "fixture.sp"
    text = fixture.read_text()
    if text.count(CLOCK) != 1:
        raise SimulationError(f"bench/fixture.sp has no single line '{CLOCK}' to delay")
    fixture.write_text(text.replace(CLOCK, CLOCK.replace("0.5u", f"{FIRST_EDGE + delay:.6g}")))


def ramped_sources(folder, ramp):
    """A copy of the bench sources with ramped supplies, included by the fixture's copy."""
    text = (ROOT / "bench/sources.sp").read_text()
    for line, ramped in RAMPED.items():
        if text.count(line) != 1:
            raise SimulationError(f"bench/sources.sp has no single line '{line}' to ramp")
        text = text.replace(line, ramped.format(ramp=f"{ramp:.6g}"))
    (folder / "sources.sp").write_text(text)
    fixture = folder / "fixture.sp"
    included = f".include {ROOT / 'bench/sources.sp'}"
    if included not in fixture.read_text():
        raise SimulationError("the fixture does not include bench/sources.sp")
    fixture.write_text(fixture.read_text().replace(included, f".include {folder / 'sources.sp'}"))


def simulate(name, sequence, stop, saves, trim_code, leak_on, vdd=None, temp=None, supply_ramp=None,
             step=5e-9, clock_delay=None):
    """Runs the macro in its bench fixture through a code sequence.

    vdd and temp, when given, replace the corner's own, supply_ramp starts
    the supplies from zero, and clock_delay holds the clock back. step is the
    transient's print step, which also caps its time step. Returns the time axis and one array for each saved
    vector.
    """
    folder = run_folder(supply_ramp, clock_delay)
    data = f"{name}.txt"
    lines = [
        f"elaramp {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f".param trim_code={trim_code} leak_on={leak_on}",
        f".include {folder / 'elaramp.sp'}",
        f".include {folder / 'fixture.sp'}",
        *pin_sources(sequence),
    ]
    control = [
        ".control",
        "save " + " ".join(saves),
        f"tran {step:.6g} {stop:.6g}",
        f"wrdata {data} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for attempt, shunt in enumerate(SHUNTS):
        deck.write_text("\n".join(lines + [f".options method=gear reltol=1e-4{shunt}"] + control) + "\n")
        (folder / data).unlink(missing_ok=True)
        returncode, text, errors = run_deck(deck, folder, log)
        if OPERATING_POINT_LOST in text and attempt + 1 < len(SHUNTS):
            print(f"note: {name} lost its operating point, run again with{SHUNTS[attempt + 1]}")
            continue
        break
    if returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}: {errors[:1]}, see {log}")
    if not (folder / data).exists():
        raise SimulationError(f"ngspice wrote no waveform for {deck}, see {log}")
    return read_table(folder / data, len(saves))
