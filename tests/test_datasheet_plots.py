# ==========================================================================
# test_datasheet_plots.py
# Tests of the datasheet curves
# ==========================================================================

import shutil
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def png_size(path):
    """Width and height from the PNG header."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def run(tmp_path, *options):
    return datasheet_plots.main(["datasheet_plots.py", "--out", str(tmp_path / "doc"), *options])


def all_cases():
    return ["--sweep", str(CASES / "lo_sweep.csv"), "--blocker", str(CASES / "blocker_sweep.csv"),
            "--offsets", str(CASES / "offsets.csv")]


# --------------------------------------------------------------------------
# Known tables
# --------------------------------------------------------------------------

def test_known_tables_render_small_pngs(tmp_path):
    assert run(tmp_path, *all_cases()) == 0
    for name in ("sweep_gain_s11.png", "blocker_loss.png", "offset_histogram.png"):
        path = tmp_path / "doc" / name
        assert png_size(path) == (600, 400)
        assert 5_000 < path.stat().st_size < 60_000


def test_sweep_keeps_failed_points_apart():
    ran, failed = datasheet_plots.read_sweep(CASES / "lo_sweep.csv")
    assert [point[0] for point in ran] == [5.0, 6.0, 8.0, 9.0, 10.0]
    assert failed == [7.0]
    assert ran[0] == (5.0, 14.1, -9.3)
    assert ran[-1] == (10.0, 12.6, -7.8)


def test_only_draws_the_named_plot(tmp_path):
    assert run(tmp_path, "--only", "sweep", "--sweep", str(CASES / "lo_sweep.csv"),
               "--blocker", str(tmp_path / "absent.csv")) == 0
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["sweep_gain_s11.png"]


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    options = all_cases()
    options[options.index("--offsets") + 1] = str(tmp_path / "absent.csv")
    assert run(tmp_path, *options) == 1
    assert not (tmp_path / "doc" / "offset_histogram.png").exists()


def test_missing_file_fails_by_default(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert datasheet_plots.main(["datasheet_plots.py", "--only", "blocker"]) == 1


def garbled(tmp_path, name, old, new):
    path = tmp_path / name
    shutil.copy(CASES / name, path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("name, old, new", [
    ("lo_sweep.csv", "14.1", "14,1"),
    ("lo_sweep.csv", "lo_ghz", "lo_mhz"),
    ("lo_sweep.csv", "-9.3", "x9.3"),
    ("lo_sweep.csv", "ok", "done"),
    ("blocker_sweep.csv", "0.12", "nan"),
    ("offsets.csv", "untrimmed_q_mv,", ""),
])
def test_garbled_table_fails(tmp_path, name, old, new):
    path = garbled(tmp_path, name, old, new)
    with pytest.raises(datasheet_plots.BadInput):
        {"lo_sweep.csv": datasheet_plots.read_sweep,
         "blocker_sweep.csv": lambda path: datasheet_plots.plot_blocker(path, tmp_path / "blocker.png"),
         "offsets.csv": lambda path: datasheet_plots.plot_offsets(path, tmp_path / "offsets.png")}[name](path)


def test_garbled_table_fails_the_command(tmp_path):
    path = garbled(tmp_path, "lo_sweep.csv", "-9.3", "")
    assert run(tmp_path, "--only", "sweep", "--sweep", str(path)) == 1


def test_header_alone_fails(tmp_path):
    path = tmp_path / "lo_sweep.csv"
    path.write_text("lo_ghz,gain_db,s11_db,status\n")
    with pytest.raises(datasheet_plots.BadInput):
        datasheet_plots.read_sweep(path)
