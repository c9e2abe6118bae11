"""A first-order hold through a two-pole integrator loop, for the tests."""

import math

import numpy as np

from elaramp.sequence import delivered_steps
from elaramp.waveform import CLOCK_PERIOD, FIRST_EDGE

LSB = 1.10e-3


def loop_poles(crossover=350e3, margin_deg=55.0):
    """Unity-gain frequency and second pole of a loop gain wu/s/(1 + s/p2)."""
    wc = 2 * math.pi * crossover
    p2 = wc / math.tan(math.radians(90 - margin_deg))
    wu = wc * math.hypot(1, wc / p2)
    return wu, p2


def held_waveform(sequence, lsb=LSB, n_bit_scale=None, sign=1, crossover=350e3,
                  margin_deg=55.0, per_clock=200):
    """Output of the DAC for a code sequence, through the closed two-pole loop.

    n_bit_scale maps an N bit to its size (1 for a whole bit); sign=-1 swaps
    the step's sign. Clear edges return the ideal output to zero.
    """
    steps, _ = delivered_steps(sequence.codes, sequence.releases)
    wu, p2 = loop_poles(crossover, margin_deg)
    h = CLOCK_PERIOD / per_clock

    def size(step):
        if step > 0 and n_bit_scale:
            return sum((1 << bit) * n_bit_scale.get(bit, 1.0) for bit in range(6) if step >> bit & 1)
        return step

    def derivative(state, ideal):
        position, velocity = state
        return np.array([velocity, wu * p2 * (ideal - position) - p2 * velocity])

    times = [0.0]
    values = [0.0]
    state = np.zeros(2)
    ideal = 0.0
    time = 0.0
    # before edge 0 nothing moves
    for edge, step in enumerate(steps + [0]):
        if edge in sequence.releases:
            ideal = 0.0
        slope = sign * size(step) * lsb / CLOCK_PERIOD
        start = FIRST_EDGE + edge * CLOCK_PERIOD
        if edge == 0:
            time = start
            times.append(time)
            values.append(0.0)
        for _ in range(per_clock):
            k1 = derivative(state, ideal)
            k2 = derivative(state + h / 2 * k1, ideal + slope * h / 2)
            k3 = derivative(state + h / 2 * k2, ideal + slope * h / 2)
            k4 = derivative(state + h * k3, ideal + slope * h)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            ideal += slope * h
            time += h
            times.append(time)
            values.append(state[0])
    return np.array(times), 0.6 + np.array(values)
