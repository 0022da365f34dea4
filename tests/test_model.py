# ==========================================================================
# test_model.py
# Known answers of the model's equations
# ==========================================================================

import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench
import model_mc
import spice_run
import tone
from bad_input import BadInput
from model import compression, gain, noise, offset, quadrature, windows

VT = windows.thermal_voltage(27)
FLO = 10e9
POINTS = 400


def grid(periods=4):
    count = periods * POINTS
    return np.arange(count) / (count * FLO) * periods


def rectangles(time, widths=(0.25, 0.25, 0.25, 0.25)):
    """Four windows that tile the period, path n starting where n - 1 ends."""
    phase = (time * FLO) % 1
    starts = np.cumsum((0,) + tuple(widths[:-1]))
    return [((phase >= start) & (phase < start + width)).astype(float) for start, width in zip(starts, widths)]


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

def test_two_bases_share_by_the_exponential():
    bases = np.array([[VT * math.log(3)], [0.0], [-1.0], [-1.0]])
    shares = windows.steering(bases, VT)[:, 0]
    assert shares[0] == pytest.approx(0.75, rel=1e-3)
    assert shares[1] == pytest.approx(0.25, rel=1e-3)


def test_ideal_windows_give_gamma():
    time = grid()
    first = windows.coefficients(time, rectangles(time), FLO)
    assert abs(first[0]) == pytest.approx(windows.ideal_coefficient(), rel=1e-3)
    assert windows.gamma(first) == pytest.approx(2 / math.pi ** 2, rel=1e-3)
    assert np.angle(first[1] / first[0]) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_partial_periods_fail():
    time = grid()[:-7]
    with pytest.raises(ValueError):
        windows.harmonic(time, np.ones_like(time), FLO)


def test_overlap_of_linear_edges_matches_the_integral_of_eq_3_9():
    time = grid(2)
    period, edge, swing = 1 / FLO, 15e-12, 0.4
    phase = (time * FLO) % 1

    def base(start):
        # trapezoid: rise over edge, flat, fall over edge
        offset_t = ((phase - start) % 1) * period
        rise = np.clip(offset_t / edge, 0, 1)
        fall = np.clip((period / 4 + edge - offset_t) / edge, 0, 1)
        return swing * np.minimum(rise, fall)

    bases = [base(start) for start in (0, 0.25, 0.5, 0.75)]
    tail, gm = 12e-3, 12e-3 / VT
    measured = windows.overlap_conductance(time, windows.steering(bases, VT), tail, VT)
    expected = windows.triangle_overlap_conductance(gm, swing, edge, period, VT)
    assert measured == pytest.approx(expected, rel=0.1)


def test_swing_and_edge_of_a_known_pulse():
    time = grid(2)
    phase = (time * FLO) % 1
    edge = 0.1
    pulse = 0.4 * np.clip(np.minimum(phase / edge, (0.5 - phase) / edge), 0, 1)
    assert windows.lo_swing([pulse] * 4) == pytest.approx(0.4)
    assert windows.edge_time(time, [pulse] * 4) == pytest.approx(edge / FLO, rel=0.02)


# --------------------------------------------------------------------------
# Gain and impedance
# --------------------------------------------------------------------------

def test_switch_resistance_eq_3_2():
    assert gain.switch_resistance(0.5, 99, 0.2, 500).real == pytest.approx(2 + 1.0, rel=1e-9)


def test_harmonic_shunt_eq_3_6():
    sinc2 = (math.sin(math.pi / 4) / (math.pi / 4)) ** 2
    omega_m = 4 * 2 * math.pi * 1e9 / 0.4
    expected = 0.1 * sinc2 / (1 - sinc2) * (1 + 1 / (0.4 + 0.1)) * 50
    assert gain.harmonic_shunt(1e9, omega_m, 0.1, 50) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.1 * 4.28 * 3 * 50, rel=0.01)


def lossless(baseband=200.0, bba=4.0):
    time = grid()
    return gain.Mixer(gm=1e6, beta=1e9, ft_hz=1e20, tail_amps=1e3, off_farads=0, wire_farads=1e-30,
                      first=windows.coefficients(time, rectangles(time), FLO), overlap_siemens=1e-12,
                      baseband=baseband, feedback=1.0, base_rf=0.0, bba=bba, vt=VT)


