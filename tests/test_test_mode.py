import numpy as np
import pytest

from measure.test_mode import (deck_for, figures, hold_level_pct, largest_step_error, main, measure, mismatch_sample,
                               state_amplitudes)
from measure.waves import MeasureError
from tests.cases.signals import times, write_params, write_table

RF = np.array([[-13.5, -13.4], [-8.0, -8.0], [-2.5, -2.6], [3.0, 3.0]])
FLO = 2.45e9
FIF = 20e6
STOPS = [290e-9, 230e-9, 170e-9, 110e-9]
VALUES = {"flo": FLO, "fif": FIF, "t3": 110e-9, "t2": 170e-9, "t1": 230e-9, "t0": 290e-9, "supply": 1.8}
RF_GAINS = [0.05, 0.1, 0.2, 0.4]  # over the pin, states 0 to 3
TEST_GAINS_DB = [-24.0, -18.0, -12.0, -6.0]


def rf_record(pin=3e-3, offsets=(0.002, -0.004), q_scale=1.0):
    t = times(290e-9)
    gain = np.select([t <= 110e-9, t <= 170e-9, t <= 230e-9], RF_GAINS[::-1][:3], RF_GAINS[0])
    vrf = 0.37 + pin * np.cos(2 * np.pi * (FLO + FIF) * t) + 2e-4 * np.cos(2 * np.pi * 4 * FLO * t)
    state3 = np.where(t <= 110e-9, 1.0, 0.5)
    vi = offsets[0] * state3 + gain * pin * np.cos(2 * np.pi * FIF * t + 0.3)
    vq = offsets[1] * state3 + q_scale * gain * pin * np.sin(2 * np.pi * FIF * t + 0.3)
    return {"time": t, "vrf": vrf, "vi": vi, "vq": vq}


TEST_VALUES = {**VALUES, "ftest": 1e6, "w0": 4e-6, "w1": 5.5e-6, "w2": 7e-6, "w3": 8.5e-6, "w4": 10e-6}
EDGES = [4.1e-6, 5.6e-6, 7.1e-6, 8.6e-6]


def strobed_record(shift_db=(0.0, 0.0), high=1.8, low=0.0, offsets=(0.011, -0.023), codes=(0, 1, 2, 3, 0), pin=3e-3):
    """Strobed test-mode transient: the code after reset and after each of four edges, a 1 MHz tone."""
    t = np.arange(0, 10e-6 + 0.5e-9, 1e-9)
    code = np.select([t < EDGES[0], t < EDGES[1], t < EDGES[2], t < EDGES[3]], codes[:4], codes[4])
    tone = np.cos(2 * np.pi * 1e6 * t + 0.2)
    record = {"time": t, "vrf": 0.37 + pin * tone}
    for k, path in enumerate(("vi", "vq")):
        gain = 10 ** ((np.array(TEST_GAINS_DB)[code] + shift_db[k]) / 20)
        record[path] = offsets[k] * np.where(code == 3, 1.0, 0.5) + gain * pin * tone
    record.update({"loi_p": np.full_like(t, high), "loi_n": np.full_like(t, low),
                   "loq_p": np.full_like(t, 1.8), "loq_n": np.zeros_like(t)})
    return record


def named(result):
    values = {}
    for name, value in result:
        values.setdefault(name, []).append(value)
    return values


# STEPS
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
    amplitude = np.select([t <= 110e-9, t <= 170e-9, t <= 230e-9], [0.4, 0.2, 0.1], 0.05)
    y = 1.2 + amplitude * np.cos(2 * np.pi * 20e6 * t)
    assert state_amplitudes(t, y, 20e6, STOPS) == pytest.approx([0.05, 0.1, 0.2, 0.4], rel=1e-3)


