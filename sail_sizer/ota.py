import collections
import concurrent.futures
import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import scipy.linalg

from . import cells, gmid, interpolate, kit, layout, spice

TARGETS = kit.ROOT / "targets" / "ota.toml"

# fixed choices of the design
# booster devices are short and carry a few microamperes; the loads run at a higher gm/ID than the inputs, so that
# the inner poles, which their wiring loads, sit well above the unity gain that the input pair sets
BOOSTER_INPUT_GM_ID = {"pmos": 10.0, "nmos": 10.0}
BOOSTER_LOAD_GM_ID = {"pmos": 16.0, "nmos": 16.0}
SATURATION_MARGIN = 0.03
FINGER_LIMIT = 2.5
# how far a drawn width may lie from the one the tables ask for before narrower fingers are drawn
WIDTH_TOLERANCE = 0.05
# margins for the layout's parasitics and the prediction's error, which has run a few per cent low on current;
# the phase margin of the extracted ota1 of fingers at the swept widths came 1.7 to 2.0 deg under its prediction
PHASE_MARGIN = 63.5
CURRENT_SHARE = 0.97
# targets that rank candidates but do not stop the sizing; a miss of one is written into the sizing file
SOFT = ("flicker noise",)
# the large-signal rules of the plan
STEERED_SHARE = 0.25
MISMATCH_SIGMAS = 3.0
RECOVERY_NS = 6.0
BOOSTER_POLE_RATIO = 2.0
BOOSTER_PHASE_MARGIN = 60.0
# wiring on each booster's output and inner nets, from the extraction of the recycling layout with compact
# booster blocks (3.4 to 5.9 fF on the outputs, 4.9 to 7.3 fF on the inner nets); it is several times the devices'
# own capacitance there and sets the booster's speed, so the sizing carries it
GATE_WIRING = 6e-15
INNER_WIRING = 7e-15
INNER_NETS = ("common", "left", "right", "mirror")
SETTLE_ERROR = 1e-3
# entries of each cache of a worker's tables before it is emptied
CACHED = 4096

# the sizer's search space; the first of each list is the starting point
# tails are tried as multiples of the target's tail_ua, which is also the least tail that a candidate may carry
TAIL_FACTORS = (1.4, 1.3, 1.5, 1.2)
OPTIONS = {
    "ratio": (2.0, 3.0, 4.0),
    "branch_share": (0.7, 0.6, 0.8),
    "input_length": (0.5, 0.6, 0.7),
    "nmos_length": (1.0, 0.7, 0.5),
    # at 3 um a row of the cell holds two fingers, and a tail of 3 um took 29 rows for less than 1 uV of flicker noise
    "pmos_length": (2.0, 1.0),
    "ncascode_length": (0.3, 0.5),
    "pcascode_length": (1.0, 0.7, 0.5),
    "sink_gm_id": (12.0, 10.0, 14.0, 8.0),
    "source_gm_id": (11.0, 9.0, 14.0),
    "ncascode_gm_id": (18.0, 21.0, 14.0),
    "pcascode_gm_id": (21.0, 18.0, 14.0),
    "booster_length": (0.3, 0.4, 0.5),
    "booster_ua": (4.0, 3.0, 2.0, 5.0, 1.5),
    "input_scale": (2.5, 2.0, 3.0, 4.0),
}
# a field that one topology does not use keeps its first option there
UNUSED = {"recycling": ("branch_share",), "folded": ("ratio",)}
PASSES = 4
MAX_INPUT_WIDTH = 400.0

ROLES = ("bias_p", "bias_n", "tail", "input", "recycling", "sink", "ncascode", "pcascode", "source",
         "nbooster_tail", "nbooster_input", "nbooster_load", "nbooster_mirror",
         "pbooster_tail", "pbooster_input", "pbooster_load", "pbooster_mirror")
KINDS = {"bias_p": "pmos", "bias_n": "nmos", "tail": "pmos", "input": "pmos", "recycling": "nmos", "sink": "nmos",
         "ncascode": "nmos", "pcascode": "pmos", "source": "pmos", "nbooster_tail": "pmos", "nbooster_input": "pmos",
         "nbooster_load": "nmos", "nbooster_mirror": "pmos", "pbooster_tail": "nmos", "pbooster_input": "nmos",
         "pbooster_load": "pmos", "pbooster_mirror": "nmos"}


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Targets:
    """What one OTA must do, with its integration-phase circuit: capacitors per side and the largest step."""
    cell: str
    sampling_pf: float
    integrating_pf: float
    output_pf: float
    step_v: float
    settle_ns: float
    mirror_wiring_ff: float
    gbw_mhz: float
    tail_ua: float
    gain_db: float
    current_ua: float
    flicker_uv: float
    swing_v: float
    vcmi: float
    band_hz: tuple
    bias_ua: float
    design_corner: str
    swing_corner: str
    start: tuple = ()


def targets(path=TARGETS, corners=None):
    """The targets of each OTA cell, checked against the corners of the specification."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no OTA targets at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    corners = corners if corners is not None else kit.corners()
    common = dict(data.pop("common", {}))
    keys = {field.name for field in dataclasses.fields(Targets)} - {"cell", "start"}
    choices = {field.name for field in dataclasses.fields(Choice)} - {"pmos_boost", "topology"}
    found = {}
    for cell, own in data.items():
        own = dict(own)
        start = own.pop("start", {})
        if not isinstance(start, dict) or sorted(set(start) - choices) or not all(
                is_number(value) and value > 0 for value in start.values()):
            raise SizingError(f"{path} [{cell}.start]: a starting point gives numbers above 0 for fields of the "
                              f"search ({', '.join(sorted(choices))})")
        merged = common | own
        unknown = sorted(set(merged) - keys)
        missing = sorted(keys - set(merged))
        if unknown or missing:
            raise SizingError(f"{path} [{cell}]: " + "; ".join(
                part for part in (f"unknown keys {', '.join(unknown)}" * bool(unknown),
                                  f"missing keys {', '.join(missing)}" * bool(missing)) if part))
        for key in ("design_corner", "swing_corner"):
            if not isinstance(merged[key], str) or merged[key] not in corners:
                raise SizingError(f"{path} [{cell}]: {key} {merged[key]!r} is not a corner of the specification "
                                  f"({', '.join(corners)})")
        band = merged["band_hz"]
        if not isinstance(band, list) or len(band) != 2 or not all(is_number(value) for value in band) \
                or not 0 < band[0] < band[1]:
            raise SizingError(f"{path} [{cell}]: band_hz must be two rising frequencies, not {band!r}")
        numbers = {}
        for key in sorted(keys - {"design_corner", "swing_corner", "band_hz"}):
            if not is_number(merged[key]) or not merged[key] > 0:
                raise SizingError(f"{path} [{cell}]: {key} must be a number above 0, not {merged[key]!r}")
            numbers[key] = float(merged[key])
        band = tuple(float(value) for value in band)
        found[cell] = Targets(cell=cell, band_hz=band, design_corner=merged["design_corner"],
                              swing_corner=merged["swing_corner"],
                              start=tuple(sorted((key, float(value)) for key, value in start.items())), **numbers)
    if not found:
        raise SizingError(f"{path} names no OTA cell")
    return found


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclasses.dataclass(frozen=True)
class Part:
    """One transistor role of the OTA; both halves use the same part. Sizes in um, current in A."""
    kind: str
    w: float
    l: float
    ng: int
    current: float
    instances: int = 1

    @property
    def finger(self):
        return round(self.w / self.ng, 6)


@dataclasses.dataclass(frozen=True)
class Choice:
    tail_ua: float
    ratio: float
    branch_share: float
    input_length: float
    nmos_length: float
    pmos_length: float
    ncascode_length: float
    pcascode_length: float
    sink_gm_id: float
    source_gm_id: float
    ncascode_gm_id: float
    pcascode_gm_id: float
    booster_length: float
    booster_ua: float
    input_scale: float
    pmos_boost: bool
    topology: str = "recycling"


@dataclasses.dataclass
class Design:
    targets: Targets
    choice: Choice
    parts: dict
    tail_current: float
    cascode_current: float
    booster_current: float
    fold: float
    headroom: float
    vcmo: float
    cascode_gate_drop: float = 0.0
    load: float = 0.0

    @property
    def cell(self):
        return self.targets.cell

    @property
    def recycling(self):
        return self.choice.topology == "recycling"


class Tables:
    """The gm/ID tables of both kinds at every corner, loaded on first use, with the operating points, boosters
    and diode curves solved on them, each kept under its exact arguments."""

    def __init__(self, folder=gmid.FOLDER, corners=None):
        self.folder = folder
        self.corners = corners if corners is not None else kit.corners()
        self.loaded = {}
        self.stacks = {}
        self.points = {}
        self.boosters = {}
        self.diodes = {}

    def __call__(self, kind, corner):
        key = (kind, corner)
        if key not in self.loaded:
            if corner not in self.corners:
                raise SizingError(f"unknown corner {corner!r}; the specification has {', '.join(self.corners)}")
            try:
                self.loaded[key] = gmid.load(kind, corner, self.folder)
            except gmid.GmidError as error:
                raise SizingError(str(error)) from None
        return self.loaded[key]

    def stack(self, kind):
        """The tables of one kind at every corner, stacked in the order of the corners."""
        if kind not in self.stacks:
            # the tables are read on threads, since zlib lets go of the interpreter while it unpacks them
            with concurrent.futures.ThreadPoolExecutor(max_workers=spice.cores()) as pool:
                tables = list(pool.map(lambda corner: self(kind, corner), self.corners))
            self.stacks[kind] = gmid.Stack(tables)
        return self.stacks[kind]

    def prepare(self):
        """Every table read and stacked, so that a missing one stops the sizing before the workers start."""
        for kind in ("nmos", "pmos"):
            stack = self.stack(kind)

            # one look-up and one search load the compiled loops here, before the workers fork
            finger, length = stack.tables[0].finger_widths[0], stack.tables[0].lengths[0]
            stack.vgs(stack.lookup("id_w", 0, finger, length, 0.5, 0.5), 0, finger, length, 0.5)

        # so does one call of each compiled solve, which a zero current and a negative VGS stop at once
        stack, row = self.stacks["pmos"], np.int64(0)
        device = stack.device(stack.tables[0].finger_widths[0], stack.tables[0].lengths[0], 1.0)
        curve = (np.zeros(2), np.zeros(2))
        for call in (lambda: interpolate.pair(stack.flat_data, stack.grid, row, device, 0.0, 0.0, 0.0, 0.0),
                     lambda: interpolate.balance(stack.flat_data, stack.flat_data, stack.grid, row, (device,) * 4,
                                                 (curve, curve), -1.0, 0.0, 0.0, 0.0)):
            try:
                call()
            except ValueError:
                pass


def part(kind, width, length, current):
    """A part of about the given width; see fitted()."""
    return fitted(kind, length, current, lambda finger: width)


def drawable(length):
    """The swept finger widths up to FINGER_LIMIT that a row of the cell holds at this length."""
    return tuple(finger for finger in gmid.FINGER_WIDTHS
                 if finger <= FINGER_LIMIT and layout.max_fingers(length, finger) >= 1)


def fitted(kind, length, current, width_at):
    """A part in fingers of one swept width up to FINGER_LIMIT, split as evenly as they go into instances that each
    fit a row of the cell. width_at(finger) is the width that the tables ask for at that finger width.

    Of the drawings within WIDTH_TOLERANCE of their own asked width, the one in the fewest instances and then the
    widest fingers is taken; where none comes that close, the nearest.
    """
    drawings = []
    for finger in drawable(length):
        room = layout.max_fingers(length, finger)
        width = width_at(finger)

        # no count far from the asked width can be taken, since the nearest two of each finger width rank first
        first = max(1, math.floor(width / finger * (1 - 2 * WIDTH_TOLERANCE)))
        last = min(math.ceil(2 * width / finger) + 1, math.ceil(width / finger * (1 + 2 * WIDTH_TOLERANCE)) + 1)
        for count in range(first, last + 1):
            error = round(abs(finger * count - width) / width, 9)
            drawings.append((finger, count, math.ceil(count / room), error))
    if not drawings:
        raise SizingError(f"a {kind} of l={length} um does not fit a row of the cell")

    # min() keeps the first of equal ranks, which is the fewer fingers
    def rank(drawing):
        finger, _, instances, error = drawing
        return (0, instances, -finger, error) if error <= WIDTH_TOLERANCE else (1, error, -finger)

    finger, count, instances, _ = min(drawings, key=rank)
    return Part(kind, round(finger * count, 2), length, count, current, instances)


def scaled(reference, count, current):
    """A part of count times the reference's fingers, at the same finger width, so that a mirror's ratio holds."""
    fingers = reference.ng * count
    finger = reference.w / reference.ng
    room = layout.max_fingers(reference.l, finger)
    if room < 1:
        raise SizingError(f"a {reference.kind} of l={reference.l} um does not fit a row of the cell")
    return Part(reference.kind, round(finger * fingers, 2), reference.l, fingers, current, math.ceil(fingers / room))


# operating point

@dataclasses.dataclass
class Point:
    """Small-signal values of one part at one corner, summed over its instances. cgg, cgs and cgd include the
    overlaps; intrinsic holds PSP's charge derivatives cXY (d, g, s rows and columns) without them."""
    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gmb: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    cjd: float
    cjs: float
    sid: float
    sfl: float
    intrinsic: dict
    overlap: tuple