def expected_gain_db(load, bba=4.0):
    """Gamma divider with the least harmonic shunt, 4.28 R_S as rho goes to zero, written out by hand."""
    gamma, c1 = 2 / math.pi ** 2, windows.ideal_coefficient()
    virtual = gamma * load
    shunt = 0.8106 / 0.1894 * 50
    port = virtual * shunt / (virtual + shunt)
    path = c1 * (1 / (50 + port)) * (port / virtual) * load
    return 20 * math.log10(bba * 2 * path / 0.5), port


def test_gain_with_no_switch_loss():
    solved = gain.solve(lossless(), FLO)
    gain_db, port = expected_gain_db(200.0)
    assert solved["gain_db"] == pytest.approx(gain_db, abs=0.02)
    assert solved["z_in"].real == pytest.approx(port, rel=0.01)


def test_overlap_is_a_shunt_on_each_path():
    mixer = lossless()
    mixer.overlap_siemens = 1 / 200
    assert gain.solve(mixer, FLO)["gain_db"] == pytest.approx(expected_gain_db(100.0)[0], abs=0.02)


def test_network_divides_like_eq_3_3():
    mixer = lossless()
    shunt = 0.8106 / 0.1894 * 50
    gain_db, port = expected_gain_db(200.0)
    reached = gain.network(mixer, 0.0, shunt, 200.0, 1.0)
    assert reached["port"].real == pytest.approx(port, rel=1e-3)
    assert 20 * math.log10(4.0 * 2 * abs(reached["path"]) / 0.5) == pytest.approx(gain_db, abs=0.01)

    # the divider scales the load that the port sees, R_SW adds in series
    halved = gain.network(mixer, 0.0, shunt, 200.0, 0.5)
    assert halved["port"] == pytest.approx(gain.network(mixer, 0.0, shunt, 100.0, 1.0)["port"], rel=1e-9)
    series = gain.network(mixer, 10.0, shunt, 200.0, 1.0)
    assert series["z_in"] - reached["z_in"] == pytest.approx(10.0, rel=1e-9)
    assert abs(series["path"] / reached["path"]) == pytest.approx(abs((50 + port) / (60 + port)), rel=1e-3)


# --------------------------------------------------------------------------
# Image rejection
# --------------------------------------------------------------------------

def test_closed_form():
    assert quadrature.gain_phase_irr_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert quadrature.gain_phase_irr_db(1.01, 0.0) == pytest.approx(46.06, abs=0.01)


def test_baseband_skews_set_the_image_rejection():
    time = grid()
    first = windows.coefficients(time, rectangles(time), FLO)
    assert quadrature.irr_db(first) > 80
    assert quadrature.irr_db(first, 0, 1.0) == pytest.approx(41.18, abs=0.05)
    assert quadrature.irr_db(first, 20 * math.log10(1.01), 0) == pytest.approx(46.06, abs=0.05)
    swapped = first[[0, 3, 2, 1]]
    assert quadrature.irr_db(swapped, 0, 1.0) == pytest.approx(41.18, abs=0.05)


def test_wider_i_windows_unbalance_the_gains():
    time = grid()
    phase = (time * FLO + 0.5 / POINTS) % 1
    centred = [(abs(((phase - (n / 4 + 0.125)) + 0.5) % 1 - 0.5) < width / 2).astype(float)
               for n, width in enumerate((0.26, 0.24, 0.26, 0.24))]
    first = windows.coefficients(time, centred, FLO)
    ratio = math.sin(math.pi * 0.24) / math.sin(math.pi * 0.26)
    assert abs(quadrature.balance(first)) == pytest.approx(ratio, rel=1e-3)


# --------------------------------------------------------------------------
# Compression
# --------------------------------------------------------------------------

def test_third_order_coefficient_by_inversion():
    gm, degeneration = 0.45, 50.0
    first, third = compression.quad_coefficients(gm, VT, degeneration)
    amps = gm * VT
    volts = np.linspace(-2e-3, 2e-3, 41)

    def current(drive):
        # V_in = v_T ln(I / I_0) + R (I - I_0), solved by bisection
        low, high = 1e-9, 1.0
        for _ in range(200):
            middle = (low + high) / 2
            if VT * math.log(middle / amps) + degeneration * (middle - amps) > drive:
                high = middle
            else:
                low = middle
        return middle - amps

    fit = np.polyfit(volts, [current(v) for v in volts], 3)
    assert fit[2] == pytest.approx(first, rel=1e-4)
    assert fit[0] == pytest.approx(third, rel=0.05)


