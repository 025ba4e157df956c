import collections
import importlib.util
import types
from pathlib import Path

import klayout.db as db
import pytest

from sail_sizer import kit, layout
from sail_sizer.cells import Cell, CellError, Device

spec = importlib.util.spec_from_file_location("layout_cells", Path(__file__).parent / "cases" / "layout_cells.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    found = {}
    for name, make in cases.CELLS.items():
        cell = make()
        gds = folder / f"{name}.gds"
        drawing = layout.build(cell, gds)
        lef = layout.write_lef(cell, gds, folder / f"{name}.lef", "tests/test_layout.py")
        found[name] = (cell, drawing, gds, lef)
    return found


def read(gds):
    target = db.Layout()
    target.read(str(gds))
    return target, target.top_cell()


def nmos_row(count):
    return [Device(f"m{index}", "nmos", "d", "g", "vss", "vss", 2, 0.5, 2) for index in range(count)]


# extent

@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_box_is_within_the_column(built, name):
    cell, drawing, gds, lef = built[name]
    _, top = read(gds)
    box = top.dbbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() <= layout.WIDTH + 1e-9 <= layout.PITCH


def test_large_cell_uses_the_width(built):
    _, top = read(built["fc_ota"][2])
    assert top.dbbox().width() == pytest.approx(layout.WIDTH)


def test_width_just_past_the_pitch_fails():
    cell = cases.trio()
    layout.draw(cell, width=10.0)
    with pytest.raises(layout.LayoutError, match="column pitch"):
        layout.draw(cell, width=10.005)


# ports

def probe_points(drawing):
    """A point on the Metal1 of every device net, where its column meets its Metal2 bar."""
    points = {}
    for item in drawing.items:
        if item.is_tap:
            continue
        for placed in item.devices:
            for net, xs in layout.terminals(placed).items():
                bar = next(bar for bar in item.bars if bar.net == net)
                points.setdefault(net, db.Point(xs[0], layout.lane_y(item, bar.lane)) + drawing.shift)
    return points


def test_every_port_has_one_label_on_its_net(built):
    for name, (cell, drawing, gds, _) in built.items():
        target, top = read(gds)
        labels = collections.Counter()
        for layer, datatype in layout.TEXTS.values():
            index = target.find_layer(layer, datatype)
            if index is not None:
                labels.update(text.string for text in db.Texts(top.begin_shapes_rec(index)).each())
        assert labels == collections.Counter(cell.ports), name

        netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(target, top, []))
        layers = {}
        for metal in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            layers[metal] = netlist.make_layer(target.layer(*layout.LAYERS[metal]), metal)
            netlist.connect(layers[metal])
        for lower, via, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
            netlist.connect(layers[lower], layers[via])
            netlist.connect(layers[via], layers[upper])
        text = netlist.make_text_layer(target.layer(*layout.TEXTS["Metal3"]), "text")
        netlist.connect(layers["Metal3"], text)
        netlist.extract_netlist()

        points = probe_points(drawing)
        for port in cell.ports:
            net = netlist.probe_net(layers["Metal1"], points[port])
            assert net is not None and net.expanded_name() == port, (name, port)


def test_labels_sit_on_their_tracks(built):
    cell, drawing, gds, _ = built["fc_ota"]
    target, top = read(gds)
    index = target.find_layer(*layout.TEXTS["Metal3"])
    for text in db.Texts(top.begin_shapes_rec(index)).each():
        assert drawing.segments[text.string].moved(drawing.shift).contains(text.position())


# instances

@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_instances_follow_the_description(built, name):
    cell, drawing, _, _ = built[name]
    found = collections.Counter()
    taps = 0
    for instance in drawing.top.each_inst():
        parameters = instance.pcell_parameters_by_name()
        kind = instance.cell.pcell_declaration().name()
        if kind in ("ntap1", "ptap1"):
            taps += 1
            continue
        assert str(parameters.get("m", "1")) == "1"
        found[(kind, parameters["w"], parameters["l"], int(parameters["ng"]))] += 1
    wanted = collections.Counter((device.kind, *layout.pcell_params(device).values()) for device in cell.devices)
    assert found == wanted
    kinds = [cell.device(row[0]).kind for row in cell.rows]
    regions = 1 + sum(1 for below, above in zip(kinds, kinds[1:]) if below != above)
    assert taps >= regions


