"""Offsets before and after the DC-offset calibration, its codes, and the offsets at the other gain states."""

import sys

import numpy as np

from measure.waves import MeasureError, column, param, read_params, read_table, report, run_dir

PATHS = ("i", "q")
BITS = 7
FULL_SCALE = 2 ** BITS - 1
LOGIC_MARGIN = 0.1  # of the supply: a trim bit nearer mid-rail than this is undefined


def window_mean(t, y, start, length):
    """Mean of y over [start, start + length)."""
    keep = (t >= start - 1e-15) & (t < start + length - 1e-15)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"too few samples in {start:g} s to {start + length:g} s")
    return float(np.mean(y[keep]))


def code_at(table, path, time, supply):
    """Trim code of one path from its bit columns (t{path}6 is the MSB) at the given time."""
    t = column(table, "time")
    # A mismatch sample's run stops at the end of its last read, where the sum of the deck's times can
    # exceed the record's last time by a rounding error; 1 fs is far below any time step, and np.interp
    # reads such a time as the record's last sample.
    if not t[0] - 1e-15 <= time <= t[-1] + 1e-15:
        raise MeasureError(f"no sample at {time:g} s")
    code = 0
    for bit in range(BITS - 1, -1, -1):
        level = float(np.interp(time, t, column(table, f"t{path}{bit}")))
        if LOGIC_MARGIN * supply < level < (1 - LOGIC_MARGIN) * supply:
            raise MeasureError(f"trim bit {path}{bit} sits at {level:.3f} V, between the logic levels")
        code = 2 * code + (level > supply / 2)
    return code


def calibration_error(residual, code):
    """What a calibration left uncorrected. A higher code moves the output negative, so a code at the end
    of its range with the residual beyond that end has done all it can, and leaves no error."""
    if not 0 <= code <= FULL_SCALE:
        raise MeasureError(f"code {code} is outside 0 to {FULL_SCALE}")
    if (code == FULL_SCALE and residual > 0) or (code == 0 and residual < 0):
        return 0.0
    return abs(residual)


def calibration(table, values):
    """Offsets before and after (V), and codes, of each path, from one calibration transient."""
    t = column(table, "time")
    before, after, read = (param(values, name) for name in ("before", "after", "read"))
    if not before + read <= after:
        raise MeasureError("the read after calibration starts before the read before it ends")
    result = {}
    for path in PATHS:
        y = column(table, "v" + path)
        result[path] = {
            "before": window_mean(t, y, before, read),
            "after": window_mean(t, y, after, read),
            "code": code_at(table, path, after + read, param(values, "supply")),
        }
    return result


def report_paths(result, before, after, code):
    for path in PATHS:
        report(f"{before}_{path}_mv", 1e3 * result[path]["before"])
        report(f"{after}_{path}_mv", 1e3 * result[path]["after"])
        report(f"{code}_{path}", result[path]["code"], "d")


def rf_mode(folder):
    rf_table = read_table(folder / "offset_rf.txt")
    rf_values = read_params(folder / "offset_rf.par")
    rf = calibration(rf_table, rf_values)
    report_paths(rf, "offset_before", "residual", "code")
    report("residual_mv", 1e3 * max(abs(rf[path]["after"]) for path in PATHS))

    # a mismatch sample runs the calibration alone
    if param(rf_values, "samples") != 0:
        return
    t = column(rf_table, "time")
    for state in (2, 1, 0):
        start = param(rf_values, f"state{state}") + param(rf_values, "settle")
        for path in PATHS:
            offset = window_mean(t, column(rf_table, "v" + path), start, param(rf_values, "read"))
            report(f"state{state}_offset_{path}_mv", 1e3 * offset)


def test_mode(folder):
    test = calibration(read_table(folder / "offset_test.txt"), read_params(folder / "offset_test.par"))
    report_paths(test, "test_before", "test_residual", "test_code")
    report("test_error_mv", 1e3 * max(calibration_error(test[path]["after"], test[path]["code"]) for path in PATHS))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    modes = {(): rf_mode, ("test",): test_mode}
    if tuple(arguments) not in modes:
        raise MeasureError(f"unknown arguments {' '.join(arguments)}")
    modes[tuple(arguments)](run_dir())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset_calibration: {error}")
