# ==========================================================================
# test_noise_check.py
# Known-answer tests of the frozen-switch noise check
# ==========================================================================

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "noise_check"))
import known_case  # noqa: E402
from known_case import CheckFailed  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "noise_check" / "known_case.log"
REFERENCE = 4 * 1.380649e-23 * 290 * 50
CHARGE = 1.602176634e-19


def simple_path():
    """beta 9, r_pi 1 kohm, R_FB' 1 kohm: Z_b = (9000 - 1000) / 10 = 800, Z_c = 2000 / 10 = 200."""
    return {"ic_a": 10e-3, "ib_a": 25e-6, "gm_s": 9e-3, "gpi_s": 1e-3, "gx_s": 0.1, "rbx_ohm": 10.0,
            "re_ohm": 5.0, "rfb_ohm": 980.0, "flicker_coefficient": 1e-8, "flicker_current_exponent": 2.0,
            "flicker_frequency_exponent": 1.0}


def case_text():
    return CASE.read_text()


def scaled(text, name, factor):
    """The case log with one printed figure multiplied by factor."""
    lines = []
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            line = f"{name} = {float(line.split(' = ')[1]) * factor:.6e}"
        lines.append(line)
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_hand_terms_of_a_simple_path():
    terms = known_case.hand_terms(simple_path(), celsius=16.85, frequency=1e8)
    assert terms["source"] == pytest.approx(1.0, rel=1e-9)
    assert terms["feedback"] == pytest.approx(980 / 50, rel=1e-9)
    assert terms["base_resistance"] == pytest.approx(20 / 50, rel=1e-9)
    assert terms["emitter_resistance"] == pytest.approx(5 / 50, rel=1e-9)
    assert terms["base_shot"] == pytest.approx(2 * CHARGE * 25e-6 * 800 ** 2 / REFERENCE, rel=1e-9)
    assert terms["base_shot"] == pytest.approx(6.402, rel=1e-3)
    assert terms["base_flicker"] == pytest.approx(1e-8 * 25e-6 ** 2 / 1e8 * 800 ** 2 / REFERENCE, rel=1e-9)
    assert terms["collector_shot"] == pytest.approx(2 * CHARGE * 10e-3 * 200 ** 2 / REFERENCE, rel=1e-9)
    assert terms["collector_shot"] == pytest.approx(160.1, rel=1e-3)


def test_source_at_circuit_temperature_is_counted_against_290_k():
    terms = known_case.hand_terms(simple_path(), celsius=27.0)
    assert terms["source"] == pytest.approx(300.15 / 290, rel=1e-9)
    assert terms["feedback"] == pytest.approx(300.15 / 290 * 980 / 50, rel=1e-9)


def test_spice_terms_refer_contributions_to_the_source():
    gain = 0.5
    found = {name: 0.0 for name in known_case.NOISE}
    found.update({"input_noise": math.sqrt(30 * REFERENCE), "output_noise": gain * math.sqrt(30 * REFERENCE),
                  "source_noise": gain * math.sqrt(REFERENCE), "feedback_noise": gain * math.sqrt(20 * REFERENCE),
                  "base_outer_noise": gain * math.sqrt(0.25 * REFERENCE),
                  "base_inner_noise": gain * math.sqrt(0.75 * REFERENCE),
                  "base_shot_noise": gain * math.sqrt(8 * REFERENCE)})
    terms, total = known_case.spice_terms(found)
    assert total == pytest.approx(30, rel=1e-9)
    assert terms["source"] == pytest.approx(1, rel=1e-9)
    assert terms["feedback"] == pytest.approx(20, rel=1e-9)
    assert terms["base_resistance"] == pytest.approx(1, rel=1e-9)
    assert terms["base_shot"] == pytest.approx(8, rel=1e-9)
    assert total - sum(terms.values()) == pytest.approx(0, abs=1e-9)


def test_recorded_run_gives_the_known_answer():
    figures, failures = known_case.report(known_case.read_figures(case_text()))
    assert failures == []
    assert figures["factor_spice"] == pytest.approx(32.27, rel=1e-3)
    assert figures["factor_hand"] == pytest.approx(32.08, rel=1e-3)
    assert figures["feedback_hand"] == pytest.approx(20.70, rel=1e-3)
    assert figures["base_shot_hand"] == pytest.approx(9.579, rel=1e-3)


@pytest.mark.parametrize("name, factor", [
    ("feedback_noise", math.sqrt(2)),
    ("base_shot_noise", math.sqrt(2)),
    ("collector_shot_noise", math.sqrt(0.5)),
    ("ib_a", 2.0),
    ("rfb_ohm", 0.5),
    ("input_noise_large_load", math.sqrt(2)),
])
def test_a_factor_of_two_fails(name, factor):
    _, failures = known_case.report(known_case.read_figures(scaled(case_text(), name, factor)))
    assert failures


# --------------------------------------------------------------------------
# Missing or garbled results
# --------------------------------------------------------------------------

def test_missing_figure_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("base_shot_noise"))
    with pytest.raises(CheckFailed, match="base_shot_noise"):
        known_case.read_figures(text)


@pytest.mark.parametrize("garbled", ["input_noise = nan", "input_noise = 5.08e-09x", "input_noise = "])
def test_garbled_figure_fails(garbled):
    text = "\n".join(garbled if line.startswith("input_noise = ") else line for line in case_text().splitlines())
    with pytest.raises(CheckFailed):
        known_case.read_figures(text)


def test_figure_printed_twice_fails():
    with pytest.raises(CheckFailed, match="twice"):
        known_case.read_figures(case_text() + "\ninput_noise = 5.0e-09\n")


def test_empty_output_fails():
    with pytest.raises(CheckFailed):
        known_case.read_figures("")


def test_noise_at_another_frequency_fails():
    with pytest.raises(CheckFailed, match="Hz"):
        known_case.report(known_case.read_figures(scaled(case_text(), "noise_frequency", 10)))


def fake_kit(root):
    kit = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in ("models/cornerHBT.lib", "models/cornerRES.lib", "osdi/r3_cmc.osdi"):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("")


def fake_ngspice(folder, text, code):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("text, code", [
    ("ic_a = 1e-2", 0),
    ("Error: unknown subckt npn13G2", 0),
    ("", 1),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, text, code):
    fake_kit(tmp_path / "pdk")
    fake_ngspice(tmp_path / "bin", text, code)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert known_case.main(["known_case.py", str(tmp_path / "run")]) == 1


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert known_case.main(["known_case.py", str(tmp_path / "run")]) == 1


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def test_ngspice_gives_the_known_answer(tmp_path, capsys):
    assert known_case.main(["known_case.py", str(tmp_path / "run")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["factor_spice"]) == pytest.approx(float(printed["factor_hand"]), rel=0.01)
