# ----------------------------------------------------------------------------
# study.py: identifiability study of the stage in its loops
# ----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from altoloop import loops, trinv
from altoloop.chips import local_sigma
from altoloop.estimate import DOMAINS, Solve, central, observe, pass_gate_condition, solve_at
from altoloop.loops import (MEASURED_PATHS, SENSITIVITY_STEP, SOLVE_ROWS, State, global_shifts,
                            loop_case, run_states, sensitivity_states, shifted)


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Settings and bounds
# ----------------------------------------------------------------------------

COUPLING_STEP    = 5e-3       # central difference of the common shifts (V)
CORNER_SHIFT     = 30e-3      # the cube of the three measured shifts (V)
GLOBAL_CORNER    = 10e-3      # the global shifts' corners (V)

# Corner runs are transients of this many nominal periods, because the
# slowest corner stretches a pass-gate row by about a quarter.
CORNER_PERIODS   = 14

CONDITION_BOUND  = 20.0
RANDOM_BOUND     = 0.35e-3    # V at 1 sigma
CORNER_BOUND     = 1.5e-3     # V after one update
SHARE_BOUND      = 0.20
RULE_NOISE       = 0.1e-3     # precision rule, each measured period of a deviation (V)

# Leaks noisier than this share of their own sum cannot be resolved.
NOISE_SHARE_LIMIT = 0.5


# ----------------------------------------------------------------------------
# States of the study
# ----------------------------------------------------------------------------

def outside(devices):
    return [device for device in devices if device.path not in MEASURED_PATHS]


def device_tag(device):
    return device.path.replace(".", "_")


def small_signal_states(devices):
    """Nominal, S, the common couplings and the leak of every device outside the solve."""
    rows = trinv.ROW_NAMES
    states = sensitivity_states("nom", {}, rows)
    others = outside(devices)
    for polarity in ("n", "p"):
        common = [device.path for device in others if device.transistor.polarity == polarity]
        for sign, name in ((1, "p"), (-1, "m")):
            states.append(State(f"common{polarity}_{name}",
                                shifted({}, {path: sign * COUPLING_STEP for path in common}), rows))
    for device in others:
        sigma = local_sigma(device)
        for sign, name in ((1, "p"), (-1, "m")):
            states.append(State(f"leak_{device_tag(device)}_{name}",
                                shifted({}, {device.path: sign * sigma}), rows))
    return states


def corner_signs():
    return list(itertools.product((1, -1), repeat=len(MEASURED_PATHS)))


def corner_tag(signs):
    return "".join("p" if sign > 0 else "m" for sign in signs)


def global_tag(n_shift, p_shift):
    return f"g{'p' if n_shift > 0 else 'm'}{'p' if p_shift > 0 else 'm'}"




# ----------------------------------------------------------------------------
# Small-signal figures of one loop
# ----------------------------------------------------------------------------

@dataclass
class SmallSignal:
    loop: str
    solve: Solve
    pass_gate_condition: float
    leaks: dict             # path -> shift of the three estimates at +1 sigma (V)
    sigmas: dict            # path -> 1-sigma local spread (V)
    couplings: dict         # "n", "p" -> estimates per volt of common shift outside the solve
    homogeneous: dict       # path -> dT_H / dV (s/V), every device of the loop
    common_homogeneous: dict  # "n", "p" -> dT_H / dV of a shift of every such device (s/V)
    shares: dict            # row -> stage share of the period
    polarity: dict          # path -> "n" or "p"


