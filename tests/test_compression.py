import numpy as np
import pytest

from measure.compression import one_db_point, output_dbm, stage_drops
from measure.waves import MeasureError


def test_output_power_of_known_amplitude():
    assert output_dbm(0.1414) == pytest.approx(-10.0, abs=0.01)
    assert output_dbm(0.2) == pytest.approx(-6.99, abs=0.01)


def compressing(levels, knee_dbm):
    """A gain of 26 dB that falls by (level - knee) / 3 dB above the knee."""
    levels = np.asarray(levels, dtype=float)
    gains = 26 - np.clip(levels - knee_dbm, 0, None) / 3
    return gains, levels + gains


def test_one_db_point_on_a_known_curve():
    levels = [-50, -40, -35, -32, -29, -26, -23, -20]
    gains, outputs = compressing(levels, -32)
    assert one_db_point(levels, gains, outputs) == pytest.approx(-29 + 25, abs=0.01)


def test_levels_in_any_order():
    levels = [-20, -50, -26, -35, -29, -40, -23, -32]
    gains, outputs = compressing(levels, -32)
    assert one_db_point(levels, gains, outputs) == pytest.approx(-4, abs=0.01)


def test_no_compression_fails():
    levels = [-50, -40, -30]
    with pytest.raises(MeasureError):
        one_db_point(levels, [26, 26, 25.9], [-24, -14, -4.1])


@pytest.mark.parametrize("worst", ["balun", "mixer", "vga"])
def test_stage_that_drops_most(worst):
    first = {"input": 1e-3, "balun": 6e-3, "mixer": 12e-3, "vga": 16e-3}
    scale = {"balun": 1.0, "mixer": 1.0, "vga": 1.0}
    scale[worst] = 0.8
    last = {"input": 1e-2}
    last["balun"] = 6e-2 * scale["balun"]
    last["mixer"] = last["balun"] * 2 * scale["mixer"]
    last["vga"] = last["mixer"] * 16 / 12 * scale["vga"]
    drops = stage_drops(first, last)
    assert max(drops, key=drops.get) == worst
    assert drops[worst] == pytest.approx(-20 * np.log10(0.8), abs=1e-6)
