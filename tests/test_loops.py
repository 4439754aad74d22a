# ----------------------------------------------------------------------------
# test_loops.py: ring-oscillator decks, rows and cross-checks
# ----------------------------------------------------------------------------

import copy
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from altoloop import cells as kit
from altoloop import loops, ngspice, trinv
from altoloop.cells import CellError, Transistor, spice_number, subckt_transistors
from altoloop.characterize import Corner
from altoloop.loops import (CHECK_RELATIVE, G_TOLERANCE, RATE_SPAN, LoopDevice, LoopError,
                            LoopKind, RowMeasure)
from altoloop.thresholds import kit_liberty, read_thresholds
from altoloop.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
HALF = read_thresholds(CASES / "thresholds_half.lib")
TT = Corner.from_name("tt_025C_1v80")
KIT = kit.kit_paths(TT.name)

PS = 1e-12
NS = 1e-9
MV = 1e-3
VDD = TT.vdd


def near(expected, rel=1e-9):
    # No absolute floor: pytest's default of 1e-12 would pass any
    # figure in seconds or volts per second.
    return pytest.approx(expected, rel=rel, abs=0)


class Plot:
    def __init__(self, time, vectors, path="loops_case.raw"):
        self.time = time
        self.vectors = vectors
        self.path = path

    def __getitem__(self, name):
        return self.vectors[name]


def sampled(knots):
    """A plot whose time axis holds every knot, so each vector is straight
    between samples and its crossings fall exactly on the drawn edges."""
    time = np.unique(np.concatenate([np.array([t for t, _ in points]) for points in knots.values()]))
    vectors = {}
    for name, points in knots.items():
        times, values = zip(*points)
        assert np.all(np.diff(times) > 0), f"{name}: knots out of order"
        vectors[name] = np.interp(time, times, values)
    return Plot(time, vectors)


def logic(first, moments, ramp=40 * PS):
    """Knots of a node that starts at first and swings rail to rail, crossing
    VDD/2 at every moment."""
    level = first
    points = [(0.0, level)]
    for moment in moments:
        other = VDD - level
        points += [(moment - ramp / 2, level), (moment + ramp / 2, other)]
        level = other
    return points


# ----------------------------------------------------------------------------
# Synthetic loop run
# ----------------------------------------------------------------------------

TRIP = 0.68
VP = 0.9
STRAIGHT = 0.08       # Z is straight across the trip level plus and minus this (V)
FAST = 50 * PS        # Z's edges outside the straight part

# Periods 3 to 6 are the measured ones, and their mean is exactly 4 ns.
PERIODS = (4.00, 4.10, 3.90, 4.06, 3.98, 4.02, 3.94, 4.30, 4.00)    # ns
PERIOD = 4.00 * NS

# Z's slope through the trip level in each period (V/ns); 0.39 V/ns in the
# measured periods.
SLOPES = (1.00, 1.00, 1.00, 0.36, 0.40, 0.38, 0.42, 1.00, 1.00)
RATE = 0.39e9

# G against VP at each trip crossing (mV); the periods outside the window
# are far off, so a window slip shows.
OUTSIDE_G = 5.0
G_OFFSETS = (OUTSIDE_G,) * 3 + (0.2, -0.6, 0.5, 0.1) + (OUTSIDE_G,) * 2

STAGE_RISE = 0.6 * NS
STAGE_FALL = 1.3 * NS
STAGE_IN = 0.4 * NS     # v(n6) rises this long after v(n1)
Z_START = 0.5 * NS      # Z leaves VDD this long after v(n1) rises
G_START = 0.2 * NS


def ring_plot(periods=PERIODS, slopes=SLOPES, g_offsets=G_OFFSETS, stage_rise=STAGE_RISE,
              stage_fall=STAGE_FALL, z_low=0.0):
    rises = 1 * NS + np.concatenate([[0.0], np.cumsum(periods)]) * NS
    lengths = [period * NS for period in periods] + [periods[-1] * NS]
    falls = [rise + length / 2 for rise, length in zip(rises, lengths)]
    stage_ins = [moment for rise, fall in zip(rises, falls)
                 for moment in (rise + STAGE_IN, fall + STAGE_IN)]
    stage_outs = [moment + (stage_fall if index % 2 == 0 else stage_rise)
                  for index, moment in enumerate(stage_ins)]

    z, g = [(0.0, VDD)], [(0.0, 0.0)]
    for rise, length, slope, offset in zip(rises, lengths, slopes, g_offsets):
        bottom = max(z_low, TRIP - STRAIGHT)
        top = rise + Z_START + FAST
        floor = top + (TRIP + STRAIGHT - bottom) / (slope / NS)
        z += [(rise + Z_START, VDD), (top, TRIP + STRAIGHT), (floor, bottom)]
        if z_low < bottom:
            z.append((floor + FAST, z_low))
        z += [(rise + 0.8 * length, z_low), (rise + 0.8 * length + FAST, VDD)]
        g += [(rise + G_START, 0.0), (rise + G_START + FAST, VP + offset * MV),
              (rise + 0.7 * length, VP + offset * MV), (rise + 0.7 * length + FAST, 0.0)]
    return sampled({
        "v(n1)":       logic(0.0, [moment for pair in zip(rises, falls) for moment in pair]),
        "v(n6)":       logic(0.0, stage_ins),
        "v(b)":        logic(VDD, stage_outs),
        "v(xstage.z)": z,
        "v(xstage.g)": g,
    })


def measure(plot, label="inv_1 na_pg"):
    return loops.measure_row(plot, VDD, TRIP, VP, label)


def test_measure_row_hand_values():
    found = measure(ring_plot())
    assert found.period == near(PERIOD)
    assert found.rate == near(RATE)
    assert found.stage_rise == near(STAGE_RISE)
    assert found.stage_fall == near(STAGE_FALL)
    assert found.g_error == near(0.6 * MV, rel=1e-6)
    assert found.share == near((STAGE_RISE + STAGE_FALL) / PERIOD)

    # G is flat in each period here, so its span over the trip level is the
    # offset of that period: least -0.6 mV, greatest +0.5 mV
    assert found.g_offset == near(-0.6 * MV, rel=1e-6)
    assert found.g_least == near(-0.6 * MV, rel=1e-6)
    assert found.g_greatest == near(0.5 * MV, rel=1e-6)


