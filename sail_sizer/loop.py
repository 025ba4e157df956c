import bisect
import dataclasses
import fractions
import math
import tomllib
from pathlib import Path

import numba
import numpy as np
import scipy.signal

from . import kit, measure, ota

TARGETS = kit.ROOT / "targets" / "loop.toml"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# kT/C samplings in a period: the end of sampling and the end of integration, on each of the two sides
SWITCH_SAMPLES = 4
# a state beyond this many references, each scaled by the coefficients before it, has run away
STATE_BOUND = 20.0
# MIM.a of the kit's rules
MIM_WIDTH = 1.14
FIT_SEED = 1
STUDY_SEED = 2
# noise seeds of the records whose power average gives an SNDR
RECORD_SEEDS = tuple(range(1, measure.RECORDS + 1))


class LoopError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Coefficients:
    c1: float
    c2: float
    a1: float
    a2: float
    b0: float = 1.0

    @classmethod
    def ciff(cls, c1, c2):
        """The feedforward gains that give the noise transfer function (1 - z^-1)^2."""
        return cls(c1=c1, c2=c2, a1=2 / c1, a2=1 / (c1 * c2))

    def with_errors(self, **errors):
        """The same coefficients, each scaled by one plus its relative error."""
        unknown = sorted(set(errors) - {"c1", "c2", "a1", "a2", "b0"})
        if unknown:
            raise LoopError(f"no coefficient named {', '.join(unknown)}")
        return dataclasses.replace(self, **{name: getattr(self, name) * (1 + error) for name, error in errors.items()})


def knots(values, name):
    """A rising sequence of finite numbers, as a tuple."""
    try:
        found = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise LoopError(f"the {name} of a law are a sequence of numbers") from None
    if not all(math.isfinite(value) for value in found):
        raise LoopError(f"the {name} of a law hold values that are not finite")
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise LoopError(f"a law needs its {name} in rising order, each once")
    return found


def cell(values, spans, point):
    """The index of the interval of the knots that holds each point, and the point's share across it, held at the
    ends so that the table is flat beyond its knots."""
    index = np.searchsorted(values, point, side="right") - 1
    np.clip(index, 0, values.size - 2, out=index)
    share = (point - values[index]) / spans[index]
    np.clip(share, 0.0, 1.0, out=share)
    return index, share


@dataclasses.dataclass(frozen=True)
class Law:
    """An error in volts of step added to each step of an integrator, as a table in the step and in the integrator's
    output before the step: bilinear between the knots and flat beyond them. A single state knot makes it a law of
    the step alone. The errors are one table, or a table for each record of a batch."""
    steps: tuple
    states: tuple
    errors: tuple

    def __post_init__(self):
        steps, states = knots(self.steps, "steps"), knots(self.states, "states")
        if len(steps) < 2 or len(states) < 1:
            raise LoopError(f"a law needs at least two steps and one state, not {len(steps)} and {len(states)}")
        try:
            errors = np.array(self.errors, dtype=float)
        except (TypeError, ValueError):
            raise LoopError("the errors of a law are rows of numbers, one row a step") from None
        if errors.ndim not in (2, 3) or errors.shape[-2:] != (len(steps), len(states)):
            raise LoopError(f"a law of {len(steps)} steps and {len(states)} states needs as many rows and columns "
                            f"of errors, not an array of shape {errors.shape}")
        if not np.all(np.isfinite(errors)):
            raise LoopError("the errors of a law hold values that are not finite")
        # tuples keep the frozen law comparable
        object.__setattr__(self, "steps", steps)
        object.__setattr__(self, "states", states)
        object.__setattr__(self, "errors", tuple(map(tuple, errors.tolist())) if errors.ndim == 2 else
                           tuple(tuple(map(tuple, table)) for table in errors.tolist()))
        # a single state knot is doubled, so that one rule evaluates every law
        if len(states) == 1:
            states = (states[0], states[0] + 1.0)
            errors = np.repeat(errors, 2, axis=-1)
        object.__setattr__(self, "_table", {"steps": list(steps), "states": list(states), "errors": errors.tolist()})
        steps, states = np.array(steps), np.array(states)
        object.__setattr__(self, "_arrays", (steps, np.diff(steps), states, np.diff(states), errors))

    def value(self, step, state):
        """The error at one point, in plain floats, since the numpy loop of one record calls it once a sample."""
        table = self._table
        steps, states = table["steps"], table["states"]
        i = min(max(bisect.bisect_right(steps, step) - 1, 0), len(steps) - 2)
        j = min(max(bisect.bisect_right(states, state) - 1, 0), len(states) - 2)
        t = min(max((step - steps[i]) / (steps[i + 1] - steps[i]), 0.0), 1.0)
        u = min(max((state - states[j]) / (states[j + 1] - states[j]), 0.0), 1.0)
        rows = table["errors"]
        low = rows[i][j] + u * (rows[i][j + 1] - rows[i][j])
        high = rows[i + 1][j] + u * (rows[i + 1][j + 1] - rows[i + 1][j])
        return low + t * (high - low)

    @property
    def records(self):
        """The number of tables, or None for one table that serves every record."""
        errors = self._arrays[-1]
        return errors.shape[0] if errors.ndim == 3 else None

    @classmethod
    def of_step(cls, steps, errors):
        try:
            column = [(float(value),) for value in errors]
        except (TypeError, ValueError):
            raise LoopError("the errors of a law are rows of numbers, one row a step") from None
        return cls(steps=steps, states=(0.0,), errors=column)

    def __call__(self, step, state):
        steps, step_spans, states, state_spans, errors = self._arrays
        if errors.ndim == 2 and np.size(step) == 1:
            return np.array([self.value(float(np.ravel(step)[0]), float(np.ravel(state)[0]))])
        i, t = cell(steps, step_spans, step)
        j, u = cell(states, state_spans, state)
        if errors.ndim == 3:
            rows = np.arange(errors.shape[0])
            low, high = errors[rows, i], errors[rows, i + 1]
            low = low[rows, j] + u * (low[rows, j + 1] - low[rows, j])
            high = high[rows, j] + u * (high[rows, j + 1] - high[rows, j])
        else:
            low = errors[i, j] + u * (errors[i, j + 1] - errors[i, j])
            high = errors[i + 1, j] + u * (errors[i + 1, j + 1] - errors[i + 1, j])
        return low + t * (high - low)


