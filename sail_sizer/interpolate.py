import math

import numba
import numpy as np

# The loops below make the look-ups of gmid.Stack with the arithmetic of NumPy's own expressions in gmid.Table, in
# the same order, so that both give the same bits. The logarithms of the table's values are taken by NumPy once,
# when a stack is made. The array kernels leave the exponentials of their sums to the caller, and the booster's
# balance takes its logarithms and exponentials from the C library, as NumPy does for float64 on processors
# without AVX-512 (tool document, Sizing speed).


@numba.njit(cache=True, error_model="numpy")
def locate(axis, values, low, high, margin):
    """Grid cell and fraction of each value on an increasing axis, clipped to its ends.

    The third result is the position of the first value outside the axis by more than the margin, or -1.
    """
    count = values.size
    index = np.empty(count, np.int64)
    fraction = np.empty(count)
    for position in range(count):
        value = values[position]
        if not (value >= low - margin and value <= high + margin):
            return index, fraction, position
        index[position], fraction[position] = place(axis, value, low, high)
    return index, fraction, -1


@numba.njit(error_model="numpy")
def place(axis, value, low, high):
    """Grid cell and fraction of one value inside an increasing axis, clipped to its ends."""
    if value < low:
        value = low
    elif value > high:
        value = high
    cell = min(max(np.searchsorted(axis, value, side="right") - 1, 0), axis.size - 2)
    return cell, (value - axis[cell]) / (axis[cell + 1] - axis[cell])


@numba.njit(error_model="numpy")
def corner_weights(fractions, corners):
    """The weight of each corner of a grid cell, the product of the fractions in the order of the axes."""
    weights = np.empty(corners.shape[0])
    for corner in range(corners.shape[0]):
        weight = 1.0
        for axis in range(fractions.size):
            fraction = fractions[axis]
            weight = weight * (fraction if corners[corner, axis] == 1 else 1 - fraction)
        weights[corner] = weight
    return weights


@numba.njit(error_model="numpy")
def offsets_and_weights(count, strides, rows, fingers, indexes, fractions, corners):
    """Each point's offset in the flat array and the weight of each corner of its grid cell.

    indexes and fractions give the place of the points along the axes that strides lists from its third entry;
    an argument of one value serves every point.
    """
    base = np.empty(count, np.int64)
    weights = np.empty((count, corners.shape[0]))
    along = np.empty(len(fractions))
    for point in range(count):
        base[point] = (rows[point if rows.size > 1 else 0] * strides[0]
                       + fingers[point if fingers.size > 1 else 0] * strides[1])
        for axis in range(len(indexes)):
            index = indexes[axis]
            base[point] += index[point if index.size > 1 else 0] * strides[2 + axis]
        for axis in range(len(fractions)):
            fraction = fractions[axis]
            along[axis] = fraction[point if fraction.size > 1 else 0]
        weights[point] = corner_weights(along, corners)
    return base, weights


@numba.njit(error_model="numpy")
def cell_sums(flat, base, offsets, weights, column, log_column):
    """The weighted sums over the 16 corners of a grid cell of one column's values and of their logarithms, and
    whether the sum of logarithms is to be used, where the column has one and the 16 values are all positive.

    The sums take NumPy's pairwise order for 16 contiguous values.
    """
    products = np.empty(16)
    positive = True
    for corner in range(16):
        value = flat[base + offsets[corner] + column]
        positive = positive and value > 0
        products[corner] = weights[corner] * np.float64(value)
    linear = pairwise(products)
    if log_column < 0 or not positive:
        return linear, 0.0, False
    for corner in range(16):
        products[corner] = weights[corner] * np.float64(flat[base + offsets[corner] + log_column])
    return linear, pairwise(products), True


