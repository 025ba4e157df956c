import collections
import types

import klayout.db as db
import pytest

from sail_sizer import floorplan, integrator, kit, layout
from sail_sizer.cells import Capacitor, Device

DESIGN = kit.ROOT / "design" / "ota.toml"
LOOP = kit.ROOT / "design" / "loop.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floorplan")
    found = {}
    for cell in integrator.integrator_cells(DESIGN, LOOP):
        gds = folder / f"{cell.name}.gds"
        drawing = floorplan.build(cell, gds)
        lef = layout.write_lef(cell, gds, folder / f"{cell.name}.lef", "tests/test_floorplan.py")
        found[cell.name] = (cell, drawing, gds, lef)
    return found


def read(gds):
    target = db.Layout()
    target.read(str(gds))
    return target, target.top_cell()


def region(target, top, spec):
    index = target.find_layer(*spec)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


# drawn integrators

@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_integrator_stays_in_the_column(built, name):
    _, top = read(built[name][2])
    box = top.dbbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() <= layout.WIDTH + 1e-9


@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_every_port_has_one_label_and_a_pin(built, name):
    cell, _, gds, lef = built[name]
    target, top = read(gds)
    labels = collections.Counter(text.string for text in db.Texts(
        top.begin_shapes_rec(target.find_layer(*layout.TEXTS["Metal3"]))).each())
    assert labels == collections.Counter(cell.ports)
    text = lef.read_text()
    for port in cell.ports:
        assert f"  PIN {port}\n" in text
    assert "LAYER Metal5 ;" in text and "LAYER TopMetal1 ;" in text


@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_one_plate_a_unit(built, name):
    cell, _, gds, _ = built[name]
    target, top = read(gds)
    plates = region(target, top, (36, 0)).merged()
    assert plates.count() == sum(capacitor.units for capacitor in cell.capacitors)
    width, length = cell.capacitors[0].w, cell.capacitors[0].l
    assert {(box.width(), box.height()) for box in (plate.bbox() for plate in plates.each())} == \
        {(layout.nm(width), layout.nm(length))}


@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_lines_keep_their_spacing(built, name):
    target, top = read(built[name][2])
    lines = region(target, top, layout.LAYERS["Metal4"]).merged()
    assert lines.space_check(floorplan.METAL4_SPACE).count() == 0
    assert lines.width_check(floorplan.RISER).count() == 0


# switch rows

def switch(name, kind="nmos", width=2.0):
    return Device(name, kind, "a", "g", "b", "vss" if kind == "nmos" else "vdd", width, 0.3, 1)


def test_parts_of_a_switch_name():
    assert floorplan.parts_of(switch("input_p_n")) == ("input", "p")
    assert floorplan.parts_of(switch("reset_refresh_cmc_n_p", "pmos")) == ("reset_refresh_cmc", "n")
    assert floorplan.parts_of(switch("reset_cmc_n")) == ("reset_cmc", "")
    assert floorplan.parts_of(switch("short_p", "pmos")) == ("short", "")


def test_switch_rows_go_by_group_then_kind():
    devices = [switch("sample_p_n"), switch("input_n_p", "pmos"), switch("input_p_n"), switch("input_n_n"),
               switch("charge_out_p_p", "pmos")]
    rows = floorplan.switch_rows(devices, layout.WIDTH)
    assert rows == [["input_p_n", "input_n_n"], ["input_n_p"], ["sample_p_n"], ["charge_out_p_p"]]