@dataclasses.dataclass(frozen=True)
class Integrator:
    """The non-idealities of one switched-capacitor integrator; None leaves each one out."""
    gain_db: float | None = None
    range_v: float | None = None
    slew_v_us: float | None = None
    bandwidth_hz: float | None = None
    sampling_f: float | None = None
    # a Law, or a pair of steps and errors for a law of the step alone
    law: object = None

    def __post_init__(self):
        if self.law is None or isinstance(self.law, Law):
            return
        try:
            steps, errors = self.law
        except (TypeError, ValueError):
            raise LoopError("an integrator's law is a Law or a pair of number sequences, steps and errors") from None
        object.__setattr__(self, "law", Law.of_step(steps, errors))

    def leak(self, coefficient):
        """Pole and gain of the integrator with an OTA of finite gain."""
        if self.gain_db is None:
            return 1.0, 1.0
        gain = 10 ** (self.gain_db / 20)
        denominator = 1 + (1 + coefficient) / gain
        return (1 + 1 / gain) / denominator, 1 / denominator


@dataclasses.dataclass(frozen=True)
class OtaNoise:
    """OTA noise referred to the modulator's input, differential: a white density and its 1/f corner."""
    white_v: float
    corner_hz: float = 0.0
    bandwidth_hz: float | None = None


@dataclasses.dataclass(frozen=True)
class Conditions:
    vref: float = 0.6
    sample_rate: float = measure.SAMPLE_RATE
    integration_s: float = 42e-9
    temperature_c: float = 27.0
    first: Integrator = Integrator()
    second: Integrator = Integrator()
    ota_noise: OtaNoise | None = None
    offset_v: float = 0.0
    hysteresis_v: float = 0.0


@dataclasses.dataclass
class Run:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    stable: np.ndarray


def kt_over_c(farad, temperature_c):
    """Noise power sampled on a capacitor, in V^2."""
    if farad <= 0:
        raise LoopError(f"a sampling capacitor of {farad} F")
    return BOLTZMANN * (temperature_c + KELVIN) / farad


def folded_density(white_v, bandwidth_hz, sample_rate):
    """In-band density of white noise through a single pole, sampled: every alias of the pole's response adds."""
    ratio = math.pi * bandwidth_hz / sample_rate
    return white_v * math.sqrt(ratio / math.tanh(ratio))


def settle(step, integrator, integration_s):
    """The part of each step that an integrator reaches by the end of its phase: slewing, then one pole."""
    if integrator.bandwidth_hz is None:
        if integrator.slew_v_us is None:
            return step
        limit = integrator.slew_v_us * 1e6 * integration_s
        return np.clip(step, -limit, limit)
    tau = 1 / (2 * math.pi * integrator.bandwidth_hz)
    linear = step * (1 - math.exp(-integration_s / tau))
    if integrator.slew_v_us is None:
        return linear
    rate = integrator.slew_v_us * 1e6
    size = np.abs(step)
    slewing = size / rate - tau
    # the exponent is held at zero where the step slews through the whole phase, whose tail is not used
    remaining = np.maximum(integration_s - np.maximum(slewing, 0), 0)
    tail = np.where(slewing < integration_s, rate * tau * np.exp(-remaining / tau), 0)
    slewed = np.sign(step) * np.where(slewing < integration_s, size - tail, rate * integration_s)
    return np.where(size <= rate * tau, linear, slewed)


def flicker(white_v, corner_hz, shape, sample_rate, rng):
    """1/f noise of density white^2 * corner / f, shaped in frequency over each record."""
    length = shape[-1]
    frequencies = np.fft.rfftfreq(length, 1 / sample_rate)
    density = np.zeros_like(frequencies)
    density[1:] = white_v ** 2 * corner_hz / frequencies[1:]
    spectrum = np.fft.rfft(rng.standard_normal(shape), axis=-1) * np.sqrt(density * sample_rate / 2)
    return np.fft.irfft(spectrum, n=length, axis=-1)


