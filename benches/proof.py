#!/usr/bin/env python3
"""Proof bench: the published two-stage case of the radix calibration paper, run on the model."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import radix  # noqa: E402
from model.cyclic import calibration_frames  # noqa: E402
from model.stage import TermStage  # noqa: E402

# Section 3 of "An Extended Radix-Based Digital Calibration Technique for Multi-Stage ADC": nominal
# radix 1.95, 40 dB loop gain, 1% capacitor mismatch. Its closed-form radices 1.899975 and 1.961464
# come out exactly with Cs/Cf of 0.94 and 0.96 (0.95 less and plus 1% of Cf) and 1 + delta = 0.99.
NOMINAL = 1.95
RATIOS = (0.94, 0.96)
DELTA = -0.01
# 20-decision frames leave r_B about 22 ppm off; 24 decisions resolve the jumps to about 1 ppm.
DECISIONS = 24
STEP = 2.0 ** -20
UPDATES = 1024


class ProofError(Exception):
    """The proof has no code stream to work on."""


def stages():
    return tuple(TermStage(alpha=ratio - 1, beta=ratio - 1, delta=DELTA) for ratio in RATIOS)


def closed_form(stage_a, stage_b):
    """Equation 7 of the paper for both stages of the loop."""
    def radix_of(own, following):
        return (1 + own.beta) * (1 + own.delta) * (2 + following.alpha) / (1 + following.beta)
    return radix_of(stage_a, stage_b), radix_of(stage_b, stage_a)


def extract(frames, decisions=DECISIONS):
    """The radices from the four forced code streams, {(bit, value): [streams]}. A missing, short or garbled stream raises."""
    if not frames:
        raise ProofError("no code stream: the model gave no forced frames")
    for key in ((1, 1), (1, 0), (2, 1), (2, 0)):
        streams = frames.get(key)
        if not streams or not all(isinstance(stream, list) and stream for stream in streams):
            raise ProofError(f"no code stream for bit {key[0]} forced {key[1]}")
        if any(len(stream) != decisions or any(bit not in (0, 1) for bit in stream) for stream in streams):
            raise ProofError(f"a stream of bit {key[0]} forced {key[1]} is not {decisions} decisions of 0 and 1")
    return radix.calibrate(frames, NOMINAL, NOMINAL, STEP, UPDATES)


def main():
    stage_a, stage_b = stages()
    exact = closed_form(stage_a, stage_b)
    try:
        found = extract(calibration_frames(stage_a, stage_b, DECISIONS))
    except (ProofError, ValueError) as error:
        sys.exit(f"proof: {error}")
    print(f"decisions = {DECISIONS}")
    print(f"updates = {UPDATES}")
    print(f"closed_a = {exact[0]:.7f}")
    print(f"closed_b = {exact[1]:.7f}")
    print(f"extracted_a = {found[0]:.7f}")
    print(f"extracted_b = {found[1]:.7f}")
    print(f"radix_error_ppm = {1e6 * max(abs(got - want) for got, want in zip(found, exact)):.3f}")


if __name__ == "__main__":
    main()
