"""Fit of the channel's Verilog-A model from block runs at one corner, and the model's own figures."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from measure.bandwidth import (corner_frequency, low_frequency_level, pin_amplitudes, read_tone_plan,
                               sideband_responses)
from measure.compression import available_emf, one_db_point, output_dbm
from measure.conversion import figures as conversion_figures
from measure.waves import MeasureError, column, db, param, read_params, read_table, report, run_dir, tone, tones

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "downconverter_model.osdi"
BENCHES = ROOT / "benches"
CHANNEL_INCLUDE = ".include $ROOT/spice/downconverter.spice"
LO_PARAM = ".param flo=2.45e9"
LOAD_OHM = 100
SOURCE_OHM = 50
COMPRESSION_SPAN = 3.0  # dB of DC-transfer compression that the tanh fit covers


# NGSPICE RUNS

def deck_text(deck, header, netlist=None, model=False, flo=None):
    """A bench deck made runnable here: kit header and cells after the title, the model in place of the
    channel, and the LO frequency changed where flo is given."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    if model:
        if body.count(CHANNEL_INCLUDE) != 1:
            raise MeasureError(f"{deck}: the channel is not included exactly once")
        body = body.replace(CHANNEL_INCLUDE, ".include model_channel.spice")
    if flo is not None:
        if body.count(LO_PARAM) != 1:
            raise MeasureError(f"{deck}: no single '{LO_PARAM}' to change")
        body = body.replace(LO_PARAM, f".param flo={flo:.6g}")
    body = body.replace("$ROOT", str(ROOT))
    includes = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    return "\n".join([lines[0], *includes, body]) + "\n"


def simulate(folder, deck, text, osdi=False, log="run.log"):
    """Runs one deck in batch mode in its own folder, with signoff's own settings; any error fails the fit.
    The kit's model checks stay off, as signoff has them, because some bins of the cells' hvt pfet stop
    a transient at the ss corners."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (["set ngbehavior=hsa", "set num_threads=1", "set norefvalue", "set ng_nomodcheck", "set numdgt=10"]
            + ([f"osdi {OSDI}"] if osdi else []))
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    name = Path(deck).name
    (folder / name).write_text(text)
    # the fixtures include each other through $ROOT, which ngspice reads from the environment
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(ROOT)})
    (folder / log).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{folder / name}: ngspice failed ({errors[:1] or result.returncode})")


# FIT

def front_response(table, values, plan):
    """Mixer-output phasors of I and Q over the tone at RF_IN, for each tone of the plan."""
    settle = param(values, "settle")
    t = column(table, "time")
    pins = pin_amplitudes(t, column(table, "vrf"), param(values, "flo"), plan, settle)
    baseband = plan["upper"] + plan["lower"]
    i_phasors = tones(t, column(table, "vmi"), baseband, settle) / pins
    q_phasors = tones(t, column(table, "vmq"), baseband, settle) / pins
    return i_phasors, q_phasors, pins


def quadrature_errors(i_upper, q_upper, i_lower, q_lower):
    """LO phase error (Q lag beyond 90 degrees) and Q over I gain in dB, each the mean of both sidebands.

    With the LO error phi, an IF above the LO gives Q/I at -(90 + phi) and one below at +(90 + phi), so a
    baseband delay between I and Q, which enters both with the same sign, cancels in the mean."""
    upper = np.angle(q_upper / i_upper, deg=True)
    lower = np.angle(q_lower / i_lower, deg=True)
    phase_upper = (-upper - 90 + 180) % 360 - 180
    phase_lower = (lower - 90 + 180) % 360 - 180
    imbalance = (db(abs(q_upper / i_upper)) + db(abs(q_lower / i_lower))) / 2
    return (phase_upper + phase_lower) / 2, imbalance


def vga_gain(table, freqs):
    """Complex VGA gain at each of the given frequencies, from an AC table on the same grid."""
    grid = column(table, "frequency")
    gain = column(table, "gain_re") + 1j * column(table, "gain_im")
    picked = []
    for f in freqs:
        k = int(np.argmin(np.abs(grid - f)))
        if abs(grid[k] - f) > 1e-6 * f:
            raise MeasureError(f"the VGA run has no point at {f / 1e6:g} MHz")
        picked.append(gain[k])
    return np.array(picked)


def tanh_limit(vin, vout, span_db=COMPRESSION_SPAN):
    """Small-signal gain and limit of vout = limit * tanh(gain * vin / limit), fitted to the odd part of a
    symmetric DC transfer up to span_db of compression."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if len(vin) < 9 or not np.allclose(vin, -vin[::-1], atol=1e-6 * np.ptp(vin)):
        raise MeasureError("the DC transfer is not swept symmetrically about zero")
    odd = (vout - vout[::-1]) / 2
    positive = vin > 1e-6 * np.ptp(vin)
    x, y = vin[positive], odd[positive]
    slope = y[0] / x[0]
    if slope <= 0:
        raise MeasureError("the DC transfer does not rise through zero")
    compression = db(slope) - 20 * np.log10(np.maximum(y / x, 1e-12))
    inside = compression <= span_db
    if not np.all(inside[:np.count_nonzero(inside)]) or np.count_nonzero(inside) < 4:
        raise MeasureError("the DC transfer does not compress smoothly")
    if compression[inside][-1] < 1:
        raise MeasureError(f"the DC transfer compresses only {compression.max():.2f} dB over the sweep")
    (gain, limit), _ = curve_fit(lambda v, g, a: a * np.tanh(g * v / a), x[inside], y[inside],
                                 p0=(slope, y[inside][-1]))
    return float(gain), float(abs(limit))


