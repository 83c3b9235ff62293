import numpy as np
import pytest

from measure.waves import MeasureError, read_params, read_table, tone, tones
from tests.cases.signals import times, write_table

CASES = "tests/cases"


def test_tone_amplitude_and_phase():
    t = times(200e-9)
    y = 1.3 + 0.37 * np.cos(2 * np.pi * 20e6 * t + np.radians(30)) + 0.2 * np.cos(2 * np.pi * 70e6 * t)
    phasor = tones(t, y, [20e6, 70e6], start=50e-9)[0]
    assert abs(phasor) == pytest.approx(0.37, rel=1e-4)
    assert np.degrees(np.angle(phasor)) == pytest.approx(30, abs=0.01)


def test_tone_sine_lags_cosine():
    t = times(100e-9)
    phasor = tone(t, np.sin(2 * np.pi * 20e6 * t), 20e6)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-90, abs=0.01)


def test_tone_needs_a_whole_cycle():
    t = times(40e-9)
    with pytest.raises(MeasureError):
        tone(t, np.cos(2 * np.pi * 20e6 * t), 20e6)


def test_read_table_round_trip(tmp_path):
    t = times(1e-9)
    write_table(tmp_path / "x.txt", {"time": t, "vi": 2 * t})
    table = read_table(tmp_path / "x.txt")
    assert list(table) == ["time", "vi"]
    assert table["vi"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["garbled_table.txt", "ragged_table.txt", "missing.txt"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/{name}")


def test_read_params_refuses_garbled_lines():
    with pytest.raises(MeasureError):
        read_params(f"{CASES}/garbled_params.txt")
