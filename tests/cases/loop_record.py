# writes tests/cases/loop_record.npz, which was generated with the numpy sample loop of sail_sizer/loop.py at commit 4873614
from pathlib import Path

import numpy as np

from sail_sizer import loop

RECORD = Path(__file__).with_suffix(".npz")
LENGTH = 1024
IDEAL = loop.Coefficients.ciff(0.25, 0.25)


def laws():
    """A table for each of three records on the first integrator and one table for all on the second, both
    narrower than the steps and states they meet, so that the loop also reads them flat beyond their knots."""
    rng = np.random.default_rng(11)
    first = loop.Law(steps=(-0.8, -0.5, -0.3, 0.3, 0.5, 0.8), states=(-0.2, 0.0, 0.2),
                     errors=rng.uniform(-2e-3, 2e-3, (3, 6, 3)))
    second = loop.Law(steps=(-0.2, 0.0, 0.2), states=(-0.1, 0.0, 0.1), errors=rng.uniform(-5e-4, 5e-4, (3, 3)))
    return first, second


def cases():
    """The input, coefficients, conditions and noise seed of each case, by name."""
    wave = loop.sine(-6.0, length=LENGTH)
    batch = np.stack([wave, loop.sine(-3.0, length=LENGTH), loop.sine(-12.0, length=LENGTH)])
    first, second = laws()
    sampling = dict(sampling_f=0.2e-12)
    return {
        "ideal": (wave, IDEAL, loop.Conditions(), 0),
        "hysteresis": (wave, IDEAL, loop.Conditions(offset_v=2e-3, hysteresis_v=0.05), 0),
        "leak": (wave, IDEAL, loop.Conditions(
            first=loop.Integrator(gain_db=40.0, **sampling), second=loop.Integrator(gain_db=30.0)), 3),
        "noise": (batch, IDEAL, loop.Conditions(
            first=loop.Integrator(**sampling), second=loop.Integrator(sampling_f=20e-15),
            ota_noise=loop.OtaNoise(white_v=30e-9, corner_hz=1e5, bandwidth_hz=45e6)), (4, 5, 6)),
        "slew_and_bandwidth": (batch, IDEAL, loop.Conditions(
            first=loop.Integrator(slew_v_us=4.0, bandwidth_hz=45e6),
            second=loop.Integrator(slew_v_us=1.0, bandwidth_hz=30e6)), 0),
        "bandwidth": (wave, IDEAL, loop.Conditions(
            first=loop.Integrator(bandwidth_hz=20e6), second=loop.Integrator(bandwidth_hz=15e6)), 0),
        "slew": (wave, IDEAL, loop.Conditions(
            first=loop.Integrator(slew_v_us=4.0), second=loop.Integrator(slew_v_us=1.0)), 0),
        "range": (loop.sine(-2.0, length=LENGTH), IDEAL, loop.Conditions(
            first=loop.Integrator(range_v=0.1), second=loop.Integrator(range_v=0.02)), 0),
        "laws": (batch, IDEAL, loop.Conditions(first=loop.Integrator(law=first), second=loop.Integrator(law=second)),
                 (7, 8, 9)),
        "law_of_one_record": (wave, IDEAL, loop.Conditions(
            first=loop.Integrator(law=((-0.8, -0.4, 0.4, 0.8), (1e-3, -5e-4, 2e-3, 0.0))),
            second=loop.Integrator(law=second)), 0),
        "table_of_one_record": (wave, IDEAL, loop.Conditions(first=loop.Integrator(law=loop.Law(
            steps=first.steps, states=first.states, errors=first.errors[:1]))), 0),
        "every": (batch, IDEAL, loop.Conditions(
            temperature_c=125.0,
            first=loop.Integrator(gain_db=50.0, range_v=0.2, slew_v_us=4.0, bandwidth_hz=45e6, law=first, **sampling),
            second=loop.Integrator(gain_db=45.0, range_v=0.05, bandwidth_hz=40e6, law=second, sampling_f=20e-15),
            ota_noise=loop.OtaNoise(white_v=15e-9, corner_hz=5e4, bandwidth_hz=45e6), offset_v=1e-3,
            hysteresis_v=1e-3), (1, 2, 3)),
        "unstable": (wave, loop.Coefficients(c1=0.25, c2=0.25, a1=2.0, a2=16.0), loop.Conditions(), 0),
    }


def main():
    arrays = {}
    for name, (x, coefficients, conditions, seed) in cases().items():
        run = loop.simulate(x, coefficients, conditions, seed)
        arrays[f"{name}.bits"] = run.bits.astype(np.int8)
        arrays[f"{name}.v1"] = run.v1
        arrays[f"{name}.v2"] = run.v2
    np.savez_compressed(RECORD, **arrays)


if __name__ == "__main__":
    main()
