"""I/Q phase error at the mixer switch gates."""

import math
import sys

import numpy as np

from measure.waves import MeasureError, column, read_table, report, run_dir, tones, window

TABLE = "quadrature.txt"
HARMONICS = 7
GATES = ("gate_ip", "gate_in", "gate_qp", "gate_qn")


def lo_frequency(table):
    ghz = column(table, "lo_ghz")
    if np.ptp(ghz) > 1e-9 * abs(ghz.mean()) or ghz.mean() <= 0:
        raise MeasureError("lo_ghz is not one positive constant")
    return ghz.mean() * 1e9


def quadrature_phase_deg(t, gate_i, gate_q, freq):
    """Phase of the Q fundamental against the I fundamental, in (-180, 180]."""
    # Fit the harmonics too, because the gates are nearly square and the sample
    # window is not an exact number of periods.
    freqs = [k * freq for k in range(1, HARMONICS + 1)]
    phasor_i = tones(t, gate_i, freqs)[0]
    phasor_q = tones(t, gate_q, freqs)[0]
    if abs(phasor_i) == 0 or abs(phasor_q) == 0:
        raise MeasureError("no fundamental on one of the gates")
    return math.degrees(np.angle(phasor_q / phasor_i))


def phase_error_deg(phase_deg):
    """Distance from Q leading I by exactly 90 degrees."""
    return abs((phase_deg - 90 + 180) % 360 - 180)


def duty_cycle(t, y, threshold, period):
    """Share of the whole periods ending at the last sample that y spends above threshold."""
    t = np.asarray(t, dtype=float)
    first = window(t, None, period)
    tw, above = t[first:], np.asarray(y, dtype=float)[first:] - threshold
    if np.all(above > 0) or np.all(above <= 0):
        raise MeasureError(f"the gate never crosses {threshold:g} V")
    # exact for the piecewise-linear record: each step counts the part of it above threshold
    start, stop = above[:-1], above[1:]
    step = np.diff(tw)
    share = (start + stop > 0).astype(float)
    crossing = start * stop < 0
    share[crossing] = np.maximum(start, stop)[crossing] / np.abs(stop - start)[crossing]
    return float(np.sum(step * share) / (tw[-1] - tw[0]))


def measure(path):
    table = read_table(path)
    t = column(table, "time")
    freq = lo_frequency(table)
    phase = quadrature_phase_deg(t, column(table, "gate_i"), column(table, "gate_q"), freq)
    return phase_error_deg(phase)


def duty_cycles(path):
    """Duty cycle of each switch gate against half the supply, in percent."""
    table = read_table(path)
    t = column(table, "time")
    period = 1 / lo_frequency(table)
    half = column(table, "supply").mean() / 2
    return {name: 100 * duty_cycle(t, column(table, name), half, period) for name in GATES}


def main():
    try:
        report("phase_error_deg", measure(run_dir() / TABLE), ".4f")
        for name, duty in duty_cycles(run_dir() / TABLE).items():
            report(f"duty_{name[5:]}_pct", duty, ".2f")
    except MeasureError as error:
        print(f"quadrature: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
