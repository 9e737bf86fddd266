import numpy as np
import pytest

from nepta.sampler import Edge, Record, SamplerError, edges, largest, measure, response, summary, tone

NS = 1e-9
TIME = np.arange(6001) * 0.01 * NS
STEP = 0.01 * NS
# hold from 10 ns, every 10 ns, for 5 ns between edge starts, with 1 ns edges
FALLS = np.array([10, 20, 30, 40, 50]) * NS
RISES = FALLS + 5 * NS
VDD, VCM = 1.8, 0.9
RESIDUE = 0.1


def track_clock(time=TIME):
    corners = [(0, VDD)]
    for fall, rise in zip(FALLS, RISES):
        corners += [(fall, VDD), (fall + NS, 0), (rise, 0), (rise + NS, VDD)]
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def records(kicks, tone=0.0):
    """A clocked and a reference record on the same filter output.

    The reference output carries a differential tone of this amplitude at 100 MHz / 7. In the
    clocked one each hold-to-track edge adds kick k on outp: it rises to the full kick 0.5 ns after
    the edge, falls to RESIDUE of it at the end of track, and is gone in hold. The capacitors
    follow outp and outn in track and keep their value in hold.
    """
    reference_output = tone * np.sin(2 * np.pi * 100e6 / 7 * TIME)
    outp_reference, outn_reference = VCM + reference_output / 2, VCM - reference_output / 2
    reference = Record(TIME, outp_reference, outn_reference, outp_reference, outn_reference, np.full(TIME.size, VDD))

    outp = outp_reference.copy()
    for kick, rise in zip(kicks, RISES):
        inside = (TIME > rise - STEP / 2) & (TIME < rise + 5 * NS + STEP / 2)
        outp[inside] += kick * np.interp(TIME[inside] - rise, [0, 0.5 * NS, 5 * NS], [0, 1, RESIDUE])
    capp, capn = outp.copy(), outn_reference.copy()
    for fall, rise in zip(FALLS, RISES):
        hold = (TIME > fall + STEP / 2) & (TIME < rise + STEP / 2)
        at = int(round(fall / STEP))
        capp[hold], capn[hold] = capp[at], capn[at]
    clocked = Record(TIME, outp, outn_reference, capp, capn, track_clock())
    return clocked, reference


# clock edges

def test_edges_start_where_the_clock_leaves_its_level():
    assert edges(TIME, track_clock(), rising=False) == pytest.approx(FALLS, abs=1e-13)
    assert edges(TIME, track_clock(), rising=True) == pytest.approx(RISES, abs=1e-13)


def test_edges_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0, 60 * NS], rng.uniform(0, 60 * NS, 3000)]))
    # 10% and 90% fall between steps here, so the start is good to a step's share of 1 ns
    assert edges(time, track_clock(time), rising=True) == pytest.approx(RISES, abs=0.05 * NS)


def test_edge_cut_off_by_the_record_is_left_out():
    end = TIME < 55.5 * NS
    assert edges(TIME[end], track_clock()[end], rising=True) == pytest.approx(RISES[:4], abs=1e-13)


def test_stuck_clock_fails():
    with pytest.raises(SamplerError, match="never switches"):
        edges(TIME, np.full(TIME.size, VDD), rising=True)


# kickback and settled error

def test_known_kicks():
    kicks = [3e-3, -5e-3, 2e-3, 4e-3]
    found = measure(*records(kicks), 12 * NS, 60 * NS)
    assert [edge.time for edge in found] == pytest.approx(RISES[:4], abs=1e-13)
    assert [edge.sampled_at for edge in found] == pytest.approx(FALLS[1:], abs=1e-13)
    assert [edge.kickback for edge in found] == pytest.approx(kicks, abs=1e-9)
    assert [edge.kickback_common for edge in found] == pytest.approx(np.array(kicks) / 2, abs=1e-9)
    assert [edge.error for edge in found] == pytest.approx(RESIDUE * np.array(kicks), abs=1e-9)
    # what the capacitors held against the output: the previous track's residue
    assert [edge.held_step for edge in found] == pytest.approx(RESIDUE * np.array([0, *kicks[:3]]), abs=1e-9)


def test_reference_movement_is_taken_out():
    kicks = [3e-3, -5e-3, 2e-3, 4e-3]
    still = measure(*records(kicks), 12 * NS, 60 * NS)
    moving = measure(*records(kicks, tone=0.05), 12 * NS, 60 * NS)
    assert [edge.kickback for edge in moving] == pytest.approx([edge.kickback for edge in still], abs=1e-9)
    assert [edge.error for edge in moving] == pytest.approx([edge.error for edge in still], abs=1e-9)