def small_signal(case, domain="frequency"):
    solve = solve_at(case, "nom", domain)
    others = outside(case.devices)
    leaks, sigmas, homogeneous = {}, {}, {}
    for device in others:
        tag = f"leak_{device_tag(device)}"
        sigma = local_sigma(device)
        change = (observe(case.vector(f"{tag}_p"), domain)
                  - observe(case.vector(f"{tag}_m"), domain)) / 2
        leaks[device.path] = solve.inverse @ change
        sigmas[device.path] = sigma
        homogeneous[device.path] = (case.period(f"{tag}_p", "h")
                                    - case.period(f"{tag}_m", "h")) / (2 * sigma)
    by_path = {device.path: device for device in case.devices}
    for index, path in enumerate(MEASURED_PATHS):
        sigmas[path] = local_sigma(by_path[path])
        homogeneous[path] = (case.period(f"nom_s{index}p", "h")
                             - case.period(f"nom_s{index}m", "h")) / (2 * SENSITIVITY_STEP)
    couplings, common = {}, {}
    for polarity in ("n", "p"):
        plus, minus = f"common{polarity}_p", f"common{polarity}_m"
        couplings[polarity] = solve.inverse @ central(case.vector(plus), case.vector(minus),
                                                      COUPLING_STEP, domain)
        common[polarity] = (case.period(plus, "h") - case.period(minus, "h")) / (2 * COUPLING_STEP)
    # the common nMOS shift of the H period holds the measured devices too
    common["n"] += sum(homogeneous[path] for path in MEASURED_PATHS)
    shares = {row_name: (values["stage_rise"] + values["stage_fall"]) / values["period"]
              for row_name, values in case.entry["rows"].items()}
    polarity = {device.path: device.transistor.polarity for device in case.devices}
    return SmallSignal(case.name, solve, pass_gate_condition(case), leaks, sigmas, couplings,
                       homogeneous, common, shares, polarity)


def leak_noise_variance(result, relative_noise):
    """Variance that period noise adds to one leak of each estimate (V^2)."""
    noise = relative_noise * result.solve.reference
    frequency_noise = noise / result.solve.reference ** 2
    if result.solve.domain != "frequency":
        raise StudyError("leak noise is stated for the frequency solve")
    return np.sum((result.solve.inverse * frequency_noise) ** 2, axis=1) / 2


def resolution(result, relative_noise):
    """1-sigma error of each estimate from the period noise of one measured state (V)."""
    noise = relative_noise / result.solve.reference
    return np.sqrt(np.sum((result.solve.inverse * noise) ** 2, axis=1))


def noise_figure(frequency_noise, inverse):
    """Frequency noise times the 2-norm of the estimate rows of pinv([S | u]) (V)."""
    return float(frequency_noise * np.linalg.norm(inverse, 2))


def rule_figure(result, relative_noise):
    """The precision rule's figure of a loop, at its noisiest row."""
    return noise_figure(float(np.max(relative_noise / result.solve.reference)),
                        result.solve.inverse)


# ----------------------------------------------------------------------------
# Random error with refined globals
# ----------------------------------------------------------------------------

@dataclass
class RandomError:
    loop: str
    leak: np.ndarray        # RSS of the leaks alone, noise taken out (V)
    leak_raw: np.ndarray    # before the noise is taken out
    coupling: np.ndarray    # RSS of the refined-global coupling alone (V)
    noise: float            # the period-noise term (V)
    total: np.ndarray       # leaks and couplings summed per device, then RSS with the noise
    global_n: float         # 1-sigma error of the refined nMOS global (V)
    global_p: float
    largest: list           # (path, share of the variance) of the largest terms, per estimate


