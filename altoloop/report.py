# ----------------------------------------------------------------------------
# report.py: short committed reports from run outputs
# ----------------------------------------------------------------------------

import csv
import json
import math
import subprocess
from pathlib import Path

import numpy as np

from altoloop import loops, precision


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Characterisation summary
# ----------------------------------------------------------------------------

def first_point_energy(model):
    """Rise plus fall internal energy of each arc's default group at the least slew and
    load, with the bias sources' part of it, in fJ."""
    found = {}
    for arc in model.arcs:
        tables = arc.tables
        total = tables["rise_power"][0][0] + tables["fall_power"][0][0]
        bias = 0.0
        if "rise_bias_power" in tables:
            bias = tables["rise_bias_power"][0][0] + tables["fall_bias_power"][0][0]
        found[f"{arc.related}-{arc.output} {arc.sense}"] = {"total": float(total) * 1e15,
                                                             "bias": float(bias) * 1e15}
    return found


def summary(library, seconds, revision):
    """What a characterisation run measured, for the report."""
    cells = {}
    for model in library.cells + library.left_out:
        between = {}
        for (related, output, sense, when, kind), worst in model.between.items():
            score, slew, load, value, predicted = worst
            condition = f" when {when}" if when else ""
            between[f"{related}-{output} {sense}{condition} {kind}"] = {
                "share_of_bound": score, "slew_ps": slew * 1e12, "load_ff": load * 1e15,
                "ngspice": value, "table": predicted}
        cells[model.cell.name] = {
            "written": model in library.cells,
            "slews": len(model.grid.slews), "loads": len(model.grid.loads),
            "refinements": model.refinements,
            "rise_capacitance_ff": {p: c * 1e15 for p, c in model.rise_capacitance.items()},
            "fall_capacitance_ff": {p: c * 1e15 for p, c in model.fall_capacitance.items()},
            "capacitance_spread_ff": {p: [c * 1e15 for c in v]
                                      for p, v in model.capacitance_spread.items()},
            "leakage_pw": {w: p * 1e12 for w, p in model.leakage.items()},
            "bias_leakage_pw": {w: {k: v * 1e12 for k, v in sources.items()}
                                for w, sources in model.bias_leakage.items()},
            "first_point_energy_fj": first_point_energy(model),
            "between": between,
        }
    return {
        "library": library.name, "corner": library.corner.name, "command": library.command,
        "params": dict(library.corner.params),
        "runs": sum(len(s.results) for s in library.sessions),
        "sessions": len(library.sessions),
        "peak_rss_mb": max(s.peak_rss_kb for s in library.sessions) / 1024,
        "seconds": seconds, "revision": revision, "cells": cells,
    }


# ----------------------------------------------------------------------------
# Kit median error by cell
# ----------------------------------------------------------------------------

def kit_errors(reference_csv):
    path = Path(reference_csv)
    if not path.is_file():
        raise ReportError(f"{path}: no reference table from signoff")
    by_cell = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "own_ps", "kit_ps"}
        if not reader.fieldnames or needed - set(reader.fieldnames):
            raise ReportError(f"{path}: columns {sorted(needed)} expected")
        for line, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{line}: unreadable figures") from None
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise ReportError(f"{path}:{line}: figures {own} and {kit} are not both finite")
            if kit == 0:
                raise ReportError(f"{path}:{line}: kit value {kit} can't scale an error")
            by_cell.setdefault(row["cell"], []).append(abs(own - kit) / abs(kit))
    if not by_cell:
        raise ReportError(f"{path}: no entries")
    every = [e for errors in by_cell.values() for e in errors]
    medians = {cell: 100 * float(np.median(e)) for cell, e in sorted(by_cell.items())}
    counts = {cell: len(e) for cell, e in by_cell.items()}
    return medians, counts, 100 * float(np.median(every))


def signoff_figure(report, figure):
    figures = report.get("figures", {})
    if figure not in figures:
        raise ReportError(f"signoff report has no figure {figure}")
    value = figures[figure]
    return value["value"] if isinstance(value, dict) else value


def git_revision():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


# ----------------------------------------------------------------------------
# Arc items of a signoff report
# ----------------------------------------------------------------------------

ARC_PCT = 5.0
ARC_PS = 2.0


def arc_share(item):
    """An arcs item's error as a share of its bound: the table's distance from the
    nearest ngspice value of the allowed side states, over 5% of that value or 2 ps."""
    name = item.get("name", "?")
    table, simulated = item.get("table_ps"), item.get("ngspice_ps")
    if isinstance(simulated, (int, float)):
        simulated = [simulated, simulated]
    try:
        table = float(table)
        low, high = (float(v) for v in simulated)
    except (TypeError, ValueError):
        raise ReportError(f"signoff arcs item {name}: no table_ps and ngspice_ps") from None
    if not all(math.isfinite(v) for v in (table, low, high)) or low > high:
        raise ReportError(f"signoff arcs item {name}: figures {table}, {low} to {high} unusable")
    nearest = min(max(table, low), high)
    allowed = max(ARC_PCT / 100 * abs(nearest), ARC_PS)
    return abs(table - nearest) / allowed


def worst_arcs(signoff, corners):
    """The worst delay or slew item of each cell and corner, as (share, item name)."""
    checks = signoff.get("checks")
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(arcs, dict) or not arcs.get("items"):
        raise ReportError("signoff report has no arcs items")
    worst = {}
    for item in arcs["items"]:
        parts = item.get("name", "").split("/")
        if len(parts) < 4 or parts[2] not in ("delay", "slew") or parts[1] not in corners:
            continue
        share = arc_share(item)
        key = (parts[0], parts[1])
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, "/".join(parts[2:]))
    return worst


def check_rows(signoff, source):
    checks = signoff.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{source}: no checks in the signoff report")
    lines = []
    for name, check in checks.items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        failed = [item["name"] for item in items if item.get("status") not in ("pass", None)]
        lines.append(f"| {name} | {check.get('status', 'unknown')} | {passed} of {len(items)} | "
                     f"{', '.join(failed)} |")
    return lines


def worst_between(figures):
    gated = {k: v for k, v in figures["between"].items() if "power" not in k}
    if not gated:
        raise ReportError("a cell of the summary has no between-point figures")
    return max(gated.items(), key=lambda item: item[1]["share_of_bound"])


