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


# ----------------------------------------------------------------------------
# Figures of the report
# ----------------------------------------------------------------------------

HISTOGRAM_STEP  = 0.25e-3    # bin width of the error histograms (V)
HISTOGRAM_SPAN  = 3e-3       # bins cover plus and minus this, with one bin beyond each end (V)


def estimated_chips(data):
    """The chips that came through every step, and the ones set aside."""
    good = [chip for chip in data["chips"] if not chip["failures"]]
    failed = [chip for chip in data["chips"] if chip["failures"]]
    for chip in good:
        for loop in loops.KINDS:
            stage = chip["stages"].get(loop)
            if stage is None or "updated" not in stage or "first" not in stage:
                raise ProofError(f"chip {chip['name']}: loop {loop} has no estimate and no "
                                 f"failure")
    return good, failed


def errors_by_role(chips_, key):
    """Estimate less injected total (V), by role, over every chip and loop."""
    found = {role: [] for role in ROLES}
    for chip in chips_:
        for loop in loops.KINDS:
            stage = chip["stages"][loop]
            for role, value, truth in zip(ROLES, stage[key], stage["truth"]):
                found[role].append(value - truth)
    return {role: np.array(values) for role, values in found.items()}


def histogram_edges(step=HISTOGRAM_STEP, span=HISTOGRAM_SPAN):
    count = round(2 * span / step)
    return np.linspace(-span, span, count + 1)


def histogram(values, edges):
    """Counts below the first edge, in every bin, and above the last edge; a value on an
    inner edge falls in the bin above it, the last edge in the last bin."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ProofError("an error to bin is not a finite number")
    inner, _ = np.histogram(values, edges)
    return [int(np.sum(values < edges[0])), *(int(count) for count in inner),
            int(np.sum(values > edges[-1]))]


def spread(values):
    """Sample standard deviation (V)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ProofError("a spread needs two values or more")
    return float(np.std(values, ddof=1))


def spreads(chips_, drawn):
    """Local spread of pass-gates and pull-downs: estimated (each updated total less its
    chip's refined nMOS global) and realised (each injected local), each also about the
    mean of the chip's own 15 totals, and drawn."""
    kinds = ("estimated", "realised", "estimated_centred", "realised_centred")
    values = {kind: {"pass-gate": [], "pull-down": []} for kind in kinds}
    for chip in chips_:
        stages = [chip["stages"][loop] for loop in loops.KINDS]
        mean_total = float(np.mean([stage["truth"] for stage in stages]))
        mean_estimate = float(np.mean([stage["updated"] for stage in stages]))
        for stage in stages:
            for role, value, total, local in zip(ROLES, stage["updated"], stage["truth"],
                                                 stage["locals"]):
                group = "pull-down" if role == "PD" else "pass-gate"
                values["estimated"][group].append(value - chip["refined"][0])
                values["realised"][group].append(local)
                values["estimated_centred"][group].append(value - mean_estimate)
                values["realised_centred"][group].append(total - mean_total)
    if not math.isclose(drawn["PG1"], drawn["PG2"], rel_tol=1e-12):
        raise ProofError("the two pass-gates draw different spreads")
    found = {group: {**{kind: spread(values[kind][group]) for kind in kinds},
                     "drawn": drawn["PD" if group == "pull-down" else "PG1"],
                     "count": len(values["estimated"][group])}
             for group in ("pass-gate", "pull-down")}
    for kind in (*kinds, "drawn"):
        if not found["pull-down"][kind] > 0:
            raise ProofError(f"the {kind} pull-down spread is zero, so it gives no ratio")
    ratios = {kind: found["pass-gate"][kind] / found["pull-down"][kind]
              for kind in (*kinds, "drawn")}
    ratios["estimated_against_realised"] = ratios["estimated"] / ratios["realised"] - 1
    ratios["centred_against_centred"] = (ratios["estimated_centred"]
                                         / ratios["realised_centred"] - 1)
    return found, ratios