def random_errors(results, relative_noise):
    """Random error of each estimate in each loop, with the refined globals of the estimator.

    Every local shift of every loop enters the coarse globals through the H
    periods, the first estimates through its leak, the refined nMOS global
    through the mean of the measured totals, and the refined pMOS global
    through the H periods again."""
    index = []
    sigma = []
    for result in results:
        for path in result.homogeneous:
            index.append((result.loop, path))
            sigma.append(result.sigmas[path])
    sigma = np.array(sigma)
    position = {key: number for number, key in enumerate(index)}
    count = len(index)

    def zero():
        return np.zeros(count)

    # H periods' response to the local shifts, and the global columns
    homogeneous = np.zeros((len(results), count))
    globals_matrix = np.zeros((len(results), 2))
    for row, result in enumerate(results):
        for path, value in result.homogeneous.items():
            homogeneous[row, position[(result.loop, path)]] = value
        globals_matrix[row] = (result.common_homogeneous["n"], result.common_homogeneous["p"])
    if np.linalg.matrix_rank(globals_matrix) < 2:
        raise StudyError("the H periods of these loops cannot tell the nMOS global from the pMOS "
                         "global; the refined globals need two or more loop kinds")

    # coarse globals, estimate minus truth per local shift
    coarse = np.linalg.pinv(globals_matrix) @ homogeneous

    def leak_vector(result, estimate):
        vector = zero()
        for path, leak in result.leaks.items():
            vector[position[(result.loop, path)]] = leak[estimate] / result.sigmas[path]
        return vector

    # first estimates at the coarse globals (error = estimate minus truth)
    first = []
    for result in results:
        for estimate, path in enumerate(MEASURED_PATHS):
            error = leak_vector(result, estimate)
            error -= result.couplings["n"][estimate] * coarse[0]
            error -= result.couplings["p"][estimate] * coarse[1]
            first.append((result.loop, path, error))

    # refined nMOS global is the mean of the measured totals
    refined_n = zero()
    for loop, path, error in first:
        refined_n += error
        refined_n[position[(loop, path)]] += 1.0
    refined_n /= len(first)

    # refined pMOS global from the H periods with the nMOS global held
    weights = globals_matrix[:, 1] / np.sum(globals_matrix[:, 1] ** 2)
    refined_p = weights @ (homogeneous - np.outer(globals_matrix[:, 0], refined_n))

    found = []
    for result in results:
        leak, coupling, total, leak_raw, largest = [], [], [], [], []
        variance = leak_noise_variance(result, relative_noise)
        noise_term = RULE_NOISE * math.sqrt(2)
        for estimate, path in enumerate(MEASURED_PATHS):
            leaks = leak_vector(result, estimate)
            couple = -(result.couplings["n"][estimate] * refined_n
                       + result.couplings["p"][estimate] * refined_p)
            raw = float(np.sum((leaks * sigma) ** 2))
            taken = len(result.leaks) * variance[estimate]
            if taken > NOISE_SHARE_LIMIT * raw:
                raise StudyError(f"loop {result.loop}: period noise makes {taken / raw:.0%} of the "
                                 f"leak variance of {path}, so the leak table cannot resolve it")
            combined = (leaks + couple) * sigma
            summed = float(np.sum(combined ** 2))
            if taken > NOISE_SHARE_LIMIT * summed:
                raise StudyError(f"loop {result.loop}: period noise makes {taken / summed:.0%} of "
                                 f"the leak and coupling variance of {path}")
            leak.append(math.sqrt(raw - taken))
            leak_raw.append(math.sqrt(raw))
            coupling.append(math.sqrt(float(np.sum((couple * sigma) ** 2))))
            total.append(math.sqrt(summed - taken + noise_term ** 2))
            shares = combined ** 2 / np.sum(combined ** 2)
            order = np.argsort(shares)[::-1][:3]
            largest.append([(f"{index[k][0]}:{index[k][1]}", float(shares[k])) for k in order])
        found.append(RandomError(result.loop, np.array(leak), np.array(leak_raw),
                                 np.array(coupling), noise_term, np.array(total),
                                 float(math.sqrt(np.sum((refined_n * sigma) ** 2))),
                                 float(math.sqrt(np.sum((refined_p * sigma) ** 2))), largest))
    return found


# ----------------------------------------------------------------------------
# Corner cube after one update
# ----------------------------------------------------------------------------

def corner_prefix(globals_pair):
    return "cnom" if globals_pair == (0.0, 0.0) else f"c{global_tag(*globals_pair)}"


def corner_base_states(case):
    """Prediction and S at zero globals and at the four global corners, and the eight
    measured corners at zero globals."""
    states = sensitivity_states("cnom", {}, SOLVE_ROWS, CORNER_PERIODS)
    for signs in corner_signs():
        local = {path: sign * CORNER_SHIFT for path, sign in zip(MEASURED_PATHS, signs)}
        states.append(State(f"cnom_t{corner_tag(signs)}", shifted({}, local), SOLVE_ROWS,
                            CORNER_PERIODS))
    for pair in global_corners():
        base = global_shifts(case.devices, *pair)
        states += sensitivity_states(corner_prefix(pair), base, SOLVE_ROWS, CORNER_PERIODS)
    return states


def global_corners():
    return [(n * GLOBAL_CORNER, p * GLOBAL_CORNER) for n in (1, -1) for p in (1, -1)]


def truth_state(case, globals_pair, signs):
    base = global_shifts(case.devices, *globals_pair)
    local = {path: sign * CORNER_SHIFT for path, sign in zip(MEASURED_PATHS, signs)}
    return State(f"{corner_prefix(globals_pair)}_t{corner_tag(signs)}", shifted(base, local),
                 SOLVE_ROWS, CORNER_PERIODS)


