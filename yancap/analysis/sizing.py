import math

# SWEEP
# Fixed list of switch widths in equal steps of log width, around the first design point.
BASE_UM = 250.0
STEP = 1.3
SWEEP_UM = tuple(round(BASE_UM * STEP ** k, 1) for k in range(-4, 5))


class SizingError(ValueError):
    pass


def crossings(widths, im3_on, im3_off):
    """Widths where IM3 in the ON state equals IM3 in the OFF state, by linear interpolation in log width.

    The IM3 figures are in dBm. A point where the two are exactly equal counts once.
    """
    if not (len(widths) == len(im3_on) == len(im3_off)):
        raise SizingError("the sweep has %d widths, %d ON and %d OFF figures" % (len(widths), len(im3_on), len(im3_off)))
    if len(widths) < 2:
        raise SizingError("a crossing needs at least two widths")
    for values in (widths, im3_on, im3_off):
        if any(value is None or not math.isfinite(value) for value in values):
            raise SizingError("the sweep holds a missing or non-finite figure")
    if any(width <= 0 for width in widths) or list(widths) != sorted(set(widths)):
        raise SizingError("the widths must be positive and rising")

    found = []
    difference = [on - off for on, off in zip(im3_on, im3_off)]
    logs = [math.log(width) for width in widths]
    for index in range(len(widths) - 1):
        left, right = difference[index], difference[index + 1]
        if left == 0:
            found.append(widths[index])
        elif left * right < 0:
            fraction = left / (left - right)
            found.append(math.exp(logs[index] + fraction * (logs[index + 1] - logs[index])))
    if difference[-1] == 0:
        found.append(widths[-1])
    return found


def steps_from_crossing(chosen_um, widths, im3_on, im3_off, step=STEP):
    """Distance of the chosen width from the nearest crossing, in sweep steps of log width."""
    if chosen_um is None or not chosen_um > 0:
        raise SizingError("the chosen width must be a positive number")
    found = crossings(widths, im3_on, im3_off)
    if not found:
        raise SizingError("IM3 ON and IM3 OFF do not cross between %g and %g um" % (widths[0], widths[-1]))
    return min(abs(math.log(chosen_um / width)) / math.log(step) for width in found), found
