"""Code sequences clock by clock, and the differentiator's delivered steps."""

import math
from dataclasses import dataclass

MID_CODE = 128
STEP_LIMIT = 63
CLEAR_CLOCKS = 10   # two synchroniser clocks and eight clear clocks after rst_n rises
IDLE_CLOCKS = 4


def delivered_steps(codes, releases):
    """Step registered at each rising edge, and the accumulator after it.

    codes[k] is the code at rising edge k. The logic is in reset until the
    first edge in releases; rst_n rises in the clock before each such edge,
    from which CLEAR_CLOCKS edges deliver no step and the accumulator stays at
    mid-code.
    """
    acc = MID_CODE
    hold = None
    steps, accs = [], []
    for edge, code in enumerate(codes):
        if edge in releases:
            acc, hold = MID_CODE, CLEAR_CLOCKS
        if hold is None or hold > 0:
            step = 0
            if hold:
                hold -= 1
        else:
            step = max(-STEP_LIMIT, min(STEP_LIMIT, code - acc))
            acc += step
        steps.append(step)
        accs.append(acc)
    return steps, accs


@dataclass
class Sequence:
    """Codes clock by clock, reset releases, and the edges at which levels are judged."""
    codes: list
    releases: set
    points: list        # (edge, ideal accumulated code) pairs

    @property
    def clocks(self):
        return len(self.codes)


def _settle(codes, releases, code, minimum=1):
    """Hold code until its step is delivered, then IDLE_CLOCKS more; return the judged edge."""
    for _ in range(minimum):
        codes.append(code)
    while True:
        steps, accs = delivered_steps(codes, releases)
        if accs[-1] == code and steps[-1] == 0:
            break
        codes.append(code)
    # the last step ended at edge len(codes) - 1; four idle clocks follow
    for _ in range(IDLE_CLOCKS - 1):
        codes.append(code)
    return len(codes)


def ramp_sequence(power_up_clocks=3):
    """A step of every bit and sign, the saturating jumps, and a short reset at 255."""
    codes = [MID_CODE] * power_up_clocks
    releases = {power_up_clocks}
    points = [(_settle(codes, releases, MID_CODE, CLEAR_CLOCKS + 1), MID_CODE)]

    # up by one bit, then back down by the same bit
    for bit in range(6):
        for target in (MID_CODE + (1 << bit), MID_CODE):
            points.append((_settle(codes, releases, target), target))

    for target in (255, 0, 255):
        points.append((_settle(codes, releases, target), target))

    # the short reset pulse comes after the judged edge
    codes.append(255)
    releases.add(len(codes))
    points.append((_settle(codes, releases, MID_CODE, CLEAR_CLOCKS), MID_CODE))
    return Sequence(codes, releases, points)


def trim_sequence(power_up_clocks=3, step=16, phase_clocks=4):
    """Mid-code, +step for phase_clocks, idle, -step for phase_clocks, idle.

    The points are the settled levels before, between and after the phases.
    """
    codes = [MID_CODE] * power_up_clocks
    releases = {power_up_clocks}
    start = _settle(codes, releases, MID_CODE, CLEAR_CLOCKS + 1)
    for k in range(1, phase_clocks + 1):
        codes.append(MID_CODE + k * step)
    top_code = MID_CODE + phase_clocks * step
    top = _settle(codes, releases, top_code)
    for k in range(phase_clocks - 1, -1, -1):
        codes.append(MID_CODE + k * step)
    end = _settle(codes, releases, MID_CODE)
    points = [(start, MID_CODE), (top, top_code), (end, MID_CODE)]
    return Sequence(codes, releases, points)


def tone_sequence(ramp_clocks=64, record_clocks=32, period_clocks=32, dbfs=-1.0, start_phase=5.5,
                  power_up_clocks=3):
    """A coherent tone at fclk/period_clocks after power-up and clear.

    The amplitude rises as a raised cosine over ramp_clocks, and start_phase
    (in clocks) starts the tone where the rise moves the output's mean least,
    so the leak has settled by the record. The points are the first and last
    edges of the record, with the ideal accumulated code before each.
    """
    amplitude = MID_CODE * 10 ** (dbfs / 20)
    codes = [MID_CODE] * (power_up_clocks + CLEAR_CLOCKS)
    first = len(codes)
    for clock in range(ramp_clocks + record_clocks):
        envelope = 1.0
        if clock < ramp_clocks:
            envelope = (1 - math.cos(math.pi * (clock + 0.5) / ramp_clocks)) / 2
        phase = 2 * math.pi * (clock + start_phase) / period_clocks
        codes.append(int(round(MID_CODE + envelope * amplitude * math.sin(phase))))
    start = first + ramp_clocks
    stop = start + record_clocks
    _, accs = delivered_steps(codes, {power_up_clocks})
    return Sequence(codes, {power_up_clocks}, [(start, accs[start - 1]), (stop, accs[stop - 1])])


def leak_sequence(step=32, settle_clocks=8, decay_clocks=44, sample_every=4, power_up_clocks=3):
    """A single step from mid-code with the leak on, then the code held.

    The first point is the settled level before the step; the others sample
    the decay from five clocks after the step on.
    """
    codes = [MID_CODE] * (power_up_clocks + CLEAR_CLOCKS + settle_clocks)
    baseline = len(codes)
    codes += [MID_CODE + step] * decay_clocks
    points = [(baseline, MID_CODE)]
    points += [(edge, MID_CODE + step) for edge in range(baseline + 5, len(codes), sample_every)]
    return Sequence(codes, {power_up_clocks}, points)


def stopped_clock_sequence(stopped_clocks=20, release_clocks=12, hold_clocks=8):
    """Mid-code throughout: power-up with no clock for stopped_clocks, reset, then idle clocks.

    The clock's first edge is edge stopped_clocks; rst_n rises half a clock
    before edge stopped_clocks + release_clocks. The points are the level in
    reset just before that release and the level hold_clocks after clear.
    """
    release = stopped_clocks + release_clocks
    codes = [MID_CODE] * (release + CLEAR_CLOCKS + hold_clocks)
    return Sequence(codes, {release}, [(release, MID_CODE), (len(codes), MID_CODE)])


def power_up_sequence(release_clocks=12, steps=9, step_clocks=8):
    """Mid-code through power-up and reset, then full steps up, down, down and up in turn.

    rst_n rises half a clock before edge release_clocks, and each step is held
    for step_clocks. The points are the settled level at mid-code after clear,
    then after each step.
    """
    codes = [MID_CODE] * (release_clocks + CLEAR_CLOCKS)
    releases = {release_clocks}
    points = [(len(codes), MID_CODE)]
    targets = [MID_CODE + STEP_LIMIT, MID_CODE, MID_CODE - STEP_LIMIT, MID_CODE]
    for number in range(steps):
        target = targets[number % len(targets)]
        points.append((_settle(codes, releases, target, step_clocks - IDLE_CLOCKS + 1), target))
    return Sequence(codes, releases, points)
