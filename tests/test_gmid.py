import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sail_sizer import gmid, kit, spice

SMALL = gmid.Grid(lengths=(0.5, 0.7), vgs=gmid.steps(0.0, 1.35, 0.025), vds=gmid.steps(0.05, 1.35, 0.05),
                  vsb=(0.0, 0.2), fingers=(0.5, 2.0))
SYNTHETIC = gmid.Grid(lengths=(0.13, 1.0, 8.0), vgs=gmid.steps(0.0, 1.2, 0.1), vds=gmid.steps(0.1, 1.2, 0.1),
                      vsb=(0.0, 0.4), fingers=(1.0, 2.0))
POINTS = Path(__file__).parent / "cases" / "finger_points.toml"


def synthetic_data(grid):
    """Smooth made-up device data with a gm/ID peak of 30 1/V at VGS = 0.3 V, and at 0.4 V for VSB = 0.4 V;
    fingers of 1 um carry 0.9 times the current per um of fingers of 2 um."""
    axes = [np.asarray(grid.fingers)] + [np.asarray(getattr(grid, name)) for name in gmid.AXES]
    finger, l, vgs, vds, vsb = np.meshgrid(*axes, indexing="ij")
    data = {name: np.full(l.shape, 1e-15) for name, _, _ in gmid.STORED}
    gm_id = 30 * np.exp(-((vgs - 0.3 - 0.25 * vsb) / 0.5) ** 2)
    data["id_w"] = 1e-9 * np.exp(4 * vgs + 0.2 * vds) / l * (0.8 + 0.1 * finger)
    data["gm_w"] = gm_id * data["id_w"]
    data["gds_w"] = data["id_w"] / 10
    data["gmb_w"] = data["gm_w"] / 5
    data["vth"] = 0.4 + 0.01 * np.log(l) + 0.1 * vsb - 0.02 * vds
    data["vdsat"] = 0.1 + 0.5 * vgs
    data["sid_w"] = 1e-24 * np.exp(vgs)
    data["sfl_w"] = 1e-17 * np.exp(vgs)
    return data


@pytest.fixture
def synthetic(tmp_path):
    path = gmid.table_path("nmos", "tt", tmp_path)
    gmid.write(path, "nmos", kit.corner("tt"), SYNTHETIC, synthetic_data(SYNTHETIC), "45")
    return gmid.load("nmos", "tt", tmp_path)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    paths = gmid.sweep(["tt"], folder, workers=min(2, spice.cores()), grid=SMALL)
    assert [path.name for path in paths] == ["sg13_lv_nmos_tt.npz", "sg13_lv_pmos_tt.npz"]
    return folder


def operating_point(folder, kind, w, l, vgs, vds, vsb, fingers=2, corner="tt"):
    """ID, gm, gds and cgg of one device from a plain op."""
    corner = kit.corner(corner)
    sign = 1 if kind == "nmos" else -1
    lines = ["* op", *corner.lib_lines(), f".temp {corner.temp}",
             f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
             f"x1 d g 0 b {kit.DEVICES[kind]} w={w:.6f}u l={l}u ng={fingers}", ".control", "op"]
    for name in ("ids", "gm", "gds", "cgg"):
        lines.append(f"let {name} = {kit.op_param('x1', kind, name)}")
    lines += ["print ids gm gds cgg", ".endc", ".end"]
    found = spice.measures(spice.run("\n".join(lines) + "\n", folder))
    return {name: found[name] for name in ("ids", "gm", "gds", "cgg")}


def close(value, reference, tolerance):
    return abs(value / reference - 1) < tolerance


# against ngspice

@pytest.mark.simulation
def test_sweep_writes_tables(swept):
    table = gmid.load("pmos", "tt", swept)
    assert table.model == "sg13_lv_pmos" and table.corner == kit.corner("tt")
    assert list(table.finger_widths) == [0.5, 2.0] and table.fingers == 2 and table.ngspice
    assert list(table.lengths) == [0.5, 0.7] and list(table.vsb_axis) == [0.0, 0.2]
    assert not (swept / "runs" / "sg13_lv_pmos_tt_finger0_vsb0" / "gmid.raw").exists()


