import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from . import kit, spice

BENCH = kit.ROOT / "benches" / "sampling.sp"
FOLDER = kit.ROOT / "build" / "sampling"
SUBCIRCUIT = "sampler.spice"
PORTS = ("top", "bottom", "in", "cmi", "p1", "p1d", "p1d_b", "vdd", "vss")
FIGURES = ("sampled", "instant")

CORNER = kit.Corner("slow_cold", "ss", 1.08, -40.0)
LIMIT = 0.05e-3
VCMI = 0.35
LENGTH = 0.3
UNIT_WIDTH = 8.0
UNIT_LENGTH = 3.52

# each switch is drawn in as few fingers of 0.15 to 2 um as its width needs, the fingers on the 0.01 um grid
NARROWEST = 0.15
WIDEST = 2.0
MOST_FINGERS = 10

# phase timing in s, edges at their 50 % points
START = 1e-9
HIGH = 40e-9
LEAD = 0.5e-9
LAG = 1e-9
EDGE = 0.2e-9
# the sizes meet the limit with P1 high for 32 ns, so that their time constant may grow by a quarter before the
# 40 ns phase misses it
SIZING_HIGH = 32e-9

# the ideal resistor's memory may lie this far from the hand calculation, relative
RESISTOR_TOLERANCE = 0.02
# the bench's reltol cut tenfold, under which the memory may move by a tenth of the limit
# abstol is raised from 1e-12 A, since reltol=1e-7 alone stopped 6 of 320 runs at P1D's rise with "Timestep too small"
TIGHT_OPTIONS = "method=gear reltol=1e-7 chgtol=1e-18 abstol=1e-10"
TIGHT_AGREEMENT = 0.1 * LIMIT

# PMOS to NMOS finger counts of the transmission gate, of which another one replaces RATIO only where it saves a
# tenth of the total width or more
RATIOS = (1, 2, 3)
RATIO = 2
RATIO_SAVING = 0.1
# top-plate NMOS of the search, as (fingers, finger width in um)
TOP_CHOICES = ((1, 0.15), (1, 0.3), (1, 0.5), (1, 1.0), (1, 2.0), (2, 2.0), (4, 2.0))
# inputs between the given ones, at which the chosen sizes are shown as well
FINER_SPACING = 0.05


class SamplingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    """A sampling capacitor of whole units, the inputs it samples and the bottom plate's two voltages before the
    phase; None stands for the input itself."""
    name: str
    units: int
    inputs: tuple
    previous: tuple

    def __post_init__(self):
        if len(self.previous) != 2:
            raise SamplingError(f"{self.name}: the memory compares two starts, not {len(self.previous)}")

    def starts(self, vin):
        return tuple(vin if voltage is None else voltage for voltage in self.previous)

    def finer(self):
        low, high = min(self.inputs), max(self.inputs)
        count = math.floor((high - low) / FINER_SPACING + 1e-9)
        inputs = [round(low + index * FINER_SPACING, 3) for index in range(count + 1)]
        if inputs[-1] < high:
            inputs.append(high)
        return dataclasses.replace(self, name=f"{self.name}_finer", inputs=tuple(inputs))


CASES = {
    "cs1": Case("cs1", 17, (0.3, 0.45, 0.6, 0.75, 0.9), (0.9, 0.3)),
    # the bottom plates of cs2 are shorted together before the phase, which leaves both at v1's common mode, so
    # its figure is the sample from there against one that starts at the input
    # the inputs lie every 0.05 V, since the gate is weakest between 0.55 and 0.65 V, next to the common mode
    "cs2": Case("cs2", 1, (0.27, 0.32, 0.37, 0.42, 0.47, 0.52, 0.57, 0.62, 0.67, 0.72, 0.77, 0.79), (0.531, None)),
}
# cs2 as though its bottom plates had kept v1's extremes, shown as a bound
UNSHORTED = Case("cs2_unshorted", 1, (0.27, 0.4, 0.531, 0.66, 0.79), (0.79, 0.27))


@dataclasses.dataclass(frozen=True, order=True)
class Width:
    """A switch width drawn as a count of fingers of one width in um."""
    fingers: int
    finger: float

    def __post_init__(self):
        hundredths = self.finger * 100
        if self.fingers < 1 or abs(hundredths - round(hundredths)) > 1e-6 or \
                not NARROWEST - 1e-9 <= self.finger <= WIDEST + 1e-9:
            raise SamplingError(f"{self.fingers} finger(s) of {self.finger} um lie off the 0.01 um grid or outside "
                                f"{NARROWEST} to {WIDEST} um")

    @property
    def width(self):
        return round(self.fingers * self.finger, 2)

    def __str__(self):
        return f"{self.width:g} um ({self.fingers} x {self.finger:g})"


