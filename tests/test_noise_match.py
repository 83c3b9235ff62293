import math

import numpy as np

import pytest

from measure import noise
from measure.input_match import balun_response, worst_return_loss_db
from measure.waves import MeasureError
from tests.cases import noise_runs
from tests.cases.signals import times, write_params, write_table

CASES = "tests/cases"


def bench_runs(folder):
    noise_runs.write_bench(folder)
    return {name: noise.read_run(folder / f"{name}.txt", frequency)
            for name, (frequency, _, _) in noise_runs.runs().items()}


def bench_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise.main([])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return figures


def test_balun_with_twice_the_source_noise_is_3_db():
    run = {"powers": {"rrf": 4.0, "xdut.xbalun.xmcs": 4.0}, "gain": 4.0}
    referred, source = noise.balun_stage({"lower": run, "upper": run}, ())
    assert source == pytest.approx(1.0)
    assert noise.db10(sum(referred.values()) / source) == pytest.approx(3.01, abs=0.005)


def test_balun_factor_of_the_worked_case(tmp_path):
    _, balun, _ = noise.estimate(bench_runs(tmp_path), noise_runs.CONVERSION_GAIN, 27, ())
    assert balun == pytest.approx(2.01, rel=1e-6)


def test_friis_known_cascade_and_swapped_order():
    assert noise.friis([2, 11], [10]) == pytest.approx(3)
    assert noise.friis([11, 2], [10]) == pytest.approx(11.1)
    assert noise.friis([2, 3, 5], [10, 4]) == pytest.approx(2 + 0.2 + 0.1)


def test_ssb_is_3_db_above_dsb():
    assert noise.db10(noise.ssb_factor(1.0)) == pytest.approx(3.01, abs=0.005)
    assert noise.db10(noise.ssb_factor(4.0)) - noise.db10(4.0) == pytest.approx(3.01, abs=0.005)


def test_square_wave_folding():
    assert noise.harmonic_weight(3) == pytest.approx(1 / 9)
    odd = sum(noise.harmonic_weight(k) for k in range(1, 20001, 2))
    assert noise.white_folding() == pytest.approx(odd, rel=1e-4)
    assert noise.white_folding() == pytest.approx(1.2337, abs=1e-4)
    with pytest.raises(MeasureError):
        noise.harmonic_weight(2)


def test_estimate_gives_the_worked_answer_at_both_ends(tmp_path):
    runs = bench_runs(tmp_path)
    lower, _, _ = noise.estimate(runs, noise_runs.CONVERSION_GAIN, 27, ())
    upper, _, added = noise.estimate(runs, noise_runs.CONVERSION_GAIN, 27, noise.HARMONICS.values())
    assert lower == pytest.approx(noise_runs.LOWER_END, rel=1e-6)
    assert upper == pytest.approx(noise_runs.UPPER_END, rel=1e-6)
    assert added["rrf"] == pytest.approx(0.3 * noise_runs.SOURCE, rel=1e-6)
    assert "rload_i" not in added


def test_bench_prints_the_range_and_the_ssb_figure(tmp_path, monkeypatch, capsys):
    noise_runs.write_bench(tmp_path)
    figures = bench_output(tmp_path, monkeypatch, capsys)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(noise_runs.UPPER_END), abs=1e-3)
    assert figures["nf_low_db"] == pytest.approx(10 * math.log10(noise_runs.LOWER_END), abs=1e-3)
    assert figures["nf_ssb_db"] == pytest.approx(10 * math.log10(2 * noise_runs.UPPER_END), abs=1e-3)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(noise_runs.CONVERSION_GAIN), abs=1e-3)


def test_a_halved_conversion_gain_is_caught(tmp_path):
    runs = bench_runs(tmp_path)
    right, _, _ = noise.estimate(runs, noise_runs.CONVERSION_GAIN, 27, ())
    wrong, _, _ = noise.estimate(runs, noise_runs.CONVERSION_GAIN / 2, 27, ())
    assert wrong - right == pytest.approx(3 * 0.085, rel=1e-6)


def test_source_at_another_temperature_fails(tmp_path):
    runs = bench_runs(tmp_path)
    with pytest.raises(MeasureError):
        noise.estimate(runs, noise_runs.CONVERSION_GAIN, 85, ())