def test_blocker_reaches_the_bba_through_the_network():
    mixer = lossless()
    solved = gain.solve(mixer, FLO)
    loss, at_bba = compression.blocker_loss(mixer, solved, -10, 200.0, 1.0, 2.0)

    # at the gain's own offset the blocker's differential amplitude is the
    # source EMF times the gain to the bba input, the output over the bba's 4
    emf = 2 * math.sqrt(2 * 50 * 1e-4)
    assert at_bba == pytest.approx(emf * 10 ** (solved["gain_db"] / 20) * 0.5 / 4.0, rel=1e-9)
    assert loss == pytest.approx(-20 * math.log10(1 - 0.254 * (at_bba / 2.0) ** 2), rel=5e-3)

    # a bba that is not reached by the blocker at its offset loses nothing
    quiet, at_bba = compression.blocker_loss(mixer, solved, -10, 1e-3, 1.0, 2.0)
    assert at_bba < 1e-4 and quiet == pytest.approx(0, abs=1e-6)


def test_blocker_compresses_the_degenerated_quad():
    vt, gm, beta, base = VT, 0.4, 99.0, 500.0
    mixer = lossless()
    mixer.gm, mixer.tail_amps, mixer.beta, mixer.base_rf = gm, gm * vt, beta, base
    solved = {"gamma": 0.2, "rsw_ohm": 1 / gm, "zsh_ohm": 200.0}
    loss, _ = compression.blocker_loss(mixer, solved, 0, 1e-3, 1.0, 1e3)

    # eq. 3.21 with R_degen = R_S + gamma Z_base / (beta + 1), written out
    loop = gm * (50 + 0.2 * base / (beta + 1))
    ratio = (1 - 2 * loop) / (6 * vt ** 2 * (1 + loop) ** 4)
    scale = 1 + 1.5 * ratio * compression.blocker_emf(0) ** 2
    assert 0 < scale < 1
    assert loss == pytest.approx(-20 * math.log10(scale), rel=1e-6)


def test_blocker_emf_and_bba_scale():
    assert compression.blocker_emf(0) == pytest.approx(0.6325, rel=1e-3)
    assert compression.limiter_gain(compression.limiter_one_db()) == pytest.approx(1 - compression.ONE_DB, rel=1e-6)
    assert compression.bba_scale(1.0, 0.1) == pytest.approx(1 - 0.254 * 0.1 ** 2, rel=2e-5)
    assert 0 < compression.bba_scale(1.0, 5.0) < compression.bba_scale(1.0, 2.0) < 1
    assert compression.loss_db(compression.bba_scale(1.0, 0.0)) == pytest.approx(0, abs=1e-9)
    assert compression.loss_db(-0.1) == math.inf


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def test_noise_terms_eq_3_16():
    terms = noise.terms(0.2, 1000, 600, 300, 25, 50)
    assert terms["feedback"] == pytest.approx(4.0)
    assert terms["base_shot"] == pytest.approx(200 ** 2 / (2 * 600 * 50))
    assert terms["collector_shot"] == pytest.approx(800 ** 2 / (600 * 50 * 300))
    assert terms["baseband_load"] == pytest.approx(15800 ** 2 / (300 ** 2 * 25 * 50))
    assert noise.figure_db({"one": 1.0}) == pytest.approx(10 * math.log10(2))


def test_receiver_noise_takes_the_port_and_the_gain_to_the_bba():
    mixer = lossless()
    mixer.beta, mixer.tail_amps = 100.0, 10e-3
    solved = gain.solve(mixer, FLO)
    terms = noise.receiver_terms(mixer, solved, 1000.0, 10e-9)

    gamma = 2 / math.pi ** 2
    virtual = gamma * 200.0
    port = virtual * solved["zsh_ohm"] / (virtual + solved["zsh_ohm"])
    r_pi = 100.0 * VT / 10e-3
    assert terms["feedback"] == pytest.approx(gamma * 1000 / 50, rel=1e-3)
    assert terms["baseband_load"] == pytest.approx(
        (r_pi + gamma * 1000 + 100 * 50) ** 2 / (100 ** 2 * port * 50), rel=1e-3)
    to_bba = 10 ** (solved["gain_db"] / 20) * 0.5 / 4.0
    assert terms["bba"] == pytest.approx((10e-9 / to_bba) ** 2 / (4 * noise.BOLTZMANN * 290 * 50), rel=1e-9)
    assert list(terms) == ["feedback", "base_shot", "collector_shot", "baseband_load", "bba"]