CHARGES = ("dd", "dg", "ds", "gd", "gg", "gs", "sd", "sg", "ss")


NAMES = ("id_w", "gm_w", "gds_w", "gmb_w", "vdsat", "cgsol_w", "cgdol_w", "cjd_w", "cjs_w", "sid_w", "sfl_w")
NAMES += tuple(f"c{pair}_w" for pair in CHARGES)


def points(stack, rows, device, vgs, vds, vsb, current=None):
    """A device at known VGS, or at a known current when vgs is None, at each corner row: a dict of arrays."""
    if vgs is None:
        vgs = stack.vgs(current / device.w, rows, device.finger, device.l, vds, vsb)
    value = stack.lookup_many(NAMES, rows, device.finger, device.l, vgs, vds, vsb)
    width = device.w
    charge = {pair: value[f"c{pair}_w"] * width for pair in CHARGES}
    overlap = (value["cgsol_w"] * width, value["cgdol_w"] * width)
    size = len(rows)
    found = {"current": value["id_w"] * width, "vgs": vgs, "vds": vds, "vsb": vsb, "gm": value["gm_w"] * width,
             "gds": value["gds_w"] * width, "gmb": value["gmb_w"] * width, "vdsat": value["vdsat"],
             "cgg": charge["gg"] + sum(overlap), "cgs": charge["gs"] + overlap[0], "cgd": charge["gd"] + overlap[1],
             "cdd": charge["dd"], "cjd": value["cjd_w"] * width, "cjs": value["cjs_w"] * width,
             "sid": value["sid_w"] * width, "sfl": value["sfl_w"] * width, "overlap_s": overlap[0],
             "overlap_d": overlap[1]}
    found |= {f"charge_{pair}": farad for pair, farad in charge.items()}
    for name in ("vgs", "vds", "vsb"):
        if np.ndim(found[name]) == 0:
            found[name] = np.full(size, float(found[name]))
    return found


SCALARS = ("current", "vgs", "vds", "vsb", "gm", "gds", "gmb", "vdsat", "cgg", "cgs", "cgd", "cdd", "cjd", "cjs",
           "sid", "sfl")


def single(values, position):
    """The Point of one corner of a dict of arrays from points()."""
    return Point(**{name: float(values[name][position]) for name in SCALARS},
                 intrinsic={pair: float(values[f"charge_{pair}"][position]) for pair in CHARGES},
                 overlap=(float(values["overlap_s"][position]), float(values["overlap_d"][position])))


def drain(stack, rows, device, vgs, vds, vsb=0.0):
    """Drain current of a device at each corner row."""
    return stack.lookup("id_w", rows, device.finger, device.l, vgs, vds, vsb) * device.w


def diode_curve(tables, stack, row, device):
    """The I-V curve of a diode-connected device at one corner row, where VDS equals VGS, sampled once: the
    logarithm of its current and its VGS, over the points where the current rises."""
    key = (stack.kind, row, device.l, device.w, device.ng)
    if key not in tables.diodes:
        if len(tables.diodes) > CACHED:
            tables.diodes.clear()
        table = stack.tables[row]
        low, high = max(table.vds_axis[0], 0.05), min(table.vgs_axis[-1], table.vds_axis[-1])
        voltages = np.linspace(low, high, int(round((high - low) / 0.001)) + 1)
        amps = table.lookup("id_w", device.l, voltages, voltages, 0.0, finger=device.finger) * device.w
        keep = np.concatenate(([True], np.diff(amps) > 0))
        tables.diodes[key] = (np.log(amps[keep]), voltages[keep])
    return tables.diodes[key]


def diode_vgs(tables, stack, rows, device, currents):
    """VGS of a diode-connected device at each corner row, from its I-V curve."""
    found = np.empty(len(rows))
    for position, (row, current) in enumerate(zip(rows, currents)):
        logs, voltages = diode_curve(tables, stack, row, device)
        target = math.log(current)
        if not logs[0] <= target <= logs[-1]:
            table = stack.tables[row]
            raise SizingError(f"a diode of w={device.w} l={device.l} um can't carry {current:.3g} A "
                              f"inside the {table.model} {table.corner.name} table")
        found[position] = np.interp(target, logs, voltages)
    return found


def floating_vgs(stack, rows, device, current, vds_of, vsb_of):
    """VGS of a device whose source moves with its VGS, as in a differential pair, at each corner row.

    vds_of and vsb_of give VDS and VSB from an array of VGS of every row; each row stops on its own.
    """
    vgs = np.full(len(rows), 0.5)
    active = np.arange(len(rows))
    for _ in range(30):
        new = stack.vgs(current[active] / device.w, rows[active], device.finger, device.l, vds_of(vgs)[active],
                        vsb_of(vgs)[active])
        moving = ~(np.abs(new - vgs[active]) < 1e-6)
        vgs[active[moving]] = new[moving]
        active = active[moving]
        if not active.size:
            break
    return vgs


def input_vgs(stack, rows, device, current, vcmi, drain, vdd):
    """VGS of an input device at each corner row, whose source sits VGS above vcmi, with its drain at a node and
    its bulk at vdd. Each row is solved by interpolate.pair(); where that fails, floating_vgs() solves them all
    again and raises the error of the table at fault."""
    grid, density = stack.grid, current / device.w
    part = stack.device(device.finger, device.l, device.w)
    try:
        return np.array([interpolate.pair(stack.flat_data, grid, row, part, density[position], vcmi,
                                          drain[position], vdd[position]) for position, row in enumerate(rows)])
    except ValueError:
        return floating_vgs(stack, rows, device, current, lambda vgs: vcmi + vgs - drain,
                            lambda vgs: vdd - vcmi - vgs)


