# ----------------------------------------------------------------------------
# test_mapping.py: Yosys mapping check and its failures
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from altoloop import mapping
from altoloop.mapping import MappingError, check_design, map_design, run_check, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mapping"
ADDER = CASES / "adder4.v"
STAGE_LOGIC = CASES / "stage_logic.v"
KIT = ROOT / "liberty" / "tt_025C_1v80" / "alto_loop.lib"
KIT_SHOWN = "liberty/tt_025C_1v80/alto_loop.lib"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# Mapping and simulation
# ----------------------------------------------------------------------------

@pytest.mark.sta
def test_adder_maps_and_matches(tmp_path):
    check = check_design(ADDER, KIT, folder=tmp_path)
    assert check.mapping.cells, "the adder mapped to no cell"
    assert all(name.startswith("sky130_fd_sc_hd__") for name in check.mapping.cells)
    assert set(check.mapping.cells) <= mapping.library_cells(KIT)
    assert (check.simulation.vectors, check.simulation.illegal,
            check.simulation.mismatches) == (512, 0, 0)

    netlist = check.mapping.netlist.read_text()
    assert "module adder4_mapped(" in netlist
    assert mapping.trinv.STAGE not in netlist


@pytest.mark.sta
@pytest.mark.parametrize("bias", mapping.STAGE_BIASES)
def test_stage_design_maps_beside_stage_library(tmp_path, bias):
    stage = ROOT / "liberty" / "tt_025C_1v80" / f"alto_loop_stage_{bias}.lib"
    check = check_design(STAGE_LOGIC, KIT, stage, folder=tmp_path)

    # ABC keeps the design's one stage and places no other.
    assert check.mapping.cells[mapping.trinv.STAGE] == 1
    assert check.mapping.library == (f"liberty/tt_025C_1v80/alto_loop_stage_{bias}.lib beside "
                                     f"{KIT_SHOWN}")
    assert (check.simulation.vectors, check.simulation.illegal,
            check.simulation.mismatches) == (128, 32, 0)

    instance = re.search(r"alto_loop__trinv_1 stage \((.*?)\);", check.mapping.netlist.read_text(),
                         re.S)
    assert instance, "the stage instance is missing from the netlist"
    assert re.findall(r"\.(\w+)\(", instance.group(1)) == ["A", "C1", "C2", "VB", "VP", "Y"]


def test_committed_netlist_matches(tmp_path):
    result = simulate(ADDER, CASES / "adder4_mapped.v", KIT_SHOWN, tmp_path)
    assert (result.vectors, result.illegal, result.mismatches) == (512, 0, 0)


def test_exchanged_cell_fails_with_mismatch_count(tmp_path):
    with pytest.raises(MappingError) as error:
        simulate(ADDER, CASES / "adder4_swapped.v", KIT_SHOWN, tmp_path)
    assert str(error.value) == (f"adder4 on {KIT_SHOWN} (comparison): 256 mismatches in 512 "
                                "vectors, first at vector 000001000, rtl 10000, mapped 00001")
    assert (error.value.design, error.value.step) == ("adder4", "comparison")


# ----------------------------------------------------------------------------
# Failures by name
# ----------------------------------------------------------------------------

@pytest.mark.sta
def test_garbled_library_fails_by_name(tmp_path):
    with pytest.raises(MappingError) as error:
        map_design(ADDER, CASES / "garbled.lib", folder=tmp_path)
    assert str(error.value) == ("adder4 on tests/cases/mapping/garbled.lib (yosys): ERROR: "
                                "Syntax error in liberty file on line 16. Unexpected end of file")


def test_missing_library_fails(tmp_path):
    missing = "liberty/tt_025C_1v80/nokit.lib"
    with pytest.raises(MappingError) as error:
        map_design(ADDER, ROOT / missing, folder=tmp_path)
    assert str(error.value) == f"adder4 on {missing} (files): library {missing} does not exist"
    assert not list(tmp_path.iterdir())


