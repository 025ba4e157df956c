import tomllib
from pathlib import Path

from . import cells, kit, loop, ota

TARGETS = kit.ROOT / "targets" / "integrator.toml"
# each integrator with its OTA, its loop capacitors and whether it holds the DAC
PLAN = (("integrator1", "ota1", "cs1", "ci1", True), ("integrator2", "ota2", "cs2", "ci2", False))


class IntegratorError(Exception):
    pass


def read_switches(path, name, table, first):
    found = {}
    roles = [role for role in cells.SWITCH_ROLES if first or role != "steering"]
    for role in roles:
        entry = table.get(role)
        if not isinstance(entry, dict) or set(entry) - {"nmos", "pmos"} or "nmos" not in entry:
            raise IntegratorError(f"{path}: switch {name}.{role} needs an nmos width and may give a pmos width, "
                                  f"in um")
        try:
            found[role] = cells.Switch(float(entry["nmos"]), float(entry.get("pmos", 0.0)))
        except (TypeError, ValueError, cells.CellError) as error:
            raise IntegratorError(f"{path}: switch {name}.{role}: {error}") from None
    extra = sorted(set(table) - set(roles))
    if extra:
        raise IntegratorError(f"{path}: {name} has no switch role {', '.join(extra)}; its roles are "
                              f"{', '.join(roles)}")
    return found


def read_targets(path=TARGETS):
    """Switch widths of each integrator and the CMFB unit counts."""
    path = Path(path)
    if not path.is_file():
        raise IntegratorError(f"no integrator targets at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise IntegratorError(f"{path}: {error}") from None
    names = [name for name, *_ in PLAN]
    tables = [data.get(name) for name in names]
    units = data.get("units")
    if not all(isinstance(table, dict) for table in tables) or not isinstance(units, dict):
        raise IntegratorError(f"{path} needs the tables {', '.join(f'[{name}]' for name in names)} and [units]")
    extra = sorted(set(data) - set(names) - {"units"})
    if extra:
        raise IntegratorError(f"{path}: no table {', '.join(extra)}")
    switches = {name: read_switches(path, name, table, first)
                for (name, *_, first), table in zip(PLAN, tables)}
    counts = {}
    for role in ("common", "refresh"):
        value = units.get(role)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise IntegratorError(f"{path}: units.{role} must be a whole number of unit capacitors above 0")
        counts[role] = value
    return switches, counts


def integrator_cells(design_path, loop_path, targets_path=TARGETS):
    """Both integrator cells, around the OTAs of a sizing with the capacitors of a loop design."""
    sized = ota.read_design(design_path)
    data, counts, _ = loop.read_loop(loop_path)
    switches, cmfb = read_targets(targets_path)
    unit = (float(data["unit"]["width_um"]), float(data["unit"]["length_um"]))
    found = []
    for name, ota_name, sampling, integrating, first in PLAN:
        if ota_name not in sized:
            raise IntegratorError(f"{design_path} has no {ota_name} for {name}")
        entry = sized[ota_name]
        ota_cell = cells.ota(ota_name, entry.parts, entry.pmos_boost, entry.topology)
        units = {"sampling": getattr(counts, sampling), "integrating": getattr(counts, integrating), **cmfb}
        found.append(cells.integrator(name, ota_cell, units, unit, switches[name], first))
    return found
