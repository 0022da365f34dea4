#!/usr/bin/env python3
# ==========================================================================
# model_mc.py
# Offset calibration and image rejection of one mismatch sample
# ==========================================================================
"""Command bench: runs offset10g, the trim DAC and the comparators with the
sample's mismatch, searches each path's trim with the model's SAR and prints
the residual, the untrimmed offset and the image rejection from the sample's
windows and baseband skews."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import offset as offset_bench
import ripple
import spice_run
import tone
from model import offset, quadrature, windows
from spice_run import SimulationFailed

FLO = 10e9
CELLS_INCLUDE = re.compile(r"^\s*\.include\s+\.\./circuits/", re.IGNORECASE)


class BadInput(Exception):
    pass


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def running(folder, header, netlist):
    """offset10g with the sample's mismatch; its cells come from signoff's netlist."""
    lines = (spice_run.ROOT / "benches" / "offset10g.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not CELLS_INCLUDE.match(line)]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {spice_run.ROOT}/circuits/mixer.sp"] + body) + "\n"
    deck = Path(folder) / "offset10g.sp"
    deck.write_text(text)
    printed = spice_run.run(deck)
    ratio_db, phase_deg = spice_run.need(printed, "bb_gain_ratio_db", "bb_phase_diff_deg")
    found = offset_bench.figures(folder)
    whole = tone.read_waves(Path(folder) / "offset.dat")
    start = offset_bench.START_S
    grid, late = ripple.uniform(whole, start, start + offset_bench.PERIODS / FLO, FLO)
    bases = [late[f"base{phase}"] for phase in (0, 90, 180, 270)]
    found["grid"], found["bases"] = grid, bases
    found["ratio_db"], found["phase_deg"] = ratio_db, phase_deg
    found["bb_v"] = float(np.mean(late["bip"]))
    found["output_v"] = float(np.mean(np.concatenate([late["ip"], late["in"]])))
    return found


def trim_steps(folder, header, netlist, level, vddl):
    """Each bit's step and the mid-scale value of the I and Q DACs, in volts at the bba output.

    The bba's own offset in this deck is a different draw from offset10g's,
    so the DAC's part is taken as the bba's transresistance times the DAC's
    differential current, with the transresistance fitted over the nine
    operating points."""
    toggles = []
    for bit in range(offset.BITS):
        node = f"vb{bit}"
        flipped = 0 if (offset.MID >> bit) & 1 else vddl
        kept = vddl if (offset.MID >> bit) & 1 else 0
        toggles += [f"alter {node} dc={flipped}", "op",
                    f"let out_i_b{bit} = v(ip) - v(in)", f"let dac_i_b{bit} = i(vsenip) - i(vsenin)",
                    f"let out_q_b{bit} = v(qp) - v(qn)", f"let dac_q_b{bit} = i(vsenqp) - i(vsenqn)",
                    f"print out_i_b{bit} dac_i_b{bit} out_q_b{bit} dac_q_b{bit}", f"alter {node} dc={kept}"]
    deck = spice_run.render("trim_steps.sp", folder, "trim_steps.sp", header=header, netlist=netlist,
                            vbb=f"{level:.6g}", high=f"{vddl:.6g}", toggles="\n".join(toggles))
    printed = spice_run.run(deck)
    names = ["mid"] + [f"b{bit}" for bit in range(offset.BITS)]
    found = {}
    for path in ("i", "q"):
        outputs = np.array(spice_run.need(printed, *[f"out_{path}_{name}" for name in names]))
        currents = np.array(spice_run.need(printed, *[f"dac_{path}_{name}" for name in names]))
        found[path] = dac_model(outputs, currents)
    return found


def dac_model(outputs, currents):
    """Mid-scale value, bit steps and transresistance from the mid-scale point and one point a bit flipped."""
    transresistance = np.polyfit(currents, outputs, 1)[0]
    steps = []
    for bit in range(offset.BITS):
        change = transresistance * (currents[bit + 1] - currents[0])
        steps.append(-change if (offset.MID >> bit) & 1 else change)
    return transresistance * currents[0], steps, transresistance


def comparator_offsets(folder, header, netlist, level):
    """Inputs at which each preamplifier balances; the latch's own offset, divided by that gain, is left out."""
    deck = spice_run.render("comparator_offset.sp", folder, "comparator_offset.sp", header=header,
                            netlist=netlist, vcm=f"{level:.6g}")
    spice_run.run(deck)
    table = spice_run.read_table(Path(folder) / "comparator.dat", "v-sweep")
    return {path: balance_point(table["v-sweep"], table[f"balance_{path}"]) for path in ("i", "q")}


def balance_point(inputs, balance):
    """The one input at which balance crosses zero, interpolated."""
    crossing = np.nonzero(np.sign(balance[1:]) != np.sign(balance[:-1]))[0]
    if len(crossing) != 1:
        raise BadInput(f"the preamplifier balances {len(crossing)} times over the sweep, not once")
    k = crossing[0]
    before, after = balance[k], balance[k + 1]
    return float(inputs[k] - before / (after - before) * (inputs[k + 1] - inputs[k]))

# --------------------------------------------------------------------------
# Sample
# --------------------------------------------------------------------------

def sample(folder, header, netlist, celsius, vddl):
    found = running(folder, header, netlist)
    dacs = trim_steps(folder, header, netlist, found["bb_v"], vddl)
    printed = {}
    thresholds = comparator_offsets(folder, header, netlist, found["output_v"])
    for path in ("i", "q"):
        threshold = thresholds[path]
        mid_volts, steps, transresistance = dacs[path]
        printed[f"dac_lsb_{path}_mv"] = 1e3 * abs(steps[0])
        printed[f"dac_range_{path}_mv"] = 1e3 * sum(abs(step) for step in steps)
        run_volts = 1e-3 * found[f"offset_{path}_mv"]
        ripple_volts = 1e-3 * found[f"ripple_{path}_mv"]
        residual, code = offset.calibrate(run_volts, threshold, ripple_volts, mid_volts, steps)
        printed[f"running_{path}_mv"] = found[f"offset_{path}_mv"]
        printed[f"ripple_{path}_mv"] = found[f"ripple_{path}_mv"]
        printed[f"comparator_{path}_mv"] = 1e3 * threshold
        printed[f"code_{path}"] = code
        printed[f"untrimmed_{path}_mv"] = 1e3 * (run_volts + mid_volts)
        printed[f"offset_{path}_mv"] = 1e3 * residual
    vt = windows.thermal_voltage(celsius)
    first = windows.coefficients(found["grid"], windows.steering(found["bases"], vt), FLO)
    printed["irr_db"] = quadrature.irr_db(first, found["ratio_db"], found["phase_deg"])
    return printed


def main(argv):
    try:
        header, netlist, folder = spice_run.setting()
        printed = sample(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDL"]))
    except (SimulationFailed, BadInput, tone.BadInput, ripple.BadInput, ValueError, KeyError) as error:
        print(f"error: model_mc.py: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