def test_known_record_gives_known_figures():
    values = named(figures(rf_record(), TEST_VALUES, strobed_record()))
    assert values["step_error_db"][0] == pytest.approx(abs(6.0 - 20 * np.log10(2)), abs=0.01)
    assert values["gain_offset_db"] == pytest.approx([-6.0 - 20 * np.log10(0.4)] * 2, abs=0.01)
    assert values["offset_i_rf_mv"][0] == pytest.approx(2.0, abs=0.01)
    assert values["offset_q_rf_mv"][0] == pytest.approx(-4.0, abs=0.01)
    assert values["offset_i_test_mv"][0] == pytest.approx(11.0, abs=1e-9)
    assert values["offset_q_test_mv"][0] == pytest.approx(-23.0, abs=1e-9)
    assert values["hold_level_pct"][0] == pytest.approx(100.0, abs=1e-9)


# TEST-MODE GAIN AGAINST RF-MODE GAIN
def test_gain_offset_is_taken_over_the_pin():
    low_pin = named(figures(rf_record(pin=1.5e-3), TEST_VALUES, strobed_record()))
    assert low_pin["gain_offset_db"] == pytest.approx([-6.0 - 20 * np.log10(0.4)] * 2, abs=0.01)


@pytest.mark.parametrize("path", [0, 1])
def test_weak_test_mode_gain_shows_in_its_own_path(path):
    shift = [0.0, 0.0]
    shift[path] = -20.0
    offsets = named(figures(rf_record(), TEST_VALUES, strobed_record(tuple(shift))))["gain_offset_db"]
    assert offsets[path] - offsets[1 - path] == pytest.approx(-20.0, abs=0.01)


def test_weak_rf_mode_q_path_raises_its_offset():
    offsets = named(figures(rf_record(q_scale=0.5), TEST_VALUES, strobed_record()))["gain_offset_db"]
    assert offsets[1] - offsets[0] == pytest.approx(20 * np.log10(2), abs=0.01)


# HELD GATES
def hold_levels(**kwargs):
    record = strobed_record(**kwargs)
    return named(figures(rf_record(), TEST_VALUES, record))["hold_level_pct"][0]


def test_hold_level_of_a_sagging_high_gate():
    assert hold_levels(high=1.35) == pytest.approx(75.0, abs=1e-9)


def test_hold_level_of_a_raised_low_gate():
    assert hold_levels(low=0.27) == pytest.approx(85.0, abs=1e-9)


@pytest.mark.parametrize("high, low, expected", [(1.62, 0.09, 90.0), (1.71, 0.36, 80.0)])
def test_hold_level_takes_the_worse_gate_in_either_order(high, low, expected):
    assert hold_levels(high=high, low=low) == pytest.approx(expected, abs=1e-9)


def test_hold_level_takes_the_worst_read_window():
    record = strobed_record()
    record["loq_p"] = np.where((record["time"] > 6.5e-6) & (record["time"] < 6.6e-6), 1.5, 1.8)
    found = named(figures(rf_record(), TEST_VALUES, record))["hold_level_pct"][0]
    assert found == pytest.approx(100 * 1.5 / 1.8, abs=1e-9)


def test_hold_level_ignores_what_lies_outside_the_read_windows():
    record = strobed_record()
    record["loq_p"] = np.where(record["time"] < 2e-6, 0.9, 1.8)
    assert named(figures(rf_record(), TEST_VALUES, record))["hold_level_pct"][0] == pytest.approx(100.0)


def test_hold_level_is_relative_to_the_supply():
    assert hold_level_pct({"loi_p": [1.458], "loi_n": [0.0], "loq_p": [1.62], "loq_n": [0.0]},
                          1.62) == pytest.approx(90.0, abs=1e-9)


# SEQUENCE
def test_clean_wrap_reads_no_error():
    assert named(figures(rf_record(), TEST_VALUES, strobed_record()))["wrap_error_db"][0] == pytest.approx(0, abs=1e-6)


def test_count_stuck_at_three_shows_in_the_wrap():
    found = named(figures(rf_record(), TEST_VALUES, strobed_record(codes=(0, 1, 2, 3, 3))))["wrap_error_db"][0]
    assert found == pytest.approx(18.0, abs=0.01)


def test_skipped_code_shows_in_the_steps():
    found = named(figures(rf_record(), TEST_VALUES, strobed_record(codes=(0, 2, 2, 3, 0))))["step_error_db"][0]
    assert found > 5


