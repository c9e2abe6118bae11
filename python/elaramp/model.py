"""The real-number model of the macro, run in Icarus Verilog."""

import argparse
import math
import shutil
import subprocess
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from .waveform import CLOCK_PERIOD, FIRST_EDGE

MODEL_STEP = CLOCK_PERIOD / 64

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "model" / "elaramp_model_drive.sv", ROOT / "model" / "elaramp_model.sv",
           ROOT / "rtl" / "elaramp_diff.sv"]
IMAGE = "elaramp_model.vvp"

BITS = 6
UNIT_CURRENT = 11.0e-9
BIT_GROUPS = ("n_current", "p_current", "n_delay", "p_delay", "n_charge", "p_charge")
NAMES = (("vcm",)
         + tuple(f"{group}_{bit}" for group in BIT_GROUPS for bit in range(BITS))
         + ("capacitance", "leak_conductance", "clear_conductance", "sum_capacitance",
            "load_capacitance", "stage1_gm", "stage1_conductance", "stage1_capacitance",
            "miller_capacitance", "miller_resistance", "stage2_gm", "stage2_conductance"))


class ModelError(RuntimeError):
    """A model run that failed or left no usable record."""


def nominal_parameters():
    """Design values: exact binary cells and an op-amp of about 70 dB crossing near 350 kHz.

    The nulling resistor is chosen for a phase margin of about 70 deg, the
    stab bench's figure at tt, because a smaller margin peaks the loop near
    the first image and lifts it by up to 2 dB.
    """
    parameters = {"vcm": 0.6}
    for bit in range(BITS):
        parameters[f"n_current_{bit}"] = UNIT_CURRENT * 2 ** bit
        parameters[f"p_current_{bit}"] = UNIT_CURRENT * 2 ** bit
        for group in ("n_delay", "p_delay", "n_charge", "p_charge"):
            parameters[f"{group}_{bit}"] = 0.0
    parameters.update(
        capacitance=10.05e-12,
        leak_conductance=1 / 4.8e6,
        clear_conductance=1 / 50e3,
        sum_capacitance=0.4e-12,
        load_capacitance=10.1e-12,
        stage1_gm=10e-6,
        stage1_conductance=0.18e-6,
        stage1_capacitance=0.2e-12,
        miller_capacitance=4e-12,
        miller_resistance=20e3,
        stage2_gm=60e-6,
        stage2_conductance=1.0e-6,
    )
    return parameters


def parameter_text(parameters):
    names = set(parameters)
    missing = [name for name in NAMES if name not in names]
    unknown = sorted(names - set(NAMES))
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite ({value})")
        lines.append(f"{name} {value!r}")
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters):
    Path(path).write_text(parameter_text(parameters))


def compile(folder):
    """Build the model's runner in folder, unless one newer than the sources is there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"model source {source} is missing")
    if image.is_file() and image.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
        return image
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not on PATH")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def sample_times(first_edge, clocks, points):
    """Instants of the samples run_model returns, points a clock from first_edge."""
    count = np.arange(clocks * points)
    return FIRST_EDGE + first_edge * CLOCK_PERIOD + count * CLOCK_PERIOD / points


def model_steps(sequence):
    """Steps the model takes for the sequence, with a clock to spare."""
    return int(math.ceil((FIRST_EDGE + (len(sequence.codes) + 1) * CLOCK_PERIOD) / MODEL_STEP))


def run_model(folder, parameters, sequence, leak_on, first_edge=0, points=16, noise=None):
    """Samples of out for the sequence, points a clock from first_edge to the last code.

    parameters is a mapping of every name, or the path of a parameter file
    that is passed to the model unchecked. noise is the current into sum for
    each model step, or None for a run without noise.
    """
    folder = Path(folder)
    image = compile(folder)
    if shutil.which("vvp") is None:
        raise ModelError("vvp is not on PATH")

    if isinstance(parameters, Mapping):
        parameter_path = folder / "model.params"
        write_parameters(parameter_path, parameters)
    else:
        parameter_path = Path(parameters)
    codes_path = folder / "codes.txt"
    releases_path = folder / "releases.txt"
    samples_path = folder / "samples.txt"
    codes_path.write_text("".join(f"{code}\n" for code in sequence.codes))
    releases_path.write_text("".join(f"{edge}\n" for edge in sorted(sequence.releases)))
    samples_path.unlink(missing_ok=True)
    noise_path = folder / "noise.txt"
    noise_option = []
    if noise is not None:
        noise = np.asarray(noise, dtype=float)
        if noise.ndim != 1 or noise.size < model_steps(sequence) or not np.all(np.isfinite(noise)):
            raise ModelError(f"the noise current needs {model_steps(sequence)} finite values, one a step")
        np.savetxt(noise_path, noise, fmt="%.6e")
        noise_option = [f"+noise={noise_path}"]
    else:
        noise_path.unlink(missing_ok=True)

    command = ["vvp", "-n", str(image), f"+model_params={parameter_path}", f"+codes={codes_path}",
               f"+releases={releases_path}", f"+leak={int(bool(leak_on))}", f"+points={points}",
               f"+first_edge={first_edge}", f"+samples={samples_path}"] + noise_option
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "vvp.log").write_text(output)
    flagged = [line for line in output.splitlines()
               if any(word in line.lower() for word in ("error", "fatal", "warning"))]
    if result.returncode != 0 or flagged:
        raise ModelError(f"model run failed (exit status {result.returncode}):\n{output}")

    expected = (len(sequence.codes) - first_edge) * points
    try:
        samples = np.loadtxt(samples_path, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"{samples_path}: unreadable samples ({error})") from error
    if samples.shape != (expected,):
        raise ModelError(f"{samples_path}: expected {expected} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ModelError(f"{samples_path}: samples hold NaN or infinite values")
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", action="store_true", help="print the nominal parameter file")
    options = parser.parse_args()
    if not options.nominal:
        parser.error("nothing to do: give --nominal")
    sys.stdout.write("# written by python/elaramp/model.py's nominal_parameters; to regenerate, run "
                     "python3 -m elaramp.model --nominal > ../tests/cases/model_nominal.params in python/\n")
    sys.stdout.write(parameter_text(nominal_parameters()))


if __name__ == "__main__":
    main()
