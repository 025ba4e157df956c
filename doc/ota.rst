OTA
===

The two integrators of the slice each have a fully differential folded-cascode OTA with a PMOS input pair. The cells are ``ota1`` for the first integrator and ``ota2`` for the second. Both come from one description, ``cells.ota``, which gives the schematic and the layout, and from one sizing, ``design/ota.toml``.

Design
------

Each OTA is a current-recycling folded cascode. Every input is split into two equal PMOS devices. One feeds its own side's fold node directly. The other, the cross device, feeds an NMOS diode, and the sink that mirrors this diode with a ratio K pulls the opposite fold node. A differential input therefore moves each fold node's current by (1 + K) times one device's transconductance, and when the largest step steers the whole tail to one side, that side's sink draws K times half the tail while the other side's sink stops. The slewing current each way then exceeds the quiescent branch current, which a class-A folded cascode cannot do within the budget. The cut-off side's NMOS cascode turns off by design.

The NMOS cascodes are gain-boosted. Each booster is a single-ended current-mirror amplifier with a PMOS input pair, since the fold nodes sit near 0.2 V, below an NMOS threshold. It senses its fold node against ``vrn`` and drives its cascode gate directly; the gate's own capacitance sets its unity-gain frequency. Its short devices keep its inner poles well above that frequency. The PMOS cascodes are not boosted, because the sizing predicts more than 66 dB at every corner without it; their gates are on ``vrp``. The PMOS current sources take their gate from ``cmc``, so the CMFB of the integrator, or the ideal loop of a bench, sets the output common mode through them. The tail and the boosters' tails mirror the diode on ``vbp``. The diode on ``vbn`` serves the bias network and the CMFB as a reference.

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
     - gate of the PMOS current sources, the control input of the output common mode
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

