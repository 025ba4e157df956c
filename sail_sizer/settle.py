import csv
import dataclasses
import io
import os
import sys
from pathlib import Path

import numpy as np

from . import kit, loop, measure

LOOP_FILE = kit.ROOT / "design" / "loop.toml"
CASES = kit.ROOT / "tests" / "cases"
INCLUDE_NAME = "ota_settle_steps.spice"
STEPS_NAME = "ota_settle_steps.csv"
GENERATOR = ".venv/bin/python benches/settle_steps.py"
CELLS = ("ota1", "ota2")
RECORD_NAMES = {"ota1": "ota1_output.txt", "ota2": "ota2_output.txt"}
COLUMNS = ("period", "x_v", "bit", "v1_v", "v2_v", "step1_v", "step2_v")
STEP_COLUMNS = {"ota1": "step1_v", "ota2": "step2_v"}
STATE_COLUMNS = {"ota1": "v1_v", "ota2": "v2_v"}

# sequence of the fixture: short runs of the loop's own periods at -6 dBFS, each starting where the loop's states
# lie nearest the bench's, chosen so that the steps fill the plane of step and state that the loop visits
PERIODS = 200
AMPLITUDE_DBFS = -6.0
SEED = 1
SEGMENT = 5
CANDIDATES = 32
# a cell of 0.1 V of step by 0.1 V of state in which the loop spends this share of its periods must hold a step
COVER_SPACING = 0.1
COVERED_SHARE = 1e-3
# 0.1 uV, so that the fixture's steps are the steps that the bench applies
DIGITS = 7

# phase timing, in picoseconds so that every edge is exact
PERIOD_PS = 100_000
EDGE_PS = 500
GAP_PS = 2_000
SAMPLE_PS = 42_000
# P2 opens 1 ns after the sample, so that the opening switch does not disturb it
HOLD_PS = 1_000
P2_WIDTH_PS = SAMPLE_PS + HOLD_PS - EDGE_PS
P2_START_PS = PERIOD_PS - GAP_PS - 2 * EDGE_PS - P2_WIDTH_PS
P1_WIDTH_PS = P2_START_PS - GAP_PS - 2 * EDGE_PS
PICO = 1e-12

# allowance for the dynamic CMFB's capacitors on each output, which are not drawn yet
CMFB_F = 0.1e-12
# settling band, relative to the period's output step
BAND = 1e-3
# the law is played through records of the loop that differ by a white dither at the input, of 1 uV per sample
PLAYBACK_RECORDS = measure.RECORDS
PLAYBACK_SEED = 1
DITHER_V = 1e-6

# the law's table on a fixed grid, so that a knot lies on 0.6 V and on zero state
STEP_SPACING = 0.05
STATE_SPACING = 0.1
STEP_SMOOTHING = 0.03
STATE_SMOOTHING = 0.03
# periods at the start, in which the bench's common-mode loops still settle from reset, are left out of the law
WARMUP = 10
# the law fitted again with its scatter drawn anew, for the spread of the figure
DRAWS = 8


class SettleError(Exception):
    pass


def grid(values, spacing):
    """Knots on multiples of the spacing, from the last one at or below the least value to the first one at or above
    the greatest."""
    low = np.floor(values.min() / spacing + 1e-9)
    high = np.ceil(values.max() / spacing - 1e-9)
    return np.round(np.arange(low, max(high, low + 1) + 1) * spacing, 9)


def law_knots(steps, states):
    """Knots of the law's table for a set of steps and states."""
    return grid(steps, STEP_SPACING), grid(states, STATE_SPACING)


def cover_knots(steps, states):
    """Corners of the cells in which the fixture's steps are to cover the loop's."""
    return grid(steps, COVER_SPACING), grid(states, COVER_SPACING)


