# ----------------------------------------------------------------------------
# flip_point.py   Decision flip points from flags and mutex times
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

# The flag search steps on a 1 mV grid. The flip is then known to within
# +/-0.5 mV (0.29 mV rms, which adds 0.2 % to a 5 mV sigma), and a flag whose
# mutex decides up to one step away from the time zero still brackets in two
# runs. On a 0.5 mV grid 24 of 80 samples of the extracted tile ran out of
# transients (doc/design_notes.rst 7.15).
WINDOW = 0.025              # V either side of the neighbours
STEP = 0.001                # V, centre step of the flag search
PAIR_DISTANCE = 0.002       # V, least distance of the second estimate run
RUNS = 6                    # transients a sample, estimate pair included
LEAD = 4.5e-9               # s/V, places the second estimate run only
CURVED_SPAN = 0.003         # V, runs spread this far fit a parabola
RESOLVED_LOW = 0.1          # of VDD
RESOLVED_HIGH = 0.9

MAXIMUM = "max"
MINIMUM = "min"
KINDS = (MAXIMUM, MINIMUM)
FLAGS = {MAXIMUM: "flag_max", MINIMUM: "flag_min"}
TIMES = ("first", "centre_first", "last", "centre_last")

# time difference against the centre voltage: the centre's lead at the
# maximum mutex grows with its voltage, its lag at the minimum mutex shrinks
POLARITY = {MAXIMUM: +1, MINIMUM: -1}


class FlipError(Exception):
    """A sample that gives no flip point."""


@dataclass
class Run:
    """One transient: centre voltage, mutex input times and flag levels."""
    centre: float
    times: dict
    levels: dict


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlipError(f"{name} is not a finite number: {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Time differences at the mutex inputs
# ----------------------------------------------------------------------------

def difference(kind, centre_time, neighbour_time):
    """Positive when the centre wins its mutex (is flagged)."""
    centre_time = finite(centre_time, "centre time")
    neighbour_time = finite(neighbour_time, "neighbour time")
    if kind == MAXIMUM:
        return neighbour_time - centre_time
    if kind == MINIMUM:
        return centre_time - neighbour_time
    raise FlipError(f"unknown decision '{kind}'")


def differences(run):
    times = run.times
    missing = [name for name in TIMES if name not in times]
    if missing:
        raise FlipError(f"run at {run.centre:.4f} V has no time for {', '.join(missing)}")
    return {
        MAXIMUM: difference(MAXIMUM, times["centre_first"], times["first"]),
        MINIMUM: difference(MINIMUM, times["centre_last"], times["last"]),
    }


# ----------------------------------------------------------------------------
# Estimate from the time differences
# ----------------------------------------------------------------------------

def fit(points):
    """Least-squares polynomial through (voltage, difference) points.

    A straight line, or a parabola once the runs span CURVED_SPAN, since
    the lead per mV grows as the centre falls. Returns the coefficients
    from the constant term up, in the voltage offset from the first point.
    """
    origin = points[0][0]
    voltages = sorted({v for v, _ in points})
    order = 2 if len(voltages) >= 3 and voltages[-1] - voltages[0] >= CURVED_SPAN else 1
    size = order + 1
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for v, d in points:
        powers = [(v - origin) ** k for k in range(size)]
        for row in range(size):
            vector[row] += powers[row] * d
            for column in range(size):
                matrix[row][column] += powers[row] * powers[column]

    # Gaussian elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        if matrix[column][column] == 0:
            raise FlipError("the runs do not fix a line")
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for k in range(column, size):
                matrix[row][k] -= factor * matrix[column][k]
            vector[row] -= factor * vector[column]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][k] * coefficients[k] for k in range(row + 1, size))
        coefficients[row] = (vector[row] - known) / matrix[row][row]
    return origin, coefficients


