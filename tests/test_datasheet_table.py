# ==========================================================================
# test_datasheet_table.py
# Tests of the datasheet results table
# ==========================================================================

import sys
from pathlib import Path

import docutils.core
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "config.toml"
AT_CONFIG = CASES / "at.toml"
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def table(*value_files, config=CONFIG):
    rows = datasheet_table.configuration_table(config, list(value_files), ".")
    return {cells[0]: dict(zip(datasheet_table.COLUMNS, cells)) for cells in rows}


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


# --------------------------------------------------------------------------
# Known tables
# --------------------------------------------------------------------------

def test_minimum_typical_maximum():
    rows = table(CASES / "values.csv")
    picked = {name: (rows[name]["Minimum"], rows[name]["Typical"], rows[name]["Maximum"])
              for name in ("gain", "loss", "power", "nf")}
    assert picked == {
        "gain": ("13", "14", "15"),
        "loss": ("0.3", "0.5", "0.7"),
        "power": ("218.6", "218.6", "218.6"),
        "nf": ("22.6", "23.8", "24.7"),
    }


def test_line_order_does_not_matter():
    assert table(CASES / "values.csv") == table(CASES / "values_reversed.csv")


def test_samples_and_statistics():
    rows = table(CASES / "values.csv")
    assert (rows["offset"]["Minimum"], rows["offset"]["Typical"], rows["offset"]["Maximum"]) == ("-2", "1", "4")
    assert (rows["residual"]["Minimum"], rows["residual"]["Typical"], rows["residual"]["Maximum"]) == ("0.25", "2", "7")
    assert rows["offset"]["Limit"] == "-6 to 6, mean +-3 sigma of 3 samples"
    assert rows["untrimmed"]["Limit"] == "reported, mean +-3 sigma of 3 samples"
    assert (rows["untrimmed"]["Minimum"], rows["untrimmed"]["Typical"], rows["untrimmed"]["Maximum"]) == ("-40", "10", "60")
    assert rows["offset"]["Conditions"].endswith("(tt only)")


def test_status_and_source():
    rows = table(CASES / "values.csv")
    status = {name: row["Status"] for name, row in rows.items()}
    assert status == {
        "gain": "met",
        "loss": "met",
        "offset": "met",
        "residual": "unmet",
        "power": "met",
        "failures": "met",
        "nf": "unmet (stretch)",
        "model_gain": "not measured",
        "ripple": "met, partly measured",
        "untrimmed": "partly measured (stretch)",
    }
    assert rows["offset"]["Source"] == "model (schematic)"
    assert rows["model_gain"]["Source"] == "model"
    assert rows["failures"]["Source"] == "own netlist"
    assert rows["ripple"]["Source"] == "extracted layout"


@pytest.mark.parametrize("values, status", [
    ("gain,tt,11.9,dB,schematic\ngain,slow_cold,13,dB,schematic\ngain,fast_hot,15,dB,schematic\n", "unmet"),
    ("gain,tt,15,dB,schematic\ngain,slow_cold,13,dB,schematic\ngain,fast_hot,11.9,dB,schematic\n", "unmet"),
    ("gain,tt,12,dB,schematic\ngain,slow_cold,13,dB,schematic\ngain,fast_hot,15,dB,schematic\n", "met"),
    ("loss,tt,0.5,dB,schematic\nloss,slow_cold,1.01,dB,schematic\nloss,fast_hot,0.3,dB,schematic\n", "unmet"),
    ("offset,\"tt, 3sigma of 3 samples\",-6.5,mV,schematic\noffset,\"tt, 3sigma of 3 samples\",4,mV,schematic\n",
     "unmet"),
    ("offset,\"tt, 3sigma of 2 samples\",-2,mV,schematic\noffset,\"tt, 3sigma of 2 samples\",4,mV,schematic\n",
     "met, partly measured"),
])
def test_limits_on_both_sides(tmp_path, values, status):
    rows = table(write_values(tmp_path, values))
    name = values.split(",")[0]
    assert rows[name]["Status"] == status


def test_row_missing_from_values_is_listed(tmp_path):
    rows = table(write_values(tmp_path, "gain,tt,14,dB,schematic\n"))
    assert list(rows) == ["gain", "loss", "offset", "residual", "power", "failures", "nf", "model_gain",
                          "untrimmed", "ripple"]
    assert rows["loss"]["Status"] == "not measured"
    assert rows["loss"]["Typical"] == ""
    assert rows["gain"]["Status"] == "met, partly measured"