@numba.njit(error_model="numpy")
def pairwise(values):
    """The sum of 16 values in the order of NumPy's pairwise sum of 16 contiguous values."""
    pairs = np.empty(8)
    for corner in range(8):
        pairs[corner] = values[corner] + values[corner + 8]
    return ((pairs[0] + pairs[1]) + (pairs[2] + pairs[3])) + ((pairs[4] + pairs[5]) + (pairs[6] + pairs[7]))


@numba.njit(error_model="numpy")
def curve_sums(flat, base, offsets, weights, column, log_column):
    """As cell_sums() for the 8 corners in L, VDS and VSB at one point of the VGS grid, summed in order, as NumPy
    sums along an axis that is not the last."""
    total = 0.0
    positive = True
    for corner in range(8):
        value = flat[base + offsets[corner] + column]
        positive = positive and value > 0
        product = weights[corner] * np.float64(value)
        total = product if corner == 0 else total + product
    if log_column < 0 or not positive:
        return total, 0.0, False
    logs = 0.0
    for corner in range(8):
        product = weights[corner] * np.float64(flat[base + offsets[corner] + log_column])
        logs = product if corner == 0 else logs + product
    return total, logs, True


@numba.njit(cache=True, error_model="numpy")
def cell(count, flat, strides, rows, fingers, indexes, fractions, offsets, corners, columns, log_columns):
    """Weighted sums over the 16 corners of each point's grid cell, of the values and of their logarithms.

    log_columns holds for each column the column of its logarithms, or -1 where it is interpolated linearly. The
    third result marks the sums of logarithms to be used.
    """
    base, weights = offsets_and_weights(count, strides, rows, fingers, indexes, fractions, corners)
    linear = np.empty((count, columns.size))
    logs = np.zeros((count, columns.size))
    use = np.zeros((count, columns.size), np.bool_)
    for point in range(count):
        for column in range(columns.size):
            linear[point, column], logs[point, column], use[point, column] = cell_sums(
                flat, base[point], offsets, weights[point], columns[column], log_columns[column])
    return linear, logs, use


@numba.njit(cache=True, error_model="numpy")
def curve_cell(count, flat, strides, rows, fingers, indexes, fractions, offsets, corners, steps, column,
               log_column):
    """Weighted sums over the 8 corners in L, VDS and VSB of each point, along the VGS grid, of the values and of
    their logarithms, as cell() gives them for 16 corners."""
    base, weights = offsets_and_weights(count, strides, rows, fingers, indexes, fractions, corners)
    linear = np.empty((count, steps.size))
    logs = np.zeros((count, steps.size))
    use = np.zeros((count, steps.size), np.bool_)
    for point in range(count):
        for step in range(steps.size):
            linear[point, step], logs[point, step], use[point, step] = curve_sums(
                flat, base[point] + steps[step], offsets, weights[point], column, log_column)
    return linear, logs, use


@numba.njit(error_model="numpy")
def cross(curve, target, grid):
    """The grid value at which a rising curve reaches its target, linear between grid points."""
    below = -1
    for step in range(curve.size):
        if curve[step] <= target:
            below += 1
    before = min(max(below, 0), curve.size - 2)
    lower = curve[before]
    fraction = (target - lower) / (curve[before + 1] - lower)
    if fraction < 0.0:
        fraction = 0.0
    elif fraction > 1.0:
        fraction = 1.0
    return grid[before] + fraction * (grid[before + 1] - grid[before])


@numba.njit(cache=True, error_model="numpy")
def crossing(curve, target, grid):
    """The grid value at which each rising curve reaches its target.

    The second result is the first point whose target lies outside its curve, or -1.
    """
    count, size = curve.shape
    found = np.empty(count)
    for point in range(count):
        if target[point] < curve[point, 0] or target[point] > curve[point, size - 1]:
            return found, point
        found[point] = cross(curve[point], target[point], grid)
    return found, -1


# the booster's balance at one corner, compiled whole; any value that a look-up refuses raises ValueError, and the
# caller then solves the corner again in NumPy, which raises the error of the table at fault

