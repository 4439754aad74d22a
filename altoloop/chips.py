# ----------------------------------------------------------------------------
# chips.py: virtual chips and the mismatch law
# ----------------------------------------------------------------------------

import itertools
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altoloop import cells as kit
from altoloop import loops


class ChipError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Mismatch law
# ----------------------------------------------------------------------------

PELGROM_N        = 3.356e-3   # sw_mm_vth0 of nfet_01v8 (V um)
PELGROM_P        = 5.5e-3     # sw_mm_vth0 of pfet_01v8_hvt (V um)
PASS_GATE_FACTOR = 1.5        # pass-gate spread over the pull-down's


def local_sigma(device):
    """1-sigma local threshold spread of a loop device by Pelgrom's law (V)."""
    transistor = device.transistor
    if not (transistor.w > 0 and transistor.l > 0):
        raise ChipError(f"{device.path}: W {transistor.w:g} um by L {transistor.l:g} um has no area")
    coefficient = PELGROM_N if transistor.polarity == "n" else PELGROM_P
    if device.role.startswith("pass-gate"):
        coefficient *= PASS_GATE_FACTOR
    return coefficient / math.sqrt(transistor.w * transistor.l)


# ----------------------------------------------------------------------------
# Drawing a chip
# ----------------------------------------------------------------------------

GLOBAL_LIMIT = 10e-3     # chip-wide shift of each type, drawn uniform within this (V)
TOTAL_LIMIT  = 30e-3     # every total is redrawn until it lies within this (V)
REDRAWS      = 1000      # draws of one total before the chip is refused
APART_DRAWS  = 10000     # draws of a stage's measured trio before the chip is refused
BASE_SEED    = 1000      # chip k of a batch draws from the base seed plus k
RESOLUTION   = 7         # decimals of a shift in volts, 0.1 uV
POLARITIES   = ("n", "p")


@dataclass(frozen=True)
class Chip:
    """A virtual chip: its globals and the total shift of every device of its loops (V)."""
    name: str
    seed: object
    globals: dict
    shifts: dict
    apart: float = 0.0   # least pairwise difference of each stage's measured totals (V)
    source: str = ""

    def loop_shifts(self, loop):
        return dict(self.shifts[loop])

    def measured(self, loop):
        shifts = self.shifts[loop]
        return np.array([shifts[path] for path in loops.MEASURED_PATHS])


def within_limit(total, limit=TOTAL_LIMIT):
    return abs(total) <= limit


def drawn_total(generator, global_shift, sigma, limit=TOTAL_LIMIT, redraws=REDRAWS):
    """A device's total, global plus a normal local, redrawn until it lies within limit."""
    for _ in range(redraws):
        total = round(global_shift + sigma * float(generator.standard_normal()), RESOLUTION)
        if within_limit(total, limit):
            return total
    raise ChipError(f"no total within {limit * 1e3:g} mV in {redraws} draws of sigma "
                    f"{sigma * 1e3:.3f} mV about {global_shift * 1e3:+.3f} mV")


def least_difference(totals):
    return min(abs(a - b) for a, b in itertools.combinations(totals, 2))


def chip_devices(corner=None, stage_path=None):
    """Every device of the five loops, by loop."""
    paths = kit.kit_paths(corner.name) if corner else None
    return {name: loops.loop_devices(loops.kind(name), paths, stage_path) for name in loops.KINDS}


def chip_name(seed):
    return f"chip{seed}"


