# ----------------------------------------------------------------------------
# test_liberty.py: Liberty reader, cell blocks and library writer
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import pytest

from altoloop import liberty
from altoloop.cells import Arc, Cell
from altoloop.characterize import ArcModel, CellModel, Corner, Grid, Library
from altoloop.liberty import LibertyError, cell_block, parse, read, table_values
from altoloop.thresholds import read_thresholds

CASES = pathlib.Path(__file__).parent / "cases"
SMALL = CASES / "liberty_small.lib"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_parse_small_library():
    library = read(SMALL)
    assert (library.kind, library.args) == ("library", ["liberty_small"])
    assert library.attributes == {"delay_model": "table_lookup", "time_unit": "1ns",
                                  "nom_voltage": "1.8"}
    assert library.complex == {"capacitive_load_unit": [["1", "pf"]]}
    assert [group.kind for group in library.groups] == ["lu_table_template", "cell", "cell", "cell"]
    assert [cell.args[0] for cell in library.find("cell")] == ["liberty_nand", "liberty_inv_2",
                                                               "liberty_inv"]

    template = library.one("lu_table_template", "delay_2x3")
    assert template.attributes == {"variable_1": "input_net_transition",
                                   "variable_2": "total_output_net_capacitance"}
    assert template.complex["index_2"] == [["0.0005, 0.005, 0.05"]]


def test_parse_nested_groups_and_continuation():
    nand = read(SMALL).one("cell", "liberty_nand")
    assert nand.attributes == {"area": "1.5"}
    assert nand.one("pin", "A").attributes == {"direction": "input", "capacitance": "0.0023"}

    output = nand.one("pin", "Y")
    assert output.attributes["function"] == "!(A&B)"
    timing = output.one("timing")
    assert timing.args == []
    assert timing.attributes == {"related_pin": "A", "timing_sense": "negative_unate"}

    table = timing.one("cell_rise")
    assert table.args == ["delay_2x3"]
    index_1, index_2, rows = table_values(table)
    assert index_1 == [0.01, 0.1]
    assert index_2 == [0.0005, 0.005, 0.05]
    assert rows == [[0.021, 0.043, 0.252], [0.035, 0.061, 0.287]]


def test_table_values_one_axis():
    text = 'library (x) { t () { index_1 ("1, 2, 3"); values ("4, 5, 6"); } }'
    assert table_values(parse(text).one("t")) == ([1.0, 2.0, 3.0], None, [[4.0, 5.0, 6.0]])


def test_one_needs_exactly_one():
    library = read(SMALL)
    with pytest.raises(LibertyError, match=r"3 groups cell, expected one"):
        library.one("cell")
    with pytest.raises(LibertyError, match=r"0 groups cell \(liberty_nokit\)"):
        library.one("cell", "liberty_nokit")


@pytest.mark.parametrize("name, line, message", [
    ("liberty_unclosed.lib", 8, r"cell \['liberty_inv'\]: group not closed"),
    ("liberty_no_semicolon.lib", 3, r"voltage_unit: attribute without ';'"),
    ("liberty_after_end.lib", 4, r"text after the library group"),
    ("liberty_two_libraries.lib", 4, r"text after the library group"),
])
def test_garbled_file_fails_with_file_and_line(name, line, message):
    path = CASES / name
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: ") + message):
        read(path)


@pytest.mark.parametrize("text, line, message", [
    ('library (x) {\n  a : 1;\n}\nb : 2;\n', 4, "text after the library group"),
    ('library (x) {\n  a : 1;\n}\nb (2);\n', 4, "text after the library group"),
    ('a : 1;\nlibrary (x) {\n}\n', 1, "a: outside any group"),
    ('}\nlibrary (x) {\n}\n', 1, "unexpected '}'"),
    ('library (x) {\n  a ; 1;\n}\n', 2, "a: expected ':' or '\\('"),
    ('library (x) {\n  index_1 ("1, 2"\n}\n', 4, "argument list not closed"),
])
def test_garbled_text_fails_with_line(text, line, message):
    with pytest.raises(LibertyError, match=re.escape(f"inline.lib:{line}: ") + message):
        parse(text, "inline.lib")


