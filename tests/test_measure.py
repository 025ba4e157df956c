import dataclasses
import math

import numpy as np
import pytest

from sail_sizer import loop, measure

LENGTH = measure.RECORD
TONE = 23


def analog(spurs=(), floor=1e-7, amplitude=0.5, seed=5):
    """A sine on the tone's bin with (bin, dBc) spurs and a white floor."""
    index = np.arange(LENGTH)
    record = amplitude * np.sin(2 * np.pi * TONE * index / LENGTH)
    for where, level in spurs:
        record += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * where * index / LENGTH + 0.3)
    return record + floor * np.random.default_rng(seed).standard_normal(LENGTH)


def ideal_bits(inputs, seed=0):
    return loop.simulate(inputs, loop.Coefficients.ciff(1.0, 1.0), loop.Conditions(vref=1.0), seed).bits


def test_tone_bin_is_coherent_and_keeps_two_harmonics_in_band():
    assert measure.tone_bin() == TONE
    last = math.floor(measure.BAND * LENGTH / measure.SAMPLE_RATE)
    assert 3 * TONE <= last < 4 * TONE
    # 3.5 kHz lies at bin 5.73 of 2^14; bin 6 shares a factor with the length
    assert measure.tone_bin(2 ** 14) == 5


def test_sndr_of_an_ideal_modulator_against_a_hand_calculation():
    amplitude, target_db = 0.5, 80.0
    signal = amplitude ** 2 / 2
    # white noise over half the sample rate, of which the band holds 2 B / fs
    sigma = math.sqrt(signal / 10 ** (target_db / 10) / (2 * measure.BAND / measure.SAMPLE_RATE))
    rng = np.random.default_rng(11)
    wave = loop.sine(-20 * math.log10(2), 1.0)
    records = wave + sigma * rng.standard_normal((8, LENGTH))
    figures = [measure.bitstream(bits) for bits in ideal_bits(records)]
    found = measure.average(figures)
    hand = 10 * math.log10(signal / (sigma ** 2 * 2 * measure.BAND / measure.SAMPLE_RATE))
    assert hand == pytest.approx(target_db)
    assert found.sndr_db == pytest.approx(hand, abs=0.5)
    assert found.records == 8
    assert found.sndr_low_db < found.sndr_db < found.sndr_high_db
    assert figures[0].signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert figures[0].enob_bits == pytest.approx((figures[0].sndr_db - 1.76) / 6.02)


def test_a_third_harmonic_of_minus_70_dbc_reads_70_db():
    bits = ideal_bits(loop.sine(-6.0, 1.0, harmonics=[(3, -70.0)]))
    found = measure.bitstream(bits)
    assert found.spur_bin == 3 * TONE
    assert found.sfdr_db == pytest.approx(70.0, abs=1.0)
    assert found.sndr_db == pytest.approx(70.0, abs=1.0)
    # without the harmonic the ideal loop lies far above
    assert measure.bitstream(ideal_bits(loop.sine(-6.0, 1.0))).sfdr_db > 100


def test_a_spur_on_the_last_bin_of_the_band_counts():
    found = measure.analyse(analog([(78, -80.0)]))
    assert found.spur_bin == 78
    assert found.sfdr_db == pytest.approx(80.0, abs=0.1)


def test_a_spur_on_the_first_bin_past_the_band_is_no_spur():
    found = measure.analyse(analog([(79, -80.0)]))
    assert found.spur_bin != 79
    assert found.sfdr_db > 100


def test_a_spur_whose_lobe_lies_past_the_band_changes_nothing():
    clean = measure.analyse(analog())
    found = measure.analyse(analog([(80, -60.0)]))
    assert found.sfdr_db == pytest.approx(clean.sfdr_db, abs=0.01)
    assert found.sndr_db == pytest.approx(clean.sndr_db, abs=0.01)


@pytest.mark.parametrize("levels", [(-75.0, -80.0), (-80.0, -75.0)])
def test_the_greater_of_two_spurs_sets_the_sfdr(levels):
    found = measure.analyse(analog([(40, levels[0]), (60, levels[1])]))
    assert found.sfdr_db == pytest.approx(75.0, abs=0.05)
    assert found.spur_bin == (40 if levels[0] > levels[1] else 60)


def test_harmonics_count_in_sndr_but_not_in_snr():
    found = measure.analyse(analog([(2 * TONE, -70.0)]))
    assert found.sndr_db == pytest.approx(70.0, abs=0.05)
    assert found.snr_db > 100


def test_bits_of_zero_and_one_read_as_plus_and_minus_one():
    bits = ideal_bits(loop.sine(-6.0, 1.0))
    assert measure.bitstream((bits + 1) / 2) == measure.bitstream(bits)


@pytest.mark.parametrize("record, message", [
    ([], "empty"),
    (np.ones(LENGTH // 2), "fewer than"),
    (np.full(LENGTH, "1"), "not numbers"),
    (np.where(np.arange(LENGTH) % 2, 0.5, -1.0), "not a bitstream"),
    (np.ones((2, LENGTH)), "dimensions"),
    (np.full(LENGTH, np.nan), "not finite"),
])
def test_a_bad_bitstream_fails(record, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.bitstream(record)


def test_a_record_without_its_tone_fails():
    with pytest.raises(measure.MeasureError, match="strongest line"):
        measure.analyse(analog([(40, 6.0)]))


def test_a_tone_outside_the_band_fails():
    with pytest.raises(measure.MeasureError, match="inside the band"):
        measure.analyse(analog(), tone=78)


def spectra(levels):
    """Spectra that differ in their SNDR only."""
    clean = measure.analyse(analog())
    return [dataclasses.replace(clean, sndr_db=level) for level in levels]


def test_the_average_is_taken_over_powers():
    # one record 10 dB worse than seven at 80 dB: (7 + 10) / 8 of the noise power
    found = measure.average(spectra([80.0] * 7 + [70.0]))
    assert found.sndr_db == pytest.approx(80 - 10 * math.log10(17 / 8), abs=1e-9)


@pytest.mark.parametrize("levels", [[79.0, 81.5] + [80.0] * 6, [81.5, 79.0] + [80.0] * 6])
def test_the_lowest_and_highest_single_records_in_both_orders(levels):
    found = measure.average(spectra(levels))
    assert (found.sndr_low_db, found.sndr_high_db) == (79.0, 81.5)


def test_an_average_of_seven_records_fails():
    with pytest.raises(measure.MeasureError, match="fewer than the 8"):
        measure.average(spectra([80.0] * 7))


@pytest.mark.parametrize("change, message", [
    ("tone", "differ in their tone"),
    ("text", "spectra only"),
])
def test_records_that_do_not_belong_together_fail(change, message):
    found = spectra([80.0] * 8)
    found[3] = dataclasses.replace(found[3], tone_bin=29) if change == "tone" else "80 dB"
    with pytest.raises(measure.MeasureError, match=message):
        measure.average(found)
