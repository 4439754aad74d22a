# ----------------------------------------------------------------------------
# loops.py: ring-oscillator decks, rows, periods and calibration
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import string
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from altoloop import cells as kit
from altoloop import ngspice, trinv, waveform


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Loop kinds
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopKind:
    name: str
    cell: str
    loop_pin: str
    ties: dict = field(default_factory=dict)


def _kind(short, loop_pin, **ties):
    return LoopKind(short, f"sky130_fd_sc_hd__{short}", loop_pin, ties)


# side inputs tied so that the cell inverts from the loop pin
KINDS = {
    "inv_1":    _kind("inv_1",    "A"),
    "nor2_2":   _kind("nor2_2",   "A",  B=0),
    "a21oi_1":  _kind("a21oi_1",  "A1", A2=1, B1=0),
    "mux2i_1":  _kind("mux2i_1",  "A0", A1=1, S=0),
    "clkinv_4": _kind("clkinv_4", "A"),
}
ENABLE_CELL = "sky130_fd_sc_hd__nand2_1"
CELL_STAGES = 5


def kind(name):
    if name not in KINDS:
        raise LoopError(f"no loop kind {name!r}; loops are {', '.join(KINDS)}")
    return KINDS[name]


# ----------------------------------------------------------------------------
# Simulation settings
# ----------------------------------------------------------------------------

SETTLE         = 3      # periods skipped after EN rises
MEASURED       = 4      # periods averaged
TRAN_PERIODS   = 11     # transient length in nominal periods of the row
CAL_PERIODS    = 16     # transient of a calibration run, in anchor periods
STEPS_A_PERIOD = 200    # maximum time step is the anchor period over this
RELTOL         = 1e-5
ENABLE_AT      = 50e-12
ENABLE_RAMP    = 10e-12

# The anchor's first run knows no period yet.
PROBE_STOP     = 60e-9
PROBE_STEP     = 10e-12

# calibration of the bias levels
BRACKET        = (0.72, 0.92)
BISECTIONS     = 12

RATE_SPAN      = 0.05   # Z's rate is taken over the trip level plus and minus this (V)
G_TOLERANCE    = 1e-3   # G against VP at Z's trip crossing (V)
CHECK_RELATIVE = 1e-4   # fresh period against the row table
SHIFT_LIMIT    = 0.2    # largest threshold shift a run accepts (V)

# cross-checks against second simulations
READBACK_TOLERANCE = 1e-9   # delvto read back against model plus shift (V)
CURRENT_TOLERANCE  = 0.10   # drain-current change against -gm times the shift
CLOSURE_TOLERANCE  = 0.01   # summed stage delays of the opened ring against the period

VECTORS = ("time", "v(n1)", "v(n6)", "v(b)", "v(xstage.z)", "v(xstage.g)")


# ----------------------------------------------------------------------------
# Devices of a loop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopDevice:
    """One transistor of a loop, by its instance path (xstage.xpg1)."""
    path: str
    owner: str
    transistor: kit.Transistor
    role: str

    @property
    def target(self):
        return f"@m.{self.path}.m{self.transistor.model}[delvto]".lower()


def loop_devices(loop, paths=None, stage_path=None):
    paths = paths or kit.kit_paths()
    text = Path(paths["spice"]).read_text()
    devices = []

    def add(instance, cell, transistors, roles=None):
        for transistor in transistors:
            role = roles(transistor.name) if roles else "outside"
            devices.append(LoopDevice(f"{instance}.{transistor.name}".lower(), cell, transistor, role))

    add("xenable", ENABLE_CELL, kit.subckt_transistors(text, ENABLE_CELL, source=str(paths["spice"])))
    cell_devices = kit.subckt_transistors(text, loop.cell, source=str(paths["spice"]))
    for index in range(1, CELL_STAGES + 1):
        add(f"xcell{index}", loop.cell, cell_devices)
    add("xstage", trinv.STAGE, trinv.transistors(path=stage_path), trinv.role)
    return tuple(devices)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def node(port, index, loop):
    if port in kit.SUPPLY_NODES:
        return kit.SUPPLY_NODES[port]
    if port == loop.loop_pin:
        return f"n{index}"
    if port in loop.ties:
        return "vpwr" if loop.ties[port] else "0"
    return f"n{index + 1}"


def cell_lines(loop, paths):
    ports = kit.subckt_ports(paths["spice"], loop.cell)
    inputs = [port for port in ports if port not in kit.SUPPLY_PINS and port != "Y"]
    stray = sorted(({loop.loop_pin} | set(loop.ties)) - set(inputs))
    if stray:
        raise LoopError(f"loop {loop.name}: {loop.cell} has no input pin {', '.join(stray)}")
    missing = sorted(set(inputs) - {loop.loop_pin} - set(loop.ties))
    if missing or "Y" not in ports:
        raise LoopError(f"loop {loop.name}: {loop.cell} pins {', '.join(missing) or 'Y'} are not "
                        f"placed")
    return "\n".join(f"xcell{index} {' '.join(node(port, index, loop) for port in ports)} {loop.cell}"
                     for index in range(1, CELL_STAGES + 1))


