import time

import numpy as np

from sail_sizer import loop, measure


def timed(label, call):
    start = time.perf_counter()
    result = call()
    print(f"{label}: {time.perf_counter() - start:.3f} s")
    return result


def main():
    coefficients = loop.Coefficients.ciff(0.25, 0.25)
    wave = loop.sine(-6.0)
    every = loop.Conditions(
        temperature_c=125.0,
        first=loop.Integrator(gain_db=70.0, range_v=0.3, slew_v_us=40.0, bandwidth_hz=45e6, sampling_f=0.73e-12),
        second=loop.Integrator(gain_db=70.0, range_v=0.3, bandwidth_hz=40e6, sampling_f=49e-15),
        ota_noise=loop.OtaNoise(white_v=15e-9, corner_hz=50e3, bandwidth_hz=45e6), offset_v=1e-3,
        hysteresis_v=1e-3)
    print(f"{measure.RECORD} samples a record, one thread")
    # the first compiled call compiles the loop, or loads it from the cache in sail_sizer/__pycache__
    timed("first compiled call, 64 samples", lambda: loop.simulate(wave[:64], coefficients, every))
    runs = [("ideal loop, one record", wave, loop.Conditions()), ("every non-ideality, one record", wave, every),
            ("every non-ideality, 8 records at once", np.tile(wave, (8, 1)), every)]
    for label, inputs, conditions in runs:
        timed(f"{label}, numpy", lambda: loop.simulate(inputs, coefficients, conditions, compiled=False))
        timed(f"{label}, compiled", lambda: loop.simulate(inputs, coefficients, conditions))
    run = loop.simulate(wave, coefficients, every)
    timed("spectrum of one record", lambda: loop.spectrum(run))
    timed("sail-sizer loop's choice from design/ota.toml", lambda: loop.choose(design_path="design/ota.toml"))


if __name__ == "__main__":
    main()
