#!/usr/bin/env python3
# ==========================================================================
# model_bench.py
# Model parameters from transistors, and the model's figures
# ==========================================================================
"""Command bench: simulates the blocks at the corner signoff sets, builds the
model from them and prints its figures beside the transistors' own."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ripple
import spice_run
import tone
from bad_input import BadInput
from model import compression, gain, noise, windows

FLO = 8e9
OFFSET = 100e6
FRF = FLO + OFFSET
BASES_S = (10e-9, 15e-9)
DRIVES = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)
BLOCKER_DBM = (-15, -10, -5, -2, 0, 2, 4, 6)


# --------------------------------------------------------------------------
# Extracted netlist
# --------------------------------------------------------------------------

def netlist_lines(netlist):
    text = Path(netlist).read_text().lower()
    return text.replace("\n+", " ").splitlines()


def quad_device(lines):
    """Instance parameters of the P0 quad device, as drawn."""
    for line in lines:
        words = line.split()
        if words and words[0] == "xmixer_xpath0_xq_switch" and "npn13g2" in words:
            return " ".join(words[words.index("npn13g2") + 1:])
    raise BadInput("no quad device xmixer_xpath0_xq_switch in the netlist")


def feedback_resistor(lines):
    """Geometry of the P0 feedback resistor, the rppd between base0 and bip."""
    for line in lines:
        words = line.split()
        if len(words) > 4 and "rppd" in words and {"xmixer_base0", "bip"} <= set(words[1:3]):
            return " ".join(word for word in words[words.index("rppd") + 1:] if word.startswith(("w=", "l=")))
    raise BadInput("no rppd between xmixer_base0 and bip in the netlist")


def star_capacitance(lines):
    """Extracted capacitance from the emitter star to every other net."""
    total = 0.0
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].startswith("c") and "xmixer_emitter" in words[1:3]:
            total += float(words[3])
    if total <= 0:
        raise BadInput("no extracted capacitance on xmixer_emitter")
    return total


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def chain(folder, header, netlist):
    deck = spice_run.render("chain8g.sp", folder, "chain8g.sp", header=header, netlist=netlist, root=spice_run.ROOT)
    spice_run.run(deck)
    whole = tone.read_waves(Path(folder) / "chain.dat")
    waves = tone.window(whole)
    i_out, _ = tone.baseband(waves)
    found = {"gain_db": tone.gain_db(i_out), "s11_db": tone.s11_db(waves, FRF)}
    start, stop = BASES_S
    grid, late = ripple.uniform(whole, start, stop, FLO)
    found["grid"] = grid
    found["bases"] = [late[f"base{phase}"] for phase in (0, 90, 180, 270)]
    found["tail_amps"] = float(np.mean(late["tail"]))
    found["collector_v"] = float(np.mean(late["bip"]))
    found["emitter_v"] = float(np.mean(late["emit"]))
    return found


def device(folder, header, drawn, resistor, vce, tail_amps, swing):
    deck = spice_run.render("device.sp", folder, "device.sp", header=header, vce=f"{vce:.6g}", device=drawn,
                            rfb=resistor)
    (r_fb,) = spice_run.need(spice_run.run(deck), "r_fb")
    sweep = spice_run.read_table(Path(folder) / "device_dc.dat", "v-sweep")
    vbe, ic, ib = sweep["v-sweep"], sweep["ic"], sweep["ib"]
    if not ic[0] < tail_amps < ic[-1]:
        raise BadInput(f"the DC sweep gives {ic[0]:.3g} to {ic[-1]:.3g} A, not the tail's {tail_amps:.3g} A")
    von = float(np.interp(tail_amps, ic, vbe))
    gm = float(np.interp(von, vbe, np.gradient(ic, vbe)))
    beta = float(tail_amps / np.interp(von, vbe, ib))
    deck = spice_run.render("device_ac.sp", folder, "device_ac.sp", header=header, vce=f"{vce:.6g}", device=drawn,
                            von=f"{von:.6g}", voff=f"{von - swing:.6g}", frf=f"{FRF:.6g}")
    ft_hz, c_off = spice_run.need(spice_run.run(deck), "ft_hz", "c_off")
    return {"r_fb": r_fb, "von": von, "gm": gm, "beta": beta, "ft_hz": ft_hz, "c_off": c_off}


def baseband(folder, header, netlist):
    deck = spice_run.render("baseband.sp", folder, "baseband.sp", header=header, netlist=netlist,
                            root=spice_run.ROOT, frf=f"{FRF:.6g}")
    printed = spice_run.run(deck)

    def pair(name):
        real, imag = spice_run.need(printed, f"{name}_re", f"{name}_im")
        return complex(real, imag)

    return {name: pair(name) for name in ("z_bb", "bba", "fb", "z_bb1g", "fb1g", "z_base")}


def bba_compression(folder, header, netlist, level):
    """The bba's 1 dB point at 1 GHz as a differential input amplitude."""
    stages, outputs = [], []
    for index, drive in enumerate(DRIVES):
        stages += [f"vp{index} p{index} 0 dc {level:.6g} sin({level:.6g} {drive / 2:.6g} 1g)",
                   f"vn{index} n{index} 0 dc {level:.6g} sin({level:.6g} {-drive / 2:.6g} 1g)",
                   f"xbba{index} p{index} n{index} op{index} on{index} sp{index} sn{index} vcc 0 bba",
                   f"cw_sp{index} sp{index} 0 20f", f"cw_sn{index} sn{index} 0 20f",
                   f"cl_op{index} op{index} 0 0.5p", f"cl_on{index} on{index} 0 0.5p"]
        outputs += [f"op{index}", f"on{index}"]
    deck = spice_run.render("bba_1db.sp", folder, "bba_1db.sp", header=header, netlist=netlist,
                            stages="\n".join(stages), outputs=" ".join(outputs))
    spice_run.run(deck)
    waves = tone.read_waves(Path(folder) / "bba_1db.dat")
    late = tone.window(waves, 3e-9, 5e-9)
    gains = np.array([abs(tone.phasor(late["time"], late[f"op{index}"] - late[f"on{index}"], 1e9)) / drive
                      for index, drive in enumerate(DRIVES)])
    return one_db_point(DRIVES, gains)