@pytest.mark.simulation
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_table_point_matches_op(swept, tmp_path, kind):
    table = gmid.load(kind, "tt", swept)
    bias = dict(l=0.7, vgs=0.6, vds=0.6, vsb=0.2)
    for finger in (0.5, 2.0):
        direct = operating_point(tmp_path / f"finger{finger}", kind, 2 * finger, **bias)
        assert direct["ids"] > 0 and direct["gm"] > 0 and direct["gds"] > 0
        assert close(table.lookup("id_w", **bias, finger=finger), direct["ids"] / (2 * finger), 0.01)
        assert close(table.lookup("gm_id", **bias, finger=finger), direct["gm"] / direct["ids"], 0.01)
        assert close(table.lookup("gm_gds", **bias, finger=finger), direct["gm"] / direct["gds"], 0.01)
        assert close(table.lookup("cgg_w", **bias, finger=finger), direct["cgg"] / (2 * finger), 0.01)


@pytest.mark.simulation
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_between_grid_lines_matches_op(swept, tmp_path, kind):
    table = gmid.load(kind, "tt", swept)
    bias = dict(l=0.6, vgs=0.5125, vds=0.625, vsb=0.1)
    direct = operating_point(tmp_path, kind, 4.0, **bias)
    assert close(table.lookup("id_w", **bias, finger=2.0), direct["ids"] / 4, 0.03)
    assert close(table.lookup("gm_id", **bias, finger=2.0), direct["gm"] / direct["ids"], 0.03)
    assert close(table.lookup("gm_gds", **bias, finger=2.0), direct["gm"] / direct["gds"], 0.03)


@pytest.mark.simulation
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_size_reproduces_current_and_gm_id(swept, tmp_path, kind):
    table = gmid.load(kind, "tt", swept)
    width, vgs = table.size(20e-6, 12, 0.6, 0.625, 0.1, finger=0.5)
    fingers = round(width / 0.5)
    direct = operating_point(tmp_path, kind, 0.5 * fingers, 0.6, vgs, 0.625, 0.1, fingers)
    assert close(direct["ids"], 20e-6 * 0.5 * fingers / width, 0.03)
    assert close(direct["gm"] / direct["ids"], 12, 0.03)


def finger_points():
    points = tomllib.loads(POINTS.read_text())["point"]
    return [pytest.param(point, id=f"{point['kind']}-{point['corner']}-finger{point['finger']:g}") for point in points]


@pytest.mark.simulation
@pytest.mark.parametrize("point", finger_points())
def test_full_tables_match_drawn_devices(tmp_path, point):
    # the sizer's own tables, which make views sweeps before the tests run
    table = gmid.load(point["kind"], point["corner"], kit.ROOT / gmid.FOLDER)
    bias = {name: point[name] for name in ("l", "vgs", "vds", "vsb")}
    width = point["finger"] * point["fingers"]
    direct = operating_point(tmp_path, point["kind"], width, **bias, fingers=point["fingers"], corner=point["corner"])
    found = table.lookup_many(("id_w", "gm_w", "gds_w"), **bias, finger=point["finger"])
    for quantity, vector in (("id_w", "ids"), ("gm_w", "gm"), ("gds_w", "gds")):
        assert close(found[quantity] * width, direct[vector], 0.03), (quantity, found[quantity] * width, direct[vector])


def test_finger_points_lie_off_the_grid():
    points = tomllib.loads(POINTS.read_text())["point"]
    assert len(points) == 8
    assert {point["finger"] for point in points} == set(gmid.FINGER_WIDTHS)
    for point in points:
        for name in gmid.AXES:
            axis = np.asarray(getattr(gmid.GRID, name))
            value = point["l" if name == "lengths" else name]
            assert axis[0] < value < axis[-1] and np.min(np.abs(axis - value)) > 1e-3, (point, name)


# look-up on a made-up table

def test_lookup_interpolates_in_log_length(synthetic):
    expected = 0.4 + 0.01 * math.log(0.5) + 0.1 * 0.3 - 0.02 * 0.55
    assert synthetic.lookup("vth", 0.5, 0.45, 0.55, 0.3, finger=2.0) == pytest.approx(expected, rel=1e-6)
    expected = 1e-9 * math.exp(4 * 0.45 + 0.2 * 0.55) / 0.5
    assert synthetic.lookup("id_w", 0.5, 0.45, 0.55, 0.3, finger=2.0) == pytest.approx(expected, rel=1e-6)
    values = synthetic.lookup("vth", [0.13, 8.0], 0.5, 0.5, finger=2.0)
    assert values.shape == (2,) and values[0] < values[1]