def draw(seed, devices_by_loop, apart=0.0):
    """Chip of one seed; with apart, each stage's measured trio is redrawn until its
    totals differ pairwise by apart or more."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ChipError(f"seed {seed!r} is not a whole number of at least 0")
    generator = np.random.default_rng(seed)
    globals_ = {polarity: round(float(generator.uniform(-GLOBAL_LIMIT, GLOBAL_LIMIT)), RESOLUTION)
                for polarity in POLARITIES}
    shifts = {}
    for loop, devices in devices_by_loop.items():
        shifts[loop] = {device.path: drawn_total(generator, globals_[device.transistor.polarity],
                                                 local_sigma(device)) for device in devices}
        if apart > 0:
            measured = {device.path: device for device in devices
                        if device.path in loops.MEASURED_PATHS}
            for _ in range(APART_DRAWS):
                trio = [shifts[loop][path] for path in loops.MEASURED_PATHS]
                if least_difference(trio) >= apart:
                    break
                for path in loops.MEASURED_PATHS:
                    device = measured[path]
                    shifts[loop][path] = drawn_total(generator,
                                                     globals_[device.transistor.polarity],
                                                     local_sigma(device))
            else:
                raise ChipError(f"{chip_name(seed)}: loop {loop}: no measured totals "
                                f"{apart * 1e3:g} mV apart in {APART_DRAWS} draws")
    return Chip(chip_name(seed), seed, globals_, shifts, apart, "drawn")


# ----------------------------------------------------------------------------
# Pilot chips
# ----------------------------------------------------------------------------

CORNER_SHIFT   = 30e-3    # the measured totals at the cube's corners (V)
GLOBAL_CORNER  = 10e-3
DESIGN_SIGMAS  = 4.0      # the outside devices' design point, in sigmas of the leak sum


def design_point(leaks, sigmas, sigmas_out=DESIGN_SIGMAS):
    """Shifts of the devices outside the solve that move the estimate of largest leak sum
    by sigmas_out times that sum, each along its own leak into it (V), and that estimate.

    This is the most likely state that moves the estimate so far: each device takes
    sigmas_out times its share of the root sum of squares, in its own sigmas."""
    if not leaks:
        raise ChipError("no leaks to place the outside devices by")
    sums = np.sqrt(sum(np.asarray(leak, dtype=float) ** 2 for leak in leaks.values()))
    estimate = int(np.argmax(sums))
    if not sums[estimate] > 0:
        raise ChipError("every leak is zero, so no direction of largest leak exists")
    shifts = {path: sigmas_out * sigmas[path] * float(leak[estimate]) / float(sums[estimate])
              for path, leak in leaks.items()}
    return shifts, estimate


def corner_totals(signs):
    return {path: sign * CORNER_SHIFT for path, sign in zip(loops.MEASURED_PATHS, signs)}


def pilot_chip(name, signs_by_loop, globals_, outside_by_loop, devices_by_loop):
    """Measured totals at the cube's corner of each loop, every other device at its global
    plus its design point."""
    shifts = {}
    for loop, devices in devices_by_loop.items():
        measured = corner_totals(signs_by_loop[loop])
        design = outside_by_loop[loop]
        shifts[loop] = {}
        for device in devices:
            if device.path in measured:
                total = measured[device.path]
            else:
                total = globals_[device.transistor.polarity] + design[device.path]
            total = round(total, RESOLUTION)
            if not within_limit(total):
                raise ChipError(f"{name}: loop {loop}: {device.path} would stand at "
                                f"{total * 1e3:+.4f} mV, beyond {TOTAL_LIMIT * 1e3:g} mV")
            shifts[loop][device.path] = total
    return Chip(name, None, dict(globals_), shifts, 0.0, "pilot")


# ----------------------------------------------------------------------------
# Chip files
# ----------------------------------------------------------------------------

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def chip_data(chip, generator):
    data = {"generator": generator, "note": "Generated file: threshold shifts of a virtual chip",
            "name": chip.name, "seed": chip.seed, "source": chip.source,
            "globals_mv": {polarity: millivolts(chip.globals[polarity])
                           for polarity in POLARITIES}}
    if chip.apart:
        data["apart_mv"] = millivolts(chip.apart)
        data["rule"] = (f"the PG1, PG2 and PD totals of every stage differ pairwise by "
                        f"{millivolts(chip.apart):g} mV or more")
    data["shifts_mv"] = {loop: {path: millivolts(volts) for path, volts in shifts.items()}
                         for loop, shifts in chip.shifts.items()}
    return data


def millivolts(volts):
    return round(volts * 1e3, RESOLUTION - 3)


def write_chip(chip, path, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(chip_data(chip, generator), indent=1) + "\n")
    return path


def shift_number(value, what, limit, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChipError(f"{source}: {what} is {value!r}, not a number of mV")
    volts = round(value * 1e-3, RESOLUTION)
    if not within_limit(volts, limit):
        raise ChipError(f"{source}: {what} of {value:g} mV lies beyond {limit * 1e3:g} mV")
    return volts


def read_chip(path, devices_by_loop):
    """A chip file, refused by name unless it holds every device of every loop within
    the limits, and its own rule where it states one."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ChipError(f"chip file {path} does not exist") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ChipError(f"{path}: cannot read the chip ({error})") from None
    if not isinstance(data, dict):
        raise ChipError(f"{path}: the chip is not an object")
    name = data.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise ChipError(f"{path}: chip name {name!r} is not a plain identifier")
    seed = data.get("seed")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise ChipError(f"{path}: seed {seed!r} is not a whole number of at least 0")
    globals_mv = data.get("globals_mv")
    if not isinstance(globals_mv, dict) or set(globals_mv) != set(POLARITIES):
        raise ChipError(f"{path}: globals_mv must hold exactly n and p")
    globals_ = {polarity: shift_number(globals_mv[polarity], f"global {polarity}", GLOBAL_LIMIT,
                                       path) for polarity in POLARITIES}
    shifts_mv = data.get("shifts_mv")
    if not isinstance(shifts_mv, dict):
        raise ChipError(f"{path}: no shifts_mv")
    for loop in shifts_mv:
        if loop not in devices_by_loop:
            raise ChipError(f"{path}: no loop kind {loop!r}; loops are "
                            f"{', '.join(devices_by_loop)}")
    shifts = {}
    for loop, devices in devices_by_loop.items():
        given = shifts_mv.get(loop)
        if not isinstance(given, dict):
            raise ChipError(f"{path}: no shifts of loop {loop}")
        paths = [device.path for device in devices]
        unknown = sorted(set(given) - set(paths))
        if unknown:
            raise ChipError(f"{path}: loop {loop} has no device {', '.join(unknown)}")
        missing = [device for device in paths if device not in given]
        if missing:
            raise ChipError(f"{path}: loop {loop}: no shift of device {', '.join(missing)}")
        shifts[loop] = {device: shift_number(given[device], f"loop {loop} device {device}",
                                             TOTAL_LIMIT, path) for device in paths}
    apart = 0.0
    if "apart_mv" in data:
        apart = shift_number(data["apart_mv"], "apart_mv", math.inf, path)
        if not apart > 0:
            raise ChipError(f"{path}: apart_mv of {data['apart_mv']!r} mV is not above 0")
        for loop, loop_shifts in shifts.items():
            trio = [loop_shifts[device] for device in loops.MEASURED_PATHS]
            if not least_difference(trio) >= apart - 0.5 * 10 ** -RESOLUTION:
                raise ChipError(f"{path}: loop {loop}: measured totals "
                                f"{', '.join(f'{v * 1e3:+.4f}' for v in trio)} mV are not "
                                f"{data['apart_mv']:g} mV apart, as the chip's rule asks")
    return Chip(name, seed, globals_, shifts, apart, str(path))
