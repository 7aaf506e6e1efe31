import numpy as np
import pytest

from analysis.gain import tuning_gain

VTUNES = np.round(np.arange(0.2, 1.65, 0.1), 2)


def test_rising_curve_smallest_gain_and_spread():
    # 100 MHz/V at the bottom falling to 25 at the top
    gains = np.linspace(100e6, 25e6, len(VTUNES) - 1)
    frequencies = 2.3e9 + np.concatenate(([0.0], np.cumsum(gains * 0.1)))
    smallest, spread, step = tuning_gain(VTUNES, frequencies)
    assert smallest == pytest.approx(25e6, rel=1e-6)
    assert spread == pytest.approx(4.0, rel=1e-6)
    assert step == len(VTUNES) - 2


def test_falling_curve_is_judged_in_its_own_direction():
    gains = np.linspace(-30e6, -90e6, len(VTUNES) - 1)
    frequencies = 2.6e9 + np.concatenate(([0.0], np.cumsum(gains * 0.1)))
    smallest, spread, step = tuning_gain(VTUNES, frequencies)
    assert smallest == pytest.approx(30e6, rel=1e-6)
    assert spread == pytest.approx(3.0, rel=1e-6)
    assert step == 0


def test_reversal_at_the_top_makes_the_gain_negative():
    # rises 60 MHz/V, then falls 106 MHz/V over the last step, as the old varactor did at ss_hot
    frequencies = 2.18e9 + 60e6 * (VTUNES - 0.2)
    frequencies[-1] = frequencies[-2] - 10.6e6
    smallest, _, step = tuning_gain(VTUNES, frequencies)
    assert smallest == pytest.approx(-106e6, rel=1e-6)
    assert step == len(VTUNES) - 2


@pytest.mark.parametrize("vtunes, frequencies, message", [
    ([0.2, 0.3], [1.0, 2.0], "at least 3"),
    ([0.2, 0.3, 0.3], [1.0, 2.0, 3.0], "must rise"),
    ([0.2, 0.3, 0.4], [1.0, float("nan"), 3.0], "not finite"),
    ([0.2, 0.3, 0.4], [1.0, 2.0, 1.0], "ends where it starts"),
    ([0.2, 0.3, 0.4], [1.0, 1.0, 2.0], "zero"),
    ([0.2, 0.3, 0.4], [1.0, 2.0], "equal length"),
])
def test_rejects(vtunes, frequencies, message):
    with pytest.raises(ValueError, match=message):
        tuning_gain(vtunes, frequencies)
