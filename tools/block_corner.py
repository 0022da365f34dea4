#!/usr/bin/env python3
# ==========================================================================
# block_corner.py
# Corner header and start-up file for block testbenches
# ==========================================================================
"""Writes corner.spice and .spiceinit into a folder for one corner of signoff/divqn.limits.toml,
or for one of the crossed corners below, which are run outside sign-off."""

import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "divqn.limits.toml"


# crossed corners
# Slow devices at the high supply, fast devices at the low one, and the passive
# and HBT corners set against typical MOS.
CROSSED = [
    {"name": "slow_cold_hv", "process": "ss", "vdd": 3.6, "temp": -40,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.32}},
    {"name": "fast_hot_lv", "process": "ff", "vdd": 3.0, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.08}},
    {"name": "tt_wcs", "process": "tt", "vdd": 3.3, "temp": 27,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.2}},
    {"name": "tt_bcs", "process": "tt", "vdd": 3.3, "temp": 27,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.2}},
]


def corner_lines(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"] + CROSSED}
    if name not in corners:
        raise SystemExit(f"error: block_corner.py: no corner {name}; the corners are {', '.join(corners)}")
    corner = corners[name]
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    parts = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
             "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
             "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in parts.items()]
    lines.append(f".param vdd={corner['vdd']} " + " ".join(f"{key}={value}" for key, value in corner.get("params", {}).items()))
    lines.append(f".temp {corner['temp']}")
    return lines


def spiceinit_lines():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((root / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath {root}/libs.ref/sg13g2_stdcell/spice )")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: block_corner.py CORNER FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text("\n".join(corner_lines(argv[1])) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
