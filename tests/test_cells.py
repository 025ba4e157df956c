import re

import pytest

from sail_sizer import cells, ota
from sail_sizer.cells import Cell, CellError, Device

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "vbp", "vbn", "vrn", "vrp"]


def made_up_parts(**instances):
    return {role: ota.Part(ota.KINDS[role], 6.0, 0.5, 6, 1e-6, instances.get(role, 1)) for role in ota.ROLES}


@pytest.fixture(params=[(False, "recycling"), (True, "recycling"), (False, "folded")],
                ids=["unboosted", "boosted", "folded"])
def cell(request):
    return cells.ota("ota1", made_up_parts(), *request.param)


def nmos(name, d, g, s, w=1.0, l=0.5, ng=1):
    return Device(name, "nmos", d, g, s, "vss", w, l, ng)


# the OTA cell

def test_ports_in_order(cell):
    assert cell.ports == PORTS == cells.OTA_PORTS
    assert cell.name == "ota1"


def test_bulks_on_the_rails(cell):
    for device in cell.devices:
        assert device.b == ("vdd" if device.kind == "pmos" else "vss"), device.name


def test_each_device_takes_its_part_kind(cell):
    kinds = {device.name: device.kind for device in cell.devices}
    assert kinds["input_p"] == kinds["tail"] == kinds["source_n"] == kinds["nboost_p_sense"] == "pmos"
    assert kinds["sink_p"] == kinds["ncascode_n"] == kinds["nboost_n_push"] == "nmos"


def test_sources_take_the_common_mode_control(cell):
    assert cell.device("source_p").g == cell.device("source_n").g == "cmc"
    assert [device.name for device in cell.devices if device.g == "cmc"] == ["source_p", "source_n"]


def test_unboosted_pmos_cascodes_sit_on_vrp():
    cell = cells.ota("ota1", made_up_parts(), pmos_boost=False)
    assert not [device.name for device in cell.devices if device.name.startswith("pboost")]
    assert cell.device("pcascode_p").g == cell.device("pcascode_n").g == "vrp"
    assert len(cell.devices) == 3 + 2 * 7 + 2 * 9


def test_boosted_cell_has_both_boosters():
    cell = cells.ota("ota1", made_up_parts(), pmos_boost=True)
    assert len(cell.devices) == 3 + 2 * 7 + 4 * 9
    assert cell.device("pcascode_p").g == "pgate_p" and cell.device("pcascode_n").g == "pgate_n"


@pytest.mark.parametrize("side, other", [("p", "n"), ("n", "p")])
def test_recycling_mirrors_cross_over(side, other):
    cell = cells.ota("ota1", made_up_parts(), pmos_boost=False)
    mirror, fold = f"mirror_{side}", f"fold_{side}"

    # the fold node takes one half of the other input and the mirrored half of its own input
    assert (cell.device(f"input_{side}").g, cell.device(f"input_{side}").d) == (f"in{other}", fold)
    assert (cell.device(f"cross_{side}").g, cell.device(f"cross_{side}").d) == (f"in{side}", mirror)
    diode = cell.device(f"recycling_{side}")
    assert diode.d == diode.g == mirror and diode.s == "vss"
    sink = cell.device(f"sink_{side}")
    assert (sink.d, sink.g, sink.s) == (fold, mirror, "vss")


def test_folded_cell_sinks_on_the_bias():
    cell = cells.ota("ota1", made_up_parts(), pmos_boost=False, topology="folded")
    assert cell.device("sink_p").g == cell.device("sink_n").g == "vbn"
    assert not [device.name for device in cell.devices if device.name.startswith(("cross", "recycling"))]
    assert len(cell.devices) == 3 + 2 * 5 + 2 * 9


def test_unknown_topology():
    with pytest.raises(CellError, match="ota1: unknown topology 'nokit'"):
        cells.ota("ota1", made_up_parts(), topology="nokit")


