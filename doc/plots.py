#!/usr/bin/env python3
"""Datasheet plots from the benches' outputs in signoff run folders.

A run folder holds spec/values.csv and spec/BENCH/RUN/, as build/signoff/elaramp/
after signoff run or the folder given to signoff sim --out.
"""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from elaramp.ramp import ramp_error  # noqa: E402
from elaramp.sequence import MID_CODE, ramp_sequence, tone_sequence  # noqa: E402
from elaramp.spectrum import amplitudes, resample  # noqa: E402
from elaramp.waveform import CLOCK_PERIOD, MeasurementError, edge_time, read_table, settled_levels  # noqa: E402

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
MAX_BYTES = 100_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# the tone bench's record
TONE_PERIOD_CLOCKS = 32
TONE_POINTS_PER_CLOCK = 64
SPECTRUM_TOP_HZ = 2.1e6
DBC_FLOOR = -110.0

CORNER_ORDER = ("tt", "slow", "fast")
EXTREMES = [(1.08, 0.0), (1.08, 70.0), (1.32, 0.0), (1.32, 70.0)]


class PlotError(RuntimeError):
    """An input that is missing, unreadable or at odds with its bench's figure."""


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    conditions: tuple      # (name, value) pairs of the at-combination, sorted
    value: float
    source: Path

    def condition(self, name):
        return dict(self.conditions).get(name)


def parse_where(where, source):
    """'tt', 'tt sample 3' or 'slow temp=0 vdd=1.08' into corner, sample and conditions."""
    words = where.split()
    if not words:
        raise PlotError(f"{source}: empty 'where' field")
    corner, sample, conditions = words[0], None, []
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            try:
                sample = int(rest.pop(0))
            except ValueError as error:
                raise PlotError(f"{source}: bad sample number in '{where}'") from error
        elif "=" in word:
            name, _, text = word.partition("=")
            try:
                conditions.append((name, float(text)))
            except ValueError as error:
                raise PlotError(f"{source}: bad condition '{word}' in '{where}'") from error
        else:
            raise PlotError(f"{source}: unread word '{word}' in '{where}'")
    return corner, sample, tuple(sorted(conditions))


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}; give the folder of a signoff run or of signoff sim --out") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text = fields[0], fields[1], fields[2]
        try:
            value = float(text)
        except ValueError as error:
            raise PlotError(f"{path}:{number}: value '{text}' of row {row} is not a number") from error
        if not np.isfinite(value):
            raise PlotError(f"{path}:{number}: value of row {row} is not finite")
        values.append(Value(row, *parse_where(where, f"{path}:{number}"), value, path))
    return values


