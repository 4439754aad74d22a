# ----------------------------------------------------------------------------
# characterize.py: NLDM tables, capacitance, leakage and energy
# ----------------------------------------------------------------------------

import re
import string
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from altoloop import cells as kit
from altoloop import ngspice, waveform
from altoloop.thresholds import read_thresholds


class CharacterizeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners and grids
# ----------------------------------------------------------------------------

CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @classmethod
    def from_name(cls, name):
        match = CORNER_NAME.match(name)
        if not match:
            raise CharacterizeError(f"corner {name!r} is not of the form tt_025C_1v80")
        process, negative, degrees, volts, hundredths = match.groups()
        temp = -float(degrees) if negative else float(degrees)
        return cls(name, process, temp, float(volts) + float(hundredths) / 100)


def geometric(low, high, count):
    if not (0 < low < high) or count < 2:
        raise CharacterizeError(f"grid from {low} to {high} in {count} points is not geometric")
    return tuple(float(v) for v in np.geomspace(low, high, count))


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    def midpoints(self):
        """Geometric midpoints of every grid interval, in both axes."""
        slews = np.sqrt(np.array(self.slews[:-1]) * np.array(self.slews[1:]))
        loads = np.sqrt(np.array(self.loads[:-1]) * np.array(self.loads[1:]))
        return Grid(tuple(slews), tuple(loads))


# Input slews 10 ps to 1.5 ns and loads 0.5 fF to 180 fF, the range over which
# sky130_fd_sc_hd inputs and x1 outputs are used.
DEFAULT_GRID = Grid(geometric(10e-12, 1.5e-9, 8), geometric(0.5e-15, 180e-15, 8))

SETTLE_FIXED = 200e-12
SETTLE_PER_FARAD = 40e3
OUTPUT_PER_FARAD = 8e3
POINTS_PER_EDGE = 50
FIRST_EDGE = 50e-12
SETTLED_SHARE = 0.02


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def node(port):
    return kit.SUPPLY_NODES.get(port, port.lower())


def source(pin):
    return f"vin_{pin.lower()}"


def cell_deck(cell, corner, paths):
    template = string.Template(resources.files("altoloop").joinpath("decks/cell.sp").read_text())
    if len(cell.outputs) != 1:
        raise CharacterizeError(f"{cell.name}: {len(cell.outputs)} outputs, the deck takes one")
    sources = "\n".join(f"{source(pin)} {pin.lower()} 0 pwl(0 0)" for pin in cell.inputs)
    text = template.substitute(
        cell=cell.name, corner=corner.name, models=paths["models"], process=corner.process,
        netlist=paths["spice"], temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", sources=sources,
        nodes=" ".join(node(port) for port in cell.ports), output=cell.outputs[0].lower())
    alterables = {f"@{source(pin)}[pwl]": [0.0, 0.0] for pin in cell.inputs}
    alterables["@cload[capacitance]"] = 1e-15
    return ngspice.Deck(cell.name, text, alterables)


# ----------------------------------------------------------------------------
# Run plans
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class EdgePlan:
    """Input rises at first, falls at second; the run stops at stop."""
    first: float
    rise_ramp: float
    second: float
    fall_ramp: float
    stop: float
    max_step: float


def edge_plan(slew, load, thresholds):
    rise_ramp = slew / (thresholds.slew_derate * thresholds.slew_span("rise"))
    fall_ramp = slew / (thresholds.slew_derate * thresholds.slew_span("fall"))
    settle = SETTLE_FIXED + SETTLE_PER_FARAD * load
    output = 10e-12 + OUTPUT_PER_FARAD * load
    max_step = max(0.1e-12, min(rise_ramp, fall_ramp, output) / POINTS_PER_EDGE)
    second = FIRST_EDGE + rise_ramp + settle
    stop = second + fall_ramp + settle
    return EdgePlan(FIRST_EDGE, rise_ramp, second, fall_ramp, stop, max_step)


def level_pwl(level):
    return [0.0, float(level)]


def arc_pwl(plan, vdd):
    return [0.0, 0.0, plan.first, 0.0, plan.first + plan.rise_ramp, vdd,
            plan.second, vdd, plan.second + plan.fall_ramp, 0.0]


