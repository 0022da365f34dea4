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
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import offset as offset_bench
import ripple
import spice_run
import tone
from bad_input import BadInput
from model import offset, quadrature, windows

FLO = 10e9
CELLS_INCLUDE = re.compile(r"^\s*\.include\s+\.\./circuits/", re.IGNORECASE)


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


def trim_codes(folder, header, netlist, level, vddl, codes, run):
    """Output and DAC current of the I and Q paths at each of the codes, from one deck."""
    lines, previous = [], 0
    for code in sorted(codes):
        for bit in range(offset.BITS):
            if (code ^ previous) >> bit & 1:
                lines.append(f"alter vb{bit} dc={vddl if code >> bit & 1 else 0}")
        previous = code
        lines += ["op", f"let out_i_c{code} = v(ip) - v(in)", f"let dac_i_c{code} = i(vsenip) - i(vsenin)",
                  f"let out_q_c{code} = v(qp) - v(qn)", f"let dac_q_c{code} = i(vsenqp) - i(vsenqn)",
                  f"print out_i_c{code} dac_i_c{code} out_q_c{code} dac_q_c{code}"]
    deck = spice_run.render("trim_codes.sp", folder, f"trim_codes_{run}.sp", header=header, netlist=netlist,
                            vbb=f"{level:.6g}", codes="\n".join(lines))
    printed = spice_run.run(deck)
    return {path: {code: tuple(spice_run.need(printed, f"out_{path}_c{code}", f"dac_{path}_c{code}"))
                   for code in codes} for path in ("i", "q")}


def bit_codes():
    """Mid-scale and each bit flipped against it."""
    return [offset.MID] + [offset.MID ^ (1 << bit) for bit in range(offset.BITS)]


def estimated_transfer(measured):
    """The DAC's part of the output at every code: measured codes as they are, the others from bit steps.

    The output pair bends the DAC's response, so bit steps about mid-scale
    only guide the search; every code the search tries is measured."""
    codes = sorted(measured)
    outputs = np.array([measured[code][0] for code in codes])
    currents = np.array([measured[code][1] for code in codes])
    _, transresistance = dac_transfer(outputs, currents)
    mid = measured[offset.MID][1]
    steps = [measured[offset.MID ^ (1 << bit)][1] - mid for bit in range(offset.BITS)]
    steps = [-step if (offset.MID >> bit) & 1 else step for bit, step in enumerate(steps)]
    transfer = np.array([offset.dac_volts(code, mid, steps) for code in range(1 << offset.BITS)])
    for code in codes:
        transfer[code] = measured[code][1]
    return transresistance * transfer, transresistance


def tried_codes(running, comparator, ripple, transfer):
    """Every code that the search tries, at both signs of the ripple, and the codes it ends on."""
    tried = set()
    for sign in (1, -1):
        code, codes = offset.search(lambda code: running + transfer[code] + sign * ripple > comparator)
        tried |= set(codes) | {code}
    return tried


def calibrated(measure, targets, measured, rounds=4):
    """Residual and code of each path, with every code that the searches try measured.

    measure(codes, run) returns {path: {code: (output, current)}}, and
    measured is what it returned for bit_codes() as run 0; targets maps each
    path to its running offset, comparator threshold and ripple."""
    for run in range(1, rounds + 1):
        transfers = {path: estimated_transfer(measured[path]) for path in targets}
        missing = set()
        for path, (running, comparator, ripple) in targets.items():
            missing |= tried_codes(running, comparator, ripple, transfers[path][0]) - set(measured[path])
        if not missing:
            results = {}
            for path, (running, comparator, ripple) in targets.items():
                transfer, transresistance = transfers[path]
                residual, code = offset.calibrate(running, comparator, ripple, transfer)
                results[path] = (residual, code, transfer, transresistance)
            return results
        more = measure(sorted(missing), run)
        for path in targets:
            measured[path].update(more[path])
    raise BadInput(f"the searches still try unmeasured codes after {rounds} rounds")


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

    def measure(codes, run):
        return trim_codes(folder, header, netlist, found["bb_v"], vddl, codes, run)

    # comparators and the first codes at the running levels, side by side
    thresholds, measured = spice_run.together(
        lambda: comparator_offsets(folder, header, netlist, found["output_v"]),
        lambda: measure(bit_codes(), 0))
    targets = {path: (1e-3 * found[f"offset_{path}_mv"], thresholds[path], 1e-3 * found[f"ripple_{path}_mv"])
               for path in ("i", "q")}

    printed = {}
    for path, (residual, code, transfer, _) in calibrated(measure, targets, measured).items():
        steps = [transfer[offset.MID ^ (1 << bit)] - transfer[offset.MID] for bit in range(offset.BITS)]
        printed[f"dac_lsb_{path}_mv"] = 1e3 * steps[0]
        printed[f"dac_msb_{path}_mv"] = -1e3 * steps[-1]
        printed[f"running_{path}_mv"] = found[f"offset_{path}_mv"]
        printed[f"ripple_{path}_mv"] = found[f"ripple_{path}_mv"]
        printed[f"comparator_{path}_mv"] = 1e3 * thresholds[path]
        printed[f"code_{path}"] = code
        printed[f"untrimmed_{path}_mv"] = 1e3 * (targets[path][0] + transfer[offset.MID])
        printed[f"offset_{path}_mv"] = 1e3 * residual
    vt = windows.thermal_voltage(celsius)
    first = windows.coefficients(found["grid"], windows.steering(found["bases"], vt), FLO)
    printed["irr_db"] = quadrature.irr_db(first, found["ratio_db"], found["phase_deg"])
    return printed


def compute(header, netlist, folder):
    return sample(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDL"]))


def main(argv):
    return spice_run.report("model_mc.py", compute, (BadInput,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
