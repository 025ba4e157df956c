import tomllib
from pathlib import Path

import pytest

from sail_sizer import check, kit, ota

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "design" / "ota.toml"
BIAS = ROOT / "build" / "design" / "ota_bias.spice"
NETLISTS = ROOT / "build" / "netlists"
LISTED = ROOT / "tests" / "cases" / "prediction_misses.toml"


def listed():
    entries = tomllib.loads(LISTED.read_text()).get("miss", [])
    return {(entry["cell"], entry["corner"], entry["figure"]): entry["reason"] for entry in entries}


def cases():
    # the cells come from the committed sizing, which the build must equal
    cells = list(tomllib.loads((ROOT / "design" / "ota.toml").read_text()))
    found = []
    for cell in cells:
        for corner in kit.corners():
            for figure in check.LIMITS:
                reason = listed().get((cell, corner, figure))
                marks = [pytest.mark.xfail(reason=reason, strict=False)] if reason else []
                found.append(pytest.param(cell, corner, figure, marks=marks, id=f"{cell}-{corner}-{figure}"))
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    # relies on `make views`, which CI runs before the tests
    if not DESIGN.is_file():
        pytest.skip("build/design/ota.toml is missing; run make views first")
    rows, _ = check.schematic(DESIGN, BIAS, NETLISTS, tmp_path_factory.mktemp("check"))
    return {(cell, corner): (predicted, values) for cell, corner, predicted, values in rows}


# one xdist worker takes every case, so that the corners are simulated once and not once on each worker
@pytest.mark.simulation
@pytest.mark.xdist_group("predictions")
@pytest.mark.parametrize("cell, corner, figure", cases())
def test_prediction_holds(simulated, cell, corner, figure):
    predicted, values = simulated[(cell, corner)]
    found = check.misses([(cell, corner, predicted, values)])
    assert not [miss for miss in found if miss[2] == figure], found


def test_listed_misses_name_real_cases():
    known = {(cell, corner, figure) for cell in ota.read_design(ROOT / "design" / "ota.toml")
             for corner in kit.corners() for figure in check.LIMITS}
    assert set(listed()) <= known
