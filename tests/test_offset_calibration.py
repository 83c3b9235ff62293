import numpy as np
import pytest

from measure.offset_calibration import calibration, calibration_error, code_at, window_mean
from measure.waves import MeasureError

SUPPLY = 1.8


def table_with_codes(code_i, code_q, offsets_before=(5e-3, -7e-3), offsets_after=(0.4e-3, -1.2e-3)):
    """A calibration record: offsets step at 100 ns, codes change at 60 ns and then hold."""
    t = np.arange(0, 200e-9, 0.1e-9)
    table = {"time": t}
    for path, before, after in zip(("i", "q"), offsets_before, offsets_after):
        ripple = 2e-3 * np.sin(2 * np.pi * 2.45e9 * t)
        table["v" + path] = np.where(t < 100e-9, before, after) + ripple
    for path, code in (("i", code_i), ("q", code_q)):
        for bit in range(7):
            level = SUPPLY * ((code >> bit) & 1)
            table[f"t{path}{bit}"] = np.where(t < 60e-9, SUPPLY * (bit == 6), level)
    return table


VALUES = {"before": 40e-9, "after": 120e-9, "read": 20e-9, "supply": SUPPLY}


def test_known_offsets_and_codes():
    result = calibration(table_with_codes(93, 17), VALUES)
    assert result["i"]["before"] == pytest.approx(5e-3, abs=0.05e-3)
    assert result["q"]["before"] == pytest.approx(-7e-3, abs=0.05e-3)
    assert result["i"]["after"] == pytest.approx(0.4e-3, abs=0.05e-3)
    assert result["q"]["after"] == pytest.approx(-1.2e-3, abs=0.05e-3)
    assert (result["i"]["code"], result["q"]["code"]) == (93, 17)


def test_codes_in_either_order():
    result = calibration(table_with_codes(17, 93), VALUES)
    assert (result["i"]["code"], result["q"]["code"]) == (17, 93)


def test_msb_is_the_highest_bit():
    table = table_with_codes(64, 1)
    assert code_at(table, "i", 150e-9, SUPPLY) == 64
    assert code_at(table, "q", 150e-9, SUPPLY) == 1
    assert code_at(table, "q", 10e-9, SUPPLY) == 64


def test_bit_between_levels_fails():
    table = table_with_codes(64, 64)
    table["ti3"] = np.full_like(table["time"], SUPPLY / 2)
    with pytest.raises(MeasureError):
        code_at(table, "i", 150e-9, SUPPLY)


def test_missing_bit_fails():
    table = table_with_codes(64, 64)
    del table["tq0"]
    with pytest.raises(MeasureError):
        calibration(table, VALUES)


def test_window_outside_record_fails():
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasureError):
        window_mean(t, np.zeros_like(t), 150e-9, 20e-9)


def test_reads_out_of_order_fail():
    with pytest.raises(MeasureError):
        calibration(table_with_codes(64, 64), dict(VALUES, after=50e-9))


@pytest.mark.parametrize("residual, code, error", [
    (2e-3, 127, 0.0),      # range exhausted, output still positive
    (-2e-3, 0, 0.0),       # range exhausted, output still negative
    (2e-3, 0, 2e-3),       # an end code with the residual on the wrong side is an error
    (-2e-3, 127, 2e-3),
    (-0.5e-3, 64, 0.5e-3),
    (0.7e-3, 63, 0.7e-3),
])
def test_calibration_error(residual, code, error):
    assert calibration_error(residual, code) == pytest.approx(error)


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        calibration_error(1e-3, 128)


def write_run(folder, table, values, name):
    names = list(table)
    rows = np.column_stack([table[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    (folder / f"offset_{name}.txt").write_text("\n".join(lines) + "\n")
    (folder / f"offset_{name}.par").write_text("".join(f"{k} = {v:g}\n" for k, v in values.items()))


def run_main(monkeypatch, capsys, folder, arguments=()):
    from measure import offset_calibration
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    offset_calibration.main(list(arguments))
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_sample_run_reports_rf_mode_alone(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, table_with_codes(70, 50), dict(VALUES, samples=1), "rf")
    figures = run_main(monkeypatch, capsys, tmp_path)
    assert figures["residual_mv"] == pytest.approx(1.2, abs=0.05)
    assert figures["offset_before_q_mv"] == pytest.approx(-7, abs=0.05)
    assert (figures["code_i"], figures["code_q"]) == (70, 50)
    assert "state0_offset_i_mv" not in figures


def test_sample_run_ending_at_its_last_read(tmp_path, monkeypatch, capsys):
    # A sample's deck stops at after + read, and 110 ns + 10 ns is a little above 120 ns in floating point,
    # as 570 ns + 10 ns is above 580 ns in the deck.
    values = dict(VALUES, samples=1, after=110e-9, read=10e-9)
    assert values["after"] + values["read"] > 120e-9
    table = table_with_codes(70, 50)
    keep = table["time"] <= 120e-9 + 1e-15
    write_run(tmp_path, {name: column[keep] for name, column in table.items()}, values, "rf")
    figures = run_main(monkeypatch, capsys, tmp_path)
    assert (figures["code_i"], figures["code_q"]) == (70, 50)
    assert figures["residual_mv"] == pytest.approx(1.2, abs=0.05)


def test_code_read_after_the_record_ends_fails():
    table = table_with_codes(70, 50)
    keep = table["time"] <= 119e-9
    with pytest.raises(MeasureError):
        calibration({name: column[keep] for name, column in table.items()}, dict(VALUES, after=110e-9, read=10e-9))


def test_nominal_run_reports_the_other_states(tmp_path, monkeypatch, capsys):
    values = dict(VALUES, samples=0, settle=10e-9, state2=130e-9, state1=150e-9, state0=170e-9)
    write_run(tmp_path, table_with_codes(70, 50), values, "rf")
    figures = run_main(monkeypatch, capsys, tmp_path)
    assert figures["state0_offset_i_mv"] == pytest.approx(0.4, abs=0.05)
    assert "test_error_mv" not in figures


def test_nominal_run_needs_its_state_times(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, table_with_codes(70, 50), dict(VALUES, samples=0), "rf")
    with pytest.raises(MeasureError, match="state2"):
        run_main(monkeypatch, capsys, tmp_path)


def test_test_mode_run_needs_its_record(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, table_with_codes(70, 50), dict(VALUES, samples=0), "rf")
    with pytest.raises(MeasureError, match="offset_test.txt"):
        run_main(monkeypatch, capsys, tmp_path, ["test"])


def test_test_mode_run_counts_a_code_at_its_end_as_done(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, table_with_codes(127, 3, offsets_after=(2e-3, -0.3e-3)), VALUES, "test")
    figures = run_main(monkeypatch, capsys, tmp_path, ["test"])
    assert figures["test_code_i"] == 127
    # I sits at the end of its range with the residual beyond it, so only Q counts
    assert figures["test_error_mv"] == pytest.approx(0.3, abs=0.05)
    assert "residual_mv" not in figures


def test_unknown_arguments_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_main(monkeypatch, capsys, tmp_path, ["rf"])