def least_median_greatest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ProofError("no condition numbers")
    return [float(np.min(values)), float(np.median(values)), float(np.max(values))]


def conditions(chips_):
    keys = {"first": "first_condition", "update": "update_condition",
            "pass_gate_update": "update_pass_gate"}
    return {name: least_median_greatest([chip["stages"][loop][key] for chip in chips_
                                         for loop in loops.KINDS])
            for name, key in keys.items()}


def global_errors(chips_):
    """Coarse and refined globals less the injected ones (V), chip by chip."""
    rows = []
    for chip in chips_:
        injected = [chip["globals"]["n"], chip["globals"]["p"]]
        rows.append({"chip": chip["name"], "injected": injected,
                     "coarse": [a - b for a, b in zip(chip["coarse"], injected)],
                     "refined": [a - b for a, b in zip(chip["refined"], injected)]})
    return rows


FAR_COARSE = 30e-3    # a coarse nMOS global this far off is reported apart (V)


def far_coarse(chips_):
    """The chips whose coarse nMOS global lies beyond FAR_COARSE of the injected one, and
    their largest error after the update."""
    far = [chip for chip in chips_ if abs(chip["coarse"][0] - chip["globals"]["n"]) > FAR_COARSE]
    errors = [abs(value - truth) for chip in far for loop in loops.KINDS
              for value, truth in zip(chip["stages"][loop]["updated"],
                                      chip["stages"][loop]["truth"])]
    return {"chips": len(far), "largest": max(errors, default=0.0)}


def misses(data, chips_, failed):
    """Every shift beyond the bound and every chip set aside, as (key, text)."""
    bound = data["bound"]
    found = []
    for chip in failed:
        for failure in chip["failures"]:
            found.append((f"plan:proof:{chip['name']}:{failure['loop']}:failed",
                          f"chip {chip['name']} loop {failure['loop']}: state "
                          f"{failure['state']} failed, so the chip has no estimate: "
                          f"{failure['error']}"))
    for chip in chips_:
        for loop in loops.KINDS:
            stage = chip["stages"][loop]
            for role, path, value, truth in zip(ROLES, loops.MEASURED_PATHS, stage["updated"],
                                                stage["truth"]):
                error = value - truth
                if not abs(error) <= bound:
                    found.append((f"plan:proof:{chip['name']}:{loop}:{path}",
                                  f"chip {chip['name']} loop {loop} {path} ({role}): "
                                  f"{error * 1e3:+.3f} mV from the injected total after one "
                                  f"update (bound {bound * 1e3:g} mV, "
                                  f"reports/proof_tt_025C_1v80.md)"))
    return found


