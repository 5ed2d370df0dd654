import importlib.util
import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

import table  # noqa: E402
from model import radix  # noqa: E402
from model.stage import TermStage  # noqa: E402

# benches/model.py shares its name with the package, so it is loaded from its path
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.mark.parametrize("corner, worst", [((1.8930, 1.8925), 1000.0 * 1.8930 / 1.8911 - 1000.0),
                                            ((1.8925, 1.8930), 1000.0 * 1.8930 / 1.8911 - 1000.0)])
def test_drift_picks_the_worst_stage_in_either_order(corner, worst):
    test = (1.8911, 1.8911)
    assert bench.drift_ppm(corner, test) == pytest.approx(1000 * worst, rel=1e-9)


def test_drift_is_unsigned():
    assert bench.drift_ppm((1.8911 * (1 - 570e-6), 1.8911), (1.8911, 1.8911)) == pytest.approx(570.0, rel=1e-6)


@pytest.mark.parametrize("corner, test", [((1.89,), (1.89, 1.89)), ((), ()), ((2.1, 1.89), (1.89, 1.89)), ((1.89, 1.89), (0.0, 1.89))])
def test_drift_bad_input_fails(corner, test):
    with pytest.raises(bench.ModelError):
        bench.drift_ppm(corner, test)


def test_noise_is_the_rms_about_the_noiseless_trim():
    noiseless = (1.9, 1.8)
    trimmed = [(1.9 * (1 + 3e-4), 1.8 * (1 + 1e-4)), (1.9 * (1 - 3e-4), 1.8 * (1 - 1e-4))]
    assert bench.noise_ppm(trimmed, noiseless) == pytest.approx(300.0, rel=1e-6)
    swapped = [(b * 1.9 / 1.8, a * 1.8 / 1.9) for a, b in trimmed]
    assert bench.noise_ppm(swapped, noiseless) == pytest.approx(300.0, rel=1e-6)
    # a spread about another centre counts its offset too
    shifted = [(1.9 * (1 + 4e-4), 1.8)] * 2
    assert bench.noise_ppm(shifted, noiseless) == pytest.approx(400.0, rel=1e-6)


def test_noise_bad_input_fails():
    with pytest.raises(bench.ModelError):
        bench.noise_ppm([], (1.9, 1.9))
    with pytest.raises(bench.ModelError):
        bench.noise_ppm([(1.9,)], (1.9, 1.9))


def test_fused_radices_are_the_words():
    assert bench.fused((1.9, 1.89337)) == (radix.word_radix(58982), radix.word_radix(radix.trim_word(1.89337)))
    assert abs(bench.fused((1.89337,))[0] - 1.89337) <= 0.5 / 65536


def test_averaged_frames_shrink_the_trim_spread():
    stage_a = TermStage(alpha=-0.107, beta=-0.105, delta=-0.0005, noise=3e-4, threshold=0.002)
    stage_b = TermStage(alpha=-0.106, beta=-0.105, delta=-0.0005, noise=3e-4, threshold=-0.001)
    noiseless = bench.trim(stage_a, stage_b, 0.0, None, count=1)
    spread = {count: bench.noise_ppm([bench.trim(stage_a, stage_b, 1e-4, numpy.random.default_rng(seed), count)
                                      for seed in range(6)], noiseless) for count in (1, 16)}
    assert spread[16] < spread[1] / 2


def write_row(folder, corner, **changes):
    row = {"corner": corner, "test_condition": "27 C, 1.2 V", "trim_a": 58500, "trim_b": 58510, "r_a": 1.892, "r_b": 1.8921,
           "radix_drift_ppm": 475.0, "sndr_before_db": 52.3, "sndr_after_db": 65.9}
    row.update(changes)
    (folder / f"{corner}.json").write_text(json.dumps(row))


def test_trim_table_shows_test_condition_and_drift(tmp_path):
    write_row(tmp_path, "ff_hot")
    write_row(tmp_path, "tt", radix_drift_ppm=0.0)
    text = table.table(table.rows(["tt", "ff_hot"], tmp_path))
    lines = text.split("\n")
    assert "drift (ppm)" in lines[0] and "trimmed at" in lines[0]
    assert lines[1].startswith("tt") and lines[2].startswith("ff_hot")
    assert "27 C, 1.2 V" in lines[2] and "475.0" in lines[2] and "65.90" in lines[2]


def test_trim_table_missing_or_old_result_fails(tmp_path):
    with pytest.raises(ValueError, match="no result"):
        table.rows(["ss_cold"], tmp_path)
    (tmp_path / "tt.json").write_text(json.dumps({"corner": "tt", "trim_a": 1}))
    with pytest.raises(ValueError, match="radix_drift_ppm"):
        table.rows(["tt"], tmp_path)
