# ----------------------------------------------------------------------------
# cli.py: the alto-loop command
# ----------------------------------------------------------------------------

import argparse
import json
import os
import resource
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altoloop import (budget, chips, correlate, estimate, liberty, loops, mapping, ngspice,
                      precision, proof, report, standin, study, trinv)
from altoloop import characterize as chars

FIRST_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
LOOP_CELLS = FIRST_CELLS + ("sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__a21oi_1",
                            "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__clkinv_4")
DEFAULT_CORNER = "tt_025C_1v80"
STAGE_LIMITS = Path("signoff") / "alto_loop_stage.limits.toml"


def library_folder(corner):
    return Path("build") / "lib" / corner


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterize_once(cells, corner, runs, workers, runs_per_session, command=None, **options):
    command = command or "alto-loop characterize --corner " + corner + " --cells " + " ".join(cells)
    started, cpu = time.monotonic(), child_cpu()
    library = chars.characterize(cells, corner, folder=runs, workers=workers,
                                 runs_per_session=runs_per_session, command=command, **options)
    return library, time.monotonic() - started, child_cpu() - cpu


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def run_characterize(args):
    if args.stage is not None:
        return run_stage_characterize(args)
    revision = report.git_revision()
    if args.carry and not Path(args.carry).is_file():
        raise ValueError(f"{args.carry}: no library to carry cells from")
    command = command_line(args) if args.carry else None
    library, seconds, _ = characterize_once(args.cells, args.corner, args.runs, args.workers,
                                            args.runs_per_session, command, report=chars.progress)
    folder = Path(args.out).parent if args.out else library_folder(args.corner)
    out = Path(args.out) if args.out else folder / "alto_loop.lib"
    liberty.write_library(library, out, base=args.carry)
    data = report.summary(library, seconds, revision)
    if args.carry:
        data["carried"] = liberty.carried_cells(library, Path(args.carry).read_text(), args.carry)
    (folder / "summary.json").write_text(json.dumps(data, indent=1))
    print_characterized(out, library, data, seconds)
    return 0


def print_characterized(out, library, data, seconds):
    print(f"{out}: {len(library.cells)} cells characterised, {data['runs']} runs in "
          f"{data['sessions']} sessions, {seconds:.1f} s")
    for name in data.get("carried", []):
        print(f"  {name}: carried from the base library as it stands")
    for name, cell in data["cells"].items():
        gated = {k: v for k, v in cell["between"].items() if "power" not in k}
        worst_name, worst = max(gated.items(), key=lambda item: item[1]["share_of_bound"])
        print(f"  {name}: {cell['slews']} slews x {cell['loads']} loads after "
              f"{cell['refinements']} refinements, worst between points {worst_name} at "
              f"{worst['share_of_bound']:.2f} of the bound")
    # A cell left out fails sign-off by name until signoff/pending lists it
    # with its measured error.
    for model in library.left_out:
        print(f"left out: {model.cell.name} misses the between-point bound", file=sys.stderr)


def stage_library_path(corner_name, suffix):
    return library_folder(corner_name) / trinv.library_file(suffix)


def run_stage_characterize(args):
    """The stage's library at each bias pair of the corner's rows, the pairs read from
    the locked stage limits and held to the row table within 0.1 mV."""
    revision = report.git_revision()
    root = trinv.project_root()
    corners = [c for c in chars.biased_corners(root / STAGE_LIMITS) if c.kit_corner == args.corner]
    rows = loops.table_path(args.corner)
    by_suffix = trinv.check_row_levels(corners, loops.read_table(rows), args.corner, str(rows))
    wanted = args.stage or list(by_suffix)
    unknown = [suffix for suffix in wanted if suffix not in by_suffix]
    if unknown:
        raise ValueError(f"no stage corner {', '.join(unknown)}; the corners are "
                         f"{', '.join(by_suffix)}")
    cell = trinv.stage_cell()
    for suffix in wanted:
        corner = by_suffix[suffix]
        command = f"alto-loop characterize --corner {args.corner} --stage {suffix}"
        started = time.monotonic()
        library = chars.characterize([cell], corner=corner, folder=args.runs, workers=args.workers,
                                     runs_per_session=args.runs_per_session, command=command,
                                     name=f"alto_loop_stage_{corner.name}", report=chars.progress)
        seconds = time.monotonic() - started
        out = stage_library_path(args.corner, suffix)
        liberty.write_library(library, out)
        data = report.summary(library, seconds, revision)
        (out.parent / f"summary_stage_{suffix}.json").write_text(json.dumps(data, indent=1))
        print_characterized(out, library, data, seconds)
    return 0


