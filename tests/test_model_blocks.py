import math

import numpy
import pytest

from model import blocks, radix, spectrum
from model.cyclic import calibration_frames, convert
from model.stage import Stage, TermStage, equivalent_radix


def block_log(input_gain=1.8981, reference_gain=0.8991, offset=0.0, threshold=0.0004,
              gains=(4000.0, 4500.0, 4500.0, 4000.0), memory=0.0, hold=1.003, hold_offset=-6e-4, wide=-0.0083):
    """An ngspice log of the stage deck for a stage of known gains, which holds hold times the source."""
    own = [hold * vin + hold_offset for vin, _, _ in blocks.PLAN]
    held = []
    previous = start = input_gain * hold_offset - reference_gain * 0.5 + offset
    for (vin, decision, mid), value in zip(blocks.PLAN, own):
        level = 0 if mid else (1 if decision else -1)
        residue = input_gain * value - level * reference_gain * 0.5 + offset + memory * (previous - start)
        held.append(residue)
        previous = residue
    outputs = list(held)
    # summing-node errors that give the wanted incremental gains between the sorted mid-level outputs
    mids = sorted((held[k], k) for k in range(blocks.CASES) if blocks.PLAN[k][2])
    error = [0.0] * blocks.CASES
    running = 0.0
    for (low, _), (high, index), gain in zip(mids, mids[1:], gains):
        running += (high - low) / gain
        error[index] = running
    lines = [f"{name}_{k} = {values[k]:.12e}" for name, values in
             (("held", held), ("own", own), ("out", outputs), ("error", error)) for k in range(blocks.CASES)]
    lines.append(f"comparator_threshold = {threshold:.6e}")
    lines.append(f"comparator_threshold_wide = {wide:.6e}")
    return "\n".join(lines) + "\n"


def test_terms_known_answer():
    found = blocks.terms(blocks.figures(block_log(offset=0.002)), 0.5)
    assert found["input_gain"] == pytest.approx(1.8981, rel=1e-9)
    assert found["reference_gain"] == pytest.approx(0.8991, rel=1e-9)
    # mean inverse OTA gain (1/4000 + 1/4500) / 2 times the input gain
    delta = -1.8981 * (1 / 4000 + 1 / 4500) / 2
    assert found["delta"] == pytest.approx(delta, rel=1e-6)
    assert found["alpha"] == pytest.approx(1.8981 / (1 + delta) - 2, abs=1e-9)
    assert found["beta"] == pytest.approx(0.8991 / (1 + delta) - 1, abs=1e-9)
    assert found["offset"] == pytest.approx(0.002, abs=1e-9)
    assert found["threshold"] == pytest.approx(0.0004)
    assert [gain for _, gain in found["gains"]] == pytest.approx([4000.0, 4500.0, 4500.0, 4000.0], rel=1e-6)


def test_gains_follow_the_held_input_not_the_source():
    # The stage holding 0.3% more than the source leaves both gains as they are.
    for hold in (1.0, 1.003, 0.997):
        found = blocks.terms(blocks.figures(block_log(hold=hold, hold_offset=-1e-3)), 0.5)
        assert found["input_gain"] == pytest.approx(1.8981, rel=1e-9)
        assert found["reference_gain"] == pytest.approx(0.8991, rel=1e-9)


def test_delta_is_negative_with_a_larger_input_gain():
    # Input gain above one plus the reference gain gave a positive delta when alpha equalled beta.
    found = blocks.terms(blocks.figures(block_log(input_gain=1.9008, reference_gain=0.8989)), 0.5)
    assert found["delta"] < 0
    assert found["alpha"] != pytest.approx(found["beta"], abs=1e-4)


def test_lower_ota_gain_gives_a_larger_gain_error():
    high = blocks.terms(blocks.figures(block_log(gains=(8000.0, 9000.0, 9000.0, 8000.0))), 0.5)
    low = blocks.terms(blocks.figures(block_log(gains=(4000.0, 4500.0, 4500.0, 4000.0))), 0.5)
    assert low["delta"] == pytest.approx(2 * high["delta"], rel=1e-6)


def scaled_own(text, factor):
    """The log with the stage's held input alone scaled by factor."""
    lines = []
    for line in text.strip().split("\n"):
        name, value = line.split(" = ")
        lines.append(f"{name} = {float(value) * factor:.12e}" if name.startswith("own_") else line)
    return "\n".join(lines) + "\n"


def test_held_input_off_the_source_fails():
    text = block_log()
    assert blocks.figures(scaled_own(text, 1.01)).own[1] == pytest.approx(1.01 * 1.003 * 0.25 - 1.01 * 6e-4)
    for factor in (2.0, 0.5, -1.0):
        with pytest.raises(blocks.BlockError, match="held input"):
            blocks.figures(scaled_own(text, factor))


def test_reference_gain_uses_the_reference():
    # A smaller reference means a larger reference gain for the same residues.
    text = blocks.figures(block_log())
    assert blocks.terms(text, 0.4)["reference_gain"] == pytest.approx(1.25 * blocks.terms(text, 0.5)["reference_gain"])


