import numpy as np
import pytest

from measure.conversion import figures, image_rejection_db, main
from measure.waves import MeasureError, rf_amplitude
from tests.cases.signals import quadrature_pair, times, write_params, write_table

FLO = 2.45e9
FIF = 20e6
EMF = 6.3246e-3
VALUES = {"flo": FLO, "fif": FIF, "settle": 60e-9}


def record(sign, gain=10.0, pin=EMF / 2, lo_error_deg=0.0, skew_deg=0.0, q_gain=1.0, power=0.09):
    """One run with the IF on the given side of the LO (+1 above, -1 below).

    Q lags I by 90 deg plus the LO error for an IF above the LO and leads it by as much below.
    The baseband skew delays Q at the positive baseband frequency in both runs."""
    t = times(160e-9)
    frf = FLO + sign * FIF
    vrf = (0.37 + pin * np.cos(2 * np.pi * frf * t + 1.1)
           + 2e-4 * np.cos(2 * np.pi * 4 * FLO * t) + 5e-5 * np.cos(2 * np.pi * FLO * t))
    vi, vq = quadrature_pair(t, FIF, gain * pin, sign * (90 + lo_error_deg) + skew_deg, q_gain)
    return {"time": t, "vrf": vrf, "vi": vi, "vq": vq, "pdd": np.full_like(t, power)}


def runs(**kwargs):
    return {"upper": record(1, **kwargs), "lower": record(-1, **kwargs)}


def phasor_pair(gain, q_lag_deg):
    return 1.0, gain * np.exp(-1j * np.radians(q_lag_deg))


# GAIN AND POWER
def test_ideal_quadrature_gives_known_gain_and_power():
    result = figures(runs(), VALUES)
    assert result["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(90, rel=1e-6)
    assert result["image_rejection_db"] > 60


def test_gain_is_taken_over_the_pin():
    matched = figures(runs(pin=EMF / 2), VALUES)["gain_db"]
    records = runs(pin=0.75 * EMF)
    for record_ in records.values():
        for name in ("vi", "vq"):
            record_[name] = 1.2 + (record_[name] - 1.2) * (0.5 / 0.75)
    high_pin = figures(records, VALUES)["gain_db"]
    assert matched - high_pin == pytest.approx(20 * np.log10(0.75 / 0.5), abs=0.01)
    assert matched - high_pin == pytest.approx(3.52, abs=0.01)


def test_rf_amplitude_ignores_lo_leakage():
    t = times(160e-9)
    y = 0.37 + 3e-3 * np.cos(2 * np.pi * (FLO - FIF) * t) + 1e-3 * np.cos(2 * np.pi * 4 * FLO * t)
    assert rf_amplitude(t, y, FLO - FIF, FLO, 60e-9) == pytest.approx(3e-3, rel=1e-4)


@pytest.mark.parametrize("weak", ["upper", "lower"])
@pytest.mark.parametrize("path", ["i", "q"])
def test_gain_is_the_worst_path_and_run(weak, path):
    records = runs()
    name = "v" + path
    records[weak][name] = 1.2 + (records[weak][name] - 1.2) * 0.5
    assert figures(records, VALUES)["gain_db"] == pytest.approx(20 + 20 * np.log10(0.5), abs=0.01)


# IMAGE REJECTION
def test_lo_error_against_opposite_baseband_skew():
    # a single tone above the LO sees the two errors cancel and would read the 99 dB cap
    result = figures(runs(lo_error_deg=8, skew_deg=-8), VALUES)
    assert result["image_rejection_db"] == pytest.approx(-20 * np.log10(np.sin(np.radians(8))), abs=0.05)
    assert result["image_rejection_db"] == pytest.approx(17.2, abs=0.1)


@pytest.mark.parametrize("skew", [-1, 1])
def test_worse_sideband_in_either_order(skew):
    # LO error 4 deg with 1 deg of skew: one sideband sees 3 deg above and 5 below, the other the reverse
    expected = 20 * np.log10(np.cos(np.radians(1.5)) / np.sin(np.radians(2.5)))
    result = figures(runs(lo_error_deg=4, skew_deg=skew), VALUES)
    assert result["image_rejection_db"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("q_gain", [1.1, 1 / 1.1])
def test_amplitude_imbalance_matches_formula(q_gain):
    expected = 20 * np.log10((1 + q_gain) / abs(1 - q_gain))
    assert figures(runs(q_gain=q_gain), VALUES)["image_rejection_db"] == pytest.approx(expected, abs=0.02)
    assert image_rejection_db(phasor_pair(q_gain, 90), phasor_pair(q_gain, -90)) == pytest.approx(
        expected, abs=1e-9)


def test_phase_error_alone_matches_formula():
    expected = 10 * np.log10((1 + np.cos(np.radians(2))) / (1 - np.cos(np.radians(2))))
    assert image_rejection_db(phasor_pair(1, 88), phasor_pair(1, -88)) == pytest.approx(expected, abs=1e-9)
    assert image_rejection_db(phasor_pair(1, 92), phasor_pair(1, -92)) == pytest.approx(expected, abs=1e-9)


def test_unequal_pin_levels_do_not_count_as_rejection():
    records = {"upper": record(1, pin=EMF / 2, q_gain=1.1), "lower": record(-1, pin=0.4 * EMF, q_gain=1.1)}
    assert figures(records, VALUES)["image_rejection_db"] == pytest.approx(26.44, abs=0.02)


def test_swapped_i_and_q_is_negative():
    assert image_rejection_db(phasor_pair(1, -90), phasor_pair(1, 90)) < -60


# BAD INPUT
def test_missing_column_fails():
    records = runs()
    del records["lower"]["vrf"]
    with pytest.raises(MeasureError):
        figures(records, VALUES)


def test_missing_run_fails():
    records = runs()
    del records["lower"]
    with pytest.raises(MeasureError):
        figures(records, VALUES)


def test_silent_pin_fails():
    records = runs()
    records["upper"]["vrf"] = np.full_like(records["upper"]["time"], 0.37)
    with pytest.raises(MeasureError):
        figures(records, VALUES)


def test_dead_channel_fails():
    records = runs()
    for record_ in records.values():
        record_["vi"] = np.full_like(record_["time"], 1.2)
        record_["vq"] = np.full_like(record_["time"], 1.2)
    with pytest.raises(MeasureError):
        figures(records, VALUES)


def test_main_reads_the_bench_files(tmp_path, monkeypatch, capsys):
    for side, record_ in runs(q_gain=1.1).items():
        write_table(tmp_path / f"conversion_{side}.txt", record_)
    write_params(tmp_path / "conversion.par", VALUES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["image_rejection_db"]) == pytest.approx(26.44, abs=0.02)
    assert float(printed["gain_db"]) == pytest.approx(20.0, abs=0.01)


def test_main_fails_without_the_lower_run(tmp_path, monkeypatch):
    write_table(tmp_path / "conversion_upper.txt", record(1))
    write_params(tmp_path / "conversion.par", VALUES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()
