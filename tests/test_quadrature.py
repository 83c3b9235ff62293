import numpy as np
import pytest

from measure import quadrature
from measure.waves import MeasureError
from tests.cases.signals import write_table

CASES = "tests/cases"
FREQ = 2.45e9


def gates(q_lead_deg, freq=FREQ, cycles=20, q_gain=1.0):
    """Rail-to-rail-like differential gate voltages with Q shifted in time."""
    t = np.arange(0, cycles / freq, 1 / freq / 40)
    delay = q_lead_deg / 360 / freq

    def square(shift):
        phase = 2 * np.pi * freq * (t + shift)
        return 1.8 * np.tanh(4 * np.cos(phase))

    return t, square(0), q_gain * square(delay)


@pytest.mark.parametrize("lead, error", [(90, 0), (92, 2), (88, 2), (87, 3), (-90, 180), (270, 180)])
def test_phase_error_from_gates(lead, error):
    t, gate_i, gate_q = gates(lead)
    phase = quadrature.quadrature_phase_deg(t, gate_i, gate_q, FREQ)
    assert quadrature.phase_error_deg(phase) == pytest.approx(error, abs=0.01)


def test_phase_sign_is_q_against_i():
    t, gate_i, gate_q = gates(92)
    assert quadrature.quadrature_phase_deg(t, gate_i, gate_q, FREQ) == pytest.approx(92, abs=0.01)
    assert quadrature.quadrature_phase_deg(t, gate_q, gate_i, FREQ) == pytest.approx(-92, abs=0.01)


def test_amplitude_imbalance_leaves_phase():
    t, gate_i, gate_q = gates(91, q_gain=0.7)
    phase = quadrature.quadrature_phase_deg(t, gate_i, gate_q, FREQ)
    assert quadrature.phase_error_deg(phase) == pytest.approx(1, abs=0.01)


def test_wrong_frequency_is_not_quadrature():
    t, gate_i, gate_q = gates(92, freq=2.40e9)
    phase = quadrature.quadrature_phase_deg(t, gate_i, gate_q, 2.40e9)
    assert quadrature.phase_error_deg(phase) == pytest.approx(2, abs=0.01)


def test_case_file_reads_three_degrees():
    assert quadrature.measure(f"{CASES}/quadrature_lead_87.txt") == pytest.approx(3, abs=0.01)


def pulses(duty, freq=FREQ, cycles=20, delay=0.0):
    """0 to 1.8 V pulses with 20 ps edges, high for duty of each period between the 50% points."""
    t = np.arange(0, cycles / freq, 1 / freq / 200)
    phase = ((t - delay) * freq) % 1
    inside = np.where(phase < duty, np.minimum(phase, duty - phase), -np.minimum(phase - duty, 1 - phase))
    return t, 1.8 * np.clip(0.5 + inside / (20e-12 * freq), 0, 1)


def gate_table(path, q_lead_deg, duties):
    t, gate_i, gate_q = gates(q_lead_deg)
    single = {}
    for name, duty in zip(quadrature.GATES, duties):
        single[name] = np.interp(t, *pulses(duty))
    write_table(path, {"time": t, "gate_i": gate_i, "gate_q": gate_q, **single,
                       "supply": np.full_like(t, 1.8), "lo_ghz": np.full_like(t, FREQ / 1e9)})


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    gate_table(tmp_path / quadrature.TABLE, 88.5, [0.47, 0.53, 0.40, 0.60])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_error_deg"]) == pytest.approx(1.5, abs=0.01)
    assert float(printed["duty_ip_pct"]) == pytest.approx(47, abs=0.3)
    assert float(printed["duty_in_pct"]) == pytest.approx(53, abs=0.3)
    assert float(printed["duty_qp_pct"]) == pytest.approx(40, abs=0.3)
    assert float(printed["duty_qn_pct"]) == pytest.approx(60, abs=0.3)


@pytest.mark.parametrize("duty", [0.25, 0.469, 0.75])
def test_duty_cycle_of_known_pulses(duty):
    t, y = pulses(duty, delay=0.13 / FREQ)
    assert quadrature.duty_cycle(t, y, 0.9, 1 / FREQ) == pytest.approx(duty, abs=0.002)
    assert quadrature.duty_cycle(t, 1.8 - y, 0.9, 1 / FREQ) == pytest.approx(1 - duty, abs=0.002)


def test_duty_cycle_of_a_sine_against_its_threshold():
    t = np.arange(0, 20 / FREQ, 1 / FREQ / 100)
    y = np.sin(2 * np.pi * FREQ * t)
    expected = 0.5 - np.degrees(np.arcsin(0.5)) / 180
    assert quadrature.duty_cycle(t, y, 0.5, 1 / FREQ) == pytest.approx(expected, abs=0.002)


def test_gate_that_never_switches_fails():
    t, _ = pulses(0.5)
    with pytest.raises(MeasureError):
        quadrature.duty_cycle(t, np.full_like(t, 1.7), 0.9, 1 / FREQ)


def test_missing_gate_column_fails(tmp_path):
    gate_table(tmp_path / quadrature.TABLE, 90, [0.5] * 4)
    lines = (tmp_path / quadrature.TABLE).read_text().splitlines()
    kept = [" ".join(row.split()[:3] + row.split()[4:]) for row in lines]
    (tmp_path / quadrature.TABLE).write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        quadrature.duty_cycles(tmp_path / quadrature.TABLE)


@pytest.mark.parametrize("name", ["quadrature_no_frequency.txt", "garbled_table.txt", "missing.txt"])
def test_bad_inputs_fail(name):
    with pytest.raises(MeasureError):
        quadrature.measure(f"{CASES}/{name}")


def test_main_fails_without_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main() != 0
    assert capsys.readouterr().out == ""


def test_silent_gate_fails():
    t, gate_i, _ = gates(90)
    with pytest.raises(MeasureError):
        quadrature.quadrature_phase_deg(t, gate_i, np.zeros_like(t), FREQ)