def run_all(args):
    """The tt library, the five loops' rows and the proof's chips through the estimator.

    A failed run is reported by chip and loop and never run again; the proof's figures go
    to build/proof, and reports/proof_CORNER.md is written from them by `alto-loop report
    --proof`."""
    command = command_line(args)
    clock = proof.Clock()
    revision = report.git_revision()
    args.cells = list(LOOP_CELLS)
    args.out = None
    args.carry = None
    args.stage = None
    mark = clock.mark()
    status = run_characterize(args)
    clock.part("library", mark)
    if status:
        return status
    args.loops, args.calibrate, args.report = list(loops.KINDS), False, None
    args.stage, args.rows = None, None
    mark = clock.mark()
    status = run_loops(args)
    clock.part("loops", mark)
    if status:
        return status

    mark = clock.mark()
    corner = chars.Corner.from_name(args.corner)
    devices = chips.chip_devices(corner)
    table = loops.stage_table(loops.table_path(args.corner))
    tally = []
    estimator = estimator_for(args, corner, table, keep_going=True, tally=tally)
    results = estimator.estimate(proof.proof_chips(devices, args.seed, args.count))
    clock.part("proof", mark)
    run = {"command": command, "revision": revision, "cores": len(os.sched_getaffinity(0)),
           "workers": ngspice.worker_count(args.workers), "scheduler": ngspice.SCHEDULER,
           "runs_per_session": args.runs_per_session, "cache": proof.shown_path(ngspice.cache_folder()),
           **clock.whole(), "parts": clock.parts, "batches": tally,
           "peak_memory": proof.peak_memory_kb(), "ended": time.strftime("%Y-%m-%d %H:%M:%S %Z")}
    path = proof.write_data(proof.proof_data(results, run, devices, args.seed, args.count,
                                             estimator.cases.values()),
                            Path(args.figures or proof_figures(args.corner)))
    for result in results:
        if result.failed:
            for loop, tag, error in result.failures:
                print(f"chip {result.chip.name} loop {loop}: state {tag} failed: {error}",
                      file=sys.stderr)
        else:
            print("\n".join(chip_lines(result)))
    misses = estimate.recovery_misses(results, "plan:proof")
    print(f"{path}: {args.count} chips from seed {args.seed}, {len(misses)} misses, "
          f"{run['wall_seconds']:.0f} s wall, {run['cpu_seconds']:.0f} s CPU")
    for _, text in misses:
        print(f"miss: {text}", file=sys.stderr)
    return 1 if misses else 0


def command_line(args):
    return " ".join(["alto-loop", *args.argv])


def run_correlate(args):
    corner = chars.Corner.from_name(args.corner)
    return correlate.run(args, corner, loop_settings(args), report.git_revision())


def proof_figures(corner):
    return Path("build") / "proof" / f"proof_{corner}.json"


def run_report(args):
    if args.proof:
        return run_proof_report(args)
    folder = library_folder(args.corner)
    corners = [c for c in chars.biased_corners(trinv.project_root() / STAGE_LIMITS)
               if c.kit_corner == args.corner]
    pairs = trinv.row_corners(corners, args.corner)
    summaries = {pair: folder / f"summary_stage_{pair}.json" for pair in pairs}
    missing = [str(path) for path in summaries.values() if not path.is_file()]
    if missing:
        raise ValueError(f"no stage summary {', '.join(missing)}: run alto-loop characterize "
                         f"--stage first")
    text = report.library_report(
        folder / "summary.json", Path("build/signoff/alto_loop/report.json"),
        Path(f"build/signoff/alto_loop/models/reference.{args.corner}.csv"), args.label,
        stage=(summaries, Path("build/signoff/alto_loop_stage/report.json")))
    out = Path("reports") / f"library_{args.corner}.md"
    out.write_text(text)
    print(out)
    return 0


def run_proof_report(args):
    """reports/proof_CORNER.md, its PNG and JSON, from the figures of one run of
    alto-loop all, with the performance sample and the cached pass where they exist."""
    figures = Path(args.figures or proof_figures(args.corner))
    data = proof.read_data(figures)
    performance = optional_json(Path(args.performance or figures.with_name(
        f"performance_{args.corner}.json")), bool(args.performance))
    cached = None
    cached_path = Path(args.cached) if args.cached else None
    if cached_path:
        again = proof.read_data(cached_path)
        if again["chips"] != data["chips"]:
            raise proof.ProofError(f"{cached_path}: the pass from the cache does not give the "
                                   f"first pass's figures in {figures}")
        cached = again["run"]
    earlier = proof.read_data(args.earlier) if args.earlier else None
    stem = Path("reports") / f"proof_{args.corner}"
    text, found = proof.report(data, args.label, performance, cached,
                               image=f"{stem.name}.png", earlier=earlier)
    proof.write_histograms(found, stem.with_suffix(".png"))
    stem.with_suffix(".md").write_text(text)
    stem.with_suffix(".json").write_text(json.dumps(
        proof.report_figures(data, found, args.label, performance, cached), indent=1) + "\n")
    if args.fixture:
        fixture = proof.known_answer(data, estimate.CROSS_LOOP, f"alto-loop report --proof "
                                                                f"--fixture {args.fixture}")
        Path(args.fixture).write_text(json.dumps(fixture, indent=1) + "\n")
        print(args.fixture)
    print(stem.with_suffix(".md"))
    return report_misses(found["misses"], loops.pending_keys(), "plan:proof:")


def optional_json(path, required):
    if not path.exists() and not required:
        return None
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise proof.ProofError(f"{path}: not a figures file: {error}") from None


