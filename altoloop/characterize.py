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
from altoloop.table import Table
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


# Input slews 10 ps to 1.5 ns and loads 0.5 fF to 180 fF, the range over which
# sky130_fd_sc_hd inputs and x1 outputs are used.
DEFAULT_GRID = Grid(geometric(10e-12, 1.5e-9, 8), geometric(0.5e-15, 180e-15, 8))

# run timing
FIRST_EDGE       = 50e-12
SETTLE_FIXED     = 200e-12
SETTLE_PER_FARAD = 40e3
OUTPUT_PER_FARAD = 8e3
POINTS_PER_EDGE  = 50
SETTLED_SHARE    = 0.02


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


def leakage_runs(cell, corner):
    runs = []
    for state in cell.states():
        values = {f"@{source(pin)}[pwl]": level_pwl(level * corner.vdd) for pin, level in state.items()}
        bits = "".join(str(v) for v in state.values())
        runs.append((state, ngspice.Run(f"{cell.short}_leak_{bits}", "op", ("i(vdd)",), values)))
    return runs


# ----------------------------------------------------------------------------
# Measurement of one run
# ----------------------------------------------------------------------------

def integral(t, y, start, end):
    # The last point may sit a rounding step short of the stop time.
    reach = t[-1] + ngspice.STOP_TOLERANCE * abs(t[-1])
    if not (t[0] <= start <= end <= reach):
        raise CharacterizeError(f"integral from {start:.6g} to {end:.6g} s leaves the run's "
                                f"{t[0]:.6g} to {t[-1]:.6g} s")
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
        # The load's own charge comes from the supply on an output rise. The
        # swing is taken as simulated, because a large load is still a few
        # tenths of a mV short of the rail at the end of its window.
        if out_edge == "rise":
            swing = np.interp(end, t, v_out) - np.interp(start, t, v_out)
            energy -= point.load * vdd * swing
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


@dataclass
class CellModel:
    cell: object
    grid: Grid
    arcs: list
    rise_capacitance: dict
    fall_capacitance: dict
    capacitance_spread: dict
    leakage: dict
    between: dict
    refinements: int


@dataclass
class Library:
    name: str
    corner: Corner
    thresholds: object
    cells: list
    left_out: list
    command: str = ""
    sessions: list = field(default_factory=list)


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
GATED = TABLES[:4]

# The between-point bound is the sign-off's own arc bound, so that a table
# that holds here also holds at the sign-off's point between grid points.
BETWEEN_PCT = 5.0
BETWEEN_PS = 2.0
REFINE_ROUNDS = 3


def worst_state(per_state):
    """Tables of the pointwise slowest side state of each output edge.

    per_state[k][table] is one value or an array over the grid. The state
    with the largest delay of an edge gives that edge's delay, slew and
    energy."""
    picked = {}
    for edge in ("rise", "fall"):
        delays = np.stack([np.asarray(tables[f"cell_{edge}"], float) for tables in per_state])
        pick = np.argmax(delays, axis=0)
        for table in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
            stack = np.stack([np.asarray(tables[table], float) for tables in per_state])
            picked[table] = np.take_along_axis(stack, pick[None], axis=0)[0]
    return picked


def between_error(value, predicted, kind):
    """Error of an interpolated value as a share of the bound (1.0 is at it).

    Energy tables have no absolute floor, so theirs is the share of 5%."""
    error = abs(predicted - value)
    scale = BETWEEN_PCT / 100 * abs(value)
    relative = error / scale if scale > 0 else float("inf")
    if kind not in GATED:
        return relative
    return min(relative, error / (BETWEEN_PS * 1e-12))


# ----------------------------------------------------------------------------
# Characterisation with grid refinement
# ----------------------------------------------------------------------------

@dataclass
class CellWork:
    cell: object
    deck: object
    grid: Grid
    measured: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    between: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    counter: int = 0
    refinements: int = 0


def arithmetic_midpoints(axis):
    return tuple((a + b) / 2 for a, b in zip(axis[:-1], axis[1:]))


def wanted_points(grid):
    on_grid = {(s, l) for s in grid.slews for l in grid.loads}
    middle = {(s, l) for s in arithmetic_midpoints(grid.slews)
              for l in arithmetic_midpoints(grid.loads)}
    return sorted(on_grid | middle)