def test_gds_is_flat_with_no_foreign_texts(built):
    target, top = read(built["fc_ota"][2])
    assert target.cells() == 1
    for index in target.layer_indexes():
        info = target.get_info(index)
        if (info.layer, info.datatype) not in layout.TEXTS.values():
            assert db.Texts(top.begin_shapes_rec(index)).count() == 0, info
        assert info.datatype != layout.PIN_PURPOSE


def test_no_metal_above_metal4(built):
    target, top = read(built["fc_ota"][2])
    for index in target.layer_indexes():
        info = target.get_info(index)
        assert (info.layer, info.datatype) not in ((66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0))


# limits of the description

def test_row_width_counts_strap_and_fingers():
    device = Device("m", "nmos", "d", "g", "s", "vss", 8, 0.5, 4)
    assert layout.row_width(device) == pytest.approx(0.54 + 0.3 + 4 * 0.88)
    narrow = Device("m", "nmos", "d", "g", "s", "vss", 0.5, 0.13, 2)
    assert layout.row_width(narrow) == pytest.approx(0.54 + 0.3 + 2 * 0.57)


@pytest.mark.parametrize("kind, bulk", [("nmos", "vss"), ("pmos", "vdd")])
def test_widest_device_fits_and_one_finger_more_fails(kind, bulk):
    fingers = layout.max_fingers(0.5, 1.0)
    fits = Device("mwide", kind, "d", "g", bulk, bulk, fingers, 0.5, fingers)
    assert layout.row_width(fits) <= layout.usable_width()
    drawing = layout.draw(Cell("fits", ["d", "g", bulk], [fits], [["mwide"]]))
    assert drawing.top.dbbox().width() <= layout.WIDTH
    wide = Device("mwide", kind, "d", "g", bulk, bulk, fingers + 1, 0.5, fingers + 1)
    assert layout.row_width(wide) > layout.usable_width()
    with pytest.raises(CellError, match="mwide.*split it"):
        layout.draw(Cell("wide", ["d", "g", bulk], [wide], [["mwide"]]))


def test_row_filled_to_the_last_nm_stays_in_the_width():
    reference = Device("mlong", "pmos", "d", "g", "vdd", "vdd", 1, 1.0)
    length = round(layout.usable_width() - (layout.row_width(reference) - 1.0), 3)
    full = Device("mlong", "pmos", "d", "g", "vdd", "vdd", 1, length)
    assert layout.row_width(full) == pytest.approx(layout.usable_width())
    drawing = layout.draw(Cell("full", ["d", "g", "vdd"], [full], [["mlong"]]))
    assert drawing.top.dbbox().width() == pytest.approx(layout.WIDTH)
    longer = Device("mlong", "pmos", "d", "g", "vdd", "vdd", 1, length + 0.005)
    with pytest.raises(CellError, match="mlong"):
        layout.draw(Cell("full", ["d", "g", "vdd"], [longer], [["mlong"]]))


def test_narrow_fingers_take_more_room():
    assert layout.max_fingers(0.13, 0.25) < layout.max_fingers(0.13, 0.3)
    assert layout.max_fingers(4.0, 1.0) == 1
    assert layout.max_fingers(9.0, 1.0) == 0


def test_full_row_fails_by_name():
    devices = nmos_row(8)
    layout.draw(Cell("row", ["d", "g", "vss"], devices[:3], [[device.name for device in devices[:3]]]))
    with pytest.raises(CellError, match=r"row 0 \(m0, .*m7\)"):
        layout.draw(Cell("row", ["d", "g", "vss"], devices, [[device.name for device in devices]]))


