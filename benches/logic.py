# ==========================================================================
# logic.py
# Icarus run of the offset search bench
# ==========================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "cal_sar.sv"]
FIGURES = {"failures": int, "cal_time_us": float, "unknown_outputs": int}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = {int: re.compile(r"^\d+$"), float: re.compile(r"^\d+(\.\d+)?([eE][-+]?\d+)?$")}


class BadRun(Exception):
    pass


def figures(text):
    """The bench's figures from its printout; any error, or a figure missing, garbled or repeated, fails."""
    for line in text.splitlines():
        if line.startswith(("ERROR:", "FATAL:")):
            raise BadRun(f"bench error: {line.strip()}")

    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        kind = FIGURES[name]
        if name in found:
            raise BadRun(f"{name} printed twice")
        if not NUMBER[kind].match(value):
            raise BadRun(f"{name} is not a number: {value!r}")
        found[name] = kind(value)

    # a figure's name elsewhere on a line that did not parse
    for name in FIGURES:
        if name not in found:
            if re.search(rf"^\s*{name}\b", text, re.MULTILINE):
                raise BadRun(f"{name} line garbled")
            raise BadRun(f"{name} missing")
    return found


def run(folder):
    """Compile and simulate in folder; returns the bench's printout."""
    program = folder / "logic.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_tb", "-o", str(program),
                               *map(str, SOURCES)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BadRun(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BadRun(f"vvp failed with exit code {simulated.returncode}:\n{simulated.stdout}{simulated.stderr}")
    return simulated.stdout + simulated.stderr


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            text = run(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                text = run(Path(folder))
        found = figures(text)
    except BadRun as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not (match and match.group(1) in FIGURES) and "$finish" not in line:
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
