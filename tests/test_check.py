import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sail_sizer import check, kit

DESIGN = kit.ROOT / "design" / "ota.toml"


def row(key, predicted_value, simulated_value):
    """One cell at one corner where every figure agrees but the given one."""
    predicted = {"gain_db": 60.0, "gbw_mhz": 100.0, "pm_deg": 60.0, "current_ua": 100.0}
    simulated = {"gain_db": 60.0, "ugf_mhz": 100.0, "pm_deg": 60.0, "current_ua": 100.0}
    predicted[key] = predicted_value
    simulated[{"gbw_mhz": "ugf_mhz"}.get(key, key)] = simulated_value
    return ("ota1", "tt", predicted, simulated)


# misses

@pytest.mark.parametrize("key, figure, predicted, simulated, shown", [
    ("gain_db", "gain_db", 62.0, 60.0, None),
    ("gain_db", "gain_db", 62.01, 60.0, "+2.01 dB"),
    ("gain_db", "gain_db", 58.0, 60.0, None),
    ("gain_db", "gain_db", 57.99, 60.0, "-2.01 dB"),
    ("gbw_mhz", "ugf_mhz", 110.0, 100.0, None),
    ("gbw_mhz", "ugf_mhz", 110.01, 100.0, "+10.0%"),
    ("gbw_mhz", "ugf_mhz", 90.0, 100.0, None),
    ("gbw_mhz", "ugf_mhz", 89.99, 100.0, "-10.0%"),
    ("pm_deg", "pm_deg", 65.0, 60.0, None),
    ("pm_deg", "pm_deg", 65.01, 60.0, "+5.01 deg"),
    ("pm_deg", "pm_deg", 55.0, 60.0, None),
    ("pm_deg", "pm_deg", 54.99, 60.0, "-5.01 deg"),
    ("current_ua", "current_ua", 105.0, 100.0, None),
    ("current_ua", "current_ua", 105.01, 100.0, "+5.0%"),
    ("current_ua", "current_ua", 95.0, 100.0, None),
    ("current_ua", "current_ua", 94.99, 100.0, "-5.0%"),
])
def test_misses_at_each_limit(key, figure, predicted, simulated, shown):
    found = check.misses([row(key, predicted, simulated)])
    assert found == ([("ota1", "tt", figure, shown)] if shown else [])


def test_relative_limits_are_taken_on_the_simulation():
    # 100 against 90.9 is 10.01 % off the simulation but only 9.1 % off the prediction
    assert check.misses([row("gbw_mhz", 100.0, 90.9)]) == [("ota1", "tt", "ugf_mhz", "+10.0%")]
    assert check.misses([row("current_ua", 100.0, 95.2)]) == [("ota1", "tt", "current_ua", "+5.0%")]


def test_misses_of_several_rows():
    rows = [row("gain_db", 70.0, 60.0), row("pm_deg", 60.0, 60.0), ("ota2", "ss_hot", *row("pm_deg", 50.0, 60.0)[2:])]
    assert check.misses(rows) == [("ota1", "tt", "gain_db", "+10.00 dB"), ("ota2", "ss_hot", "pm_deg", "-10.00 deg")]


def test_nan_figure_is_a_miss():
    assert check.misses([row("pm_deg", 60.0, math.nan)])


# values

def bench_log(cells, **printed):
    """A log in the bench's order, each figure printed once per cell unless given."""
    lines = ["Circuit: * ota_ac", "No. of Data Rows : 1"]
    for index, name in enumerate(check.FIGURES):
        for value in printed.get(name, [f"{index + cell / 10:.6e}" for cell in range(len(cells))]):
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_values_in_cell_order():
    found = check.values(bench_log(["ota1", "ota2"]), ["ota1", "ota2"])
    assert found["ota1"] == {name: float(index) for index, name in enumerate(check.FIGURES)}
    assert found["ota2"] == {name: index + 0.1 for index, name in enumerate(check.FIGURES)}


def test_values_missing_a_figure():
    with pytest.raises(check.CheckError, match="the bench printed pm_deg 0 times for 2 cells"):
        check.values(bench_log(["ota1", "ota2"], pm_deg=[]), ["ota1", "ota2"])


@pytest.mark.parametrize("printed", [["1.0"], ["1.0", "2.0", "3.0"]])
def test_values_printed_the_wrong_number_of_times(printed):
    with pytest.raises(check.CheckError, match=f"the bench printed current_ua {len(printed)} times for 2 cells"):
        check.values(bench_log(["ota1", "ota2"], current_ua=printed), ["ota1", "ota2"])


@pytest.mark.parametrize("value", ["fast", "nan"])
def test_values_not_a_number(value):
    with pytest.raises(check.CheckError, match="gain_db"):
        check.values(bench_log(["ota1"], gain_db=[value]), ["ota1"])