def test_switch_rows_break_at_the_width():
    room = layout.usable_width(layout.WIDTH)
    fingers = int((room * 1000 - 840) // 680)
    names = ["reference_p_n", "reference_n_n"]
    wide = [Device(name, "nmos", "a", "g", "b", "vss", 2.0 * fingers, 0.3, fingers) for name in names]
    assert layout.row_width(wide[0]) <= room < 2 * layout.row_width(wide[0])
    assert floorplan.switch_rows(wide, layout.WIDTH) == [[names[0]], [names[1]]]
    narrow = [Device(name, "nmos", "a", "g", "b", "vss", 2.0, 0.3, 1) for name in names]
    assert floorplan.switch_rows(narrow, layout.WIDTH) == [names]


def test_a_switch_of_no_group_fails():
    with pytest.raises(layout.LayoutError, match="no switch group holds mystery_p_n"):
        floorplan.switch_rows([switch("input_p_n"), switch("mystery_p_n")], layout.WIDTH)


# capacitor column

def plate(name, units, top="t", bottom="b"):
    return Capacitor(name, top, bottom, units, 8, 3.52)


def test_column_order_and_heights_by_hand():
    capacitors = [plate("sampling_p", 2), plate("integrating_n", 1), plate("integrating_p", 3)]
    groups = floorplan.column(capacitors, 3520, start=1000)
    assert [group.capacitor.name for group in groups] == ["integrating_p", "integrating_n", "sampling_p"]
    assert (groups[0].bottom, groups[0].top) == (1600, 1600 + 3 * 3520 + 2 * 600)
    assert groups[1].bottom == groups[0].top + 3100
    assert groups[2].top - groups[2].bottom == 2 * 3520 + 600


def test_a_capacitor_of_no_role_fails():
    with pytest.raises(layout.LayoutError, match="no place in the capacitor column for spare_p"):
        floorplan.capacitor_order([plate("spare_p", 1)])


# metal4 lines

def line(net, landings=(), plates=(), through=(), top_plate=False):
    return floorplan.Riser(net, list(landings), list(plates), tuple(through), top_plate)


def test_lines_that_share_a_track_part_from_the_highest_landing():
    high = line("outn", [(4960, 150000)], [300000])
    low = line("outp", [(4960, 40000)], [200000])
    floorplan.choose([low, high], 9500, (0, 9500))
    assert high.x == 4960
    assert abs(low.x - 4960) == layout.TRACK_PITCH


def test_a_line_next_to_another_nets_pad_keeps_the_spacing():
    # a landing at 4960 whose line must leave it, and a line on the next track over the whole height
    first = line("cmc", [(4960, 100000)], [150000])
    second = line("vdd", [(5380, 20000)], [200000])
    floorplan.choose([second, first], 9500, (0, 9500))
    assert second.x == 5380
    shapes = first.shapes(first.x) + [floorplan.pad(4960, 100000)]
    for mine in shapes:
        for other in second.shapes(second.x):
            assert not mine.enlarged(floorplan.METAL4_SPACE - 1, floorplan.METAL4_SPACE - 1).overlaps(other)


def test_sensitive_lines_keep_a_free_track_from_other_sides():
    lines = [line("virtual_p", [(4120, 50000)], [200000]), line("virtual_n", [(4540, 60000)], [200000]),
             line("top_p", through=(100000, 200000), top_plate=True)]
    floorplan.choose(lines, 9500, (0, 9500), {"virtual_p": "p", "virtual_n": "n", "top_p": "p"})
    found = {item.net: item.x for item in lines}
    assert abs(found["virtual_p"] - found["virtual_n"]) >= 2 * layout.TRACK_PITCH
    assert abs(found["top_p"] - found["virtual_p"]) == layout.TRACK_PITCH
    assert abs(found["top_p"] - found["virtual_n"]) >= 2 * layout.TRACK_PITCH


def test_a_line_keeps_off_another_nets_landing():
    first = line("cmc", [(3280, 96000)], [150000])
    second = line("outn", [(3280, 112000)], [27000])
    floorplan.choose([first, second], 9500, (0, 9500))
    assert second.x != 3280 and first.x != second.x


def test_top_plate_lines_keep_inside_the_strip_bounds():
    lines = [line(f"top_{index}", through=(0, 100000), top_plate=True) for index in range(3)]
    floorplan.choose(lines, 9500, (4000, 5000))
    assert all(4000 <= item.x <= 5000 for item in lines)
    with pytest.raises(layout.LayoutError, match="no Metal4 tracks fit the lines of .*: no choice fits them all"):
        floorplan.choose(lines + [line("top_3", through=(0, 100000), top_plate=True)], 9500, (4000, 5000))


# tracks held at given x

def held_tracks(fixed, reach=None):
    cell = types.SimpleNamespace(name="held", ports=[], apart=[])
    rows = [layout.Item("nmos", devices=[]), layout.Item("nmos", devices=[]), layout.Item("nmos", devices=[])]
    reach = reach or {"a": {0: [4000], 1: [4000]}, "b": {1: [4000], 2: [4000]}, "c": {0: [4500], 2: [4500]}}
    return layout.assign_tracks(cell, rows, reach, 9500, fixed)


def test_a_held_net_keeps_its_x_and_the_rest_move_round_it():
    positions = layout.track_positions(9500)
    tracks = held_tracks({"b": positions[10]})
    assert tracks["b"] == positions[10]
    assert len(set(tracks.values())) == 3


def test_held_nets_may_share_a_track_where_they_do_not_overlap():
    positions = layout.track_positions(9500)
    reach = {"a": {0: [4000]}, "b": {2: [4000]}}
    cell = types.SimpleNamespace(name="held", ports=["a", "b"], apart=[])
    rows = [layout.Item("nmos", devices=[]) for _ in range(3)]
    assert layout.assign_tracks(cell, rows, reach, 9500, {"a": positions[3], "b": positions[3]}) == \
        {"a": positions[3], "b": positions[3]}


@pytest.mark.parametrize("fixed, message", [
    ({"a": 4001}, "4001 nm is not a track position"),
    ({"z": 340}, "the nets z are given tracks but need none"),
])
def test_a_held_track_that_cannot_be_fails(fixed, message):
    with pytest.raises(layout.LayoutError, match=message):
        held_tracks(fixed)


def test_two_held_nets_on_one_track_that_overlap_fail():
    positions = layout.track_positions(9500)
    with pytest.raises(layout.LayoutError, match="no Metal3 track is free for b"):
        held_tracks({"a": positions[5], "b": positions[5]})