def test_memory_sign():
    found = blocks.terms(blocks.figures(block_log(memory=2e-5)), 0.5)
    assert found["memory"] == pytest.approx(2e-5, rel=1e-3)
    found = blocks.terms(blocks.figures(block_log(memory=-2e-5)), 0.5)
    assert found["memory"] == pytest.approx(-2e-5, rel=1e-3)


def test_swapped_decisions_fail():
    # decision 0 and 1 swapped give a negative reference gain
    text = block_log()
    lines = dict(line.split(" = ") for line in text.strip().split("\n"))
    lines["held_0"], lines["held_4"] = lines["held_4"], lines["held_0"]
    swapped = "\n".join(f"{key} = {value}" for key, value in lines.items())
    with pytest.raises(blocks.BlockError):
        blocks.terms(blocks.figures(swapped), 0.5)


def test_missing_and_garbled_logs_fail():
    text = block_log()
    with pytest.raises(blocks.BlockError, match="held_3"):
        blocks.figures("\n".join(line for line in text.split("\n") if not line.startswith("held_3")))
    with pytest.raises(blocks.BlockError, match="own_6"):
        blocks.figures("\n".join(line for line in text.split("\n") if not line.startswith("own_6")))
    with pytest.raises(blocks.BlockError):
        blocks.figures(text.replace("held_2 = ", "held_2 = nan"))
    with pytest.raises(blocks.BlockError, match="off its swing"):
        blocks.figures(text.replace("held_5 = ", "held_5 = 1e3 ; "))
    with pytest.raises(blocks.BlockError):
        blocks.figures(text + "Error: timestep too small\n")


def test_threshold_off_the_fine_ramp_takes_the_wide_probe():
    # a fine probe that never rose reads 3.89 mV below zero
    assert blocks.figures(block_log(threshold=-0.00389, wide=-0.1164)).threshold == pytest.approx(-0.1164)
    assert blocks.figures(block_log(threshold=0.0004, wide=-0.0083)).threshold == pytest.approx(0.0004)


def test_threshold_off_both_ramps_fails():
    for wide in (-0.194, 0.16):
        with pytest.raises(blocks.BlockError, match="wide ramp"):
            blocks.figures(block_log(threshold=-0.00389, wide=wide))


def test_probes_that_disagree_fail():
    with pytest.raises(blocks.BlockError, match="disagree"):
        blocks.figures(block_log(threshold=0.0004, wide=0.05))


def test_equivalent_radix_of_one_cell_is_its_input_gain():
    found = blocks.terms(blocks.figures(block_log(input_gain=1.8949)), 0.5)
    assert blocks.equivalent_radices(found) == pytest.approx((1.8949, 1.8949), rel=1e-9)


def test_equivalent_radices_follow_the_paper():
    # Equation 7 with unequal stages, in both orders
    stage_a = {"alpha": -0.06, "beta": -0.06, "delta": -0.01}
    stage_b = {"alpha": -0.04, "beta": -0.04, "delta": -0.01}
    assert blocks.equivalent_radices(stage_a, stage_b) == pytest.approx((1.899975, 1.961464), abs=1e-6)
    assert blocks.equivalent_radices(stage_b, stage_a) == pytest.approx((1.961464, 1.899975), abs=1e-6)


@pytest.mark.parametrize("measured, worst", [((1.9019, 1.9), 0.1), ((1.9, 1.8981), 0.1)])
def test_radix_error_picks_worst_stage(measured, worst):
    assert blocks.radix_error_pct(measured, (1.9, 1.9)) == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("measured, model", [((1.9,), (1.9, 1.9)), ((), ()), ((2.5, 1.9), (1.9, 1.9)), ((1.9, 1.9), (0.0, 1.9))])
def test_radix_error_bad_input_fails(measured, model):
    with pytest.raises(ValueError):
        blocks.radix_error_pct(measured, model)


def test_term_stage_matches_stage():
    plain = Stage(ratio=0.9, gain=3000, parasitic=0.2)
    terms = TermStage(alpha=plain.alpha, beta=plain.beta, delta=plain.delta)
    for vin, decision, mid in ((0.1, 1, False), (-0.2, 0, False), (0.2, 1, True)):
        assert terms.residue(vin, decision, 0.5, mid) == pytest.approx(plain.residue(vin, decision, 0.5, mid), abs=1e-12)


def test_compression_at_the_ends():
    # lower gain at the ends makes the residue smaller there than mid swing
    stage = TermStage(alpha=-0.1, beta=-0.1, delta=0.0, gains=((-0.35, 1000.0), (0.0, 10000.0), (0.35, 1000.0)))
    assert stage.compression(0.0) > 1.0 > stage.compression(0.45)
    assert stage.compression(0.45) == pytest.approx(stage.compression(-0.45))
    assert stage.compression(0.45) == pytest.approx((1 + 7e-4 * 1.9) / (1 + 1e-3 * 1.9), rel=1e-9)


