import numpy as np
import pytest

from measure.gain_steps import gains_by_state, range_and_min_step, rc_product_ns
from measure.waves import MeasureError


def test_known_range_and_step():
    assert range_and_min_step([-13.5, -8.0, -2.5, 3.0]) == pytest.approx((16.5, 5.5))


@pytest.mark.parametrize("gains, smallest", [([-13, -8, -7, 3], 1.0), ([-13, -12, -3, 3], 1.0)])
def test_smallest_step_in_either_place(gains, smallest):
    assert range_and_min_step(gains)[1] == pytest.approx(smallest)


def test_a_step_down_is_negative():
    assert range_and_min_step([-13, -5, -6, 3])[1] == pytest.approx(-1)


def test_states_are_sorted():
    table = {"state": np.array([3, 1, 0, 2]), "gain_db": np.array([3.0, -8.0, -13.5, -2.5])}
    assert list(gains_by_state(table)) == [-13.5, -8.0, -2.5, 3.0]


def test_three_states_fail():
    with pytest.raises(MeasureError):
        range_and_min_step([-13, -8, 3])
    with pytest.raises(MeasureError):
        gains_by_state({"state": np.array([0, 1, 2]), "gain_db": np.array([1.0, 2.0, 3.0])})


def test_rc_product_of_a_known_pole():
    freqs = np.logspace(7, np.log10(2e9), 136)
    gains = 20 * np.log10(4 / np.abs(1 + 1j * freqs * 2 * np.pi * 0.63e-9))
    assert rc_product_ns(freqs, gains) == pytest.approx(0.63, rel=0.01)
    assert rc_product_ns(freqs, gains - 6) == pytest.approx(0.63, rel=0.01)


def test_each_channel_is_read_from_its_own_column():
    table = {"state": np.array([0, 1, 2, 3]), "gain_i_db": np.array([-13.0, -8.0, -2.0, 3.0]),
             "gain_q_db": np.array([-12.0, -8.0, -2.0, 3.0])}
    assert range_and_min_step(gains_by_state(table, "gain_i_db"))[0] == pytest.approx(16.0)
    assert range_and_min_step(gains_by_state(table, "gain_q_db"))[0] == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        gains_by_state(table)