def cells(knots, steps, states):
    """The cell of a grid of knots that holds each point, numbered in row order."""
    step_knots, state_knots = knots
    i, _ = loop.cell(step_knots, np.diff(step_knots), steps)
    j, _ = loop.cell(state_knots, np.diff(state_knots), states)
    return i * (state_knots.size - 1) + j


def visits(coefficients, vref, seed=SEED):
    """The loop's run at -6 dBFS over a whole record, and each OTA's steps and states in it."""
    x = loop.sine(AMPLITUDE_DBFS, vref)
    run = loop.simulate(x, coefficients, loop.Conditions(vref=vref), seed)
    if not run.stable[0]:
        raise SettleError(f"the loop runs away at {AMPLITUDE_DBFS:g} dBFS")
    return x, run, {"ota1": (x - vref * run.bits, run.v1), "ota2": (run.v1, run.v2)}


def coverage(coefficients, vref, steps, states):
    """For each OTA, the share of the loop's periods at -6 dBFS that lie in cells of COVER_SPACING holding a step of
    the fixture, and the cells that hold COVERED_SHARE of those periods or more and no step."""
    _, _, visited = visits(coefficients, vref)
    found = {}
    for cell in CELLS:
        knots = cover_knots(*visited[cell])
        loop_cells = cells(knots, *visited[cell])
        held = set(cells(knots, steps[cell], states[cell]).tolist())
        share = np.bincount(loop_cells) / loop_cells.size
        inside = np.isin(loop_cells, list(held))
        empty = [int(index) for index in np.flatnonzero(share >= COVERED_SHARE) if index not in held]
        found[cell] = (float(inside.mean()), empty)
    return found


def sequence(loop_path=LOOP_FILE):
    """The fixture's periods: the inputs and bits of runs of the loop's periods, and the states that the bench's
    integrators reach from zero with them, rounded as the fixture writes them."""
    data, counts, coefficients = loop.read_loop(loop_path)
    vref = float(data["loop"]["vref"])
    c1, c2 = counts.cs1 / counts.ci1, counts.cs2 / counts.ci2
    x, run, visited = visits(coefficients, vref)
    knots = {cell: cover_knots(*visited[cell]) for cell in CELLS}
    loop_cells = {cell: cells(knots[cell], *visited[cell]) for cell in CELLS}
    wanted = {cell: (np.bincount(loop_cells[cell]) / x.size >= COVERED_SHARE).astype(float) for cell in CELLS}
    held = {cell: np.zeros_like(wanted[cell]) for cell in CELLS}
    starts = np.arange(x.size - SEGMENT)
    windows = starts[:, None] + np.arange(SEGMENT)

    chosen, state1, state2 = [], 0.0, 0.0
    while len(chosen) < PERIODS:
        # nearest starts, then the one whose periods reach the most cells still empty
        distance = np.maximum(np.abs(run.v1[starts] - state1), np.abs(run.v2[starts] - state2))
        near = np.argsort(distance, kind="stable")[:CANDIDATES]
        score = sum((wanted[cell] * (held[cell] == 0))[loop_cells[cell][windows[near]]].sum(axis=1) for cell in CELLS)
        start = int(starts[near[int(np.argmax(score))]])
        for index in range(start, start + min(SEGMENT, PERIODS - len(chosen))):
            step = round(x[index], DIGITS) - vref * run.bits[index]
            points = {"ota1": (step, state1), "ota2": (state1, state2)}
            for cell in CELLS:
                number = cells(knots[cell], *(np.array([value]) for value in points[cell]))[0]
                if number < held[cell].size:
                    held[cell][number] += 1
            chosen.append((index, state1, state2))
            state1, state2 = round(state1 + c1 * step, DIGITS), round(state2 + c2 * state1, DIGITS)
    index, v1, v2 = (np.array(column) for column in zip(*chosen))
    return data, counts, vref, np.round(x[index], DIGITS), run.bits[index], v1, v2


def ns(picoseconds):
    return f"{picoseconds / 1000:.10g}n"


def volts(value):
    return f"{value:.{DIGITS}f}"


