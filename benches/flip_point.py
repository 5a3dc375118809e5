# ----------------------------------------------------------------------------
# flip_point.py   Decision flip point from mutex input times
# ----------------------------------------------------------------------------

import math
import re

WINDOW = 0.020              # V either side of the neighbours
RESOLVED_LOW = 0.1          # of VDD
RESOLVED_HIGH = 0.9

MAXIMUM = "max"
MINIMUM = "min"

# time difference against the centre voltage: the centre's lead at the
# maximum mutex grows with its voltage, its lag at the minimum mutex shrinks
POLARITY = {MAXIMUM: +1, MINIMUM: -1}


class FlipError(Exception):
    """A run that cannot give a flip point or whose confirmation fails."""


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


# ----------------------------------------------------------------------------
# Flip point
# ----------------------------------------------------------------------------

def flip_point(kind, reference, points, window=WINDOW):
    """Centre voltage at which the time difference is zero.

    points holds two (centre voltage, time difference) pairs. The line
    through them must cross zero inside reference +/- window, with the
    slope sign of the decision; anything else raises FlipError.
    """
    if kind not in POLARITY:
        raise FlipError(f"unknown decision '{kind}'")
    if len(points) != 2:
        raise FlipError(f"two points are needed, got {len(points)}")
    reference = finite(reference, "reference")
    (v0, d0), (v1, d1) = [(finite(v, "voltage"), finite(d, "difference")) for v, d in points]
    if v0 == v1:
        raise FlipError("the two runs are at the same centre voltage")

    slope = (d1 - d0) / (v1 - v0)
    if slope == 0 or math.copysign(1, slope) != POLARITY[kind]:
        raise FlipError(f"{kind}: time difference moves the wrong way "
                        f"({slope * 1e9:.3g} ps/mV)")

    # the line must change sign between the window's two ends
    low_end = d0 + slope * (reference - window - v0)
    high_end = d0 + slope * (reference + window - v0)
    if low_end * high_end >= 0:
        raise FlipError(f"{kind}: no crossing within {window * 1e3:g} mV "
                        f"(differences {low_end * 1e12:.1f} and {high_end * 1e12:.1f} ps at the ends)")
    return v0 - d0 / slope


def offset_mv(flip, reference):
    return (finite(flip, "flip point") - finite(reference, "reference")) * 1e3


# ----------------------------------------------------------------------------
# Flag levels and confirmation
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


def confirm(kind, level_below, level_above, vdd):
    """Flags just below and just above a flip point must disagree.

    flag_max must be set above its flip and clear below; flag_min the reverse.
    """
    if kind not in POLARITY:
        raise FlipError(f"unknown decision '{kind}'")
    below = flag_state(level_below, vdd)
    above = flag_state(level_above, vdd)
    if below == above:
        raise FlipError(f"{kind}: flag stuck {'set' if below else 'clear'} on both sides of the flip")
    if above != (kind == MAXIMUM):
        raise FlipError(f"{kind}: flag set on the wrong side of the flip")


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