# ----------------------------------------------------------------------------
# Library report
# ----------------------------------------------------------------------------

def library_report(summary_path, signoff_report_path, reference_csv, run_label, stage=None):
    """The kit cells' library, and with stage = (summaries by pair, signoff report path)
    the stage's libraries too."""
    data = json.loads(Path(summary_path).read_text())
    signoff = json.loads(Path(signoff_report_path).read_text())
    corner = data["corner"]
    medians, counts, overall = kit_errors(reference_csv)
    stated = signoff_figure(signoff, f"kit_median_error_{corner}_plain_pct")
    if abs(stated - overall) > 0.01:
        raise ReportError(f"median of the reference table {overall:.3f}% is not signoff's "
                          f"{stated:.3f}%: the table was not read as signoff reads it")
    check_lines = check_rows(signoff, signoff_report_path)
    worst = worst_arcs(signoff, {corner})

    lines = [
        f"# {data['library']}: characterisation report",
        "",
        f"Generated by `alto-loop report` from the run `{data['command']}` "
        f"and `signoff run signoff/alto_loop.toml` ({signoff.get('version', 'signoff')}, "
        f"verdict {signoff.get('verdict', 'unknown')}), {run_label}, at revision "
        f"{data['revision']}.",
        "",
        "## 1 Runs",
        "",
        f"The characterisation took {data['runs']} ngspice runs in {data['sessions']} sessions "
        f"and {data['seconds']:.0f} s, with a peak of {data['peak_rss_mb']:.0f} MB in one "
        "session.",
        "",
        "## 2 Error against the kit's tables and ngspice",
        "",
        "The kit median is the median error of every delay and slew entry against the kit's "
        "own tables of the same corner, from signoff's reference comparison of plain netlists "
        "(bound 25%). The worst arc item is the delay or slew entry of signoff's arcs check "
        "that lies farthest from its fresh ngspice run, as a share of the bound of 5% or 2 ps, "
        "whichever is larger.",
        "",
        "| Cell | Entries | Kit median | Worst arc item | Share of bound |",
        "|---|---:|---:|---|---:|",
    ]
    for cell, median in medians.items():
        if (cell, corner) not in worst:
            raise ReportError(f"signoff report has no delay or slew item of {cell} at {corner}")
        share, item = worst[(cell, corner)]
        lines.append(f"| {cell} | {counts[cell]} | {median:.1f}% | {item} | {share:.2f} |")
    lines.append(f"| all | {sum(counts.values())} | {overall:.1f}% | | "
                 f"{max(share for share, _ in worst.values()):.2f} |")
    lines += [
        "",
        "## 3 Grids and error between grid points",
        "",
        "Each cell starts on a geometric grid of 8 slews (10 ps to 1.5 ns) and 8 loads "
        "(0.5 fF to 180 fF). Wherever a table lies beyond 0.8 of 5% or 2 ps at the middle of "
        "a grid interval, that interval is split in both axes and the middles are simulated "
        "again. "
        "The default group and each `when` group are held to it alike. The worst remaining "
        "error of each cell is given as a share of that bound.",
        "",
        "| Cell | Slews | Loads | Refinements | Worst table | Share of bound |",
        "|---|---:|---:|---:|---|---:|",
    ]
    for cell, figures in data["cells"].items():
        name, between = worst_between(figures)
        lines.append(f"| {cell} | {figures['slews']} | {figures['loads']} | "
                     f"{figures['refinements']} | {name} | {between['share_of_bound']:.2f} |")
    lines += [
        "",
        "## 4 Capacitance and leakage",
        "",
        "Pin capacitance is the median over the grid of the charge drawn from the input's "
        "source over each edge, divided by VDD. Leakage is taken at a gmin of 1e-15 S.",
        "",
    ]
    lines += capacitance_lines(data["cells"])
    lines += ["", "| Cell | State | Leakage (pW) |", "|---|---|---:|"]
    for cell, figures in data["cells"].items():
        for state, power in figures["leakage_pw"].items():
            lines.append(f"| {cell} | {state} | {power:.4g} |")
    if stage:
        lines += stage_lines(*stage, corner)
    lines += [
        "",
        f"## {6 if stage else 5} Sign-off",
        "",
        "signoff's checks of the kit cells' library are listed below, with the items that "
        "failed.",
        "",
        "| Check | Status | Items passed | Items failed |",
        "|---|---|---:|---|",
    ] + check_lines
    if stage:
        stage_signoff = json.loads(Path(stage[1]).read_text())
        lines += ["", "signoff's checks of the stage's libraries are listed below "
                  f"(`signoff run signoff/alto_loop_stage.toml`, verdict "
                  f"{stage_signoff.get('verdict', 'unknown')}).", "",
                  "| Check | Status | Items passed | Items failed |", "|---|---|---:|---|"]
        lines += check_rows(stage_signoff, stage[1])
    left = [cell for cell, figures in data["cells"].items() if not figures["written"]]
    if left:
        lines += ["", "Left out of the library for a between-point miss: " + ", ".join(left) + "."]
    return "\n".join(lines) + "\n"


def capacitance_lines(cells):
    lines = ["| Cell | Pin | Rise (fF) | Fall (fF) | Grid range (fF) |", "|---|---|---:|---:|---|"]
    for cell, figures in cells.items():
        for pin, rise in figures["rise_capacitance_ff"].items():
            low, high = figures["capacitance_spread_ff"][pin]
            lines.append(f"| {cell} | {pin} | {rise:.3f} | "
                         f"{figures['fall_capacitance_ff'][pin]:.3f} | {low:.3f} to {high:.3f} |")
    return lines