def figures(data):
    """The report's figures, from the proof's figures file."""
    good, failed = estimated_chips(data)
    if not good:
        raise ProofError("no chip of the proof came through every step")
    edges = histogram_edges()
    before, after = errors_by_role(good, "first"), errors_by_role(good, "updated")
    spread_, ratios = spreads(good, data["drawn_sigma"])
    largest = {name: float(max(np.max(np.abs(values)) for values in errors.values()))
               for name, errors in (("before", before), ("after", after))}
    return {
        "chips": len(data["chips"]), "estimated": len(good), "shifts": 3 * len(loops.KINDS) * len(good),
        "largest": largest,
        "beyond": {name: int(sum(np.sum(np.abs(values) > data["bound"])
                                 for values in errors.values()))
                   for name, errors in (("before", before), ("after", after))},
        "beyond_half": int(sum(np.sum(np.abs(values) > data["bound"] / 2)
                               for values in after.values())),
        "edges": [float(edge) for edge in edges],
        "histograms": {name: {role: histogram(values[role], edges) for role in ROLES}
                       for name, values in (("before", before), ("after", after))},
        "role_spread": {name: {role: spread(values[role]) for role in ROLES}
                        for name, values in (("before", before), ("after", after))},
        "spreads": spread_, "ratios": ratios, "conditions": conditions(good),
        "globals": global_errors(good), "misses": misses(data, good, failed),
        "far_coarse": far_coarse(good),
        "failed": [{"chip": chip["name"], **failure} for chip in failed
                   for failure in chip["failures"]],
    }


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def mv(value, digits=3):
    return f"{value * 1e3:+.{digits}f}"


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def run_table(run):
    simulated = sum(line["simulated"] for line in run["batches"])
    cached = sum(line["cached"] for line in run["batches"])
    failed = sum(line["failed"] for line in run["batches"])
    rows = [("Command", f"`{run['command']}`"), ("Revision", run["revision"]),
            ("Cores of the machine", str(run["cores"])), ("Workers", str(run["workers"])),
            ("Runs a session", str(run["runs_per_session"])),
            ("Wall time", minutes(run["wall_seconds"])),
            ("CPU time (this process and its children)", minutes(run["cpu_seconds"])),
            ("Estimator runs simulated, read from the cache, failed",
             f"{simulated}, {cached}, {failed}"),
            ("Ended", run["ended"])]
    for name, part in run["parts"].items():
        rows.append((f"Part {name}, wall and CPU",
                     f"{minutes(part['wall_seconds'])}, {minutes(part['cpu_seconds'])}"))
    return ["| Item | Value |", "|---|---|", *(f"| {a} | {b} |" for a, b in rows)]


STOP_MARGIN = 9 / 8    # 8 rising crossings fit in 9 predicted periods from any start


def batch_table(run, cached=None):
    """Each batch of the estimator: its runs, and the run longest against its prediction,
    taken from the pass from the cache where the run did not record it, because that pass
    reads the same runs."""
    again = {(line["label"], line["planned"]): line for line in (cached or {}).get("batches", ())}
    lines = ["| Batch | Runs | From the cache | Simulated | Failed | Longest against its "
             "prediction |", "|---|---:|---:|---:|---:|---|"]
    for line in run["batches"]:
        other = again.get((line["label"], line["planned"]), {})
        if "longest_run" not in line and other.get("longest_run"):
            longest = (f"{other['longest_ratio']:.4f} ({other['longest_run']}), from the pass "
                       "from the cache")
        elif "longest_run" not in line and "longest_run" not in other:
            longest = "not recorded"
        elif "longest_run" not in line:
            longest = "no prediction"
        elif line["longest_run"]:
            longest = f"{line['longest_ratio']:.4f} ({line['longest_run']})"
        else:
            longest = "no prediction"
        lines.append(f"| {line['label']} | {line['planned']} | {line['cached']} | "
                     f"{line['simulated']} | {line['failed']} | {longest} |")
    return lines


def histogram_table(found):
    edges = found["edges"]
    labels = [f"below {edges[0] * 1e3:+.2f}"]
    labels += [f"{low * 1e3:+.2f} to {high * 1e3:+.2f}" for low, high in zip(edges, edges[1:])]
    labels.append(f"above {edges[-1] * 1e3:+.2f}")
    header = " | ".join(f"{role} {name}" for name in ("before", "after") for role in ROLES)
    lines = [f"| Error (mV) | {header} |", "|---|" + "---:|" * 6]
    for index, label in enumerate(labels):
        counts = [found["histograms"][name][role][index] for name in ("before", "after")
                  for role in ROLES]
        lines.append(f"| {label} | " + " | ".join(str(count) for count in counts) + " |")
    return lines