def ota_sequence(noise, shape, sample_rate, rng):
    """The OTA's input noise as the first integrator samples it, referred to the modulator's input."""
    if noise.bandwidth_hz is None:
        white = rng.standard_normal(shape) * noise.white_v * math.sqrt(sample_rate / 2)
    else:
        # a sampled single-pole process: the exact folding of its aliases
        pole = math.exp(-2 * math.pi * noise.bandwidth_hz / sample_rate)
        variance = noise.white_v ** 2 * math.pi * noise.bandwidth_hz / 2
        drive = rng.standard_normal(shape) * math.sqrt(variance * (1 - pole ** 2))
        start = rng.standard_normal(shape[:-1]) * math.sqrt(variance)
        white, _ = scipy.signal.lfilter([1.0], [1.0, -pole], drive, axis=-1, zi=(pole * start)[..., None])
    if noise.corner_hz > 0:
        white = white + flicker(noise.white_v, noise.corner_hz, shape, sample_rate, rng)
    return white


def streams(seed, batch):
    """Noise generators with the rows of the batch that each one draws for: one for all rows from a single seed, or
    one for each row from a sequence of seeds, so that a record's noise does not depend on the batch it runs in."""
    if np.ndim(seed) == 0:
        return [(np.random.default_rng(seed), slice(0, batch))]
    seeds = [int(value) for value in seed]
    if len(seeds) != batch:
        raise LoopError(f"{len(seeds)} noise seeds for {batch} records")
    if len(set(seeds)) != len(seeds):
        raise LoopError("two records share a noise seed")
    return [(np.random.default_rng(value), slice(row, row + 1)) for row, value in enumerate(seeds)]


def stage(integrator, coefficient, integration_s):
    """One integrator's constants as the compiled loop takes them: its leak, how it settles, its range and whether
    it has a law."""
    pole, gain = integrator.leak(coefficient)
    slews, poles = integrator.slew_v_us is not None, integrator.bandwidth_hz is not None
    rate = integrator.slew_v_us * 1e6 if slews else 0.0
    tau = 1 / (2 * math.pi * integrator.bandwidth_hz) if poles else 0.0
    share = 1 - math.exp(-integration_s / tau) if poles else 0.0
    # an open range is clipped at infinity, which leaves every value as it is
    limit = math.inf if integrator.range_v is None else float(integrator.range_v)
    # the gain takes the coefficient before the step, as in the numpy loop; another order moves the last bit
    return pole, gain * coefficient, slews or poles, slews, rate, poles, tau, share, limit, integrator.law is not None


def law_table(law):
    """A law's knots, spans and tables for the compiled loop, a table for each record or one for all."""
    # no law is passed as a zero table that the loop does not read, so that one compiled loop serves every case
    if law is None:
        return np.zeros(2), np.ones(1), np.zeros(2), np.ones(1), np.zeros((1, 2, 2))
    steps, step_spans, states, state_spans, errors = law._arrays
    return steps, step_spans, states, state_spans, np.ascontiguousarray(errors.reshape((-1,) + errors.shape[-2:]))


@numba.njit
def clip(value, low, high):
    # as np.clip, which passes NaN through
    if value != value:
        return value
    value = value if value > low else low
    return value if value < high else high


@numba.njit
def place(knots, spans, point):
    """cell() of one point."""
    index = min(max(np.searchsorted(knots, point, side="right") - 1, 0), knots.size - 2)
    return index, clip((point - knots[index]) / spans[index], 0.0, 1.0)


@numba.njit
def law_error(law, row, step, state):
    """A law at one point, in the order of operations of Law.__call__."""
    steps, step_spans, states, state_spans, tables = law
    i, t = place(steps, step_spans, step)
    j, u = place(states, state_spans, state)
    errors = tables[row]
    low = errors[i, j] + u * (errors[i, j + 1] - errors[i, j])
    high = errors[i + 1, j] + u * (errors[i + 1, j + 1] - errors[i + 1, j])
    return low + t * (high - low)


@numba.njit
def settled(step, slews, rate, poles, tau, share, integration_s):
    """settle() of one step."""
    if not poles:
        limit = rate * integration_s
        return clip(step, -limit, limit)
    linear = step * share
    if not slews:
        return linear
    size = abs(step)
    if size <= rate * tau:
        return linear
    slewing = size / rate - tau
    if slewing < integration_s:
        remaining = max(integration_s - max(slewing, 0.0), 0.0)
        return np.sign(step) * (size - rate * tau * math.exp(-remaining / tau))
    return np.sign(step) * (rate * integration_s)


