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


def test_measured_frames_start_after_start_up():
    for conversions in adc_trim.runs().values():
        measured = [one for one in conversions if one.measured]
        assert measured[0].track >= adc_trim.START_UP
        spacing = [later.track - earlier.track for earlier, later in zip(conversions, conversions[1:])]
        assert all(gap == pytest.approx(earlier.cycles * adc_trim.PERIOD) for gap, earlier in zip(spacing, conversions))


def test_dc_inputs_stay_inside_range():
    assert len(adc_trim.DC_INPUTS) == 8
    assert max(map(abs, adc_trim.DC_INPUTS)) <= 0.47