# BAD INPUT
def test_missing_gate_fails():
    record = strobed_record()
    del record["loq_n"]
    with pytest.raises(MeasureError):
        figures(rf_record(), TEST_VALUES, record)


def test_short_test_record_fails():
    record = {name: column[: len(column) // 2] for name, column in strobed_record().items()}
    with pytest.raises(MeasureError):
        figures(rf_record(), TEST_VALUES, record)


def test_silent_tester_tone_fails():
    with pytest.raises(MeasureError):
        figures(rf_record(), TEST_VALUES, strobed_record(pin=0.0))


def test_windows_out_of_order_fail():
    values = {**TEST_VALUES, "w2": 4.5e-6}
    with pytest.raises(MeasureError):
        figures(rf_record(), values, strobed_record())


def test_missing_pin_column_fails():
    rf = rf_record()
    del rf["vrf"]
    with pytest.raises(MeasureError):
        figures(rf, TEST_VALUES, strobed_record())


def test_silent_pin_fails():
    rf = rf_record()
    rf["vrf"] = np.full_like(rf["time"], 0.37)
    with pytest.raises(MeasureError):
        figures(rf, TEST_VALUES, strobed_record())


def test_short_record_fails():
    rf = {name: column[: len(column) // 2] for name, column in rf_record().items()}
    with pytest.raises(MeasureError):
        figures(rf, TEST_VALUES, strobed_record())


def test_measure_reads_the_bench_files(tmp_path):
    write_table(tmp_path / "test_mode_rf.txt", rf_record())
    write_table(tmp_path / "test_mode_test.txt", strobed_record(high=1.35))
    write_params(tmp_path / "test_mode_rf.par", VALUES)
    write_params(tmp_path / "test_mode_test.par", {name: TEST_VALUES[name] for name in ("ftest", "w0", "w1", "w2", "w3", "w4")})
    printed = measure(tmp_path)
    assert [name for name, _ in printed].count("gain_offset_db") == 2
    assert dict(printed)["hold_level_pct"] == pytest.approx(75.0, abs=1e-3)


def test_measure_fails_on_a_garbled_parameter_file(tmp_path):
    write_table(tmp_path / "test_mode_rf.txt", rf_record())
    write_table(tmp_path / "test_mode_test.txt", strobed_record())
    write_params(tmp_path / "test_mode_rf.par", VALUES)
    (tmp_path / "test_mode_test.par").write_text("ftest = 1e6\nw0 4e-6\n")
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_measure_fails_without_the_test_mode_record(tmp_path):
    write_table(tmp_path / "test_mode_rf.txt", rf_record())
    write_params(tmp_path / "test_mode_rf.par", VALUES)
    write_params(tmp_path / "test_mode_test.par", {"ftest": 1e6})
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_main_needs_the_signoff_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        main()


HEADER = "* tt sample 3\n.param MC_MM_SWITCH={}\n.param MC_PR_SWITCH=0\n.temp 27\n"


def test_sample_header_is_read_from_its_mismatch_switch():
    assert mismatch_sample(HEADER.format(1)) is True
    assert mismatch_sample(HEADER.format(0)) is False


@pytest.mark.parametrize("text", ["* tt\n.param MC_PR_SWITCH=0\n", HEADER.format(1) + HEADER.format(0),
                                  HEADER.format("x")])
def test_missing_doubled_or_garbled_switch_fails(text):
    with pytest.raises(MeasureError):
        mismatch_sample(text)


def test_sample_runs_the_channel_deck_and_a_corner_the_top_level():
    assert deck_for(True) == "test_mode_channel.sp"
    assert deck_for(False) == "test_mode.sp"


def test_code_from_sources_reports_no_wrap_and_the_same_steps():
    with_count = named(figures(rf_record(), TEST_VALUES, strobed_record(codes=(0, 1, 2, 3, 3))))
    from_sources = named(figures(rf_record(), TEST_VALUES, strobed_record(codes=(0, 1, 2, 3, 3)), sequencer=False))
    assert "wrap_error_db" in with_count and "wrap_error_db" not in from_sources
    assert from_sources["step_error_db"] == with_count["step_error_db"]
