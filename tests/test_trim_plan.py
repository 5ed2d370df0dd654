import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc_trim  # noqa: E402


def test_sample_times_of_a_normal_frame():
    conversion = adc_trim.Conversion("dc", track=1e-6)
    odd, even = adc_trim.sample_times(conversion)
    period = adc_trim.PERIOD
    assert len(odd) == len(even) == 7
    assert odd[0] == pytest.approx(1e-6 + 2 * period)
    assert even[0] == pytest.approx(1e-6 + 2.5 * period)
    assert even[-1] == pytest.approx(1e-6 + 8.5 * period)


def test_calibration_frames_carry_twenty_decisions():
    conversion = adc_trim.Conversion("force", force=(1, 1))
    assert conversion.decisions == 20
    odd, even = adc_trim.sample_times(conversion)
    assert len(odd) + len(even) == 20


def test_frames_follow_each_other_from_the_first_tracking():
    for name, conversions in adc_trim.runs().items():
        assert conversions[0].track == pytest.approx(adc_trim.first_track(adc_trim.RELEASES[name]))
        spacing = [later.track - earlier.track for earlier, later in zip(conversions, conversions[1:])]
        assert all(gap == pytest.approx(earlier.cycles * adc_trim.PERIOD) for gap, earlier in zip(spacing, conversions))


def test_a_release_in_a_high_phase_is_taken_at_the_next_falling_edge():
    assert adc_trim.capture_edge(0.3125e-6) == pytest.approx(0.375e-6)
    assert adc_trim.first_track(0.3125e-6) == pytest.approx(2.0e-6)


def test_a_release_in_a_low_phase_waits_for_the_falling_edge_after_it():
    assert adc_trim.capture_edge(0.4325e-6) == pytest.approx(0.625e-6)
    assert adc_trim.first_track(0.4325e-6) == pytest.approx(2.25e-6)
    assert adc_trim.first_track(0.4975e-6) == pytest.approx(2.25e-6)


def test_tracking_is_the_seventh_rising_edge_after_the_capture():
    capture = adc_trim.capture_edge(adc_trim.RELEASES["forced"])
    rising = [adc_trim.FIRST_RISE + index * adc_trim.PERIOD for index in range(20)]
    after = [edge for edge in rising if edge > capture]
    assert adc_trim.first_track(adc_trim.RELEASES["forced"]) == pytest.approx(after[adc_trim.FIRST_TRACK_AFTER_SYNC - 1])


def test_a_release_at_the_fall_of_t12_is_refused():
    fall = adc_trim.FIRST_RISE + 1.5 * adc_trim.PERIOD + adc_trim.SYNC_DELAY
    for offset in (-10e-9, 0.0, 10e-9):
        with pytest.raises(adc_trim.BenchError, match="t12"):
            adc_trim.capture_edge(fall + offset - adc_trim.RESET_EDGE / 2)


def test_the_runs_release_reset_at_different_phases():
    phases = {round((release - adc_trim.FIRST_RISE) % adc_trim.PERIOD, 12) for release in adc_trim.RELEASES.values()}
    assert len(phases) == len(adc_trim.RELEASES) == 2
    high_with_t12 = (adc_trim.SYNC_DELAY, adc_trim.PERIOD / 2 + adc_trim.SYNC_DELAY)
    for release in adc_trim.RELEASES.values():
        middle = (release + adc_trim.RESET_EDGE / 2 - adc_trim.FIRST_RISE) % adc_trim.PERIOD
        assert not high_with_t12[0] < middle < high_with_t12[1]


