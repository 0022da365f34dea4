# ==========================================================================
# test_tone.py
# Known-answer tests of the RF benches' tone analysis
# ==========================================================================

import math
import re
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


# --------------------------------------------------------------------------
# Tone level of the decks
# --------------------------------------------------------------------------

def test_level_include_known_answers():
    assert tone.source_emf(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert tone.source_emf(-30) == pytest.approx(20e-3, rel=1e-9)
    assert ".param tone = 6.325m  ; -40 dBm available from 50 ohm" in tone.level_include(-40)
    assert ".param tone = 20m  ; -30 dBm available from 50 ohm" in tone.level_include(-30)


def test_the_committed_level_include_is_current():
    assert tone.LEVEL_INCLUDE.read_text() == tone.level_include()


def test_every_deck_takes_the_tone_from_the_include():
    benches = Path(tone.__file__).resolve().parent
    texts = {path.relative_to(benches).as_posix(): path.read_text()
             for path in sorted(benches.rglob("*")) if path.suffix in (".sp", ".inc")}
    defining = [name for name, text in texts.items() if re.search(r"(?im)^\.param\s+tone\b", text)]
    assert defining == ["tone_level.inc"]
    using = {name for name, text in texts.items() if "{tone}" in text}
    reaching = {name for name, text in texts.items() if re.search(r"(?im)^\.include\s+\S*tone_level\.inc\s*$", text)}
    assert reaching == {"core10g.sp", "model/chain8g.sp", "rf_bench.inc"}
    for name in using - reaching:
        assert re.search(r"(?im)^\.include\s+\S*rf_bench\.inc\s*$", texts[name]), name


def test_level_option_writes_the_include(tmp_path, monkeypatch):
    monkeypatch.setattr(tone, "LEVEL_INCLUDE", tmp_path / "tone_level.inc")
    assert tone.main(["tone.py", "--level"]) == 0
    assert (tmp_path / "tone_level.inc").read_text() == tone.level_include()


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


# --------------------------------------------------------------------------
# LO sweep
# --------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sweep"))
import sweep_table  # noqa: E402


def sweep_waves(flo, ohms=50.0, flo_ghz=None):
    """A lo_sweep record: the RF port at flo + 100 MHz and the LO frequency as a column."""
    columns = waves(ohms=ohms)
    time = columns["time"]
    current = 1e-4 * np.cos(2 * math.pi * (flo + tone.OFFSET_HZ) * time)
    columns["irf"] = current
    columns["rf"] = ohms * current + 0.3 * np.cos(2 * math.pi * flo * time)
    columns["flo_ghz"] = np.full_like(time, flo / 1e9) if flo_ghz is None else flo_ghz
    return columns


def test_sweep_takes_its_lo_from_the_record(tmp_path):
    write(tmp_path / "tone.dat", sweep_waves(6e9, ohms=75.0))
    found = tone.figures("sweep", tmp_path)
    assert found["flo_ghz"] == pytest.approx(6.0, rel=1e-9)
    assert found["s11_db"] == pytest.approx(20 * math.log10(25 / 125), abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.01 / tone.available_volts()), abs=0.05)


def test_sweep_s11_below_the_match(tmp_path):
    write(tmp_path / "tone.dat", sweep_waves(10e9, ohms=25.0))
    assert tone.figures("sweep", tmp_path)["s11_db"] == pytest.approx(20 * math.log10(25 / 75), abs=0.05)


def test_sweep_without_its_lo_fails(tmp_path):
    columns = sweep_waves(6e9)
    del columns["flo_ghz"]
    write(tmp_path / "tone.dat", columns)
    with pytest.raises(tone.BadInput):
        tone.figures("sweep", tmp_path)


def test_sweep_with_a_moving_or_zero_lo_fails(tmp_path):
    time = time_axis()
    for flo_ghz in (np.where(time < 7e-9, 6.0, 7.0), np.zeros_like(time)):
        write(tmp_path / "tone.dat", sweep_waves(6e9, flo_ghz=flo_ghz))
        with pytest.raises(tone.BadInput):
            tone.figures("sweep", tmp_path)


def sweep_folder(root, name, run_log="No. of Data Rows : 15001\n", post_log=None):
    folder = root / "spec" / "lo_sweep" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_sweep_table_records_each_point(tmp_path):
    sweep_folder(tmp_path, "tt_flo_5g", post_log="gain_db = 14.25\nflo_ghz = 5\ns11_db = -9.5\n")
    sweep_folder(tmp_path, "tt_flo_6g", post_log="error: tone.py: tone.dat: no such file\n")
    sweep_folder(tmp_path, "tt_flo_8g", post_log="gain_db = 14\nflo_ghz = 5\ns11_db = -9\n")
    sweep_folder(tmp_path, "tt_flo_9g", run_log="Error: no such vector ip\n",
                 post_log="gain_db = 14\nflo_ghz = 9\ns11_db = -9\n")
    sweep_folder(tmp_path, "tt_flo_10g", post_log="gain_db = nan\nflo_ghz = 10\ns11_db = -9\n")
    table = tmp_path / "lo_sweep.csv"
    assert sweep_table.main(["sweep_table.py", str(tmp_path), str(table), "5g,6g,7g,8g,9g,10g"]) == 1
    lines = table.read_text().split("\n")
    assert lines[0] == "lo_ghz,gain_db,s11_db,status"
    assert lines[1] == "5,14.250,-9.500,ok"
    assert lines[2] == "6,,,failed: post.log: error: tone.py: tone.dat: no such file"
    assert lines[3] == "7,,,failed: no run folder tt_flo_7g"
    assert lines[4] == '8,,,"failed: simulated at 5 GHz, not 8 GHz"'
    assert lines[5] == "9,,,failed: run.log: Error: no such vector ip"
    assert lines[6] == "10,,,failed: gain_db is nan"


def test_sweep_table_passes_when_every_point_ran(tmp_path):
    sweep_folder(tmp_path, "tt_flo_5g", post_log="gain_db = 14.25\nflo_ghz = 5\ns11_db = -9.5\n")
    table = tmp_path / "lo_sweep.csv"
    assert sweep_table.main(["sweep_table.py", str(tmp_path), str(table), "5g"]) == 0
    assert table.read_text() == "lo_ghz,gain_db,s11_db,status\n5,14.250,-9.500,ok\n"


def test_sweep_table_refuses_points_it_cannot_name(tmp_path):
    for points in ("5,6", "5g,,6g", "5e9", ""):
        assert sweep_table.main(["sweep_table.py", str(tmp_path), str(tmp_path / "lo_sweep.csv"), points]) == 2
    assert not (tmp_path / "lo_sweep.csv").exists()
