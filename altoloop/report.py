# ----------------------------------------------------------------------------
# report.py: short committed reports from run outputs
# ----------------------------------------------------------------------------

import csv
import json
import math
import subprocess
from pathlib import Path

import numpy as np


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Characterisation summary
# ----------------------------------------------------------------------------

def summary(library, seconds, revision):
    """What a characterisation run measured, for the report."""
    cells = {}
    for model in library.cells + library.left_out:
        between = {}
        for (related, output, sense, kind), worst in model.between.items():
            score, slew, load, value, predicted = worst
            between[f"{related}-{output} {sense} {kind}"] = {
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
            "between": between,
        }
    return {
        "library": library.name, "corner": library.corner.name, "command": library.command,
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
# Library report
# ----------------------------------------------------------------------------

def library_report(summary_path, signoff_report_path, reference_csv, run_label):
    data = json.loads(Path(summary_path).read_text())
    signoff = json.loads(Path(signoff_report_path).read_text())
    corner = data["corner"]
    medians, counts, overall = kit_errors(reference_csv)
    stated = signoff_figure(signoff, f"kit_median_error_{corner}_plain_pct")
    if abs(stated - overall) > 0.01:
        raise ReportError(f"median of the reference table {overall:.3f}% is not signoff's "
                          f"{stated:.3f}%: the table was not read as signoff reads it")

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
        "## 2 Error against the kit's tables",
        "",
        "The median error of every delay and slew entry against the kit's own tables of the "
        "same corner is below, from signoff's reference comparison of plain netlists "
        "(bound 25%).",
        "",
        "| Cell | Entries | Median error |",
        "|---|---:|---:|",
    ]
    for cell, median in medians.items():
        lines.append(f"| {cell} | {counts[cell]} | {median:.1f}% |")
    lines.append(f"| all | {sum(counts.values())} | {overall:.1f}% |")
    lines += [
        "",
        "## 3 Grids and error between grid points",
        "",
        "Each cell starts on a geometric grid of 8 slews (10 ps to 1.5 ns) and 8 loads "
        "(0.5 fF to 180 fF). Wherever a table misses 5% or 2 ps at the middle of a grid "
        "interval, that interval is split in both axes and the middles are simulated again. "
        "The worst remaining error of each cell is given as a share of that bound.",
        "",
        "| Cell | Slews | Loads | Refinements | Worst table | Share of bound |",
        "|---|---:|---:|---:|---|---:|",
    ]
    for cell, figures in data["cells"].items():
        gated = {k: v for k, v in figures["between"].items() if "power" not in k}
        name, worst = max(gated.items(), key=lambda item: item[1]["share_of_bound"])
        lines.append(f"| {cell} | {figures['slews']} | {figures['loads']} | "
                     f"{figures['refinements']} | {name} | {worst['share_of_bound']:.2f} |")
    lines += [
        "",
        "## 4 Capacitance and leakage",
        "",
        "Pin capacitance is the median over the grid of the charge drawn from the input's "
        "source over each edge, divided by VDD. Leakage is taken at a gmin of 1e-15 S.",
        "",
        "| Cell | Pin | Rise (fF) | Fall (fF) | Grid range (fF) |",
        "|---|---|---:|---:|---|",
    ]
    for cell, figures in data["cells"].items():
        for pin, rise in figures["rise_capacitance_ff"].items():
            low, high = figures["capacitance_spread_ff"][pin]
            lines.append(f"| {cell} | {pin} | {rise:.3f} | "
                         f"{figures['fall_capacitance_ff'][pin]:.3f} | {low:.3f} to {high:.3f} |")
    lines += ["", "| Cell | State | Leakage (pW) |", "|---|---|---:|"]
    for cell, figures in data["cells"].items():
        for state, power in figures["leakage_pw"].items():
            lines.append(f"| {cell} | {state} | {power:.4g} |")
    lines += [
        "",
        "## 5 Sign-off",
        "",
        "signoff's checks of this library are listed below, with the items that failed.",
        "",
        "| Check | Status | Items passed | Items failed |",
        "|---|---|---:|---|",
    ]
    checks = signoff.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{signoff_report_path}: no checks in the signoff report")
    for name, check in checks.items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        failed = [item["name"] for item in items if item.get("status") not in ("pass", None)]
        lines.append(f"| {name} | {check.get('status', 'unknown')} | {passed} of {len(items)} | "
                     f"{', '.join(failed)} |")
    left = [cell for cell, figures in data["cells"].items() if not figures["written"]]
    if left:
        lines += ["", "Left out of the library for a between-point miss: " + ", ".join(left) + "."]
    return "\n".join(lines) + "\n"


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
        "## 1 Rows",
        "",
        "The rows below were measured in this run. Z's rate is its discharge rate through the "
        "buffer trip point, and G is its largest distance from VP at Z's trip crossings.",
        "",
        "| Loop | Row | VB (V) | VP (V) | Period (ps) | Z rate (V/ns) | Stage share | "
        "G from VP (mV) |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        for row, values in entry["rows"].items():
            result = rows_measured[name][row]
            lines.append(f"| {name} | {row} | {values['vb']:.5f} | {values['vp']:.5f} | "
                         f"{result.period * 1e12:.3f} | {result.rate * 1e-9:.4f} | "
                         f"{result.share:.3f} | {result.g_error * 1e3:.3f} |")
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