def performance_lines(run, performance, cached):
    """The performance table, or a plain statement of what was not measured."""
    lines = []
    batches = run["batches"]
    simulated = sum(line["simulated"] for line in batches)
    sessions = sum(line["sessions"] for line in batches)
    ngspice_cpu = sum(line["cpu_seconds"] for line in batches)
    peak = max((line["peak_rss_kb"] for line in batches), default=0)
    rows = []
    if simulated:
        rows.append(("ngspice CPU a run in the proof's estimator batches, sessions of "
                     f"{run['runs_per_session']}", f"{ngspice_cpu / simulated:.3f} s",
                     f"{simulated} runs in {sessions} sessions"))
    if performance:
        sample = performance["sample"]
        one = performance["sessions_one_worker"]
        single = performance["single_one_worker"]
        eight = performance["sessions_many_workers"]
        load = performance["load"]
        count = sample["runs"]
        rows += [
            ("CPU a run of the sample, sessions, 1 worker", f"{one['cpu_seconds'] / count:.3f} s",
             f"{count} runs, {one['sessions']} sessions"),
            ("CPU a run of the sample, one process a run, 1 worker",
             f"{single['cpu_seconds'] / count:.3f} s", f"{count} runs, {single['sessions']} "
                                                       "sessions"),
            ("One process a run against sessions, CPU",
             f"{single['cpu_seconds'] / one['cpu_seconds']:.3f}", "ratio"),
            ("CPU of one model load (a session of no runs)", f"{load['cpu_seconds']:.3f} s",
             f"mean of {load['sessions']} sessions over the five loop decks"),
            ("Share of CPU spent loading models, one process a run",
             f"{load['cpu_seconds'] * single['sessions'] / single['cpu_seconds']:.1%}",
             "sample"),
        ]
        if sessions and ngspice_cpu:
            rows.append(("Share of CPU spent loading models, the proof",
                         f"{load['cpu_seconds'] * sessions / ngspice_cpu:.2%}",
                         f"{sessions} sessions"))
        rows += [
            ("CPU a run of the sample, sessions, "
             f"{eight['workers']} workers", f"{eight['cpu_seconds'] / count:.3f} s",
             f"{eight['cpu_seconds'] / one['cpu_seconds'] - 1:+.1%} against 1 worker"),
            ("Wall time of the sample, 1 worker against "
             f"{eight['workers']} workers", f"{one['wall_seconds']:.1f} s against "
                                            f"{eight['wall_seconds']:.1f} s",
             f"speed-up {one['wall_seconds'] / eight['wall_seconds']:.2f}"),
            ("Sample periods the same in all three runs",
             "yes" if performance["identical"] else "no", "bit for bit"),
        ]
    if cached:
        rows.append(("The whole proof again from the full cache, wall and CPU",
                     f"{minutes(cached['wall_seconds'])}, {minutes(cached['cpu_seconds'])}",
                     f"first pass {minutes(run['wall_seconds'])}, "
                     f"{minutes(run['cpu_seconds'])}; `{cached['command']}` at "
                     f"{cached['revision']}"))
    rows += [("Peak RSS of an ngspice session", f"{peak / 1024:.0f} MiB", "largest session"),
             ("Peak RSS of the main process", f"{run['peak_memory']['main_kb'] / 1024:.0f} MiB",
              "holds every plot of a batch")]
    lines += ["| Figure | Value | Note |", "|---|---:|---|",
              *(f"| {a} | {b} | {c} |" for a, b, c in rows)]
    if performance:
        lines += ["", f"The sample was run by `{performance['command']}` at "
                      f"{performance['revision']}."]
    else:
        lines += ["", "The sample's runs (sessions against one process a run, the model load "
                      "and the workers) were not measured."]
    if not cached:
        lines += ["", "The proof was not run again from the full cache."]
    return lines


def earlier_lines(earlier):
    """The chips that an earlier run of the proof set aside, by chip, loop and state."""
    run = earlier["run"]
    failed = [(chip["name"], failure) for chip in earlier["chips"]
              for failure in chip["failures"]]
    lines = [f"An earlier run of `{run['command']}` at {run['revision']} (ended {run['ended']}) "
             f"set aside {len({name for name, _ in failed})} of {len(earlier['chips'])} chips "
             "for the failures below. This run was made afresh, with the same seeds, at the "
             "revision of section 1.", ""]
    lines += [f"- chip {name} loop {failure['loop']} state {failure['state']}: "
              f"{failure['error']}" for name, failure in failed]
    if not failed:
        lines.append("- none")
    return lines


