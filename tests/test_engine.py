"""Known answers and bad inputs of the bit-accurate engine model."""

import numpy
import pytest

from model import cyclic, engine, radix, stage

STAGE_A = stage.Stage(ratio=0.897)
STAGE_B = stage.Stage(ratio=0.9025)


def frame_sets(stage_a=STAGE_A, stage_b=STAGE_B, noise=0.0, seed=3):
    """FRAMES_PER_FORCING frames of each forcing, each one drawn on its own when the stages are noisy."""
    if noise:
        stage_a, stage_b = (stage.TermStage(alpha=item.alpha, beta=item.beta, delta=item.delta, noise=noise)
                            for item in (stage_a, stage_b))
    rng = numpy.random.default_rng(seed)
    return {force: [cyclic.convert(0.0, stage_a, stage_b, engine.CAL_DECISIONS, force=force, rng=rng)
                    for _ in range(engine.FRAMES_PER_FORCING)]
            for force in engine.FORCED}


def frames():
    return frame_sets()


def repeated(ones, zeros, bit):
    return {(bit, 1): [ones] * engine.FRAMES_PER_FORCING, (bit, 0): [zeros] * engine.FRAMES_PER_FORCING}


def test_weights_at_radix_one_are_equal():
    # r = 1 makes every weight 8192 / 14, floored with 10 fractional bits
    assert engine.code_weights(0, 0) == [599186] * 14


def test_weights_at_radix_one_and_a_half():
    # trim 32768 is r = 1.5: D1 weighs 1.5^13 / (sum of 1.5^0 .. 1.5^13) of 8192
    weights = engine.code_weights(32768, 32768)
    share = 1.5 ** 13 / sum(1.5 ** power for power in range(14))
    assert weights[0] / 1024 == pytest.approx(8192 * share, abs=2e-3)
    assert weights[0] / weights[1] == pytest.approx(1.5, rel=1e-5)


def test_weights_follow_each_stage():
    # D1 is amplified by stage A and D2 by stage B, so unequal trims must not swap them
    weights = engine.code_weights(58000, 60000)
    assert weights[0] / weights[1] == pytest.approx(1 + 58000 / 65536, rel=1e-5)
    assert weights[1] / weights[2] == pytest.approx(1 + 60000 / 65536, rel=1e-5)
    swapped = engine.code_weights(60000, 58000)
    assert swapped[0] / swapped[1] == pytest.approx(1 + 60000 / 65536, rel=1e-5)


def test_code_ends_and_middle():
    weights = engine.code_weights(58982, 58982)
    assert engine.output_code([1] * 14, weights) == (8191, True)
    assert engine.output_code([0] * 14, weights) == (0, False)
    # D1 alone is the weight of the top bit, (1 - 1/r) of full scale for a long frame
    code, over = engine.output_code([1] + [0] * 13, weights)
    assert code == round(weights[0] / 1024) and not over
    assert 3860 < code < 3900


def test_code_agrees_with_floating_point():
    words = radix.trim_word(stage.equivalent_radix(STAGE_A, STAGE_B)), radix.trim_word(stage.equivalent_radix(STAGE_B, STAGE_A))
    weights = engine.code_weights(*words)
    for step in range(-50, 51):
        bits = cyclic.convert(step / 101, STAGE_A, STAGE_B, 14)
        fixed = engine.output_code(bits, weights)[0]
        real = radix.output_code(bits, radix.word_radix(words[0]), radix.word_radix(words[1]))[0]
        assert abs(fixed - real) <= 1


def test_jump_known_answer():
    # r = 1.5 both: D_out(1 0 0 ...) - D_out(0 1 1 ...) over 20 decisions is 1.5^19 - (1.5^19 - 1) / 0.5
    counts = engine.differences(repeated([1] + [0] * 19, [0] + [1] * 19, 1), 1)
    assert counts == [256] + [-256] * 19
    half = engine.ONE + engine.ONE // 2
    found = engine.jump(counts, 1, half, half)
    expected = 1.5 ** 19 - (1.5 ** 19 - 1) / 0.5
    assert found / engine.ONE == pytest.approx(expected, abs=1e-5)
    assert expected < 0


def test_jump_is_the_mean_over_the_frames():
    # half the forced-0 frames end in ones and half in zeros, so the jump is the mean of the two
    half = engine.ONE + engine.ONE // 2
    ones = [1] + [0] * 19
    low, high = [0] + [0] * 19, [0] + [1] * 19
    mixed = {(1, 1): [ones] * 256, (1, 0): [low, high] * 128}
    found = engine.jump(engine.differences(mixed, 1), 1, half, half) / engine.ONE
    each = [engine.jump(engine.differences(repeated(ones, zeros, 1), 1), 1, half, half) / engine.ONE for zeros in (low, high)]
    assert found == pytest.approx(sum(each) / 2, abs=1e-5)
    assert each[0] > found > each[1]


