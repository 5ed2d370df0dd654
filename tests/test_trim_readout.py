import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc_trim  # noqa: E402
from model import readout  # noqa: E402

VDD = 1.2


def frame_values(index, dout_a, dout_b):
    values = {}
    for bit, level in enumerate(dout_a, 1):
        values[f"a_{index}_{bit}"] = level * VDD
    for bit, level in enumerate(dout_b, 1):
        values[f"b_{index}_{bit}"] = level * VDD
    return values


def test_interleave_puts_stage_a_on_odd_decisions():
    assert adc_trim.interleave([1, 1, 0], [0, 0, 1]) == [1, 0, 1, 0, 0, 1]


def test_swapped_lines_give_another_frame():
    dout_a, dout_b = [1, 1, 0, 1, 0, 0, 1], [0, 1, 1, 0, 0, 1, 0]
    assert adc_trim.interleave(dout_b, dout_a) != adc_trim.interleave(dout_a, dout_b)


def test_interleave_refuses_unequal_lines():
    with pytest.raises(adc_trim.BenchError):
        adc_trim.interleave([1, 0], [1])
    with pytest.raises(adc_trim.BenchError):
        adc_trim.interleave([], [])


def test_frame_bits_of_a_normal_frame():
    conversion = adc_trim.Conversion("dc", vin=0.1)
    dout_a, dout_b = [1, 0, 0, 1, 1, 0, 1], [0, 0, 1, 1, 0, 1, 1]
    bits = adc_trim.frame_bits(frame_values(3, dout_a, dout_b), 3, conversion, VDD)
    assert bits == [1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1]


def test_frame_bits_refuse_an_undecided_level():
    conversion = adc_trim.Conversion("dc")
    values = frame_values(0, [1] * 7, [0] * 7)
    values["b_0_4"] = 0.6
    with pytest.raises(readout.ReadoutError, match="D8"):
        adc_trim.frame_bits(values, 0, conversion, VDD)


def test_frame_bits_refuse_a_missing_sample():
    conversion = adc_trim.Conversion("force", force=(2, 1))
    values = frame_values(0, [1] * 10, [0] * 9)
    with pytest.raises(KeyError):
        adc_trim.frame_bits(values, 0, conversion, VDD)


def test_run_power_adds_every_source_with_its_sign():
    values = {"p_vsupply": 8.0e-4, "p_vrefp_src": 2.0e-6, "p_vrefn_src": -1.0e-6, "p_vcm_src": 5.0e-7}
    assert adc_trim.run_power(values) == pytest.approx(8.015e-4)


def test_run_power_refuses_a_missing_source():
    with pytest.raises(adc_trim.BenchError, match="vrefn_src"):
        adc_trim.run_power({"p_vsupply": 8.0e-4, "p_vrefp_src": 2.0e-6, "p_vcm_src": 5.0e-7})


def test_mean_power_weights_runs_by_their_frames():
    assert adc_trim.mean_power([(1, 1.0e-3), (3, 2.0e-3)]) == pytest.approx(1.75e-3)
    assert adc_trim.mean_power([(3, 2.0e-3), (1, 1.0e-3)]) == pytest.approx(1.75e-3)


def test_mean_power_needs_a_normal_frame():
    with pytest.raises(adc_trim.BenchError):
        adc_trim.mean_power([(0, 1.0e-3)])


def soc_values(conversions, marks):
    return {f"soc_{number}": VDD if number in marks else 0.0 for number in range(len(adc_trim.rising_edges(conversions)))}


def test_soc_at_every_frame_start_and_nowhere_else_passes():
    conversions = adc_trim.runs()["dc"]
    assert adc_trim.frame_marks(soc_values(conversions, adc_trim.marked_edges(conversions)), conversions, VDD) == []


def test_a_missed_frame_is_named():
    conversions = adc_trim.runs()["dc"]
    marks = adc_trim.marked_edges(conversions)
    third = sorted(marks)[2]
    problems = adc_trim.frame_marks(soc_values(conversions, marks - {third}), conversions, VDD)
    assert len(problems) == 1 and "misses dc3" in problems[0]


def test_frames_four_cycles_late_fail_at_every_frame():
    conversions = adc_trim.runs()["forced"]
    late = {number + 4 for number in adc_trim.marked_edges(conversions)}
    problems = adc_trim.frame_marks(soc_values(conversions, late), conversions, VDD)
    assert sum("misses" in one for one in problems) == len(conversions)
    assert sum("starts none" in one for one in problems) == len(conversions)


def test_soc_high_through_two_cycles_is_an_extra_mark():
    conversions = adc_trim.runs()["dc"]
    marks = adc_trim.marked_edges(conversions)
    first = min(marks)
    problems = adc_trim.frame_marks(soc_values(conversions, marks | {first + 1}), conversions, VDD)
    assert len(problems) == 1 and "starts none" in problems[0]


def test_soc_needs_every_edge_and_a_clean_level():
    conversions = adc_trim.runs()["dc"]
    values = soc_values(conversions, adc_trim.marked_edges(conversions))
    del values["soc_3"]
    with pytest.raises(KeyError):
        adc_trim.frame_marks(values, conversions, VDD)
    values = soc_values(conversions, adc_trim.marked_edges(conversions))
    values["soc_5"] = 0.5 * VDD
    with pytest.raises(readout.ReadoutError, match="SOC"):
        adc_trim.frame_marks(values, conversions, VDD)


