"""Long records on the fitted model: two-tone intermodulation and image rejection across the IF band."""

import csv
import sys
from pathlib import Path

import numpy as np

from measure.conversion import image_rejection_db, path_gains
from measure.model import block_fit, run_model, simulation_inputs
from measure.waves import MeasureError, column, db, param, read_params, read_table, report, run_dir, tones

LO_POINTS = (2.40e9, 2.45e9, 2.50e9)
CENTRE = 2.45e9
FIELDS = ["record", "flo_ghz", "prf_dbm", "f1_mhz", "f2_mhz", "value_db"]


def read_runs(path, width):
    """Rows of numbers from a run list that a deck echoed, after its heading."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            if len(words) != width:
                raise ValueError(line)
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'") from None
    if not rows:
        raise MeasureError(f"{path}: no runs listed")
    return rows


def megahertz_name(freq):
    """The frequency as the decks write it into file names (20e6)."""
    return f"{round(freq / 1e6):d}e6"


def intermodulation(t, y, f1, f2, start):
    """Mean output amplitude of the two tones and the larger third-order product."""
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones at {f1:g} and {f2:g} Hz do not give two in-band products")
    phasors = np.abs(tones(t, y, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], start))
    return float(np.mean(phasors[:2])), float(np.max(phasors[2:]))


def intercept_dbm(prf_dbm, fundamental, product):
    """Input third-order intercept, per tone in available power, from one level below compression."""
    if product <= 0 or fundamental <= 0:
        raise MeasureError("no tone or no third-order product to compare")
    return prf_dbm + db(fundamental / product) / 2


def two_tone_records(folder):
    values = read_params(folder / "two_tone.par")
    settle = param(values, "settle")
    rows = []
    for prf, f1, f2 in read_runs(folder / "two_tone.runs", 3):
        table = read_table(folder / f"two_tone_{prf:g}_{megahertz_name(f1)}.txt")
        fundamental, product = intermodulation(column(table, "time"), column(table, "vi"), f1, f2, settle)
        rows.append({"record": "im3_dbc", "flo_ghz": CENTRE / 1e9, "prf_dbm": prf, "f1_mhz": f1 / 1e6,
                     "f2_mhz": f2 / 1e6, "value_db": db(product / fundamental)})
        rows.append({**rows[-1], "record": "iip3_dbm", "value_db": intercept_dbm(prf, fundamental, product)})
    return rows


def image_records(folder, flo):
    values = read_params(folder / "image.par")
    settle = param(values, "settle")
    rows = []
    for (offset,) in read_runs(folder / "image.offsets", 1):
        gains = {}
        for side, sign in (("upper", 1), ("lower", -1)):
            table = read_table(folder / f"image_{megahertz_name(offset)}_{sign}.txt")
            gains[side] = path_gains(table, flo + sign * offset, flo, offset, settle)
        rows.append({"record": "image_rejection_db", "flo_ghz": flo / 1e9, "prf_dbm": -40,
                     "f1_mhz": offset / 1e6, "f2_mhz": "", "value_db": image_rejection_db(gains["upper"],
                                                                                       gains["lower"])})
    return rows


def main():
    folder = run_dir()
    header, netlist = simulation_inputs()
    fits = {flo: block_fit(folder / f"fit_{flo / 1e9:.2f}", header, netlist, flo=flo) for flo in LO_POINTS}

    rows = two_tone_records(run_model(folder / "two_tone", header, fits[CENTRE], "model_two_tone.sp"))
    for flo, parameters in fits.items():
        rows += image_records(run_model(folder / f"image_{flo / 1e9:.2f}", header, parameters, "model_image.sp"),
                              flo)
    with open(folder / "sweeps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    centre = [r for r in rows if r["record"] == "iip3_dbm" and r["prf_dbm"] == -40 and r["f1_mhz"] == 20]
    if len(centre) != 1:
        raise MeasureError("no two-tone run at -40 dBm with the pair at 20 and 25 MHz")
    report("iip3_dbm", centre[0]["value_db"])
    report("iip3_band_min_dbm", min(r["value_db"] for r in rows if r["record"] == "iip3_dbm"
                                    and r["prf_dbm"] == -40))
    for flo in LO_POINTS:
        report("image_rejection_db", min(r["value_db"] for r in rows if r["record"] == "image_rejection_db"
                                         and r["flo_ghz"] == flo / 1e9))


def corner_rows(folder, corner):
    """The corner's records, or the reason that it has none."""
    path = Path(folder) / "spec" / "sweeps" / corner / "sweeps.csv"
    if path.is_file():
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if rows and set(FIELDS) <= set(rows[0]):
            return [{**row, "value_db": float(row["value_db"])} for row in rows], None
        return [], f"{path} has no records"
    log = path.parent / "command.log"
    lines = log.read_text().strip().splitlines() if log.is_file() else []
    return [], lines[-1] if lines else "the corner was not run"