def test_g_span_interpolates_both_ends():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    offsets = np.array([0.0, 1.0, -2.0, 3.0])
    assert loops.g_span(times, offsets, 0.5, 2.5) == (-2.0, 1.0)
    assert loops.g_span(times, offsets, 0.25, 0.75) == (0.25, 0.75)
    assert loops.g_span(times, -offsets, 0.5, 2.5) == (-1.0, 2.0)


@pytest.mark.parametrize("rise, fall", [(0.6 * NS, 1.3 * NS), (1.3 * NS, 0.6 * NS)],
                         ids=["rise_shorter", "fall_shorter"])
def test_measure_row_keeps_stage_edges_apart(rise, fall):
    found = measure(ring_plot(stage_rise=rise, stage_fall=fall))
    assert found.stage_rise == near(rise)
    assert found.stage_fall == near(fall)


def test_measure_row_rate_is_taken_over_the_span():
    # Z is straight only within STRAIGHT of the trip level, so the span must
    # lie inside it for the hand value to hold.
    assert RATE_SPAN < STRAIGHT
    slopes = SLOPES[:3] + (0.30, 0.30, 0.50, 0.50) + SLOPES[7:]
    assert measure(ring_plot(slopes=slopes)).rate == near(0.40e9)


def test_measure_row_too_few_periods_names_the_label():
    # eight rising edges of v(n1) are the least that skips three periods and
    # averages four
    assert measure(ring_plot(periods=PERIODS[:7])).period == near(PERIOD)
    with pytest.raises(LoopError, match=r"inv_1 nb_pd v\(n1\).*7 rising"):
        measure(ring_plot(periods=PERIODS[:6]), "inv_1 nb_pd")


def test_measure_row_z_never_through_trip_fails():
    with pytest.raises(LoopError, match=r"inv_1 h: 0 falls of v\(xstage.z\)"):
        measure(ring_plot(z_low=TRIP + 0.02), "inv_1 h")


def test_measure_row_z_short_of_the_span_fails():
    assert measure(ring_plot(z_low=TRIP - RATE_SPAN - 0.001)).rate == near(RATE)
    with pytest.raises(LoopError, match="does not fall through"):
        measure(ring_plot(z_low=TRIP - RATE_SPAN + 0.001))


@pytest.mark.parametrize("window, worst", [
    ((0.2, 0.99, -0.4, 0.1), 0.99),
    ((0.99, 0.2, -0.4, 0.1), 0.99),
    ((0.2, -0.99, 0.4, 0.1), 0.99),
    ((0.1, 0.4, -0.2, -0.99), 0.99),
    ((0.2, 1.01, -0.4, 0.1), 1.01),
    ((1.01, 0.2, -0.4, 0.1), 1.01),
    ((0.2, -1.01, 0.4, 0.1), 1.01),
    ((0.1, 0.4, -0.2, -1.01), 1.01),
])
def test_measure_row_g_worst_against_tolerance(window, worst):
    found = measure(ring_plot(g_offsets=G_OFFSETS[:3] + window + G_OFFSETS[7:]))
    assert found.g_error == near(worst * MV, rel=1e-6)
    signed = max(window, key=abs)
    assert found.g_offset == near(signed * MV, rel=1e-6)
    assert (found.g_least, found.g_greatest) == (near(min(window) * MV, rel=1e-6),
                                                 near(max(window) * MV, rel=1e-6))
    table = {"inv_1": {"rows": {"na_pg": {"period": found.period}}}}
    keys = [key for key, _ in loops.check_rows(table, {"inv_1": {"na_pg": found}})]
    assert keys == ([] if worst < G_TOLERANCE / MV else ["plan:stage:g_level:inv_1:na_pg"])


# ----------------------------------------------------------------------------
# Rows against the committed table
# ----------------------------------------------------------------------------

def fresh(period, g_error=0.0):
    return RowMeasure(period, RATE, STAGE_RISE, STAGE_FALL, g_error)


def committed(*rows, loop="inv_1"):
    return {loop: {"trip": TRIP, "rows": {row: {"vb": VP, "vp": VP, "period": PERIOD}
                                          for row in rows}}}


@pytest.mark.parametrize("factor, missed", [
    (1 + 0.99 * CHECK_RELATIVE, False),
    (1 - 0.99 * CHECK_RELATIVE, False),
    (1 + 1.01 * CHECK_RELATIVE, True),
    (1 - 1.01 * CHECK_RELATIVE, True),
    (math.nan, True),
])
def test_check_rows_period_bound(factor, missed):
    misses = loops.check_rows(committed("na_pg"), {"inv_1": {"na_pg": fresh(PERIOD * factor)}})
    assert [key for key, _ in misses] == (["loops:period:inv_1:na_pg"] if missed else [])


def test_check_rows_period_miss_text():
    (_, text), = loops.check_rows(committed("na_pg"),
                                    {"inv_1": {"na_pg": fresh(PERIOD * (1 + 2 * CHECK_RELATIVE))}})
    assert "4000.800 ps against 4000.000 ps" in text


def test_check_rows_missing_loop_or_row():
    table = committed("na_pg", "h")
    assert [key for key, _ in loops.check_rows(table, {})] == \
        ["loops:rows:inv_1:na_pg", "loops:rows:inv_1:h"]
    assert [key for key, _ in loops.check_rows(table, {"inv_1": {"na_pg": fresh(PERIOD)}})] == \
        ["loops:rows:inv_1:h"]
    assert [key for key, _ in loops.check_rows(table, {"nor2_2": {"h": fresh(PERIOD)}})] == \
        ["loops:rows:inv_1:na_pg", "loops:rows:inv_1:h"]


