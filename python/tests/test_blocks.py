import math

import numpy as np
import pytest

from elaramp.blocks import (BITS, PULSE_SPACING, PULSE_WIDTH, array_sequence, bit_cells, passives,
                            pulse_start, read_loop)
from elaramp.sequence import delivered_steps
from elaramp.waveform import MeasurementError, edge_time

UNIT = 11e-9
DELAY = 0.3e-9
TAU = 5e-9


def array_run(side, currents, charges=None, baseline=2e-12, tau=TAU):
    """Current into sum for one-clock pulses of each bit of a side, first-order edges, N negative."""
    charges = charges or {}
    sign = -1.0 if side == "n" else 1.0
    time = np.linspace(0, pulse_start(BITS - 1) + PULSE_SPACING, 200001)
    current = np.full_like(time, baseline)
    for bit in range(BITS):
        start = pulse_start(bit)
        level = currents[f"{side}_{bit}"]
        rise = np.clip(time - start - DELAY, 0, None)
        fall = np.clip(time - start - PULSE_WIDTH - DELAY, 0, None)
        current += sign * level * ((1 - np.exp(-rise / tau)) * (rise > 0) - (1 - np.exp(-fall / tau)) * (fall > 0))
        charge = charges.get(f"{side}_{bit}", 0.0)
        if charge:
            spike = (time > start + 20e-9) & (time < start + 30e-9)
            current[spike] += sign * charge / 10e-9
    return time, current


def binary(unit=UNIT):
    return {f"{side}_{bit}": unit * 2 ** bit for side in "np" for bit in range(BITS)}


def test_bit_cells_known_currents_delays_and_charges():
    currents = binary()
    currents["p_3"] *= 1.02
    cells = bit_cells(*array_run("n", currents, {"n_5": 1e-16}), "n")
    cells.update(bit_cells(*array_run("p", currents), "p"))
    for side in "np":
        for bit in range(BITS):
            assert cells[f"{side}_current_{bit}"] == pytest.approx(currents[f"{side}_{bit}"], rel=1e-4)
            # the centroid of a first-order edge lies one time constant after its start
            assert cells[f"{side}_delay_{bit}"] == pytest.approx(DELAY + TAU, abs=0.2e-9)
    assert cells["n_charge_5"] == pytest.approx(1e-16, rel=0.05)
    assert abs(cells["p_charge_2"]) < 2e-18


def test_bit_cells_delay_counts_a_slow_tail():
    # half of each edge settles in 5 ns and half in 60 ns: the 50 % crossing
    # hardly moves, but the signal band sees the centroid
    halves = {key: value / 2 for key, value in binary().items()}
    time, fast = array_run("n", halves)
    _, slow = array_run("n", halves, baseline=0.0, tau=60e-9)
    cells = bit_cells(time, fast + slow, "n")
    for bit in range(BITS):
        assert cells[f"n_delay_{bit}"] == pytest.approx(DELAY + (TAU + 60e-9) / 2, abs=0.2e-9)
        assert cells[f"n_current_{bit}"] == pytest.approx(UNIT * 2 ** bit, rel=1e-4)


def test_bit_cells_delay_keeps_a_turn_on_charge_apart():
    # 3 % of a clock's charge at turn-on moves the centroid by 15 ns, but not the delay;
    # the spike lies 20 ns after the edge, which the model cannot place, so 0.6 ns are left
    currents = binary()
    cells = bit_cells(*array_run("p", currents, {"p_1": 0.03 * currents["p_1"] * PULSE_WIDTH}), "p")
    assert cells["p_charge_1"] == pytest.approx(0.03 * currents["p_1"] * PULSE_WIDTH, rel=0.05)
    assert cells["p_delay_1"] == pytest.approx(DELAY + TAU, abs=1e-9)


def test_bit_cells_take_a_repeated_instant():
    time, current = array_run("p", binary())
    time = np.insert(time, 5000, time[5000])
    current = np.insert(current, 5000, current[5000])
    cells = bit_cells(time, current, "p")
    assert cells["p_delay_0"] == pytest.approx(DELAY + TAU, abs=0.2e-9)