@numba.njit(error_model="numpy")
def current(flat, grid, row, device, vgs, vds):
    """Drain current of a device at VSB = 0, as ota.drain() gives it."""
    strides, offsets, corners, axes, bounds, column, log_column = grid[:7]
    finger, length_index, length_fraction, width = device
    fractions = np.empty(4)
    fractions[0] = length_fraction
    base = row * strides[0] + int(finger) * strides[1] + int(length_index) * strides[2]
    for axis, value in enumerate((vgs, vds, 0.0)):
        low, high, margin = bounds[axis]
        if not (value >= low - margin and value <= high + margin):
            raise ValueError("outside the table")
        cell, fractions[1 + axis] = place(axes[axis], value, low, high)
        base += cell * strides[3 + axis]
    linear, logs, use = cell_sums(flat, base, offsets, corner_weights(fractions, corners), column, log_column)
    return (math.exp(logs) if use else linear) * width


@numba.njit(error_model="numpy")
def gate(flat, grid, row, device, density, vds, vsb):
    """VGS that gives a current density at one point, as gmid.Stack.vgs() gives it."""
    strides, _, _, axes, bounds, column, log_column, offsets, corners, steps, vgs_axis = grid
    finger, length_index, length_fraction, _ = device
    if not density > 0:
        raise ValueError("no current")
    fractions = np.empty(3)
    fractions[0] = length_fraction
    base = row * strides[0] + int(finger) * strides[1] + int(length_index) * strides[2]
    for axis, value in ((1, vds), (2, vsb)):
        low, high, margin = bounds[axis]
        if not (value >= low - margin and value <= high + margin):
            raise ValueError("outside the table")
        cell, fractions[axis] = place(axes[axis], value, low, high)
        base += cell * strides[3 + axis]
    weights = corner_weights(fractions, corners)
    curve = np.empty(steps.size)
    for step in range(steps.size):
        linear, logs, use = curve_sums(flat, base + steps[step], offsets, weights, column, log_column)
        curve[step] = math.log(math.exp(logs) if use else linear)
    target = math.log(density)
    if target < curve[0] or target > curve[-1]:
        raise ValueError("outside the curve")
    return cross(curve, target, vgs_axis)


@numba.njit(cache=True, error_model="numpy")
def pair(flat, grid, row, device, density, vcmi, drain, vdd):
    """VGS of a PMOS input device whose source sits VGS above vcmi, with its drain at a fixed node and its bulk
    at vdd, as ota.floating_vgs() gives it for the input pair."""
    vgs = 0.5
    for _ in range(30):
        new = gate(flat, grid, row, device, density, vcmi + vgs - drain, vdd - vcmi - vgs)
        if abs(new - vgs) < 1e-6:
            break
        vgs = new
    return vgs


@numba.njit(error_model="numpy")
def diode(curve, amps):
    """VGS of a diode from its sampled I-V curve, as ota.diode_vgs() gives it."""
    logs, voltages = curve
    target = math.log(amps)
    if not logs[0] <= target <= logs[-1]:
        raise ValueError("outside the diode's curve")
    return np.interp(target, logs, voltages)


@numba.njit(error_model="numpy")
def mirror_turn(other_flat, grid, row, load, mirror_curve, left, vdd):
    amps = current(other_flat, grid, row, load, left, 0.5)
    for _ in range(30):
        mirror = diode(mirror_curve, amps)
        settled = current(other_flat, grid, row, load, left, vdd - mirror)
        if abs(settled - amps) < amps * 1e-6:
            break
        amps = settled
    return mirror


@numba.njit(error_model="numpy")
def imbalance(own_flat, other_flat, grid, row, devices, curves, share, total, output, vdd):
    _, _, load, mirror_part = devices
    load_curve, mirror_curve = curves
    left = diode(load_curve, share)
    right = diode(load_curve, total - share)
    mirror = mirror_turn(other_flat, grid, row, load, mirror_curve, left, vdd)
    return (current(own_flat, grid, row, mirror_part, mirror, vdd - output)
            - current(other_flat, grid, row, load, right, output))


