import numpy as np
import pytest

from sail_sizer import coefficients, kit, loop
from sail_sizer.coefficients import CoefficientError

C1, C2 = 0.25, 1 / 3


def synthetic(folder, c1=C1, c2=C2, bits=None, vref=0.6, corrupt=None, offsets=(0.0, 0.0)):
    """A record of ideal integrators with the given coefficients and offsets a period, stepping in the middle of
    each P2."""
    bits = coefficients.bits()[2] if bits is None else bits
    step = 100
    time_ps = np.arange(0, coefficients.START_PS + coefficients.PERIODS * coefficients.PERIOD_PS + step, step)
    v1 = np.zeros(time_ps.size)
    v2 = np.zeros(time_ps.size)
    held = np.full(time_ps.size, float(bits[0]))
    state1 = state2 = 0.0
    for period, bit in enumerate(bits):
        decided = coefficients.START_PS + period * coefficients.PERIOD_PS + coefficients.DECIDE_PS
        at = coefficients.START_PS + period * coefficients.PERIOD_PS + coefficients.P2_RISE_PS + 20_000
        state1, state2 = (state1 + c1 * (coefficients.INPUT_V - vref * bit) + offsets[0],
                          state2 + c2 * state1 + offsets[1])
        held[time_ps >= decided] = 0.4 * bit
        v1[time_ps >= at] = state1
        v2[time_ps >= at] = state2
    cm1 = np.full(time_ps.size, 0.35)
    cm2 = np.full(time_ps.size, 0.36)
    seconds = time_ps * 1e-12
    lines = [" ".join(f"{value:.12g}" for pair in zip([t] * 5, values) for value in pair)
             for t, values in zip(seconds, zip(v1, v2, cm1, cm2, held))]
    if corrupt is not None:
        lines[corrupt[0]] = corrupt[1]
    (folder / coefficients.RECORD_NAME).write_text("\n".join(lines) + "\n")
    return folder


def test_fixture_is_the_committed_one():
    assert (coefficients.CASES / coefficients.INCLUDE_NAME).read_text() == coefficients.fixture()


def test_bits_are_the_ideal_loops_and_keep_its_integrators_in_range():
    _, _, bits = coefficients.bits()
    assert f"first_bit={bits[0]}" in (coefficients.CASES / coefficients.INCLUDE_NAME).read_text()
    data, _, found = loop.read_loop(coefficients.LOOP_FILE)
    run = loop.simulate(np.full(coefficients.PERIODS, coefficients.INPUT_V), found)
    assert np.array_equal(bits, run.bits)
    assert set(bits) == {1, -1}
    assert np.max(np.abs(run.v1)) < float(data["range"]["ota1_v"])
    assert np.max(np.abs(run.v2)) < float(data["range"]["ota2_v"])


def test_timing_leaves_the_plans_integration_phase():
    # P2 from its rise to its fall, and the gaps after each delayed phase
    assert coefficients.P2_HIGH_PS + coefficients.EDGE_PS >= 42_000
    p1d_low = coefficients.P1_HIGH_PS + coefficients.EDGE_PS + coefficients.DELAY_PS + coefficients.EDGE_PS
    assert coefficients.P2_RISE_PS - p1d_low == coefficients.GAP_PS
    p2d_low = coefficients.P2_RISE_PS + coefficients.P2_HIGH_PS + 2 * coefficients.EDGE_PS + coefficients.DELAY_PS
    assert coefficients.PERIOD_PS - p2d_low == coefficients.GAP_PS
    assert coefficients.P1_HIGH_PS + coefficients.EDGE_PS < coefficients.DECIDE_PS < coefficients.P2_RISE_PS


