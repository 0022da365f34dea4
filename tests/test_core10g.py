# ==========================================================================
# test_core10g.py
# Known-answer tests of the core's image rejection figure
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import write  # noqa: E402
import core10g  # noqa: E402
import tone  # noqa: E402

STEP = 0.5e-12


def baseband(path, gain_i=1.0, q_lag_deg=90.0, amplitude=0.004, ripple=0.0):
    """Core nodes with a known I to Q gain ratio and phase, on a common mode with LO ripple."""
    time = np.arange(0, 15e-9 + STEP / 2, STEP)
    omega = 2 * math.pi * tone.OFFSET_HZ
    i_diff = gain_i * amplitude * np.cos(omega * time)
    q_diff = amplitude * np.cos(omega * time - math.radians(q_lag_deg))
    lo = ripple * np.cos(2 * math.pi * 10e9 * time)
    write(path / "core.dat", {"time": time,
                              "bip": 2.6 + i_diff / 2 + lo, "bin": 2.6 - i_diff / 2 + lo,
                              "bqp": 2.6 + q_diff / 2 - lo, "bqn": 2.6 - q_diff / 2 - lo})


def expected_irr_db(ratio, error_deg):
    error = math.radians(error_deg)
    return 10 * math.log10((1 + ratio ** 2 + 2 * ratio * math.cos(error)) / (1 + ratio ** 2 - 2 * ratio * math.cos(error)))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_gain_imbalance(tmp_path):
    # 0.8 dB of I gain alone gives about 27 dB
    baseband(tmp_path, gain_i=10 ** (0.8 / 20))
    found = core10g.figures(tmp_path)
    assert found["irr_db"] == pytest.approx(expected_irr_db(10 ** (-0.8 / 20), 0.0), abs=0.05)
    assert 26.5 < found["irr_db"] < 27.5
    assert found["i_amplitude_mv"] == pytest.approx(4.0 * 10 ** (0.8 / 20), rel=1e-3)
    assert found["q_amplitude_mv"] == pytest.approx(4.0, rel=1e-3)


def test_imbalance_in_either_path(tmp_path):
    baseband(tmp_path, gain_i=1.1)
    high_i = core10g.figures(tmp_path)["irr_db"]
    baseband(tmp_path, gain_i=1 / 1.1)
    low_i = core10g.figures(tmp_path)["irr_db"]
    assert high_i == pytest.approx(low_i, abs=0.01)
    assert high_i == pytest.approx(expected_irr_db(1.1, 0.0), abs=0.05)


def test_phase_error(tmp_path):
    baseband(tmp_path, q_lag_deg=87.0)
    found = core10g.figures(tmp_path)
    assert found["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert found["irr_db"] == pytest.approx(expected_irr_db(1.0, 3.0), abs=0.05)
    baseband(tmp_path, q_lag_deg=93.0)
    assert core10g.figures(tmp_path)["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)


def test_lo_ripple_is_rejected(tmp_path):
    baseband(tmp_path, gain_i=1.05, ripple=0.05)
    assert core10g.figures(tmp_path)["irr_db"] == pytest.approx(expected_irr_db(1.05, 0.0), abs=0.05)


def test_balanced_core_is_high(tmp_path):
    baseband(tmp_path)
    assert core10g.figures(tmp_path)["irr_db"] > 60


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.BadInput):
        core10g.figures(tmp_path)


def test_missing_node_fails(tmp_path):
    baseband(tmp_path)
    text = (tmp_path / "core.dat").read_text().replace("bqn", "vcc", 1)
    (tmp_path / "core.dat").write_text(text)
    with pytest.raises(tone.BadInput):
        core10g.figures(tmp_path)


def test_short_run_fails(tmp_path):
    baseband(tmp_path)
    lines = (tmp_path / "core.dat").read_text().split("\n")
    (tmp_path / "core.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(tone.BadInput):
        core10g.figures(tmp_path)


def test_silent_core_fails(tmp_path):
    baseband(tmp_path, gain_i=0.0, amplitude=0.0)
    with pytest.raises(tone.BadInput):
        core10g.figures(tmp_path)


def test_one_silent_path_gives_no_rejection(tmp_path):
    baseband(tmp_path, gain_i=0.0)
    found = core10g.figures(tmp_path)
    assert found["irr_db"] == 0.0
    assert "quadrature_error_deg" not in found


def test_main_exits_nonzero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core10g.main() == 1
    assert "core10g.py" in capsys.readouterr().err
