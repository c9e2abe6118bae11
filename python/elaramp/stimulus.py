"""Piecewise-linear pin sources for a code sequence."""

from .waveform import CLOCK_PERIOD, FIRST_EDGE

EDGE = 2e-9
RESET_PULSE = 100e-9     # shortest rst_n pulse the pins allow


def _pwl(name, node, changes):
    """changes: (time, level) with level 0 or 1, first at time 0."""
    points = []
    level = changes[0][1]
    points.append(f"0 {{{level}*vdd}}")
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time:.6g} {{{level}*vdd}}")
        points.append(f"{time + EDGE:.6g} {{{new}*vdd}}")
        level = new
    body = " ".join(points)
    return f"V{name} {node} 0 pwl({body})"


def pin_sources(sequence):
    """SPICE lines driving code{i}_src and rst_src for the sequence.

    Code k is presented at the falling clock edge before rising edge k. rst_n
    is low from power-up until half a clock before the first release, and a
    later release follows a pulse of RESET_PULSE ending half a clock before it.
    """
    lines = []
    for bit in range(8):
        changes = [(0.0, sequence.codes[0] >> bit & 1)]
        for edge, code in enumerate(sequence.codes[1:], start=1):
            changes.append((FIRST_EDGE + edge * CLOCK_PERIOD - CLOCK_PERIOD / 2, code >> bit & 1))
        lines.append(_pwl(f"code{bit}", f"code{bit}_src", changes))

    releases = sorted(sequence.releases)
    changes = [(0.0, 0)]
    for number, edge in enumerate(releases):
        rise = FIRST_EDGE + edge * CLOCK_PERIOD - CLOCK_PERIOD / 2
        if number:
            changes.append((rise - RESET_PULSE, 0))
        changes.append((rise, 1))
    lines.append(_pwl("rst", "rst_src", changes))
    return lines


def stop_time(sequence):
    """Just past the last judged edge."""
    last = max(edge for edge, _ in sequence.points)
    return FIRST_EDGE + last * CLOCK_PERIOD + CLOCK_PERIOD / 4
