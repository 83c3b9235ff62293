"""Conversion gain, image rejection and supply power from the conversion bench."""

import sys

import numpy as np

from measure.waves import (MeasureError, column, db, param, read_params, read_table, report, rf_amplitude,
                           run_dir, tone)

CAP_DB = 99.0
FLOOR = 1e-6  # a pin tone (V) or a wanted gain this small means the run has no signal


def sidebands(i_phasor, q_phasor):
    """Positive- and negative-frequency parts of I + jQ for one baseband tone."""
    positive = (i_phasor + 1j * q_phasor) / 2
    negative = (np.conj(i_phasor) + 1j * np.conj(q_phasor)) / 2
    return positive, negative


def rejection_ratio_db(wanted, image):
    if max(abs(wanted), abs(image)) < FLOOR:
        raise MeasureError("no output in either sideband")
    if abs(image) == 0:
        return CAP_DB
    if abs(wanted) == 0:
        return -CAP_DB
    return float(np.clip(db(abs(wanted) / abs(image)), -CAP_DB, CAP_DB))


def image_rejection_db(upper, lower):
    """Worse sideband's rejection from the (I, Q) gains with the IF above and below the LO.

    I + jQ turns positive for an IF above the LO, so the positive sideband wants the upper run
    and the negative sideband the lower one."""
    upper_positive, upper_negative = sidebands(*upper)
    lower_positive, lower_negative = sidebands(*lower)
    return min(rejection_ratio_db(upper_positive, lower_positive),
               rejection_ratio_db(lower_negative, upper_negative))


def path_gains(table, frf, flo, fif, start):
    """I and Q phasors over the tone's amplitude at RF_IN."""
    t = column(table, "time")
    pin = rf_amplitude(t, column(table, "vrf"), frf, flo, start)
    if pin < FLOOR:
        raise MeasureError("no tone at RF_IN")
    return tuple(tone(t, column(table, name), fif, start) / pin for name in ("vi", "vq"))


def figures(runs, values):
    flo = param(values, "flo")
    fif = param(values, "fif")
    start = param(values, "settle")
    gains = {}
    for side, sign in (("upper", 1), ("lower", -1)):
        if side not in runs:
            raise MeasureError(f"no record of the {side} run")
        gains[side] = path_gains(runs[side], flo + sign * fif, flo, fif, start)

    # power taken from the upper run
    upper = runs["upper"]
    window = column(upper, "time") >= start
    return {
        "gain_db": db(min(abs(g) for pair in gains.values() for g in pair)),
        "image_rejection_db": image_rejection_db(gains["upper"], gains["lower"]),
        "power_mw": 1e3 * float(np.mean(column(upper, "pdd")[window])),
    }


def main():
    folder = run_dir()
    runs = {side: read_table(folder / f"conversion_{side}.txt") for side in ("upper", "lower")}
    result = figures(runs, read_params(folder / "conversion.par"))
    for name, value in result.items():
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