def stage_lines(summaries, signoff_path, corner):
    """The stage's libraries, one a bias pair, with signoff's worst arc item of each."""
    signoff = json.loads(Path(signoff_path).read_text())
    datas = {pair: json.loads(Path(path).read_text()) for pair, path in summaries.items()}
    if not datas:
        raise ReportError("no stage library summaries")
    worst = worst_arcs(signoff, {data["corner"] for data in datas.values()})
    lines = [
        "",
        "## 5 The stage's libraries",
        "",
        "alto_loop__trinv_1 has one library for each bias pair of the rows, characterised on "
        "its schematic netlist with VB and VP at the corner's params. Each holds the default "
        "timing group of A to Y at the slowest topology and one `when` group for each of N-a "
        "(C1&!C2), N-b (!C1&C2) and N-c (C1&C2). The kit has no such cell, so there is no kit "
        "median. Leakage and internal power count the bias sources with VPWR, as signoff's "
        "arcs check does.",
        "",
        "| Corner | VB (V) | VP (V) | Runs | Slews | Loads | Refinements | Worst between points "
        "| Worst arc item | Share of bound |",
        "|---|---:|---:|---:|---:|---:|---:|---|---|---:|",
    ]
    for pair, data in datas.items():
        cells = data["cells"]
        if len(cells) != 1:
            raise ReportError(f"stage summary {summaries[pair]}: {len(cells)} cells, not one")
        (name, figures), = cells.items()
        key = (name, data["corner"])
        if key not in worst:
            raise ReportError(f"{signoff_path}: no delay or slew item of {name} at "
                              f"{data['corner']}")
        share, item = worst[key]
        between_name, between = worst_between(figures)
        params = data.get("params", {})
        lines.append(f"| {data['corner']} | {params.get('vb', float('nan')):.4f} | "
                     f"{params.get('vp', float('nan')):.4f} | {data['runs']} | "
                     f"{figures['slews']} | {figures['loads']} | {figures['refinements']} | "
                     f"{between_name} at {between['share_of_bound']:.2f} | {item} | "
                     f"{share:.2f} |")
    lines += ["", "The pin capacitance of A, C1 and C2 at each pair is below. C1 and C2 "
              "switch no arc, so theirs is taken from runs that toggle each pin in a legal "
              "state with the output held.", ""]
    lines += capacitance_lines({data["corner"]: next(iter(data["cells"].values()))
                                for data in datas.values()})
    lines += ["", "The internal energy of a rise and a fall of A at the least slew and load "
              "(10 ps, 0.5 fF), from the default group, with the part that VB and VP deliver, "
              "is below.", "", "| Corner | Rise plus fall (fJ) | From VB and VP (fJ) |",
              "|---|---:|---:|"]
    for data in datas.values():
        figures = next(iter(data["cells"].values()))
        energy = figures.get("first_point_energy_fj", {}).get("A-Y negative_unate")
        if energy is None:
            raise ReportError(f"stage summary of {data['corner']} has no energy of A to Y")
        lines.append(f"| {data['corner']} | {energy['total']:.1f} | {energy['bias']:.1f} |")
    lines += ["", "Leakage of each legal state, with the bias sources' part of it, is below.",
              "", "| Corner | State | Leakage (pW) | From VB and VP (pW) |", "|---|---|---:|---:|"]
    for data in datas.values():
        figures = next(iter(data["cells"].values()))
        for state, power in figures["leakage_pw"].items():
            bias = sum(figures.get("bias_leakage_pw", {}).get(state, {}).values())
            lines.append(f"| {data['corner']} | {state} | {power:.4g} | {bias:.3g} |")
    return lines


# ----------------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------------

