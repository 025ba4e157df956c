import math
import re
import tomllib
from pathlib import Path

import numpy as np

from . import cells, kit, loop, measure, ota, settle, spice

BENCH = kit.ROOT / "benches" / "ota_ac.sp"
FIGURES = ("vin_cm", "gain_db", "pm_deg", "ugf_mhz", "noise_uv", "current_ua")

# the crossings of the operating range, run outside CI; the last one is the fast and hot corner at the high supply
CROSSINGS = {
    "slow_cold": kit.Corner("slow_cold", "ss", 1.08, -40.0),
    "fast_hot_low": kit.Corner("fast_hot_low", "ff", 1.08, 125.0),
    "slow_bcs": kit.Corner("slow_bcs", "ss", 1.08, 125.0, "bcs", "bcs"),
    "fast_wcs": kit.Corner("fast_wcs", "ff", 1.32, -40.0, "wcs", "wcs"),
    "fast_hot_high": kit.Corner("fast_hot_high", "ff", 1.32, 125.0),
}
CHARACTERISATION = {
    "ota_range": (kit.ROOT / "benches" / "ota_range.sp", ("swing_mv",), ("ota1", "ota2")),
    "ota_settle": (kit.ROOT / "benches" / "ota_settle.sp",
                   ("step_distortion_dbc", "step_distortion_max_dbc", "scatter_uv", "settle_ns"), ("ota1", "ota2")),
    "ota_recovery": (kit.ROOT / "benches" / "ota_recovery.sp", ("recovery_ns", "railed_ns", "excursion_v"), ("ota1",)),
}
# benches whose figures come from the post script's reading of the run folder
POST = {"ota_settle": lambda folder: settle.report(settle.figures(folder)),
        "ota_recovery": lambda folder: recovery_report(recovery(Path(folder) / "ota_recovery.txt"))}
# the recovery bench's steps, their window, and the bands of the rail and of the final value, in s and V
EVENTS = (10e-9, 110e-9)
WINDOW = 95e-9
RAIL_BAND = 0.05
FINAL_BAND = 0.01

# the tool's promise: how far a prediction may lie from ngspice on the schematic
LIMITS = {"gain_db": ("gain_db", 2.0, "dB"), "ugf_mhz": ("gbw_mhz", 0.10, "relative"),
          "pm_deg": ("pm_deg", 5.0, "deg"), "current_ua": ("current_ua", 0.05, "relative")}


class CheckError(Exception):
    pass


def corner_set(names):
    """The corners named: the specification's, the crossings, or single corners of either."""
    groups = {"specification": kit.corners(), "crossings": CROSSINGS}
    every = {**groups["specification"], **CROSSINGS}
    found = {}
    for name in names:
        if name in groups:
            found.update(groups[name])
        elif name in every:
            found[name] = every[name]
        else:
            raise CheckError(f"no corner named {name}; the corners are {', '.join(every)}")
    return found


def deck(corner, cell_files, bias_file, bench=BENCH):
    """The bench at one corner, with the kit's models and the given netlists in place of signoff's."""
    if not Path(bench).is_file():
        raise CheckError(f"no bench at {bench}")
    text = Path(bench).read_text()
    title, body = text.split("\n", 1) if "\n" in text else (text, "")
    if "$ROOT/build/design/ota_bias.spice" not in body or not re.search(r"(?m)^\.param vdd=", body):
        raise CheckError(f"{bench} no longer includes the sizing's bias file or sets a default vdd")
    body = body.replace("$ROOT/build/design/ota_bias.spice", str(Path(bias_file).resolve()))
    # the predictions are of the sizing's own loads, not of the extracted integrators'
    body = re.sub(r"(?m)^\.include \$ROOT/build/design/loads\.spice\n", "", body)
    body = body.replace("$ROOT/", f"{kit.ROOT}/")
    body = re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={corner.vdd}", body)
    head = [title, *corner.lib_lines(), f".temp {corner.temp}"]
    head += [f".include {Path(path).resolve()}" for path in cell_files]
    return "\n".join(head) + "\n" + body


