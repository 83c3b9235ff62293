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


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    t, gate_i, gate_q = gates(88.5)
    write_table(tmp_path / quadrature.TABLE,
                {"time": t, "gate_i": gate_i, "gate_q": gate_q, "lo_ghz": np.full_like(t, FREQ / 1e9)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main() == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "phase_error_deg"
    assert float(value) == pytest.approx(1.5, abs=0.01)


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
