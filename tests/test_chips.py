# ----------------------------------------------------------------------------
# test_chips.py: virtual chips, their files and the pilot's design point
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from altoloop import chips, loops
from altoloop.cells import Transistor
from altoloop.chips import ChipError
from altoloop.loops import MEASURED_PATHS, LoopDevice

MV = 1e-3
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
FIXTURE = Path(__file__).parent / "cases" / "fixture_chip" / "chip901.json"


def device(path, model, w, l, role="outside"):
    instance, name = path.split(".")
    return LoopDevice(path, "cell", Transistor(name.upper(), "d", "g", "s", "b", model, w, l), role)


@pytest.fixture(scope="module")
def devices():
    return chips.chip_devices()


class Sequence:
    """A generator that hands out the given standard normal draws in order."""

    def __init__(self, values):
        self.values = list(values)
        self.drawn = 0

    def standard_normal(self):
        self.drawn += 1
        return self.values.pop(0)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_pass_gate_sigma_of_two_thousand_draws():
    pass_gate = device("xstage.xpg1", NFET, 1.0, 1.0, "pass-gate 1")
    sigma = chips.local_sigma(pass_gate)
    assert sigma == pytest.approx(5.034 * MV, abs=0.001 * MV)
    generator = np.random.default_rng(7)
    totals = [chips.drawn_total(generator, 0.0, sigma) for _ in range(2000)]
    realised = float(np.std(totals, ddof=1))
    print(f"realised sigma {realised * 1e3:.4f} mV against {sigma * 1e3:.4f} mV")
    assert abs(realised / (5.03 * MV) - 1) <= 0.05


def test_truncation_refuses_a_total_just_past_the_limit():
    # 1 mV of sigma: 30.001 mV is redrawn and 29.999 mV kept
    generator = Sequence([30.001, 29.999])
    assert chips.drawn_total(generator, 0.0, 1 * MV) == pytest.approx(29.999 * MV, abs=1e-10)
    assert generator.drawn == 2
    generator = Sequence([-30.001, -29.999])
    assert chips.drawn_total(generator, 0.0, 1 * MV) == pytest.approx(-29.999 * MV, abs=1e-10)


def test_truncation_holds_the_total_with_the_global():
    # a local of 25.5 mV on a global of 5 mV is 30.5 mV in total, so it is redrawn
    generator = Sequence([25.5, 24.5])
    assert chips.drawn_total(generator, 5 * MV, 1 * MV) == pytest.approx(29.5 * MV, abs=1e-10)


def test_truncation_gives_up_after_its_count():
    with pytest.raises(ChipError, match="no total within 30 mV in 3 draws"):
        chips.drawn_total(Sequence([40.0] * 3), 0.0, 1 * MV, redraws=3)


def test_draw_is_reproducible_and_seeded(devices):
    first, again, other = (chips.draw(seed, devices) for seed in (1000, 1000, 1001))
    assert first.shifts == again.shifts and first.globals == again.globals
    assert first.shifts != other.shifts
    assert first.name == "chip1000"
    for polarity in ("n", "p"):
        assert abs(first.globals[polarity]) <= chips.GLOBAL_LIMIT
    for loop, shifts in first.shifts.items():
        assert set(shifts) == {found.path for found in devices[loop]}
        assert all(abs(total) <= chips.TOTAL_LIMIT for total in shifts.values())


def test_draw_apart_holds_its_rule(devices):
    chip = chips.draw(901, devices, apart=10 * MV)
    for loop in devices:
        assert chips.least_difference(chip.measured(loop)) >= 10 * MV


@pytest.mark.parametrize("totals, least", [((1.0, 5.0, 12.0), 4.0), ((12.0, 1.0, 5.0), 4.0),
                                           ((-3.0, 3.0, 9.5), 6.0)])
def test_least_difference_in_any_order(totals, least):
    assert chips.least_difference(totals) == pytest.approx(least)


@pytest.mark.parametrize("seed", [-1, True, 1.5])
def test_draw_refuses_a_bad_seed(devices, seed):
    with pytest.raises(ChipError, match="is not a whole number"):
        chips.draw(seed, devices)


# ----------------------------------------------------------------------------
# Chip files
# ----------------------------------------------------------------------------