def test_check_rows_g_key_names_loop_and_row():
    table = {**committed("nb_pd"), **committed("nb_pd", loop="mux2i_1")}
    measured = {"inv_1": {"nb_pd": fresh(PERIOD)}, "mux2i_1": {"nb_pd": fresh(PERIOD, 2 * MV)}}
    assert [key for key, _ in loops.check_rows(table, measured)] == \
        ["plan:stage:g_level:mux2i_1:nb_pd"]


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

PERIOD_MISS = ("loops:period:inv_1:na_pg", "period")
ROWS_MISS = ("loops:rows:inv_1:h", "not measured")
G_MISS = ("plan:stage:g_level:inv_1:na_pg", "G")
OTHER_G_MISS = ("plan:stage:g_level:inv_1:nb_pg", "G")


def test_listed_misses_never_lists_a_period_or_row_miss():
    keys = {PERIOD_MISS[0], ROWS_MISS[0], G_MISS[0]}
    assert loops.listed_misses([PERIOD_MISS, ROWS_MISS, G_MISS], keys) == {G_MISS[0]}


def test_listed_misses_needs_the_exact_g_key():
    keys = {"plan:stage:g_level:inv_1", "plan:stage:g_level", "plan:stage:g_level:inv_1:na_pg:x",
            G_MISS[0]}
    assert loops.listed_misses([G_MISS, OTHER_G_MISS], keys) == {G_MISS[0]}
    assert loops.listed_misses([G_MISS, OTHER_G_MISS], set()) == set()


def test_pending_keys_reads_first_words(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{G_MISS[0]}    G of na_pg waits for the layout\n\nplan:step2:loops  not built\n")
    assert loops.pending_keys(path) == {G_MISS[0], "plan:step2:loops"}


def test_pending_keys_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="pending list"):
        loops.pending_keys(tmp_path / "pending")


# ----------------------------------------------------------------------------
# Row table
# ----------------------------------------------------------------------------

def table_entry():
    rows = {}
    for index, name in enumerate(trinv.ROW_NAMES):
        rows[name] = {"vb": 0.9, "vp": 0.8 + 0.01 * index, "stop": 45 * NS, "max_step": 10 * PS,
                      "period": 4.1 * NS, "rate": RATE, "stage_rise": STAGE_RISE,
                      "stage_fall": STAGE_FALL, "g_error": 0.2 * MV}
    return {"trip": TRIP, "target_rate": RATE, "devices": 35, "rows": rows}


def small_table():
    return {"corner": TT.name, "loops": {"inv_1": table_entry(), "clkinv_4": table_entry()}}


def test_read_table_reads_back_what_was_written(tmp_path):
    path = tmp_path / "rows" / f"{TT.name}.json"
    loops.write_table(small_table(), path)
    assert loops.read_table(path) == small_table()


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no row table"):
        loops.read_table(tmp_path / f"{TT.name}.json")


@pytest.mark.parametrize("text", ['{"loops": {"inv_1": ', "", "loops: inv_1"],
                         ids=["cut", "empty", "not_json"])
def test_read_table_invalid_json_fails(tmp_path, text):
    path = tmp_path / "rows.json"
    path.write_text(text)
    with pytest.raises(LoopError, match="cannot read the row table"):
        loops.read_table(path)


def set_value(key, value, row="nc_pd"):
    def change(table):
        table["loops"]["inv_1"]["rows"][row][key] = value
    return change


def drop_row(table):
    del table["loops"]["inv_1"]["rows"]["nb_pg"]


def extra_row(table):
    table["loops"]["inv_1"]["rows"]["pb_pg"] = dict(table["loops"]["inv_1"]["rows"]["na_pg"])


def drop_key(table):
    del table["loops"]["inv_1"]["rows"]["h"]["max_step"]


def unknown_loop(table):
    table["loops"]["inv_2"] = table["loops"].pop("inv_1")


def no_loops(table):
    del table["loops"]


def rows_as_list(table):
    table["loops"]["inv_1"]["rows"] = list(table["loops"]["inv_1"]["rows"].values())


