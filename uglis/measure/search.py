from dataclasses import dataclass

from uglis.measure import MeasurementError

RESOLUTION = 0.1e-12
DOUBLINGS = 8
# false-position steps allowed to leave the bracket over half its width before a bisection step
SECANT_STEPS = 4


@dataclass
class Search:
    value: float
    steps: int
    doublings: int
    low: float
    high: float
    within: bool = False


def least_passing(passes, centre, half_width, resolution=RESOLUTION, doublings=DOUBLINGS, where="", within=False):
    """Least value that passes, by bisection between a failing and a passing end, each simulated first.

    An end that does not verify moves outward, its distance from the centre doubled each time,
    at most `doublings` times per end. With `within`, ends that both verify on their first runs
    return at once with no value and `within` set: the least passing value lies in (low, high].
    """
    if half_width <= 0 or resolution <= 0:
        raise MeasurementError(f"bracket half width and resolution must be positive ({where})")
    steps = 0
    moved = 0
    high = centre + half_width
    count = 0
    while True:
        steps += 1
        if passes(high):
            break
        if count >= doublings:
            raise MeasurementError(f"no passing value up to {high:.4e} after {count} doublings ({where})")
        count += 1
        high = centre + (high - centre) * 2
    moved += count
    low = centre - half_width
    count = 0
    while True:
        if low >= high:
            low = high - half_width
        steps += 1
        if not passes(low):
            break
        if count >= doublings:
            raise MeasurementError(f"no failing value down to {low:.4e} after {count} doublings ({where})")
        count += 1
        high = low
        low = centre - (centre - low) * 2
    moved += count
    if within and moved == 0:
        return Search(None, steps, moved, low, high, True)
    while high - low > resolution:
        middle = 0.5 * (low + high)
        steps += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return Search(high, steps, moved, low, high)


def least_meeting(measure, limit, centre, half_width, resolution=RESOLUTION, doublings=DOUBLINGS, where="", within=False):
    """Least value at which a falling figure meets `limit`; `measure` returns None where the cell fails.

    Both ends of the bracket are simulated first, as in `least_passing`, `within` included. Inside it a false-position
    step with the Illinois rule is taken where both ends have figures, held at least half a resolution inside the
    bracket, and a bisection step where an end has none or where SECANT_STEPS steps have not halved the bracket.
    """
    if half_width <= 0 or resolution <= 0:
        raise MeasurementError(f"bracket half width and resolution must be positive ({where})")
    cache = {}

    def excess(value):
        if value not in cache:
            figure = measure(value)
            cache[value] = None if figure is None else figure - limit
        return cache[value]

    def passes(value):
        result = excess(value)
        return result is not None and result <= 0

    steps = 0
    moved = 0
    high = centre + half_width
    count = 0
    while True:
        steps += 1
        if passes(high):
            break
        if count >= doublings:
            raise MeasurementError(f"no passing value up to {high:.4e} after {count} doublings ({where})")
        count += 1
        high = centre + (high - centre) * 2
    moved += count
    low = centre - half_width
    count = 0
    while True:
        if low >= high:
            low = high - half_width
        steps += 1
        if not passes(low):
            break
        if count >= doublings:
            raise MeasurementError(f"no failing value down to {low:.4e} after {count} doublings ({where})")
        count += 1
        high = low
        low = centre - (centre - low) * 2
    moved += count
    if within and moved == 0:
        return Search(None, steps, moved, low, high, True)
    # the Illinois step: an end kept twice running counts half its excess in the next false position
    scale = {"low": 1.0, "high": 1.0}
    moved_last = None
    widths = [high - low]
    while high - low > resolution:
        low_excess, high_excess = excess(low), excess(high)
        # bisect where four steps have not halved the bracket, as on a flat or uneven stretch
        slow = len(widths) > SECANT_STEPS and widths[-1] > 0.5 * widths[-1 - SECANT_STEPS]
        if low_excess is not None and high_excess is not None and low_excess > high_excess and not slow:
            low_weight, high_weight = low_excess * scale["low"], high_excess * scale["high"]
            guess = low + (high - low) * low_weight / (low_weight - high_weight)
            guess = min(max(guess, low + resolution / 2), high - resolution / 2)
        else:
            guess = 0.5 * (low + high)
        steps += 1
        side = "high" if passes(guess) else "low"
        if side == "high":
            high = guess
        else:
            low = guess
        scale[side] = 1.0
        if moved_last == side:
            scale["low" if side == "high" else "high"] *= 0.5
        moved_last = side
        widths.append(high - low)
    return Search(high, steps, moved, low, high)