def first_estimate(case, globals_pair, signs, domain):
    prefix = corner_prefix(globals_pair)
    solve = solve_at(case, prefix, domain)
    measured = case.vector(f"{prefix}_t{corner_tag(signs)}")
    return solve.inverse @ solve.deviation(measured)


def update_prefix(globals_pair, signs, domain):
    return f"{corner_prefix(globals_pair)}_u{domain[0]}{corner_tag(signs)}"


def update_states(case, globals_pair, signs, domain):
    first = first_estimate(case, globals_pair, signs, domain)
    base = global_shifts(case.devices, *globals_pair)
    at = {path: float(value) for path, value in zip(MEASURED_PATHS, first)}
    return sensitivity_states(update_prefix(globals_pair, signs, domain), shifted(base, at),
                              SOLVE_ROWS, CORNER_PERIODS)


def updated_error(case, globals_pair, signs, domain):
    """Error of each estimate after one Newton step, estimate minus injected (V)."""
    first = first_estimate(case, globals_pair, signs, domain)
    solve = solve_at(case, update_prefix(globals_pair, signs, domain), domain)
    measured = case.vector(f"{corner_prefix(globals_pair)}_t{corner_tag(signs)}")
    step = solve.inverse @ solve.deviation(measured)
    truth = np.array(signs, dtype=float) * CORNER_SHIFT
    return first + step - truth, first - truth


def worst_corner(errors):
    """The corner whose largest estimate error is greatest; the first of equals."""
    if not errors:
        raise StudyError("no corner errors to choose from")
    return max(errors, key=lambda signs: float(np.max(np.abs(errors[signs]))))


@dataclass
class CornerResult:
    loop: str
    domain: str
    cube: dict          # signs -> error after one update at zero globals (V)
    first: dict         # signs -> error of the first estimate at zero globals (V)
    worst: tuple
    globals: dict       # (n, p) -> error after one update at the worst corner (V)

    @property
    def largest(self):
        values = list(self.cube.values()) + list(self.globals.values())
        return float(max(np.max(np.abs(value)) for value in values))


def corner_study(cases, corner, settings, compare=None):
    """The corner cube after one update in the frequency solve for every case, then in the T
    and ln T solves for the cases named in compare (all by default).

    The solves run one after another, so the frequency solve of every loop is done and
    cached before the comparison starts."""
    compare = [case.name for case in cases] if compare is None else list(compare)
    run_states(cases, {case.name: corner_base_states(case) for case in cases}, corner, settings,
               "corner cube: truth and S")
    zero = (0.0, 0.0)
    found = {}
    for domain in DOMAINS:
        chosen = [case for case in cases if domain == "frequency" or case.name in compare]
        if not chosen:
            continue
        label = f"corner cube in {domain}"
        run_states(chosen, {case.name: [state for signs in corner_signs()
                                        for state in update_states(case, zero, signs, domain)]
                            for case in chosen}, corner, settings, f"{label}: one update")
        cubes, firsts, worst = {}, {}, {}
        for case in chosen:
            pairs = {signs: updated_error(case, zero, signs, domain) for signs in corner_signs()}
            cubes[case.name] = {signs: pair[0] for signs, pair in pairs.items()}
            firsts[case.name] = {signs: pair[1] for signs, pair in pairs.items()}
            worst[case.name] = worst_corner(cubes[case.name])
        run_states(chosen, {case.name: [truth_state(case, pair, worst[case.name])
                                        for pair in global_corners()]
                            for case in chosen}, corner, settings, f"{label}: global corners")
        run_states(chosen, {case.name: [state for pair in global_corners()
                                        for state in update_states(case, pair, worst[case.name],
                                                                   domain)]
                            for case in chosen}, corner, settings, f"{label}: global updates")
        for case in chosen:
            at_globals = {pair: updated_error(case, pair, worst[case.name], domain)[0]
                          for pair in global_corners()}
            found[(case.name, domain)] = CornerResult(case.name, domain, cubes[case.name],
                                                      firsts[case.name], worst[case.name],
                                                      at_globals)
    return found


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def misses(result, random, corners):
    """Missed bounds of one loop as (key, text); corners holds the frequency solve's result."""
    found = []
    loop = result.loop
    condition = result.solve.condition
    if not condition <= CONDITION_BOUND:
        found.append((f"plan:stage:condition:{loop}",
                      f"condition number of P S is {condition:.2f} in the {loop} loop "
                      f"(bound {CONDITION_BOUND:g})"))
    if random is not None:
        worst = float(np.max(random.total))
        if not worst <= RANDOM_BOUND:
            found.append((f"plan:stage:random_error:{loop}",
                          f"random error reaches {worst * 1e3:.3f} mV at 1 sigma in the {loop} loop "
                          f"(bound {RANDOM_BOUND * 1e3:g} mV)"))
    if corners is not None:
        worst = corners.largest
        if not worst <= CORNER_BOUND:
            found.append((f"plan:stage:corner:{loop}",
                          f"error after one update reaches {worst * 1e3:.3f} mV on the corner cube "
                          f"in the {loop} loop (bound {CORNER_BOUND * 1e3:g} mV)"))
    share = min(result.shares[row_name] for row_name in SOLVE_ROWS)
    if not share >= SHARE_BOUND:
        found.append((f"plan:stage:share:{loop}",
                      f"the stage carries {share:.3f} of the period in the {loop} loop "
                      f"(bound {SHARE_BOUND:g})"))
    return found


