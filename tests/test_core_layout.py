# ==========================================================================
# test_core_layout.py
# Layout script: tables, cut arrays, landed cuts, wide-line space, bad sizes
# ==========================================================================

import os
import shutil
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")
CASES = ROOT / "tests" / "cases" / "layout"


def tree(tmp_path):
    """A copy of the layout script and the circuits it reads."""
    for folder in ["layout", "circuits"]:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def draw(folder):
    return subprocess.run([PYTHON, str(folder / "layout" / "core.py"), str(folder / "core.gds")],
                          capture_output=True, text=True, timeout=300)


def snippet(code):
    """Run code with the layout script imported as core, under the Python that has klayout."""
    head = textwrap.dedent(f"""
        import importlib.util, sys
        spec = importlib.util.spec_from_file_location("core", "{ROOT / 'layout' / 'core.py'}")
        core = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(core)
        import klayout.db as db
    """)
    result = subprocess.run([PYTHON, "-c", head + textwrap.dedent(code)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def paths(stdout):
    """Series resistance of each path, from the script's table."""
    found = {}
    section = False
    for line in stdout.splitlines():
        if line.startswith("Series resistance"):
            section = True
        elif section and line.startswith("  ") and " ohm" in line:
            name, rest = line[2:26].strip(), line[26:]
            found[name] = float(rest.split("ohm")[0])
        elif section and not line.startswith("  "):
            section = False
    return found


def test_drawn_core_meets_both_tables(tmp_path):
    result = draw(tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "Current density" in result.stdout
    assert "UNDER LIMIT" not in result.stdout and "OVER LIMIT" not in result.stdout
    found = paths(result.stdout)
    assert set(found) >= {"RF to left quad", "RF to right quad", "P0 driver to C_LO", "P0 C_LO to base"}
    assert all(0.2 < ohms <= 1.0 for ohms in found.values()), found
    # the right-hand quad is reached through the bridge as well
    assert found["RF to right quad"] > found["RF to left quad"]


def patched(tmp_path, name):
    """The layout script drawn from a copy with one planted patch of tests/cases/layout applied."""
    folder = tree(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / name)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return draw(folder)


def test_narrowed_star_fails(tmp_path):
    result = patched(tmp_path, "narrow_star.patch")
    assert result.returncode == 1
    assert "error: emitter tail half collector" in result.stderr
    assert "UNDER LIMIT" in result.stdout


def test_unlanded_star_cuts_fail(tmp_path):
    result = patched(tmp_path, "unlanded_star_cuts.patch")
    assert result.returncode == 1
    errors = [line for line in result.stderr.splitlines() if line.startswith("error: TopVia1")]
    assert len(errors) == 1 and "without 0.1 um of Metal5" in errors[0], result.stderr


def test_close_straps_fail(tmp_path):
    result = patched(tmp_path, "close_straps.patch")
    assert result.returncode == 1
    errors = sorted(line for line in result.stderr.splitlines() if line.startswith("error: TopMetal2"))
    assert len(errors) == 2, result.stderr
    assert errors[0].endswith("at (-108, 0)") and errors[1].endswith("at (108, 0)")


def test_missing_size_fails(tmp_path):
    folder = tree(tmp_path)
    mixer = folder / "circuits" / "mixer.sp"
    mixer.write_text("\n".join(line for line in mixer.read_text().splitlines() if not line.startswith("xr_feedback")))
    result = draw(folder)
    assert result.returncode != 0
    assert "no w for xr_feedback" in result.stderr


def test_garbled_size_fails(tmp_path):
    folder = tree(tmp_path)
    mixer = folder / "circuits" / "mixer.sp"
    mixer.write_text(mixer.read_text().replace("w=11.5u l=11.5u", "w=eleven l=11.5u"))
    assert draw(folder).returncode != 0


def test_cut_arrays_and_sheet_resistance():
    out = snippet("""
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = core.Sheet(layout, "probe")
        print(sheet.cuts(1, 0, 0, 1.0, 1.0))       # 2 by 2 at 0.22 um spacing
        print(sheet.cuts(2, 0, 0, 3.0, 3.0))       # 6 by 7, 0.32 um across and 0.22 um up
        print(sheet.cuts(2, 0, 0, 3.0, 0.6))       # two rows of 7 at 0.22 um
        print(sheet.cuts(5, 0, 0, 2.0, 2.0))       # TopVia1, 2 by 2
        print(round(core.squares(2, 10.0, 1.0), 4))
        print(round(core.squares(core.TOP1, 10.0, 1.0), 4))
    """)
    assert out.split() == ["4", "42", "14", "4", "0.88", "0.18"]


def test_ledger_flags_only_what_is_over():
    out = snippet("""
        ledger = core.Ledger()
        ledger.wire("a", "wide", 2, 2.0, 3.9)          # 4 mA limit
        ledger.cuts("b", "array", 1, 10, 4.1)          # 4 mA limit
        ledger.segment("p", "short", 0.4)
        ledger.segment("p", "long", 0.7)
        ledger.segment("q", "one", 0.9)
        for failure in ledger.report():
            print("FAILED", failure)
    """)
    failed = [line for line in out.splitlines() if line.startswith("FAILED")]
    assert len(failed) == 2
    assert failed[0].startswith("FAILED b array") and failed[1].startswith("FAILED p:")
    assert "1.100 ohm" in failed[1]


def test_landing_and_wide_space_known_answers():
    out = snippet("""
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = core.Sheet(layout, "probe")
        # TopVia1 cuts with 0.11 and 0.09 um of Metal5 on the west, 0.42 um of TopMetal1
        for x, margin in [(0.0, 0.11), (10.0, 0.09)]:
            sheet.rect(5, x - margin, -1.0, x + 2.0, 1.0, "a")
            sheet.rect(core.TOP1, x - 0.42, -1.0, x + 2.0, 1.0, "a")
            sheet.cell.shapes(layout.layer(*core.VIAS[5])).insert(db.DBox(x, -0.21, x + 0.42, 0.21))
        for line in core.unlanded(layout, sheet.cell):
            print("UNLANDED", line)
        # TopMetal2: 6 um lines 4.9 um apart over 60 um, 6 um lines 5.0 um apart,
        # 6 um lines 4.9 um apart over 49 um, and 4.9 um lines 2 um apart
        for x, width, gap, run in [(0, 6.0, 4.9, 60.0), (100, 6.0, 5.0, 60.0), (200, 6.0, 4.9, 49.0),
                                   (300, 4.9, 2.0, 60.0)]:
            sheet.rect(core.TOP2, x, 0.0, x + width, run, "a")
            sheet.rect(core.TOP2, x + width + gap, 0.0, x + 2 * width + gap, run, "b")
        for line in core.crowded(layout, sheet.cell):
            print("CROWDED", line)
    """)
    unlanded = [line for line in out.splitlines() if line.startswith("UNLANDED")]
    assert len(unlanded) == 1 and "TopVia1: 1 cuts without 0.1 um of Metal5" in unlanded[0], out
    assert "(10.21, 0)" in unlanded[0]
    crowded = [line for line in out.splitlines() if line.startswith("CROWDED")]
    assert len(crowded) == 1 and crowded[0].endswith("at (8.45, 30)"), out