``sail-sizer size`` reads the targets of ``targets/ota.toml`` and the gm/ID tables, and searches over the currents, lengths, gm/ID and mirror ratio of the parts. For each candidate it sizes every part at the design corner, solves the operating point at each corner from the tables (including each booster's balance and the uneven current split that its mirrors cause), and predicts the figures at each corner. Gain, GBW and phase margin come from a nodal analysis of the half circuit driven in differential mode, in which every device is stamped with its gm, gmb, gds, PSP's charge derivatives, overlap and junction capacitances; the recycling mirror's pole is part of it. Noise comes from the same analysis, as every device's thermal and flicker drain noise carried to the output and referred to the input.

The large-signal figures follow the plan's rules. For each candidate the sizer takes the currents at a fully steered DC point, the booster's unity gain, phase margin and inner poles with the cascode gate as its load, the booster's excursion to the rail and the time its whole tail takes to bring the gate back, and the settling time of the largest step. The settling starts from the final output step plus the wrong-way jump through Ci, slews at the current that both sides deliver over the integration-phase load, adds the booster's recovery, and ends with linear settling at the slower of the closed loop and the booster. The booster's phase margin is that of its loop, broken at the cascode gate, through the booster, the cascode as a follower and the fold node with the whole half circuit in place. A class-A candidate is refused when its steered cascode, with the sink and the tail each 3 sigma from their mirrors under the kit's mismatch parameters, keeps less than a quarter of its current.

The boosters' small devices and the recycling mirror's diode carry less capacitance than the wiring that reaches them, so the nodal analysis adds allowances taken from an extraction of an earlier layout of these cells: 6 fF on each booster output, 7 fF on each booster's inner nets, and on each mirror's diode net the ``mirror_wiring_ff`` of the cell's targets, 40 fF for the taller ota1 and 21 fF for ota2. Without them a first recycling layout lost 25 deg of phase margin on extraction (Variants tried). In the layout of this release the mirror's diode nets carry 28.3 and 29.0 fF of wiring in ota1, so that allowance is on the safe side.

The search is a coordinate search from a starting point given for each cell in ``targets/ota.toml``, which tries the recycling topology first, then boosted PMOS cascodes, then the class-A folded cascode. The cell's ``tail_ua`` serves twice. It is the least tail current that a candidate may carry at any corner, and the search tries tails of 1.2, 1.3, 1.4 and 1.5 times it besides the starting point's own. It keeps the candidate that meets every hard target, with the least flicker noise and then the least gate area. Flicker noise ranks the candidates but does not stop the sizer, and its misses are written into ``design/ota.toml`` as ``unmet``. A hard target that no candidate meets, a missing table or an unknown corner stops the sizer with an error, and it then writes nothing.

.. list-table::
   :header-rows: 1

   * - Target
     - ota1
     - ota2
   * - GBW into the integration phase's load, every corner
     - 60 MHz
     - 45 MHz
   * - Tail current, every corner
     - at least 30 uA
     - at least 6.5 uA
   * - Gain, every corner
     - at least 66 dB
     - at least 66 dB
   * - Phase margin, every corner
     - at least 63.5 deg
     - at least 63.5 deg
   * - Supply current, boosters included, bias diodes not
     - at most 97 % of 85 uA
     - at most 97 % of 28 uA
   * - Settling of the largest step to 0.1 %, every corner
     - at most 30 ns for 0.9 V
     - at most 40 ns for 0.27 V
   * - Booster unity gain, every corner
     - above the closed loop's bandwidth, below the fold node's pole
     - the same
   * - Booster phase margin and inner poles, every corner
     - at least 60 deg, at least twice its unity gain
     - the same
   * - Booster recovery from the rail, every corner
     - at most 6 ns
     - at most 6 ns
   * - Swing per side at ss_hot
     - at least 0.15 V
     - at least 0.15 V
   * - Flicker noise from 150 Hz to 12 kHz, every corner, ranking only
     - at most 12 uV
     - at most 40 uV

Each OTA's integration-phase circuit is written in the targets: Cs and Ci of ``design/loop.toml`` and the summing network's load with 0.1 pF for the CMFB capacitors. ota1 sees Cs1 0.7335 pF, Ci1 2.934 pF and 0.366 pF, ota2 Cs2 0.0489 pF, Ci2 0.1956 pF and 0.382 pF. The load of ``ota_ac`` is the next stage's load plus Ci in series with Cs and the OTA's input, 1.124 pF for ota1 and 0.446 pF for ota2. The phase-margin target lies 3.5 deg above the specification's 60 deg, and the current target 3 % under the budget, for the layout and for the prediction's error. The phase-margin target was 61.5 deg until the parts were drawn at the swept finger widths; the extracted ota1 of that sizing then came 1.7 to 2.0 deg under its prediction, with 59.71 deg at ff_cold, so it was raised by 2 deg. The booster's phase margin was added after a first recycling sizing, with boosters of L = 0.7 um and 50 deg, rang at 250 MHz in ota_settle (Variants tried).

The main parts of the two cells, from ``design/ota.toml``, are below. Widths are totals over all instances.

.. list-table::
   :header-rows: 1

   * - Part
     - ota1 W/L (um), fingers, current
     - ota2 W/L (um), fingers, current
   * - mirror ratio K
     - 2
     - 4
   * - input and cross devices, each of four
     - 42/0.5, 21 of 2 um, 11.25 uA
     - 5.5/0.5, 11 of 0.5 um, 1.95 uA
   * - tail
     - 78/2, 39 of 2 um, 45 uA
     - 20/3, 10 of 2 um, 7.8 uA
   * - recycling diode, each side
     - 3/0.5, 3 of 1 um, 11.25 uA
     - 0.5/0.5, 1 of 0.5 um, 1.95 uA
   * - sink, each side
     - 6/0.5, 6 of 1 um, 22.5 uA
     - 2/0.5, 4 of 0.5 um, 7.8 uA
   * - NMOS cascode, each side
     - 8/0.3, 4 of 2 um, 11.25 uA
     - 3.5/0.5, 7 of 0.5 um, 5.85 uA
   * - PMOS cascode, each side
     - 66/1, 33 of 2 um, 11.25 uA
     - 34/1, 17 of 2 um, 5.85 uA
   * - PMOS source, each side
     - 20/2, 10 of 2 um, 11.25 uA
     - 16/3, 8 of 2 um, 5.85 uA
   * - booster tail, each
     - 6/2, 12 of 0.5 um, 4 uA
     - 5/3, 5 of 1 um, 2 uA
   * - booster input, each
     - 0.5/0.4, 1 of 0.5 um, 2 uA
     - 0.5/0.4, 1 of 0.5 um, 1 uA

The currents are those the sizing aims at. At the operating point the sinks, whose drains sit at the fold node, carry less than their diodes, so the branch comes to 7.6 to 8.6 uA in ota1 and 4.6 to 5.0 uA in ota2 over the corners. vcmo is 0.531 V, ``vrn`` 0.196 V and ``vrp_drop`` 0.619 V. The fingers are of the swept widths of the gm/ID tables (tool document, Finger width), so the tail of ota1 is drawn in 39 fingers of 2 um where the sizing of the first release drew 33 of 2.43 um.

Predictions against the schematic
---------------------------------

``sail-sizer check`` (run by ``make``) simulates ``benches/ota_ac.sp`` on the two schematics at every corner and compares each figure with the prediction in ``design/ota.toml``. The tool promises a gain within 2 dB, a GBW within 10 %, a phase margin within 5 deg and a current within 5 %; a figure outside these is a miss, printed by the check and listed in ``tests/cases/prediction_misses.toml``, where ``tests/test_predictions.py`` keeps it as an expected failure.

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - Gain dB, predicted / simulated
     - GBW MHz
     - PM deg
     - Current uA
     - Noise uV
   * - ota1 tt
     - 77.22 / 77.26
     - 91.53 / 94.78
     - 64.78 / 71.18
     - 78.93 / 79.14
     - 23.09 / 23.01
   * - ota2 tt
     - 78.84 / 78.88
     - 57.05 / 61.67
     - 64.80 / 75.63
     - 26.54 / 26.65
     - 60.24 / 60.15
   * - ota1 ss_hot
     - 71.85 / 71.55
     - 71.47 / 74.31
     - 64.96 / 71.52
     - 78.65 / 78.86
     - 30.01 / 29.83
   * - ota2 ss_hot
     - 72.77 / 72.01
     - 45.14 / 48.77
     - 64.72 / 75.78
     - 26.49 / 26.59
     - 73.84 / 73.72
   * - ota1 ff_cold
     - 80.75 / 80.75
     - 110.25 / 114.27
     - 63.85 / 70.16
     - 79.90 / 80.12
     - 18.74 / 18.68
   * - ota2 ff_cold
     - 82.70 / 82.69
     - 67.68 / 73.45
     - 64.06 / 74.81
     - 26.67 / 26.78
     - 49.93 / 49.79
   * - ota1 sf
     - 77.42 / 77.45
     - 90.08 / 93.31
     - 64.93 / 71.29
     - 77.87 / 78.12
     - 23.13 / 23.07
   * - ota2 sf
     - 79.23 / 79.25
     - 55.80 / 60.41
     - 65.11 / 75.83
     - 26.05 / 26.18
     - 60.49 / 60.36
   * - ota1 fs
     - 77.04 / 77.10
     - 92.67 / 96.06
     - 64.75 / 71.12
     - 79.88 / 80.06
     - 23.09 / 22.97
   * - ota2 fs
     - 78.16 / 78.21
     - 58.09 / 62.73
     - 64.55 / 75.46
     - 26.96 / 27.05
     - 60.13 / 60.02

The phase margin is predicted with the layout's wiring allowances, so it lies 6.3 to 6.6 deg under the schematic for ota1 and 10.7 to 11.1 deg under it for ota2, whose small mirror diode the wiring slows most. These ten rows are the listed misses. The prediction is meant for the extracted cell (below). The gain lies within 0.8 dB, GBW within 8 % and the current within 0.5 %. With the tables of one finger width, ota2's gain had run 2.1 to 2.5 dB under the schematic's, a listed miss without a cause; the look-up at the drawn finger widths removed it.

After extraction
----------------

``signoff run signoff/slice.toml`` judges the two cells on the merged netlists of their extraction (tool document, Extracted netlists). In the clean-clone ``.ci/run`` of commit c7878a1, lock, drc, lvs, pex, lef, rebuilt and faults passed, every OTA row was met, and the verdict was SIGNOFF OPEN on the rows of the slice that are not built yet. The tables of this document are from that run, with the loads of the sizing. Since the integrators were drawn, ``ota_ac`` and ``ota_settle`` take the loads of the extracted integrators instead, and ota2's common-mode control keeps off the tracks beside its inputs (Layout). With those, every OTA row is still met, ota1 at 61.38 deg of phase margin at ff_cold and -93.07 dBc of ``ota_settle`` at ss_hot (integrator document, OTA loads).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst value
     - Worst corner
     - Margin
   * - ota_gain
     - at least 60 dB
     - 71.55 dB
     - ss_hot, ota1
     - 11.55 dB
   * - ota_pm
     - at least 60 deg
     - 63.85 deg
     - ff_cold, ota1
     - 3.85 deg
   * - ota_gain_mismatch
     - at least 60 dB in each of 20 samples
     - 76.25 dB
     - tt sample 4
     - 16.25 dB
   * - ota_vin_cm
     - 0.345 to 0.355 V
     - 0.35035 V
     - ss_hot
     - 4.65 mV
   * - ota_swing
     - at least 150 mV
     - 190.1 mV
     - ss_hot, ota2
     - 40.1 mV
   * - ota_settle
     - at most -91 dBc
     - -98.93 dBc
     - ss_hot, ota1
     - 7.93 dB

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 gain dB, PM deg, UGF MHz, current uA
     - ota2 gain dB, PM deg, UGF MHz, current uA
     - Swing ota1, ota2
   * - tt
     - 77.27, 64.63, 96.42, 79.14
     - 78.88, 65.17, 59.65, 26.65
     - 248.8, 231.6 mV
   * - ss_hot
     - 71.55, 64.85, 74.89, 78.86
     - 72.01, 65.02, 46.97, 26.59
     - 213.0, 190.2 mV
   * - ff_cold
     - 80.75, 63.85, 116.6, 80.12
     - 82.70, 64.51, 71.07, 26.78
     - 248.7, 237.1 mV
   * - sf
     - 77.46, 64.81, 94.95, 78.12
     - 79.26, 65.46, 58.50, 26.18
     - 249.9, 232.2 mV
   * - fs
     - 77.10, 64.57, 97.61, 80.06
     - 78.21, 64.93, 60.66, 27.05
     - 248.1, 231.9 mV

The currents include the boosters and leave out the bias diodes. ota1 draws 78.1 to 80.1 uA against its 85 uA, and ota2 26.2 to 27.1 uA against its 28 uA. The extracted phase margins lie within 0.2 deg of the prediction for ota1 and 0.3 to 0.5 deg over it for ota2. The figures of this table are from ``sail-sizer characterise`` on the netlists that ``signoff extract`` wrote from the layouts of this release.

Output swing
------------

``benches/ota_range.sp`` closes each OTA's loop at DC and sweeps a differential offset in the feedback from the balanced point outwards, in each direction. The swing is half the differential output at which the incremental gain has fallen to half its peak, on the narrower side. The sizing predicts the swing as the distance from vcmo to where a cascode reaches its saturation voltage, which is the more cautious measure: 160 mV for ota1 and 162 mV for ota2 at ss_hot, against 207.1 and 179.6 mV after extraction.

Noise
-----

The input-referred noise from 150 Hz to 12 kHz is taken from the .noise run of ``ota_ac``. ngspice's ``inoise_total`` is wrong for the kit's OSDI devices, by several orders of magnitude, so the bench integrates the input noise spectrum itself. Flicker noise dominates. After extraction ota1 gives 23.01 uV at tt and 29.83 uV at ss_hot, against 12 uV in the budget, and ota2 60.15 and 73.72 uV against its 40 uV. The sizing of the first release gave 19.36 and 25.67 uV for ota1; the sizing drawn at the swept finger widths with the 63.5 deg phase-margin target (Sizing) has NMOS mirrors of 0.5 um against 0.7 um, and pays for its phase margin in flicker noise. The recycling topology adds the noise of its mirrors, multiplied by their ratio, and the mirrors must stay short for the phase margin; the boosters' short devices add the rest. The first, class-A ota1 gave 11.98 and 15.04 uV. The sizer ranks candidates by their flicker noise after the hard targets, and no candidate within the current budget and the phase margin met 12 uV (Variants tried). This is listed in the pending row of sndr, and the loop model takes OTA1's noise from its .noise run at each corner.

Settling
--------

``benches/ota_settle.sp`` puts each OTA in its integrator's integration-phase circuit with ideal switches and drives it through 200 periods taken from the loop at -6 dBFS, each from the state the last one left; the bench, its fixture and its post script are described in the tool document. The end-of-phase error becomes a law in the step and the integrator's state before the step, and ota_settle holds the larger of HD2 and HD3 that the law gives through the loop model at -91 dBc. The sizer's settling time is the time to 0.1 % of the largest step, and the bench gives the same for the period with the largest step.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 dBc
     - ota1 largest of 8 draws, dBc
     - ota1 scatter, uV
     - ota1 settling ns, predicted / extracted
     - ota2 dBc
     - ota2 settling ns, predicted / extracted
     - first release's sizing, ota1 and ota2 dBc
   * - tt
     - -103.80
     - -102.66
     - 4.96
     - 25.2 / 26.8
     - -111.24
     - 28.3 / 18.2
     - -115.35, -112.13
   * - ss_hot
     - -98.93
     - -97.05
     - 16.40
     - 28.8 / 31.2
     - -112.15
     - 35.4 / 22.0
     - -98.44, -111.28
   * - ff_cold
     - -107.10
     - -107.36
     - 1.39
     - 23.5 / 24.2
     - -112.07
     - 24.0 / 15.3
     - -115.22, -112.21
   * - sf
     - -103.56
     - -102.08
     - 5.09
     - 25.8 / 27.4
     - -111.14
     - 28.9 / 18.8
     - -115.35, -112.56
   * - fs
     - -103.62
     - -102.87
     - 5.27
     - 24.8 / 26.4
     - -111.22
     - 27.7 / 17.6
     - -114.34, -111.87

The figures are from ``signoff run signoff/slice.toml`` in the clean-clone ``.ci/run`` of commit c7878a1, on the merged extracted netlists. The last column holds the figures of the first release's sizing, whose parts were not drawn at the swept finger widths. Every corner meets the row. ota1 keeps 7.93 dB at ss_hot, and 6.05 dB for the largest of its draws there, and 12 dB or more elsewhere. At ff_cold the largest of the draws reads lower than the fitted law itself, as the draws may. ota2 reads the loop's own third harmonic, which lies near -111 dBc, so its figure tells only that its law adds nothing visible. ota1's scatter about its law is 16.4 uV at ss_hot, against 1.4 to 5.3 uV at the other corners; it depends on more of the history than the state, such as the step before, and it is what the draws spread. At tt, sf and fs ota1 now reads 10.7 to 11.8 dB above the first release's sizing, still 12 dB under the row.

Convergence
~~~~~~~~~~~

The settings of the bench were chosen from runs of ``sail-sizer characterise --benches ota_settle`` with ``--reltol`` and ``--max-step`` as below, on the netlists extracted for the first release's sizing, whose parts were not drawn at the swept finger widths. The runs on the present sizing, at tt and ss_hot, follow after them. The table gives ota1's figure; ota2's moved by 0.01 dB at most between any two settings. The seconds are each run's wall time with six to nine runs sharing the 8 cores of this machine.

.. list-table::
   :header-rows: 1

   * - reltol, largest step
     - tt, dBc
     - ff_cold, dBc
     - ss_hot, dBc
     - Seconds
   * - 1e-4, 0.2 ns
     - -117.45
     - -116.97
     - not run
     - 644 to 667
   * - 1e-5, 0.2 ns
     - -114.20
     - -114.49
     - not run
     - 791 to 830
   * - 1e-6, 0.2 ns
     - -114.31
     - -112.97
     - not run
     - 1036 to 1046
   * - 1e-5, 0.1 ns, the bench
     - -115.35
     - -115.22
     - -98.44
     - 1759 to 1806
   * - 1e-6, 0.1 ns
     - -115.90
     - -115.42
     - -98.27
     - 1198 to 1953
   * - 1e-5, 0.05 ns
     - stops at 15.3 us
     - stops at 15.3 us
     - stops at 15.3 us
     - 

At the bench's settings a reltol ten times tighter moves the figure by 0.55 dB at tt, 0.20 dB at ff_cold and 0.17 dB at ss_hot. The run with a largest step of 0.05 ns stops with "Timestep too small" 15.3 us into the run at every corner (tool document, ngspice traps), so the halved step was judged on the first 150 periods of each run, whose law and figure the post script's own rules give:

.. list-table::
   :header-rows: 1

   * - First 150 periods, ota1
     - tt, dBc
     - ff_cold, dBc
     - ss_hot, dBc
   * - bench, 1e-5 and 0.1 ns
     - -113.74
     - -115.78
     - -96.74
   * - 0.05 ns
     - -113.09
     - -114.95
     - -96.53
   * - reltol 1e-6
     - -114.97
     - -114.15
     - -96.46

On those periods the halved step moves the figure by 0.65 dB at tt, 0.83 dB at ff_cold and 0.21 dB at ss_hot, and the tighter reltol by 1.23, 1.63 and 0.28 dB. The tighter reltol at tt and ff_cold misses the 1 dB that was set for convergence on these periods, while the whole runs meet it; these two are listed misses of the bench. The figures there lie 23 dB or more under the limit and near the loop's own third harmonic, where a change of the law by a few tenths of a microvolt moves the sum of the two by a dB. At a 0.2 ns largest step the figure moved by 1.52 dB at ff_cold with the tighter reltol and by 1.15 dB at tt with the halved step, so 0.1 ns was kept although it doubles the time. Between reltol 1e-5 and 1e-6 at 0.1 ns, ota1's end-of-phase errors differ by 0.18 to 0.27 uV rms and its laws by 0.09 to 0.46 uV rms at the three corners.

The settings were checked again on the present sizing's merged extracted netlists (tool document, Extracted netlists), at tt and ss_hot, with ``sail-sizer characterise --netlists build/merged --benches ota_settle --corners tt ss_hot`` at the bench's settings, with ``--reltol 1e-6`` and with ``--max-step 0.05n``. The three ran at once with two workers each, beside other runs on the 8 cores. The halved step again stops at 15.3 us with "Timestep too small" on ota2's common-mode source, so all three were also judged on the first 150 periods, by the post script's own figures with the table of steps cut to its first 150 rows. ota2 read the same figure to 0.01 dB in every case.

.. list-table::
   :header-rows: 1

   * - ota1, merged netlists
     - tt, dBc
     - ss_hot, dBc
     - Seconds a run
   * - bench, 1e-5 and 0.1 ns, whole run
     - -103.80
     - -98.93
     - 229 to 237
   * - reltol 1e-6, whole run
     - -103.50
     - -98.47
     - 262 to 271
   * - bench, first 150 periods
     - -102.97
     - -97.16
     -
   * - reltol 1e-6, first 150 periods
     - -102.72
     - -97.01
     -
   * - 0.05 ns, first 150 periods
     - -102.71
     - -96.98
     - 307 to 324, to the stop

A reltol ten times tighter moves the whole run's figure by 0.30 dB at tt and 0.46 dB at ss_hot, against a margin of 7.9 dB to the -91 dBc of the row at ss_hot. On the first 150 periods the tighter reltol moves it by 0.25 and 0.15 dB and the halved step by 0.26 and 0.18 dB. The bench's settings therefore stand on the merged netlists.

The sizer's prediction of the settling time lies 2.9 to 7.5 % under the extracted ota1 and 54 to 61 % over the extracted ota2 in the run above; the prediction of ota2 stays on the safe side and was not studied further. The comparison with the schematics and with ideal boosters below was made on the first release's sizing and was not repeated.

``sail-sizer characterise --ideal-boosters`` ran ota_settle on the schematics with every booster replaced by an ideal amplifier clamped to the rails, which shows the main amplifier's own limit: ota1 settles in 16.8 to 22.8 ns with -101.6 to -108.8 dBc, ota2 in 21.6 to 32.9 ns with -111.3 to -112.9 dBc. With the real boosters the schematics give -102.0 to -120.2 dBc for ota1 in 19.7 to 25.1 ns, and -111.5 to -113.9 dBc for ota2. The main amplifier and the boosters together therefore meet the row with 11 dB to spare before extraction, and the wiring takes 3.4 dB of it in ota1.

``benches/ota_recovery.sp`` (run by ``sail-sizer characterise``) steps ota1 by the largest step in both signs and follows both booster outputs. On the netlists that ``signoff extract`` wrote for this release the cut-off side's gate sits at the rail for 12.35 to 13.7 ns of the step, moves by 0.54 to 0.59 V, and then takes 6.35 to 7.75 ns from leaving the rail to stay within 10 mV of its final value, the longest at ss_hot. The first release's sizing took 6.9 to 9.6 ns, its earlier layout 11.2 to 13.5 ns, and its schematics 3.1 to 4.2 ns. The sizer predicts 2.8 to 3.2 ns for the swing back alone, and the rest is the ringing of the booster loop. The recovery therefore misses the sizer's 6 ns at every corner after extraction. It stays a listed miss of the cell, while ota_settle, which a slower recovery would spoil, is met.


Variants tried
--------------

Each variant below was run through ``ota_settle`` on its schematic netlists outside signoff unless the row says otherwise. The figure is ota1's step_distortion_dbc, worst over the five corners.

.. list-table::
   :header-rows: 1

   * - Variant
     - ota1 current at tt
     - Distortion
     - Why it was dropped
   * - First sizing: class-A folded cascode, 8.5 uA branches on a 48.6 uA tail, boosters of 0.625 uA at L = 2 um
     - 70.2 uA
     - -33.2 dBc (ss_hot)
     - the steered cascode turns off and the slow booster starves it; 144 to 174 ns to settle after extraction
   * - Class A with the branch at half and at 0.65 of the tail (the plan's review, not run again)
     - 98.5 and 111 uA
     - 97 and 76 ns to settle
     - over the budget, and still slow
   * - Recycling, ratio 3, 32 uA tail, ideal boosters clamped to the rails, in single steps of 0.1 to 1.2 V
     - 69 uA with the real boosters
     - 30.4 ns to settle 1.2 V at ss_hot
     - a hand-sized trial of the main amplifier; with real boosters of 2.5 uA at L = 0.3 um it took 34.3 ns
   * - Sizer, ratio 3, 0.5 um mirrors, boosters of 2.5 uA at L = 0.7 um
     - 79.2 uA
     - -68.2 dBc (ff_cold)
     - the boosters, at 50 deg of phase margin, rang at 250 MHz; the booster's phase margin became a target
   * - Sizer, ratio 3, 0.5 um mirrors, boosters at L = 0.5 um
     - 74.1 uA
     - -100.9 dBc (ss_hot)
     - flicker noise of 30.1 uV at ss_hot from the short recycling mirrors
   * - Sizer, ratio 2, 1 um mirrors, boosters of 1.5 uA at L = 0.5 um
     - 68.7 uA
     - -107.9 dBc, -49.2 dBc after extraction
     - after extraction 33 to 39 deg of phase margin: 12 to 20 fF of wiring on each booster output and inner net, against about 5 fF of device capacitance, slowed the boosters
   * - The same with boosters of 4 uA and compact booster blocks in the layout, extracted
     - 78.9 uA
     - -40.3 dBc
     - 64.6 deg of phase margin in AC, but the booster loops, at 27 deg, oscillated; the sizer now carries the wiring and the loop's phase margin

Layout variants
~~~~~~~~~~~~~~~

Unless a row says otherwise, these were extracted with ``signoff extract`` and run through ``ota_settle`` outside signoff, one corner at a time. The figure is ota1's step_distortion_dbc. All but the last keep both halves' NMOS rows below the PMOS core.

.. list-table::
   :header-rows: 1

   * - Layout
     - ss_hot
     - Other corners
     - Outcome
   * - Booster blocks, booster sense and output nets kept off the tracks and lanes beside their left diode
     - -90.30 dBc (HD2)
     - tt -96.52, fs -98.48, sf -96.28, ff_cold -106.58
     - the second harmonic comes from the wiring of the two halves, which differs: outp to vdd carries 22.76 fF against 0.41 fF for outn, outn to the tail 11.18 fF against 0.40 fF, and inn to outp 7.70 fF against 0.15 fF
   * - The same netlist with every parasitic capacitance averaged between its p and n twins
     - -119.54 dBc
     - not run
     - a diagnosis, not a layout; averaging only the couplings of outp and outn to other nets gave -114.33 dBc, those of the inputs -90.06 dBc, and the outputs' couplings to the tail alone -89.91 dBc
   * - Halves alternated in every group and both NMOS cascodes side by side, so that outp and outn span the same rows
     - -87.96 dBc (HD3)
     - sf -99.77, ff_cold -96.98
     - outp ran beside the tail for 64 um and outn beside an empty track
   * - The same with each output kept off the track beside the tail
     - -98.06 dBc (HD2)
     - in a signoff run, -81.17 dBc at sf, and ota_pm fell to 53.6 deg at ff_cold
     - the fold nodes now run from the sinks at the bottom to the input rows, and their longer wiring lowers the non-dominant pole; dropped
   * - Booster nets kept apart as in the first row, with the n side's rows a mirror image of the p side's about the PMOS core
     - -99.81 dBc
     - in the signoff run of the previous release, with the law of the step alone, tt -98.59, fs -99.02, sf -99.33, ff_cold -107.54, and ota_pm 62.38 deg at ff_cold
     - kept; outp and outn carry 24.4 and 23.5 fF of wiring in all, and the largest differences left are the inputs', whose tracks both run the length of the core, inp beside cmc (14.79 fF) and inn beside vss (14.31 fF)

Crossings
---------

The crossings of the operating range are in the crossings document.

Layout
------

The cells are drawn by ``sail-sizer layouts`` through the kit's ``SG13_dev`` PCells, one PCell for each device of the description, in rows from the bottom up: the NMOS bias diode, the p side's booster as a block of its PMOS and NMOS rows, the p side's NMOS cascode, sink and mirror diode, and then the PMOS core. The core holds the p side's PMOS cascode, source, input and cross devices, the tail with the PMOS bias diode in its middle, and the n side's devices in the reverse order. The n side's NMOS rows and booster follow above it as a mirror image of the p side's. A net and its twin on the other side therefore span mirrored rows and see nearly the same wiring, which the distortion of ota_settle needs (Layout variants). Each booster's output devices face its cascode. A first order, with the boosters of both sides together at the bottom, left 12 to 20 fF of wiring on each booster output and inner net and cost 25 deg of phase margin on extraction. The blocks bring that to 2 to 7 fF. Each booster's sense input and output are kept off the Metal3 tracks and Metal2 lanes beside its left diode and beside each other. Without that, the booster loops of the extracted ota1 rang near 250 MHz after the largest steps, and ota_settle read -89.15 dBc at ff_cold, against -106.58 dBc with it (Layout variants). The common-mode control ``cmc`` is kept off the tracks and lanes beside both inputs, since in the integrator the dynamic CMFB moves it with the outputs' common mode and a neighbour of one input alone couples that into the difference. In ota2 it had run beside ``inp`` only, with 6.9 fF to ``inp`` and none to ``inn``. Each run of rows of one kind is a well region with its own taps. Nets run on Metal3 tracks and devices reach them on Metal2; Metal4 and above stay free for the integrator that holds the OTA.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width
     - Height
     - Wiring after extraction
   * - ota1
     - 284
     - 9.5 um
     - 196.1 um
     - 503 fF
   * - ota2
     - 161
     - 9.5 um
     - 133.5 um
     - 320 fF

Together the two cells take 330 um of the slice's height, against 296 um for the sizing of the first release, whose fingers of up to 2.5 um were not restricted to the swept widths. The devices are those of the netlists that ``signoff extract`` writes, one a finger, and the wiring is the sum of their coupling capacitances.
