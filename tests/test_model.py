import math
import shutil
import subprocess

import numpy as np
import pytest

from measure.model import OSDI, deck_text, fit, model_card, quadrature_errors, tanh_limit
from measure.waves import MeasureError
from tests.cases.signals import single_pole, times, write_params, write_table

FLO = 2.45e9
UPPER = [20e6 + 30e6 * k for k in range(17)]
LOWER = [10e6 + 30e6 * k for k in range(17)]
GRID = np.arange(10e6, 500e6 + 1, 10e6)


def lo_phasors(phase_error_deg, imbalance_db, skew_deg=0.0):
    """Q/I of an IF above and below the LO, with the Q path delayed by skew_deg at baseband."""
    gain = 10 ** (imbalance_db / 20)
    upper = gain * np.exp(-1j * np.radians(90 + phase_error_deg + skew_deg))
    lower = gain * np.exp(1j * np.radians(90 + phase_error_deg - skew_deg))
    return 1.0, upper, 1.0, lower


@pytest.mark.parametrize("phase, imbalance", [(2.0, 0.3), (-2.0, -0.3), (0.5, -1.0)])
def test_quadrature_errors_known_answer(phase, imbalance):
    found_phase, found_imbalance = quadrature_errors(*lo_phasors(phase, imbalance))
    assert found_phase == pytest.approx(phase, abs=1e-9)
    assert found_imbalance == pytest.approx(imbalance, abs=1e-9)


def test_baseband_skew_cancels():
    found_phase, _ = quadrature_errors(*lo_phasors(1.0, 0.0, skew_deg=3.0))
    assert found_phase == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("gain, limit", [(1.5, 0.4), (3.0, 0.2)])
def test_tanh_limit_known_answer(gain, limit):
    vin = np.linspace(-0.6, 0.6, 301)
    found_gain, found_limit = tanh_limit(vin, limit * np.tanh(gain * vin / limit) + 0.01)
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert found_limit == pytest.approx(limit, rel=1e-3)


def test_tanh_limit_needs_compression():
    vin = np.linspace(-0.01, 0.01, 41)
    with pytest.raises(MeasureError):
        tanh_limit(vin, 0.5 * np.tanh(1.5 * vin / 0.5))


def test_tanh_limit_refuses_one_sided_sweep():
    vin = np.linspace(0, 0.6, 301)
    with pytest.raises(MeasureError):
        tanh_limit(vin, 0.4 * np.tanh(1.5 * vin / 0.4))


def test_tanh_limit_refuses_falling_transfer():
    vin = np.linspace(-0.6, 0.6, 301)
    with pytest.raises(MeasureError):
        tanh_limit(vin, -0.4 * np.tanh(1.5 * vin / 0.4))


def front_record(tmp_path, corner, gain, phase_error_deg, imbalance_db, pin=3e-3, emf=5e-3):
    """Mixer outputs of a front end with one pole, a known LO error and Q over I gain."""
    t = times(140e-9)
    vrf = np.zeros_like(t)
    vmi = np.zeros_like(t)
    vmq = np.zeros_like(t)
    q_gain = 10 ** (imbalance_db / 20)
    lag = np.radians(90 + phase_error_deg)
    for k, (f, sign) in enumerate([(f, 1) for f in UPPER] + [(f, -1) for f in LOWER]):
        start = 0.9 * k
        h = gain * single_pole(f, corner)
        vrf += pin * np.cos(2 * np.pi * (FLO + sign * f) * t + start)
        vmi += pin * abs(h) * np.cos(2 * np.pi * f * t + sign * start + np.angle(h))
        vmq += q_gain * pin * abs(h) * np.cos(2 * np.pi * f * t + sign * start + np.angle(h) - sign * lag)
    write_table(tmp_path / "front.txt", {"time": t, "vrf": vrf, "vmi": vmi, "vmq": vmq})
    write_params(tmp_path / "front.par", {"flo": FLO, "emf": emf, "settle": 40e-9})


def vga_tables(loaded, open_gain, state_steps_db, gain, limit):
    ac = {}
    for code in range(4):
        scale = loaded * 10 ** (-state_steps_db * (3 - code) / 20)
        ac[code] = {"frequency": GRID, "gain_re": np.full_like(GRID, scale), "gain_im": np.zeros_like(GRID)}
    vin = np.linspace(-0.6, 0.6, 301)
    dc = {"vin": vin, "vout": limit * np.tanh(gain * vin / limit)}
    return ac, {"vcm_out": 1.2, "open": open_gain}, dc


