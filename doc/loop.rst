Loop
====

The slice converts with a single-bit second-order CIFF loop, the form of "A Single-Bit 2nd-Order Delta-Sigma Modulator with 10-µm Column-Pitch for a Low Noise CMOS Image Sensor" (section 2.1). Two delaying integrators with coefficients c1 and c2 follow each other, the input is fed forward to the quantizer, and the quantizer decides on b0 x + a1 v1 + a2 v2. With a1 c1 = 2, a2 c1 c2 = 1 and b0 = 1 the noise transfer function is (1 - z^-1)^2 and the signal transfer function is 1, so the integrators carry only shaped quantization noise. ``sail-sizer loop`` chooses the coefficients and the capacitors that realise them, and writes ``design/loop.toml``. The same model later turns the transistor-level integrator laws of the slice into SNDR.

Voltages in this document are differential. Full scale is plus or minus vref, the difference vrefp - vrefn of 0.6 V.

Design
------

The first integrator samples the input on Cs1 in P1 and integrates Cs1 (x - vref d) onto Ci1 in P2. The second samples v1 on Cs2 in P1 and integrates it onto Ci2 in P2. The comparator decides at the end of P1 from the summing network Cf0, Cf1 and Cf2, which takes x, v1 and v2. Each capacitor is a whole number of one unit cap_cmim, so the coefficients are ratios of whole numbers.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Ratio
     - Value
   * - c1
     - Cs1 / Ci1
     - 17 / 68 = 0.25
   * - c2
     - Cs2 / Ci2
     - 1 / 3 = 0.333
   * - a1
     - Cf1 / Cf0
     - 8 / 1 = 8
   * - a2
     - Cf2 / Cf0
     - 12 / 1 = 12
   * - b0
     - the input's share of the summing node, the reference of the others
     - 1

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Unit capacitor
     - cap_cmim plate of 8 x 3.52 um, 43.16 fF at cap_typ
   * - Units on each side
     - Cs1 17, Ci1 68, Cs2 1, Ci2 3, Cf0 1, Cf1 8, Cf2 12
   * - Cs1 and Ci1
     - 0.734 pF and 2.935 pF
   * - Both sides
     - 220 units, 9.50 pF
   * - Height of one column of 8 um plates
     - 1152.8 um with 1.72 um between plates, 774 um of plate alone
   * - Largest stable amplitude
     - -0.5 dBFS

All figures are those of the committed ``design/loop.toml``. The capacitors exceed the plan's 8.5 pF because c1 and c1 c2 had to be smaller than the plan expected. The summing network needs Cf2 = 12 Cf0, so it alone takes 21 units a side. One column of these plates is taller than the 970 um of the stretch row ``height``; the plates must sit over the transistors, and the unit arrays may share their Metal5 and TopMetal1 between units of one capacitor, which the layout of the slice decides. The 1.72 um between plates keeps the TopMetal1 of two neighbouring PCells 1.64 um apart (TM1.b); it is an estimate that no DRC run has checked yet.

Choice of the coefficients
--------------------------

The integrators must stay inside the OTA's linear output range at the worst corner. The range is read from the predicted ``swing_v`` of each OTA in ``design/ota.toml``, which is the swing per side before a cascode leaves saturation. The recycling OTAs predict 160 and 162 mV a side at ss_hot, so the integrators have 320 and 324 mV of differential range. The targets in ``targets/loop.toml`` keep a margin of 10 % below that range, at an input of -2 dBFS over 2^16 samples.

A coefficient scales its own state and nothing else: with the gains of the CIFF form, v1 is c1 times the first state of the loop with c1 = c2 = 1, and v2 is c1 c2 times its second state, while the bits stay the same. One run of that loop at -2 dBFS gives peaks of 1.78 and 5.64 references, so c1 must stay below 0.270 and c1 c2 below 0.0862.

