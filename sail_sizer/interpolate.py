import numba
import numpy as np

# The loops below make the look-ups of gmid.Stack with the arithmetic of NumPy's own expressions in gmid.Table, in
# the same order, so that both give the same bits. Logarithms and exponentials are left to NumPy, whose own
# implementations may differ from the compiled ones in the last bit: the logarithms of the table's values are
# taken once when the stack is made, and the exponentials of the sums by the caller.


@numba.njit(cache=True, error_model="numpy")
def locate(axis, values, low, high, margin):
    """Grid cell and fraction of each value on an increasing axis, clipped to its ends.

    The third result is the position of the first value outside the axis by more than the margin, or -1.
    """
    count = values.size
    index = np.empty(count, np.int64)
    fraction = np.empty(count)
    last = axis.size - 2
    for position in range(count):
        value = values[position]
        if not (value >= low - margin and value <= high + margin):
            return index, fraction, position
        if value < low:
            value = low
        elif value > high:
            value = high
        cell = np.searchsorted(axis, value, side="right") - 1
        cell = min(max(cell, 0), last)
        index[position] = cell
        fraction[position] = (value - axis[cell]) / (axis[cell + 1] - axis[cell])
    return index, fraction, -1


@numba.njit(error_model="numpy")
def offsets_and_weights(count, strides, rows, fingers, indexes, fractions, corners):
    """Each point's offset in the flat array and the weight of each corner of its grid cell.

    indexes and fractions give the place of the points along the axes that strides lists from its third entry;
    an argument of one value serves every point. A weight is the product of the fractions in the order of the axes.
    """
    base = np.empty(count, np.int64)
    weights = np.empty((count, corners.shape[0]))
    for point in range(count):
        base[point] = (rows[point if rows.size > 1 else 0] * strides[0]
                       + fingers[point if fingers.size > 1 else 0] * strides[1])
        for axis in range(len(indexes)):
            index = indexes[axis]
            base[point] += index[point if index.size > 1 else 0] * strides[2 + axis]
        for corner in range(corners.shape[0]):
            weight = 1.0
            for axis in range(len(fractions)):
                fraction = fractions[axis]
                value = fraction[point if fraction.size > 1 else 0]
                weight = weight * (value if corners[corner, axis] == 1 else 1 - value)
            weights[point, corner] = weight
    return base, weights


@numba.njit(error_model="numpy")
def pairwise(values):
    """The sum of 16 values in the order of NumPy's pairwise sum of 16 contiguous values."""
    pairs = np.empty(8)
    for corner in range(8):
        pairs[corner] = values[corner] + values[corner + 8]
    return ((pairs[0] + pairs[1]) + (pairs[2] + pairs[3])) + ((pairs[4] + pairs[5]) + (pairs[6] + pairs[7]))


@numba.njit(cache=True, error_model="numpy")
def cell(count, flat, strides, rows, fingers, indexes, fractions, offsets, corners, columns, log_columns):
    """Weighted sums over the 16 corners of each point's grid cell, of the values and of their logarithms.

    log_columns holds for each column the column of its logarithms, or -1 where it is interpolated linearly. The
    third result marks the sums of logarithms to be used: those of columns whose 16 values are all positive.
    """
    base, weights = offsets_and_weights(count, strides, rows, fingers, indexes, fractions, corners)
    chosen = columns.size
    linear = np.empty((count, chosen))
    logs = np.zeros((count, chosen))
    use = np.zeros((count, chosen), np.bool_)
    products = np.empty(16)
    for point in range(count):
        for column in range(chosen):
            positive = True
            for corner in range(16):
                value = flat[base[point] + offsets[corner] + columns[column]]
                positive = positive and value > 0
                products[corner] = weights[point, corner] * np.float64(value)
            linear[point, column] = pairwise(products)
            if log_columns[column] >= 0 and positive:
                for corner in range(16):
                    value = flat[base[point] + offsets[corner] + log_columns[column]]
                    products[corner] = weights[point, corner] * np.float64(value)
                logs[point, column] = pairwise(products)
                use[point, column] = True
    return linear, logs, use


@numba.njit(cache=True, error_model="numpy")
def curve_cell(count, flat, strides, rows, fingers, indexes, fractions, offsets, corners, steps, column,
               log_column):
    """Weighted sums over the 8 corners in L, VDS and VSB of each point, along the VGS grid, of the values and of
    their logarithms, as cell() gives them for 16 corners.

    The sums over the corners run in order, as NumPy sums along an axis that is not the last.
    """
    base, weights = offsets_and_weights(count, strides, rows, fingers, indexes, fractions, corners)
    size = steps.size
    linear = np.empty((count, size))
    logs = np.zeros((count, size))
    use = np.zeros((count, size), np.bool_)
    for point in range(count):
        for step in range(size):
            total = 0.0
            positive = True
            for corner in range(8):
                value = flat[base[point] + offsets[corner] + steps[step] + column]
                positive = positive and value > 0
                product = weights[point, corner] * np.float64(value)
                total = product if corner == 0 else total + product
            linear[point, step] = total
            if log_column >= 0 and positive:
                total = 0.0
                for corner in range(8):
                    value = flat[base[point] + offsets[corner] + steps[step] + log_column]
                    product = weights[point, corner] * np.float64(value)
                    total = product if corner == 0 else total + product
                logs[point, step] = total
                use[point, step] = True
    return linear, logs, use


@numba.njit(cache=True, error_model="numpy")
def crossing(curve, target, grid):
    """The grid value at which each rising curve reaches its target, linear between grid points.

    The second result is the first point whose target lies outside its curve, or -1.
    """
    count, size = curve.shape
    found = np.empty(count)
    for point in range(count):
        if target[point] < curve[point, 0] or target[point] > curve[point, size - 1]:
            return found, point
        below = -1
        for step in range(size):
            if curve[point, step] <= target[point]:
                below += 1
        before = min(max(below, 0), size - 2)
        lower = curve[point, before]
        fraction = (target[point] - lower) / (curve[point, before + 1] - lower)
        if fraction < 0.0:
            fraction = 0.0
        elif fraction > 1.0:
            fraction = 1.0
        found[point] = grid[before] + fraction * (grid[before + 1] - grid[before])
    return found, -1
