import contextlib
import dataclasses
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit, spice
from .cells import CellError

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# slice pitch and default width, um
PITCH = 10.0
WIDTH = 9.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
# the capacitor plates' metals carry no labels but block routing over them
OBSTRUCTIONS = METALS + ("Metal5", "TopMetal1")
PIN_PURPOSE = 2

# dimensions in nm, after the kit's PCells and rules
GRID = 5
CONTACT_COLUMN = 300
FINGER_EXTRA = 380
NARROW_FINGER = 300
NARROW_FINGER_EXTRA = 440
STRAP = 210
STRAP_TO_ACTIV = 375
ACTIV_TO_NEXT = 165
EDGE = 310
LEFT_EDGE = 40
STRIP = 210
MIN_STRIP_LENGTH = 430
VIA = 190
VIA_REACH = 145
LANE_TOP = 150
LANE_PITCH = 420
BAR = 200
TRACK = 200
TRACK_PITCH = 420
METAL_SPACE = 210
MIN_METAL_LENGTH = 720
GATE_BAR = (160, 460)
GATE_CONTACTS = (230, 390)
GATE_METAL = (180, 440)
CONTACT = 160
CONTACT_ENDCAP = 50
CONTACT_PITCH = 340
POLY_ENCLOSURE = 70
MIN_GATE_BAR = 300
BELOW_ACTIV = 310
BELOW_NEIGHBOUR = 180
ROW_GAP = 210
# an ntap's nBuLay must stay 1 um from nmos Activ and 0.5 um from a ptap, so regions sit further apart
REGION_GAP = 600
PTAP_LENGTH = 300
NTAP_LENGTH = 520
PTAP_INSET = 150
NTAP_INSET = 240
TAP_REACH = {"ptap1": 30, "ntap1": 240}
TAP_PAD = 520
TAP_SPAN = 18000


class LayoutError(Exception):
    pass


def nm(value):
    """A length in um as an integer number of nm on the 5 nm grid."""
    return int(round(value * 1000 / GRID)) * GRID


def finger_pitch(length, finger_width):
    # the PCell keeps its poly further from the contacts on fingers narrower than a contact's Activ
    extra = NARROW_FINGER_EXTRA if nm(finger_width) < NARROW_FINGER else FINGER_EXTRA
    return nm(length) + extra


def activ_width(device):
    return CONTACT_COLUMN + device.ng * finger_pitch(device.l, device.w / device.ng)


def row_width(device):
    """The x extent in um of one device with its gate strap and spacing, as rows are packed."""
    return (STRAP_TO_ACTIV + activ_width(device) + ACTIV_TO_NEXT) / 1000


