import numpy as np
import pytest

from measure.bandwidth import corner_frequency, pin_gains, read_tone_plan, sideband_responses
from measure.waves import MeasureError
from tests.cases.signals import single_pole, times

UPPER = [20e6 + 30e6 * k for k in range(17)]
LOWER = [10e6 + 30e6 * k for k in range(17)]


def test_single_pole_corner():
    freqs = np.array(UPPER)
    assert corner_frequency(freqs, abs(single_pole(freqs, 250e6))) == pytest.approx(250e6, rel=0.01)
    assert corner_frequency(freqs, abs(single_pole(freqs, 125e6))) == pytest.approx(125e6, rel=0.01)


def test_no_crossing_fails():
    freqs = np.array(UPPER)
    with pytest.raises(MeasureError):
        corner_frequency(freqs, abs(single_pole(freqs, 2e9)))


def record(upper_corner, lower_corner):
    """I and Q of a receiver whose upper sideband has one pole and lower sideband another."""
    t = times(140e-9)
    vi = np.zeros_like(t)
    vq = np.zeros_like(t)
    for k, f in enumerate(UPPER):
        h = 0.01 * single_pole(f, upper_corner)
        phase = 2 * np.pi * f * t + 0.7 * k
        vi += abs(h) * np.cos(phase + np.angle(h))
        vq += abs(h) * np.cos(phase + np.angle(h) - np.pi / 2)
    for k, f in enumerate(LOWER):
        h = 0.01 * single_pole(f, lower_corner)
        phase = 2 * np.pi * f * t + 1.3 * k
        vi += abs(h) * np.cos(phase + np.angle(h))
        vq += abs(h) * np.cos(phase + np.angle(h) + np.pi / 2)
    return t, vi, vq


@pytest.mark.parametrize("upper, lower", [(260e6, 190e6), (190e6, 260e6)])
def test_each_sideband_gets_its_own_corner(upper, lower):
    t, vi, vq = record(upper, lower)
    plan = {"upper": UPPER, "lower": LOWER}
    responses = sideband_responses(t, vi, vq, plan, 40e-9)
    assert corner_frequency(UPPER, responses["upper"]) == pytest.approx(upper, rel=0.01)
    assert corner_frequency(LOWER, responses["lower"]) == pytest.approx(lower, rel=0.01)


def test_tone_plan_refuses_shared_frequencies():
    with pytest.raises(MeasureError):
        read_tone_plan("tests/cases/shared_tones.txt")


def test_tone_plan_refuses_missing_file():
    with pytest.raises(MeasureError):
        read_tone_plan("tests/cases/no_such_plan.txt")


def test_corner_is_referred_to_the_pin():
    """Tones that reach RF_IN with less amplitude far from the LO must not pull the corner in."""
    flo = 2.45e9
    t = times(140e-9)
    vrf = np.zeros_like(t)
    vi = np.zeros_like(t)
    vq = np.zeros_like(t)
    for side, offsets, sign in (("upper", UPPER, 1), ("lower", LOWER, -1)):
        for k, f in enumerate(offsets):
            pin = 1e-3 / (1 + f / 300e6)
            h = 10 * single_pole(f, 250e6)
            vrf += pin * np.cos(2 * np.pi * (flo + sign * f) * t + 0.4 * k)
            phase = 2 * np.pi * f * t + 0.9 * k
            vi += pin * abs(h) * np.cos(phase + np.angle(h))
            vq += pin * abs(h) * np.cos(phase + np.angle(h) - sign * np.pi / 2)
    plan = {"upper": UPPER, "lower": LOWER}
    gains = pin_gains(t, vrf, vi, vq, flo, plan, 40e-9)
    for side in ("upper", "lower"):
        assert corner_frequency(plan[side], gains[side]) == pytest.approx(250e6, rel=0.01)
    unreferred = sideband_responses(t, vi, vq, plan, 40e-9)
    assert corner_frequency(UPPER, unreferred["upper"]) < 200e6
