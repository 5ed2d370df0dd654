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


def jump(frames, bit, radix_a, radix_b):
    """Major-carry jump of bit 1 or 2 with RADIX_FRACTION fractional bits, by Horner's rule over the frame differences.

    Each product is floored, as the hardware's LSB-first shift-and-add with an arithmetic shift gives."""
    ones, zeros = frames[(bit, 1)], frames[(bit, 0)]
    total = 0
    for index in range(1, CAL_DECISIONS + 1):
        if index > 1:
            fraction = (radix_a if (index - 1) % 2 else radix_b) - ONE
            total += (total * fraction) >> RADIX_FRACTION
        if index >= bit:
            total += (ones[index - 1] - zeros[index - 1]) << RADIX_FRACTION
    return total


def check_frames(frames):
    """The four forced frames must be present, 20 decisions long, and carry their forced value."""
    for bit, value in FORCED:
        if (bit, value) not in frames:
            raise ValueError(f"calibration needs the frame with bit {bit} forced to {value}")
        check_bits(frames[(bit, value)], CAL_DECISIONS)
        if frames[(bit, value)][bit - 1] != value:
            raise ValueError(f"the frame with bit {bit} forced to {value} carries {frames[(bit, value)][bit - 1]} there")


def clamp(radix):
    return min(max(radix, ONE), 2 * ONE - 1)


def calibrate(frames, radix_a=NOMINAL, radix_b=NOMINAL, updates=UPDATES):
    """r_A from bit 1 and r_B from bit 2, alternately, by r -= 2^-20 (mcj - 1), on one set of four frames."""
    check_frames(frames)
    rounding = 1 << (STEP_SHIFT - 1)
    for update in range(updates):
        if update % 2 == 0:
            radix_a = clamp(radix_a - ((jump(frames, 1, radix_a, radix_b) - ONE + rounding) >> STEP_SHIFT))
        else:
            radix_b = clamp(radix_b - ((jump(frames, 2, radix_a, radix_b) - ONE + rounding) >> STEP_SHIFT))
    return radix_a, radix_b


def trim_word(radix):
    """(r - 1) 2^16 from a radix with 24 fractional bits, rounded half up and saturated."""
    if not ONE <= radix < 2 * ONE:
        raise ValueError(f"radix {radix} is outside [1, 2) in {RADIX_FRACTION}-bit fixed point")
    shift = RADIX_FRACTION - TRIM_FRACTION
    return min((radix - ONE + (1 << (shift - 1))) >> shift, (1 << TRIM_FRACTION) - 1)


def to_real(radix):
    return radix / ONE