def brent(function, low, high, tolerance, at_low, at_high, iterations=100):
    """Roots of function over arrays of brackets by Brent's method, each element on its own path.

    function(x, where) gives the values at x of the elements where; at_low and at_high are its values at the
    brackets, of opposite signs or zero. Each root equals that of scipy.optimize.brentq for the same element and
    xtol to the last bit, so that arrays give what a loop of brentq gave.
    """
    relative = 4 * np.finfo(float).eps
    size = len(low)
    roots = np.full(size, math.nan)
    earlier, latest = np.array(low, dtype=float), np.array(high, dtype=float)
    at_earlier, at_latest = np.array(at_low, dtype=float), np.array(at_high, dtype=float)
    block, at_block = np.zeros(size), np.zeros(size)
    previous_step, step = np.zeros(size), np.zeros(size)
    roots[at_earlier == 0] = earlier[at_earlier == 0]
    ends = (at_latest == 0) & (at_earlier != 0)
    roots[ends] = latest[ends]
    active = np.flatnonzero((at_earlier != 0) & (at_latest != 0))
    for _ in range(iterations):
        if not active.size:
            return roots
        these = active
        x_earlier, x_latest, x_block = earlier[these], latest[these], block[these]
        f_earlier, f_latest, f_block = at_earlier[these], at_latest[these], at_block[these]
        s_previous, s_now = previous_step[these], step[these]

        # a sign change opens a new bracket against the earlier point
        opened = (f_earlier != 0) & (f_latest != 0) & (np.signbit(f_earlier) != np.signbit(f_latest))
        x_block = np.where(opened, x_earlier, x_block)
        f_block = np.where(opened, f_earlier, f_block)
        s_previous = np.where(opened, x_latest - x_earlier, s_previous)
        s_now = np.where(opened, x_latest - x_earlier, s_now)

        # the latest point is the one of the smaller value
        swap = np.abs(f_block) < np.abs(f_latest)
        x_earlier = np.where(swap, x_latest, x_earlier)
        x_latest = np.where(swap, x_block, x_latest)
        x_block = np.where(swap, x_earlier, x_block)
        f_earlier = np.where(swap, f_latest, f_earlier)
        f_latest = np.where(swap, f_block, f_latest)
        f_block = np.where(swap, f_earlier, f_block)

        half = (tolerance[these] + relative * np.abs(x_latest)) / 2
        bisection = (x_block - x_latest) / 2
        done = (f_latest == 0) | (np.abs(bisection) < half)
        roots[these[done]] = x_latest[done]

        with np.errstate(all="ignore"):
            secant = -f_latest * (x_latest - x_earlier) / (f_latest - f_earlier)
            slope_earlier = (f_earlier - f_latest) / (x_earlier - x_latest)
            slope_block = (f_block - f_latest) / (x_block - x_latest)
            inverse = -f_latest * (f_block * slope_block - f_earlier * slope_earlier) / (
                slope_block * slope_earlier * (f_block - f_earlier))
        trial = np.where(x_earlier == x_block, secant, inverse)
        hoped = (np.abs(s_previous) > half) & (np.abs(f_latest) < np.abs(f_earlier))
        limit = 3 * np.abs(bisection) - half
        limit = np.where(np.abs(s_previous) < limit, np.abs(s_previous), limit)
        short = hoped & (2 * np.abs(trial) < limit)
        s_previous = np.where(short, s_now, bisection)
        s_now = np.where(short, trial, bisection)

        x_earlier, f_earlier = x_latest, f_latest
        x_latest = x_latest + np.where(np.abs(s_now) > half, s_now, np.where(bisection > 0, half, -half))

        going = ~done
        these = these[going]
        earlier[these], latest[these], block[these] = x_earlier[going], x_latest[going], x_block[going]
        at_earlier[these], at_block[these] = f_earlier[going], f_block[going]
        previous_step[these], step[these] = s_previous[going], s_now[going]
        if these.size:
            at_latest[these] = function(latest[these], these)
        active = these
    if active.size:
        raise SizingError(f"Brent's method did not converge in {iterations} iterations")
    return roots


def booster_points(tables, own, other, rows, parts, family, tail_vgs, reference, output, vdd):
    """Each corner row's booster at its balance, kept for the next call with the same devices and voltages.

    The key holds the exact voltages, so that a result never depends on what the same worker solved before.
    """
    names = tuple(parts[f"{family}_{role}"] for role in ("tail", "input", "load", "mirror"))
    keys = [(own.tables[row].corner.name, family, names, float(tail_vgs[position]), float(reference[position]),
             float(output[position]), float(vdd[position])) for position, row in enumerate(rows)]
    missing = [position for position, key in enumerate(keys) if key not in tables.boosters]
    if missing:
        if len(tables.boosters) > CACHED:
            tables.boosters.clear()
        where = np.array(missing)
        solved = solve_booster(tables, own, other, rows[where], parts, family, tail_vgs[where], reference[where],
                               output[where], vdd[where])
        for position, result in zip(missing, solved):
            tables.boosters[keys[position]] = result
    return [tables.boosters[key] for key in keys]


def solve_booster(tables, own, other, rows, parts, family, tail_vgs, reference, output, vdd, compiled=True):
    """One booster's devices at its balance at each corner row, with the voltage that it holds its sense node at.

    Voltages are distances from the input devices' rail (own) or from the loads' rail (other), so that both
    boosters are solved alike. The split of the tail current is set where pull and push carry the same current;
    it is uneven because the loads' mirrors see different drain voltages.

    The balance is found by interpolate.balance() one corner at a time. Where that fails, or with compiled=False,
    balance() finds it in NumPy, which gives the same bits and raises the error of the step at fault.
    """
    tail_part, input_part = parts[f"{family}_tail"], parts[f"{family}_input"]
    load_part, mirror_part = parts[f"{family}_load"], parts[f"{family}_mirror"]
    size = len(rows)
    balanced = None
    if compiled and own.data.shape == other.data.shape:
        devices = (own.device(tail_part.finger, tail_part.l, tail_part.w),
                   own.device(input_part.finger, input_part.l, input_part.w),
                   other.device(load_part.finger, load_part.l, load_part.w),
                   own.device(mirror_part.finger, mirror_part.l, mirror_part.w))
        try:
            balanced = [interpolate.balance(own.flat_data, other.flat_data, own.grid, row, devices,
                                         (diode_curve(tables, other, row, load_part),
                                          diode_curve(tables, own, row, mirror_part)),
                                         tail_vgs[position], reference[position], output[position], vdd[position])
                     for position, row in enumerate(rows)]
        except ValueError:
            balanced = None
    if balanced is None:
        balanced = balance(tables, own, other, rows, parts, family, tail_vgs, reference, output, vdd)
    else:
        balanced = [np.array(values) for values in zip(*balanced)]
    share, left, right, mirror, reference_vgs, common = balanced

    found = {"tail": points(own, rows, tail_part, tail_vgs, common, 0.0)}
    sense_vgs = own.vgs(share / input_part.w, rows, input_part.finger, input_part.l, vdd - common - left, common)
    found["sense"] = points(own, rows, input_part, sense_vgs, vdd - common - left, common)
    found["reference"] = points(own, rows, input_part, reference_vgs, vdd - common - right, common)
    found["left"] = points(other, rows, load_part, left, left, 0.0)
    found["right"] = points(other, rows, load_part, right, right, 0.0)
    found["turn"] = points(other, rows, load_part, left, vdd - mirror, 0.0)
    found["mirror"] = points(own, rows, mirror_part, mirror, mirror, 0.0)
    found["pull"] = points(own, rows, mirror_part, mirror, vdd - output, 0.0)
    found["push"] = points(other, rows, load_part, right, output, 0.0)
    distance = common + sense_vgs
    return [({f"{family}_{name}": single(values, position) for name, values in found.items()},
             float(distance[position])) for position in range(size)]


def balance(tables, own, other, rows, parts, family, tail_vgs, reference, output, vdd):
    """The booster's balance at each corner row in NumPy: the share of its tail current on the sense side, the VGS
    of its left and right loads, of its mirror and of its reference input, and its common source node."""
    tail_part, input_part = parts[f"{family}_tail"], parts[f"{family}_input"]
    load_part, mirror_part = parts[f"{family}_load"], parts[f"{family}_mirror"]
    size = len(rows)

    def mirror_turn(left, where):
        """Current of the turn device and VGS of the mirror diode above it, solved together."""
        current = drain(other, rows[where], load_part, left, 0.5)
        mirror = np.empty(len(where))
        active = np.arange(len(where))
        for _ in range(30):
            turned = diode_vgs(tables, own, rows[where[active]], mirror_part, current[active])
            settled = drain(other, rows[where[active]], load_part, left[active], vdd[where[active]] - turned)
            mirror[active] = turned
            moving = ~(np.abs(settled - current[active]) < current[active] * 1e-6)
            current[active[moving]] = settled[moving]
            active = active[moving]
            if not active.size:
                break
        return mirror

    def imbalance(share, where):
        left = diode_vgs(tables, other, rows[where], load_part, share)
        right = diode_vgs(tables, other, rows[where], load_part, total[where] - share)
        mirror = mirror_turn(left, where)
        return (drain(own, rows[where], mirror_part, mirror, vdd[where] - output[where])
                - drain(other, rows[where], load_part, right, output[where]))

    total = drain(own, rows, tail_part, tail_vgs, 0.4)
    share, left, right, mirror, reference_vgs, common = (np.empty(size) for _ in range(6))
    active = np.arange(size)
    for _ in range(30):
        these = active
        low, high = total[these] * 0.02, total[these] * 0.98
        at_low, at_high = imbalance(low, these), imbalance(high, these)
        if np.any(at_low * at_high > 0):
            raise SizingError(f"{family}: the pull and push currents of the booster never balance")
        share[these] = brent(lambda x, inner: imbalance(x, these[inner]), low, high, total[these] * 1e-5, at_low,
                             at_high)
        left[these] = diode_vgs(tables, other, rows[these], load_part, share[these])
        right[these] = diode_vgs(tables, other, rows[these], load_part, total[these] - share[these])
        mirror[these] = mirror_turn(left[these], these)
        supply, held, beside = vdd[these], reference[these], right[these]
        reference_vgs[these] = floating_vgs(own, rows[these], input_part, total[these] - share[these],
                                        lambda vgs: supply - (held - vgs) - beside, lambda vgs: held - vgs)
        common[these] = reference[these] - reference_vgs[these]
        settled = drain(own, rows[these], tail_part, tail_vgs[these], common[these])
        moving = ~(np.abs(settled - total[these]) < total[these] * 1e-5)
        total[these[moving]] = settled[moving]
        active = these[moving]
        if not active.size:
            break
    return share, left, right, mirror, reference_vgs, common


def design_key(design):
    """Everything of a design that its operating point depends on, compared exactly."""
    return (design.targets, design.choice, tuple(design.parts.items()), design.tail_current, design.fold,
            design.headroom, design.vcmo, design.cascode_gate_drop)


def operating_point(design, corner, tables):
    """Every device's small-signal values at one corner, with the node voltages."""
    return operating_points(design, (corner,), tables)[corner]


def operating_points(design, corners, tables):
    """The operating point of a design at each corner, made once for each design and corner and then kept."""
    key = design_key(design)
    missing = [corner for corner in corners if (key, corner) not in tables.points]
    if missing:
        if len(tables.points) > CACHED:
            tables.points.clear()
        for corner, result in zip(missing, solve_points(design, missing, tables)):
            tables.points[key, corner] = result
    return {corner: tables.points[key, corner] for corner in corners}


