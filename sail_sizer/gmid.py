import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import time
import zipfile
import zlib
from pathlib import Path

import numpy as np

from . import interpolate, kit, spice

FOLDER = "build/gmid"
LAYOUT = 3

# each swept device is drawn in this many fingers; its finger width is one of the grid's
FINGERS = 2
# the finger width that sizing steps assume before a part is drawn, in um
REFERENCE_FINGER = 2.0

# table name, device vector, divided by the width
STORED = (
    ("id_w", "ids", True),
    ("gm_w", "gm", True),
    ("gds_w", "gds", True),
    ("gmb_w", "gmb", True),
    ("cgg_w", "cgg", True),
    ("cgs_w", "cgs", True),
    ("cgd_w", "cgd", True),
    ("cgsol_w", "cgsol", True),
    ("cgdol_w", "cgdol", True),
    ("cdd_w", "cdd", True),
    ("cdg_w", "cdg", True),
    ("cds_w", "cds", True),
    ("csd_w", "csd", True),
    ("csg_w", "csg", True),
    ("css_w", "css", True),
    ("cjd_w", "cjd", True),
    ("cjs_w", "cjs", True),
    ("vth", "vth", False),
    ("vdsat", "vdss", False),
    ("sid_w", "sid", True),
    ("sfl_w", "sfl", True),
)
DERIVED = ("gm_id", "gm_gds", "ft", "gmb_gm")
QUANTITIES = tuple(name for name, _, _ in STORED) + DERIVED

# these span decades in weak inversion, so they are interpolated in log wherever the neighbours are positive
LOGARITHMIC = ("id_w", "gm_w", "gds_w", "gmb_w", "sid_w", "sfl_w", "gm_gds", "ft")
POSITIVE = ("id_w", "sid_w", "sfl_w")

CORNERS = np.array(list(itertools.product((0, 1), repeat=4)))

# the searches along VGS hold (points, corners, vgs) arrays, so long requests go in pieces
PIECE = 4096

AXES = ("lengths", "vgs", "vds", "vsb")
ARGUMENTS = {"lengths": ("l", "um"), "vgs": ("vgs", "V"), "vds": ("vds", "V"), "vsb": ("vsb", "V")}
TEXT = ("kind", "model", "corner", "process", "res", "cap", "ngspice")
NUMBERS = ("layout", "vdd", "temp", "fingers")


class GmidError(Exception):
    pass


def steps(first, last, step):
    count = round((last - first) / step) + 1
    return tuple(round(first + index * step, 6) for index in range(count))


def spacing(axis):
    gaps = np.diff(axis)
    if np.allclose(gaps, gaps[0], rtol=0, atol=1e-9):
        return float(gaps[0])
    return None


@dataclasses.dataclass(frozen=True)
class Grid:
    """Sweep axes. Lengths and finger widths in um, voltages in V as magnitudes for both kinds."""
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    fingers: tuple = (0.5, 1.0, 2.0, 4.0)

    def __post_init__(self):
        for name in AXES:
            axis = np.asarray(getattr(self, name), dtype=float)
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise GmidError(f"grid axis {name} needs two or more increasing values, got {getattr(self, name)}")
            if name in ("vgs", "vds") and spacing(axis) is None:
                raise GmidError(f"grid axis {name} must be evenly spaced for the dc sweep")
        widths = np.asarray(self.fingers, dtype=float)
        if widths.ndim != 1 or widths.size < 1 or not np.all(np.diff(widths) > 0):
            raise GmidError(f"grid finger widths need one or more increasing values, got {self.fingers}")
        if self.lengths[0] < 0.13:
            raise GmidError(f"grid length {self.lengths[0]} um is below the kit's 0.13 um")
        if self.fingers[0] < 0.15:
            raise GmidError(f"grid finger width {self.fingers[0]} um is below the kit's 0.15 um")
        if self.vds[0] <= 0 or self.vgs[0] < 0 or self.vsb[0] < 0:
            raise GmidError("grid voltages are magnitudes: vgs and vsb start at 0 or above, vds above 0")


GRID = Grid(
    lengths=(0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0, 8.0),
    vgs=steps(0.0, 1.35, 0.025),
    vds=steps(0.025, 1.35, 0.025),
    vsb=steps(0.0, 0.8, 0.1),
)
FINGER_WIDTHS = GRID.fingers


def table_path(kind, corner_name, folder=FOLDER):
    if kind not in kit.DEVICES:
        raise GmidError(f"unknown device kind {kind!r}; the tables hold {', '.join(kit.DEVICES)}")
    return Path(folder) / f"{kit.DEVICES[kind]}_{corner_name}.npz"


# sweep decks