@numba.njit(cache=True)
def integrate(inputs, noise1, noise2, comparator, integration_s, first, second, law1, law2):
    """The sample loop of simulate(), compiled, one record after another: bits and both states before each step."""
    b0, a1, a2, threshold, half, vref = comparator
    pole1, scale1, settles1, slews1, rate1, poles1, tau1, share1, limit1, lawful1 = first
    pole2, scale2, settles2, slews2, rate2, poles2, tau2, share2, limit2, lawful2 = second
    batch, length = inputs.shape
    bits = np.empty((batch, length))
    states1 = np.empty((batch, length))
    states2 = np.empty((batch, length))
    for record in range(batch):
        row1 = record if law1[4].shape[0] > 1 else 0
        row2 = record if law2[4].shape[0] > 1 else 0
        v1, v2, bit = 0.0, 0.0, 1.0
        for n in range(length):
            sample = inputs[record, n]
            decision = b0 * sample + a1 * v1 + a2 * v2 - threshold
            if half > 0:
                if decision > half:
                    bit = 1.0
                elif decision < -half:
                    bit = -1.0
            else:
                bit = 1.0 if decision >= 0 else -1.0
            bits[record, n] = bit
            states1[record, n] = v1
            states2[record, n] = v2

            # both integrate in the same phase, the second on the first's previous output
            step1 = sample - vref * bit
            step2 = v1
            if lawful1:
                step1 = step1 + law_error(law1, row1, step1, v1)
            if lawful2:
                step2 = step2 + law_error(law2, row2, step2, v2)
            next1 = pole1 * v1 + scale1 * (step1 + noise1[record, n])
            next2 = pole2 * v2 + scale2 * (step2 + noise2[record, n])
            if settles1:
                next1 = v1 + settled(next1 - v1, slews1, rate1, poles1, tau1, share1, integration_s)
            if settles2:
                next2 = v2 + settled(next2 - v2, slews2, rate2, poles2, tau2, share2, integration_s)
            v1 = clip(next1, -limit1, limit1)
            v2 = clip(next2, -limit2, limit2)
    return bits, states1, states2


def integrate_numpy(inputs, noise1, noise2, coefficients, conditions):
    """The sample loop of simulate() in numpy, all records at once: the reference of the compiled loop."""
    c = coefficients
    first, second = conditions.first, conditions.second
    pole1, gain1 = first.leak(c.c1)
    pole2, gain2 = second.leak(c.c2)
    settles1 = first.bandwidth_hz is not None or first.slew_v_us is not None
    settles2 = second.bandwidth_hz is not None or second.slew_v_us is not None
    law1, law2 = first.law, second.law
    threshold = conditions.offset_v
    half = conditions.hysteresis_v / 2
    vref = conditions.vref

    batch, length = inputs.shape
    columns = np.ascontiguousarray(inputs.T)
    noise1 = np.ascontiguousarray(noise1.T)
    noise2 = np.ascontiguousarray(noise2.T)
    bits = np.empty((length, batch))
    states1 = np.empty((length, batch))
    states2 = np.empty((length, batch))
    v1 = np.zeros(batch)
    v2 = np.zeros(batch)
    bit = np.ones(batch)
    for n in range(length):
        sample = columns[n]
        decision = c.b0 * sample + c.a1 * v1 + c.a2 * v2 - threshold
        if half > 0:
            bit = np.where(decision > half, 1.0, np.where(decision < -half, -1.0, bit))
        else:
            bit = np.where(decision >= 0, 1.0, -1.0)
        bits[n] = bit
        states1[n] = v1
        states2[n] = v2

        # both integrate in the same phase, the second on the first's previous output
        step1 = sample - vref * bit
        step2 = v1
        if law1 is not None:
            step1 = step1 + law1(step1, v1)
        if law2 is not None:
            step2 = step2 + law2(step2, v2)
        next1 = pole1 * v1 + gain1 * c.c1 * (step1 + noise1[n])
        next2 = pole2 * v2 + gain2 * c.c2 * (step2 + noise2[n])
        if settles1:
            next1 = v1 + settle(next1 - v1, first, conditions.integration_s)
        if settles2:
            next2 = v2 + settle(next2 - v2, second, conditions.integration_s)
        if first.range_v is not None:
            next1 = np.clip(next1, -first.range_v, first.range_v)
        if second.range_v is not None:
            next2 = np.clip(next2, -second.range_v, second.range_v)
        v1, v2 = next1, next2
    return bits.T, states1.T, states2.T


