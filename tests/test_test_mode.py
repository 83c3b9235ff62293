import numpy as np
import pytest

from measure.test_mode import largest_step_error, state_amplitudes
from measure.waves import MeasureError
from tests.cases.signals import times

RF = np.array([[-13.5, -13.4], [-8.0, -8.0], [-2.5, -2.6], [3.0, 3.0]])


@pytest.mark.parametrize("path", [0, 1])
def test_error_found_in_either_path(path):
    test = RF.copy()
    test[2, path] += 0.3
    assert largest_step_error(RF, test) == pytest.approx(0.3)
    assert largest_step_error(test, RF) == pytest.approx(0.3)


def test_equal_offset_gives_no_error():
    assert largest_step_error(RF, RF + 4.0) == pytest.approx(0.0, abs=1e-12)


def test_three_states_fail():
    with pytest.raises(MeasureError):
        largest_step_error(RF[:3], RF[:3])


def test_each_state_read_in_its_own_window():
    t = times(290e-9)
    stops = [290e-9, 230e-9, 170e-9, 110e-9]
    amplitude = np.select([t <= 110e-9, t <= 170e-9, t <= 230e-9], [0.4, 0.2, 0.1], 0.05)
    y = 1.2 + amplitude * np.cos(2 * np.pi * 20e6 * t)
    assert state_amplitudes(t, y, 20e6, stops) == pytest.approx([0.05, 0.1, 0.2, 0.4], rel=1e-3)
