# ==========================================================================
# test_vce_probes.py
# Tests of the V_CE probe generator
# ==========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import vce_probes  # noqa: E402

CELLS = """\
* toy hierarchy
.subckt pair a b out vcc vss
xq1 out a tail vss npn13G2 Nx=1 ; left
xq2 vcc b tail vss npn13G2 Nx=1
+ dtemp=0
xr1 tail vss vss rppd w=1u l=2u
.ends pair
.subckt receiver in1 in2 y vcc vss
xleft in1 in2 mid vcc vss pair
xright mid in1 y vcc vss pair
.ends receiver
"""

DECK = """\
toy: deck
.include cells.sp
xdut a b out vcc 0 receiver
* vce probes begin
* vce probes end
.control
tran 1p 1n
* vce probes begin (control)
* vce probes end
.endc
.end
"""


def test_flattened_collectors_and_emitters(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    pairs = vce_probes.receiver_hbts(tmp_path / "cells.sp", ["a", "b", "out", "vcc", "0"])
    assert pairs == [
        ("xdut.xleft.xq1", "xdut.mid", "xdut.xleft.tail"),
        ("xdut.xleft.xq2", "vcc", "xdut.xleft.tail"),
        ("xdut.xright.xq1", "out", "xdut.xright.tail"),
        ("xdut.xright.xq2", "vcc", "xdut.xright.tail"),
    ]


def test_deck_is_rewritten_between_markers(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "deck.sp").write_text(DECK)
    assert vce_probes.rewrite(tmp_path / "deck.sp", tmp_path / "cells.sp") == 4
    text = (tmp_path / "deck.sp").read_text()
    assert "let vce[1] = vecmax(v(vcc) - v(xdut.xleft.tail))" in text
    assert "let vce[2] = vecmax(v(out) - v(xdut.xright.tail))" in text
    assert text.count("* vce probes end") == 2
    vce_probes.rewrite(tmp_path / "deck.sp", tmp_path / "cells.sp")
    assert (tmp_path / "deck.sp").read_text() == text


def test_wrong_port_count_fails(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS.replace("xright mid in1 y vcc vss pair", "xright mid in1 y vcc pair"))
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.receiver_hbts(tmp_path / "cells.sp", ["a", "b", "out", "vcc", "0"])


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include absent.sp\n")
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.logical_lines(tmp_path / "top.sp")


def test_deck_without_markers_fails(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "deck.sp").write_text(DECK.replace("* vce probes begin (control)\n", ""))
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.rewrite(tmp_path / "deck.sp", tmp_path / "cells.sp")


def test_committed_benches_are_current(tmp_path):
    for name in ("lo5g", "lo8g", "lo10g"):
        deck = ROOT / "benches" / f"{name}.sp"
        copy = tmp_path / f"{name}.sp"
        copy.write_text(deck.read_text())
        vce_probes.rewrite(copy, ROOT / "circuits" / "receiver.sp")
        assert copy.read_text() == deck.read_text(), f"run make probes: {name}.sp is out of date"
