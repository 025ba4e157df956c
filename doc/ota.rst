OTA
===

The two integrators of the slice each have a fully differential folded-cascode OTA with a PMOS input pair. The cells are ``ota1`` for the first integrator and ``ota2`` for the second. Both come from one description, ``cells.ota``, which gives the schematic and the layout, and from one sizing, ``design/ota.toml``.

Design
------

The input pair feeds the two fold nodes, where NMOS current sinks and NMOS cascodes meet. The NMOS cascodes are gain-boosted. Each booster is a single-ended current-mirror amplifier with a PMOS input pair, since the fold nodes sit near 0.2 V, below an NMOS threshold. It senses its fold node against ``vrn`` and drives its cascode gate, which carries an NMOS gate capacitor that sets the booster's unity-gain frequency to 25 MHz. The PMOS cascodes are not boosted, because the sizing predicts more than 66 dB at every corner without it; their gates are on ``vrp``. The sinks take their gate from ``cmc``, so the CMFB of the integrator, or the ideal loop of a bench, sets the output common mode through them. The PMOS current sources, the tail and the boosters' tails mirror the diode on ``vbp``, and the diode on ``vbn`` gives the CMFB its reference.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``vdd``, ``vss``
     - supply
   * - ``inp``, ``inn``
     - inputs, at vcmi in the integrator
   * - ``outp``, ``outn``
     - outputs, at vcmo
   * - ``cmc``
     - gate of the NMOS sinks, the control input of the output common mode
   * - ``vbp``
     - PMOS bias diode, fed by a current of ``bias_ua`` drawn out of the cell
   * - ``vbn``
     - NMOS bias diode, fed by a current of ``bias_ua`` into the cell
   * - ``vrn``
     - reference of the NMOS cascodes' boosters, the voltage the fold nodes are held at
   * - ``vrp``
     - gate of the PMOS cascodes, vdd less ``vrp_drop``

The bias voltages, currents and loads that the benches use are those of ``design/ota.toml`` and reach the benches through ``design/ota_bias.spice``. Both OTAs share vcmo, ``vrn`` and ``vrp``, so the sizing of ``ota2`` keeps the first one's bias voltages and PMOS cascode density.

Sizing
------

