import dataclasses
import math

from . import kit


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """One kit transistor, drawn as one PCell instance. Sizes are in um, w is the total of all fingers."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        if self.kind not in kit.DEVICES:
            raise CellError(f"{self.name}: unknown device kind {self.kind!r}")
        if self.ng < 1 or self.w / self.ng < 0.15 or self.l < 0.13:
            raise CellError(f"{self.name}: w={self.w} l={self.l} ng={self.ng} is below the kit's minimum")

    @property
    def model(self):
        return kit.DEVICES[self.kind]

    @property
    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A cap_cmim of whole units, drawn as that many unit plates; the top plate is the first terminal."""
    name: str
    top: str
    bottom: str
    units: int
    w: float
    l: float

    def __post_init__(self):
        if self.units < 1:
            raise CellError(f"{self.name}: a capacitor needs one unit or more, not {self.units}")
        if self.w < 1.14 or self.l < 1.14:
            raise CellError(f"{self.name}: a unit plate of {self.w} x {self.l} um is under the kit's 1.14 um")

    @property
    def nets(self):
        return {"top": self.top, "bottom": self.bottom}


@dataclasses.dataclass(frozen=True)
class Instance:
    """A subcell placed in a cell, with the net of the cell on each port of the subcell."""
    name: str
    cell: object
    connections: dict

    def __post_init__(self):
        ports = list(self.cell.ports)
        if sorted(self.connections) != sorted(ports):
            raise CellError(f"{self.name}: the connections name {', '.join(sorted(self.connections))}, and "
                            f"{self.cell.name} has the ports {', '.join(ports)}")

    @property
    def nets(self):
        return {port: self.connections[port] for port in self.cell.ports}


@dataclasses.dataclass
class Cell:
    """A cell as both views see it: ports in order, devices, rows of device names from the bottom up, pairs
    of nets that the layout keeps off neighbouring tracks, capacitors and subcells."""
    name: str
    ports: list
    devices: list
    rows: list = dataclasses.field(default_factory=list)
    apart: list = dataclasses.field(default_factory=list)
    capacitors: list = dataclasses.field(default_factory=list)
    instances: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        names = [item.name for item in self.devices + self.capacitors + self.instances]
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: two devices share a name")
        placed = [name for row in self.rows for name in row]
        if self.rows and sorted(placed) != sorted(device.name for device in self.devices):
            raise CellError(f"{self.name}: the rows do not place every device exactly once")
        nets = set(self.nets)
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise CellError(f"{self.name}: ports {', '.join(missing)} reach no device")
        strays = sorted({net for pair in self.apart for net in pair} - nets)
        if strays:
            raise CellError(f"{self.name}: nets {', '.join(strays)} to be kept apart reach no device")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CellError(f"{self.name}: no device {name}")

    @property
    def nets(self):
        found = []
        for item in self.devices + self.capacitors + self.instances:
            for net in item.nets.values():
                if net not in found:
                    found.append(net)
        return found


# the gain-boosted folded-cascode OTA

OTA_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "vbp", "vbn", "vrn", "vrp"]
TOPOLOGIES = ("recycling", "folded")


def booster_devices(prefix, kind, sense, reference, output):
    """A single-ended current-mirror amplifier whose output falls when its sense input rises."""
    rail, other = ("vdd", "vss") if kind == "pmos" else ("vss", "vdd")
    tail_gate = "vbp" if kind == "pmos" else "vbn"
    family = "nbooster" if kind == "pmos" else "pbooster"
    common, left, right, mirror = (f"{prefix}_{name}" for name in ("common", "left", "right", "mirror"))
    return [
        (f"{prefix}_tail", f"{family}_tail", common, tail_gate, rail),
        (f"{prefix}_sense", f"{family}_input", left, sense, common),
        (f"{prefix}_reference", f"{family}_input", right, reference, common),
        (f"{prefix}_left", f"{family}_load", left, left, other),
        (f"{prefix}_right", f"{family}_load", right, right, other),
        (f"{prefix}_turn", f"{family}_load", mirror, left, other),
        (f"{prefix}_mirror", f"{family}_mirror", mirror, mirror, rail),
        (f"{prefix}_pull", f"{family}_mirror", output, mirror, rail),
        (f"{prefix}_push", f"{family}_load", output, right, other),
    ]