def one_db_point(drives, gains):
    """Drive at which the gain has fallen 1 dB below the smallest drive's."""
    loss = 20 * np.log10(gains[0] / np.asarray(gains))
    above = np.nonzero(loss >= 1.0)[0]
    if len(above) == 0:
        raise BadInput(f"no 1 dB compression up to {drives[-1]} V; the largest loss is {loss.max():.2f} dB")
    k = above[0]
    if k == 0:
        raise BadInput("the smallest drive is already compressed")
    return float(np.interp(1.0, [loss[k - 1], loss[k]], [drives[k - 1], drives[k]]))


def bba_noise(folder, header, netlist, level):
    deck = spice_run.render("bba_noise.sp", folder, "bba_noise.sp", header=header, netlist=netlist,
                            vbb=f"{level:.6g}")
    (density,) = spice_run.need(spice_run.run(deck), "input_noise")
    return density


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

def build(found, celsius):
    vt = windows.thermal_voltage(celsius)
    fractions = windows.steering(found["bases"], vt)
    first = windows.coefficients(found["grid"], fractions, FLO)
    return gain.Mixer(
        gm=found["gm"], beta=found["beta"], ft_hz=found["ft_hz"], tail_amps=found["tail_amps"],
        off_farads=found["c_off"], wire_farads=found["star_farads"], first=first,
        overlap_siemens=windows.overlap_conductance(found["grid"], fractions, found["tail_amps"], vt),
        baseband=found["z_bb"], feedback=found["fb"], base_rf=found["z_base"], bba=found["bba"], vt=vt)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def measure(header, netlist, folder):
    lines = netlist_lines(netlist)
    drawn, resistor, star = quad_device(lines), feedback_resistor(lines), star_capacitance(lines)

    # transistor reference, and the baseband network, which needs no level from it
    found, network = spice_run.together(lambda: chain(folder, header, netlist),
                                        lambda: baseband(folder, header, netlist))
    swing = windows.lo_swing(found["bases"])
    found["swing_v"] = swing
    found["edge_s"] = windows.edge_time(found["grid"], found["bases"])
    found["star_farads"] = star
    found.update(network)

    # device and bba at the levels of the reference
    vce = found["collector_v"] - found["emitter_v"]
    level = found["collector_v"]
    quad, one_db, density = spice_run.together(
        lambda: device(folder, header, drawn, resistor, vce, found["tail_amps"], swing),
        lambda: bba_compression(folder, header, netlist, level),
        lambda: bba_noise(folder, header, netlist, level))
    found.update(quad)
    found["bba_1db_v"] = one_db
    found["bba_noise"] = density
    return found


def figures(found, celsius, folder):
    mixer = build(found, celsius)
    solved = gain.solve(mixer, FLO)
    printed = {
        "tail_ma": 1e3 * found["tail_amps"], "gm_on_s": found["gm"], "beta_on": found["beta"],
        "ft_ghz": found["ft_hz"] / 1e9, "c_off_ff": 1e15 * found["c_off"], "star_ff": 1e15 * found["star_farads"],
        "r_fb_ohm": found["r_fb"], "lo_swing_mv": 1e3 * found["swing_v"], "edge_ps": 1e12 * found["edge_s"],
        "z_bb_ohm": abs(found["z_bb"]), "feedback_ratio": abs(found["fb"]), "bba_gain": abs(found["bba"]),
        "bba_1db_mv": 1e3 * found["bba_1db_v"], "bba_noise_nv": 1e9 * found["bba_noise"],
        "gamma": solved["gamma"], "rsw_ohm": solved["rsw_ohm"], "fm_ghz": solved["fm_ghz"],
        "zsh_ohm": solved["zsh_ohm"], "rol_ohm": solved["rol_ohm"],
        "model_s11_db": solved["s11_db"], "transistor_s11_db": found["s11_db"],
        "model_gain_db": solved["gain_db"], "transistor_gain_db": found["gain_db"],
        "gain_diff_db": solved["gain_db"] - found["gain_db"],
        "gain_error_db": abs(solved["gain_db"] - found["gain_db"]),
    }
    sweep = {dbm: compression.blocker_loss(mixer, solved, dbm, found["z_bb1g"], found["fb1g"], found["bba_1db_v"])
             for dbm in BLOCKER_DBM}
    printed["blocker5_loss_db"] = sweep[-5][0]
    printed["blocker0_loss_db"], at_bba = sweep[0]
    printed["blocker0_bba_mv"] = 1e3 * at_bba
    with open(Path(folder) / "blocker_sweep.csv", "w") as table:
        table.write("blocker_dbm,loss_db\n")
        for dbm, (loss, _) in sweep.items():
            table.write(f"{dbm},{loss:.4f}\n")
    terms = noise.receiver_terms(mixer, solved, found["r_fb"], found["bba_noise"])
    for name, value in terms.items():
        printed[f"nf_term_{name}"] = value
    printed["nf_model_db"] = noise.figure_db(terms)
    return printed


def compute(header, netlist, folder):
    celsius = float(os.environ["SIGNOFF_TEMP"])
    return figures(measure(header, netlist, folder), celsius, folder)


def main(argv):
    return spice_run.report("model_bench.py", compute, (BadInput,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