def fit(front, front_values, plan, vga_ac, vga_values, vga_dc):
    """Model parameters from the front-end run and the VGA runs of one corner."""
    i_phasors, q_phasors, pins = front_response(front, front_values, plan)
    count = len(plan["upper"])
    phase_error, imbalance = quadrature_errors(i_phasors[0], q_phasors[0], i_phasors[count], q_phasors[count])

    # channel response, I path: front end times the VGA alone at each baseband tone
    vga3 = np.abs(vga_gain(vga_ac[3], plan["upper"] + plan["lower"]))
    response = np.abs(i_phasors) * vga3
    corners = []
    levels = []
    for side, part in (("upper", slice(0, count)), ("lower", slice(count, None))):
        corners.append(corner_frequency(plan[side], response[part]))
        levels.append(low_frequency_level(plan[side], response[part]))

    # open-circuit gain and output resistance, from the VGA at 20 MHz
    loaded = abs(vga_gain(vga_ac[3], [20e6])[0])
    open_ratio = param(vga_values, "open") / loaded
    if open_ratio <= 1:
        raise MeasureError("the VGA's open-circuit gain is not above its loaded gain")
    gain3 = db(float(np.mean(levels)) * open_ratio) + imbalance / 2
    gains = {code: gain3 + db(abs(vga_gain(vga_ac[code], [20e6])[0]) / loaded) for code in range(4)}

    _, limit = tanh_limit(column(vga_dc, "vin"), column(vga_dc, "vout"))
    ratio = pins[0] / param(front_values, "emf")
    if not 0 < ratio < 1:
        raise MeasureError("the tone at RF_IN is not a fraction of the source EMF")
    return {
        "rin": SOURCE_OHM * ratio / (1 - ratio),
        "flo": param(front_values, "flo"),
        "phase_error_deg": float(phase_error),
        "imbalance_db": float(imbalance),
        **{f"gain{code}_db": float(gains[code]) for code in range(4)},
        "fpole": float(np.mean(corners)),
        "vsat": limit * open_ratio,
        "rout": LOAD_OHM * (open_ratio - 1),
        "vcm": param(vga_values, "vcm_out"),
    }


def model_card(parameters, corner):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return (f"* Generated by measure.model (the model bench) from block runs at corner {corner}.\n"
            ".subckt channel RF_IN LO_P LO_N IBIAS TEST CODE1 CODE0 TRIM_I6 TRIM_I5 TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0 TRIM_Q6 TRIM_Q5 TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0 CLK RESET_N COMP_I COMP_Q\n"
            "+ I_P I_N Q_P Q_N VDD VSS\n"
            "Nchannel RF_IN I_P I_N Q_P Q_N channel_model\n"
            "* IBIAS held near its diode voltage, comparator decisions held low\n"
            "Ribias IBIAS VSS 7k\n"
            "Rcomp_i COMP_I VSS 1meg\n"
            "Rcomp_q COMP_Q VSS 1meg\n"
            f".model channel_model downconverter_model {values}\n"
            ".ends channel\n")