def ota(name, parts, pmos_boost=True, topology="recycling"):
    """The OTA cell of one sizing: parts maps each role to its kind, w, l, ng and instances.

    In the recycling topology each input is split in two: one half feeds its own fold node, the other feeds the
    diode of the opposite side's mirror, whose sink recycles that current into the fold node. The common-mode
    control drives the PMOS sources in both topologies.
    """
    if topology not in TOPOLOGIES:
        raise CellError(f"{name}: unknown topology {topology!r}")
    entries = [("bias_p", "bias_p", "vbp", "vbp", "vdd"), ("bias_n", "bias_n", "vbn", "vbn", "vss"),
               ("tail", "tail", "tail", "vbp", "vdd")]
    apart = []
    for side, other in (("p", "n"), ("n", "p")):
        fold, top, output = f"fold_{side}", f"top_{side}", f"out{side}"
        ngate, pgate = f"ngate_{side}", (f"pgate_{side}" if pmos_boost else "vrp")
        entries.append((f"input_{side}", "input", fold, f"in{other}", "tail"))
        if topology == "recycling":
            mirror = f"mirror_{side}"
            entries += [(f"cross_{side}", "input", mirror, f"in{side}", "tail"),
                        (f"recycling_{side}", "recycling", mirror, mirror, "vss"),
                        (f"sink_{side}", "sink", fold, mirror, "vss")]
        else:
            entries.append((f"sink_{side}", "sink", fold, "vbn", "vss"))
        entries += [
            (f"ncascode_{side}", "ncascode", output, ngate, fold),
            (f"pcascode_{side}", "pcascode", output, pgate, top),
            (f"source_{side}", "source", top, "cmc", "vdd"),
        ]
        entries += booster_devices(f"nboost_{side}", "pmos", fold, "vrn", ngate)
        boosters = [(f"nboost_{side}", fold, ngate)]
        if pmos_boost:
            entries += booster_devices(f"pboost_{side}", "nmos", top, "vrp", pgate)
            boosters.append((f"pboost_{side}", top, pgate))

        # a booster's sense input and output each coupled to its left diode, or to each other, form paths
        # around its inverting stages, and the booster loops of an extracted ota1 rang near 250 MHz
        for prefix, sense, gate in boosters:
            apart += [(sense, f"{prefix}_left"), (gate, f"{prefix}_left"), (sense, gate)]

    devices = []
    for device, role, drain, gate, source in entries:
        if role not in parts:
            raise CellError(f"{name}: no part {role}")
        part = parts[role]
        bulk = "vdd" if part.kind == "pmos" else "vss"
        count = part.instances
        if count < 1 or part.ng < count:
            raise CellError(f"{name}: part {role} has {part.ng} fingers, which do not split over {count} instances")
        # the first instances take one finger more where the fingers do not split evenly
        finger = part.w / part.ng
        for index in range(count):
            label = device if count == 1 else f"{device}_{index + 1}"
            fingers = part.ng // count + (index < part.ng % count)
            devices.append(Device(label, part.kind, drain, gate, source, bulk, round(finger * fingers, 6), part.l,
                                  fingers))
    # the common-mode control moves with the outputs in the integrator, and a neighbour of one input only would
    # couple it into that input alone
    apart += [("cmc", "inp"), ("cmc", "inn")]
    return Cell(name, list(OTA_PORTS), devices, ota_rows(devices), apart)


