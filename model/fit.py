# ----------------------------------------------------------------------------
# fit.py   Fitting arithmetic of the real-number model
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

POSITIONS = range(1, 9)
GAP_NS = 0.2                # a group leads or trails the other arrivals by more
COUNTS_MEASURED = (2, 4, 8)
MIN_COUNT_NS = 0.0005       # a smaller count term has no window to speak of

# front-end fit search
VT_RANGE = (0.0, 1.0)       # V
SLOPE_RANGE = (0.02, 0.25)  # V, 2 n U_T is about 0.07 at 27 C
GRID = 61
REFINEMENTS = 6

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class FitError(Exception):
    """A characterisation that gives no parameter."""


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} is not a finite number: {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_raw(data):
    """Vectors of a raw file of one real plot (binary or ASCII), by name."""
    marker = data.find(b"Binary:\n")
    ascii_marker = data.find(b"Values:\n")
    body_at = marker if marker >= 0 else ascii_marker
    if body_at < 0:
        raise FitError("not a raw file: no Binary or Values section")
    lines = data[:body_at].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise FitError("raw file: header is cut short") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise FitError("raw file holds a complex plot")
    names = [line.split() for line in lines[start + 1:]]
    if count < 2 or points < 2 or len(names) != count or any(len(name) < 3 for name in names):
        raise FitError("raw file: variable list is cut short")

    if marker >= 0:
        body = data[marker + len(b"Binary:\n"):]
        if len(body) != 8 * points * count:
            raise FitError(f"raw file: {len(body)} bytes for {points} points of {count}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        tokens = data[ascii_marker + len(b"Values:\n"):].decode("ascii", "replace").split()
        if len(tokens) != points * (count + 1) or any(not NUMBER.match(token) for token in tokens):
            raise FitError(f"raw file: {len(tokens)} values do not fill {points} points of {count}")
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise FitError("raw file: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise FitError("raw file: time runs backwards")
    return {name[1]: table[:, index] for index, name in enumerate(names)}


def crossing(time, value, level, after=0.0, before=math.inf, rising=True):
    """First crossing of level in the given direction within (after, before).

    Linear between the simulator's own points, as ngspice's meas is.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = 1.0 if rising else -1.0
    below = sign * (value - level) < 0
    for index in np.nonzero(below[:-1] & ~below[1:])[0]:
        if time[index + 1] <= after:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at <= after:
            continue
        if at >= before:
            break
        return float(at)
    edge = "rise" if rising else "fall"
    raise FitError(f"no {edge} through {level:g} between {after:g} and {before:g}")


def level_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise FitError(f"no value at {at:g}, the run covers {time[0]:g} to {time[-1]:g}")
    return float(np.interp(at, time, value))


def logic_level(level, vdd, name):
    """0 or 1 for a node below 10 % or above 90 % of VDD; anything between fails."""
    if level < 0.1 * vdd:
        return 0
    if level > 0.9 * vdd:
        return 1
    raise FitError(f"{name} sits at {level:.3f} V, between the logic levels")


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------
# t(V) = t0 + k / ln^2(1 + exp((V - vt) / slope)). For fixed vt and slope the
# curve is linear in t0 and k, so those two are solved exactly (least squares
# on relative error) and only vt and slope are searched, on a grid that is
# narrowed around its best point. The search has no starting guess to lose.

def soft(x):
    return np.logaddexp(0.0, x)


def crossing_time(params, volts):
    x = (np.asarray(volts, dtype=float) - params["vt_v"]) / params["slope_v"]
    return params["t0_ns"] + params["k_ns"] / soft(x) ** 2


def lead(params, volts):
    """-dt/dV in ns per V: how much sooner a higher pixel arrives."""
    x = (np.asarray(volts, dtype=float) - params["vt_v"]) / params["slope_v"]
    sigmoid = 1.0 / (1.0 + np.exp(-x))
    return 2.0 * params["k_ns"] * sigmoid / (params["slope_v"] * soft(x) ** 3)


def _linear_part(times, basis):
    """t0 and k for every candidate row of basis, and the sum of squared relative errors."""
    weight = 1.0 / times
    a = weight[None, :]
    b = basis * weight[None, :]
    saa = np.sum(a * a, axis=1)
    sab = np.sum(a * b, axis=1)
    sbb = np.sum(b * b, axis=1)
    sa1 = np.sum(a, axis=1)
    sb1 = np.sum(b, axis=1)
    det = saa * sbb - sab * sab
    with np.errstate(divide="ignore", invalid="ignore"):
        t0 = (sa1 * sbb - sb1 * sab) / det
        k = (saa * sb1 - sab * sa1) / det
    error = np.sum((t0[:, None] * a + k[:, None] * b - 1.0) ** 2, axis=1)
    error[~np.isfinite(error) | ~(k > 0)] = np.inf
    return t0, k, error


def fit_frontend(volts, times):
    """Front-end parameters and the largest relative residual of the fit."""
    volts = np.asarray([finite(v, "pixel level") for v in volts])
    times = np.asarray([finite(t, "crossing time") for t in times])
    if len(volts) < 5 or len(set(volts.tolist())) != len(volts):
        raise FitError("the front-end fit needs five or more distinct pixel levels")
    if np.any(times <= 0):
        raise FitError("a crossing time is not positive")

    vt_low, vt_high = VT_RANGE
    slope_low, slope_high = math.log(SLOPE_RANGE[0]), math.log(SLOPE_RANGE[1])
    best = None
    for _ in range(REFINEMENTS):
        vts, log_slopes = np.meshgrid(np.linspace(vt_low, vt_high, GRID),
                                      np.linspace(slope_low, slope_high, GRID))
        vts, slopes = vts.ravel(), np.exp(log_slopes.ravel())
        basis = 1.0 / soft((volts[None, :] - vts[:, None]) / slopes[:, None]) ** 2
        t0, k, error = _linear_part(times, basis)
        index = int(np.argmin(error))
        if not math.isfinite(error[index]):
            raise FitError("no front-end curve fits these crossing times")
        best = {"t0_ns": float(t0[index]), "k_ns": float(k[index]),
                "vt_v": float(vts[index]), "slope_v": float(slopes[index])}
        vt_step = (vt_high - vt_low) / (GRID - 1)
        slope_step = (slope_high - slope_low) / (GRID - 1)
        vt_low = max(VT_RANGE[0], best["vt_v"] - 2 * vt_step)
        vt_high = min(VT_RANGE[1], best["vt_v"] + 2 * vt_step)
        centre = math.log(best["slope_v"])
        slope_low = max(math.log(SLOPE_RANGE[0]), centre - 2 * slope_step)
        slope_high = min(math.log(SLOPE_RANGE[1]), centre + 2 * slope_step)

    residual = float(np.max(np.abs(crossing_time(best, volts) / times - 1.0)))
    return best, residual


def worst_error(points):
    """Largest |model - transistor| / transistor in percent, and its pixel level.

    points holds (pixel, model, transistor) triples.
    """
    if not points:
        raise FitError("no agreement points")
    worst = None
    for volts, model, transistor in points:
        model = finite(model, "model time")
        transistor = finite(transistor, "transistor time")
        if transistor <= 0:
            raise FitError(f"transistor time at {volts} V is not positive")
        error = 100.0 * abs(model - transistor) / transistor
        if worst is None or error > worst[0]:
            worst = (error, volts)
    return worst


# ----------------------------------------------------------------------------
# Detectors
# ----------------------------------------------------------------------------
# An event holds the VDD/2 crossing of every arrival (a0 to a8, ns) and of the
# four detector outputs, and whether its groups were spaced apart at their
# sources. Mismatch spreads the arrivals of a group driven together by a few
# ps, so the stimulus, not the measured spread, says which groups were. A group leads when it comes more than GAP_NS before
# every other neighbour, and trails when it comes more than GAP_NS after them.

def leading_group(arrivals):
    order = sorted(POSITIONS, key=lambda position: arrivals[position])
    for size in range(1, 8):
        if arrivals[order[size]] - arrivals[order[size - 1]] > GAP_NS:
            return order[:size]
    return order


def trailing_group(arrivals):
    order = sorted(POSITIONS, key=lambda position: arrivals[position], reverse=True)
    for size in range(1, 8):
        if arrivals[order[size - 1]] - arrivals[order[size]] > GAP_NS:
            return order[:size]
    return order


def _neighbours(event):
    return {position: event[f"a{position}"] for position in POSITIONS}


def _singles(events, pick, output):
    found = {}
    for event in events:
        arrivals = _neighbours(event)
        group = pick(arrivals)
        if len(group) == 1:
            found.setdefault(group[0], []).append(event[output] - arrivals[group[0]])
    missing = [position for position in POSITIONS if position not in found]
    if missing:
        raise FitError(f"{output}: no single-input event for positions {missing}")
    return {position: float(np.mean(found[position])) for position in POSITIONS}


def _excess(event, group, singles, output, earliest):
    """Output time less the single-input prediction, and the group's spacing in (a + d)."""
    paths = [event[f"a{position}"] + singles[position] for position in group]
    predicted = min(paths) if earliest else max(paths)
    return event[output] - predicted, max(paths) - min(paths)


def _counts(events, pick, singles, output, earliest):
    found = {}
    spaced = []
    for event in events:
        arrivals = _neighbours(event)
        group = pick(arrivals)
        if len(group) < 2:
            continue
        excess, spacing = _excess(event, group, singles, output, earliest)
        if not event["spaced"]:
            found.setdefault(len(group), []).append(excess)
        if len(group) == 2:
            spaced.append((spacing, excess))
    missing = [count for count in COUNTS_MEASURED if count not in found]
    if missing:
        raise FitError(f"{output}: no event with {missing} inputs together")
    measured = {1: 0.0}
    measured.update({count: float(np.mean(found[count])) for count in COUNTS_MEASURED})
    return interpolate_counts(measured), spaced


def interpolate_counts(measured):
    """Count terms for 1 to 8 inputs, linear between the measured counts."""
    known = sorted(measured)
    if known[0] != 1 or known[-1] != 8:
        raise FitError("count terms need 1 and 8 inputs")
    return {count: float(np.interp(count, known, [measured[n] for n in known]))
            for count in POSITIONS}


def window(spaced, count_two):
    """Spacing of two inputs at which their count term has fallen to half.

    spaced holds (spacing in arrival plus path delay, excess over the
    single-input prediction) for pairs. Inside the window the model applies
    the whole count term and outside it none, so the half point halves the
    worst error of that step.
    """
    if abs(count_two) < MIN_COUNT_NS:
        return 0.0
    half = abs(count_two) / 2
    points = sorted((spacing, abs(excess) if excess * count_two > 0 else 0.0)
                    for spacing, excess in spaced)
    if not points:
        raise FitError("no pair events for the window")
    previous = None
    for spacing, excess in points:
        if excess < half:
            if previous is None:
                return spacing
            s0, e0 = previous
            return s0 + (e0 - half) * (spacing - s0) / (e0 - excess)
        previous = (spacing, excess)
    return points[-1][0]


def detector_parameters(events):
    """Path, count, window and replica parameters of both trees (ns)."""
    if not events:
        raise FitError("no detector events")
    or_single = _singles(events, leading_group, "first")
    and_single = _singles(events, trailing_group, "last")
    or_count, or_spaced = _counts(events, leading_group, or_single, "first", earliest=True)
    and_count, and_spaced = _counts(events, trailing_group, and_single, "last", earliest=False)

    params = {}
    for position in POSITIONS:
        params[f"or_delay_ns_{position}"] = or_single[position]
        params[f"and_delay_ns_{position}"] = and_single[position]
        params[f"or_count_ns_{position}"] = or_count[position]
        params[f"and_count_ns_{position}"] = and_count[position]
    params["or_window_ns"] = window(or_spaced, or_count[2])
    params["and_window_ns"] = window(and_spaced, and_count[2])
    params["or_replica_ns"] = float(np.mean([e["centre_first"] - e["a0_first"] for e in events]))
    params["and_replica_ns"] = float(np.mean([e["centre_last"] - e["a0_last"] for e in events]))
    return params


def tree_output(params, arrivals, tree):
    """first (tree "or") or last (tree "and") by the model's equations, and N."""
    earliest = tree == "or"
    paths = {position: arrivals[position] + params[f"{tree}_delay_ns_{position}"]
             for position in POSITIONS}
    edge = min(paths.values()) if earliest else max(paths.values())
    together = sum(1 for path in paths.values()
                   if abs(path - edge) <= params[f"{tree}_window_ns"])
    return edge + params[f"{tree}_count_ns_{together}"], together


def mismatch_offsets(params, times, reference):
    """Pixel-referred branch offsets and tree path offsets from one race.

    times holds the VDD/2 crossings (ns) of arrivals a0 to a8 and of the four
    detector outputs in a race with every pixel at reference. A branch that
    arrives before the mean of the nine acts as a higher pixel, by its lead
    through the fitted curve. Each detector output's offset is its distance
    from what the model's own equations give for the measured arrivals.
    """
    slope = float(lead(params, reference))
    if not slope > 0:
        raise FitError(f"the fitted lead at {reference} V is not positive")
    arrivals = [finite(times[f"a{k}"], f"a{k}") for k in range(9)]
    mean = float(np.mean(arrivals))
    offsets = {f"offset_v_{k}": (mean - arrivals[k]) / slope for k in range(9)}

    neighbours = {position: arrivals[position] for position in POSITIONS}
    first, _ = tree_output(params, neighbours, "or")
    last, _ = tree_output(params, neighbours, "and")
    offsets["or_path_offset_ns"] = finite(times["first"], "first") - first
    offsets["and_path_offset_ns"] = finite(times["last"], "last") - last
    offsets["or_replica_offset_ns"] = (finite(times["centre_first"], "centre_first")
                                       - arrivals[0] - params["or_replica_ns"])
    offsets["and_replica_offset_ns"] = (finite(times["centre_last"], "centre_last")
                                        - arrivals[0] - params["and_replica_ns"])
    return offsets


# ----------------------------------------------------------------------------
# Mutex and wiring
# ----------------------------------------------------------------------------

class Bisection:
    """Bracket on a stimulus delay between two outcomes of one mutex.

    Each race gives the request difference that the mutex saw and whether
    its first request won, or None when the grant is still unresolved at
    the end of the race, in which case that race sits on the flip. The flip
    is otherwise the mean of the request differences of the two races that
    bracket it once they lie within resolution.
    """

    def __init__(self, low, high, resolution):
        self.low = low
        self.high = high
        self.resolution = resolution
        self.ends = {}
        self.unresolved = None

    def next(self):
        for end in (self.low, self.high):
            if end not in self.ends:
                return end
        return 0.5 * (self.low + self.high)

    def record(self, delay, difference, first_wins):
        difference = finite(difference, "request difference")
        if first_wins is None:
            self.unresolved = difference
            return
        self.ends[delay] = (difference, bool(first_wins))
        if delay in (self.low, self.high):
            if len(self.ends) == 2 and self.ends[self.low][1] == self.ends[self.high][1]:
                raise FitError(f"the mutex gives one grant across delays {self.low:g} to {self.high:g}")
            return
        if self.ends[delay][1] == self.ends[self.low][1]:
            self.low = delay
        else:
            self.high = delay

    def done(self):
        if self.unresolved is not None:
            return True
        return (self.low in self.ends and self.high in self.ends
                and abs(self.ends[self.high][0] - self.ends[self.low][0]) <= self.resolution)

    def flip(self):
        if not self.done():
            raise FitError("the bisection has not closed")
        if self.unresolved is not None:
            return self.unresolved
        return 0.5 * (self.ends[self.low][0] + self.ends[self.high][0])


def grant(first, second, vdd, name):
    """True when a mutex's first grant is up and False for the second.

    None while the latch is still balanced: the metastability filter then
    holds both grants low, or one is on its way up. Both up fails.
    """
    levels = []
    for level in (first, second):
        if level < 0.1 * vdd:
            levels.append(0)
        elif level > 0.9 * vdd:
            levels.append(1)
        else:
            levels.append(None)
    if levels == [1, 1]:
        raise FitError(f"{name}: both grants are up")
    if None in levels or levels == [0, 0]:
        return None
    return levels[0] == 1


def sense(follows, opposes):
    """+1 when a flag is set in the race where its grant rises and clear in
    the other, -1 for the reverse; anything else fails."""
    if follows == 1 and opposes == 0:
        return 1
    if follows == 0 and opposes == 1:
        return -1
    raise FitError(f"flag reads {follows} and {opposes} in opposite races")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

REQUIRED = (["vdd_v", "t0_ns", "k_ns", "vt_v", "slope_v", "force_ns"]
            + [f"or_delay_ns_{k}" for k in POSITIONS] + ["or_replica_ns"]
            + [f"or_count_ns_{k}" for k in POSITIONS] + ["or_window_ns"]
            + [f"and_delay_ns_{k}" for k in POSITIONS] + ["and_replica_ns"]
            + [f"and_count_ns_{k}" for k in POSITIONS] + ["and_window_ns"]
            + ["max_offset_ns", "min_offset_ns", "max_sense", "min_sense", "flag_ns"])
OPTIONAL = ([f"offset_v_{k}" for k in range(9)]
            + ["or_path_offset_ns", "or_replica_offset_ns", "and_path_offset_ns", "and_replica_offset_ns"])


def parameter_text(params, title):
    missing = [name for name in REQUIRED if name not in params]
    unknown = [name for name in params if name not in REQUIRED and name not in OPTIONAL]
    if missing or unknown:
        raise FitError(f"parameter set: missing {missing}, unknown {unknown}")
    width = max(len(name) for name in params)
    lines = [f"# {title}"]
    for name in REQUIRED + OPTIONAL:
        if name in params:
            value = finite(params[name], name)
            lines.append(f"{name:<{width}}  {int(value):d}" if name.endswith("_sense")
                         else f"{name:<{width}}  {value:.9g}")
    return "\n".join(lines) + "\n"