@dataclasses.dataclass(frozen=True)
class Switches:
    """The transmission gate's NMOS, its PMOS of ratio times as many fingers of the same width, and the top-plate
    NMOS, all at LENGTH."""
    gate: Width
    ratio: int
    top: Width

    @property
    def gate_p(self):
        return Width(self.gate.fingers * self.ratio, self.gate.finger)

    @property
    def label(self):
        return (f"gate_{self.gate.fingers}x{self.gate.finger:g}_ratio_{self.ratio}_top_{self.top.fingers}x"
                f"{self.top.finger:g}")

    @property
    def total(self):
        return round(self.gate.width + self.gate_p.width + self.top.width, 2)


def ladder(most=MOST_FINGERS):
    """Every width of as few fingers as it needs, up to the given count, by count and then finger width."""
    found = []
    for count in range(1, most + 1):
        least = max(round(NARROWEST * 100), math.floor(WIDEST * 100 * (count - 1) / count) + 1)
        found += [Width(count, hundredths / 100) for hundredths in range(least, round(WIDEST * 100) + 1)]
    return found


# netlists

def transistor(name, nets, kind, width):
    return (f"{name} {' '.join(nets)} {kit.DEVICES[kind]} w={spice.um(width.width)} l={spice.um(LENGTH)} "
            f"ng={width.fingers}")


def plates(units):
    return [f"xcs_{index} top bottom cap_cmim w={spice.um(UNIT_WIDTH)} l={spice.um(UNIT_LENGTH)}"
            for index in range(1, units + 1)]


def schematic(switches, units):
    """The sampler subcircuit: the top-plate NMOS, the transmission gate and the unit plates of the capacitor."""
    lines = [f".subckt sampler {' '.join(PORTS)}",
             transistor("xtop", ("top", "p1", "cmi", "vss"), "nmos", switches.top),
             transistor("xgate_n", ("bottom", "p1d", "in", "vss"), "nmos", switches.gate),
             transistor("xgate_p", ("bottom", "p1d_b", "in", "vdd"), "pmos", switches.gate_p),
             *plates(units), ".ends sampler"]
    return "\n".join(lines) + "\n"


def resistive(ohms, units):
    """The sampler with an ideal resistor in place of the transmission gate while P1D is high, and the top plate
    tied to vcmi.

    The resistor's conductance follows P1D's edge, so that the exponent counts from the 50 % point of its rise.
    """
    lines = [f".subckt sampler {' '.join(PORTS)}", "vtop top cmi 0",
             f"bgate bottom in i = v(p1d, vss) / {{vdd}} * v(bottom, in) / {ohms:.12g}",
             *plates(units), ".ends sampler"]
    return "\n".join(lines) + "\n"


# decks