def written(tmp_path, devices, edit=None, text=None):
    path = tmp_path / "chip.json"
    data = chips.chip_data(chips.draw(1000, devices), "test")
    if edit:
        edit(data)
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_chip_file_round_trip(tmp_path, devices):
    chip = chips.draw(1000, devices)
    path = chips.write_chip(chip, tmp_path / "chip.json", "test")
    again = chips.read_chip(path, devices)
    assert again.shifts == chip.shifts and again.globals == chip.globals
    assert again.seed == 1000 and again.name == "chip1000"


def test_chip_file_refuses_an_unknown_device(tmp_path, devices):
    path = written(tmp_path, devices,
                   lambda data: data["shifts_mv"]["inv_1"].update({"xstage.xnokit": 1.0}))
    with pytest.raises(ChipError, match="loop inv_1 has no device xstage.xnokit"):
        chips.read_chip(path, devices)


def test_chip_file_refuses_a_missing_device(tmp_path, devices):
    path = written(tmp_path, devices, lambda data: data["shifts_mv"]["nor2_2"].pop("xstage.xpd"))
    with pytest.raises(ChipError, match="loop nor2_2: no shift of device xstage.xpd"):
        chips.read_chip(path, devices)


@pytest.mark.parametrize("value, refused", [(30.001, True), (-30.001, True), (29.999, False),
                                            (-29.999, False), (30.0, False)])
def test_chip_file_limit(tmp_path, devices, value, refused):
    path = written(tmp_path, devices,
                   lambda data: data["shifts_mv"]["a21oi_1"].update({"xstage.xpg2": value}))
    if refused:
        with pytest.raises(ChipError, match=f"loop a21oi_1 device xstage.xpg2 of {value:g} mV "
                                            f"lies beyond 30 mV"):
            chips.read_chip(path, devices)
    else:
        chip = chips.read_chip(path, devices)
        assert chip.shifts["a21oi_1"]["xstage.xpg2"] == pytest.approx(value * MV, abs=1e-10)


def test_chip_file_refuses_a_global_past_its_limit(tmp_path, devices):
    path = written(tmp_path, devices, lambda data: data["globals_mv"].update({"p": 10.001}))
    with pytest.raises(ChipError, match="global p of 10.001 mV lies beyond 10 mV"):
        chips.read_chip(path, devices)


def test_chip_file_refuses_an_unknown_loop(tmp_path, devices):
    path = written(tmp_path, devices, lambda data: data["shifts_mv"].update({"nokit_inv": {}}))
    with pytest.raises(ChipError, match="no loop kind 'nokit_inv'"):
        chips.read_chip(path, devices)


def test_chip_file_refuses_a_missing_loop(tmp_path, devices):
    path = written(tmp_path, devices, lambda data: data["shifts_mv"].pop("clkinv_4"))
    with pytest.raises(ChipError, match="no shifts of loop clkinv_4"):
        chips.read_chip(path, devices)


@pytest.mark.parametrize("value", ["1.0", None, math.nan, True])
def test_chip_file_refuses_a_shift_that_is_not_a_number(tmp_path, devices, value):
    path = written(tmp_path, devices,
                   lambda data: data["shifts_mv"]["inv_1"].update({"xstage.xpd": value}))
    with pytest.raises(ChipError, match="loop inv_1 device xstage.xpd is .*, not a number"):
        chips.read_chip(path, devices)


@pytest.mark.parametrize("text", ['{"name": "chip1", ', "", "[1, 2]"])
def test_chip_file_refuses_garbled_json(tmp_path, devices, text):
    path = written(tmp_path, devices, text=text)
    with pytest.raises(ChipError, match=f"{path}: (cannot read the chip|the chip is not)"):
        chips.read_chip(path, devices)


def test_chip_file_that_does_not_exist(tmp_path, devices):
    with pytest.raises(ChipError, match="chip file .*nochip.json does not exist"):
        chips.read_chip(tmp_path / "nochip.json", devices)