def solve_points(design, corners, tables):
    """Every device's small-signal values at each corner, with the node voltages, solved for all corners at once.

    The sinks are fixed mirrors, so the branch current follows from them and the input; the common-mode control
    sets the PMOS sources to carry it. Each corner iterates on its own and stops when its own nodes settle.
    """
    parts = design.parts
    target = design.targets
    every = kit.corners()
    unknown = [corner for corner in corners if corner not in every]
    if unknown:
        raise SizingError(f"unknown corner {unknown[0]!r}")
    nmos, pmos = tables.stack("nmos"), tables.stack("pmos")
    rows = pmos.rows(corners)
    size = len(corners)
    vdd = np.array([every[corner].vdd for corner in corners])
    shares = 4 if design.recycling else 2
    results = [None] * size

    # bias diodes and mirror gates
    bias = np.full(size, target.bias_ua * 1e-6)
    vsg_bias = diode_vgs(tables, pmos, rows, parts["bias_p"], bias)
    vgs_bias = diode_vgs(tables, nmos, rows, parts["bias_n"], bias)
    fold_node, top_node = np.full(size, design.fold), vdd - design.headroom

    # the boosters set the fold and top nodes, and the cascodes set the boosters' outputs
    active = np.arange(size)
    for attempt in range(3):
        these = active
        at, supply, count = rows[these], vdd[these], these.size
        fold, top = fold_node[these], top_node[these].copy()
        found = {}

        # input devices and tail, solved together because the tail current depends on the tail node
        current = np.full(count, design.tail_current)
        vsg_in, tail_node = np.empty(count), np.empty(count)
        inner = np.arange(count)
        for _ in range(30):
            rail = supply[inner]
            vsg = input_vgs(pmos, at[inner], parts["input"], current[inner] / shares, target.vcmi, fold[inner],
                            rail)
            node = target.vcmi + vsg
            amps = drain(pmos, at[inner], parts["tail"], vsg_bias[these][inner], rail - node, 0.0)
            vsg_in[inner], tail_node[inner] = vsg, node
            moving = ~(np.abs(amps - current[inner]) < 1e-10)
            current[inner[moving]] = amps[moving]
            inner = inner[moving]
            if not inner.size:
                break
        found["tail"] = points(pmos, at, parts["tail"], vsg_bias[these], supply - tail_node, 0.0)
        found["input"] = points(pmos, at, parts["input"], vsg_in, tail_node - fold, supply - tail_node)

        # sinks: the recycling mirror's diode carries the cross device's current
        if design.recycling:
            mirror = diode_vgs(tables, nmos, at, parts["recycling"], current / shares)
            used = mirror.copy()
            inner = np.arange(count)
            for _ in range(30):
                used[inner] = mirror[inner]
                crossing = drain(pmos, at[inner], parts["input"], vsg_in[inner], tail_node[inner] - mirror[inner],
                                 supply[inner] - tail_node[inner])
                settled = diode_vgs(tables, nmos, at[inner], parts["recycling"], crossing)
                moving = ~(np.abs(settled - mirror[inner]) < 1e-6)
                mirror[inner[moving]] = settled[moving]
                inner = inner[moving]
                if not inner.size:
                    break
            found["cross"] = points(pmos, at, parts["input"], vsg_in, tail_node - used, supply - tail_node)
            found["recycling"] = points(nmos, at, parts["recycling"], mirror, mirror, 0.0)
            found["sink"] = points(nmos, at, parts["sink"], mirror, fold, 0.0)
        else:
            found["sink"] = points(nmos, at, parts["sink"], vgs_bias[these], fold, 0.0)
        branch = found["sink"]["current"] - found["input"]["current"]
        if not np.all(branch > 0):
            corner = corners[these[np.flatnonzero(~(branch > 0))[0]]]
            raise SizingError(f"{design.cell}: the sinks carry no more than the input at {corner}")

        # an unboosted pmos cascode has its gate at vdd less a fixed drop, so the top node follows its VSG
        unboosted = not design.choice.pmos_boost and design.cascode_gate_drop
        used_top = top.copy()
        if unboosted:
            inner = np.arange(count)
            for _ in range(30):
                used_top[inner] = top[inner]
                vsg = pmos.vgs(branch[inner] / parts["pcascode"].w, at[inner], parts["pcascode"].finger,
                               parts["pcascode"].l, top[inner] - design.vcmo, supply[inner] - top[inner])
                settled = supply[inner] - design.cascode_gate_drop + vsg
                ceiling = supply[inner] - gmid.GRID.vds[0]
                settled = np.where(ceiling < settled, ceiling, settled)
                moving = ~(np.abs(settled - top[inner]) < 1e-6)
                top[inner[moving]] = settled[moving]
                inner = inner[moving]
                if not inner.size:
                    break
        found["source"] = points(pmos, at, parts["source"], None, supply - used_top, 0.0, branch)
        found["pcascode"] = points(pmos, at, parts["pcascode"], None, used_top - design.vcmo, supply - used_top,
                                   branch)
        cmc = supply - found["source"]["vgs"]
        found["ncascode"] = points(nmos, at, parts["ncascode"], None, design.vcmo - fold, fold, branch)
        ngate = fold + found["ncascode"]["vgs"]
        pgate = top - found["pcascode"]["vgs"]

        boosters = [booster_points(tables, pmos, nmos, at, parts, "nbooster", vsg_bias[these], supply - design.fold,
                                   ngate, supply)]
        new_fold = supply - np.array([distance for _, distance in boosters[0]])
        new_top = top
        if design.choice.pmos_boost:
            boosters.append(booster_points(tables, nmos, pmos, at, parts, "pbooster", vgs_bias[these],
                                           supply - design.headroom, supply - pgate, supply))
            new_top = np.array([distance for _, distance in boosters[1]])
        settled = (np.abs(new_fold - fold) < 2e-4) & (np.abs(new_top - top) < 2e-4)
        fold_node[these], top_node[these] = new_fold, new_top

        # each corner keeps the pass in which its nodes settled, or the last
        for inner in np.flatnonzero(settled | (attempt == 2)):
            position = these[inner]
            devices = {name: single(values, inner) for name, values in found.items()}
            for booster in boosters:
                devices |= booster[inner][0]
            nodes = {"vdd": float(vdd[position]), "fold": float(new_fold[inner]), "top": float(new_top[inner]),
                     "out": design.vcmo, "vbp": float(vdd[position] - vsg_bias[position]),
                     "vbn": float(vgs_bias[position]), "tail": float(tail_node[inner])}
            if design.recycling:
                nodes["mirror"] = float(mirror[inner])
            nodes |= {"cmc": float(cmc[inner]), "ngate": float(ngate[inner]), "pgate": float(pgate[inner])}
            results[position] = (devices, nodes)
        active = these[~settled]
        if not active.size:
            break
    return results


def booster_gain(found, family):
    """DC gain of one booster from its sense input to its output, or 0 where there is no such booster."""
    if f"{family}_sense" not in found:
        return 0.0
    sense, reference = found[f"{family}_sense"], found[f"{family}_reference"]
    left, right, turn = found[f"{family}_left"], found[f"{family}_right"], found[f"{family}_turn"]
    mirror, pull, push = found[f"{family}_mirror"], found[f"{family}_pull"], found[f"{family}_push"]
    pair = sense.gm * reference.gm / (sense.gm + reference.gm)
    transconductance = pair * (turn.gm / left.gm * pull.gm / mirror.gm + push.gm / right.gm)
    return transconductance / (pull.gds + push.gds)


HALF = re.compile(r"(?:(input|cross|recycling|sink|ncascode|pcascode|source)_p|([np])boost_p_([a-z]+))(?:_\d+)?")
GROUND = {"vdd", "vss", "tail", "cmc", "vbp", "vbn", "vrn", "vrp"}
DRIVEN = {"inn": 1.0, "inp": -1.0}


CIRCUITS = {}


def half_circuit(design):
    """The devices of the p half of the cell, one for each part, keyed by their operating-point names."""
    key = (design.cell, tuple(design.parts.items()), design.choice.pmos_boost, design.choice.topology)
    if key not in CIRCUITS:
        if len(CIRCUITS) > CACHED:
            CIRCUITS.clear()
        cell = cells.ota(design.cell, design.parts, design.choice.pmos_boost, design.choice.topology)
        found = {}
        for device in cell.devices:
            match = HALF.fullmatch(device.name)
            if match:
                found.setdefault(match[1] or f"{match[2]}booster_{match[3]}", device)
        CIRCUITS[key] = found
    return dict(CIRCUITS[key])


