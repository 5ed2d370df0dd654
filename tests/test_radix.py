import numpy
import pytest

from model import radix
from model.cyclic import calibration_frames, convert
from model.stage import Stage, equivalent_radix


def test_weights_binary():
    assert radix.weights(2.0, 2.0, 4) == [8.0, 4.0, 2.0, 1.0]
    assert radix.code([1, 0, 1, 1], 2.0, 2.0) == 11.0


def test_weights_follow_the_amplifying_stage():
    # D2 was amplified by stage B and D1 by stage A
    assert radix.weights(1.9, 1.8, 3) == pytest.approx([1.8 * 1.9, 1.8, 1.0])
    assert radix.weights(1.8, 1.9, 3) == pytest.approx([1.9 * 1.8, 1.9, 1.0])
    assert radix.weights(1.9, 1.8, 4) == pytest.approx([1.9 * 1.8 * 1.9, 1.8 * 1.9, 1.9, 1.0])


def test_skip_leaves_out_first_decisions():
    assert radix.code([1, 1, 1], 2.0, 2.0, skip=1) == 3.0


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, None]])
def test_garbled_frame_fails(bits):
    with pytest.raises(ValueError):
        radix.code(bits, 1.9, 1.9)


def test_ideal_radix_two_jump_is_one_lsb():
    ideal = Stage(ratio=1.0, gain=1e12)
    frames = calibration_frames(ideal, ideal, decisions=12)
    assert frames[(1, 1)] == [[1] + [0] * 11]
    assert frames[(1, 0)] == [[0] + [1] * 11]
    assert radix.major_carry_jump(frames, 1, 2.0, 2.0) == pytest.approx(1.0)


def test_jump_grows_with_radix():
    stage = Stage(ratio=0.9, gain=4000, threshold=0.003)
    frames = calibration_frames(stage, stage)
    low = radix.major_carry_jump(frames, 1, 1.89, 1.9)
    high = radix.major_carry_jump(frames, 1, 1.91, 1.9)
    assert high > low


@pytest.mark.parametrize("ratios, gain_db", [((0.9, 0.90009), 72), ((0.9 * 1.002, 0.9 * 0.999), 66)])
def test_twenty_decisions_reach_closed_form(ratios, gain_db):
    gain = 10 ** (gain_db / 20)
    stage_a = Stage(ratio=ratios[0], gain=gain, parasitic=0.3, threshold=0.004)
    stage_b = Stage(ratio=ratios[1], gain=gain, parasitic=0.3, threshold=-0.003)
    found = radix.calibrate(calibration_frames(stage_a, stage_b, decisions=20))
    exact = (equivalent_radix(stage_a, stage_b), equivalent_radix(stage_b, stage_a))
    for got, want in zip(found, exact):
        assert abs(got / want - 1) < 5e-5


def test_fourteen_decisions_miss_second_case():
    gain = 10 ** (66 / 20)
    stage_a = Stage(ratio=0.9 * 1.002, gain=gain, parasitic=0.3, threshold=0.004)
    stage_b = Stage(ratio=0.9 * 0.999, gain=gain, parasitic=0.3, threshold=-0.003)
    found = radix.calibrate(calibration_frames(stage_a, stage_b, decisions=14))
    assert abs(found[1] / equivalent_radix(stage_b, stage_a) - 1) > 1e-3


def test_reversed_update_sign_misses():
    stage_a = Stage(ratio=0.9, gain=4000, threshold=0.003)
    stage_b = Stage(ratio=0.905, gain=4000, threshold=-0.002)
    found = radix.calibrate(calibration_frames(stage_a, stage_b), step=-radix.STEP)
    assert abs(found[0] / equivalent_radix(stage_a, stage_b) - 1) > 1e-2


def test_missing_frame_fails():
    stage = Stage()
    frames = calibration_frames(stage, stage)
    del frames[(2, 0)]
    with pytest.raises(ValueError, match="forced frames"):
        radix.calibrate(frames)


def test_frames_come_in_count_per_forcing():
    stage = Stage(ratio=0.9, gain=4000, threshold=0.003)
    frames = calibration_frames(stage, stage, count=3)
    assert sorted(frames) == [(1, 0), (1, 1), (2, 0), (2, 1)]
    assert all(len(streams) == 3 and all(len(bits) == 20 for bits in streams) for streams in frames.values())
    with pytest.raises(ValueError):
        calibration_frames(stage, stage, count=0)


