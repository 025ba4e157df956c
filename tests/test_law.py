import subprocess
import sys

import numpy as np
import pytest

from sail_sizer import coefficients, kit, law, loop, settle
from sail_sizer.law import LawError

STEPS = settle.read_steps()
DATA, COUNTS, COEFFICIENTS = loop.read_loop(law.LOOP_FILE)
VREF = float(DATA["loop"]["vref"])
C1 = COUNTS.cs1 / COUNTS.ci1
PERIODS = STEPS["period"].size
END = (law.START_PS + PERIODS * law.PERIOD_PS) * law.PICO
TT = kit.corner("tt")


def KINK(step, state):
    return 0.001 * np.sign(step) * np.maximum(np.abs(step) - 0.6, 0.0)


def record(error=None, coefficient=C1, memory=0.0, spacing_ps=100):
    """v1 of an integrator that moves by coefficient (step + error + memory times the previous step) in the middle
    of each P2, the error a function of the step and the state before it."""
    steps = STEPS["x_v"] - VREF * STEPS["bit"]
    levels = [0.0]
    for step, previous in zip(steps, np.concatenate([[0.0], steps[:-1]])):
        state = levels[-1]
        error_v = 0.0 if error is None else float(error(step, state))
        levels.append(state + coefficient * (step + error_v + memory * previous))
    changes = (law.START_PS + np.arange(PERIODS) * law.PERIOD_PS + law.P2_RISE_PS + 20_000) * law.PICO
    time = np.arange(0, round(END / law.PICO) + spacing_ps, spacing_ps) * law.PICO
    return time, np.array(levels)[np.searchsorted(changes, time, side="right")]


def measured(error=None, coefficient=C1, memory=0.0):
    return law.measured(*record(error, coefficient, memory), STEPS["x_v"], STEPS["bit"], C1, VREF)


def write(folder, error=None, coefficient=C1):
    folder.mkdir(parents=True, exist_ok=True)
    time, value = record(error, coefficient)
    np.savetxt(folder / law.RECORD_NAME, np.stack([time, value], axis=1), fmt="%.10e")
    np.savetxt(folder / law.COMMON_NAME, np.stack([time, np.full(time.size, 0.531)], axis=1), fmt="%.10e")
    return folder


def played(table, fitted=None):
    quiet, _ = law.conditions_at(TT)
    (found,) = law.playback(table, COEFFICIENTS, quiet, fitted)
    return found


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write(tmp_path_factory.mktemp("clean"))


def test_a_known_coefficient_is_read_back_as_the_gain_error():
    found = measured(coefficient=C1 * 0.996)
    assert found.slope == pytest.approx(0.996, abs=1e-7)
    assert abs(found.offset) < 1e-8
    assert np.sqrt(np.mean(found.fit.scatter ** 2)) < 1e-8


def test_a_known_kink_is_read_back_by_the_fit():
    # the kink sits on the knot at 0.6 V, so the table can hold it exactly; the curvature penalty rounds it a little
    found = measured(KINK, coefficient=C1 * 0.996)
    whole = found.whole()
    truth = (0.996 - 1) * found.steps + 0.996 * KINK(found.steps, found.states)
    assert np.max(np.abs(whole(found.steps, found.states) - truth)) < 15e-6
    steps, states = np.meshgrid(whole.steps, whole.states, indexing="ij")
    table = loop.Law(steps=whole.steps, states=whole.states, errors=(0.996 - 1) * steps + 0.996 * KINK(steps, states))
    exact, read = played(table), played(whole)
    assert read.hd3_dbc > -95
    assert read.hd3_dbc == pytest.approx(exact.hd3_dbc, abs=0.5)


def test_a_memory_of_the_previous_step_is_read_apart_from_a_kink():
    found = measured(KINK, memory=-5e-4)
    assert found.memory == pytest.approx(-5e-4, abs=2e-6)
    alone = measured(KINK)
    assert np.max(np.abs(np.array(found.fit.law.errors) - np.array(alone.fit.law.errors))) < 1e-6
    assert np.sqrt(np.mean(found.fit.scatter ** 2)) < 1e-6


