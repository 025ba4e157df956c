import concurrent.futures
import dataclasses
import json
import math
import re
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

from sail_sizer import check, gmid, kit, ota, spice

CASES = Path(__file__).parent / "cases"
TARGETS = CASES / "ota_targets.toml"
DESIGN = kit.ROOT / "design" / "ota.toml"
# the sizing tests read the gm/ID tables that CI builds first with `make views`
TABLES = kit.ROOT / "build" / "gmid"


@pytest.fixture
def tables_present():
    if not TABLES.is_dir():
        pytest.fail(f"no gm/ID tables in {TABLES}; `make views` builds them")


needs_tables = pytest.mark.usefixtures("tables_present")


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def write_targets(folder, **changes):
    """The case targets with some keys changed. A value of None drops a key, and a table given as None goes whole."""
    data = tomllib.loads(TARGETS.read_text())
    for table, keys in changes.items():
        if keys is None:
            del data[table]
            continue
        for key, value in keys.items():
            if value is None:
                del data[table][key]
            else:
                data.setdefault(table, {})[key] = value
    lines = []
    for table, keys in data.items():
        lines += [f"[{table}]", *(f"{key} = {toml_value(value)}" for key, value in keys.items()), ""]
    path = Path(folder) / "targets.toml"
    path.write_text("\n".join(lines))
    return path


def made_up_target(**changes):
    values = dict(cell="ota1", sampling_pf=0.7335, integrating_pf=2.934, output_pf=0.35, step_v=0.9, settle_ns=30.0,
                  mirror_wiring_ff=20.0,
                  gbw_mhz=60.0, tail_ua=36.0, gain_db=66.0, current_ua=75.0,
                  flicker_uv=12.0, swing_v=0.15, vcmi=0.35, band_hz=(150.0, 12000.0), bias_ua=2.5,
                  design_corner="tt", swing_corner="ss_hot")
    return ota.Targets(**(values | changes))


# targets

def test_targets_reads_both_cells():
    found = ota.targets(TARGETS)
    assert list(found) == ["ota1", "ota2"]
    assert found["ota1"].gbw_mhz == 60 and found["ota1"].band_hz == (150, 12000)
    assert found["ota1"].vcmi == 0.35 and found["ota2"].vcmi == 0.4
    assert found["ota2"].design_corner == "tt" and found["ota2"].swing_corner == "ss_hot"


def test_targets_missing_file(tmp_path):
    with pytest.raises(ota.SizingError, match="no OTA targets at .*nokit.toml"):
        ota.targets(tmp_path / "nokit.toml")