def test_part_in_three_instances():
    cell = cells.ota("ota1", made_up_parts(sink=3), pmos_boost=False, topology="folded")
    for side in "pn":
        split = [device for device in cell.devices if device.name.startswith(f"sink_{side}")]
        assert [device.name for device in split] == [f"sink_{side}_1", f"sink_{side}_2", f"sink_{side}_3"]
        assert len({device.w for device in split}) == 1
        assert sum(device.w for device in split) == pytest.approx(6.0)
        assert all(device.ng == 2 and device.l == 0.5 for device in split)
        assert {(device.d, device.g, device.s) for device in split} == {(f"fold_{side}", "vbn", "vss")}


def test_part_split_unevenly():
    parts = made_up_parts()
    parts["sink"] = ota.Part("nmos", 7.0, 0.5, 7, 1e-6, 3)
    cell = cells.ota("ota1", parts, pmos_boost=False)
    split = [device for device in cell.devices if device.name.startswith("sink_p")]
    assert [device.ng for device in split] == [3, 2, 2]
    assert [device.w for device in split] == pytest.approx([3.0, 2.0, 2.0])


@pytest.mark.parametrize("ng, instances", [(2, 3), (6, 0)])
def test_part_that_does_not_split(ng, instances):
    parts = made_up_parts()
    parts["ncascode"] = ota.Part("nmos", 6.0, 0.5, ng, 1e-6, instances)
    with pytest.raises(CellError, match="ncascode"):
        cells.ota("ota1", parts, pmos_boost=False)


@pytest.mark.parametrize("side, other", [("p", "n"), ("n", "p")])
def test_boosters_close_their_loops(side, other):
    cell = cells.ota("ota1", made_up_parts(), pmos_boost=True)
    fold, top = f"fold_{side}", f"top_{side}"
    assert cell.device(f"input_{side}").g == f"in{other}" and cell.device(f"input_{side}").d == fold
    assert cell.device(f"ncascode_{side}").s == fold and cell.device(f"ncascode_{side}").d == f"out{side}"
    assert cell.device(f"pcascode_{side}").s == top and cell.device(f"pcascode_{side}").d == f"out{side}"

    # nmos cascode booster
    assert cell.device(f"nboost_{side}_sense").g == fold
    assert cell.device(f"nboost_{side}_reference").g == "vrn"
    ngate = cell.device(f"ncascode_{side}").g
    assert ngate == f"ngate_{side}"
    assert cell.device(f"nboost_{side}_pull").d == cell.device(f"nboost_{side}_push").d == ngate

    # pmos cascode booster
    assert cell.device(f"pboost_{side}_sense").g == top
    assert cell.device(f"pboost_{side}_reference").g == "vrp"
    pgate = cell.device(f"pcascode_{side}").g
    assert cell.device(f"pboost_{side}_pull").d == cell.device(f"pboost_{side}_push").d == pgate

    # neither booster reaches the other side
    names = [device.name for device in cell.devices if device.name.startswith((f"nboost_{side}", f"pboost_{side}"))]
    assert all(other_net not in cell.device(name).nets.values()
               for name in names for other_net in (f"fold_{other}", f"top_{other}", f"ngate_{other}"))


@pytest.mark.parametrize("pmos_boost, topology", [(False, "recycling"), (True, "recycling"), (False, "folded")])
@pytest.mark.parametrize("bias", [1, 2])
def test_rows_place_every_device_once(pmos_boost, topology, bias):
    cell = cells.ota("ota1", made_up_parts(input=3, tail=2, bias_p=bias, bias_n=bias), pmos_boost, topology)
    assert all(len(row) == 1 for row in cell.rows)
    placed = [name for row in cell.rows for name in row]
    assert sorted(placed) == sorted(device.name for device in cell.devices)
    assert len(set(placed)) == len(placed)


