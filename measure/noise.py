"""Noise figure estimate from the noise bench, and the balun bias injection of the review bench."""

import math
import os
import re
import sys

from measure.waves import MeasureError, column, db, param, read_params, read_table, report, run_dir, tone

BOLTZMANN = 1.380649e-23
SOURCE = "rrf"
SOURCE_OHM = 50
LOADS = ("rload_i", "rload_q")  # the termination of the next stage, not the channel
MIXERS = ("xdut.xmixi.", "xdut.xmixq.")
AFTER_SWITCHES = ("xmswitch", "xrload")
SIDEBANDS = ("lower", "upper")
HARMONICS = {"third": 3, "fifth": 5, "seventh": 7}


def db10(ratio):
    if not ratio > 0:
        raise MeasureError(f"cannot take dB of {ratio}")
    return 10 * math.log10(ratio)


# NOISE SUMMARY

def instance(vector):
    """Instance of an onoise vector: onoise.m.xdut.xbalun.xmcs.msky130_fd_pr__nfet_01v8 is xdut.xbalun.xmcs."""
    for prefix in ("onoise.m.", "onoise_r."):
        if vector.startswith(prefix):
            parts = vector[len(prefix):].split(".")[:-1]
            break
    else:
        if not vector.startswith("onoise_"):
            raise MeasureError(f"unknown noise vector {vector}")
        parts = [vector[len("onoise_"):]]
    while len(parts) > 1 and re.fullmatch(r"x\d+", parts[-1]):
        parts.pop()  # the kit's wrapper inside a resistor cell
    if not parts or not all(parts):
        raise MeasureError(f"no instance in noise vector {vector}")
    return ".".join(parts)


def device_powers(summary):
    """Output noise power (V^2/Hz) of every instance from one point of an ngspice noise summary.

    A device's total is the vector that also has a 1/f part beside it. The totals must add up to
    the output noise, so a vector missed or misread fails here."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in summary:
            raise MeasureError(f"the noise summary has no {name}")
    powers = {}
    for vector, value in summary.items():
        if vector + ".1overf" in summary or vector + "_1overf" in summary:
            device = instance(vector)
            powers[device] = powers.get(device, 0.0) + value ** 2
    if SOURCE not in powers:
        raise MeasureError(f"the noise summary has no source resistor {SOURCE}")
    total = summary["onoise_spectrum"] ** 2
    if not math.isclose(sum(powers.values()), total, rel_tol=1e-3):
        raise MeasureError(f"device noise adds up to {sum(powers.values()):.4g}, not the total {total:.4g}")
    return powers


def gain_squared(summary):
    """Power gain from the source EMF to the run's output, as .noise refers it."""
    if not summary["inoise_spectrum"] > 0:
        raise MeasureError("input-referred noise is not positive")
    return (summary["onoise_spectrum"] / summary["inoise_spectrum"]) ** 2


def beyond_balun(output, balun):
    """Each instance's noise at a later output, less what reaches it through the balun output.

    Both arguments are device powers at one frequency. The source resistor reaches the later
    output only through the balun, so its ratio is the power gain of that path."""
    path = output[SOURCE] / balun[SOURCE]
    return {device: max(power - path * balun.get(device, 0.0), 0.0) for device, power in output.items()}


def rf_side(device):
    """Mixer instance ahead of the switches, whose noise the LO chops."""
    for mixer in MIXERS:
        if device.startswith(mixer):
            return not device[len(mixer):].startswith(AFTER_SWITCHES)
    return False


# CASCADE ARITHMETIC

def friis(factors, gains):
    """Noise factor of a cascade from each stage's factor and the power gain of each stage before the last."""
    if not factors or len(factors) != len(gains) + 1:
        raise MeasureError(f"{len(factors)} stage factors need one gain fewer, got {len(gains)}")
    if min(factors) < 1 or min(gains, default=1) <= 0:
        raise MeasureError("a stage factor is below 1 or a gain is not positive")
    total = factors[0]
    product = 1.0
    for factor, gain in zip(factors[1:], gains):
        product *= gain
        total += (factor - 1) / product
    return total


