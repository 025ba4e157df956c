import math
import re

import pytest

from sail_sizer import extracted

HEAD = "* pair, extracted by Magic\n.subckt pair d1 d2 g s b\n"


def netlist(*lines, head=HEAD):
    return head + "\n".join(lines) + "\n.ends pair\n"


def finger(name, drain, gate, source, bulk, w=1.0, l=0.13, ad=0.2, as_=0.3, pd=1.4, ps=1.6, model="sg13_lv_nmos",
           extra=""):
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={w}u l={l}u ad={ad}p as={as_}p pd={pd}u ps={ps}u"
            f"{extra}")


def transistors(lines):
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5] in extracted.TRANSISTORS:
            found.append(extracted.transistor(words, "merged"))
    return found


def totals(devices):
    """m W, m L and the junction areas and perimeters summed on each net."""
    found = {}

    def add(key, value):
        found[key] = found.get(key, 0.0) + value

    for one in devices:
        drain, gate, source, bulk = one.nets
        add(("w", one.model, gate, bulk, *sorted((drain, source))), one.count * one.values["w"])
        add(("ad", drain), one.count * one.values["ad"])
        add(("ad", source), one.count * one.values["as"])
        add(("pd", drain), one.count * one.values["pd"])
        add(("pd", source), one.count * one.values["ps"])
    return found


def same_totals(first, second):
    assert first.keys() == second.keys()
    for key, value in first.items():
        assert second[key] == pytest.approx(value, rel=1e-12, abs=1e-30)


def test_fingers_in_both_orientations_become_one():
    text = netlist(finger(0, "d1", "g", "s", "b", ad=0.2, as_=0.3),
                   finger(1, "s", "g", "d1", "b", ad=0.4, as_=0.1),
                   finger(2, "d1", "g", "s", "b", ad=0.2, as_=0.5))
    merged = transistors(extracted.merge(text))
    assert len(merged) == 1
    one = merged[0]
    assert one.count == 3
    assert one.nets == ["d1", "g", "s", "b"]

    # d1 holds 0.2 + 0.1 + 0.2 pm2 and s holds 0.3 + 0.4 + 0.5
    assert one.values["ad"] == pytest.approx(0.5e-12 / 3)
    assert one.values["as"] == pytest.approx(1.2e-12 / 3)
    assert one.values["w"] == pytest.approx(1e-6)


def test_perimeters_follow_their_net():
    text = netlist(finger(0, "d1", "g", "s", "b", pd=1.0, ps=2.0), finger(1, "s", "g", "d1", "b", pd=4.0, ps=8.0))
    one, = transistors(extracted.merge(text))
    assert one.values["pd"] == pytest.approx((1.0e-6 + 8.0e-6) / 2)
    assert one.values["ps"] == pytest.approx((2.0e-6 + 4.0e-6) / 2)


@pytest.mark.parametrize("other", [dict(w=2.0), dict(l=0.5), dict(model="sg13_lv_pmos"), dict(gate="d2"),
                                   dict(bulk="s"), dict(drain="d2"), dict(extra=" rfmode=1")])
def test_fingers_that_differ_stay_apart(other):
    nets = dict(drain="d1", gate="g", source="s", bulk="b")
    nets.update({key: other.pop(key) for key in list(other) if key in nets})
    text = netlist(finger(0, "d1", "g", "s", "b"), finger(1, nets["drain"], nets["gate"], "s", nets["bulk"], **other),
                   finger(2, "d1", "g", "s", "b"))
    merged = transistors(extracted.merge(text))
    assert sorted(one.count for one in merged) == [1, 2]


def test_dummy_with_drain_and_source_on_one_net():
    text = netlist(finger(0, "s", "s", "s", "b", ad=0.2, as_=0.3, pd=1.0, ps=2.0),
                   finger(1, "s", "s", "s", "b", ad=0.4, as_=0.5, pd=3.0, ps=4.0),
                   finger(2, "d1", "g", "s", "b"))
    merged = transistors(extracted.merge(text))
    dummy = next(one for one in merged if one.nets[0] == one.nets[2])
    assert dummy.count == 2
    assert 2 * (dummy.values["ad"] + dummy.values["as"]) == pytest.approx(1.4e-12)
    assert 2 * (dummy.values["pd"] + dummy.values["ps"]) == pytest.approx(10e-6)
    same_totals(totals(transistors(text.split("\n"))), totals(merged))


def test_fingers_split_by_wiring_resistance_stay_apart():
    text = netlist(finger(0, "d1__1", "g", "s__1", "b"), finger(1, "d1__2", "g", "s__2", "b"),
                   "Rw0 d1 d1__1 12.5", "Rw1 d1 d1__2 13.5", "Rw2 s s__1 3", "Rw3 s s__2 3",
                   "Cw0 d1__1 b 1.5e-16")
    lines = extracted.merge(text)
    assert len(transistors(lines)) == 2
    assert [line for line in lines if line.startswith(("Rw", "Cw"))] == ["Rw0 d1 d1__1 12.5", "Rw1 d1 d1__2 13.5",
                                                                         "Rw2 s s__1 3", "Rw3 s s__2 3",
                                                                         "Cw0 d1__1 b 1.5e-16"]