def test_targets_garbled_toml(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("[ota1]\ngbw_mhz = = 60\n")
    with pytest.raises(ota.SizingError, match="targets.toml: .*line 2"):
        ota.targets(path)


def test_targets_without_cells(tmp_path):
    path = write_targets(tmp_path, ota1=None, ota2=None)
    with pytest.raises(ota.SizingError, match="names no OTA cell"):
        ota.targets(path)


def test_targets_unknown_key(tmp_path):
    path = write_targets(tmp_path, ota2={"colour": 1})
    with pytest.raises(ota.SizingError, match=r"\[ota2\]: unknown keys colour$"):
        ota.targets(path)


def test_targets_missing_key(tmp_path):
    path = write_targets(tmp_path, ota1={"gbw_mhz": None})
    with pytest.raises(ota.SizingError, match=r"\[ota1\]: missing keys gbw_mhz$"):
        ota.targets(path)


@pytest.mark.parametrize("key", ["design_corner", "swing_corner"])
def test_targets_unknown_corner(tmp_path, key):
    path = write_targets(tmp_path, ota1={key: "nokit_corner"})
    with pytest.raises(ota.SizingError, match=rf"\[ota1\]: {key} 'nokit_corner' is not a corner of the specification"):
        ota.targets(path)


NUMBERS = ["mirror_wiring_ff", "sampling_pf", "integrating_pf", "output_pf", "step_v", "settle_ns", "gbw_mhz", "tail_ua", "gain_db", "current_ua", "flicker_uv", "swing_v", "vcmi", "bias_ua"]


@pytest.mark.parametrize("key", NUMBERS)
def test_target_at_zero_fails(tmp_path, key):
    path = write_targets(tmp_path, ota1={key: 0})
    with pytest.raises(ota.SizingError, match=rf"\[ota1\]: {key} must be a number above 0"):
        ota.targets(path)


@pytest.mark.parametrize("key", NUMBERS)
def test_target_just_above_zero_passes(tmp_path, key):
    path = write_targets(tmp_path, ota1={key: 1e-9})
    assert getattr(ota.targets(path)["ota1"], key) == 1e-9


@pytest.mark.parametrize("band", [[0, 150], [150, 150], [12000, 150], [150], [150, 1000, 12000]])
def test_bad_band_fails(tmp_path, band):
    path = write_targets(tmp_path, ota1={"band_hz": band})
    with pytest.raises(ota.SizingError, match=r"\[ota1\]: band_hz must be two rising frequencies"):
        ota.targets(path)


@pytest.mark.parametrize("band", [[1e-9, 150], [150, 150.001]])
def test_band_just_inside_passes(tmp_path, band):
    path = write_targets(tmp_path, ota1={"band_hz": band})
    assert ota.targets(path)["ota1"].band_hz == tuple(band)


GARBLED = "garbled target values raise a bare ValueError or TypeError, or pass as nan, instead of a SizingError"


@pytest.mark.parametrize("key, value", [("gbw_mhz", "fast"), ("band_hz", 150), ("band_hz", ["low", "high"]),
                                        ("design_corner", ["tt"]), ("gbw_mhz", math.nan)],
                         ids=["gbw word", "band number", "band words", "corner list", "gbw nan"])
def test_garbled_target_value_fails(tmp_path, key, value):
    path = write_targets(tmp_path, ota1={key: value})
    with pytest.raises(ota.SizingError, match=rf"\[ota1\]"):
        ota.targets(path)


# shortfalls of made-up figures

def met_figures():
    values = {"gain_db": 70.0, "gbw_mhz": 70.0, "pm_deg": 65.0, "current_ua": 70.0, "flicker_uv": 10.0,
              "tail_ua": 40.0, "source_margin_v": 0.05, "swing_v": 0.2, "settle_ns": 25.0, "closed_mhz": 50.0,
              "booster_mhz": 150.0, "booster_pm_deg": 70.0, "booster_pole_mhz": 600.0, "fold_pole_mhz": 2000.0, "recovery_ns": 3.0,
              "steered_ua": 5.0, "branch_ua": 16.0}
    return {"tt": dict(values), "ss_hot": dict(values)}


LIMIT_CASES = [
    ("tt", "gain_db", 65.99, "gain 66.0 dB at tt"),
    ("tt", "gain_db", 66.0, None),
    ("ss_hot", "gain_db", 65.99, "gain 66.0 dB at ss_hot"),
    ("tt", "gbw_mhz", 59.99, "GBW 60.0 MHz at tt"),
    ("tt", "gbw_mhz", 60.0, None),
    ("tt", "pm_deg", ota.PHASE_MARGIN - 0.01, "phase margin 63.5 deg at tt"),
    ("tt", "pm_deg", ota.PHASE_MARGIN, None),
    ("tt", "current_ua", 75 * ota.CURRENT_SHARE * 1.0001, "current 72.8 uA at tt"),
    ("tt", "current_ua", 75 * ota.CURRENT_SHARE, None),
    ("ss_hot", "current_ua", 74.0, "current 74.0 uA at ss_hot"),
    ("tt", "flicker_uv", 12.001, "flicker noise 12.0 uV at tt"),
    ("tt", "flicker_uv", 12.0, None),
    ("ss_hot", "flicker_uv", 12.001, "flicker noise 12.0 uV at ss_hot"),
    ("ss_hot", "settle_ns", 30.001, "settling 30.0 ns at ss_hot"),
    ("ss_hot", "settle_ns", 30.0, None),
    ("tt", "booster_mhz", 49.99, "booster 50 MHz below the closed loop's 50 MHz at tt"),
    ("tt", "booster_mhz", 50.0, None),
    ("tt", "fold_pole_mhz", 149.99, "booster 150 MHz above the fold pole's 150 MHz at tt"),
    ("tt", "fold_pole_mhz", 150.0, None),
    ("ss_hot", "booster_pm_deg", 59.99, "booster phase margin 60.0 deg at ss_hot"),
    ("ss_hot", "booster_pm_deg", 60.0, None),
    ("tt", "booster_pole_mhz", 299.99, "booster inner pole 300 MHz under twice its 150 MHz at tt"),
    ("tt", "booster_pole_mhz", 300.0, None),
    ("ss_hot", "recovery_ns", 6.001, "booster recovery 6.0 ns at ss_hot"),
    ("ss_hot", "recovery_ns", 6.0, None),
    ("tt", "steered_ua", 0.0, None),
    ("tt", "tail_ua", 35.99, "tail 36.0 uA at tt"),
    ("tt", "tail_ua", 36.0, None),
    ("ss_hot", "swing_v", 0.1499, "swing 0.150 V at ss_hot"),
    ("ss_hot", "swing_v", 0.15, None),
    ("tt", "swing_v", 0.01, None),
    ("tt", "source_margin_v", -0.001, "pmos source 0.001 V into triode at tt"),
    ("tt", "source_margin_v", 0.0, None),
]


@pytest.mark.parametrize("corner, key, value, text", LIMIT_CASES)
def test_misses_at_each_limit(corner, key, value, text):
    figures = met_figures()
    figures[corner][key] = value
    assert ota.misses(made_up_target(), figures) == ([text] if text else [])


@pytest.mark.parametrize("share, text", [
    (0.2499, "steered cascode 4.0 uA under a quarter of 16.0 uA at tt"),
    (0.25, None),
    (0.0, "steered cascode 0.0 uA under a quarter of 16.0 uA at tt"),
])
def test_class_a_keeps_a_quarter_of_its_steered_cascode(share, text):
    figures = met_figures()
    figures["tt"]["steered_ua"] = share * 16.0
    figures["tt"]["recovery_ns"] = 50.0
    assert ota.misses(made_up_target(), figures, "folded") == ([text] if text else [])


def test_flicker_noise_ranks_but_does_not_stop():
    figures = met_figures()
    figures["ss_hot"]["flicker_uv"] = 20.0
    found = ota.misses(made_up_target(), figures)
    assert found == ["flicker noise 20.0 uV at ss_hot"] and ota.hard(found) == []
    figures["ss_hot"]["pm_deg"] = 50.0
    assert ota.hard(ota.misses(made_up_target(), figures)) == ["phase margin 50.0 deg at ss_hot"]


def made_up_step(**changes):
    values = dict(step=0.9, sampling=0.7335e-12, integrating=2.934e-12, output=0.35e-12, input=0.2e-12, own=0.05e-12)
    return ota.Step(**(values | changes))


def test_settling_against_a_hand_calculation():
    # beta 0.7586, load 1.1082 pF, final 0.225 V, jump 0.1502 V, tau 2.6225 ns at 80 MHz, 36.09 V/us at 40 uA:
    # 7.77 ns of slewing to the 94.7 mV that the loop takes linearly, then 2.6225 ns times ln(420.7)
    circuit = made_up_step()
    assert circuit.feedback == pytest.approx(0.7586, rel=1e-3)
    assert circuit.load == pytest.approx(1.1082e-12, rel=1e-3)
    assert circuit.jump == pytest.approx(0.15021, rel=1e-3)
    assert ota.settle_time(circuit, 80e6, 40e-6) == pytest.approx(23.62e-9, rel=0.1)


def test_settling_against_a_stepped_integration():
    circuit = made_up_step()
    gbw, current = 80e6, 40e-6
    tau = 1 / (2 * math.pi * circuit.feedback * gbw)
    rate = current / circuit.load
    error, step, time = circuit.final + circuit.jump, 1e-13, 0.0
    while error > ota.SETTLE_ERROR * circuit.final:
        error -= min(error / tau, rate) * step
        time += step
    assert ota.settle_time(circuit, gbw, current) == pytest.approx(time, rel=0.02)


@pytest.mark.parametrize("current, longer", [(20e-6, True), (400e-6, False)])
def test_settling_slews_only_when_the_step_needs_it(current, longer):
    circuit = made_up_step()
    tau = 1 / (2 * math.pi * circuit.feedback * 80e6)
    linear = tau * math.log((circuit.final + circuit.jump) / (ota.SETTLE_ERROR * circuit.final))
    found = ota.settle_time(circuit, 80e6, current)
    assert (found > linear * 1.01) is longer
    if not longer:
        assert found == pytest.approx(linear)


def test_settling_waits_for_the_booster():
    circuit = made_up_step()
    plain = ota.settle_time(circuit, 80e6, 40e-6)
    assert ota.settle_time(circuit, 80e6, 40e-6, recovery_s=3e-9) == pytest.approx(plain + 3e-9)
    assert ota.settle_time(circuit, 80e6, 40e-6, booster_hz=20e6) > plain


def test_shortfalls_are_relative_to_the_target():
    figures = met_figures()
    figures["tt"]["gain_db"] = 60.0
    figures["tt"]["current_ua"] = 80.0
    found = dict(ota.shortfalls(made_up_target(), figures))
    budget = 75 * ota.CURRENT_SHARE
    assert found == {"gain 60.0 dB at tt below 66 dB": pytest.approx(6 / 66),
                     "current 80.0 uA at tt above 72.75 uA (97 % of the 75 uA target)": pytest.approx(
                         (80 - budget) / budget)}


def made_up_result(area, shortfall, flicker=10.0):
    """A search result whose design has the given gate area and whose gain falls short by the given fraction."""
    design = types.SimpleNamespace(parts={"input": ota.Part("pmos", area, 1.0, 1, 0.0)},
                                   choice=types.SimpleNamespace(topology="recycling"))
    figures = met_figures()
    figures["tt"]["gain_db"] = 66.0 * (1 - shortfall)
    figures["ss_hot"]["flicker_uv"] = flicker
    return design, figures, ota.misses(made_up_target(), figures)


@pytest.mark.parametrize("better, worse", [
    (made_up_result(200, 0.0), made_up_result(100, 0.01)),
    (made_up_result(100, 0.0), made_up_result(200, 0.0)),
    (made_up_result(300, 0.01), made_up_result(100, 0.02)),
    (made_up_result(300, 0.02), (None, None, ["GBW 60 MHz is out of reach"])),
    (made_up_result(300, 0.0, flicker=30.0), made_up_result(100, 0.001)),
    (made_up_result(300, 0.0, flicker=20.0), made_up_result(100, 0.0, flicker=30.0)),
])
def test_cost_ranks_in_either_order(better, worse):
    target = made_up_target()
    rank = lambda result: ota.cost(target, result)  # noqa: E731
    assert min([better, worse], key=rank) is better
    assert min([worse, better], key=rank) is better


# parts at the swept finger widths

@pytest.mark.parametrize("width, finger, count, instances", [
    (4.2, 2.0, 2, 1),
    (3.15, 1.0, 3, 1),
    (0.3, 0.5, 1, 1),
])
def test_part_takes_the_widest_fingers_within_the_tolerance(width, finger, count, instances):
    drawn = ota.part("nmos", width, 0.3, 1e-6)
    assert (drawn.finger, drawn.ng, drawn.instances) == (finger, count, instances)
    assert drawn.w == pytest.approx(finger * count)


def test_part_just_past_the_tolerance_takes_narrower_fingers():
    # five fingers of 1 um lie 4.76 % under 5.25 um and 5.12 % under 5.27 um, eleven of 0.5 um 4.36 % over it
    drawn = ota.part("nmos", 5.25, 0.3, 1e-6)
    assert (drawn.finger, drawn.ng) == (1.0, 5)
    drawn = ota.part("nmos", 5.27, 0.3, 1e-6)
    assert (drawn.finger, drawn.ng) == (0.5, 11)


def test_part_out_of_the_tolerance_takes_the_nearest_width():
    # no drawing comes within 5 % of 4.2135 um; 4 um is the nearest in fingers of every width, and 2 um the widest
    drawn = ota.part("nmos", 4.2135, 0.3, 1e-6)
    assert (drawn.finger, drawn.ng, drawn.w) == (2.0, 2, 4.0)


def test_part_splits_its_fingers_over_the_rows_it_needs():
    # at l = 2 um a row holds three fingers, so ten fingers of 2 um take four rows
    drawn = ota.part("pmos", 20.6, 2.0, 1e-6)
    assert (drawn.finger, drawn.ng, drawn.instances) == (2.0, 10, 4)


@pytest.mark.parametrize("asked", [{0.5: 2.0, 1.0: 3.0, 2.0: 4.0}, {0.5: 4.0, 1.0: 3.0, 2.0: 2.0}])
def test_fitted_judges_each_finger_width_by_its_own_asked_width(asked):
    drawn = ota.fitted("nmos", 0.3, 1e-6, asked.__getitem__)
    assert drawn.finger == 2.0 and drawn.w == pytest.approx(asked[2.0])


def test_fitted_draws_only_swept_finger_widths():
    widths = [ota.part("pmos", width, 0.5, 1e-6).finger for width in (0.2, 0.93, 1.7, 2.49, 7.14, 66.3, 400.0)]
    assert set(widths) <= {value for value in gmid.FINGER_WIDTHS if value <= ota.FINGER_LIMIT}


def test_tables_unknown_corner(tmp_path):
    tables = ota.Tables(tmp_path)
    with pytest.raises(ota.SizingError, match="unknown corner 'nokit_corner'; the specification has tt, "):
        tables("nmos", "nokit_corner")


# sizing with one-point spaces

def committed_choice():
    entry = tomllib.loads(DESIGN.read_text())["ota1"]
    return {name: (value,) for name, value in entry["choice"].items()}, entry["pmos_boost"], entry["topology"]


# the tests on the full tables share one worker, which reads them once
on_tables = pytest.mark.xdist_group("tables")


@pytest.fixture(scope="module")
def tables():
    if not TABLES.is_dir():
        pytest.fail(f"no gm/ID tables in {TABLES}; `make views` builds them")
    found = ota.Tables(str(TABLES))
    found.prepare()
    return found


@pytest.fixture(scope="module")
def sized(tables):
    space, _, _ = committed_choice()
    target = ota.targets()["ota1"]
    design, figures = ota.size(target, tables, None, 1, space)
    return target, tables, design, figures


@needs_tables
@on_tables
def test_committed_choice_meets_the_targets(sized):
    target, tables, design, figures = sized
    space, pmos_boost, topology = committed_choice()
    assert design.choice == ota.Choice(**{name: values[0] for name, values in space.items()},
                                       pmos_boost=pmos_boost, topology=topology)
    assert list(figures) == list(tables.corners)
    assert ota.hard(ota.misses(target, figures)) == []


@needs_tables
@on_tables
def test_impossible_gain_names_the_shortfall(sized):
    target, tables, _, _ = sized
    space, _, _ = committed_choice()
    with pytest.raises(ota.SizingError, match=r"ota1: no size meets the targets \(gain [\d.]+ dB at tt"):
        ota.size(dataclasses.replace(target, gain_db=120.0), tables, None, 1, space)


@needs_tables
@on_tables
def test_impossible_gbw_names_the_shortfall(sized):
    target, tables, _, _ = sized
    space, _, _ = committed_choice()
    with pytest.raises(ota.SizingError, match="GBW"):
        ota.size(dataclasses.replace(target, gbw_mhz=2000.0), tables, None, 1, space)


@needs_tables
@on_tables
@pytest.mark.parametrize("options", [(45.0, 56.0), (56.0, 45.0)])
def test_search_keeps_the_met_choice_over_the_smaller_one(sized, options):
    # 56 uA of tail current makes a smaller design that overruns the current budget
    target, tables, _, _ = sized
    space, _, _ = committed_choice()
    design, figures = ota.size(target, tables, None, min(2, spice.cores()), dict(space, tail_ua=options))
    assert design.choice.tail_ua == 45.0 and ota.hard(ota.misses(target, figures)) == []


def test_missing_tables_fail_before_the_workers(tmp_path, monkeypatch):
    def no_pool(*args, **kwargs):
        raise AssertionError("a worker pool was started")

    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", no_pool)
    monkeypatch.setattr(ota, "candidate", no_pool)
    space, _, _ = committed_choice()
    tables = ota.Tables(tmp_path / "nokit_tables")
    with pytest.raises(ota.SizingError, match=r"no gm/ID table at .*nokit_tables/sg13_lv_nmos_tt\.npz"):
        ota.size(made_up_target(), tables, None, 1, space)


# corners at once

def committed_designs(tables):
    data = tomllib.loads(DESIGN.read_text())
    targets = ota.targets()
    choices = {cell: ota.Choice(**data[cell]["choice"], pmos_boost=data[cell]["pmos_boost"],
                                topology=data[cell]["topology"]) for cell in ("ota1", "ota2")}
    first = ota.design_for(targets["ota1"], choices["ota1"], tables)
    return {"ota1": first, "ota2": ota.design_for(targets["ota2"], choices["ota2"], tables, first)}


def forget(tables):
    for kept in (tables.points, tables.boosters, tables.diodes):
        kept.clear()


@needs_tables
@on_tables
def test_stacked_look_ups_equal_the_tables_at_every_corner(tables):
    rng = np.random.default_rng(11)
    for kind in ("nmos", "pmos"):
        stack = tables.stack(kind)
        for row, table in enumerate(stack.tables):
            count = 24
            l = np.exp(rng.uniform(math.log(0.13), math.log(8.0), count))
            vgs, vds, vsb = rng.uniform(0.2, 1.2, count), rng.uniform(0.05, 1.2, count), rng.uniform(0, 0.8, count)
            # the first half on grid points
            half = count // 2
            l[:half], vgs[:half] = rng.choice(table.lengths, half), rng.choice(table.vgs_axis, half)
            vds[:half], vsb[:half] = rng.choice(table.vds_axis, half), rng.choice(table.vsb_axis, half)
            fingers = rng.choice(table.finger_widths, count)
            found = stack.lookup_many(gmid.QUANTITIES, row, fingers, l, vgs, vds, vsb)
            id_w = found["id_w"]
            vgs_found = stack.vgs(id_w, row, fingers, l, vds, vsb)
            for index in range(count):
                one = table.lookup_many(gmid.QUANTITIES, l[index], vgs[index], vds[index], vsb[index],
                                        finger=fingers[index])
                for quantity, value in one.items():
                    stacked = found[quantity][index]
                    assert stacked == value or math.isnan(stacked) and math.isnan(value), (table, quantity, index)
                assert vgs_found[index] == table.vgs(id_w[index], l[index], vds[index], vsb[index],
                                                     finger=fingers[index])


@needs_tables
@on_tables
def test_all_corners_at_once_equal_one_corner_at_a_time(tables):
    corners = list(tables.corners)
    for cell, design in committed_designs(tables).items():
        forget(tables)
        together = ota.solve_points(design, corners, tables)
        for corner, (found, nodes) in zip(corners, together):
            forget(tables)
            (alone_found, alone_nodes), = ota.solve_points(design, [corner], tables)
            assert nodes == alone_nodes, (cell, corner)
            assert list(found) == list(alone_found) and all(found[name] == alone_found[name] for name in found), (
                cell, corner)


def booster_inputs(design, tables, corners):
    """Each booster family of a design with its stacks and the voltages that the operating point gave it."""
    solved = ota.operating_points(design, corners, tables)
    node = {name: np.array([solved[corner][1][name] for corner in corners]) for name in ("vdd", "vbp", "vbn",
                                                                                        "ngate", "pgate")}
    vdd = node["vdd"]
    nmos, pmos = tables.stack("nmos"), tables.stack("pmos")
    found = [("nbooster", pmos, nmos, vdd - node["vbp"], vdd - design.fold, node["ngate"], vdd)]
    if design.choice.pmos_boost:
        found.append(("pbooster", nmos, pmos, node["vbn"], vdd - design.headroom, vdd - node["pgate"], vdd))
    return found


@needs_tables
@on_tables
def test_compiled_balance_equals_the_numpy_balance(tables):
    corners = list(tables.corners)
    rows = tables.stack("pmos").rows(corners)
    designs = committed_designs(tables)
    boosted = ota.design_for(designs["ota1"].targets, dataclasses.replace(designs["ota1"].choice, pmos_boost=True),
                             tables)
    for design in (designs["ota1"], designs["ota2"], boosted):
        for family, own, other, *voltages in booster_inputs(design, tables, corners):
            forget(tables)
            compiled = ota.solve_booster(tables, own, other, rows, design.parts, family, *voltages)
            forget(tables)
            assert compiled == ota.solve_booster(tables, own, other, rows, design.parts, family, *voltages,
                                                 compiled=False), (design.cell, family)


@needs_tables
@on_tables
def test_a_balance_outside_the_tables_gives_the_tables_error(tables):
    corners = list(tables.corners)
    rows = tables.stack("pmos").rows(corners)
    design = committed_designs(tables)["ota1"]
    family, own, other, tail_vgs, reference, output, vdd = booster_inputs(design, tables, corners)[0]
    output = output.copy()
    output[1] = 1.5
    forget(tables)
    # the pull device of the mirror sees vdd less the output
    with pytest.raises(gmid.GmidError, match="vds=-0.42 V is outside the sg13_lv_pmos ss_hot table"):
        ota.solve_booster(tables, own, other, rows, design.parts, family, tail_vgs, reference, output, vdd)


@needs_tables
@on_tables
def test_compiled_input_pair_equals_the_numpy_search(tables):
    corners = list(tables.corners)
    pmos = tables.stack("pmos")
    rows = pmos.rows(corners)
    for design in committed_designs(tables).values():
        solved = ota.operating_points(design, corners, tables)
        vdd, fold = (np.array([solved[corner][1][name] for corner in corners]) for name in ("vdd", "fold"))
        current = np.array([solved[corner][0]["input"].current for corner in corners])
        vcmi, device = design.targets.vcmi, design.parts["input"]
        found = ota.input_vgs(pmos, rows, device, current, vcmi, fold, vdd)
        assert np.array_equal(found, ota.floating_vgs(pmos, rows, device, current, lambda vgs: vcmi + vgs - fold,
                                                      lambda vgs: vdd - vcmi - vgs)), design.cell
    with pytest.raises(gmid.GmidError, match="A/um is above the .* that the sg13_lv_pmos tt table gives"):
        ota.input_vgs(pmos, rows, device, current * 1e4, vcmi, fold, vdd)


@needs_tables
@on_tables
def test_an_operating_point_is_made_once(tables):
    design = committed_designs(tables)["ota1"]
    first = ota.operating_point(design, "ss_hot", tables)
    assert ota.operating_point(design, "ss_hot", tables) is first
    moved = dataclasses.replace(design, fold=design.fold + 0.001)
    assert ota.operating_point(moved, "ss_hot", tables) is not first
    assert ota.operating_point(moved, "ss_hot", tables)[1]["fold"] != first[1]["fold"]


def test_brent_equals_brentq_element_by_element():
    # a cubic, a kink and roots at either end of the bracket
    shifts = np.array([0.3, -0.7, 0.05, 2.0, 0.0, 1.0])
    low = np.array([0.0, -1.0, -1.0, 0.0, 0.0, -3.0])
    high = np.array([1.0, 1.0, 0.2, 3.0, 1.0, 1.0])
    tolerance = np.array([1e-5, 1e-9, 1e-12, 1e-3, 1e-6, 1e-8])

    def one(x, shift):
        return x * x * x - shift if shift != 0.05 else (2 * (x - shift) if x < shift else 0.5 * (x - shift))

    def many(x, where):
        return np.array([one(value, shift) for value, shift in zip(x, shifts[where])])

    everything = np.arange(shifts.size)
    found = ota.brent(many, low, high, tolerance, many(low, everything), many(high, everything))
    for index, shift in enumerate(shifts):
        expected = scipy.optimize.brentq(one, low[index], high[index], args=(shift,), xtol=tolerance[index])
        assert found[index] == expected, index
    with pytest.raises(ota.SizingError, match="did not converge in 3 iterations"):
        ota.brent(many, low, high, tolerance, many(low, everything), many(high, everything), iterations=3)


# predicted current against ngspice

@pytest.mark.simulation
def test_predicted_current_matches_an_op(tmp_path):
    corner = kit.corner("tt")
    cells = ["ota1", "ota2"]
    files = [kit.ROOT / "netlists" / f"{cell}.spice" for cell in cells]
    deck = check.deck(corner, files, kit.ROOT / "design" / "ota_bias.spice")
    simulated = check.values(spice.run(deck, tmp_path), cells)["ota1"]["current_ua"]
    predicted = ota.read_design(DESIGN)["ota1"].predicted["tt"]["current_ua"]
    assert simulated > 0
    assert predicted == pytest.approx(simulated, rel=0.05)


# sizing files

def made_up_design(cell, pmos_boost, topology="recycling"):
    choice = ota.Choice(tail_ua=48.6, ratio=3.0, branch_share=0.175, input_length=0.5, nmos_length=2.0,
                        pmos_length=1.0, ncascode_length=0.3, pcascode_length=0.3, sink_gm_id=14.0, source_gm_id=11.0,
                        ncascode_gm_id=21.0, pcascode_gm_id=12.0, booster_length=2.0, booster_ua=1.25,
                        input_scale=1.0, pmos_boost=pmos_boost, topology=topology)
    roles = [role for role in ota.ROLES if pmos_boost or not role.startswith("pbooster")]
    parts = {role: ota.Part(ota.KINDS[role], 2 + index / 4, 0.5, 2, (index + 0.125) * 1e-6, 1 + index % 2)
             for index, role in enumerate(roles)}
    return ota.Design(made_up_target(cell=cell), choice, parts, 48.6e-6, 8.505e-6, 1.25e-6, 0.197, 0.3, 0.51,
                      cascode_gate_drop=0.756, load=0.9e-12)


def made_up_predictions(offset):
    names = ota.PREDICTED
    return {corner: {name: offset + index / 8 for index, name in enumerate(names)} for corner in ("tt", "ss_hot")}


def test_design_toml_is_deterministic():
    designs = [made_up_design("ota1", False), made_up_design("ota2", True, "folded")]
    predictions = {"ota1": made_up_predictions(1.0), "ota2": made_up_predictions(2.0)}
    text = ota.design_toml(designs, predictions, "made by tests/test_ota.py")
    shuffled = [dataclasses.replace(design, parts=dict(reversed(design.parts.items()))) for design in designs]
    assert ota.design_toml(shuffled, predictions, "made by tests/test_ota.py") == text
    assert text.startswith('# made by tests/test_ota.py\n\n[ota1]\ntopology = "recycling"\npmos_boost = false\n')


def test_design_toml_round_trips(tmp_path):
    designs = [made_up_design("ota1", False), made_up_design("ota2", True, "folded")]
    predictions = {"ota1": made_up_predictions(1.0), "ota2": made_up_predictions(-2.0)}
    path = tmp_path / "ota.toml"
    path.write_text(ota.design_toml(designs, predictions, "made by tests/test_ota.py"))
    read = ota.read_design(path)
    assert list(read) == ["ota1", "ota2"]
    for design in designs:
        sized = read[design.cell]
        assert sized.pmos_boost == design.choice.pmos_boost and sized.topology == design.choice.topology
        assert sized.values["load_pf"] == 0.9
        assert list(sized.parts) == [role for role in ota.ROLES if role in design.parts]
        for role, part in design.parts.items():
            assert dataclasses.replace(sized.parts[role], current=part.current) == part
            assert sized.parts[role].current == pytest.approx(part.current, rel=1e-9)
        assert sized.values["tail_ua"] == 48.6 and sized.values["vcmo"] == 0.51 and sized.values["vrn"] == 0.197
        assert sized.values["vrp_drop"] == (0.3 if design.choice.pmos_boost else 0.756)
        assert list(sized.predicted) == ["tt", "ss_hot"]
        for corner, figures in predictions[design.cell].items():
            assert sized.predicted[corner] == pytest.approx(figures)


def test_read_design_of_the_committed_file():
    read = ota.read_design(DESIGN)
    assert "ota1" in read and set(read["ota1"].parts) <= set(ota.ROLES)
    assert set(read["ota1"].predicted) == set(kit.corners())


def test_read_design_missing_file(tmp_path):
    with pytest.raises(ota.SizingError, match="no sizing at .*nokit.toml; `sail-sizer size` writes it"):
        ota.read_design(tmp_path / "nokit.toml")


def test_read_design_garbled_toml(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text("[ota1\npmos_boost = false\n")
    with pytest.raises(ota.SizingError, match="ota.toml: .*line 1"):
        ota.read_design(path)


def test_read_design_empty_file(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text("# nothing sized\n")
    with pytest.raises(ota.SizingError, match="holds no OTA cell"):
        ota.read_design(path)


def design_file(folder, edit):
    text = ota.design_toml([made_up_design("ota1", False)], {"ota1": made_up_predictions(1.0)}, "test")
    path = Path(folder) / "ota.toml"
    path.write_text(edit(text))
    return path


def test_read_design_cell_without_parts(tmp_path):
    path = design_file(tmp_path, lambda text: re.sub(r"(?m)^\[ota1\.parts\.", "[ota1.other.", text))
    with pytest.raises(ota.SizingError, match=r"\[ota1\]: missing or bad field 'parts'"):
        ota.read_design(path)


@pytest.mark.parametrize("field", ["kind", "w", "l", "ng", "instances", "current_ua"])
def test_read_design_part_missing_a_field(tmp_path, field):
    def drop(text):
        head, tail = text.split("[ota1.parts.tail]\n", 1)
        return head + "[ota1.parts.tail]\n" + re.sub(rf"(?m)^{field} = .*\n", "", tail, count=1)

    with pytest.raises(ota.SizingError, match=rf"\[ota1\]: missing or bad field '{field}'"):
        ota.read_design(design_file(tmp_path, drop))


def test_read_design_part_with_a_garbled_width(tmp_path):
    path = design_file(tmp_path, lambda text: text.replace("w = 2.5\n", 'w = "wide"\n', 1))
    with pytest.raises(ota.SizingError, match=r"\[ota1\]: missing or bad field"):
        ota.read_design(path)


def test_read_design_unknown_part_role(tmp_path):
    path = design_file(tmp_path, lambda text: text.replace("[ota1.parts.sink]", "[ota1.parts.nokit_role]"))
    with pytest.raises(ota.SizingError, match=r"\[ota1\]: unknown parts nokit_role"):
        ota.read_design(path)


@pytest.mark.parametrize("value, digits, text", [
    (0.0, 4, "0"), (-0.0, 4, "0"), (-0.00001, 4, "0"), (-0.004, 2, "0"), (3.0, 4, "3"), (100.0, 4, "100"),
    (2.5, 4, "2.5"), (48.6, 4, "48.6"), (0.197, 4, "0.197"), (-0.5, 4, "-0.5"), (-1.23456, 4, "-1.2346"),
    (1.23456, 2, "1.23"), (8.505, 3, "8.505"),
])
def test_number(value, digits, text):
    assert ota.number(value, digits) == text


# bench parameters

def test_bias_spice_holds_the_bench_names():
    bench = check.BENCH.read_text()
    wanted = {cell: set(re.findall(rf"\b{cell}_(\w+)", bench)) for cell in ("ota1", "ota2")}
    assert wanted["ota1"] == {"bias", "vcmi", "vcmo", "vrn", "vrp_drop", "load"} == wanted["ota2"]
    designs = [made_up_design("ota1", False), made_up_design("ota2", True)]
    lines = ota.bias_spice(designs, "made by tests/test_ota.py").splitlines()
    assert lines[0] == "* made by tests/test_ota.py" and len(lines) == 3
    for line, design in zip(lines[1:], designs):
        assert line.startswith(".param ")
        values = dict(item.split("=") for item in line.split()[1:])
        assert set(values) == {f"{design.cell}_{name}" for name in wanted[design.cell]}
        drop = "0.3" if design.choice.pmos_boost else "0.756"
        assert values == {f"{design.cell}_bias": "2.5u", f"{design.cell}_vcmi": "0.35",
                          f"{design.cell}_vcmo": "0.51", f"{design.cell}_vrn": "0.197",
                          f"{design.cell}_vrp_drop": drop, f"{design.cell}_load": "0.9p"}


@needs_tables
@pytest.mark.parametrize("share, refused", [
    (0.5, True),
    pytest.param(1.2, False, marks=pytest.mark.xfail(strict=True, reason=(
        "with the look-up at the drawn finger widths the steered cascode keeps 14.7 uA, 0.216 of its 67.9 uA, "
        "under the quarter; at 1.3 it keeps 0.216 too, and from 1.4 the GBW is out of reach"))),
])
@on_tables
def test_class_a_sizing_at_a_fully_steered_point(tables, share, refused):
    # a class-A cell needs a 70 uA tail for its GBW; a branch of half the tail leaves the steered cascode nothing,
    # and at 1.2 times the tail it kept a quarter with its mirrors 3 sigma apart in the tables of one finger width
    target = ota.targets()["ota1"]
    choice = ota.Choice(tail_ua=70.0, ratio=2.0, branch_share=share, input_length=0.5, nmos_length=0.7,
                        pmos_length=2.0, ncascode_length=0.3, pcascode_length=1.0, sink_gm_id=14.0,
                        source_gm_id=11.0, ncascode_gm_id=18.0, pcascode_gm_id=21.0, booster_length=0.3,
                        booster_ua=4.0, input_scale=1.0, pmos_boost=False, topology="folded")
    design = ota.design_for(target, choice, tables)
    found, _ = ota.operating_point(design, "ss_hot", tables)
    cascode, rises, falls = ota.steered(design, found)
    assert rises == falls == pytest.approx(found["tail"].current / 2)
    assert (cascode < ota.STEERED_SHARE * found["source"].current) is refused


# starting points

def test_start_comes_first_in_the_search(tmp_path):
    path = write_targets(tmp_path, **{"ota1.start": {"ratio": 4.0, "input_scale": 1.5}})
    target = ota.targets(path)["ota1"]
    space = ota.search_space(target, "recycling")
    assert space["ratio"] == (4.0, 2.0, 3.0)
    assert space["input_scale"][0] == 1.5 and len(set(space["input_scale"])) == len(space["input_scale"])
    assert space["branch_share"] == ota.OPTIONS["branch_share"][:1]


@pytest.mark.parametrize("start", [{"nokit_field": 1.0}, {"ratio": "two"}, {"ratio": 0.0}])
def test_garbled_start_fails(tmp_path, start):
    path = write_targets(tmp_path, **{"ota1.start": start})
    with pytest.raises(ota.SizingError, match=r"\[ota1\.start\]: a starting point"):
        ota.targets(path)
