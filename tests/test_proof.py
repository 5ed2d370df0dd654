import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import proof  # noqa: E402
from model import radix  # noqa: E402
from model.cyclic import calibration_frames  # noqa: E402


def test_closed_form_is_the_papers():
    assert proof.closed_form(*proof.stages()) == pytest.approx((1.899975, 1.961464), abs=1e-6)


def test_closed_form_follows_stage_order():
    stage_a, stage_b = proof.stages()
    assert proof.closed_form(stage_b, stage_a) == pytest.approx((1.961464, 1.899975), abs=1e-6)


def test_extraction_within_ten_ppm():
    stage_a, stage_b = proof.stages()
    found = proof.extract(calibration_frames(stage_a, stage_b, proof.DECISIONS))
    exact = proof.closed_form(stage_a, stage_b)
    assert max(abs(got - want) for got, want in zip(found, exact)) < 10e-6


def test_twenty_decisions_fall_short():
    stage_a, stage_b = proof.stages()
    found = radix.calibrate(calibration_frames(stage_a, stage_b, 20), proof.NOMINAL, proof.NOMINAL, proof.STEP, proof.UPDATES)
    exact = proof.closed_form(stage_a, stage_b)
    assert max(abs(got - want) for got, want in zip(found, exact)) > 5e-6


def test_bare_stream_in_place_of_a_list_fails():
    stage_a, stage_b = proof.stages()
    frames = calibration_frames(stage_a, stage_b, proof.DECISIONS)
    frames[(2, 0)] = frames[(2, 0)][0]
    with pytest.raises(proof.ProofError):
        proof.extract(frames)


def test_missing_code_stream_fails():
    stage_a, stage_b = proof.stages()
    frames = calibration_frames(stage_a, stage_b, proof.DECISIONS)
    with pytest.raises(proof.ProofError, match="no code stream"):
        proof.extract({})
    del frames[(2, 1)]
    with pytest.raises(proof.ProofError, match="bit 2 forced 1"):
        proof.extract(frames)


@pytest.mark.parametrize("garble", [lambda stream: stream[:20], lambda stream: [2] + stream[1:], lambda stream: []])
def test_garbled_code_stream_fails(garble):
    stage_a, stage_b = proof.stages()
    frames = calibration_frames(stage_a, stage_b, proof.DECISIONS, count=2)
    frames[(1, 0)][1] = garble(frames[(1, 0)][1])
    with pytest.raises(proof.ProofError):
        proof.extract(frames)


def test_engine_without_a_stream_fails():
    stage_a, stage_b = proof.stages()
    frames = calibration_frames(stage_a, stage_b, proof.DECISIONS)
    frames[(1, 1)] = [[]]
    with pytest.raises(ValueError):
        radix.calibrate(frames)
