import numpy as np
import pytest

from nepta.measure import MeasureError
from nepta.startup import common_mode_startup, slowest
from nepta.worst import WorstError

TIME = np.linspace(0, 20e-6, 20001)


def outputs(tau, start=3e-6, offset=0.0):
    """Outputs rising from 0 to vcm + offset after start with time constant tau, and a differential tone."""
    common = np.where(TIME < start, 0.0, (0.9 + offset) * (1 - np.exp(-(TIME - start) / tau)))
    tone = 0.05 * np.sin(2 * np.pi * 1e6 * TIME)
    return common + tone, common - tone


def test_known_startup():
    # 0.9 exp(-t / tau) falls to 20 mV at tau ln(45) = 3.807 tau
    assert common_mode_startup(TIME, *outputs(1e-6), 0.9, 0.02, 3e-6) == pytest.approx(3.807e-6, abs=3e-9)
    assert common_mode_startup(TIME, *outputs(0.5e-6), 0.9, 0.02, 3e-6) == pytest.approx(1.903e-6, abs=3e-9)


def test_common_mode_from_low_side_and_high_side():
    # settled at vcm - 10 mV and vcm + 30 mV: the first counts, the second never enters the band
    assert common_mode_startup(TIME, *outputs(1e-6, offset=-0.01), 0.9, 0.02, 3e-6) > 0
    with pytest.raises(MeasureError, match="still"):
        common_mode_startup(TIME, *outputs(1e-6, offset=0.03), 0.9, 0.02, 3e-6)


def test_start_outside_the_record_fails():
    with pytest.raises(MeasureError, match="outside"):
        common_mode_startup(TIME, *outputs(1e-6), 0.9, 0.02, 25e-6)


def test_nan_fails():
    outp, outn = outputs(1e-6)
    outp[5000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        common_mode_startup(TIME, outp, outn, 0.9, 0.02, 3e-6)


def test_slowest_in_both_orders():
    assert slowest({"lo": 1.2e-6, "hi": 0.4e-6}) == ("lo", 1.2e-6)
    assert slowest({"hi": 0.4e-6, "lo": 1.2e-6}) == ("lo", 1.2e-6)
    assert slowest({"lo": 0.4e-6, "hi": 1.2e-6}) == ("hi", 1.2e-6)


@pytest.mark.parametrize("times", [{}, {"lo": float("nan")}, {"lo": "1.2"}])
def test_slowest_of_nothing_or_garbled_fails(times):
    with pytest.raises(WorstError):
        slowest(times)