def ideal_loop(x, memory):
    """The CIFF loop with ideal integrators, the first carrying a share of its previous step into each step."""
    c = COEFFICIENTS
    v1, v2, previous = (np.zeros(x.shape[0]) for _ in range(3))
    bits = np.empty(x.shape)
    for n in range(x.shape[1]):
        bit = np.where(c.b0 * x[:, n] + c.a1 * v1 + c.a2 * v2 >= 0, 1.0, -1.0)
        step = x[:, n] - VREF * bit
        v1, v2 = v1 + c.c1 * (step + memory * previous), v2 + c.c2 * v1
        previous = step
        bits[:, n] = bit
    return bits


def test_a_memory_of_the_previous_step_costs_the_loop_nothing():
    # the memory that the law leaves out, played in a loop of its own
    x = loop.sine(-6.0, VREF) + 1e-5 * np.random.default_rng(1).standard_normal((8, loop.measure.RECORD))
    plain, kept = ideal_loop(x, 0.0), ideal_loop(x, -5e-4)
    assert np.array_equal(plain, loop.simulate(x, COEFFICIENTS, loop.Conditions(vref=VREF)).bits)
    figures = [loop.measure.average([loop.measure.bitstream(bits) for bits in run]) for run in (plain, kept)]
    assert figures[1].sndr_db == pytest.approx(figures[0].sndr_db, abs=0.1)


def test_a_leak_in_proportion_to_the_state_is_kept_in_the_state():
    found = measured(lambda step, state: -0.002 * state)
    whole = found.whole()
    assert whole(np.array([0.3]), np.array([0.2]))[0] - whole(np.array([0.3]), np.array([-0.2]))[0] == \
        pytest.approx(-0.0008, rel=0.02)


def test_an_ideal_integrator_costs_the_loop_nothing(clean):
    found = law.figures(clean, TT, draws=0)
    assert found["sndr_db"] == pytest.approx(found["sndr_ideal_db"], abs=0.05)
    assert found["sndr_ota_noise_db"] < found["sndr_db"] - 3
    assert found["outside_pct"] < 100 * law.OUTSIDE_SHARE