def run_proof_benchmark(args):
    """The performance sample: the first 100 measured runs of the proof, afresh without the
    cache, in sessions on one worker, one process a run, and sessions on every worker."""
    corner = chars.Corner.from_name(args.corner)
    devices = chips.chip_devices(corner)
    table = loops.stage_table(loops.table_path(args.corner))
    estimator = estimator_for(args, corner, table)
    estimator.prepare()
    batches = proof.sample_batches(estimator, devices, corner)
    folder = Path(args.runs) / "proof-sample"
    workers = ngspice.worker_count(args.workers)
    found = {"revision": report.git_revision(), "command": command_line(args),
             "sample": {"runs": sum(len(runs) for _, runs in batches),
                        "runs_per_session": proof.SAMPLE_SESSION,
                        "chips": proof.SAMPLE_CHIPS}}
    plots = {}
    for name, count, size in (("sessions_one_worker", 1, proof.SAMPLE_SESSION),
                              ("single_one_worker", 1, 1),
                              ("sessions_many_workers", workers, proof.SAMPLE_SESSION)):
        started = time.monotonic()
        result = ngspice.run_batch(batches, folder / name, workers=count, runs_per_session=size,
                                   label=f"sample: {name}")
        found[name] = {"wall_seconds": time.monotonic() - started,
                       "cpu_seconds": result.cpu_seconds, "sessions": len(result.sessions),
                       "workers": count, "peak_rss_kb": result.peak_rss_kb}
        plots[name] = result.plots
        print(f"{name}: {found[name]['wall_seconds']:.1f} s wall, "
              f"{found[name]['cpu_seconds']:.1f} s CPU in {len(result.sessions)} sessions")
    names = list(plots)
    found["identical"] = all(proof.same_plots(plots[names[0]], plots[other])
                             for other in names[1:])
    jobs = [(deck, [], folder / "load" / f"{deck.name}.{repeat}")
            for deck, _ in batches for repeat in range(proof.LOAD_REPEATS)]
    loads = ngspice.run_all(jobs, 1)
    found["load"] = {"sessions": len(loads),
                     "cpu_seconds": float(np.mean([session.cpu_seconds for session in loads]))}
    out = proof_figures(args.corner).with_name(f"performance_{args.corner}.json")
    out.write_text(json.dumps(found, indent=1) + "\n")
    print(out)
    return 0 if found["identical"] else 1


def run_benchmark(args):
    if args.proof:
        return run_proof_benchmark(args)
    if not args.label:
        raise ValueError("the session benchmark needs --label")
    revision = report.git_revision()
    runs = Path(args.runs) / "benchmark"
    session, session_wall, session_cpu = characterize_once(
        list(FIRST_CELLS), args.corner, runs / "sessions", args.workers, args.runs_per_session)
    single, single_wall, single_cpu = characterize_once(
        list(FIRST_CELLS), args.corner, runs / "single", args.workers, 1)
    identical = (liberty.library_text(session).split("*/", 1)[1]
                 == liberty.library_text(single).split("*/", 1)[1])
    results = {
        "cells": list(FIRST_CELLS), "corner": args.corner,
        "workers": args.workers or ngspice.default_workers(),
        "runs_per_session": args.runs_per_session, "identical": identical,
        "sessions": {"runs": sum(len(s.results) for s in session.sessions),
                     "sessions": len(session.sessions), "wall": session_wall, "cpu": session_cpu},
        "single": {"runs": sum(len(s.results) for s in single.sessions),
                   "sessions": len(single.sessions), "wall": single_wall, "cpu": single_cpu},
    }
    out = Path("reports") / "benchmark_sessions.md"
    out.write_text(report.benchmark_report(results, args.label, revision))
    print(out)
    return 0 if identical else 1


def loop_settings(args):
    return loops.Settings(Path(args.runs) / "loops" / args.corner, ngspice.cache_folder(),
                          args.workers, args.runs_per_session)


# ----------------------------------------------------------------------------
# Stage netlist and row table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    """The stage netlist and row table of a run, and where its reports go."""
    stage: Path
    rows: Path
    committed: bool

    @property
    def reports(self):
        return Path("reports") if self.committed else Path("build") / "reports"

    def options(self):
        if self.committed:
            return ""
        return f" --stage {self.stage} --rows {self.rows}"


def candidate(args):
    """The committed stage and rows, or a probe's, which never touches the committed files."""
    own_stage, own_rows = trinv.netlist_path(), loops.table_path(args.corner)
    stage = trinv.checked_netlist(args.stage) if args.stage else own_stage
    rows = Path(args.rows) if args.rows else own_rows
    same_stage = trinv.netlist_digest(stage) == trinv.netlist_digest(own_stage)
    same_rows = rows.resolve() == own_rows.resolve()
    if not same_stage and same_rows:
        raise loops.LoopError(f"--stage {stage} is not the committed stage netlist, so it needs "
                              f"a row table of its own (--rows), not {own_rows}")
    return Candidate(stage, rows, same_stage and same_rows)