The sampling capacitor comes from the noise budget of the plan, whose line of 12 uV in 12 kHz at 125 C counts 8 kT/Cs1 of noise power a period. This gives Cs1 of at least 0.733 pF. The sizer then tries every count of units for Cs1 up to 24, with the unit that gives that Cs1, and every count of Ci1, Cs2 and Ci2 near the largest coefficients allowed. Cf0, Cf1 and Cf2 are the smallest whole numbers with a1 c1 = 2 and a2 c1 c2 = 1 exactly. The sets are taken in the order of the height of their capacitors, and the first whose model, with the noise, finite gain and settling of the worst corner and without clipping, keeps both peaks inside the margin is chosen. The chosen loop reaches 262.4 mV on v1 and 274.4 mV on v2 against 297 and 298.8 mV allowed. Eight counts of Ci1 are tried above the least that c1 allows; with four, the ranges of the present OTA sizing left c1 = 0.25 out of reach with the smaller units, and the first set that fitted was 60 um taller. A sweep of the input from -6 to +1 dBFS in steps of 0.25 dB then finds the largest amplitude at which no state runs past 20 references, scaled by the coefficients before it. The choice stops with an error, and writes nothing, when the OTA sizing is missing, when the loop runs away at the fit amplitude, when no set within 120 units a side fits the ranges, or when the chosen loop runs away below the fit amplitude.

Noise
-----

The model counts the noise of the switches and of the OTA apart. Each side samples kT/Cs1 at the end of sampling and again at the end of integration, so the switches give 4 kT/Cs1 of differential noise power a period, 8.48 uV in the band at 125 C. The plan's budget counts twice that, and the difference is held for OTA1's thermal noise, which the model adds on its own. An ngspice noise run of one sampling switch and a cap_cmim of 8 x 10 um at 125 C, integrated to 100 GHz, gives 1.4 % more than kT/C. ``tests/test_loop.py`` holds it within 10 %.

OTA1's input-referred noise enters the first integrator's input. Its white part is sampled through the closed-loop bandwidth of the integration phase, beta times GBW with beta = Ci1 / (Ci1 + Cs1 + Cin), so every alias of that response folds into the band. The model draws it as a sampled single-pole process, whose in-band density is the white density times the square root of (pi f / fs) coth(pi f / fs), where f is the closed-loop bandwidth. Its 1/f part has the corner frequency at which it equals the white density, and is drawn by shaping white noise in frequency over each record. In ``sail-sizer loop`` both parts come from the sizer's predictions of ``noise_uv`` and ``flicker_uv`` from 150 Hz to 12 kHz at each corner. Cs2 samples 4 kT/Cs2 in the same way, which the first integrator's gain shapes out of the band.

The table below was taken from the extracted ota1 of the first release's sizing and was not repeated for the present one, whose ota1 gives 23.01 uV at tt and 29.83 uV at ss_hot in all against 19.36 and 25.67 uV (OTA datasheet, Noise). The .noise run of ``benches/ota_ac.sp`` on the netlists that ``signoff extract`` writes was run at each corner with its input noise spectrum written out from 150 Hz to 2 MHz, and the spectrum was fitted with a white density and a 1/f corner. The closed-loop bandwidth is beta times the unity-gain frequency of the same run, with Cin from ``design/ota.toml``. The fit reproduces the integrated noise of the run within 0.02 uV.

.. list-table::
   :header-rows: 1

   * - In 12 kHz, uV
     - tt
     - ss_hot
     - ff_cold
   * - switches on Cs1
     - 7.37
     - 8.48
     - 6.49
   * - OTA1 white density, nV per root Hz
     - 12.01
     - 16.00
     - 9.52
   * - closed-loop bandwidth, MHz
     - 70.8
     - 54.6
     - 87.3
   * - OTA1 thermal, folded
     - 6.21
     - 7.26
     - 5.46
   * - OTA1 flicker, corner at 591, 586 and 621 kHz
     - 19.33
     - 25.63
     - 15.70
   * - root sum of squares
     - 21.59
     - 27.96
     - 17.85
   * - SNR at -6 dBFS by hand
     - 79.87 dB
     - 77.62 dB
     - 81.52 dB
   * - model with these noise figures, SNDR averaged over 8 records
     - 80.17 dB
     - 77.92 dB
     - 81.81 dB

