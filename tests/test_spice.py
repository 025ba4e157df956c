import pathlib
from pathlib import Path

import numpy as np
import pytest

from sail_sizer import cells, kit, ota, spice
from sail_sizer.cells import Cell, Device

CASES = Path(__file__).parent / "cases"


def inverter():
    devices = [Device("mn", "nmos", "out", "in", "vss", "vss", 1.0, 0.13, 1),
               Device("mp", "pmos", "out", "in", "vdd", "vdd", 2.0, 0.5, 2)]
    return Cell("inverter", ["vdd", "vss", "in", "out"], devices)


def statements(text):
    """The netlist's lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


# netlist

def test_netlist_of_a_small_cell():
    text = spice.netlist(inverter(), "made by tests/test_spice.py")
    assert text.splitlines()[0] == "* made by tests/test_spice.py"
    lines = statements(text)
    assert lines[0] == ".SUBCKT inverter vdd vss in out"
    assert lines[1:] == ["xmn out in vss vss sg13_lv_nmos w='1u' l='0.13u' ng='1'",
                         "xmp out in vdd vdd sg13_lv_pmos w='2u' l='0.5u' ng='2'", ".ENDS"]


def test_netlist_of_the_ota():
    parts = {role: ota.Part(ota.KINDS[role], 6.0, 0.5, 6, 1e-6, 3 if role == "input" else 1)
             for role in ota.ROLES}
    cell = cells.ota("ota1", parts, pmos_boost=True)
    lines = statements(spice.netlist(cell, "made by tests/test_spice.py"))
    assert lines[0] == ".SUBCKT ota1 " + " ".join(cells.OTA_PORTS) and lines[-1] == ".ENDS"
    found = {}
    for line in lines[1:-1]:
        name, d, g, s, b, model, w, l, ng = line.split()
        assert name[1:] not in found
        found[name[1:]] = (d, g, s, b, model, w, l, ng)
    assert list(found) == [device.name for device in cell.devices]
    for device in cell.devices:
        assert found[device.name] == (device.d, device.g, device.s, device.b, device.model, f"w='{spice.um(device.w)}'",
                                      f"l='{spice.um(device.l)}'", f"ng='{device.ng}'")
    assert found["input_p_2"][5:] == ("w='2u'", "l='0.5u'", "ng='2'")


@pytest.mark.parametrize("value, text", [(2.0, "2u"), (0.13, "0.13u"), (1.234, "1.235u"), (1.2349, "1.235u"),
                                         (6.24, "6.24u")])
def test_um_on_the_5_nm_grid(value, text):
    assert spice.um(value) == text


@pytest.mark.simulation
def test_ngspice_reads_the_netlist(tmp_path):
    (tmp_path / "inverter.spice").write_text(spice.netlist(inverter(), "made by tests/test_spice.py"))
    corner = kit.corner("tt")
    deck = ["* inverter op", *corner.lib_lines(), f".temp {corner.temp}", ".include inverter.spice",
            "vdd vdd 0 1.2", "vin in 0 0", "x1 vdd 0 in out inverter", ".control", "op",
            "let out_high = v(out)", "let supply = -i(vdd)", "print out_high supply", "alter vin 1.2", "op",
            "let out_low = v(out)", "print out_low", ".endc", ".end"]
    found = spice.measures(spice.run("\n".join(deck) + "\n", tmp_path))
    assert found["out_high"] == pytest.approx(1.2, abs=0.01)
    assert found["out_low"] == pytest.approx(0.0, abs=0.01)
    assert abs(found["supply"]) < 1e-6


# raw files

def test_read_raw_of_a_real_ascii_file():
    found = spice.read_raw(CASES / "dc_sweep.ascii")
    assert list(found) == ["v(v-sweep)", "v(mid)", "i(vin)"]
    assert found["v(v-sweep)"] == pytest.approx([0.0, 0.5, 1.0])
    assert found["v(mid)"] == pytest.approx([0.0, 0.25, 0.5])
    assert found["i(vin)"] == pytest.approx([0.0, -2.5e-4, -5e-4])


def test_read_raw_of_a_complex_ascii_file():
    found = spice.read_raw(CASES / "ac_sweep.ascii")
    assert list(found) == ["frequency", "v(out)"]
    assert found["frequency"] == pytest.approx([1e3, 1e6])
    assert found["v(out)"] == pytest.approx([1 - 1e-3j, 0.5 - 0.5j])


def test_read_raw_of_a_binary_file(tmp_path):
    path = tmp_path / "op.raw"
    header = b"Title: op\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(a)\tvoltage\n" \
             b"\t1\tv(b)\tvoltage\nBinary:\n"
    path.write_bytes(header + np.array([1.0, 2.0, 3.0, 4.0], dtype="<f8").tobytes())
    found = spice.read_raw(path)
    assert found["v(a)"] == pytest.approx([1.0, 3.0]) and found["v(b)"] == pytest.approx([2.0, 4.0])


def edited_case(folder, edit):
    path = Path(folder) / "edited.ascii"
    path.write_text(edit((CASES / "dc_sweep.ascii").read_text()))
    return path


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no raw file at .*nokit.raw"):
        spice.read_raw(tmp_path / "nokit.raw")


@pytest.mark.parametrize("line", ["No. Variables: 3\n", "No. Points: 3\n"])
def test_read_raw_header_without_counts(tmp_path, line):
    path = edited_case(tmp_path, lambda text: text.replace(line, ""))
    with pytest.raises(spice.SimulationError, match="edited.ascii: the header lacks the variable or point count"):
        spice.read_raw(path)


def test_read_raw_without_data_section(tmp_path):
    path = edited_case(tmp_path, lambda text: text.split("Values:")[0])
    with pytest.raises(spice.SimulationError, match="edited.ascii: the header has no data section"):
        spice.read_raw(path)


@pytest.mark.parametrize("edit", [lambda text: text.rsplit("\t", 1)[0] + "\n",
                                  lambda text: text + "\t1.0\n"], ids=["one short", "one over"])
def test_read_raw_data_of_the_wrong_length(tmp_path, edit):
    path = edited_case(tmp_path, edit)
    with pytest.raises(spice.SimulationError, match="edited.ascii: the data section is short"):
        spice.read_raw(path)


def test_read_raw_garbled_variable_line(tmp_path):
    path = edited_case(tmp_path, lambda text: text.replace("\t1\tv(mid)\tvoltage", "\t1 v(mid)"))
    with pytest.raises(spice.SimulationError, match="edited.ascii: a variable line is garbled"):
        spice.read_raw(path)


def test_read_raw_short_binary_data(tmp_path):
    path = tmp_path / "op.raw"
    header = b"Title: op\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(a)\tvoltage\n" \
             b"\t1\tv(b)\tvoltage\nBinary:\n"
    path.write_bytes(header + np.array([1.0, 2.0, 3.0], dtype="<f8").tobytes())
    with pytest.raises(spice.SimulationError, match="op.raw: the data section is short"):
        spice.read_raw(path)


def test_read_raw_garbled_count(tmp_path):
    path = edited_case(tmp_path, lambda text: text.replace("No. Variables: 3", "No. Variables: three"))
    with pytest.raises(spice.SimulationError, match="edited.ascii"):
        spice.read_raw(path)


class Counted(bytes):
    """File contents that stop a reader after a fixed number of line searches."""
    searches = 0

    def find(self, *args):
        Counted.searches += 1
        if Counted.searches > 1000:
            raise RuntimeError("read_raw searched the file for a line more than 1000 times")
        return super().find(*args)


class CountingPath(type(pathlib.Path())):
    def read_bytes(self):
        return Counted(super().read_bytes())


def test_read_raw_cut_inside_the_variables(tmp_path, monkeypatch):
    # the reader is stopped by a count of line searches, since it never returns on this file
    monkeypatch.setattr(spice, "Path", CountingPath)
    Counted.searches = 0
    path = edited_case(tmp_path, lambda text: text.split("\n\t2\t")[0] + "\n\t2\ti(vin)\tcurr")
    with pytest.raises(spice.SimulationError, match="edited.ascii"):
        spice.read_raw(path)


# runs

@pytest.mark.simulation
def test_run_deck_with_a_syntax_error(tmp_path):
    deck = "* syntax\nv1 a 0 {1 +* 2}\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match=r"deck\.sp: ngspice exited with 1"):
        spice.run(deck, tmp_path)
    assert (tmp_path / "deck.log").is_file()


@pytest.mark.simulation
def test_run_deck_with_a_garbled_device_line(tmp_path):
    deck = "* garbled\nv1 a 0 1\nr1 a 0 1k\nr2 a\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="r2 a"):
        spice.run(deck, tmp_path)


@pytest.mark.simulation
@pytest.mark.parametrize("line", ["x1 a a 0 0 nokit_nmos w=1u l=0.13u", "m1 a a 0 0 nokit_nmos w=1u l=0.13u"])
def test_run_deck_with_an_unknown_model(tmp_path, line):
    corner = kit.corner("tt")
    deck = "\n".join(["* model", *corner.lib_lines(), "v1 a 0 1", line, ".control", "op", "print v(a)", ".endc",
                      ".end"]) + "\n"
    with pytest.raises(spice.SimulationError, match=r"deck\.sp: ngspice exited with 1"):
        spice.run(deck, tmp_path)
    assert "nokit_nmos" in (tmp_path / "deck.log").read_text()


@pytest.mark.simulation
def test_run_sets_one_thread(tmp_path):
    log = spice.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path)
    assert spice.measures(log)["v(b)"] == pytest.approx(0.5)
    added = (tmp_path / ".spiceinit").read_text().rstrip().splitlines()[-2:]
    assert added == ["set num_threads=1", "set numdgt=10"]
    assert float((tmp_path / "deck.seconds").read_text()) >= 0


@pytest.mark.simulation
def test_records_carry_ten_digits(tmp_path):
    deck = "* ramp\nv1 a 0 pwl(0 0 1u 1)\n.tran 0.1u 1u\n.control\nrun\nwrdata ramp.txt v(a)\n.endc\n.end\n"
    spice.run(deck, tmp_path)
    value = (tmp_path / "ramp.txt").read_text().split()[3]
    assert len(value.split("e")[0].replace("-", "").replace(".", "")) >= 10


def test_measures():
    log = "\n".join([
        "gain1               =  7.568015e+01",
        "unity1              =  8.068581e+07 targ=  8.068581e+07 trig=  1.000000e+01",
        "vin_cm = 3.500283e-01",
        "Current_UA = -70.8",
        "v(out) = .5",
        "x = 1",
        "x = 2",
        "note = not a number",
        "No. of Data Rows : 1",
        "  Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    ])
    assert spice.measures(log) == {"gain1": 75.68015, "unity1": 8.068581e7, "vin_cm": 0.3500283,
                                   "current_ua": -70.8, "v(out)": 0.5, "x": 2.0}


def test_measures_of_an_empty_log():
    assert spice.measures("") == {}
    assert spice.measures("Circuit: * nothing\nNo. of Data Rows : 1\n") == {}