def test_two_value_files_add_up(tmp_path):
    first = tmp_path / "first.csv"
    first.write_text(HEADER + "power,tt,218.6,mW,schematic\n")
    second = tmp_path / "second.csv"
    second.write_text(HEADER + "failures,tt,0.0,,configured\n")
    rows = table(first, second)
    assert (rows["power"]["Status"], rows["failures"]["Status"]) == ("met", "met")

    second.write_text(HEADER + "power,tt,218.6,mW,schematic\n")
    with pytest.raises(datasheet_table.BadInput):
        table(first, second)


# --------------------------------------------------------------------------
# Rows with conditions of their own
# --------------------------------------------------------------------------

def test_places_with_conditions():
    names = ["tt", "slow_cold", "fast_hot"]
    place = datasheet_table.parse_where("v.csv", 2, "slow_cold temp=85.0 vdd=3.0 vddl=1.08", names)
    assert (place["corner"], place["conditions"]) == ("slow_cold", {"temp": 85.0, "vdd": 3.0, "vddl": 1.08})
    place = datasheet_table.parse_where("v.csv", 2, "tt temp=-40.0 sample 7", names)
    assert (place["conditions"], place["sample"]) == ({"temp": -40.0}, 7)
    place = datasheet_table.parse_where("v.csv", 2, "tt vdd=3.6, 3sigma of 30 samples", names)
    assert (place["conditions"], place["statistic"], place["count"]) == ({"vdd": 3.6}, "3sigma", 30)
    assert datasheet_table.parse_where("v.csv", 2, "fast_hot", names)["conditions"] == {}


def test_at_row_minimum_typical_maximum():
    rows = table(CASES / "at_values.csv", config=AT_CONFIG)
    assert (rows["gain_hot"]["Minimum"], rows["gain_hot"]["Typical"], rows["gain_hot"]["Maximum"]) == \
        ("10.68", "11.83", "12.41")
    assert rows["gain_hot"]["Status"] == "unmet"
    assert rows["gain_hot"]["Conditions"] == \
        "conversion gain, hot die at the lowest supplies (at 85 C, VCC 3.0 V, VDDL 1.08 V)"
    assert rows["gain"]["Conditions"] == "conversion gain"


def test_at_row_line_order_does_not_matter():
    assert table(CASES / "at_values.csv", config=AT_CONFIG) == table(CASES / "at_values_reversed.csv", config=AT_CONFIG)


def test_at_list_with_a_combination_missing(tmp_path):
    rows = table(CASES / "at_values.csv", config=AT_CONFIG)
    picked = rows["gain_two_temps"]
    assert (picked["Minimum"], picked["Typical"], picked["Maximum"]) == ("12.1", "13.5", "15.6")
    assert picked["Status"] == "met, partly measured"
    assert picked["Conditions"] == "conversion gain at the lowest VCC (at -40 and 85 C, VCC 3.0 V)"

    # the missing combination added
    lines = (CASES / "at_values.csv").read_text().split("\n", 1)[1]
    path = write_values(tmp_path, lines + "gain_two_temps,fast_hot temp=85.0 vdd=3.0,14.9,dB,schematic\n")
    assert table(path, config=AT_CONFIG)["gain_two_temps"]["Status"] == "met"


def test_at_row_at_one_corner():
    rows = table(CASES / "at_values.csv", config=AT_CONFIG)
    assert rows["power_hot"]["Conditions"] == "power, hot die (tt only, at 85 C, cload 5e-13)"
    assert (rows["power_hot"]["Typical"], rows["power_hot"]["Status"]) == ("230.5", "met")


@pytest.mark.parametrize("values", [
    "gain,tt temp=85.0,14,dB,schematic\n",
    "gain_hot,tt,11.83,dB,schematic\n",
    "gain_hot,tt temp=85.0 vdd=3.0,11.83,dB,schematic\n",
    "gain_hot,tt temp=27.0 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt temp=85.0 vdd=3.0 vddl=1.2,11.83,dB,schematic\n",
    "gain_hot,tt temp=85.0 vdd=3.0 vddl=1.08 flo=5e9,11.83,dB,schematic\n",
    "gain_two_temps,tt temp=27.0 vdd=3.0,14,dB,schematic\n",
])
def test_conditions_not_of_the_row_fail(tmp_path, values):
    name, where = values.split(",")[:2]
    with pytest.raises(datasheet_table.BadInput, match=f"row {name} is not run at '{where}'"):
        table(write_values(tmp_path, values), config=AT_CONFIG)


@pytest.mark.parametrize("values", [
    "gain_hot,tt temp=,11.83,dB,schematic\n",
    "gain_hot,tt temp=abc,11.83,dB,schematic\n",
    "gain_hot,tt temp=nan vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt temp=85.0=1 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt =85.0 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt temp=85.0 temp=85.0 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt temp 85.0 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt  temp=85.0 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,hot temp=85.0 vdd=3.0 vddl=1.08,11.83,dB,schematic\n",
    "gain_hot,tt temp=85 vdd=3 vddl=1.08,11.83,dB,schematic\n"
    "gain_hot,tt temp=85.0 vdd=3.0 vddl=1.08,11.9,dB,schematic\n",
])
def test_garbled_conditions_fail(tmp_path, values):
    with pytest.raises(datasheet_table.BadInput):
        table(write_values(tmp_path, values), config=AT_CONFIG)