def deck(vin, previous, high=HIGH, corner=CORNER, options=None, bench=BENCH):
    """The bench for one run at a corner, with the bottom plate at previous before the phase and, where given, other
    solver options."""
    bench = Path(bench)
    if not bench.is_file():
        raise SamplingError(f"no bench at {bench}")
    title, body = bench.read_text().split("\n", 1)
    values = {"vdd": corner.vdd, "vin": vin, "previous": previous, "vcmi": VCMI, "start": START, "high": high,
              "lead": LEAD, "lag": LAG, "edge": EDGE}
    for name, value in values.items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value:.12g}", body)
        if count != 1:
            raise SamplingError(f"{bench} has no single '.param {name}=' line")
    if options is not None:
        body, count = re.subn(r"(?m)^\.options .*$", f".options {options}", body)
        if count != 1:
            raise SamplingError(f"{bench} has no single .options line")
    head = [title, *corner.lib_lines(), f".temp {corner.temp:g}"]
    return "\n".join(head) + "\n" + body


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def printed(log, names=FIGURES):
    """The figures a run printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        texts = re.findall(rf"(?m)^{name} = (.*?)\s*$", log)
        if len(texts) != 1:
            raise SamplingError(f"the run printed {name} {len(texts)} times, not once")
        if not NUMBER.fullmatch(texts[0]):
            raise SamplingError(f"the run printed {name} = {texts[0]}, which is not a number")
        found[name] = float(texts[0])
    return found


def sampled(log, high):
    """The sampled voltage of a run, once the run is known to have ended at the instant P1 falls."""
    found = printed(log)
    instant = START + high
    if abs(found["instant"] - instant) > 1e-15:
        raise SamplingError(f"the run ended at {found['instant']:.6g} s, not at the sample instant {instant:.6g} s")
    return found["sampled"]


# memory

def largest(differences):
    """The largest magnitude among the differences by input."""
    if not differences:
        raise SamplingError("no differences to take the largest of")
    for vin, value in differences.items():
        if not math.isfinite(value):
            raise SamplingError(f"the memory at {vin:g} V is {value}, not a finite number")
    return max(abs(value) for value in differences.values())


def meets(differences, limit=LIMIT):
    return largest(differences) <= limit


def smallest(entries, passes):
    """The first of ascending entries that passes, by bisection, or None when the last one fails; every entry above
    one that passes is taken to pass."""
    if not entries or not passes(entries[-1]):
        return None
    failing, passing = -1, len(entries) - 1
    while passing - failing > 1:
        middle = (failing + passing) // 2
        if passes(entries[middle]):
            passing = middle
        else:
            failing = middle
    return entries[passing]


def narrowest(widths, passes):
    """The first width of a ladder that passes: the first finger count whose widest fingers pass, then the narrowest
    fingers of that count that pass.

    The bisection stays within one finger count, since an extra finger narrows every finger, and a top-plate NMOS of
    3 x 1.35 um missed the limit where one of 2 x 2 um met it.
    """
    for count in sorted({width.fingers for width in widths}):
        found = smallest([width for width in widths if width.fingers == count], passes)
        if found is not None:
            return found
    return None


class Bench:
    """Runs of the sampling bench under one folder, each of them once."""

    def __init__(self, folder=FOLDER, workers=None, corner=CORNER):
        self.folder = Path(folder)
        self.workers = workers
        self.corner = corner
        self.done = {}
        self.seconds = []

    def differences(self, case, sampler, label, high=HIGH, options=None):
        """The sampled voltage from the first start minus the one from the second, by input, for the text of a
        sampler subcircuit, the schematic's or an extracted one."""
        if not re.search(rf"(?im)^\.subckt sampler {' '.join(PORTS)}\s*$", sampler):
            raise SamplingError(f"{label}: the netlist has no '.subckt sampler {' '.join(PORTS)}'")
        key = (case.name, label, high, options)
        if key in self.done:
            return self.done[key]
        jobs = []
        for vin in case.inputs:
            for start in case.starts(vin):
                folder = self.folder / case.name / label / f"high_{high * 1e9:g}ns" / f"input_{vin:g}_from_{start:g}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / SUBCIRCUIT).write_text(sampler)
                jobs.append((deck(vin, start, high, self.corner, options), folder))
        logs = spice.run_many(jobs, self.workers)
        values = []
        for log, (_, folder) in zip(logs, jobs):
            try:
                values.append(sampled(log, high))
            except SamplingError as error:
                raise SamplingError(f"{folder}: {error}") from None
            self.seconds.append(float((folder / "deck.seconds").read_text()))
        found = {vin: values[2 * index] - values[2 * index + 1] for index, vin in enumerate(case.inputs)}
        self.done[key] = found
        return found

    def switches(self, case, switches, high=HIGH, options=None):
        label = switches.label if options is None else f"{switches.label}_tight"
        return self.differences(case, schematic(switches, case.units), label, high, options)


# hand calculation

def farad(units, corner=CORNER):
    return units * kit.cmim(corner.cap).farad(UNIT_WIDTH, UNIT_LENGTH)


def swing(case):
    """The largest difference between the two starts over the inputs."""
    return max(abs(first - second) for first, second in map(case.starts, case.inputs))


def resistor_check(bench, case, high=HIGH):
    """The memory with an ideal resistor that the hand calculation puts at the limit, and that calculation;
    returns the resistor, the calculation and the simulated memory."""
    capacitance = farad(case.units, bench.corner)
    tracking = high - LEAD
    ohms = round(tracking / (capacitance * math.log(swing(case) / LIMIT)))
    expected = swing(case) * math.exp(-tracking / (ohms * capacitance))
    differences = bench.differences(case, resistive(ohms, case.units), f"resistor_{ohms}", high)
    return ohms, expected, largest(differences)


# sizing

@dataclasses.dataclass
class Sizing:
    """The chosen switches of a case, with the narrowest gate at each ratio and top-plate width of the search."""
    case: Case
    ratio: int
    switches: Switches
    searched: dict
    ratios: dict