def simulate(x, coefficients, conditions=Conditions(), seed=0, compiled=True):
    """The CIFF loop over one record or a batch of records of the differential input in volts. The sample loop runs
    compiled, or with compiled=False in numpy, which gives the same bits and states."""
    inputs = np.asarray(x, dtype=float)
    single = inputs.ndim == 1
    inputs = np.atleast_2d(inputs)
    batch, length = inputs.shape
    c = coefficients
    first, second = conditions.first, conditions.second

    # noise referred to each integrator's input
    noise1 = np.zeros((batch, length))
    noise2 = np.zeros((batch, length))
    for rng, rows in streams(seed, batch):
        shape = (rows.stop - rows.start, length)
        if first.sampling_f is not None:
            noise1[rows] += rng.standard_normal(shape) * math.sqrt(
                SWITCH_SAMPLES * kt_over_c(first.sampling_f, conditions.temperature_c))
        if second.sampling_f is not None:
            noise2[rows] += rng.standard_normal(shape) * math.sqrt(
                SWITCH_SAMPLES * kt_over_c(second.sampling_f, conditions.temperature_c))
        if conditions.ota_noise is not None:
            noise1[rows] += ota_sequence(conditions.ota_noise, shape, conditions.sample_rate, rng)

    for law in (first.law, second.law):
        if law is not None and law.records not in (None, batch):
            raise LoopError(f"a law holds tables for {law.records} records, and the batch has {batch}")
    if compiled:
        # plain floats throughout, so that a coefficient given as an integer does not compile another loop
        comparator = tuple(float(value) for value in (c.b0, c.a1, c.a2, conditions.offset_v,
                                                      conditions.hysteresis_v / 2, conditions.vref))
        bits, states1, states2 = integrate(
            np.ascontiguousarray(inputs), noise1, noise2, comparator, float(conditions.integration_s),
            stage(first, c.c1, conditions.integration_s), stage(second, c.c2, conditions.integration_s),
            law_table(first.law), law_table(second.law))
    else:
        bits, states1, states2 = integrate_numpy(inputs, noise1, noise2, c, conditions)

    bound1 = STATE_BOUND * conditions.vref * abs(c.c1)
    bound2 = bound1 * abs(c.c2)
    stable = (np.abs(states1).max(axis=1) <= bound1) & (np.abs(states2).max(axis=1) <= bound2)
    if single:
        return Run(bits[0], states1[0], states2[0], stable[:1])
    return Run(bits, states1, states2, stable)


def sine(amplitude_dbfs, vref=0.6, length=measure.RECORD, tone=None, harmonics=()):
    """A differential input on the coherent bin, with (order, dBc) harmonics if given; full scale is vref."""
    tone = measure.tone_bin(length) if tone is None else tone
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    # the phase index is reduced before the sine so that every record is exact to the last bit
    index = np.arange(length)
    wave = amplitude * np.sin(2 * np.pi * ((tone * index) % length) / length)
    for order, level_dbc in harmonics:
        wave = wave + amplitude * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * ((order * tone * index) % length) / length)
    return wave


def spectrum(run, **options):
    return measure.bitstream(run.bits, **options)


def averaged(x, coefficients, conditions=Conditions(), seeds=RECORD_SEEDS):
    """Spectrum figures of one input, averaged over records that differ in their noise seed only."""
    run = simulate(np.tile(np.asarray(x, dtype=float), (len(seeds), 1)), coefficients, conditions, seeds)
    if not run.stable.all():
        raise LoopError("the loop runs away in a record of the average")
    return measure.average([measure.bitstream(bits) for bits in run.bits])


def stable_amplitude(coefficients, conditions=Conditions(), amplitudes=None, length=measure.RECORD, seed=0):
    """The largest amplitude of a sweep, in dBFS, below which every run keeps its states bounded."""
    amplitudes = np.arange(-6.0, 1.01, 0.25) if amplitudes is None else np.asarray(amplitudes, dtype=float)
    records = np.stack([sine(level, conditions.vref, length) for level in amplitudes])
    run = simulate(records, coefficients, conditions, seed)
    if not run.stable[0]:
        raise LoopError(f"the loop runs away at {amplitudes[0]:g} dBFS, the smallest amplitude of the sweep")
    last = 0
    while last + 1 < len(amplitudes) and run.stable[last + 1]:
        last += 1
    return float(amplitudes[last])


@dataclasses.dataclass(frozen=True)
class LoopTargets:
    vref: float
    sample_rate: float
    band: float
    integration_s: float
    fit_dbfs: float
    study_dbfs: float
    margin: float
    sampled_noise_v: float
    sampled_noise_count: float
    plate_width_um: float
    plate_gap_um: float
    max_sampling_units: int
    max_units: int

    @property
    def osr(self):
        return self.sample_rate / (2 * self.band)


KEYS = {"vref": "vref", "sample_rate_hz": "sample_rate", "band_hz": "band", "integration_ns": "integration_s",
        "fit_amplitude_dbfs": "fit_dbfs", "study_amplitude_dbfs": "study_dbfs", "range_margin": "margin",
        "sampled_noise_uv": "sampled_noise_v", "sampled_noise_count": "sampled_noise_count",
        "plate_width_um": "plate_width_um", "plate_gap_um": "plate_gap_um",
        "max_sampling_units": "max_sampling_units", "max_units": "max_units"}
SCALE = {"integration_ns": 1e-9, "sampled_noise_uv": 1e-6}


def targets(path=TARGETS):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no loop targets at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(KEYS))
    missing = sorted(set(KEYS) - set(data))
    if unknown or missing:
        raise LoopError(f"{path}: " + "; ".join(part for part in (
            f"unknown keys {', '.join(unknown)}" * bool(unknown), f"missing keys {', '.join(missing)}" * bool(missing))
            if part))
    values = {}
    for key, field in KEYS.items():
        value = data[key]
        if not ota.is_number(value):
            raise LoopError(f"{path}: {key} must be a number, not {value!r}")
        if key.endswith("dbfs"):
            if not value < 0:
                raise LoopError(f"{path}: {key} must lie below full scale, not {value!r}")
        elif key == "range_margin":
            if not 0 <= value < 1:
                raise LoopError(f"{path}: range_margin must lie from 0 to below 1, not {value!r}")
        elif not value > 0:
            raise LoopError(f"{path}: {key} must be a number above 0, not {value!r}")
        values[field] = float(value) * SCALE.get(key, 1.0)
    for key in ("max_sampling_units", "max_units"):
        if data[key] != int(data[key]):
            raise LoopError(f"{path}: {key} must be a whole number, not {data[key]!r}")
        values[KEYS[key]] = int(data[key])
    return LoopTargets(**values)