GARBLED = {
    "row_missing":      (drop_row, "exactly the rows"),
    "row_extra":        (extra_row, "exactly the rows"),
    "rows_as_list":     (rows_as_list, "exactly the rows"),
    "no_loops":         (no_loops, "no loops"),
    "unknown_loop":     (unknown_loop, "no loop kind 'inv_2'"),
    "key_missing":      (drop_key, "max_step is None"),
    "string":           (set_value("period", "4.1e-9"), "period is '4.1e-9'"),
    "nan_string":       (set_value("rate", "NaN"), "rate is 'NaN'"),
    "nan":              (set_value("rate", math.nan), "rate is nan"),
    "infinity":         (set_value("stage_rise", math.inf), "stage_rise is inf"),
    "boolean":          (set_value("vb", True), "vb is True"),
    "null":             (set_value("g_error", None), "g_error is None"),
    "zero_stop":        (set_value("stop", 0.0), "must be positive"),
    "negative_stop":    (set_value("stop", -45 * NS), "must be positive"),
    "zero_max_step":    (set_value("max_step", 0), "must be positive"),
    "negative_step":    (set_value("max_step", -10 * PS), "must be positive"),
    "zero_period":      (set_value("period", 0.0), "must be positive"),
    "negative_period":  (set_value("period", -4.1 * NS), "must be positive"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_read_table_garbled_fails(tmp_path, name):
    change, message = GARBLED[name]
    table = copy.deepcopy(small_table())
    change(table)
    path = tmp_path / "rows.json"
    path.write_text(json.dumps(table))
    with pytest.raises(LoopError, match=re.escape(message)):
        loops.read_table(path)


def drop_trip(table):
    del table["loops"]["inv_1"]["trip"]


def set_trip(value):
    def change(table):
        table["loops"]["inv_1"]["trip"] = value
    return change


# The trip level is read by every later run of the rows, so a table without
# a usable one must fail here, not in the middle of a batch.
@pytest.mark.parametrize("change", [drop_trip, set_trip("0.68"), set_trip(-0.68)],
                         ids=["missing", "string", "negative"])
def test_read_table_garbled_trip_fails(tmp_path, change):
    table = copy.deepcopy(small_table())
    change(table)
    path = tmp_path / "rows.json"
    path.write_text(json.dumps(table))
    with pytest.raises(LoopError, match="trip"):
        loops.read_table(path)


# ----------------------------------------------------------------------------
# Row and shift values
# ----------------------------------------------------------------------------

# C1 and C2 of each row in volts, by topology: N-a passes through pass-gate 1,
# N-b through pass-gate 2, N-c and H through both
ROW_SWITCHES = {
    "na_pg": (VDD, 0.0),
    "nb_pg": (0.0, VDD),
    "nc_pg": (VDD, VDD),
    "na_pd": (VDD, 0.0),
    "nb_pd": (0.0, VDD),
    "nc_pd": (VDD, VDD),
    "h":     (VDD, VDD),
}


@pytest.mark.parametrize("name", trinv.ROW_NAMES)
def test_row_values_follow_topology(name):
    values = loops.row_values(trinv.row(name), (0.85, 0.9), TT)
    assert values == {"@vc1[dc]": ROW_SWITCHES[name][0], "@vc2[dc]": ROW_SWITCHES[name][1],
                      "@vvb[dc]": 0.85, "@vvp[dc]": 0.9}


def test_row_values_take_the_rails():
    values = loops.row_values(trinv.row("h"), (0.0, VDD), TT)
    assert (values["@vvb[dc]"], values["@vvp[dc]"]) == (0.0, VDD)


@pytest.mark.parametrize("levels, name", [
    ((-1e-6, 0.9), "VB"),
    ((VDD + 1e-6, 0.9), "VB"),
    ((0.9, -1e-6), "VP"),
    ((0.9, VDD + 1e-6), "VP"),
    ((math.nan, 0.9), "VB"),
    ((0.9, math.nan), "VP"),
])
def test_row_values_outside_supply_fail(levels, name):
    with pytest.raises(LoopError, match=f"row na_pd: {name} of"):
        loops.row_values(trinv.row("na_pd"), levels, TT)


@pytest.fixture(scope="module")
def inv_devices():
    return loops.loop_devices(loops.kind("inv_1"), KIT)


def test_shift_values_targets(inv_devices):
    values = loops.shift_values(inv_devices, {"xstage.xpg1": 0.010, "xstage.xc1p": -0.002,
                                              "xcell3.x1": 0.001})
    assert values == {"@m.xstage.xpg1.msky130_fd_pr__nfet_01v8[delvto]": 0.010,
                      "@m.xstage.xc1p.msky130_fd_pr__pfet_01v8_hvt[delvto]": -0.002,
                      "@m.xcell3.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]": 0.001}


def test_shift_target_is_lower_case():
    device = LoopDevice("XStage.XPG1", "alto_loop__trinv_1",
                        Transistor("XPG1", "z", "p1", "x", "VNB", "SKY130_fd_pr__nfet_01v8", 1, 1),
                        "pass-gate 1")
    assert device.target == "@m.xstage.xpg1.msky130_fd_pr__nfet_01v8[delvto]"


@pytest.mark.parametrize("shifts, message", [
    ({"xstage.xnone": 0.01}, "no device xstage.xnone"),
    ({"xstage.xpg1": 0.01, "xpg1": 0.01}, "no device xpg1"),
    ({"xstage.xpg1": math.nan}, "beyond 0.2 V"),
    ({"xstage.xpd": math.inf}, "beyond 0.2 V"),
    ({"xstage.xpd": 0.2 * (1 + 1e-9)}, "beyond 0.2 V"),
    ({"xstage.xpd": -0.2 * (1 + 1e-9)}, "beyond 0.2 V"),
    ({"xstage.xpd": 10.0}, "shifts are in volts"),
])
def test_shift_values_bad_shift_fails(inv_devices, shifts, message):
    with pytest.raises(LoopError, match=message):
        loops.shift_values(inv_devices, shifts)


# ----------------------------------------------------------------------------
# Loop devices and cell lines
# ----------------------------------------------------------------------------

# Transistors of each kit subcircuit, counted in the kit's netlist
KIT_DEVICES = {
    "nand2_1":  4,
    "inv_1":    2,
    "nor2_2":   8,
    "a21oi_1":  6,
    "mux2i_1":  10,
    "clkinv_4": 10,
}
STAGE_DEVICES = 21

# Side inputs and their levels, as the cells' functions need them to invert
# from the loop pin
TIES = {
    "inv_1":    ("A",  {}),
    "nor2_2":   ("A",  {"B": "0"}),
    "a21oi_1":  ("A1", {"A2": "vpwr", "B1": "0"}),
    "mux2i_1":  ("A0", {"A1": "vpwr", "S": "0"}),
    "clkinv_4": ("A",  {}),
}


def test_kit_device_counts_match_netlist():
    text = re.sub(r"\n\+", " ", Path(KIT["spice"]).read_text())
    for short, count in KIT_DEVICES.items():
        body = re.search(rf"^\.subckt sky130_fd_sc_hd__{short} .*?$(.*?)^\.ends", text,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE).group(1)
        assert len(re.findall(r"^X", body, re.MULTILINE)) == count, short


@pytest.mark.parametrize("name", list(loops.KINDS))
def test_loop_devices_per_kind(name):
    devices = loops.loop_devices(loops.kind(name), KIT)
    expected = KIT_DEVICES["nand2_1"] + loops.CELL_STAGES * KIT_DEVICES[name] + STAGE_DEVICES
    assert len(devices) == expected
    assert len({device.path for device in devices}) == expected
    owners = [device.owner for device in devices]
    assert owners.count("sky130_fd_sc_hd__nand2_1") == KIT_DEVICES["nand2_1"]
    assert owners.count(f"sky130_fd_sc_hd__{name}") == loops.CELL_STAGES * KIT_DEVICES[name]
    assert owners.count(trinv.STAGE) == STAGE_DEVICES
    measured = {device.path: device.role for device in devices if device.role != "outside"}
    assert measured == {"xstage.xpg1": "pass-gate 1", "xstage.xpg2": "pass-gate 2",
                        "xstage.xpd": "pull-down"}


@pytest.mark.parametrize("name", list(loops.KINDS))
def test_cell_lines_tie_side_inputs(name):
    loop = loops.kind(name)
    lines = loops.cell_lines(loop, KIT).splitlines()
    assert len(lines) == loops.CELL_STAGES
    ports = kit.subckt_ports(KIT["spice"], loop.cell)
    loop_pin, ties = TIES[name]
    for index, line in enumerate(lines, 1):
        words = line.split()
        assert words[0] == f"xcell{index}" and words[-1] == loop.cell
        pins = dict(zip(ports, words[1:-1]))
        assert pins[loop_pin] == f"n{index}"
        assert pins["Y"] == f"n{index + 1}"
        assert {pin: pins[pin] for pin in ties} == ties
        assert {pin: pins[pin] for pin in kit.SUPPLY_PINS} == kit.SUPPLY_NODES
        assert len(pins) == len(ports)


@pytest.mark.parametrize("loop, missing", [
    (LoopKind("nor2_2", "sky130_fd_sc_hd__nor2_2", "A"), "B"),
    (LoopKind("a21oi_1", "sky130_fd_sc_hd__a21oi_1", "A1", {"A2": 1}), "B1"),
    (LoopKind("mux2i_1", "sky130_fd_sc_hd__mux2i_1", "A0", {"A1": 1}), "S"),
], ids=["nor2_2", "a21oi_1", "mux2i_1"])
def test_cell_lines_untied_side_input_fails(loop, missing):
    with pytest.raises(LoopError, match=f"pins {missing} are not placed"):
        loops.cell_lines(loop, KIT)


# A loop pin that is not a pin of the cell leaves the ring open, and a tie of
# no pin is a misspelt table entry.
@pytest.mark.parametrize("loop, pin", [
    (LoopKind("inv_1", "sky130_fd_sc_hd__inv_1", "Z", {"A": 0}), "Z"),
    (LoopKind("nor2_2", "sky130_fd_sc_hd__nor2_2", "A", {"B": 0, "C": 1}), "C"),
], ids=["loop_pin", "tie"])
def test_cell_lines_pin_off_the_cell_fails(loop, pin):
    with pytest.raises(LoopError, match=rf"\b{pin}\b"):
        loops.cell_lines(loop, KIT)


def test_unknown_loop_kind_fails():
    with pytest.raises(LoopError, match="no loop kind 'nokit'"):
        loops.kind("nokit")


def test_loop_deck_offsets_every_device(inv_devices):
    deck, devices = loops.loop_deck(loops.kind("inv_1"), TT)
    assert devices == inv_devices
    assert set(deck.bases) == {device.target for device in devices}
    assert len(set(deck.bases.values())) == len(devices)
    assert set(deck.alterables) == set(deck.bases) | {"@vc1[dc]", "@vc2[dc]", "@vvb[dc]",
                                                      "@vvp[dc]"}

    # bases read once after the load, and every run writes base plus shift
    runs = [ngspice.Run(f"op_{index}", "op", ("v(b)",),
                        loops.shift_values(devices, {"xstage.xpg1": 0.010 * index}))
            for index in range(2)]
    lines = ngspice.session_text(deck, runs).splitlines()
    target = "@m.xstage.xpg1.msky130_fd_pr__nfet_01v8[delvto]"
    base = deck.bases[target]
    first_run = lines.index(f"echo {ngspice.MARK} begin op_0")
    reads = [index for index, line in enumerate(lines) if line.startswith(f"let {base} ")]
    assert len(reads) == 1 and reads[0] < first_run
    assert lines[reads[0]] == f"let {base} = {target}"
    alters = [line for line in lines if line.startswith(f"alter {target} ")]
    assert alters == [f"alter {target} = {base} + 0", f"alter {target} = {base} + 0.01"]


# ----------------------------------------------------------------------------
# Subcircuit transistors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("150000u", 0.15), ("1e+06u", 1.0), ("0.65", 0.65), ("2", 2.0),
    ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3), ("1M", 1e-3), ("-2.5k", -2500.0),
    (".5n", 0.5e-9), ("3f", 3e-15),
])
def test_spice_number(text, value):
    assert spice_number(text) == near(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x", "1e", "1.2.3", "{wpg}", "w=1"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(CellError, match="not a SPICE number"):
        spice_number(text)


def test_kit_sizes_in_microns():
    text = Path(KIT["spice"]).read_text()
    n, p = subckt_transistors(text, "sky130_fd_sc_hd__inv_1")
    assert (n.name, n.model, n.polarity, n.drain, n.gate, n.source, n.body) == \
        ("X0", "sky130_fd_pr__nfet_01v8", "n", "VGND", "A", "Y", "VNB")
    assert (n.w, n.l) == (near(0.65, rel=1e-12), near(0.15, rel=1e-12))
    assert (p.model, p.polarity) == ("sky130_fd_pr__pfet_01v8_hvt", "p")
    assert (p.w, p.l) == (near(1.0, rel=1e-12), near(0.15, rel=1e-12))


def stage_device(name, **parameters):
    by_name = {device.name: device for device in trinv.transistors(parameters or None)}
    return by_name[name]


def test_stage_sizes_from_defaults():
    assert len(trinv.transistors()) == STAGE_DEVICES
    assert (stage_device("XPG1").w, stage_device("XPG1").l) == (1.0, 1.0)
    assert (stage_device("XPD").w, stage_device("XPD").l) == (2.0, 0.5)
    assert (stage_device("XC1P").w, stage_device("XC1P").l) == (1.0, 0.15)


def test_stage_override_changes_only_its_devices():
    assert stage_device("XPG1", wpg=2.5).w == 2.5
    assert stage_device("XPG2", wpg=2.5).w == 2.5
    assert stage_device("XPG1", wpg=2.5).l == 1.0
    assert stage_device("XPD", wpg=2.5).w == 2.0


def test_stage_unknown_override_fails():
    with pytest.raises(CellError, match="no parameter wnone"):
        trinv.transistors({"wnone": 1.0})


def test_case_sizes_from_defaults_and_overrides():
    text = (CASES / "loops_subckts.spice").read_text()
    n, p = subckt_transistors(text, "loops_sized")
    assert (n.w, n.l, p.w, p.l) == (0.65, 0.15, 1.0, 0.15)
    n, p = subckt_transistors(text, "loops_sized", {"wp": 3})
    assert (n.w, p.w) == (0.65, 3.0)


@pytest.mark.parametrize("case, name, message", [
    ("loops_subckts", "loops_unknown_size", "no parameter wnone"),
    ("loops_subckts", "loops_cell_instance", "is not a transistor"),
    ("loops_subckts", "loops_no_width", "X1 has no w or l"),
    ("loops_subckts", "loops_empty", "is not a transistor instance"),
    ("loops_subckts", "loops_comments", "holds no transistor"),
    ("loops_subckts", "loops_absent", "no subckt loops_absent"),
    ("loops_no_ends", "loops_cut", "has no .ends"),
    ("loops_no_ends_before", "loops_cut", "has no .ends"),
])
def test_garbled_subckt_fails(case, name, message):
    text = (CASES / f"{case}.spice").read_text()
    with pytest.raises(CellError, match=re.escape(message)):
        subckt_transistors(text, name, source=case)


# ----------------------------------------------------------------------------
# Opened ring
# ----------------------------------------------------------------------------

# Delay of each hop, b to n1 first, as a rising edge enters at b and as a
# falling one does; every hop differs, so a slip in order or pass shows.
RISE_PASS = (101, 123, 87, 95, 110, 78, 131)    # ps
FALL_PASS = (93, 117, 99, 84, 121, 88, 142)      # ps
CHAIN_PERIOD = 8 * NS
CHAIN_START = 8 * NS


def chain_plot(rise_pass=RISE_PASS, fall_pass=FALL_PASS, flat=()):
    # two cycles of pin B, the second measured: rising at 1 and 9 ns, falling
    # at 4 and 12 ns
    rises = (1 * NS, 1 * NS + CHAIN_PERIOD)
    falls = (4 * NS, 4 * NS + CHAIN_PERIOD)
    knots = {}
    arrive_rise, arrive_fall = 0.0, 0.0
    for index, node in enumerate(loops.CHAIN_NODES):
        if index:
            arrive_rise += rise_pass[index - 1] * PS
            arrive_fall += fall_pass[index - 1] * PS
        moments = [rises[0] + arrive_rise, falls[0] + arrive_fall,
                   rises[1] + arrive_rise, falls[1] + arrive_fall]
        first = 0.0 if index % 2 == 0 else VDD
        knots[f"v({node})"] = [(0.0, first), (20 * NS, first)] if node in flat \
            else logic(first, moments) + [(20 * NS, first)]
    return sampled(knots)


def test_stage_delays_in_ring_order():
    delays = loops.stage_delays(chain_plot(), VDD, HALF, CHAIN_START, "chain")
    hops = list(zip(loops.CHAIN_NODES[:-1], loops.CHAIN_NODES[1:]))
    expected = [(source, sink, "rise" if index % 2 == 0 else "fall", delay * PS)
                for index, ((source, sink), delay) in enumerate(zip(hops, RISE_PASS))]
    expected += [(source, sink, "fall" if index % 2 == 0 else "rise", delay * PS)
                 for index, ((source, sink), delay) in enumerate(zip(hops, FALL_PASS))]
    assert [(source, sink, edge) for source, sink, edge, _ in delays] == \
        [(source, sink, edge) for source, sink, edge, _ in expected]
    assert [delay for *_, delay in delays] == near([delay for *_, delay in expected])
    assert sum(delay for *_, delay in delays) == near(1469 * PS)


def test_stage_delays_swapped_passes_differ():
    delays = loops.stage_delays(chain_plot(FALL_PASS, RISE_PASS), VDD, HALF, CHAIN_START, "chain")
    assert [delay for *_, delay in delays[:7]] == near([delay * PS for delay in FALL_PASS])
    assert [delay for *_, delay in delays[7:]] == near([delay * PS for delay in RISE_PASS])


def test_stage_delays_silent_node_fails():
    with pytest.raises(WaveformError, match=r"chain v\(n4\): never"):
        loops.stage_delays(chain_plot(flat=("n4",)), VDD, HALF, CHAIN_START, "chain")


# ----------------------------------------------------------------------------
# Checks of the simulated loop
# ----------------------------------------------------------------------------

def model_delvto(transistor):
    """The model card's own delvto at tt, where its corner and mismatch terms are zero."""
    if transistor.model == "sky130_fd_pr__nfet_01v8":
        return 0.0
    if transistor.model == "sky130_fd_pr__pfet_01v8_hvt":
        return -0.0025 / transistor.l + 4e-4 / (transistor.l * transistor.w)
    raise LoopError(f"no delvto of {transistor.model} at hand")


@pytest.mark.parametrize("offset, passes", [(0.99, True), (-0.99, True), (1.01, False),
                                            (-1.01, False)])
def test_check_readback_bound(offset, passes):
    value = -0.004 + offset * loops.READBACK_TOLERANCE
    if passes:
        loops.readback_error("xc1p", value, -0.004)
    else:
        with pytest.raises(LoopError, match="reads back"):
            loops.readback_error("xc1p", value, -0.004)


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (0.901, True), (1.101, False),
                                           (0.899, False), (-1.0, False)])