def deck(kind, corner, grid, vsb, finger):
    """One dc sweep of VDS inside VGS for every length at one body bias and finger width."""
    # the pmos is swept with its source at ground, so its gate and drain go negative
    sign = 1 if kind == "nmos" else -1
    model = kit.DEVICES[kind]
    vgs_step = spacing(np.asarray(grid.vgs))
    vds_step = spacing(np.asarray(grid.vds))
    lines = [f"* gm/ID sweep {model} {corner.name} vsb={vsb} finger={finger}", *corner.lib_lines(),
             f".temp {corner.temp}",
             "vg g 0 0", f"vd d 0 {sign * grid.vds[0]:.9g}", f"vb b 0 {-sign * vsb:.9g}"]
    for index, length in enumerate(grid.lengths):
        lines.append(f"x{index} d g 0 b {model} w={FINGERS * finger:.6g}u l={length}u ng={FINGERS}")

    lines += [".control", "save v(g) v(d)"]
    for index in range(len(grid.lengths)):
        lines.append("save " + " ".join(kit.op_param(f"x{index}", kind, vector) for _, vector, _ in STORED))
    lines += [
        f"dc vd {sign * grid.vds[0]:.9g} {sign * grid.vds[-1]:.9g} {sign * vds_step:.9g} "
        f"vg {sign * grid.vgs[0]:.9g} {sign * grid.vgs[-1]:.9g} {sign * vgs_step:.9g}",
        "set filetype=binary",
        "write gmid.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vectors(raw):
    """Raw vectors by plain name, without the v() or i() that ngspice wraps around some."""
    found = {}
    for name, values in raw.items():
        match = re.fullmatch(r"[vi]\((@.*)\)", name)
        found[match.group(1) if match else name] = values
    return found


def ngspice_version(log, folder):
    match = re.search(r"\bngspice-([\w.+]+)", log)
    if not match:
        raise GmidError(f"{folder}: the ngspice log does not name its version")
    return match.group(1)


def collect(kind, grid, folder, finger):
    """Per-um arrays of one run, shaped (length, vgs, vds)."""
    path = Path(folder) / "gmid.raw"
    found = vectors(spice.read_raw(path))
    sign = 1 if kind == "nmos" else -1
    shape = (len(grid.vgs), len(grid.vds))
    points = shape[0] * shape[1]

    # the dc loops must land on the grid
    for node, axis, column in (("v(g)", grid.vgs, 0), ("v(d)", grid.vds, 1)):
        if node not in found or found[node].size != points:
            raise GmidError(f"{path}: {node} has {found.get(node, np.empty(0)).size} points, the grid {points}")
        swept = sign * found[node].real.reshape(shape)
        expected = np.asarray(axis)[:, None] if column == 0 else np.asarray(axis)[None, :]
        if np.max(np.abs(swept - expected)) > 1e-6:
            raise GmidError(f"{path}: {node} does not follow the grid")

    data = {}
    for name, vector, per_width in STORED:
        stack = []
        for index in range(len(grid.lengths)):
            key = kit.op_param(f"x{index}", kind, vector)
            if key not in found:
                raise GmidError(f"{path}: no vector {key}")
            values = found[key].real.reshape(shape)
            stack.append(values / (FINGERS * finger) if per_width else values)
        data[name] = np.stack(stack)
    return data


def check(data, where):
    for name in data:
        if not np.all(np.isfinite(data[name])):
            raise GmidError(f"{where}: {name} has values that are not finite")
    for name in POSITIVE:
        if not np.all(data[name] > 0):
            raise GmidError(f"{where}: {name} is not positive everywhere")
    # vgs() inverts the current density along VGS
    if not np.all(np.diff(data["id_w"], axis=2) > 0):
        raise GmidError(f"{where}: id_w does not rise with vgs everywhere")


def write(path, kind, corner, grid, data, version):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {name: np.asarray(data[name], dtype=np.float32) for name, _, _ in STORED}
    check(arrays, path)
    meta = {
        "layout": LAYOUT, "kind": kind, "model": kit.DEVICES[kind], "corner": corner.name,
        "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "res": corner.res, "cap": corner.cap,
        "fingers": FINGERS, "ngspice": version,
    }
    axes = {name: np.asarray(getattr(grid, name), dtype=float) for name in AXES}
    axes["finger_widths"] = np.asarray(grid.fingers, dtype=float)

    # write beside the table and rename, so a stopped sweep leaves no half file
    partial = path.with_suffix(".partial")
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, **axes, **arrays, **{key: np.asarray(value) for key, value in meta.items()})
    os.replace(partial, path)
    return path