def test_jump_is_the_mean_over_frames():
    # two frames a forcing whose jumps are 1 and 2 at radix 2 average to 1.5
    frames = {(1, 1): [[1, 0, 0], [1, 0, 0]], (1, 0): [[0, 1, 1], [0, 1, 0]],
              (2, 1): [[1, 1, 0], [1, 1, 0]], (2, 0): [[1, 0, 1], [1, 0, 1]]}
    assert radix.major_carry_jump(frames, 1, 2.0, 2.0) == pytest.approx(1.5)
    assert radix.major_carry_jump(frames, 2, 2.0, 2.0) == pytest.approx(1.0)
    swapped = dict(frames)
    swapped[(1, 0)] = [[0, 1, 0], [0, 1, 1]]
    assert radix.major_carry_jump(swapped, 1, 2.0, 2.0) == pytest.approx(1.5)


def test_averaged_frames_match_one_noiseless_frame():
    stage_a = Stage(ratio=0.9 * 1.002, gain=3000, parasitic=0.3, threshold=0.004)
    stage_b = Stage(ratio=0.9 * 0.999, gain=3000, parasitic=0.3, threshold=-0.003)
    one = radix.calibrate(calibration_frames(stage_a, stage_b))
    many = radix.calibrate(calibration_frames(stage_a, stage_b, count=4))
    assert many == pytest.approx(one, abs=1e-12)


@pytest.mark.parametrize("garble", [lambda streams: streams[0], lambda streams: [], lambda streams: streams + [[1, 0]],
                                    lambda streams: [[2] + streams[0][1:]]])
def test_garbled_forcing_fails(garble):
    stage = Stage()
    frames = calibration_frames(stage, stage, count=2)
    frames[(1, 0)] = garble(frames[(1, 0)])
    with pytest.raises(ValueError):
        radix.calibrate(frames)


def test_trim_word_round_trip():
    assert radix.trim_word(1.9) == 58982
    assert radix.word_radix(58982) == pytest.approx(1.9, abs=2e-5)
    with pytest.raises(ValueError):
        radix.trim_word(2.0)


def test_output_code_ends_saturate():
    assert radix.output_code([1] * 14, 1.9, 1.9) == (8191, True)
    assert radix.output_code([0] * 14, 1.9, 1.9) == (0, False)


def test_output_code_mid_scale():
    stage = Stage(ratio=0.9, gain=1e9)
    bits = convert(0.0001, stage, stage, 14)
    value, over = radix.output_code(bits, 1.9, 1.9)
    assert not over and abs(value - 4096) <= 2


def test_code_tracks_input_after_trim():
    stage_a = Stage(ratio=0.9 * 1.002, gain=3000, parasitic=0.3, threshold=0.004)
    stage_b = Stage(ratio=0.9 * 0.999, gain=3000, parasitic=0.3, threshold=-0.003)
    radix_a, radix_b = radix.calibrate(calibration_frames(stage_a, stage_b))
    inputs = [-0.47 + 0.94 * index / 7 for index in range(8)]
    codes = [radix.output_code(convert(vin, stage_a, stage_b, 14), radix_a, radix_b)[0] for vin in inputs]
    assert radix.inl_lsb(inputs, codes) < 1.0


def test_inl_known_answer():
    inputs = [0.0, 0.25, 0.5, 0.75, 1.0]
    line = [8192 * x for x in inputs]
    assert radix.inl_lsb(inputs, line) == pytest.approx(0.0, abs=1e-9)
    bent = list(line)
    bent[2] += 5.0
    # Five 13-bit codes are 2.5 LSB of 12 bits before the fit; the fit takes a fifth of it up.
    assert radix.inl_lsb(inputs, bent) == pytest.approx(2.0, rel=1e-6)


def fitted_worst(inputs, codes):
    slope, offset = numpy.polyfit(inputs, codes, 1)
    return max(abs(code - slope * x - offset) for x, code in zip(inputs, codes)) * 4096 / slope


@pytest.mark.parametrize("bumps", [(6.0, -2.0), (-2.0, 6.0)])
def test_inl_picks_worst_in_either_order(bumps):
    inputs = [0.0, 0.25, 0.5, 0.75, 1.0]
    codes = [8192 * x for x in inputs]
    codes[1] += bumps[0]
    codes[3] += bumps[1]
    assert radix.inl_lsb(inputs, codes) == pytest.approx(fitted_worst(inputs, codes))
    assert radix.inl_lsb(inputs, codes) > 2.0


@pytest.mark.parametrize("inputs, codes", [([0.0, 1.0], [0, 10]), ([0, 1, 2], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([0, 1, 2], [3, 2, 1])])
def test_inl_bad_input_fails(inputs, codes):
    with pytest.raises(ValueError):
        radix.inl_lsb(inputs, codes)
