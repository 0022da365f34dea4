#!/usr/bin/env python3
# ==========================================================================
# known_case.py
# Frozen-switch noise of one path against its known answer
# ==========================================================================
"""Frozen, the path is a time-invariant circuit: R_S into the emitter, R_FB
from collector to base, a noiseless load. Referred to the source EMF, the
noise voltages in series with R_FB and with the emitter pass as the source
does, and the load cancels, so

    F = T/T0 (1 + (R_FB + r_b + r_e) / R_S)
        + (2 q I_B + K_F I_B^A_F / f^B_F) Z_b^2 / (4 k T0 R_S)
        + 2 q I_C Z_c^2 / (4 k T0 R_S)

    Z_b = (beta R_FB' - r_pi) / (beta + 1),  Z_c = (r_pi + R_FB') / (beta + 1)

with R_FB' = R_FB + r_b, r_pi = 1 / g_pi and beta = g_m / g_pi of the
intrinsic device. It has the form of eq. 3.16 of the dissertation on HBT
N-path receivers (chapter 3.4.3) with gamma = 1 and no load term, with each
device source written with its own density rather than through r_pi.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from model.gain import SOURCE_OHMS  # noqa: E402

DECK = HERE / "known_case.sp"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_KELVIN = 290.0
CELSIUS = 27.0
FREQUENCY = 100e6
TIME_LIMIT_S = 300

TOTAL_TOLERANCE = 0.01
TERM_TOLERANCE = 0.05
SMALLEST_TERM = 0.05
LOAD_TOLERANCE = 0.005

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
OPERATING_POINT = ("ic_a", "ib_a", "gm_s", "gpi_s", "gx_s", "rbx_ohm", "re_ohm", "rfb_ohm",
                   "flicker_coefficient", "flicker_current_exponent", "flicker_frequency_exponent")
NOISE = ("noise_frequency", "input_noise", "output_noise", "source_noise", "feedback_noise", "device_noise",
         "base_shot_noise", "collector_shot_noise", "base_flicker_noise", "base_outer_noise",
         "base_inner_noise", "emitter_noise", "input_noise_large_load")
NEEDED = OPERATING_POINT + NOISE
TERMS = ("source", "feedback", "base_resistance", "emitter_resistance", "base_shot", "base_flicker",
         "collector_shot")


class CheckFailed(Exception):
    pass


# --------------------------------------------------------------------------
# ngspice output
# --------------------------------------------------------------------------

def read_figures(text, needed=NEEDED):
    """Every needed figure, once, as a finite number; anything else printed under a needed name fails."""
    found = {}
    for line in text.splitlines():
        words = line.strip().split(" = ")
        if len(words) != 2 or words[0] not in needed:
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match.group(2)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise CheckFailed(f"{words[0]}: not a number: {words[1]!r}")
        if words[0] in found:
            raise CheckFailed(f"{words[0]}: printed twice")
        found[words[0]] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise CheckFailed("ngspice printed no " + ", ".join(missing))
    return found


# --------------------------------------------------------------------------
# Noise factor, term by term
# --------------------------------------------------------------------------

def source_density(kelvin=REFERENCE_KELVIN, source_ohms=SOURCE_OHMS):
    return 4 * BOLTZMANN * kelvin * source_ohms


def hand_terms(found, celsius=CELSIUS, frequency=FREQUENCY, source_ohms=SOURCE_OHMS):
    """Noise factor terms of the frozen path from its operating point."""
    ratio = (celsius + 273.15) / REFERENCE_KELVIN
    r_base = found["rbx_ohm"] + 1 / found["gx_s"]
    r_feedback = found["rfb_ohm"] + r_base
    r_pi = 1 / found["gpi_s"]
    beta = found["gm_s"] * r_pi
    z_base = (beta * r_feedback - r_pi) / (beta + 1)
    z_collector = (r_pi + r_feedback) / (beta + 1)
    flicker = (found["flicker_coefficient"] * found["ib_a"] ** found["flicker_current_exponent"]
               / frequency ** found["flicker_frequency_exponent"])
    reference = source_density(REFERENCE_KELVIN, source_ohms)
    return {
        "source": ratio,
        "feedback": ratio * found["rfb_ohm"] / source_ohms,
        "base_resistance": ratio * r_base / source_ohms,
        "emitter_resistance": ratio * found["re_ohm"] / source_ohms,
        "base_shot": 2 * CHARGE * found["ib_a"] * z_base ** 2 / reference,
        "base_flicker": flicker * z_base ** 2 / reference,
        "collector_shot": 2 * CHARGE * found["ic_a"] * z_collector ** 2 / reference,
    }


def spice_terms(found, source_ohms=SOURCE_OHMS):
    """ngspice's output contributions, referred to the source EMF and divided by 4 k T0 R_S."""
    gain = found["output_noise"] / found["input_noise"]
    if not gain > 0:
        raise CheckFailed(f"gain from the source to the output is {gain}")
    reference = source_density(REFERENCE_KELVIN, source_ohms)

    def factor(*names):
        return sum((found[name] / gain) ** 2 for name in names) / reference

    terms = {
        "source": factor("source_noise"),
        "feedback": factor("feedback_noise"),
        "base_resistance": factor("base_outer_noise", "base_inner_noise"),
        "emitter_resistance": factor("emitter_noise"),
        "base_shot": factor("base_shot_noise"),
        "base_flicker": factor("base_flicker_noise"),
        "collector_shot": factor("collector_shot_noise"),
    }
    total = found["input_noise"] ** 2 / reference
    return terms, total