def spanning(count):
    """count nets that each run from the bottom half of the rows to the top half, two devices a row."""
    bottom = [Device(f"mb{index}", "nmos", f"n{index}", f"n{index}", "vss", "vss", 1, 0.5) for index in range(count)]
    top = [Device(f"mt{index}", "nmos", f"n{index}", f"n{index}", "vss", "vss", 1, 0.5) for index in range(count)]
    rows = [[device.name for device in group[index:index + 2]] for group in (bottom, top)
            for index in range(0, count, 2)]
    return Cell("spanning", ["vss"], bottom + top, rows)


def test_tracks_just_past_the_limit_fail():
    available = layout.tracks_available(3.7)
    layout.draw(spanning(available - 1), width=3.7)
    with pytest.raises(layout.LayoutError, match=f"need {available + 1} Metal3 tracks"):
        layout.draw(spanning(available), width=3.7)


def test_mixed_row_fails():
    devices = [Device("mn", "nmos", "y", "a", "vss", "vss", 1, 0.5), Device("mp", "pmos", "y", "a", "vdd", "vdd", 1, 0.5)]
    with pytest.raises(CellError, match="row 0 mixes"):
        layout.draw(Cell("mixed", ["a", "y"], devices, [["mn", "mp"]]))


def test_two_nmos_bulks_fail():
    devices = [Device("m1", "nmos", "y", "a", "vss", "vss", 1, 0.5), Device("m2", "nmos", "y", "a", "vss", "sub", 1, 0.5)]
    with pytest.raises(CellError, match="nmos bulks on sub, vss"):
        layout.draw(Cell("bulks", ["a", "y"], devices, [["m1"], ["m2"]]))


def test_fingers_off_the_grid_fail():
    with pytest.raises(CellError, match="m1: finger width"):
        layout.check(Cell("grid", ["a"], [Device("m1", "nmos", "y", "a", "vss", "vss", 1.003, 0.5)], [["m1"]]))
    with pytest.raises(CellError, match="m1: finger width"):
        layout.check(Cell("grid", ["a"], [Device("m1", "nmos", "y", "a", "vss", "vss", 0.255, 0.5)], [["m1"]]))
    layout.check(Cell("grid", ["a"], [Device("m1", "nmos", "y", "a", "vss", "vss", 0.25, 0.5)], [["m1"]]))


def test_cell_without_rows_fails():
    with pytest.raises(CellError, match="no rows"):
        layout.draw(Cell("bare", ["a"], [Device("m1", "nmos", "y", "a", "vss", "vss", 1, 0.5)]))


def test_tracks_are_matched_in_order():
    assert layout.ordered_match([100, 900], [0, 500, 1000]) == [0, 2]
    assert layout.ordered_match([450, 1000], [0, 500, 1000]) == [1, 2]
    assert layout.ordered_match([0, 480], [0, 500, 1000]) == [0, 1]


def test_tracks_kept_apart_leave_a_free_one():
    positions = [0, 500, 1000, 1500]
    assert layout.ordered_match([0, 480], positions, [True]) == [0, 2]
    assert layout.ordered_match([480, 1000], positions, [True]) == [0, 2]
    assert layout.ordered_match([0, 480, 1000], positions, [False, True]) == [0, 1, 3]
    assert layout.ordered_match([0, 480, 1000], positions, [True, False]) == [0, 2, 3]
    assert layout.ordered_match([0, 480, 1000], positions, [True, True]) is None


def apart_tracks(apart, width=9500, nets=("fold", "left")):
    cell = types.SimpleNamespace(name="apart", ports=[], apart=apart)
    rows = [layout.Item("nmos", devices=[]), layout.Item("nmos", devices=[])]
    reach = {net: {0: [4000 + 100 * index], 1: [4000 + 100 * index]} for index, net in enumerate(nets)}
    return layout.assign_tracks(cell, rows, reach, width)


def test_nets_kept_apart_take_no_neighbouring_tracks():
    def gap(apart):
        tracks = apart_tracks(apart)
        return abs(tracks["fold"] - tracks["left"])

    assert gap([]) == layout.TRACK_PITCH
    assert gap([("fold", "left")]) == 2 * layout.TRACK_PITCH
    assert gap([("left", "fold")]) == 2 * layout.TRACK_PITCH