class Runs:
    """The run folders given, searched together."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        self.values = []
        seen = {}
        for folder in self.folders:
            if not folder.is_dir():
                raise PlotError(f"{folder}: no such run folder")
            for value in read_values(folder / "spec" / "values.csv"):
                key = (value.row, value.corner, value.sample, value.conditions)
                if key in seen:
                    raise PlotError(f"row {value.row} at the same place in {seen[key]} and {value.source}")
                seen[key] = value.source
                self.values.append(value)

    def bench_folder(self, bench, run):
        found = [folder / "spec" / bench / run for folder in self.folders
                 if (folder / "spec" / bench / run).is_dir()]
        if not found:
            raise PlotError(f"no spec/{bench}/{run}/ in {' '.join(map(str, self.folders))}; "
                            f"run signoff sim signoff/elaramp.toml {bench} --corner tt --out DIR")
        if len(found) > 1:
            raise PlotError(f"spec/{bench}/{run}/ is in more than one run: {' '.join(map(str, found))}")
        return found[0]

    def rows(self, row):
        found = [value for value in self.values if value.row == row]
        if not found:
            raise PlotError(f"no row {row} in the spec/values.csv of {' '.join(map(str, self.folders))}")
        return found

    def figure(self, row, corner):
        found = [value for value in self.rows(row)
                 if value.corner == corner and value.sample is None and not value.conditions]
        if len(found) != 1:
            raise PlotError(f"row {row} at {corner}: {len(found)} values in spec/values.csv, expected one")
        return found[0].value


def agree(name, plotted, printed, tolerance):
    if abs(plotted - printed) > tolerance:
        raise PlotError(f"{name}: {plotted:.4f} from the plotted data against {printed:.4f} from the bench")


# matplotlib is imported for drawing only, so the data functions run where it is not installed
def figure_axes(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)
    return figure, axes


def save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    return path


def load_column(path, points):
    try:
        data = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from error
    if data.shape != (points,) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected {points} finite samples, got shape {data.shape}")
    return data


def tone_data(runs):
    """Amplitude of each bin in dBc, transistors and model, on the tone bench's record."""
    folder = runs.bench_folder("tone", "tt")
    sequence = tone_sequence(period_clocks=TONE_PERIOD_CLOCKS)
    (first, _), (last, _) = sequence.points
    record_clocks = last - first
    points = record_clocks * TONE_POINTS_PER_CLOCK
    tone_bin = record_clocks // TONE_PERIOD_CLOCKS
    image_bin = record_clocks - tone_bin

    # v(out) is the first vector that the tone bench saves
    path = folder / "tone.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from error
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise PlotError(f"{path}: {data.shape[1]} columns, expected time and value pairs")
    try:
        transistors = resample(data[:, 0], data[:, 1], edge_time(first), edge_time(last), points)
        spectra = {"transistors": amplitudes(transistors),
                   "model": amplitudes(load_column(folder / "model" / "samples.txt", points))}
    except MeasurementError as error:
        raise PlotError(f"{folder}: {error}") from error

    levels = {name: 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[tone_bin])
              for name, spectrum in spectra.items()}
    agree("tone image at tt", levels["transistors"][image_bin], runs.figure("first_image", "tt"), 0.006)
    agree("model against transistors at tt", abs(levels["model"][image_bin] - levels["transistors"][image_bin]),
          runs.figure("model_agreement", "tt"), 0.011)
    return {"bin_hz": 1 / (record_clocks * CLOCK_PERIOD), "record_clocks": record_clocks,
            "image_bin": image_bin, "levels": levels}


