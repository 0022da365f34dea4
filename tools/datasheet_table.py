#!/usr/bin/env python3
# ==========================================================================
# datasheet_table.py
# Datasheet results table from sign-off values
# ==========================================================================

import argparse
import csv
import itertools
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

from bad_input import BadInput

HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["Row", "Conditions", "Limit", "Minimum", "Typical", "Maximum", "Unit", "Source", "Status"]

# netlist column as signoff writes it
SOURCES = {
    "layout": "extracted layout",
    "schematic": "schematic",
    "configured": "own netlist",
}

# benches whose figures come from the Python model
MODEL_BENCHES = {"model", "model_mc"}

# values for each statistic, the mean less and plus 3 sigma
STATISTIC_VALUES = {"3sigma": 2}

# conditions of an 'at' row in the datasheet's words and units, in the order it says them
CONDITION_WORDS = {
    "temp": ("", "C"),
    "vdd": ("VCC ", "V"),
    "vddl": ("VDDL ", "V"),
}


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: {error}") from None


def read_config(path, root, seen=None):
    """Corners and [[spec]] rows of a configuration, its includes first."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        raise BadInput(f"{path}: included twice")
    seen.add(path.resolve())
    document = read_toml(path)

    includes = document.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for include in includes:
        if any(mark in include for mark in "$*"):
            raise BadInput(f"{path}: include {include!r} needs expansion, which is not supported")
        more_corners, more_rows = read_config(Path(root) / include, root, seen)
        corners += more_corners
        rows += more_rows

    for corner in document.get("corner", []):
        if "name" not in corner:
            raise BadInput(f"{path}: a [[corner]] has no name")
        corners.append(corner)
    for row in document.get("spec", []):
        for key in ("name", "figure"):
            if key not in row:
                raise BadInput(f"{path}: a [[spec]] row has no {key}")
        check_at(path, row)
        rows.append(dict(row, config=str(path)))

    names = [row["name"] for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise BadInput(f"{path}: row {name} is given twice")
    return corners, rows


def check_at(path, row):
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise BadInput(f"{path}: row {row['name']} has an 'at' that is not a table")
    for name, value in at.items():
        values = value if isinstance(value, list) else [value]
        if not values or not all(is_number(one) for one in values):
            raise BadInput(f"{path}: row {row['name']} has at.{name} = {value!r}, not a number or a list of numbers")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def row_at(row):
    """The row's 'at' values by name, as signoff writes the names, each a list."""
    return {name.lower(): value if isinstance(value, list) else [value] for name, value in row.get("at", {}).items()}


def row_conditions(row):
    """Every combination of the row's 'at' values, one dictionary each; one empty for a plain row."""
    at = row_at(row)
    return [{name: float(value) for name, value in zip(at, values)} for values in itertools.product(*at.values())]


def drawn_benches(path, root):
    """For each bench of a configuration, the drawn cells that its netlist holds.

    signoff marks a row 'schematic' when any cell of its run is a schematic, so
    a bench that holds the extracted core beside schematic blocks is told apart
    here: a command bench by its cell list, a deck by an instance of the cell
    in the deck or in a file that it includes."""
    document = read_toml(path)
    drawn = [cell["name"] for cell in document.get("cell", []) if cell.get("layout")]
    found = {}
    for bench in document.get("bench", []):
        if "cell" in bench:
            cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
            found[bench["name"]] = [name for name in drawn if name in cells]
        elif "deck" in bench:
            text = deck_text(Path(root) / bench["deck"], set())
            found[bench["name"]] = [name for name in drawn
                                    if re.search(rf"^\s*x\S*\s.*\s{name}\s*$", text, re.IGNORECASE | re.MULTILINE)]
    return found