# deck

def bench_copy(folder, edit):
    path = Path(folder) / "ota_ac.sp"
    path.write_text(edit(check.BENCH.read_text()))
    return path


def test_deck_at_a_corner(tmp_path):
    corner = kit.corner("ss_hot")
    bias = tmp_path / "ota_bias.spice"
    files = [tmp_path / "ota1.spice", tmp_path / "ota2.spice"]
    text = check.deck(corner, files, bias)
    lines = text.splitlines()
    assert lines[0] == check.BENCH.read_text().splitlines()[0]
    assert lines[1:5] == [*corner.lib_lines(), ".temp 125.0"]
    assert lines[5:7] == [f".include {path}" for path in files]
    assert f".include {bias}" in lines and ".param vdd=1.08" in lines
    assert "$ROOT" not in text and ".param vdd=1.2" not in lines


def test_deck_of_a_bench_without_the_bias_include(tmp_path):
    bench = bench_copy(tmp_path, lambda text: text.replace(".include $ROOT/build/design/ota_bias.spice\n", ""))
    with pytest.raises(check.CheckError, match="ota_ac.sp no longer includes the sizing's bias file"):
        check.deck(kit.corner("tt"), [], tmp_path / "ota_bias.spice", bench)


def test_deck_of_a_bench_without_a_default_vdd(tmp_path):
    bench = bench_copy(tmp_path, lambda text: text.replace(".param vdd=1.2\n", ""))
    with pytest.raises(check.CheckError, match="or sets a default vdd"):
        check.deck(kit.corner("tt"), [], tmp_path / "ota_bias.spice", bench)


def test_deck_of_a_missing_bench(tmp_path):
    with pytest.raises(check.CheckError, match="nokit_bench.sp"):
        check.deck(kit.corner("tt"), [], tmp_path / "ota_bias.spice", tmp_path / "nokit_bench.sp")


# schematic

