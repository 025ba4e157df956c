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


def record(steps, coefficient, error=None, tau=1e-9, spacing=0.1e-9):
    """An output that moves by c (step + error) in each P2, settling on one time constant from the start of P2;
    the grid holds each start of P2 and each sample instant, as the bench's breakpoints do."""
    error = (lambda step: 0 * step) if error is None else error
    changes = coefficient * (steps + error(steps))
    levels = np.concatenate([[0.0], np.cumsum(changes)])
    time = np.linspace(0, END, round(END / spacing) + 1)
    starts = np.arange(steps.size) * PERIOD + P2_START
    index = np.searchsorted(starts, time, side="right") - 1
    value = np.zeros_like(time)
    begun = index >= 0
    period = index[begun]
    value[begun] = levels[period] + changes[period] * (1 - np.exp(-(time[begun] - starts[period]) / tau))
    return time, value


def first(error=None, tau=1e-9):
    """The first OTA's figures for an error law of its step."""
    time, value = record(STEPS["step1_v"], COEFFICIENTS.c1, error, tau)
    return settle.measure_cell(time, value, STEPS["step1_v"], COEFFICIENTS.c1, "first", COEFFICIENTS, VREF)


def write(folder, errors=(None, None)):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, column, coefficient, error in zip(settle.CELLS, ("step1_v", "step2_v"),
                                               (COEFFICIENTS.c1, COEFFICIENTS.c2), errors):
        time, value = record(STEPS[column], coefficient, error)
        np.savetxt(folder / settle.RECORD_NAMES[cell], np.stack([time, value], axis=1), fmt="%.8e")
    return folder


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write(tmp_path_factory.mktemp("clean"))


def test_an_exactly_linear_error_of_half_a_percent_reads_below_minus_100_dbc():
    found = first(lambda step: 0.005 * step)
    assert found["step_distortion_dbc"] < -100


def test_a_kink_above_0_6_v_reads_near_minus_72_6_dbc():
    # the table spreads the jump at 0.6 V over the gap to the next step, about 20 mV
    found = first(lambda step: np.where(np.abs(step) > 0.6, 0.0005 * step, 0.0))
    assert found["step_distortion_dbc"] == pytest.approx(-72.6, abs=0.5)
    assert found["hd3_dbc"] > found["hd2_dbc"] + 20


def test_an_error_on_positive_steps_only_shows_as_the_second_harmonic():
    found = first(lambda step: np.where(step > 0, 0.001 * step, 0.0))
    assert found["hd2_dbc"] > found["hd3_dbc"] + 10
    assert found["step_distortion_dbc"] == found["hd2_dbc"]
    assert found["hd2_dbc"] == pytest.approx(-78.1, abs=0.5)


@pytest.mark.parametrize("levels", [(-75.0, -85.0), (-85.0, -75.0)])
def test_the_larger_harmonic_is_reported_in_both_orders(levels):
    # k2 s^2 gives HD2 = k2 A / 2 and k3 s^3 gives HD3 = k3 A^2 / 2, as in the cubic test below
    square = 2 * 10 ** (levels[0] / 20) / AMPLITUDE
    cube = 2 * 10 ** (levels[1] / 20) / AMPLITUDE ** 2
    found = first(lambda step: square * step ** 2 + cube * step ** 3)
    assert found["step_distortion_dbc"] == max(found["hd2_dbc"], found["hd3_dbc"])
    assert found["hd2_dbc"] == pytest.approx(levels[0], abs=1.0)
    assert found["hd3_dbc"] == pytest.approx(levels[1], abs=1.0)


def test_a_cubic_error_against_a_hand_calculation():
    # k s^3 with s = x - vref d, d^2 = 1 and d about x / vref leaves k (2 vref^2 x - 2 x^3) in the band,
    # whose third harmonic for x = A sin is k A^3 / 2: HD3 = k A^2 / 2
    target = -70.0
    cube = 2 * 10 ** (target / 20) / AMPLITUDE ** 2
    found = first(lambda step: cube * step ** 3)
    # the loop's own HD3 lies 42 dB lower and moves the reading by 0.07 dB at most; a factor of 2 is 6 dB
    assert found["hd3_dbc"] == pytest.approx(target, abs=0.5)
    assert found["step_distortion_dbc"] == found["hd3_dbc"]


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
def test_settling_time_against_a_single_time_constant(tau):
    found = first(tau=tau)
    assert found["settle_ns"] == pytest.approx(tau * math.log(1 / settle.BAND) * 1e9, abs=0.02)


def test_the_largest_step_is_the_one_timed():
    steps = STEPS["step1_v"]
    time, value = record(steps, COEFFICIENTS.c1, tau=2e-9)
    largest = int(np.argmax(np.abs(steps)))
    # only the largest step settles slowly
    slow = record(steps, COEFFICIENTS.c1, tau=6e-9)[1]
    window = (time >= largest * PERIOD + P2_START) & (time < (largest + 1) * PERIOD + P2_START)
    value = np.where(window, slow, value)
    found = settle.measure_cell(time, value, steps, COEFFICIENTS.c1, "first", COEFFICIENTS, VREF)
    assert found["settle_ns"] == pytest.approx(6 * math.log(1000), abs=0.05)


def test_the_post_script_prints_both_figures_of_each_ota(clean):
    done = subprocess.run([sys.executable, "benches/ota_settle.py", str(clean)], cwd=kit.ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["step_distortion_dbc", "settle_ns"] * 2
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] < -100 and values[2] < -100
    assert values[1] == pytest.approx(math.log(1000), abs=0.02)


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
])
def test_a_bad_table_of_steps_fails(clean, tmp_path, change, message):
    path = tmp_path / settle.STEPS_NAME
    if change is not None:
        path.write_text((settle.CASES / settle.STEPS_NAME).read_text().replace(*change, 1))
    with pytest.raises(settle.SettleError, match=message):
        settle.figures(clean, steps_path=path)


def test_a_record_that_does_not_follow_the_steps_fails():
    time, value = record(STEPS["step1_v"], -COEFFICIENTS.c1)
    with pytest.raises(settle.SettleError, match="does not follow"):
        settle.measure_cell(time, value, STEPS["step1_v"], COEFFICIENTS.c1, "first", COEFFICIENTS, VREF)


@pytest.mark.parametrize("law, message", [
    (((0.0, 1.0), (0.0,)), "at least two"),
    (((0.0, 0.0), (0.0, 0.0)), "rising order"),
    (((0.0, float("nan")), (0.0, 0.0)), "not finite"),
    (((0.0, "high"), (0.0, 0.0)), "pair of number sequences"),
])
def test_a_bad_integrator_law_fails(law, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.Integrator(law=law)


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


def test_the_fixture_covers_the_steps_in_both_signs():
    steps = STEPS["step1_v"]
    assert np.allclose(steps, STEPS["x_v"] - VREF * STEPS["bit"], rtol=0, atol=1e-9)
    assert np.array_equal(STEPS["step2_v"], STEPS["v1_v"])
    for sign in (1, -1):
        side = np.sort(steps[sign * steps > 0] * sign)
        assert side[0] < 0.31 and side[-1] > 0.85
        assert np.diff(side).max() < 0.025
