# ----------------------------------------------------------------------------
# standin.py: linear period model of the five loops
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

from altoloop import chips, estimate, loops, trinv

ROWS = trinv.ROW_NAMES


class StandInError(ValueError):
    pass


class LinearPeriods:
    """Periods of any state from each row's nominal period and its slope to every device,
    taken as linear in frequency, which the loops follow more closely than the period.

    It answers the estimator's runs in place of ngspice, so a planted fault that asks for
    states no fixture holds still gets periods and fails on its recovered values."""

    def __init__(self, model):
        self.model = model
        self.answered = 0

    def __call__(self, cases, states_by_loop, label=""):
        for case in cases:
            loop = self.model.get(case.name)
            if loop is None:
                raise StandInError(f"the stand-in has no loop {case.name}")
            for state in states_by_loop.get(case.name, ()):
                if state.tag in case.periods:
                    continue
                shifts = state.shift_map()
                unknown = sorted(set(shifts) - set(loop["slopes"]))
                if unknown:
                    raise StandInError(f"loop {case.name}: the stand-in has no device "
                                       f"{', '.join(unknown)}")
                found = {}
                for row in state.rows:
                    nominal = loop["periods"][row]
                    change = sum(loop["slopes"][path][row] * volts
                                 for path, volts in shifts.items())
                    frequency = 1 / nominal - change / nominal ** 2
                    if not frequency > 0:
                        raise StandInError(f"loop {case.name} state {state.tag} row {row}: the "
                                           f"model stops oscillating")
                    found[row] = 1 / frequency
                case.periods[state.tag] = found
                self.answered += len(state.rows)


def model_from_cases(cases):
    """Nominal periods and slopes from the study's small-signal states: S at 2 mV for the
    measured devices, the leak states at 1 sigma for every other device (s, s/V)."""
    model = {}
    for case in cases:
        periods = {row: case.period("nom_0", row) for row in ROWS}
        measured = estimate.sensitivity_matrix(case, "nom", "period", ROWS)
        slopes = {path: dict(zip(ROWS, (float(value) for value in measured[:, index])))
                  for index, path in enumerate(loops.MEASURED_PATHS)}
        for device in case.devices:
            if device.path in slopes:
                continue
            tag = f"leak_{device.path.replace('.', '_')}"
            sigma = chips.local_sigma(device)
            slopes[device.path] = {row: (case.period(f"{tag}_p", row)
                                         - case.period(f"{tag}_m", row)) / (2 * sigma)
                                   for row in ROWS}
        model[case.name] = {"periods": periods, "slopes": slopes}
    return model


def write_model(model, path, generator, revision):
    data = {"generator": generator, "note": "Generated file: linear period model of the five "
                                            "loops, from the stage study's small-signal runs",
            "revision": revision, "units": "periods in ps, slopes in ps/mV",
            "loops": {name: {"periods_ps": {row: round(value * 1e12, 6)
                                            for row, value in loop["periods"].items()},
                             "slopes_ps_per_mv": {path: {row: round(value * 1e9, 7)
                                                         for row, value in rows.items()}
                                                  for path, rows in loop["slopes"].items()}}
                      for name, loop in model.items()}}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_model(path, devices_by_loop):
    """A committed model, refused by name unless every loop holds every row and device."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise StandInError(f"stand-in model {path} does not exist") from None
    except (OSError, json.JSONDecodeError) as error:
        raise StandInError(f"{path}: cannot read the stand-in model ({error})") from None
    found = data.get("loops") if isinstance(data, dict) else None
    if not isinstance(found, dict) or set(found) != set(devices_by_loop):
        raise StandInError(f"{path}: the model must hold exactly the loops "
                           f"{', '.join(devices_by_loop)}")
    model = {}
    for name, devices in devices_by_loop.items():
        entry = found[name]
        if not isinstance(entry, dict):
            raise StandInError(f"{path}: loop {name} is not an object")
        periods = number_table(entry.get("periods_ps"), ROWS, f"{path}: loop {name} periods")
        slopes = entry.get("slopes_ps_per_mv")
        paths = [device.path for device in devices]
        if not isinstance(slopes, dict) or set(slopes) != set(paths):
            raise StandInError(f"{path}: loop {name}: the slopes must name every device of the "
                               f"loop and no other")
        model[name] = {
            "periods": {row: value * 1e-12 for row, value in periods.items()},
            "slopes": {device: {row: value * 1e-9 for row, value in
                                number_table(slopes[device], ROWS,
                                             f"{path}: loop {name} device {device}").items()}
                       for device in paths}}
    return model


def number_table(values, keys, source):
    if not isinstance(values, dict) or set(values) != set(keys):
        raise StandInError(f"{source}: must hold exactly the rows {', '.join(keys)}")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise StandInError(f"{source}: row {key} is {value!r}, not a number")
    return dict(values)