@pytest.mark.parametrize("corner, phase", [(250e6, 1.5), (125e6, -1.5)])
def test_fit_known_answer(tmp_path, corner, phase):
    from measure.waves import read_params, read_table

    front_record(tmp_path, corner, gain=10.0, phase_error_deg=phase, imbalance_db=0.2)
    ac, values, dc = vga_tables(loaded=2.0, open_gain=6.0, state_steps_db=5.0, gain=2.0, limit=0.3)
    found = fit(read_table(tmp_path / "front.txt"), read_params(tmp_path / "front.par"),
                {"upper": UPPER, "lower": LOWER}, ac, values, dc)
    assert found["fpole"] == pytest.approx(corner, rel=0.01)
    assert found["phase_error_deg"] == pytest.approx(phase, abs=0.01)
    assert found["imbalance_db"] == pytest.approx(0.2, abs=0.01)
    # 10 from the front end, 2 loaded from the VGA, 3 from the open-circuit ratio, half the imbalance on top
    assert found["gain3_db"] == pytest.approx(20 * math.log10(60) + 0.1, abs=0.02)
    assert found["gain0_db"] == pytest.approx(found["gain3_db"] - 15, abs=1e-6)
    assert found["rout"] == pytest.approx(200, rel=1e-6)
    assert found["vsat"] == pytest.approx(0.9, rel=1e-3)
    assert found["rin"] == pytest.approx(50 * 3 / 2, rel=1e-3)


def test_fit_refuses_open_gain_below_loaded(tmp_path):
    from measure.waves import read_params, read_table

    front_record(tmp_path, 250e6, gain=10.0, phase_error_deg=0.0, imbalance_db=0.0)
    ac, values, dc = vga_tables(loaded=2.0, open_gain=1.0, state_steps_db=5.0, gain=2.0, limit=0.3)
    with pytest.raises(MeasureError):
        fit(read_table(tmp_path / "front.txt"), read_params(tmp_path / "front.par"),
            {"upper": UPPER, "lower": LOWER}, ac, values, dc)


def test_model_swap_needs_the_channel(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/benches/channel.inc\n.end\n")
    with pytest.raises(MeasureError):
        deck_text(deck, "header.spice", model=True)


def test_model_swap_replaces_the_channel(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/downconverter.spice\n.end\n")
    text = deck_text(deck, "header.spice", model=True).splitlines()
    assert text[:3] == ["title", ".include header.spice", ".include model_channel.spice"]


MODEL_DECK = """model known answer
.param flo=2.45e9 fif=20e6 emf=2e-3
Vrf src 0 sin(0 {emf} {flo+fif})
Rrf src rf_in 50
xdut rf_in 0 0 ibias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp_i comp_q i_p i_n q_p q_n 0 0 channel
Rli i_p i_n 100
Rlq q_p q_n 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 100n 0 10p
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata model.txt vrf vi vq
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None or not OSDI.is_file(),
                    reason="needs ngspice and the compiled model (make model)")
def test_model_equations(tmp_path):
    """The compiled model in ngspice: loaded gain, Q lag and the pole at 20 MHz, against the card's values."""
    from measure.waves import read_table, rf_amplitude, tone

    card = {"rin": 50, "flo": FLO, "phase_error_deg": 3.0, "imbalance_db": 0.5, "gain0_db": 0, "gain1_db": 0,
            "gain2_db": 0, "gain3_db": 30, "fpole": 100e6, "vsat": 10, "rout": 100, "vcm": 1}
    (tmp_path / "model_channel.spice").write_text(model_card(card, "test"))
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {OSDI}\n")
    (tmp_path / "deck.sp").write_text(MODEL_DECK.replace("model known answer",
                                                         "model known answer\n.include model_channel.spice"))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = read_table(tmp_path / "model.txt")
    t = table["time"]
    pin = rf_amplitude(t, table["vrf"], FLO + 20e6, FLO, 50e-9)
    i = tone(t, table["vi"], 20e6, 50e-9) / pin
    q = tone(t, table["vq"], 20e6, 50e-9) / pin
    pole = abs(single_pole(20e6, 100e6))
    # open-circuit gain less the 100 ohm against 100 ohm divider, less half the imbalance on I
    assert abs(i) == pytest.approx(10 ** ((30 - 0.25) / 20) / 2 * pole, rel=0.01)
    assert 20 * math.log10(abs(q / i)) == pytest.approx(0.5, abs=0.02)
    assert -np.angle(q / i, deg=True) - 90 == pytest.approx(3.0, abs=0.1)