# ----------------------------------------------------------------------------
# Leak table against a second simulation
# ----------------------------------------------------------------------------

LEAK_CHECK_TOLERANCE = 0.10   # simulated against summed leaks, relative


def leak_check_state(result, sign=1):
    """Every device outside the solve at 1 sigma, signed to add to the largest leak sum, or
    its mirror image for a sign of -1."""
    sums = np.sqrt(sum(leak ** 2 for leak in result.leaks.values()))
    estimate = int(np.argmax(sums))
    shifts = {path: math.copysign(result.sigmas[path], leak[estimate]) if leak[estimate] else 0.0
              for path, leak in result.leaks.items()}
    mirrored = {path: sign * volts for path, volts in shifts.items()}
    tag = "leakcheck" if sign > 0 else "leakcheck_m"
    return State(tag, shifted({}, mirrored), SOLVE_ROWS), estimate, shifts


def leak_check(case, result):
    """Estimates of the leak-check state, simulated and summed from the leak table (V)."""
    _, estimate, shifts = leak_check_state(result)
    simulated = result.solve.inverse @ result.solve.deviation(case.vector("leakcheck"))
    summed = sum(result.leaks[path] * (1 if volts > 0 else -1)
                 for path, volts in shifts.items() if volts)
    return simulated, summed, estimate


def leak_check_central(case, result):
    """Half the difference of the leak-check state and its mirror image, which drops the
    even-order terms as the leak table's own central differences do (V)."""
    plus = observe(case.vector("leakcheck"), result.solve.domain)
    minus = observe(case.vector("leakcheck_m"), result.solve.domain)
    return result.solve.inverse @ ((plus - minus) / 2)


def leak_check_error(loop, simulated, summed, estimate, tolerance=LEAK_CHECK_TOLERANCE):
    error = simulated[estimate] / summed[estimate] - 1
    if not abs(error) <= tolerance:
        raise StudyError(f"loop {loop}: the leak-check state moved {MEASURED_PATHS[estimate]} by "
                         f"{simulated[estimate] * 1e3:.4f} mV against {summed[estimate] * 1e3:.4f} mV "
                         f"summed from the leak table ({100 * error:+.1f} %, bound "
                         f"{100 * tolerance:g} %)")
    return error


# A leak counts as resolved beyond this many sigmas of the leak table's own noise.
RESOLVED_SIGMAS = 3.0


@dataclass(frozen=True)
class ResolvedCheck:
    """The leak check on the resolved leaks alone: estimates moved, simulated and summed (V)."""
    simulated: np.ndarray   # the state
    central: np.ndarray     # half the difference of the state and its mirror image
    summed: np.ndarray      # the kept leaks of the table, signed
    estimate: int
    kept: int
    noise: float            # 1-sigma noise of one leak of that estimate (V)