def sweep(corners=None, folder=FOLDER, workers=None, grid=GRID, kinds=("nmos", "pmos")):
    """Sweeps every kind at every corner and writes one table per kind and corner. Returns the table paths."""
    if corners is None:
        corners = list(kit.corners().values())
    corners = [kit.corner(item) if isinstance(item, str) else item for item in corners]
    if not corners:
        raise GmidError("no corner to sweep")
    for kind in kinds:
        if kind not in kit.DEVICES:
            raise GmidError(f"unknown device kind {kind!r}; the tables hold {', '.join(kit.DEVICES)}")
    workers = workers or spice.cores()
    folder = Path(folder)
    written = []

    for corner in corners:
        start = time.perf_counter()
        jobs = []
        for kind in kinds:
            for step, finger in enumerate(grid.fingers):
                for index, vsb in enumerate(grid.vsb):
                    run = folder / "runs" / f"{kit.DEVICES[kind]}_{corner.name}_finger{step}_vsb{index}"
                    jobs.append((kind, finger, vsb, run))
        logs = spice.run_many([(deck(kind, corner, grid, vsb, finger), run) for kind, finger, vsb, run in jobs],
                              workers)

        for kind in kinds:
            parts = {finger: [] for finger in grid.fingers}
            for (job_kind, finger, _, run), log in zip(jobs, logs):
                if job_kind != kind:
                    continue
                version = ngspice_version(log, run)
                parts[finger].append(collect(kind, grid, run, finger))
                # the raw files are large and the table holds all they had
                (run / "gmid.raw").unlink()
            data = {name: np.stack([np.stack([part[name] for part in parts[finger]], axis=-1)
                                    for finger in grid.fingers])
                    for name, _, _ in STORED}
            written.append(write(table_path(kind, corner.name, folder), kind, corner, grid, data, version))
        print(f"gmid {corner.name}: {time.perf_counter() - start:.1f} s, {len(jobs)} runs on {workers} workers",
              flush=True)
    return written


# look-up