def test_bit_cells_fail_on_a_pulse_ahead_of_its_clock():
    time, current = array_run("n", binary())
    with pytest.raises(MeasurementError, match="leads its clock edge"):
        bit_cells(time - 50e-9, current, "n")


@pytest.mark.parametrize("side", ["n", "p"])
def test_array_sequence_steps_each_bit_alone(side):
    sequence = array_sequence(side)
    steps, _ = delivered_steps(sequence.codes, sequence.releases)
    sign = 1 if side == "n" else -1
    expected = [0] * len(steps)
    for bit in range(BITS):
        edge = round((pulse_start(bit) - edge_time(0)) / PULSE_WIDTH)
        assert edge_time(edge) == pytest.approx(pulse_start(bit))
        expected[edge] = sign * 2 ** bit
    assert steps == expected
    assert edge_time(len(sequence.codes)) >= pulse_start(BITS - 1) + PULSE_SPACING


def test_bit_cells_catch_a_half_bit():
    currents = binary()
    currents["n_3"] /= 2
    cells = bit_cells(*array_run("n", currents), "n")
    assert cells["n_current_3"] == pytest.approx(4 * UNIT, rel=1e-4)


def test_bit_cells_fail_on_a_swapped_sign():
    currents = binary()
    time, current = array_run("p", currents)
    start = pulse_start(2)
    window = (time > start - 0.1e-6) & (time < start + PULSE_SPACING - 0.1e-6)
    current[window] = -current[window] + 2 * 2e-12
    with pytest.raises(MeasurementError, match="wrong sign"):
        bit_cells(time, current, "p")
    # a whole side read as the other
    with pytest.raises(MeasurementError, match="wrong sign"):
        bit_cells(*array_run("n", currents), "p")


def test_bit_cells_fail_on_short_or_garbled_runs():
    time, current = array_run("n", binary())
    with pytest.raises(MeasurementError):
        bit_cells(time[: time.size // 2], current[: time.size // 2], "n")
    with pytest.raises(MeasurementError):
        bit_cells(time, current, "x")
    current[1000] = np.nan
    with pytest.raises(MeasurementError):
        bit_cells(time, current, "n")


PASSIVES_LOG = """
open_real = 1.95927E-13
open_imag = 6.31373E-08
leak_real = 2.08335E-07
clear_real = 0.000148912
"""


def test_passives_known_answer():
    values = passives(PASSIVES_LOG)
    assert values["capacitance"] == pytest.approx(6.31373e-8 / (2 * math.pi * 1e3))
    assert values["leak_conductance"] == pytest.approx(2.08335e-7 - 1.95927e-13)
    assert values["clear_conductance"] == pytest.approx(1.48912e-4, rel=1e-5)


@pytest.mark.parametrize("text", [
    PASSIVES_LOG.replace("open_imag = 6.31373E-08", ""),
    PASSIVES_LOG.replace("6.31373E-08", "6.31373E-08x"),
    PASSIVES_LOG + "leak_real = 2e-7\n",
    PASSIVES_LOG.replace("6.31373E-08", "-6.31373E-08"),
])
def test_passives_fail_on_missing_garbled_or_negative(text):
    with pytest.raises(MeasurementError):
        passives(text)


def test_read_loop(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("100 -4.8e6 1e5 100 1.6e3 1.2e3\n200 -4.7e6 2e5 200 1.5e3 1.3e3\n")
    frequency, out, sum_node = read_loop(path)
    assert frequency.tolist() == [100, 200]
    assert out[1] == pytest.approx(-4.7e6 + 2e5j)
    assert sum_node[0] == pytest.approx(1.6e3 + 1.2e3j)
    path.write_text("100 -4.8e6 1e5 150 1.6e3 1.2e3\n200 -4.7e6 2e5 200 1.5e3 1.3e3\n")
    with pytest.raises(MeasurementError):
        read_loop(path)
    path.write_text("100 -4.8e6 1e5\n")
    with pytest.raises(MeasurementError):
        read_loop(path)
