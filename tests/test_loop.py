import importlib.util
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sail_sizer import kit, loop, measure, spice

IDEAL = loop.Coefficients.ciff(0.25, 0.25)
LOOP_FILE = kit.ROOT / "design" / "loop.toml"
OTA_FILE = kit.ROOT / "design" / "ota.toml"
TARGETS = kit.ROOT / "targets" / "loop.toml"

spec = importlib.util.spec_from_file_location("loop_record", Path(__file__).parent / "cases" / "loop_record.py")
record_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_cases)


def sail(*arguments):
    return subprocess.run([sys.executable, "-m", "sail_sizer", *map(str, arguments)], cwd=kit.ROOT,
                          capture_output=True, text=True)


def in_band_snr(conditions, coefficients=IDEAL, first_seed=3):
    seeds = range(first_seed, first_seed + measure.RECORDS)
    return loop.averaged(loop.sine(-6.0, conditions.vref), coefficients, conditions, seeds).snr_db


def hand_snr(in_band_variance, vref=0.6, amplitude_dbfs=-6.0):
    return 10 * math.log10((vref * 10 ** (amplitude_dbfs / 20)) ** 2 / 2 / in_band_variance)


def test_ciff_gains_give_a_second_order_noise_transfer_function():
    c = loop.Coefficients.ciff(0.3, 0.4)
    assert c.a1 * c.c1 == pytest.approx(2)
    assert c.a2 * c.c1 * c.c2 == pytest.approx(1)
    # the states scale with the coefficients and the bits stay the same
    wave = loop.sine(-6.0)
    unit = loop.simulate(wave, loop.Coefficients.ciff(1.0, 1.0))
    scaled = loop.simulate(wave, c)
    assert np.array_equal(unit.bits, scaled.bits)
    assert np.allclose(scaled.v1, 0.3 * unit.v1, atol=1e-9)
    assert np.allclose(scaled.v2, 0.3 * 0.4 * unit.v2, atol=1e-9)


def test_the_ideal_loop_reads_the_papers_ideal_snr():
    found = loop.spectrum(loop.simulate(loop.sine(-6.0), IDEAL))
    assert found.sndr_db == pytest.approx(108.7, abs=2.0)


@pytest.mark.parametrize("gain_db", [20.0, 40.0, 80.0])
def test_finite_gain_leaves_an_integrator_whose_dc_gain_is_the_otas(gain_db):
    pole, gain = loop.Integrator(gain_db=gain_db).leak(0.25)
    assert gain * 0.25 / (1 - pole) == pytest.approx(10 ** (gain_db / 20))
    assert loop.Integrator().leak(0.25) == (1.0, 1.0)


def test_sampled_noise_in_the_band_against_a_hand_calculation():
    sampling, temperature = 10e-15, 125.0
    conditions = loop.Conditions(temperature_c=temperature, first=loop.Integrator(sampling_f=sampling))
    # four kT/C samplings a period, white over half the sample rate
    variance = 4 * 1.380649e-23 * (temperature + 273.15) / sampling * 2 * measure.BAND / measure.SAMPLE_RATE
    assert in_band_snr(conditions) == pytest.approx(hand_snr(variance), abs=0.5)


def test_noise_of_the_second_sampling_capacitor_is_shaped_away():
    conditions = loop.Conditions(temperature_c=125.0, second=loop.Integrator(sampling_f=10e-15))
    first_only = loop.Conditions(temperature_c=125.0, first=loop.Integrator(sampling_f=10e-15))
    assert in_band_snr(conditions) > in_band_snr(first_only) + 20


def test_folded_density_against_a_hand_calculation():
    # 40 MHz against 10 MHz: pi * 4 = 12.566, coth of it is 1 to eight places
    assert loop.folded_density(10e-9, 40e6, 10e6) == pytest.approx(10e-9 * math.sqrt(4 * math.pi), rel=1e-6)
    # a pole far below the sample rate folds nothing
    assert loop.folded_density(10e-9, 1e3, 10e6) == pytest.approx(10e-9, rel=1e-6)