@numba.njit(cache=True, error_model="numpy")
def balance(own_flat, other_flat, grid, row, devices, curves, tail_vgs, reference, output, vdd):
    """One booster at its balance at one corner: the share of its tail current on the sense side, the VGS of its
    left and right loads, of its mirror and of its reference input, and its common source node.

    The steps are those of ota.solve_booster() for one corner, with Brent's method in the form of
    scipy.optimize.brentq, so that the results are the same to the last bit. A balance that is not reached raises
    ValueError.
    """
    tail, sense_input, load, _ = devices
    load_curve, _ = curves
    relative = 4 * np.finfo(np.float64).eps
    total = current(own_flat, grid, row, tail, tail_vgs, 0.4)
    for _ in range(30):
        low, high = total * 0.02, total * 0.98
        at_low = imbalance(own_flat, other_flat, grid, row, devices, curves, low, total, output, vdd)
        at_high = imbalance(own_flat, other_flat, grid, row, devices, curves, high, total, output, vdd)
        if at_low * at_high > 0:
            raise ValueError("no balance")

        # Brent's method on the share
        tolerance = total * 1e-5
        earlier, latest, at_earlier, at_latest = low, high, at_low, at_high
        block = at_block = previous_step = step = 0.0
        share = math.nan
        if at_earlier == 0:
            share = earlier
        elif at_latest == 0:
            share = latest
        else:
            for _ in range(100):
                if at_earlier != 0 and at_latest != 0 and np.signbit(at_earlier) != np.signbit(at_latest):
                    block, at_block = earlier, at_earlier
                    previous_step = step = latest - earlier
                if abs(at_block) < abs(at_latest):
                    earlier, latest, block = latest, block, latest
                    at_earlier, at_latest, at_block = at_latest, at_block, at_latest
                half = (tolerance + relative * abs(latest)) / 2
                bisection = (block - latest) / 2
                if at_latest == 0 or abs(bisection) < half:
                    share = latest
                    break
                if abs(previous_step) > half and abs(at_latest) < abs(at_earlier):
                    if earlier == block:
                        trial = -at_latest * (latest - earlier) / (at_latest - at_earlier)
                    else:
                        slope_earlier = (at_earlier - at_latest) / (earlier - latest)
                        slope_block = (at_block - at_latest) / (block - latest)
                        trial = -at_latest * (at_block * slope_block - at_earlier * slope_earlier) / (
                            slope_block * slope_earlier * (at_block - at_earlier))
                    limit = 3 * abs(bisection) - half
                    if abs(previous_step) < limit:
                        limit = abs(previous_step)
                    if 2 * abs(trial) < limit:
                        previous_step, step = step, trial
                    else:
                        previous_step = step = bisection
                else:
                    previous_step = step = bisection
                earlier, at_earlier = latest, at_latest
                latest += step if abs(step) > half else (half if bisection > 0 else -half)
                at_latest = imbalance(own_flat, other_flat, grid, row, devices, curves, latest, total, output, vdd)
            if math.isnan(share):
                raise ValueError("no convergence")

        left = diode(load_curve, share)
        right = diode(load_curve, total - share)
        mirror = mirror_turn(other_flat, grid, row, load, curves[1], left, vdd)
        reference_vgs = 0.5
        for _ in range(30):
            new = gate(own_flat, grid, row, sense_input, (total - share) / sense_input[3],
                       vdd - (reference - reference_vgs) - right, reference - reference_vgs)
            if abs(new - reference_vgs) < 1e-6:
                break
            reference_vgs = new
        common = reference - reference_vgs
        settled = current(own_flat, grid, row, tail, tail_vgs, common)
        if abs(settled - total) < total * 1e-5:
            break
        total = settled
    return share, left, right, mirror, reference_vgs, common