def ota_rows(devices):
    """One device a row, the n side's rows a mirror image of the p side's about the PMOS core.

    From the bottom: the NMOS bias diode, the p side's boosters as blocks of their PMOS and NMOS rows, its NMOS
    cascode, sink and mirror diode, then the PMOS core with the p side's cascode, source, input and cross devices,
    the tail round the PMOS bias diode, and the n side's devices in the reverse order. The n side's NMOS rows and
    boosters follow above the core. A net and its twin on the other side then span mirrored rows, so that the
    two halves see the same wiring. A booster's inner nets and output carry only its devices' small capacitances,
    so their wiring would set its speed.
    """
    below = [("pmos", "pboost_p_"), ("nmos", "pboost_p_"), ("pmos", "nboost_p_"), ("nmos", "nboost_p_"),
             ("nmos", "ncascode_p"), ("nmos", "sink_p"), ("nmos", "recycling_p"),
             ("pmos", "pcascode_p"), ("pmos", "source_p"), ("pmos", "input_p"), ("pmos", "cross_p")]
    above = [(kind, prefix.replace("_p", "_n")) for kind, prefix in reversed(below)]
    groups = [("nmos", "bias_n")] + below + [("pmos", "tail"), ("pmos", "bias_p")] + above
    # inside a booster, the output devices sit at the boundary next to the cascodes
    within = {"nmos": ("left", "turn", "right", "push"), "pmos": ("pull", "mirror", "sense", "reference", "tail")}

    def rank(device):
        group = next(index for index, (kind, prefix) in enumerate(groups)
                     if device.kind == kind and device.name.startswith(prefix))
        role = device.name.split("_")[2] if "boost_" in device.name else ""
        order = within[device.kind]
        return (group, order.index(role) if role in order else 0, device.name)

    ordered = sorted(devices, key=rank)

    # below the cascodes each booster group turns round, so that the outputs still face them
    for prefix in ("nboost_p_", "pboost_p_"):
        for kind in ("nmos", "pmos"):
            run = [index for index, device in enumerate(ordered)
                   if device.kind == kind and device.name.startswith(prefix)]
            if run:
                ordered[run[0]:run[-1] + 1] = ordered[run[0]:run[-1] + 1][::-1]

    # the pmos bias diode in the middle of the tail
    tail = [device for device in ordered if device.name.startswith("tail")]
    bias = [device for device in ordered if device.name.startswith("bias_p")]
    ordered = [device for device in ordered if device not in bias]
    middle = ordered.index(tail[len(tail) // 2])
    ordered[middle:middle] = bias
    return [[device.name] for device in ordered]


# the switched-capacitor integrators

PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]
INTEGRATOR_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcmi", "vcmo", *PHASES, "reset", "resetb",
                    "vbp", "vbn", "vrn", "vrp"]
DAC_PORTS = ["vrefp", "vrefn", "bit", "bitb"]
SWITCH_LENGTH = 0.3
FINGER_LIMIT = 2.0
SWITCH_ROLES = ("input", "reference", "steering", "top", "cmfb", "reset")
CAPACITOR_ROLES = ("sampling", "integrating", "common", "refresh")


@dataclasses.dataclass(frozen=True)
class Switch:
    """The widths in um of a switch's nmos and pmos at L = 0.3 um; a width of 0 leaves that device out."""
    nmos: float
    pmos: float = 0.0

    def __post_init__(self):
        if self.nmos < 0 or self.pmos < 0 or not (self.nmos or self.pmos):
            raise CellError(f"a switch of nmos {self.nmos} um and pmos {self.pmos} um has no device")


