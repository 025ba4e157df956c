import dataclasses
import math

import numpy as np

SAMPLE_RATE = 10e6
BAND = 12e3
TONE = 3.5e3
RECORD = 2 ** 16
# a power average over this many records at least, since 1/f noise in the lowest bins spreads one record's SNDR
RECORDS = 8
# a coherent tone under a Hann window fills its own bin and one on each side
LOBE = 1


class MeasureError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    snr_db: float
    sfdr_db: float
    enob_bits: float
    signal_dbfs: float
    tone_bin: int
    tone_hz: float
    spur_bin: int
    spur_hz: float
    band_bins: int


def tone_bin(length=RECORD, sample_rate=SAMPLE_RATE, near=TONE):
    """The coherent bin nearest a frequency, prime to the record's length so that no two samples share a phase."""
    centre = near * length / sample_rate
    for candidate in sorted(range(1, length // 2), key=lambda b: (abs(b - centre), b)):
        if math.gcd(candidate, length) == 1:
            return candidate
    raise MeasureError(f"a record of {length} samples has no coherent bin")


def samples(record, min_length=RECORD):
    """A record as a float array, refused if it is not a long enough run of finite real numbers."""
    values = np.asarray(record)
    if values.dtype.kind not in "biuf":
        raise MeasureError(f"the record holds {values.dtype} values, not numbers")
    if values.ndim != 1:
        raise MeasureError(f"the record has {values.ndim} dimensions, not one")
    if values.size == 0:
        raise MeasureError("the record is empty")
    if values.size < min_length:
        raise MeasureError(f"the record has {values.size} samples, fewer than the {min_length} that a figure needs")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("the record holds values that are not finite")
    return values


def bits(record, min_length=RECORD):
    """A bitstream as -1 and +1; a record of 0 and 1 is mapped, any other value refused."""
    values = samples(record, min_length)
    levels = set(np.unique(values).tolist())
    if levels <= {-1.0, 1.0}:
        return values
    if levels <= {0.0, 1.0}:
        return 2 * values - 1
    shown = ", ".join(f"{level:g}" for level in sorted(levels)[:4])
    raise MeasureError(f"the record is not a bitstream: it holds {shown}")


def hann_power(values):
    length = values.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    return np.abs(np.fft.rfft(values * window)) ** 2


def band_and_tone(length, sample_rate, band, tone):
    """The band's last bin and the tone's bin, refused unless the tone's lobe lies inside the band."""
    last = math.floor(band * length / sample_rate)
    tone = tone_bin(length, sample_rate) if tone is None else int(tone)
    if tone - LOBE <= LOBE or tone + LOBE > last:
        raise MeasureError(f"the tone's bin {tone} and its window lobe do not lie inside the band of bins "
                           f"{2 * LOBE + 1} to {last}")
    return last, tone


def analyse(record, sample_rate=SAMPLE_RATE, band=BAND, tone=None, full_scale=1.0, min_length=RECORD):
    """SNDR, SNR, SFDR and ENOB of one tone in a band, from a Hann-windowed record."""
    values = samples(record, min_length)
    length = values.size
    power = hann_power(values)
    last, tone = band_and_tone(length, sample_rate, band, tone)

    # bins set aside and harmonics
    direct = set(range(0, LOBE + 1))
    signal = set(range(tone - LOBE, tone + LOBE + 1))
    aside = direct | signal
    harmonic = set()
    order = 2
    while order * tone - LOBE <= last:
        harmonic |= {b for b in range(order * tone - LOBE, order * tone + LOBE + 1) if b <= last} - aside
        order += 1
    inband = set(range(0, last + 1))
    noise = sorted(inband - aside - harmonic)
    if len(noise) < 8:
        raise MeasureError(f"the band holds only {len(noise)} noise bins")

    strongest = max(inband - direct, key=lambda b: power[b])
    if strongest not in signal:
        raise MeasureError(f"the record's strongest line in the band is on bin {strongest}, not on the tone's bin "
                           f"{tone}")

    # noise in the bins set aside is filled in from the others
    floor = power[noise].mean()
    signal_power = power[sorted(signal)].sum()
    noise_power = power[noise].sum()
    distortion_power = power[sorted(harmonic)].sum()
    if signal_power <= 0 or noise_power + distortion_power <= 0:
        raise MeasureError("the record has no tone or no noise in the band")
    sndr = signal_power / (noise_power + distortion_power + floor * len(aside))
    snr = signal_power / (noise_power + floor * (len(aside) + len(harmonic)))

    # greatest spur: a local peak in the band, with its lobe
    spur_bin, spur_power = None, 0.0
    for centre in sorted(inband - aside):
        if power[centre] < power[centre - 1] or (centre + 1 < power.size and power[centre] < power[centre + 1]):
            continue
        lobe = sum(power[b] for b in range(centre - LOBE, min(centre + LOBE, power.size - 1) + 1) if b not in aside)
        if lobe > spur_power:
            spur_bin, spur_power = centre, lobe
    if spur_bin is None:
        raise MeasureError("the band holds no spur to measure against")

    # a full-scale sine under the window
    reference = 3 / 32 * (length * full_scale) ** 2
    sndr_db = 10 * math.log10(sndr)
    return Spectrum(sndr_db=sndr_db, snr_db=10 * math.log10(snr), sfdr_db=10 * math.log10(signal_power / spur_power),
                    enob_bits=(sndr_db - 1.76) / 6.02, signal_dbfs=10 * math.log10(signal_power / reference),
                    tone_bin=tone, tone_hz=tone * sample_rate / length, spur_bin=spur_bin,
                    spur_hz=spur_bin * sample_rate / length, band_bins=last + 1)


@dataclasses.dataclass(frozen=True)
class Average:
    sndr_db: float
    snr_db: float
    sfdr_db: float
    records: int
    sndr_low_db: float
    sndr_high_db: float


def power_average(levels_db):
    """The level of the mean power of lines given in dB below a common tone."""
    return -10 * math.log10(sum(10 ** (-level / 10) for level in levels_db) / len(levels_db))


def average(spectra, least=RECORDS):
    """Figures of several records of one tone, each as the power of its noise, distortion or spur relative to the
    tone averaged over the records, with the lowest and highest SNDR of single records beside them."""
    spectra = list(spectra)
    if len(spectra) < least:
        raise MeasureError(f"{len(spectra)} records, fewer than the {least} that an average needs")
    if any(not isinstance(found, Spectrum) for found in spectra):
        raise MeasureError("an average is taken over spectra only")
    if len({found.tone_bin for found in spectra}) != 1 or len({found.band_bins for found in spectra}) != 1:
        raise MeasureError("the records to be averaged differ in their tone or band")
    sndr = [found.sndr_db for found in spectra]
    return Average(sndr_db=power_average(sndr), snr_db=power_average([found.snr_db for found in spectra]),
                   sfdr_db=power_average([found.sfdr_db for found in spectra]), records=len(spectra),
                   sndr_low_db=min(sndr), sndr_high_db=max(sndr))


def bitstream(record, **options):
    """The spectrum figures of a modulator's bitstream, whose full scale is one."""
    return analyse(bits(record, options.get("min_length", RECORD)), **options)


def harmonics(record, orders=(2, 3), sample_rate=SAMPLE_RATE, band=BAND, tone=None, min_length=RECORD):
    """Each harmonic's power, with its lobe and the noise in it, relative to the tone's, in dBc."""
    values = samples(record, min_length)
    power = hann_power(values)
    last, tone = band_and_tone(values.size, sample_rate, band, tone)
    signal = power[tone - LOBE:tone + LOBE + 1].sum()
    if signal <= 0:
        raise MeasureError("the record has no tone")
    found = {}
    for order in orders:
        centre = order * tone
        if centre + LOBE > last:
            raise MeasureError(f"harmonic {order} of bin {tone} lies past the band's last bin {last}")
        # a clean synthetic record reads -300 dBc rather than failing on the logarithm of zero
        found[order] = 10 * math.log10(max(power[centre - LOBE:centre + LOBE + 1].sum(), signal * 1e-30) / signal)
    return found