def resolved_check_state(result, relative_noise, sign=1):
    """The leak-check state with only the devices whose leak into its estimate exceeds
    RESOLVED_SIGMAS sigmas of the leak table's noise, the rest left at zero.

    Each sign of the full state follows its own leak, noise and all, so every unresolved
    device adds about 0.8 noise sigmas to the summed table and nothing to the simulation."""
    _, estimate, shifts = leak_check_state(result)
    noise = math.sqrt(float(leak_noise_variance(result, relative_noise)[estimate]))
    kept = {path: volts for path, volts in shifts.items()
            if abs(float(result.leaks[path][estimate])) > RESOLVED_SIGMAS * noise}
    if not kept:
        raise StudyError(f"loop {result.loop}: no leak into {MEASURED_PATHS[estimate]} stands "
                         f"above {RESOLVED_SIGMAS:g} sigmas of its noise")
    tag = "leakres" if sign > 0 else "leakres_m"
    state = State(tag, shifted({}, {path: sign * volts for path, volts in kept.items()}),
                  SOLVE_ROWS)
    return state, estimate, kept, noise


def resolved_check(case, result, relative_noise):
    _, estimate, kept, noise = resolved_check_state(result, relative_noise)
    solve = result.solve
    simulated = solve.inverse @ solve.deviation(case.vector("leakres"))
    plus = observe(case.vector("leakres"), solve.domain)
    minus = observe(case.vector("leakres_m"), solve.domain)
    central = solve.inverse @ ((plus - minus) / 2)
    summed = sum(result.leaks[path] * math.copysign(1.0, volts) for path, volts in kept.items())
    return ResolvedCheck(simulated, central, summed, estimate, len(kept), noise)


# ----------------------------------------------------------------------------
# Leak pairs
# ----------------------------------------------------------------------------

PAIR_DEVICES = 5   # largest leakers shifted two at a time where the leak check misses


@dataclass(frozen=True)
class PairCheck:
    """Two devices at 1 sigma along the leak check's signs, and the estimates they moved (V)."""
    first: str
    second: str
    plus: np.ndarray        # both at their leak-check signs
    minus: np.ndarray       # both reversed
    summed: np.ndarray      # the two leaks of the table, signed

    @property
    def central(self):
        return (self.plus - self.minus) / 2

    @property
    def interaction(self):
        return self.plus - self.summed


def pair_devices(result, count=PAIR_DEVICES):
    """The devices of largest leak into the leak check's estimate, largest first, with that
    estimate's index and the leak check's signed shifts."""
    _, estimate, shifts = leak_check_state(result)
    ranked = sorted(result.leaks, key=lambda path: (-abs(float(result.leaks[path][estimate])),
                                                    path))
    chosen = [path for path in ranked if shifts[path]][:count]
    if len(chosen) < 2:
        raise StudyError(f"loop {result.loop}: fewer than two devices leak into "
                         f"{MEASURED_PATHS[estimate]}, so no pair can be shifted")
    return chosen, estimate, shifts


def pair_tag(first_index, second_index, sign):
    return f"pair{first_index}{second_index}_{'p' if sign > 0 else 'm'}"


def pair_states(result, count=PAIR_DEVICES):
    paths, _, shifts = pair_devices(result, count)
    states = []
    for (i, first), (j, second) in itertools.combinations(enumerate(paths), 2):
        for sign in (1, -1):
            states.append(State(pair_tag(i, j, sign),
                                shifted({}, {first: sign * shifts[first],
                                             second: sign * shifts[second]}), SOLVE_ROWS))
    return states


def pair_checks(case, result, count=PAIR_DEVICES):
    """Every pair of the largest leakers, simulated both ways and summed from the table."""
    paths, _, shifts = pair_devices(result, count)
    solve = result.solve
    found = []
    for (i, first), (j, second) in itertools.combinations(enumerate(paths), 2):
        moved = [solve.inverse @ solve.deviation(case.vector(pair_tag(i, j, sign)))
                 for sign in (1, -1)]
        summed = sum(result.leaks[path] * math.copysign(1.0, shifts[path])
                     for path in (first, second))
        found.append(PairCheck(first, second, moved[0], moved[1], summed))
    return found


def largest_interaction(pairs, estimate):
    """The pair whose one-sided move differs most from its summed leaks; the first of equals."""
    if not pairs:
        raise StudyError("no pair checks to choose from")
    return max(pairs, key=lambda pair: abs(float(pair.interaction[estimate])))