def test_empty_or_missing_fails():
    with pytest.raises(LibertyError, match="inline.lib: no library group"):
        parse("/* nothing */\n", "inline.lib")
    with pytest.raises(LibertyError, match="liberty_nokit.lib: no such file"):
        read(CASES / "liberty_nokit.lib")


# ----------------------------------------------------------------------------
# Cell blocks
# ----------------------------------------------------------------------------

def test_cell_block_finds_whole_cell():
    text = cell_block(SMALL, "liberty_inv")
    cell = parse(text, "block").one("cell")
    assert cell.args == ["liberty_inv"]
    assert cell.attributes == {"area": "0.75"}
    assert [pin.args[0] for pin in cell.find("pin")] == ["A"]

    nand = parse(cell_block(SMALL, "liberty_nand"), "block").one("cell")
    assert table_values(nand.one("pin", "Y").one("timing").one("cell_rise"))[2][1] == [
        0.035, 0.061, 0.287]


def test_cell_block_missing_or_unclosed_fails():
    with pytest.raises(LibertyError, match="no cell liberty_nokit"):
        cell_block(SMALL, "liberty_nokit")
    with pytest.raises(LibertyError, match="no cell liberty_in$"):
        cell_block(SMALL, "liberty_in")
    with pytest.raises(LibertyError, match="cell liberty_inv is not closed"):
        cell_block(CASES / "liberty_unclosed.lib", "liberty_inv")


# ----------------------------------------------------------------------------
# Writer round trip
# ----------------------------------------------------------------------------

COMMAND = "alto-loop characterize --corner tt_025C_1v80 --cells liberty_nand2"
SLEWS = (12.3456789e-12, 98.7654321e-12, 1234.56789e-12)
LOADS = (0.512345678e-15, 4.87654321e-15, 23.4567891e-15, 178.901234e-15)
BASE = {"cell_rise": 23.4567891e-12, "cell_fall": 17.6543219e-12,
        "rise_transition": 31.2345678e-12, "fall_transition": 19.8765432e-12,
        "rise_power": 2.71828183e-15, "fall_power": 1.41421356e-15}
RISE_CAP = {"A": 2.34567891e-15, "B": 2.45678912e-15}
FALL_CAP = {"A": 2.12345678e-15, "B": 2.01234567e-15}
LEAKAGE = {"!A&!B": 12.3456789e-12, "!A&B": 45.6789012e-12, "A&!B": 23.4567891e-12,
           "A&B": 34.5678901e-12}


def arc_tables(arc):
    tables = {}
    for kind, base in BASE.items():
        i, j = np.meshgrid(np.arange(3), np.arange(4), indexing="ij")
        tables[kind] = base * 1.0123456789 * (1 + 0.7 * i + 0.13 * j + 0.05 * i * j + 0.011 * arc)
    tables["fall_power"][0, 0] = -0.123456789e-15
    return tables


def round_trip_library():
    arcs = (Arc("A", "Y", "negative_unate", ({"B": 1},)), Arc("B", "Y", "negative_unate", ({"A": 1},)))
    cell = Cell("liberty_nand2", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",),
                {"Y": "(!A) | (!B)"}, arcs, 2.5024)
    models = [ArcModel(arc.related, arc.output, arc.sense, arc_tables(index), arc.states)
              for index, arc in enumerate(arcs)]
    model = CellModel(cell, Grid(SLEWS, LOADS), models, RISE_CAP, FALL_CAP, {}, LEAKAGE, {}, 1)
    return Library("liberty_round_trip", Corner.from_name("tt_025C_1v80"),
                   read_thresholds(CASES / "thresholds_unequal.lib"), [model], [], COMMAND)


def close(printed, value, scale, digits):
    """The printed figure is value / scale rounded to digits significant digits."""
    exact = value / scale
    half_unit = 0.5 * 10 ** (math.floor(math.log10(abs(exact))) - digits + 1)
    return abs(float(printed) - exact) <= half_unit + 1e-15 * abs(exact)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    library = round_trip_library()
    path = liberty.write_library(library, tmp_path_factory.mktemp("lib") / "round_trip.lib")
    return library, path