The model lies 0.3 dB above the hand calculation at each corner. The measurement sets aside the DC bin and its neighbour, which hold the lowest part of the 1/f noise, and the ideal loop's own quantization noise lies near 110 dB. Flicker noise is three quarters of the power or more, and it is twice its budget, which the chopper of the first integrator is to mend.

Model
-----

``loop.simulate`` runs the loop over one record or a batch of records of the differential input in volts, and returns the bits, both states and whether each run stayed bounded. Every non-ideality is an argument and is left out when it is not given. The noise comes from NumPy's generator with the seed given, or, for a batch, from a sequence of seeds, one a record.

.. list-table::
   :header-rows: 1

   * - Non-ideality
     - Argument
     - Model
   * - finite OTA gain
     - ``Integrator.gain_db``
     - pole (1 + 1/A) / (1 + (1 + c)/A) and gain 1 / (1 + (1 + c)/A) of the integrator, whose DC gain is then A
   * - clipping
     - ``Integrator.range_v``
     - the state is held within plus or minus the range
   * - slew limit
     - ``Integrator.slew_v_us``
     - the output slews until the rest of its step is within one time constant, then settles on the pole
   * - settling
     - ``Integrator.bandwidth_hz``
     - one pole at the closed-loop bandwidth over the 42 ns of the integration phase
   * - sampled thermal noise
     - ``Integrator.sampling_f``
     - 4 kT/Cs a period at the integrator's input, at ``Conditions.temperature_c``
   * - OTA noise
     - ``Conditions.ota_noise``
     - white density, 1/f corner and closed-loop bandwidth, as above
   * - coefficient errors
     - ``Coefficients.with_errors``
     - each coefficient scaled by one plus its relative error
   * - comparator offset and hysteresis
     - ``Conditions.offset_v``, ``Conditions.hysteresis_v``
     - referred to the input; the bit changes only when the summing node passes the offset by half the hysteresis

The model leaves out the OTA's wrong-way jump at the start of the integration phase and any settling error that is not linear in the step. A measured law brings it in: ``Integrator.law`` takes a ``loop.Law``, a table of the error in volts of step against the step and the integrator's output before the step, bilinear between its knots and flat beyond them, and adds its value to each step. The OTA's bench ota_settle plays such a law through the model, and the integrator laws fitted on the slice's transistor-level run are to do the same for the slice. It also leaves out charge injection and clock feedthrough of the switches, their signal-dependent resistance, the capacitors' voltage dependence and random mismatch other than given coefficient errors, the parasitic capacitance at the summing node and the comparator's input, the summing network's own kT/C, the noise of OTA2, of the references and of the comparator, and the settling of the references.

At each corner of the specification, with the predicted gain, range, bandwidth and noise of both OTAs and a sine at -6 dBFS, the model gives the figures below (``design/loop.toml``). They are predictions from the sizer's figures and the loop, not sign-off figures.

With 1/f noise, one record of 2^16 samples reads an SNDR that depends on its seed by several dB, because most of that noise falls in the few lowest bins of the band (design review, case 29). Each figure is therefore a power average over eight records whose noise comes from the seeds 1 to 8, one seed a record, so that a record's noise is the same whatever batch it runs in (``loop.averaged``). The noise power of each record relative to the tone is averaged, and the lowest and highest SNDR of single records are given beside the average.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - SNDR, dB, average of 8 records
     - 78.9
     - 76.8
     - 80.6
     - 78.9
     - 78.9
   * - SNDR of single records, dB
     - 77.6 to 81.6
     - 75.4 to 79.6
     - 79.3 to 83.3
     - 77.6 to 81.6
     - 77.6 to 81.6
   * - SFDR, dB, average of 8 records
     - 87.0
     - 84.8
     - 88.8
     - 87.0
     - 87.0

