# ----------------------------------------------------------------------------
# characterize.py: NLDM tables, capacitance, leakage and energy
# ----------------------------------------------------------------------------

import itertools
import re
import string
import tomllib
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
    """A kit corner, or a biased corner of the project's own cells.

    A biased corner carries its params as (name, value) pairs and the kit
    corner whose models and thresholds it takes."""
    name: str
    process: str
    temp: float
    vdd: float
    params: tuple = ()
    base: str = None

    @classmethod
    def from_name(cls, name):
        match = CORNER_NAME.match(name)
        if not match:
            raise CharacterizeError(f"corner {name!r} is not of the form tt_025C_1v80")
        process, negative, degrees, volts, hundredths = match.groups()
        temp = -float(degrees) if negative else float(degrees)
        return cls(name, process, temp, float(volts) + float(hundredths) / 100)

    @property
    def kit_corner(self):
        return self.base or self.name

    def param(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise CharacterizeError(f"corner {self.name} has no param {name!r}")


def biased_corners(limits_path):
    """The corners of a limits file that carry params, in the file's order.

    Each must name a kit corner by its prefix (tt_025C_1v80_pg is tt_025C_1v80
    with params), whose process, temperature and supply it must repeat."""
    path = Path(limits_path)
    if not path.is_file():
        raise CharacterizeError(f"{path}: no limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterizeError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        name = entry.get("name", "")
        params = entry.get("params")
        if not params:
            continue
        match = re.match(r"^((?:tt|ss|ff|sf|fs)_n?\d+C_\dv\d\d)_(\w+)$", name)
        if not match:
            raise CharacterizeError(f"{path}: corner {name!r} does not start with a kit corner")
        base = Corner.from_name(match.group(1))
        stated = (entry.get("process"), entry.get("temp"), entry.get("vdd"))
        if stated != (base.process, base.temp, base.vdd):
            raise CharacterizeError(f"{path}: corner {name} states process, temp and vdd "
                                    f"{stated}, not {base.name}'s")
        values = []
        for key, value in params.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise CharacterizeError(f"{path}: corner {name} param {key} = {value!r} is "
                                        f"not a number")
            values.append((key, float(value)))
        corners.append(Corner(name, base.process, base.temp, base.vdd, tuple(values), base.name))
    if not corners:
        raise CharacterizeError(f"{path}: no corner with params")
    return corners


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

# run timing; a cell's own settle adds to the fixed part. At 40e3 s/F the
# output of a21oi_1 and mux2i_1 was still 2% short of the rail at 180 fF.
FIRST_EDGE       = 50e-12
SETTLE_FIXED     = 200e-12
SETTLE_PER_FARAD = 80e3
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


def bias_source(port):
    return f"vbias_{port.lower()}"


def cell_deck(cell, corner, paths):
    template = string.Template(resources.files("altoloop").joinpath("decks/cell.sp").read_text())
    if len(cell.outputs) != 1:
        raise CharacterizeError(f"{cell.name}: {len(cell.outputs)} outputs, the deck takes one")
    sources = [f"{source(pin)} {pin.lower()} 0 pwl(0 0)" for pin in cell.inputs]
    sources += [f"{bias_source(port)} {port.lower()} 0 {corner.param(param):.10g}"
                for port, param in cell.bias]
    text = template.substitute(
        cell=cell.name, corner=corner.name, models=paths["models"], process=corner.process,
        netlist=cell.netlist or paths["spice"], temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        sources="\n".join(sources), nodes=" ".join(node(port) for port in cell.ports),
        output=cell.outputs[0].lower())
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


def edge_plan(slew, load, thresholds, settle_extra=0.0):
    rise_ramp = slew / (thresholds.slew_derate * thresholds.slew_span("rise"))
    fall_ramp = slew / (thresholds.slew_derate * thresholds.slew_span("fall"))
    settle = SETTLE_FIXED + settle_extra + SETTLE_PER_FARAD * load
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


def supply_vectors(cell):
    return ("i(vdd)",) + tuple(f"i({bias_source(port)})" for port, _ in cell.bias)


def leakage_runs(cell, corner):
    runs = []
    for state in cell.states():
        values = {f"@{source(pin)}[pwl]": level_pwl(level * corner.vdd) for pin, level in state.items()}
        bits = "".join(str(v) for v in state.values())
        runs.append((state, ngspice.Run(f"{cell.short}_leak_{bits}", "op", supply_vectors(cell),
                                        values)))
    return runs


def supply_power(plot, cell, corner, index=0):
    """Power drawn from VPWR and from each bias source, by source name."""
    power = {"vdd": -float(plot["i(vdd)"][index]) * corner.vdd}
    for port, param in cell.bias:
        current = -float(plot[f"i({bias_source(port)})"][index])
        power[bias_source(port)] = current * corner.param(param)
    return power


def unswitched_pins(cell):
    related = {arc.related for arc in cell.arcs}
    return [pin for pin in cell.inputs if pin not in related]


@dataclass(frozen=True)
class PinPoint:
    """A capacitance run of an input that no arc relates, its output held."""
    pin: str
    state: dict
    slew: float
    plan: EdgePlan
    run: ngspice.Run


def pin_points(cell, corner, thresholds, grid):
    """Both edges of every unswitched input, at each grid slew, the smallest load and
    every side state in which both of its levels are legal."""
    points = []
    for pin in unswitched_pins(cell):
        sides = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(sides)):
            state = dict(zip(sides, bits))
            if not (cell.is_legal({**state, pin: 0}) and cell.is_legal({**state, pin: 1})):
                continue
            for slew in grid.slews:
                plan = edge_plan(slew, grid.loads[0], thresholds, cell.settle)
                values = {f"@{source(side)}[pwl]": level_pwl(level * corner.vdd)
                          for side, level in state.items()}
                values[f"@{source(pin)}[pwl]"] = arc_pwl(plan, corner.vdd)
                values["@cload[capacitance]"] = grid.loads[0]
                tag = f"{cell.short}_pin_{pin.lower()}_{kit.when_string(state)}_{len(points)}"
                run = ngspice.Run(re.sub(r"[^A-Za-z0-9_]", "_", tag),
                                  ngspice.tran_line(plan.max_step, plan.stop, plan.max_step),
                                  ("time", f"v({pin.lower()})", f"i({source(pin)})"), values,
                                  plan.stop)
                points.append(PinPoint(pin, state, slew, plan, run))
    return points


def measure_pin(point, plot, vdd):
    t = plot.time
    current = -plot[f"i({source(point.pin)})"]
    plan = point.plan
    rise = abs(integral(t, current, plan.first, plan.second)) / vdd
    fall = abs(integral(t, current, plan.second, plan.stop)) / vdd
    return rise, fall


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


def measure_arc(point, plot, cell, corner, thresholds, leakage, bias_leakage=None):
    """Delays, slews, pin charge and internal energy of both edges of one run.

    Energy is drawn from VPWR and the bias sources alike, less the leakage of
    every source; the bias sources' own part is kept as bias_energy too."""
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
        when = cell.when({**state, arc.related: in_level})
        bias_energy = 0.0
        for port, param in cell.bias:
            bias_energy += corner.param(param) * integral(
                t, -plot[f"i({bias_source(port)})"], start, end)
            bias_energy -= bias_leakage[when][bias_source(port)] * (end - start)
        energy += bias_energy
        energy -= (leakage[when] - sum((bias_leakage or {}).get(when, {}).values())) * (end - start)
        # The load's own charge comes from the supply on an output rise. The
        # swing is taken as simulated, because a large load is still a few
        # tenths of a mV short of the rail at the end of its window.
        if out_edge == "rise":
            swing = np.interp(end, t, v_out) - np.interp(start, t, v_out)
            energy -= point.load * vdd * swing
        results[out_edge] = {"delay": delay, "slew": slew, "energy": energy,
                             "bias_energy": bias_energy}
        results[f"pin_{in_edge}"] = abs(charge) / vdd
    return results


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

@dataclass
class ArcModel:
    """An arc's default tables at the slowest side state, and (when, tables)
    for each side state where the arc has several."""
    related: str
    output: str
    sense: str
    tables: dict
    states: tuple
    whens: tuple = ()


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
    bias_leakage: dict = field(default_factory=dict)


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
BIAS_TABLES = ("rise_bias_power", "fall_bias_power")

# The between-point bound is the sign-off's own arc bound, so that a table
# that holds here also holds at the sign-off's point between grid points.
BETWEEN_PCT = 5.0
BETWEEN_PS = 2.0
REFINE_ROUNDS = 3

# An interval is split already at 0.8 of the bound, because signoff's own runs
# of a between point came out up to 0.04 of the bound from the characteriser's.
REFINE_SHARE = 0.8


def worst_state(per_state):
    """Tables of the pointwise slowest side state of each output edge.

    per_state[k][table] is one value or an array over the grid. The state
    with the largest delay of an edge gives that edge's delay, slew and
    energy."""
    picked = {}
    for edge in ("rise", "fall"):
        delays = np.stack([np.asarray(tables[f"cell_{edge}"], float) for tables in per_state])
        pick = np.argmax(delays, axis=0)
        for table in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power",
                      f"{edge}_bias_power"):
            if table not in per_state[0]:
                continue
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
    bias_leakage: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    between: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    splits: list = field(default_factory=list)
    counter: int = 0
    refinements: int = 0