def test_capacitors_and_totals_are_kept():
    fingers = [finger(index, *(("d1", "g", "s", "b") if index % 2 else ("s", "g", "d1", "b")),
                      ad=0.1 * (index + 1), as_=0.05 * (index + 2), pd=0.3 * index + 1, ps=0.7 * index + 1)
               for index in range(7)]
    fingers += [finger(7 + index, "d2", "d1", "s", "b", w=2.0, model="sg13_lv_pmos") for index in range(3)]
    capacitors = [f"Cw{index} {a} {b} {farads}" for index, (a, b, farads) in
                  enumerate([("d1", "b", 1.25e-16), ("g", "s", 3.5e-17), ("d2", "g", 2e-18)])]
    text = netlist(*fingers, *capacitors, "Rtie0 d1 d2 1m")
    lines = extracted.merge(text)
    assert [line for line in lines if line.startswith("C")] == capacitors
    assert "Rtie0 d1 d2 1m" in lines
    merged = transistors(lines)
    assert sorted(one.count for one in merged) == [3, 7]
    same_totals(totals(transistors(text.split("\n"))), totals(merged))


def test_the_cell_stays_whole():
    lines = extracted.merge(netlist(finger(0, "d1", "g", "s", "b"), finger(1, "s", "g", "d1", "b")))
    assert lines[0] == "* pair, extracted by Magic"
    assert lines[1] == ".subckt pair d1 d2 g s b"
    assert lines[-1] == ".ends pair"


def test_the_merged_file_names_its_source_by_hash(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(netlist(finger(0, "d1", "g", "s", "b"), finger(1, "s", "g", "d1", "b")))
    written = extracted.merge_file(source, tmp_path / "merged" / "pair.spice")
    first = written.read_text().split("\n", 1)[0]
    found = re.fullmatch(r"\* generated by `sail-sizer merge` from (\S+) with sha256 ([0-9a-f]{64})", first)
    assert found and found.group(1).endswith("pair.spice")
    import hashlib
    assert found.group(2) == hashlib.sha256(source.read_bytes()).hexdigest()


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.MergeError, match="no such netlist"):
        extracted.merge_file(tmp_path / "nokit.spice", tmp_path / "out.spice")


@pytest.mark.parametrize("line, message", [
    ("Q0 c b e npn", "unknown device"),
    ("X0 d1 g s b nokit_nmos w=1u l=0.13u", "unknown device"),
    ("Vdd d1 0 1.2", "unknown device"),
    ("Cw0 d1 b", "two nets and a value"),
    ("Cw0 d1 b nan", "not a finite number|not a number"),
    ("Cw0 d1 b 1e999", "not a finite number"),
    ("Rw0 d1 b many", "not a number"),
])
def test_garbled_lines_fail(line, message):
    with pytest.raises(extracted.MergeError, match=message):
        extracted.merge(netlist(finger(0, "d1", "g", "s", "b"), line))


@pytest.mark.parametrize("edit, message", [
    (dict(ad="inf"), "not a finite number|not a number"),
    (dict(ad="nan"), "not a finite number|not a number"),
    (dict(w="x"), "not a number"),
])
def test_non_finite_transistor_values_fail(edit, message):
    line = finger(0, "d1", "g", "s", "b")
    for key, value in edit.items():
        line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
    with pytest.raises(extracted.MergeError, match=message):
        extracted.merge(netlist(line))


def test_a_transistor_without_a_length_fails():
    with pytest.raises(extracted.MergeError, match="no l"):
        extracted.merge(netlist("X0 d1 g s b sg13_lv_nmos w=1u ad=1p"))


def test_a_netlist_without_its_cell_fails():
    with pytest.raises(extracted.MergeError, match="outside the cell"):
        extracted.merge("* pair, extracted by Magic\n" + finger(0, "d1", "g", "s", "b") + "\n")
    with pytest.raises(extracted.MergeError, match="no whole .subckt"):
        extracted.merge(HEAD + finger(0, "d1", "g", "s", "b") + "\n")


def test_numbers_with_scale_letters():
    assert extracted.number("1.5meg", "here") == pytest.approx(1.5e6)
    assert extracted.number("0.25u", "here") == pytest.approx(0.25e-6)
    assert extracted.number("3e-15", "here") == pytest.approx(3e-15)
    assert math.isclose(extracted.number("2p", "here"), 2e-12)


@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_the_built_merged_netlist_keeps_magic_s_capacitors_and_totals(cell):
    import hashlib

    from sail_sizer import kit

    magic = kit.ROOT / "build" / "magic" / f"{cell}.spice"
    built = kit.ROOT / "build" / "merged" / f"{cell}.spice"
    lines = built.read_text().split("\n")
    assert lines[0].endswith(f"from build/magic/{cell}.spice with sha256 {hashlib.sha256(magic.read_bytes()).hexdigest()}")
    source = extracted.lines_of(magic.read_text())
    assert [line for line in lines if line.startswith("C")] == [line for line in source if line.startswith("C")]
    before, after = transistors(source), transistors(lines)
    assert len(after) < len(before)
    same_totals(totals(before), totals(after))