@pytest.mark.parametrize("at", ['{temp = "hot"}', "{temp = []}", "{temp = [85, true]}", '"85"'])
def test_garbled_at_fails(tmp_path, at):
    config = tmp_path / "config.toml"
    config.write_text(AT_CONFIG.read_text().replace("at     = {temp = 85, vdd = 3.0, vddl = 1.08}", f"at = {at}"))
    with pytest.raises(datasheet_table.BadInput, match="gain_hot"):
        datasheet_table.configuration_table(config, [CASES / "at_values.csv"], ".")


# --------------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------------

def test_garbled_line_fails(tmp_path):
    with pytest.raises(datasheet_table.BadInput, match="garbled.csv:3"):
        table(CASES / "garbled.csv")
    out = tmp_path / "rows.rst"
    assert datasheet_table.main(["datasheet_table.py", "--config", str(CONFIG), str(CASES / "garbled.csv"),
                                 "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("values", [
    "gain,tt,abc,dB,schematic\n",
    "gain,tt,nan,dB,schematic\n",
    "gain,typical,14,dB,schematic\n",
    "gain,tt sample one,14,dB,schematic\n",
    "gain,tt,14,mV,schematic\n",
    "gain,tt,14,dB,drawn\n",
    "gain,tt,14,dB,schematic\ngain,tt,14.5,dB,schematic\n",
    "offset,\"tt, 3sigma of 3 samples\",-2,mV,schematic\n",
    "offset,\"tt, median of 3 samples\",-2,mV,schematic\n",
    "unknown,tt,1,dB,schematic\n",
])
def test_bad_value_fails(tmp_path, values):
    with pytest.raises(datasheet_table.BadInput):
        table(write_values(tmp_path, values))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value,unit,netlist\ngain,tt,14,dB,schematic\n")
    with pytest.raises(datasheet_table.BadInput):
        table(path)


def test_missing_file_fails(tmp_path):
    out = tmp_path / "rows.rst"
    assert datasheet_table.main(["datasheet_table.py", "--config", str(CONFIG), str(tmp_path / "none.csv"),
                                 "--out", str(out)]) == 1
    assert datasheet_table.main(["datasheet_table.py", "--config", str(tmp_path / "none.toml"),
                                 str(CASES / "values.csv"), "--out", str(out)]) == 1
    assert datasheet_table.main(["datasheet_table.py", "--config", str(CONFIG), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/datasheet/none.toml"\n')
    with pytest.raises(datasheet_table.BadInput, match="no such file"):
        datasheet_table.configuration_table(config, [CASES / "values.csv"], ".")


# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

def test_output_names_its_generator_and_every_row(tmp_path):
    out = tmp_path / "datasheet_rows.rst"
    argv = ["datasheet_table.py", "--config", str(CONFIG), str(CASES / "values.csv"),
            "--config", str(CASES / "core.toml"), str(CASES / "core_values.csv"), "--out", str(out)]
    assert datasheet_table.main(argv) == 0
    text = out.read_text()
    lines = text.split("\n")
    assert lines[1] == ".. datasheet_rows.rst"
    assert "generated by tools/datasheet_table.py" in lines[2]
    assert "python3 tools/datasheet_table.py --config" in lines[5]
    assert text.count(".. list-table::") == 2
    for name in ("gain", "model_gain", "ripple", "core_irr"):
        assert f"   * - {name}\n" in text
    html = docutils.core.publish_string(text, writer_name="html", settings_overrides={"halt_level": 2}).decode()
    assert html.count("<table") == 2


def test_benches_that_hold_the_drawn_cell(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "top.inc").write_text("xdut a b c core\n")
    (tmp_path / "benches" / "rf.sp").write_text("rf\n.include top.inc\n")
    (tmp_path / "benches" / "loop.sp").write_text("loop\nxamp a b bba\n")
    (tmp_path / "c.toml").write_text(
        '[[cell]]\nname = "core"\nlayout = "x.gds"\n'
        '[[bench]]\nname = "rf"\ndeck = "benches/rf.sp"\n'
        '[[bench]]\nname = "loop"\ndeck = "benches/loop.sp"\n'
        '[[bench]]\nname = "model"\ncommand = "true"\ncell = ["core", "bba"]\n')
    found = datasheet_table.drawn_benches(tmp_path / "c.toml", tmp_path)
    assert found == {"rf": ["core"], "loop": [], "model": ["core"]}