def locate(axis, values):
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, axis.size - 2)
    fraction = (values - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def blend(picked, weights, logarithmic):
    """Weighted sum of grid values along axis 1, in log where they are all positive."""
    linear = np.sum(weights * picked, axis=1)
    if not logarithmic:
        return linear
    positive = picked > 0
    logs = np.exp(np.sum(weights * np.log(np.where(positive, picked, 1.0)), axis=1))
    return np.where(np.all(positive, axis=1), logs, linear)


def gm_id_crossing(curve, gm_id, grid, describe):
    """VGS on the strong-inversion side of the peak of each row of gm/ID curves on the VGS grid.

    describe(row) gives the table and the bias (l, vds, vsb) of a row for an error.
    """
    rows = np.arange(curve.shape[0])
    peak_index = np.argmax(curve, axis=1)
    peak = curve[rows, peak_index]
    low = curve[:, -1]
    bad = ~(gm_id <= peak)
    if np.any(bad):
        first = np.flatnonzero(bad)[0]
        table, *bias = describe(first)
        raise GmidError(f"gm_id={gm_id[first]:g} 1/V is above the peak gm/ID of the {table.model} "
                        f"{table.corner.name} table, {peak[first]:g} 1/V at {table.bias(*bias)}")
    bad = gm_id < low
    if np.any(bad):
        first = np.flatnonzero(bad)[0]
        table, *bias = describe(first)
        raise GmidError(f"gm_id={gm_id[first]:g} 1/V is below the {low[first]:g} 1/V that the {table.model} "
                        f"{table.corner.name} table reaches at vgs={grid[-1]:g} V, {table.bias(*bias)}")

    # first grid point past the peak at or below the target
    columns = np.arange(grid.size)
    crossed = (columns[None, :] > peak_index[:, None]) & (curve <= gm_id[:, None])
    after = np.where(gm_id >= peak, peak_index, np.argmax(crossed, axis=1))
    before = np.maximum(after - 1, 0)
    upper = curve[rows, before]
    span = upper - curve[rows, after]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(span > 0, (upper - gm_id) / span, 0.0)
    return np.where(gm_id >= peak, grid[peak_index], grid[before] + fraction * (grid[after] - grid[before]))


def current_crossing(curve, id_w, grid, describe):
    """VGS at which each row of log(id_w) curves on the VGS grid reaches its current density."""
    target = np.log(id_w)
    for bad, edge, word in ((target < curve[:, 0], 0, "below"), (target > curve[:, -1], -1, "above")):
        if np.any(bad):
            first = np.flatnonzero(bad)[0]
            table, *bias = describe(first)
            raise GmidError(f"id_w={id_w[first]:g} A/um is {word} the {math.exp(curve[first, edge]):g} A/um "
                            f"that the {table.model} {table.corner.name} table gives at vgs={grid[edge]:g} V, "
                            f"{table.bias(*bias)}")

    # id_w rises with VGS in every table, so the last point at or below the target opens the cell
    before = np.clip(np.sum(curve <= target[:, None], axis=1) - 1, 0, grid.size - 2)
    rows = np.arange(curve.shape[0])
    lower = curve[rows, before]
    fraction = np.clip((target - lower) / (curve[rows, before + 1] - lower), 0.0, 1.0)
    return grid[before] + fraction * (grid[before + 1] - grid[before])


class Table:
    """One kind at one corner: per-um quantities over the finger width and (L, VGS, VDS, VSB).

    Look-ups are made at one swept finger width, never between two, because the current per um of the kit's
    devices shifts with the finger width by up to a fifth between 0.5 and 4 um.
    """

    def __init__(self, path, axes, data, meta):
        self.path = Path(path)
        self.finger_widths = axes["finger_widths"]
        self.lengths = axes["lengths"]
        self.vgs_axis = axes["vgs"]
        self.vds_axis = axes["vds"]
        self.vsb_axis = axes["vsb"]
        self.kind = meta["kind"]
        self.model = meta["model"]
        self.corner = kit.Corner(meta["corner"], meta["process"], meta["vdd"], meta["temp"], meta["res"], meta["cap"])
        self.fingers = int(meta["fingers"])
        self.ngspice = meta["ngspice"]
        self.stored = data
        self.derived = {}
        self.finger_index = {}

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"no gm/ID table at {path}; sail_sizer.gmid.sweep() writes the tables")
        names = list(AXES) + ["finger_widths"] + [name for name, _, _ in STORED] + list(TEXT) + list(NUMBERS)
        try:
            with np.load(path, allow_pickle=False) as archive:
                missing = [name for name in names if name not in archive.files]
                if missing:
                    raise GmidError(f"{path} is not a gm/ID table: it lacks {', '.join(missing)}")
                loaded = {name: archive[name] for name in names}
        except GmidError:
            raise
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise GmidError(f"{path} is not a readable gm/ID table: {error}") from None

        if int(loaded["layout"]) != LAYOUT:
            raise GmidError(f"{path} has table layout {int(loaded['layout'])}, this tool reads layout {LAYOUT}")
        axes = {}
        for name in AXES:
            axis = np.asarray(loaded[name], dtype=float)
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise GmidError(f"{path}: axis {name} is not an increasing list of two or more values")
            axes[name] = axis
        widths = np.asarray(loaded["finger_widths"], dtype=float)
        if widths.ndim != 1 or widths.size < 1 or not np.all(np.diff(widths) > 0) or not np.all(widths > 0):
            raise GmidError(f"{path}: the finger widths are not an increasing list of positive values")
        axes["finger_widths"] = widths
        shape = (widths.size,) + tuple(axes[name].size for name in AXES)
        data = {}
        for name, _, _ in STORED:
            array = np.asarray(loaded[name])
            if array.shape != shape:
                raise GmidError(f"{path}: {name} has shape {array.shape}, the axes give {shape}")
            # single precision halves the memory of the tables, which the sizer's workers share
            data[name] = array.astype(np.float32)
        check(data, path)
        meta = {name: str(loaded[name]) for name in TEXT}
        meta.update({name: float(loaded[name]) for name in NUMBERS})
        if meta["kind"] not in kit.DEVICES:
            raise GmidError(f"{path}: unknown device kind {meta['kind']!r}")
        try:
            return cls(path, axes, data, meta)
        except kit.KitError as error:
            raise GmidError(f"{path}: {error}") from None

    def __repr__(self):
        return f"Table({self.model} {self.corner.name}, {self.path})"

    @property
    def quantities(self):
        return QUANTITIES

    def finger(self, width):
        """Index of a swept finger width (um); other finger widths are refused."""
        width = float(width)
        if width not in self.finger_index:
            found = np.flatnonzero(np.isclose(self.finger_widths, width, rtol=0, atol=1e-6))
            if found.size != 1:
                swept = ", ".join(f"{value:g}" for value in self.finger_widths)
                raise GmidError(f"finger width {width:g} um is not swept in the {self.model} {self.corner.name} "
                                f"table, which holds {swept} um ({self.path})")
            self.finger_index[width] = int(found[0])
        return self.finger_index[width]

    def values(self, quantity):
        """The full array of one quantity, per um where it scales with the width."""
        if quantity in self.stored:
            return self.stored[quantity]
        if quantity not in DERIVED:
            raise GmidError(f"unknown quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if quantity not in self.derived:
            data = self.stored
            with np.errstate(divide="ignore", invalid="ignore"):
                if quantity == "gm_id":
                    result = data["gm_w"] / data["id_w"]
                elif quantity == "gm_gds":
                    result = data["gm_w"] / data["gds_w"]
                elif quantity == "ft":
                    result = data["gm_w"] / (2 * math.pi * (data["cgg_w"] + data["cgsol_w"] + data["cgdol_w"]))
                else:
                    result = data["gmb_w"] / data["gm_w"]
            self.derived[quantity] = result
        return self.derived[quantity]

    def axis(self, name):
        return {"lengths": self.lengths, "vgs": self.vgs_axis, "vds": self.vds_axis, "vsb": self.vsb_axis}[name]

    def inside(self, name, values):
        """Values on one axis, checked against its range; a rounding error at either end is let through."""
        axis = self.axis(name)
        argument, unit = ARGUMENTS[name]
        low, high = axis[0], axis[-1]
        margin = 1e-9 * max(1.0, abs(high))
        bad = ~((values >= low - margin) & (values <= high + margin))
        if np.any(bad):
            value = values[bad].flat[0]
            raise GmidError(f"{argument}={value:g} {unit} is outside the {self.model} {self.corner.name} table, "
                            f"which spans {low:g} to {high:g} {unit} ({self.path})")
        return np.clip(values, low, high)

    def positions(self, **arguments):
        """Grid cell and fraction along each named axis."""
        found = {}
        for name, values in arguments.items():
            values = self.inside(name, values)
            if name == "lengths":
                found[name] = locate(np.log(self.lengths), np.log(values))
            else:
                found[name] = locate(self.axis(name), values)
        return found

    def blend(self, quantity, index, weights):
        """Weighted sum of the surrounding grid values along axis 1, in log where they are all positive."""
        return blend(self.values(quantity)[index], weights, quantity in LOGARITHMIC)

    def lookup(self, quantity, l, vgs, vds, vsb=0.0, *, finger):
        """A quantity at L (um), the bias magnitudes VGS, VDS, VSB (V) and a swept finger width (um)."""
        return self.lookup_many((quantity,), l, vgs, vds, vsb, finger=finger)[quantity]

    def lookup_many(self, quantities, l, vgs, vds, vsb=0.0, *, finger):
        """Several quantities at one bias, locating the point in the grid once."""
        for quantity in quantities:
            self.values(quantity)
        step = self.finger(finger)
        l, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(item, dtype=float) for item in (l, vgs, vds, vsb)))
        shape = l.shape
        places = self.positions(lengths=l.reshape(-1), vgs=vgs.reshape(-1), vds=vds.reshape(-1), vsb=vsb.reshape(-1))
        index = (step,) + tuple(places[name][0][:, None] + CORNERS[None, :, axis] for axis, name in enumerate(AXES))
        weights = np.ones(index[1].shape)
        for axis, name in enumerate(AXES):
            fraction = places[name][1][:, None]
            weights = weights * np.where(CORNERS[None, :, axis] == 1, fraction, 1 - fraction)
        found = {}
        for quantity in quantities:
            result = self.blend(quantity, index, weights).reshape(shape)
            found[quantity] = result if result.ndim else float(result)
        return found

    def curves(self, quantity, l, vds, vsb, finger):
        """Interpolated in L, VDS and VSB, kept on the VGS grid: shape (points, vgs)."""
        places = self.positions(lengths=l, vds=vds, vsb=vsb)
        names = ("lengths", "vds", "vsb")
        corners = CORNERS[:8, 1:]
        starts = [places[name][0][:, None] + corners[None, :, axis] for axis, name in enumerate(names)]
        weights = np.ones(starts[0].shape)
        for axis, name in enumerate(names):
            fraction = places[name][1][:, None]
            weights = weights * np.where(corners[None, :, axis] == 1, fraction, 1 - fraction)
        index = (self.finger(finger), starts[0], slice(None), starts[1], starts[2])
        return self.blend(quantity, index, weights[:, :, None])

    def bias(self, l, vds, vsb):
        return f"l={l:g} um, vds={vds:g} V, vsb={vsb:g} V"

    def gm_id_vgs(self, gm_id, l, vds, vsb=0.0, *, finger):
        """VGS where gm/ID has the given value, on the strong-inversion side of its peak."""
        return self.in_pieces(self.gm_id_crossing, gm_id, l, vds, vsb, finger)

    def in_pieces(self, search, target, l, vds, vsb, finger):
        target, l, vds, vsb = np.broadcast_arrays(*(np.asarray(item, dtype=float) for item in (target, l, vds, vsb)))
        shape = target.shape
        flat = [item.reshape(-1) for item in (target, l, vds, vsb)]
        pieces = [search(*(item[start:start + PIECE] for item in flat), finger)
                  for start in range(0, flat[0].size, PIECE)]
        result = np.concatenate(pieces).reshape(shape) if pieces else np.empty(shape)
        return result if result.ndim else float(result)

    def gm_id_crossing(self, gm_id, l, vds, vsb, finger):
        curve = self.curves("gm_id", l, vds, vsb, finger)
        return gm_id_crossing(curve, gm_id, self.vgs_axis, lambda first: (self, l[first], vds[first], vsb[first]))

    def at_gm_id(self, quantity, gm_id, l, vds, vsb=0.0, *, finger):
        """A quantity at the VGS that sets gm/ID; the quantity 'vgs' gives that VGS."""
        if quantity != "vgs":
            self.values(quantity)
        vgs = self.gm_id_vgs(gm_id, l, vds, vsb, finger=finger)
        if quantity == "vgs":
            return vgs
        return self.lookup(quantity, l, vgs, vds, vsb, finger=finger)

    def size(self, id, gm_id, l, vds, vsb=0.0, *, finger):
        """Width (um) and VGS (V) that carry the drain current id (A) at the given gm/ID."""
        current = np.asarray(id, dtype=float)
        if not np.all(current > 0):
            raise GmidError(f"id={current[~(current > 0)].flat[0]:g} A: the drain current must be above 0")
        vgs = self.gm_id_vgs(gm_id, l, vds, vsb, finger=finger)
        id_w = self.lookup("id_w", l, vgs, vds, vsb, finger=finger)
        width = current / id_w
        if np.ndim(width) == 0:
            return float(width), float(vgs)
        return width, vgs

    def vgs(self, id_w, l, vds, vsb=0.0, *, finger):
        """VGS (V) that gives the current density id_w (A/um)."""
        return self.in_pieces(self.current_crossing, id_w, l, vds, vsb, finger)

    def current_crossing(self, id_w, l, vds, vsb, finger):
        if not np.all(id_w > 0):
            raise GmidError(f"id_w={id_w[~(id_w > 0)][0]:g} A/um: the current density must be above 0")
        curve = np.log(self.curves("id_w", l, vds, vsb, finger))
        return current_crossing(curve, id_w, self.vgs_axis, lambda first: (self, l[first], vds[first], vsb[first]))