@pytest.mark.parametrize("pmos_boost, topology", [(True, "recycling"), (False, "folded")])
def test_rows_of_the_n_side_mirror_the_p_side(pmos_boost, topology):
    cell = cells.ota("ota1", made_up_parts(input=3, tail=2), pmos_boost, topology)
    placed = [row[0] for row in cell.rows]
    bias = placed.index("bias_p")
    # instances of one part are alike, so their numbers are left out
    below = [re.sub(r"_\d+$", "", name) for name in placed[:bias] if "_p" in name]
    above = [re.sub(r"_\d+$", "", name) for name in reversed(placed[bias + 1:]) if "_n" in name]
    assert below and [name.replace("_p", "_n", 1) for name in below] == above
    assert placed.index("ncascode_p") < placed.index("pcascode_p") < bias < placed.index("pcascode_n")
    assert placed[:bias].count("tail_1") + placed[bias:].count("tail_2") == 2


# cell checks

def test_cell_with_two_devices_of_one_name():
    with pytest.raises(CellError, match="pair: two devices share a name"):
        Cell("pair", ["a"], [nmos("m1", "a", "g", "vss"), nmos("m1", "b", "g", "vss")])


def test_rows_that_miss_a_device():
    devices = [nmos("m1", "a", "g", "vss"), nmos("m2", "b", "g", "vss")]
    Cell("pair", ["a", "b"], devices, [["m1", "m2"]])
    with pytest.raises(CellError, match="pair: the rows do not place every device exactly once"):
        Cell("pair", ["a", "b"], devices, [["m1"]])
    with pytest.raises(CellError, match="pair: the rows do not place every device exactly once"):
        Cell("pair", ["a", "b"], devices, [["m1", "m2"], ["m2"]])


def test_port_that_reaches_no_device():
    devices = [nmos("m1", "a", "g", "vss")]
    with pytest.raises(CellError, match="single: ports nokit_net reach no device"):
        Cell("single", ["a", "nokit_net", "vss"], devices)


def test_nets_kept_apart_that_reach_no_device():
    devices = [nmos("m1", "a", "g", "vss")]
    Cell("single", ["a"], devices, [["m1"]], [("a", "g")])
    with pytest.raises(CellError, match="single: nets nokit_net to be kept apart reach no device"):
        Cell("single", ["a"], devices, [["m1"]], [("a", "nokit_net")])


@pytest.mark.parametrize("side", ["p", "n"])
def test_booster_sense_output_and_left_diode_kept_apart(side):
    cell = cells.ota("ota1", made_up_parts(), pmos_boost=True)
    pairs = {frozenset(pair) for pair in cell.apart}
    for prefix, sense, output in ((f"nboost_{side}", f"fold_{side}", f"ngate_{side}"),
                                  (f"pboost_{side}", f"top_{side}", f"pgate_{side}")):
        assert {frozenset((sense, f"{prefix}_left")), frozenset((output, f"{prefix}_left")),
                frozenset((sense, output))} <= pairs


def test_cell_device_by_name():
    cell = Cell("single", ["a"], [nmos("m1", "a", "g", "vss")])
    assert cell.device("m1").d == "a"
    assert cell.nets == ["a", "g", "vss"]
    with pytest.raises(CellError, match="single: no device m2"):
        cell.device("m2")


# device checks

@pytest.mark.parametrize("w, l, ng", [(0.3, 0.13, 2), (0.15, 0.13, 1), (1.0, 0.13, 1)])
def test_device_at_the_kit_minimum(w, l, ng):
    device = Device("m1", "nmos", "d", "g", "s", "vss", w, l, ng)
    assert device.model == "sg13_lv_nmos"
    assert device.nets == {"d": "d", "g": "g", "s": "s", "b": "vss"}


@pytest.mark.parametrize("w, l, ng", [(0.2999, 0.13, 2), (0.1499, 0.13, 1), (1.0, 0.1299, 1), (1.0, 0.13, 0)])
def test_device_below_the_kit_minimum(w, l, ng):
    with pytest.raises(CellError, match=f"m1: w={w} l={l} ng={ng} is below the kit's minimum"):
        Device("m1", "pmos", "d", "g", "s", "vdd", w, l, ng)


def test_device_of_unknown_kind():
    with pytest.raises(CellError, match="m1: unknown device kind 'nokit'"):
        Device("m1", "nokit", "d", "g", "s", "vss", 1.0, 0.5)