def benchmark_report(results, run_label, revision):
    session, single = results["sessions"], results["single"]
    lines = [
        "# Sessions against one process a run",
        "",
        f"Generated by `alto-loop benchmark` ({run_label}, revision {revision}). Both "
        f"modes characterised {', '.join(results['cells'])} at {results['corner']} with "
        f"{results['workers']} workers, one after the other in the same run.",
        "",
        "The times below are wall time and the CPU time of every ngspice process.",
        "",
        "| Mode | Runs | ngspice processes | Wall (s) | CPU (s) |",
        "|---|---:|---:|---:|---:|",
        f"| sessions of {results['runs_per_session']} runs | {session['runs']} | "
        f"{session['sessions']} | {session['wall']:.1f} | {session['cpu']:.1f} |",
        f"| one process a run | {single['runs']} | {single['sessions']} | {single['wall']:.1f} | "
        f"{single['cpu']:.1f} |",
        "",
        f"One process a run took {single['cpu'] / session['cpu']:.1f} times the CPU time and "
        f"{single['wall'] / session['wall']:.1f} times the wall time of the sessions. The two "
        f"libraries were {'identical' if results['identical'] else 'NOT identical'} in every "
        "figure written.",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Loops report
# ----------------------------------------------------------------------------

# Why the rows run at 200 steps a period, from the precision probe of the
# resized stage. The figures are that probe's, not this report's run.
SETTING_REASON = (
    "The setting comes from the precision study of the resized stage, run twice in the inv_1 "
    "loop before this calibration on a row table of that loop calibrated at 400 steps a "
    "period (alto-loop study --precision --loops inv_1 --rows build/probe/rows_400.json, on "
    "revision b40629d with the switches resized, 7 and then 4 workers). Its rule figure was "
    "4.6% of the limit at 400 steps a period, 7.9% at 200 and 15.4% at 100 (reltol 1e-5), and "
    "113 to 144% at 400 steps with reltol 1e-4. Averaged over the two sweeps, a run took 1.7 "
    "and 2.3 s of one core at 400 steps in the two timings, 1.40 and 1.68 s at 200 and 1.33 "
    "and 1.64 s at 100. The "
    "cheapest setting within 25% of the limit was therefore 100 steps, 2 to 5% faster a run "
    "than 200, but at twice the period noise (56 against 29 fs in na_pg). Carried through "
    "the inv_1 loop's S into the signed sum of the leak table of a 72-device loop, that noise "
    "is 0.066 mV on a pass-gate estimate at 100 steps against 0.034 mV at 200, where the leak "
    "check holds sums of under 1 mV to 10%. The rows therefore run at 200 steps a period, "
    "which is a deviation from the cheapest-setting rule that the precision report also "
    "states.")


def loops_report(table, times, session_bench, cache_bench, budget, run_label, revision,
                 rows_measured):
    entries = table.get("loops") if isinstance(table, dict) else None
    if not isinstance(entries, dict) or not entries:
        raise ReportError("the row table holds no loops")
    for key in ("corner", "revision"):
        if not table.get(key):
            raise ReportError(f"the row table names no {key}")
    corner = table["corner"]
    if not isinstance(times, dict) or not isinstance(rows_measured, dict):
        raise ReportError("one-core times and measured rows must map loop names to results")
    for name, entry in entries.items():
        if name not in times:
            raise ReportError(f"no one-core time of loop {name}")
        if not isinstance(entry, dict) or not isinstance(entry.get("rows"), dict):
            raise ReportError(f"loop {name} of the row table has no rows")
        for row in entry["rows"]:
            if row not in rows_measured.get(name, {}):
                raise ReportError(f"loop {name} row {row}: not measured in this run")
    counts = list(budget.steps)
    if counts != ["interpolated", "simulated"]:
        raise ReportError(f"budget counts {', '.join(counts)}; interpolated and simulated expected")
    interpolated, simulated = (sum(budget.steps[count]) for count in counts)
    measured, coarse, estimate = budget.steps["interpolated"]
    sensitivity = budget.steps["simulated"][1] - coarse

    lines = [
        f"# Ring-oscillator loops at {corner}",
        "",
        "Each loop closes the enable NAND, five kit cells and the reconfigurable stage "
        "alto_loop__trinv_1 into a ring, and each row sets the stage's topology and its VB and "
        f"VP levels. Generated from {run_label} at revision {revision}. That run simulated "
        f"every row of {', '.join(entries)} at the levels of the row table (revision "
        f"{table['revision']}), timed each loop's model load and runs, ran both "
        "benchmarks and recounted the budget from those times.",
        "",
        f"Every run takes a maximum time step of the anchor period over {loops.STEPS_A_PERIOD} "
        f"and a reltol of {precision.number_text(loops.RELTOL)}. {SETTING_REASON}",
        "",
        "## 1 Rows",
        "",
        "The rows below were measured in this run. Z's rate is its discharge rate through the "
        "buffer trip point. G - VP is signed and taken at Z's trip crossing where it lies "
        "furthest from VP, which the row check holds to 1 mV. Its least and greatest are taken "
        f"over every measured fall while Z lies within the trip level plus and minus "
        f"{loops.RATE_SPAN * 1e3:g} mV.",
        "",
        "| Loop | Row | VB (V) | VP (V) | Period (ps) | Z rate (V/ns) | Stage share | "
        "G - VP (mV) | Least (mV) | Greatest (mV) |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        for row, values in entry["rows"].items():
            result = rows_measured[name][row]
            lines.append(f"| {name} | {row} | {values['vb']:.5f} | {values['vp']:.5f} | "
                         f"{result.period * 1e12:.3f} | {result.rate * 1e-9:.4f} | "
                         f"{result.share:.3f} | {result.g_offset * 1e3:+.3f} | "
                         f"{result.g_least * 1e3:+.3f} | {result.g_greatest * 1e3:+.3f} |")
    lines += [
        "",
        "## 2 One-core time",
        "",
        "Every time is the CPU time of one ngspice process, so it is one-core time. The model "
        "load is a session that loads the deck and quits, and the time a run is the CPU time "
        "of a session of the loop's rows less that load, divided by its runs.",
        "",
        "| Loop | Devices | Model load (s) | Time a run (s) | Runs timed |",
        "|---|---:|---:|---:|---:|",
    ]
    for name in entries:
        timing = times[name]
        lines.append(f"| {name} | {timing.devices} | {timing.load_seconds:.2f} | "
                     f"{timing.run_seconds:.3f} | {timing.runs} |")
    lines += [
        "",
        "## 3 Run budget",
        "",
        f"Each stage of each chip takes {measured} measured runs (H and the six N rows), "
        f"{coarse} predictions at the coarse global shifts and {estimate} runs at the first "
        f"estimate, which hold the {sensitivity} runs of S. That is {interpolated} runs when S "
        "at the coarse globals is interpolated from the committed grid of global shifts, and "
        f"{simulated} when it is simulated. The grid costs {budget.grid_runs} runs a loop kind, "
        "once.",
        "",
        "The budget below charges each loop kind its own time a run and one model load a "
        f"session of {budget.runs_per_session} runs. The steps of a chip run one after "
        "another, and the chips of a step share its sessions.",
        "",
        "| Part | Chips | S at the coarse globals | Runs | Sessions | Core hours |",
        "|---|---:|---|---:|---:|---:|",
    ]
    for label, parts in (("proof", budget.proof), ("CI sample", budget.ci)):
        for count in counts:
            entry = parts[count]
            lines.append(f"| {label} | {entry.chips} | {count} | {entry.runs:,} | "
                         f"{entry.sessions:,} | {entry.core_hours:.2f} |")
    lines += [
        f"| grid of global shifts | | | {budget.grid.runs:,} | {budget.grid.sessions:,} | "
        f"{budget.grid.core_hours:.2f} |",
        "",
        f"On {budget.cores} cores the CI sample takes "
        f"{budget.ci['interpolated'].wall_seconds / 60:.1f} min with S interpolated and "
        f"{budget.ci['simulated'].wall_seconds / 60:.1f} min with S simulated, when each step's "
        "sessions are taken in loop order by the first free core.",
        "",
        "## 4 Sessions against one process a run",
        "",
        f"The rows of the {session_bench.loop} loop were run in one session and then with one "
        f"ngspice process a run, both without the cache, on {session_bench.workers} "
        f"worker{'s' if session_bench.workers != 1 else ''} in this run. The times are wall "
        "time and the CPU time of every ngspice process.",
        "",
        "| Mode | Runs | ngspice processes | Wall (s) | CPU (s) |",
        "|---|---:|---:|---:|---:|",
    ]
    for label, timing in (("one session", session_bench.session),
                          ("one process a run", session_bench.single)):
        lines.append(f"| {label} | {timing.runs} | {timing.processes} | "
                     f"{timing.wall_seconds:.1f} | {timing.cpu_seconds:.1f} |")
    lines += [
        "",
        f"One process a run took {session_bench.cpu_ratio:.1f} times the CPU time and "
        f"{session_bench.wall_ratio:.1f} times the wall time of the session. The period of "
        f"every row was {'bit-identical' if session_bench.identical else 'NOT identical'} in "
        "both modes.",
        "",
        "## 5 Run cache",
        "",
        f"Every row of {', '.join(cache_bench.loops)} was run into an empty cache folder, and "
        "the same batch was then run again from the filled cache.",
        "",
        "| Pass | Runs | Simulated | Wall (s) |",
        "|---|---:|---:|---:|",
        f"| empty cache | {cache_bench.runs} | {cache_bench.first_simulated} | "
        f"{cache_bench.first_wall:.1f} |",
        f"| filled cache | {cache_bench.runs} | {cache_bench.second_simulated} | "
        f"{cache_bench.second_wall:.2f} |",
        "",
        f"The filled cache returned the batch {cache_bench.ratio:.1f} times faster in wall time.",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stage study
# ----------------------------------------------------------------------------

# Families that failed in the design study of the design review (DR-1 and its
# section "Stage study"), in the inv_1 loop at tt, 1.8 V. They were not run
# again here.
FAILED_FAMILIES = (
    ("pass-gates drive the pull-down's gate", "78 to 13,700", "",
     "the same sum of thresholds in every N topology"),
    ("pass-gates in the discharge path at full gate voltage", "5.5 to 6.2", "",
     "0.012 to 0.018 ps/mV, and the homogeneous bypass leaked 1 to 9 mV per mV"),
    ("the same, pass-gates' gates at a 1.0 V to 1.3 V bias", "83 to 510", "",
     "the pull-down works at full drive in H and N alike, so the difference against H loses it"),
    ("long-channel series stack (0.5 to 2 um)", "5.7 to 120", "",
     "the bypass, the pull-up and the NAND's pMOS leaked 0.6 to 3.8 mV per mV into the "
     "pull-down's estimate"),
    ("pass-gates drive the pull-down's gate, high and low times as two observables",
     "81 to 160", "", "both edges see the same sum of thresholds"),
    ("pull-down gate at A, pass-gates at VB in the discharge path, no buffer", "33.8",
     "2.5 mV, 30 mV", "the NAND's B-input pMOS leaked 1.1 to 1.9 mV per mV into PD"),
    ("the same with a two-inverter buffer, pass-gates above the pull-down", "13.3",
     "0.87 mV, 3.7 mV", "PD's column is nearly constant and the offset takes it, and the "
                        "Newton step diverged on corners with unequal pass-gates"),
    ("the same with the pull-down above the pass-gates", "16.4", "0.8 mV, 0.75 mV",
     "a global pMOS shift moves the buffer's trip point and every row's discharge time in "
     "proportion, 0.066 mV per mV into the pass-gates"),
)

ESTIMATES = ("PG1", "PG2", "PD")


def estimate_index(check):
    """Index of the estimate that a leak check of the summary was made on."""
    if check.get("estimate") not in loops.MEASURED_PATHS:
        raise ReportError(f"the leak check names no measured device ({check.get('estimate')!r})")
    return loops.MEASURED_PATHS.index(check["estimate"])
BOUND_CHECKS = ("condition", "random_error", "corner", "share")
DOMAIN_NAMES = {"frequency": "1/T", "period": "T", "log": "ln T"}


def stage_study_report(data, precision, run_label, revision, listed):
    """Markdown of the stage study from its summary; precision is the precision
    study's figures at the study's own settings."""
    entries = data.get("loops") if isinstance(data, dict) else None
    if not isinstance(entries, dict) or not entries:
        raise ReportError("the stage study summary holds no loops")
    for name, entry in entries.items():
        for key in ("condition", "pass_gate_condition", "random", "corners", "leak_check"):
            if key not in entry:
                raise ReportError(f"loop {name}: the stage study summary has no {key}")
        if "frequency" not in entry["corners"]:
            raise ReportError(f"loop {name}: no corner cube in the frequency solve")
    corner = data["corner"]
    misses = data.get("misses", [])

    def loop_misses(name):
        """Misses of the stage's four bounds in one loop; the leak checks are not bounds."""
        return [text for key, text in misses if key.split(":")[-1] == name
                and key.split(":")[-2] in BOUND_CHECKS]

    lines = [
        f"# Stage identifiability study at {corner}",
        "",
        "The study takes the reconfigurable stage alto_loop__trinv_1 in each loop kind and asks "
        "whether the six rows of the solve can tell the three measured devices (PG1, PG2, PD) "
        "apart, how much every other transistor and the error of the refined global shifts "
        "move their estimates, and whether one Newton update recovers shifts at the corners "
        "of the plus or minus 30 mV cube. The solve is in frequency with an offset column of "
        "-1/T^2, the image of a time common to every row. S is a central difference of "
        "2 mV, leaks are central differences of plus and minus 1 sigma of the mismatch law, "
        "and the common couplings are central differences of plus and minus 5 mV. "
        f"Generated from {run_label} at revision {revision}.",
        "",
        "## 1 Families that failed",
        "",
        "The stage families below failed in the design study of the design review (DR-1 and "
        "its section \"Stage study\"), in the inv_1 loop on scratch decks. Their figures are "
        "that study's and were not run again here.",
        "",
        "| Family | Condition number | Random error (PG, PD) | Why it failed |",
        "|---|---:|---:|---|",
    ]
    for family, condition, random, reason in FAILED_FAMILIES:
        lines.append(f"| {family} | {condition} | {random or 'not taken'} | {reason} |")

    lines += [
        "",
        "## 2 The stage in five loops",
        "",
        "Each figure below was measured in this run on the full cell, with the transmission "
        "gates and the calibrated row levels of the row table. The random error is the largest "
        "of the three estimates, and the corner figure the largest error after one update over "
        "the eight corners at zero globals and the four global corners at the worst of them.",
        "",
        "| Loop | Cond. P S | Cond. 3 by 3 | Random error (mV) | Corner, 1/T (mV) | "
        "Corner, T (mV) | Corner, ln T (mV) | Least share | Bounds |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    def largest(corners, domain):
        return f"{corners[domain]['largest_mv']:.3f}" if domain in corners else "not run"

    for name, entry in entries.items():
        corners = entry["corners"]
        share = min(value for row, value in entry["shares"].items() if row != "h")
        state = "met" if not loop_misses(name) else "missed"
        lines.append(
            f"| {name} | {entry['condition']:.2f} | {entry['pass_gate_condition']:.1f} | "
            f"{max(entry['random']['total_mv']):.3f} | {largest(corners, 'frequency')} | "
            f"{largest(corners, 'period')} | {largest(corners, 'log')} | {share:.3f} | {state} |")
    lines += [
        "",
        "The bounds are a condition number of 20, a random error of 0.35 mV at 1 sigma, "
        "1.5 mV on the corner cube in the frequency solve, and a share of 0.20. The T and "
        "ln T solves use the same corners with an offset column of 1 and 1/T, and are shown "
        "for comparison only.",
    ]
    compared = [name for name, entry in entries.items()
                if {"period", "log"} <= set(entry["corners"])]
    skipped = [name for name in entries if name not in compared]
    if skipped:
        lines[-1] += (f" In this run they ran in the {', '.join(compared) or 'none of the'} "
                      f"loop{'s' if len(compared) != 1 else ''} alone, and not in "
                      f"{', '.join(skipped)}.")
    if misses:
        lines += ["", "Missed in this run:", ""]
        for key, text in misses:
            state = "listed on signoff/pending" if key in listed else "not listed"
            lines.append(f"- {text} ({state})")

    lines += [
        "",
        "## 3 Sensitivities",
        "",
        "S is given in period for reading (ps/mV), though the solve uses it in frequency. The "
        "columns are PG1, PG2 and PD.",
        "",
        "| Loop | Row | Period (ps) | PG1 | PG2 | PD |",
        "|---|---|---:|---:|---:|---:|",
    ]
    rows = ("na_pg", "nb_pg", "nc_pg", "na_pd", "nb_pd", "nc_pd")
    for name, entry in entries.items():
        for row, period, values in zip(rows, entry["periods_ps"], entry["sensitivity_ps_per_mv"]):
            lines.append(f"| {name} | {row} | {period:.1f} | "
                         + " | ".join(f"{value:.3f}" for value in values) + " |")

    globals_found = data.get("refined_globals", {})
    lines += [
        "",
        "## 4 Random error",
        "",
        "Every local shift of every loop moves the estimates twice: through its leak into the "
        "stage of its own loop, and through the refined global shifts. The nMOS global is the "
        "mean of the fifteen measured totals and the pMOS global is solved from the five H "
        "periods with the nMOS global held, so both are linear in the local shifts through the "
        "loops' own H sensitivities. The two paths are summed device by device before the "
        "root sum of squares. The period-noise term is the precision rule's 0.1 mV for each "
        "of the two periods of a deviation. The leak noise of the central differences is "
        "taken out as the device count times its variance, from the period noise of section 7.",
        "",
        f"The refined globals' error at 1 sigma is {globals_found.get('n_mv', float('nan')):.3f} mV "
        f"(nMOS) and {globals_found.get('p_mv', float('nan')):.3f} mV (pMOS).",
        "",
        "| Loop | Estimate | Leaks (mV) | Global coupling (mV) | Noise (mV) | Total (mV) | "
        "nMOS coupling (mV/mV) | pMOS coupling (mV/mV) | Largest terms |",
        "|---|---|---:|---:|---:|---:|---:|---:|---|",
    ]
    for name, entry in entries.items():
        random = entry["random"]
        for index, estimate in enumerate(ESTIMATES):
            terms = ", ".join(f"{label} {share:.0%}" for label, share in random["largest"][index])
            lines.append(
                f"| {name} | {estimate} | {random['leak_mv'][index]:.3f} | "
                f"{random['coupling_mv'][index]:.3f} | {random['noise_mv']:.3f} | "
                f"{random['total_mv'][index]:.3f} | "
                f"{entry['couplings_mv_per_mv']['n'][index]:+.4f} | "
                f"{entry['couplings_mv_per_mv']['p'][index]:+.4f} | {terms} |")
    lines += [
        "",
        "The largest single leaks at 1 sigma are below (mV on PG1, PG2 and PD).",
        "",
        "| Loop | Device | Sigma (mV) | PG1 | PG2 | PD |",
        "|---|---|---:|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        for path, leak, sigma in entry["largest_leaks_mv"][:3]:
            lines.append(f"| {name} | {path} | {sigma:.2f} | "
                         + " | ".join(f"{value:+.4f}" for value in leak) + " |")

    lines += [
        "",
        "## 5 Corner cube",
        "",
        "Each corner shifts PG1, PG2 and PD by plus or minus 30 mV on top of the global "
        "shifts, which are zero for the eight corners and at their plus or minus 10 mV corners "
        "for the worst of them. The prediction and S are simulated at the true global shifts, "
        "so the cube tests the non-linearity of the update alone, and the error of the "
        "globals stands in the random error. Each run of the cube is a transient of 14 nominal "
        "periods. The figures are the largest of the three estimate errors.",
        "",
        "| Loop | Solve | Worst corner | First estimate (mV) | After one update (mV) | "
        "Global corners (mV) |",
        "|---|---|---|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        for domain, label in DOMAIN_NAMES.items():
            if domain not in entry["corners"]:
                continue
            found = entry["corners"][domain]
            worst = found["worst"]
            first = max(abs(value) for value in found["first_mv"][worst])
            after = max(abs(value) for value in found["cube_mv"][worst])
            at_globals = max(abs(value) for values in found["globals_mv"].values()
                             for value in values)
            lines.append(f"| {name} | {label} | {worst} | {first:.3f} | {after:.3f} | "
                         f"{at_globals:.3f} |")

    lines += [
        "",
        "## 6 Leak table against a second simulation",
        "",
        "Each loop was simulated twice more with every device outside the solve at 1 sigma, "
        "each signed to add to the estimate with the largest leak sum, and then with every "
        "sign reversed. The estimate of the first state, and half the difference of the two "
        "(which drops the even-order terms as the leak table's central differences do), are "
        "compared with the signed sum of the leak table (bound 10% for each). A miss of the "
        "first alone is the stage's own non-linearity at a state where every device stands "
        "at 1 sigma at once.",
        "",
        "| Loop | Estimate | Summed leaks (mV) | First state (mV) | Error | Central (mV) | Error |",
        "|---|---|---:|---:|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        check = entry["leak_check"]
        index = estimate_index(check)
        lines.append(f"| {name} | {ESTIMATES[index]} | {check['summed_mv'][index]:.4f} | "
                     f"{check['simulated_mv'][index]:.4f} | {100 * check['error']:+.1f}% | "
                     f"{check['central_mv'][index]:.4f} | {100 * check['central_error']:+.1f}% |")

    resolved = {name: entry["leak_check"]["resolved"] for name, entry in entries.items()
                if "resolved" in entry["leak_check"]}
    if resolved:
        lines += [
            "",
            "The same check was run on the resolved leaks alone. Every device whose leak into "
            "that estimate lies within 3 sigmas of the leak table's noise of zero stays at zero "
            "shift, in the state and in the sum. In the full state each sign follows a leak that "
            "holds noise, so every unresolved device adds about 0.8 noise sigmas to the summed "
            "table and nothing to the simulated move.",
            "",
            "| Loop | Estimate | Devices kept | Noise a leak (mV) | Summed leaks (mV) | "
            "State (mV) | Error | Central (mV) | Error |",
            "|---|---|---:|---:|---:|---:|---:|---:|---:|",
        ]
        for name, found in resolved.items():
            index = estimate_index(entries[name]["leak_check"])
            summed = found["summed_mv"][index]
            state, central = found["simulated_mv"][index], found["central_mv"][index]
            lines.append(f"| {name} | {ESTIMATES[index]} | {found['kept']} of "
                         f"{found['devices']} | {found['noise_mv']:.4f} | {summed:.4f} | "
                         f"{state:.4f} | {100 * (state / summed - 1):+.1f}% | {central:.4f} | "
                         f"{100 * (central / summed - 1):+.1f}% |")

    paired = {name: entry for name, entry in entries.items() if entry.get("leak_pairs")}
    if paired:
        lines += [
            "",
            "Where either check missed, the five devices of largest leak into that estimate "
            "were shifted two at a time, each at 1 sigma with its sign of the check (plus) and "
            "then both reversed (minus). The pair's move of the estimate is set against the sum "
            "of its two leaks in the table. The interaction is the plus move less that sum, and "
            "its share is taken of the check's own gap (the first state less the summed "
            "leaks). Its noise at 1 sigma is the resolution of one state (section 7) with the "
            "noise of the two leaks, given where the resolved check ran.",
            "",
            "| Loop | Pair | Summed (mV) | Plus (mV) | Minus (mV) | Central (mV) | "
            "Interaction (mV) | Its noise (mV) | Share of the gap |",
            "|---|---|---:|---:|---:|---:|---:|---:|---:|",
        ]
        for name, entry in paired.items():
            check = entry["leak_check"]
            index = estimate_index(check)
            gap = check["simulated_mv"][index] - check["summed_mv"][index]
            noise = ""
            if "resolved" in check:
                leak_noise = check["resolved"]["noise_mv"]
                noise = f"{math.hypot(entry['resolution_mv'][index], leak_noise, leak_noise):.4f}"
            for pair in entry["leak_pairs"]:
                summed, plus = pair["summed_mv"][index], pair["plus_mv"][index]
                minus = pair["minus_mv"][index]
                lines.append(f"| {name} | {' and '.join(pair['devices'])} | {summed:+.4f} | "
                             f"{plus:+.4f} | {minus:+.4f} | {(plus - minus) / 2:+.4f} | "
                             f"{plus - summed:+.4f} | {noise} | {(plus - summed) / gap:+.0%} |")

    lines += [
        "",
        "## 7 Period noise",
        "",
        f"The period noise at the study's settings is {precision['noise_fs']:.2f} fs "
        f"({data['relative_noise']:.3g} of the period), from the precision study run of the "
        f"same command ({precision['source']}). Carried into each estimate it gives the "
        "resolutions below, and the precision rule's figure is that noise in frequency times "
        "the 2-norm of the estimate rows of pinv([S | u]) (bound 0.1 mV).",
        "",
        "| Loop | Resolution PG1, PG2, PD (mV) | Rule figure (mV) |",
        "|---|---|---:|",
    ]
    for name, entry in entries.items():
        lines.append(f"| {name} | " + ", ".join(f"{v:.4f}" for v in entry["resolution_mv"])
                     + f" | {entry['rule_mv']:.4f} |")
    lines += [
        "",
        "## 8 Against the design study",
        "",
        "The design study gave, on scratch decks without the transmission gates and with a "
        "column of ones, condition numbers of 7.67 to 7.79, total random errors of 0.238 to "
        "0.286 mV with unrefined globals, worst corner errors of 0.18 to 0.32 mV in 1/T and "
        "1.25 to 1.31 mV in T, and shares of 0.73 to 0.86. Those were starting points, and the "
        "figures of section 2 replace them.",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Pilot of the estimator
# ----------------------------------------------------------------------------

def signs_text(signs):
    return "".join("+" if sign > 0 else "-" for sign in signs)


def shifts_beyond(results, limit):
    """(chip, loop, device, error) of every shift whose error after the update exceeds limit."""
    return [(result.chip.name, loop, path, float(stage.error[index]))
            for result in results for loop, stage in result.stages.items()
            for index, path in enumerate(loops.MEASURED_PATHS)
            if not abs(stage.error[index]) <= limit]


def pilot_report(results, worst, estimates, run_label, revision, chip_folder, bound=3e-3,
                 corner_bound=1.5e-3):
    """Markdown of the pilot's corner chips, each shift before and after the update."""
    if not results:
        raise ReportError("the pilot holds no chips")
    paths = loops.MEASURED_PATHS
    corner_count = sum(1 for result in results if result.chip.globals == {"n": 0.0, "p": 0.0})
    before = [abs(float(v)) for r in results for s in r.stages.values() for v in s.first_error]
    after = [abs(float(v)) for r in results for s in r.stages.values() for v in s.error]
    lines = [
        "# Pilot of the estimator at tt_025C_1v80",
        "",
        "The pilot runs committed corner chips through the five loops and the estimator with "
        "one update, before any drawn chip. In the first "
        f"{corner_count} chips the three measured totals of every stage stand at one corner of "
        "the plus or minus 30 mV cube and the global shifts are zero. The last "
        f"{len(results) - corner_count} put each loop's stage at the corner whose error after "
        "the update was largest in that loop, with the global shifts at their plus or minus "
        "10 mV corners. In every chip each device outside the solve is shifted by its global "
        "plus four times its share of the leak sum's root sum of squares, in its own sigmas, "
        "along its leak into the loop's estimate of largest leak sum, so that the outside "
        "devices together move that estimate by four times its leak term of the random error "
        "to first order. Every total of a chip stays within plus or minus 30 mV, the range of "
        "the specification, so the corner chips' measured totals stand at plus or minus 30 mV "
        "with the global shifts on the other devices and in the estimator's global steps. "
        f"The chip files are in {chip_folder}. Generated from {run_label} at revision "
        f"{revision}.",
        "",
        "Each run lasts the settling and measured periods plus two, nine periods of its own "
        "state's period predicted to first order from S at the nominal state.",
        "",
        "## 1 Summary",
        "",
        "The largest errors over every shift of every chip are below, against the bound of "
        f"{bound * 1e3:g} mV on each recovered total.",
        "",
        "| Shifts | Largest error before the update (mV) | Largest error after it (mV) | "
        f"Beyond {corner_bound * 1e3:g} mV | Beyond {bound * 1e3:g} mV |",
        "|---:|---:|---:|---:|---:|",
        f"| {len(after)} | {max(before) * 1e3:.3f} | {max(after) * 1e3:.3f} | "
        f"{sum(1 for value in after if not value <= corner_bound)} | "
        f"{sum(1 for value in after if not value <= bound)} |",
        "",
        f"The stage's requirements bound the error after one update at the cube's corners to "
        f"{corner_bound * 1e3:g} mV, which the stage study measured with the injected global "
        "shifts as the prediction's base. Here the base is the refined globals of the chain. "
        "The refined nMOS global is the mean of the 15 measured totals, and in a corner chip "
        "those totals share one corner, so it stands up to "
        f"{max(abs(r.refined[0] - r.chip.globals['n']) for r in results) * 1e3:.1f} mV from "
        "the injected global in these chips, and its coupling enters every estimate through "
        "the update's prediction. Section 2 gives the refined globals chip by chip.",
        "",
        "The worst corner of each loop, and the estimate into which its outside devices were "
        "placed, are below.",
        "",
        "| Loop | Worst corner (PG1, PG2, PD) | Outside devices placed along |",
        "|---|---|---|",
    ]
    for loop, signs in worst.items():
        lines.append(f"| {loop} | {signs_text(signs)} | {paths[estimates[loop]]} |")

    lines += [
        "",
        "## 2 Chips",
        "",
        "Each chip's global shifts as injected, from the H periods (coarse) and after the "
        "first solve (refined), are below with its largest errors.",
        "",
        "| Chip | Global n (mV) | Global p (mV) | Coarse n, p (mV) | Refined n, p (mV) | "
        "Updates | Largest before (mV) | Largest after (mV) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for result in results:
        chip = result.chip
        first = max(abs(float(v)) for s in result.stages.values() for v in s.first_error)
        last = max(abs(float(v)) for s in result.stages.values() for v in s.error)
        lines.append(f"| {chip.name} | {chip.globals['n'] * 1e3:+.1f} | "
                     f"{chip.globals['p'] * 1e3:+.1f} | {result.coarse[0] * 1e3:+.2f}, "
                     f"{result.coarse[1] * 1e3:+.2f} | {result.refined[0] * 1e3:+.2f}, "
                     f"{result.refined[1] * 1e3:+.2f} | {result.updates} | {first * 1e3:.3f} | "
                     f"{last * 1e3:.3f} |")

    first_conditions = [s.first_condition for r in results for s in r.stages.values()]
    update_conditions = [s.update_condition for r in results for s in r.stages.values()]
    pass_gates = [s.update_pass_gate for r in results for s in r.stages.values()]
    lines += [
        "",
        "## 3 Condition numbers",
        "",
        "The 2-norm condition number of P S of every solve, and of the plain 3 by 3 S of the "
        "pass-gate rows in the update, are below.",
        "",
        "| Solve | Least | Median | Greatest |",
        "|---|---:|---:|---:|",
    ]
    for name, values in (("first, S at the nominal state", first_conditions),
                         ("update, S at the first estimates", update_conditions),
                         ("pass-gate 3 by 3 in the update", pass_gates)):
        lines.append(f"| {name} | {min(values):.2f} | {float(np.median(values)):.2f} | "
                     f"{max(values):.2f} |")

    lines += [
        "",
        "## 4 Every shift",
        "",
        "Every recovered total is below against the injected one. The errors are the "
        "estimate less the injected total.",
        "",
        "| Chip | Loop | Device | Injected (mV) | First (mV) | Updated (mV) | Error before (mV) "
        "| Error after (mV) |",
        "|---|---|---|---:|---:|---:|---:|---:|",
    ]
    for result in results:
        for loop, stage in result.stages.items():
            for index, path in enumerate(paths):
                lines.append(f"| {result.chip.name} | {loop} | {path} | "
                             f"{stage.truth[index] * 1e3:+.3f} | {stage.first[index] * 1e3:+.3f} | "
                             f"{stage.updated[index] * 1e3:+.3f} | "
                             f"{stage.first_error[index] * 1e3:+.3f} | "
                             f"{stage.error[index] * 1e3:+.3f} |")
    missed, beyond = shifts_beyond(results, bound), shifts_beyond(results, corner_bound)
    lines += ["", "## 5 Misses", ""]
    if beyond:
        lines.append(f"The shifts below lie beyond the {corner_bound * 1e3:g} mV corner bound "
                     f"after the update.")
        lines.append("")
        lines += [f"- {chip} {loop} {path}: {error * 1e3:+.3f} mV" for chip, loop, path, error
                  in beyond]
        lines.append("")
    if missed:
        lines.append(f"The shifts below miss the {bound * 1e3:g} mV bound and stand on "
                     f"signoff/pending by chip, loop and device.")
        lines.append("")
        lines += [f"- {chip} {loop} {path}: {error * 1e3:+.3f} mV" for chip, loop, path, error
                  in missed]
    else:
        lines.append(f"Every recovered total lies within {bound * 1e3:g} mV of the injected one.")
    return "\n".join(lines) + "\n"
