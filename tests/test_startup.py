import numpy as np
import pytest

from measure import startup
from measure.waves import MeasureError
from tests.cases.signals import write_table

CASES = "tests/cases"
PERIOD = 1e-9
STEP = PERIOD / 20
VDD = 1.8


def swing(t, full):
    """A gate that swings to 0.8 of the rails until full, and past both rails after."""
    amplitude = np.where(t < full, 0.3, 0.55)
    return VDD / 2 + VDD * amplitude * np.tanh(6 * np.sin(2 * np.pi * t / PERIOD + 0.3))


def record(full_after_ramp, full_after_release, ramp=5e-9, test_rise=120e-9, release=150e-9, stop=260e-9):
    """Bench-like columns: supply ramp, TEST pulse, and gates that reach full swing late."""
    t = np.arange(0, stop + STEP / 2, STEP)
    supply = VDD * np.clip(t / ramp, 0, 1)
    test = np.where((t > test_rise) & (t < release), VDD, 0.0)
    columns = {"time": t}
    for name, (first, second) in zip(startup.GATES, zip(full_after_ramp, full_after_release)):
        before = swing(t, first)
        after = swing(t, release + second)
        held = np.full_like(t, VDD if name.endswith("p") else 0.0)
        columns[name] = np.where(t < test_rise, before, np.where(t < release, held, after))
    columns.update(supply=supply, test_pin=test, lo_ghz=np.full_like(t, 1e-9 / PERIOD))
    return columns


def settle_pair(tmp_path, columns):
    write_table(tmp_path / startup.TABLE, columns)
    return startup.measure(tmp_path / startup.TABLE)


def test_known_settling_times(tmp_path):
    after_ramp, after_release = settle_pair(tmp_path, record([20e-9] * 4, [7e-9] * 4))
    assert after_ramp == pytest.approx(20, abs=1.01)
    assert after_release == pytest.approx(7, abs=1.01)


@pytest.mark.parametrize("order", [[10e-9, 30e-9, 10e-9, 10e-9], [30e-9, 10e-9, 10e-9, 10e-9]])
def test_slowest_gate_sets_the_time(tmp_path, order):
    after_ramp, _ = settle_pair(tmp_path, record(order, [5e-9] * 4))
    assert after_ramp == pytest.approx(30, abs=1.01)


@pytest.mark.parametrize("late", [0, 3])
def test_segments_are_separate(tmp_path, late):
    ramp_times = [5e-9] * 4
    release_times = [5e-9] * 4
    release_times[late] = 40e-9
    after_ramp, after_release = settle_pair(tmp_path, record(ramp_times, release_times))
    assert after_ramp == pytest.approx(5, abs=1.01)
    assert after_release == pytest.approx(40, abs=1.01)


def test_first_run_needs_fifty_in_a_row():
    good = np.array([True] * 49 + [False] + [True] * 50)
    assert startup.first_run(good) == 50
    assert startup.first_run(good[::-1]) == 0
    assert startup.first_run(np.array([True] * 49)) is None


def test_gate_stuck_high_gives_no_value(tmp_path, monkeypatch, capsys):
    columns = record([5e-9] * 4, [5e-9] * 4)
    stuck = columns["time"] > 150e-9
    columns["gate_ip"] = np.where(stuck, VDD, columns["gate_ip"])
    write_table(tmp_path / startup.TABLE, columns)
    after_ramp, after_release = startup.measure(tmp_path / startup.TABLE)
    assert after_ramp is not None and after_release is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
    assert capsys.readouterr().out.count("settle_ns") == 1


def test_main_prints_both_values(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / startup.TABLE, record([12e-9] * 4, [8e-9] * 4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    lines = capsys.readouterr().out.splitlines()
    values = [float(line.split("=")[1]) for line in lines]
    assert [line.split("=")[0].strip() for line in lines] == ["settle_ns", "settle_ns"]
    assert values[0] == pytest.approx(12, abs=1.01)
    assert values[1] == pytest.approx(8, abs=1.01)


def test_missing_test_release_fails(tmp_path):
    columns = record([5e-9] * 4, [5e-9] * 4)
    columns["test_pin"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        settle_pair(tmp_path, columns)


@pytest.mark.parametrize("name", ["startup_garbled.txt", "missing.txt"])
def test_bad_inputs_fail(name):
    with pytest.raises(MeasureError):
        startup.measure(f"{CASES}/{name}")