def test_bba_noise_referred_to_the_source():
    source = math.sqrt(4 * noise.BOLTZMANN * 290 * 50)
    assert noise.bba_term(source, 1.0) == pytest.approx(1.0)
    assert noise.bba_term(source, 2.0) == pytest.approx(0.25)


# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------

def test_search_settles_below_the_crossing():
    for target in (0, 1, 77, 128, 200, 255):
        code, tried = offset.search(lambda code: code > target)
        assert code == target and tried[0] == 128 and len(tried) == 8


def ideal(mid=0.0):
    steps = [1e-3 * (1 << bit) for bit in range(8)]
    return [offset.dac_volts(code, mid, steps) for code in range(256)]


def test_superposed_steps_make_a_binary_dac():
    transfer = ideal(0.5)
    assert transfer[128] == pytest.approx(0.5) and transfer[0] == pytest.approx(0.5 - 0.128)
    assert np.allclose(np.diff(transfer), 1e-3)


def test_calibration_with_an_ideal_dac_clips_at_its_range():
    residual, code = offset.calibrate(0.0405, 0.0, 0.0, ideal())
    assert code == 87 and residual == pytest.approx(-0.0005, abs=1e-9)
    residual, code = offset.calibrate(-0.5, 0.0, 0.0, ideal())
    assert code == 255 and residual == pytest.approx(-0.5 + 0.127)
    residual, code = offset.calibrate(0.5, 0.0, 0.0, ideal())
    assert code == 0 and residual == pytest.approx(0.5 - 0.128)
    with pytest.raises(ValueError):
        offset.calibrate(0.0, 0.0, 0.0, ideal()[:255])


def test_calibration_lands_on_the_comparator_offset():
    residual, _ = offset.calibrate(0.0, 0.004, 0.0, ideal())
    assert 0.003 <= residual <= 0.004
    residual, _ = offset.calibrate(0.0, -0.004, 0.0, ideal())
    assert -0.005 <= residual <= -0.004


def test_a_gap_at_the_major_carry_shows_in_the_residual():
    transfer = ideal()
    transfer[:128] = [value - 0.003 for value in transfer[:128]]
    residual, code = offset.calibrate(0.0015, 0.0, 0.0, transfer)
    assert code == 127 and residual == pytest.approx(0.0015 - 0.001 - 0.003)


def test_ripple_counts_at_its_worse_sign():
    calm, _ = offset.calibrate(0.0103, 0.0, 0.0, ideal())
    rough, _ = offset.calibrate(0.0103, 0.0, 0.002, ideal())
    assert abs(rough) > abs(calm)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_search_matches_the_rtl(tmp_path):
    generator = np.random.default_rng(7)
    tables = [np.arange(256) > target for target in (0, 45, 128, 129, 254)]
    tables += [generator.random(256) > 0.5 for _ in range(5)]
    for index, table in enumerate(tables):
        (tmp_path / f"table_{index}.mem").write_text("\n".join("1" if bit else "0" for bit in table) + "\n")
    binary = tmp_path / "sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "cal_sar.sv"),
                    str(ROOT / "tests" / "cases" / "model" / "sar_table_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+cases={len(tables)}"], cwd=tmp_path, check=True,
                          capture_output=True, text=True)
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("code "))
    assert len(found) == len(tables)
    for index, table in enumerate(tables):
        expected, _ = offset.search(lambda code: bool(table[code]))
        assert int(found[f"code {index}"]) == expected


# --------------------------------------------------------------------------
# Bench parts
# --------------------------------------------------------------------------

def test_one_db_point():
    drives = (0.1, 0.2, 0.3, 0.4)
    gains = [4.0, 4.0 * 10 ** (-0.5 / 20), 4.0 * 10 ** (-1.5 / 20), 1.0]
    assert model_bench.one_db_point(drives, gains) == pytest.approx(0.25)
    with pytest.raises(model_bench.BadInput):
        model_bench.one_db_point(drives, [4.0, 3.9, 3.8, 3.7])