def test_schematic_without_netlists(tmp_path):
    bias = kit.ROOT / "design" / "ota_bias.spice"
    pattern = r"no .*ota1\.spice; `sail-sizer netlists --design .*ota\.toml` writes it"
    with pytest.raises(check.CheckError, match=pattern):
        check.schematic(DESIGN, bias, tmp_path / "netlists", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# netlists and bias of the sizing

BIAS = kit.ROOT / "design" / "ota_bias.spice"
NETLISTS = kit.ROOT / "netlists"


def views_copy(folder, cell="ota1", edit=None, bias_edit=None):
    """The committed netlists and bias file in a folder, with one netlist or the bias file edited."""
    netlists = Path(folder) / "netlists"
    netlists.mkdir()
    for path in NETLISTS.glob("*.spice"):
        text = path.read_text()
        (netlists / path.name).write_text(edit(text) if edit and path.stem == cell else text)
    bias = Path(folder) / "ota_bias.spice"
    bias.write_text(bias_edit(BIAS.read_text()) if bias_edit else BIAS.read_text())
    return bias, netlists


def test_committed_views_are_written_from_the_committed_sizing(tmp_path):
    bias, netlists = views_copy(tmp_path, edit=lambda text: "* another first line\n" + text.split("\n", 1)[1])
    assert check.written_from(DESIGN, bias, netlists) == [netlists / "ota1.spice", netlists / "ota2.spice"]


@pytest.mark.parametrize("cell, edit, line", [
    ("ota1", lambda text: text.replace("w='", "w='1", 1), None),
    ("ota2", lambda text: text.replace("ng='", "ng='1", 1), None),
    ("ota2", lambda text: text.rstrip("\n") + "\n.end\n", None),
    ("ota1", lambda text: "\n".join(text.split("\n")[:-4]) + "\n", None),
    ("ota1", lambda text: "", 2),
])
def test_netlists_of_another_sizing_are_refused(tmp_path, cell, edit, line):
    bias, netlists = views_copy(tmp_path, cell, edit)
    pattern = rf"{cell}\.spice was not written from .*ota\.toml: line {line or '[0-9]+'} differs"
    with pytest.raises(check.CheckError, match=pattern):
        check.written_from(DESIGN, bias, netlists)


@pytest.mark.parametrize("edit", [lambda text: text.replace("ota2_vcmo=", "ota2_vcmo=1"),
                                  lambda text: text.replace("ota1_load=", "ota1_load=2"),
                                  lambda text: text.split("\n")[0] + "\n"])
def test_bias_of_another_sizing_is_refused(tmp_path, edit):
    bias, netlists = views_copy(tmp_path, bias_edit=edit)
    with pytest.raises(check.CheckError, match="ota_bias.spice was not written from .*ota.toml: it lacks the bench"):
        check.written_from(DESIGN, bias, netlists)


def test_missing_bias_is_refused(tmp_path):
    bias, netlists = views_copy(tmp_path)
    bias.unlink()
    with pytest.raises(check.CheckError, match="no .*ota_bias.spice; `sail-sizer size` writes it beside the sizing"):
        check.written_from(DESIGN, bias, netlists)


# listed misses

def test_listed_misses(tmp_path):
    path = tmp_path / "listed.toml"
    path.write_text('[[miss]]\ncell = "ota1"\ncorner = "tt"\nfigure = "pm_deg"\nreason = "wiring"\n\n'
                    '[[miss]]\ncell = "ota2"\ncorner = "fs"\nfigure = "gain_db"\nreason = "unknown"\n')
    assert check.listed_misses(path) == {("ota1", "tt", "pm_deg"), ("ota2", "fs", "gain_db")}
    path.write_text("")
    assert check.listed_misses(path) == set()


def test_listed_misses_of_the_project():
    path = kit.ROOT / "tests" / "cases" / "prediction_misses.toml"
    entries = tomllib.loads(path.read_text())["miss"]
    assert check.listed_misses(path) == {(entry["cell"], entry["corner"], entry["figure"]) for entry in entries}


@pytest.mark.parametrize("text, message", [
    (None, "no list of misses at"),
    ("[[miss]\n", "listed.toml: "),
    ("[[miss]]\ncell = \"ota1\"\ncorner = \"tt\"\nfigure = \"pm_deg\"\n", "miss 1 must give"),
    ('[[miss]]\ncell = "ota1"\ncorner = "tt"\nfigure = "phase"\nreason = "r"\n', "miss 1 must give"),
    ('[[miss]]\ncell = "ota1"\ncorner = 1\nfigure = "pm_deg"\nreason = "r"\n', "miss 1 must give"),
    ('[[miss]]\ncell = "ota1"\ncorner = "tt"\nfigure = "pm_deg"\nreason = ""\n', "miss 1 must give"),
    ('[[misses]]\ncell = "ota1"\n', "holds other entries than"),
    ('miss = "ota1"\n', "holds other entries than"),
])
def test_missing_or_garbled_list_of_misses(tmp_path, text, message):
    path = tmp_path / "listed.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.listed_misses(path)


@pytest.mark.parametrize("order", [0, 1])
def test_unlisted_misses_in_either_order(order):
    found = [("ota1", "tt", "pm_deg", "-5.52 deg"), ("ota2", "ss_hot", "gain_db", "-2.50 dB")]
    found = found[order:] + found[:order]
    assert check.unlisted(found, {("ota1", "tt", "pm_deg")}) == [("ota2", "ss_hot", "gain_db", "-2.50 dB")]
    assert check.unlisted(found, {("ota2", "ss_hot", "gain_db"), ("ota1", "ff_cold", "pm_deg")}) == [
        ("ota1", "tt", "pm_deg", "-5.52 deg")]
    assert check.unlisted(found, set()) == found


# ideal boosters

NETLIST = """* made up for tests/test_check.py
.SUBCKT ota1
+ vdd vss inp inn outp outn cmc vbp vbn vrn vrp

xncascode_p
+ outp ngate_p fold_p vss
+ sg13_lv_nmos
+ w='6u' l='0.3u' ng='3'

xnboost_p_sense
+ nboost_p_left fold_p nboost_p_common vdd
+ sg13_lv_pmos
+ w='2u' l='0.3u' ng='1'

xnboost_n_pull
+ ngate_n nboost_n_mirror vdd vdd
+ sg13_lv_pmos
+ w='1u' l='0.3u' ng='1'

xpboost_p_push
+ pgate_p pboost_p_right vdd vdd
+ sg13_lv_pmos
+ w='1u' l='0.3u' ng='1'
.ENDS
"""


def test_ideal_boosters_replace_every_booster_device():
    text = check.ideal_boosters(NETLIST)
    assert "xncascode_p" in text and "xnboost" not in text and "xpboost" not in text
    sources = [line for line in text.splitlines() if line.startswith("b")]
    assert sources == [
        "bnboost_n ngate_n vss v = max(v(vss), min(v(vdd), 0.6 + 1000 * (v(vrn) - v(fold_n))))",
        "bnboost_p ngate_p vss v = max(v(vss), min(v(vdd), 0.6 + 1000 * (v(vrn) - v(fold_p))))",
        "bpboost_p pgate_p vss v = max(v(vss), min(v(vdd), 0.6 + 1000 * (v(vrp) - v(top_p))))",
    ]
    assert text.rstrip().endswith(".ENDS")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("boost", "keep"), "has no booster devices"),
    (lambda text: text.replace(".ENDS", ""), "has no .ends"),
])
def test_ideal_boosters_of_a_wrong_netlist(edit, message):
    with pytest.raises(check.CheckError, match=message):
        check.ideal_boosters(edit(NETLIST))