``sail-sizer size`` reads the targets of ``targets/ota.toml`` and the gm/ID tables, and searches over the currents, lengths and gm/ID of the parts. For each candidate it sizes every part at the design corner, solves the operating point at each corner from the tables (including each booster's balance and the uneven current split that its mirrors cause), and predicts the figures at each corner. Gain, GBW and phase margin come from a nodal analysis of the half circuit in which every device is stamped with its gm, gmb, gds, PSP's charge derivatives, overlap and junction capacitances. Noise comes from the same analysis, as every device's thermal and flicker drain noise carried to the output and referred to the input. The search is a coordinate search from a designer's starting point, and it keeps the candidate of least gate area that meets every target. A target that no candidate meets, a missing table or an unknown corner stops the sizer with an error, and it then writes nothing.

.. list-table::
   :header-rows: 1

   * - Target
     - ota1
     - ota2
   * - GBW into the effective load, every corner
     - 60 MHz into 0.9 pF
     - 45 MHz into 0.4 pF
   * - Tail current
     - at least 36 uA
     - at least 14 uA
   * - Gain, every corner
     - at least 66 dB
     - at least 66 dB
   * - Phase margin, every corner
     - at least 61.5 deg
     - at least 61.5 deg
   * - Supply current, boosters included, bias diodes not
     - at most 97 % of 75 uA
     - at most 97 % of 30 uA
   * - Flicker noise from 150 Hz to 12 kHz at tt
     - at most 12 uV
     - at most 40 uV
   * - Swing per side at ss_hot
     - at least 0.15 V
     - at least 0.15 V

The load of ``ota2`` is an estimate of the second integrator's summing network, comparator and CMFB, to be replaced by the loop's capacitors. The phase-margin target lies 1.5 deg above the specification's 60 deg, and the current target 3 % under the budget, for the layout and for the prediction's error.

The main parts of the two cells, from ``design/ota.toml``, are below. Widths are totals over all instances.

.. list-table::
   :header-rows: 1

   * - Part
     - ota1 W/L (um), current
     - ota2 W/L (um), current
   * - input pair, each side
     - 99.2/0.5, 24.3 uA
     - 22.7/0.5, 8.4 uA
   * - tail
     - 46.2/1, 48.6 uA
     - 15.92/1, 16.8 uA
   * - NMOS sink, each side
     - 29.88/2, 32.8 uA
     - 5.43/1, 11.3 uA
   * - NMOS cascode, each side
     - 6.24/0.3, 8.5 uA
     - 2.15/0.3, 2.9 uA
   * - PMOS cascode, each side
     - 3.24/0.3, 8.5 uA
     - 1.12/0.3, 2.9 uA
   * - PMOS source, each side
     - 8.08/1, 8.5 uA
     - 2.8/1, 2.9 uA
   * - booster input, each
     - 4.42/2, 0.63 uA
     - 2.26/1, 0.63 uA

vcmo is 0.51 V, ``vrn`` 0.197 V and ``vrp_drop`` 0.756 V.

Predictions against the schematic
---------------------------------

``sail-sizer check`` (run by ``make``) simulates ``benches/ota_ac.sp`` on the two schematics at every corner and compares each figure with the prediction in ``design/ota.toml``. The tool promises a gain within 2 dB, a GBW within 10 %, a phase margin within 5 deg and a current within 5 %; a figure outside these is a miss, printed by the check and listed in ``tests/cases/prediction_misses.toml``, where ``tests/test_predictions.py`` keeps it as an expected failure. The run on the committed sizing gave no miss.

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - Gain dB, predicted / simulated
     - GBW MHz
     - PM deg
     - Current uA
     - Noise uV
   * - ota1 tt
     - 75.94 / 75.68
     - 80.04 / 80.69
     - 68.20 / 68.88
     - 70.22 / 70.82
     - 11.99 / 11.98
   * - ota1 ss_hot
     - 68.72 / 68.43
     - 60.14 / 60.55
     - 70.15 / 70.77
     - 69.59 / 70.07
     - 15.05 / 15.04
   * - ota1 ff_cold
     - 79.88 / 79.54
     - 97.96 / 98.84
     - 66.72 / 67.39
     - 71.31 / 72.17
     - 9.91 / 9.90
   * - ota1 sf
     - 76.72 / 76.42
     - 80.31 / 80.91
     - 68.16 / 68.84
     - 70.62 / 71.32
     - 11.90 / 11.89
   * - ota1 fs
     - 74.93 / 74.69
     - 79.92 / 80.62
     - 68.25 / 68.93
     - 69.83 / 70.36
     - 12.08 / 12.05
   * - ota2 tt
     - 73.09 / 72.91
     - 59.42 / 59.95
     - 74.76 / 74.93
     - 27.98 / 28.73
     - 29.19 / 29.27
   * - ota2 ss_hot
     - 66.37 / 66.08
     - 45.28 / 45.41
     - 75.37 / 75.49
     - 27.61 / 28.18
     - 35.82 / 35.97
   * - ota2 ff_cold
     - 76.96 / 76.72
     - 72.14 / 73.18
     - 73.83 / 74.07
     - 28.53 / 29.62
     - 24.39 / 24.49
   * - ota2 sf
     - 73.72 / 73.50
     - 59.64 / 60.32
     - 74.67 / 74.85
     - 28.12 / 29.00
     - 29.14 / 29.23
   * - ota2 fs
     - 72.31 / 72.11
     - 59.33 / 59.74
     - 74.87 / 75.03
     - 27.82 / 28.50
     - 29.22 / 29.30

The largest differences are 0.34 dB of gain, 1.4 % of GBW, 0.68 deg of phase margin and 3.8 % of current, the last at ota2 ff_cold. The output swing is compared with its DC sweep below.

After extraction
----------------

``signoff run signoff/slice.toml`` judges the two cells on the netlists it extracts from their layouts. In the run of this release its verdict was SIGNOFF OPEN, with drc, lvs, pex, lef, rebuilt and faults passed and only the locked rows of the parts not built yet open.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst value
     - Worst corner
     - Margin
   * - ota_gain
     - at least 60 dB
     - 66.08 dB
     - ss_hot, ota2
     - 6.08 dB
   * - ota_pm
     - at least 60 deg
     - 63.44 deg
     - ff_cold, ota1
     - 3.44 deg
   * - ota_gain_mismatch
     - at least 60 dB in each of 20 samples
     - 72.69 dB
     - tt sample 8
     - 12.69 dB
   * - ota_vin_cm
     - 0.345 to 0.355 V
     - 0.35005 V
     - ff_cold
     - 4.95 mV
   * - ota_swing
     - at least 150 mV
     - 179.3 mV
     - ss_hot, ota1
     - 29.3 mV

``sail-sizer characterise --netlists build/signoff/slice/netlists`` runs the same benches on those extracted netlists and gives the figures of each cell. Against the schematic, extraction costs about 4 deg of phase margin in both cells and leaves the gain within 0.1 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 gain dB, PM deg, UGF MHz
     - ota2 gain dB, PM deg, UGF MHz
   * - tt
     - 75.68, 64.89, 79.92
     - 72.91, 71.31, 58.16
   * - ss_hot
     - 68.44, 66.87, 60.49
     - 66.08, 72.63, 44.06
   * - ff_cold
     - 79.54, 63.44, 97.81
     - 76.72, 70.37, 70.96
   * - sf
     - 76.42, 64.92, 80.24
     - 73.50, 71.32, 58.51
   * - fs
     - 74.69, 64.89, 79.78
     - 72.11, 71.32, 57.97

Output swing
------------

``benches/ota_range.sp`` closes each OTA's loop at DC and sweeps a differential offset in the feedback from the balanced point outwards, in each direction. The swing is half the differential output at which the incremental gain has fallen to half its peak, on the narrower side. The sizing predicts the swing as the distance from vcmo to where a cascode reaches its saturation voltage, which is the more cautious measure.

.. list-table::
   :header-rows: 1

   * - ss_hot
     - Predicted
     - DC sweep, extracted
   * - ota1
     - 150 mV
     - 179.3 mV
   * - ota2
     - 150 mV
     - 183.6 mV

The loop's coefficients are fitted to the predicted swing with a margin of 10 % (loop document), which leaves each integrator at least 45 mV a side below the swing of the DC sweep at ss_hot.

Noise
-----

The input-referred noise from 150 Hz to 12 kHz is taken from the .noise run of ``ota_ac``. ngspice's ``inoise_total`` is wrong for the kit's OSDI devices, by several orders of magnitude, so the bench integrates the input noise spectrum itself. Flicker noise dominates. ota1 gives 11.98 uV at tt, within the 12 uV of the budget, and 15.04 uV at ss_hot, where the input pair, the sinks and the boosters' small devices all add more. The sizer holds the flicker target at the design corner only, since no candidate within the current budget meets it at ss_hot; the loop model takes OTA1's noise from its .noise run at each corner.

Settling
--------

``benches/ota_settle.sp`` puts ota1 in the integration phase of the first integrator, with the plan's Cs1 of 0.75 pF, Ci1 of 2.5 pF and 0.3 pF of next-stage load per side, and steps the bottom plates of Cs1 by the largest step at -6 dBFS, 0.9 V differential. The settling time is measured from the step to the last time the differential output lies outside 0.1 % of its step about its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - Settling time, extracted ota1
     - 161.1 ns
     - 158.1 ns
     - 144.0 ns
     - 160.4 ns
     - 161.3 ns

The budget of 44 ns is not met at any corner. The step first moves the output about 0.4 V the wrong way through Cs1 and Ci1, and the input pair then steers the whole tail into one fold node. That side's NMOS cascode turns off, its booster saturates, and the output slews on the 8.5 uA of the branch until the booster recovers. A sizing with the branch at half the tail, which keeps the cascodes on, still took 77 to 96 ns at tt and ss_hot and draws 102 uA. The settling therefore rests on the integrators, whose capacitors set both the step and the jump; the design review lists it.

Crossings
---------

The crossings of the operating range are in the crossings document.

Layout
------

The cells are drawn by ``sail-sizer layouts`` through the kit's ``SG13_dev`` PCells, one PCell for each device of the description, in rows from the bottom up: the boosters' NMOS, the boosters' PMOS, the input pair, the sinks and NMOS cascodes, and the PMOS cascodes, sources, tail and bias diode. This keeps the fold nodes and the boosters' inner nets short; the boosters' outputs run the furthest and carry their gate capacitors anyway. Each run of rows of one kind is a well region with its own taps. Nets run on Metal3 tracks and devices reach them on Metal2; Metal4 and above stay free.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width
     - Height
     - Wiring after extraction
   * - ota1
     - 50
     - 9.5 um
     - 159.2 um
     - 397 fF
   * - ota2
     - 36
     - 9.5 um
     - 94.6 um
     - 184 fF

Together the two cells take 254 um of the slice's height.