def ring_text(template, loop, corner, paths, stage_path, reltol=RELTOL, **values):
    """A ring deck's text from its template, with the kit, stage and corner filled in."""
    text = resources.files("altoloop").joinpath(f"decks/{template}").read_text()
    return string.Template(text).substitute(
        loop=loop.name, corner=corner.name, models=paths["models"], process=corner.process,
        netlist=paths["spice"], stage=stage_path.resolve(), temp=f"{corner.temp:g}",
        reltol=f"{reltol:g}", vdd=f"{corner.vdd:g}", cells=cell_lines(loop, paths), **values)


def loop_deck(loop, corner, paths=None, stage_path=None, reltol=RELTOL):
    paths = paths or kit.kit_paths(corner.name)
    stage_path = Path(stage_path) if stage_path else trinv.netlist_path()
    text = ring_text("loop.sp", loop, corner, paths, stage_path, reltol=reltol,
                     enable=f"{ENABLE_AT:g}", enabled=f"{ENABLE_AT + ENABLE_RAMP:g}")
    devices = loop_devices(loop, paths, stage_path)
    alterables = {"@vc1[dc]": 0.0, "@vc2[dc]": 0.0, "@vvb[dc]": 0.0, "@vvp[dc]": 0.0}
    bases = {}
    for index, device in enumerate(devices):
        alterables[device.target] = 0.0
        bases[device.target] = f"alto_base_{index}"
    return ngspice.Deck(f"{loop.name}_{corner.name}", text, alterables, bases), devices


def shift_values(devices, shifts):
    """Alter values of per-device threshold shifts in volts, by instance path."""
    by_path = {device.path: device for device in devices}
    unknown = sorted(set(shifts) - set(by_path))
    if unknown:
        raise LoopError(f"no device {', '.join(unknown)} in the loop")
    values = {}
    for path, volts in shifts.items():
        volts = float(volts)
        if not abs(volts) <= SHIFT_LIMIT:
            raise LoopError(f"shift of {path} is {volts:g} V, beyond {SHIFT_LIMIT:g} V; "
                            f"shifts are in volts")
        values[by_path[path].target] = volts
    return values


def row_values(row, levels, corner):
    vb, vp = levels
    for name, value in (("VB", vb), ("VP", vp)):
        if not (0.0 <= value <= corner.vdd):
            raise LoopError(f"row {row.name}: {name} of {value:g} V is outside 0 to {corner.vdd:g} V")
    return {"@vc1[dc]": row.c1 * corner.vdd, "@vc2[dc]": row.c2 * corner.vdd,
            "@vvb[dc]": float(vb), "@vvp[dc]": float(vp)}


def loop_run(name, row, levels, corner, stop, max_step, devices=(), shifts=None,
             vectors=VECTORS):
    values = row_values(row, levels, corner)
    if shifts:
        values.update(shift_values(devices, shifts))
    return ngspice.Run(name, ngspice.tran_line(max_step, stop, max_step), vectors, values, stop)


# ----------------------------------------------------------------------------
# Measurement of one run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RowMeasure:
    period: float
    rate: float
    stage_rise: float
    stage_fall: float
    g_error: float          # largest |G - VP| at Z's trip crossings (V)
    g_offset: float = 0.0   # G - VP, signed, at the crossing of g_error (V)
    g_least: float = 0.0    # least G - VP while Z is within the trip level's span (V)
    g_greatest: float = 0.0

    @property
    def share(self):
        return (self.stage_rise + self.stage_fall) / self.period


def window_crossings(times, start, end, count, what, label):
    inside = times[(times >= start) & (times < end)]
    if inside.size != count:
        raise LoopError(f"{label}: {inside.size} {what} in the measured periods, {count} expected")
    return inside


def measure_row(plot, vdd, trip, vp, label):
    """Period, Z's discharge rate through the trip level, stage delays and G."""
    t = plot.time
    loop = plot["v(n1)"]
    stage_in, stage_out = plot["v(n6)"], plot["v(b)"]
    z, g = plot["v(xstage.z)"], plot["v(xstage.g)"]
    half = vdd / 2
    try:
        period = waveform.period(t, loop, half, SETTLE, MEASURED, f"{label} v(n1)")
    except waveform.WaveformError as error:
        raise LoopError(str(error)) from None

    rises = waveform.crossings(t, loop, half, "rise")
    start, end = rises[SETTLE], rises[SETTLE + MEASURED]

    # Z's rate through the trip level, from its crossings of the levels a
    # little above and below, because the slope of one sample pair moves with
    # where the time steps fall
    falls = window_crossings(waveform.crossings(t, z, trip, "fall"), start, end, MEASURED,
                             f"falls of v(xstage.z) through {trip:.4f} V", label)
    above = waveform.crossings(t, z, trip + RATE_SPAN, "fall")
    below = waveform.crossings(t, z, trip - RATE_SPAN, "fall")
    rates, spans = [], []
    for moment in falls:
        before, after = above[above <= moment], below[below >= moment]
        if before.size == 0 or after.size == 0:
            raise LoopError(f"{label}: v(xstage.z) does not fall through {trip:.4f} V "
                            f"plus and minus {RATE_SPAN:g} V at {moment:.6g} s")
        rates.append(2 * RATE_SPAN / (after[0] - before[-1]))
        spans.append(g_span(t, g - vp, before[-1], after[0]))
    at_trip = np.interp(falls, t, g) - vp
    worst = int(np.argmax(np.abs(at_trip)))

    delays = {}
    for in_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        inputs = window_crossings(waveform.crossings(t, stage_in, half, in_edge), start, end,
                                  MEASURED, f"{in_edge} crossings of v(n6)", label)
        outputs = waveform.crossings(t, stage_out, half, out_edge)
        found = []
        for moment in inputs:
            later = outputs[outputs > moment]
            if later.size == 0:
                raise LoopError(f"{label}: v(b) never {out_edge}s after v(n6) at {moment:.6g} s")
            found.append(later[0] - moment)
        delays[out_edge] = float(np.mean(found))
    return RowMeasure(period, float(np.mean(rates)), delays["rise"], delays["fall"],
                      float(abs(at_trip[worst])), float(at_trip[worst]),
                      min(low for low, _ in spans), max(high for _, high in spans))


