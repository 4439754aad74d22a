# ----------------------------------------------------------------------------
# proof.py: the 50-chip proof of step 3 and its figures
# ----------------------------------------------------------------------------

import json
import math
import os
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from altoloop import chips, estimate, loops

PROOF_SEED   = 1000     # chip k of the proof draws from this seed plus k
PROOF_CHIPS  = 50
ROLES        = ("PG1", "PG2", "PD")    # the roles of loops.MEASURED_PATHS, in order


class ProofError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Time and memory of the run
# ----------------------------------------------------------------------------

def cpu_seconds():
    """CPU seconds (user and system) of this process and of every child waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclass
class Clock:
    """Wall and CPU time of the parts of one command."""
    started: float = field(default_factory=time.monotonic)
    cpu: float = field(default_factory=cpu_seconds)
    parts: dict = field(default_factory=dict)

    def part(self, name, since):
        wall, cpu = since
        self.parts[name] = {"wall_seconds": time.monotonic() - wall,
                            "cpu_seconds": cpu_seconds() - cpu}

    @staticmethod
    def mark():
        return time.monotonic(), cpu_seconds()

    def whole(self):
        return {"wall_seconds": time.monotonic() - self.started,
                "cpu_seconds": cpu_seconds() - self.cpu}


def peak_memory_kb():
    """Peak RSS of this process and of its largest child waited for (kB)."""
    return {"main_kb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss,
            "largest_child_kb": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss}


# ----------------------------------------------------------------------------
# The proof's chips and their figures
# ----------------------------------------------------------------------------

def proof_chips(devices, seed=PROOF_SEED, count=PROOF_CHIPS):
    return [chips.draw(number, devices) for number in range(seed, seed + count)]


def drawn_sigmas(devices):
    """The local spread drawn for each measured role (V), one stage in every loop."""
    found = {}
    for loop, loop_devices in devices.items():
        by_path = {device.path: device for device in loop_devices}
        for role, path in zip(ROLES, loops.MEASURED_PATHS):
            if path not in by_path:
                raise ProofError(f"loop {loop} has no device {path}")
            sigma = chips.local_sigma(by_path[path])
            if role in found and not math.isclose(found[role], sigma, rel_tol=1e-12):
                raise ProofError(f"{role} draws {sigma:g} V in loop {loop} and {found[role]:g} V "
                                 f"in another loop")
            found[role] = sigma
    return found


def listed(values):
    return [float(value) for value in values]


def stage_data(stage, chip):
    data = {"truth": listed(stage.truth),
            "locals": listed(stage.truth - chip.globals["n"])}
    if stage.first is not None:
        data.update(first=listed(stage.first), first_condition=stage.first_condition,
                    first_pass_gate=stage.first_pass_gate)
    if stage.updated is not None:
        data.update(updated=listed(stage.updated), update_condition=stage.update_condition,
                    update_pass_gate=stage.update_pass_gate)
    return data


def chip_data(result):
    chip = result.chip
    return {"name": chip.name, "seed": chip.seed, "globals": dict(chip.globals),
            "coarse": listed(result.coarse), "refined": listed(result.refined),
            "updates": result.updates,
            "failures": [{"loop": loop, "state": tag, "error": error}
                         for loop, tag, error in result.failures],
            "stages": {loop: stage_data(stage, chip) for loop, stage in result.stages.items()}}


def chip_periods(cases, name):
    """Every period (s) of the nominal state and of one chip's states, by loop, tag and row:
    what the chip's solves were made from."""
    return {case.name: {tag: dict(rows) for tag, rows in sorted(case.periods.items())
                        if tag.startswith(("nom_", f"{name}_"))} for case in cases}


def proof_data(results, run, devices, seed, count, cases=()):
    """Every figure that the proof report is written from, in volts and seconds, and the
    periods of the first chip."""
    first = results[0].chip.name if results else None
    return {"seed": seed, "count": count, "bound": estimate.RECOVERY_BOUND,
            "roles": dict(zip(ROLES, loops.MEASURED_PATHS)), "drawn_sigma": drawn_sigmas(devices),
            "run": run, "chips": [chip_data(result) for result in results],
            "periods": {"chip": first, "loops": chip_periods(cases, first) if first else {}}}


def write_data(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(temporary, path)
    return path


def read_data(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ProofError(f"{path}: no proof figures; run alto-loop all first") from None
    except (OSError, ValueError) as error:
        raise ProofError(f"{path}: not a proof figures file: {error}") from None
    for key in ("seed", "count", "bound", "roles", "drawn_sigma", "run", "chips"):
        if key not in data:
            raise ProofError(f"{path}: no {key!r} in the proof figures")
    return data
