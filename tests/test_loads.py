import pytest

from sail_sizer import kit, loads, loop

LOOP = kit.ROOT / "design" / "loop.toml"


def plates(top, bottom, count):
    return [f"X{top}{bottom}{index} {top} {bottom} cap_cmim l=3.52u w=8u" for index in range(count)]


def integrator(folder, name, extra=(), sampling=2, integrating=4):
    lines = [f".subckt {name} vdd vss"]
    for side in "pn":
        lines += plates(f"top_{side}", f"bottom_{side}", sampling)
        lines += plates(f"virtual_{side}", f"out{side}", integrating)
        lines += plates("cmc", f"out{side}", 2)
        lines += [f"C{side}1 out{side} vss 10f", f"C{side}2 virtual_{side} out{side} 1f",
                  f"C{side}3 virtual_{side} vss 3f", f"C{side}4 top_{side} bottom_{side} 0.5f"]
    lines += list(extra) + [".ends"]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def amplifier(folder, name, output_ff=4, input_ff=1):
    path = folder / f"{name}_ota.spice"
    path.write_text(f".subckt {name}\nC1 outp vss {output_ff}f\nC2 outn vss {output_ff}f\nC3 inn vss {input_ff}f\n"
                    f"C4 inp vss {input_ff}f\n.ends\n")
    return path


def test_loads_by_hand(tmp_path):
    first = integrator(tmp_path, "integrator1")
    second = integrator(tmp_path, "integrator2", sampling=1, integrating=3)
    found = loads.loads(first, second, (amplifier(tmp_path, "ota1"), amplifier(tmp_path, "ota2")), LOOP)
    data, counts, _ = loop.read_loop(LOOP)
    unit = float(data["unit"]["capacitance_ff"]) * 1e-15
    summing = counts.cf0 + counts.cf1 + counts.cf2
    network = unit * counts.cf1 * (counts.cf0 + counts.cf2) / summing

    side, effective = found["ota1"]
    assert side.sampling == pytest.approx(2 * unit + 0.5e-15)
    assert side.integrating == pytest.approx(4 * unit + 1e-15)
    assert side.virtual == pytest.approx(3e-15 - 1e-15)
    assert side.output == pytest.approx(10e-15 - 4e-15 + 2 * unit + network)
    series = side.integrating * (side.sampling + side.virtual) / (side.integrating + side.sampling + side.virtual)
    assert effective == pytest.approx(side.output + series)
    assert found["ota2"][0].sampling == pytest.approx(unit + 0.5e-15)


def test_the_two_sides_are_averaged(tmp_path):
    first = integrator(tmp_path, "integrator1", extra=["Cextra outp vss 20f"])
    second = integrator(tmp_path, "integrator2")
    amplifiers = (amplifier(tmp_path, "ota1"), amplifier(tmp_path, "ota2"))
    plain = loads.loads(integrator(tmp_path, "plain"), second, amplifiers, LOOP)["ota1"][0]
    found = loads.loads(first, second, amplifiers, LOOP)["ota1"][0]
    assert found.output - plain.output == pytest.approx(10e-15)


def test_an_include_is_written(tmp_path):
    first = integrator(tmp_path, "integrator1")
    second = integrator(tmp_path, "integrator2")
    out = loads.write(first, second, (amplifier(tmp_path, "ota1"), amplifier(tmp_path, "ota2")), LOOP,
                      tmp_path / "loads.spice", "test")
    text = out.read_text()
    assert text.startswith("* test\n")
    for name in ("cs1", "ci1", "load1", "ota1_load", "cs2", "ci2", "load2", "ota2_load"):
        assert f" {name}=" in text or f".param {name}=" in text


def test_missing_plates_fail(tmp_path):
    path = tmp_path / "integrator1.spice"
    path.write_text(".subckt integrator1\nC1 outp vss 1f\n.ends\n")
    second = integrator(tmp_path, "integrator2")
    with pytest.raises(loads.LoadError, match="neither side has sampling and integrating plates"):
        loads.loads(path, second, (amplifier(tmp_path, "ota1"), amplifier(tmp_path, "ota2")), LOOP)


def test_a_side_without_its_integrating_plates_is_left_out(tmp_path):
    amplifiers = (amplifier(tmp_path, "ota1"), amplifier(tmp_path, "ota2"))
    second = integrator(tmp_path, "integrator2")
    whole = loads.loads(integrator(tmp_path, "integrator1"), second, amplifiers, LOOP)["ota1"][0]
    path = integrator(tmp_path, "opened")
    path.write_text(path.read_text().replace(" virtual_p outp cap_cmim", " virtual_p unconnected cap_cmim"))
    found = loads.loads(path, second, amplifiers, LOOP)["ota1"][0]
    assert found.integrating == pytest.approx(whole.integrating)
    with pytest.raises(loads.LoadError, match="no sampling or no integrating plates"):
        plates, wiring = loads.read(path)
        loads.side(plates, wiring, 43e-15, "p", 0.0, (0.0, 0.0))


@pytest.mark.parametrize("line, message", [("C9 outp vss 1q2f", "is not a number"),
                                           ("C9 outp vss", "without two nets and a value")])
def test_garbled_or_missing_netlists_fail(tmp_path, line, message):
    first = integrator(tmp_path, "integrator1", extra=[line])
    second = integrator(tmp_path, "integrator2")
    amplifiers = (amplifier(tmp_path, "ota1"), amplifier(tmp_path, "ota2"))
    with pytest.raises(loads.LoadError, match=message):
        loads.loads(first, second, amplifiers, LOOP)
    with pytest.raises(loads.LoadError, match="no extracted netlist"):
        loads.loads(tmp_path / "nokit.spice", second, amplifiers, LOOP)