def harmonic_weight(harmonic):
    """Conversion power through an odd harmonic of a square-wave LO against the fundamental."""
    if harmonic < 1 or harmonic % 2 == 0:
        raise MeasureError(f"a square wave has no harmonic {harmonic}")
    return 1 / harmonic ** 2


def white_folding():
    """Noise flat over every odd harmonic of a square-wave LO, against the fundamental alone."""
    return math.pi ** 2 / 8


def ssb_factor(dsb_factor):
    """The source counted in one sideband rather than both: half the reference noise."""
    if dsb_factor < 1:
        raise MeasureError(f"noise factor {dsb_factor} is below 1")
    return 2 * dsb_factor


def largest(contributions, count=3):
    """The count largest entries as (name, share of the whole), largest first."""
    if len(contributions) < count:
        raise MeasureError(f"{len(contributions)} contributors, fewer than {count}")
    if min(contributions.values()) < 0:
        raise MeasureError("a contribution is negative")
    whole = sum(contributions.values())
    if not whole > 0:
        raise MeasureError("no noise to share out")
    ranked = sorted(contributions.items(), key=lambda item: item[1], reverse=True)
    return [(name, value / whole) for name, value in ranked[:count]]


def add_into(target, values, scale=1.0):
    for name, value in values.items():
        target[name] = target.get(name, 0.0) + value * scale


# ESTIMATE

def balun_stage(runs, harmonics):
    """Noise of every instance on the balun output, referred to the source EMF (V^2/Hz), both sidebands.

    runs holds the device powers and gains at flo -/+ fbb ('lower', 'upper') and at the odd
    harmonics of flo (keyed by k). Only the harmonics listed are folded in."""
    gain = sum(runs[side]["gain"] for side in SIDEBANDS)
    referred = {}
    for side in SIDEBANDS:
        add_into(referred, runs[side]["powers"], 1 / gain)
    for k in harmonics:
        add_into(referred, runs[k]["powers"], 2 * harmonic_weight(k) / gain)
    source = sum(runs[side]["powers"][SOURCE] for side in SIDEBANDS) / gain
    return referred, source


def mixer_stage(balun, tail, output, output_balun, mixer_gain, folding):
    """Added noise of the mixers, VGAs and LO drivers referred to the balun output (V^2/Hz), both sidebands.

    The RF side of the mixer is read on the switch sources at flo -/+ fbb, where its noise is a
    current like the signal's, so it converts as the signal does at the fundamental and folding
    scales it up for the harmonics. The rest is read on the output at fbb and divided by the
    RF-mode power gain from the balun output to the output (mixer_gain), once for each sideband."""
    added = {}
    path = sum(tail[side]["powers"][SOURCE] / balun[side]["powers"][SOURCE] for side in SIDEBANDS)
    for side in SIDEBANDS:
        residual = beyond_balun(tail[side]["powers"], balun[side]["powers"])
        add_into(added, {d: p for d, p in residual.items() if rf_side(d)}, folding / path)
    residual = beyond_balun(output["powers"], output_balun["powers"])
    after = {d: p for d, p in residual.items() if not rf_side(d) and d not in LOADS and d != SOURCE}
    add_into(added, after, 1 / (2 * mixer_gain))
    return added


def estimate(runs, conversion_gain, temp_c, harmonics):
    """DSB noise factor, the balun's own factor and every instance's added noise at the input.

    runs: device powers and gains of each .noise run, keyed as the bench names its files.
    conversion_gain: RF-mode voltage gain from the source EMF to the output at flo + fbb.
    harmonics: odd LO harmonics folded in, none for the fundamental alone."""
    balun = {side: runs[f"balun_{side}"] for side in SIDEBANDS}
    balun.update({k: runs[f"balun_{name}"] for name, k in HARMONICS.items()})
    stage1, source = balun_stage(balun, harmonics)
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHM
    if not math.isclose(source, expected, rel_tol=0.01):
        raise MeasureError(f"source noise {source:.4g} V^2/Hz is not 4kTR = {expected:.4g}")

    mixer_gain = conversion_gain ** 2 / runs["balun_upper"]["gain"]
    folding = white_folding() if harmonics else 1.0
    stage2 = mixer_stage(balun, {side: runs[f"tail_{side}"] for side in SIDEBANDS},
                         runs["output_baseband"], runs["balun_baseband"], mixer_gain, folding)

    # Stage 2 is referred to its input against the same source density, so the balun's
    # voltage gain squared serves as its power gain in the Friis sum.
    balun_gain = sum(balun[side]["gain"] for side in SIDEBANDS) / 2
    balun_factor = sum(stage1.values()) / source
    factor = friis([balun_factor, 1 + sum(stage2.values()) / source], [balun_gain])

    added = dict(stage1)
    added[SOURCE] -= source
    add_into(added, stage2, 1 / balun_gain)
    if not math.isclose(1 + sum(added.values()) / source, factor, rel_tol=1e-9):
        raise MeasureError("the contributors do not add up to the cascade")
    return factor, balun_factor, added