def deck_text(path, seen):
    """A deck with every file it includes, as far as they exist."""
    if path.resolve() in seen or not path.is_file():
        return ""
    seen.add(path.resolve())
    text = path.read_text()
    for include in re.findall(r"^\s*\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
        text += "\n" + deck_text(path.parent / include.strip('"'), seen)
    return text


# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

def parse_where(path, number, where, corner_names):
    """Corner, conditions, sample number and statistic of a 'where' field."""
    match = re.fullmatch(r"(\S+)((?: [^\s=]+=[^\s,]*)*)(?: sample (\d+)|, (\S+) of (\d+) samples)?", where)
    if not match or match[1] not in corner_names:
        raise BadInput(f"{path}:{number}: unknown place {where!r}")
    corner, changes, sample, statistic, count = match.groups()
    if statistic is not None and statistic not in STATISTIC_VALUES:
        raise BadInput(f"{path}:{number}: unknown statistic {statistic!r}")

    conditions = {}
    for change in changes.split():
        name, _, text = change.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or not re.fullmatch(r"[A-Za-z]\w*", name) or name in conditions:
            raise BadInput(f"{path}:{number}: garbled condition {change!r} in {where!r}")
        conditions[name] = value

    return {
        "corner": corner,
        "conditions": conditions,
        "sample": int(sample) if sample else None,
        "statistic": statistic,
        "count": int(count) if count else None,
    }


def read_values(path, rows, corner_names):
    """Values of each row, as dictionaries of place, value, unit and netlist."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise BadInput(f"{path}: the header is not {','.join(HEADER)}")

    known = {row["name"]: row for row in rows}
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise BadInput(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise BadInput(f"{path}:{number}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise BadInput(f"{path}:{number}: value is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: value is {text}")
        if unit != known[name].get("unit", ""):
            raise BadInput(f"{path}:{number}: unit {unit!r}, the row has {known[name].get('unit', '')!r}")
        if netlist not in SOURCES:
            raise BadInput(f"{path}:{number}: unknown netlist {netlist!r}")
        entry = parse_where(path, number, where, corner_names)
        if entry["conditions"] not in row_conditions(known[name]):
            raise BadInput(f"{path}:{number}: row {name} is not run at {where!r}")
        entry.update(where=where, value=value, netlist=netlist)
        values.setdefault(name, []).append(entry)

    for name, entries in values.items():
        check_places(path, name, entries)
    return values


def check_places(path, name, entries):
    # places are told apart by what they mean, as 85 and 85.0 are one temperature
    places = {}
    for entry in entries:
        place = (entry["corner"], tuple(sorted(entry["conditions"].items())),
                 entry["sample"], entry["statistic"], entry["count"])
        places.setdefault(place, []).append(entry)
    for group in places.values():
        statistic = group[0]["statistic"]
        expected = STATISTIC_VALUES[statistic] if statistic else 1
        if len(group) != expected:
            raise BadInput(f"{path}: row {name} has {len(group)} values at {group[0]['where']!r}, not {expected}")


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

def number_text(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    samples = row.get("samples")
    if samples and row.get("statistic") == "3sigma":
        text += f", mean +-3 sigma of {samples} samples"
    elif samples and row.get("statistic"):
        text += f", {row['statistic']} of {samples} samples"
    elif samples:
        text += f", each of {samples} samples"
    return text


def row_corners(row, corner_names):
    # mismatch rows run at tt unless they name their corners
    default = ["tt"] if row.get("samples") else corner_names
    return row.get("corners", default)


def condition_text(name, values):
    words, unit = CONDITION_WORDS.get(name, (name + " ", ""))
    numbers = [f"{value:g}" if unit != "V" else str(float(value)) for value in values]
    listed = numbers[0] if len(numbers) == 1 else ", ".join(numbers[:-1]) + " and " + numbers[-1]
    return f"{words}{listed} {unit}".rstrip()


def conditions_text(row, corner_names):
    notes = []
    corners = row_corners(row, corner_names)
    if set(corners) != set(corner_names):
        notes.append(f"{', '.join(corners)} only")

    # temperature and supplies first
    at = row_at(row)
    names = [name for name in CONDITION_WORDS if name in at] + [name for name in at if name not in CONDITION_WORDS]
    if names:
        notes.append("at " + ", ".join(condition_text(name, at[name]) for name in names))

    text = row.get("about", "")
    if notes:
        text += f" ({', '.join(notes)})"
    return text


def typical(entries):
    """The tt figure, or for mismatch samples or several conditions their mean at tt."""
    at_tt = [entry for entry in entries if entry["corner"] == "tt"]
    if not at_tt:
        return None
    return sum(entry["value"] for entry in at_tt) / len(at_tt)


def complete(row, entries, corner_names):
    """Whether every corner, condition and sample that the row names has a value."""
    samples = row.get("samples")
    statistic = row.get("statistic")
    for corner, conditions in itertools.product(row_corners(row, corner_names), row_conditions(row)):
        here = [entry for entry in entries if entry["corner"] == corner and entry["conditions"] == conditions]
        if not samples:
            found = any(entry["sample"] is None and entry["statistic"] is None for entry in here)
        elif statistic:
            found = any(entry["statistic"] == statistic and entry["count"] == samples for entry in here)
        else:
            found = len({entry["sample"] for entry in here if entry["sample"] is not None}) == samples
        if not found:
            return False
    return True


def source_text(row, entries, drawn=()):
    sources = []
    for entry in entries:
        text = SOURCES[entry["netlist"]]
        if entry["netlist"] == "schematic" and drawn:
            text = "extracted " + ", ".join(drawn) + ", other cells schematic"
        if text not in sources:
            sources.append(text)
    text = ", ".join(sources)
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        text = f"model ({text})" if text else "model"
    return text


def status_text(row, entries, corner_names):
    low, high = row.get("min"), row.get("max")
    if not entries:
        status = "not measured"
    elif low is None and high is None:
        status = "measured"
    elif all((low is None or entry["value"] >= low) and (high is None or entry["value"] <= high)
             for entry in entries):
        status = "met"
    else:
        status = "unmet"
    if entries and not complete(row, entries, corner_names):
        status = "partly measured" if status == "measured" else status + ", partly measured"
    if row.get("stretch"):
        status += " (stretch)"
    return status


def table_row(row, entries, corner_names, drawn=()):
    values = [entry["value"] for entry in entries]
    return [
        row["name"],
        conditions_text(row, corner_names),
        limit_text(row),
        number_text(min(values) if values else None),
        number_text(typical(entries)),
        number_text(max(values) if values else None),
        row.get("unit", ""),
        source_text(row, entries, drawn),
        status_text(row, entries, corner_names),
    ]


def configuration_table(config, value_files, root):
    corners, rows = read_config(config, root)
    corner_names = [corner["name"] for corner in corners]
    if not corner_names:
        raise BadInput(f"{config}: no [[corner]]")
    values = {}
    for value_file in value_files:
        for name, entries in read_values(value_file, rows, corner_names).items():
            if name in values:
                raise BadInput(f"{value_file}: row {name} has values in another file too")
            values[name] = entries
    holds = drawn_benches(config, root)
    return [table_row(row, values.get(row["name"], []), corner_names, holds.get(row["figure"].split(".")[0], ()))
            for row in rows]


# --------------------------------------------------------------------------
# reStructuredText
# --------------------------------------------------------------------------

def cell_text(text):
    return text.replace("*", "\\*") if text else ""


def render(tables, command, name):
    lines = [
        ".. " + "=" * 74,
        f".. {name}",
        ".. Results table, generated by tools/datasheet_table.py",
        ".. " + "=" * 74,
        ".. Generated file, do not edit. It was written by",
        ".. " + command,
        "",
    ]
    for config, value_files, table in tables:
        files = " and ".join(str(path) for path in value_files)
        lines += [
            f"The rows of {config} are listed below, with the values of {files}.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
        ]
        for cells in [COLUMNS] + table:
            lines.append(f"   * - {cell_text(cells[0])}".rstrip())
            lines += [f"     - {cell_text(cell)}".rstrip() for cell in cells[1:]]
        lines.append("")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_table.py")
    parser.add_argument("--config", action="append", nargs="+", required=True, metavar="FILE",
                        help="a configuration followed by its values.csv files; may be repeated")
    parser.add_argument("--out", required=True, help="the RST file to write")
    parser.add_argument("--root", default=".", help="folder that includes are relative to, default .")
    options = parser.parse_args(argv[1:])

    command = "python3 tools/datasheet_table.py " + shlex.join(argv[1:])
    try:
        tables = []
        for config, *value_files in options.config:
            if not value_files:
                raise BadInput(f"{config}: no values.csv given")
            tables.append((config, value_files, configuration_table(config, value_files, options.root)))
        text = render(tables, command, Path(options.out).name)
    except BadInput as error:
        print(f"error: datasheet_table.py: {error}", file=sys.stderr)
        return 1

    target = Path(options.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    counts = {}
    for _, _, table in tables:
        for cells in table:
            status = cells[-1].split(",")[0].split(" (")[0]
            counts[status] = counts.get(status, 0) + 1
    print(f"{target}: " + ", ".join(f"{count} {status}" for status, count in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