def test_missing_stage_library_fails(tmp_path):
    missing = "liberty/tt_025C_1v80/alto_loop_stage_nokit.lib"
    with pytest.raises(MappingError) as error:
        map_design(STAGE_LOGIC, KIT, ROOT / missing, folder=tmp_path)
    assert str(error.value) == (f"stage_logic on {missing} beside {KIT_SHOWN} (files): library "
                                f"{missing} does not exist")


def test_no_stage_library_fails(tmp_path):
    with pytest.raises(MappingError) as error:
        run_check(KIT, [], folder=tmp_path)
    assert str(error.value) == (f"stage_logic on {KIT_SHOWN} (files): no stage library was "
                                "given, so the stage design can't be mapped")


def test_missing_iverilog_fails_by_name(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MappingError) as error:
        simulate(ADDER, CASES / "adder4_mapped.v", KIT_SHOWN, tmp_path / "run")
    assert str(error.value) == f"adder4 on {KIT_SHOWN} (iverilog): iverilog is not on PATH"


def test_missing_yosys_fails_by_name(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MappingError) as error:
        map_design(ADDER, CASES / "garbled.lib", folder=tmp_path)
    assert str(error.value) == ("adder4 on tests/cases/mapping/garbled.lib (yosys): yosys is "
                                "not on PATH")


def test_unparsed_simulation_output_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "vvp").write_text("#!/bin/sh\necho 'mapping: vectors 512 mismatches 0'\n")
    (fake / "vvp").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    log = (tmp_path / "run" / "vvp.log").resolve()
    with pytest.raises(MappingError) as error:
        simulate(ADDER, CASES / "adder4_mapped.v", KIT_SHOWN, tmp_path / "run")
    assert str(error.value) == (f"adder4 on {KIT_SHOWN} (vvp): the simulation printed 0 result "
                                f"lines, one expected (see {log})")


def test_command_refuses_missing_kit(tmp_path, capsys):
    missing = "liberty/tt_025C_1v80/nokit.lib"
    out = tmp_path / "mapping.md"
    assert mapping.main(["--kit", missing, "--folder", str(tmp_path), "--report", str(out)]) == 1
    assert capsys.readouterr().err == (f"alto-loop map: adder4 on {missing} (files): library "
                                       f"{missing} does not exist\n")
    assert not out.exists()


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_tables():
    adder = mapping.Check(
        mapping.Mapping("adder4", KIT_SHOWN, [KIT_SHOWN], Path("run"), Path("run/a.v"),
                        {"sky130_fd_sc_hd__inv_1": 14, "sky130_fd_sc_hd__nand2_1": 13},
                        yosys="0.69"),
        mapping.Simulation(vectors=512, illegal=0, mismatches=0, iverilog="13.0"))
    stage_library = "liberty/tt_025C_1v80/alto_loop_stage_pd.lib"
    stage = mapping.Check(
        mapping.Mapping("stage_logic", f"{stage_library} beside {KIT_SHOWN}",
                        [KIT_SHOWN, stage_library], Path("run"), Path("run/s.v"),
                        {"alto_loop__trinv_1": 1, "sky130_fd_sc_hd__inv_1": 3}, yosys="0.69"),
        mapping.Simulation(vectors=128, illegal=32, mismatches=0, iverilog="13.0"))
    text = mapping.mapping_report([adder, stage], "tt_025C_1v80", "0123abc")

    assert text.startswith("# Mapping check, tt_025C_1v80\n")
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1 Method", "## 2 Results", "## 3 Cells used"]
    assert "revision 0123abc" in text
    assert "| Yosys | 0.69 |" in text and "| Icarus Verilog | 13.0 |" in text
    assert f"| adder4 | {KIT_SHOWN} | 27 | 512 | 0 | 0 |" in text
    assert f"| stage_logic | {stage_library} | 4 | 128 | 32 | 0 |" in text
    assert "| alto_loop__trinv_1 | 0 | 1 |" in text
    assert "| sky130_fd_sc_hd__inv_1 | 14 | 3 |" in text
    assert "| sky130_fd_sc_hd__nand2_1 | 13 | 0 |" in text