# booster recovery

def recovery_record(folder, first, second, points=4200, vdd=1.2):
    """A record of the recovery bench; first and second give each gate's voltage at a time in s."""
    time = np.linspace(0, 210e-9, points)
    rows = np.column_stack([time, np.full(points, vdd), time, [first(t) for t in time], time,
                            [second(t) for t in time]])
    path = Path(folder) / "ota_recovery.txt"
    np.savetxt(path, rows)
    return path


def railing(low_until, back_at, final=0.6):
    """A gate that sits at the bottom rail from each step until low_until after it, then ramps to its final value
    by back_at after it."""
    def gate(time):
        for start in check.EVENTS:
            since = time - start
            if 0 < since <= low_until:
                return 0.0
            if low_until < since <= back_at:
                return final * (since - low_until) / (back_at - low_until)
        return final
    return gate


def test_recovery_of_a_railed_gate(tmp_path):
    path = recovery_record(tmp_path, railing(12e-9, 15e-9), lambda time: 0.6)
    longest, railed_for, excursion = check.recovery(path)
    # the ramp leaves the 50 mV band at 12.25 ns and enters the 10 mV band at 14.95 ns
    assert longest == pytest.approx(2.7e-9, abs=0.15e-9)
    assert railed_for == pytest.approx(12.25e-9, abs=0.15e-9)
    assert excursion == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_recovery_takes_the_slower_gate(tmp_path, order):
    gates = [railing(12e-9, 15e-9), railing(5e-9, 12e-9)]
    path = recovery_record(tmp_path, *gates[order:], *gates[:order])
    # the slower ramp leaves the rail band at 5.58 ns and enters the final band at 11.88 ns
    assert check.recovery(path)[0] == pytest.approx(6.3e-9, abs=0.15e-9)


def test_recovery_of_gates_that_never_rail(tmp_path):
    path = recovery_record(tmp_path, lambda time: 0.6 + 0.1 * (time > 10e-9) * (time < 20e-9), lambda time: 0.62)
    longest, railed_for, excursion = check.recovery(path)
    assert (longest, railed_for) == (0.0, 0.0) and excursion == pytest.approx(0.1)


def test_recovery_at_the_top_rail(tmp_path):
    path = recovery_record(tmp_path, lambda time: 0.6, lambda time: 1.19 if 10e-9 < time < 20e-9 else 0.6)
    assert check.recovery(path)[1] == pytest.approx(10e-9, abs=0.15e-9)


def test_recovery_of_a_bad_record(tmp_path):
    with pytest.raises(check.CheckError, match="no record"):
        check.recovery(tmp_path / "nokit.txt")
    short = recovery_record(tmp_path, lambda time: 0.6, lambda time: 0.6, points=50)
    with pytest.raises(check.CheckError, match="expected columns"):
        check.recovery(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0 0.6 0 zero\n" * 200)
    with pytest.raises(check.CheckError, match="garbled.txt"):
        check.recovery(garbled)
    ended = tmp_path / "ended.txt"
    np.savetxt(ended, np.loadtxt(recovery_record(tmp_path, lambda time: 0.6, lambda time: 0.6))[:3000])
    with pytest.raises(check.CheckError, match="ends before 205 ns"):
        check.recovery(ended)


def test_transient_settings_replace_the_benchs_own():
    text = (kit.ROOT / "benches" / "ota_settle.sp").read_text()
    changed = check.transient_settings(text, reltol="1e-6", max_step="0.05n")
    assert ".options method=gear reltol=1e-6\n" in changed
    assert "\n.tran 0.1n {stop} 0 0.05n\n" in changed
    assert check.transient_settings(text) == text


@pytest.mark.parametrize("text, message", [
    (".options method=gear\n.tran 0.1n 1u 0 0.1n\n", "no reltol"),
    (".options reltol=1e-5\n.tran 0.1n 1u\n", "no single .tran"),
])
def test_transient_settings_of_a_deck_without_them_fail(text, message):
    with pytest.raises(check.CheckError, match=message):
        check.transient_settings(text, reltol="1e-6", max_step="0.05n")


def test_corners_by_group_and_by_name():
    assert list(check.corner_set(["tt", "slow_cold"])) == ["tt", "slow_cold"]
    assert list(check.corner_set(["crossings"])) == list(check.CROSSINGS)
    with pytest.raises(check.CheckError, match="no corner named nokit"):
        check.corner_set(["nokit"])


def test_characterise_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(check.CheckError, match="no bench named nokit"):
        check.characterise(tmp_path, tmp_path / "bias.spice", tmp_path, check.corner_set(["tt"]), ["nokit"])
