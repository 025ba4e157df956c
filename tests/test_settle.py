import math
import subprocess
import sys

import numpy as np
import pytest

from sail_sizer import kit, loop, measure, settle

STEPS = settle.read_steps()
_, _, COEFFICIENTS = loop.read_loop(settle.LOOP_FILE)
VREF = 0.6
AMPLITUDE = VREF * 10 ** (settle.AMPLITUDE_DBFS / 20)
PERIOD = settle.PERIOD_PS * settle.PICO
P2_START = settle.P2_START_PS * settle.PICO
END = STEPS["period"].size * PERIOD + P2_START
COLUMNS = {"first": ("step1_v", "v1_v", COEFFICIENTS.c1), "second": ("step2_v", "v2_v", COEFFICIENTS.c2)}


def KINK(step, state):
    return np.where(np.abs(step) > 0.6, 0.0005 * step, 0.0)


def record(steps, states, coefficient, error=None, tau=1e-9, spacing=0.1e-9):
    """An output that moves by c (step + error) in each P2, the error a function of the step and the state before
    it, settling on one time constant from the start of P2; the grid holds each start of P2 and each sample
    instant, as the bench's breakpoints do."""
    error = (lambda step, state: 0 * step) if error is None else error
    changes = coefficient * (steps + error(steps, states))
    levels = np.concatenate([[0.0], np.cumsum(changes)])
    time = np.linspace(0, END, round(END / spacing) + 1)
    starts = np.arange(steps.size) * PERIOD + P2_START
    index = np.searchsorted(starts, time, side="right") - 1
    value = np.zeros_like(time)
    begun = index >= 0
    period = index[begun]
    value[begun] = levels[period] + changes[period] * (1 - np.exp(-(time[begun] - starts[period]) / tau))
    return time, value


def figures_of(error=None, tau=1e-9, integrator="first", draws=0):
    """One OTA's figures for an error law of its step and state."""
    step_column, state_column, coefficient = COLUMNS[integrator]
    steps, states = STEPS[step_column], STEPS[state_column]
    time, value = record(steps, states, coefficient, error, tau)
    return settle.measure_cell(time, value, steps, states, coefficient, integrator, COEFFICIENTS, VREF, draws)


def exact(error, integrator="first"):
    """The larger harmonic of the loop with the error law itself, on a fine table, as a second computation."""
    steps, states = np.linspace(-1.0, 1.0, 2001), np.linspace(-0.4, 0.4, 161)
    table = error(*np.meshgrid(steps, states, indexing="ij"))
    (levels,) = settle.distortion(loop.Law(steps=steps, states=states, errors=table), integrator, COEFFICIENTS, VREF)
    return levels


def write(folder, errors=(None, None)):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, integrator, error in zip(settle.CELLS, ("first", "second"), errors):
        step_column, state_column, coefficient = COLUMNS[integrator]
        time, value = record(STEPS[step_column], STEPS[state_column], coefficient, error)
        np.savetxt(folder / settle.RECORD_NAMES[cell], np.stack([time, value], axis=1), fmt="%.8e")
    return folder


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write(tmp_path_factory.mktemp("clean"))


def test_an_exactly_linear_error_of_half_a_percent_reads_below_minus_100_dbc():
    found = figures_of(lambda step, state: 0.005 * step)
    assert found["step_distortion_dbc"] < -100


def test_a_kink_above_0_6_v_reads_near_minus_72_6_dbc():
    # the table spreads the jump at 0.6 V over the knots on either side, 50 mV away
    found = figures_of(KINK)
    assert found["step_distortion_dbc"] == pytest.approx(-72.6, abs=0.5)
    assert found["step_distortion_dbc"] == found["hd3_dbc"]
    assert found["step_distortion_dbc"] == pytest.approx(exact(KINK)[3], abs=0.5)


@pytest.mark.xfail(strict=True, reason="listed miss: the few steps near the jump of each lobe give the two lobes' "
                                       "knots at 0.6 V unequal values, a second harmonic near -92 dBc that the "
                                       "law, even in the step, does not have (the fine table reads -120 dBc)")
def test_a_kink_even_in_the_step_leaves_the_second_harmonic_far_below_the_third():
    found = figures_of(KINK)
    assert found["hd3_dbc"] > found["hd2_dbc"] + 20