def read_run(path, frequency):
    summary = read_params(path)
    if "frequency" not in summary:
        raise MeasureError(f"{path}: no frequency")
    if not math.isclose(summary["frequency"], frequency, rel_tol=1e-6):
        raise MeasureError(f"{path}: read at {summary['frequency']:g} Hz, not {frequency:g} Hz")
    return {"powers": device_powers(summary), "gain": gain_squared(summary)}


def corner_temperature():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return float(temp)


def noise_bench():
    folder = run_dir()
    values = read_params(folder / "noise.par")
    flo, fbb = param(values, "flo"), param(values, "fbb")
    frequencies = {"balun_lower": flo - fbb, "balun_upper": flo + fbb, "balun_baseband": fbb,
                   "tail_lower": flo - fbb, "tail_upper": flo + fbb, "output_baseband": fbb}
    frequencies.update({f"balun_{name}": k * flo for name, k in HARMONICS.items()})
    runs = {name: read_run(folder / f"{name}.txt", f) for name, f in frequencies.items()}

    table = read_table(folder / "noise_tran.txt")
    output = tone(column(table, "time"), column(table, "vi"), fbb, param(values, "settle"))
    conversion_gain = abs(output) / param(values, "emf")

    # The range runs from the LO fundamental alone to every odd harmonic of a square-wave LO, for which
    # the balun output's noise at 3, 5 and 7 flo is folded in at 1/k^2 and the mixer's RF side is taken
    # as white (pi^2/8). The source's own noise folded from the harmonics counts as added noise.
    temp = corner_temperature()
    upper, _, added = estimate(runs, conversion_gain, temp, HARMONICS.values())
    lower, balun_factor, _ = estimate(runs, conversion_gain, temp, ())
    report("nf_db", db10(upper))
    report("nf_low_db", db10(lower))
    report("nf_ssb_db", db10(ssb_factor(upper)))
    report("balun_nf_db", db10(balun_factor))
    report("conversion_gain_db", db(conversion_gain))
    shares = ", ".join(f"{name} {100 * share:.1f}%" for name, share in largest(added))
    print(f"largest contributors to the added noise (DSB, upper end): {shares}")


# BALUN BIAS INJECTION

def rejection_db(static_gain, switching_amplitude, injected_amplitude):
    """Static-LO gain from the injection to the output over the gain with the LO switching."""
    if not static_gain > 0 or not injected_amplitude > 0:
        raise MeasureError("the static gain and the injected amplitude must be positive")
    if not switching_amplitude > 0:
        raise MeasureError("no injected tone at the output with the LO switching")
    return db(static_gain * injected_amplitude / switching_amplitude)


def injection_bench():
    folder = run_dir()
    values = read_params(folder / "injection.par")
    finj, settle = param(values, "finj"), param(values, "settle")
    tones = []
    for phase in ("positive", "negative"):
        table = read_table(folder / f"injection_{phase}.txt")
        tones.append(tone(column(table, "time"), column(table, "vi"), finj, settle))

    # Half the difference of opposite injections keeps only what the injection itself drives.
    switching = abs(tones[0] - tones[1]) / 2
    report("rejection_db", rejection_db(param(values, "static_gain"), switching, param(values, "ainj")))


def main(arguments):
    benches = {"noise": noise_bench, "injection": injection_bench}
    name = arguments[0] if arguments else "noise"
    if name not in benches or len(arguments) > 1:
        raise MeasureError(f"usage: python3 -m measure.noise [{' | '.join(benches)}]")
    benches[name]()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"noise: {error}")