def test_balance_point_in_both_directions():
    inputs = np.linspace(-0.01, 0.01, 21)
    assert model_mc.balance_point(inputs, 3.0 * (inputs - 0.0025)) == pytest.approx(0.0025)
    assert model_mc.balance_point(inputs, -3.0 * (inputs + 0.0025)) == pytest.approx(-0.0025)
    with pytest.raises(model_mc.BadInput):
        model_mc.balance_point(inputs, np.cos(400 * inputs))


def test_dac_transfer_known_answer():
    transresistance = -4000.0
    currents = 1e-6 + 1e-7 * (np.arange(256) - 128)
    outputs = 0.02 + transresistance * currents
    transfer, fitted = model_mc.dac_transfer(outputs, currents)
    assert fitted == pytest.approx(transresistance)
    assert transfer[128] == pytest.approx(-0.004)
    assert transfer[1] - transfer[0] == pytest.approx(-4e-4)


def bent_dac(code):
    """A DAC whose output pair bends: 1.5 mV a code, compressed away from mid-scale, 4 uA a volt."""
    volts = 1.5e-3 * (code - 128)
    volts = 0.25 * math.tanh(volts / 0.25)
    return volts * 1.0, volts / 250e3 * 1e3


def test_searches_try_only_measured_codes():
    calls = []

    def measure(codes, run):
        calls.append(list(codes))
        return {path: {code: bent_dac(code) for code in codes} for path in ("i", "q")}

    targets = {"i": (0.0404, 0.0003, 1e-5), "q": (-0.1507, -0.0002, 1e-5)}
    results = model_mc.calibrated(measure, targets, measure(model_mc.bit_codes(), 0))
    full = np.array([bent_dac(code) for code in range(256)])
    transresistance = np.polyfit(full[:, 1], full[:, 0], 1)[0]
    for path, (running, comparator, ripple) in targets.items():
        truth = transresistance * full[:, 1]
        residual, code = offset.calibrate(running, comparator, ripple, truth)
        assert results[path][1] == code
        assert results[path][0] == pytest.approx(residual, abs=1e-6)
    assert sum(len(codes) for codes in calls) < 60


def test_searches_that_never_settle_fail():
    def measure(codes, run):
        return {path: {code: bent_dac(code) for code in codes} for path in ("i",)}

    with pytest.raises(model_mc.BadInput):
        model_mc.calibrated(measure, {"i": (0.04, 0.0, 0.0)}, measure(model_mc.bit_codes(), 0), rounds=0)


def test_netlist_readers(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nXmixer_xpath0_xq_switch bip xmixer_base0 xmixer_emitter vss npn13g2 nx=6\n"
                       "X3 xmixer_base0 bip vss rppd l=3.62u w=1u b=0\nCw1 rf xmixer_emitter 2e-15\n"
                       "Cw2 xmixer_emitter vss 3e-15\n.ends\n")
    lines = model_bench.netlist_lines(netlist)
    assert model_bench.quad_device(lines) == "nx=6"
    assert model_bench.feedback_resistor(lines) == "l=3.62u w=1u"
    assert model_bench.star_capacitance(lines) == pytest.approx(5e-15)
    netlist.write_text(".subckt core a b\n.ends\n")
    with pytest.raises(model_bench.BadInput):
        model_bench.quad_device(model_bench.netlist_lines(netlist))


def test_printed_figures_and_tables(tmp_path):
    assert spice_run.parse("r_fb = 1.000e+03\nv(bip) = 2.3\njunk\n") == {"r_fb": 1000.0}
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.need({"a": 1.0}, "a", "b")
    table = tmp_path / "device_dc.dat"
    table.write_text(" v-sweep ic ib\n" + "".join(f" {0.7 + k * 1e-3} {k * 1e-4} {k * 1e-6}\n" for k in range(12)))
    assert len(spice_run.read_table(table, "v-sweep")["ic"]) == 12
    table.write_text(" v-sweep ic ib\n 0.7 1e-3\n" + "".join(" 0.7 1e-3 1e-5\n" for _ in range(12)))
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.read_table(table, "v-sweep")
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.read_table(tmp_path / "absent.dat", "v-sweep")