def values(log, cells, figures=FIGURES):
    """Each figure of each cell, in the order the bench prints them."""
    found = {cell: {} for cell in cells}
    for name in figures:
        printed = []
        for text in re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log):
            try:
                value = float(text)
            except ValueError:
                raise CheckError(f"the bench printed {name} = {text}, which is not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"the bench printed {name} = {text}")
            printed.append(value)
        if len(printed) != len(cells):
            raise CheckError(f"the bench printed {name} {len(printed)} times for {len(cells)} cells")
        for cell, value in zip(cells, printed):
            found[cell][name] = value
    return found


def schematic(design_path, bias_file, netlists, folder, corners=None, workers=None):
    """Runs the bench on the schematics at every corner; returns rows of prediction against simulation."""
    sized = ota.read_design(design_path)
    names = list(sized)
    corners = corners or kit.corners()
    files = written_from(design_path, bias_file, netlists)
    jobs = [(deck(corner, files, bias_file), Path(folder) / name) for name, corner in corners.items()]
    logs = spice.run_many(jobs, workers)
    rows = []
    for (name, corner), log in zip(corners.items(), logs):
        simulated = values(log, names)
        for cell in names:
            predicted = sized[cell].predicted.get(name)
            if predicted is None:
                raise CheckError(f"{design_path} has no prediction for {cell} at {name}")
            rows.append((cell, name, predicted, simulated[cell]))
    return rows, misses(rows)


def written_from(design_path, bias_file, netlists):
    """The netlist of each cell of the sizing, once the netlists and the bias file are known to hold that sizing.

    Each netlist is written again from the sizing and compared with the file given, all but the first line, which
    names the source. The bias file must hold the sizing's bench parameters.
    """
    sized = ota.read_design(design_path)
    files = [Path(netlists) / f"{cell}.spice" for cell in sized]
    for path in files:
        if not path.is_file():
            raise CheckError(f"no {path}; `sail-sizer netlists --design {design_path}` writes it")
    if not Path(bias_file).is_file():
        raise CheckError(f"no {bias_file}; `sail-sizer size` writes it beside the sizing")

    # netlists
    for (name, entry), path in zip(sized.items(), files):
        own = spice.netlist(cells.ota(name, entry.parts, entry.pmos_boost, entry.topology), "").split("\n")[1:]
        given = path.read_text().split("\n")[1:]
        if given != own:
            line = next((index for index, (mine, theirs) in enumerate(zip(own, given), 2) if mine != theirs),
                        min(len(own), len(given)) + 2)
            raise CheckError(f"{path} was not written from {design_path}: line {line} differs from the netlist "
                             f"of {name} in that sizing")

    # bias parameters
    lines = Path(bias_file).read_text().split("\n")[1:]
    for name, entry in sized.items():
        try:
            own = ota.bias_line(name, entry.values)
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{design_path} [{name}]: missing or bad bias field {error}") from None
        if own not in lines:
            raise CheckError(f"{bias_file} was not written from {design_path}: it lacks the bench parameters "
                             f"of {name} in that sizing")
    return files


def listed_misses(path):
    """The misses of the list file, as (cell, corner, figure); each entry gives them and a reason."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no list of misses at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    entries = data.get("miss", [])
    if set(data) - {"miss"} or not isinstance(entries, list):
        raise CheckError(f"{path} holds other entries than [[miss]]")
    fields = ("cell", "corner", "figure", "reason")
    found = set()
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != set(fields) or not all(
                isinstance(entry[key], str) and entry[key] for key in fields) or entry["figure"] not in LIMITS:
            raise CheckError(f"{path}: miss {index} must give a cell, a corner, a figure of "
                             f"{', '.join(LIMITS)} and a reason")
        found.add((entry["cell"], entry["corner"], entry["figure"]))
    return found


def unlisted(found, listed):
    """The misses that the list does not name."""
    return [miss for miss in found if miss[:3] not in listed]


def misses(rows):
    """Each figure whose prediction lies further from the simulation than the tool promises."""
    found = []
    for cell, corner, predicted, simulated in rows:
        for figure, (key, limit, unit) in LIMITS.items():
            guess, value = predicted[key], simulated[figure]
            difference = guess - value if unit != "relative" else (guess - value) / value
            if not abs(difference) <= limit:
                shown = f"{difference:+.1%}" if unit == "relative" else f"{difference:+.2f} {unit}"
                found.append((cell, corner, figure, shown))
    return found


def report(rows, found, listed=frozenset()):
    lines = ["cell  corner   gain dB (pred/sim)  GBW MHz (pred/sim)  PM deg (pred/sim)  current uA (pred/sim)"
             "  noise uV (pred/sim)  vin_cm V"]
    for cell, corner, predicted, simulated in rows:
        lines.append(f"{cell:5} {corner:8} {predicted['gain_db']:7.2f} {simulated['gain_db']:7.2f}    "
                     f"{predicted['gbw_mhz']:7.2f} {simulated['ugf_mhz']:7.2f}     "
                     f"{predicted['pm_deg']:6.2f} {simulated['pm_deg']:6.2f}      "
                     f"{predicted['current_ua']:6.2f} {simulated['current_ua']:6.2f}        "
                     f"{predicted['noise_uv']:6.2f} {simulated['noise_uv']:6.2f}       {simulated['vin_cm']:.4f}")
    lines.append("")
    lines += [f"miss: {cell} {corner} {figure} off by {shown}" + " (listed)" * ((cell, corner, figure) in listed)
              for cell, corner, figure, shown in found]
    lines.append(f"{len(found)} prediction(s) outside the tool's limits, {len(unlisted(found, listed))} not listed")
    return "\n".join(lines) + "\n"


TRANSIENT = re.compile(r"(?m)^\.tran (\S+) (\S+) (\S+) (\S+)$")
TOLERANCE = re.compile(r"(?m)^(\.options\b.*?\breltol=)(\S+)")


def transient_settings(text, reltol=None, max_step=None):
    """A deck with another reltol and largest time step in its .options and .tran lines, for convergence runs."""
    if reltol is not None:
        if not TOLERANCE.search(text):
            raise CheckError("the bench sets no reltol in its .options line")
        text = TOLERANCE.sub(lambda found: found.group(1) + reltol, text)
    if max_step is not None:
        if len(TRANSIENT.findall(text)) != 1:
            raise CheckError("the bench has no single .tran line with a largest time step")
        text = TRANSIENT.sub(lambda found: f".tran {found.group(1)} {found.group(2)} {found.group(3)} {max_step}", text)
    return text


def characterise(netlists, bias_file, folder, corners, benches=None, reltol=None, max_step=None, workers=None):
    """The characterisation benches and ota_ac at the given corners, as rows of (bench, corner, cell, figures);
    reltol and max_step replace the settings of ota_settle."""
    every = {"ota_ac": (BENCH, FIGURES, ("ota1", "ota2")), **CHARACTERISATION}
    unknown = sorted(set(benches or ()) - set(every))
    if unknown:
        raise CheckError(f"no bench named {', '.join(unknown)}; the benches are {', '.join(every)}")
    benches = {name: every[name] for name in (benches or every)}
    jobs, keys = [], []
    for bench, (path, _, cells) in benches.items():
        files = [Path(netlists) / f"{cell}.spice" for cell in cells]
        for path_of in files + [Path(bias_file)]:
            if not path_of.is_file():
                raise CheckError(f"no {path_of}")
        for name, corner in corners.items():
            text = deck(corner, files, bias_file, path)
            if bench == "ota_settle" and (reltol is not None or max_step is not None):
                text = transient_settings(text, reltol, max_step)
            jobs.append((text, Path(folder) / bench / name))
            keys.append((bench, name))
    rows = []
    for (bench, name), log, (_, run_folder) in zip(keys, spice.run_many(jobs, workers), jobs):
        if bench in POST:
            try:
                log += POST[bench](run_folder)
            except (settle.SettleError, loop.LoopError, measure.MeasureError) as error:
                raise CheckError(f"{bench} at {name}: {error}") from None
        _, figures, cells = benches[bench]
        seconds = float((run_folder / "deck.seconds").read_text())
        for cell, found in values(log, cells, figures).items():
            rows.append((bench, name, cell, {**found, "seconds": seconds}))
    return rows


def recovery(path):
    """How long the booster outputs of the recovery bench take to come back after each step, from its record.

    A gate that comes within RAIL_BAND of a rail has railed; it has recovered at the last time it lies more than
    FINAL_BAND from its value at the end of the window. Returns the longest recovery, the longest time at a rail
    and the largest excursion from the final value, in s, s and V.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no record {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if data.shape[1] != 6 or data.shape[0] < 100 or not np.isfinite(data).all():
        raise CheckError(f"{path}: expected columns of time, vdd and two gates over the run")
    time, vdd = data[:, 0], data[:, 1]
    longest = railed_for = excursion = 0.0
    for start in EVENTS:
        inside = (time > start) & (time <= start + WINDOW)
        if inside.sum() < 10 or time[-1] < start + WINDOW:
            raise CheckError(f"{path}: the record ends before {(start + WINDOW) * 1e9:.0f} ns")
        for column in (3, 5):
            moment, gate, supply = time[inside], data[inside, column], vdd[inside]
            final = gate[-1]
            away = np.abs(gate - final)
            excursion = max(excursion, float(away.max()))
            rail = (gate < RAIL_BAND) | (gate > supply - RAIL_BAND)
            if not rail.any():
                continue
            railed_for = max(railed_for, float(np.diff(moment)[rail[1:]].sum()))
            left = moment[np.flatnonzero(rail)[-1]]
            outside = np.flatnonzero(away > FINAL_BAND)
            settled = moment[outside[-1]] if outside.size else left
            longest = max(longest, float(settled - left))
    return longest, railed_for, excursion


def recovery_report(found):
    longest, railed_for, excursion = found
    return f"recovery_ns = {longest * 1e9:.3f}\nrailed_ns = {railed_for * 1e9:.3f}\nexcursion_v = {excursion:.4f}\n"


BOOSTER = re.compile(r"(?m)^x([np])boost_([pn])_\w+\n(?:\+.*\n)+")


def ideal_boosters(text):
    """An OTA netlist whose boosters are ideal: each cascode gate follows its sense node at once.

    Every booster device goes, and a behavioural source of gain 1000, clamped to the rails, drives the gate in
    its place, so that a settling run shows the main amplifier's limit apart from the boosters'.
    """
    found = sorted({(family, side) for family, side in BOOSTER.findall(text)})
    if not found:
        raise CheckError("the netlist has no booster devices")
    end = re.search(r"(?im)^\.ends\b", text)
    if not end:
        raise CheckError("the netlist has no .ends")
    sources = []
    for family, side in found:
        sense, reference, gate = (f"fold_{side}", "vrn", f"ngate_{side}") if family == "n" else \
            (f"top_{side}", "vrp", f"pgate_{side}")
        sources.append(f"b{family}boost_{side} {gate} vss v = max(v(vss), min(v(vdd), "
                       f"0.6 + 1000 * (v({reference}) - v({sense}))))\n")
    body = re.sub(r"\n{3,}", "\n\n", BOOSTER.sub("", text[:end.start()]))
    return body + "".join(sources) + text[end.start():]


def characterisation_report(rows):
    lines = []
    for bench, corner, cell, found in rows:
        lines.append(f"{bench:10} {corner:14} {cell:5} " + "  ".join(f"{name} {value:.4g}" for name, value in found.items()))
    return "\n".join(lines) + "\n"