def arithmetic_midpoints(axis):
    return tuple((a + b) / 2 for a, b in zip(axis[:-1], axis[1:]))


def wanted_points(grid):
    on_grid = {(s, l) for s in grid.slews for l in grid.loads}
    middle = {(s, l) for s in arithmetic_midpoints(grid.slews)
              for l in arithmetic_midpoints(grid.loads)}
    return sorted(on_grid | middle)


def progress(message):
    print(f"characterize: {message}", flush=True)


def characterize(cell_names, corner_name="tt_025C_1v80", grid=DEFAULT_GRID, folder="build/runs",
                 workers=None, runs_per_session=64, name=None, command="", rounds=REFINE_ROUNDS,
                 corner=None, report=None):
    """Tables of kit cells by name, or of Cell objects, at a kit corner or a biased one.

    report, when given, takes one line a round (runs, cells, misses)."""
    corner = corner or Corner.from_name(corner_name)
    paths = kit.kit_paths(corner.kit_corner)
    thresholds = read_thresholds(paths["liberty"])
    folder = Path(folder) / corner.name
    works = []
    for entry in cell_names:
        cell = kit.kit_cell(entry, corner.kit_corner) if isinstance(entry, str) else entry
        works.append(CellWork(cell, cell_deck(cell, corner, paths), grid))

    sessions = []
    for round_index in range(rounds + 1):
        jobs, pending = [], []
        for work in works:
            runs = []
            if round_index == 0:
                leaks = leakage_runs(work.cell, corner)
                pins = pin_points(work.cell, corner, thresholds, work.grid)
                runs += [run for _, run in leaks] + [point.run for point in pins]
                pending.append(("leak", work, leaks))
                pending.append(("pins", work, pins))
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
        count = sum(len(chunk) for _, chunk, _ in jobs)
        if report:
            report(f"{corner.name} round {round_index}: {count} runs in {len(jobs)} sessions "
                   f"for {', '.join(work.cell.short for work in works)}")
        done = ngspice.run_all(jobs, workers)
        sessions += done
        plots = ngspice.accepted_plots(done)

        for kind, work, items in pending:
            if kind == "leak":
                for state, run in items:
                    power = supply_power(plots[run.name], work.cell, corner)
                    when = work.cell.when(state)
                    work.leakage[when] = sum(power.values())
                    power.pop("vdd")
                    work.bias_leakage[when] = power
            elif kind == "pins":
                for point in items:
                    edges = measure_pin(point, plots[point.run.name], corner.vdd)
                    work.pins.setdefault(point.pin, []).append(edges)
        for kind, work, items in pending:
            if kind == "arcs":
                for point in items:
                    work.measured[(point.arc, point.state, point.slew, point.load)] = measure_arc(
                        point, plots[point.run.name], work.cell, corner, thresholds, work.leakage,
                        work.bias_leakage)

        for work in works:
            check_between(work)
            if work.splits and round_index < rounds:
                slews = set(work.grid.slews) | {s for s, _, _ in work.splits}
                loads = set(work.grid.loads) | {l for _, l, _ in work.splits}
                work.grid = Grid(tuple(sorted(slews)), tuple(sorted(loads)))
                work.refinements += 1
        if report:
            missing = [f"{work.cell.short} ({len(work.splits)})" for work in works if work.splits]
            report(f"{corner.name} round {round_index}: done, intervals beyond {REFINE_SHARE:g} of "
                   f"the between-point bound in "
                   f"{', '.join(missing) if missing else 'no cell'}")
        if not any(work.splits for work in works):
            break

    models, left_out = [], []
    for work in works:
        model = cell_model(work)
        (left_out if work.misses else models).append(model)
    return Library(name or f"alto_loop_{corner.name}", corner, thresholds, models, left_out,
                   command, sessions)