def test_an_error_on_positive_steps_only_shows_as_the_second_harmonic():
    found = figures_of(lambda step, state: np.where(step > 0, 0.001 * step, 0.0))
    assert found["hd2_dbc"] > found["hd3_dbc"] + 10
    assert found["step_distortion_dbc"] == found["hd2_dbc"]
    assert found["hd2_dbc"] == pytest.approx(-78.1, abs=0.5)


@pytest.mark.parametrize("levels", [(-75.0, -85.0), (-85.0, -75.0)])
def test_the_larger_harmonic_is_reported_in_both_orders(levels):
    # k2 s^2 gives HD2 = k2 A / 2 and k3 s^3 gives HD3 = k3 A^2 / 2, as in the cubic test below
    square = 2 * 10 ** (levels[0] / 20) / AMPLITUDE
    cube = 2 * 10 ** (levels[1] / 20) / AMPLITUDE ** 2
    found = figures_of(lambda step, state: square * step ** 2 + cube * step ** 3)
    assert found["step_distortion_dbc"] == max(found["hd2_dbc"], found["hd3_dbc"])
    assert found["hd2_dbc"] == pytest.approx(levels[0], abs=1.0)
    assert found["hd3_dbc"] == pytest.approx(levels[1], abs=1.0)


def test_a_cubic_error_against_a_hand_calculation():
    # k s^3 with s = x - vref d, d^2 = 1 and d about x / vref leaves k (2 vref^2 x - 2 x^3) in the band,
    # whose third harmonic for x = A sin is k A^3 / 2: HD3 = k A^2 / 2
    target = -70.0
    cube = 2 * 10 ** (target / 20) / AMPLITUDE ** 2
    found = figures_of(lambda step, state: cube * step ** 3)
    # the loop's own HD3 lies 42 dB lower and moves the reading by 0.07 dB at most; a factor of 2 is 6 dB
    assert found["hd3_dbc"] == pytest.approx(target, abs=0.5)
    assert found["step_distortion_dbc"] == found["hd3_dbc"]


@pytest.mark.parametrize("integrator", ["first", "second"])
def test_a_leak_proportional_to_the_state_reads_far_below_the_limit(integrator):
    # an OTA gain near 54 dB; the state and the step are correlated, so a law of the step alone reads it as a shape
    leak = lambda step, state: -0.002 * state
    found = figures_of(leak, integrator=integrator)
    assert found["step_distortion_dbc"] < -105
    assert found["scatter_uv"] < 0.5


def test_an_even_law_of_the_state_against_a_hand_calculation():
    # an error that grows once the state passes 0.15 V of either sign, as an output stage leaving its range gives;
    # the loop passes an error at its input to the output unchanged in the band, so the second harmonic of the
    # law's error over the ideal loop's own states, in the records that the playback uses, is the figure
    knee = lambda step, state: 0.05 * np.maximum(np.abs(state) - 0.15, 0.0)
    wave = loop.sine(settle.AMPLITUDE_DBFS, VREF)
    records = wave + settle.DITHER_V * np.random.default_rng(settle.PLAYBACK_SEED).standard_normal(
        (settle.PLAYBACK_RECORDS, wave.size))
    states = loop.simulate(records, COEFFICIENTS, loop.Conditions(vref=VREF), settle.PLAYBACK_SEED).v1
    hand = [measure.harmonics(record + knee(0.0, state)) for record, state in zip(records, states)]
    hand = {order: -measure.power_average([-found[order] for found in hand]) for order in (2, 3)}
    found = figures_of(knee)
    assert hand[2] > hand[3] + 5
    assert found["step_distortion_dbc"] == found["hd2_dbc"]
    # a factor of 2 in the error would read 6 dB away
    assert found["hd2_dbc"] == pytest.approx(hand[2], abs=1.5)
    assert hand[2] == pytest.approx(exact(knee)[2], abs=0.5)


@pytest.mark.xfail(strict=True, reason="listed miss: with 190 steps the table reads an even law of the state whose "
                                       "knee lies between its state knots 1 dB high and as a third harmonic")
def test_an_even_law_of_the_state_with_its_knee_between_knots():
    knee = lambda step, state: 0.05 * np.maximum(np.abs(state) - 0.1, 0.0)
    found = figures_of(knee)
    levels = exact(knee)
    assert found["step_distortion_dbc"] == found["hd2_dbc"]
    assert found["hd2_dbc"] == pytest.approx(levels[2], abs=1.0)