def flip_point(kind, reference, points, window=WINDOW):
    """Centre voltage at which the time difference is zero.

    points holds (centre voltage, time difference) pairs at two or more
    voltages. The fit must cross zero inside reference +/- window, with
    the slope sign of the decision; anything else raises FlipError.
    """
    if kind not in POLARITY:
        raise FlipError(f"unknown decision '{kind}'")
    reference = finite(reference, "reference")
    points = [(finite(v, "voltage"), finite(d, "difference")) for v, d in points]
    if len({v for v, _ in points}) < 2:
        raise FlipError(f"two runs at different centre voltages are needed, got {len(points)}")

    # the chord between the outermost runs gives the sign and a first root
    origin, coefficients = fit(points)
    line_origin, (intercept, slope) = fit([min(points), max(points)])
    if slope == 0 or math.copysign(1, slope) != POLARITY[kind]:
        raise FlipError(f"{kind}: time difference moves the wrong way "
                        f"({slope * 1e9:.3g} ps/mV)")
    flip = line_origin - intercept / slope

    if len(coefficients) == 3:
        constant, linear, square = coefficients
        discriminant = linear * linear - 4 * square * constant
        if square != 0 and discriminant >= 0:
            roots = [origin + (-linear + sign * math.sqrt(discriminant)) / (2 * square)
                     for sign in (1, -1)]
            root = min(roots, key=lambda v: abs(v - flip))
            if math.copysign(1, linear + 2 * square * (root - origin)) == POLARITY[kind]:
                flip = root

    if abs(flip - reference) > window:
        raise FlipError(f"{kind}: no crossing within {window * 1e3:g} mV "
                        f"(estimated at {(flip - reference) * 1e3:+.1f} mV)")
    return flip


def offset_mv(flip, reference):
    return (finite(flip, "flip point") - finite(reference, "reference")) * 1e3


# ----------------------------------------------------------------------------
# Flag levels
# ----------------------------------------------------------------------------

def flag_state(level, vdd):
    """True for a set flag, False for a clear one; an unresolved level raises."""
    level, vdd = finite(level, "flag level"), finite(vdd, "vdd")
    if vdd <= 0:
        raise FlipError(f"vdd must be positive, got {vdd}")
    if level >= RESOLVED_HIGH * vdd:
        return True
    if level <= RESOLVED_LOW * vdd:
        return False
    raise FlipError(f"flag unresolved at {level:.3f} V ({level / vdd:.0%} of VDD)")


def above_flip(kind, level, vdd):
    """Whether a flag level puts the centre above the flip point.

    flag_max is set above its flip, flag_min below its flip.
    """
    if kind not in POLARITY:
        raise FlipError(f"unknown decision '{kind}'")
    return flag_state(level, vdd) == (kind == MAXIMUM)


# ----------------------------------------------------------------------------
# Flag search
# ----------------------------------------------------------------------------