def test_check_current_bound(ratio, passes):
    gms = (2.0e-4, 2.2e-4)
    change = -2.1e-4 * 0.010 * ratio
    currents = (1.0e-4, 1.0e-4 + change)
    if passes:
        assert loops.current_error("xdut", currents, gms, 0.010) == pytest.approx(ratio - 1, abs=1e-9)
    else:
        with pytest.raises(LoopError, match="-gm dV"):
            loops.current_error("xdut", currents, gms, 0.010)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (0.9901, True), (1.0101, False),
                                           (0.9899, False), (0.5, False)])
def test_check_closure_bound(ratio, passes):
    delays = [("b", "n1", "rise", 0.25 * PERIOD * ratio), ("b", "n1", "fall", 0.75 * PERIOD * ratio)]
    if passes:
        loops.closure_error("inv_1 na_pg", delays, PERIOD)
    else:
        with pytest.raises(LoopError, match="stage delays sum"):
            loops.closure_error("inv_1 na_pg", delays, PERIOD)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

INV_1 = loops.kind("inv_1")
ANCHOR = trinv.row("na_pg")
LEVELS = (trinv.ANCHOR_VB, trinv.ANCHOR_VP)
LOOP_STOP = 50 * NS
LOOP_STEP = 10 * PS
LOOP_RUN = "inv_1_na_pg"
SHIFT = 0.010

