# ----------------------------------------------------------------------------
# test_crosscheck.py: library figures against second simulations
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import string
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np
import pytest

from altoloop import cells as kit
from altoloop import characterize as chars
from altoloop import liberty, ngspice, raw
from altoloop.thresholds import read_thresholds

LIBRARY = Path(__file__).parents[1] / "liberty" / "tt_025C_1v80" / "alto_loop.lib"
CASES = Path(__file__).parent / "cases"
CORNER = chars.Corner.from_name("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

# Library pin capacitance over the DC gate charge swing, measured:
#   inv_1 A    rise 1.00076  fall 1.00069
#   nand2_1 A  rise 1.00075  fall 1.00070
#   nand2_1 B  rise 1.00076  fall 0.98386
# Both are charge over the same swing, so only numerical error separates them
# on a pin whose devices end at settled nodes.
CAPACITANCE_TOLERANCE = 0.005

# nand2_1 B drives the lower device of the stack. With B low the stack node
# rises on leakage alone, to 1.50 V at DC but only 1.1 V to 1.2 V within the
# characterisation window, so the transient fall charge lacks part of the
# overlap charge of that device on the stack node. Over the node's whole
# range (1.0 V to 1.5 V) its 0.16 fF overlap would lose about 2.2 %.
STACK_TOLERANCE = 0.03

# Library leakage over the lone off devices, measured: inv_1 A -0.0005 %,
# inv_1 !A +0.013 %, nand2_1 A&B -0.00003 %, nand2_1 !A&B +0.018 %. The
# library prints six digits, and the cell's conducting device holds the off
# device within nanovolts of the rails.
LEAKAGE_TOLERANCE = 0.001

# Library rise_power + fall_power over the ground-charge estimate of the
# internal cycle energy, measured -0.008 % at 41.9 ps and 2.69 fF and
# +0.06 % at 41.9 ps and 14.4 fF, where the supply and ground charges of the
# cycle agree within 3e-5.
ENERGY_TOLERANCE = 0.005

# Largest internal energy of an edge at the largest load, as a share of
# C_load x VDD^2 (583 fJ), measured 0.0091 (rise_power) and 0.0025
# (fall_power). Load energy booked on the wrong edge gives a share near 1.
EDGE_SHARE = 0.05

# Library rise_power - fall_power over the quasi-static self energy of the
# cell at 10 ps and 14.4 fF, measured -0.96 % for inv_1 A (6.760 fJ against
# 6.826 fJ, or 2.107 fF x VDD^2). Characterised at a 0.5 ps slew the same
# point gives -0.03 %, so the difference is short-circuit energy. Swapped
# tables give -199 %.
SELF_TOLERANCE = 0.02

# nand2_1 A, measured +3.51 % (6.710 fJ against 6.483 fJ), and +1.32 % at a
# 0.5 ps slew. The stack node takes up 0.67 fC as the A device turns off. Most
# of it comes from ground through the B device, but the A device passes
# 0.046 fC (0.5 ps) to 0.106 fC (10 ps) of it from the output, and so from
# the supply. Swapped tables give -204 %.
STACK_SELF_TOLERANCE = 0.05


class CrosscheckError(AssertionError):
    pass


# ----------------------------------------------------------------------------
# Library figures
# ----------------------------------------------------------------------------

def only(groups, label):
    if len(groups) != 1:
        raise CrosscheckError(f"{label}: {len(groups)} found, expected one")
    return groups[0]


def library_cell(library, name):
    return only(library.find("cell", name), f"library {library.args}: cell {name}")


def number(group, attribute, label):
    text = group.attributes.get(attribute)
    if text is None:
        raise CrosscheckError(f"{label}: no {attribute}")
    try:
        value = float(text)
    except ValueError:
        raise CrosscheckError(f"{label}: {attribute} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CrosscheckError(f"{label}: {attribute} is {value}")
    return value


def pin_capacitance(cell, pin):
    label = f"{cell.args[0]} pin {pin}"
    group = only(cell.find("pin", pin), label)
    return {edge: number(group, f"{edge}_capacitance", label) * liberty.CAPACITANCE
            for edge in ("rise", "fall")}


def leakage_power(cell, when):
    label = f"{cell.args[0]} leakage_power when {when!r}"
    groups = [g for g in cell.find("leakage_power") if g.attributes.get("when") == when]
    return number(only(groups, label), "value", label) * liberty.LEAKAGE


def power_table(cell, output, related, kind):
    label = f"{cell.args[0]} pin {output} internal_power from {related}"
    pin = only(cell.find("pin", output), f"{cell.args[0]} pin {output}")
    groups = [g for g in pin.find("internal_power") if g.attributes.get("related_pin") == related]
    table = only(only(groups, label).find(kind), f"{label}: {kind}")
    try:
        slews, loads, rows = liberty.table_values(table)
    except (KeyError, IndexError, ValueError) as exc:
        raise CrosscheckError(f"{label}: {kind} cannot be read ({exc!r})") from None
    if loads is None or len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CrosscheckError(f"{label}: {kind} is not a slew by load table")
    return (np.array(slews) * liberty.TIME, np.array(loads) * liberty.CAPACITANCE,
            np.array(rows) * liberty.ENERGY)


def edge_energies(cell, related, slew, load):
    """rise_power and fall_power of one arc at one grid point, by position."""
    label = f"{cell.args[0]} pin Y internal_power from {related}"
    rise_slews, rise_loads, rise = power_table(cell, "Y", related, "rise_power")
    fall_slews, fall_loads, fall = power_table(cell, "Y", related, "fall_power")
    if not (np.array_equal(rise_slews, fall_slews) and np.array_equal(rise_loads, fall_loads)):
        raise CrosscheckError(f"{label}: rise_power and fall_power are on different grids")
    if not (0 <= slew < len(rise_slews) and 0 <= load < len(rise_loads)):
        raise CrosscheckError(f"{label}: no grid point ({slew}, {load}) in "
                              f"{len(rise_slews)} x {len(rise_loads)} tables")
    return float(rise[slew, load]), float(fall[slew, load])


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: str

    @property
    def polarity(self):
        if "pfet" in self.model:
            return -1
        if "nfet" in self.model:
            return 1
        raise CrosscheckError(f"device {self.name}: model {self.model} is neither nfet nor pfet")

    def path(self, instance):
        return f"m.{instance}.{self.name.lower()}.m{self.model}"


def kit_devices(spice, cell):
    text = Path(spice).read_text()
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s[^\n]*\n(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CrosscheckError(f"{spice}: no subckt {cell}")
    devices = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise CrosscheckError(f"{spice}: {cell}: cannot read {line.strip()!r}")
        sizes = {word.split("=")[0].lower() for word in words[6:] if "=" in word}
        if not {"w", "l"} <= sizes:
            raise CrosscheckError(f"{spice}: {cell} {words[0]}: no w and l")
        devices.append(Device(words[0], *words[1:6], " ".join(words[6:])))
    if not devices:
        raise CrosscheckError(f"{spice}: subckt {cell} holds no device")
    return devices


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------

DEVICE_VECTORS = ("qg", "cgso", "cgdo", "cgbo", "vgs", "vds", "vbs")

# kit devices that are off in each state, leaking from VPWR to VGND
OFF_DEVICES = {
    (INV, "A"):     ("X1",),
    (INV, "!A"):    ("X0",),
    (NAND, "A&B"):  ("X0", "X1"),
    (NAND, "!A&B"): ("X3",),
}

# input states at both ends of each pin's swing
CHARGE_SWINGS = {
    (INV, "A"):  ({"A": 0}, {"A": 1}, CAPACITANCE_TOLERANCE),
    (NAND, "A"): ({"A": 0, "B": 1}, {"A": 1, "B": 1}, CAPACITANCE_TOLERANCE),
    (NAND, "B"): ({"A": 1, "B": 0}, {"A": 1, "B": 1}, STACK_TOLERANCE),
}

# grid point of the cycle energy check, by table position
ENERGY_SLEW = 2
ENERGY_LOAD = 4

HELD_SUPPLY = "held_vpwr"
HELD_VECTORS = ("qg", "qd", "qs", "qb", "cgso", "cgdo", "cgbo", "capbd", "capbs",
                "vgs", "vds", "vbs")

# input states with the output low and high, for the arc from A
SELF_PATHS = {
    INV:  ({"A": 1}, {"A": 0}, SELF_TOLERANCE),
    NAND: ({"A": 1, "B": 1}, {"A": 0, "B": 1}, STACK_SELF_TOLERANCE),
}

# Junction capacitance read at exactly zero or slightly forward bias is lower
# than just below zero (155 aF against 248 aF on the pfet drain), so the
# trapezoid sum converges only as 1/steps. With 16 steps a leg the self
# energy is within 0.05 % of the value extrapolated from 16 and 32.
PATH_STEPS = 16

# Grid point of the edge split check, by table position: 10 ps and 14.4 fF.
# There the output edge is slow beside the input edge, and inv_1 deviates
# by -0.96 % against -4.2 % at 0.5 fF.
SELF_SLEW = 0
SELF_LOAD = 8


def short(cell):
    return cell.split("__")[-1]


def instance(cell):
    return "x" + short(cell)


def cell_node(cell, port):
    if port in ("VPWR", "VPB"):
        return f"{short(cell)}_vpwr"
    if port in ("VGND", "VNB"):
        return f"{short(cell)}_vgnd"
    return f"{short(cell)}_{port.lower()}"


def supply(cell):
    return "v" + cell_node(cell, "VPWR")


def ground(cell):
    return "v" + cell_node(cell, "VGND")


def input_source(cell, pin):
    return "vin_" + cell_node(cell, pin)


def load(cell):
    return f"c{short(cell)}_load"


def off_source(cell, when):
    return f"voff_{short(cell)}_" + when.replace("&", "").replace("!", "n").lower()


def device_parameter(cell, device, name, held=False):
    return f"@{device.path(held_instance(cell) if held else instance(cell))}[{name}]"


def device_vector(cell, device, name, held=False):
    # ngspice writes bias voltages as v(@...), charges and capacitances bare
    parameter = device_parameter(cell, device, name, held)
    return f"v({parameter})" if name.startswith("v") else parameter


def held_instance(cell):
    return "xheld_" + short(cell)


def held_node(cell, port):
    if port in ("VPWR", "VPB"):
        return HELD_SUPPLY
    if port in ("VGND", "VNB"):
        return "0"
    return f"held_{short(cell)}_{port.lower()}"


def held_source(cell, port):
    return "v" + held_node(cell, port)


@dataclass(frozen=True)
class Bench:
    cells: dict
    devices: dict
    deck: ngspice.Deck


def make_bench(corner=CORNER, cell_names=(INV, NAND)):
    paths = kit.kit_paths(corner.name)
    cells = {name: kit.kit_cell(name, corner.name) for name in cell_names}
    devices = {name: kit_devices(paths["spice"], name) for name in cell_names}

    # cells
    supplies, sources, lines, saves, alterables = [], [], [], [], {}
    for name, cell in cells.items():
        supplies.append(f"{supply(name)} {cell_node(name, 'VPWR')} 0 {corner.vdd:g}")
        supplies.append(f"{ground(name)} {cell_node(name, 'VGND')} 0 0")
        for pin in cell.inputs:
            sources.append(f"{input_source(name, pin)} {cell_node(name, pin)} 0 pwl(0 0)")
            alterables[f"@{input_source(name, pin)}[pwl]"] = [0.0, 0.0]
        nodes = " ".join(cell_node(name, port) for port in cell.ports)
        lines.append(f"{instance(name)} {nodes} {name}")
        lines.append(f"{load(name)} {cell_node(name, cell.outputs[0])} 0 1e-15")
        alterables[f"@{load(name)}[capacitance]"] = 1e-15
        saves += [device_parameter(name, d, v) for d in devices[name] for v in DEVICE_VECTORS]

    # off devices
    offs = []
    for (name, when), names in OFF_DEVICES.items():
        source = off_source(name, when)
        node = source[1:]
        offs.append(f"{source} {node} 0 {corner.vdd:g}")
        for device in (d for d in devices[name] if d.name in names):
            # gate on source and body, drain at the far rail
            terminals = f"0 {node} {node} {node}" if device.polarity < 0 else f"{node} 0 0 0"
            offs.append(f"x{node}_{device.name.lower()} {terminals} {device.model} {device.sizes}")

    # held cells
    # Their sources rest with every input high and the output low, where no
    # held cell draws current in the runs of the other checks.
    held = [f"v{HELD_SUPPLY} {HELD_SUPPLY} 0 {corner.vdd:g}"]
    for name, cell in cells.items():
        for pin in cell.inputs:
            held.append(f"{held_source(name, pin)} {held_node(name, pin)} 0 pwl(0 {corner.vdd:g})")
            alterables[f"@{held_source(name, pin)}[pwl]"] = chars.level_pwl(corner.vdd)
        output = cell.outputs[0]
        held.append(f"{held_source(name, output)} {held_node(name, output)} 0 pwl(0 0)")
        alterables[f"@{held_source(name, output)}[pwl]"] = chars.level_pwl(0.0)
        nodes = " ".join(held_node(name, port) for port in cell.ports)
        held.append(f"{held_instance(name)} {nodes} {name}")
        saves += [device_parameter(name, d, v, held=True)
                  for d in devices[name] for v in HELD_VECTORS]

    template = resources.files("altoloop").joinpath("decks/check_cells.sp").read_text()
    text = string.Template(template).substitute(
        corner=corner.name, models=paths["models"], process=corner.process, netlist=paths["spice"],
        temp=f"{corner.temp:g}", supplies="\n".join(supplies), sources="\n".join(sources),
        cells="\n".join(lines), devices="\n".join(offs), held="\n".join(held),
        saves="\n+ ".join(saves))
    return Bench(cells, devices, ngspice.Deck("check_cells", text, alterables))


def state_run(bench, name, state, vdd=CORNER.vdd):
    bits = "".join(str(state[pin]) for pin in bench.cells[name].inputs)
    values = {f"@{input_source(name, pin)}[pwl]": chars.level_pwl(level * vdd)
              for pin, level in state.items()}
    vectors = tuple(device_vector(name, d, v) for d in bench.devices[name] for v in DEVICE_VECTORS)
    return ngspice.Run(f"op_{short(name)}_{bits}", "op", vectors, values)


def path_states(low, high, steps=PATH_STEPS):
    """Input levels and output level of each DC state from output low to high.

    The inputs move first with the output held low, then the output rises
    with the inputs held, so no step crosses the switching point."""
    states = []
    for k in range(steps + 1):
        share = k / steps
        states.append(({pin: low[pin] + share * (high[pin] - low[pin]) for pin in low}, 0.0))
    for k in range(1, steps + 1):
        states.append((dict(high), k / steps))
    return states


def path_runs(bench, name, vdd=CORNER.vdd):
    low, high, _ = SELF_PATHS[name]
    output = bench.cells[name].outputs[0]
    vectors = tuple(device_vector(name, d, v, held=True)
                    for d in bench.devices[name] for v in HELD_VECTORS)
    runs = []
    for k, (inputs, level) in enumerate(path_states(low, high)):
        values = {f"@{held_source(name, pin)}[pwl]": chars.level_pwl(share * vdd)
                  for pin, share in inputs.items()}
        values[f"@{held_source(name, output)}[pwl]"] = chars.level_pwl(level * vdd)
        runs.append(ngspice.Run(f"op_held_{short(name)}_{k:02d}", "op", vectors, values))
    return runs


def off_run():
    vectors = tuple(f"i({off_source(name, when)})" for name, when in OFF_DEVICES)
    return ngspice.Run("op_off", "op", vectors)


def cycle_run(plan, load_value, vdd=CORNER.vdd):
    values = {f"@{input_source(INV, 'A')}[pwl]": chars.arc_pwl(plan, vdd),
              f"@{load(INV)}[capacitance]": load_value}
    vectors = ("time", f"v({cell_node(INV, 'Y')})", f"i({ground(INV)})")
    return ngspice.Run("tran_cycle", ngspice.tran_line(plan.max_step, plan.stop, plan.max_step),
                       vectors, values, plan.stop)


# ----------------------------------------------------------------------------
# Second estimates
# ----------------------------------------------------------------------------

def scalar(plot, name):
    values = plot[name]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise CrosscheckError(f"{plot.path}: {name} is {values}, expected one finite value")
    return float(values[0])


def gate_charge_swing(low, high, cell, devices, pin):
    """Change of the total gate charge on pin between two DC states.

    ngspice reports a BSIM4 qg as the intrinsic charge alone, in the n-type
    frame. Each device therefore adds its overlap charges by the trapezoid
    rule on the overlap capacitances of both states (exact for the nfet, whose
    overlap is linear), and a pfet's sum changes sign."""
    gated = [d for d in devices if d.gate == pin]
    if not gated:
        raise CrosscheckError(f"{cell}: no device has its gate on {pin}")
    total = 0.0
    for device in gated:
        def read(plot, name):
            return scalar(plot, device_vector(cell, device, name))

        def bias(plot):
            vgs, vds, vbs = read(plot, "vgs"), read(plot, "vds"), read(plot, "vbs")
            return {"cgso": vgs, "cgdo": vgs - vds, "cgbo": vgs - vbs}

        swing = read(high, "qg") - read(low, "qg")
        start, end = bias(low), bias(high)
        for overlap in ("cgso", "cgdo", "cgbo"):
            mean = (read(low, overlap) + read(high, overlap)) / 2
            swing += mean * (end[overlap] - start[overlap])
        total += device.polarity * swing
    return total


def path_charges(plots, cell, devices):
    """Charge taken up by each net of the cell along a path of DC states.

    Intrinsic charges are read as they are. Overlap and junction charges
    follow by the trapezoid rule on their capacitances at each step. ngspice
    reports a BSIM4 device in the n-type frame, so a pfet's sums change sign.
    The body nets are counted with the supply and ground they are tied to."""
    if len(plots) < 2:
        raise CrosscheckError(f"{cell}: a path needs two states or more, not {len(plots)}")
    rails = {"VPB": "VPWR", "VNB": "VGND"}
    charges = {}
    for device in devices:
        def read(plot, name):
            return scalar(plot, device_vector(cell, device, name, held=True))

        def bias(plot):
            vgs, vds, vbs = read(plot, "vgs"), read(plot, "vds"), read(plot, "vbs")
            return {"cgso": vgs, "cgdo": vgs - vds, "cgbo": vgs - vbs,
                    "capbd": vds - vbs, "capbs": -vbs}

        terminals = dict.fromkeys("gdsb", 0.0)
        for before, after in zip(plots[:-1], plots[1:]):
            start, end = bias(before), bias(after)
            step = {name: (read(before, name) + read(after, name)) / 2 * (end[name] - start[name])
                    for name in start}
            for terminal in terminals:
                terminals[terminal] += read(after, "q" + terminal) - read(before, "q" + terminal)
            terminals["g"] += step["cgso"] + step["cgdo"] + step["cgbo"]
            terminals["d"] += step["capbd"] - step["cgdo"]
            terminals["s"] += step["capbs"] - step["cgso"]
            terminals["b"] -= step["cgbo"] + step["capbd"] + step["capbs"]
        nets = {"g": device.gate, "d": device.drain, "s": device.source, "b": device.body}
        for terminal, charge in terminals.items():
            net = rails.get(nets[terminal], nets[terminal])
            charges[net] = charges.get(net, 0.0) + device.polarity * charge
    return charges


def self_energy(charges, output, vdd=CORNER.vdd):
    """Supply energy of an output rise less that of the fall, quasi-static.

    On the rise the supply charges the output node, and the charge that the
    VPWR terminals take up is drawn from the supply as well. On the fall the
    latter returns to the supply, so it counts twice in the difference."""
    missing = [net for net in ("VPWR", output) if net not in charges]
    if missing:
        raise CrosscheckError(f"no device terminal on {', '.join(missing)}")
    return vdd * (2 * charges["VPWR"] + charges[output])


def simulated_self_energy(simulation, name):
    plots = [simulation.plots[run.name] for run in path_runs(simulation.bench, name)]
    charges = path_charges(plots, name, simulation.bench.devices[name])
    return self_energy(charges, simulation.bench.cells[name].outputs[0]), charges


def off_leakage(plot, cell, when, vdd=CORNER.vdd):
    return -scalar(plot, f"i({off_source(cell, when)})") * vdd


def window_integral(t, y, start, stop):
    inside = (t >= start - 1e-15) & (t <= stop + 1e-15)
    times = t[inside]
    if len(times) < 2 or abs(times[0] - start) > 1e-15 or abs(times[-1] - stop) > 1e-15:
        raise CrosscheckError(f"no time points at {start:.6g} s and {stop:.6g} s")
    return float(np.trapezoid(y[inside], times))


def cycle_internal_energy(plot, plan, load_value, leakage_high, leakage_low, vdd=CORNER.vdd,
                          tolerance=ENERGY_TOLERANCE):
    """Internal energy of one input rise and fall, from the ground charge.

    Over a closed cycle the charge from VPWR equals the charge into VGND, so
    the supply energy is VDD times the ground charge. The cycle must close
    well within the tolerance: charge left on the load at either window end
    makes the two charges differ."""
    t = plot.time
    output = plot[f"v({cell_node(INV, 'Y')})"]
    cycle = vdd * window_integral(t, plot[f"i({ground(INV)})"], plan.first, plan.stop)
    internal = (cycle - load_value * vdd * vdd - leakage_high * (plan.second - plan.first)
                - leakage_low * (plan.stop - plan.second))
    left = load_value * vdd * max(abs(np.interp(plan.second, t, output)), abs(vdd - output[-1]))
    if left > tolerance * abs(internal) / 10:
        raise CrosscheckError(f"{plot.path}: the cycle does not close, the load holds {left:.3g} J "
                              f"at a window end against {internal:.3g} J internal")
    return internal


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def agree(label, library, estimate, tolerance):
    if not (math.isfinite(library) and math.isfinite(estimate)) or estimate == 0:
        raise CrosscheckError(f"{label}: library {library:.6g}, estimate {estimate:.6g}")
    deviation = library / estimate - 1
    if abs(deviation) > tolerance:
        raise CrosscheckError(f"{label}: library {library:.6g} against {estimate:.6g}, "
                              f"{100 * deviation:+.3f} % beyond {100 * tolerance:g} %")
    return deviation


def edge_split(label, rise, fall, estimate, tolerance):
    if not (math.isfinite(estimate) and estimate > 0):
        raise CrosscheckError(f"{label}: self energy {estimate:.6g} J is not positive")
    return agree(f"{label} rise_power - fall_power", rise - fall, estimate, tolerance)


def edge_share(label, energies, load_value, vdd=CORNER.vdd, limit=EDGE_SHARE):
    share = float(np.max(np.abs(energies))) / (load_value * vdd * vdd)
    if not share <= limit:
        raise CrosscheckError(f"{label}: internal energy up to {share:.3f} of C_load x VDD^2, "
                              f"more than {limit:g}")
    return share


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Simulation:
    bench: Bench
    plots: dict
    plan: object
    load: float


@pytest.fixture(scope="module")
def library():
    return liberty.read(LIBRARY)


@pytest.fixture(scope="module")
def simulation(library, tmp_path_factory):
    # one session, so the sky130 models load once
    bench = make_bench()
    slews, loads, _ = power_table(library_cell(library, INV), "Y", "A", "rise_power")
    load_value = loads[ENERGY_LOAD]
    plan = chars.edge_plan(slews[ENERGY_SLEW], load_value, read_thresholds(LIBRARY))

    runs = {"op_off": off_run(), "tran_cycle": cycle_run(plan, load_value)}
    for (name, _), (low, high, _) in CHARGE_SWINGS.items():
        for state in (low, high):
            run = state_run(bench, name, state)
            runs[run.name] = run
    for name in SELF_PATHS:
        runs.update((run.name, run) for run in path_runs(bench, name))
    folder = tmp_path_factory.mktemp("crosscheck") / "session"
    session = ngspice.run_session(bench.deck, list(runs.values()), folder)
    return Simulation(bench, ngspice.accepted_plots([session]), plan, load_value)


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name, pin", list(CHARGE_SWINGS), ids=lambda v: short(v))
def test_capacitance_matches_gate_charge(simulation, library, cell_name, pin):
    low, high, tolerance = CHARGE_SWINGS[(cell_name, pin)]
    bench, plots = simulation.bench, simulation.plots
    swing = gate_charge_swing(plots[state_run(bench, cell_name, low).name],
                              plots[state_run(bench, cell_name, high).name],
                              cell_name, bench.devices[cell_name], pin)
    estimate = swing / CORNER.vdd
    figures = pin_capacitance(library_cell(library, cell_name), pin)
    for edge in ("rise", "fall"):
        agree(f"{cell_name} {pin} {edge}_capacitance", figures[edge], estimate, tolerance)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name, when", list(OFF_DEVICES), ids=lambda v: short(v))
def test_leakage_matches_off_devices(simulation, library, cell_name, when):
    estimate = off_leakage(simulation.plots["op_off"], cell_name, when)
    figure = leakage_power(library_cell(library, cell_name), when)
    agree(f"{cell_name} leakage when {when}", figure, estimate, LEAKAGE_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name, first, second", [(INV, "A", "!A"), (NAND, "A&B", "!A&B")],
                         ids=["inv_1", "nand2_1"])
def test_leakage_states_are_not_interchangeable(simulation, library, cell_name, first, second):
    cell = library_cell(library, cell_name)
    plot = simulation.plots["op_off"]
    for state, other in ((first, second), (second, first)):
        with pytest.raises(CrosscheckError, match="beyond"):
            agree(f"{cell_name} leakage when {state}", leakage_power(cell, state),
                  off_leakage(plot, cell_name, other), LEAKAGE_TOLERANCE)
    ratio = leakage_power(cell, first) / leakage_power(cell, second)
    assert abs(math.log(ratio)) > math.log(1 + 100 * LEAKAGE_TOLERANCE), ratio


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_cycle_energy_matches_ground_charge(simulation, library):
    cell = library_cell(library, INV)
    _, _, rise = power_table(cell, "Y", "A", "rise_power")
    _, _, fall = power_table(cell, "Y", "A", "fall_power")
    estimate = cycle_internal_energy(simulation.plots["tran_cycle"], simulation.plan,
                                     simulation.load, leakage_power(cell, "A"),
                                     leakage_power(cell, "!A"))
    figure = rise[ENERGY_SLEW, ENERGY_LOAD] + fall[ENERGY_SLEW, ENERGY_LOAD]
    agree(f"{INV} rise_power + fall_power", figure, estimate, ENERGY_TOLERANCE)


@pytest.mark.ngspice
def test_cycle_energy_needs_a_closed_cycle(simulation, library):
    cell = library_cell(library, INV)
    plan = simulation.plan
    early = dataclasses.replace(plan, second=plan.first + plan.rise_ramp / 2)
    with pytest.raises(CrosscheckError, match="does not close"):
        cycle_internal_energy(simulation.plots["tran_cycle"], early, simulation.load,
                              leakage_power(cell, "A"), leakage_power(cell, "!A"))


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name", list(SELF_PATHS), ids=short)
def test_edge_split_matches_self_energy(simulation, library, cell_name):
    _, _, tolerance = SELF_PATHS[cell_name]
    estimate, _ = simulated_self_energy(simulation, cell_name)
    rise, fall = edge_energies(library_cell(library, cell_name), "A", SELF_SLEW, SELF_LOAD)
    edge_split(f"{cell_name} A", rise, fall, estimate, tolerance)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name", list(SELF_PATHS), ids=short)
def test_swapped_edge_tables_fail(simulation, library, cell_name):
    _, _, tolerance = SELF_PATHS[cell_name]
    estimate, _ = simulated_self_energy(simulation, cell_name)
    rise, fall = edge_energies(library_cell(library, cell_name), "A", SELF_SLEW, SELF_LOAD)
    with pytest.raises(CrosscheckError, match="beyond"):
        edge_split(f"{cell_name} A", fall, rise, estimate, tolerance)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name", list(SELF_PATHS), ids=short)
def test_path_ends_at_the_cell_states(simulation, cell_name):
    # The held path and the free cell must take up the same charge on A.
    low, high, _ = SELF_PATHS[cell_name]
    bench, plots = simulation.bench, simulation.plots
    _, charges = simulated_self_energy(simulation, cell_name)
    swing = gate_charge_swing(plots[state_run(bench, cell_name, high).name],
                              plots[state_run(bench, cell_name, low).name],
                              cell_name, bench.devices[cell_name], "A")
    agree(f"{cell_name} A path charge", -charges["A"], swing, CAPACITANCE_TOLERANCE)


def test_edge_energy_is_small_beside_load_energy(library):
    cell = library_cell(library, INV)
    for kind in ("rise_power", "fall_power"):
        _, loads, table = power_table(cell, "Y", "A", kind)
        edge_share(f"{INV} {kind}", table[:, -1], loads[-1])


# ----------------------------------------------------------------------------
# Limits of the comparisons
# ----------------------------------------------------------------------------

def inv_capacitance(library):
    return pin_capacitance(library_cell(library, INV), "A")["rise"]


def inv_leakage(library):
    return leakage_power(library_cell(library, INV), "A")


def inv_cycle_energy(library):
    cell = library_cell(library, INV)
    _, _, rise = power_table(cell, "Y", "A", "rise_power")
    _, _, fall = power_table(cell, "Y", "A", "fall_power")
    return rise[ENERGY_SLEW, ENERGY_LOAD] + fall[ENERGY_SLEW, ENERGY_LOAD]


@pytest.mark.parametrize("figure, tolerance", [
    (inv_capacitance,  CAPACITANCE_TOLERANCE),
    (inv_capacitance,  STACK_TOLERANCE),
    (inv_leakage,      LEAKAGE_TOLERANCE),
    (inv_cycle_energy, ENERGY_TOLERANCE),
], ids=["capacitance", "stack", "leakage", "energy"])
def test_agree_limits(library, figure, tolerance):
    estimate = figure(library)
    for factor in (1 + 0.99 * tolerance, 1 - 0.99 * tolerance):
        agree("inside", estimate * factor, estimate, tolerance)
    for factor in (1 + 1.01 * tolerance, 1 - 1.01 * tolerance, 2.0, 0.5):
        with pytest.raises(CrosscheckError, match="beyond"):
            agree("outside", estimate * factor, estimate, tolerance)


@pytest.mark.parametrize("moved", [1.0, -1.0], ids=["to_rise", "to_fall"])
def test_load_energy_on_the_wrong_edge_fails(library, moved):
    cell = library_cell(library, INV)
    _, loads, rise = power_table(cell, "Y", "A", "rise_power")
    _, _, fall = power_table(cell, "Y", "A", "fall_power")
    swing = moved * loads[-1] * CORNER.vdd ** 2
    with pytest.raises(CrosscheckError, match="C_load"):
        edge_share("rise_power", rise[:, -1] + swing, loads[-1])
    with pytest.raises(CrosscheckError, match="C_load"):
        edge_share("fall_power", fall[:, -1] - swing, loads[-1])


@pytest.mark.parametrize("cell_name", list(SELF_PATHS), ids=short)
def test_edge_split_limits(library, cell_name):
    _, _, tolerance = SELF_PATHS[cell_name]
    rise, fall = edge_energies(library_cell(library, cell_name), "A", SELF_SLEW, SELF_LOAD)
    for factor in (1 + 0.99 * tolerance, 1 - 0.99 * tolerance):
        edge_split("inside", rise, fall, (rise - fall) / factor, tolerance)
    for factor in (1 + 1.01 * tolerance, 1 - 1.01 * tolerance):
        with pytest.raises(CrosscheckError, match="beyond"):
            edge_split("outside", rise, fall, (rise - fall) / factor, tolerance)
    for copied in ((rise, rise), (fall, fall)):
        with pytest.raises(CrosscheckError, match="beyond"):
            edge_split("copied", *copied, rise - fall, tolerance)


def swapped_library(path):
    names = {"rise_power": "fall_power", "fall_power": "rise_power"}
    text = re.sub(r"\b(rise|fall)_power\b", lambda m: names[m.group(0)], LIBRARY.read_text())
    path.write_text(text)
    return liberty.read(path)


@pytest.mark.parametrize("cell_name", list(SELF_PATHS), ids=short)
def test_swapped_edge_tables_fail_in_a_library(library, tmp_path, cell_name):
    # the committed split stands in for the self energy, which it meets within
    # the tolerance
    _, _, tolerance = SELF_PATHS[cell_name]
    rise, fall = edge_energies(library_cell(library, cell_name), "A", SELF_SLEW, SELF_LOAD)
    swapped = swapped_library(tmp_path / "alto_loop.lib")
    swapped_rise, swapped_fall = edge_energies(library_cell(swapped, cell_name), "A",
                                               SELF_SLEW, SELF_LOAD)
    assert (swapped_rise, swapped_fall) == (fall, rise)
    with pytest.raises(CrosscheckError, match="beyond"):
        edge_split(f"{cell_name} A", swapped_rise, swapped_fall, rise - fall, tolerance)


def test_path_moves_inputs_then_output():
    states = path_states({"A": 1, "B": 1}, {"A": 0, "B": 1}, steps=4)
    assert len(states) == 9
    assert states[0] == ({"A": 1, "B": 1}, 0.0)
    assert states[-1] == ({"A": 0, "B": 1}, 1.0)
    for (inputs, level), (following, next_level) in zip(states, states[1:]):
        assert inputs == following or level == next_level


def held_plot(cell_name, devices, values, name="state"):
    vectors = {}
    for device in devices:
        for quantity in HELD_VECTORS:
            value = values.get((device.name, quantity), 0.0)
            if value is not None:
                vectors[device_vector(cell_name, device, quantity, held=True)] = np.array([value])
    return raw.Plot(Path(f"{name}.raw"), "", "", "Operating Point", ("real",), list(vectors),
                    ["notype"] * len(vectors), vectors, 1)


def test_path_charges_hand_calculation():
    # inv_1 X0 is the nfet from VGND to Y, X1 the pfet from VPWR to Y
    devices = kit_devices(CASES / "crosscheck_inverter.spice", INV)
    start = held_plot(INV, devices, {
        ("X0", "capbs"): 1e-15, ("X1", "cgso"): 1e-15, ("X1", "qd"): 0.5e-15})
    end = held_plot(INV, devices, {
        ("X0", "capbs"): 1e-15, ("X0", "vbs"): -1.8, ("X0", "vds"): -1.8,
        ("X1", "cgso"): 1e-15, ("X1", "vgs"): 1.8})
    charges = path_charges([start, end], INV, devices)

    # X0 source junction, 1 fF over 1.8 V: +1.8 fC on Y, -1.8 fC on VGND
    # X1 source overlap, n-type frame: -1.8 fC on A, +1.8 fC on Y
    # X1 intrinsic drain charge, n-type frame: +0.5 fC on VPWR
    expected = {"Y": 3.6e-15, "VGND": -1.8e-15, "A": -1.8e-15, "VPWR": 0.5e-15}
    assert charges == pytest.approx(expected, abs=1e-24)
    assert self_energy(charges, "Y") == pytest.approx(1.8 * 4.6e-15)


@pytest.mark.parametrize("position", [0, -1], ids=["first_slew", "last_slew"])
def test_edge_share_reads_every_slew(library, position):
    _, loads, table = power_table(library_cell(library, INV), "Y", "A", "fall_power")
    swing = loads[-1] * CORNER.vdd ** 2
    energies = table[:, -1].copy()
    energies[position] = 0.99 * EDGE_SHARE * swing
    assert edge_share("inside", energies, loads[-1]) == pytest.approx(0.99 * EDGE_SHARE)
    energies[position] = -1.01 * EDGE_SHARE * swing
    with pytest.raises(CrosscheckError, match="C_load"):
        edge_share("outside", energies, loads[-1])


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_library_without_pin_fails():
    library = liberty.read(CASES / "crosscheck_nopin.lib")
    cell = library_cell(library, INV)
    with pytest.raises(CrosscheckError, match="pin A: 0 found"):
        pin_capacitance(cell, "A")
    with pytest.raises(CrosscheckError, match="when 'A': 0 found"):
        leakage_power(cell, "A")
    with pytest.raises(CrosscheckError, match="internal_power from A: 0 found"):
        power_table(cell, "Y", "A", "rise_power")
    with pytest.raises(CrosscheckError, match=f"cell {NAND}: 0 found"):
        library_cell(library, NAND)


def test_garbled_library_fails():
    cell = library_cell(liberty.read(CASES / "crosscheck_garbled.lib"), INV)
    with pytest.raises(CrosscheckError, match="rise_capacitance 'two' is not a number"):
        pin_capacitance(cell, "A")
    with pytest.raises(CrosscheckError, match="when 'A': no value"):
        leakage_power(cell, "A")
    with pytest.raises(CrosscheckError, match="rise_power cannot be read"):
        power_table(cell, "Y", "A", "rise_power")
    with pytest.raises(CrosscheckError, match="fall_power: 0 found"):
        power_table(cell, "Y", "A", "fall_power")


def test_edge_tables_that_cannot_be_split_fail():
    edges = liberty.read(CASES / "crosscheck_edges.lib")
    with pytest.raises(CrosscheckError, match="on different grids"):
        edge_energies(library_cell(edges, INV), "A", SELF_SLEW, SELF_LOAD)
    with pytest.raises(CrosscheckError, match=r"no grid point \(0, 8\) in 2 x 2 tables"):
        edge_energies(library_cell(edges, NAND), "A", SELF_SLEW, SELF_LOAD)
    garbled = library_cell(liberty.read(CASES / "crosscheck_garbled.lib"), INV)
    with pytest.raises(CrosscheckError, match="rise_power cannot be read"):
        edge_energies(garbled, "A", SELF_SLEW, SELF_LOAD)
    bare = library_cell(liberty.read(CASES / "crosscheck_nopin.lib"), INV)
    with pytest.raises(CrosscheckError, match="internal_power from A: 0 found"):
        edge_energies(bare, "A", SELF_SLEW, SELF_LOAD)


def test_edge_split_needs_a_positive_estimate(library):
    rise, fall = edge_energies(library_cell(library, INV), "A", SELF_SLEW, SELF_LOAD)
    for estimate in (0.0, fall - rise, math.nan, math.inf):
        with pytest.raises(CrosscheckError, match="not positive"):
            edge_split("garbled", rise, fall, estimate, SELF_TOLERANCE)
    with pytest.raises(CrosscheckError, match="library nan"):
        edge_split("garbled", math.nan, fall, rise - fall, SELF_TOLERANCE)


def test_garbled_path_fails():
    devices = kit_devices(CASES / "crosscheck_inverter.spice", INV)
    state = held_plot(INV, devices, {})
    with pytest.raises(CrosscheckError, match="two states or more"):
        path_charges([state], INV, devices)
    gap = held_plot(INV, devices, {("X1", "capbd"): None}, name="gap")
    with pytest.raises(raw.RawFileError, match=r"gap.raw: .* no vector '@m.xheld_inv_1.x1"):
        path_charges([state, gap], INV, devices)
    broken = held_plot(INV, devices, {("X0", "qs"): math.nan}, name="broken")
    with pytest.raises(CrosscheckError, match=r"broken.raw: @m.xheld_inv_1.x0.*\[qs\] is \[nan\]"):
        path_charges([state, broken], INV, devices)
    with pytest.raises(CrosscheckError, match="no device terminal on VPWR, Y"):
        self_energy({"A": -3.7e-15}, "Y")


def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such file"):
        liberty.read(tmp_path / "alto_loop.lib")


def test_kit_netlist_without_sizes_fails():
    netlist = CASES / "crosscheck_nosize.spice"
    with pytest.raises(CrosscheckError, match="X1: no w and l"):
        kit_devices(netlist, INV)
    with pytest.raises(CrosscheckError, match=f"no subckt {NAND}"):
        kit_devices(netlist, NAND)