@dataclasses.dataclass(frozen=True)
class OtaFigures:
    """What the loop takes from one OTA's predictions at one corner."""
    range_v: float
    gain_db: float
    gbw_hz: float
    white_v: float
    corner_hz: float
    input_f: float


def ota_figures(design_path, ota_targets=ota.TARGETS):
    """Each OTA's differential output range, gain, GBW and noise at each corner, from the sizing."""
    sized = ota.read_design(design_path)
    goals = ota.targets(ota_targets)
    found = {}
    for cell in ("ota1", "ota2"):
        if cell not in sized or cell not in goals:
            raise LoopError(f"{design_path} or {ota_targets} has no {cell}")
        # the band of the sizer's noise predictions
        band = goals[cell].band_hz
        found[cell] = {}
        for corner, figures in sized[cell].predicted.items():
            try:
                total, flicker_v = float(figures["noise_uv"]) * 1e-6, float(figures["flicker_uv"]) * 1e-6
                white = math.sqrt(max(total ** 2 - flicker_v ** 2, 0.0) / (band[1] - band[0]))
                corner_hz = flicker_v ** 2 / (white ** 2 * math.log(band[1] / band[0])) if white > 0 else 0.0
                found[cell][corner] = OtaFigures(range_v=2 * float(figures["swing_v"]),
                                                 gain_db=float(figures["gain_db"]),
                                                 gbw_hz=float(figures["gbw_mhz"]) * 1e6, white_v=white,
                                                 corner_hz=corner_hz,
                                                 input_f=float(figures["input_pf"]) * 1e-12)
            except (KeyError, TypeError, ValueError) as error:
                raise LoopError(f"{design_path} [{cell}.predicted.{corner}]: missing or bad field {error}") from None
        if not found[cell]:
            raise LoopError(f"{design_path} [{cell}] holds no predicted corner")
    return found


@dataclasses.dataclass(frozen=True)
class Capacitors:
    """Unit counts of each capacitor on one side."""
    cs1: int
    ci1: int
    cs2: int
    ci2: int
    cf0: int
    cf1: int
    cf2: int

    @property
    def units(self):
        return sum(dataclasses.astuple(self))

    def coefficients(self):
        return Coefficients(c1=self.cs1 / self.ci1, c2=self.cs2 / self.ci2, a1=self.cf1 / self.cf0,
                            a2=self.cf2 / self.cf0)


@dataclasses.dataclass(frozen=True)
class LoopDesign:
    targets: LoopTargets
    capacitors: Capacitors
    unit_length_um: float
    unit_f: float
    range1_v: float
    range2_v: float
    range_corner: str
    peak1_v: float
    peak2_v: float
    stable_dbfs: float
    noise_temperature_c: float
    sampled_noise_v: float
    corners: dict

    @property
    def coefficients(self):
        return self.capacitors.coefficients()

    @property
    def height_um(self):
        return 2 * self.capacitors.units * (self.unit_length_um + self.targets.plate_gap_um)

    @property
    def plate_height_um(self):
        return 2 * self.capacitors.units * self.unit_length_um


def scaled_peaks(amplitude_dbfs, length=measure.RECORD):
    """Peaks of both states of the loop with c1 = c2 = 1, in references; a coefficient scales its state alone."""
    run = simulate(sine(amplitude_dbfs, 1.0, length), Coefficients.ciff(1.0, 1.0), Conditions(vref=1.0))
    if not run.stable[0]:
        raise LoopError(f"the loop runs away at the fit amplitude of {amplitude_dbfs:g} dBFS")
    return float(np.abs(run.v1).max()), float(np.abs(run.v2).max())


def summing(ci1, cs1, ci2, cs2):
    """The smallest whole summing network Cf0, Cf1, Cf2 with a1 c1 = 2 and a2 c1 c2 = 1."""
    a1 = fractions.Fraction(2 * ci1, cs1)
    a2 = fractions.Fraction(ci1 * ci2, cs1 * cs2)
    cf0 = math.lcm(a1.denominator, a2.denominator)
    return cf0, int(a1 * cf0), int(a2 * cf0)


def network_loads(unit, counts):
    """The summing network's loads on v1 and on v2 in farads: Cf1 and Cf2 each in series with the rest of the
    network, for a unit capacitance in farads."""
    total = counts.cf0 + counts.cf1 + counts.cf2
    return (unit * counts.cf1 * (counts.cf0 + counts.cf2) / total,
            unit * counts.cf2 * (counts.cf0 + counts.cf1) / total)


