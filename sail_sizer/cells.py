import dataclasses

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


@dataclasses.dataclass
class Cell:
    """A cell as both views see it: ports in order, devices, and rows of device names from the bottom up."""
    name: str
    ports: list
    devices: list
    rows: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: two devices share a name")
        placed = [name for row in self.rows for name in row]
        if self.rows and sorted(placed) != sorted(names):
            raise CellError(f"{self.name}: the rows do not place every device exactly once")
        nets = {net for device in self.devices for net in device.nets.values()}
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise CellError(f"{self.name}: ports {', '.join(missing)} reach no device")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CellError(f"{self.name}: no device {name}")

    @property
    def nets(self):
        found = []
        for device in self.devices:
            for net in device.nets.values():
                if net not in found:
                    found.append(net)
        return found


# the gain-boosted folded-cascode OTA

OTA_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "vbp", "vbn", "vrn", "vrp"]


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
        (f"{prefix}_comp", f"{family}_comp", other, output, other),
    ]


def ota(name, parts, pmos_boost=True):
    """The OTA cell of one sizing: parts maps each role to its kind, w, l, ng and instances."""
    entries = [("bias_p", "bias_p", "vbp", "vbp", "vdd"), ("bias_n", "bias_n", "vbn", "vbn", "vss"),
               ("tail", "tail", "tail", "vbp", "vdd")]
    for side, other in (("p", "n"), ("n", "p")):
        fold, top, output = f"fold_{side}", f"top_{side}", f"out{side}"
        ngate, pgate = f"ngate_{side}", (f"pgate_{side}" if pmos_boost else "vrp")
        entries += [
            (f"input_{side}", "input", fold, f"in{other}", "tail"),
            (f"sink_{side}", "sink", fold, "cmc", "vss"),
            (f"ncascode_{side}", "ncascode", output, ngate, fold),
            (f"pcascode_{side}", "pcascode", output, pgate, top),
            (f"source_{side}", "source", top, "vbp", "vdd"),
        ]
        entries += booster_devices(f"nboost_{side}", "pmos", fold, "vrn", ngate)
        if pmos_boost:
            entries += booster_devices(f"pboost_{side}", "nmos", top, "vrp", pgate)

    devices = []
    for device, role, drain, gate, source in entries:
        part = parts[role]
        bulk = "vdd" if part.kind == "pmos" else "vss"
        count = part.instances
        if count < 1 or part.ng % count:
            raise CellError(f"{name}: part {role} has {part.ng} fingers, which do not split over {count} instances")
        for index in range(count):
            label = device if count == 1 else f"{device}_{index + 1}"
            devices.append(Device(label, part.kind, drain, gate, source, bulk, part.w / count, part.l,
                                  part.ng // count))
    return Cell(name, list(OTA_PORTS), devices, ota_rows(devices))


def ota_rows(devices):
    """One device a row, in well regions ordered so that the fold nodes and the boosters' inner nets stay short.

    From the bottom: the boosters' NMOS, the boosters' PMOS with their sense devices on top, the input pair,
    the sinks and NMOS cascodes, then the PMOS cascodes, sources, tail and bias diode. The boosters' outputs
    run the furthest, and they carry the compensation capacitors anyway.
    """
    groups = [
        ("nmos", "nboost_p_"), ("nmos", "nboost_n_"), ("nmos", "pboost_p_"), ("nmos", "pboost_n_"),
        ("pmos", "pboost_p_"), ("pmos", "pboost_n_"), ("pmos", "nboost_p_"), ("pmos", "nboost_n_"),
        ("pmos", "input_"),
        ("nmos", "sink_"), ("nmos", "ncascode_"), ("nmos", "bias_n"),
        ("pmos", "pcascode_"), ("pmos", "source_"), ("pmos", "tail"), ("pmos", "bias_p"),
    ]
    # inside a booster, the rows nearest the next region come last
    within = ("comp", "push", "turn", "right", "left", "tail", "pull", "mirror", "reference", "sense")

    def rank(device):
        group = next(index for index, (kind, prefix) in enumerate(groups)
                     if device.kind == kind and device.name.startswith(prefix))
        role = device.name.split("_")[2] if "boost_" in device.name else ""
        return (group, within.index(role) if role in within else 0, device.name)

    ordered = sorted(devices, key=rank)
    inputs = [device for device in ordered if device.name.startswith("input_")]
    if inputs:
        first = ordered.index(inputs[0])
        halves = ([device for device in inputs if device.name.startswith("input_p")],
                  [device for device in inputs if device.name.startswith("input_n")])
        mixed = []
        for index, (left, right) in enumerate(zip(*halves)):
            mixed += [left, right] if index % 2 == 0 else [right, left]
        ordered[first:first + len(inputs)] = mixed
    return [[device.name] for device in ordered]
