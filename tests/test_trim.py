import numpy as np
import pytest

from cases.responses import biquad
from nepta.trim import TrimError, TrimUnreachable, ac_points, exhaustive, search

BUTTERWORTH_Q = 2**-0.5
STEP = 1.055


def spread_table(seed, start=3.5e6):
    """Cutoff per code, geometric steps of about 5.5% with a +-25% spread on each step."""
    rng = np.random.default_rng(seed)
    steps = 1 + 0.055 * (1 + 0.25 * rng.uniform(-1, 1, 15))
    return start * np.cumprod(np.concatenate([[1.0], steps]))


def even_table(start=4e6):
    return start * STEP ** np.arange(16)


def part(table, target):
    """response_at for a part whose code k has a Butterworth cutoff of table[k]."""
    freq = ac_points(target)

    def response_at(code):
        return freq, biquad(freq, table[code], BUTTERWORTH_Q)
    return response_at


def trim_both(table, target, tolerance_pct=5):
    outcomes = []
    for trim in (search, exhaustive):
        try:
            outcomes.append(trim(part(table, target), target, tolerance_pct))
        except TrimUnreachable as error:
            outcomes.append(error)
    return outcomes


# search against exhaustive

def test_search_equals_exhaustive():
    reached = missed = 0
    for seed in range(6):
        table = spread_table(seed)
        for falling in (False, True):
            codes = table[::-1] if falling else table
            for target in np.geomspace(table[0] / 1.15, table[-1] * 1.15, 80):
                fast, full = trim_both(codes, target)
                if isinstance(full, TrimUnreachable):
                    assert isinstance(fast, TrimUnreachable), (seed, falling, target)
                    missed += 1
                    continue
                assert not isinstance(fast, TrimUnreachable), (seed, falling, target, str(fast))
                assert fast.code == full.code and fast.cutoff_hz == full.cutoff_hz
                assert len(set(fast.evaluated)) == len(fast.evaluated) <= 6
                assert fast.cutoff_hz == pytest.approx(codes[fast.code], rel=0.002)
                assert abs(fast.error_pct) <= 5
                reached += 1
    assert reached > 500 and missed > 100


# nearer neighbour, both ways round

@pytest.mark.parametrize("fraction, rising_code, error_pct", [(0.3, 7, -1.59), (0.7, 8, 1.63)])
def test_nearer_neighbour(fraction, rising_code, error_pct):
    table = even_table()
    target = table[7] * STEP**fraction
    for codes, code in ((table, rising_code), (table[::-1], 15 - rising_code)):
        for result in trim_both(codes, target):
            assert result.code == code
            assert result.error_pct == pytest.approx(error_pct, abs=0.1)
            assert result.cutoff_hz == pytest.approx(codes[code], rel=0.002)


@pytest.mark.parametrize("falling", [False, True])
def test_tie_goes_to_lower_code(falling):
    target = 10e6
    table = even_table()
    table[7], table[8] = (1.04 * target, 0.96 * target) if falling else (0.96 * target, 1.04 * target)
    if falling:
        table[:7] = table[7] * STEP ** np.arange(7, 0, -1)
        table[9:] = table[8] / STEP ** np.arange(1, 8)
    else:
        table[9:] = table[8] * STEP ** np.arange(1, 8)
    for result in trim_both(table, target):
        assert result.code == 7
        assert abs(result.error_pct) == pytest.approx(4, abs=1e-6)


# the ends of the table

@pytest.mark.parametrize("falling", [False, True])
def test_target_just_inside_the_ends(falling):
    table = even_table()
    codes = table[::-1] if falling else table
    bottom, top = (15, 0) if falling else (0, 15)
    for target, code, error_pct in ((table[0] / 1.03, bottom, 3.0), (table[-1] * 1.03, top, -2.91)):
        for result in trim_both(codes, target):
            assert result.code == code
            assert result.error_pct == pytest.approx(error_pct, abs=0.1)


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("ratio, place, nearest", [
    (1 / 1.08, "below the cutoff of every code", "+8.0"),
    (1 / 1.2, "below the cutoff of every code", "more than 12% high"),
    (1.08, "above the cutoff of every code", "-7.4"),
    (1.2, "above the cutoff of every code", "more than 12% low"),
])
def test_target_beyond_the_ends(falling, ratio, place, nearest):
    table = even_table()
    codes = table[::-1] if falling else table
    target = table[0] * ratio if ratio < 1 else table[-1] * ratio
    end = 0 if (ratio < 1) != falling else 15
    for trim in (search, exhaustive):
        with pytest.raises(TrimUnreachable) as error:
            trim(part(codes, target), target)
        assert place in str(error.value)
        assert f"nearest is code {end} at {nearest}" in str(error.value)
    with pytest.raises(TrimUnreachable) as error:
        search(part(codes, target), target)
    assert error.value.evaluated == (0, 15)


def test_step_wider_than_the_tolerance():
    target = 10e6
    table = np.concatenate([0.9 * target / STEP ** np.arange(8, 0, -1) * STEP, 1.1 * target * STEP ** np.arange(8)])
    for outcome in trim_both(table, target):
        assert isinstance(outcome, TrimUnreachable)
        assert "in a step between two codes" in str(outcome)


def test_tighter_tolerance_refuses():
    table = even_table()
    target = table[7] * STEP**0.5
    assert search(part(table, target), target, tolerance_pct=5).code == 7
    with pytest.raises(TrimUnreachable):
        search(part(table, target), target, tolerance_pct=2)


def test_response_off_the_trim_frequencies():
    target = 10e6

    def response_at(code):
        freq = ac_points(target) * 1.01
        return freq, biquad(freq, target, BUTTERWORTH_Q)
    with pytest.raises(TrimError, match="trim frequencies"):
        search(response_at, target)
    with pytest.raises(ValueError):
        search(part(even_table(), target), target, tolerance_pct=15)


def test_ac_points():
    points = ac_points(20e6)
    assert points[0] == pytest.approx(0.2e6)
    assert np.allclose(points[1:] / 20e6, [0.88, 0.92, 0.96, 1.0, 1.04, 1.08, 1.12])