The SFDR here is the greatest line of the noise floor, since the model has no distortion of its own at these settings. At ss_hot the model falls under the 78 dB of the row sndr, because the recycling OTA1's flicker noise, 30.0 uV predicted there, is two and a half times its budget (OTA datasheet, Noise); the pending row of sndr says so. The sizing of the first release, with 25.9 uV predicted, gave 77.9 dB there.

Spectrum measurement
--------------------

``measure.analyse`` takes a record and returns SNDR, SNR, SFDR, ENOB and the tone's level in dBFS; ``measure.bitstream`` first checks that the record is a bitstream of -1 and +1, or of 0 and 1.

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
   * - record
     - at least 2^16 finite real samples at 10 MHz; an empty, short, non-numeric or, for a bitstream, non-binary record fails
   * - tone
     - the bin nearest 3.5 kHz that is prime to the record's length, bin 23 (3509.5 Hz) of 2^16, so that HD2 and HD3 fall in the band; the strongest line in the band must lie on it
   * - window
     - periodic Hann; a coherent line fills its own bin and one on each side
   * - band
     - bins 0 to 78, up to 11.90 kHz
   * - set aside
     - DC with its neighbour, and the tone's three bins; their noise is filled in with the mean of the noise bins
   * - SNDR
     - the tone's bins against every other bin of the band
   * - SNR
     - as SNDR, with the harmonics' bins filled in like the bins set aside
   * - SFDR
     - the tone against the greatest local peak of the band with its two neighbours; a peak whose centre lies past the band is not counted
   * - ENOB
     - (SNDR - 1.76) / 6.02

A tone on the first bin past the band still leaks a sixth of its power into the band's last bin, which counts in SNDR and SNR, since the Hann window's main lobe is three bins wide. ``measure.average`` takes the spectra of eight records or more of one tone and averages, for each of SNDR, SNR and SFDR, the power of the noise, distortion or spur relative to the tone. Fewer records, records of another tone or band, or anything but spectra make it fail. The tests in ``tests/test_measure.py`` and ``tests/test_loop.py`` hold the measurement against a hand calculation of an ideal modulator with white noise added (within 0.5 dB, eight records), the averaged SNDR of the loop with white input noise 70 dB under the tone (within 0.3 dB), averages of eight records of a 1/f case that spread less than half as much as single records, a third harmonic of -70 dBc (within 1 dB), spurs on both sides of the band edge, two unequal spurs in both orders, and bad records.

Benchmark
---------

The sample loop of ``loop.simulate`` runs compiled by Numba, one record after another, while the noise and everything around the loop stay in NumPy. Numba was chosen because it compiles the loop as written, in plain Python, with no build step and no compiler in the project's environment. The compiled loop follows the NumPy loop's order of operations and takes neither fast-math nor parallel options, so it gives exactly the same bits and states. ``simulate(..., compiled=False)`` runs the NumPy loop, which stays as the reference. ``tests/cases/loop_record.npz``, written by ``tests/cases/loop_record.py`` from the NumPy loop before the compiled one existed, holds the bits and states of 13 cases that reach every branch of the loop, and ``tests/test_loop.py`` holds both loops to it bit for bit. The compiled loop is cached in ``sail_sizer/__pycache__``, and the first call of a new environment compiles it in about 1.5 s.

``.venv/bin/python benchmarks/loop.py`` times the model with one thread, on this machine while it ran nothing else:

.. list-table::
   :header-rows: 1

   * - Run of 2^16 samples
     - NumPy loop, s
     - Compiled loop, s
   * - ideal loop, one record
     - 0.836
     - 0.003
   * - every non-ideality, one record
     - 2.544
     - 0.012
   * - every non-ideality, 8 records at once
     - 2.644
     - 0.070
   * - spectrum of one record
     - 0.011
     -
   * - the whole choice of ``sail-sizer loop``
     -
     - 1.148

With every non-ideality most of the compiled run is the noise, which is drawn in NumPy.