def compare(hand, spice, spice_total, spice_large_load):
    """Failures, each as a sentence; none when the simulation gives the known answer."""
    failures = []
    hand_total = sum(hand.values())
    if abs(spice_total / hand_total - 1) > TOTAL_TOLERANCE:
        failures.append(f"noise factor {spice_total:.4g} from ngspice against {hand_total:.4g} by hand")
    for name in TERMS:
        if hand[name] < SMALLEST_TERM and spice[name] < SMALLEST_TERM:
            continue
        if abs(spice[name] / hand[name] - 1) > TERM_TOLERANCE:
            failures.append(f"term {name}: {spice[name]:.4g} from ngspice against {hand[name]:.4g} by hand")
    if abs(spice_large_load / spice_total - 1) > LOAD_TOLERANCE:
        failures.append(f"noise factor moves with the noiseless load: {spice_total:.4g} and {spice_large_load:.4g}")
    return failures


# --------------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------------

def kit_files(pdk_root):
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    files = {"hbt": kit / "models" / "cornerHBT.lib", "res": kit / "models" / "cornerRES.lib",
             "r3_cmc": kit / "osdi" / "r3_cmc.osdi"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise CheckFailed("kit files missing: " + ", ".join(missing))
    return files


def simulate(folder, pdk_root):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = kit_files(pdk_root)
    (folder / "header.spice").write_text(
        f".lib {files['hbt']} hbt_typ\n"
        f".lib {files['res']} res_typ\n"
        ".option seed=1\n"
        f".temp {CELSIUS:g}\n")

    # rppd is an OSDI model, which ngspice must load before it reads the deck
    (folder / ".spiceinit").write_text(f"osdi '{files['r3_cmc']}'\n")
    shutil.copy(DECK, folder / DECK.name)

    try:
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise CheckFailed("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"ngspice gave no result after {TIME_LIMIT_S} s") from None
    text = done.stdout + done.stderr
    (folder / "known_case.log").write_text(text)
    if done.returncode != 0:
        raise CheckFailed(f"ngspice exited with {done.returncode}, see {folder / 'known_case.log'}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(("error", "warning")) or "interrupted" in lowered or "unknown" in lowered:
            raise CheckFailed(f"ngspice: {line.strip()}")
    return text


def report(found):
    hand = hand_terms(found)
    spice, spice_total = spice_terms(found)
    spice_large_load = found["input_noise_large_load"] ** 2 / source_density()
    if abs(found["noise_frequency"] / FREQUENCY - 1) > 1e-6:
        raise CheckFailed(f"noise taken at {found['noise_frequency']:.6g} Hz, not {FREQUENCY:.6g} Hz")
    hand_total = sum(hand.values())
    figures = {
        "ic_ma": 1e3 * found["ic_a"], "ib_ua": 1e6 * found["ib_a"], "beta_ac": found["gm_s"] / found["gpi_s"],
        "r_pi_ohm": 1 / found["gpi_s"], "r_fb_ohm": found["rfb_ohm"],
        "r_base_ohm": found["rbx_ohm"] + 1 / found["gx_s"], "r_emitter_ohm": found["re_ohm"],
    }
    for name in TERMS:
        figures[f"{name}_hand"] = hand[name]
        figures[f"{name}_spice"] = spice[name]
    figures.update({
        "left_out_spice": spice_total - sum(spice.values()), "factor_hand": hand_total, "factor_spice": spice_total,
        "factor_large_load_spice": spice_large_load,
        "nf_hand_db": 10 * math.log10(hand_total), "nf_spice_db": 10 * math.log10(spice_total),
        "difference_percent": 100 * (spice_total / hand_total - 1),
    })
    return figures, compare(hand, spice, spice_total, spice_large_load)


def main(argv):
    if len(argv) != 2:
        print("usage: known_case.py RUN_FOLDER", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CheckFailed("PDK_ROOT is not set")
        figures, failures = report(read_figures(simulate(argv[1], pdk_root)))
    except CheckFailed as failure:
        print(f"FAIL: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