class Search:
    """Centre steps on a grid of STEP around the reference.

    Runs are kept by grid index, so a run serves both flags. Each flag's
    bracket is the highest index read below its flip and the lowest read
    above it, and the flag is done when the two are one step apart.
    """

    def __init__(self, vdd, reference, step=STEP, window=WINDOW, runs=RUNS):
        self.vdd = finite(vdd, "vdd")
        self.reference = finite(reference, "reference")
        self.step = step
        self.limit = int(round(window / step))
        self.window = window
        self.runs = runs
        self.readings = {}
        self.estimates = {}

    def voltage(self, index):
        return round(self.reference + index * self.step, 7)

    def record(self, index, run):
        if index in self.readings:
            raise FlipError(f"{self.voltage(index):.4f} V was run twice")
        for flag in FLAGS.values():
            if flag not in run.levels:
                raise FlipError(f"run at {self.voltage(index):.4f} V has no level for {flag}")
            try:
                flag_state(run.levels[flag], self.vdd)
            except FlipError as error:
                raise FlipError(f"{flag} at {self.voltage(index):.4f} V: {error}") from None
        self.readings[index] = run

    def second(self):
        """Grid index of the second estimate run, at the farther flip.

        The first run's time differences and a nominal lead place it, so
        that the fit of the two runs interpolates near that flip.
        """
        run = self.readings[0]
        margins = differences(run)
        guesses = [-margins[kind] / (POLARITY[kind] * LEAD) for kind in KINDS]
        farther = max(guesses, key=abs)
        index = math.floor(farther / self.step + 0.5)
        least = max(1, math.ceil(PAIR_DISTANCE / self.step - 1e-9))
        if abs(index) < least:
            index = least if farther >= 0 else -least
        return max(-self.limit, min(self.limit, index))

    def estimate(self):
        """Grid positions of both flips from every run's time differences."""
        for kind in KINDS:
            points = [(self.voltage(index), differences(run)[kind])
                      for index, run in sorted(self.readings.items())]
            flip = flip_point(kind, self.reference, points, self.window)
            self.estimates[kind] = (flip - self.reference) / self.step

    def bracket(self, kind):
        below, above = [], []
        for index, run in self.readings.items():
            side = above if above_flip(kind, run.levels[FLAGS[kind]], self.vdd) else below
            side.append(index)
        low = max(below) if below else None
        high = min(above) if above else None
        if low is not None and high is not None and low > high:
            raise FlipError(f"{kind}: {FLAGS[kind]} reads the centre above its flip at "
                            f"{self.voltage(high):.4f} V and below it at {self.voltage(low):.4f} V")
        return low, high

    def candidate(self, kind):
        """Next grid index for a flag, None once it is bracketed."""
        low, high = self.bracket(kind)
        if low is not None and high is not None and high - low == 1:
            return None
        index = math.floor(self.estimates[kind] + 0.5)
        if low is not None:
            index = max(index, low + 1)
        if high is not None:
            index = min(index, high - 1)
        if abs(index) > self.limit:
            raise FlipError(f"{kind}: no flip within {self.window * 1e3:g} mV "
                            f"({FLAGS[kind]} {self.describe(kind)})")
        return index

    def choose(self, wanted):
        """A run inside both open brackets comes first, as it serves both flags.

        Otherwise the flag whose candidate lies nearest a run so far goes
        first, because its estimate is the better one.
        """
        def rank(index):
            serves = 0
            for kind in wanted:
                low, high = self.bracket(kind)
                if (low is None or index > low) and (high is None or index < high):
                    serves += 1
            nearest = min(abs(index - run) for run in self.readings)
            return serves, -nearest, -order.index(index)
        order = list(dict.fromkeys(wanted.values()))
        return max(order, key=rank)

    def describe(self, kind):
        low, high = self.bracket(kind)
        parts = []
        if low is not None:
            parts.append(f"below the flip at {self.voltage(low):.4f} V")
        if high is not None:
            parts.append(f"above it at {self.voltage(high):.4f} V")
        return ", ".join(parts) or "not read"

    def flip(self, kind):
        low, high = self.bracket(kind)
        return self.reference + (low + high) / 2 * self.step


def search(simulate, vdd, reference, step=STEP, window=WINDOW, runs=RUNS):
    """Flip points of both flags; simulate(centre voltage) returns a Run.

    A pair of runs estimates both flips from the mutex input times, and
    every later run refines the estimates. Each flag's centre steps on the
    grid from its estimate until the flag changes, and the flip is the
    midpoint of the two runs either side.
    """
    state = Search(vdd, reference, step, window, runs)
    state.record(0, simulate(state.voltage(0)))
    second = state.second()
    state.record(second, simulate(state.voltage(second)))

    while True:
        state.estimate()
        wanted = {}
        for kind in KINDS:
            index = state.candidate(kind)
            if index is not None:
                wanted[kind] = index
        if not wanted:
            break
        if len(state.readings) >= runs:
            open_flags = "; ".join(f"{FLAGS[kind]} {state.describe(kind)}" for kind in wanted)
            raise FlipError(f"no flip bracketed within {runs} transients ({open_flags})")
        index = state.choose(wanted)
        state.record(index, simulate(state.voltage(index)))

    return {kind: state.flip(kind) for kind in KINDS}, state


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_measurements(text, names):
    """Values of 'name = value' lines; a missing, repeated or garbled one raises."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) < 3 or parts[1] != "=" or parts[0].lower() not in wanted:
            continue
        name = parts[0].lower()
        if not NUMBER.match(parts[2]):
            raise FlipError(f"{name}: cannot read '{parts[2]}'")
        if name in found:
            raise FlipError(f"{name} is printed twice")
        found[name] = finite(float(parts[2]), name)
    missing = sorted(wanted - set(found))
    if missing:
        raise FlipError(f"missing measurements: {', '.join(missing)}")
    return found