def run_loops(args):
    corner = chars.Corner.from_name(args.corner)
    settings = loop_settings(args)
    chosen_paths = candidate(args)
    path = chosen_paths.rows
    if args.calibrate:
        revision = report.git_revision()
        stage = loops.stage_entry(chosen_paths.stage)
        # read before the runs, so a garbled table fails first; loops calibrated for
        # another netlist or run setting are dropped, not merged
        data = loops.read_table(path) if path.exists() else {}
        kept = data["loops"] if data and not loops.stage_mismatch(data, chosen_paths.stage) \
            else {}
        found = loops.calibrate(args.loops, corner, settings, stage_path=chosen_paths.stage)
        merged = {**kept, **found}
        loops.write_table({
            "generator": f"alto-loop loops --calibrate --corner {args.corner}"
                         f"{chosen_paths.options()} --loops " + " ".join(args.loops),
            "note": "Generated file: levels and nominal rows of the reconfigurable stage",
            "corner": args.corner, "revision": revision, "stage": stage,
            "steps_a_period": loops.STEPS_A_PERIOD, "reltol": loops.RELTOL,
            "loops": {name: merged[name] for name in loops.KINDS if name in merged},
        }, path)
        print(f"{path}: {len(found)} loops calibrated")

    table = loops.stage_table(path, chosen_paths.stage)
    chosen = {name: table["loops"][name] for name in args.loops if name in table["loops"]}
    absent = [name for name in args.loops if name not in chosen]
    if absent:
        raise loops.LoopError(f"{path}: no rows for loop {', '.join(absent)}")
    measured = loops.run_rows(chosen, corner, settings, stage_path=chosen_paths.stage)
    print(loops.summary_lines(chosen, measured))
    misses = loops.check_rows(chosen, measured)
    listed = loops.listed_misses(misses, loops.pending_keys())
    for key, text in misses:
        print(f"{'listed' if key in listed else 'miss'}: {text}",
              file=sys.stdout if key in listed else sys.stderr)
    if args.report:
        write_loops_report(args, {**table, "loops": chosen}, corner, measured, chosen_paths)
    return 1 if any(key not in listed for key, _ in misses) else 0


def write_loops_report(args, table, corner, measured, chosen_paths):
    revision = report.git_revision()
    stage = chosen_paths.stage
    bench = Path(args.runs) / "loops_bench" / args.corner
    if bench.exists():
        shutil.rmtree(bench)
    times = budget.one_core_times(table, corner, bench / "times", args.workers, stage_path=stage)
    session_bench = budget.session_benchmark(table, corner, "inv_1", bench / "sessions",
                                             stage_path=stage)
    cache_bench = budget.cache_benchmark(table, corner, bench / "runs", bench / "cache",
                                         args.workers, stage_path=stage)
    text = report.loops_report(table, times, session_bench, cache_bench,
                               budget.proof_budget(times), args.report, revision, measured)
    out = chosen_paths.reports / f"loops_{args.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)


def study_paths(corner, folder=Path("reports")):
    return (folder / f"stage_study_{corner}.md", folder / f"stage_study_{corner}.json")


def run_study(args):
    corner = chars.Corner.from_name(args.corner)
    settings = loops.Settings(Path(args.runs) / "study" / args.corner, ngspice.cache_folder(),
                              args.workers, args.runs_per_session)
    chosen_paths = candidate(args)
    stage = chosen_paths.stage
    table = loops.stage_table(chosen_paths.rows, stage)
    keys = loops.pending_keys()
    if args.sample:
        return study_sample(args, corner, table, settings, keys, chosen_paths)
    if args.standin:
        return write_standin(args, corner, table, settings, chosen_paths)

    revision = report.git_revision()
    precision_found = precision.precision_study(
        study.loop_case("inv_1", table, corner, stage_path=stage), corner, settings,
        stage_path=stage)
    print(precision_lines(precision_found))
    if args.precision:
        if args.report:
            precision_path = chosen_paths.reports / f"precision_{args.corner}.md"
            precision_path.parent.mkdir(parents=True, exist_ok=True)
            precision_path.write_text(precision.precision_report(precision_found, args.report,
                                                                 revision))
            print(precision_path)
        return 0
    relative_noise, noise = precision.own_noise(precision_found.sweeps)
    result = study.full_study(args.loops, table, corner, settings, relative_noise,
                              args.compare, stage)
    data = study.summary(result)
    for name, entry in data["loops"].items():
        random = entry.get("random", {}).get("total_mv")
        corners = ", ".join(f"{found['largest_mv']:.3f} mV in {report.DOMAIN_NAMES[domain]}"
                            for domain, found in entry["corners"].items())
        print(f"{name}: condition {entry['condition']:.2f} (3 by 3 "
              f"{entry['pass_gate_condition']:.1f}), random error "
              f"{max(random) if random else float('nan'):.3f} mV, corner {corners}")
    for name, pairs in result.pairs.items():
        estimate = result.leak_checks[name][2]
        pair = study.largest_interaction(pairs, estimate)
        print(f"{name}: largest pair interaction {pair.first} and {pair.second}, "
              f"{pair.interaction[estimate] * 1e3:+.4f} mV on "
              f"{loops.MEASURED_PATHS[estimate]}")
    status = report_misses(result.misses, keys)
    if args.report:
        text, summary_path = study_paths(args.corner, chosen_paths.reports)
        summary_path.parent.mkdir(parents=True, exist_ok=True)
        data["generator"] = (f"alto-loop study --corner {args.corner}{chosen_paths.options()} "
                             f"--report")
        data["note"] = "Generated file: figures of the stage study for its report"
        data["revision"] = revision
        summary_path.write_text(json.dumps(data, indent=1) + "\n")
        own = {"noise_fs": noise * 1e15,
               "source": str(chosen_paths.reports / f"precision_{args.corner}.md")}
        text.write_text(report.stage_study_report(data, own, args.report, revision, keys))
        precision_path = chosen_paths.reports / f"precision_{args.corner}.md"
        precision_path.write_text(precision.precision_report(precision_found, args.report,
                                                             revision))
        print(text, summary_path, precision_path)
    return status