def stamp(devices, found, ground, loads=()):
    """Conductance and capacitance matrices of some devices, with their small-signal values from found.

    devices maps an operating-point name to a cell device; nets in ground are small-signal ground, and loads
    holds (net, farad) pairs to ground.
    """
    nets = sorted({net for device in devices.values() for net in (device.d, device.g, device.s)} - set(ground))
    index = {net: number for number, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    capacitance = np.zeros((len(nets), len(nets)))

    def admittance(matrix, a, b, value):
        for one, two in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += value
                if two in index:
                    matrix[index[one], index[two]] -= value

    def controlled(out, into, control, value):
        """A current value * v(control) leaving net out and entering net into."""
        if control not in index:
            return
        for net, sign in ((out, 1), (into, -1)):
            if net in index:
                conductance[index[net], index[control]] += sign * value

    for role, device in devices.items():
        value = found[role]
        terminals = {"d": device.d, "g": device.g, "s": device.s}
        admittance(conductance, device.d, device.s, value.gds)
        controlled(device.d, device.s, device.g, value.gm)
        controlled(device.d, device.s, device.s, -(value.gm + value.gmb))

        # PSP's charge derivatives are not reciprocal, cXY = -dQX/dVY off the diagonal
        for pair, farad in value.intrinsic.items():
            row, column = terminals[pair[0]], terminals[pair[1]]
            if row in index and column in index:
                capacitance[index[row], index[column]] += farad * (1 if pair[0] == pair[1] else -1)
        admittance(capacitance, device.g, device.s, value.overlap[0])
        admittance(capacitance, device.g, device.d, value.overlap[1])
        admittance(capacitance, device.d, "vss", value.cjd)
        admittance(capacitance, device.s, "vss", value.cjs)
    for net, farad in loads:
        admittance(capacitance, net, "vss", farad)
    return conductance, capacitance, index


def assemble(design, found, frequencies):
    """Nodal matrices of the half circuit at each frequency, with the tables' small-signal values.

    Every device of the p half is stamped with its gm, gmb, gds and capacitances; the nets that the other half
    mirrors, the bias nets and the rails are small-signal ground, and the driven inputs' rows are left for the caller.
    """
    devices = half_circuit(design)
    loads = [("outp", design.load), ("ngate_p", GATE_WIRING),
             ("mirror_p", design.targets.mirror_wiring_ff * 1e-15)]
    loads += [(f"nboost_p_{net}", INNER_WIRING) for net in INNER_NETS]
    if design.choice.pmos_boost:
        loads.append(("pgate_p", GATE_WIRING))
        loads += [(f"pboost_p_{net}", INNER_WIRING) for net in INNER_NETS]
    conductance, capacitance, index = stamp(devices, found, GROUND, loads)
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    matrix = conductance[None] + s[:, None, None] * capacitance[None]

    # each driven input replaces its own node equation
    for net in DRIVEN:
        if net in index:
            matrix[:, index[net], :] = 0
            matrix[:, index[net], index[net]] = 1
    return matrix, index, devices


def response(design, found, frequencies):
    """Differential gain at each frequency, from nodal analysis of the half circuit driven in differential mode."""
    matrix, index, _ = assemble(design, found, frequencies)
    drive = np.zeros(matrix.shape[:2], dtype=complex)
    for net, value in DRIVEN.items():
        if net in index:
            drive[:, index[net]] = value
    solved = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return -solved[:, index["outp"]]


def noise(design, found, band, points=60):
    """Input-referred thermal and flicker noise in the band, from every device's drain current noise.

    Each device's noise current is carried to the output through the half circuit, both halves add in power,
    and the sum is divided by the gain at each frequency.
    """
    frequencies = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    matrix, index, devices = assemble(design, found, frequencies)
    gain = np.abs(response(design, found, frequencies)) ** 2
    thermal = np.zeros(frequencies.size)
    flicker = np.zeros(frequencies.size)
    for role, device in devices.items():
        injected = np.zeros(matrix.shape[:2], dtype=complex)
        for net, sign in ((device.d, 1), (device.s, -1)):
            if net in index and net not in DRIVEN:
                injected[:, index[net]] = sign
        if not injected.any():
            continue
        transfer = np.abs(np.linalg.solve(matrix, injected[..., None])[..., 0][:, index["outp"]]) ** 2
        thermal += 2 * transfer * found[role].sid / gain
        flicker += 2 * transfer * found[role].sfl / frequencies / gain
    integral = lambda values: float(np.trapezoid(values, frequencies))  # noqa: E731
    return integral(thermal), integral(flicker)


def unity(frequencies, gain):
    """Unity-gain frequency and phase margin from a sampled response."""
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.flatnonzero(level < 0)
    if below.size == 0 or below[0] == 0:
        raise SizingError("the predicted response never crosses unity gain inside the sweep")
    index = below[0]
    fraction = level[index - 1] / (level[index - 1] - level[index])
    logs = np.log10(frequencies)
    crossing = 10 ** (logs[index - 1] + fraction * (logs[index] - logs[index - 1]))
    lag = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossing, 180 + lag


def gate_load(found, family):
    """Capacitance on a booster's output: the cascode gate and the booster's own output devices."""
    cascode = found["ncascode" if family == "nbooster" else "pcascode"]
    own = sum(found[f"{family}_{name}"].cdd + found[f"{family}_{name}"].cjd for name in ("pull", "push"))
    return cascode.cgg + own + GATE_WIRING


def booster_dynamics(design, found, family="nbooster"):
    """Unity-gain frequency, phase margin and lowest inner pole of one booster driving its cascode gate.

    The cascode follows its gate onto the fold node, so the booster's loop closes with a gain near one and its
    phase margin is the booster's own.
    """
    devices = {name: device for name, device in half_circuit(design).items() if name.startswith(family)}
    if not devices:
        return 0.0, 0.0, 0.0
    sense = devices[f"{family}_sense"]
    output = devices[f"{family}_pull"].d
    extra = gate_load(found, family) - sum(found[f"{family}_{name}"].cdd + found[f"{family}_{name}"].cjd
                                           for name in ("pull", "push"))
    prefix = "nboost_p" if family == "nbooster" else "pboost_p"
    inner = [(f"{prefix}_{net}", INNER_WIRING) for net in INNER_NETS]
    conductance, capacitance, index = stamp(devices, found, GROUND | {"vss"}, [(output, extra)] + inner)
    drive = index[sense.g]
    conductance[drive, :] = 0
    conductance[drive, drive] = 1
    capacitance[drive, :] = 0
    frequencies = np.logspace(5, 11, 601)
    s = 2j * np.pi * frequencies
    matrix = conductance[None] + s[:, None, None] * capacitance[None]
    source = np.zeros((frequencies.size, len(index)), dtype=complex)
    source[:, drive] = 1
    gain = np.linalg.solve(matrix, source[..., None])[..., 0][:, index[output]]
    crossing, margin = unity(frequencies, -gain)

    # poles: finite roots of det(G + sC); the smallest is the output's, the rest are inner
    roots = scipy.linalg.eigvals(-conductance, capacitance)
    roots = np.abs(roots[np.isfinite(roots)]) / (2 * np.pi)
    roots = np.sort(roots[roots > 0])
    inner = float(roots[1]) if roots.size > 1 else math.inf
    return crossing, margin, inner


def booster_loop(design, found):
    """Unity-gain frequency and phase margin of the NMOS cascode's booster loop, broken at the cascode gate.

    The loop runs through the booster, the cascode as a follower and the fold node with the whole half circuit
    in place; the booster's output devices drive a copy of the gate's load while the cascode gate is driven.
    """
    devices = dict(half_circuit(design))
    gate = devices["ncascode"].g
    for name in ("nbooster_pull", "nbooster_push"):
        devices[name] = dataclasses.replace(devices[name], d="loop_break")
    loads = [("outp", design.load), ("loop_break", found["ncascode"].cgg + GATE_WIRING), (gate, GATE_WIRING),
             ("mirror_p", design.targets.mirror_wiring_ff * 1e-15)]
    loads += [(f"nboost_p_{net}", INNER_WIRING) for net in INNER_NETS]
    conductance, capacitance, index = stamp(devices, found, GROUND | set(DRIVEN), loads)
    drive = index[gate]
    conductance[drive, :] = 0
    conductance[drive, drive] = 1
    capacitance[drive, :] = 0
    frequencies = np.logspace(5, 11, 601)
    matrix = conductance[None] + 2j * np.pi * frequencies[:, None, None] * capacitance[None]
    source = np.zeros((frequencies.size, len(index)), dtype=complex)
    source[:, drive] = 1
    returned = np.linalg.solve(matrix, source[..., None])[..., 0][:, index["loop_break"]]
    return unity(frequencies, -returned)


def mismatch_sigma(kind, value, part):
    """Relative sigma of one device's current under the kit's mismatch model."""
    threshold, mobility = kit.mismatch(kind)
    area = part.w * part.l
    return math.hypot(value.gm / value.current * threshold, mobility) / math.sqrt(area)


def steered(design, found):
    """The cascode current of the fully steered side at a DC point, and the slewing currents of both sides.

    In the recycling topology the steered side's mirror loses its diode current, so its cascode turns off by
    design. In the folded topology it keeps the sink less the whole tail, taken with the mirrors 3 sigma apart.
    """
    parts = design.parts
    tail, sink, branch = found["tail"].current, found["sink"].current, found["source"].current
    if design.recycling:
        rises = branch
        falls = 2 * sink - branch
        return 0.0, rises, falls
    spread = math.hypot(mismatch_sigma("nmos", found["sink"], parts["sink"]),
                        mismatch_sigma("nmos", found["sink"], parts["bias_n"]))
    tail_spread = math.hypot(mismatch_sigma("pmos", found["tail"], parts["tail"]),
                             mismatch_sigma("pmos", found["tail"], parts["bias_p"]))
    cascode = sink * (1 - MISMATCH_SIGMAS * spread) - tail * (1 + MISMATCH_SIGMAS * tail_spread)
    return max(cascode, 0.0), tail / 2, tail / 2


def input_capacitance(design, found):
    """Capacitance of one OTA input: in the recycling topology each input drives two input devices."""
    devices = 2 if design.recycling else 1
    return devices * found["input"].cgg


def recovery(design, found, nodes, corner):
    """The booster's gate excursion on the largest step and the time its output takes to come back, in V and s.

    A cut-off cascode lets its booster drive the gate to the rail; the booster's whole tail then pulls it back.
    """
    vdd = kit.corners()[corner].vdd
    booster = found["nbooster_tail"].current
    load = gate_load(found, "nbooster")
    if design.recycling:
        down = nodes["ngate"]
        up = vdd - found["nbooster_pull"].vdsat - nodes["ngate"]
        excursion = max(down, up)
    else:
        # a class-A cascode stays on, so its gate moves by the change of its overdrive alone
        cascode, _, _ = steered(design, found)
        share = math.sqrt(max(cascode, 0.0) / found["ncascode"].current)
        excursion = found["ncascode"].vdsat * (1 - share)
    return excursion, excursion * load / booster


@dataclasses.dataclass(frozen=True)
class Step:
    """The integration-phase circuit of one side, in F, and the largest differential step on Cs, in V."""
    step: float
    sampling: float
    integrating: float
    output: float
    input: float
    own: float

    @property
    def feedback(self):
        return self.integrating / (self.integrating + self.sampling + self.input)

    @property
    def load(self):
        total = self.integrating + self.sampling + self.input
        return self.output + self.own + self.integrating * (self.sampling + self.input) / total

    @property
    def final(self):
        return self.step * self.sampling / self.integrating

    @property
    def jump(self):
        """The wrong-way jump of the output through Ci as the virtual ground takes its share of the step."""
        total = self.integrating + self.sampling + self.input
        return self.step * self.sampling / total * self.integrating / (self.integrating + self.output + self.own)


def settle_time(circuit, gbw_hz, slewing_a, booster_hz=0.0, recovery_s=0.0, error=SETTLE_ERROR):
    """Time for the differential output to come within error of its final step, in s.

    The output starts the jump away from its final value, slews at the differential current over the load until
    the remaining error is what the linear loop can take, waits recovery_s for a booster whose cascode was cut
    off, and settles with the slower of the closed loop and the boosters' doublet.
    """
    tau = 1 / (2 * math.pi * circuit.feedback * gbw_hz)
    if booster_hz:
        tau = max(tau, 1 / (2 * math.pi * booster_hz))
    rate = slewing_a / circuit.load
    start = circuit.final + circuit.jump
    edge = rate * tau
    slewing = (start - edge) / rate + recovery_s if start > edge else 0.0
    linear = tau * math.log(max(min(start, edge) / (error * circuit.final), 1.0))
    return slewing + linear


def integration_circuit(design, found):
    target = design.targets
    return Step(step=target.step_v, sampling=target.sampling_pf * 1e-12, integrating=target.integrating_pf * 1e-12,
                output=target.output_pf * 1e-12, input=input_capacitance(design, found),
                own=output_capacitance(found))


def predict(design, corner, tables):
    """Gain, GBW, phase margin, output swing, noise, current and large-signal figures of the OTA at one corner."""
    found, nodes = operating_point(design, corner, tables)
    target = design.targets

    # booster gains
    boost_n, boost_p = booster_gain(found, "nbooster"), booster_gain(found, "pbooster")

    # gain, unity-gain frequency and phase margin from the small-signal model
    frequencies = np.logspace(0, 10, 801)
    gains = response(design, found, frequencies)
    crossing, margin = unity(frequencies, gains)

    # output swing per side about vcmo
    low = nodes["fold"] + found["ncascode"].vdsat
    high = nodes["top"] - found["pcascode"].vdsat
    swing = min(design.vcmo - low, high - design.vcmo)

    # input-referred noise in the band, both halves
    thermal, flicker = noise(design, found, target.band_hz)

    # supply current, bias diodes left to the bias network
    current = found["tail"].current + 2 * found["source"].current
    for family in ("nbooster", "pbooster") if design.choice.pmos_boost else ("nbooster",):
        current += 2 * sum(found[f"{family}_{name}"].current for name in ("tail", "turn", "pull"))

    # large signal: steered currents, the boosters and the settling of the largest step
    cascode, rises, falls = steered(design, found)
    booster_hz, _, inner_hz = booster_dynamics(design, found)
    _, booster_margin = booster_loop(design, found)
    fold_hz = (found["ncascode"].gm + found["ncascode"].gmb) / (2 * math.pi * (
        found["ncascode"].cgs + found["ncascode"].cjs + found["sink"].cdd + found["sink"].cjd
        + found["input"].cdd + found["input"].cjd + found["nbooster_sense"].cgg))
    excursion, recovered = recovery(design, found, nodes, corner)
    circuit = integration_circuit(design, found)
    settled = settle_time(circuit, crossing, rises + falls, booster_hz, recovered if design.recycling else 0.0)
    beta = circuit.feedback

    return {
        "gain_db": 20 * math.log10(abs(gains[0])),
        "gbw_mhz": crossing / 1e6,
        "pm_deg": margin,
        "swing_v": swing,
        "noise_uv": math.sqrt(thermal + flicker) * 1e6,
        "flicker_uv": math.sqrt(flicker) * 1e6,
        "current_ua": current * 1e6,
        "boost_n_db": 20 * math.log10(boost_n),
        "boost_p_db": 20 * math.log10(boost_p) if boost_p else 0.0,
        "tail_ua": found["tail"].current * 1e6,
        "source_margin_v": found["source"].vds - found["source"].vdsat,
        "input_pf": input_capacitance(design, found) * 1e12,
        "cmc_v": nodes["cmc"],
        "branch_ua": found["source"].current * 1e6,
        "steered_ua": cascode * 1e6,
        "slew_ua": (rises + falls) * 1e6,
        "closed_mhz": beta * crossing / 1e6,
        "booster_mhz": booster_hz / 1e6,
        "booster_pm_deg": booster_margin,
        "booster_pole_mhz": inner_hz / 1e6,
        "fold_pole_mhz": fold_hz / 1e6,
        "excursion_v": excursion,
        "recovery_ns": recovered * 1e9,
        "settle_ns": settled * 1e9,
    }


# sizing

def size_parts(target, choice, tables, tail_current, fold, headroom, vcmo, input_width):
    """Widths of every part at the design corner for one choice."""
    design_corner = target.design_corner
    nmos, pmos = tables.stack("nmos"), tables.stack("pmos")
    row = pmos.rows([design_corner])[0]
    vdd = kit.corners()[design_corner].vdd
    recycling = choice.topology == "recycling"
    quarter = tail_current / 4
    branch = (choice.ratio - 1) * quarter if recycling else tail_current * choice.branch_share
    sink_current = choice.ratio * quarter if recycling else tail_current / 2 + branch
    booster = choice.booster_ua * 1e-6

    # the widths that the tables ask for at every finger width that the part may be drawn in, at once
    def by_gm_id(stack, kind, current, gm_id, length, vds, vsb=0.0):
        fingers = drawable(length)
        widths = stack.size(current, gm_id, row, np.array(fingers), length, vds, vsb)[0] if fingers else []
        return fitted(kind, length, current, dict(zip(fingers, widths)).__getitem__)

    def mirrored(stack, reference, current, vds):
        # a mirror's member carries its current at the gate voltage of the family's reference
        vgs = stack.vgs(reference.current / reference.w, row, reference.finger, reference.l, vds, 0.0)
        fingers = drawable(reference.l)
        amps = stack.lookup("id_w", row, np.array(fingers), reference.l, vgs, vds, 0.0) if fingers else []
        return fitted(reference.kind, reference.l, current,
                      dict(zip(fingers, (current / value for value in amps))).__getitem__)

    parts = {}
    try:
        parts["tail"] = by_gm_id(pmos, "pmos", tail_current, choice.source_gm_id, choice.pmos_length, 0.3)
        parts["bias_p"] = mirrored(pmos, parts["tail"], target.bias_ua * 1e-6, 0.3)
        parts["nbooster_tail"] = mirrored(pmos, parts["tail"], booster, 0.3)
        parts["source"] = by_gm_id(pmos, "pmos", branch, choice.source_gm_id, choice.pmos_length, headroom)
        if recycling:
            parts["recycling"] = by_gm_id(nmos, "nmos", quarter, choice.sink_gm_id, choice.nmos_length, 0.3)
            parts["sink"] = scaled(parts["recycling"], int(choice.ratio), sink_current)
            family, family_vds = parts["recycling"], 0.3
        else:
            parts["sink"] = by_gm_id(nmos, "nmos", sink_current, choice.sink_gm_id, choice.nmos_length, fold)
            family, family_vds = parts["sink"], fold
        parts["bias_n"] = mirrored(nmos, family, target.bias_ua * 1e-6, family_vds)
        parts["pbooster_tail"] = mirrored(nmos, family, booster, family_vds)
        parts["input"] = part("pmos", input_width, choice.input_length, quarter if recycling else tail_current / 2)
        parts["ncascode"] = by_gm_id(nmos, "nmos", branch, choice.ncascode_gm_id, choice.ncascode_length,
                                     vcmo - fold, fold)
        parts["pcascode"] = by_gm_id(pmos, "pmos", branch, choice.pcascode_gm_id, choice.pcascode_length,
                                     vdd - headroom - vcmo, headroom)
        for family, own, other in (("nbooster", pmos, nmos), ("pbooster", nmos, pmos)):
            own_kind, other_kind = own.kind, other.kind
            parts[f"{family}_input"] = by_gm_id(own, own_kind, booster / 2, BOOSTER_INPUT_GM_ID[own_kind],
                                                choice.booster_length, 0.3, 0.3)
            parts[f"{family}_load"] = by_gm_id(other, other_kind, booster / 2, BOOSTER_LOAD_GM_ID[other_kind],
                                               choice.booster_length, 0.4)
            parts[f"{family}_mirror"] = by_gm_id(own, own_kind, booster / 2, BOOSTER_LOAD_GM_ID[own_kind],
                                                 choice.booster_length, 0.4)
    except gmid.GmidError as error:
        raise SizingError(f"{target.cell}: {error}") from None

    # the design file keeps the parts in this order
    order = ("tail", "bias_p", "nbooster_tail", "source", "recycling", "sink", "bias_n", "pbooster_tail", "input",
             "ncascode", "pcascode", "nbooster_input", "nbooster_load", "nbooster_mirror", "pbooster_input",
             "pbooster_load", "pbooster_mirror")
    parts = {role: parts[role] for role in order if role in parts}
    if not choice.pmos_boost:
        parts = {role: value for role, value in parts.items() if not role.startswith("pbooster")}
    return parts


def headrooms(target, choice, tables):
    """Fold node and top headroom that keep the sinks and sources saturated at every corner."""
    # the saturation voltages are taken before the parts are drawn, at the reference finger width
    finger = gmid.REFERENCE_FINGER
    fold = headroom = 0.0
    for corner in tables.corners:
        nmos, pmos = tables("nmos", corner), tables("pmos", corner)
        try:
            vgs = nmos.at_gm_id("vgs", choice.sink_gm_id, choice.nmos_length, 0.25, finger=finger)
            fold = max(fold, nmos.lookup("vdsat", choice.nmos_length, vgs, 0.25, 0.0, finger=finger))
            vsg = pmos.at_gm_id("vgs", choice.source_gm_id, choice.pmos_length, 0.25, finger=finger)
            headroom = max(headroom, pmos.lookup("vdsat", choice.pmos_length, vsg, 0.25, 0.0, finger=finger))
        except gmid.GmidError as error:
            raise SizingError(f"{target.cell}: {error}") from None
    return round(fold + SATURATION_MARGIN, 3), round(headroom + SATURATION_MARGIN, 3)


def centre(target, choice, tables, fold, headroom):
    """vcmo in the middle of the range that the cascodes leave at the swing corner."""
    corner = target.swing_corner
    finger = gmid.REFERENCE_FINGER
    vdd = kit.corners()[corner].vdd
    nmos, pmos = tables("nmos", corner), tables("pmos", corner)
    try:
        vgs = nmos.at_gm_id("vgs", choice.ncascode_gm_id, choice.ncascode_length, 0.3, fold, finger=finger)
        low = fold + nmos.lookup("vdsat", choice.ncascode_length, vgs, 0.3, fold, finger=finger)
        vsg = pmos.at_gm_id("vgs", choice.pcascode_gm_id, choice.pcascode_length, 0.3, headroom, finger=finger)
        high = vdd - headroom - pmos.lookup("vdsat", choice.pcascode_length, vsg, 0.3, headroom, finger=finger)
    except gmid.GmidError as error:
        raise SizingError(f"{target.cell}: {error}") from None
    return round((low + high) / 2, 3)


def output_capacitance(found):
    return sum(found[name].cdd + found[name].cjd + found[name].cgd for name in ("ncascode", "pcascode"))


def effective_load(target, input_f):
    """The integration phase's load on each output: the next stage and Ci in series with Cs and the input."""
    cs, ci = target.sampling_pf * 1e-12, target.integrating_pf * 1e-12
    return target.output_pf * 1e-12 + ci * (cs + input_f) / (ci + cs + input_f)


def input_width(design, tables, factor=1.0):
    """The narrowest input device whose transconductance meets the GBW estimate gm / 2 pi C at every corner.

    In the recycling topology each of the four input devices carries a quarter of the tail, and the mirror
    adds ratio times the cross device's gm to the fold node. None where no width up to MAX_INPUT_WIDTH does.
    """
    target = design.targets
    shares = 4 if design.recycling else 2
    gain = 1 + design.choice.ratio if design.recycling else 1
    corners = tuple(tables.corners)
    solved = operating_points(design, corners, tables)
    currents = np.array([solved[corner][0]["tail"].current / shares for corner in corners])
    needs = np.array([2 * math.pi * target.gbw_mhz * 1e6 * factor * (design.load + output_capacitance(found))
                      for found, _ in solved.values()])
    vdd = np.array([nodes["vdd"] for _, nodes in solved.values()])
    pmos = tables.stack("pmos")
    rows = pmos.rows(corners)

    def enough(width):
        device = part("pmos", width, design.choice.input_length, 0)
        try:
            vsg = input_vgs(pmos, rows, device, currents, target.vcmi, np.full(len(rows), design.fold), vdd)
            tail = target.vcmi + vsg
            reached = gain * points(pmos, rows, device, vsg, tail - design.fold, vdd - tail)["gm"]
        except gmid.GmidError:
            return False
        return not np.any(reached < needs)

    low, high = 1.0, MAX_INPUT_WIDTH
    if not enough(high):
        return None
    while high / low > 1.01:
        middle = math.sqrt(low * high)
        if enough(middle):
            high = middle
        else:
            low = middle
    return high


def design_for(target, choice, tables, bias=None):
    """The design of one choice, with the input devices input_scale times as wide as the GBW needs.

    The GBW sets the narrowest input devices; the flicker noise may need more gate area. bias is the first OTA's
    design when this one shares its bias voltages. SizingError where no width serves.
    """
    tail_current = choice.tail_ua * 1e-6
    if bias is None:
        fold, headroom = headrooms(target, choice, tables)
        vcmo = centre(target, choice, tables, fold, headroom)
    else:
        fold, headroom, vcmo = bias.fold, bias.headroom, bias.vcmo
    quarter = tail_current / 4
    branch = (choice.ratio - 1) * quarter if choice.topology == "recycling" else tail_current * choice.branch_share

    def build(width):
        parts = size_parts(target, choice, tables, tail_current, fold, headroom, vcmo, width)
        design = Design(target, choice, parts, tail_current, branch, choice.booster_ua * 1e-6, fold, headroom, vcmo)
        design.load = effective_load(target, 0.0)
        if not choice.pmos_boost and bias is not None:
            design.cascode_gate_drop = bias.cascode_gate_drop

        # the search goes on to every corner of the built design, so they are all solved at once
        every = tuple(tables.corners)
        dropped = not choice.pmos_boost and bias is None
        found, _ = operating_points(design, (target.design_corner,) if dropped else every, tables)[target.design_corner]
        if dropped:
            # the gate drop that puts the top node at its headroom at the design corner
            design.cascode_gate_drop = round(headroom + found["pcascode"].vgs, 3)
            found, _ = operating_points(design, every, tables)[target.design_corner]
        design.load = effective_load(target, input_capacitance(design, found))
        return design

    # the gm / 2 pi C estimate ignores the poles, so it is raised until the full response meets the target
    factor = 1.02
    design = build(20.0)
    for _ in range(4):
        width = input_width(design, tables, factor)
        if width is None:
            break
        design = build(width)
        slowest = slowest_gbw(design, tables)
        if slowest >= target.gbw_mhz:
            return build(width * choice.input_scale) if choice.input_scale != 1 else design
        factor *= target.gbw_mhz / slowest * 1.01
    raise SizingError(f"GBW {target.gbw_mhz:g} MHz is out of reach of input devices of l={choice.input_length} um "
                      f"up to {MAX_INPUT_WIDTH:g} um wide at every corner")


def gbw(design, corner, tables):
    found, _ = operating_point(design, corner, tables)
    frequencies = np.logspace(6, 10, 201)
    return unity(frequencies, response(design, found, frequencies))[0] / 1e6


def slowest_gbw(design, tables):
    """The least GBW over the corners, in MHz."""
    operating_points(design, tuple(tables.corners), tables)
    return min(gbw(design, corner, tables) for corner in tables.corners)


def area(design):
    return sum(part.w * part.l for part in design.parts.values())


def candidate(target, choice, bias=None, folder=gmid.FOLDER):
    """One point of the search: its design, predictions and shortfalls, or None where it can't be sized."""
    tables = worker_tables(folder)
    try:
        design = design_for(target, choice, tables, bias)
        operating_points(design, tuple(tables.corners), tables)
        figures = {corner: predict(design, corner, tables) for corner in tables.corners}
    except (SizingError, gmid.GmidError) as error:
        return None, None, [str(error)]
    return design, figures, misses(target, figures, choice.topology)


WORKER_TABLES = {}


def worker_tables(folder):
    if folder not in WORKER_TABLES:
        WORKER_TABLES[folder] = Tables(folder)
    return WORKER_TABLES[folder]


def cost(target, result):
    """Rank of a candidate: unmet hard targets first by how far they miss, then soft ones, then the least gate area."""
    design, figures, _ = result
    if design is None:
        return (2, math.inf, math.inf, math.inf)
    found = shortfalls(target, figures, design.choice.topology)
    soft = sum(deficit for text, deficit in found if text.startswith(SOFT))
    strict = sum(deficit for text, deficit in found if not text.startswith(SOFT))
    return (int(strict > 0), strict, soft, area(design))


def search_space(target, topology):
    """The options of each field, the cell's own starting point first where its targets give one."""
    options = {"tail_ua": tuple(round(target.tail_ua * factor, 1) for factor in TAIL_FACTORS), **OPTIONS}
    for name, value in target.start:
        options[name] = (value, *(option for option in options[name] if option != value))
    for name in UNUSED[topology]:
        options[name] = options[name][:1]
    return options


def size(target, tables, bias=None, workers=None, space=None):
    """The design that meets every target at every corner with the least gate area, found by a coordinate search.

    Each pass tries every option of one parameter at a time, keeping the others, and keeps the best. The recycling
    topology is searched first; the PMOS cascodes are boosted, and then the class-A folded topology tried, only
    when a search ends with a target unmet. space replaces the search space, a list of options for each field of
    Choice but pmos_boost and topology.
    """
    # a missing or unreadable table stops the search here, before the workers start
    tables.prepare()

    # the forked workers share the tables loaded here rather than each loading its own
    WORKER_TABLES[tables.folder] = tables
    workers = workers or spice.cores()
    overall = None
    tried = {}
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=workers)
    try:
        for topology in cells.TOPOLOGIES:
            for pmos_boost in (False, True):
                options = dict(space or search_space(target, topology))
                if bias is not None:
                    # a second OTA on the same bias voltages keeps the first one's cascode gate drop
                    if pmos_boost != bias.choice.pmos_boost:
                        continue
                    options["pcascode_length"] = (bias.choice.pcascode_length,)
                    options["pcascode_gm_id"] = (bias.choice.pcascode_gm_id,)
                current = Choice(**{name: values[0] for name, values in options.items()}, pmos_boost=pmos_boost,
                                 topology=topology)
                candidates = Candidates(pool, workers, target, bias, tables.folder)
                best, = candidates.results([current], upcoming(current, options, -1))
                seen = {current: best}
                for _ in range(PASSES):
                    moved = False
                    for index, (name, values) in enumerate(options.items()):
                        trials = [dataclasses.replace(current, **{name: value}) for value in values]
                        fresh = [trial for trial in trials if trial not in seen]
                        for trial, result in zip(fresh, candidates.results(fresh, upcoming(current, options, index))):
                            seen[trial] = result
                        for option in trials:
                            result = seen[option]
                            if cost(target, result) < cost(target, best):
                                current, best, moved = option, result, True
                    if not moved:
                        break
                if best[0] is not None and not hard(best[2]):
                    return best[0], best[1]
                if overall is None or cost(target, best) < cost(target, overall):
                    overall = best
                tried.update(seen)
    finally:
        # the candidates made ahead that the search no longer needs are dropped
        pool.shutdown(cancel_futures=True)
    design, figures, _ = overall
    if design is None:
        reasons = collections.Counter(result[2][0] for result in tried.values())
        reason, count = reasons.most_common(1)[0]
        raise SizingError(f"{target.cell}: no size meets the targets (none of the {len(tried)} candidates tried "
                          f"could be designed, and {count} of them stopped at: {reason})")
    found = [text for text, _ in shortfalls(target, figures, design.choice.topology) if not text.startswith(SOFT)]
    more = f"; and {len(found) - 6} more" if len(found) > 6 else ""
    raise SizingError(f"{target.cell}: no size meets the targets ({'; '.join(found[:6])}{more}) in the best of the "
                      f"{len(tried)} candidates tried")