PFET = "xstage.xc1p"    # pfet_01v8_hvt, 1 / 0.15
NFET = "xstage.xpg1"    # nfet_01v8, 1 / 1

DUT_PATH = "xdut"
DUT = LoopDevice(DUT_PATH, "loops_delvto", Transistor(
    "xdut", "d", "g", "0", "0", "sky130_fd_pr__nfet_01v8", 1.0, 0.15), "outside")


def dut_vector(name):
    return DUT.target.replace("[delvto]", f"[{name}]")


@dataclass(frozen=True)
class Bench:
    devices: tuple
    plots: dict
    trip: float
    settings: loops.Settings


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    # The loop, the lone device and the trip point in three sessions at once,
    # because each one spends about 8 s loading the models.
    settings = loops.Settings(tmp_path_factory.mktemp("loops"), workers=3, runs_per_session=8)
    deck, devices = loops.loop_deck(INV_1, TT)
    targets = tuple(device.target for device in devices)
    levels = loops.row_values(ANCHOR, LEVELS, TT)

    def op(name, shifts):
        return ngspice.Run(name, "op", targets, {**levels, **loops.shift_values(devices, shifts)})

    # A shift written in mV is set past shift_values, whose bound would
    # refuse it, to show that the read-back alone catches it too.
    nfet = next(device for device in devices if device.path == NFET)
    millivolts = ngspice.Run("delvto_millivolts", "op", targets,
                             {**levels, nfet.target: SHIFT * 1e3})

    # the zero run comes after the shifted ones, so a shift left behind shows
    loop_runs = [op("delvto_shift", {PFET: SHIFT, NFET: SHIFT}),
                 millivolts,
                 op("delvto_zero", {}),
                 loops.loop_run(LOOP_RUN, ANCHOR, LEVELS, TT, LOOP_STOP, LOOP_STEP)]

    text = (CASES / "loops_delvto.sp").read_text().replace("$PDK_ROOT", str(kit.pdk_root()))
    lone = ngspice.Deck("loops_delvto", text, {DUT.target: 0.0}, {DUT.target: "alto_base_0"})
    lone_vectors = (DUT.target, dut_vector("id"), dut_vector("gm"))
    lone_runs = [ngspice.Run(f"drain_{name}", "op", lone_vectors,
                             loops.shift_values([DUT], {DUT_PATH: shift}))
                 for name, shift in (("zero", 0.0), ("shift", SHIFT))]

    trip_run = ngspice.Run("trip_point", "op", ("v(z)",))
    plots = loops.simulate([(deck, loop_runs), (lone, lone_runs),
                            (loops.trip_deck(TT), [trip_run])], settings, "loop checks")
    trip = float(plots["trip_point"]["v(z)"][0])
    assert 0 < trip < VDD
    return Bench(devices, plots, trip, settings)


