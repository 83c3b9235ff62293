"""Synthetic noise bench output with a hand-worked answer, written as the noise bench writes it."""

import math

import numpy as np

from measure.noise import BOLTZMANN
from tests.cases.signals import times, write_params, write_table

SOURCE = 4 * BOLTZMANN * 300.15 * 50
FLO = 2.45e9
FBB = 20e6
CONVERSION_GAIN = 20.0

# Powers are in units of the source's own density. Referred to the input (DSB), the balun's CS device
# adds 1, so the balun alone gives 2, and the RF pair adds 0.01 through the balun output. At the
# fundamental alone the RF pair adds 1.6 per sideband over a tail path gain of 2 and a balun gain of 4
# (0.2), the mixer load 40 over twice the mixer's gain of 100 and the balun's 4 (0.05), the VGA input
# device 20 (0.025) and the VGA load 8 (0.01). The upper end adds the source folded from 3, 5 and 7 flo
# (0.1 each) and scales the RF pair by pi^2/8.
LOWER_END = 2 + 0.01 + 0.2 + 0.05 + 0.025 + 0.01
UPPER_END = 2 + 0.01 + 0.3 + 0.2 * math.pi ** 2 / 8 + 0.05 + 0.025 + 0.01

BALUN = "xdut.xbalun.xmcs"
RF_PAIR = "xdut.xmixi.xmrf_p"
MIXER_LOAD = "xdut.xmixi.xrload_p"
VGA = "xdut.xvgai.xmina"
VGA_LOAD = "xdut.xvgai.xrdp1"


def vectors(instance, power):
    """ngspice summary vectors of one instance with the given output power (V^2/Hz)."""
    density = math.sqrt(power)
    if instance.startswith("xdut.") and instance.split(".")[-1].startswith("xm"):
        device = f"onoise.m.{instance}.msky130_fd_pr__nfet_01v8"
        return {device: density, device + ".1overf": density * 0.6, device + ".id": density * 0.8}
    if instance.startswith("xdut."):
        body = math.sqrt(0.75 * power)
        head = math.sqrt(0.25 * power)
        wrapper = ".x0" if instance == VGA_LOAD else ""
        names = {}
        for part, value in (("rbody", body), ("rhead", head)):
            name = f"onoise_r.{instance}{wrapper}.{part}"
            names.update({name: value, name + "_1overf": 0.0, name + "_thermal": value})
        return names
    return {f"onoise_{instance}": density, f"onoise_{instance}_1overf": 0.0, f"onoise_{instance}_thermal": density}


def summary(frequency, gain, powers):
    """One point of an ngspice noise summary: powers in source units, gain from the EMF as power."""
    values = {"frequency": frequency}
    for instance, power in powers.items():
        values.update(vectors(instance, power * SOURCE))
    total = sum(powers.values()) * SOURCE
    values["onoise_spectrum"] = math.sqrt(total)
    values["inoise_spectrum"] = math.sqrt(total / gain)
    return values


def runs():
    """File stem, frequency, gain and powers of every .noise run of the bench."""
    balun = {"rrf": 4.0, BALUN: 4.0, RF_PAIR: 0.04}
    tail = {"rrf": 8.0, BALUN: 8.0, RF_PAIR: 2 * 0.04 + 1.6, MIXER_LOAD: 5.0}
    output = {"rrf": 400.0, BALUN: 1000.0, RF_PAIR: 50.0, MIXER_LOAD: 40.0, VGA: 20.0, VGA_LOAD: 8.0,
              "rload_i": 1000.0}
    cases = {
        "balun_lower": (FLO - FBB, 4.0, balun),
        "balun_upper": (FLO + FBB, 4.0, balun),
        "balun_baseband": (FBB, 4.0, {"rrf": 4.0, BALUN: 10.0}),
        "tail_lower": (FLO - FBB, 8.0, tail),
        "tail_upper": (FLO + FBB, 8.0, tail),
        "output_baseband": (FBB, 400.0, output),
    }
    for name, k in (("third", 3), ("fifth", 5), ("seventh", 7)):
        cases[f"balun_{name}"] = (k * FLO, 1.0, {"rrf": 0.4 * k ** 2, BALUN: 0.0})
    return cases


def write_bench(folder, skip=None):
    """Every file the noise bench leaves in its run folder, less the one named in skip."""
    for name, (frequency, gain, powers) in runs().items():
        if name != skip:
            write_params(folder / f"{name}.txt", summary(frequency, gain, powers))
    t = times(160e-9)
    write_table(folder / "noise_tran.txt",
                {"time": t, "vi": 1.2 + CONVERSION_GAIN * 6e-3 * np.cos(2 * np.pi * FBB * t + 0.3)})
    write_params(folder / "noise.par", {"flo": FLO, "fbb": FBB, "emf": 6e-3, "settle": 60e-9})