# ----------------------------------------------------------------------------
# Whole study
# ----------------------------------------------------------------------------

@dataclass
class StudyResult:
    corner: str
    cases: list
    small: dict = field(default_factory=dict)        # loop -> SmallSignal
    random: dict = field(default_factory=dict)       # loop -> RandomError
    corners: dict = field(default_factory=dict)      # (loop, domain) -> CornerResult
    leak_checks: dict = field(default_factory=dict)  # loop -> (simulated, summed, estimate, error)
    central_checks: dict = field(default_factory=dict)  # loop -> (simulated, error)
    pairs: dict = field(default_factory=dict)        # loop -> [PairCheck], where a check missed
    resolved_checks: dict = field(default_factory=dict)  # loop -> ResolvedCheck
    relative_noise: float = 0.0
    misses: list = field(default_factory=list)


def sample(names, table, corner, settings, stage_path=None):
    """S and the condition numbers of each named loop, from its nominal and S states."""
    cases = [loop_case(name, table, corner, stage_path=stage_path) for name in names]
    run_states(cases, {case.name: sensitivity_states("nom", {}, SOLVE_ROWS) for case in cases},
               corner, settings, "stage sample: S")
    found = {}
    for case in cases:
        solve = solve_at(case, "nom", "frequency")
        found[case.name] = (solve, pass_gate_condition(case), solve_at(case, "nom", "period"))
    return cases, found


def full_study(names, table, corner, settings, relative_noise, compare=None, stage_path=None):
    """Every figure of the study for the named loops."""
    cases = [loop_case(name, table, corner, stage_path=stage_path) for name in names]
    result = StudyResult(corner.name, cases, relative_noise=relative_noise)
    run_states(cases, {case.name: small_signal_states(case.devices) for case in cases}, corner,
               settings, "stage study: S, couplings and leaks")
    result.small = {case.name: small_signal(case) for case in cases}

    run_states(cases, {case.name: [leak_check_state(result.small[case.name], sign)[0]
                                   for sign in (1, -1)] for case in cases},
               corner, settings, "stage study: leak check")
    for case in cases:
        simulated, summed, estimate = leak_check(case, result.small[case.name])
        error = simulated[estimate] / summed[estimate] - 1
        result.leak_checks[case.name] = (simulated, summed, estimate, error)
        central = leak_check_central(case, result.small[case.name])
        result.central_checks[case.name] = (central, central[estimate] / summed[estimate] - 1)

    run_states(cases, {case.name: [resolved_check_state(result.small[case.name], relative_noise,
                                                        sign)[0] for sign in (1, -1)]
                       for case in cases}, corner, settings, "stage study: resolved leak check")
    result.resolved_checks = {case.name: resolved_check(case, result.small[case.name],
                                                        relative_noise) for case in cases}

    # the largest leakers two at a time, where either check misses
    missed = [case for case in cases
              if not (abs(result.leak_checks[case.name][3]) <= LEAK_CHECK_TOLERANCE
                      and abs(result.central_checks[case.name][1]) <= LEAK_CHECK_TOLERANCE)]
    run_states(missed, {case.name: pair_states(result.small[case.name]) for case in missed},
               corner, settings, "stage study: leak pairs")
    result.pairs = {case.name: pair_checks(case, result.small[case.name]) for case in missed}

    if len(cases) > 1:
        result.random = {found.loop: found for found in
                         random_errors([result.small[case.name] for case in cases], relative_noise)}
    result.corners = corner_study(cases, corner, settings, compare)
    for case in cases:
        result.misses += misses(result.small[case.name], result.random.get(case.name),
                                result.corners[(case.name, "frequency")])
        # Both are measured properties of the stage's response at a state where every
        # device stands at 1 sigma, so a miss stands on the pending list by loop.
        simulated, summed, estimate, _ = result.leak_checks[case.name]
        try:
            leak_check_error(case.name, simulated, summed, estimate)
        except StudyError as error:
            result.misses.append((f"plan:stage:leak_check:{case.name}", str(error)))
        try:
            leak_check_error(case.name, result.central_checks[case.name][0], summed, estimate)
        except StudyError as error:
            result.misses.append((f"plan:stage:leak_check_central:{case.name}",
                                  f"central: {error}"))
        resolved = result.resolved_checks[case.name]
        for label, moved in (("", resolved.simulated), ("central, ", resolved.central)):
            try:
                leak_check_error(case.name, moved, resolved.summed, resolved.estimate)
            except StudyError as error:
                result.misses.append((f"plan:stage:leak_check_resolved:{case.name}",
                                      f"resolved leaks alone, {label}{error}"))
                break
    return result