def test_nets_kept_apart_take_no_neighbouring_lanes():
    def lanes(apart, extra=()):
        row = layout.Item("nmos", devices=[])
        nets = {"fold": {0: [1000, 3000]}, "left": {0: [1500, 3500]}, **{net: {0: [4000, 5000]} for net in extra}}
        layout.assign_lanes([row], nets, {}, 9500, apart)
        return {bar.net: bar.lane for bar in row.bars}, row.lanes

    assert lanes([]) == ({"fold": 0, "left": 1}, 2)
    assert lanes([("fold", "left")]) == ({"fold": 0, "left": 2}, 3)
    assert lanes([("left", "fold")]) == ({"fold": 0, "left": 2}, 3)
    # a later bar clear of both takes the first free lane
    assert lanes([("fold", "left")], ["vss"]) == ({"fold": 0, "left": 2, "vss": 0}, 3)


def test_apart_tracks_that_do_not_fit_fail():
    nets = ("fold", "left", "ngate")
    apart_tracks([], 1600, nets)
    with pytest.raises(layout.LayoutError, match="2 free ones between nets kept apart do not fit in the 3"):
        apart_tracks([("fold", "left"), ("left", "ngate")], 1600, nets)


# kit

def test_bad_kit_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 under PDK_ROOT"):
        layout.draw(cases.trio())


def test_missing_pcell_library_fails(monkeypatch, tmp_path):
    api, python = tmp_path / "api", tmp_path / "python"
    (api / "cni").mkdir(parents=True)
    python.mkdir()
    monkeypatch.setattr(kit, "klayout_python_paths", lambda: [api, python])
    with pytest.raises(layout.LayoutError, match="no sg13g2_pycell_lib"):
        layout.draw(cases.trio())
    monkeypatch.setattr(kit, "klayout_python_paths", lambda: [tmp_path / "missing", python])
    with pytest.raises(layout.LayoutError, match="missing"):
        layout.draw(cases.trio())


# views

def test_two_runs_give_identical_views(built, tmp_path):
    cell, _, gds, lef = built["fc_ota"]
    again = tmp_path / "again.gds"
    layout.build(cell, again)
    layout.write_lef(cell, again, tmp_path / "again.lef", "tests/test_layout.py")
    assert again.read_bytes() == gds.read_bytes()
    assert (tmp_path / "again.lef").read_bytes() == lef.read_bytes()


def test_lef_holds_the_block(built):
    cell, drawing, _, lef = built["fc_ota"]
    text = lef.read_text().splitlines()
    assert text[0] == "# tests/test_layout.py"
    assert "  CLASS BLOCK ;" in text
    assert f"  SIZE 9.500 BY {drawing.top.bbox().height() / 1000:.3f} ;" in text
    pins = [line.split()[1] for line in text if line.startswith("  PIN ")]
    assert pins == cell.ports
    uses = {pins[index]: line.split()[1] for index, line in enumerate(l for l in text if "USE " in l)}
    assert uses["vdd"] == "POWER" and uses["vss"] == "GROUND" and uses["inp"] == "SIGNAL"
    layers = {line.split()[1] for line in text if line.strip().startswith("LAYER")}
    assert layers <= {"Metal1", "Metal2", "Metal3", "Metal4"}


def test_lef_of_a_missing_or_garbled_gds_fails(tmp_path):
    cell = cases.trio()
    with pytest.raises(layout.LayoutError, match="no layout"):
        layout.write_lef(cell, tmp_path / "none.gds", tmp_path / "none.lef", "test")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    with pytest.raises(layout.LayoutError, match="garbled.gds"):
        layout.write_lef(cell, garbled, tmp_path / "garbled.lef", "test")


def test_lef_of_an_unlabelled_port_fails(built, tmp_path):
    cell, _, gds, _ = built["trio"]
    target, top = read(gds)
    top.shapes(target.layer(*layout.TEXTS["Metal3"])).clear()
    stripped = tmp_path / "stripped.gds"
    target.write(str(stripped))
    with pytest.raises(layout.LayoutError, match="port vbp has 0 labels"):
        layout.write_lef(cell, stripped, tmp_path / "stripped.lef", "test")