@dataclass(frozen=True)
class ArcPoint:
    cell: str
    arc: int
    state: int
    slew: float
    load: float
    plan: EdgePlan
    run: ngspice.Run


def arc_runs(cell, arc_index, corner, thresholds, grid, tag="g"):
    arc = cell.arcs[arc_index]
    points = []
    for state_index, state in enumerate(arc.states):
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                plan = edge_plan(slew, load, thresholds)
                values = {f"@{source(pin)}[pwl]": level_pwl(level * corner.vdd)
                          for pin, level in state.items()}
                values[f"@{source(arc.related)}[pwl]"] = arc_pwl(plan, corner.vdd)
                values["@cload[capacitance]"] = load
                vectors = ("time", f"v({arc.related.lower()})", f"v({arc.output.lower()})",
                           "i(vdd)", f"i({source(arc.related)})")
                name = f"{tag}_{arc.related}_{arc.output}_{arc.sense[:3]}_{state_index}_{i}_{j}".lower()
                run = ngspice.Run(name, ngspice.tran_line(plan.max_step, plan.stop, plan.max_step),
                                  vectors, values, plan.stop)
                points.append(ArcPoint(cell.name, arc_index, state_index, slew, load, plan, run))
    return points


def leakage_runs(cell, corner):
    runs = []
    for state in cell.states():
        values = {f"@{source(pin)}[pwl]": level_pwl(level * corner.vdd) for pin, level in state.items()}
        bits = "".join(str(v) for v in state.values())
        runs.append((state, ngspice.Run(f"leak_{bits}", "op", ("i(vdd)",), values)))
    return runs


# ----------------------------------------------------------------------------
# Measurement of one run
# ----------------------------------------------------------------------------

def integral(t, y, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.trapezoid(values, times))


def measure_arc(point, plot, cell, corner, thresholds, leakage):
    """Delays, slews, pin charge and internal energy of both edges of one run."""
    arc = cell.arcs[point.arc]
    state = arc.states[point.state]
    plan, vdd = point.plan, corner.vdd
    t = plot.time
    v_in = plot[f"v({arc.related.lower()})"]
    v_out = plot[f"v({arc.output.lower()})"]
    supply = -plot["i(vdd)"]
    pin = -plot[f"i({source(arc.related)})"]
    label = f"{point.run.name} in {plot.path}"

    results = {}
    windows = ((plan.first, plan.second, "rise", 1), (plan.second, plan.stop, "fall", 0))
    for start, end, in_edge, in_level in windows:
        out_level = cell.output_value(arc.output, {**state, arc.related: in_level})
        out_edge = "rise" if out_level else "fall"
        settled = np.interp(end, t, v_out) / vdd
        if abs(settled - out_level) > SETTLED_SHARE:
            raise CharacterizeError(f"{label}: {arc.output} at {settled:.3f} of VDD at "
                                    f"{end:.4g} s, not settled to {out_level}")
        names = (f"v({arc.related.lower()})", f"v({arc.output.lower()})")
        delay = waveform.delay(t, v_in, v_out, vdd, in_edge, out_edge, thresholds, after=start,
                               names=names)
        slew = waveform.slew(t, v_out, vdd, out_edge, thresholds, after=start, name=names[1])
        charge = integral(t, pin, start, end)
        energy = vdd * integral(t, supply, start, end)
        energy -= leakage[cell.when({**state, arc.related: in_level})] * (end - start)
        if out_edge == "rise":
            energy -= point.load * vdd * vdd
        results[out_edge] = {"delay": delay, "slew": slew, "energy": energy}
        results[f"pin_{in_edge}"] = abs(charge) / vdd
    return results


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

@dataclass
class ArcModel:
    related: str
    output: str
    sense: str
    tables: dict
    states: tuple
    worst_state: dict


@dataclass
class CellModel:
    cell: object
    arcs: list
    rise_capacitance: dict
    fall_capacitance: dict
    capacitance_spread: dict
    leakage: dict


@dataclass
class Library:
    name: str
    corner: Corner
    thresholds: object
    grid: Grid
    cells: list
    command: str = ""
    sessions: list = field(default_factory=list)