def earlier_difference(data, earlier):
    """Chips that both runs estimated, and the largest difference of their updated totals."""
    before = {chip["name"]: chip for chip in earlier["chips"] if not chip["failures"]}
    differences = [abs(a - b) for chip in data["chips"] if not chip["failures"]
                   and chip["name"] in before for loop in loops.KINDS
                   for a, b in zip(chip["stages"][loop]["updated"],
                                   before[chip["name"]]["stages"][loop]["updated"])]
    return len(differences) // (3 * len(loops.KINDS)), max(differences, default=0.0)


def report(data, label, performance=None, cached=None, image=None, earlier=None):
    """Markdown of the proof, and the figures it was written from."""
    found = figures(data)
    run = data["run"]
    bound = data["bound"]
    first, last = data["seed"], data["seed"] + data["count"] - 1
    spread_, ratios = found["spreads"], found["ratios"]
    lines = [
        "# 50-chip proof at tt_025C_1v80",
        "",
        f"The proof draws {data['count']} virtual chips and takes them through the five loops "
        "and the estimator with one update. Chip k draws from the seed "
        f"{first} plus k (chips chip{first} to chip{last}), the base seed PROOF_SEED of "
        "altoloop/proof.py. Every recovered total of a stage's three measured devices is held "
        f"to {bound * 1e3:g} mV of the injected total. Written by `alto-loop report --proof` "
        f"from the figures of {label}, the run that section 1 names.",
        "",
        "## 1 Run",
        "",
        "The run is given below.",
        "",
        *run_table(run),
        "",
        "Each run of a chip's state lasts nine of its predicted periods and needs eight "
        "rising crossings, so it measures from any start while its period stays within "
        f"{STOP_MARGIN:.3f} of its prediction. The estimator's batches are below.",
        "",
        *batch_table(run, cached),
        "",
        "## 2 Recovery",
        "",
        "The largest errors over every shift are below, before and after the update.",
        "",
        "| Chips estimated | Shifts | Largest before (mV) | Largest after (mV) "
        "| Beyond 1.5 mV after | Beyond 3 mV before | Beyond 3 mV after |",
        "|---:|---:|---:|---:|---:|---:|---:|",
        f"| {found['estimated']} of {found['chips']} | {found['shifts']} | "
        f"{found['largest']['before'] * 1e3:.3f} | {found['largest']['after'] * 1e3:.3f} | "
        f"{found['beyond_half']} | {found['beyond']['before']} | {found['beyond']['after']} |",
        "",
    ]
    if found["failed"]:
        lines += ["A chip with a failed run is set aside whole and its run is not made again, "
                  "because its globals need the H periods of all five loops and the refined "
                  "nMOS global needs all 15 first totals.", ""]
    if found["misses"]:
        lines += ["Every miss is below. Each stands on signoff/pending, and the release is "
                  "blocked until the list is empty.", ""]
        lines += [f"- {text}" for _, text in found["misses"]]
    else:
        lines.append(f"No shift misses {bound * 1e3:g} mV and no run failed.")
    if earlier:
        shared, largest_difference = earlier_difference(data, earlier)
        lines += ["", *earlier_lines(earlier), "",
                  f"Over the {shared} chips that both runs estimated, the updated totals of "
                  "the two runs "
                  + (f"differ by {largest_difference * 1e3:.6f} mV at most." if largest_difference
                     else "are the same to the last bit.")]
    lines += [
        "",
        "## 3 Errors by role",
        "",
        "The errors (estimate less injected total) of each role over every chip and loop are "
        "counted below in bins of "
        f"{HISTOGRAM_STEP * 1e3:g} mV. A value on an inner edge falls in the bin above it.",
        "",
    ]
    if image:
        lines += [f"![Error histograms by role]({image})", ""]
    lines += [*histogram_table(found), "", "The spread of the errors of each role is below.", "",
              "| Role | Device | Before (mV) | After (mV) |", "|---|---|---:|---:|"]
    for role in ROLES:
        lines.append(f"| {role} | {data['roles'][role]} | "
                     f"{found['role_spread']['before'][role] * 1e3:.3f} | "
                     f"{found['role_spread']['after'][role] * 1e3:.3f} |")
    lines += [
        "",
        "## 4 Local spread",
        "",
        "The local spread of the estimates (each updated total less its chip's refined nMOS "
        "global) is below beside the spread that the mismatch law drew and the one that the "
        "injected locals realised (each injected total less its chip's injected global).",
        "",
        "| Group | Shifts | Estimated (mV) | Realised (mV) | Drawn (mV) |",
        "|---|---:|---:|---:|---:|",
    ]
    for group in ("pass-gate", "pull-down"):
        values = spread_[group]
        lines.append(f"| {group} | {values['count']} | {values['estimated'] * 1e3:.3f} | "
                     f"{values['realised'] * 1e3:.3f} | {values['drawn'] * 1e3:.3f} |")
    lines += [
        "",
        "The refined nMOS global is the mean of the chip's 15 first totals, so the estimated "
        "locals are taken about that mean, while the realised ones are taken about the "
        "injected global. The same spreads taken about the mean of each chip's own 15 "
        "updated totals, and of its 15 injected totals, are below.",
        "",
        "| Group | Estimated about the chip's mean (mV) | Realised about the chip's mean (mV) |",
        "|---|---:|---:|",
    ]
    for group in ("pass-gate", "pull-down"):
        values = spread_[group]
        lines.append(f"| {group} | {values['estimated_centred'] * 1e3:.3f} | "
                     f"{values['realised_centred'] * 1e3:.3f} |")
    lines += [
        "",
        "The pass-gate to pull-down ratios of those spreads are below.",
        "",
        "| Spread | Estimated | Realised | Estimated against realised |",
        "|---|---:|---:|---:|",
        f"| about the globals | {ratios['estimated']:.4f} | {ratios['realised']:.4f} | "
        f"{ratios['estimated_against_realised']:+.2%} |",
        f"| about the chip's mean | {ratios['estimated_centred']:.4f} | "
        f"{ratios['realised_centred']:.4f} | {ratios['centred_against_centred']:+.2%} |",
        "",
        f"The drawn ratio is {ratios['drawn']:.4f}.",
        "",
        "## 5 Global shifts",
        "",
        "The error of the coarse globals (least squares on the five H periods) and of the "
        "refined globals (the nMOS global as the mean of the 15 first totals, the pMOS global "
        "solved with it held) is below chip by chip.",
        "",
        "| Chip | Injected n, p (mV) | Coarse error n, p (mV) | Refined error n, p (mV) |",
        "|---|---:|---:|---:|",
    ]
    for row in found["globals"]:
        lines.append(f"| {row['chip']} | {mv(row['injected'][0], 2)}, {mv(row['injected'][1], 2)} "
                     f"| {mv(row['coarse'][0], 2)}, {mv(row['coarse'][1], 2)} | "
                     f"{mv(row['refined'][0], 2)}, {mv(row['refined'][1], 2)} |")
    largest = {kind: [max(abs(row[kind][index]) for row in found["globals"]) for index in (0, 1)]
               for kind in ("coarse", "refined")}
    deviation = {kind: [float(np.std([row[kind][index] for row in found["globals"]]))
                        for index in (0, 1)] for kind in ("coarse", "refined")}
    far = found["far_coarse"]
    lines += [
        "",
        f"The largest errors are {largest['coarse'][0] * 1e3:.2f} mV (n) and "
        f"{largest['coarse'][1] * 1e3:.2f} mV (p) for the coarse globals, and "
        f"{largest['refined'][0] * 1e3:.2f} mV (n) and {largest['refined'][1] * 1e3:.2f} mV (p) "
        "for the refined ones. Their standard deviations over the chips are "
        f"{deviation['coarse'][0] * 1e3:.2f} and {deviation['coarse'][1] * 1e3:.2f} mV (coarse "
        f"n, p) and {deviation['refined'][0] * 1e3:.2f} and {deviation['refined'][1] * 1e3:.2f} "
        f"mV (refined n, p). {far['chips']} chips had a coarse nMOS global more than "
        f"{FAR_COARSE * 1e3:g} mV off"
        + (f", and their largest error after the update is {far['largest'] * 1e3:.3f} mV."
           if far["chips"] else "."),
        "",
        "## 6 Condition numbers",
        "",
        "The 2-norm condition numbers of P S of every solve, and of the plain 3 by 3 S of the "
        "pass-gate rows in the update, are below.",
        "",
        "| Solve | Least | Median | Greatest |",
        "|---|---:|---:|---:|",
    ]
    names = {"first": "first, S at the nominal state", "update": "update, S at the first "
             "estimates", "pass_gate_update": "pass-gate 3 by 3 in the update"}
    for key, name in names.items():
        least, median, greatest = found["conditions"][key]
        lines.append(f"| {name} | {least:.2f} | {median:.2f} | {greatest:.2f} |")
    lines += ["", "## 7 Performance", "",
              "The cost of the run is below. The sample is the first 100 measured runs of the "
              "proof's first chips, run afresh without the cache.", "",
              *performance_lines(run, performance, cached), "",
              "## 8 Every shift", "",
              "Every injected total is below with the error of its estimate before and after "
              "the update, in the order PG1, PG2, PD.", "",
              "| Chip | Loop | Injected (mV) | Error before (mV) | Error after (mV) |",
              "|---|---|---|---|---|"]
    good, _ = estimated_chips(data)
    for chip in good:
        for loop in loops.KINDS:
            stage = chip["stages"][loop]
            truth = stage["truth"]
            before = [a - b for a, b in zip(stage["first"], truth)]
            after = [a - b for a, b in zip(stage["updated"], truth)]
            lines.append(f"| {chip['name']} | {loop} | {', '.join(mv(v) for v in truth)} | "
                         f"{', '.join(mv(v) for v in before)} | "
                         f"{', '.join(mv(v) for v in after)} |")
    return "\n".join(lines) + "\n", found