def readback(bench, run, path):
    device = next(device for device in bench.devices if device.path == path)
    return float(bench.plots[run][device.target][0]), model_delvto(device.transistor)


@pytest.mark.ngspice
def test_delvto_model_values_are_not_all_zero(bench):
    value, model = readback(bench, "delvto_zero", PFET)
    assert model == near(-0.014, rel=1e-12)
    loops.readback_error(PFET, value, model)


@pytest.mark.ngspice
@pytest.mark.parametrize("path", [PFET, NFET])
def test_delvto_reads_back_model_plus_shift(bench, path):
    value, model = readback(bench, "delvto_shift", path)
    loops.readback_error(path, value, model + SHIFT)


@pytest.mark.ngspice
@pytest.mark.parametrize("run", ["delvto_shift", "delvto_millivolts", "delvto_zero"])
def test_delvto_unshifted_devices_keep_model_values(bench, run):
    shifted = {"delvto_shift": {PFET, NFET}, "delvto_millivolts": {NFET}, "delvto_zero": set()}
    for device in bench.devices:
        if device.path not in shifted[run]:
            value, model = readback(bench, run, device.path)
            loops.readback_error(f"{run} {device.path}", value, model)


@pytest.mark.ngspice
def test_delvto_in_millivolts_fails_read_back(bench):
    value, model = readback(bench, "delvto_millivolts", NFET)
    assert value == near(model + SHIFT * 1e3)
    with pytest.raises(LoopError, match="reads back"):
        loops.readback_error(NFET, value, model + SHIFT)


@pytest.mark.ngspice
def test_drain_current_follows_gm(bench):
    zero, shifted = bench.plots["drain_zero"], bench.plots["drain_shift"]
    model = model_delvto(DUT.transistor)
    loops.readback_error("xdut", float(zero[DUT.target][0]), model)
    loops.readback_error("xdut", float(shifted[DUT.target][0]), model + SHIFT)
    currents = [float(plot[dut_vector("id")][0]) for plot in (zero, shifted)]
    gms = [float(plot[dut_vector("gm")][0]) for plot in (zero, shifted)]
    assert currents[0] > 0 and gms[0] > 0
    loops.current_error("xdut", currents, gms, SHIFT)