def candidates(targets, c1_max, product_max, sampling_min):
    """Whole unit counts whose coefficients fit the ranges, ordered by the height of the capacitors."""
    cmim = kit.cmim()
    found = []
    for cs1 in range(1, targets.max_sampling_units + 1):
        unit = sampling_min / cs1
        length = math.ceil(cmim.length_for(unit, targets.plate_width_um) * 200) / 200
        if length < MIM_WIDTH:
            break
        least1 = math.ceil(cs1 / c1_max - 1e-9)
        # eight counts of Ci1 reach c1 of 0.25 with 13 units of Cs1 when ss_hot allows c1 up to 0.278; with four,
        # the next set that fitted was 60 um taller
        for ci1 in range(least1, least1 + 8):
            c1 = cs1 / ci1
            for cs2 in range(1, 5):
                least2 = math.ceil(cs2 * c1 / product_max - 1e-9)
                for ci2 in range(max(least2, 1), max(least2, 1) + 4):
                    cf0, cf1, cf2 = summing(ci1, cs1, ci2, cs2)
                    counts = Capacitors(cs1, ci1, cs2, ci2, cf0, cf1, cf2)
                    if counts.units > targets.max_units:
                        continue
                    height = counts.units * (length + targets.plate_gap_um)
                    found.append((round(height, 6), counts.units, counts, length))
    found.sort(key=lambda item: item[:2])
    return [(counts, length) for _, _, counts, length in found]


def corner_conditions(targets, figures1, figures2, capacitors, unit_f, corner, clip=True):
    """The model's conditions at one corner of the specification, from the OTAs' predictions."""
    cs1, ci1 = capacitors.cs1 * unit_f, capacitors.ci1 * unit_f
    cs2, ci2 = capacitors.cs2 * unit_f, capacitors.ci2 * unit_f
    # closed-loop bandwidth of the integration phase, each side's input capacitance counted
    bandwidth = ci1 / (ci1 + cs1 + figures1.input_f) * figures1.gbw_hz
    first = Integrator(gain_db=figures1.gain_db, range_v=figures1.range_v if clip else None, bandwidth_hz=bandwidth,
                       sampling_f=cs1)
    second = Integrator(gain_db=figures2.gain_db, range_v=figures2.range_v if clip else None,
                        bandwidth_hz=ci2 / (ci2 + cs2 + figures2.input_f) * figures2.gbw_hz, sampling_f=cs2)
    noise = OtaNoise(white_v=figures1.white_v, corner_hz=figures1.corner_hz, bandwidth_hz=bandwidth)
    return Conditions(vref=targets.vref, sample_rate=targets.sample_rate, integration_s=targets.integration_s,
                      temperature_c=corner.temp, first=first, second=second, ota_noise=noise)


def choose(targets_path=TARGETS, design_path=None):
    """Coefficients, capacitors and model figures of the loop, fitted to the OTAs' predicted output ranges."""
    goal = targets(targets_path)
    design_path = Path(design_path or kit.ROOT / "design" / "ota.toml")
    if not design_path.is_file():
        raise LoopError(f"no OTA sizing at {design_path}; `sail-sizer size` writes it")
    try:
        figures = ota_figures(design_path)
    except ota.SizingError as error:
        raise LoopError(str(error)) from None
    corners = kit.corners()
    missing = sorted(set(corners) - set(figures["ota1"]) | set(corners) - set(figures["ota2"]))
    if missing:
        raise LoopError(f"{design_path} predicts no figures at {', '.join(missing)}")

    # ranges at the worst corner
    range_corner = min(corners, key=lambda name: min(figures["ota1"][name].range_v, figures["ota2"][name].range_v))
    range1 = min(figures["ota1"][name].range_v for name in corners)
    range2 = min(figures["ota2"][name].range_v for name in corners)
    allowed1, allowed2 = (1 - goal.margin) * range1, (1 - goal.margin) * range2
    peak1, peak2 = scaled_peaks(goal.fit_dbfs)
    c1_max = allowed1 / (goal.vref * peak1)
    product_max = allowed2 / (goal.vref * peak2)

    # sampling capacitor from the noise budget, at the hottest corner
    hottest = max(corner.temp for corner in corners.values())
    sampling_min = goal.sampled_noise_count * BOLTZMANN * (hottest + KELVIN) / (goal.osr * goal.sampled_noise_v ** 2)

    cmim = kit.cmim()
    tried = 0
    for counts, length in candidates(goal, c1_max, product_max, sampling_min):
        tried += 1
        unit = cmim.farad(goal.plate_width_um, length)
        worst = corner_conditions(goal, figures["ota1"][range_corner], figures["ota2"][range_corner], counts, unit,
                                  corners[range_corner], clip=False)
        run = simulate(sine(goal.fit_dbfs, goal.vref), counts.coefficients(), worst, FIT_SEED)
        found1, found2 = float(np.abs(run.v1).max()), float(np.abs(run.v2).max())
        if run.stable[0] and found1 <= allowed1 and found2 <= allowed2:
            break
    else:
        raise LoopError(f"no coefficient set fits the OTAs' ranges of {range1 * 1e3:.0f} and {range2 * 1e3:.0f} mV "
                        f"(differential, at {range_corner}) with a margin of {goal.margin:.0%} within "
                        f"{goal.max_units} units a side: c1 must stay below {c1_max:.4g} and c1 c2 below "
                        f"{product_max:.4g}" + (f"; {tried} sets were simulated" if tried else ""))

    stable = stable_amplitude(counts.coefficients(), worst)
    if stable < goal.fit_dbfs:
        raise LoopError(f"the chosen loop runs away above {stable:g} dBFS, below the fit amplitude of "
                        f"{goal.fit_dbfs:g} dBFS")

    # the model at each corner, at the study amplitude
    results = {}
    for name, corner in corners.items():
        conditions = corner_conditions(goal, figures["ota1"][name], figures["ota2"][name], counts, unit, corner)
        found = averaged(sine(goal.study_dbfs, goal.vref), counts.coefficients(), conditions)
        results[name] = {"sndr_db": found.sndr_db, "sfdr_db": found.sfdr_db, "sndr_low_db": found.sndr_low_db,
                         "sndr_high_db": found.sndr_high_db}
    return LoopDesign(targets=goal, capacitors=counts, unit_length_um=length, unit_f=unit, range1_v=range1,
                      range2_v=range2, range_corner=range_corner, peak1_v=found1, peak2_v=found2,
                      stable_dbfs=stable, noise_temperature_c=hottest,
                      sampled_noise_v=sampled_noise(counts.cs1 * unit, hottest, goal.osr), corners=results)