def write_standin(args, corner, table, settings, chosen_paths):
    """The linear period model of the five loops from the study's small-signal runs."""
    cases = [loops.loop_case(name, table, corner, stage_path=chosen_paths.stage)
             for name in loops.KINDS]
    loops.run_states(cases, {case.name: study.small_signal_states(case.devices)
                             for case in cases}, corner, settings, "stand-in: small-signal states")
    model = standin.model_from_cases(cases)
    standin.write_model(model, args.standin, f"alto-loop study --corner {args.corner} --standin "
                                             f"{args.standin}", report.git_revision())
    print(f"{args.standin}: linear period model of {', '.join(model)}")
    return 0


def precision_lines(found):
    lines = [f"{'steps':>5} {'reltol':>7} {'row':<6} {'noise (fs)':>10} {'rule (mV)':>9} "
             f"{'share':>6} {'s a run':>7}"]
    for sweep in found.sweeps:
        seconds = "cached" if sweep.seconds is None else f"{sweep.seconds:.2f}"
        lines.append(f"{sweep.accuracy[0]:>5} {precision.number_text(sweep.accuracy[1]):>7} "
                     f"{sweep.row:<6} {sweep.figures.noise * 1e15:>10.3f} "
                     f"{sweep.rule * 1e3:>9.5f} {sweep.rule / precision.RULE_LIMIT:>6.1%} "
                     f"{seconds:>7}")
    try:
        choice, seconds = precision.cheapest(found.sweeps)
        lines.append(f"cheapest within {precision.CHOICE_SHARE:.0%} of the limit: "
                     f"{precision.pair_text(choice)}, {seconds:.2f} s a run")
    except precision.PrecisionError as error:
        lines.append(f"no setting chosen: {error}")
    return "\n".join(lines)


def report_misses(misses, keys, listable="plan:stage:"):
    """Print each miss; only rows of the pending list under listable may stand."""
    status = 0
    for key, text in misses:
        listed = key in keys and key.startswith(listable)
        print(f"{'listed' if listed else 'miss'}: {text}",
              file=sys.stdout if listed else sys.stderr)
        status = status or (0 if listed else 1)
    return status


SAMPLE_CONDITION_RELATIVE = 0.01   # fresh condition number against the committed study


def study_sample(args, corner, table, settings, keys, chosen_paths):
    _, summary_path = study_paths(args.corner, chosen_paths.reports)
    try:
        committed = json.loads(summary_path.read_text())["loops"]
    except (OSError, ValueError, KeyError) as error:
        raise study.StudyError(f"{summary_path}: no committed stage study to compare ({error})") \
            from None
    cases, found = study.sample(args.loops, table, corner, settings, chosen_paths.stage)
    misses = []
    for case in cases:
        solve, pass_gate, period_solve = found[case.name]
        print(f"{case.name}: S (ps/mV; PG1, PG2, PD)")
        for row, values in zip(loops.SOLVE_ROWS, period_solve.sensitivity * 1e9):
            print(f"  {row:<6} " + " ".join(f"{value:9.4f}" for value in values))
        print(f"  condition number of P S {solve.condition:.3f}, of the pass-gate 3 by 3 "
              f"{pass_gate:.2f}")
        misses += sample_misses(case.name, solve.condition, committed, summary_path)
    return report_misses(misses, keys)


def sample_misses(loop, condition, committed, source="committed study"):
    """A fresh condition number against the committed study and the bound, as (key, text)."""
    before = committed.get(loop, {}).get("condition") if isinstance(committed, dict) else None
    if isinstance(before, bool) or not isinstance(before, (int, float)) or not before > 0:
        raise study.StudyError(f"{source}: no committed condition number of loop {loop}")
    misses = []
    error = abs(condition - before) / before
    if not error <= SAMPLE_CONDITION_RELATIVE:
        misses.append((f"study:sample:{loop}",
                       f"loop {loop}: condition number {condition:.3f} against {before:.3f} "
                       f"committed ({100 * error:.2f}%, bound {100 * SAMPLE_CONDITION_RELATIVE:g}%)"))
    if not condition <= study.CONDITION_BOUND:
        misses.append((f"plan:stage:condition:{loop}",
                       f"condition number of P S is {condition:.2f} in the {loop} loop "
                       f"(bound {study.CONDITION_BOUND:g})"))
    return misses


