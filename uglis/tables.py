import bisect


class TableError(ValueError):
    pass


def interval(index, x):
    """The first position of the interval that interpolation at x reads, the end interval outside the index."""
    if len(index) < 2:
        raise TableError("an index needs two values to interpolate")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"index {index} is not increasing")
    position = bisect.bisect_right(index, x) - 1
    return min(max(position, 0), len(index) - 2)


def linear(index, values, x):
    """Linear interpolation, extrapolated from the end intervals as OpenSTA does."""
    if len(index) != len(values):
        raise TableError("index and values differ in length")
    i = interval(index, x)
    share = (x - index[i]) / (index[i + 1] - index[i])
    return values[i] + share * (values[i + 1] - values[i])


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation on values[i][j] at (index_1[i], index_2[j]), extrapolated outside the grid."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("table shape does not match its indices")
    i = interval(index_1, x)
    j = interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        (1 - u) * (1 - v) * values[i][j]
        + u * (1 - v) * values[i + 1][j]
        + (1 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1]
    )


def lookup(table, x, y=None):
    if table["index_2"]:
        return bilinear(table["index_1"], table["index_2"], table["values"], x, y)
    return linear(table["index_1"], table["values"][0] if isinstance(table["values"][0], list) else table["values"], x)


def allowed_error(value, percent, picoseconds):
    """The larger of a share of the value and an absolute time, in ns."""
    return max(abs(value) * percent / 100.0, picoseconds * 1e-3)
