import collections
import dataclasses

import klayout.db as db

from . import cells, layout
from .layout import LIBRARY, VIA_REACH, LayoutError, nm

LAYERS = {**layout.LAYERS, "Via4": (66, 0), "TopVia1": (125, 0), "MIM": (36, 0)}

# switch rows from the bottom: the sampling and DAC switches, then those at the virtual grounds and the CMFB
SWITCH_GROUPS = (("input", "reset_bottom", "reference", "high", "low", "short"),
                 ("sample", "reset_top", "integrate", "reset_input", "refresh_out", "refresh_cmc", "charge_out",
                  "charge_cmc", "reset_output", "reset_refresh_out", "reset_refresh_cmc", "reset_cmc"))
SIDES = ("p", "n", "")

# capacitor groups from the bottom
CAPACITOR_ORDER = ("integrating", "sampling", "common", "refresh")
# the top plates of the first two meet an OTA input in P2, and that of the common CMFB capacitor is the OTA's
# common-mode control, which must couple to both outputs alike, so their lines keep away from others
SENSITIVE = ("integrating", "sampling", "common")
CLOCKS = (*cells.PHASES, "reset", "resetb", "bit", "bitb")
# nets held at a DC voltage, which may stand beside a sensitive line
QUIET = ("vdd", "vss", "vbp", "vbn", "vrn", "vrp", "vcmi", "vcmo")

# dimensions in nm, after the kit's MIM and top metal rules
BLOCK_GAP = 2000
# the lines are as wide and as far apart as the Metal3 tracks under them
RISER = layout.TRACK
METAL4_SPACE = layout.METAL_SPACE
# a sensitive line and another net's metal4 leave a track free between them, though a landing's pad may stand there
KEEP_APART = 2 * layout.TRACK_PITCH - RISER // 2 - VIA_REACH
SEARCH_STEPS = 200_000
# half the height of a landing's pad, which with a jog of one track reaches the metal's least area
PAD_REACH = 160
UNIT_SPACE = 600
PLATE_ENCLOSURE = 600
GROUP_GAP = 3100
GROUP_SPACE = 1500
ISLAND = (850, 1670)
ISLAND_WIDTH = 820
TOP_VIA = 420
TOP_ENCLOSURE = 420
TOP_STRIP = 1640
LANDING_CLEARANCE = 1000