STOPPED_LOG = """Warning: singular matrix:  check nodes c and b2#branch
doAnalyses: TRAN:  Timestep too small; time = 3.1e-06, timestep = 1.25e-23: cause unrecorded.
tran simulation(s) aborted
a_0_1               =  1.199e+00
b_0_1               =  2.000e-03
Error: measure  a_1_1  find(AT) : out of interval
 meas tran a_1_1 find v(dout_a) at=4e-06 failed!
p_vsupply = nan
"""


def test_a_stopped_run_keeps_what_it_measured():
    assert adc_trim.reached(STOPPED_LOG) == {"a_0_1": 1.199, "b_0_1": 0.002}


def two_frames(first, second):
    values = {}
    for index, (dout_a, dout_b) in enumerate((first, second)):
        values.update(frame_values(index, dout_a, dout_b))
    return values


def test_a_retry_must_repeat_the_frames_that_the_stopped_run_decided():
    conversions = [adc_trim.Conversion("dc0"), adc_trim.Conversion("dc1")]
    one = ([1, 0, 0, 1, 1, 0, 1], [0, 0, 1, 1, 0, 1, 1])
    two = ([0, 1, 1, 0, 1, 0, 0], [1, 1, 0, 0, 1, 1, 0])
    retry = two_frames(one, two)
    stopped = frame_values(0, *one)
    stopped["a_1_1"] = 0.0
    assert adc_trim.agreeing_frames(stopped, retry, conversions, VDD) == 1
    assert adc_trim.agreeing_frames(two_frames(one, two), retry, conversions, VDD) == 2
    swapped = frame_values(0, one[0], [1 - bit for bit in one[1]])
    with pytest.raises(adc_trim.BenchError, match="dc0"):
        adc_trim.agreeing_frames(swapped, retry, conversions, VDD)


def test_an_undecided_level_in_the_stopped_run_leaves_its_frame_out():
    conversions = [adc_trim.Conversion("dc0")]
    one = ([1, 0, 0, 1, 1, 0, 1], [0, 0, 1, 1, 0, 1, 1])
    stopped = frame_values(0, *one)
    stopped["b_0_7"] = 0.5 * VDD
    assert adc_trim.agreeing_frames(stopped, frame_values(0, *one), conversions, VDD) == 0


def test_the_deck_feeds_each_rail_through_its_network_and_measures_in_control():
    conversions = adc_trim.runs()["forced"]
    text, wanted = adc_trim.deck("forced", conversions, "h.lib", "n.spice", VDD, 0.6, adc_trim.RELEASES["forced"])
    for rail in ("vrefp", "vrefn", "vcm"):
        assert f"r{rail} {rail}_s {rail} 22.5" in text
        assert f"x{rail}_decap {rail} 0 cap_cmim w=82u l=82u" in text
    assert "rrefp vrefp_s vrefp 10" not in text
    control = text[text.index(".control"):text.index(".endc")]
    assert control.count("meas tran soc_") == len(adc_trim.rising_edges(conversions))
    assert all(f"meas tran {name} " in control for name in wanted)
    assert len(wanted) == len(set(wanted))
    assert ".tran" not in text
    assert text.count(f".options {adc_trim.OPTIONS} klu") == 1


def test_a_frame_value_weighs_each_decision_at_the_nominal_radix():
    top = [1] + [0] * 19
    assert adc_trim.frame_value_uv(top) == pytest.approx(1e6 * 1.9 ** 19 * 0.9 / (1.9 ** 20 - 1))
    assert adc_trim.frame_value_uv([0] * 19 + [1]) == pytest.approx(1e6 * 0.9 / (1.9 ** 20 - 1))
    assert adc_trim.frame_value_uv([1] * 20) == pytest.approx(1e6)


def test_a_calibration_frame_may_differ_in_its_pattern_but_not_in_its_value():
    conversions = [adc_trim.Conversion("force11", force=(1, 1))]
    dout_a, dout_b = [1, 0, 0, 0, 0, 0, 0, 1, 1, 1], [0, 0, 1, 1, 1, 0, 1, 0, 1, 1]
    # D14 D15 D16 read 100 in one run and 011 in the other, as at ff_hot_low
    retry = frame_values(0, dout_a[:7] + [0] + dout_a[8:], dout_b[:6] + [1, 0] + dout_b[8:])
    moved = frame_values(0, dout_a[:7] + [1] + dout_a[8:], dout_b[:6] + [0, 1] + dout_b[8:])
    assert adc_trim.agreeing_frames(moved, retry, conversions, VDD) == 1
    # D13 alone weighs about 215 uV
    early = frame_values(0, dout_a[:6] + [1] + dout_a[7:7] + [0] + dout_a[8:], dout_b[:6] + [1, 0] + dout_b[8:])
    with pytest.raises(adc_trim.BenchError, match="force11"):
        adc_trim.agreeing_frames(early, retry, conversions, VDD)
