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


def trim_codes(folder, header, netlist, level, vddl):
    """The DAC's part of the I and Q outputs at every code, in volts at the bba output.

    The bba's own offset in this deck is a different draw from offset10g's,
    so the DAC's part is taken as the bba's transresistance times the DAC's
    differential current, with the transresistance fitted over all codes."""
    lines, previous = [], 0
    for code in range(1 << offset.BITS):
        for bit in range(offset.BITS):
            if (code ^ previous) >> bit & 1:
                lines.append(f"alter vb{bit} dc={vddl if code >> bit & 1 else 0}")
        previous = code
        lines += ["op", f"let out_i_c{code} = v(ip) - v(in)", f"let dac_i_c{code} = i(vsenip) - i(vsenin)",
                  f"let out_q_c{code} = v(qp) - v(qn)", f"let dac_q_c{code} = i(vsenqp) - i(vsenqn)",
                  f"print out_i_c{code} dac_i_c{code} out_q_c{code} dac_q_c{code}"]
    deck = spice_run.render("trim_codes.sp", folder, "trim_codes.sp", header=header, netlist=netlist,
                            vbb=f"{level:.6g}", codes="\n".join(lines))
    printed = spice_run.run(deck)
    codes = range(1 << offset.BITS)
    found = {}
    for path in ("i", "q"):
        outputs = np.array(spice_run.need(printed, *[f"out_{path}_c{code}" for code in codes]))
        currents = np.array(spice_run.need(printed, *[f"dac_{path}_c{code}" for code in codes]))
        found[path] = dac_transfer(outputs, currents)
    return found


def dac_transfer(outputs, currents):
    """The DAC's part of the output at each code, and the transresistance it is taken through."""
    transresistance = np.polyfit(currents, outputs, 1)[0]
    return transresistance * np.asarray(currents), transresistance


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
    dacs = trim_codes(folder, header, netlist, found["bb_v"], vddl)
    printed = {}
    thresholds = comparator_offsets(folder, header, netlist, found["output_v"])
    for path in ("i", "q"):
        threshold = thresholds[path]
        transfer, _ = dacs[path]
        steps = np.diff(transfer)
        printed[f"dac_lsb_{path}_mv"] = 1e3 * float(np.mean(steps))
        printed[f"dac_dnl_{path}_lsb"] = float(np.max(np.abs(steps / np.mean(steps) - 1)))
        printed[f"dac_range_{path}_mv"] = 1e3 * float(transfer[-1] - transfer[0])
        run_volts = 1e-3 * found[f"offset_{path}_mv"]
        ripple_volts = 1e-3 * found[f"ripple_{path}_mv"]
        residual, code = offset.calibrate(run_volts, threshold, ripple_volts, transfer)
        printed[f"running_{path}_mv"] = found[f"offset_{path}_mv"]
        printed[f"ripple_{path}_mv"] = found[f"ripple_{path}_mv"]
        printed[f"comparator_{path}_mv"] = 1e3 * threshold
        printed[f"code_{path}"] = code
        printed[f"untrimmed_{path}_mv"] = 1e3 * (run_volts + transfer[offset.MID])
        printed[f"offset_{path}_mv"] = 1e3 * residual
    vt = windows.thermal_voltage(celsius)
    first = windows.coefficients(found["grid"], windows.steering(found["bases"], vt), FLO)
    printed["irr_db"] = quadrature.irr_db(first, found["ratio_db"], found["phase_deg"])
    return printed


def compute(header, netlist, folder):
    return sample(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDL"]))


def main(argv):
    return spice_run.report("model_mc.py", compute, (BadInput, tone.BadInput))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
