# ==========================================================================
# test_tone.py
# Known-answer tests of the RF benches' tone analysis
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import uneven_time, write  # noqa: E402
import tone  # noqa: E402

FLO = 8e9
STEP = 0.5e-12


def time_axis(stop=15e-9):
    return uneven_time(stop, STEP)


def waves(amplitude_i=0.01, amplitude_q=0.01, q_lag_deg=90.0, ohms=50.0, extra=None):
    time = time_axis()
    omega = 2 * math.pi * tone.OFFSET_HZ
    phase = math.radians(q_lag_deg)
    i_diff = amplitude_i * np.cos(omega * time)
    q_diff = amplitude_q * np.cos(omega * time - phase)
    rf_omega = 2 * math.pi * (FLO + tone.OFFSET_HZ)
    current = 1e-4 * np.cos(rf_omega * time)
    columns = {
        "time": time,
        "ip": 2.0 + i_diff / 2, "in": 2.0 - i_diff / 2,
        "qp": 2.0 + q_diff / 2, "qn": 2.0 - q_diff / 2,
        "rf": ohms * current + 0.3 * np.cos(2 * math.pi * FLO * time),
        "irf": current,
        "vcc": np.full_like(time, 3.3), "ivcc": np.full_like(time, -0.06),
        "vddl": np.full_like(time, 1.2), "ivddl": np.full_like(time, -0.001),
    }
    columns.update(extra or {})
    return columns


def figures_of(tmp_path, **settings):
    write(tmp_path / "tone.dat", waves(**settings))
    found = tone.window(tone.read_waves(tmp_path / "tone.dat"))
    return found


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_gain_of_a_known_amplitude(tmp_path):
    found = figures_of(tmp_path, amplitude_i=10 * tone.available_volts())
    i_out, _ = tone.baseband(found)
    assert tone.gain_db(i_out) == pytest.approx(20.0, abs=0.05)


def test_available_voltage_is_half_the_emf():
    assert tone.available_volts() == pytest.approx(3.1623e-3, rel=1e-3)


def test_quadrature_error_both_senses(tmp_path):
    for lag, expected in ((90.0, 0.0), (-90.0, 0.0), (80.0, 10.0), (-97.0, 7.0), (0.0, 90.0)):
        i_out, q_out = tone.baseband(figures_of(tmp_path, q_lag_deg=lag))
        assert tone.quadrature_error_deg(i_out, q_out) == pytest.approx(expected, abs=0.05)


def test_quadrature_error_is_180_when_a_path_is_dead(tmp_path):
    i_out, q_out = tone.baseband(figures_of(tmp_path, amplitude_q=1e-4))
    assert tone.quadrature_error_deg(i_out, q_out) == 180.0
    i_out, q_out = tone.baseband(figures_of(tmp_path, amplitude_i=1e-4))
    assert tone.quadrature_error_deg(i_out, q_out) == 180.0


def test_image_rejection_of_known_imbalance(tmp_path):
    # gain alone: ((1 + e) / (1 - e))^2; phase alone: cot^2 of half the error
    ratio = 10 ** (1 / 20)
    expected = 20 * math.log10((1 + ratio) / (ratio - 1))
    i_out, q_out = tone.baseband(figures_of(tmp_path, amplitude_q=0.01 * ratio))
    assert tone.irr_db(i_out, q_out) == pytest.approx(expected, abs=0.05)
    i_out, q_out = tone.baseband(figures_of(tmp_path, amplitude_i=0.01 * ratio))
    assert tone.irr_db(i_out, q_out) == pytest.approx(expected, abs=0.05)
    expected = 20 * math.log10(1 / math.tan(math.radians(1.0)))
    for lag in (92.0, 88.0):
        i_out, q_out = tone.baseband(figures_of(tmp_path, q_lag_deg=lag))
        assert tone.irr_db(i_out, q_out) == pytest.approx(expected, abs=0.05)


def test_s11_of_known_impedance(tmp_path):
    for ohms, expected in ((75.0, 20 * math.log10(25 / 125)), (25.0, 20 * math.log10(25 / 75))):
        assert tone.s11_db(figures_of(tmp_path, ohms=ohms), FLO + tone.OFFSET_HZ) == pytest.approx(expected, abs=0.05)


def test_power_of_known_currents(tmp_path):
    assert tone.power_mw(figures_of(tmp_path)) == pytest.approx(3.3 * 60 + 1.2 * 1, rel=1e-6)


def blocker_run(path, late_amplitude):
    """An lo8g record whose I amplitude changes when the blocker comes on at 15 ns."""
    clean = waves(amplitude_i=0.02)
    blocked = waves(amplitude_i=late_amplitude)
    time = time_axis(30e-9)
    late = time >= tone.BLOCKER_ON_S
    columns = {"time": time}
    for name in clean:
        if name != "time":
            early = np.interp(time, clean["time"], clean[name])
            shifted = np.interp(time - tone.BLOCKER_ON_S, blocked["time"], blocked[name])
            columns[name] = np.where(late, shifted, early)
    write(path / "tone.dat", columns)
    return tone.figures("lo8g", path)


def test_bench_figures_and_blocker_loss(tmp_path):
    found = blocker_run(tmp_path, 0.02 * 10 ** (-0.5 / 20))
    assert found["gain_loss_db"] == pytest.approx(0.5, abs=0.02)
    assert found["quadrature_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.02 / tone.available_volts()), abs=0.05)


def test_blocker_loss_sign(tmp_path):
    # a gain that rises under the blocker gives a negative loss
    assert blocker_run(tmp_path, 0.04)["gain_loss_db"] == pytest.approx(-6.02, abs=0.05)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.BadInput):
        tone.figures("lo10g", tmp_path)


def test_garbled_row_fails(tmp_path):
    write(tmp_path / "tone.dat", waves())
    text = (tmp_path / "tone.dat").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "tone.dat").write_text("\n".join(text))
    with pytest.raises(tone.BadInput):
        tone.read_waves(tmp_path / "tone.dat")


def test_short_run_fails(tmp_path):
    columns = waves()
    keep = columns["time"] < 12e-9
    write(tmp_path / "tone.dat", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(tone.BadInput):
        tone.window(tone.read_waves(tmp_path / "tone.dat"))


def test_missing_column_fails(tmp_path):
    columns = waves()
    del columns["qn"]
    write(tmp_path / "tone.dat", columns)
    with pytest.raises(tone.BadInput):
        tone.baseband(tone.window(tone.read_waves(tmp_path / "tone.dat")))


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(tone.BadInput):
        tone.figures("lo3g", tmp_path)
