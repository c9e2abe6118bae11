from elaramp.sequence import CLEAR_CLOCKS, MID_CODE, delivered_steps, stopped_clock_sequence


def test_stopped_clock_sequence_holds_mid_code_and_judges_reset_and_cleared_levels():
    sequence = stopped_clock_sequence(stopped_clocks=20, release_clocks=12, hold_clocks=8)
    assert sequence.releases == {32}
    assert sequence.points == [(32, MID_CODE), (32 + CLEAR_CLOCKS + 8, MID_CODE)]
    assert set(sequence.codes) == {MID_CODE}
    steps, accs = delivered_steps(sequence.codes, sequence.releases)
    assert set(steps) == {0} and set(accs) == {MID_CODE}
