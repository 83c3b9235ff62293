"""Baseband -3 dB bandwidth of each sideband from the multi-tone bandwidth bench."""

import sys
from pathlib import Path

import numpy as np

from measure.conversion import sidebands
from measure.waves import MeasureError, column, param, read_params, read_table, report, run_dir, tones


def read_tone_plan(path):
    """Baseband offsets in Hz of the tones above ('upper') and below ('lower') the LO."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    plan = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            plan[words[0]] = [1e6 * float(w) for w in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'") from None
    for side in ("upper", "lower"):
        if len(plan.get(side, [])) < 2:
            raise MeasureError(f"{path}: fewer than two {side} tones")
    everything = plan["upper"] + plan["lower"]
    if len(set(everything)) != len(everything):
        raise MeasureError(f"{path}: the sidebands share a baseband frequency")
    return plan


def low_frequency_level(freqs, magnitudes):
    """Magnitude at 0 Hz, extrapolating 1/|H|^2 linearly in f^2 from the two lowest tones."""
    (f0, f1), (m0, m1) = freqs[:2], magnitudes[:2]
    inverse0, inverse1 = 1 / m0 ** 2, 1 / m1 ** 2
    at_zero = inverse0 - f0 ** 2 * (inverse1 - inverse0) / (f1 ** 2 - f0 ** 2)
    if at_zero <= 0:
        raise MeasureError("the response rises too steeply at the lowest tones")
    return 1 / np.sqrt(at_zero)


def corner_frequency(freqs, magnitudes):
    """First -3 dB crossing relative to the 0 Hz level, by interpolation in dB between tones."""
    order = np.argsort(freqs)
    freqs = np.asarray(freqs, dtype=float)[order]
    magnitudes = np.asarray(magnitudes, dtype=float)[order]
    level = 20 * np.log10(magnitudes / low_frequency_level(freqs, magnitudes))
    below = np.nonzero(level <= -3)[0]
    if len(below) == 0:
        raise MeasureError(f"no -3 dB point up to {freqs[-1] / 1e6:g} MHz")
    k = below[0]
    if k == 0:
        raise MeasureError("the lowest tone is already 3 dB down")
    fraction = (-3 - level[k - 1]) / (level[k] - level[k - 1])
    return freqs[k - 1] + fraction * (freqs[k] - freqs[k - 1])


def pin_amplitudes(t, vrf, flo, plan, start):
    """Amplitude at RF_IN of each tone of the plan, upper tones first, fitted with the LO leakage."""
    rf = [flo + f for f in plan["upper"]] + [flo - f for f in plan["lower"]]
    pins = np.abs(tones(t, vrf, rf + [flo, 2 * flo, 4 * flo], start)[:len(rf)])
    if np.min(pins) < 1e-7:
        raise MeasureError("a tone is missing at RF_IN")
    return pins


def sideband_responses(t, vi, vq, plan, start):
    upper, lower = plan["upper"], plan["lower"]
    i_phasors = tones(t, vi, upper + lower, start)
    q_phasors = tones(t, vq, upper + lower, start)
    wanted = {}
    for side, first in (("upper", 0), ("lower", len(upper))):
        pick = 0 if side == "upper" else 1
        wanted[side] = [
            abs(sidebands(i_phasors[k], q_phasors[k])[pick]) for k in range(first, first + len(plan[side]))
        ]
    return wanted


def pin_gains(t, vrf, vi, vq, flo, plan, start):
    """Each sideband's output over the amplitude of its tone at RF_IN, so the input match drops out."""
    pins = pin_amplitudes(t, vrf, flo, plan, start)
    responses = sideband_responses(t, vi, vq, plan, start)
    count = len(plan["upper"])
    return {
        "upper": np.asarray(responses["upper"]) / pins[:count],
        "lower": np.asarray(responses["lower"]) / pins[count:],
    }


def main():
    folder = run_dir()
    table = read_table(folder / "bandwidth.txt")
    values = read_params(folder / "bandwidth.par")
    plan = read_tone_plan(folder / "bandwidth.tones")
    gains = pin_gains(column(table, "time"), column(table, "vrf"), column(table, "vi"), column(table, "vq"),
                      param(values, "flo"), plan, param(values, "settle"))
    for side in ("upper", "lower"):
        report("bw_mhz", corner_frequency(plan[side], gains[side]) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bandwidth: {error}")
