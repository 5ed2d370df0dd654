import pytest

from model import readout

LOG = """
Doing analysis at TEMP = 27.000000
a_0_1               =  1.199000e+00
b_0_1               =  2.000000e-03
p_vsupply           =  8.100000e-04 from=  2.0e-06 to=  4.0e-06
"""


def test_measures_read_their_values():
    found = readout.measures(LOG, ["a_0_1", "b_0_1", "p_vsupply"])
    assert found == {"a_0_1": 1.199, "b_0_1": 0.002, "p_vsupply": 8.1e-4}


def test_missing_measure_fails():
    with pytest.raises(readout.ReadoutError, match="no value for soc_0"):
        readout.measures(LOG, ["a_0_1", "soc_0"])


def test_failed_measure_fails():
    text = LOG + " .meas tran soc_0 find v(soc) at=9e-06 failed!\n"
    with pytest.raises(readout.ReadoutError, match="soc_0"):
        readout.measures(text, ["a_0_1"])


def test_simulator_error_fails():
    with pytest.raises(readout.ReadoutError, match="Timestep too small"):
        readout.measures(LOG + "doAnalyses: Timestep too small\n", ["a_0_1"])


def test_garbled_value_fails():
    with pytest.raises(readout.ReadoutError, match="not a number"):
        readout.measures("a_0_1 = 1.2x0\n", ["a_0_1"])


def test_logic_levels():
    assert readout.logic_level(1.15, 1.2) == 1
    assert readout.logic_level(0.05, 1.2) == 0
    with pytest.raises(readout.ReadoutError, match="between the logic levels"):
        readout.logic_level(0.6, 1.2, "D3")
