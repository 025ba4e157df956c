import re

import pytest

from sail_sizer import cells, integrator, kit, loop, spice
from sail_sizer.cells import CellError, Switch
from sail_sizer.integrator import IntegratorError

DESIGN = kit.ROOT / "design" / "ota.toml"
LOOP = kit.ROOT / "design" / "loop.toml"
TARGETS = """[integrator1]
input = {nmos = 2, pmos = 4}
reference = {nmos = 2, pmos = 4}
steering = {nmos = 1, pmos = 2}
top = {nmos = 1.5}
cmfb = {nmos = 0.5, pmos = 1}
reset = {nmos = 0.5, pmos = 1}

[integrator2]
input = {nmos = 0.26, pmos = 0.52}
reference = {nmos = 0.26, pmos = 0.52}
top = {nmos = 0.15}
cmfb = {nmos = 0.5, pmos = 1}
reset = {nmos = 0.5, pmos = 1}

[units]
common = 2
refresh = 1
"""

@pytest.fixture(scope="module")
def built():
    return {cell.name: cell for cell in integrator.integrator_cells(DESIGN, LOOP)}


def write(folder, text):
    path = folder / "integrator.toml"
    path.write_text(text)
    return path


def test_capacitors_follow_the_loop(built):
    _, counts, _ = loop.read_loop(LOOP)
    for name, sampling, integrating in (("integrator1", counts.cs1, counts.ci1),
                                        ("integrator2", counts.cs2, counts.ci2)):
        found = {capacitor.name: capacitor for capacitor in built[name].capacitors}
        for side in "pn":
            assert found[f"sampling_{side}"].units == sampling
            assert found[f"integrating_{side}"].units == integrating
            assert found[f"integrating_{side}"].top == f"virtual_{side}"
            assert found[f"integrating_{side}"].bottom == f"out{side}"
            assert found[f"sampling_{side}"].top == f"top_{side}"


def test_each_output_is_driven_from_the_inverting_input_of_its_side(built):
    for cell in built.values():
        (placed,) = cell.instances
        assert placed.nets["inn"] == "virtual_p" and placed.nets["inp"] == "virtual_n"
        assert placed.nets["outp"] == "outp" and placed.nets["outn"] == "outn"
        assert placed.cell.name == {"integrator1": "ota1", "integrator2": "ota2"}[cell.name]


def test_only_the_first_integrator_holds_the_dac(built):
    assert set(cells.DAC_PORTS) <= set(built["integrator1"].ports)
    assert not set(cells.DAC_PORTS) & set(built["integrator2"].ports)
    first = {device.name: device for device in built["integrator1"].devices}
    # the p side takes vrefp when the bit is high, the n side vrefn
    assert first["high_p_n"].g == "bit" and first["high_p_n"].s == "vrefp"
    assert first["high_n_n"].g == "bitb" and first["high_n_n"].s == "vrefp"
    assert first["low_p_n"].g == "bitb" and first["low_n_n"].g == "bit"
    second = {device.name: device for device in built["integrator2"].devices}
    assert {second["short_n"].d, second["short_n"].s} == {"bottom_p", "bottom_n"}


def test_switches_are_at_the_switch_length_in_fingers_of_at_most_two_um(built):
    for cell in built.values():
        for device in cell.devices:
            assert device.l == cells.SWITCH_LENGTH
            assert device.w / device.ng <= cells.FINGER_LIMIT + 1e-9


def test_every_port_and_phase_is_used(built):
    for cell in built.values():
        nets = set(cell.nets)
        assert set(cell.ports) <= nets
        assert set(cells.PHASES) <= nets


def test_netlist_holds_one_plate_a_unit(built):
    for cell in built.values():
        text = spice.netlist(cell, "test")
        plates = re.findall(r"(?m)^\+ cap_cmim$", text)
        assert len(plates) == sum(capacitor.units for capacitor in cell.capacitors)
        assert text.count(".SUBCKT ") == 2
        assert " m=" not in text and "m='" not in text


def test_committed_netlists_are_the_built_ones(built):
    for name, cell in built.items():
        text = (kit.ROOT / "netlists" / f"{name}.spice").read_text()
        assert text.split("\n", 1)[1] == spice.netlist(cell, "").split("\n", 1)[1]


