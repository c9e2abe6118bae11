"""Block runs that feed the model: the array's bit cells, the passives and the integrator loop.

Each run includes signoff's header and netlist, so the blocks are the ones
that the bench's corner and mismatch sample simulate, the core as extracted.
"""

import os
import subprocess
from pathlib import Path

from simulate import OSDI, ROOT, SimulationError

from elaramp.blocks import bit_cells, passives, read_loop
from elaramp.loop import fit_loop
from elaramp.waveform import read_table

VCM = 0.6

# the fit must follow the loop within these, or the model cannot stand for it
FIT_ERROR_DB = 0.5
FIT_ERROR_DEG = 5.0


def _run(folder, name, settings):
    deck = folder / f"{name}.sp"
    template = (ROOT / f"bench/blocks_{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = template.split("\n", 1)
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={value}" for key, value in settings.items()]
    deck.write_text("\n".join(lines) + "\n" + body)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}: {errors[:1]}, see {log}")
    return text


def block_parameters(trim_code, leak_on, folder=None):
    """Every model parameter from the three block runs, and the loop fit's worst errors.

    The loop runs with the leak as given, and its fit holds the bank and
    leak of the passives run at the same trim code.
    """
    folder = Path(folder or Path(os.environ["SIGNOFF_DIR"]) / "blocks")
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    startup = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(startup) + "\n")

    settings = {"trim_code": trim_code}
    parameters = {"vcm": VCM}
    parameters.update(passives(_run(folder, "passives", settings)))

    _run(folder, "array", settings)
    time, (current,) = read_table(folder / "array.txt", 1)
    parameters.update(bit_cells(time, current))

    _run(folder, "loop", {**settings, "leak_on": leak_on})
    frequency, out, sum_node = read_loop(folder / "loop.txt")
    conductance = parameters["leak_conductance"] if leak_on else 0.0
    fit = fit_loop(frequency, out, sum_node, parameters["capacitance"], conductance)
    if fit.error_db > FIT_ERROR_DB or fit.error_deg > FIT_ERROR_DEG:
        raise SimulationError(f"the loop fit misses the AC run by {fit.error_db:.2f} dB and "
                              f"{fit.error_deg:.1f} deg, more than {FIT_ERROR_DB} dB or {FIT_ERROR_DEG} deg")
    parameters.update(fit.parameters)
    return parameters, fit
