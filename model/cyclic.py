"""Conversion loop of the two stages, A deciding and amplifying odd bits and B even bits."""

from .engine import FORCED

VREF = 0.5


def convert(vin, stage_a, stage_b, decisions, force=None, vref=VREF, rng=None):
    """Decisions D1 .. D_decisions for one input. force is (bit, value) with bit 1 or 2, as in a calibration frame.

    With a random generator, each residue takes the stage's noise, and each stage its memory of its last residue."""
    bits, residue, last = [], vin, [0.0, 0.0]
    for index in range(1, decisions + 1):
        stage = stage_a if index % 2 else stage_b
        bit = stage.decide(residue)
        mid = False
        if force and force[0] == index:
            bit = force[1]
        if force and force[0] == 2 and index == 1:
            mid = True
        bits.append(bit)
        residue = stage.residue(residue, bit, vref, mid)
        if rng is not None:
            residue += getattr(stage, "memory", 0.0) * last[index % 2] + rng.normal(0.0, getattr(stage, "noise", 0.0))
            last[index % 2] = residue
    return bits


def calibration_frames(stage_a, stage_b, decisions=20, vin=0.0, rng=None, count=1, input_noise=0.0):
    """{(bit, value): [frames]} of the four forcings that calibration uses, count frames each.

    The logic takes bit 1 forced 1 and 0, then bit 2 forced 1 and 0, each forcing count times in a row.
    With a random generator every frame samples its input with input_noise on top."""
    if count < 1:
        raise ValueError(f"calibration needs one frame or more per forcing, not {count}")
    frames = {}
    for force in FORCED:
        frames[force] = []
        for _ in range(count):
            sampled = vin if rng is None else vin + rng.normal(0.0, input_noise)
            frames[force].append(convert(sampled, stage_a, stage_b, decisions, force=force, rng=rng))
    return frames