class Candidates:
    """The candidates of one OTA's search, made by a pool of workers and kept by choice.

    Each field's options depend on the choice that the field before left, so the search asks for a few candidates
    at a time. While it waits, the idle workers make those that it will ask for next if its current choice holds.
    The search's path depends on the results alone, so it is the same with any number of workers.
    """

    def __init__(self, pool, workers, target, bias, folder):
        self.pool, self.workers = pool, workers
        self.target, self.bias, self.folder = target, bias, folder
        self.futures = {}

    def submit(self, choice):
        if choice not in self.futures:
            self.futures[choice] = self.pool.submit(candidate, self.target, choice, self.bias, self.folder)

    def results(self, choices, ahead=()):
        """The result of each choice; ahead lists choices to start on workers that would otherwise wait."""
        for choice in choices:
            self.submit(choice)
        busy = sum(not future.done() for future in self.futures.values())
        for choice in ahead:
            if busy >= self.workers:
                break
            if choice not in self.futures:
                self.submit(choice)
                busy += 1
        return [self.futures[choice].result() for choice in choices]


def upcoming(current, options, field):
    """The trials of the fields after the given one and of the next pass, if the current choice holds."""
    names = list(options)
    for name in names[field + 1:] + names[:field + 1]:
        for value in options[name]:
            yield dataclasses.replace(current, **{name: value})