def test_jump_of_bit_two_leaves_out_bit_one():
    ones = [1, 1] + [0] * 18
    zeros = [0, 0] + [1] * 18
    half = engine.ONE + engine.ONE // 2
    with_bit_one = engine.jump(engine.differences(repeated(ones, zeros, 2), 2), 2, half, half)
    without = engine.jump(engine.differences(repeated([0] + ones[1:], zeros, 2), 2), 2, half, half)
    assert with_bit_one == without


def test_jump_matches_floating_point():
    noisy = frame_sets(noise=1e-3)
    for bit in (1, 2):
        fixed = engine.jump(engine.differences(noisy, bit), bit, engine.NOMINAL, engine.NOMINAL) / engine.ONE
        jumps = [radix.code(ones, 1.9, 1.9, bit - 1) - radix.code(zeros, 1.9, 1.9, bit - 1)
                 for ones, zeros in zip(noisy[(bit, 1)], noisy[(bit, 0)])]
        assert fixed == pytest.approx(sum(jumps) / len(jumps), abs=0.05)


def test_calibration_known_answer():
    radix_a, radix_b = engine.calibrate(frames())
    assert (engine.trim_word(radix_a), engine.trim_word(radix_b)) == (58328, 59489)
    real_a, real_b = radix.calibrate(frames())
    assert engine.to_real(radix_a) == pytest.approx(real_a, abs=2e-6)
    assert engine.to_real(radix_b) == pytest.approx(real_b, abs=2e-6)


def test_noisy_calibration_agrees_with_floating_point():
    noisy = frame_sets(noise=1e-3)
    assert all(len({tuple(frame) for frame in found}) > 200 for found in noisy.values())
    radix_a, radix_b = engine.calibrate(noisy)
    real_a, real_b = radix.calibrate(noisy)
    assert engine.to_real(radix_a) == pytest.approx(real_a, abs=2e-6)
    assert engine.to_real(radix_b) == pytest.approx(real_b, abs=2e-6)


def test_calibration_with_stages_swapped():
    # the other stage order must give the other radices, not the same ones
    radix_a, radix_b = engine.calibrate(frame_sets(STAGE_B, STAGE_A))
    assert engine.to_real(radix_a) == pytest.approx(stage.equivalent_radix(STAGE_B, STAGE_A), rel=2e-5)
    assert engine.to_real(radix_b) == pytest.approx(stage.equivalent_radix(STAGE_A, STAGE_B), rel=2e-5)


def test_swapped_forced_frames_fail():
    swapped = dict(frames())
    swapped[(1, 1)], swapped[(1, 0)] = swapped[(1, 0)], swapped[(1, 1)]
    with pytest.raises(ValueError):
        engine.calibrate(swapped)


@pytest.mark.parametrize("change", ["short", "garbled", "missing", "fewer", "more", "unforced"])
def test_garbled_frames_fail(change):
    broken = {force: list(found) for force, found in frames().items()}
    if change == "short":
        broken[(2, 0)][17] = broken[(2, 0)][17][:14]
    elif change == "garbled":
        broken[(2, 1)][3] = broken[(2, 1)][3][:5] + [2] + broken[(2, 1)][3][6:]
    elif change == "missing":
        del broken[(1, 0)]
    elif change == "fewer":
        broken[(1, 1)].pop()
    elif change == "more":
        broken[(2, 0)].append(broken[(2, 0)][0])
    else:
        broken[(1, 0)][200] = [1] + broken[(1, 0)][200][1:]
    with pytest.raises(ValueError):
        engine.calibrate(broken)


@pytest.mark.parametrize("bits", [[1] * 13, [0] * 13 + [3], "10101010101010"])
def test_bad_normal_frames_fail(bits):
    with pytest.raises(ValueError):
        engine.output_code(bits, engine.code_weights(58982, 58982))


@pytest.mark.parametrize("word", [-1, 65536, 1.5])
def test_bad_trim_words_fail(word):
    with pytest.raises(ValueError):
        engine.code_weights(word, 58982)


def test_trim_word_rounds_and_saturates():
    assert engine.trim_word(engine.ONE + (58328 << 8) + 127) == 58328
    assert engine.trim_word(engine.ONE + (58328 << 8) + 128) == 58329
    assert engine.trim_word(2 * engine.ONE - 1) == 65535
    with pytest.raises(ValueError):
        engine.trim_word(engine.ONE - 1)