def test_at_gm_id_takes_the_strong_inversion_side(synthetic):
    # 22 1/V is reached near 0.02 V and near 0.58 V; the second one is wanted
    vgs = synthetic.at_gm_id("vgs", 22, 1.0, 0.5, finger=2.0)
    assert 0.55 < vgs < 0.65
    assert synthetic.lookup("gm_id", 1.0, vgs, 0.5, finger=2.0) == pytest.approx(22, rel=1e-9)
    values = synthetic.at_gm_id("gm_id", [25, 10], [1.0, 2.0], 0.5, [0.0, 0.4], finger=2.0)
    assert values == pytest.approx([25, 10], rel=1e-9)
    assert synthetic.at_gm_id("vgs", 30, 1.0, 0.5, finger=2.0) == pytest.approx(0.3)


def test_at_gm_id_finds_the_peak_of_each_point(synthetic):
    forward = synthetic.at_gm_id("vgs", 29.9, 1.0, 0.5, [0.0, 0.4], finger=2.0)
    backward = synthetic.at_gm_id("vgs", 29.9, 1.0, 0.5, [0.4, 0.0], finger=2.0)
    assert forward == pytest.approx(backward[::-1])
    assert 0.3 < forward[0] < 0.4 < forward[1] < 0.5
    long = synthetic.at_gm_id("vgs", 29.9, 1.0, 0.5, np.resize([0.0, 0.4], 2 * gmid.PIECE + 3), finger=2.0)
    assert long.shape == (2 * gmid.PIECE + 3,) and long[-1] == pytest.approx(forward[0])


def test_size_and_vgs_invert_the_current(synthetic):
    width, vgs = synthetic.size(1e-6, 15, 1.0, 0.5, finger=2.0)
    assert width * synthetic.lookup("id_w", 1.0, vgs, 0.5, finger=2.0) == pytest.approx(1e-6, rel=1e-9)
    id_w = synthetic.lookup("id_w", 1.0, 0.73, 0.5, finger=2.0)
    assert synthetic.vgs(id_w, 1.0, 0.5, finger=2.0) == pytest.approx(0.73, rel=1e-9)
    widths, _ = synthetic.size([1e-6, 2e-6], 15, 1.0, 0.5, finger=2.0)
    assert widths[1] == pytest.approx(2 * widths[0])


@pytest.mark.parametrize("arguments, named", [
    (dict(l=0.129), "l=0.129 um"),
    (dict(l=8.01), "l=8.01 um"),
    (dict(vgs=-0.001), "vgs=-0.001 V"),
    (dict(vgs=1.201), "vgs=1.201 V"),
    (dict(vds=0.099), "vds=0.099 V"),
    (dict(vds=1.201), "vds=1.201 V"),
    (dict(vsb=-0.001), "vsb=-0.001 V"),
    (dict(vsb=0.401), "vsb=0.401 V"),
])
def test_lookup_outside_the_table_fails(synthetic, arguments, named):
    bias = dict(l=1.0, vgs=0.5, vds=0.5, vsb=0.0) | arguments
    with pytest.raises(gmid.GmidError, match=named) as error:
        synthetic.lookup("gm_id", **bias, finger=2.0)
    assert "sg13_lv_nmos tt table" in str(error.value)


def test_lookup_at_the_table_edges_passes(synthetic):
    low = synthetic.lookup("vth", 0.13, 0.0, 0.1, 0.0, finger=2.0)
    high = synthetic.lookup("vth", 8.0, 1.2, 1.2, 0.4, finger=2.0)
    assert low == pytest.approx(0.4 + 0.01 * math.log(0.13) - 0.002)
    assert high == pytest.approx(0.4 + 0.01 * math.log(8.0) + 0.04 - 0.024)


def test_lookup_takes_the_finger_width_asked_for(synthetic):
    narrow = synthetic.lookup("id_w", 1.0, 0.5, 0.5, finger=1.0)
    wide = synthetic.lookup("id_w", 1.0, 0.5, 0.5, finger=2.0)
    assert narrow / wide == pytest.approx(0.9, rel=1e-5)
    narrow_width, _ = synthetic.size(1e-6, 15, 1.0, 0.5, finger=1.0)
    wide_width, _ = synthetic.size(1e-6, 15, 1.0, 0.5, finger=2.0)
    assert narrow_width / wide_width == pytest.approx(1 / 0.9, rel=1e-5)