@pytest.mark.parametrize("kicks", [[3e-3, -5e-3, 2e-3, 4e-3], [4e-3, 2e-3, -5e-3, 3e-3], [-5e-3, 4e-3, 3e-3, 2e-3]])
def test_worst_edge_in_any_order(kicks):
    worst = summary(measure(*records(kicks), 12 * NS, 60 * NS))
    assert worst["edges"] == 4
    assert worst["kickback"] == pytest.approx(-5e-3, abs=1e-9)
    assert worst["kickback_common"] == pytest.approx(-2.5e-3, abs=1e-9)
    assert worst["error"] == pytest.approx(-5e-4, abs=1e-9)


def test_window_picks_its_edges():
    found = measure(*records([3e-3, -5e-3, 2e-3, 4e-3]), 30 * NS, 48 * NS)
    assert [edge.kickback for edge in found] == pytest.approx([2e-3], abs=1e-9)


def test_largest_keeps_sign_in_both_orders():
    assert largest([1.0, -3.0, 2.0]) == -3.0
    assert largest([2.0, -3.0, 1.0]) == -3.0
    assert largest([-1.0, 3.0]) == 3.0
    assert largest([3.0, -1.0]) == 3.0


# the samples' tone

SAMPLES = np.arange(100) * 10 * NS


def test_tone_of_the_samples():
    values = 0.05 * np.sin(2 * np.pi * 1e6 * SAMPLES + 0.3) + 1e-3 + 2e-3 * np.sin(2 * np.pi * 23e6 * SAMPLES)
    amplitude, phase, offset, rest = tone(SAMPLES, values, 1e6)
    assert (amplitude, phase, offset) == pytest.approx((0.05, 0.3, 1e-3), abs=1e-9)
    assert rest == pytest.approx(2e-3 / np.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("shift", [5.0, -5.0])
def test_response_against_the_reference(shift):
    # clocked samples at 0.9 times the reference's amplitude, leading or lagging by 5 degrees
    ideal = 0.05 * np.sin(2 * np.pi * 4e6 * SAMPLES)
    sampled = 0.045 * np.sin(2 * np.pi * 4e6 * SAMPLES + np.radians(shift))
    found = [Edge(time - 5 * NS, 0.0, 0.0, 0.0, time, held, reference) for time, held, reference in zip(SAMPLES, sampled, ideal)]
    gain_db, phase_deg, rest = response(found, 4e6)
    assert gain_db == pytest.approx(20 * np.log10(0.9), abs=1e-9)
    assert phase_deg == pytest.approx(shift, abs=1e-9)
    assert rest == pytest.approx(0, abs=1e-12)
    assert found[7].error == pytest.approx(sampled[7] - ideal[7])


def test_tone_refuses():
    with pytest.raises(SamplerError, match="at least four"):
        tone(SAMPLES[:3], np.zeros(3), 1e6)
    with pytest.raises(SamplerError, match="NaN"):
        tone(SAMPLES, np.where(SAMPLES > 0.5e-6, np.nan, 0.0), 1e6)
    with pytest.raises(SamplerError, match="shape"):
        tone(SAMPLES, np.zeros(5), 1e6)


# refused input

def test_garbled_records_fail():
    good = records([3e-3, -5e-3, 2e-3, 4e-3])[0]
    with pytest.raises(SamplerError, match="NaN"):
        Record(TIME, np.where(TIME > 30 * NS, np.nan, VCM), good.outn, good.capp, good.capn, good.clock)
    with pytest.raises(SamplerError, match="shape"):
        Record(TIME, good.outp[:-1], good.outn, good.capp, good.capn, good.clock)
    with pytest.raises(SamplerError, match="increasing"):
        Record(TIME[::-1], good.outp, good.outn, good.capp, good.capn, good.clock)


def test_window_outside_or_without_a_track_phase_fails():
    clocked, reference = records([3e-3, -5e-3, 2e-3, 4e-3])
    with pytest.raises(SamplerError, match="outside"):
        measure(clocked, reference, 12 * NS, 80 * NS)
    with pytest.raises(SamplerError, match="no whole track phase"):
        measure(clocked, reference, 16 * NS, 24 * NS)
    with pytest.raises(SamplerError, match="never switches"):
        measure(reference, reference, 12 * NS, 60 * NS)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_largest_refuses(values):
    with pytest.raises(SamplerError):
        largest(values)