def test_the_first_periods_are_left_out_of_the_law():
    # an error in the last period of the warm-up changes nothing; the same error one period later does
    def late(period):
        marked = np.zeros(STEPS["period"].size)
        marked[period] = 2e-3
        return lambda step, state: marked

    quiet = figures_of()
    assert figures_of(late(settle.WARMUP - 1))["step_distortion_dbc"] == quiet["step_distortion_dbc"]
    assert figures_of(late(settle.WARMUP))["scatter_uv"] > quiet["scatter_uv"] + 10


def test_a_law_is_bilinear_between_its_knots_and_flat_beyond_them():
    table = loop.Law(steps=(0.0, 1.0), states=(0.0, 2.0), errors=((0.0, 2.0), (4.0, 8.0)))
    # at the middle of the cell, the mean of its corners; a quarter of the way along each axis,
    # 0.75 * 0.25 * 2 + 0.25 * 0.75 * 4 + 0.25 * 0.25 * 8
    assert table(np.array([0.5]), np.array([1.0]))[0] == pytest.approx(3.5)
    assert table(np.array([0.25, 0.5]), np.array([0.5, 1.0])) == pytest.approx([1.625, 3.5])
    assert table(np.array([3.0]), np.array([-1.0]))[0] == pytest.approx(4.0)
    alone = loop.Law.of_step((0.0, 1.0), (1.0, 3.0))
    assert alone(np.array([0.25]), np.array([5.0]))[0] == pytest.approx(1.5)
    batch = loop.Law(steps=table.steps, states=table.states, errors=(table.errors, np.zeros((2, 2))))
    assert batch(np.array([0.5, 0.5]), np.array([1.0, 1.0])) == pytest.approx([3.5, 0.0])


def test_the_spread_is_the_largest_of_the_draws():
    found = figures_of(lambda step, state: 0.002 * np.maximum(np.abs(state) - 0.1, 0.0)
                       + 5e-6 * np.sin(step * 997.0), draws=4)
    again = figures_of(lambda step, state: 0.002 * np.maximum(np.abs(state) - 0.1, 0.0)
                       + 5e-6 * np.sin(step * 997.0), draws=4)
    assert found["step_distortion_max_dbc"] == again["step_distortion_max_dbc"]
    assert found["scatter_uv"] > 1
    clean_law = figures_of(lambda step, state: 0.005 * step, draws=4)
    assert clean_law["step_distortion_max_dbc"] == pytest.approx(clean_law["step_distortion_dbc"], abs=0.01)


@pytest.mark.parametrize("levels", [[{2: -95.0, 3: -99.0}, {2: -101.0, 3: -93.0}],
                                    [{2: -101.0, 3: -93.0}, {2: -95.0, 3: -99.0}]])
def test_the_worst_draw_is_found_in_both_orders(levels):
    assert settle.worst(levels) == -93.0


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
def test_settling_time_against_a_single_time_constant(tau):
    found = figures_of(tau=tau)
    assert found["settle_ns"] == pytest.approx(tau * math.log(1 / settle.BAND) * 1e9, abs=0.02)


def test_the_largest_step_is_the_one_timed():
    steps, states = STEPS["step1_v"], STEPS["v1_v"]
    time, value = record(steps, states, COEFFICIENTS.c1, tau=2e-9)
    largest = int(np.argmax(np.abs(steps)))
    # only the largest step settles slowly
    slow = record(steps, states, COEFFICIENTS.c1, tau=6e-9)[1]
    window = (time >= largest * PERIOD + P2_START) & (time < (largest + 1) * PERIOD + P2_START)
    value = np.where(window, slow, value)
    found = settle.measure_cell(time, value, steps, states, COEFFICIENTS.c1, "first", COEFFICIENTS, VREF, 0)
    assert found["settle_ns"] == pytest.approx(6 * math.log(1000), abs=0.05)