def shortfalls(target, figures, topology="recycling"):
    """Each unmet target with the limit that it was held to, and its relative shortfall."""
    return [(f"{text} {rule}".rstrip(), deficit) for text, rule, deficit in unmet(target, figures, topology)]


def unmet(target, figures, topology="recycling"):
    """Each unmet target as its figure, the limit applied and its relative shortfall."""
    found = []

    def below(value, limit, text, rule=""):
        if value < limit:
            found.append((text, rule, (limit - value) / (abs(limit) or 1.0)))

    def above(value, limit, text, rule=""):
        if value > limit:
            found.append((text, rule, (value - limit) / abs(limit)))

    budget = target.current_ua * CURRENT_SHARE
    for corner, values in figures.items():
        below(values["gain_db"], target.gain_db, f"gain {values['gain_db']:.1f} dB at {corner}",
              f"below {target.gain_db:g} dB")
        below(values["gbw_mhz"], target.gbw_mhz, f"GBW {values['gbw_mhz']:.1f} MHz at {corner}",
              f"below {target.gbw_mhz:g} MHz")
        below(values["pm_deg"], PHASE_MARGIN, f"phase margin {values['pm_deg']:.1f} deg at {corner}",
              f"below {PHASE_MARGIN:g} deg")
        above(values["current_ua"], budget, f"current {values['current_ua']:.1f} uA at {corner}",
              f"above {budget:.4g} uA ({CURRENT_SHARE * 100:g} % of the {target.current_ua:g} uA target)")
        above(values["flicker_uv"], target.flicker_uv, f"flicker noise {values['flicker_uv']:.1f} uV at {corner}",
              f"above {target.flicker_uv:g} uV")
        below(values["tail_ua"], target.tail_ua, f"tail {values['tail_ua']:.1f} uA at {corner}",
              f"below the {target.tail_ua:g} uA minimum")
        below(values["source_margin_v"], 0.0, f"pmos source {-values['source_margin_v']:.3f} V into triode at {corner}")
        above(values["settle_ns"], target.settle_ns, f"settling {values['settle_ns']:.1f} ns at {corner}",
              f"above {target.settle_ns:g} ns")
        below(values["booster_mhz"], values["closed_mhz"],
              f"booster {values['booster_mhz']:.0f} MHz below the closed loop's {values['closed_mhz']:.0f} MHz at {corner}")
        above(values["booster_mhz"], values["fold_pole_mhz"],
              f"booster {values['booster_mhz']:.0f} MHz above the fold pole's {values['fold_pole_mhz']:.0f} MHz at {corner}")
        below(values["booster_pm_deg"], BOOSTER_PHASE_MARGIN,
              f"booster phase margin {values['booster_pm_deg']:.1f} deg at {corner}",
              f"below {BOOSTER_PHASE_MARGIN:g} deg")
        below(values["booster_pole_mhz"], BOOSTER_POLE_RATIO * values["booster_mhz"],
              f"booster inner pole {values['booster_pole_mhz']:.0f} MHz under twice its "
              f"{values['booster_mhz']:.0f} MHz at {corner}")
        if topology == "recycling":
            above(values["recovery_ns"], RECOVERY_NS, f"booster recovery {values['recovery_ns']:.1f} ns at {corner}",
                  f"above {RECOVERY_NS:g} ns")
        else:
            below(values["steered_ua"], STEERED_SHARE * values["branch_ua"],
                  f"steered cascode {values['steered_ua']:.1f} uA under a quarter of {values['branch_ua']:.1f} uA "
                  f"at {corner}")
    swing = figures[target.swing_corner]["swing_v"]
    below(swing, target.swing_v, f"swing {swing:.3f} V at {target.swing_corner}", f"below {target.swing_v:g} V")
    return found


