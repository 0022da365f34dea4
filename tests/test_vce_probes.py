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

BENCH = """\
* toy bench
.include cells.sp
xdut a b out vcc 0 receiver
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


def test_extracted_cell_takes_underscores(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS.replace("xright mid in1 y vcc vss pair", "xright mid in1 y vcc vss deep")
                                       + ".subckt deep a b out vcc vss\nxinner a b out vcc vss pair\n.ends deep\n")
    pairs = vce_probes.receiver_hbts(tmp_path / "cells.sp", ["a", "b", "out", "vcc", "0"], ("deep",))
    assert pairs[0] == ("xdut.xleft.xq1", "xdut.mid", "xdut.xleft.tail")
    assert pairs[2] == ("xdut.xright.xinner_xq1", "out", "xdut.xright.xinner_tail")
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.receiver_hbts(tmp_path / "cells.sp", ["a", "b", "out", "vcc", "0"], ("absent",))


def test_include_is_written(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "bench.inc").write_text(BENCH)
    assert vce_probes.write(tmp_path / "cells.sp", tmp_path / "bench.inc", tmp_path / "probes.inc") == 4
    text = (tmp_path / "probes.inc").read_text()
    assert "let vce[1] = vecmax(v(vcc) - v(xdut.xleft.tail))" in text
    assert "let vce[2] = vecmax(v(out) - v(xdut.xright.tail))" in text
    assert "*    2 xdut.xright.xq1" in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".endc")


def test_wrong_port_count_fails(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS.replace("xright mid in1 y vcc vss pair", "xright mid in1 y vcc pair"))
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.receiver_hbts(tmp_path / "cells.sp", ["a", "b", "out", "vcc", "0"])


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include absent.sp\n")
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.logical_lines(tmp_path / "top.sp")


def test_bench_without_receiver_fails(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "bench.inc").write_text(BENCH.replace("receiver", "other"))
    with pytest.raises(vce_probes.NetlistError):
        vce_probes.write(tmp_path / "cells.sp", tmp_path / "bench.inc", tmp_path / "probes.inc")
    assert vce_probes.main(["vce_probes.py", str(tmp_path / "cells.sp"), str(tmp_path / "absent.inc"),
                            str(tmp_path / "probes.inc")]) == 1


def flat_cells(text):
    for line in text.split("\n"):
        if line.startswith("* flat cells:"):
            words = line.split(":", 1)[1].split()
            return () if words == ["none"] else tuple(words)
    raise AssertionError("the include names no flat cells")


def test_committed_include_is_current(tmp_path):
    committed = (ROOT / "benches" / "vce_probes.inc").read_text()
    vce_probes.write(ROOT / "circuits" / "receiver.sp", ROOT / "benches" / "rf_bench.inc", tmp_path / "probes.inc",
                     flat_cells(committed))
    assert (tmp_path / "probes.inc").read_text() == committed, "run make probes: benches/vce_probes.inc is out of date"


def test_flat_cells_are_the_drawn_ones():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "divqn.toml").read_text())
    drawn = tuple(sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout")))
    assert tuple(sorted(flat_cells((ROOT / "benches" / "vce_probes.inc").read_text()))) == drawn
