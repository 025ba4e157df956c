import dataclasses
import hashlib
import math
import re
from pathlib import Path

from . import kit

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVES = ("cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class MergeError(Exception):
    pass


@dataclasses.dataclass
class Transistor:
    name: str
    nets: list
    model: str
    values: dict
    count: float


def number(text, where):
    """A SPICE number with its scale letter, which must be finite."""
    found = NUMBER.match(text.strip())
    if found is None:
        raise MergeError(f"{where}: {text!r} is not a number")
    value = float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: {text!r} is not a finite number")
    return value


def lines_of(text):
    """The netlist's lines with continuations joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not joined:
                raise MergeError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def transistor(words, where):
    nets = words[1:5]
    values = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not key:
            raise MergeError(f"{where}: {word!r} is not a parameter")
        values[key.lower()] = number(value, where) if key.lower() in (*JUNCTIONS, "w", "l", "m") else value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{where}: the transistor has no {key}")
    count = values.pop("m", 1.0)
    if count <= 0:
        raise MergeError(f"{where}: m={count:g}")
    return Transistor(words[0], nets, words[5].lower(), values, count)


def checked(words, where):
    """A wiring resistor or capacitor, or a kit passive, whose values must be numbers."""
    kind = words[0][0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise MergeError(f"{where}: a wiring element needs two nets and a value")
        number(words[3], where)
        return
    if kind == "x" and len(words) > 2:
        model = next((word for word in reversed(words[1:]) if "=" not in word), "").lower()
        if model in PASSIVES:
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    if re.match(r"^[+-]?[\d.]", value):
                        number(value, where)
            return
    raise MergeError(f"{where}: unknown device line {' '.join(words)!r}")


def merge_key(one):
    """Fingers are one device when drain and source may be exchanged and everything else is equal."""
    drain, gate, source, bulk = one.nets
    ends = tuple(sorted((drain, source)))
    other = tuple(sorted((key, value) for key, value in one.values.items() if key not in JUNCTIONS))
    return one.model, ends, gate, bulk, other


def merged(group):
    """One instance of m fingers, with each net's junction areas and perimeters shared out over m."""
    first = group[0]
    drain, _, source, _ = first.nets
    count = sum(one.count for one in group)
    totals = {}
    for one in group:
        for key, net in (("ad", one.nets[0]), ("as", one.nets[2]), ("pd", one.nets[0]), ("ps", one.nets[2])):
            if key in one.values:
                kind = key[0]
                totals[kind, net] = totals.get((kind, net), 0.0) + one.count * one.values[key]
    values = {key: value for key, value in first.values.items() if key not in JUNCTIONS}
    for kind in "ap":
        if not any(key[0] == kind for key in first.values if key in JUNCTIONS):
            continue
        if drain == source:
            values[f"{kind}d"] = values[f"{kind}s"] = totals.get((kind, drain), 0.0) / (2 * count)
        else:
            values[f"{kind}d"] = totals.get((kind, drain), 0.0) / count
            values[f"{kind}s"] = totals.get((kind, source), 0.0) / count
    return Transistor(first.name, list(first.nets), first.model, values, count)


def text_of(value):
    return repr(value) if isinstance(value, float) else str(value)


def line_of(one):
    words = [one.name, *one.nets, one.model]
    words += [f"{key}={text_of(value)}" for key, value in one.values.items()]
    if one.count != 1:
        words.append(f"m={int(one.count) if one.count == int(one.count) else text_of(one.count)}")
    return " ".join(words)


def merge(text, source=""):
    """Magic's flat netlist with every group of equal fingers as one instance, the rest unchanged and in order."""
    before, cell, groups = [], [], {}
    name = None
    closed = False
    for index, line in enumerate(lines_of(text), 1):
        where = f"{source}:{index}" if source else f"line {index}"
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*"):
            (cell if name else before).append(line)
        elif head == ".subckt":
            if name:
                raise MergeError(f"{where}: a second .subckt; the netlist must be flat")
            name = words[1] if len(words) > 1 else ""
            before.append(" ".join(words))
        elif head == ".ends":
            closed = True
        elif head.startswith("."):
            if name:
                raise MergeError(f"{where}: {words[0]} inside the cell")
            before.append(line)
        elif not name or closed:
            raise MergeError(f"{where}: a device outside the cell")
        elif head[0] == "x" and len(words) >= 6 and words[5].lower() in TRANSISTORS:
            one = transistor(words, where)
            key = merge_key(one)
            if key not in groups:
                groups[key] = []
                cell.append(key)
            groups[key].append(one)
        else:
            checked(words, where)
            cell.append(" ".join(words))
    if not name or not closed:
        raise MergeError(f"{source or 'the netlist'} holds no whole .subckt")
    body = [line_of(merged(groups[entry])) if isinstance(entry, tuple) else entry for entry in cell]
    return before + body + [f".ends {name}"]


def merge_file(path, out):
    """Writes the merged netlist of Magic's netlist at path, naming its source by hash in the first line."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: there is no such netlist")
    data = path.read_bytes()
    digest = hashlib.sha256(data).hexdigest()
    try:
        text = data.decode()
    except UnicodeDecodeError:
        raise MergeError(f"{path}: the netlist is not text") from None
    lines = merge(text, str(path))
    shown = str(path.resolve().relative_to(kit.ROOT)) if path.resolve().is_relative_to(kit.ROOT) else str(path)
    first = f"* generated by `sail-sizer merge` from {shown} with sha256 {digest}"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([first, *lines]) + "\n")
    return out