def worst_of(per_state, kind):
    """Pointwise slowest state: index array and the picked tables.

    per_state[k][table] is an array over the grid. The state with the largest
    delay of an edge gives that edge's delay, slew and energy."""
    edge = "rise" if kind == "cell_rise" else "fall"
    delays = np.stack([tables[f"cell_{edge}"] for tables in per_state])
    pick = np.argmax(delays, axis=0)
    picked = {}
    for table in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
        stack = np.stack([tables[table] for tables in per_state])
        picked[table] = np.take_along_axis(stack, pick[None], axis=0)[0]
    return pick, picked


def characterize(cell_names, corner_name="tt_025C_1v80", grid=DEFAULT_GRID, folder="build/runs",
                 workers=None, runs_per_session=64, name=None, command=""):
    corner = Corner.from_name(corner_name)
    paths = kit.kit_paths(corner_name)
    thresholds = read_thresholds(paths["liberty"])
    folder = Path(folder) / corner_name

    # plan every run
    plans = []
    for cell_name in cell_names:
        cell = kit.kit_cell(cell_name, corner_name)
        deck = cell_deck(cell, corner, paths)
        points = [p for index in range(len(cell.arcs))
                  for p in arc_runs(cell, index, corner, thresholds, grid)]
        leaks = leakage_runs(cell, corner)
        plans.append((cell, deck, points, leaks))

    jobs = []
    for cell, deck, points, leaks in plans:
        runs = [run for _, run in leaks] + [p.run for p in points]
        for k, chunk in enumerate(ngspice.chunks(runs, runs_per_session)):
            jobs.append((deck, chunk, folder / f"{cell.name}.{k:03d}"))
    sessions = ngspice.run_all(jobs, workers)

    models = []
    for (cell, deck, points, leaks), plots in zip(plans, plots_by_cell(plans, jobs, sessions)):
        models.append(cell_model(cell, corner, thresholds, grid, points, leaks, plots))
    return Library(name or f"alto_loop_{corner_name}", corner, thresholds, grid, models, command,
                   sessions)


def plots_by_cell(plans, jobs, sessions):
    by_deck = {}
    for (deck, _, _), session in zip(jobs, sessions):
        by_deck.setdefault(deck.name, []).append(session)
    return [ngspice.accepted_plots(by_deck[cell.name]) for cell, _, _, _ in plans]


def cell_model(cell, corner, thresholds, grid, points, leaks, plots):
    leakage = {}
    for state, run in leaks:
        current = -float(plots[run.name]["i(vdd)"][0])
        leakage[cell.when(state)] = current * corner.vdd

    shape = (len(grid.slews), len(grid.loads))
    arcs, pins_rise, pins_fall = [], {}, {}
    for index, arc in enumerate(cell.arcs):
        per_state = [{key: np.zeros(shape) for key in
                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                       "rise_power", "fall_power")} for _ in arc.states]
        for point in (p for p in points if p.arc == index):
            i = grid.slews.index(point.slew)
            j = grid.loads.index(point.load)
            measured = measure_arc(point, plots[point.run.name], cell, corner, thresholds, leakage)
            tables = per_state[point.state]
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"][i, j] = measured[edge]["delay"]
                tables[f"{edge}_transition"][i, j] = measured[edge]["slew"]
                tables[f"{edge}_power"][i, j] = measured[edge]["energy"]
            pins_rise.setdefault(arc.related, []).append(measured["pin_rise"])
            pins_fall.setdefault(arc.related, []).append(measured["pin_fall"])
        tables, worst = {}, {}
        for kind in ("cell_rise", "cell_fall"):
            pick, picked = worst_of(per_state, kind)
            tables.update(picked)
            worst[kind] = pick
        arcs.append(ArcModel(arc.related, arc.output, arc.sense, tables, arc.states, worst))

    rise = {pin: float(np.median(values)) for pin, values in pins_rise.items()}
    fall = {pin: float(np.median(values)) for pin, values in pins_fall.items()}
    spread = {pin: (float(np.min(pins_rise[pin] + pins_fall[pin])),
                    float(np.max(pins_rise[pin] + pins_fall[pin]))) for pin in pins_rise}
    return CellModel(cell, arcs, rise, fall, spread, leakage)