def test_chip_file_refuses_a_broken_rule(tmp_path, devices):
    def edit(data):
        data["apart_mv"] = 10.0
        data["shifts_mv"]["inv_1"].update({"xstage.xpg1": 5.0, "xstage.xpg2": 14.5,
                                           "xstage.xpd": -8.0})
    path = written(tmp_path, devices, edit)
    with pytest.raises(ChipError, match="loop inv_1: measured totals .* are not 10 mV apart"):
        chips.read_chip(path, devices)


@pytest.mark.parametrize("value", [0.0, -10.0])
def test_chip_file_refuses_a_rule_that_is_not_above_zero(tmp_path, devices, value):
    path = written(tmp_path, devices, lambda data: data.update({"apart_mv": value}))
    with pytest.raises(ChipError, match="apart_mv of .* mV is not above 0"):
        chips.read_chip(path, devices)


def test_fixture_chip_holds_its_rule(devices):
    # DR-16: with the pull-down's column exchanged with a pass-gate's, the error is
    # about twice their difference, so the fixture keeps them 10 mV apart
    chip = chips.read_chip(FIXTURE, devices)
    assert chip.apart == pytest.approx(10 * MV)
    data = json.loads(FIXTURE.read_text())
    assert "differ pairwise by 10 mV or more" in data["rule"]
    for loop in devices:
        assert chips.least_difference(chip.measured(loop)) >= 10 * MV


# ----------------------------------------------------------------------------
# Pilot's design point
# ----------------------------------------------------------------------------

def test_design_point_hand_values():
    # leaks into the third estimate are 3 and 4 uV, so its root sum of squares is 5 uV;
    # each device takes 4 times its share of it, in its own sigmas
    leaks = {"a": np.array([1e-6, 0.0, 3e-6]), "b": np.array([-1e-6, 0.0, -4e-6])}
    sigmas = {"a": 2 * MV, "b": 10 * MV}
    shifts, estimate = chips.design_point(leaks, sigmas)
    assert estimate == 2
    assert shifts["a"] == pytest.approx(4 * 2 * MV * 0.6)
    assert shifts["b"] == pytest.approx(-4 * 10 * MV * 0.8)
    moved = sum(leaks[path][2] * shifts[path] / sigmas[path] for path in leaks)
    assert moved == pytest.approx(4 * 5e-6)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_design_point_takes_the_larger_leak_sum_in_either_order(order):
    first, second = order
    leak_a, leak_b = np.zeros(3), np.zeros(3)
    leak_a[first], leak_b[first] = 2e-6, 1e-6
    leak_a[second], leak_b[second] = 3e-6, 1e-6
    _, estimate = chips.design_point({"a": leak_a, "b": leak_b}, {"a": MV, "b": MV})
    assert estimate == second


def test_design_point_refuses_no_leak():
    with pytest.raises(ChipError, match="every leak is zero"):
        chips.design_point({"a": np.zeros(3)}, {"a": MV})
    with pytest.raises(ChipError, match="no leaks"):
        chips.design_point({}, {})


def test_pilot_chip_corner_and_globals(devices):
    outside = {loop: {found.path: 1 * MV for found in found_devices}
               for loop, found_devices in devices.items()}
    signs = {loop: (1, -1, 1) for loop in devices}
    chip = chips.pilot_chip("pilot_pmp", signs, {"n": 10 * MV, "p": -10 * MV}, outside, devices)
    assert list(chip.measured("mux2i_1")) == pytest.approx([30 * MV, -30 * MV, 30 * MV])
    by_path = {found.path: found for found in devices["inv_1"]}
    for path, total in chip.shifts["inv_1"].items():
        if path in MEASURED_PATHS:
            continue
        expected = 11 * MV if by_path[path].transistor.polarity == "n" else -9 * MV
        assert total == pytest.approx(expected, abs=1e-10)


def test_pilot_chip_refuses_a_total_past_the_limit(devices):
    outside = {loop: {found.path: 0.0 for found in found_devices}
               for loop, found_devices in devices.items()}
    outside["inv_1"]["xstage.xb1p"] = 20.001 * MV
    signs = {loop: (1, 1, 1) for loop in devices}
    with pytest.raises(ChipError, match="loop inv_1: xstage.xb1p would stand at \\+30.0010 mV"):
        chips.pilot_chip("pilot_ppp", signs, {"n": 0.0, "p": 10 * MV}, outside, devices)
