import time

import numpy as np

from sail_sizer import loop, measure


def timed(label, call):
    start = time.perf_counter()
    result = call()
    print(f"{label}: {time.perf_counter() - start:.2f} s")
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
    timed("ideal loop, one record", lambda: loop.simulate(wave, coefficients))
    timed("every non-ideality, one record", lambda: loop.simulate(wave, coefficients, every))
    timed("every non-ideality, 8 records at once", lambda: loop.simulate(np.tile(wave, (8, 1)), coefficients, every))
    run = loop.simulate(wave, coefficients, every)
    timed("spectrum of one record", lambda: loop.spectrum(run))
    timed("sail-sizer loop's choice from design/ota.toml", lambda: loop.choose(design_path="design/ota.toml"))


if __name__ == "__main__":
    main()