def test_every_table_entry_comes_back(written):
    library, path = written
    model = library.cells[0]
    cell = read(path).one("cell", "liberty_nand2")
    output = cell.one("pin", "Y")
    timings = {group.attributes["related_pin"]: group for group in output.find("timing")}
    powers = {group.attributes["related_pin"]: group for group in output.find("internal_power")}
    assert sorted(timings) == sorted(powers) == ["A", "B"]

    checked = 0
    for arc in model.arcs:
        assert timings[arc.related].attributes["timing_sense"] == "negative_unate"
        for kind, values in arc.tables.items():
            assert len(np.unique(values)) == 12
            parent, scale = ((powers, 1e-12) if kind.endswith("power") else (timings, 1e-9))
            index_1, index_2, rows = table_values(parent[arc.related].one(kind))
            assert all(close(p, v, 1e-9, 7) for p, v in zip(index_1, SLEWS, strict=True))
            assert all(close(p, v, 1e-12, 7) for p, v in zip(index_2, LOADS, strict=True))
            assert np.shape(rows) == (3, 4)
            for i in range(3):
                for j in range(4):
                    assert close(rows[i][j], values[i, j], scale, 7), (arc.related, kind, i, j)
                    checked += 1
    assert checked == 2 * 6 * 12


def test_thresholds_and_corner_come_back(written):
    library, path = written
    assert read_thresholds(path) == library.thresholds
    top = read(path)
    assert top.args == ["liberty_round_trip"]
    assert float(top.attributes["nom_voltage"]) == pytest.approx(1.8)
    assert float(top.attributes["nom_temperature"]) == 25.0
    assert top.one("operating_conditions", "tt_025C_1v80").attributes["voltage"] == "1.8"


def test_pins_and_leakage_come_back(written):
    library, path = written
    cell = read(path).one("cell", "liberty_nand2")
    assert cell.attributes["area"] == "2.5024"
    for pin in ("A", "B"):
        attributes = cell.one("pin", pin).attributes
        assert attributes["direction"] == "input"
        assert close(attributes["rise_capacitance"], RISE_CAP[pin], 1e-12, 6)
        assert close(attributes["fall_capacitance"], FALL_CAP[pin], 1e-12, 6)
        assert close(attributes["capacitance"], (RISE_CAP[pin] + FALL_CAP[pin]) / 2, 1e-12, 6)
        assert close(attributes["max_transition"], SLEWS[-1], 1e-9, 7)

    output = cell.one("pin", "Y").attributes
    assert output["function"] == "(!A) | (!B)"
    assert close(output["max_capacitance"], LOADS[-1], 1e-12, 7)

    states = {group.attributes["when"]: group.attributes["value"]
              for group in cell.find("leakage_power")}
    assert sorted(states) == sorted(LEAKAGE)
    for when, power in LEAKAGE.items():
        assert close(states[when], power, 1e-9, 6), when

    # Hand-computed mean: 116.0492593 pW / 4 = 29.01231483 pW.
    assert close(cell.attributes["cell_leakage_power"], 29.01231483e-12, 1e-9, 6)
    assert [group.args[0] for group in cell.find("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]


def test_generator_comment_names_the_command(written):
    _, path = written
    lines = path.read_text().splitlines()
    assert lines[0] == "/* liberty_round_trip: generated by alto-loop, do not edit"
    assert lines[1] == f"   command: {COMMAND}"


def test_cell_block_skips_braces_in_comments_and_strings(tmp_path):
    path = tmp_path / "braces.lib"
    path.write_text('library (braces) {\n'
                    '    cell ("one") {\n'
                    '        /* a stray } in a comment */\n'
                    '        pin ("A") { direction : input; function : "}"; }\n'
                    '    }\n'
                    '    cell ("two") { area : 2; }\n'
                    '}\n')
    block = parse(cell_block(path, "one"), str(path)).one("cell")
    assert block.args == ["one"]
    assert block.one("pin", "A").attributes["function"] == "}"
