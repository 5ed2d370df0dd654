import math

import pytest

from model import blocks

# 1/f densities integrate exactly in log frequency: k ln(f2 / f1)
FREQUENCIES = [10.0 ** (exponent / 4) for exponent in range(8, 33)]


def raw_text(densities, points=FREQUENCIES):
    """An ngspice ASCII raw file of a noise spectrum, densities as {name: function of frequency}."""
    names = ["frequency"] + list(densities)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name if index == 0 else f'v({name})'}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, frequency in enumerate(points):
        values = [frequency] + [density(frequency) for density in densities.values()]
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def spectrum(kept=4e-14, left=1e-14, extra=None):
    """Two 1/f sources in the stage and one in the next stage, each with parts that ngspice names after it."""
    sources = {"onoise_n.xdut.x5.nsg13_lv_pmos": kept / 2, "onoise_rrefp": kept / 2,
               "onoise_n.xnext.x5.nsg13_lv_pmos": left}
    densities = {"onoise_spectrum": lambda f: math.sqrt((kept + left) / f)}
    for name, power in sources.items():
        densities[name] = lambda f, power=power: math.sqrt(power / f)
        densities[name + "_flicker"] = lambda f, power=power: math.sqrt(0.7 * power / f)
        densities[name + "_idid"] = lambda f, power=power: math.sqrt(0.3 * power / f)
    densities.update(extra or {})
    return raw_text(densities)


@pytest.mark.parametrize("build", [blocks.stage_deck, blocks.noise_deck])
def test_decks_take_signoff_includes(build):
    lines = build("header.spice", "cells.spice", "kit.spice").split("\n")
    assert lines[1:4] == ['.include "header.spice"', '.include "cells.spice"', '.include "kit.spice"']
    assert not any(line.lower().startswith(".include ../spice/") for line in lines)


def test_raw_reads_names_and_rows():
    names, rows = blocks.raw_ascii(raw_text({"onoise_spectrum": lambda f: 2 * f}, [1.0, 10.0]))
    assert names == ["frequency", "onoise_spectrum"]
    assert rows == [[1.0, 2.0], [10.0, 20.0]]


def test_amplify_noise_known_answer():
    kept, left = blocks.amplify_noise(spectrum())
    band = math.log(FREQUENCIES[-1] / FREQUENCIES[0])
    assert kept == pytest.approx(math.sqrt(4e-14 * band), rel=1e-9)
    assert left == pytest.approx(math.sqrt(1e-14 * band), rel=1e-9)


def test_source_instance():
    assert blocks.source_instance("onoise_n.xnext.x5.nsg13_lv_pmos") == "xnext"
    assert blocks.source_instance("onoise_r.xdut.xcf_n20.r1") == "xdut"
    assert blocks.source_instance("onoise_rrefp") == "rrefp"


def test_sources_that_miss_the_total_fail():
    with pytest.raises(blocks.BlockError, match="add up"):
        blocks.amplify_noise(spectrum(extra={"onoise_n.xdut.x9.nsg13_lv_nmos": lambda f: math.sqrt(1e-14 / f)}))


def test_spectrum_without_the_next_stage_fails():
    with pytest.raises(blocks.BlockError, match="0 of its 3 sources in xlater"):
        blocks.amplify_noise(spectrum(), left_out=("xlater",))


@pytest.mark.parametrize("text", ["", "Title: x\nValues:\n0 1\n", raw_text({"onoise_spectrum": abs}, [1.0, 10.0]).rsplit("\n", 2)[0]])
def test_garbled_raw_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.raw_ascii(text)


def noise_log(**changes):
    values = {"noise_output_difference": 1e-4, "noise_output_cm_error": 2e-3, "noise_hold_error_p": 1e-4,
              "noise_hold_error_n": -1e-4, "noise_b_output_difference": -2e-4, "noise_b_output_cm_error": 1e-3,
              "noise_b_hold_error_p": 1e-4, "noise_b_hold_error_n": 1e-4}
    values.update(changes)
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


def spectrum_b(kept=9e-14, left=4e-14):
    sources = {"onoise_n.xdut_b.x5.nsg13_lv_pmos": kept, "onoise_n.xmux_b.xtrn1.nsg13_lv_nmos": left / 2,
               "onoise_n.xnext_b.x5.nsg13_lv_pmos": left / 2}
    densities = {"onoise_spectrum": lambda f: math.sqrt((kept + left) / f)}
    for name, power in sources.items():
        densities[name] = lambda f, power=power: math.sqrt(power / f)
    return raw_text(densities)


def test_noise_of_both_stages(tmp_path):
    (tmp_path / blocks.SPECTRUM).write_text(spectrum())
    (tmp_path / blocks.SPECTRUM_B).write_text(spectrum_b())
    found = blocks.noise_figures(noise_log(), tmp_path)
    band = math.log(FREQUENCIES[-1] / FREQUENCIES[0])
    assert found["a"] == pytest.approx((math.sqrt(4e-14 * band), math.sqrt(1e-14 * band)), rel=1e-9)
    # stage B's TR switches go with the next stage's sampling noise
    assert found["b"] == pytest.approx((math.sqrt(9e-14 * band), math.sqrt(4e-14 * band)), rel=1e-9)


def test_noise_of_a_stage_missing_or_dead_fails(tmp_path):
    (tmp_path / blocks.SPECTRUM).write_text(spectrum())
    with pytest.raises(blocks.BlockError, match="noise_spectrum_b.raw"):
        blocks.noise_figures(noise_log(), tmp_path)
    (tmp_path / blocks.SPECTRUM_B).write_text(spectrum_b())
    with pytest.raises(blocks.BlockError, match="stage B"):
        blocks.noise_figures(noise_log(noise_b_output_difference=0.9), tmp_path)
    with pytest.raises(blocks.BlockError, match="noise_b_hold_error_n"):
        blocks.noise_figures("\n".join(line for line in noise_log().split("\n") if "b_hold_error_n" not in line), tmp_path)