# ----------------------------------------------------------------------------
# Virtual chips and the estimator
# ----------------------------------------------------------------------------

def estimator_for(args, corner, table, keep_going=False, tally=None):
    settings = loops.Settings(Path(args.runs) / "estimate" / args.corner, ngspice.cache_folder(),
                              args.workers, args.runs_per_session, tally)
    cases = [loops.loop_case(name, table, corner) for name in loops.KINDS]

    def run(chosen, states_by_loop, label):
        return loops.run_states(chosen, states_by_loop, corner, settings, label, keep_going)

    return estimate.Estimator(cases, run)


def run_chips(args):
    corner = chars.Corner.from_name(args.corner)
    devices = chips.chip_devices(corner)
    args.out = args.out or ("build/pilot" if args.pilot else "build/chips")
    if args.pilot:
        return run_pilot(args, corner, devices)
    generator = (f"alto-loop chips --seed {args.seed} --count {args.count}"
                 + (f" --apart {args.apart:g}" if args.apart else "") + f" --out {args.out}")
    for seed in range(args.seed, args.seed + args.count):
        chip = chips.draw(seed, devices, args.apart * 1e-3)
        path = chips.write_chip(chip, Path(args.out) / f"{chip.name}.json", generator)
        print(f"{path}: globals n {chip.globals['n'] * 1e3:+.3f} mV, p "
              f"{chip.globals['p'] * 1e3:+.3f} mV")
    return 0


def chip_lines(result):
    chip = result.chip
    lines = [f"chip {chip.name}: globals n {chip.globals['n'] * 1e3:+.3f} p "
             f"{chip.globals['p'] * 1e3:+.3f} mV, coarse n {result.coarse[0] * 1e3:+.3f} p "
             f"{result.coarse[1] * 1e3:+.3f} mV, refined n {result.refined[0] * 1e3:+.3f} p "
             f"{result.refined[1] * 1e3:+.3f} mV, {result.updates} update",
             f"  {'loop':<9} {'device':<12} {'injected':>9} {'first':>9} {'updated':>9} "
             f"{'error before':>12} {'error after':>11}  (mV)"]
    for loop, stage in result.stages.items():
        for index, path in enumerate(loops.MEASURED_PATHS):
            lines.append(f"  {loop:<9} {path:<12} {stage.truth[index] * 1e3:>+9.3f} "
                         f"{stage.first[index] * 1e3:>+9.3f} {stage.updated[index] * 1e3:>+9.3f} "
                         f"{stage.first_error[index] * 1e3:>+12.3f} "
                         f"{stage.error[index] * 1e3:>+11.3f}")
    for loop, stage in result.stages.items():
        lines.append(f"  {loop}: condition number of P S {stage.first_condition:.2f} in the first "
                     f"solve, {stage.update_condition:.2f} in the update; pass-gate 3 by 3 "
                     f"{stage.first_pass_gate:.1f} and {stage.update_pass_gate:.1f}")
    return lines


def chips_of(args, devices):
    if args.chips:
        return [chips.read_chip(path, devices) for path in args.chips]
    return [chips.draw(seed, devices) for seed in range(args.seed, args.seed + args.count)]


def run_estimate(args):
    corner = chars.Corner.from_name(args.corner)
    devices = chips.chip_devices(corner)
    chosen = chips_of(args, devices)
    table = loops.stage_table(loops.table_path(args.corner))
    estimator = estimator_for(args, corner, table)
    results = estimator.estimate(chosen)
    for result in results:
        print("\n".join(chip_lines(result)))
    misses = estimate.recovery_misses(results)
    if args.check:
        for result in results:
            found = estimate.playback(estimator, result)
            print(f"period model of chip {result.chip.name} at unseen states (estimate plus and "
                  f"minus {estimate.PLAYBACK_SHIFT * 1e3:g} mV, signs from the chip's seed)")
            for loop, check in found.items():
                worst = float(np.max(np.abs(check.error)))
                share = float(np.max(np.abs(check.error) / check.bound))
                print(f"  {loop:<9} signs {' '.join(f'{s:+d}' for s in check.signs)}: worst "
                      f"error {worst * 1e12:.3f} ps, {share:.3f} of the bound")
            misses += estimate.playback_misses(found)
        result = results[0]
        cross = estimate.cross_check(estimator, result)
        print(f"S of chip {result.chip.name} loop {cross.loop} at its update state, "
              f"{loops.SENSITIVITY_STEP * 1e3:g} mV against {estimate.CROSS_STEP * 1e3:g} mV "
              f"(ps/mV; PG1, PG2, PD)")
        for row, single, double in zip(loops.SOLVE_ROWS, cross.single, cross.double):
            print(f"  {row:<6} " + " ".join(f"{a * 1e9:9.4f} {b * 1e9:9.4f}"
                                            for a, b in zip(single, double)))
        misses += estimate.cross_misses(cross)
    for _, text in misses:
        print(f"miss: {text}", file=sys.stderr)
    return 1 if misses else 0