# MODEL FIGURES

def conversion_gains(folder):
    runs = {side: read_table(folder / f"conversion_{side}.txt") for side in ("upper", "lower")}
    return conversion_figures(runs, read_params(folder / "conversion.par"))


def bandwidths(folder):
    table = read_table(folder / "bandwidth.txt")
    plan = read_tone_plan(folder / "bandwidth.tones")
    values = read_params(folder / "bandwidth.par")
    responses = sideband_responses(column(table, "time"), column(table, "vi"), column(table, "vq"), plan,
                                   param(values, "settle"))
    return [corner_frequency(plan[side], responses[side]) / 1e6 for side in ("upper", "lower")]


def compression_points(folder):
    values = read_params(folder / "compression.par")
    fif, settle = param(values, "fif"), param(values, "settle")
    levels = np.sort(column(read_table(folder / "compression.levels"), "prf_dbm"))
    points = []
    for path in ("vi", "vq"):
        amplitudes = []
        for level in levels:
            table = read_table(folder / f"compression_{level:g}.txt")
            amplitudes.append(abs(tone(column(table, "time"), column(table, path), fif, settle)))
        gains = [db(a / (available_emf(level) / 2)) for a, level in zip(amplitudes, levels)]
        points.append(one_db_point(levels, gains, [output_dbm(a) for a in amplitudes]))
    return points


def simulation_inputs():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no compiled model (make model)")
    return header, netlist


def block_fit(folder, header, netlist, flo=None):
    """Front-end and VGA runs in their own folders under folder, and the parameters fitted from them."""
    front_dir = folder / "front"
    simulate(front_dir, "model_front.sp", deck_text(BENCHES / "model_front.sp", header, netlist, flo=flo))
    front = read_table(front_dir / "front.txt")
    front_values = read_params(front_dir / "front.par")
    window = column(front, "time") >= param(front_values, "settle")
    vga_dir = folder / "vga"
    vga_dir.mkdir(parents=True, exist_ok=True)
    (vga_dir / "vga_input.inc").write_text(f".param vcm_in={np.mean(column(front, 'cm')[window]):.6g}\n")
    simulate(vga_dir, "model_vga.sp", deck_text(BENCHES / "model_vga.sp", header, netlist))
    return fit(front, front_values, read_tone_plan(front_dir / "front.tones"),
               {code: read_table(vga_dir / f"vga_ac_{code}.txt") for code in range(4)},
               read_params(vga_dir / "vga.par"), read_table(vga_dir / "vga_dc.txt"))


def run_model(folder, header, parameters, deck):
    """One bench deck with the fitted model in place of the channel, at the model's LO frequency."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_channel.spice").write_text(model_card(parameters, os.environ.get("SIGNOFF_CORNER", "")))
    simulate(folder, Path(deck).name,
             deck_text(BENCHES / deck, header, model=True, flo=parameters["flo"]), osdi=True)
    return folder


def main():
    folder = run_dir()
    header, netlist = simulation_inputs()
    parameters = block_fit(folder, header, netlist)

    # TRANSISTOR REFERENCE, AS THE CONVERSION BENCH RUNS IT
    reference_dir = folder / "transistors"
    simulate(reference_dir, "conversion.sp", deck_text(BENCHES / "conversion.sp", header, netlist))
    reference = conversion_gains(reference_dir)

    # MODEL RUNS
    model = conversion_gains(run_model(folder / "model" / "conversion", header, parameters, "conversion.sp"))
    report("gain_error_db", abs(model["gain_db"] - reference["gain_db"]))
    report("gain_db", model["gain_db"])
    report("transistor_gain_db", reference["gain_db"])
    for value in bandwidths(run_model(folder / "model" / "bandwidth", header, parameters, "bandwidth.sp")):
        report("bw_mhz", value)
    report("image_rejection_db", model["image_rejection_db"])
    compression = run_model(folder / "model" / "compression", header, parameters, "model_compression.sp")
    for value in compression_points(compression):
        report("op1db_dbm", value)
    for name, value in parameters.items():
        report(f"fit_{name}", value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
