# ==========================================================================
# test_ripple.py
# Known-answer tests of the LO ripple measurement
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import uneven_time, write  # noqa: E402
import ripple  # noqa: E402
from tone import BadInput  # noqa: E402

FLO = 5e9
STEP = 1e-12
STOP = 7e-9


def time_axis():
    return uneven_time(STOP, STEP)


def settling(time, step=0.02, tau=4e-9):
    # the comparator filter still settling from the LO's start
    return step * (1 - np.exp(-time / tau))


def tone_at(time, amplitude, harmonic=1, phase=0.0):
    return amplitude * np.cos(2 * math.pi * harmonic * FLO * time + phase)


def bench_waves(ripple_i, ripple_q, bba=0.0):
    time = time_axis()
    quiet = np.zeros_like(time)
    return {
        "time": time,
        "filter_ip": 2.5 + settling(time) + tone_at(time, ripple_i / 2),
        "filter_in": 2.5 - tone_at(time, ripple_i / 2),
        "filter_qp": 2.5 + settling(time, -0.015) + tone_at(time, ripple_q, 4, 0.3),
        "filter_qn": 2.5 + quiet,
        "ip": 2.5 + tone_at(time, bba, 2),
        "in": 2.5 + quiet,
        "qp": 2.5 + quiet,
        "qn": 2.5 + quiet,
    }


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_ripple_on_a_settling_slope(tmp_path):
    write(tmp_path / "ripple.dat", bench_waves(0.4e-3, 0.25e-3, 0.01))
    found = ripple.figures("ripple5g", tmp_path)
    assert found["ripple_i_mv"] == pytest.approx(0.4, rel=0.03)
    assert found["ripple_q_mv"] == pytest.approx(0.25, rel=0.03)
    assert found["bba_ripple_i_mv"] == pytest.approx(10.0, rel=0.03)
    assert found["ripple_mv"] == pytest.approx(0.4, rel=0.03)


def test_slope_alone_is_no_ripple(tmp_path):
    write(tmp_path / "ripple.dat", bench_waves(0.0, 0.0))
    found = ripple.figures("ripple5g", tmp_path)
    assert found["ripple_mv"] < 0.005
    # a peak-to-peak over the same window would read the settling
    waves = bench_waves(0.0, 0.0)
    inside = (waves["time"] > 3e-9) & (waves["time"] < 7e-9)
    slope = waves["filter_ip"][inside] - waves["filter_in"][inside]
    assert 500 * (slope.max() - slope.min()) > 1.0


def test_worst_of_i_and_q_in_both_orders(tmp_path):
    write(tmp_path / "ripple.dat", bench_waves(0.3e-3, 0.6e-3))
    assert ripple.figures("ripple5g", tmp_path)["ripple_mv"] == pytest.approx(0.6, rel=0.03)
    write(tmp_path / "ripple.dat", bench_waves(0.6e-3, 0.3e-3))
    assert ripple.figures("ripple5g", tmp_path)["ripple_mv"] == pytest.approx(0.6, rel=0.03)


def test_harmonic_sum_is_half_peak_to_peak():
    time = np.arange(0, 4e-9, 0.25e-12)
    values = tone_at(time, 1.0) + tone_at(time, 1.0, 2)
    # cos x + cos 2x runs from -1.125 to 2
    assert ripple.ripple(time, values, FLO) == pytest.approx(1.5625, rel=1e-3)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(BadInput):
        ripple.figures("ripple5g", tmp_path)


def test_missing_column_fails(tmp_path):
    waves = bench_waves(0.4e-3, 0.25e-3)
    del waves["filter_qn"]
    write(tmp_path / "ripple.dat", waves)
    with pytest.raises(BadInput):
        ripple.figures("ripple5g", tmp_path)


def test_short_run_fails(tmp_path):
    waves = bench_waves(0.4e-3, 0.25e-3)
    keep = waves["time"] < 5e-9
    write(tmp_path / "ripple.dat", {name: values[keep] for name, values in waves.items()})
    with pytest.raises(BadInput):
        ripple.figures("ripple5g", tmp_path)


def test_garbled_row_fails(tmp_path):
    write(tmp_path / "ripple.dat", bench_waves(0.4e-3, 0.25e-3))
    text = (tmp_path / "ripple.dat").read_text().split("\n")
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "ripple.dat").write_text("\n".join(text))
    with pytest.raises(BadInput):
        ripple.figures("ripple5g", tmp_path)


def test_unknown_bench_and_usage(tmp_path, monkeypatch):
    with pytest.raises(BadInput):
        ripple.figures("lo5g", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["ripple.py", "ripple5g"]) == 1
    assert ripple.main(["ripple.py"]) == 2