class Stack:
    """The tables of one kind at several corners on the same axes, for look-ups and searches over arrays of corners
    and finger widths at once.

    Every quantity of every table is held in one array with the quantities last, so that one gather serves all the
    quantities of a look-up. The tables then read their values from that array, so that they are held once. Each
    result equals the table's own look-up at the same point to the last bit.
    """

    def __init__(self, tables):
        tables = tuple(tables)
        if not tables:
            raise GmidError("a stack of gm/ID tables needs one table or more")
        first = tables[0]
        for table in tables[1:]:
            if table.kind != first.kind or not np.array_equal(table.finger_widths, first.finger_widths) or not all(
                    np.array_equal(table.axis(name), first.axis(name)) for name in AXES):
                raise GmidError(f"{table.path} does not have the kind and axes of {first.path}")
        self.tables = tables
        self.kind = first.kind
        self.corners = {table.corner.name: row for row, table in enumerate(tables)}
        self.vgs_axis = first.vgs_axis
        self.axes = {name: first.axis(name) for name in AXES}
        self.searched = dict(self.axes, lengths=np.log(first.lengths))
        self.bounds = {name: (axis[0], axis[-1], 1e-9 * max(1.0, abs(axis[-1]))) for name, axis in self.axes.items()}
        self.columns = {name: column for column, name in enumerate(QUANTITIES)}
        self.log_columns = {name: len(QUANTITIES) + place for place, name in enumerate(LOGARITHMIC)}
        columns = len(QUANTITIES) + len(LOGARITHMIC)
        self.data = np.empty((len(tables),) + first.stored["id_w"].shape + (columns,), dtype=np.float32)

        # NumPy lets go of the interpreter while it copies, so the tables are filled in on threads
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(tables), spice.cores())) as pool:
            list(pool.map(self.fill, range(len(tables))))

        # a gather is made on the flat array from each point's offset and those of its grid cell's corners
        self.flat_data = self.data.reshape(-1)
        self.strides = np.array(self.data.strides) // self.data.itemsize
        self.cell_offsets = CORNERS @ self.strides[2:6]
        self.curve_offsets = CORNERS[:8, 1:] @ self.strides[[2, 4, 5]]
        self.curve_strides = self.strides[[0, 1, 2, 4, 5]]
        self.vgs_offsets = np.arange(self.vgs_axis.size) * self.strides[3]

        # what the compiled balance of a booster reads of the stack besides its values
        self.grid = (self.strides, self.cell_offsets, CORNERS, tuple(self.axes[name] for name in AXES[1:]),
                     np.array([self.bounds[name] for name in AXES[1:]]), self.columns["id_w"],
                     self.log_columns["id_w"], self.curve_offsets, np.ascontiguousarray(CORNERS[:8, 1:]),
                     self.vgs_offsets, self.vgs_axis)
        self.selections = {}
        self.places = {}
        self.finger_rows = {}

    def __repr__(self):
        return f"Stack({self.tables[0].model} at {', '.join(self.corners)})"

    def fill(self, row):
        """One table's values and the logarithms of those interpolated in log, after which it reads them here."""
        table = self.tables[row]
        for name, column in self.columns.items():
            self.data[row, ..., column] = table.values(name)
        for name, column in self.log_columns.items():
            values = self.data[row, ..., self.columns[name]]
            self.data[row, ..., column] = np.log(np.where(values > 0, values, 1.0))
        table.stored = {name: self.data[row, ..., self.columns[name]] for name, _, _ in STORED}
        table.derived = {name: self.data[row, ..., self.columns[name]] for name in DERIVED}

    def rows(self, corners):
        """Row of each corner name."""
        return np.array([self.corners[name] for name in corners], dtype=int)

    def fingers(self, widths):
        """Index of each swept finger width (um), as an array of one dimension."""
        if np.ndim(widths) == 0:
            width = float(widths)
            if width not in self.finger_rows:
                self.finger_rows[width] = np.array([self.tables[0].finger(width)])
            return self.finger_rows[width]
        return np.array([self.tables[0].finger(width) for width in np.asarray(widths, dtype=float).flat], dtype=int)

    def device(self, finger, length, width):
        """A device for the compiled balance: the index of its finger width, its place along the lengths and its
        width."""
        index, fraction = self.place(0, "lengths", length)
        return float(self.fingers(finger)[0]), float(index[0]), float(fraction[0]), float(width)

    def place(self, rows, name, values):
        """Grid cell and fraction along one axis, with the table's own check of the range, as arrays of one
        dimension.

        A single value's place is kept, since the sizing asks again and again at the same lengths and voltages.
        """
        single = np.ndim(values) == 0
        if single:
            key = (name, float(values))
            if key in self.places:
                return self.places[key]
        values = np.asarray(values, dtype=float).reshape(-1)
        low, high, margin = self.bounds[name]
        if name == "lengths":
            found = self.place_length(rows, values)
        else:
            index, fraction, bad = interpolate.locate(self.searched[name], values, low, high, margin)
            if bad >= 0:
                self.refuse(rows, name, values, bad)
            found = index, fraction
        if single:
            if len(self.places) > 65536:
                self.places.clear()
            self.places[key] = found
        return found

    def place_length(self, rows, values):
        low, high, margin = self.bounds["lengths"]
        bad = np.flatnonzero(~((values >= low - margin) & (values <= high + margin)))
        if bad.size:
            self.refuse(rows, "lengths", values, bad[0])
        logs = np.log(np.clip(values, low, high))
        axis = self.searched["lengths"]
        index = np.minimum(np.maximum(np.searchsorted(axis, logs, side="right") - 1, 0), axis.size - 2)
        return index, (logs - axis[index]) / (axis[index + 1] - axis[index])

    def refuse(self, rows, name, values, first):
        """Raises the error of the first point's own table for a value outside an axis."""
        rows = np.reshape(rows, -1)
        self.tables[rows[first] if rows.size > 1 else rows[0]].inside(name, values[first:first + 1])

    def selection(self, quantities):
        if quantities not in self.selections:
            unknown = [name for name in quantities if name not in self.columns]
            if unknown:
                raise GmidError(f"unknown quantity {unknown[0]!r}; the tables hold {', '.join(QUANTITIES)}")
            self.selections[quantities] = (np.array([self.columns[name] for name in quantities]),
                                           np.array([self.log_columns.get(name, -1) for name in quantities]))
        return self.selections[quantities]

    @staticmethod
    def shape(*values):
        """The shape of the results: one value, or arrays of one dimension and one length with single values."""
        found = ()
        for value in values:
            shape = value.shape if isinstance(value, np.ndarray) else np.shape(value)
            if len(shape) > 1 or (shape and found and shape != found and 1 not in (shape[0], found[0])):
                raise GmidError("a stacked look-up takes single values and arrays of one dimension and one length")
            if shape and (not found or found[0] == 1):
                found = shape
        return found

    def interpolated(self, quantities, rows, widths, l, vgs, vds, vsb):
        """Each quantity as a column of an array of one row a point."""
        shape = self.shape(rows, widths, l, vgs, vds, vsb)
        columns, log_columns = self.selection(quantities)
        rows = rows.reshape(-1) if isinstance(rows, np.ndarray) else np.reshape(rows, -1)
        places = [self.place(rows, name, values) for name, values in zip(AXES, (l, vgs, vds, vsb))]
        linear, logs, use = interpolate.cell(
            math.prod(shape), self.flat_data, self.strides, rows, self.fingers(widths),
            (places[0][0], places[1][0], places[2][0], places[3][0]),
            (places[0][1], places[1][1], places[2][1], places[3][1]), self.cell_offsets, CORNERS, columns,
            log_columns)
        if log_columns.max() >= 0:
            linear = np.where(use, np.exp(logs), linear)
        return shape, linear

    def lookup(self, quantity, rows, widths, l, vgs, vds, vsb=0.0):
        """One quantity at the points of arrays of corner rows, finger widths (um), L (um) and bias (V)."""
        shape, found = self.interpolated((quantity,), rows, widths, l, vgs, vds, vsb)
        return found[:, 0].reshape(shape)

    def lookup_many(self, quantities, rows, widths, l, vgs, vds, vsb=0.0):
        """Several quantities at the points of arrays of corner rows, finger widths (um), L (um) and bias (V)."""
        quantities = tuple(quantities)
        shape, found = self.interpolated(quantities, rows, widths, l, vgs, vds, vsb)
        return {name: found[:, column].reshape(shape) for column, name in enumerate(quantities)}

    def curves(self, quantity, rows, widths, l, vds, vsb, count=None):
        """Interpolated in L, VDS and VSB, kept on the VGS grid: shape (points, vgs)."""
        count = count or math.prod(self.shape(rows, widths, l, vds, vsb))
        rows = rows.reshape(-1) if isinstance(rows, np.ndarray) else np.reshape(rows, -1)
        places = [self.place(rows, name, values) for name, values in (("lengths", l), ("vds", vds), ("vsb", vsb))]
        log_column = self.log_columns.get(quantity, -1)
        linear, logs, use = interpolate.curve_cell(
            count, self.flat_data, self.curve_strides, rows, self.fingers(widths),
            (places[0][0], places[1][0], places[2][0]), (places[0][1], places[1][1], places[2][1]),
            self.curve_offsets, CORNERS[:8, 1:], self.vgs_offsets, self.columns[quantity], log_column)
        return np.where(use, np.exp(logs), linear) if log_column >= 0 else linear

    def describe(self, shape, rows, l, vds, vsb):
        """For an error: the table and bias of a point."""
        spread = [np.broadcast_to(np.asarray(value), shape or (1,)).reshape(-1) for value in (rows, l, vds, vsb)]
        return lambda first: (self.tables[spread[0][first]], *(float(value[first]) for value in spread[1:]))

    def vgs(self, id_w, rows, widths, l, vds, vsb=0.0):
        """VGS (V) that gives each current density id_w (A/um)."""
        shape = self.shape(rows, widths, id_w, l, vds, vsb)
        id_w = np.ascontiguousarray(np.broadcast_to(np.asarray(id_w, dtype=float), shape or (1,)))
        if not np.all(id_w > 0):
            raise GmidError(f"id_w={id_w[~(id_w > 0)][0]:g} A/um: the current density must be above 0")
        curve = np.log(self.curves("id_w", rows, widths, l, vds, vsb, id_w.size))
        found, outside = interpolate.crossing(curve, np.log(id_w), self.vgs_axis)
        if outside >= 0:
            current_crossing(curve, id_w, self.vgs_axis, self.describe(shape, rows, l, vds, vsb))
        return found.reshape(shape)

    def gm_id_vgs(self, gm_id, rows, widths, l, vds, vsb=0.0):
        """VGS where gm/ID has each given value, on the strong-inversion side of its peak."""
        shape = self.shape(rows, widths, gm_id, l, vds, vsb)
        gm_id = np.broadcast_to(np.asarray(gm_id, dtype=float), shape or (1,))
        curve = self.curves("gm_id", rows, widths, l, vds, vsb, gm_id.size)
        return gm_id_crossing(curve, gm_id, self.vgs_axis, self.describe(shape, rows, l, vds, vsb)).reshape(shape)

    def size(self, current, gm_id, rows, widths, l, vds, vsb=0.0):
        """Width (um) and VGS (V) that carry each drain current (A) at its gm/ID."""
        current = np.asarray(current, dtype=float)
        if not np.all(current > 0):
            raise GmidError(f"id={current[~(current > 0)].flat[0]:g} A: the drain current must be above 0")
        vgs = self.gm_id_vgs(gm_id, rows, widths, l, vds, vsb)
        return current / self.lookup("id_w", rows, widths, l, vgs, vds, vsb), vgs


def load(kind, corner_name, folder=FOLDER):
    """The table of one kind at one corner, checked to be the one asked for."""
    path = table_path(kind, corner_name, folder)
    table = Table.load(path)
    if table.kind != kind or table.corner.name != corner_name:
        raise GmidError(f"{path} holds {table.kind} at {table.corner.name}, not {kind} at {corner_name}")
    return table