def narrowest_gate(bench, case, top, ratio, high=SIZING_HIGH):
    """The narrowest transmission gate of a ratio that meets the limit with a given top-plate NMOS, or None."""
    found = narrowest(ladder(), lambda width: meets(bench.switches(case, Switches(width, ratio, top), high)))
    return None if found is None else Switches(found, ratio, top)


def narrowest_top(bench, case, gate, ratio, high=SIZING_HIGH):
    found = narrowest(ladder(), lambda width: meets(bench.switches(case, Switches(gate, ratio, width), high)))
    return None if found is None else Switches(gate, ratio, found)


def chosen_ratio(searched):
    """RATIO, or the ratio whose least total width lies a tenth or more under RATIO's."""
    least = {}
    for (ratio, _), switches in searched.items():
        if switches is not None:
            least[ratio] = min(least.get(ratio, math.inf), switches.total)
    if not least:
        return None
    best = min(least, key=least.get)
    if RATIO in least and least[best] > (1 - RATIO_SAVING) * least[RATIO]:
        return RATIO
    return best


def size(bench, case):
    """The smallest switches of a case: the narrowest gate at each ratio and top-plate width, the ratio and the top
    width of the least total, then the narrowest top-plate NMOS for that gate."""
    tops = [Width(*choice) for choice in TOP_CHOICES]
    searched = {(ratio, top): narrowest_gate(bench, case, top, ratio) for ratio in RATIOS for top in tops}
    ratio = chosen_ratio(searched)
    if ratio is None:
        raise SamplingError(f"{case.name}: no transmission gate of up to {MOST_FINGERS} NMOS fingers meets "
                            f"{LIMIT * 1e3:g} mV with a top-plate NMOS up to {tops[-1]}")
    best = min((switches for (each, _), switches in searched.items() if each == ratio and switches is not None),
               key=lambda switches: switches.total)
    switches = narrowest_top(bench, case, best.gate, ratio)
    if switches is None:
        raise SamplingError(f"{case.name}: {best.label} met the limit in the search and no top-plate NMOS of up to "
                            f"{MOST_FINGERS} fingers meets it with that gate")
    ratios = {each: narrowest_gate(bench, case, switches.top, each) for each in RATIOS}
    return Sizing(case, ratio, switches, searched, ratios)


def narrower(switches):
    """The next narrower gate and the next narrower top-plate NMOS, where there is one."""
    found = {}
    widths = ladder()
    gates = [width for width in widths if width < switches.gate]
    if gates:
        found["gate"] = Switches(gates[-1], switches.ratio, switches.top)
    tops = [width for width in widths if width < switches.top]
    if tops:
        found["top"] = Switches(switches.gate, switches.ratio, tops[-1])
    return found


# report

def switches_text(switches):
    return f"gate NMOS {switches.gate}, gate PMOS {switches.gate_p}, top NMOS {switches.top}"


def figures_lines(bench, case, switches):
    lines = []
    for high in (HIGH, SIZING_HIGH):
        differences = bench.switches(case, switches, high)
        cells = "  ".join(f"{vin:g} V {value * 1e3:+.5f}" for vin, value in differences.items())
        lines.append(f"    P1 {high * 1e9:g} ns, mV: {cells}  largest {largest(differences) * 1e3:.5f}")
    return lines


