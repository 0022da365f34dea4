# ==========================================================================
# test_offset.py
# Known-answer tests of the offset10g measurement
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import uneven_time, write  # noqa: E402
import offset  # noqa: E402
from tone import BadInput  # noqa: E402

PERIOD = 1 / offset.FLO
STOP = 8.5e-9
STEP = 0.5e-12


def time_axis():
    return uneven_time(STOP, STEP)


def pulse(time, rise, width, edge=8e-12, low=2.0, high=2.45):
    """A trapezoid pulse train whose level crosses the middle at rise and rise + width."""
    phase = (time - rise + edge / 2) % PERIOD
    shape = np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1)
    return low + (high - low) * shape


def bench_waves(offset_i=0.012, offset_q=-0.03, widths=(24e-12, 25e-12, 26e-12, 25e-12), ripple_i=0.3e-3):
    time = time_axis()
    settle = 0.02 * np.exp(-time / 4e-9)
    waves = {"time": time,
             "ip": 2.4 + offset_i / 2 + 0.02 * np.cos(2 * math.pi * 4 * offset.FLO * time),
             "in": 2.4 - offset_i / 2 + 0 * time,
             "qp": 2.4 + offset_q / 2 + 0 * time,
             "qn": 2.4 - offset_q / 2 + 0 * time,
             "filter_ip": 2.4 + settle + ripple_i * np.cos(2 * math.pi * offset.FLO * time),
             "filter_in": 2.4 + 0 * time,
             "filter_qp": 2.4 + 0 * time,
             "filter_qn": 2.4 + settle}
    for index, phase in enumerate(offset.PHASES):
        waves[f"base{phase}"] = pulse(time, 3e-12 + index * PERIOD / 4, widths[index])
    return waves


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_offsets_edges_and_ripple(tmp_path):
    write(tmp_path / "offset.dat", bench_waves())
    found = offset.figures(tmp_path)
    assert found["offset_i_mv"] == pytest.approx(12.0, abs=0.05)
    assert found["offset_q_mv"] == pytest.approx(-30.0, abs=0.05)
    assert found["rise_0_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["rise_90_ps"] == pytest.approx(25.0, abs=0.05)
    assert found["rise_180_ps"] == pytest.approx(50.0, abs=0.05)
    assert found["rise_270_ps"] == pytest.approx(75.0, abs=0.05)
    assert found["width_0_ps"] == pytest.approx(24.0, abs=0.05)
    assert found["width_90_ps"] == pytest.approx(25.0, abs=0.05)
    assert found["width_180_ps"] == pytest.approx(26.0, abs=0.05)
    assert found["fall_180_ps"] == pytest.approx(76.0, abs=0.05)
    assert found["ripple_i_mv"] == pytest.approx(0.3, rel=0.03)
    assert found["ripple_q_mv"] < 0.01


def test_widths_in_both_orders(tmp_path):
    write(tmp_path / "offset.dat", bench_waves(widths=(26e-12, 25e-12, 24e-12, 25e-12)))
    found = offset.figures(tmp_path)
    assert found["width_0_ps"] == pytest.approx(26.0, abs=0.05)
    assert found["width_180_ps"] == pytest.approx(24.0, abs=0.05)


def test_edge_near_the_period_wraps():
    rises = np.array([99.9e-12, 200.1e-12, 299.9e-12, 400.1e-12])
    found = offset.edge_phase(rises, PERIOD, 0.0)
    assert min(found, PERIOD - found) == pytest.approx(0.0, abs=1e-15)
    assert offset.edge_phase(rises + 30e-12, PERIOD, 0.0) == pytest.approx(30e-12, abs=1e-15)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_flat_base_fails(tmp_path):
    waves = bench_waves()
    waves["base90"] = 2.2 + 0 * waves["time"]
    write(tmp_path / "offset.dat", waves)
    with pytest.raises(BadInput):
        offset.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    waves = bench_waves()
    del waves["base270"]
    write(tmp_path / "offset.dat", waves)
    with pytest.raises(BadInput):
        offset.figures(tmp_path)


def test_short_run_and_missing_file_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset.py"]) == 1
    waves = bench_waves()
    keep = waves["time"] < 7e-9
    write(tmp_path / "offset.dat", {name: values[keep] for name, values in waves.items()})
    with pytest.raises(BadInput):
        offset.figures(tmp_path)
