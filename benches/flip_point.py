# ----------------------------------------------------------------------------
# flip_point.py   Decision flip points from flags and mutex times
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

# Races sit on a 1 mV grid. A flip bracketed by flags is then known to within
# +/-0.5 mV (0.29 mV rms, which adds 0.2 % to a 5 mV sigma), and one race
# brackets an arbiter that decides up to a step away from the time zero
# (doc/design_notes.rst 7.15).
#
# LEAD is the low end of the arrival lead (4.5 to 5 ps per mV at typical, up
# to 6.5 at slow). An estimate from it lies at or beyond the time zero, and
# its race goes to the grid point past the estimate, so that it normally
# encloses the flip with the 1.200 V race. The flip is then interpolated, and
# the flag must read set in one race and clear in the other, which a stuck
# flag cannot do.
WINDOW = 0.025              # V either side of the neighbours
STEP = 0.001                # V, race grid
RUNS = 6                    # races a sample, the one at the reference included
LEAD = 4.5e-9               # s/V, places the estimate races only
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
    """One race: centre voltage, mutex input times and flag levels."""
    centre: float
    times: dict
    levels: dict


@dataclass
class Flip:
    """A flag's flip point and the two races it lies between."""
    voltage: float
    lower: float
    upper: float
    by_flags: bool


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
# Zero of the time difference
# ----------------------------------------------------------------------------

def zero(kind, points):
    """Centre voltage where the line through two (voltage, difference) points is zero.

    The line must rise with the centre for the maximum and fall for the
    minimum; anything else raises FlipError.
    """
    if kind not in POLARITY:
        raise FlipError(f"unknown decision '{kind}'")
    if len(points) != 2:
        raise FlipError(f"two races are needed, got {len(points)}")
    (first_voltage, first_difference), (second_voltage, second_difference) = [
        (finite(voltage, "voltage"), finite(margin, "difference")) for voltage, margin in points]
    if first_voltage == second_voltage:
        raise FlipError(f"two races at different centre voltages are needed, "
                        f"got both at {first_voltage:.4f} V")
    slope = (second_difference - first_difference) / (second_voltage - first_voltage)
    if slope == 0 or math.copysign(1, slope) != POLARITY[kind]:
        raise FlipError(f"{kind}: time difference moves the wrong way "
                        f"({slope * 1e9:.3g} ps/mV)")
    return first_voltage - first_difference / slope


def flip_point(kind, reference, points, window=WINDOW):
    """Zero of the time difference, which must lie within reference +/- window."""
    reference = finite(reference, "reference")
    flip = zero(kind, points)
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
# Races of one sample
# ----------------------------------------------------------------------------