def test_the_post_script_prints_the_figures_of_each_ota_and_writes_its_law(clean):
    done = subprocess.run([sys.executable, "benches/ota_settle.py", str(clean)], cwd=kit.ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    names = ["step_distortion_dbc", "step_distortion_max_dbc", "scatter_uv", "settle_ns"]
    assert [line.split(" = ")[0] for line in lines] == names * 2
    values = dict(zip(names, (float(line.split(" = ")[1]) for line in lines[:4])))
    assert values["step_distortion_dbc"] < -100 and values["step_distortion_max_dbc"] < -100
    assert values["settle_ns"] == pytest.approx(math.log(1000), abs=0.02)
    table = (clean / "ota1_law.csv").read_text().splitlines()
    assert table[0].startswith("step_v,") and len(table) > 20


def damage(source, folder, change):
    folder.mkdir()
    for name in settle.RECORD_NAMES.values():
        (folder / name).write_bytes((source / name).read_bytes())
    path = folder / settle.RECORD_NAMES["ota2"]
    lines = path.read_text().splitlines(keepends=True)
    if change == "missing":
        path.unlink()
    elif change == "short":
        path.write_text("".join(lines[:len(lines) // 2]))
    elif change == "garbled":
        lines[1000] = lines[1000][:9] + "\n"
        path.write_text("".join(lines))
    elif change == "word":
        lines[1000] = lines[1000].split()[0] + " high\n"
        path.write_text("".join(lines))
    elif change == "nan":
        lines[1000] = lines[1000].split()[0] + " nan\n"
        path.write_text("".join(lines))
    return folder


@pytest.mark.parametrize("change, message", [
    ("missing", "no record at"),
    ("short", "short of"),
    ("garbled", "1 fields, not a time and a value"),
    ("word", "not a number"),
    ("nan", "not finite"),
])
def test_a_bad_record_fails_and_prints_no_figure(clean, tmp_path, capsys, change, message):
    folder = damage(clean, tmp_path / "run", change)
    assert settle.main([str(folder)]) == 1
    shown = capsys.readouterr()
    assert shown.out == ""
    assert len(shown.err.splitlines()) == 1 and message in shown.err


def test_the_post_script_exits_non_zero_on_a_bad_record(clean, tmp_path):
    folder = damage(clean, tmp_path / "run", "missing")
    done = subprocess.run([sys.executable, "benches/ota_settle.py", str(folder)], cwd=kit.ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert done.stdout == "" and len(done.stderr.splitlines()) == 1


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (None, "no table of steps"),
    (("step2_v\n", "step_v\n"), "header"),
    (("\n3,", "\n3,x"), "not a number"),
    (("\n3,", "\n3,0,"), "fields"),
    (("\n3,", "\n4,"), "numbered"),
    ("", "not a number"),
    ("nan", "not finite"),
    ("inf", "not finite"),
])
def test_a_bad_table_of_steps_fails(clean, tmp_path, change, message):
    path = tmp_path / settle.STEPS_NAME
    if change is not None:
        text = (settle.CASES / settle.STEPS_NAME).read_text()
        if isinstance(change, tuple):
            text = text.replace(*change, 1)
        else:
            # the input's cell of period 3 emptied or replaced
            head, rest = text.split("\n3,", 1)
            text = head + "\n3," + change + "," + rest.split(",", 1)[1]
        path.write_text(text)
    with pytest.raises(settle.SettleError, match=message):
        settle.figures(clean, steps_path=path)


def test_steps_that_do_not_spread_fail():
    flat = np.full(50, 0.5)
    with pytest.raises(settle.SettleError, match="do not spread"):
        settle.law(flat, np.linspace(-0.1, 0.1, 50), flat)


def test_a_record_that_does_not_follow_the_steps_fails():
    steps, states = STEPS["step1_v"], STEPS["v1_v"]
    time, value = record(steps, states, -COEFFICIENTS.c1)
    with pytest.raises(settle.SettleError, match="does not follow"):
        settle.measure_cell(time, value, steps, states, COEFFICIENTS.c1, "first", COEFFICIENTS, VREF, 0)


@pytest.mark.parametrize("law, message", [
    (((0.0, 1.0), (0.0,)), "as many rows"),
    (((0.0, 0.0), (0.0, 0.0)), "rising order"),
    (((0.0, float("nan")), (0.0, 0.0)), "not finite"),
    (((0.0, "high"), (0.0, 0.0)), "sequence of numbers"),
    (((0.0, 1.0), (0.0, float("inf"))), "not finite"),
    ((0.0, 1.0, 2.0), "a Law or a pair"),
])
def test_a_bad_integrator_law_fails(law, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.Integrator(law=law)


@pytest.mark.parametrize("errors, message", [
    (((0.0, 1.0), (2.0,)), "rows of numbers"),
    (((0.0, 1.0, 2.0), (3.0, 4.0, 5.0)), "as many rows and columns"),
    (((0.0, 1.0), (2.0, "x")), "rows of numbers"),
    (((0.0, 1.0), (2.0, float("nan"))), "not finite"),
])
def test_a_bad_table_of_a_law_fails(errors, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.Law(steps=(0.0, 1.0), states=(0.0, 1.0), errors=errors)


def test_a_batch_of_tables_must_match_the_batch_of_records():
    table = loop.Law(steps=(0.0, 1.0), states=(0.0,), errors=[((0.0,), (0.0,))] * 3)
    with pytest.raises(loop.LoopError, match="tables for 3 records"):
        loop.simulate(np.zeros((2, 64)), COEFFICIENTS, loop.Conditions(first=loop.Integrator(law=table)))


def test_a_zero_law_leaves_the_loop_unchanged():
    wave = loop.sine(-6.0, VREF)
    plain = loop.simulate(wave, COEFFICIENTS, loop.Conditions(vref=VREF))
    zero = loop.Integrator(law=((-1.0, 1.0), (0.0, 0.0)))
    lawful = loop.simulate(wave, COEFFICIENTS, loop.Conditions(vref=VREF, first=zero, second=zero))
    assert np.array_equal(plain.bits, lawful.bits)


def test_the_loop_alone_reads_far_below_the_limit():
    levels = measure.harmonics(loop.simulate(loop.sine(-6.0, VREF), COEFFICIENTS, loop.Conditions(vref=VREF)).bits)
    assert max(levels.values()) < -105


def test_the_fixture_is_what_its_generator_writes(tmp_path):
    done = subprocess.run([sys.executable, "benches/settle_steps.py", str(tmp_path)], cwd=kit.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in (settle.INCLUDE_NAME, settle.STEPS_NAME):
        committed = (settle.CASES / name).read_bytes()
        assert (tmp_path / name).read_bytes() == committed
        assert committed.split(b"\n", 1)[0].endswith(
            b"generated by `.venv/bin/python benches/settle_steps.py` from design/loop.toml; edit the script, not "
            b"this file")


def test_the_fixture_follows_its_own_integrators():
    steps = STEPS["step1_v"]
    assert np.allclose(steps, STEPS["x_v"] - VREF * STEPS["bit"], rtol=0, atol=1e-9)
    assert np.array_equal(STEPS["step2_v"], STEPS["v1_v"])
    # each state is the one before it plus its integrator's step
    assert np.allclose(np.diff(STEPS["v1_v"]), COEFFICIENTS.c1 * steps[:-1], rtol=0, atol=2e-7)
    assert np.allclose(np.diff(STEPS["v2_v"]), COEFFICIENTS.c2 * STEPS["v1_v"][:-1], rtol=0, atol=2e-7)
    assert STEPS["v1_v"][0] == 0 and STEPS["v2_v"][0] == 0


def test_the_fixture_covers_the_plane_that_the_loop_visits():
    steps = {"ota1": STEPS["step1_v"], "ota2": STEPS["step2_v"]}
    states = {"ota1": STEPS["v1_v"], "ota2": STEPS["v2_v"]}
    found = settle.coverage(COEFFICIENTS, VREF, steps, states)
    for cell in settle.CELLS:
        share, empty = found[cell]
        assert share > 0.99 and empty == [], (cell, share, empty)
    # the loop on a sine of one period in 200 samples, as the fixture once was, leaves cells out
    wave = loop.sine(settle.AMPLITUDE_DBFS, VREF, settle.PERIODS, 1)
    run = loop.simulate(wave, COEFFICIENTS, loop.Conditions(vref=VREF), settle.SEED)
    natural = settle.coverage(COEFFICIENTS, VREF, {"ota1": wave - VREF * run.bits, "ota2": run.v1},
                              {"ota1": run.v1, "ota2": run.v2})
    assert natural["ota1"][0] < 0.99 and natural["ota1"][1]