def run_pilot(args, corner, devices):
    table = loops.stage_table(loops.table_path(args.corner))
    estimator = estimator_for(args, corner, table)
    estimator.prepare()

    # the outside devices' design point from the stage study's leak table
    cases = list(estimator.cases.values())
    estimator.batch({case.name: study.small_signal_states(case.devices) for case in cases},
                    "pilot: leak table")
    outside, estimates = {}, {}
    for case in cases:
        small = study.small_signal(case)
        outside[case.name], estimates[case.name] = chips.design_point(small.leaks, small.sigmas)

    zero = {"n": 0.0, "p": 0.0}
    corner_chips = [chips.pilot_chip(f"pilot_{study.corner_tag(signs)}",
                                     {loop: signs for loop in loops.KINDS}, zero, outside, devices)
                    for signs in study.corner_signs()]
    first = estimator.estimate(corner_chips)
    worst = {}
    for loop in loops.KINDS:
        errors = {signs: result.stages[loop].error
                  for signs, result in zip(study.corner_signs(), first)}
        worst[loop] = study.worst_corner(errors)
    global_chips = [chips.pilot_chip(f"pilot_worst_{study.global_tag(n, p)}", worst,
                                     {"n": n, "p": p}, outside, devices)
                    for n, p in study.global_corners()]
    results = first + estimator.estimate(global_chips)

    generator = f"alto-loop chips --pilot --out {args.out}"
    for result in results:
        chips.write_chip(result.chip, Path(args.out) / f"{result.chip.name}.json", generator)
        print("\n".join(chip_lines(result)))
    misses = estimate.recovery_misses(results, "plan:pilot")
    if args.report:
        out = Path("reports") / f"pilot_{args.corner}.md"
        out.write_text(report.pilot_report(results, worst, estimates, args.report,
                                           report.git_revision(), args.out))
        print(out)
    return report_misses(misses, loops.pending_keys(), "plan:pilot:")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def whole(least):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{value} is below {least}")
        return value
    return parse


count = whole(1)
seed = whole(0)