def test_an_unfilled_template_fails(tmp_path):
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.render("device.sp", tmp_path, "device.sp", header="h.spice")


def test_one_error_class_for_every_reader():
    assert model_bench.BadInput is BadInput and model_mc.BadInput is BadInput and tone.BadInput is BadInput


# --------------------------------------------------------------------------
# Runs side by side
# --------------------------------------------------------------------------

def sleeper(index, seconds, ended=None):
    def task():
        time.sleep(seconds)
        if ended is not None:
            ended.append(index)
        return index
    return task


def failing(message, seconds=0.0):
    def task():
        time.sleep(seconds)
        raise spice_run.SimulationFailed(message)
    return task


def test_results_come_in_the_given_order():
    tasks = [sleeper(index, 0.2 * (4 - index)) for index in range(4)]
    start = time.monotonic()
    assert spice_run.together(*tasks, workers=4) == [0, 1, 2, 3]
    assert time.monotonic() - start < 1.6
    assert spice_run.together(*tasks, workers=1) == [0, 1, 2, 3]
    assert spice_run.together(workers=3) == []


def test_a_failed_run_fails_once_the_others_end():
    ended = []
    with pytest.raises(spice_run.SimulationFailed, match="first"):
        spice_run.together(sleeper(0, 0.2, ended), failing("first"), workers=2)
    assert ended == [0]

    # the first failure in the given order, whichever ends first
    for workers in (1, 2):
        with pytest.raises(spice_run.SimulationFailed, match="slow"):
            spice_run.together(failing("slow", 0.2), failing("quick"), workers=workers)
        with pytest.raises(spice_run.SimulationFailed, match="quick"):
            spice_run.together(failing("quick"), failing("slow", 0.2), workers=workers)


def test_a_failed_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))

    def compute(header, netlist, folder):
        good, = spice_run.together(sleeper(0, 0.0))
        spice_run.together(sleeper(1, 0.1), failing("deck broke"), workers=2)
        return {"good": good}

    assert spice_run.report("bench.py", compute) == 1
    printed = capsys.readouterr()
    assert "deck broke" in printed.err and "good" not in printed.out


def test_free_cores_less_the_load(monkeypatch):
    monkeypatch.setattr(spice_run.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.delenv(spice_run.MOST_RUNS, raising=False)
    monkeypatch.setattr(spice_run.os, "getloadavg", lambda: (2.6, 0.0, 0.0))
    assert spice_run.free_cores() == 5
    monkeypatch.setattr(spice_run.os, "getloadavg", lambda: (0.2, 0.0, 0.0))
    assert spice_run.free_cores() == 8
    monkeypatch.setattr(spice_run.os, "getloadavg", lambda: (30.0, 0.0, 0.0))
    assert spice_run.free_cores() == 1
    monkeypatch.setattr(spice_run.os, "getloadavg", lambda: (0.0, 0.0, 0.0))
    monkeypatch.setenv(spice_run.MOST_RUNS, "3")
    assert spice_run.free_cores() == 3
    for given in ("0", "two", "-1"):
        monkeypatch.setenv(spice_run.MOST_RUNS, given)
        with pytest.raises(spice_run.SimulationFailed):
            spice_run.free_cores()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_runs_side_by_side(tmp_path):
    decks = []
    for index in range(4):
        deck = tmp_path / f"divider{index}.sp"
        deck.write_text(f"divider {index}\nv1 a 0 {index + 1}\nr1 a b 1k\nr2 b 0 1k\n"
                        ".control\nset num_threads=1\nop\nlet half = v(b)\nprint half\n.endc\n.end\n")
        decks.append(deck)
    tasks = [lambda deck=deck: spice_run.need(spice_run.run(deck), "half")[0] for deck in decks]
    assert spice_run.together(*tasks, workers=4) == spice_run.together(*tasks, workers=1) == [0.5, 1.0, 1.5, 2.0]

    # two sources on one node leave no operating point
    broken = tmp_path / "broken.sp"
    broken.write_text("broken\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(spice_run.SimulationFailed, match="broken.sp"):
        spice_run.together(*tasks, lambda: spice_run.run(broken), workers=4)


def test_the_benches_fail_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert model_mc.main([]) == 1