def farads(value):
    return f"{value * 1e15:.7g}f"


def pwl(name, node, sampled, integrated):
    """A differential bottom-plate source: each period's P1 value from its start, its P2 value from P2's start."""
    lines = [f"{name} {node} 0 pwl("]
    previous = 0.0
    for period, (first, second) in enumerate(zip(sampled, integrated)):
        start = period * PERIOD_PS
        lines.append(f"+ {ns(start)} {volts(previous)} {ns(start + EDGE_PS)} {volts(first)} "
                     f"{ns(start + P2_START_PS)} {volts(first)} {ns(start + P2_START_PS + EDGE_PS)} {volts(second)}")
        previous = second
    lines.append("+ )")
    return lines


def phase(name, node, rise_ps, high_ps, periods):
    """A phase of the clock as a piecewise-linear source, whose corners are written as the bottom plates' are, so
    that the two kinds of source share their breakpoints exactly."""
    lines = [f"{name} {node} 0 pwl("]
    for period in range(periods):
        start = period * PERIOD_PS + rise_ps
        lines.append(f"+ {ns(start)} 0 {ns(start + EDGE_PS)} 1 {ns(start + EDGE_PS + high_ps)} 1 "
                     f"{ns(start + 2 * EDGE_PS + high_ps)} 0")
    lines.append("+ )")
    return lines


def fixture():
    """The bench's include and the post script's table of steps, as texts."""
    data, counts, vref, x, bits, v1, v2 = sequence()
    unit = float(data["unit"]["capacitance_ff"]) * 1e-15
    load1, load2 = (load + CMFB_F for load in loop.network_loads(unit, counts))
    first = f"generated by `{GENERATOR}` from {LOOP_FILE.relative_to(kit.ROOT)}; edit the script, not this file"
    stop = PERIODS * PERIOD_PS + P2_START_PS

    include = [f"* {first}",
               f"* per side, in units of {data['unit']['capacitance_ff']} fF: Cs1 {counts.cs1}, Ci1 {counts.ci1}, "
               f"Cs2 {counts.cs2}, Ci2 {counts.ci2}; each load is Cf1 or Cf2 in series with the rest of the summing "
               f"network, and {CMFB_F * 1e12:g} pF for the CMFB",
               f".param cs1={farads(counts.cs1 * unit)} ci1={farads(counts.ci1 * unit)} load1={farads(load1)}",
               f".param cs2={farads(counts.cs2 * unit)} ci2={farads(counts.ci2 * unit)} load2={farads(load2)}",
               f"* phases of the {1e6 / PERIOD_PS:g} MHz clock; the OTA output is taken {SAMPLE_PS / 1000:g} ns "
               f"after P2 starts",
               f".param period={ns(PERIOD_PS)} edge={ns(EDGE_PS)} gap={ns(GAP_PS)} p1_width={ns(P1_WIDTH_PS)} "
               f"p2_start={ns(P2_START_PS)} p2_width={ns(P2_WIDTH_PS)} sample={ns(SAMPLE_PS)}",
               f".param periods={PERIODS} stop={ns(stop)}",
               f"* bottom plates of Cs1, x in P1 and vref d in P2, and of Cs2, v1 in P1 and zero in P2; runs of "
               f"{SEGMENT} periods of the loop at {AMPLITUDE_DBFS:g} dBFS, seed {SEED}"]
    include += pwl("vbottom1", "bottom1", x, vref * bits)
    include += pwl("vbottom2", "bottom2", v1, np.zeros_like(v1))
    # the phases are written as the bottom plates are, so that coinciding corners are the same numbers in both
    include += ["* the phases P1 and P2, and a pulse whose rising edge marks each sample instant"]
    include += phase("vp1", "p1", 0, P1_WIDTH_PS, PERIODS)
    include += phase("vp2", "p2", P2_START_PS, P2_WIDTH_PS, PERIODS)
    include += phase("vsample", "sample", P2_START_PS + SAMPLE_PS, EDGE_PS, PERIODS)

    table = io.StringIO()
    table.write(f"# {first}\n")
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(COLUMNS)
    for period in range(PERIODS):
        writer.writerow([period, volts(x[period]), int(bits[period]), volts(v1[period]), volts(v2[period]),
                         volts(x[period] - vref * bits[period]), volts(v1[period])])
    return "\n".join(include) + "\n", table.getvalue()