# ----------------------------------------------------------------------------
# Summary for the report
# ----------------------------------------------------------------------------

def millivolts(values):
    return [float(value) * 1e3 for value in np.atleast_1d(values)]


def summary(result):
    """The study's figures as plain numbers: mV, ps/mV and ratios."""
    loops_found = {}
    for case in result.cases:
        small = result.small[case.name]
        period_solve = solve_at(case, "nom", "period")
        largest_leaks = sorted(small.leaks.items(), key=lambda item: -float(np.max(np.abs(item[1]))))
        entry = {
            "devices_outside": len(small.leaks),
            "condition": small.solve.condition,
            "pass_gate_condition": small.pass_gate_condition,
            "sensitivity_ps_per_mv": (period_solve.sensitivity * 1e9).tolist(),
            "periods_ps": (small.solve.reference * 1e12).tolist(),
            "shares": small.shares,
            "resolution_mv": millivolts(resolution(small, result.relative_noise)),
            "rule_mv": rule_figure(small, result.relative_noise) * 1e3,
            "couplings_mv_per_mv": {polarity: [float(v) for v in small.couplings[polarity]]
                                    for polarity in ("n", "p")},
            "largest_leaks_mv": [[path, millivolts(leak), small.sigmas[path] * 1e3]
                                 for path, leak in largest_leaks[:5]],
        }
        simulated, summed, estimate, error = result.leak_checks[case.name]
        central, central_error = result.central_checks[case.name]
        entry["leak_check"] = {"estimate": MEASURED_PATHS[estimate],
                               "simulated_mv": millivolts(simulated),
                               "summed_mv": millivolts(summed), "error": float(error),
                               "central_mv": millivolts(central),
                               "central_error": float(central_error)}
        resolved = result.resolved_checks.get(case.name)
        if resolved is not None:
            entry["leak_check"]["resolved"] = {
                "kept": resolved.kept, "devices": len(small.leaks),
                "noise_mv": resolved.noise * 1e3, "simulated_mv": millivolts(resolved.simulated),
                "central_mv": millivolts(resolved.central),
                "summed_mv": millivolts(resolved.summed)}
        if case.name in result.pairs:
            entry["leak_pairs"] = [
                {"devices": [pair.first, pair.second], "plus_mv": millivolts(pair.plus),
                 "minus_mv": millivolts(pair.minus), "summed_mv": millivolts(pair.summed)}
                for pair in result.pairs[case.name]]
        random = result.random.get(case.name)
        if random is not None:
            entry["random"] = {"leak_mv": millivolts(random.leak),
                               "leak_raw_mv": millivolts(random.leak_raw),
                               "coupling_mv": millivolts(random.coupling),
                               "noise_mv": random.noise * 1e3,
                               "total_mv": millivolts(random.total),
                               "largest": random.largest}
        entry["corners"] = {}
        for domain in DOMAINS:
            found = result.corners.get((case.name, domain))
            if found is None:
                continue
            entry["corners"][domain] = {
                "worst": corner_tag(found.worst),
                "cube_mv": {corner_tag(signs): millivolts(error)
                            for signs, error in found.cube.items()},
                "first_mv": {corner_tag(signs): millivolts(error)
                             for signs, error in found.first.items()},
                "globals_mv": {global_tag(*pair): millivolts(error)
                               for pair, error in found.globals.items()},
                "largest_mv": found.largest * 1e3,
            }
        loops_found[case.name] = entry
    globals_found = {}
    if result.random:
        first = next(iter(result.random.values()))
        globals_found = {"n_mv": first.global_n * 1e3, "p_mv": first.global_p * 1e3}
    return {"corner": result.corner, "relative_noise": result.relative_noise,
            "loops": loops_found, "refined_globals": globals_found,
            "misses": [list(miss) for miss in result.misses]}