def max_fingers(length, finger_width, width=WIDTH):
    """The most fingers of one device that a row of the cell holds, for lengths and finger widths in um."""
    room = nm(usable_width(width)) - STRAP_TO_ACTIV - ACTIV_TO_NEXT - CONTACT_COLUMN
    return max(0, room // finger_pitch(length, finger_width))


def usable_width(width=WIDTH):
    """The sum of row_width over one row may reach this many um."""
    return (nm(width) - LEFT_EDGE - EDGE + ACTIV_TO_NEXT) / 1000


def tracks_available(width=WIDTH):
    """Metal3 tracks across a cell of this width in um."""
    return (nm(width) - 2 * VIA_REACH - TRACK) // TRACK_PITCH + 1


def pcell_params(device):
    return {"w": spice.um(device.w), "l": spice.um(device.l), "ng": device.ng}


@contextlib.contextmanager
def filtered_output(word):
    """Drops the lines holding word from what native code prints meanwhile."""
    # the kit's library warns once per PCell through KLayout's logger when psutil is missing, which it
    # only uses to name the calling process, so that line is dropped at the file descriptor
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as sink:
        os.dup2(sink.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            sink.seek(0)
            kept = [line for line in sink.read().decode(errors="replace").splitlines() if word not in line]
            if kept:
                print("\n".join(kept))


def load_library():
    """Registers the kit's SG13_dev PCell library in this process."""
    paths = kit.klayout_python_paths()
    for path, package in zip(paths, ("cni", "sg13g2_pycell_lib")):
        if not Path(path).is_dir():
            raise LayoutError(f"the kit has no KLayout Python folder {path}; the {LIBRARY} PCells can't load")
        if not (Path(path) / package).is_dir():
            raise LayoutError(f"no {package} in {path}; the {LIBRARY} PCells can't load")
    for path in reversed(paths):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    with filtered_output("psutil"):
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except ImportError as error:
            raise LayoutError(f"the {LIBRARY} PCell library did not load from {paths[-1]}: {error}") from None
    if db.Library.library_by_name(LIBRARY) is None:
        raise LayoutError(f"the kit's Python folder {paths[-1]} registered no {LIBRARY} library")


def new_layout():
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


# checks of the description

def check(cell, width=WIDTH):
    """Checks a description against the frame of the generator and returns the bulk net of each kind."""
    if nm(width) > nm(PITCH):
        raise LayoutError(f"{cell.name}: width {width} um is over the {PITCH} um column pitch")
    if not cell.rows:
        raise CellError(f"{cell.name}: no rows to place the devices in")
    room = usable_width(width)
    for device in cell.devices:
        finger = device.w / device.ng
        if abs(finger * 1000 - nm(finger)) > 0.01 or (finger < 0.3 and nm(finger) % 10):
            raise CellError(f"{device.name}: finger width {finger:.4f} um is off the kit's grid")
        if abs(device.l * 1000 - nm(device.l)) > 0.01:
            raise CellError(f"{device.name}: length {device.l} um is off the 5 nm grid")
        if row_width(device) > room:
            raise CellError(f"{device.name}: {device.ng} fingers of l={device.l} take {row_width(device):.3f} um, "
                            f"and a row of the {width} um cell holds {room:.3f} um; split it into narrower devices")
    for index, names in enumerate(cell.rows):
        devices = [cell.device(name) for name in names]
        kinds = {device.kind for device in devices}
        if len(kinds) != 1:
            raise CellError(f"{cell.name}: row {index} mixes nmos and pmos ({', '.join(names)})")
        needed = sum(row_width(device) for device in devices)
        if needed > room + 1e-9:
            raise CellError(f"{cell.name}: row {index} ({', '.join(names)}) takes {needed:.3f} um, "
                            f"and the {width} um cell holds {room:.3f} um")
    bulks = {}
    for device in cell.devices:
        bulks.setdefault(device.kind, set()).add(device.b)
    for kind, nets in bulks.items():
        if len(nets) > 1:
            raise CellError(f"{cell.name}: {kind} bulks on {', '.join(sorted(nets))}; "
                            f"the layout ties every {kind} bulk to one net")
    return {kind: nets.pop() for kind, nets in bulks.items()}


# plan of rows and taps

@dataclasses.dataclass
class Placed:
    device: object
    variant: object
    left: int = 0
    activ: db.Box = None
    columns: list = dataclasses.field(default_factory=list)
    fingers: list = dataclasses.field(default_factory=list)

    @property
    def strap(self):
        return self.left + STRAP // 2


@dataclasses.dataclass
class Item:
    kind: str
    tap: str = ""
    devices: list = dataclasses.field(default_factory=list)
    bars: list = dataclasses.field(default_factory=list)
    lanes: int = 0
    top: int = 0
    bottom: int = 0
    base: int = 0
    first: bool = True

    @property
    def is_tap(self):
        return bool(self.tap)

    def depth(self):
        """Extent below the top of the Activ, or below the tap's Activ."""
        if self.is_tap:
            return TAP_REACH[self.tap]
        # wells and implants need more room under the first row over a tap than between rows
        tallest = max(placed.activ.height() for placed in self.devices)
        lanes = LANE_TOP + VIA_REACH + LANE_PITCH * max(self.lanes - 1, 0)
        return max(tallest + (BELOW_ACTIV if self.first else BELOW_NEIGHBOUR), lanes)

    def height(self):
        if self.is_tap:
            return TAP_REACH[self.tap]
        return GATE_BAR[1]


@dataclasses.dataclass
class Bar:
    net: str
    left: int = 0
    right: int = 0
    lane: int = 0


@dataclasses.dataclass
class Drawing:
    cell: object
    layout: db.Layout
    top: db.Cell
    width: int
    items: list
    tracks: dict
    segments: dict
    bulks: dict
    shift: db.Vector


def measure(placed):
    """Activ, contact columns and poly fingers of a PCell variant in its own frame."""
    layout = placed.variant.layout()
    shapes = {}
    for name in ("Activ", "Metal1", "GatPoly"):
        index = layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(placed.variant.begin_shapes_rec(index))
        shapes[name] = region
    device = placed.device
    activ = shapes["Activ"].bbox()
    columns = sorted({box.center().x: box for box in (p.bbox() for p in shapes["Metal1"].merged().each())}.values(),
                     key=lambda box: box.left)
    fingers = sorted((p.bbox() for p in shapes["GatPoly"].merged().each()), key=lambda box: box.left)
    if activ.empty() or activ.width() != activ_width(device) or len(columns) != device.ng + 1 \
            or len(fingers) != device.ng:
        raise LayoutError(f"{device.name}: the kit's {device.kind} PCell drew {len(columns)} contact columns and "
                          f"{len(fingers)} fingers over {activ.width()} nm for ng={device.ng}, "
                          f"not the frame that row_width assumes")
    return activ, columns, fingers


def plan(cell, layout, width):
    """Rows from the description and tap strips, bottom up, with each device at its x."""
    variants = {}
    rows = []
    for names in cell.rows:
        devices = []
        for name in names:
            device = cell.device(name)
            key = (device.kind, tuple(sorted(pcell_params(device).items())))
            if key not in variants:
                variant = layout.create_cell(device.kind, LIBRARY, pcell_params(device))
                if variant is None:
                    raise LayoutError(f"{device.name}: the {LIBRARY} library has no {device.kind} PCell")
                variants[key] = variant
            placed = Placed(device, variants[key])
            placed.activ, placed.columns, placed.fingers = measure(placed)
            devices.append(placed)
        rows.append(Item(devices[0].device.kind, devices=devices))

    # devices centred in their rows
    room = nm(usable_width(width / 1000))
    for row in rows:
        needed = sum(nm(row_width(placed.device)) for placed in row.devices)
        x = LEFT_EDGE + (room - needed) // 2 // GRID * GRID
        for placed in row.devices:
            placed.left = x
            x += nm(row_width(placed.device))

    # each region of one kind starts with a tap strip, and another follows wherever rows between two
    # strips would reach more than TAP_SPAN from both. Rows are sized here with a lane per net and an empty lane
    # per pair kept apart, which no row exceeds, so the real spans are shorter.
    items = []
    span = 0
    for index, row in enumerate(rows):
        tap = "ptap1" if row.kind == "nmos" else "ntap1"
        if index == 0 or rows[index - 1].kind != row.kind:
            items.append(Item(row.kind, tap=tap))
            span = 0
        reached = {net for placed in row.devices for net in (placed.device.g, placed.device.s, placed.device.d)}
        row.lanes = len(reached) + sum(1 for pair in cell.apart if set(pair) <= reached)
        tall = row.depth() + row.height() + ROW_GAP
        if span and span + tall > 2 * TAP_SPAN:
            items.append(Item(row.kind, tap=tap))
            span = 0
        items.append(row)
        span += tall
        if span > TAP_SPAN and (index + 1 == len(rows) or rows[index + 1].kind != row.kind):
            items.append(Item(row.kind, tap=tap))
    return items


# connections, tracks and lanes

def terminals(placed):
    """Nets and the x of their Metal1 columns for one placed device: contact columns and the gate strap."""
    device = placed.device
    found = {}
    for index, box in enumerate(placed.columns):
        net = device.s if index % 2 == 0 else device.d
        found.setdefault(net, []).append(placed.left + STRAP_TO_ACTIV + box.center().x - placed.activ.left)
    found.setdefault(device.g, []).append(placed.strap)
    return found


def connections(items, bulks):
    """For each net, the items it reaches and the x of its columns there."""
    nets = {}
    for index, item in enumerate(items):
        if item.is_tap:
            net = bulks[item.kind]
            nets.setdefault(net, {}).setdefault(index, [])
            continue
        for placed in item.devices:
            for net, xs in terminals(placed).items():
                nets.setdefault(net, {}).setdefault(index, []).extend(xs)
    return nets


def track_spans(cell, items, nets):
    """The first and last item of each net that needs a Metal3 track."""
    wanted = []
    for net, reach in nets.items():
        if len(reach) == 1 and net not in cell.ports:
            continue
        first, last = min(reach), max(reach)
        # a ptap strip is lower than the shortest Metal3, which then reaches over its neighbours
        if first == last and items[first].tap == "ptap1":
            first, last = first - 1, last + 1
        wanted.append((first, last, net))
    return sorted(wanted)


def track_positions(width):
    count = tracks_available(width / 1000)
    first = (width - (count - 1) * TRACK_PITCH) // 2 // GRID * GRID
    return [first + TRACK_PITCH * index for index in range(count)]


def assign_tracks(cell, items, nets, width, fixed=None):
    """Metal3 track x for each net that leaves its row or is a port, by the left-edge algorithm, or by
    assign_pinned where fixed gives the x of some nets, or none."""
    if fixed is not None:
        return assign_pinned(cell, items, nets, width, fixed)
    wanted = track_spans(cell, items, nets)
    groups = []
    for first, last, net in wanted:
        for group in groups:
            if group["last"] < first:
                group["nets"].append(net)
                group["last"] = last
                break
        else:
            groups.append({"nets": [net], "last": last})
    count = tracks_available(width / 1000)
    if len(groups) > count:
        raise LayoutError(f"{cell.name}: the nets need {len(groups)} Metal3 tracks and {width / 1000} um holds {count}; "
                          f"put devices that share nets in nearby rows")

    # tracks near their nets, with a free track between nets that must stay apart
    centre = width // 2
    for group in groups:
        xs = [x for net in group["nets"] for reach in nets[net].values() for x in reach]
        group["want"] = sum(xs) / len(xs) if xs else centre
    groups.sort(key=lambda group: (group["want"], group["nets"][0]))
    pairs = {frozenset(pair) for pair in cell.apart}
    gaps = [any(frozenset((one, two)) in pairs for one in before["nets"] for two in after["nets"])
            for before, after in zip(groups, groups[1:])]

    positions = track_positions(width)
    chosen = ordered_match([group["want"] for group in groups], positions, gaps)
    if chosen is None:
        raise LayoutError(f"{cell.name}: {len(groups)} Metal3 tracks and {sum(gaps)} free ones between nets kept "
                          f"apart do not fit in the {count} that {width / 1000} um holds")
    return {net: positions[slot] for group, slot in zip(groups, chosen) for net in group["nets"]}


def assign_pinned(cell, items, nets, width, fixed):
    """Tracks with the nets of fixed at their x, and every other net on the free track nearest its columns, taken
    in the order of their first rows."""
    positions = track_positions(width)
    pairs = {frozenset(pair) for pair in cell.apart}
    taken = {x: [] for x in positions}
    wanted = track_spans(cell, items, nets)
    stray = sorted(set(fixed) - {net for _, _, net in wanted})
    if stray:
        raise LayoutError(f"{cell.name}: the nets {', '.join(stray)} are given tracks but need none")

    def clashes(x, first, last, net):
        for slot in (x - TRACK_PITCH, x, x + TRACK_PITCH):
            for low, high, other in taken.get(slot, []):
                overlap = low <= last and first <= high
                if overlap and (slot == x or frozenset((net, other)) in pairs):
                    return True
        return False

    found = {}
    for first, last, net in sorted(wanted, key=lambda entry: (entry[2] not in fixed, entry)):
        if net in fixed:
            choices = [fixed[net]]
            if fixed[net] not in taken:
                raise LayoutError(f"{cell.name}: {fixed[net]} nm is not a track position of {width / 1000} um")
        else:
            xs = [x for reach in nets[net].values() for x in reach]
            want = sum(xs) / len(xs) if xs else width / 2
            choices = sorted(positions, key=lambda x: (abs(x - want), x))
        for x in choices:
            if not clashes(x, first, last, net):
                taken[x].append((first, last, net))
                found[net] = x
                break
        else:
            raise LayoutError(f"{cell.name}: no Metal3 track is free for {net} with "
                              f"{', '.join(sorted(fixed))} held at their x")
    return found


def ordered_match(wants, positions, gaps=None):
    """Increasing position indices for sorted wants, least total distance; gaps[i] leaves a position free
    between want i and want i + 1. None when they do not fit."""
    n, m = len(wants), len(positions)
    gaps = list(gaps or [False] * max(n - 1, 0))
    if n == 0:
        return []
    infinite = float("inf")
    # cost[i][j]: the first i wants within the first j positions
    cost = [[infinite] * (m + 1) for _ in range(n + 1)]
    for j in range(m + 1):
        cost[0][j] = 0.0
    for i in range(1, n + 1):
        step = 2 if i > 1 and gaps[i - 2] else 1
        for j in range(1, m + 1):
            take = cost[i - 1][j - step] + abs(wants[i - 1] - positions[j - 1]) if j >= step else infinite
            cost[i][j] = min(cost[i][j - 1], take)
    if cost[n][m] == infinite:
        return None
    chosen = []
    j = m
    for i in range(n, 0, -1):
        while cost[i][j] == cost[i][j - 1]:
            j -= 1
        chosen.append(j - 1)
        j -= 2 if i > 1 and gaps[i - 2] else 1
    return chosen[::-1]


def assign_lanes(items, nets, tracks, width, apart=()):
    """One Metal2 bar per net in each row, packed into lanes by the left-edge algorithm, with no two nets of a
    pair in apart on neighbouring lanes where they overlap."""
    pairs = {frozenset(pair) for pair in apart}
    for index, item in enumerate(items):
        if item.is_tap:
            continue
        bars = []
        for net in sorted(nets):
            xs = nets[net].get(index)
            if not xs:
                continue
            ends = list(xs) + ([tracks[net]] if net in tracks else [])
            bar = Bar(net, min(ends) - VIA_REACH, max(ends) + VIA_REACH)
            short = MIN_METAL_LENGTH - (bar.right - bar.left)
            if short > 0:
                bar.left -= short // 2 // GRID * GRID
                bar.right = bar.left + MIN_METAL_LENGTH
                if bar.left < 0:
                    bar.left, bar.right = 0, MIN_METAL_LENGTH
                if bar.right > width:
                    bar.left, bar.right = width - MIN_METAL_LENGTH, width
            bars.append(bar)
        bars.sort(key=lambda bar: (bar.left, bar.right, bar.net))
        ends = []
        placed = []

        def beside(bar, lane):
            return any(abs(other.lane - lane) == 1 and frozenset((bar.net, other.net)) in pairs
                       and other.left < bar.right and bar.left < other.right for other in placed)

        for bar in bars:
            for lane, end in enumerate(ends):
                if end + METAL_SPACE <= bar.left and not beside(bar, lane):
                    bar.lane = lane
                    ends[lane] = bar.right
                    break
            else:
                # an empty lane goes between a bar and a partner it must stay apart from
                if beside(bar, len(ends)):
                    ends.append(-METAL_SPACE)
                bar.lane = len(ends)
                ends.append(bar.right)
            placed.append(bar)
        item.bars = bars
        item.lanes = len(ends)


def stack(items):
    """Activ tops of rows and bottoms of tap strips, from y = 0 up."""
    y = 0
    previous = None
    for item in items:
        if previous is not None:
            y += REGION_GAP if previous.kind != item.kind else ROW_GAP
        item.first = previous is None or previous.is_tap or previous.kind != item.kind
        item.base = y + item.depth()
        item.bottom = y
        item.top = item.base + (tap_length(item) if item.is_tap else 0) + item.height()
        y = item.top
        previous = item


def tap_length(item):
    return PTAP_LENGTH if item.tap == "ptap1" else NTAP_LENGTH


def lane_y(item, lane):
    return item.base - LANE_TOP - LANE_PITCH * lane


# drawing

def box(top, layout, name, left, bottom, right, upper):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, upper))