def write_fixture(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    include, table = fixture()
    (folder / INCLUDE_NAME).write_text(include)
    (folder / STEPS_NAME).write_text(table)


def read_steps(path=CASES / STEPS_NAME):
    """Columns of the fixture's table of steps, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"no table of steps at {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise SettleError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], 1):
        if len(row) != len(COLUMNS):
            raise SettleError(f"{path}: row {number} has {len(row)} fields, not {len(COLUMNS)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise SettleError(f"{path}: row {number} holds a field that is not a number") from None
    if len(values) < 2:
        raise SettleError(f"{path}: {len(values)} periods, too few for a table")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SettleError(f"{path}: a field is not finite")
    found = dict(zip(COLUMNS, table.T))
    if not np.array_equal(found["period"], np.arange(len(values))):
        raise SettleError(f"{path}: the periods are not numbered 0, 1, 2 and so on")
    if not np.all(np.abs(found["bit"]) == 1):
        raise SettleError(f"{path}: a bit is neither 1 nor -1")
    return found


def read_record(path, end):
    """Time and value columns of a wrdata file, refused unless they are finite numbers reaching the end time."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"no record at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SettleError(f"{path}: line {number} has {len(fields)} fields, not a time and a value")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise SettleError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise SettleError(f"{path}: {len(rows)} lines, not a record")
    time, value = np.array(rows).T
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError(f"{path}: the record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise SettleError(f"{path}: the time runs backwards")
    # ngspice ends a run on its stop time to within rounding
    if time[0] > 0 or time[-1] < end - PICO:
        raise SettleError(f"{path}: the record runs from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, short of "
                          f"0 to {end * 1e9:g} ns")
    return time, value


def end_of_phase(time, value, periods):
    """Each period's change of the output, from one P2's sample to the next; the first from before its P2."""
    starts = np.arange(periods) * PERIOD_PS * PICO + P2_START_PS * PICO
    before = np.interp(starts[0], time, value)
    sampled = np.interp(starts + SAMPLE_PS * PICO, time, value)
    return np.diff(np.concatenate([[before], sampled]))


@dataclasses.dataclass(frozen=True)
class Fit:
    law: loop.Law
    fitted: np.ndarray
    scatter: np.ndarray


def weights(law_steps, law_states, steps, states):
    """The bilinear weight of each knot at each point, as a matrix of points against knots in row order."""
    rows = np.arange(steps.size)
    i, t = loop.cell(law_steps, np.diff(law_steps), steps)
    found = np.zeros((steps.size, law_steps.size * law_states.size))
    j, u = loop.cell(law_states, np.diff(law_states), states)
    width = law_states.size
    for step_index, state_index, weight in ((i, j, (1 - t) * (1 - u)), (i + 1, j, t * (1 - u)),
                                            (i, j + 1, (1 - t) * u), (i + 1, j + 1, t * u)):
        np.add.at(found, (rows, step_index * width + state_index), weight)
    return found


def curvature(count_steps, count_states):
    """Second differences of the table along the steps and along the states, as two matrices."""
    found = []
    for along, across, stride, other in ((count_steps, count_states, count_states, 1),
                                         (count_states, count_steps, 1, count_states)):
        rows = []
        for fixed in range(across):
            for middle in range(1, along - 1):
                row = np.zeros(count_steps * count_states)
                base = fixed * other
                row[base + (middle - 1) * stride] += 1
                row[base + middle * stride] -= 2
                row[base + (middle + 1) * stride] += 1
                rows.append(row)
        found.append(np.array(rows).reshape(-1, count_steps * count_states))
    return found


def fit_table(law_steps, law_states, steps, states, errors):
    """Errors at the knots by least squares, with penalties on the table's curvature that fill knots which no point
    reaches with a straight continuation of their neighbours."""
    basis = weights(law_steps, law_states, steps, states)
    along_steps, along_states = curvature(law_steps.size, law_states.size)
    system = (basis.T @ basis + STEP_SMOOTHING * along_steps.T @ along_steps
              + STATE_SMOOTHING * along_states.T @ along_states)
    solved = np.linalg.solve(system, basis.T @ np.atleast_2d(errors.T).T)
    return solved.reshape(law_steps.size, law_states.size, -1), basis


def law(steps, states, normalised):
    """The end-of-phase error as a table in the step and the state before it, after the best straight line in the
    step, with its fitted values and the scatter of the points about them."""
    if steps.max() - steps.min() <= 0:
        raise SettleError("the steps do not spread, so no law can be fitted")
    basis = np.stack([np.ones_like(steps), steps], axis=1)
    (offset, slope), *_ = np.linalg.lstsq(basis, normalised, rcond=None)
    if not slope > 0:
        raise SettleError(f"the output does not follow the steps: a slope of {slope:.4g} against the step")
    residual = normalised - offset - slope * steps
    law_steps, law_states = law_knots(steps, states)
    table, basis = fit_table(law_steps, law_states, steps, states, residual)
    table = table[:, :, 0]
    fitted = basis @ table.ravel()
    return Fit(law=loop.Law(steps=law_steps, states=law_states, errors=table), fitted=fitted,
               scatter=residual - fitted)


def redrawn(found, steps, states, draws=DRAWS):
    """Laws fitted again with the scatter of the points drawn anew, with replacement and fixed seeds, as one law
    with a table for each draw."""
    samples = np.stack([found.fitted + np.random.default_rng(seed).choice(found.scatter, found.scatter.size)
                        for seed in range(1, draws + 1)], axis=1)
    law_steps, law_states = np.array(found.law.steps), np.array(found.law.states)
    tables, _ = fit_table(law_steps, law_states, steps, states, samples)
    return loop.Law(steps=law_steps, states=law_states, errors=np.moveaxis(tables, -1, 0))


def distortion(table, integrator, coefficients, vref):
    """HD2 and HD3 in dBc of the ideal loop with the law on one integrator, at -6 dBFS, each a power average over
    records that differ by a little dither; for a law with a table for each of several draws, one pair a draw.

    A single record's harmonics move by 2 to 4 dB when the law changes by an offset or a slope that the loop does
    not care about, since the bits follow another pattern, so a figure of one record does not converge."""
    draws = table.records or 1
    wave = loop.sine(AMPLITUDE_DBFS, vref)
    rng = np.random.default_rng(PLAYBACK_SEED)
    records = wave + DITHER_V * rng.standard_normal((PLAYBACK_RECORDS, wave.size))
    if table.records:
        table = loop.Law(steps=table.steps, states=table.states, errors=np.repeat(np.array(table.errors),
                                                                                  PLAYBACK_RECORDS, axis=0))
    conditions = loop.Conditions(vref=vref, **{integrator: loop.Integrator(law=table)})
    run = loop.simulate(np.tile(records, (draws, 1)), coefficients, conditions, PLAYBACK_SEED)
    if not run.stable.all():
        raise SettleError("the loop runs away with the law of the end-of-phase error")
    levels = [measure.harmonics(measure.bits(bits)) for bits in run.bits]
    found = []
    for draw in range(draws):
        group = levels[draw * PLAYBACK_RECORDS:(draw + 1) * PLAYBACK_RECORDS]
        found.append({order: -measure.power_average([-level[order] for level in group]) for order in (2, 3)})
    return found


def settle_time(time, value, period):
    """From the start of the period's P2 to the last moment outside the band about the value before the next P2."""
    start = (period * PERIOD_PS + P2_START_PS) * PICO
    end = start + PERIOD_PS * PICO
    initial, final = np.interp([start, end], time, value)
    band = BAND * abs(final - initial)
    inside = (time >= start) & (time <= end)
    moments, levels = time[inside], np.abs(value[inside] - final) - band
    outside = np.flatnonzero(levels > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 == moments.size:
        return end - start
    # the crossing of the band, between the last sample outside and the next
    share = levels[last] / (levels[last] - levels[last + 1])
    return moments[last] + share * (moments[last + 1] - moments[last]) - start


def worst(levels):
    """The larger of HD2 and HD3 of the worst of several playbacks."""
    return max(max(found[2], found[3]) for found in levels)


def measure_cell(time, value, steps, states, coefficient, integrator, coefficients, vref, draws=DRAWS):
    """One OTA's figures from its record, its steps and its states before each step; with draws, the largest
    figure of the law fitted again with its scatter drawn anew that many times."""
    changes = end_of_phase(time, value, steps.size)
    used = slice(WARMUP, None)
    found = law(steps[used], states[used], changes[used] / coefficient)
    (levels,) = distortion(found.law, integrator, coefficients, vref)
    largest = int(np.argmax(np.abs(steps)))
    figures = {"step_distortion_dbc": worst([levels]), "hd2_dbc": levels[2], "hd3_dbc": levels[3],
               "scatter_uv": float(np.sqrt(np.mean(found.scatter ** 2))) * 1e6,
               "settle_ns": settle_time(time, value, largest) * 1e9, "law": found.law}
    if draws:
        figures["step_distortion_max_dbc"] = worst(
            distortion(redrawn(found, steps[used], states[used], draws), integrator, coefficients, vref))
    return figures


def figures(folder, steps_path=CASES / STEPS_NAME, loop_path=LOOP_FILE):
    """Each OTA's figures from the records of one run of the bench."""
    steps = read_steps(steps_path)
    data, _, coefficients = loop.read_loop(loop_path)
    vref = float(data["loop"]["vref"])
    periods = steps["period"].size
    end = (periods * PERIOD_PS + P2_START_PS) * PICO
    found = {}
    for cell, coefficient, integrator in zip(CELLS, (coefficients.c1, coefficients.c2), ("first", "second")):
        time, value = read_record(Path(folder) / RECORD_NAMES[cell], end)
        found[cell] = measure_cell(time, value, steps[STEP_COLUMNS[cell]], steps[STATE_COLUMNS[cell]], coefficient,
                                   integrator, coefficients, vref)
    return found


def law_text(table):
    """A law as CSV: the states along the first row, a step and its errors in uV on each row after it."""
    lines = ["step_v," + ",".join(f"{state:.4g}" for state in table.states)]
    for step, row in zip(table.steps, table.errors):
        lines.append(f"{step:.4g}," + ",".join(f"{error * 1e6:.3f}" for error in row))
    return "\n".join(lines) + "\n"


def report(found):
    lines = []
    for cell in CELLS:
        lines += [f"step_distortion_dbc = {found[cell]['step_distortion_dbc']:.2f}",
                  f"step_distortion_max_dbc = {found[cell]['step_distortion_max_dbc']:.2f}",
                  f"scatter_uv = {found[cell]['scatter_uv']:.2f}",
                  f"settle_ns = {found[cell]['settle_ns']:.2f}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    """The post script: prints the figures of the run folder given, or of $SIGNOFF_DIR, and returns the exit code."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota_settle: no run folder; give one or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        found = figures(folder)
    except (SettleError, loop.LoopError, measure.MeasureError) as error:
        print(f"ota_settle: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    for cell in CELLS:
        (Path(folder) / f"{cell}_law.csv").write_text(law_text(found[cell]["law"]))
    sys.stdout.write(report(found))
    return 0