def sampled_noise(sampling_f, temperature_c, osr):
    """In-band, input-referred noise of the switches that sample onto Cs1, in V."""
    return math.sqrt(SWITCH_SAMPLES * kt_over_c(sampling_f, temperature_c) / osr)


def loop_toml(design, first_line):
    goal = design.targets
    c = design.coefficients
    counts = design.capacitors
    lines = [f"# {first_line}", "", "[loop]"]
    lines += [f"c1 = {number(c.c1)}", f"c2 = {number(c.c2)}", f"a1 = {number(c.a1)}", f"a2 = {number(c.a2)}",
              f"b0 = {number(c.b0)}", f"vref = {number(goal.vref)}", f"sample_rate_hz = {number(goal.sample_rate)}",
              f"band_hz = {number(goal.band)}", f"osr = {number(goal.osr)}",
              f"stable_amplitude_dbfs = {number(design.stable_dbfs)}"]
    lines += ["", "[range]", f'corner = "{design.range_corner}"', f"ota1_v = {number(design.range1_v)}",
              f"ota2_v = {number(design.range2_v)}", f"margin = {number(goal.margin)}",
              f"fit_amplitude_dbfs = {number(goal.fit_dbfs)}", f"v1_peak_v = {number(design.peak1_v, 4)}",
              f"v2_peak_v = {number(design.peak2_v, 4)}"]
    lines += ["", "[unit]", f"width_um = {number(goal.plate_width_um)}",
              f"length_um = {number(design.unit_length_um)}", f"capacitance_ff = {number(design.unit_f * 1e15, 4)}"]
    lines += ["", "[capacitors]"]
    lines += [f"{name} = {value}" for name, value in dataclasses.asdict(counts).items()]
    lines += ["", "[totals]", f"units = {2 * counts.units}",
              f"capacitance_pf = {number(2 * counts.units * design.unit_f * 1e12, 4)}",
              f"plate_height_um = {number(design.plate_height_um, 1)}", f"height_um = {number(design.height_um, 1)}"]
    lines += ["", "[noise]", f"temperature_c = {number(design.noise_temperature_c)}",
              f"budget_uv = {number(goal.sampled_noise_v * 1e6)}",
              f"budget_count = {number(goal.sampled_noise_count)}",
              f"switches_uv = {number(design.sampled_noise_v * 1e6, 2)}"]
    lines += ["", "# the model at the study amplitude, a power average over records of these noise seeds, with the",
              "# lowest and highest SNDR of single records", "[model]",
              f"seeds = [{', '.join(str(seed) for seed in RECORD_SEEDS)}]"]
    for name, figures in design.corners.items():
        lines += ["", f"[model.{name}]", f"sndr_db = {number(figures['sndr_db'], 1)}",
                  f"sndr_low_db = {number(figures['sndr_low_db'], 1)}",
                  f"sndr_high_db = {number(figures['sndr_high_db'], 1)}",
                  f"sfdr_db = {number(figures['sfdr_db'], 1)}"]
    return "\n".join(lines) + "\n"


def number(value, digits=None):
    return f"{round(value, digits) if digits is not None else value:.6g}"


def read_loop(path):
    """The coefficients and unit counts of a loop file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no loop design at {path}; `sail-sizer loop` writes it")
    try:
        data = tomllib.loads(path.read_text())
        counts = Capacitors(**{name: int(data["capacitors"][name]) for name in
                               (field.name for field in dataclasses.fields(Capacitors))})
        coefficients = Coefficients(**{name: float(data["loop"][name]) for name in ("c1", "c2", "a1", "a2", "b0")})
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"{path}: missing or bad field {error}") from None
    return data, counts, coefficients