@pytest.mark.parametrize("finger", [1.5, 0.5, 4.0, 2.001])
def test_lookup_at_a_finger_width_not_swept_fails(synthetic, finger):
    with pytest.raises(gmid.GmidError, match=f"finger width {finger:g} um is not swept .* which holds 1, 2 um"):
        synthetic.lookup("id_w", 1.0, 0.5, 0.5, finger=finger)


def test_lookup_without_a_finger_width_fails(synthetic):
    with pytest.raises(TypeError, match="finger"):
        synthetic.lookup("id_w", 1.0, 0.5, 0.5)


def test_gm_id_out_of_reach_fails(synthetic):
    peak = synthetic.lookup("gm_id", 1.0, 0.3, 0.5, finger=2.0)
    synthetic.at_gm_id("vgs", peak * 0.999, 1.0, 0.5, finger=2.0)
    with pytest.raises(gmid.GmidError, match="gm_id=30.03 1/V is above the peak gm/ID"):
        synthetic.at_gm_id("id_w", peak * 1.001, 1.0, 0.5, finger=2.0)
    with pytest.raises(gmid.GmidError, match="gm_id=0.1 1/V is below"):
        synthetic.size(1e-6, 0.1, 1.0, 0.5, finger=2.0)
    with pytest.raises(gmid.GmidError, match="l=9 um"):
        synthetic.at_gm_id("id_w", 10, 9.0, 0.5, finger=2.0)


def test_current_density_out_of_reach_fails(synthetic):
    low = synthetic.lookup("id_w", 1.0, 0.0, 0.5, finger=2.0)
    high = synthetic.lookup("id_w", 1.0, 1.2, 0.5, finger=2.0)
    assert synthetic.vgs(low * 1.001, 1.0, 0.5, finger=2.0) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(gmid.GmidError, match="is below"):
        synthetic.vgs(low * 0.999, 1.0, 0.5, finger=2.0)
    with pytest.raises(gmid.GmidError, match="is above"):
        synthetic.vgs(high * 1.001, 1.0, 0.5, finger=2.0)
    with pytest.raises(gmid.GmidError, match="current must be above 0"):
        synthetic.size(0.0, 15, 1.0, 0.5, finger=2.0)


def test_unknown_quantity_and_kind_fail(synthetic, tmp_path):
    with pytest.raises(gmid.GmidError, match="unknown quantity 'gain'"):
        synthetic.lookup("gain", 1.0, 0.5, 0.5, finger=2.0)
    with pytest.raises(gmid.GmidError, match="unknown device kind 'nokind'"):
        gmid.load("nokind", "tt", tmp_path)


# table files

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table at .*sg13_lv_nmos_ss_hot.npz"):
        gmid.load("nmos", "ss_hot", tmp_path)


def test_random_bytes_fail(tmp_path):
    path = gmid.table_path("nmos", "tt", tmp_path)
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(gmid.GmidError, match=f"{path} is not a readable gm/ID table"):
        gmid.load("nmos", "tt", tmp_path)


def test_truncated_table_fails(synthetic, tmp_path):
    data = synthetic.path.read_bytes()
    path = tmp_path / "cut" / synthetic.path.name
    path.parent.mkdir()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.GmidError, match=f"{path} is not a readable gm/ID table"):
        gmid.Table.load(path)


def test_npz_without_the_arrays_fails(tmp_path):
    path = gmid.table_path("pmos", "tt", tmp_path)
    np.savez(path, x=np.zeros(3))
    with pytest.raises(gmid.GmidError, match=f"{path} is not a gm/ID table: it lacks lengths, vgs"):
        gmid.load("pmos", "tt", tmp_path)


