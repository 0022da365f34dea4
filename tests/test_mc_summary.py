# ==========================================================================
# test_mc_summary.py
# Tests of the mismatch-sample statistics
# ==========================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mc_summary  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mc"


def test_known_statistics():
    names, samples = mc_summary.collect(CASE, 3)
    assert names == ["gain_i_ohm", "offset_i_mv", "phase_i_deg", "width_0_ps"]
    mean, sigma, low, high, smallest, largest = mc_summary.statistics([figures["offset_i_mv"] for figures in samples])
    assert mean == pytest.approx(10.0)
    assert sigma == pytest.approx(30.0)
    assert (low, high) == (pytest.approx(-80.0), pytest.approx(100.0))
    assert (smallest, largest) == (-20.0, 40.0)


def test_sample_order_does_not_matter():
    forward = mc_summary.statistics([10.0, -20.0, 40.0])
    backward = mc_summary.statistics([40.0, -20.0, 10.0])
    assert forward == pytest.approx(backward)


def test_missing_sample_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "mc")
    shutil.rmtree(tmp_path / "mc" / "tt_sample_2")
    with pytest.raises(mc_summary.BadRecord):
        mc_summary.collect(tmp_path / "mc", 3)


def test_missing_figure_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "mc")
    (tmp_path / "mc" / "tt_sample_3" / "post.log").write_text("offset_i_mv = 40\n")
    with pytest.raises(mc_summary.BadRecord):
        mc_summary.collect(tmp_path / "mc", 3)


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "mc")
    (tmp_path / "mc" / "tt_sample_1" / "post.log").write_text("offset_i_mv = nan\nwidth_0_ps = 26.5\n")
    with pytest.raises(mc_summary.BadRecord):
        mc_summary.collect(tmp_path / "mc", 3)
    assert mc_summary.main(["mc_summary.py", str(tmp_path / "mc"), "3"]) == 1