def millivolts(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of mV") from None
    if not 0 <= value <= 2 * chips.TOTAL_LIMIT * 1e3:
        raise argparse.ArgumentTypeError(f"{value:g} mV is not between 0 and "
                                         f"{2 * chips.TOTAL_LIMIT * 1e3:g} mV")
    return value


def candidate_options(sub):
    sub.add_argument("--stage", metavar="PATH", default=None,
                     help="stage netlist of a probe (default: the committed one)")
    sub.add_argument("--rows", metavar="PATH", default=None,
                     help="row table of that netlist; a probe's reports go to build/reports")


def parser():
    top = argparse.ArgumentParser(prog="alto-loop")
    steps = top.add_subparsers(dest="step", required=True)

    def common(sub):
        sub.add_argument("--corner", default=DEFAULT_CORNER)
        sub.add_argument("--workers", type=count, default=None,
                         help="sessions at once (default: the cores)")
        sub.add_argument("--runs-per-session", type=count, default=64)
        sub.add_argument("--runs", default="build/runs", help="run folders go under this")
        sub.add_argument("--scheduler", metavar="ADDRESS", default=None,
                         help="hand the sessions to the dask.distributed scheduler at ADDRESS "
                              "in place of the local pool (README section 9)")

    sub = steps.add_parser("characterize", help="characterise kit cells into Liberty")
    common(sub)
    sub.add_argument("--cells", nargs="+", default=list(LOOP_CELLS))
    sub.add_argument("--out", default=None)
    sub.add_argument("--carry", metavar="LIB", default=None,
                     help="write LIB's other cells as they stand beside the cells characterised")
    sub.add_argument("--stage", nargs="*", metavar="PAIR", default=None,
                     help="the stage at these bias pairs (default every pair) in place of kit cells")
    sub.set_defaults(func=run_characterize)

    sub = steps.add_parser("correlate", help="time the opened loops in OpenSTA against "
                                             "ngspice and write reports/correlation_CORNER.md")
    common(sub)
    sub.add_argument("--loops", nargs="+", default=None, help="loop kinds (default all five)")
    sub.add_argument("--rows", nargs="+", default=None, help="rows (default all seven)")
    sub.add_argument("--libraries", nargs="+", default=list(correlate.LIBRARIES),
                     help="own, shipped or both")
    sub.add_argument("--label", default=None, help="the run, as the report names it")
    sub.add_argument("--golden", action="store_true",
                     help="also write each loop's golden script and report of row h under "
                          "tests/cases/correlate")
    sub.set_defaults(func=run_correlate)

    sub = steps.add_parser("map", parents=[mapping.parser(add_help=False)],
                           help="map the designs of the mapping check with Yosys and simulate them")
    sub.set_defaults(func=mapping.run)

    sub = steps.add_parser("all", help="the embedded default: the tt library, the five loops and "
                                       "the proof's chips through the estimator")
    common(sub)
    sub.add_argument("--seed", type=seed, default=proof.PROOF_SEED,
                     help="seed of the proof's first chip; chip k draws from seed plus k")
    sub.add_argument("--count", type=count, default=proof.PROOF_CHIPS, help="chips of the proof")
    sub.add_argument("--figures", metavar="PATH", default=None,
                     help="the proof's figures (default build/proof/proof_CORNER.json)")
    sub.set_defaults(func=run_all)

    sub = steps.add_parser("loops", help="run the RO loops' rows and check them against the row table")
    common(sub)
    sub.add_argument("--loops", nargs="+", default=list(loops.KINDS), choices=list(loops.KINDS))
    sub.add_argument("--calibrate", action="store_true",
                     help="calibrate the bias levels first and rewrite the row table")
    sub.add_argument("--report", metavar="LABEL", default=None,
                     help="also time the loops and write reports/loops_CORNER.md, naming the run")
    candidate_options(sub)
    sub.set_defaults(func=run_loops)

    sub = steps.add_parser("study", help="the stage's identifiability and precision studies")
    common(sub)
    sub.add_argument("--loops", nargs="+", default=list(loops.KINDS), choices=list(loops.KINDS))
    sub.add_argument("--compare", nargs="*", default=None, choices=list(loops.KINDS),
                     help="loops whose corner cube also runs in the T and ln T solves "
                          "(default: every loop of --loops)")
    sub.add_argument("--sample", action="store_true",
                     help="S and the condition numbers only, against the committed study")
    sub.add_argument("--precision", action="store_true",
                     help="the precision study alone, and its report with --report")
    sub.add_argument("--report", metavar="LABEL", default=None,
                     help="write reports/stage_study_CORNER.md and the precision report")
    sub.add_argument("--standin", metavar="PATH", default=None,
                     help="write the linear period model of the five loops from the "
                          "small-signal states alone")
    candidate_options(sub)
    sub.set_defaults(func=run_study)

    sub = steps.add_parser("chips", help="draw virtual chips, or run the pilot's corner chips")
    common(sub)
    sub.add_argument("--seed", type=seed, default=chips.BASE_SEED,
                     help="seed of the first chip; chip k draws from seed plus k")
    sub.add_argument("--count", type=count, default=1)
    sub.add_argument("--apart", type=millivolts, default=0.0, metavar="MV",
                     help="redraw each stage's measured totals until they differ pairwise by MV")
    sub.add_argument("--out", default=None,
                     help="chip files go here (default build/chips, build/pilot with --pilot)")
    sub.add_argument("--pilot", action="store_true",
                     help="build the pilot's corner chips, estimate them and write their files")
    sub.add_argument("--report", metavar="LABEL", default=None,
                     help="with --pilot, write reports/pilot_CORNER.md, naming the run")
    sub.set_defaults(func=run_chips)

    sub = steps.add_parser("estimate", help="measure chips through the five loops and estimate "
                                            "each stage's measured shifts")
    common(sub)
    chosen = sub.add_mutually_exclusive_group()
    chosen.add_argument("--chips", nargs="+", metavar="FILE", default=None)
    chosen.add_argument("--seed", type=seed, default=chips.BASE_SEED)
    sub.add_argument("--count", type=count, default=1)
    sub.add_argument("--check", action="store_true",
                     help="also play the period model back at unseen states of every chip, and "
                          "take S at twice the step on the first")
    sub.set_defaults(func=run_estimate)

    sub = steps.add_parser("report", help="write the library report from the last runs")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--label", required=True, help="names the run, e.g. '.ci/run of 2026-12-19'")
    sub.add_argument("--proof", action="store_true",
                     help="write reports/proof_CORNER.md from the figures of alto-loop all")
    sub.add_argument("--figures", metavar="PATH", default=None,
                     help="with --proof, the first pass's figures (default "
                          "build/proof/proof_CORNER.json)")
    sub.add_argument("--performance", metavar="PATH", default=None,
                     help="with --proof, the sample of alto-loop benchmark --proof (default "
                          "build/proof/performance_CORNER.json where it exists)")
    sub.add_argument("--cached", metavar="PATH", default=None,
                     help="with --proof, the figures of the same proof run again from the "
                          "full cache")
    sub.add_argument("--fixture", metavar="PATH", default=None,
                     help="with --proof, also write the known-answer fixture of the first chip")
    sub.add_argument("--earlier", metavar="PATH", default=None,
                     help="with --proof, the figures of an earlier run whose failures the "
                          "report lists")
    sub.set_defaults(func=run_report)

    sub = steps.add_parser("benchmark", help="sessions against one ngspice process a run")
    common(sub)
    sub.add_argument("--label", default=None, help="names the run in the session benchmark")
    sub.add_argument("--proof", action="store_true",
                     help="time a sample of the proof's runs instead, into build/proof")
    sub.set_defaults(func=run_benchmark)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if getattr(args, "scheduler", None) is not None:
            ngspice.set_scheduler(args.scheduler)
        return args.func(args)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"alto-loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