def test_wrong_shape_fails(synthetic, tmp_path):
    with np.load(synthetic.path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["gm_w"] = arrays["gm_w"][:, :-1]
    path = tmp_path / "shape.npz"
    np.savez(path, **arrays)
    with pytest.raises(gmid.GmidError, match="gm_w has shape"):
        gmid.Table.load(path)


def test_table_under_another_name_fails(synthetic, tmp_path):
    shutil.copy(synthetic.path, gmid.table_path("pmos", "tt", tmp_path))
    with pytest.raises(gmid.GmidError, match="holds nmos at tt, not pmos at tt"):
        gmid.load("pmos", "tt", tmp_path)


def test_bad_data_is_not_written(tmp_path):
    data = synthetic_data(SYNTHETIC)
    data["id_w"][1, 0, 3, 0, 0] = data["id_w"][1, 0, 2, 0, 0]
    with pytest.raises(gmid.GmidError, match="id_w does not rise with vgs"):
        gmid.write(tmp_path / "flat.npz", "nmos", kit.corner("tt"), SYNTHETIC, data, "45")
    data = synthetic_data(SYNTHETIC)
    data["sfl_w"][0, 1, 1, 1, 1] = 0
    with pytest.raises(gmid.GmidError, match="sfl_w is not positive everywhere"):
        gmid.write(tmp_path / "zero.npz", "nmos", kit.corner("tt"), SYNTHETIC, data, "45")
    assert not list(tmp_path.iterdir())


def test_grid_must_suit_the_sweep():
    with pytest.raises(gmid.GmidError, match="below the kit's 0.13 um"):
        gmid.Grid(lengths=(0.12, 1.0), vgs=(0.0, 0.1), vds=(0.1, 0.2), vsb=(0.0, 0.2))
    with pytest.raises(gmid.GmidError, match="vgs must be evenly spaced"):
        gmid.Grid(lengths=(0.13, 1.0), vgs=(0.0, 0.1, 0.3), vds=(0.1, 0.2), vsb=(0.0, 0.2))
    with pytest.raises(gmid.GmidError, match="vsb needs two or more increasing values"):
        gmid.Grid(lengths=(0.13, 1.0), vgs=(0.0, 0.1), vds=(0.1, 0.2), vsb=(0.2, 0.0))
    with pytest.raises(gmid.GmidError, match="finger widths need one or more increasing values"):
        gmid.Grid(lengths=(0.13, 1.0), vgs=(0.0, 0.1), vds=(0.1, 0.2), vsb=(0.0, 0.2), fingers=(2.0, 1.0))
    with pytest.raises(gmid.GmidError, match="finger width 0.1 um is below the kit's 0.15 um"):
        gmid.Grid(lengths=(0.13, 1.0), vgs=(0.0, 0.1), vds=(0.1, 0.2), vsb=(0.0, 0.2), fingers=(0.1, 1.0))
    assert gmid.Grid(lengths=(0.13, 1.0), vgs=(0.0, 0.1), vds=(0.1, 0.2), vsb=(0.0, 0.2), fingers=(0.15,))


# stacked look-ups

@pytest.fixture
def stacked(tmp_path):
    """Synthetic tables at tt and at ss_hot, where the current per um is 0.8 times and the threshold 50 mV higher."""
    tables = []
    for name, scale, shift in (("tt", 1.0, 0.0), ("ss_hot", 0.8, 0.05)):
        data = synthetic_data(SYNTHETIC)
        for quantity in ("id_w", "gm_w", "gds_w", "gmb_w"):
            data[quantity] = data[quantity] * scale
        data["vth"] = data["vth"] + shift
        path = gmid.table_path("nmos", name, tmp_path)
        gmid.write(path, "nmos", kit.corner(name), SYNTHETIC, data, "45")
        tables.append(gmid.load("nmos", name, tmp_path))
    return tables, gmid.Stack(tables)


def grid_and_off_grid_points(grid, count, seed):
    rng = np.random.default_rng(seed)
    points = {"l": np.exp(rng.uniform(math.log(grid.lengths[0]), math.log(grid.lengths[-1]), count)),
              "vgs": rng.uniform(grid.vgs[0], grid.vgs[-1], count),
              "vds": rng.uniform(grid.vds[0], grid.vds[-1], count),
              "vsb": rng.uniform(grid.vsb[0], grid.vsb[-1], count)}
    for name, axis in (("l", grid.lengths), ("vgs", grid.vgs), ("vds", grid.vds), ("vsb", grid.vsb)):
        points[name][: count // 2] = rng.choice(axis, count // 2)
    return points


@pytest.mark.parametrize("rows", [[0, 1], [1, 0]])
def test_stack_equals_each_table(stacked, rows):
    tables, stack = stacked
    points = grid_and_off_grid_points(SYNTHETIC, 40, 7)
    rows = np.resize(rows, 40)
    fingers = np.resize([1.0, 2.0, 2.0], 40)
    found = stack.lookup_many(gmid.QUANTITIES, rows, fingers, points["l"], points["vgs"], points["vds"], points["vsb"])
    for index, row in enumerate(rows):
        one = tables[row].lookup_many(gmid.QUANTITIES, points["l"][index], points["vgs"][index],
                                      points["vds"][index], points["vsb"][index], finger=fingers[index])
        for quantity in gmid.QUANTITIES:
            value = found[quantity][index]
            assert value == one[quantity] or math.isnan(value) and math.isnan(one[quantity]), (quantity, index)

    id_w = np.array([tables[row].lookup("id_w", l, 0.6, vds, vsb, finger=finger)
                     for row, l, vds, vsb, finger in zip(rows, points["l"], points["vds"], points["vsb"], fingers)])
    vgs = stack.vgs(id_w, rows, fingers, points["l"], points["vds"], points["vsb"])
    assert vgs == pytest.approx(0.6, abs=1e-12)
    for index, row in enumerate(rows):
        assert vgs[index] == tables[row].vgs(id_w[index], points["l"][index], points["vds"][index],
                                             points["vsb"][index], finger=fingers[index])
    widths, gate = stack.size(1e-6, 20.0, rows, fingers, points["l"], points["vds"], points["vsb"])
    for index, row in enumerate(rows):
        assert (widths[index], gate[index]) == tables[row].size(1e-6, 20.0, points["l"][index], points["vds"][index],
                                                                points["vsb"][index], finger=fingers[index])


def test_stack_takes_single_values_and_one_length(stacked):
    tables, stack = stacked
    assert stack.lookup("vth", 1, 2.0, 1.0, 0.5, 0.5) == tables[1].lookup("vth", 1.0, 0.5, 0.5, finger=2.0)
    assert np.shape(stack.lookup("vth", 1, 2.0, 1.0, 0.5, 0.5)) == ()
    assert stack.lookup("vth", [0, 1], 2.0, 1.0, 0.5, 0.5).shape == (2,)
    with pytest.raises(gmid.GmidError, match="arrays of one dimension and one length"):
        stack.lookup("vth", [0, 1], 2.0, 1.0, [0.5, 0.6, 0.7], 0.5)
    with pytest.raises(gmid.GmidError, match="arrays of one dimension"):
        stack.lookup("vth", [[0, 1]], 2.0, 1.0, 0.5, 0.5)


@pytest.mark.parametrize("rows, corner", [([0, 1], "ss_hot"), ([1, 0], "tt")])
def test_stack_names_the_table_of_a_point_outside(stacked, rows, corner):
    _, stack = stacked
    with pytest.raises(gmid.GmidError, match=f"vds=1.5 V is outside the sg13_lv_nmos {corner} table"):
        stack.lookup("id_w", rows, 2.0, 1.0, 0.5, [0.5, 1.5])
    with pytest.raises(gmid.GmidError, match=f"l=9 um is outside the sg13_lv_nmos {corner} table"):
        stack.vgs(1e-6, rows, 2.0, [1.0, 9.0], 0.5, 0.0)


def test_stack_refuses_what_its_tables_refuse(stacked):
    _, stack = stacked
    with pytest.raises(gmid.GmidError, match="unknown quantity 'gain'"):
        stack.lookup("gain", 0, 2.0, 1.0, 0.5, 0.5)
    with pytest.raises(gmid.GmidError, match="finger width 0.5 um is not swept"):
        stack.lookup("id_w", 0, 0.5, 1.0, 0.5, 0.5)
    with pytest.raises(gmid.GmidError, match="current density must be above 0"):
        stack.vgs([1e-6, 0.0], [0, 1], 2.0, 1.0, 0.5)
    with pytest.raises(gmid.GmidError, match="is below the .* that the sg13_lv_nmos ss_hot table gives"):
        stack.vgs([1e-6, 1e-20], [0, 1], 2.0, 1.0, 0.5)
    with pytest.raises(gmid.GmidError, match="gm_id=35 1/V is above the peak gm/ID of the sg13_lv_nmos tt table"):
        stack.gm_id_vgs([20.0, 35.0], [1, 0], 2.0, 1.0, 0.5)


def test_stack_refuses_tables_of_other_axes(stacked, tmp_path):
    tables, _ = stacked
    other = gmid.Grid(lengths=(0.13, 1.0), vgs=SYNTHETIC.vgs, vds=SYNTHETIC.vds, vsb=SYNTHETIC.vsb,
                      fingers=SYNTHETIC.fingers)
    path = gmid.table_path("nmos", "tt", tmp_path / "other")
    gmid.write(path, "nmos", kit.corner("tt"), other, synthetic_data(other), "45")
    with pytest.raises(gmid.GmidError, match="does not have the kind and axes of"):
        gmid.Stack([tables[0], gmid.load("nmos", "tt", tmp_path / "other")])
    with pytest.raises(gmid.GmidError, match="needs one table or more"):
        gmid.Stack([])
