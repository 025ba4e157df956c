import math
from pathlib import Path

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
    with pytest.raises(check.CheckError, match=r"no .*ota1\.spice; `make views` writes it"):
        check.schematic(DESIGN, bias, tmp_path / "netlists", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()