def report(bench, sizings, resistors, tight):
    corner = bench.corner
    lines = [f"sampling memory at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, capacitors "
             f"{corner.cap}), limit {LIMIT * 1e3:g} mV",
             f"P1 high {HIGH * 1e9:g} ns between the 50 % points of {EDGE * 1e9:g} ns edges, P1D from "
             f"{LEAD * 1e9:g} ns after P1 rises to {LAG * 1e9:g} ns after it falls, sample at P1's 50 % fall; "
             f"sizes meet the limit with P1 high {SIZING_HIGH * 1e9:g} ns", ""]
    for sizing in sizings:
        case = sizing.case
        starts = " and ".join("the input" if voltage is None else f"{voltage:g} V" for voltage in case.previous)
        lines.append(f"{case.name}: {case.units} unit(s), {farad(case.units, corner) * 1e15:.2f} fF, bottom plate "
                     f"from {starts}")
        lines.append(f"  chosen: {switches_text(sizing.switches)}, PMOS/NMOS {sizing.ratio}")
        lines += figures_lines(bench, case, sizing.switches)
        if case.finer().inputs != case.inputs:
            lines.append("  chosen, inputs between:")
            lines += figures_lines(bench, case.finer(), sizing.switches)
        if case.name == "cs2":
            lines.append(f"  chosen, bottom plate from {UNSHORTED.previous[0]:g} V and {UNSHORTED.previous[1]:g} V:")
            lines += figures_lines(bench, UNSHORTED, sizing.switches)
        for name, switches in narrower(sizing.switches).items():
            lines.append(f"  next narrower {name}: {switches_text(switches)}")
            lines += figures_lines(bench, case, switches)
        lines.append(f"  narrowest gate by ratio and top-plate NMOS at P1 high {SIZING_HIGH * 1e9:g} ns, um, "
                     f"gate NMOS + gate PMOS + top:")
        for (ratio, top), switches in sizing.searched.items():
            shown = "none" if switches is None else \
                f"{switches.gate.width:g} + {switches.gate_p.width:g} + {top.width:g} = {switches.total:g}"
            lines.append(f"    ratio {ratio}, top {top.width:g}: {shown}")
        lines.append("  narrowest gate by ratio at the chosen top-plate NMOS, um:")
        for ratio, switches in sizing.ratios.items():
            shown = "none" if switches is None else f"{switches.gate.width:g} + {switches.gate_p.width:g}"
            lines.append(f"    ratio {ratio}: {shown}")
        lines.append("")
    lines.append(f"ideal resistor in place of the gate, top plate on vcmi, P1 high {HIGH * 1e9:g} ns:")
    for name, (ohms, expected, simulated) in resistors.items():
        lines.append(f"  {name}: R {ohms} ohm, hand {expected * 1e3:.5f} mV, simulated {simulated * 1e3:.5f} mV, "
                     f"{simulated / expected - 1:+.2%}")
    lines.append(f"chosen sizes under .options {TIGHT_OPTIONS}, P1 high {SIZING_HIGH * 1e9:g} ns:")
    for name, (normal, tighter) in tight.items():
        lines.append(f"  {name}: largest {largest(normal) * 1e3:.5f} mV, then {largest(tighter) * 1e3:.5f} mV, "
                     f"moved by {moved(normal, tighter) * 1e3:.5f} mV at most")
    seconds = bench.seconds
    lines.append(f"{len(seconds)} runs, {sum(seconds) / len(seconds):.2f} s each on average, {max(seconds):.1f} s "
                 f"at most")
    return "\n".join(lines) + "\n"


def moved(normal, tighter):
    return max(abs(tighter[vin] - normal[vin]) for vin in normal)


def misses(resistors, tight):
    """The misses of the resistor and solver checks."""
    found = []
    for name, (ohms, expected, simulated) in resistors.items():
        if not abs(simulated / expected - 1) <= RESISTOR_TOLERANCE:
            found.append(f"{name}: the ideal resistor of {ohms} ohm gave {simulated * 1e3:.5f} mV against "
                         f"{expected * 1e3:.5f} mV by hand")
    for name, (normal, tighter) in tight.items():
        if not moved(normal, tighter) <= TIGHT_AGREEMENT:
            found.append(f"{name}: the memory moved by {moved(normal, tighter) * 1e3:.5f} mV under .options "
                         f"{TIGHT_OPTIONS}")
    return found


def main(arguments):
    """Sizes the sampling switches, prints the report and returns the exit code."""
    parser = argparse.ArgumentParser(prog="python -m sail_sizer.sampling",
                                     description="Sizes the sampling switches of the integrators against their "
                                                 "memory of the previous sample.")
    parser.add_argument("--folder", type=Path, default=FOLDER, help=f"run folders under this one (default {FOLDER})")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once")
    parser.add_argument("--cases", nargs="+", choices=list(CASES), default=list(CASES))
    args = parser.parse_args(arguments)
    bench = Bench(args.folder, args.workers)
    try:
        resistors = {name: resistor_check(bench, CASES[name]) for name in args.cases}
        sizings = [size(bench, CASES[name]) for name in args.cases]
        tight = {sizing.case.name: (bench.switches(sizing.case, sizing.switches, SIZING_HIGH),
                                    bench.switches(sizing.case, sizing.switches, SIZING_HIGH, TIGHT_OPTIONS))
                 for sizing in sizings}
        text = report(bench, sizings, resistors, tight)
    except (SamplingError, spice.SimulationError, kit.KitError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    (args.folder / "sampling.txt").write_text(text)
    sys.stdout.write(text)
    found = misses(resistors, tight)
    for miss in found:
        print(f"sampling: {miss}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