def test_folded_ota_noise_in_the_band_against_a_hand_calculation():
    white, bandwidth = 200e-9, 40e6
    conditions = loop.Conditions(ota_noise=loop.OtaNoise(white_v=white, bandwidth_hz=bandwidth))
    density = white * math.sqrt(4 * math.pi)
    assert in_band_snr(conditions) == pytest.approx(hand_snr(density ** 2 * measure.BAND), abs=0.5)


def test_flicker_noise_in_the_band_against_a_hand_calculation():
    white, corner = 5e-9, 1e6
    conditions = loop.Conditions(ota_noise=loop.OtaNoise(white_v=white, corner_hz=corner))
    spacing = measure.SAMPLE_RATE / measure.RECORD
    # white over the band, and the 1/f part from the first bin to the band edge
    variance = white ** 2 * measure.BAND + white ** 2 * corner * math.log(measure.BAND / spacing)
    assert in_band_snr(conditions) == pytest.approx(hand_snr(variance), abs=0.5)


def test_the_averaged_sndr_against_a_hand_calculation_for_white_noise():
    # white noise at the input, 70 dB under the tone in the band, dominates the ideal loop's 108 dB
    signal = (0.6 * 10 ** (-6 / 20)) ** 2 / 2
    density = math.sqrt(signal / 10 ** 7 / measure.BAND)
    conditions = loop.Conditions(ota_noise=loop.OtaNoise(white_v=density))
    found = loop.averaged(loop.sine(-6.0), IDEAL, conditions)
    assert found.sndr_db == pytest.approx(70.0, abs=0.3)
    assert found.records == measure.RECORDS


def test_a_record_keeps_its_noise_whatever_batch_it_runs_in():
    conditions = loop.Conditions(first=loop.Integrator(sampling_f=10e-15),
                                 ota_noise=loop.OtaNoise(white_v=50e-9, corner_hz=1e5))
    wave = loop.sine(-6.0, length=4096)
    alone = loop.simulate(wave, IDEAL, conditions, (7,))
    batch = loop.simulate(np.tile(wave, (3, 1)), IDEAL, conditions, (5, 7, 9))
    assert np.array_equal(batch.v1[1], alone.v1)
    assert not np.array_equal(batch.v1[0], batch.v1[1])


@pytest.mark.parametrize("seeds, message", [((1, 2), "2 noise seeds for 3 records"),
                                            ((1, 2, 2), "share a noise seed")])
