import concurrent.futures
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import kit

ERRORS = re.compile(r"^(?:.*\berror\b.*|.*Timestep too small.*|.*singular matrix.*|.*simulation\(s\) aborted.*"
                    r"|.*no such vector.*|.*could not find a valid modelname.*|.*failed!.*|.*ignored!.*)$",
                    re.IGNORECASE | re.MULTILINE)

# a hang guard only: every deck is bounded by its own sweep counts
HANG_SECONDS = 3600
# caps the workers of every command and test below the cores, as the Makefile's WORKERS does
WORKERS = "SAIL_SIZER_WORKERS"


class SimulationError(Exception):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def prepare(folder):
    """A run folder with the kit's start-up file, limited to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.spiceinit().read_text()
    # ten digits in the records, with which the figures equal signoff's; the default nine moved ota_settle by 0.3 dB
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\nset numdgt=10\n")
    return folder


def run(deck, folder, name="deck"):
    """Runs one deck in batch mode in its own folder and returns its log."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        done = subprocess.run([ngspice(), "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice did not finish in {HANG_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    (folder / f"{name}.seconds").write_text(f"{time.monotonic() - started:.1f}\n")
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {done.returncode}\n{tail(log)}")
    found = ERRORS.search(log)
    if found:
        raise SimulationError(f"{path}: {found.group(0).strip()}\n{tail(log)}")
    return log


def tail(text, lines=15):
    return "\n".join(text.strip().split("\n")[-lines:])


def cores():
    """The cores this process may run on, which a CI runner may set below the machine's count, or fewer where
    SAIL_SIZER_WORKERS asks for fewer."""
    available = len(os.sched_getaffinity(0)) or 1
    asked = os.environ.get(WORKERS)
    if asked is None:
        return available
    if not re.fullmatch(r"[1-9][0-9]*", asked):
        raise SimulationError(f"{WORKERS} must be a whole number of workers above 0, not {asked!r}")
    return min(int(asked), available)


def run_many(jobs, workers=None):
    """Runs (deck, folder) pairs over the cores, one ngspice thread each, and returns their logs in order."""
    workers = workers or cores()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder) for deck, folder in jobs]
        return [future.result() for future in futures]


def measures(log):
    """Values printed as 'name = number' by meas, print or echo."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.\[\]@#()]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b",
                             log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ASCII, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file at {path}")
    data = path.read_bytes()

    def line_at(offset):
        end = data.find(b"\n", offset)
        if end < 0:
            raise SimulationError(f"{path}: the header has no data section")
        return data[offset:end].decode("latin-1"), end + 1

    header = {}
    names = []
    offset = 0
    while True:
        line, offset = line_at(offset)
        if line.startswith("Variables:"):
            for _ in range(count_of(header, "no. variables", path)):
                line, offset = line_at(offset)
                fields = line.split()
                if len(fields) < 3:
                    raise SimulationError(f"{path}: a variable line is garbled")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    count, points = count_of(header, "no. variables", path), count_of(header, "no. points", path)
    if len(names) != count:
        raise SimulationError(f"{path}: the header names {len(names)} of its {count} variables")
    complex_values = "complex" in header.get("flags", "")
    width = 2 if complex_values else 1
    wanted = count * points * width
    if binary:
        if len(data) - offset < wanted * 8:
            raise SimulationError(f"{path}: the data section is short")
        values = np.frombuffer(data, dtype="<f8", count=wanted, offset=offset)
    else:
        numbers = re.findall(rb"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", data[offset:])
        values = np.array([float(number) for number in numbers])
        # each point starts with its index
        per_point = 1 + count * width
        if values.size != per_point * points:
            raise SimulationError(f"{path}: the data section is short")
        values = values.reshape(points, per_point)[:, 1:].reshape(-1)
    values = values.reshape(points, count, width)
    table = values[:, :, 0] + 1j * values[:, :, 1] if complex_values else values[:, :, 0]
    return {name: table[:, index] for index, name in enumerate(names)}


def count_of(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: the header lacks the variable or point count") from None
    if value < 0:
        raise SimulationError(f"{path}: the header gives a negative variable or point count")
    return value


def um(value):
    """A length in um as the kit's parameters take it, on a 5 nm grid."""
    text = f"{round(value * 200) / 200:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def module(cell):
    """The typed netlist of a cell: an hdl21 module of kit transistors, unit cap_cmim plates and subcells."""
    import hdl21

    @hdl21.paramclass
    class MosParams:
        w = hdl21.Param(dtype=str, desc="total width")
        l = hdl21.Param(dtype=str, desc="length")
        ng = hdl21.Param(dtype=int, desc="fingers", default=1)

    @hdl21.paramclass
    class PlateParams:
        w = hdl21.Param(dtype=str, desc="plate width")
        l = hdl21.Param(dtype=str, desc="plate length")

    transistors = {kind: hdl21.ExternalModule(name=model, port_list=[hdl21.Inout(name=pin) for pin in "dgsb"],
                                              paramtype=MosParams)
                   for kind, model in kit.DEVICES.items()}
    plate = hdl21.ExternalModule(name=kit.CAPACITOR, port_list=[hdl21.Inout(name=pin) for pin in ("top", "bottom")],
                                 paramtype=PlateParams)
    made = {}

    def build(cell):
        top = hdl21.Module(name=cell.name)
        signals = {}
        for net in cell.ports + [net for net in cell.nets if net not in cell.ports]:
            signals[net] = hdl21.Port(name=net) if net in cell.ports else hdl21.Signal(name=net)
            top.add(signals[net])
        for device in cell.devices:
            params = MosParams(w=um(device.w), l=um(device.l), ng=device.ng)
            instance = transistors[device.kind](params)(**{pin: signals[net] for pin, net in device.nets.items()})
            top.add(instance, name=device.name)

        # each unit plate is an instance of its own, so that both views count the same plates
        for capacitor in cell.capacitors:
            params = PlateParams(w=um(capacitor.w), l=um(capacitor.l))
            for index in range(capacitor.units):
                instance = plate(params)(top=signals[capacitor.top], bottom=signals[capacitor.bottom])
                top.add(instance, name=f"{capacitor.name}_{index + 1}")

        for placed in cell.instances:
            if placed.cell.name not in made:
                made[placed.cell.name] = build(placed.cell)
            instance = made[placed.cell.name]()(**{port: signals[net] for port, net in placed.nets.items()})
            top.add(instance, name=placed.name)
        return top

    return build(cell)


def netlist(cell, first_line):
    """SPICE text of a cell, written by hdl21, under a first line that names its generator."""
    import io

    import hdl21

    stream = io.StringIO()
    hdl21.netlist(module(cell), stream, fmt="spice")
    body = [line for line in stream.getvalue().split("\n") if not line.startswith("*")]
    return f"* {first_line}\n" + "\n".join(body).strip() + "\n"
