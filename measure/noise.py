"""Noise figure estimate from the .noise run."""

import math
import os
import sys

from measure.waves import MeasureError, column, read_table, report, run_dir

BOLTZMANN = 1.380649e-23


def noise_figure_db(input_noise, source_ohm, temp_c):
    """Input-referred noise density (V/sqrt(Hz) at the source EMF) against the source resistor's own."""
    source = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohm
    if input_noise ** 2 < source:
        raise MeasureError("input-referred noise is below the source's own")
    return 10 * math.log10(input_noise ** 2 / source)


def main():
    table = read_table(run_dir() / "noise.txt")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    report("nf_db", noise_figure_db(column(table, "inoise")[0], column(table, "source_ohm")[0], float(temp)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