def test_bad_noise_seeds_fail(seeds, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.simulate(np.zeros((3, 64)), IDEAL, loop.Conditions(), seeds)


@pytest.fixture(scope="module")
def recorded():
    with np.load(record_cases.RECORD) as record:
        return dict(record)


def test_the_record_holds_every_case(recorded):
    names = {f"{name}.{array}" for name in record_cases.cases() for array in ("bits", "v1", "v2")}
    assert set(recorded) == names


@pytest.mark.parametrize("compiled", [True, False], ids=["compiled", "numpy"])
@pytest.mark.parametrize("name", list(record_cases.cases()))
def test_the_loop_keeps_the_recorded_bits_and_states(recorded, name, compiled):
    x, coefficients, conditions, seed = record_cases.cases()[name]
    run = loop.simulate(x, coefficients, conditions, seed, compiled=compiled)
    assert np.array_equal(run.bits, recorded[f"{name}.bits"])
    assert np.array_equal(run.v1, recorded[f"{name}.v1"])
    assert np.array_equal(run.v2, recorded[f"{name}.v2"])


def test_the_compiled_loop_matches_the_numpy_loop_over_long_records():
    first, second = record_cases.laws()
    conditions = loop.Conditions(
        first=loop.Integrator(gain_db=60.0, range_v=0.25, slew_v_us=6.0, bandwidth_hz=45e6, law=first,
                              sampling_f=0.73e-12),
        second=loop.Integrator(gain_db=55.0, range_v=0.1, slew_v_us=2.0, bandwidth_hz=40e6, law=second),
        ota_noise=loop.OtaNoise(white_v=15e-9, corner_hz=5e4), hysteresis_v=2e-3)
    records = np.tile(loop.sine(-3.0, length=8192), (3, 1))
    # a NaN sample runs on as NaN states in both loops
    records[2, 5000] = np.nan
    compiled = loop.simulate(records, IDEAL, conditions, (1, 2, 3))
    reference = loop.simulate(records, IDEAL, conditions, (1, 2, 3), compiled=False)
    assert np.isnan(compiled.v1[2, -1])
    for found, expected in zip((compiled.bits, compiled.v1, compiled.v2), (reference.bits, reference.v1, reference.v2)):
        assert np.array_equal(found, expected, equal_nan=True)


@pytest.mark.parametrize("compiled", [True, False], ids=["compiled", "numpy"])
def test_a_law_for_another_batch_fails_in_both_loops(compiled):
    first, _ = record_cases.laws()
    conditions = loop.Conditions(first=loop.Integrator(law=first))
    with pytest.raises(loop.LoopError, match="tables for 3 records, and the batch has 2"):
        loop.simulate(np.zeros((2, 64)), IDEAL, conditions, compiled=compiled)


def test_averages_of_eight_records_spread_less_than_single_records_with_flicker_noise():
    # flicker noise 10 dB over the white noise in the band, most of it in the lowest bins
    conditions = loop.Conditions(ota_noise=loop.OtaNoise(white_v=20e-9, corner_hz=2e5))
    groups = 4
    seeds = range(1, groups * measure.RECORDS + 1)
    wave = loop.sine(-6.0)
    run = loop.simulate(np.tile(wave, (len(seeds), 1)), IDEAL, conditions, seeds)
    singles = [measure.bitstream(bits) for bits in run.bits]
    averages = [measure.average(singles[start:start + measure.RECORDS]).sndr_db
                for start in range(0, len(singles), measure.RECORDS)]
    single = [found.sndr_db for found in singles]
    assert np.std(averages) < np.std(single) / 2
    assert max(averages) - min(averages) < max(single) - min(single)


def test_settling_against_hand_calculations():
    integrator = loop.Integrator(bandwidth_hz=40e6, slew_v_us=40.0)
    tau = 1 / (2 * math.pi * 40e6)
    # small step: one pole
    assert loop.settle(np.array([0.1]), integrator, 42e-9)[0] == pytest.approx(0.1 * (1 - math.exp(-42e-9 / tau)))
    # large step: slewing, then the pole
    slewing = 0.9 / 40e6 - tau
    expected = 0.9 - 40e6 * tau * math.exp(-(42e-9 - slewing) / tau)
    assert loop.settle(np.array([-0.9]), integrator, 42e-9)[0] == pytest.approx(-expected)
    # a step that slews through the whole phase
    assert loop.settle(np.array([2.0]), integrator, 42e-9)[0] == pytest.approx(40e6 * 42e-9)
    # the two laws meet where the slew rate starts to bind
    edge = 40e6 * tau
    assert loop.settle(np.array([edge * (1 + 1e-9)]), integrator, 42e-9)[0] == pytest.approx(
        loop.settle(np.array([edge]), integrator, 42e-9)[0], rel=1e-6)


def test_clipping_holds_both_states_in_their_range():
    conditions = loop.Conditions(first=loop.Integrator(range_v=0.1), second=loop.Integrator(range_v=0.02))
    run = loop.simulate(loop.sine(-2.0), IDEAL, conditions)
    assert np.abs(run.v1).max() == pytest.approx(0.1)
    assert np.abs(run.v2).max() == pytest.approx(0.02)


def test_comparator_offset_is_shaped_and_hysteresis_holds_the_bit():
    wave = loop.sine(-6.0)
    clean = loop.spectrum(loop.simulate(wave, IDEAL))
    offset = loop.spectrum(loop.simulate(wave, IDEAL, loop.Conditions(offset_v=0.02)))
    assert offset.sndr_db > clean.sndr_db - 3
    # a hysteresis as wide as the reference holds the bit for runs of periods
    wide = loop.simulate(wave, IDEAL, loop.Conditions(hysteresis_v=1.2))
    changes = np.count_nonzero(np.diff(wide.bits))
    assert changes < np.count_nonzero(np.diff(loop.simulate(wave, IDEAL).bits)) / 2


def test_coefficient_errors_scale_each_coefficient():
    c = IDEAL.with_errors(c1=0.02, a2=-0.01)
    assert (c.c1, c.c2, c.a1, c.a2) == pytest.approx((0.255, 0.25, 8.0, 15.84))
    with pytest.raises(loop.LoopError, match="nokit"):
        IDEAL.with_errors(nokit=0.1)


def test_an_unstable_coefficient_set_runs_away():
    # a1 c1 of 0.5 puts the noise transfer function's poles outside the unit circle
    unstable = loop.Coefficients(c1=0.25, c2=0.25, a1=2.0, a2=16.0)
    assert not loop.simulate(loop.sine(-6.0), unstable).stable[0]
    with pytest.raises(loop.LoopError, match="runs away"):
        loop.stable_amplitude(unstable)


def test_the_ideal_loop_overloads_just_below_full_scale():
    found = loop.stable_amplitude(IDEAL, amplitudes=np.arange(-2.0, 0.01, 0.25))
    assert -1.0 <= found <= -0.25


@pytest.mark.parametrize("counts, expected", [((60, 15, 4, 1), (1, 8, 16)), ((10, 3, 3, 1), (3, 20, 30))])
def test_whole_summing_networks(counts, expected):
    ci1, cs1, ci2, cs2 = counts
    cf0, cf1, cf2 = loop.summing(ci1, cs1, ci2, cs2)
    assert (cf0, cf1, cf2) == expected
    assert cf1 / cf0 * cs1 / ci1 == pytest.approx(2)
    assert cf2 / cf0 * cs1 / ci1 * cs2 / ci2 == pytest.approx(1)


def test_the_committed_loop_keeps_its_rules():
    data = tomllib.loads(LOOP_FILE.read_text())
    assert LOOP_FILE.read_text().startswith("# generated by `sail-sizer loop`")
    _, counts, c = loop.read_loop(LOOP_FILE)
    assert c.a1 * c.c1 == pytest.approx(2, rel=1e-5)
    assert c.a2 * c.c1 * c.c2 == pytest.approx(1, rel=1e-5)
    allowed = 1 - data["range"]["margin"]
    assert data["range"]["v1_peak_v"] <= allowed * data["range"]["ota1_v"]
    assert data["range"]["v2_peak_v"] <= allowed * data["range"]["ota2_v"]
    assert data["loop"]["stable_amplitude_dbfs"] >= data["range"]["fit_amplitude_dbfs"]
    sampling = counts.cs1 * data["unit"]["capacitance_ff"] * 1e-15
    budget = data["noise"]["budget_count"] * 1.380649e-23 * (data["noise"]["temperature_c"] + 273.15) / (
        data["loop"]["osr"] * (data["noise"]["budget_uv"] * 1e-6) ** 2)
    assert budget <= sampling < budget * 1.05
    unit = kit.cmim().farad(data["unit"]["width_um"], data["unit"]["length_um"])
    assert data["unit"]["capacitance_ff"] == pytest.approx(unit * 1e15, abs=1e-4)
    assert data["totals"]["units"] == 2 * counts.units


def test_a_missing_sizing_writes_nothing(tmp_path):
    done = sail("loop", "--design", tmp_path / "nokit.toml", "--out", tmp_path / "out")
    assert done.returncode == 1 and "no OTA sizing at" in done.stderr
    assert not (tmp_path / "out").exists()


def test_a_range_that_nothing_fits_writes_nothing(tmp_path):
    design = tmp_path / "ota.toml"
    design.write_text(re.sub(r"(?m)^swing_v = .*$", "swing_v = 0.001", OTA_FILE.read_text()))
    done = sail("loop", "--design", design, "--out", tmp_path / "out")
    assert done.returncode == 1 and "no coefficient set fits" in done.stderr, done.stderr
    assert not (tmp_path / "out").exists()


def test_a_fit_amplitude_beyond_the_stable_one_writes_nothing(tmp_path):
    targets = tmp_path / "loop.toml"
    targets.write_text(TARGETS.read_text().replace("fit_amplitude_dbfs = -2", "fit_amplitude_dbfs = -0.1"))
    done = sail("loop", "--targets", targets, "--design", OTA_FILE, "--out", tmp_path / "out")
    assert done.returncode == 1 and "runs away at the fit amplitude" in done.stderr, done.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("change, message", [
    (("range_margin = 0.1", "range_margin = 1.2"), "range_margin must lie"),
    (("vref = 0.6\n", ""), "missing keys vref"),
    (("vref = 0.6", "vref = 0.6\nnokit = 1"), "unknown keys nokit"),
    (("band_hz = 12000", 'band_hz = "wide"'), "band_hz must be a number"),
])
def test_bad_targets_fail(tmp_path, change, message):
    targets = tmp_path / "loop.toml"
    targets.write_text(TARGETS.read_text().replace(*change))
    with pytest.raises(loop.LoopError, match=message):
        loop.targets(targets)


@pytest.mark.simulation
def test_kt_over_c_against_an_ngspice_noise_run(tmp_path):
    temperature, width, length = 125.0, 8.0, 10.0
    deck = "\n".join([
        "* sampling switch and capacitor",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        f".temp {temperature}",
        "vg gate 0 1.2",
        "vin in 0 dc 0.3 ac 0",
        "xs out gate in 0 sg13_lv_nmos w=1u l=0.3u ng=1",
        f"xc out 0 cap_cmim w={width}u l={length}u",
        ".control",
        # the model's 55 mohm series resistor adds a flat floor above 100 GHz, so the band stops there,
        # some 200 times above the switch's pole
        "noise v(out) vin dec 40 1k 100g",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum",
        ".endc",
        ".end",
    ])
    spice.run(deck, tmp_path)
    data = np.loadtxt(tmp_path / "spectrum.txt")
    frequency, density = data[:, 0], data[:, 1]
    simulated = float(np.sum(np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2))
    capacitance = kit.cmim().farad(width, length)
    assert simulated == pytest.approx(loop.kt_over_c(capacitance, temperature), rel=0.10)


@pytest.mark.parametrize("change, message", [
    ((r"(?m)^cf2 = \d+$", "cf2 = \"sixteen\""), "missing or bad field"),
    ((r"(?m)^cf2 = \d+$", "cf2 = sixteen"), "loop.toml"),
    ((r"\[capacitors\]", "[capacitor]"), "missing or bad field"),
    ((r"(?m)^c1 = (.*)$", "c1 = \\1\nc1 = 0.3"), "loop.toml"),
])
def test_a_garbled_loop_file_fails(tmp_path, change, message):
    path = tmp_path / "loop.toml"
    path.write_text(re.sub(*change, LOOP_FILE.read_text(), count=1))
    with pytest.raises(loop.LoopError, match=message):
        loop.read_loop(path)


def test_a_sizing_without_noise_predictions_fails(tmp_path):
    design = tmp_path / "ota.toml"
    text = OTA_FILE.read_text()
    head, tail = text.split("[ota1.predicted.ss_hot]\n", 1)
    design.write_text(head + "[ota1.predicted.ss_hot]\n" + re.sub(r"(?m)^flicker_uv = .*\n", "", tail, count=1))
    with pytest.raises(loop.LoopError, match=r"ota1.predicted.ss_hot\]: missing or bad field 'flicker_uv'"):
        loop.ota_figures(design)


def test_candidates_reach_below_the_largest_coefficient():
    goal = loop.targets(loop.TARGETS)
    found = [(counts.cs1, counts.ci1) for counts, _ in loop.candidates(goal, 0.2779, 0.0899, 0.733e-12)]
    assert (13, 52) in found
    assert all(cs1 / ci1 <= 0.2779 for cs1, ci1 in found)