def test_largest_contributors_in_either_order():
    first = {"a": 3.0, "b": 1.0, "c": 2.0, "d": 4.0}
    second = dict(reversed(list(first.items())))
    for contributions in (first, second):
        assert noise.largest(contributions) == [("d", 0.4), ("a", 0.3), ("c", 0.2)]


def test_too_few_contributors_fail():
    with pytest.raises(MeasureError):
        noise.largest({"a": 1.0, "b": 2.0})


def test_instance_names():
    assert noise.instance("onoise.m.xdut.xbalun.xmcs.msky130_fd_pr__nfet_01v8") == "xdut.xbalun.xmcs"
    assert noise.instance("onoise_r.xdut.xvga.xrdp1.x0.rbody") == "xdut.xvga.xrdp1"
    assert noise.instance("onoise_rrf") == "rrf"
    assert noise.rf_side("xdut.xmixi.xrgate_p") and noise.rf_side("xdut.xmixq.xmrf_n")
    assert not noise.rf_side("xdut.xmixi.xmswitch_1") and not noise.rf_side("xdut.xmixi.xrload_n")
    assert not noise.rf_side("xdut.xbalun.xmcs")


def test_summary_missing_a_device_fails(tmp_path):
    frequency, gain, powers = noise_runs.runs()["balun_upper"]
    values = noise_runs.summary(frequency, gain, powers)
    del values["onoise.m.xdut.xbalun.xmcs.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(MeasureError):
        noise.device_powers(values)


def test_garbled_summary_fails():
    with pytest.raises(MeasureError):
        noise.read_run(f"{CASES}/noise_summary_garbled.txt", 2.47e9)


def test_run_at_the_wrong_frequency_fails(tmp_path):
    noise_runs.write_bench(tmp_path)
    with pytest.raises(MeasureError):
        noise.read_run(tmp_path / "balun_upper.txt", 2.45e9)


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    noise_runs.write_bench(tmp_path, skip="tail_lower")
    with pytest.raises(MeasureError):
        bench_output(tmp_path, monkeypatch, capsys)


def injection_record(folder, residual, floor=3e-5, static_gain=2.0, amplitude=0.1):
    t = times(160e-9)
    for phase, sign in (("positive", 1), ("negative", -1)):
        vi = 1.2 + floor * np.cos(2 * np.pi * 20e6 * t + 1.0) + sign * residual * np.cos(2 * np.pi * 20e6 * t)
        write_table(folder / f"injection_{phase}.txt", {"time": t, "vi": vi})
    write_params(folder / "injection.par", {"finj": 20e6, "ainj": amplitude, "settle": 60e-9,
                                            "static_gain": static_gain})


def test_injection_rejection_ignores_the_common_floor(tmp_path, monkeypatch, capsys):
    injection_record(tmp_path, residual=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main(["injection"])
    assert capsys.readouterr().out.strip() == "rejection_db = 100"


def test_injection_with_no_switched_tone_fails():
    with pytest.raises(MeasureError):
        noise.rejection_db(2.0, 0.0, 0.1)


def test_unknown_bench_fails():
    with pytest.raises(MeasureError):
        noise.main(["conversion"])


@pytest.mark.parametrize("gammas", [[0.1, 0.3162], [0.3162, 0.1], [0.1j, -0.3162]])
def test_worst_return_loss(gammas):
    assert worst_return_loss_db(gammas) == pytest.approx(10.0, abs=0.01)


def test_no_points_fail():
    with pytest.raises(MeasureError):
        worst_return_loss_db([])


def test_balun_response_of_a_known_pole():
    freqs = np.logspace(7, np.log10(20e9), 400)
    gains = 20 * np.log10(6 / np.abs(1 + 1j * freqs / 4.5e9))
    gain, pole, tilt = balun_response(freqs, gains)
    assert pole == pytest.approx(4.5e9, rel=0.01)
    assert gain == pytest.approx(20 * np.log10(6 / abs(1 + 1j * 2.47 / 4.5)), abs=0.01)
    expected_tilt = 20 * np.log10(abs(1 + 1j * 2.83 / 4.5) / abs(1 + 1j * 2.07 / 4.5))
    assert tilt == pytest.approx(expected_tilt, abs=0.01)
    assert tilt > 0


def test_balun_sweep_that_stops_short_fails():
    freqs = np.linspace(1e7, 2e9, 50)
    with pytest.raises(MeasureError):
        balun_response(freqs, np.zeros_like(freqs))
