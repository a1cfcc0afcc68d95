import math

import pytest

from measure.runlog import BenchError
from model.logic import comparator_noise


def test_noise_known_answer():
    # kT/C on each of two 40 fF gates at 300 K: sqrt(2 * 4.14e-21 / 40e-15) = 0.455 mV
    assert comparator_noise(40e-15, 300.0) == pytest.approx(4.5497e-4, rel=1e-3)


def test_noise_scales_with_capacitance_and_temperature():
    base = comparator_noise(40e-15, 300.0)
    assert comparator_noise(80e-15, 300.0) == pytest.approx(base / math.sqrt(2))
    assert comparator_noise(40e-15, 600.0) == pytest.approx(base * math.sqrt(2))
    assert comparator_noise(80e-15, 300.0) != pytest.approx(base / 2)


@pytest.mark.parametrize("farads", [0.0, -40e-15, float("nan")])
def test_noise_rejects_a_bad_capacitance(farads):
    with pytest.raises(BenchError):
        comparator_noise(farads, 300.0)
