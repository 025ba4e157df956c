import collections
import dataclasses
from pathlib import Path

from . import extracted, loop

# the sides of an integrator, as its nets' names end
SIDES = ("p", "n")


class LoadError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Side:
    """One side of an extracted integrator: the sampling and integrating capacitors with the wiring between their
    own nets, the wiring of the virtual ground to every other net, and the output's other load."""
    sampling: float
    integrating: float
    virtual: float
    output: float


def read(path):
    """Plate counts by their pair of nets, and wiring capacitance by its pair of nets, of one extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"no extracted netlist at {path}")
    plates, wiring = collections.Counter(), collections.Counter()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise LoadError(f"{path}: line {number} is a capacitor without two nets and a value")
            try:
                value = extracted.number(words[3], f"{path}: line {number}")
            except extracted.MergeError as error:
                raise LoadError(str(error)) from None
            wiring[frozenset(words[1:3])] += value
        elif words[0][0] in "Xx" and "cap_cmim" in words:
            plates[frozenset(words[1:3])] += 1
    return plates, wiring


def total(wiring, net):
    return sum(value for pair, value in wiring.items() if net in pair)


def side(plates, wiring, unit, side, common, own):
    """The loads of one side from its plate counts and wiring, less the wiring that the OTA's own extracted netlist
    already holds on its input and output, given by own."""
    top, bottom = f"top_{side}", f"bottom_{side}"
    virtual, output = f"virtual_{side}", f"out{side}"

    def between(one, two):
        return plates[frozenset((one, two))] * unit + wiring[frozenset((one, two))]

    sampling, integrating = between(top, bottom), between(virtual, output)
    if not plates[frozenset((top, bottom))] or not plates[frozenset((virtual, output))]:
        raise LoadError(f"side {side} has no sampling or no integrating plates between {top}, {bottom}, {virtual} "
                        f"and {output}")
    others = sum(value for pair, value in wiring.items() if virtual in pair and output not in pair)
    load = sum(value for pair, value in wiring.items() if output in pair and virtual not in pair)
    return Side(sampling, integrating, max(0.0, others - own[0]), max(0.0, load - own[1]) + common)


def loads(first, second, amplifiers, loop_path):
    """Each OTA's loads from the extracted integrators: the sampling and integrating capacitors, the output load in
    the integration phase, and the effective load of the open-loop bench, all the mean of the sides that hold both
    capacitors. The OTAs' own extracted netlists are given as amplifiers."""
    data, counts, _ = loop.read_loop(loop_path)
    unit = float(data["unit"]["capacitance_ff"]) * 1e-15
    network = dict(zip(("ota1", "ota2"), loop.network_loads(unit, counts)))
    found = {}
    for name, path, amplifier in (("ota1", first, amplifiers[0]), ("ota2", second, amplifiers[1])):
        plates, wiring = read(path)
        _, own = read(amplifier)
        common = max(plates[frozenset(("cmc", f"out{side}"))] for side in SIDES) * unit
        # the p side's virtual ground is the OTA's inverting input
        inputs = {"p": "inn", "n": "inp"}
        # a side without both capacitors, as in a fault that opens one, is left out of the mean
        sides = []
        for each in SIDES:
            try:
                sides.append(side(plates, wiring, unit, each, common + network[name],
                                  (total(own, inputs[each]), total(own, f"out{each}"))))
            except LoadError:
                continue
        if not sides:
            raise LoadError(f"{path}: neither side has sampling and integrating plates between top, bottom, virtual "
                            f"and out nets")
        mean = Side(*(sum(getattr(item, field.name) for item in sides) / len(sides)
                      for field in dataclasses.fields(Side)))
        series = mean.integrating * (mean.sampling + mean.virtual) / (mean.integrating + mean.sampling + mean.virtual)
        found[name] = (mean, mean.output + series)
    return found


def farads(value):
    return f"{value * 1e15:.6g}f"


def text(found, first_line):
    """The include that the OTA benches read after the sizing's bias file and the settling fixture."""
    lines = [f"* {first_line}",
             "* per side, the mean of both: the sampling and integrating capacitors with the wiring between their own "
             "nets, the output's wiring beyond the OTA's own, common CMFB capacitor and summing-network load as "
             "loadN, and the open-loop bench's effective load"]
    for index, name in enumerate(("ota1", "ota2"), 1):
        side_loads, effective = found[name]
        lines.append(f".param cs{index}={farads(side_loads.sampling)} ci{index}={farads(side_loads.integrating)} "
                     f"load{index}={farads(side_loads.output)} {name}_load={farads(effective)}")
    return "\n".join(lines) + "\n"


def write(first, second, amplifiers, loop_path, out, first_line):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(loads(first, second, amplifiers, loop_path), first_line))
    return out
