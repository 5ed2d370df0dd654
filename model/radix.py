"""Radix-weighted output code and the iterative radix extraction from major-carry jumps."""

import math

from .engine import FORCED

NOMINAL = 1.9
STEP = 2.0 ** -20
UPDATES = 1024
# largest radix of 24 fractional bits below 2
TOP = 2.0 - 2.0 ** -24
CODE_BITS = 13


def weights(radix_a, radix_b, decisions):
    """Weight of D1 .. D_decisions. D_N weighs 1, and D_k weighs the radix of the stage that amplified it times D_(k+1)."""
    found = [1.0]
    for index in range(decisions - 1, 0, -1):
        found.append(found[-1] * (radix_a if index % 2 else radix_b))
    return found[::-1]


def code(bits, radix_a, radix_b, skip=0):
    """D_out of one frame, leaving out its first skip decisions."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a frame is a list of 0 and 1 decisions, not {bits!r}")
    return sum(bit * weight for bit, weight in zip(bits[skip:], weights(radix_a, radix_b, len(bits))[skip:]))


def mean_frames(frames):
    """{(bit, value): mean of each decision} over the frames of each forcing. A missing, empty or garbled forcing raises."""
    missing = [key for key in FORCED if key not in frames]
    if missing:
        raise ValueError(f"calibration needs the forced frames {missing}")
    means = {}
    for key in FORCED:
        streams = frames[key]
        if not isinstance(streams, (list, tuple)) or not streams or not all(isinstance(one, (list, tuple)) for one in streams):
            raise ValueError(f"the forcing {key} needs a list of one or more frames")
        length = len(streams[0])
        for bits in streams:
            if not bits or len(bits) != length or any(bit not in (0, 1) for bit in bits):
                raise ValueError(f"a frame of the forcing {key} is not {length} decisions of 0 and 1")
        means[key] = [sum(column) / len(streams) for column in zip(*streams)]
    return means


def mean_jump(means, bit, radix_a, radix_b):
    """Mean major-carry jump of bit 1 or 2 from the mean decisions of its two forcings.

    The code is linear in the decisions, so this is the mean of the frames' jumps."""
    ones, zeros = means[(bit, 1)], means[(bit, 0)]
    if len(ones) != len(zeros):
        raise ValueError("the forced frames of one bit differ in length")
    weight = weights(radix_a, radix_b, len(ones))
    return sum((one - zero) * value for one, zero, value in zip(ones[bit - 1:], zeros[bit - 1:], weight[bit - 1:]))


def major_carry_jump(frames, bit, radix_a, radix_b):
    """D_out(forced 1) - D_out(forced 0) for bit 1 or 2, averaged over the frames of each forcing.

    Bit 1 is left out of both codes when bit 2 is forced."""
    return mean_jump(mean_frames(frames), bit, radix_a, radix_b)


def calibrate(frames, radix_a=NOMINAL, radix_b=NOMINAL, step=STEP, updates=UPDATES):
    """Alternate r_A (from bit 1) and r_B (from bit 2) by r[n+1] = r[n] - step (mcj[n] - 1 LSB).

    frames is {(bit, value): [frames]}, and each jump is the mean over the frames of its forcings."""
    means = mean_frames(frames)
    for update in range(updates):
        if update % 2 == 0:
            radix_a -= step * (mean_jump(means, 1, radix_a, radix_b) - 1.0)
        else:
            radix_b -= step * (mean_jump(means, 2, radix_a, radix_b) - 1.0)
        # held in [1, 2) as the logic holds them, so that a calibration that runs away ends at a limit
        radix_a, radix_b = min(max(radix_a, 1.0), TOP), min(max(radix_b, 1.0), TOP)
    return radix_a, radix_b


def trim_word(radix):
    """(r - 1) 2^16, unsigned 16 bits."""
    word = round((radix - 1.0) * 65536)
    if not 0 <= word < 65536:
        raise ValueError(f"radix {radix} does not fit a trim word")
    return word


def word_radix(word):
    return 1.0 + word / 65536


def output_code(bits, radix_a, radix_b):
    """13-bit code of a normal frame, D_out scaled by 8192 over the sum of its weights, and the over-range flag."""
    full = sum(weights(radix_a, radix_b, len(bits)))
    value = round(code(bits, radix_a, radix_b) * 2 ** CODE_BITS / full)
    top = 2 ** CODE_BITS - 1
    return min(max(value, 0), top), not 0 <= value <= top


def line_errors_lsb(inputs, codes, full_scale=1.0, bits=12):
    """Distance of each code from the least-squares line of codes against inputs, in LSB of full_scale / 2^bits."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise ValueError("the linearity fit needs three or more inputs, each with its code")
    count = len(inputs)
    mean_x, mean_y = sum(inputs) / count, sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise ValueError("the inputs are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    if slope <= 0 or not math.isfinite(slope):
        raise ValueError(f"the codes do not rise with the input (slope {slope})")
    # The fit is in code units; one LSB of the stated resolution is full_scale / 2^bits of input.
    lsb_codes = slope * full_scale / 2 ** bits
    return [(y - (mean_y + slope * (x - mean_x))) / lsb_codes for x, y in zip(inputs, codes)]


def inl_lsb(inputs, codes, full_scale=1.0, bits=12):
    """Largest distance of the codes from their least-squares line, in LSB of full_scale / 2^bits."""
    return max(abs(error) for error in line_errors_lsb(inputs, codes, full_scale, bits))