def characterize(cell_names, corner_name="tt_025C_1v80", grid=DEFAULT_GRID, folder="build/runs",
                 workers=None, runs_per_session=64, name=None, command="", rounds=REFINE_ROUNDS):
    corner = Corner.from_name(corner_name)
    paths = kit.kit_paths(corner_name)
    thresholds = read_thresholds(paths["liberty"])
    folder = Path(folder) / corner_name
    works = []
    for cell_name in cell_names:
        cell = kit.kit_cell(cell_name, corner_name)
        works.append(CellWork(cell, cell_deck(cell, corner, paths), grid))

    sessions = []
    for round_index in range(rounds + 1):
        jobs, pending = [], []
        for work in works:
            runs = []
            if round_index == 0:
                leaks = leakage_runs(work.cell, corner)
                runs += [run for _, run in leaks]
                pending.append(("leak", work, leaks))
            points = []
            for slew, load in wanted_points(work.grid):
                for index, arc in enumerate(work.cell.arcs):
                    for state in range(len(arc.states)):
                        if (index, state, slew, load) in work.measured:
                            continue
                        work.counter += 1
                        points.append(arc_point(work.cell, index, state, slew, load, corner,
                                                thresholds, f"{work.cell.short}_p{work.counter}"))
            runs += [p.run for p in points]
            pending.append(("arcs", work, points))
            for k, chunk in enumerate(ngspice.chunks(runs, runs_per_session)):
                jobs.append((work.deck, chunk, folder / f"{work.cell.name}.r{round_index}.{k:03d}"))
        if not jobs:
            break
        done = ngspice.run_all(jobs, workers)
        sessions += done
        plots = ngspice.accepted_plots(done)

        for kind, work, items in pending:
            if kind == "leak":
                for state, run in items:
                    current = -float(plots[run.name]["i(vdd)"][0])
                    work.leakage[work.cell.when(state)] = current * corner.vdd
        for kind, work, items in pending:
            if kind == "arcs":
                for point in items:
                    work.measured[(point.arc, point.state, point.slew, point.load)] = measure_arc(
                        point, plots[point.run.name], work.cell, corner, thresholds, work.leakage)

        for work in works:
            check_between(work)
            if work.misses and round_index < rounds:
                slews = set(work.grid.slews) | {s for s, _, _ in work.misses}
                loads = set(work.grid.loads) | {l for _, l, _ in work.misses}
                work.grid = Grid(tuple(sorted(slews)), tuple(sorted(loads)))
                work.refinements += 1
        if not any(work.misses for work in works):
            break

    models, left_out = [], []
    for work in works:
        model = cell_model(work)
        (left_out if work.misses else models).append(model)
    return Library(name or f"alto_loop_{corner_name}", corner, thresholds, models, left_out,
                   command, sessions)


def arc_point(cell, index, state_index, slew, load, corner, thresholds, tag):
    arc = cell.arcs[index]
    plan = edge_plan(slew, load, thresholds)
    values = {f"@{source(pin)}[pwl]": level_pwl(level * corner.vdd)
              for pin, level in arc.states[state_index].items()}
    values[f"@{source(arc.related)}[pwl]"] = arc_pwl(plan, corner.vdd)
    values["@cload[capacitance]"] = load
    vectors = ("time", f"v({arc.related.lower()})", f"v({arc.output.lower()})",
               "i(vdd)", f"i({source(arc.related)})")
    run = ngspice.Run(tag, ngspice.tran_line(plan.max_step, plan.stop, plan.max_step),
                      vectors, values, plan.stop)
    return ArcPoint(cell.name, index, state_index, slew, load, plan, run)


def point_tables(work, index, slew, load):
    arc = work.cell.arcs[index]
    per_state = []
    for state in range(len(arc.states)):
        measured = work.measured[(index, state, slew, load)]
        tables = {}
        for edge in ("rise", "fall"):
            tables[f"cell_{edge}"] = measured[edge]["delay"]
            tables[f"{edge}_transition"] = measured[edge]["slew"]
            tables[f"{edge}_power"] = measured[edge]["energy"]
        per_state.append(tables)
    return worst_state(per_state)


def grid_tables(work, index):
    grid = work.grid
    tables = {kind: np.zeros((len(grid.slews), len(grid.loads))) for kind in TABLES}
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            for kind, value in point_tables(work, index, slew, load).items():
                tables[kind][i, j] = value
    return tables


def check_between(work):
    """Worst error of each table at the middle of every grid interval."""
    grid = work.grid
    work.misses, work.between = [], {}
    mid_slews = arithmetic_midpoints(grid.slews)
    mid_loads = arithmetic_midpoints(grid.loads)
    for index, arc in enumerate(work.cell.arcs):
        tables = grid_tables(work, index)
        for kind in TABLES:
            table = Table(grid.slews, grid.loads, values=tables[kind],
                          variables=("input_net_transition", "total_output_net_capacitance"))
            worst = None
            for slew in mid_slews:
                for load in mid_loads:
                    value = point_tables(work, index, slew, load)[kind]
                    predicted = table.at(slew, load)
                    score = between_error(value, predicted, kind)
                    if kind in GATED and score > 1.0:
                        work.misses.append((slew, load, f"{arc.related}-{arc.output} {kind}"))
                    if worst is None or score > worst[0]:
                        worst = (score, slew, load, value, predicted)
            work.between[(arc.related, arc.output, arc.sense, kind)] = worst


def cell_model(work):
    cell, grid = work.cell, work.grid
    arcs, rise, fall = [], {}, {}
    for index, arc in enumerate(cell.arcs):
        arcs.append(ArcModel(arc.related, arc.output, arc.sense, grid_tables(work, index), arc.states))
        for state in range(len(arc.states)):
            for slew in grid.slews:
                for load in grid.loads:
                    measured = work.measured[(index, state, slew, load)]
                    rise.setdefault(arc.related, []).append(measured["pin_rise"])
                    fall.setdefault(arc.related, []).append(measured["pin_fall"])
    spread = {pin: (float(min(rise[pin] + fall[pin])), float(max(rise[pin] + fall[pin])))
              for pin in rise}
    return CellModel(cell, grid, arcs,
                     {pin: float(np.median(values)) for pin, values in rise.items()},
                     {pin: float(np.median(values)) for pin, values in fall.items()},
                     spread, dict(work.leakage), dict(work.between), work.refinements)