def test_ideal_integrators_read_no_error(tmp_path):
    found = coefficients.figures(synthetic(tmp_path))
    assert found["error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["judged1"] == coefficients.PERIODS - coefficients.WARMUP
    assert 0 < found["judged2"] <= coefficients.PERIODS - coefficients.WARMUP
    assert found["warmup_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["input_cm1_v"] == pytest.approx(0.35)
    assert found["input_cm2_v"] == pytest.approx(0.36)


@pytest.mark.parametrize("scale1, scale2, worst", [(1.02, 0.97, 3.0), (0.97, 1.02, 3.0), (1.049, 1.0, 4.9),
                                                   (1.0, 1.051, 5.1)])
def test_the_larger_error_of_either_integrator_is_taken(tmp_path, scale1, scale2, worst):
    found = coefficients.figures(synthetic(tmp_path, C1 * scale1, C2 * scale2))
    assert found["error1_pct"] == pytest.approx(abs(scale1 - 1) * 100, abs=1e-4)
    assert found["error2_pct"] == pytest.approx(abs(scale2 - 1) * 100, abs=1e-4)
    assert found["error_pct"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("offsets", [(0.5e-3, -2e-3), (-2e-3, 0.5e-3)])
def test_offsets_are_read_and_left_out_of_the_error(tmp_path, offsets):
    found = coefficients.figures(synthetic(tmp_path, C1 * 1.03, C2, offsets=offsets))
    assert found["offset1_mv"] == pytest.approx(offsets[0] * 1e3, abs=1e-6)
    assert found["offset2_mv"] == pytest.approx(offsets[1] * 1e3, abs=1e-6)
    assert found["error1_pct"] == pytest.approx(3.0, abs=1e-4)
    assert found["error2_pct"] == pytest.approx(0, abs=1e-4)


def test_an_offset_by_hand():
    # steps of 0.25 x drive plus 1 mV: the line through them meets zero drive at 1 mV
    drives = np.array([-0.3, 0.9, -0.3, -0.3])
    steps = C1 * drives + 1e-3
    errors, judged, offset = coefficients.judged_errors(steps, drives, C1)
    assert offset == pytest.approx(1e-3)
    assert np.allclose(errors[judged], 0)
    raw, _ = coefficients.ratio_errors(steps, drives, C1)
    assert raw[0] == pytest.approx(1e-3 / (C1 * -0.3))


def test_drives_of_one_value_give_no_offset():
    with pytest.raises(CoefficientError, match="take a single value"):
        coefficients.judged_errors(np.array([0.1, 0.1]), np.array([0.4, 0.4]), C1)


def test_the_largest_error_over_the_periods_is_taken():
    steps = np.array([1.0, 2.0, -3.0]) * C1
    drives = np.array([1.0, 2.0, -3.0])
    for changed in ([1.01, 2.0, -3.0], [1.0, 2.0, -3.09]):
        errors, judged = coefficients.ratio_errors(np.array(changed) * C1, drives, C1)
        assert np.all(judged)
        assert np.max(np.abs(errors)) == pytest.approx(0.01 if changed[0] != 1.0 else 0.03)
    errors, _ = coefficients.ratio_errors(steps, drives, C1)
    assert np.max(np.abs(errors)) == pytest.approx(0)


def test_small_drives_are_not_judged():
    floor = coefficients.FLOOR
    drives = np.array([1.0, floor * 0.999, floor * 1.001, -1.0])
    errors, judged = coefficients.ratio_errors(drives * C1 * 1.5, drives, C1)
    assert judged.tolist() == [True, False, True, True]
    assert np.isnan(errors[1])


@pytest.mark.parametrize("steps, drives, message", [
    ([0.1, 0.2], [0.0, 0.0], "every drive is zero"),
    ([0.1], [1.0, 2.0], "1 steps against 2 drives"),
    ([np.nan, 0.2], [1.0, 2.0], "not finite"),
])
def test_unusable_steps_fail(steps, drives, message):
    with pytest.raises(CoefficientError, match=message):
        coefficients.ratio_errors(steps, drives, C1)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(CoefficientError, match="no record at"):
        coefficients.figures(tmp_path)
    with pytest.raises(CoefficientError, match="line 7 holds a field that is not a number"):
        coefficients.figures(synthetic(tmp_path, corrupt=(6, "0 0 0 nan? 0 0 0 0 0 0")))
    with pytest.raises(CoefficientError, match="line 3 has 3 fields, not 10"):
        coefficients.figures(synthetic(tmp_path, corrupt=(2, "1e-10 0 1e-10")))
    with pytest.raises(CoefficientError, match="differs between columns"):
        coefficients.figures(synthetic(tmp_path, corrupt=(2, "2e-10 0 3e-10 0 2e-10 0.35 2e-10 0.36 2e-10 0.4")))


def test_a_short_record_fails(tmp_path):
    synthetic(tmp_path)
    path = tmp_path / coefficients.RECORD_NAME
    path.write_text("\n".join(path.read_text().splitlines()[:-100]) + "\n")
    with pytest.raises(CoefficientError, match="short of"):
        coefficients.figures(tmp_path)


@pytest.mark.parametrize("period, judged", [(coefficients.WARMUP - 1, False), (coefficients.WARMUP, True)])
def test_the_first_periods_are_shown_but_not_judged(period, judged):
    drives = np.array([1.0, -2.0, 1.0, -2.0, 1.0, -2.0])
    steps = C1 * drives
    steps[period] *= 1.2
    errors, mask, _ = coefficients.judged_errors(steps, drives, C1, coefficients.WARMUP)
    assert mask.tolist() == [False] * coefficients.WARMUP + [True] * (drives.size - coefficients.WARMUP)
    assert (np.nanmax(np.abs(errors[mask])) > 0.1) == judged
    assert abs(errors[period]) > 0.1


def test_the_bits_come_from_the_record(tmp_path):
    _, _, bits = coefficients.bits()
    flipped = bits.copy()
    flipped[5] = -flipped[5]
    found = coefficients.figures(synthetic(tmp_path, bits=flipped))
    assert found["error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("level, fails", [(0.99e-3, True), (1.01e-3, False)])
def test_an_undecided_bit_fails(tmp_path, level, fails):
    synthetic(tmp_path)
    path = tmp_path / coefficients.RECORD_NAME
    rows = [line.split() for line in path.read_text().splitlines()]
    middle = (coefficients.START_PS + 7 * coefficients.PERIOD_PS + coefficients.P2_RISE_PS
              + coefficients.EDGE_PS + coefficients.P2_HIGH_PS // 2) * 1e-12
    for row in rows:
        if abs(float(row[0]) - middle) < 30e-9:
            row[9] = f"{level:.6g}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    if fails:
        with pytest.raises(CoefficientError, match="the quantizer held .* in period 7"):
            coefficients.figures(tmp_path)
    else:
        coefficients.figures(tmp_path)


def test_post_script_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert coefficients.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_post_script_prints_the_figures(tmp_path, capsys):
    assert coefficients.main([str(synthetic(tmp_path, C1 * 1.01))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(1.0, abs=1e-4)
    assert kit.ROOT.is_dir()
