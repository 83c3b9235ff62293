"""Output 1 dB compression point and the stage that compresses first."""

import math
import sys

import numpy as np

from measure.waves import MeasureError, column, db, param, read_params, read_table, report, run_dir, tone

LOAD_OHM = 100


def output_dbm(amplitude):
    """Power into the 100 ohm differential load for a differential peak amplitude."""
    return 10 * math.log10(amplitude ** 2 / 2 / LOAD_OHM / 1e-3)


def available_emf(prf_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (prf_dbm / 10))


def one_db_point(levels_dbm, gains_db, outputs_dbm):
    """Output power where the gain has fallen 1 dB below the gain at the lowest level."""
    order = np.argsort(levels_dbm)
    gains = np.asarray(gains_db, dtype=float)[order]
    outputs = np.asarray(outputs_dbm, dtype=float)[order]
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1)[0]
    if len(beyond) == 0:
        raise MeasureError(f"gain falls only {drop.max():.2f} dB over the levels run")
    k = beyond[0]
    fraction = (1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return outputs[k - 1] + fraction * (outputs[k] - outputs[k - 1])


def stage_drops(first, last):
    """Gain drop of each stage in dB between two levels, from stage amplitudes at each (dicts)."""
    chain = ["input", "balun", "mixer", "vga"]
    drops = {}
    for before, stage in zip(chain, chain[1:]):
        drops[stage] = db(first[stage] / first[before]) - db(last[stage] / last[before])
    return drops


def main():
    folder = run_dir()
    values = read_params(folder / "compression.par")
    flo, fif, settle = (param(values, name) for name in ("flo", "fif", "settle"))
    levels = np.sort(column(read_table(folder / "compression.levels"), "prf_dbm"))
    if len(levels) < 3:
        raise MeasureError("fewer than three input levels were run")
    amplitudes = []
    for level in levels:
        table = read_table(folder / f"compression_{level:g}.txt")
        t = column(table, "time")
        amplitudes.append({
            "input": available_emf(level) / 2,
            "balun": abs(tone(t, column(table, "vbal"), flo + fif, settle)),
            "mixer": abs(tone(t, column(table, "vmix"), fif, settle)),
            "vga": abs(tone(t, column(table, "vi"), fif, settle)),
            "q": abs(tone(t, column(table, "vq"), fif, settle)),
        })
    for path in ("vga", "q"):
        gains = [db(a[path] / a["input"]) for a in amplitudes]
        report("op1db_dbm", one_db_point(levels, gains, [output_dbm(a[path]) for a in amplitudes]))

    gains = [db(a["vga"] / a["input"]) for a in amplitudes]
    k = int(np.nonzero(gains[0] - np.asarray(gains) >= 1)[0][0])
    drops = stage_drops(amplitudes[0], amplitudes[k])
    first = max(drops, key=drops.get)
    listed = ", ".join(f"{stage} {drop:.2f} dB" for stage, drop in drops.items())
    print(f"gain drop by stage at {levels[k]:g} dBm in: {listed}; first to compress: {first}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"compression: {error}")