def g_span(times, offset, start, end):
    """Least and greatest of a waveform from start to end, with both ends interpolated."""
    inside = offset[(times > start) & (times < end)]
    ends = np.interp([start, end], times, offset)
    values = np.concatenate([ends, inside])
    return float(np.min(values)), float(np.max(values))


# ----------------------------------------------------------------------------
# Trip point of the buffer
# ----------------------------------------------------------------------------

def trip_deck(corner, paths=None, stage_path=None):
    paths = paths or kit.kit_paths(corner.name)
    by_name = {t.name.upper(): t for t in trinv.transistors(path=stage_path)}
    n, p = (by_name[name] for name in trinv.BUFFER)
    template = string.Template(resources.files("altoloop").joinpath("decks/trip.sp").read_text())
    text = template.substitute(corner=corner.name, models=paths["models"], process=corner.process,
                               temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", nmodel=n.model,
                               wn=f"{n.w:g}", ln=f"{n.l:g}", pmodel=p.model, wp=f"{p.w:g}",
                               lp=f"{p.l:g}")
    return ngspice.Deck(f"trip_{corner.name}", text)


# ----------------------------------------------------------------------------
# Row table
# ----------------------------------------------------------------------------

TABLE_FOLDER = Path("cells") / "rows"
TABLE_KEYS = ("vb", "vp", "stop", "max_step", "period", "rate", "stage_rise", "stage_fall",
              "g_error")


def table_path(corner_name):
    return trinv.project_root() / TABLE_FOLDER / f"{corner_name}.json"