def draw_tone(data, out):
    bin_hz, image_bin = data["bin_hz"], data["image_bin"]
    shown = np.arange(1, int(SPECTRUM_TOP_HZ / bin_hz) + 1)
    figure, axes = figure_axes(1, 2, sharey=True)
    for axis, (name, level) in zip(axes, data["levels"].items()):
        heights = np.maximum(level[shown], DBC_FLOOR)
        axis.vlines(shown * bin_hz / 1e6, DBC_FLOOR, heights, linewidth=1.2)
        axis.plot(shown * bin_hz / 1e6, heights, ".", markersize=3)
        axis.plot(image_bin * bin_hz / 1e6, level[image_bin], "o", color="red", markersize=4)
        axis.annotate(f"{level[image_bin]:.2f} dBc", (image_bin * bin_hz / 1e6, level[image_bin]),
                      textcoords="offset points", xytext=(6, 8), fontsize=8)
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("frequency (MHz)")
        axis.set_xlim(0, SPECTRUM_TOP_HZ / 1e6)
        axis.set_ylim(DBC_FLOOR, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("level (dBc)")
    figure.suptitle(f"tone at fclk/{TONE_PERIOD_CLOCKS}, tt, {data['record_clocks']}-clock record", fontsize=10)
    return save(figure, out / "tone_spectrum.png")


def ramp_data(runs):
    """The ramp bench's waveform and the error of each settled level in LSB."""
    folder = runs.bench_folder("ramp", "tt")
    sequence = ramp_sequence()
    edges = [edge for edge, _ in sequence.points]
    codes = np.array([code for _, code in sequence.points], dtype=float)
    try:
        time, (volts,) = read_table(folder / "ramp_out.txt", 1)
        levels = settled_levels(time, volts, edges)
        result = ramp_error(levels, codes)
    except MeasurementError as error:
        raise PlotError(str(error)) from error
    error_lsb = (levels - levels[0]) / result.lsb - (codes - MID_CODE)
    agree("ramp error at tt", float(np.max(np.abs(error_lsb))), runs.figure("ramp", "tt"), 6e-5)
    return {"time": time, "volts": volts, "instants": np.array([edge_time(edge) for edge in edges]),
            "ideal": levels[0] + result.lsb * (codes - MID_CODE), "error_lsb": error_lsb, "lsb": result.lsb}


def draw_ramp(data, out):
    instants = data["instants"] * 1e6
    figure, (wave, errors) = figure_axes(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    wave.plot(data["time"] * 1e6, data["volts"] * 1e3, linewidth=0.8, label="out")
    wave.plot(instants, data["ideal"] * 1e3, "o", markersize=4, fillstyle="none", label="ideal settled level")
    wave.set_ylabel("out (mV)")
    wave.legend(fontsize=8, loc="upper left")
    wave.grid(alpha=0.3)
    errors.vlines(instants, 0, data["error_lsb"], linewidth=1.5)
    errors.plot(instants, data["error_lsb"], ".", markersize=4)
    for limit in (-1, 1):
        errors.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    errors.set_ylim(-1.2, 1.2)
    errors.set_ylabel("error (LSB)")
    errors.set_xlabel("time (µs)")
    errors.grid(alpha=0.3)
    wave.set_title(f"ramp at tt, leak off, fitted LSB {data['lsb'] * 1e3:.4f} mV", fontsize=10)
    return save(figure, out / "ramp_tt.png")


def crossing(frequency, magnitude, phase):
    """Frequency and phase where the loop gain first falls through one."""
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not falls.size:
        raise PlotError("the loop gain never falls through one")
    index = falls[0]
    share = (1 - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
    return (frequency[index] + share * (frequency[index + 1] - frequency[index]),
            phase[index] + share * (phase[index + 1] - phase[index]))


def loop_data(runs):
    """Loop gain, phase, crossover and phase margin at trim codes 0 and 31."""
    folder = runs.bench_folder("stab", "tt")
    curves = {}
    for code in (0, 31):
        path = folder / f"stab_code{code}.txt"
        try:
            frequency, (magnitude, phase) = read_table(path, 2)
        except MeasurementError as error:
            raise PlotError(f"{error}; the stab deck writes it with wrdata") from error
        hertz, crossover_phase = crossing(frequency, magnitude, phase)
        curves[code] = {"frequency": frequency, "magnitude": magnitude, "phase": phase,
                        "crossover_hz": hertz, "margin": 180 + crossover_phase}
    agree("phase margin at tt", min(curve["margin"] for curve in curves.values()),
          runs.figure("phase_margin", "tt"), 0.05)
    return curves


def draw_loop(curves, out):
    figure, (gain, phase_axis) = figure_axes(2, 1, sharex=True)
    for code, curve in curves.items():
        label = f"trim {code}, {curve['crossover_hz'] / 1e3:.0f} kHz, {curve['margin']:.1f} deg"
        style = "-" if code == 0 else "--"
        line, = gain.semilogx(curve["frequency"], 20 * np.log10(curve["magnitude"]), style, linewidth=1,
                              label=label)
        phase_axis.semilogx(curve["frequency"], curve["phase"], style, linewidth=1, color=line.get_color())
        phase_axis.plot(curve["crossover_hz"], curve["margin"] - 180, "o", markersize=4, color=line.get_color())
    gain.axhline(0, color="black", linewidth=0.6)
    phase_axis.axhline(-180, color="red", linestyle="--", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1e2, 1e8)
    gain.set_ylim(-60, 80)
    phase_axis.set_ylim(-270, 0)
    gain.legend(fontsize=8)
    for axis in (gain, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain.set_title("integrator loop at tt, leak on, 10 pF load", fontsize=10)
    return save(figure, out / "loop_gain.png")


def slope_data(runs):
    """Slope error after trim for each corner found, at the four supply and temperature extremes."""
    table = {}
    for value in runs.rows("slope_error"):
        if value.sample is not None:
            continue
        vdd, temp = value.condition("vdd"), value.condition("temp")
        if (vdd, temp) not in EXTREMES:
            raise PlotError(f"slope_error at {value.corner} vdd={vdd} temp={temp} is no supply and temperature extreme")
        table[value.corner, vdd, temp] = value.value
    if not table:
        raise PlotError("row slope_error holds no run without mismatch")
    corners = [corner for corner in CORNER_ORDER if any(key[0] == corner for key in table)]
    corners += sorted({key[0] for key in table} - set(corners))
    for corner in corners:
        missing = [extreme for extreme in EXTREMES if (corner, *extreme) not in table]
        if missing:
            raise PlotError(f"slope_error at {corner} lacks {missing}")
    return {corner: [table[corner, *extreme] for extreme in EXTREMES] for corner in corners}


def draw_slope(errors, out):
    figure, axis = figure_axes()
    width = 0.8 / len(errors)
    positions = np.arange(len(EXTREMES))
    for number, (corner, heights) in enumerate(errors.items()):
        axis.bar(positions + (number - (len(errors) - 1) / 2) * width, heights, width, label=corner)
    axis.axhline(1.5, color="red", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xticks(positions, [f"{vdd:g} V, {temp:g} °C" for vdd, temp in EXTREMES])
    axis.set_ylabel("slope error after trim (%)")
    axis.set_ylim(0, 1.7)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title("slope error, trimmed once at 1.2 V and 27 °C", fontsize=10)
    return save(figure, out / "slope_error.png")


def sndr_data(runs):
    """The corner and each mismatch sample's SNDR of the model bench."""
    values = sorted((value for value in runs.rows("sndr") if value.sample is not None),
                    key=lambda value: value.sample)
    if not values:
        raise PlotError("row sndr holds no mismatch sample")
    corners = {value.corner for value in values}
    if len(corners) != 1:
        raise PlotError(f"row sndr has samples at {sorted(corners)}, expected one corner")
    return corners.pop(), {value.sample: value.value for value in values}


def draw_sndr(data, out):
    corner, sndr = data
    samples, heights = list(sndr), list(sndr.values())
    figure, axis = figure_axes()
    axis.plot(samples, heights, "o", markersize=6)
    for sample, height in zip(samples, heights):
        axis.annotate(f"{height:.2f}", (sample, height), textcoords="offset points", xytext=(0, 7),
                      ha="center", fontsize=8)
    axis.axhline(44, color="red", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xticks(samples)
    axis.set_xlim(min(samples) - 0.5, max(samples) + 0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("SNDR, DC to fclk/2 (dB)")
    axis.set_ylim(min(40.0, min(heights) - 2), max(heights) + 3)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3, axis="y")
    axis.set_title(f"model at {corner}, {len(samples)} samples", fontsize=10)
    return save(figure, out / "sndr_samples.png")


PLOTS = {
    "tone": (tone_data, draw_tone),
    "ramp": (ramp_data, draw_ramp),
    "stab": (loop_data, draw_loop),
    "trim": (slope_data, draw_slope),
    "sndr": (sndr_data, draw_sndr),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", metavar="RUN", help="folder of a signoff run or of signoff sim --out")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc/)")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="make only this plot (repeatable)")
    options = parser.parse_args()

    try:
        runs = Runs(options.runs)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    failures = 0
    for name in options.only or PLOTS:
        try:
            gather, draw = PLOTS[name]
            print(f"{name}: wrote {draw(gather(runs), options.out)}")
        except PlotError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"plots: {failures} of {len(options.only or PLOTS)} plots failed", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