def test_targets_are_read(tmp_path):
    switches, units = integrator.read_targets(write(tmp_path, TARGETS))
    assert switches["integrator1"]["top"] == Switch(1.5)
    assert switches["integrator1"]["steering"] == Switch(1.0, 2.0)
    assert switches["integrator2"]["top"] == Switch(0.15)
    assert "steering" not in switches["integrator2"]
    assert units == {"common": 2, "refresh": 1}


@pytest.mark.parametrize("old, new, message", [
    ("top = {nmos = 1.5}\n", "", "switch integrator1.top needs an nmos width"),
    ("top = {nmos = 1.5}", "top = {pmos = 1.5}", "switch integrator1.top needs an nmos width"),
    ("top = {nmos = 1.5}", "top = {nmos = 1.5, gate = 2}", "switch integrator1.top needs an nmos width"),
    ("top = {nmos = 1.5}", "top = {nmos = 0}", "switch integrator1.top: a switch of nmos 0.0 um"),
    ("top = {nmos = 1.5}", "top = {nmos = \"wide\"}", "switch integrator1.top:"),
    ("top = {nmos = 1.5}", "top = {nmos = 1.5}\nnokit = {nmos = 1}", "integrator1 has no switch role nokit"),
    ("top = {nmos = 0.15}", "top = {nmos = 0.15}\nsteering = {nmos = 1}", "integrator2 has no switch role steering"),
    ("[integrator2]", "[integrator3]", "needs the tables \\[integrator1\\], \\[integrator2\\] and \\[units\\]"),
    ("[units]", "[nokit]\nwidth = 1\n\n[units]", "no table nokit"),
    ("common = 2", "common = 1.5", "units.common must be a whole number"),
    ("refresh = 1", "refresh = 0", "units.refresh must be a whole number"),
    ("[units]", "[capacitors]", "needs the tables"),
    ("common = 2", "common = 2 2", "integrator.toml: "),
])
def test_bad_targets_fail(tmp_path, old, new, message):
    assert old in TARGETS
    with pytest.raises(IntegratorError, match=message):
        integrator.read_targets(write(tmp_path, TARGETS.replace(old, new)))


def test_missing_targets_fail(tmp_path):
    with pytest.raises(IntegratorError, match="no integrator targets at"):
        integrator.read_targets(tmp_path / "nokit.toml")


def test_a_missing_size_or_unit_fails(built):
    ota_cell = built["integrator1"].instances[0].cell
    switches, units = integrator.read_targets()
    switches = switches["integrator1"]
    del switches["reset"]
    with pytest.raises(CellError, match="no size for reset"):
        cells.integrator("trial", ota_cell, {"sampling": 1, "integrating": 3, "common": 1, "refresh": 1}, (8, 3.52),
                         switches)
    with pytest.raises(CellError, match="one unit or more"):
        cells.Capacitor("trial", "a", "b", 0, 8, 3.52)
    with pytest.raises(CellError, match="under the kit's 1.14 um"):
        cells.Capacitor("trial", "a", "b", 1, 1.0, 3.52)


def test_an_instance_must_name_every_port(built):
    ota_cell = built["integrator1"].instances[0].cell
    connections = {port: port for port in ota_cell.ports}
    del connections["cmc"]
    with pytest.raises(CellError, match="has the ports"):
        cells.Instance("ota", ota_cell, connections)


@pytest.mark.parametrize("width, fingers", [(0.15, 1), (0.26, 1), (2.0, 1), (2.01, 2), (3.9, 2), (4.32, 3),
                                            (8.64, 6), (8.0, 4)])
def test_switch_fingers_lie_on_the_grid(width, fingers):
    assert cells.finger_count(width) == fingers
    (device,) = cells.switch_devices("input_p", "a", "b", "p1", "p1b", Switch(width))
    assert device.ng == fingers and device.w / device.ng <= cells.FINGER_LIMIT


def test_a_width_that_no_fingers_split_fails():
    with pytest.raises(CellError, match="splits into no fingers on the kit's grid"):
        cells.finger_count(0.155)


def test_reset_holds_every_plate(built):
    for cell in built.values():
        found = {device.name: device for device in cell.devices}
        for side in "pn":
            top = found[f"reset_top_{side}_n"]
            assert top.g == "reset" and {top.d, top.s} == {f"top_{side}", "vcmi"}
            for kind, gate in (("n", "reset"), ("p", "resetb")):
                bottom = found[f"reset_bottom_{side}_{kind}"]
                assert bottom.g == gate and {bottom.d, bottom.s} == {f"in{side}", f"bottom_{side}"}