def test_the_post_script_prints_the_figures_and_writes_the_law(clean, capsys):
    assert law.main([str(clean), "tt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert tuple(printed) == law.NAMES
    assert (clean / "integrator1_law.csv").read_text().startswith("step_v,")


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "not finite"])
def test_a_missing_or_garbled_record_fails(clean, tmp_path, capsys, change):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / law.COMMON_NAME).write_bytes((clean / law.COMMON_NAME).read_bytes())
    lines = (clean / law.RECORD_NAME).read_text().splitlines()
    if change == "garbled":
        lines[1000] = "3.2e-07 0.0.1"
    elif change == "short":
        lines = lines[:len(lines) // 2]
    elif change == "not finite":
        lines[1000] = lines[1000].split()[0] + " nan"
    if change != "missing":
        (folder / law.RECORD_NAME).write_text("\n".join(lines) + "\n")
    assert law.main([str(folder), "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("integrator_law: ")


def test_a_post_script_without_its_corner_or_with_an_unknown_one_fails(clean, capsys):
    assert law.main([str(clean)]) == 1
    assert law.main([str(clean), "typical"]) == 1
    assert capsys.readouterr().out == ""


def test_an_offset_that_walks_the_states_away_from_the_loops_gives_no_sndr(tmp_path):
    # 1 mV of offset in the step moves the open-loop bench's state by 0.25 mV a period, 50 mV over the sequence
    with pytest.raises(LawError, match=r"ran up to 49\.8 mV from the sequence's"):
        law.figures(write(tmp_path / "run", lambda step, state: 1e-3), TT, draws=0)
    found = law.figures(write(tmp_path / "small", lambda step, state: 1e-5), TT, draws=0)
    assert found["offset_uv"] == pytest.approx(10.0, abs=0.01)
    assert found["state_drift_mv"] == pytest.approx(0.498, abs=0.001)


def test_a_sequence_no_longer_than_the_warm_up_fails():
    time, value = record()
    with pytest.raises(LawError):
        law.measured(time, value, STEPS["x_v"][:settle.WARMUP + 2], STEPS["bit"][:settle.WARMUP + 2], C1, VREF)


def test_the_share_outside_the_fitted_range_is_counted_on_steps_and_states():
    # the margins are 1 % of the spans, 10 mV of step and 4 mV of state
    fitted = (np.array([-0.5, 0.5]), np.array([-0.2, 0.2]))
    steps = np.array([0.0, 0.5101, 0.0, -0.5099, 0.0])
    states = np.array([0.0, 0.0, -0.2041, 0.2039, 0.0])
    assert law.outside(steps, states, *fitted) == pytest.approx(0.4)


def test_a_share_just_past_the_limit_fails():
    assert law.within(law.OUTSIDE_SHARE) == law.OUTSIDE_SHARE
    with pytest.raises(LawError, match="outside the steps and states"):
        law.within(np.nextafter(law.OUTSIDE_SHARE, 1.0))


def test_a_law_fitted_on_half_the_range_gives_no_sndr():
    found = measured()
    assert played(found.whole(), (found.steps, found.states)).outside < law.OUTSIDE_SHARE
    with pytest.raises(LawError, match="no SNDR"):
        played(found.whole(), (found.steps, found.states / 2))


@pytest.mark.parametrize("order", [(80.0, 70.0), (70.0, 80.0)])
def test_the_lowest_playback_is_found_in_both_orders(order):
    found = [law.Playback(spectrum=loop.measure.Average(sndr_db=value, snr_db=value, sfdr_db=90.0, records=8,
                                                        sndr_low_db=value, sndr_high_db=value),
                          hd2_dbc=-100.0, hd3_dbc=-100.0, outside=0.0) for value in order]
    assert law.lowest(found).spectrum.sndr_db == 70.0


def test_the_fixture_is_what_its_generator_writes(tmp_path):
    done = subprocess.run([sys.executable, "benches/integrator_law_steps.py", str(tmp_path)], cwd=kit.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    committed = (law.CASES / law.INCLUDE_NAME).read_bytes()
    assert (tmp_path / law.INCLUDE_NAME).read_bytes() == committed
    assert committed.split(b"\n", 1)[0] == (
        b"* generated by `.venv/bin/python benches/integrator_law_steps.py` from tests/cases/ota_settle_steps.csv "
        b"and design/loop.toml; edit the script, not this file")


def test_the_fixture_drives_the_sequence_of_ota_settle():
    text = (law.CASES / law.INCLUDE_NAME).read_text()
    inputs, bits = text.split("vx x 0 pwl(\n")[1].split("vbit bit 0 pwl(\n")
    # the level that each input or bit takes, from its second corner on each line
    levels = [line.split()[-1] for line in inputs.splitlines() if line.startswith("+ ") and line != "+ )"]
    assert np.array_equal(np.array(levels, dtype=float), STEPS["x_v"])
    ends = [line.split()[-3] for line in bits.splitlines() if line.startswith("+ ") and line != "+ )"]
    assert ends == ["{1" if bit > 0 else "{0" for bit in STEPS["bit"]]


def test_an_input_changes_while_the_input_switches_are_open():
    # the input switches follow P1D, which falls a delay and two edges after P1's high time
    p1d_low = coefficients.DELAY_PS + law.P1_HIGH_PS + 2 * law.EDGE_PS
    assert p1d_low <= law.INPUT_PS + law.PERIOD_PS
    assert law.INPUT_PS + law.EDGE_PS < coefficients.DELAY_PS
    assert law.P1_HIGH_PS + law.EDGE_PS < law.DECIDE_PS < law.P2_RISE_PS + coefficients.DELAY_PS


@pytest.mark.parametrize("arguments", [["--corners", "typical"], ["--corners", "tt", "--reltol", "1e-5"]])
def test_runs_that_cannot_start_fail(tmp_path, capsys, arguments):
    # the second lacks its netlist
    netlist = tmp_path / "integrator1.spice"
    if arguments[1] == "typical":
        netlist.write_text("* integrator1\n")
    assert law.characterise_main([str(netlist), str(tmp_path / "ota_bias.spice"), str(tmp_path / "runs"),
                                  *arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("integrator_law: ")
    assert not (tmp_path / "runs" / law.FIGURES_NAME).exists()


def test_a_corner_without_figures_is_reported_beside_the_others(clean):
    found = law.figures(clean, TT, draws=0)
    text = law.characterisation_report([("tt", found, 300.0, 1.5), ("ss_hot", "no record", 310.0, 1.5)])
    first, second = text.splitlines()
    assert first.startswith("tt        sndr_db ") and " state_drift_mv " in first
    assert second == "ss_hot    failed: no record  seconds 310  seconds_a_period 1.50"