@pytest.mark.ngspice
def test_g_reaches_vp(bench):
    found = loops.measure_row(bench.plots[LOOP_RUN], VDD, bench.trip, LEVELS[1], "inv_1 na_pg")
    assert found.g_error < G_TOLERANCE


@dataclass(frozen=True)
class Chain:
    period: float
    delays: list


@pytest.fixture(scope="module")
def chain(bench):
    plot = bench.plots[LOOP_RUN]
    library = read_thresholds(kit_liberty(TT.name))
    found = loops.measure_row(plot, VDD, bench.trip, LEVELS[1], "inv_1 na_pg")
    high, slews = loops.loop_edges(plot, VDD, library, "inv_1 na_pg")
    run, start = loops.chain_run("chain_inv_1_na_pg", ANCHOR, LEVELS, TT, found.period, high,
                                 slews, LOOP_STEP, library)
    plots = loops.simulate([(loops.chain_deck(INV_1, TT), [run])], bench.settings, "opened ring")
    delays = loops.stage_delays(plots[run.name], VDD, library, start, "chain inv_1 na_pg")
    return Chain(found.period, delays)


@pytest.mark.ngspice
def test_stage_delays_sum_to_period(chain):
    assert len(chain.delays) == 2 * (len(loops.CHAIN_NODES) - 1)
    loops.closure_error("inv_1 na_pg", chain.delays, chain.period)


@pytest.mark.ngspice
def test_halved_stage_delays_fail_closure(chain):
    halved = [(source, sink, edge, delay / 2) for source, sink, edge, delay in chain.delays]
    with pytest.raises(LoopError, match="stage delays sum"):
        loops.closure_error("inv_1 na_pg", halved, chain.period)


# ----------------------------------------------------------------------------
# Calibration with a stand-in simulator
# ----------------------------------------------------------------------------

class LevelPlot:
    """What the stand-in simulator returns: the run's own values."""

    def __init__(self, run):
        self.values = run.values

    def __getitem__(self, name):
        return np.array([0.68])


def fake_simulator(monkeypatch, rate_of):
    """Runs are not simulated; each row's rate is rate_of(row, VB, VP)."""
    def simulate(batches, settings, label):
        return {run.name: LevelPlot(run) for _, runs in batches for run in runs}

    def measure(plot, vdd, trip, vp, label):
        vb = plot.values["@vvb[dc]"]
        c1, c2 = plot.values["@vc1[dc]"] > 0, plot.values["@vc2[dc]"] > 0
        rate = rate_of(c1, c2, vb, vp)
        return loops.RowMeasure(4e-9, rate, 3e-9, 0.2e-9, 0.0)

    monkeypatch.setattr(loops, "simulate", simulate)
    monkeypatch.setattr(loops, "measure_row", measure)


def linear_rates(c1, c2, vb, vp):
    # pass-gate rows follow VB, pull-down rows follow VP; N-c is faster
    both = 1.3 if (c1 and c2) else 1.0
    limit = vb if vp < 1.0 and vb < 1.0 else vp
    return both * 1e9 * (limit - 0.5)


def test_calibration_finds_the_anchor_rate(monkeypatch):
    fake_simulator(monkeypatch, linear_rates)
    table = loops.calibrate(["inv_1"], TT, loops.Settings())
    rows = table["inv_1"]["rows"]
    target = 1e9 * (trinv.ANCHOR_VB - 0.5)
    resolution = (loops.BRACKET[1] - loops.BRACKET[0]) / 2 ** (loops.BISECTIONS + 1)
    assert table["inv_1"]["target_rate"] == near(target)

    # hand values: N-c at 1.3 times the rate, so its level sits at 0.5 + 0.4 / 1.3
    assert rows["nc_pg"]["vb"] == pytest.approx(0.5 + 0.4 / 1.3, abs=resolution)
    assert rows["nc_pg"]["vp"] == trinv.PASS_GATE_VP
    assert rows["na_pd"]["vp"] == pytest.approx(0.9, abs=resolution)
    assert rows["nc_pd"]["vp"] == pytest.approx(0.5 + 0.4 / 1.3, abs=resolution)
    assert (rows["nb_pd"]["vb"], rows["nb_pd"]["vp"]) == (rows["na_pd"]["vb"], rows["na_pd"]["vp"])
    assert (rows["nb_pg"]["vb"], rows["nb_pg"]["vp"]) == (trinv.ANCHOR_VB, trinv.ANCHOR_VP)
    assert (rows["h"]["vb"], rows["h"]["vp"]) == (VDD, VDD)
    assert rows["na_pd"]["stop"] == near(loops.TRAN_PERIODS * 4e-9)


@pytest.mark.parametrize("scale", [0.5, 3.0])
def test_calibration_refuses_a_bracket_that_misses(monkeypatch, scale):
    # N-c pull-down rows too slow or too fast over the whole bracket
    def rates(c1, c2, vb, vp):
        base = linear_rates(c1, c2, vb, vp)
        return base * scale if (c1 and c2 and vb > 1.0) else base

    fake_simulator(monkeypatch, rates)
    with pytest.raises(LoopError, match="loop inv_1 row nc_pd: the anchor's rate"):
        loops.calibrate(["inv_1"], TT, loops.Settings())


def test_calibration_refuses_a_falling_rate(monkeypatch):
    def rates(c1, c2, vb, vp):
        return 2e9 - linear_rates(c1, c2, vb, vp) if vb > 1.0 else linear_rates(c1, c2, vb, vp)

    fake_simulator(monkeypatch, rates)
    with pytest.raises(LoopError, match="row na_pd"):
        loops.calibrate(["inv_1"], TT, loops.Settings())