def hard(found):
    return [text for text in found if not text.startswith(SOFT)]


def misses(target, figures, topology="recycling"):
    """The figure of each unmet target, as the sizing file lists it."""
    return [text for text, _, _ in unmet(target, figures, topology)]


# files

def number(value, digits=4):
    """A fixed, short form of a float, so that a rebuilt file equals the committed one."""
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


PREDICTED = ("gain_db", "gbw_mhz", "pm_deg", "swing_v", "noise_uv", "flicker_uv", "current_ua", "tail_ua",
             "boost_n_db", "boost_p_db", "source_margin_v", "input_pf", "cmc_v", "branch_ua", "steered_ua", "slew_ua", "closed_mhz",
             "booster_mhz", "booster_pm_deg", "booster_pole_mhz", "fold_pole_mhz", "excursion_v", "recovery_ns", "settle_ns")


def vrp_drop(design):
    """vdd less vrp: the booster reference's headroom, or the unboosted cascode gate's drop."""
    return design.headroom if design.choice.pmos_boost else design.cascode_gate_drop


def design_toml(designs, predictions, first_line):
    """The sizing of every OTA cell and its predictions at every corner, as TOML."""
    lines = [f"# {first_line}", ""]
    for design in designs:
        cell = design.cell
        lines += [f"[{cell}]",
                  f'topology = "{design.choice.topology}"',
                  f"pmos_boost = {str(design.choice.pmos_boost).lower()}",
                  f"tail_ua = {number(design.tail_current * 1e6)}",
                  f"branch_ua = {number(design.cascode_current * 1e6)}",
                  f"booster_tail_ua = {number(design.booster_current * 1e6)}",
                  f"bias_ua = {number(design.targets.bias_ua)}",
                  f"vcmi = {number(design.targets.vcmi)}",
                  f"vcmo = {number(design.vcmo)}",
                  f"vrn = {number(design.fold)}",
                  f"vrp_drop = {number(vrp_drop(design))}",
                  f"load_pf = {number(design.load * 1e12)}",
                  "unmet = [" + ", ".join(f'"{text}"' for text in misses(design.targets, predictions[cell],
                                                                        design.choice.topology)) + "]",
                  "", f"[{cell}.choice]"]
        lines += [f"{field.name} = {number(getattr(design.choice, field.name))}"
                  for field in dataclasses.fields(Choice) if field.name not in ("pmos_boost", "topology")]
        lines.append("")
        for role in ROLES:
            if role not in design.parts:
                continue
            part = design.parts[role]
            lines += [f"[{cell}.parts.{role}]", f'kind = "{part.kind}"', f"w = {number(part.w, 2)}",
                      f"l = {number(part.l, 2)}", f"ng = {part.ng}", f"instances = {part.instances}",
                      f"current_ua = {number(part.current * 1e6, 3)}", ""]
        for corner, figures in predictions[cell].items():
            lines.append(f"[{cell}.predicted.{corner}]")
            lines += [f"{name} = {number(figures[name], 3)}" for name in PREDICTED]
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def bias_spice(designs, first_line):
    """The bench parameters that follow the sizing, one set per OTA cell."""
    lines = [f"* {first_line}"]
    for design in designs:
        target = design.targets
        lines.append(bias_line(design.cell, {"bias_ua": target.bias_ua, "vcmi": target.vcmi, "vcmo": design.vcmo,
                                             "vrn": design.fold, "vrp_drop": vrp_drop(design),
                                             "load_pf": design.load * 1e12}))
    return "\n".join(lines) + "\n"


def bias_line(cell, values):
    """One cell's bench parameters from the fields that the sizing file writes under the same names."""
    found = {"bias": f"{number(float(values['bias_ua']))}u", "vcmi": number(float(values["vcmi"])),
             "vcmo": number(float(values["vcmo"])), "vrn": number(float(values["vrn"])),
             "vrp_drop": number(float(values["vrp_drop"])), "load": f"{number(float(values['load_pf']))}p"}
    return ".param " + " ".join(f"{cell}_{name}={value}" for name, value in found.items())


@dataclasses.dataclass
class Sized:
    """A cell as read back from the sizing file."""
    cell: str
    parts: dict
    pmos_boost: bool
    values: dict
    predicted: dict
    topology: str = "recycling"


def read_design(path):
    """Every OTA cell of a sizing file, checked for the fields the views need."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing at {path}; `sail-sizer size` writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    found = {}
    for cell, entry in data.items():
        try:
            parts = {role: Part(kind=item["kind"], w=float(item["w"]), l=float(item["l"]), ng=int(item["ng"]),
                                current=float(item["current_ua"]) * 1e-6, instances=int(item["instances"]))
                     for role, item in entry["parts"].items()}
            found[cell] = Sized(cell, parts, bool(entry["pmos_boost"]),
                                {key: value for key, value in entry.items() if not isinstance(value, dict)},
                                entry.get("predicted", {}), entry["topology"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SizingError(f"{path} [{cell}]: missing or bad field {error}") from None
        if found[cell].topology not in cells.TOPOLOGIES:
            raise SizingError(f"{path} [{cell}]: unknown topology {found[cell].topology!r}")
        unknown = sorted(set(parts) - set(ROLES))
        if unknown:
            raise SizingError(f"{path} [{cell}]: unknown parts {', '.join(unknown)}")
    if not found:
        raise SizingError(f"{path} holds no OTA cell")
    return found


def size_all(targets_path=TARGETS, folder=gmid.FOLDER, workers=None):
    """Every OTA of the targets file; the cells after the first share its bias voltages."""
    every = targets(targets_path)
    tables = Tables(folder)
    designs, predictions = [], {}
    first = None
    for cell, target in every.items():
        design, figures = size(target, tables, first, workers)
        first = first or design
        designs.append(design)
        predictions[cell] = figures
    return designs, predictions