def arc_point(cell, index, state_index, slew, load, corner, thresholds, tag):
    arc = cell.arcs[index]
    plan = edge_plan(slew, load, thresholds, cell.settle)
    values = {f"@{source(pin)}[pwl]": level_pwl(level * corner.vdd)
              for pin, level in arc.states[state_index].items()}
    values[f"@{source(arc.related)}[pwl]"] = arc_pwl(plan, corner.vdd)
    values["@cload[capacitance]"] = load
    vectors = ("time", f"v({arc.related.lower()})", f"v({arc.output.lower()})", "i(vdd)",
               f"i({source(arc.related)})") + supply_vectors(cell)[1:]
    run = ngspice.Run(tag, ngspice.tran_line(plan.max_step, plan.stop, plan.max_step),
                      vectors, values, plan.stop)
    return ArcPoint(cell.name, index, state_index, slew, load, plan, run)


def state_point_tables(work, index, state, slew, load):
    measured = work.measured[(index, state, slew, load)]
    tables = {}
    for edge in ("rise", "fall"):
        tables[f"cell_{edge}"] = measured[edge]["delay"]
        tables[f"{edge}_transition"] = measured[edge]["slew"]
        tables[f"{edge}_power"] = measured[edge]["energy"]
        tables[f"{edge}_bias_power"] = measured[edge]["bias_energy"]
    return tables