def read_table(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LoopError(f"{path}: no row table; run alto-loop loops --calibrate") from None
    except (OSError, json.JSONDecodeError) as error:
        raise LoopError(f"{path}: cannot read the row table ({error})") from None
    return check_table(data, path)


def check_table(data, source="row table"):
    """The row table as read, refused unless every loop holds every row in full."""
    if not isinstance(data, dict) or not isinstance(data.get("loops"), dict):
        raise LoopError(f"{source}: no loops in the row table")
    for name, entry in data["loops"].items():
        kind(name)
        rows = entry.get("rows") if isinstance(entry, dict) else None
        trip = entry.get("trip") if isinstance(entry, dict) else None
        if isinstance(trip, bool) or not isinstance(trip, (int, float)) \
                or not math.isfinite(trip) or trip <= 0:
            raise LoopError(f"{source}: loop {name}: trip is {trip!r}, not a positive number")
        if not isinstance(rows, dict) or set(rows) != set(trinv.ROW_NAMES):
            raise LoopError(f"{source}: loop {name} has no rows, or not exactly the rows "
                            f"{', '.join(trinv.ROW_NAMES)}")
        for row_name, values in rows.items():
            for key in TABLE_KEYS:
                value = values.get(key) if isinstance(values, dict) else None
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise LoopError(f"{source}: loop {name} row {row_name}: {key} is {value!r}, "
                                    f"not a number")
            if values["stop"] <= 0 or values["max_step"] <= 0 or values["period"] <= 0:
                raise LoopError(f"{source}: loop {name} row {row_name}: stop, max_step and "
                                f"period must be positive")
    return data


def stage_mismatch(data, stage_path=None):
    """Why a row table does not serve this stage netlist and run setting, or None."""
    stage_path = trinv.checked_netlist(stage_path)
    stage = data.get("stage")
    digest = stage.get("sha256") if isinstance(stage, dict) else None
    if not isinstance(digest, str):
        return "the row table names no stage netlist digest; calibrate again"
    own = trinv.netlist_digest(stage_path)
    if digest != own:
        return (f"the row table was calibrated for the stage netlist "
                f"{stage.get('path', '(unnamed)')} of SHA-256 {digest[:12]}, not for "
                f"{stage_path} of SHA-256 {own[:12]}; calibrate that netlist with --stage and "
                f"--rows")
    settings = (data.get("steps_a_period"), data.get("reltol"))
    if settings != (STEPS_A_PERIOD, RELTOL):
        return (f"the row table was calibrated at {settings[0]} steps a period and reltol "
                f"{settings[1]}, where runs now take {STEPS_A_PERIOD} and {RELTOL:g}; calibrate "
                f"again")
    return None


def stage_table(path, stage_path=None):
    """The row table at path, refused unless it was calibrated for this stage netlist."""
    data = read_table(path)
    reason = stage_mismatch(data, stage_path)
    if reason:
        raise LoopError(f"{path}: {reason}")
    return data


def stage_entry(stage_path=None):
    """The table's record of the stage netlist: its path as given and its digest."""
    stage_path = trinv.checked_netlist(stage_path)
    try:
        shown = stage_path.resolve().relative_to(trinv.project_root().resolve())
    except ValueError:
        shown = stage_path
    return {"path": str(shown), "sha256": trinv.netlist_digest(stage_path)}


def write_table(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")


# ----------------------------------------------------------------------------
# Batches
# ----------------------------------------------------------------------------

@dataclass
class Settings:
    folder: Path = Path("build/runs/loops")
    cache: object = None
    workers: object = None
    runs_per_session: int = 64
    tally: list = None      # a tally_line of every batch of run_states, when a list


def simulate(batches, settings, label):
    return ngspice.run_batch(batches, settings.folder, cache=settings.cache,
                             workers=settings.workers, runs_per_session=settings.runs_per_session,
                             label=label).plots


def trip_level(corner, settings, paths=None, stage_path=None):
    deck = trip_deck(corner, paths, stage_path)
    run = ngspice.Run(f"trip_{corner.name}", "op", ("v(z)",))
    plots = simulate([(deck, [run])], settings, "trip point")
    level = float(plots[run.name]["v(z)"][0])
    if not (0.0 < level < corner.vdd):
        raise LoopError(f"buffer trip point {level:g} V lies outside the supply")
    return level


# ----------------------------------------------------------------------------
# Calibration of the row levels
# ----------------------------------------------------------------------------

def fixed_levels(row, corner, found):
    """Levels of a row that calibration does not search, or None."""
    if row.level == "anchor":
        return (trinv.ANCHOR_VB, trinv.ANCHOR_VP)
    if row.level == "vdd":
        return (corner.vdd, corner.vdd)
    if row.level in trinv.ROW_NAMES:
        return found.get(row.level)
    return None


def searched_levels(row, corner, level):
    if row.level == "vb":
        return (level, trinv.PASS_GATE_VP)
    return (corner.vdd, level)


def calibrate(names, corner, settings, paths=None, stage_path=None):
    """Bias levels of every row of each named loop, and the rows measured at them."""
    paths = paths or kit.kit_paths(corner.name)
    loops = {name: kind(name) for name in names}
    decks = {name: loop_deck(loop, corner, paths, stage_path) for name, loop in loops.items()}
    trip = trip_level(corner, settings, paths, stage_path)
    anchor = trinv.row("na_pg")
    searched = [row for row in trinv.ROWS if row.level in ("vb", "vp")]

    # one run a session, because the steps of a bisection run one after another
    single = dataclasses.replace(settings, runs_per_session=1)

    def batch(runs_by_loop, label):
        return simulate([(decks[name][0], runs) for name, runs in runs_by_loop.items() if runs],
                        single, label)

    def measure(plots, run_name, levels, label):
        return measure_row(plots[run_name], corner.vdd, trip, levels[1], label)

    # anchor probe, then the loop's own time step
    probes = {name: [loop_run(f"{name}_probe", anchor, fixed_levels(anchor, corner, {}), corner,
                              PROBE_STOP, PROBE_STEP)] for name in loops}
    plots = batch(probes, "anchor probe")
    step, cal_stop, target = {}, {}, {}
    for name in loops:
        probe = measure(plots, f"{name}_probe", fixed_levels(anchor, corner, {}), f"{name} probe")
        step[name] = probe.period / STEPS_A_PERIOD
        cal_stop[name] = CAL_PERIODS * probe.period

    # anchor rate and the bracket's ends
    runs = {name: [] for name in loops}
    for name in loops:
        runs[name].append(loop_run(f"{name}_anchor", anchor, fixed_levels(anchor, corner, {}),
                                   corner, cal_stop[name], step[name]))
        for row in searched:
            for end, level in zip(("low", "high"), BRACKET):
                runs[name].append(loop_run(f"{name}_{row.name}_{end}", row,
                                           searched_levels(row, corner, level), corner,
                                           cal_stop[name], step[name]))
    plots = batch(runs, "calibration bracket")
    bounds = {}
    for name in loops:
        target[name] = measure(plots, f"{name}_anchor", fixed_levels(anchor, corner, {}),
                               f"{name} anchor").rate
        for row in searched:
            rates = [measure(plots, f"{name}_{row.name}_{end}", searched_levels(row, corner, level),
                             f"{name} {row.name} at {level:g} V").rate
                     for end, level in zip(("low", "high"), BRACKET)]
            if not rates[0] < target[name] < rates[1]:
                raise LoopError(
                    f"loop {name} row {row.name}: the anchor's rate of {target[name]:.4g} V/s lies "
                    f"outside {rates[0]:.4g} to {rates[1]:.4g} V/s over the bracket "
                    f"{BRACKET[0]:g} to {BRACKET[1]:g} V")
            bounds[(name, row.name)] = list(BRACKET)

    # bisection, a fixed count of steps for every row at once
    for index in range(BISECTIONS):
        runs = {name: [] for name in loops}
        for (name, row_name), (low, high) in bounds.items():
            row = trinv.row(row_name)
            runs[name].append(loop_run(f"{name}_{row_name}_b{index}", row,
                                       searched_levels(row, corner, (low + high) / 2), corner,
                                       cal_stop[name], step[name]))
        plots = batch(runs, f"bisection {index + 1} of {BISECTIONS}")
        for (name, row_name), (low, high) in bounds.items():
            row = trinv.row(row_name)
            middle = (low + high) / 2
            rate = measure(plots, f"{name}_{row_name}_b{index}",
                           searched_levels(row, corner, middle), f"{name} {row_name}").rate
            bounds[(name, row_name)] = [middle, high] if rate < target[name] else [low, middle]

    # levels of every row, then the nominal period at the calibration length
    levels = {name: {} for name in loops}
    for name in loops:
        for row in searched:
            low, high = bounds[(name, row.name)]
            levels[name][row.name] = searched_levels(row, corner, (low + high) / 2)
        for row in trinv.ROWS:
            if row.name not in levels[name]:
                levels[name][row.name] = fixed_levels(row, corner, levels[name])
    runs = {name: [loop_run(f"{name}_{row.name}_nominal", row, levels[name][row.name], corner,
                            cal_stop[name], step[name]) for row in trinv.ROWS] for name in loops}
    plots = batch(runs, "nominal periods")
    table = {}
    for name in loops:
        rows = {}
        for row in trinv.ROWS:
            vb, vp = levels[name][row.name]
            nominal = measure(plots, f"{name}_{row.name}_nominal", (vb, vp), f"{name} {row.name}")
            rows[row.name] = {"vb": vb, "vp": vp, "stop": TRAN_PERIODS * nominal.period,
                              "max_step": step[name]}
        table[name] = {"trip": trip, "target_rate": target[name],
                       "devices": len(decks[name][1]), "rows": rows}

    # the rows as every later run makes them
    measured = run_rows(table, corner, settings, paths, stage_path, decks)
    for name, entry in table.items():
        for row_name, values in entry["rows"].items():
            values.update(measure_fields(measured[name][row_name]))
    return table


def measure_fields(result):
    return {"period": result.period, "rate": result.rate, "stage_rise": result.stage_rise,
            "stage_fall": result.stage_fall, "g_error": result.g_error,
            "g_offset": result.g_offset, "g_least": result.g_least,
            "g_greatest": result.g_greatest}


# ----------------------------------------------------------------------------
# Rows at their committed levels
# ----------------------------------------------------------------------------

def standard_run(name, row, values, corner, devices=(), shifts=None):
    return loop_run(name, row, (values["vb"], values["vp"]), corner, values["stop"],
                    values["max_step"], devices, shifts)


def run_rows(loops_table, corner, settings, paths=None, stage_path=None, decks=None):
    """Every row of each loop in loops_table, measured at its committed levels."""
    paths = paths or kit.kit_paths(corner.name)
    decks = decks or {name: loop_deck(kind(name), corner, paths, stage_path) for name in loops_table}
    batches = []
    for name, entry in loops_table.items():
        runs = [standard_run(f"{name}_{row_name}", trinv.row(row_name), values, corner)
                for row_name, values in entry["rows"].items()]
        batches.append((decks[name][0], runs))
    plots = simulate(batches, settings, "loop rows")
    measured = {}
    for name, entry in loops_table.items():
        measured[name] = {}
        for row_name, values in entry["rows"].items():
            measured[name][row_name] = measure_row(plots[f"{name}_{row_name}"], corner.vdd,
                                                   entry["trip"], values["vp"],
                                                   f"loop {name} row {row_name}")
    return measured


def check_rows(loops_table, measured, relative=CHECK_RELATIVE, g_tolerance=G_TOLERANCE):
    """Misses of fresh rows against the committed table, and of G against VP, as (key, text)."""
    misses = []
    for name, entry in loops_table.items():
        for row_name, values in entry["rows"].items():
            result = measured.get(name, {}).get(row_name)
            if result is None:
                misses.append((f"loops:rows:{name}:{row_name}",
                               f"loop {name} row {row_name}: not measured"))
                continue
            error = abs(result.period - values["period"]) / values["period"]
            if not error <= relative:
                misses.append((f"loops:period:{name}:{row_name}",
                               f"loop {name} row {row_name}: period {result.period * 1e12:.3f} ps "
                               f"against {values['period'] * 1e12:.3f} ps committed "
                               f"({error * 100:.4f}%, bound {relative * 100:g}%)"))
            if not result.g_error <= g_tolerance:
                misses.append((f"plan:stage:g_level:{name}:{row_name}",
                               f"loop {name} row {row_name}: G is {result.g_error * 1e3:.2f} mV "
                               f"from VP at Z's trip crossing (bound {g_tolerance * 1e3:g} mV)"))
    return misses


PENDING = Path("signoff") / "pending"


def pending_keys(path=None):
    path = Path(path) if path else trinv.project_root() / PENDING
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: cannot read the pending list ({error})") from None
    return {line.split()[0] for line in lines if line.strip()}


def listed_misses(misses, keys):
    """Keys of the misses that stand on the pending list; a period miss never does."""
    return {key for key, _ in misses if key in keys and not key.startswith("loops:")}


def summary_lines(loops_table, measured):
    lines = [f"{'loop':<9} {'row':<6} {'VB (V)':>8} {'VP (V)':>8} {'period (ps)':>12} "
             f"{'rate (V/ns)':>11} {'share':>6} {'G-VP (mV)':>9} {'least':>7} {'greatest':>8}"]
    for name, entry in loops_table.items():
        for row_name, values in entry["rows"].items():
            result = measured[name][row_name]
            lines.append(f"{name:<9} {row_name:<6} {values['vb']:>8.5f} {values['vp']:>8.5f} "
                         f"{result.period * 1e12:>12.3f} {result.rate * 1e-9:>11.4f} "
                         f"{result.share:>6.3f} {result.g_offset * 1e3:>+9.3f} "
                         f"{result.g_least * 1e3:>+7.3f} {result.g_greatest * 1e3:>+8.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Period against the stage delays of the opened ring
# ----------------------------------------------------------------------------

CHAIN_NODES  = ("b", "n1", "n2", "n3", "n4", "n5", "n6", "y")
CHAIN_LEAD   = 200e-12     # first ramp on pin B starts here
CHAIN_CYCLES = 4           # cycles of pin B; the last one is measured


def chain_deck(loop, corner, paths=None, stage_path=None):
    paths = paths or kit.kit_paths(corner.name)
    stage_path = Path(stage_path) if stage_path else trinv.netlist_path()
    text = ring_text("chain.sp", loop, corner, paths, stage_path)
    alterables = {"@vb_in[pwl]": [0.0, 0.0], "@vc1[dc]": 0.0, "@vc2[dc]": 0.0, "@vvb[dc]": 0.0,
                  "@vvp[dc]": 0.0}
    return ngspice.Deck(f"chain_{loop.name}_{corner.name}", text, alterables)


def loop_edges(plot, vdd, thresholds, label):
    """High time of pin B and its rise and fall slews, in the measured periods of a loop run."""
    t, v = plot.time, plot["v(b)"]
    start = waveform.crossings(t, plot["v(n1)"], vdd / 2, "rise")[SETTLE]
    rise = waveform.crossing(t, v, thresholds.input("rise") * vdd, "rise", start, f"{label} v(b)")
    fall = waveform.crossing(t, v, thresholds.input("fall") * vdd, "fall", rise, f"{label} v(b)")
    slews = tuple(waveform.slew(t, v, vdd, edge, thresholds, after=start, name=f"{label} v(b)")
                  for edge in ("rise", "fall"))
    return fall - rise, slews


def chain_run(name, row, levels, corner, period, high, slews, max_step, thresholds):
    """Pin B driven at the loop's period, high time and slews; returns the run and the
    start of the measured cycle."""
    ramps = [slew / (thresholds.slew_derate * thresholds.slew_span(edge))
             for slew, edge in zip(slews, ("rise", "fall"))]
    # each ramp is centred on its threshold crossing, so the crossings keep
    # the loop's high time
    rise_share, fall_share = thresholds.input("rise"), 1 - thresholds.input("fall")
    points = [0.0, 0.0]
    for cycle in range(CHAIN_CYCLES):
        rise_at = CHAIN_LEAD + cycle * period
        fall_at = rise_at + rise_share * ramps[0] + high - fall_share * ramps[1]
        points += [rise_at, 0.0, rise_at + ramps[0], corner.vdd,
                   fall_at, corner.vdd, fall_at + ramps[1], 0.0]
    stop = CHAIN_LEAD + (CHAIN_CYCLES + 0.5) * period
    values = row_values(row, levels, corner)
    values["@vb_in[pwl]"] = points
    vectors = ("time",) + tuple(f"v({node})" for node in CHAIN_NODES)
    run = ngspice.Run(name, ngspice.tran_line(max_step, stop, max_step), vectors, values, stop)
    return run, CHAIN_LEAD + (CHAIN_CYCLES - 1) * period


def stage_delays(plot, vdd, thresholds, start, label, nodes=CHAIN_NODES):
    """Delay of every stage of the opened ring over one cycle from start, in ring order."""
    t = plot.time
    delays = []
    for first in ("rise", "fall"):
        edge = first
        moment = waveform.crossing(t, plot["v(b)"], thresholds.input(edge) * vdd, edge, start,
                                   f"{label} v(b)")
        for source, sink in zip(nodes[:-1], nodes[1:]):
            out_edge = "fall" if edge == "rise" else "rise"
            wave, name = plot[f"v({sink})"], f"{label} v({sink})"
            end = waveform.crossing(t, wave, thresholds.output(out_edge) * vdd, out_edge, moment, name)
            delays.append((source, sink, edge, end - moment))
            moment = waveform.crossing(t, wave, thresholds.input(out_edge) * vdd, out_edge, moment,
                                       name)
            edge = out_edge
    return delays


# The closed loop's nodes from pin B round to pin B again.
LOOP_NODES   = ("b", "n1", "n2", "n3", "n4", "n5", "n6", "b")
DELAY_VECTORS = ("time",) + tuple(f"v({node})" for node in LOOP_NODES[:-1])


def delay_run(name, row, values, corner):
    """A row at its committed levels with every stage output kept."""
    return loop_run(name, row, (values["vb"], values["vp"]), corner, values["stop"],
                    values["max_step"], vectors=DELAY_VECTORS)


def loop_stage_delays(plot, vdd, thresholds, label):
    """Delay of every stage of the closed loop in its first measured period, from the
    NAND's pin B round to pin B, for a rise and for a fall at B."""
    rises = waveform.crossings(plot.time, plot["v(n1)"], vdd / 2, "rise")
    if rises.size <= SETTLE:
        raise LoopError(f"{label}: v(n1) rises {rises.size} times, fewer than the "
                        f"{SETTLE + 1} that the measured period needs")
    return stage_delays(plot, vdd, thresholds, rises[SETTLE], label, LOOP_NODES)


# ----------------------------------------------------------------------------
# Cross-checks
# ----------------------------------------------------------------------------

def readback_error(label, value, expected, tolerance=READBACK_TOLERANCE):
    """delvto as ngspice reads it back, against the model's value plus the shift."""
    if not abs(value - expected) <= tolerance:
        raise LoopError(f"{label}: delvto reads back {value:.9g} V, {expected:.9g} V expected")
    return value - expected


def current_error(label, currents, gms, shift, tolerance=CURRENT_TOLERANCE):
    """Drain-current change of a shift against -gm dV, gm the mean of both runs."""
    change = currents[1] - currents[0]
    expected = -0.5 * (gms[0] + gms[1]) * shift
    error = change / expected - 1
    if not abs(error) <= tolerance:
        raise LoopError(f"{label}: drain current moves {change:.6g} A, -gm dV is {expected:.6g} A "
                        f"({100 * error:+.2f} %, bound {100 * tolerance:g} %)")
    return error


def closure_error(label, delays, period, tolerance=CLOSURE_TOLERANCE):
    """Summed stage delays of the opened ring against the loop's period."""
    total = sum(delay for *_, delay in delays)
    error = total / period - 1
    if not abs(error) <= tolerance:
        raise LoopError(f"{label}: stage delays sum to {total * 1e12:.3f} ps against a period of "
                        f"{period * 1e12:.3f} ps ({100 * error:+.3f} %, bound "
                        f"{100 * tolerance:g} %)")
    return error


# ----------------------------------------------------------------------------
# Shifted states of a loop
# ----------------------------------------------------------------------------

SOLVE_ROWS       = tuple(name for name in trinv.ROW_NAMES if name != "h")
PASS_GATE_ROWS   = ("na_pg", "nb_pg", "nc_pg")
MEASURED_PATHS   = tuple(f"xstage.{name.lower()}" for name in trinv.MEASURED)
STATE_VECTORS    = ("time", "v(n1)")
SENSITIVITY_STEP = 2e-3       # central difference of S (V)

# A run of a state far from nominal lasts this many of its predicted periods,
# settling and measured periods plus two.
PREDICTED_PERIODS = SETTLE + MEASURED + 2


@dataclass(frozen=True)
class State:
    """Threshold shifts of one simulated state, run in each of its rows.

    A state with predicted periods, as (row, seconds) pairs, runs for
    PREDICTED_PERIODS of them; any other runs for periods nominal periods."""
    tag: str
    shifts: tuple = ()
    rows: tuple = SOLVE_ROWS
    periods: int = TRAN_PERIODS
    predicted: tuple = ()

    def shift_map(self):
        return dict(self.shifts)

    def stop(self, row_name, values):
        if not self.predicted:
            return values["stop"] * self.periods / TRAN_PERIODS
        period = dict(self.predicted).get(row_name)
        if period is None or not period > 0:
            raise LoopError(f"state {self.tag}: no positive predicted period of row {row_name}")
        return PREDICTED_PERIODS * period


def shifted(base, extra):
    """Shifts of base with extra added device by device, rounded to 0.1 uV."""
    total = dict(base)
    for path, volts in extra.items():
        total[path] = total.get(path, 0.0) + volts
    return tuple(sorted((path, round(volts, 7)) for path, volts in total.items() if volts != 0))


def global_shifts(devices, n_shift, p_shift):
    return {device.path: n_shift if device.transistor.polarity == "n" else p_shift
            for device in devices if (n_shift if device.transistor.polarity == "n" else p_shift)}


def sensitivity_states(prefix, base, rows, periods=TRAN_PERIODS, step=SENSITIVITY_STEP,
                       predict=None):
    """The state of base and its plus and minus steps of each measured device; with
    predict, each state runs for the periods that predict(shifts) gives it."""
    found = [(f"{prefix}_0", shifted(base, {}))]
    for index, path in enumerate(MEASURED_PATHS):
        for sign, name in ((1, "p"), (-1, "m")):
            found.append((f"{prefix}_s{index}{name}", shifted(base, {path: sign * step})))
    return [State(tag, shifts, rows, periods, predict(dict(shifts)) if predict else ())
            for tag, shifts in found]


# ----------------------------------------------------------------------------
# Runs and periods
# ----------------------------------------------------------------------------

def run_name(loop_name, tag, row_name):
    return f"{loop_name}__{tag}__{row_name}"


def state_runs(loop_name, entry, state, devices, corner, steps=None):
    """The state's runs, at the row table's time step or at steps a period when given."""
    runs = []
    for row_name in state.rows:
        values = entry["rows"][row_name]
        stop = state.stop(row_name, values)
        max_step = values["max_step"]
        if steps is not None:
            max_step = max_step * STEPS_A_PERIOD / steps
        settings = row_values(trinv.row(row_name), (values["vb"], values["vp"]), corner)
        settings.update(shift_values(devices, state.shift_map()))
        runs.append(ngspice.Run(run_name(loop_name, state.tag, row_name),
                                ngspice.tran_line(max_step, stop, max_step),
                                STATE_VECTORS, settings, stop))
    return runs


def run_period(plot, vdd, label):
    try:
        return waveform.period(plot.time, plot["v(n1)"], vdd / 2, SETTLE, MEASURED,
                               label)
    except waveform.WaveformError as error:
        raise LoopError(str(error)) from None


@dataclass
class LoopCase:
    """One loop kind: its row table entry, deck and devices, and every period found."""
    name: str
    entry: dict
    deck: object
    devices: tuple
    periods: dict = field(default_factory=dict)

    def period(self, tag, row_name):
        try:
            return self.periods[tag][row_name]
        except KeyError:
            raise LoopError(f"loop {self.name}: state {tag} row {row_name} was not run") from None

    def vector(self, tag, rows=SOLVE_ROWS):
        return np.array([self.period(tag, row_name) for row_name in rows])


def loop_case(name, table, corner, paths=None, stage_path=None):
    entry = table["loops"].get(name)
    if entry is None:
        raise LoopError(f"the row table has no loop {name}")
    deck, devices = loop_deck(kind(name), corner, paths, stage_path)
    if len(devices) != entry["devices"]:
        raise LoopError(f"loop {name}: {len(devices)} devices in the deck, {entry['devices']} in "
                        f"the row table; calibrate again")
    return LoopCase(name, entry, deck, devices)


def run_states(cases, states_by_loop, corner, settings, label, keep_going=False):
    """Periods of every state in every loop, added to each case.

    Without keep_going the first failed run is raised. With it, a state whose run
    failed or gave no period gets no periods, and is returned in {(loop, tag): error};
    nothing is run again."""
    failures = {}
    batches = []
    for case in cases:
        runs = []
        for state in states_by_loop.get(case.name, ()):
            if state.tag in case.periods:
                continue
            runs += state_runs(case.name, case.entry, state, case.devices, corner)
        if runs:
            batches.append((case.deck, runs))
    if not batches:
        return failures
    result = ngspice.run_batch(batches, settings.folder, cache=settings.cache,
                               workers=settings.workers, runs_per_session=settings.runs_per_session,
                               label=label, keep_going=keep_going)
    longest = (0.0, "")
    for case in cases:
        for state in states_by_loop.get(case.name, ()):
            if state.tag in case.periods:
                continue
            periods = {}
            for row_name in state.rows:
                name = run_name(case.name, state.tag, row_name)
                try:
                    if name in result.failures:
                        raise LoopError(result.failures[name])
                    periods[row_name] = run_period(result.plots[name], corner.vdd,
                                                   f"loop {case.name} state {state.tag} "
                                                   f"row {row_name}")
                    if state.predicted:
                        ratio = periods[row_name] / dict(state.predicted)[row_name]
                        longest = max(longest, (ratio, name))
                except LoopError as error:
                    if not keep_going:
                        raise
                    failures[(case.name, state.tag)] = f"row {row_name}: {error}"
                    break
            else:
                case.periods[state.tag] = periods
    if settings.tally is not None:
        settings.tally.append(tally_line(label, result, longest))
    return failures


def tally_line(label, result, longest=(0.0, "")):
    """What a batch ran: its runs, what the cache gave, sessions, ngspice CPU, peak RSS, and
    the greatest ratio of a run's period to its predicted period, with the run's name."""
    return {"label": label, "planned": result.planned, "cached": result.cached,
            "simulated": result.simulated, "sessions": len(result.sessions),
            "failed": len(result.failures), "cpu_seconds": result.cpu_seconds,
            "peak_rss_kb": result.peak_rss_kb, "longest_ratio": longest[0],
            "longest_run": longest[1]}
