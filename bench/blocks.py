"""Block runs that feed the model: the array's bit cells, the passives, the integrator loop and its noise.

Each run includes signoff's header and netlist, so the blocks are the ones
that the bench's corner and mismatch sample simulate, the core as extracted.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from simulate import ROOT, SimulationError, run_deck, write_startup

from elaramp.blocks import array_sequence, bit_cells, passives, read_loop
from elaramp.loop import fit_loop
from elaramp.noise import RUNS as NOISE_RUNS
from elaramp.noise import cell_noise, device_totals, read_noise_table
from elaramp.stimulus import pin_sources
from elaramp.waveform import read_table

VCM = 0.6

# the fit must follow the loop within these, or the model cannot stand for it
FIT_ERROR_DB = 0.5
FIT_ERROR_DEG = 5.0


def _run(folder, name, settings, template=None, sources=()):
    """One block run in its own folder under folder; returns its log's text.

    sources are lines added to the deck, such as the pin sources of a code sequence.
    """
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    write_startup(folder)

    deck = folder / f"{name}.sp"
    text = (ROOT / f"bench/blocks_{template or name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    # the last .param wins, so the settings follow the deck's own defaults
    if body.count("\n.control") != 1:
        raise SimulationError(f"bench/blocks_{template or name}.sp has no single .control line")
    overrides = "".join(f".param {key}={value}\n" for key, value in settings.items())
    overrides += "".join(f"{line}\n" for line in sources)
    body = body.replace("\n.control", "\n" + overrides + ".control")
    deck.write_text("\n".join(lines) + "\n" + body)
    log = folder / f"{name}.log"
    returncode, text, errors = run_deck(deck, folder, log)
    if returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}: {errors[:1]}, see {log}")
    return text


def block_parameters(trim_code, leak_on, folder=None, noise=False):
    """Every model parameter from the block runs, the loop fit's worst errors, and the noise.

    The passives, each side of the array and the loop run at once, one
    ngspice each, unless ELARAMP_BLOCK_JOBS asks for fewer at a time. The
    loop runs with the leak as given, and its fit holds the bank and leak of
    the passives run at the same trim code. With noise, the noise run joins
    them and its densities come third, else None.
    """
    folder = Path(folder or Path(os.environ["SIGNOFF_DIR"]) / "blocks")
    settings = {"trim_code": trim_code}
    runs = {
        "passives": (settings, None, ()),
        "array_n": (settings, "array", pin_sources(array_sequence("n"))),
        "array_p": (settings, "array", pin_sources(array_sequence("p"))),
        "loop": ({**settings, "leak_on": leak_on}, None, ()),
    }
    if noise:
        runs["noise"] = ({**settings, "leak_on": leak_on}, None, ())
    # ELARAMP_BLOCK_JOBS caps the runs at once on a shared machine
    jobs = int(os.environ.get("ELARAMP_BLOCK_JOBS", len(runs)))
    if jobs < 1:
        raise SimulationError(f"ELARAMP_BLOCK_JOBS is {jobs}, not a positive count")
    with ThreadPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        logs = {name: pool.submit(_run, folder, name, run_settings, template, sources)
                for name, (run_settings, template, sources) in runs.items()}
        logs = {name: future.result() for name, future in logs.items()}

    parameters = {"vcm": VCM}
    parameters.update(passives(logs["passives"]))
    for side in ("n", "p"):
        time, (current,) = read_table(folder / f"array_{side}" / "array.txt", 1)
        parameters.update(bit_cells(time, current, side))

    frequency, out, sum_node = read_loop(folder / "loop" / "loop.txt")
    conductance = parameters["leak_conductance"] if leak_on else 0.0
    fit = fit_loop(frequency, out, sum_node, parameters["capacitance"], conductance)
    if fit.error_db > FIT_ERROR_DB or fit.error_deg > FIT_ERROR_DEG:
        raise SimulationError(f"the loop fit misses the AC run by {fit.error_db:.2f} dB and "
                              f"{fit.error_deg:.1f} deg, more than {FIT_ERROR_DB} dB or {FIT_ERROR_DEG} deg")
    parameters.update(fit.parameters)
    if not noise:
        return parameters, fit, None

    # KLU gives wrong .noise results, so only a run on Sparse is taken
    solvers = set(re.findall(r"^Using (\S+)", logs["noise"], re.MULTILINE))
    if solvers != {"SPARSE"}:
        raise SimulationError(f"the noise run used the solvers {sorted(solvers)}, not Sparse alone, "
                              f"see {folder / 'noise' / 'noise.log'}")
    device_totals(logs["noise"])
    tables = {name: read_noise_table(folder / "noise" / f"noise_{name}.txt") for name in NOISE_RUNS}
    return parameters, fit, cell_noise(tables)