def record_text(folder, corners):
    """doc/sweeps.rst from the records of make sweeps, failures included."""
    results = {corner: corner_rows(folder, corner) for corner in corners}
    ran = [corner for corner in corners if results[corner][0]]

    def pick(corner, record, **match):
        rows = [r for r in results[corner][0] if r["record"] == record
                and all(abs(float(r[key]) - value) < 1e-6 for key, value in match.items())]
        return f"{rows[0]['value_db']:.1f}" if len(rows) == 1 else "none"

    def table(title, lines):
        head = ["   * - " + title] + [f"     - {corner}" for corner in ran]
        return [".. list-table::", "   :header-rows: 1", ""] + head + lines + [""]

    def row(label, record, **match):
        return [f"   * - {label}"] + [f"     - {pick(corner, record, **match)}" for corner in ran]

    text = [".. Generated by make sweeps (python3 -m measure.sweeps record); edits are lost on the next run.", "",
            "Long sweeps on the model", "========================", "",
            "``make sweeps`` fits the channel's Verilog-A model at each corner from block runs (schematic blocks,",
            "extracted lo_quadrature) and runs the long records on the model alone. Every figure on this page",
            "comes from the model, fitted at 2.45 GHz for the two-tone records and at 2.40, 2.45 and 2.50 GHz for",
            "the image rejection. Tone levels are the available power of each tone from 50 ohm, and the gain",
            "state is 3.", ""]
    if ran:
        text += ["Two-tone intermodulation", "------------------------", "",
                 "Third-order product against each tone at the I output (dBc), the pair at LO + 20 and LO + 25 MHz.",
                 ""]
        lines = []
        for level in (-50, -45, -40, -35, -30, -25, -20, -15):
            lines += row(f"{level} dBm", "im3_dbc", prf_dbm=level, f1_mhz=20)
        text += table("Tone level", lines)
        text += ["Input third-order intercept per tone (dBm), from the run at -40 dBm, as the pair moves", ""]
        lines = []
        for f1 in (20, 100, 200, 300):
            lines += row(f"{f1} and {f1 + 5} MHz", "iip3_dbm", prf_dbm=-40, f1_mhz=f1)
        text += table("Pair", lines)
        text += ["Image rejection across the band", "-------------------------------", "",
                 "Image rejection (dB) with the tone at each offset from the LO, -40 dBm.", ""]
        lines = []
        for flo in (2.40, 2.45, 2.50):
            for offset in (10, 100, 200, 300, 380):
                lines += row(f"LO {flo:.2f} GHz, {offset} MHz", "image_rejection_db", flo_ghz=flo, f1_mhz=offset)
        text += table("LO and offset", lines)
    failed = [corner for corner in corners if not results[corner][0]]
    text += ["Failures", "--------", ""]
    if failed:
        text += [f"- {corner}: {results[corner][1]}" for corner in failed]
    else:
        text += ["Every corner ran and gave every record."]
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["record"]:
            if len(sys.argv) != 4:
                sys.exit("usage: python3 -m measure.sweeps record OUT_FOLDER CORNER,CORNER,...")
            print(record_text(sys.argv[2], sys.argv[3].split(",")), end="")
        else:
            main()
    except MeasureError as error:
        sys.exit(f"sweeps: {error}")