class Sample:
    """Races on a grid of STEP around the reference, kept by grid index.

    Every race serves both flags, and each flag is decided afresh from all
    of them after every race.
    """

    def __init__(self, vdd, reference, step=STEP, window=WINDOW):
        self.vdd = finite(vdd, "vdd")
        self.reference = finite(reference, "reference")
        self.step = step
        self.window = window
        self.limit = int(round(window / step))
        self.races = {}

    def voltage(self, index):
        return round(self.reference + index * self.step, 7)

    def record(self, index, run):
        centre = self.voltage(index)
        if index in self.races:
            raise FlipError(f"{centre:.4f} V was run twice")
        for flag in FLAGS.values():
            if flag not in run.levels:
                raise FlipError(f"run at {centre:.4f} V has no level for {flag}")
            try:
                flag_state(run.levels[flag], self.vdd)
            except FlipError as error:
                raise FlipError(f"{flag} at {centre:.4f} V: {error}") from None
        differences(run)
        self.races[index] = run

    def margin(self, kind, index):
        return differences(self.races[index])[kind]

    def agrees(self, kind, index):
        """Whether the flag reads as the sign of its time difference predicts."""
        flagged = flag_state(self.races[index].levels[FLAGS[kind]], self.vdd)
        return flagged == (self.margin(kind, index) > 0)

    def sides(self, kind):
        """Grid indices read below and above the flip by the flag."""
        below, above = [], []
        for index, run in sorted(self.races.items()):
            side = above if above_flip(kind, run.levels[FLAGS[kind]], self.vdd) else below
            side.append(index)
        if below and above and max(below) > min(above):
            raise FlipError(f"{kind}: {FLAGS[kind]} reads the centre above its flip at "
                            f"{self.voltage(min(above)):.4f} V and below it at "
                            f"{self.voltage(max(below)):.4f} V")
        return below, above

    def check_times(self, kind):
        indices = sorted(self.races)
        for lower, upper in zip(indices, indices[1:]):
            rise = self.margin(kind, upper) - self.margin(kind, lower)
            if rise == 0 or math.copysign(1, rise) != POLARITY[kind]:
                raise FlipError(f"{kind}: time difference moves the wrong way between "
                                f"{self.voltage(lower):.4f} and {self.voltage(upper):.4f} V")

    def estimate(self, kind, indices):
        """Time zero in grid steps from the reference, from one race or two."""
        if len(indices) == 1:
            index = indices[0]
            volts = self.voltage(index) - self.margin(kind, index) / (POLARITY[kind] * LEAD)
        else:
            volts = zero(kind, [(self.voltage(index), self.margin(kind, index))
                                for index in indices])
        return (volts - self.reference) / self.step

    def decide(self, kind):
        """The flag's Flip once its races decide it, else the grid index of its next race."""
        self.check_times(kind)
        below, above = self.sides(kind)
        low = max(below) if below else None
        high = min(above) if above else None
        wrong = [index for index in self.races if not self.agrees(kind, index)]

        # arbiter's own offset: bracket by flags
        if wrong:
            if low is not None and high is not None and high - low == 1:
                lower, upper = self.voltage(low), self.voltage(high)
                flip = Flip((lower + upper) / 2, lower, upper, by_flags=True)
                if abs(flip.voltage - self.reference) > self.window:
                    raise FlipError(f"{kind}: no flip within {self.window * 1e3:g} mV "
                                    f"({self.describe(kind)})")
                return flip
            upward = [index for index in wrong if index in below]
            if upward and len(upward) < len(wrong):
                raise FlipError(f"{kind}: {FLAGS[kind]} disagrees with the time differences "
                                f"on both sides of its flip ({self.describe(kind)})")
            index = low + 1 if upward else high - 1

        # flags and times agree on both sides: interpolate
        elif low is not None and high is not None:
            points = [(self.voltage(index), self.margin(kind, index)) for index in (low, high)]
            flip = flip_point(kind, self.reference, points, self.window)
            return Flip(flip, points[0][0], points[1][0], by_flags=False)

        # every race on one side: race past the estimate, at most at the window's edge
        elif low is not None:
            estimate = min(self.estimate(kind, below[-2:]), self.limit - 1)
            index = max(math.floor(estimate) + 1, low + 1)
        else:
            estimate = max(self.estimate(kind, above[:2]), 1 - self.limit)
            index = min(math.ceil(estimate) - 1, high - 1)

        if abs(index) > self.limit:
            raise FlipError(f"{kind}: no flip within {self.window * 1e3:g} mV "
                            f"({self.describe(kind)})")
        return index

    def describe(self, kind):
        below, above = self.sides(kind)
        parts = []
        if below:
            parts.append(f"below its flip up to {self.voltage(max(below)):.4f} V")
        if above:
            parts.append(f"above it from {self.voltage(min(above)):.4f} V")
        text = f"{FLAGS[kind]} reads the centre " + " and ".join(parts)
        wrong = [self.voltage(index) for index in sorted(self.races)
                 if not self.agrees(kind, index)]
        if wrong:
            text += (", against the time differences at "
                     + ", ".join(f"{voltage:.4f}" for voltage in wrong) + " V")
        return text


def measure(simulate, vdd, reference, step=STEP, window=WINDOW, runs=RUNS):
    """Flip points of both flags; simulate(centre voltage) returns a Run.

    The race at the reference estimates both flips from its time
    differences, and the next round races at both estimates. Later rounds
    extend a flag whose races all lie on one side of its flip, or bracket
    one whose flags disagree with the times.
    """
    sample = Sample(vdd, reference, step, window)
    sample.record(0, simulate(sample.voltage(0)))

    while True:
        decided = {kind: sample.decide(kind) for kind in KINDS}
        wanted = [result for result in decided.values() if not isinstance(result, Flip)]
        if not wanted:
            return decided
        for index in dict.fromkeys(wanted):
            if len(sample.races) >= runs:
                open_flags = "; ".join(sample.describe(kind) for kind in KINDS
                                       if not isinstance(decided[kind], Flip))
                raise FlipError(f"not resolved within {runs} races ({open_flags})")
            sample.record(index, simulate(sample.voltage(index)))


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
