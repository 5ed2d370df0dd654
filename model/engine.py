"""Bit-accurate mirror of the fixed-point arithmetic in rtl/cyc_digital.sv."""

NORMAL_DECISIONS = 14
CAL_DECISIONS = 20
TRIM_FRACTION = 16
WEIGHT_FRACTION = 16
CODE_FRACTION = 10
CODE_BITS = 13
RADIX_FRACTION = 24
STEP_SHIFT = 20
UPDATES = 1024
# frames averaged for each forcing, so that each jump is a mean of 2^8 frames
FRAMES_PER_FORCING = 256
FRAME_SHIFT = 8
ONE = 1 << RADIX_FRACTION
# 1.9 with 24 fractional bits, rounded
NOMINAL = ONE + round(0.9 * ONE)
FORCED = ((1, 1), (1, 0), (2, 1), (2, 0))


def check_bits(bits, length):
    if len(bits) != length or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a frame here is {length} decisions of 0 or 1, not {bits!r}")


def check_word(word, width):
    if not isinstance(word, int) or not 0 <= word < 1 << width:
        raise ValueError(f"{word!r} is not an unsigned {width}-bit word")


def code_weights(trim_a, trim_b):
    """Weights of D1 .. D14 scaled to a sum of 8192, with CODE_FRACTION fractional bits (floor)."""
    check_word(trim_a, 16)
    check_word(trim_b, 16)
    running = [1 << WEIGHT_FRACTION]
    for index in range(NORMAL_DECISIONS - 1, 0, -1):
        trim = trim_a if index % 2 else trim_b
        running.append(running[-1] + ((running[-1] * trim) >> TRIM_FRACTION))
    running.reverse()
    total = sum(running)
    return [(weight << (CODE_BITS + CODE_FRACTION)) // total for weight in running]


def output_code(bits, weights):
    """13-bit code and over-range flag of a normal frame, rounded half up and saturated."""
    check_bits(bits, NORMAL_DECISIONS)
    if len(weights) != NORMAL_DECISIONS:
        raise ValueError("a normal frame needs 14 weights")
    total = sum(weight for bit, weight in zip(bits, weights) if bit)
    value = (total + (1 << (CODE_FRACTION - 1))) >> CODE_FRACTION
    top = (1 << CODE_BITS) - 1
    return min(value, top), value > top


def differences(frames, bit):
    """Ones in the forced-1 frames less ones in the forced-0 frames, at each of the 20 decisions of bit 1 or 2."""
    ones, zeros = frames[(bit, 1)], frames[(bit, 0)]
    return [sum(frame[index] for frame in ones) - sum(frame[index] for frame in zeros) for index in range(CAL_DECISIONS)]


def jump(counts, bit, radix_a, radix_b):
    """Mean major-carry jump of bit 1 or 2 with RADIX_FRACTION fractional bits, by Horner's rule over the count differences.

    The mean over 2^8 frames is a shift, so a count enters 8 places lower than a single frame's difference would.
    Each product is floored, as the hardware's LSB-first shift-and-add with an arithmetic shift gives."""
    if len(counts) != CAL_DECISIONS:
        raise ValueError(f"a jump needs {CAL_DECISIONS} count differences, not {len(counts)}")
    shift = RADIX_FRACTION - FRAME_SHIFT
    total = 0
    for index in range(1, CAL_DECISIONS + 1):
        if index > 1:
            fraction = (radix_a if (index - 1) % 2 else radix_b) - ONE
            total += (total * fraction) >> RADIX_FRACTION
        if index >= bit:
            total += counts[index - 1] << shift
    return total


def check_frames(frames):
    """Each forcing needs FRAMES_PER_FORCING frames of 20 decisions, every one carrying its forced value."""
    for bit, value in FORCED:
        if (bit, value) not in frames:
            raise ValueError(f"calibration needs the frames with bit {bit} forced to {value}")
        found = frames[(bit, value)]
        if len(found) != FRAMES_PER_FORCING:
            raise ValueError(f"bit {bit} forced to {value} has {len(found)} frames, not {FRAMES_PER_FORCING}")
        for frame in found:
            check_bits(frame, CAL_DECISIONS)
            if frame[bit - 1] != value:
                raise ValueError(f"a frame with bit {bit} forced to {value} carries {frame[bit - 1]} there")


def clamp(radix):
    return min(max(radix, ONE), 2 * ONE - 1)


def calibrate(frames, radix_a=NOMINAL, radix_b=NOMINAL, updates=UPDATES):
    """r_A from bit 1 and r_B from bit 2, alternately, by r -= 2^-20 (mcj - 1), with each jump the mean over the frames."""
    check_frames(frames)
    counts = {bit: differences(frames, bit) for bit in (1, 2)}
    rounding = 1 << (STEP_SHIFT - 1)
    for update in range(updates):
        if update % 2 == 0:
            radix_a = clamp(radix_a - ((jump(counts[1], 1, radix_a, radix_b) - ONE + rounding) >> STEP_SHIFT))
        else:
            radix_b = clamp(radix_b - ((jump(counts[2], 2, radix_a, radix_b) - ONE + rounding) >> STEP_SHIFT))
    return radix_a, radix_b


def trim_word(radix):
    """(r - 1) 2^16 from a radix with 24 fractional bits, rounded half up and saturated."""
    if not ONE <= radix < 2 * ONE:
        raise ValueError(f"radix {radix} is outside [1, 2) in {RADIX_FRACTION}-bit fixed point")
    shift = RADIX_FRACTION - TRIM_FRACTION
    return min((radix - ONE + (1 << (shift - 1))) >> shift, (1 << TRIM_FRACTION) - 1)


def to_real(radix):
    return radix / ONE
