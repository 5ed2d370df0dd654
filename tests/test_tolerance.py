import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc_trim  # noqa: E402
import tolerance  # noqa: E402

PERIOD = adc_trim.PERIOD


def test_amplify_phases_alternate_from_stage_a():
    conversion = adc_trim.Conversion("dc", track=1e-6)
    ends = tolerance.amplify_ends(conversion)
    assert [phase for phase, _, _ in ends] == list(range(1, 14))
    assert [stage for _, stage, _ in ends[:3]] == ["a", "b", "a"]
    assert ends[0][2] == pytest.approx(1e-6 + 2 * PERIOD - 0.2e-9)
    assert ends[-1][2] == pytest.approx(1e-6 + 8 * PERIOD - 0.2e-9)


def test_calibration_frame_has_nineteen_amplify_phases():
    assert len(tolerance.amplify_ends(adc_trim.Conversion("force", force=(1, 0)))) == 19


def test_errors_are_referred_to_the_input_through_each_phase():
    reference = {(0, 1): 0.100, (0, 2): -0.200, (0, 3): 0.050}
    other = {(0, 1): 0.100 + 190e-6, (0, 2): -0.200, (0, 3): 0.050 - 3.61e-4 * 1.9}
    worst = tolerance.input_referred(reference, other, [3])
    assert worst[0] == pytest.approx(1e6 * 3.61e-4 * 1.9 / 1.9 ** 3)
    assert tolerance.input_referred(reference, other, [2])[0] == pytest.approx(100.0)


def test_worst_error_does_not_depend_on_order():
    reference = {(0, 1): 0.0, (0, 2): 0.0, (1, 1): 0.0}
    high_first = {(0, 1): 380e-6, (0, 2): 0.0, (1, 1): 19e-6}
    high_last = {(0, 1): 19e-6, (0, 2): 0.0, (1, 1): 380e-6}
    assert tolerance.input_referred(reference, high_first, [2, 2]) == pytest.approx({0: 200.0, 1: 10.0})
    assert tolerance.input_referred(reference, high_last, [2, 2]) == pytest.approx({0: 10.0, 1: 200.0})


def test_comparison_stops_where_decisions_differ():
    assert tolerance.agreeing_phases([1, 0, 1, 1], [1, 0, 1, 1]) == 3
    assert tolerance.agreeing_phases([1, 0, 1, 1], [1, 0, 0, 1]) == 2
    assert tolerance.agreeing_phases([1, 0, 1, 1], [0, 0, 1, 1]) == 0


def test_residues_need_both_outputs():
    conversion = adc_trim.Conversion("dc", track=1e-6)
    values = {f"r_0_{phase}_{side}": 0.6 for phase in range(1, 14) for side in "pn"}
    assert set(tolerance.residues(values, [conversion]).values()) == {0.0}
    del values["r_0_7_n"]
    with pytest.raises(KeyError):
        tolerance.residues(values, [conversion])


def test_labels_are_measure_names():
    assert tolerance.label(("reltol=1e-3 chgtol=1e-16", False, 1e-9)) == "reltol_1e_3_chgtol_1e_16_step_1n"
    assert tolerance.label(("reltol=1e-5", True, 10e-9)) == "reltol_1e_5_windows_step_10n"