@dataclasses.dataclass
class Riser:
    """A Metal4 line of one net, its Via3 landings on the OTA's Metal3 tracks, the y of its Via4 landings under the
    plates and the span that it must cover over the switches."""
    net: str
    landings: list = dataclasses.field(default_factory=list)
    plates: list = dataclasses.field(default_factory=list)
    through: tuple = ()
    top_plate: bool = False
    x: int = None

    def span(self):
        ys = [y for _, y in self.landings] + self.plates + list(self.through)
        return min(ys) - VIA_REACH, max(ys) + VIA_REACH

    def shapes(self, x):
        """The line, its jogs to the landings and their pads, as Metal4 boxes."""
        bottom, top = self.span()
        found = [db.Box(x - RISER // 2, bottom, x + RISER // 2, top)]
        for landing, y in self.landings:
            if landing != x:
                found.append(db.Box(min(landing, x) - RISER // 2, y - RISER // 2, max(landing, x) + RISER // 2,
                                    y + RISER // 2))
                found.append(pad(landing, y))
        return found


def pad(x, y):
    """The Metal4 under a landing's Via3, with its end enclosure above and below, so that a line on the next track
    keeps its spacing."""
    return db.Box(x - RISER // 2, y - PAD_REACH, x + RISER // 2, y + PAD_REACH)


def parts_of(device):
    """A switch device's function and side from its name, as cells.switch_devices forms it."""
    base = device.name[:-2]
    if base[-2:] in ("_p", "_n"):
        return base[:-2], base[-1]
    return base, ""


def switch_rows(devices, width):
    """Rows of switch devices, each group's nmos rows below its pmos rows, the p side's devices ahead of the n
    side's within a row."""
    room = layout.usable_width(width)
    rows = []
    for group in SWITCH_GROUPS:
        for kind in ("nmos", "pmos"):
            chosen = []
            for device in devices:
                function, side = parts_of(device)
                if device.kind == kind and function in group:
                    chosen.append((SIDES.index(side), group.index(function), device))
            chosen.sort(key=lambda entry: entry[:2])
            row, used = [], 0.0
            for _, _, device in chosen:
                needed = layout.row_width(device)
                if row and used + needed > room + 1e-9:
                    rows.append(row)
                    row, used = [], 0.0
                row.append(device.name)
                used += needed
            if row:
                rows.append(row)
    placed = {name for row in rows for name in row}
    stray = [device.name for device in devices if device.name not in placed]
    if stray:
        raise LayoutError(f"no switch group holds {', '.join(stray)}")
    return rows


def switch_block(cell, outside, width, sensitive=()):
    """The integrator's switches as a cell of their own, with a port for each net that leaves them. The nets in
    sensitive take no track or lane next to a clock's."""
    nets = []
    for device in cell.devices:
        for net in device.nets.values():
            if net not in nets:
                nets.append(net)
    ports = [net for net in nets if net in outside]
    clocks = [net for net in nets if net in CLOCKS]
    apart = [(net, clock) for net in nets if net in sensitive for clock in clocks]
    return cells.Cell(f"{cell.name}_switches", ports, list(cell.devices), switch_rows(cell.devices, width), apart)


def copied(target, drawing, name):
    """The drawing's top cell copied into another layout, without its labels."""
    child = target.create_cell(name)
    child.copy_tree(drawing.top)
    for spec in layout.TEXTS.values():
        index = target.find_layer(*spec)
        if index is not None:
            child.shapes(index).clear()
    return child


def moved_segments(drawing, dy=0):
    """The Metal3 tracks of a drawing where it stands, dy above the origin."""
    shift = drawing.shift + db.Vector(0, dy)
    return {net: box.moved(shift) for net, box in drawing.segments.items()}


def top_via(box):
    return box.top - VIA_REACH


def bottom_via(box):
    return box.bottom + VIA_REACH


def unit_cell(target, unit):
    variant = target.create_cell("cmim", LIBRARY, {"w": f"{unit[0]:g}u", "l": f"{unit[1]:g}u"})
    if variant is None:
        raise LayoutError(f"the {LIBRARY} library has no cmim PCell")
    plate = db.Region(variant.begin_shapes_rec(target.layer(*LAYERS["MIM"]))).bbox()
    metal = db.Region(variant.begin_shapes_rec(target.layer(*LAYERS["TopMetal1"]))).bbox()
    if plate.width() != nm(unit[0]) or plate.height() != nm(unit[1]) or metal.empty():
        raise LayoutError(f"the kit's cmim PCell drew a plate of {plate.width()} by {plate.height()} nm for a unit "
                          f"of {unit[0]} by {unit[1]} um")
    return variant, plate, metal


def capacitor_order(capacitors):
    def rank(capacitor):
        role, side = capacitor.name.rsplit("_", 1)
        if role not in CAPACITOR_ORDER:
            raise LayoutError(f"no place in the capacitor column for {capacitor.name}")
        return CAPACITOR_ORDER.index(role), SIDES.index(side)
    return sorted(capacitors, key=rank)


def rectangle(cell, target, name, box):
    cell.shapes(target.layer(*LAYERS[name])).insert(box)


def square(cell, target, name, x, y, size):
    rectangle(cell, target, name, db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def choose(risers, width, strips, sensitive=None):
    """An x on the track grid for each line, nearest its landings, so that no two nets' Metal4 come within the
    spacing; the lines of top plates lie between the bounds of strips, so that each strip stays over its Metal5.
    A line of a net in sensitive keeps a free track to each side except towards the other such net of its own
    side and towards a line held at a DC voltage."""
    sensitive = sensitive or {}

    def apart(one, two):
        if one not in sensitive and two not in sensitive or one in QUIET or two in QUIET:
            return METAL4_SPACE
        if sensitive.get(one) is not None and sensitive.get(one) == sensitive.get(two):
            return METAL4_SPACE
        return KEEP_APART

    positions = layout.track_positions(width)

    # every landing's pad is held from the start, so that no other line runs over it
    taken = [(riser.net, [pad(x, y)]) for riser in risers for x, y in riser.landings]

    # sensitive lines go first, and then lines that land on the OTA, from the highest landing down, since its
    # ports share tracks and a line passes every landing below its own
    def order(riser):
        if riser.landings:
            return riser.net not in sensitive, 0, -max(y for _, y in riser.landings), riser.net
        bottom, top = riser.span()
        return riser.net not in sensitive, 1, bottom - top, riser.net

    # a depth-first search in that order, which gives up a choice once a later line has no track left
    queue = sorted(risers, key=order)
    budget = [SEARCH_STEPS]
    if not search(queue, 0, taken, {}, positions, width, strips, sensitive, apart, budget):
        stuck = "the search ran out of its steps" if budget[0] <= 0 else "no choice fits them all"
        raise LayoutError(f"no Metal4 tracks fit the lines of {', '.join(riser.net for riser in queue)}: {stuck}")


def candidates(riser, placed, positions, width, strips, sensitive):
    """The track x of a line in the order tried: nearest its landings, or its placed partner's line."""
    xs = [x for x, _ in riser.landings]
    partners = [placed[net] for net, side in sensitive.items()
                if net in placed and net != riser.net and side == sensitive.get(riser.net)]
    wanted = sum(xs) / len(xs) if xs else partners[0] if partners else width / 2
    low, high = strips if riser.top_plate else (0, width)
    return sorted((x for x in positions if low <= x <= high), key=lambda x: (abs(x - wanted), x))


def fits(riser, x, taken, apart):
    return not any(mine.enlarged(apart(riser.net, net) - 1, apart(riser.net, net) - 1).overlaps(other)
                   for mine in riser.shapes(x) for net, others in taken if net != riser.net for other in others)


def search(queue, index, taken, placed, positions, width, strips, sensitive, apart, budget):
    """Places queue[index:] after the lines before it; True when every line has its x."""
    if index == len(queue):
        return True
    riser = queue[index]
    for x in candidates(riser, placed, positions, width, strips, sensitive):
        budget[0] -= 1
        if budget[0] <= 0:
            return False
        if not fits(riser, x, taken, apart):
            continue
        riser.x = x
        placed[riser.net] = x
        taken.append((riser.net, riser.shapes(x)))

        # every later line must still find a track
        later = queue[index + 1:]
        if all(any(fits(other, each, taken, apart)
                   for each in candidates(other, placed, positions, width, strips, sensitive)) for other in later):
            if search(queue, index + 1, taken, placed, positions, width, strips, sensitive, apart, budget):
                return True
        taken.pop()
        del placed[riser.net]
        riser.x = None
    return False


@dataclasses.dataclass
class Group:
    """A capacitor's plates in the column, with its connections in the gap above them or, where below is set, in
    the gap below."""
    capacitor: object
    bottom: int
    top: int
    below: bool = False

    def bottom_via(self):
        return self.bottom - PLATE_ENCLOSURE // 2 if self.below else self.top + PLATE_ENCLOSURE // 2

    def island(self):
        if self.below:
            return self.bottom - ISLAND[1], self.bottom - ISLAND[0]
        return self.top + ISLAND[0], self.top + ISLAND[1]

    def top_via(self):
        return sum(self.island()) // 2

    def strip(self, inset):
        """The TopMetal1 strip's y, over the whole group and out to the island."""
        if self.below:
            return self.top_via() - TOP_VIA // 2 - TOP_ENCLOSURE, self.top - inset
        return self.bottom + inset, self.top_via() + TOP_VIA // 2 + TOP_ENCLOSURE


def column(capacitors, unit_height, start=0, turn=None):
    """The capacitor groups from the bottom up. A group that would start above turn, the top of the circuits under
    the column, takes its connections below it, nearer the lines that come up to it."""
    groups = []
    for capacitor in capacitor_order(capacitors):
        height = capacitor.units * unit_height + (capacitor.units - 1) * UNIT_SPACE
        if groups:
            previous = groups[-1]
            floor = previous.top + (GROUP_SPACE if previous.below else GROUP_GAP)
        else:
            floor = start + PLATE_ENCLOSURE
        below = turn is not None and floor >= turn
        if below:
            floor = floor - GROUP_SPACE + GROUP_GAP if groups and groups[-1].below else floor + GROUP_GAP
        groups.append(Group(capacitor, floor, floor + height, below))
    return groups


def draw_integrator(cell, width=layout.WIDTH):
    """Lays out an integrator: its OTA drawn as alone at the bottom, its switches above it, and its capacitors in a
    column of whole units over both, joined by Metal4 lines that land on the Metal3 tracks below."""
    if len(cell.instances) != 1:
        raise LayoutError(f"{cell.name}: an integrator holds one OTA, not {len(cell.instances)} subcells")
    instance = cell.instances[0]
    to_cell = instance.connections
    width_nm = nm(width)
    units = {(capacitor.w, capacitor.l) for capacitor in cell.capacitors}
    if len(units) != 1:
        raise LayoutError(f"{cell.name}: the capacitors are not all of one unit")
    amplifier = layout.draw(instance.cell, width)
    capacitor_nets = {net for capacitor in cell.capacitors for net in capacitor.nets.values()}
    guarded = {capacitor.top for capacitor in cell.capacitors if capacitor.name.rsplit("_", 1)[0] in SENSITIVE}
    block = switch_block(cell, set(cell.ports) | set(to_cell.values()) | capacitor_nets, width, guarded)

    # the switches' height before their tracks are held, which only sets how far the lines reach
    trial = layout.draw(block, width, {})
    rise = amplifier.top.bbox().height() + BLOCK_GAP
    above = (rise, rise + trial.top.bbox().height())
    ports = {to_cell[port]: box for port, box in moved_segments(amplifier).items() if port in to_cell}
    inside = set(block.ports)

    target = layout.new_layout()
    variant, plate, plate_metal = unit_cell(target, units.pop())

    # the column starts high enough that each group's connections lie above the OTA's landings of its nets, so
    # that the lines of the nets that share a track in the OTA all run upwards from their landings
    start = 0
    for _ in range(3):
        groups = column(cell.capacitors, plate.height(), start, above[1])
        short = max([top_via(ports[net]) + LANDING_CLEARANCE - min(group.bottom_via(), group.island()[0])
                     for group in groups for net in group.capacitor.nets.values() if net in ports], default=0)
        if short <= 0:
            break
        start += short
    else:
        raise LayoutError(f"{cell.name}: the capacitor column found no start above the OTA's landings")
    risers = {}

    # a plate whose net meets nothing else is left unconnected, as the description has it
    terminals = collections.Counter(net for capacitor in cell.capacitors for net in capacitor.nets.values())
    floating = {net for net, count in terminals.items() if count == 1 and net not in inside and net not in ports}

    def riser(net):
        if net not in inside:
            raise LayoutError(f"{cell.name}: net {net} reaches no switch")
        return risers.setdefault(net, Riser(net, through=above))

    for net in sorted(inside & set(ports)):
        riser(net).landings.append((ports[net].center().x, top_via(ports[net])))
    sensitive = {}
    for group in groups:
        capacitor = group.capacitor
        if capacitor.bottom not in floating:
            riser(capacitor.bottom).plates.append(group.bottom_via())
        if capacitor.top not in floating:
            upper_plate = riser(capacitor.top)
            upper_plate.plates.append(group.top_via())
            upper_plate.top_plate = True
        role, side = capacitor.name.rsplit("_", 1)
        if role in SENSITIVE:
            sensitive[capacitor.top] = side if role != "common" else role
    inset_x, inset_y = plate_metal.left - plate.left, plate_metal.bottom - plate.bottom
    left = (width_nm - plate.width()) // 2
    margin = left - PLATE_ENCLOSURE + TOP_STRIP // 2
    choose(list(risers.values()), width_nm, (margin, width_nm - margin), sensitive)

    # switches with the lines' tracks held
    held = {net: item.x - trial.shift.x for net, item in risers.items()}
    switches = layout.draw(block, width, held)
    if switches.shift.x != trial.shift.x:
        raise LayoutError(f"{cell.name}: the switches moved by {switches.shift.x - trial.shift.x} nm once their "
                          f"tracks were held")
    below = moved_segments(switches, rise)
    for net, item in risers.items():
        if below[net].center().x != item.x:
            raise LayoutError(f"{cell.name}: the track of {net} is not under its line")

        # the line lands on the end of the track that faces the rest of it
        ys = [y for _, y in item.landings] + item.plates
        low, high = bottom_via(below[net]), top_via(below[net])
        if max(ys) <= low:
            item.through = (low,)
        elif min(ys) >= high:
            item.through = (high,)
        else:
            item.through = (low, high)

    top = target.create_cell(cell.name)
    lower = copied(target, amplifier, f"{cell.name}_{instance.cell.name}")
    upper = copied(target, switches, f"{cell.name}_switches")
    top.insert(db.CellInstArray(lower.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(upper.cell_index(), db.Trans(0, rise)))

    # metal4 lines with their vias
    for item in risers.values():
        for shape in item.shapes(item.x):
            rectangle(top, target, "Metal4", shape)
        for x, y in item.landings:
            square(top, target, "Via3", x, y, layout.VIA)
        square(top, target, "Via3", item.x, item.through[0], layout.VIA)

    # plates
    for group in groups:
        capacitor = group.capacitor
        for index in range(capacitor.units):
            y = group.bottom + index * (plate.height() + UNIT_SPACE)
            top.insert(db.CellInstArray(variant.cell_index(), db.Trans(left - plate.left, y - plate.bottom)))
        rectangle(top, target, "Metal5", db.Box(left - PLATE_ENCLOSURE, group.bottom - PLATE_ENCLOSURE,
                                                 left + plate.width() + PLATE_ENCLOSURE, group.top + PLATE_ENCLOSURE))
        rectangle(top, target, "TopMetal1", db.Box(left + inset_x, group.bottom + inset_y,
                                                    left + plate.width() - inset_x, group.top - inset_y))

        # bottom plate down through the enclosure at the gap
        if capacitor.bottom not in floating:
            square(top, target, "Via4", risers[capacitor.bottom].x, group.bottom_via(), layout.VIA)

        # top plate through a strip of TopMetal1 to an island of Metal5 in the gap; the strip runs the group's
        # height, since one that starts at the edge of the plates' TopMetal1 leaves a notch under the width rule
        if capacitor.top in floating:
            continue
        x = risers[capacitor.top].x
        y = group.top_via()
        low, high = group.island()
        rectangle(top, target, "Metal5", db.Box(x - ISLAND_WIDTH // 2, low, x + ISLAND_WIDTH // 2, high))
        square(top, target, "TopVia1", x, y, TOP_VIA)
        square(top, target, "Via4", x, y, layout.VIA)
        low, high = group.strip(inset_y)
        rectangle(top, target, "TopMetal1", db.Box(x - TOP_STRIP // 2, low, x + TOP_STRIP // 2, high))

    # port labels on the Metal3 tracks
    for port in cell.ports:
        found = below[port] if port in below else ports.get(port)
        if found is None:
            raise LayoutError(f"{cell.name}: port {port} has no Metal3 track to be labelled on")
        label = db.Text(port, db.Trans(found.center().x, found.center().y))
        top.shapes(target.layer(*layout.TEXTS["Metal3"])).insert(label)

    bounds = top.bbox()
    shift = db.Vector(-bounds.left, -bounds.bottom)
    top.transform(db.Trans(shift))
    return layout.Drawing(cell, target, top, width_nm, [], {}, {}, {}, shift)


def build(cell, gds_path, width=layout.WIDTH):
    drawing = draw_integrator(cell, width)
    layout.write_gds(drawing, gds_path)
    return drawing