def finger_count(width):
    """The fewest fingers of at most FINGER_LIMIT that split a width into fingers on the kit's grid: 5 nm, or
    10 nm under 0.3 um."""
    nanometres = round(width * 1000)
    for fingers in range(max(1, math.ceil(width / FINGER_LIMIT - 1e-9)), nanometres // 150 + 1):
        finger, rest = divmod(nanometres, fingers)
        if not rest and finger % (10 if finger < 300 else 5) == 0:
            return fingers
    raise CellError(f"a switch of {width} um splits into no fingers on the kit's grid")


def switch_devices(name, a, b, on, off, switch):
    """A switch between a and b, closed while on is high and off is low."""
    found = []
    for kind, gate, width, bulk in (("nmos", on, switch.nmos, "vss"), ("pmos", off, switch.pmos, "vdd")):
        if width:
            found.append(Device(f"{name}_{kind[0]}", kind, a, gate, b, bulk, width, SWITCH_LENGTH,
                                finger_count(width)))
    return found


def integrator(name, ota_cell, units, unit, switches, first=True):
    """A fully differential switched-capacitor integrator around one OTA cell, with bottom-plate sampling.

    units gives the unit count of each capacitor role per side, unit the plate's (w, l) in um, and switches a
    Switch for each switch role. The first integrator samples its input in P1 and takes the DAC reference that
    the bit selects in P2; the second samples its input in P1 and shorts its two bottom plates in P2. The
    dynamic CMFB holds its common capacitors from the outputs to cmc and refreshes its other two between vcmo
    and vbp in P2. reset ties the OTA inputs to vcmi and the outputs to vcmo, charges every CMFB capacitor to
    its operating voltage, with the bias already up, and holds the sampling capacitors as P1 does.
    """
    missing = [role for role in SWITCH_ROLES if role not in switches and (first or role != "steering")]
    missing += [role for role in CAPACITOR_ROLES if role not in units]
    if missing:
        raise CellError(f"{name}: no size for {', '.join(missing)}")
    ports = INTEGRATOR_PORTS + (DAC_PORTS if first else [])
    devices, capacitors = [], []

    def capacitor(label, top, bottom, role):
        capacitors.append(Capacitor(label, top, bottom, units[role], *unit))

    for side, other in (("p", "n"), ("n", "p")):
        bottom, top, virtual, output = f"bottom_{side}", f"top_{side}", f"virtual_{side}", f"out{side}"

        # sampling and integration
        devices += switch_devices(f"input_{side}", f"in{side}", bottom, "p1d", "p1db", switches["input"])
        devices += switch_devices(f"sample_{side}", top, "vcmi", "p1", "p1b", switches["top"])
        devices += switch_devices(f"integrate_{side}", top, virtual, "p2", "p2b", switches["top"])
        capacitor(f"sampling_{side}", top, bottom, "sampling")
        capacitor(f"integrating_{side}", virtual, output, "integrating")
        if first:
            dac = f"dac_{side}"
            high, low = ("bit", "bitb") if side == "p" else ("bitb", "bit")
            devices += switch_devices(f"reference_{side}", bottom, dac, "p2d", "p2db", switches["reference"])
            devices += switch_devices(f"high_{side}", dac, "vrefp", high, low, switches["steering"])
            devices += switch_devices(f"low_{side}", dac, "vrefn", low, high, switches["steering"])

        # dynamic common-mode feedback
        near, far = f"refresh_out_{side}", f"refresh_cmc_{side}"
        capacitor(f"common_{side}", "cmc", output, "common")
        capacitor(f"refresh_{side}", far, near, "refresh")
        devices += switch_devices(f"refresh_out_{side}", near, output, "p1", "p1b", switches["cmfb"])
        devices += switch_devices(f"refresh_cmc_{side}", far, "cmc", "p1", "p1b", switches["cmfb"])
        devices += switch_devices(f"charge_out_{side}", near, "vcmo", "p2", "p2b", switches["cmfb"])
        devices += switch_devices(f"charge_cmc_{side}", far, "vbp", "p2", "p2b", switches["cmfb"])

        # reset, with the sampling capacitor's plates held as in P1 so that no node floats
        devices += switch_devices(f"reset_input_{side}", virtual, "vcmi", "reset", "resetb",
                                  Switch(switches["reset"].nmos))
        devices += switch_devices(f"reset_top_{side}", top, "vcmi", "reset", "resetb", switches["top"])
        devices += switch_devices(f"reset_bottom_{side}", f"in{side}", bottom, "reset", "resetb", switches["input"])
        devices += switch_devices(f"reset_output_{side}", output, "vcmo", "reset", "resetb", switches["reset"])
        devices += switch_devices(f"reset_refresh_out_{side}", near, "vcmo", "reset", "resetb", switches["reset"])
        devices += switch_devices(f"reset_refresh_cmc_{side}", far, "vbp", "reset", "resetb", switches["reset"])
    devices += switch_devices("reset_cmc", "cmc", "vbp", "reset", "resetb", switches["reset"])
    if not first:
        devices += switch_devices("short", "bottom_p", "bottom_n", "p2d", "p2db", switches["reference"])

    # the p side's output is driven from the OTA's inverting input
    connections = {port: port for port in ota_cell.ports}
    connections.update({"inp": "virtual_n", "inn": "virtual_p", "outp": "outp", "outn": "outn", "cmc": "cmc"})
    return Cell(name, ports, devices, capacitors=capacitors, instances=[Instance("ota", ota_cell, connections)])