def shown_path(path, root=None):
    """A path as the report shows it: relative to root (the working folder) where it lies
    inside it."""
    path = Path(path)
    root = Path(root or Path.cwd())
    try:
        return str(path.relative_to(root)) if path.is_absolute() else str(path)
    except ValueError:
        return str(path)


def shown_run(run):
    return dict(run, cache=shown_path(run["cache"])) if run and "cache" in run else run


def report_figures(data, found, label, performance=None, cached=None):
    """The JSON beside the report: its figures and every total in mV."""
    good, _ = estimated_chips(data)
    return {
        "generator": "alto-loop report --proof", "run_label": label, "run": shown_run(data["run"]),
        "seed": data["seed"], "count": data["count"], "bound_mv": data["bound"] * 1e3,
        "summary": {key: found[key] for key in ("chips", "estimated", "shifts", "largest",
                                                "beyond", "beyond_half", "edges", "histograms",
                                                "role_spread", "spreads", "ratios",
                                                "conditions", "globals", "failed",
                                                "far_coarse")},
        "misses": [{"key": key, "text": text} for key, text in found["misses"]],
        "performance": performance, "cached_pass": shown_run(cached),
        "shifts_mv": {chip["name"]: {loop: {key: [round(value * 1e3, 4) for value in
                                                  chip["stages"][loop][key]]
                                            for key in ("truth", "first", "updated")}
                                     for loop in loops.KINDS} for chip in good},
    }


