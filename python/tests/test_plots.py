import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, rows, bench=None, files=None):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(f"{row}\n" for row in rows))
    for name, text in (files or {}).items():
        path = folder / "spec" / bench / "tt" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return plots.Runs([folder])


def table(columns):
    return "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in np.column_stack(columns))


def tone_files(image_dbc, model_image_dbc):
    sequence = plots.tone_sequence(period_clocks=plots.TONE_PERIOD_CLOCKS)
    (first, _), (last, _) = sequence.points
    clocks = last - first
    points = clocks * plots.TONE_POINTS_PER_CLOCK
    start = plots.edge_time(first)

    def record(time, dbc):
        phase = 2 * np.pi * (time - start) / (clocks * 1e-6)
        return 0.6 + 0.1 * np.sin(phase) + 0.1 * 10 ** (dbc / 20) * np.sin((clocks - 1) * phase)

    # a grid fine enough that linear resampling keeps the image within 0.001 dB
    time = np.linspace(0, plots.edge_time(last) + 1e-6, 400_000)
    samples = record(start + np.arange(points) * 1e-6 / plots.TONE_POINTS_PER_CLOCK, model_image_dbc)
    return {"tone.txt": table([time, record(time, image_dbc), time, np.zeros_like(time)]),
            "model/samples.txt": "".join(f"{value:.12e}\n" for value in samples)}


def test_where_fields_are_read():
    assert plots.parse_where("tt", "x") == ("tt", None, ())
    assert plots.parse_where("tt sample 3", "x") == ("tt", 3, ())
    assert plots.parse_where("slow temp=0 vdd=1.08", "x") == ("slow", None, (("temp", 0.0), ("vdd", 1.08)))


@pytest.mark.parametrize("text", ["name,where,value,unit,netlist\n", HEADER + "ramp,tt,high,LSB,schematic\n",
                                  HEADER + "ramp,tt sample x,0.3,LSB,schematic\n", HEADER + "ramp,tt\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.Runs([tmp_path])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.Runs([tmp_path / "none"])


def test_tone_levels_match_a_known_image(tmp_path):
    runs = run_folder(tmp_path, ["first_image,tt,-60.00,dBc,x", "model_agreement,tt,2.00,dB,x"], "tone",
                      tone_files(-60.0, -58.0))
    data = plots.tone_data(runs)
    assert data["levels"]["transistors"][data["image_bin"]] == pytest.approx(-60.0, abs=0.005)
    assert data["levels"]["model"][data["image_bin"]] == pytest.approx(-58.0, abs=0.005)
    assert data["bin_hz"] == pytest.approx(31.25e3)


def test_tone_image_twice_the_figure_fails(tmp_path):
    runs = run_folder(tmp_path, ["first_image,tt,-60.00,dBc,x", "model_agreement,tt,0.00,dB,x"], "tone",
                      tone_files(-60.0 + 6.02, -60.0 + 6.02))
    with pytest.raises(plots.PlotError, match="tone image"):
        plots.tone_data(runs)


def test_tone_without_model_samples_fails(tmp_path):
    files = tone_files(-60.0, -60.0)
    del files["model/samples.txt"]
    runs = run_folder(tmp_path, ["first_image,tt,-60.00,dBc,x", "model_agreement,tt,0.00,dB,x"], "tone", files)
    with pytest.raises(plots.PlotError, match="samples.txt"):
        plots.tone_data(runs)


def loop_files(sign=1):
    frequency = np.logspace(0, 9, 451)
    loop = 1e4 / ((1 + 1j * frequency / 30.0) * (1 + 1j * frequency / 1e6))
    return {f"stab_code{code}.txt": table([frequency, np.abs(loop), frequency, sign * np.degrees(np.angle(loop))])
            for code in (0, 31)}


def expected_crossing():
    frequency = np.logspace(0, 9, 200_001)
    loop = 1e4 / ((1 + 1j * frequency / 30.0) * (1 + 1j * frequency / 1e6))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return frequency[index], 180 + np.degrees(np.angle(loop[index]))


def test_phase_margin_of_a_two_pole_loop(tmp_path):
    hertz, margin = expected_crossing()
    runs = run_folder(tmp_path, [f"phase_margin,tt,{margin:.4f},deg,x"], "stab", loop_files())
    curves = plots.loop_data(runs)
    assert curves[0]["margin"] == pytest.approx(margin, abs=0.05)
    assert curves[31]["crossover_hz"] == pytest.approx(hertz, rel=0.005)


def test_swapped_phase_sign_fails(tmp_path):
    runs = run_folder(tmp_path, [f"phase_margin,tt,{expected_crossing()[1]:.4f},deg,x"], "stab", loop_files(-1))
    with pytest.raises(plots.PlotError, match="phase margin"):
        plots.loop_data(runs)


def test_slope_errors_by_corner_and_extreme(tmp_path):
    rows = [f"slope_error,{corner} temp={temp:g} vdd={vdd:g},{value},%,x"
            for corner, value in (("fast", 0.2), ("tt", 0.3))
            for vdd, temp in plots.EXTREMES]
    errors = plots.slope_data(run_folder(tmp_path, rows))
    assert list(errors) == ["tt", "fast"]
    assert errors["tt"] == [0.3] * 4


def test_slope_errors_missing_an_extreme_fail(tmp_path):
    rows = [f"slope_error,tt temp={temp:g} vdd={vdd:g},0.3,%,x" for vdd, temp in plots.EXTREMES[:3]]
    with pytest.raises(plots.PlotError, match="lacks"):
        plots.slope_data(run_folder(tmp_path, rows))


def test_sndr_samples_in_order(tmp_path):
    rows = ["sndr,tt sample 2,49.39,dB,x", "sndr,tt sample 1,47.29,dB,x"]
    assert plots.sndr_data(run_folder(tmp_path, rows)) == ("tt", {1: 47.29, 2: 49.39})