def point_tables(work, index, slew, load, state=None):
    """One grid point's values: the slowest side state's, or one state's."""
    if state is not None:
        return state_point_tables(work, index, state, slew, load)
    arc = work.cell.arcs[index]
    return worst_state([state_point_tables(work, index, k, slew, load)
                        for k in range(len(arc.states))])


def grid_tables(work, index, state=None):
    grid = work.grid
    tables = {kind: np.zeros((len(grid.slews), len(grid.loads))) for kind in TABLES + BIAS_TABLES}
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            for kind, value in point_tables(work, index, slew, load, state).items():
                tables[kind][i, j] = value
    return tables


def views(arc):
    """The default group, then one group a side state where there are several."""
    if len(arc.states) == 1:
        return [(None, None)]
    return [(None, None)] + [(k, kit.when_string(state)) for k, state in enumerate(arc.states)]


def check_between(work):
    """Worst error of each table at the middle of every grid interval, for the default
    group and each state's group."""
    grid = work.grid
    work.misses, work.splits, work.between = [], [], {}
    mid_slews = arithmetic_midpoints(grid.slews)
    mid_loads = arithmetic_midpoints(grid.loads)
    for index, arc in enumerate(work.cell.arcs):
        for state, when in views(arc):
            tables = grid_tables(work, index, state)
            label = f"{arc.related}-{arc.output}" + (f" when {when}" if when else "")
            for kind in TABLES:
                table = Table(grid.slews, grid.loads, values=tables[kind],
                              variables=("input_net_transition", "total_output_net_capacitance"))
                worst = None
                for slew in mid_slews:
                    for load in mid_loads:
                        value = point_tables(work, index, slew, load, state)[kind]
                        predicted = table.at(slew, load)
                        score = between_error(value, predicted, kind)
                        if kind in GATED and score > REFINE_SHARE:
                            work.splits.append((slew, load, f"{label} {kind}"))
                        if kind in GATED and score > 1.0:
                            work.misses.append((slew, load, f"{label} {kind}"))
                        if worst is None or score > worst[0]:
                            worst = (score, slew, load, value, predicted)
                work.between[(arc.related, arc.output, arc.sense, when, kind)] = worst


def cell_model(work):
    cell, grid = work.cell, work.grid
    arcs, rise, fall = [], {}, {}
    for index, arc in enumerate(cell.arcs):
        whens = tuple((when, grid_tables(work, index, state))
                      for state, when in views(arc) if when is not None)
        arcs.append(ArcModel(arc.related, arc.output, arc.sense, grid_tables(work, index),
                             arc.states, whens))
        for state in range(len(arc.states)):
            for slew in grid.slews:
                for load in grid.loads:
                    measured = work.measured[(index, state, slew, load)]
                    rise.setdefault(arc.related, []).append(measured["pin_rise"])
                    fall.setdefault(arc.related, []).append(measured["pin_fall"])
    for pin, edges in work.pins.items():
        rise[pin] = [edge[0] for edge in edges]
        fall[pin] = [edge[1] for edge in edges]
    spread = {pin: (float(min(rise[pin] + fall[pin])), float(max(rise[pin] + fall[pin])))
              for pin in rise}
    return CellModel(cell, grid, arcs,
                     {pin: float(np.median(values)) for pin, values in rise.items()},
                     {pin: float(np.median(values)) for pin, values in fall.items()},
                     spread, dict(work.leakage), dict(work.between), work.refinements,
                     dict(work.bias_leakage))