def write_histograms(found, path):
    """The error histograms by role, before and after the update, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    edges = np.array(found["edges"]) * 1e3
    width = edges[1] - edges[0]
    figure, axes = pyplot.subplots(2, 3, figsize=(7.5, 4.0), sharex=True, dpi=90)
    for row, name in enumerate(("before", "after")):
        for column, role in enumerate(ROLES):
            counts = found["histograms"][name][role]
            axis = axes[row][column]
            axis.bar(edges[:-1], counts[1:-1], width=width, align="edge", color="0.35")
            beyond = (f"\n{counts[0]} below and {counts[-1]} above the range"
                      if counts[0] or counts[-1] else "")
            axis.set_title(f"{role}, {name} the update{beyond}", fontsize=8)
            axis.tick_params(labelsize=7)
            if row == 1:
                axis.set_xlabel("error (mV)", fontsize=7)
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path, metadata={"Software": None,
                                   "Description": "written by alto-loop report --proof"})
    pyplot.close(figure)
    return path


# ----------------------------------------------------------------------------
# Known answer at one stage
# ----------------------------------------------------------------------------

def known_answer(data, loop, generator):
    """One stage of the first chip: its periods, the sensitivity step and the product's
    globals and estimates, for a test that solves it again by plain least squares."""
    name = data["periods"]["chip"]
    chip = next((chip for chip in data["chips"] if chip["name"] == name), None)
    if chip is None or chip["failures"]:
        raise ProofError(f"chip {name} of the periods is not an estimated chip of the proof")
    periods = data["periods"]["loops"].get(loop)
    if not periods:
        raise ProofError(f"the proof's figures hold no periods of loop {loop}")
    stage = chip["stages"][loop]
    return {"generator": generator, "chip": name, "loop": loop,
            "solve_rows": list(loops.SOLVE_ROWS), "step": loops.SENSITIVITY_STEP,
            "coarse": chip["coarse"], "refined": chip["refined"],
            "first": stage["first"], "updated": stage["updated"], "truth": stage["truth"],
            "periods": periods}


# ----------------------------------------------------------------------------
# Sample of the proof's runs for the performance table
# ----------------------------------------------------------------------------

SAMPLE_RUNS     = 100
SAMPLE_CHIPS    = 3      # the measured runs of the proof's first chips, chip by chip
SAMPLE_SESSION  = 8      # runs a session of the sample, so eight workers have work
LOAD_REPEATS    = 3      # sessions of no runs a loop deck


def sample_batches(estimator, devices, corner, seed=PROOF_SEED, count=SAMPLE_RUNS):
    """The first count measured runs of the proof's first chips, as (deck, runs) pairs."""
    pairs = []
    for chip in proof_chips(devices, seed, SAMPLE_CHIPS):
        for loop in loops.KINDS:
            case = estimator.cases[loop]
            state = estimator.state(f"{chip.name}_meas", loop, chip.loop_shifts(loop))
            pairs += [(case.deck, run) for run in loops.state_runs(loop, case.entry, state,
                                                                   case.devices, corner)]
    if len(pairs) < count:
        raise ProofError(f"the first {SAMPLE_CHIPS} chips hold {len(pairs)} measured runs, "
                         f"fewer than {count}")
    batches = {}
    for deck, run in pairs[:count]:
        batches.setdefault(deck.name, (deck, []))[1].append(run)
    return list(batches.values())


def same_plots(first, second):
    if set(first) != set(second):
        return False
    for name, plot in first.items():
        other = second[name]
        if list(plot.names) != list(other.names):
            return False
        if any(plot[vector].tobytes() != other[vector].tobytes() for vector in plot.names):
            return False
    return True
