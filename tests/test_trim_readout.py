import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc_trim  # noqa: E402
from model import readout  # noqa: E402

VDD = 1.2


def frame_values(index, dout_a, dout_b, soc=(VDD, 0.0)):
    values = {f"soc_{index}": soc[0], f"socx_{index}": soc[1]}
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


def test_frame_bits_need_soc_in_the_first_cycle_alone():
    conversion = adc_trim.Conversion("dc")
    ones = [1] * 7
    with pytest.raises(adc_trim.BenchError, match="SOC"):
        adc_trim.frame_bits(frame_values(0, ones, ones, soc=(0.0, 0.0)), 0, conversion, VDD)
    with pytest.raises(adc_trim.BenchError, match="SOC"):
        adc_trim.frame_bits(frame_values(0, ones, ones, soc=(VDD, VDD)), 0, conversion, VDD)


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
