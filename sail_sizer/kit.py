import dataclasses
import math
import os
import re
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "signoff" / "slice.limits.toml"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = {"nmos": NMOS, "pmos": PMOS}
CAPACITOR = "cap_cmim"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class KitError(Exception):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    if not (root / KIT).is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({root})")
    return root


def kit_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: sail-sizer knows only {KIT}")
    return pdk_root() / kit


def models_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def spiceinit():
    path = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice start-up file at {path}")
    return path


def klayout_python_paths():
    base = kit_dir() / "libs.tech" / "klayout" / "python"
    return [base / "pycell4klayout-api" / "source" / "python", base]


def klayout_tech_dir():
    return kit_dir() / "libs.tech" / "klayout"


def op_param(instance, kind, name):
    """Operating-point vector of a kit transistor, e.g. @n.xm1.nsg13_lv_nmos[gm]."""
    return f"@n.{instance}.n{DEVICES[kind]}[{name}]"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: unknown process {self.process!r}")
        for passive in (self.res, self.cap):
            if passive not in PASSIVES:
                raise KitError(f"corner {self.name}: unknown passive corner {passive!r}")

    def lib_lines(self, mismatch=False):
        suffix = "_mismatch" if mismatch else ""
        return [
            f".lib cornerMOSlv.lib mos_{self.process}{suffix}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerRES.lib res_{self.res}",
        ]


SPECIFICATIONS = {}


def corners(spec=SPEC):
    """The corners of the specification, in its order, read again only when the file changes."""
    path = Path(spec)
    if not path.is_file():
        raise KitError(f"no specification at {path}")
    status = path.stat()
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in SPECIFICATIONS:
        SPECIFICATIONS[key] = read_corners(path)
    return dict(SPECIFICATIONS[key])


def read_corners(path):
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    if data.get("kit") != KIT:
        raise KitError(f"{path} is for kit {data.get('kit')!r}, not {KIT}")
    found = {}
    for entry in data.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        found[corner.name] = corner
    if not found:
        raise KitError(f"{path} names no corner")
    return found


def corner(name, spec=SPEC):
    table = corners(spec)
    if name not in table:
        raise KitError(f"unknown corner {name!r}; the specification has {', '.join(table)}")
    return table[name]


@dataclasses.dataclass(frozen=True)
class Cmim:
    area: float
    perimeter: float

    def farad(self, width_um, length_um):
        return self.area * width_um * length_um + self.perimeter * 2 * (width_um + length_um)

    def length_for(self, farad, width_um):
        """The plate length that gives a capacitance at a given plate width."""
        return (farad - 2 * self.perimeter * width_um) / (self.area * width_um + 2 * self.perimeter)


def cmim(passive="typ"):
    """cap_cmim's area capacitance in F/um2 and perimeter capacitance in F/um at a passive corner, from the kit."""
    if passive not in PASSIVES:
        raise KitError(f"unknown passive corner {passive!r}")
    corners_path = models_dir() / "cornerCAP.lib"
    model_path = models_dir() / "capacitors_mod.lib"
    for path in (corners_path, model_path):
        if not path.is_file():
            raise KitError(f"the kit has no {path}")
    section = re.search(rf"(?ims)^\.lib\s+cap_{passive}\s*$(.*?)^\.endl", corners_path.read_text())
    area = section and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", section.group(1))
    perimeter = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*([0-9.eE+-]+)", model_path.read_text())
    if not area or not perimeter:
        raise KitError(f"cap_cmim's area or perimeter capacitance is not where sail-sizer reads it "
                       f"({corners_path.name} cap_{passive}, {model_path.name} cmim_core)")
    try:
        product = math.prod(float(factor) for factor in area.group(1).split("*"))
        return Cmim(area=product, perimeter=float(perimeter.group(1)))
    except ValueError:
        raise KitError(f"{corners_path.name} cap_{passive}: cap_carea = {area.group(1)} is not a product of "
                       f"numbers") from None


def mismatch(kind):
    """One device's threshold sigma in V um and relative mobility sigma in um, of sg13_lv_nmos or sg13_lv_pmos.

    Both are divided by the square root of the gate area in um2, as the kit's mismatch models do.
    """
    if kind not in DEVICES:
        raise KitError(f"unknown device kind {kind!r}")
    path = models_dir() / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise KitError(f"the kit has no {path}")
    text = path.read_text()
    found = []
    for name in ("delvto", "factuo"):
        match = re.search(rf"(?im)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)\s*$", text)
        if not match:
            raise KitError(f"{path.name} has no sg13g2_lv_{kind}_{name}_mm")
        found.append(float(match.group(1)))
    return tuple(found)