def test_soc_is_due_once_a_frame_at_its_d1_edge():
    conversions = adc_trim.runs()["dc"]
    edges = adc_trim.rising_edges(conversions)
    marks = adc_trim.marked_edges(conversions)
    assert len(marks) == len(conversions)
    assert sorted(edges[index] for index in marks) == pytest.approx([one.track + 2 * adc_trim.PERIOD for one in conversions])
    assert edges[0] == pytest.approx(adc_trim.FIRST_RISE)
    assert adc_trim.stop_time(conversions) - edges[-1] == pytest.approx(adc_trim.PERIOD)
    assert all(later - earlier == pytest.approx(adc_trim.PERIOD) for earlier, later in zip(edges, edges[1:]))


def test_the_last_sample_of_soc_stays_inside_every_run():
    for conversions in adc_trim.runs().values():
        assert adc_trim.rising_edges(conversions)[-1] < adc_trim.stop_time(conversions) - adc_trim.PERIOD / 2


def test_every_input_and_forced_frame_is_planned_once():
    conversions = [one for run in adc_trim.runs().values() for one in run]
    assert sorted(one.vin for one in conversions if not one.force) == sorted(adc_trim.DC_INPUTS)
    assert sorted(one.force for one in conversions if one.force) == sorted(adc_trim.FORCED)


def test_forced_pairs_share_a_run():
    for run in adc_trim.runs().values():
        forced = {one.force for one in run if one.force}
        for bit in (1, 2):
            assert ((bit, 1) in forced) == ((bit, 0) in forced)


def test_dc_inputs_stay_inside_range():
    assert len(adc_trim.DC_INPUTS) == 8
    assert max(map(abs, adc_trim.DC_INPUTS)) <= 0.47


def test_clock_windows_add_corners_without_moving_the_edges():
    conversions = adc_trim.plan([adc_trim.Conversion("dc", vin=0.1)], adc_trim.RELEASES["dc"])
    stop = conversions[-1].track + 9 * adc_trim.PERIOD
    plain, stepped = adc_trim.clock(stop), adc_trim.clock(stop, adc_trim.first_samplings(conversions))
    assert set(plain) <= set(stepped)
    times = [when for when, _ in stepped]
    assert times == sorted(times) and len(set(times)) == len(times)
    added = [point for point in stepped if point not in plain]
    per_window = round(adc_trim.WINDOW / adc_trim.WINDOW_STEP) - 1
    assert len(added) == 2 * per_window


def test_clock_windows_keep_the_level_after_each_edge():
    conversion = adc_trim.plan([adc_trim.Conversion("dc", vin=0.1)], adc_trim.RELEASES["dc"])[0]
    falling, rising = adc_trim.first_samplings([conversion])
    assert falling == pytest.approx(conversion.track + 1.5 * adc_trim.PERIOD)
    assert rising == pytest.approx(conversion.track + 2 * adc_trim.PERIOD)
    stepped = adc_trim.clock(conversion.track + 3 * adc_trim.PERIOD, [falling, rising])
    after_fall = [value for when, value in stepped if falling + 0.1e-9 < when < falling + adc_trim.WINDOW + 1e-12]
    after_rise = [value for when, value in stepped if rising + 0.1e-9 < when < rising + adc_trim.WINDOW + 1e-12]
    assert after_fall and set(after_fall) == {0}
    assert after_rise and set(after_rise) == {1}


def test_retries_replace_the_options_and_keep_klu():
    text = f"* run\n.options {adc_trim.OPTIONS} klu\n.tran 0.1n 1u\n"
    for options in adc_trim.RETRIES:
        retried = adc_trim.with_options(text, options)
        assert retried.split("\n")[1] == f".options {options} klu"
    # the first repeat stays on gear at half the tolerance
    assert adc_trim.OPTIONS.startswith("reltol=5e-4") and "method" not in adc_trim.OPTIONS
    assert adc_trim.RETRIES[0].startswith("reltol=2.5e-4") and "method" not in adc_trim.RETRIES[0]


def test_retry_needs_the_options_line():
    with pytest.raises(adc_trim.BenchError):
        adc_trim.with_options("* run\n.options reltol=1e-4\n", adc_trim.RETRIES[0])