def via(top, layout, name, x, y):
    half = VIA // 2
    box(top, layout, name, x - half, y - half, x + half, y + half)


def draw_row(top, layout, item):
    lanes = {}
    for bar in item.bars:
        lanes[bar.net] = lane_y(item, bar.lane)
    for placed in item.devices:
        device = placed.device
        dx = placed.left + STRAP_TO_ACTIV - placed.activ.left
        dy = item.base - placed.activ.top
        top.insert(db.CellInstArray(placed.variant.cell_index(), db.Trans(dx, dy)))
        activ_top = item.base

        # source and drain columns down to their lanes
        for index, column in enumerate(placed.columns):
            net = device.s if index % 2 == 0 else device.d
            x = column.center().x + dx
            y = lanes[net]
            upper = max(column.top + dy, y + VIA_REACH)
            lower = min(column.bottom + dy, y - VIA_REACH, upper - MIN_STRIP_LENGTH)
            box(top, layout, "Metal1", x - STRIP // 2, lower, x + STRIP // 2, upper)
            via(top, layout, "Via1", x, y)

        # gate fingers strapped above the Activ
        fingers = [finger.moved(db.Vector(dx, dy)) for finger in placed.fingers]
        left, right = fingers[0].left, fingers[-1].right
        if right - left < MIN_GATE_BAR:
            middle = (left + right) // 2
            left = middle - MIN_GATE_BAR // 2
            right = left + MIN_GATE_BAR
        for finger in fingers:
            box(top, layout, "GatPoly", finger.left, activ_top, finger.right, activ_top + GATE_BAR[0])
        box(top, layout, "GatPoly", left, activ_top + GATE_BAR[0], right, activ_top + GATE_BAR[1])
        inner = right - left - 2 * POLY_ENCLOSURE
        count = max(1, (inner - CONTACT) // CONTACT_PITCH + 1)
        start = left + POLY_ENCLOSURE + (inner - CONTACT - (count - 1) * CONTACT_PITCH) // 2 // GRID * GRID
        for index in range(count):
            x = start + index * CONTACT_PITCH
            box(top, layout, "Cont", x, activ_top + GATE_CONTACTS[0], x + CONTACT, activ_top + GATE_CONTACTS[1])
        last = start + (count - 1) * CONTACT_PITCH + CONTACT + CONTACT_ENDCAP
        box(top, layout, "Metal1", placed.left, activ_top + GATE_METAL[0], max(last, placed.left + STRAP),
            activ_top + GATE_METAL[1])
        y = lanes[device.g]
        box(top, layout, "Metal1", placed.left, y - VIA_REACH, placed.left + STRAP, activ_top + GATE_METAL[1])
        via(top, layout, "Via1", placed.strap, y)

    for bar in item.bars:
        y = lane_y(item, bar.lane)
        box(top, layout, "Metal2", bar.left, y - BAR // 2, bar.right, y + BAR // 2)


def draw_tap(top, layout, item, width, net, tracks):
    inset = PTAP_INSET if item.tap == "ptap1" else NTAP_INSET
    length = tap_length(item)
    params = {"w": spice.um((width - 2 * inset) / 1000), "l": spice.um(length / 1000)}
    variant = layout.create_cell(item.tap, LIBRARY, params)
    if variant is None:
        raise LayoutError(f"the {LIBRARY} library has no {item.tap} PCell")
    activ = db.Region(variant.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    metal = db.Region(variant.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).bbox()
    dx, dy = inset - activ.left, item.base - activ.bottom
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans(dx, dy)))
    metal = metal.moved(db.Vector(dx, dy))
    if net in tracks:
        x = tracks[net]
        y = metal.center().y
        box(top, layout, "Metal1", min(metal.left, x - VIA_REACH), metal.bottom, max(metal.right, x + VIA_REACH),
            metal.top)
        via(top, layout, "Via1", x, y)
        left = min(max(x - TAP_PAD // 2, 0), width - TAP_PAD)
        box(top, layout, "Metal2", left, y - VIA_REACH, left + TAP_PAD, y + VIA_REACH)
    return metal


def segments(items, nets, tracks, taps):
    """Metal3 span of each net on its track, from its lowest to its highest via."""
    found = {}
    for net, x in tracks.items():
        ys = []
        for index in nets[net]:
            item = items[index]
            if item.is_tap:
                ys.append(taps[index].center().y)
            else:
                ys.extend(lane_y(item, bar.lane) for bar in item.bars if bar.net == net)
        bottom, top = min(ys) - VIA_REACH, max(ys) + VIA_REACH
        short = MIN_METAL_LENGTH - (top - bottom)
        if short > 0:
            bottom -= short // 2 // GRID * GRID
            top = bottom + MIN_METAL_LENGTH
            if len(nets[net]) == 1:
                home = items[next(iter(nets[net]))]
                if home.top - home.bottom >= MIN_METAL_LENGTH:
                    shift = max(home.bottom - bottom, 0) - max(top - home.top, 0)
                    bottom, top = bottom + shift, top + shift
        found[net] = db.Box(x - TRACK // 2, bottom, x + TRACK // 2, top)
    return found


def draw(cell, width=WIDTH, fixed=None):
    """Lays out a cell from its description and returns the drawing, PCells kept as instances; fixed gives the
    Metal3 track x in nm of some nets."""
    bulks = check(cell, width)
    width = nm(width)
    layout = new_layout()
    top = layout.create_cell(cell.name)
    items = plan(cell, layout, width)
    nets = connections(items, bulks)
    tracks = assign_tracks(cell, items, nets, width, fixed)
    assign_lanes(items, nets, tracks, width, cell.apart)
    stack(items)

    taps = {}
    for index, item in enumerate(items):
        if item.is_tap:
            taps[index] = draw_tap(top, layout, item, width, bulks[item.kind], tracks)
        else:
            draw_row(top, layout, item)

    # Metal3 tracks and their vias
    spans = segments(items, nets, tracks, taps)
    for net in sorted(spans):
        span = spans[net]
        top.shapes(layout.layer(*LAYERS["Metal3"])).insert(span)
        for index in nets[net]:
            item = items[index]
            ys = [taps[index].center().y] if item.is_tap else \
                [lane_y(item, bar.lane) for bar in item.bars if bar.net == net]
            for y in ys:
                via(top, layout, "Via2", tracks[net], y)

    # wells and implant by region
    regions = []
    for item in items:
        if regions and regions[-1][0] == item.kind:
            regions[-1][1].append(item)
        else:
            regions.append((item.kind, [item]))
    for kind, members in regions:
        if kind != "pmos":
            continue
        box(top, layout, "NWell", 0, members[0].bottom, width, members[-1].top)
        run = []
        for item in members + [None]:
            if item is not None and not item.is_tap:
                run.append(item)
                continue
            if run:
                box(top, layout, "pSD", 0, run[0].bottom, width, run[-1].top)
            run = []

    # port labels
    for port in cell.ports:
        span = spans[port]
        label = db.Text(port, db.Trans(span.center().x, span.center().y))
        top.shapes(layout.layer(*TEXTS["Metal3"])).insert(label)

    # origin at the lower left
    bounds = top.bbox()
    shift = db.Vector(-bounds.left, -bounds.bottom)
    top.transform(db.Trans(shift))
    return Drawing(cell, layout, top, width, items, tracks, spans, bulks, shift)


# output

def flat(drawing):
    """A copy of the drawing as one flat cell, without the PCells' texts and pin shapes."""
    layout = drawing.layout.dup()
    top = layout.cell(drawing.cell.name)
    top.flatten(True)
    keep = {layout.find_layer(*spec) for spec in TEXTS.values()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        if info.datatype == PIN_PURPOSE:
            shapes.clear()
        elif index not in keep:
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)
    return layout, top


def write_gds(drawing, path):
    """Writes the drawing flat and without timestamps, so that one description always gives the same bytes."""
    layout, top = flat(drawing)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.gds2_libname = drawing.cell.name
    options.select_cell(top.cell_index())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path


def build(cell, gds_path, width=WIDTH):
    """Draws a cell, writes its GDS and returns the drawing."""
    drawing = draw(cell, width)
    write_gds(drawing, gds_path)
    return drawing


def um_text(value):
    return f"{value / 1000:.3f}"


def rectangles(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LayoutError(f"a shape at {polygon.bbox()} is not Manhattan, and LEF takes rectangles only")
        boxes.append(polygon.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def write_lef(cell, gds_path, lef_path, first_line):
    """LEF view of a drawn cell, read back from its GDS."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LayoutError(f"no layout at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LayoutError(f"{gds_path}: {error}") from None
    top = layout.cell(cell.name)
    if top is None:
        raise LayoutError(f"{gds_path} has no cell {cell.name}")
    bounds = top.bbox()
    if bounds.empty():
        raise LayoutError(f"{gds_path}: cell {cell.name} is empty")

    # metal and port labels
    metal = {}
    for name in OBSTRUCTIONS:
        index = layout.find_layer(*LAYERS[name])
        metal[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    labels = {}
    for name in METALS:
        index = layout.find_layer(*TEXTS[name])
        if index is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            labels.setdefault(text.string, []).append((name, text.position()))

    # pins out of the obstructions
    pins = {}
    obstructions = {name: region.dup() for name, region in metal.items()}
    for port in cell.ports:
        found = labels.get(port, [])
        if len(found) != 1:
            raise LayoutError(f"{gds_path}: port {port} has {len(found)} labels on metal, not one")
        name, point = found[0]
        touched = metal[name].merged().interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if touched.is_empty():
            raise LayoutError(f"{gds_path}: the label of port {port} lies on no {name}")
        pins[port] = (name, rectangles(touched))
        obstructions[name] -= touched

    uses = {}
    for device in cell.devices:
        uses[device.b] = "POWER" if device.kind == "pmos" else "GROUND"

    lines = [f"# {first_line}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  ORIGIN {um_text(-bounds.left)} {um_text(-bounds.bottom)} ;",
             f"  SIZE {um_text(bounds.width())} BY {um_text(bounds.height())} ;", "  SYMMETRY X Y ;"]
    for port in cell.ports:
        name, boxes = pins[port]
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {uses.get(port, 'SIGNAL')} ;", "    PORT",
                  f"      LAYER {name} ;"]
        lines += [f"        RECT {' '.join(um_text(v) for v in b)} ;" for b in boxes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name in OBSTRUCTIONS:
        boxes = rectangles(obstructions[name])
        if boxes:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      RECT {' '.join(um_text(v) for v in b)} ;" for b in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text("\n".join(lines))
    return lef_path
