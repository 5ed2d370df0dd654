import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def merged_devices():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    return {line.split()[0]: line for line in lines if merge_fingers.transistor(line)}, lines


def test_fingers_of_one_device_fold_into_one():
    devices, _ = merged_devices()
    assert set(devices) == {"X0", "X3", "X4"}
    name, drain, gate, source, bulk, model, parameters = merge_fingers.transistor(devices["X0"])
    assert (drain, gate, source, bulk) == ("a", "g", "VSS", "VSS")
    assert parameters["ng"] == "3"
    assert merge_fingers.value(parameters["w"]) == pytest.approx(3e-6)


def test_flipped_finger_adds_its_source_to_the_drain():
    devices, _ = merged_devices()
    parameters = merge_fingers.transistor(devices["X0"])[6]
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(3 * 0.38e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(3 * 0.34e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(3 * 2.76e-6)


def test_other_length_stays_apart_and_other_lines_are_kept():
    devices, lines = merged_devices()
    assert merge_fingers.transistor(devices["X4"])[6]["l"] == "2u"
    assert "Cw0 a b 1.5e-15" in lines
    assert "X5 b a cap_cmim l=5.83u w=5.83u" in lines


def test_unreadable_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 a g s b sg13_lv_nmos w=1u l=1u ad=0.1p as=0.1p pd=1u ps=oops"])