def test_noise_known_answer():
    sampled, residue = blocks.noise(27.0, 0.0)
    assert sampled == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / (38 * 52e-15)), rel=1e-9)
    assert 60e-6 < sampled < 70e-6
    assert blocks.noise(27.0, 3 * sampled)[1] == pytest.approx(math.sqrt(10) * sampled)


def test_sndr_known_answer():
    rng = numpy.random.default_rng(3)
    codes = numpy.array(spectrum.tone(4096, 409, 1.0)) + rng.normal(0.0, 0.01, 4096)
    assert spectrum.sndr_db(codes, 409) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.2)


@pytest.mark.parametrize("samples, cycles", [(4096, 410), (4096, 0), (4096, 2049), (8, 3)])
def test_incoherent_record_fails(samples, cycles):
    with pytest.raises(ValueError):
        spectrum.tone(samples, cycles, 1.0)


def test_sndr_bad_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db([0.0] * 4096, 409)
    with pytest.raises(ValueError):
        spectrum.sndr_db([1.0, float("nan")] * 2048, 409)


def test_trim_recovers_model_radix():
    found = blocks.terms(blocks.figures(block_log(input_gain=1.8949, reference_gain=0.8989)), 0.5)
    stage = blocks.stage(found)
    trimmed = radix.calibrate(calibration_frames(stage, stage))
    assert trimmed == pytest.approx(blocks.equivalent_radices(found), rel=3e-5)


def test_noise_needs_the_generator():
    stage = TermStage(alpha=-0.1, beta=-0.1, delta=0.0, noise=0.05)
    assert convert(0.01, stage, stage, 14) == convert(0.01, stage, stage, 14)
    first = convert(0.01, stage, stage, 14, rng=numpy.random.default_rng(1))
    assert first == convert(0.01, stage, stage, 14, rng=numpy.random.default_rng(1))


HEADER = """* ff_hot
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerRES.lib res_bcs
.option seed=1 method=gear
.temp 85
.param vdd=1.26
.param vrefp=0.85
"""


def test_derived_header_changes_temperature_and_supply_alone():
    text = blocks.derived_header(HEADER, 27.0, 1.2)
    assert blocks.condition(text) == (27.0, 1.2)
    lines, before = text.split("\n"), HEADER.split("\n")
    assert lines[0] == "* ff_hot at 27 C and 1.2 V"
    assert [line for line in lines[1:] if line not in before] == [".temp 27", ".param vdd=1.2"]
    assert len(lines) == len(before)


def test_condition_of_a_header():
    assert blocks.condition(HEADER) == (85.0, 1.26)
    assert blocks.condition(HEADER.replace(".temp 85", ".temp -40").replace("vdd=1.26", "vdd = 1.14")) == (-40.0, 1.14)


@pytest.mark.parametrize("text", [HEADER.replace(".temp 85\n", ""), HEADER.replace(".param vdd=1.26\n", ""),
                                  HEADER + ".temp 27\n", HEADER.replace(".temp 85", ".temp hot")])
def test_header_without_one_condition_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.condition(text)
    with pytest.raises(blocks.BlockError):
        blocks.derived_header(text, 27.0, 1.2)


def test_test_header_only_off_the_test_condition(tmp_path):
    corner = tmp_path / "header.spice"
    corner.write_text(HEADER)
    written = blocks.test_header(corner, tmp_path / "run")
    assert blocks.condition(written.read_text()) == (blocks.TEST_TEMPERATURE, blocks.TEST_VDD)
    assert written.parent != corner.parent
    corner.write_text(HEADER.replace(".temp 85", ".temp 27").replace("vdd=1.26", "vdd=1.2"))
    assert blocks.test_header(corner, tmp_path / "run") is None


def test_stage_b_deck_takes_signoff_includes():
    lines = blocks.stage_b_deck("header.spice", "cells.spice", "kit.spice").split("\n")
    assert lines[1:4] == ['.include "header.spice"', '.include "cells.spice"', '.include "kit.spice"']
    assert not any(line.lower().startswith(".include ../spice/") for line in lines)
    assert any(line.startswith("xmux ") and "cyc_inmux" in line for line in lines)


def test_stages_keep_their_own_terms():
    found_a = blocks.terms(blocks.figures(block_log(input_gain=1.8921, reference_gain=0.8945)), 0.5)
    found_b = blocks.terms(blocks.figures(block_log(input_gain=1.8919, reference_gain=0.8946, offset=0.001)), 0.5)
    stage_a, stage_b, input_noise = blocks.corner_model(found_a, found_b, 27.0, 1e-4, 2e-4)
    assert (stage_a.alpha, stage_b.alpha) == (found_a["alpha"], found_b["alpha"])
    assert stage_b.offset == pytest.approx(0.001)
    assert stage_a.noise < stage_b.noise
    assert stage_b.noise == pytest.approx(math.hypot(input_noise, 2e-4))
    radices = blocks.equivalent_radices(found_a, found_b)
    assert radices == pytest.approx((0.8945 * 1.8919 / 0.8946, 0.8946 * 1.8921 / 0.8945), rel=1e-9)
