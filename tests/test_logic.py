# ==========================================================================
# test_logic.py
# Tests of the offset search bench and its figures
# ==========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic" / "bench.log"
FAULT = ROOT / "tests" / "faults" / "sar_wrong_decision.patch"


def case_text():
    return CASE.read_text()


def replace_line(text, start, new):
    return "\n".join(new if line.startswith(start) else line for line in text.splitlines()) + "\n"


def bench_copy(folder):
    """The RTL and the bench, laid out as in the project."""
    for part in ("rtl/cal_sar.sv", "benches/logic_tb.sv", "benches/logic.py"):
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)
    return folder


def run_bench(folder, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        signoff_dir.mkdir(parents=True, exist_ok=True)
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(folder / "benches" / "logic.py")], cwd=folder,
                          env=environment, capture_output=True, text=True)


# --------------------------------------------------------------------------
# Figure parser
# --------------------------------------------------------------------------

def test_known_figures():
    found = logic.figures(case_text())
    assert found == {"failures": 3, "cal_time_us": pytest.approx(0.3796), "unknown_outputs": 2}
    assert isinstance(found["failures"], int)


@pytest.mark.parametrize("name", ["failures", "cal_time_us", "unknown_outputs"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith(name))
    with pytest.raises(logic.BadRun, match="missing"):
        logic.figures(text)


@pytest.mark.parametrize("start, garbled", [
    ("failures", "failures = three"),
    ("failures", "failures = -1"),
    ("failures", "failures = 0.5"),
    ("cal_time_us", "cal_time_us = 0.3796 us"),
    ("cal_time_us", "cal_time_us = nan"),
    ("cal_time_us", "cal_time_us ="),
    ("unknown_outputs", "unknown_outputs: 0"),
    ("unknown_outputs", "unknown_outputs = x"),
])
def test_garbled_figure_fails(start, garbled):
    with pytest.raises(logic.BadRun):
        logic.figures(replace_line(case_text(), start, garbled))


def test_repeated_figure_fails():
    with pytest.raises(logic.BadRun, match="twice"):
        logic.figures(case_text() + "failures = 0\n")


@pytest.mark.parametrize("line", ["ERROR: benches/logic_tb.sv:120: bench model",
                                  "FATAL: benches/logic_tb.sv:120: bench model"])
def test_bench_error_fails(line):
    with pytest.raises(logic.BadRun, match="bench error"):
        logic.figures(line + "\n" + case_text())


# --------------------------------------------------------------------------
# Whole bench
# --------------------------------------------------------------------------

def test_bench_on_the_rtl(tmp_path):
    result = run_bench(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = logic.figures(result.stdout)
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0

    # two synchroniser edges, sixteen search cycles and up to one period of release phase
    assert 0.34 < found["cal_time_us"] <= 0.36
    assert (tmp_path / "run" / "logic.log").is_file()


def test_bench_without_signoff_dir(tmp_path):
    result = run_bench(bench_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert logic.figures(result.stdout)["failures"] == 0


def test_wrong_decision_fault_is_caught(tmp_path):
    folder = bench_copy(tmp_path / "project")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run_bench(folder, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert logic.figures(result.stdout)["failures"] > 0


def test_compile_error_fails(tmp_path):
    folder = bench_copy(tmp_path / "project")
    rtl = folder / "rtl" / "cal_sar.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_bench(folder, tmp_path / "run")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
