Design review
=============

A review of the column slice's plan came before the design, and a second set of cases against the plan came later. This table keeps each failing case, its severity, what was done about it, and the test or run that covers it. Cases whose test belongs to a part that is not built yet say so, and their rule stands in the named document or pending row until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - A transistor-level record long enough for SNDR takes hours a corner, far past the CI time.
     - serious
     - slice_tran fits the integrator laws on a short transistor-level run and runs the numpy loop for 2^16 samples.
     - Comes with the slice: the seconds a period of the extracted slice and the long-form comparison at tt.
   * - 2
     - SNDR from 2^13 or 2^14 samples spreads by 1.6 to 2.2 dB, too much to hold a 78 dB limit.
     - serious
     - SNDR comes from 2^16 samples of the fitted model.
     - The spectrum measurement reads an ideal modulator with known white noise added within 0.5 dB of the SNDR computed by hand, as a power average over eight records of 2^16 (``tests/test_measure.py``).
   * - 3
     - A tone on a bin near 4 kHz puts HD3 outside the 12 kHz band and hides a switch error.
     - serious
     - The tone sits on the bin nearest 3.5 kHz, bin 23 of 2^16, so that HD3 lies on bin 69 inside the band's 78 bins.
     - A bitstream with a -70 dBc third harmonic reads an SFDR and an SNDR within 1 dB of 70 dB, and the measurement places HD2 and HD3 in the band (``tests/test_measure.py``).
   * - 4
     - The transient has no device noise, and OTA flicker noise alone can cost several dB of SNDR.
     - serious
     - Flicker has its own line in the noise budget; the input pair and sinks are sized for it; OTA1's noise from a .noise run enters the model.
     - ota_ac prints noise_uv at every corner; the sizer predicts it from the same devices (OTA datasheet, Noise). The model's kT/C agrees with an ngspice noise run of one switch and capacitor within 10 %, and its in-band sampled noise, folded OTA noise and 1/f noise each agree with a hand calculation within 0.5 dB (``tests/test_loop.py``).
   * - 5
     - Inductor feedback alone puts the OTA inputs at the output common mode, so the bench measures the OTA at a bias that the integrator never uses.
     - serious
     - A DC source of vcmo less vcmi sits in series with each feedback inductor of ota_ac.
     - ota_ac prints vin_cm; the row ota_vin_cm holds it within 5 mV of vcmi at every corner after extraction.
   * - 6
     - A plain folded cascode gives 47.5 to 54.5 dB at ss_hot, and its small swing makes the integrators clip.
     - serious
     - Gain-boosted NMOS cascodes with PMOS-input boosters. The sizer predicts 66 dB or more at every corner without boosting the PMOS cascodes, so they are not boosted. vcmo is set by the sizing.
     - ota_gain at every corner and ota_gain_mismatch in 20 samples after extraction; the predicted swing against the DC sweep of ota_range, and the row ota_swing.
   * - 7
     - With 40 MHz of GBW and a 24 uA tail the largest step is not settled at the end of the phase.
     - serious
     - GBW of at least 60 MHz and a tail of at least 36 uA are targets of the sizer. The settling run shows that these do not reach the 44 ns of the budget; see case 19.
     - The settling run of ota_settle at every corner (OTA datasheet, Settling); sndr at every corner comes with the slice.
   * - 8
     - A minimum-length transmission gate has a bit-dependent sampling memory at the slow and cold crossing.
     - serious
     - Switches at L = 0.3 um, sized at that crossing for a memory error below 0.05 mV.
     - The sampling run of ``python -m sail_sizer.sampling`` at that crossing sets the widths of both integrators' input gates and top-plate switches, with 0.0049 and 0.0083 mV of memory at a P1 of 40 ns (integrator document, Sampling switches). It ran on the schematic switches with cap_cmim plates; the run on the extracted switch and capacitor was not made.
   * - 9
     - Shorting the integration capacitors in power-down wakes each OTA with its inputs at the output common mode.
     - serious
     - The reset ties the inputs to vcmi and the outputs to vcmo, and precharges the CMFB capacitors.
     - The coefficients bench prints each OTA's input common mode as the first integration after reset starts: 0.392 to 0.444 V on the extracted integrators at the corners and at the slow and cold crossing (integrator document, Common mode). slice_tran's probe in settle_us comes with the power-down input.
   * - 10
     - A slice held in power-down by a broken enable reads as settled.
     - serious
     - settle_us prints no figure unless every final value is near its operating point and has moved from its power-down value.
     - Comes with the power-down input: a flat record that must fail, and the blocked_enable fault.
   * - 11
     - 5 pF of capacitance cannot hold the integrator swing; about 8 pF are needed.
     - minor
     - The capacitor total is taken from the loop's sizing and the height budget from it.
     - The loop's sizing gives 10.27 pF and 1200 um for one column of 8 um plates, above the 970 um of the stretch row (loop document). The row ``height`` itself comes with the slice's layout.
   * - 12
     - A 0.1 % band on a bias gate voltage is 0.7 to 1.1 % of the bias current.
     - minor
     - A bias net's band is 0.1 % of its branch current through the mirror's gm/ID.
     - Comes with the slice: a settling test with a known gm/ID.
   * - 13
     - pd released on a clock edge can hide runt phases.
     - minor
     - pd is released between edges in slice_tran and at the other phase in characterisation.
     - Comes with the slice: the characterisation run.
   * - 14
     - idd_pd_ua leaves out the reference current, and long NMOS devices leak at fast and hot corners.
     - minor
     - The reference current is counted in power-down; leakage is a known risk of the stretch row.
     - Comes with the slice: powerdown_current at every corner and the fast and hot crossing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 15
     - Fitting the integrator laws on 300 periods of a 3.5 kHz input covers a tenth of a cycle, so neither peak reaches the transistors.
     - serious
     - The transistor-level run of slice_tran drives the input at about 100 kHz, so that 300 periods hold three whole cycles with both peaks; the 2^16-sample model keeps 3.5 kHz. The rule stands in the pending row of sndr.
     - Comes with the slice.
   * - 16
     - The crossings run only each block's shortest bench, which measures neither SNDR nor wake-up nor leakage, and no crossing is fast and hot at the high supply.
     - serious
     - slice_tran runs on the extracted slice at every crossing, and a crossing at ff, 125 C and 1.32 V is added. The OTAs' crossings include that corner already.
     - The OTA crossings (crossings document); the slice's come with the slice, as the pending row of crossings says.
   * - 17
     - The long-form check of the SNDR method compares a noiseless transient with a noisy model, which can pass a slice that misses 78 dB.
     - serious
     - The model's noise is added to the long run's record before its SNDR is taken, and the long run is held to 78 dB as well.
     - Comes with the long form of slice_tran.
   * - 18
     - OTA1's thermal noise enters the model unfolded, which undercounts it several times.
     - serious
     - OTA1's noise is filtered by the closed-loop integration-phase response and folded at 10 MHz, and the folded in-band value is checked once by hand. The rule stands in the pending row of sndr until slice_tran feeds the model.
     - The model draws OTA1's white noise as a sampled single-pole process at the closed-loop bandwidth; its folded density agrees with the hand value, 3.54 times the white density at 40 MHz, and the model's in-band noise with that density within 0.5 dB (``tests/test_loop.py``).
   * - 19
     - In the integration phase the largest step first jumps the output the wrong way through Cs1 and Ci1, the input pair steers the whole tail into one fold node, that side's cascode turns off and its booster saturates. The first ota1 took 144 to 174 ns to settle to 0.1 %, against 44 ns in the budget.
     - serious
     - Mended in the OTA, not left to the integrators: cases 20 to 26 below.
     - ota_settle at every corner after extraction (OTA datasheet, Settling).

Review of the OTA's large-signal settling
-----------------------------------------

The plan's review of the first OTA's settling found the cases below. They are kept here in the project's words with the runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 20
     - The extracted first ota1 was still 3.6 to 54 % of its step away 42 ns into the phase, with an error that changed sign with the step, which through the loop gives a third harmonic near -35 dBc.
     - serious
     - ota1 and ota2 are recycling folded cascodes with fast boosters; the sizer predicts the settling of the largest step and holds it to 30 ns (40 ns for ota2) at every corner; ota_settle is a signed-off row of its own at -91 dBc.
     - ota_settle at every corner after extraction, met with ota1 at -98.59 dBc or lower and ota2 at -112.26 dBc or lower; the sizer's settling prediction against the bench (OTA datasheet, Settling). The integration law of ``integrator1`` with its real switches and CMFB, played through the loop at every corner, gives 86.9 to 88.3 dB on the schematic and misses on the extracted layout (case 33; integrator document, Integration law).
   * - 21
     - A class-A branch of exactly half the tail leaves the steered cascode near zero current, with 1.46 % of error at 42 ns.
     - serious
     - For a class-A candidate the sizer takes the sink less the whole tail, with both mirrors 3 sigma apart under the kit's mismatch parameters, and refuses one whose steered cascode keeps less than a quarter of its current. The recycling topology cuts that cascode off by design and shows its booster's recovery instead (case 26).
     - The sizer's tests of a steered cascode at 0.2499 and 0.25 of its current (``tests/test_ota.py``).
   * - 22
     - Boosters of 0.625 uA at L = 2 um reach only 13 MHz at ss_hot, under the closed loop's 39 to 62 MHz.
     - serious
     - Boosters of 4 uA at L = 0.3 um in ota1 and 2 uA at L = 0.5 um in ota2, with their loads at a higher gm/ID than their inputs. The sizer holds each booster's unity gain above the closed loop's bandwidth and below the fold node's pole, its inner poles at least twice above it, its loop's phase margin at 60 deg, and its recovery from the rail at 6 ns.
     - The predictions of ``design/ota.toml``; the ideal-booster run of ota_settle, which shows the main amplifier's limit apart from the boosters' (OTA datasheet, Settling).
   * - 23
     - A class-A ota1 that settles draws about 111 uA, and the bias diodes had no budget line.
     - serious
     - The recycling topology slews on more than its quiescent branch current. After extraction ota1 draws 78.2 to 80.4 uA and ota2 24.7 to 25.4 uA, boosters included, against 85 and 28 uA; the bias diodes are left to the bias line.
     - ota_ac prints each cell's current at every corner (OTA datasheet); supply_current comes with the slice.
   * - 24
     - A limit in per cent on the end-of-phase error passes harmful kinks and one-sided errors and fails a harmless linear error.
     - serious
     - ota_settle drives 200 loop steps from the previous state, keeps the charge less its best straight line as a piecewise-linear table, plays it through the loop model and holds the larger of HD2 and HD3 at -91 dBc.
     - The post script's tests with an exactly linear error, a kink above 0.6 V, an error on positive steps only, both orders of unequal harmonics, a cubic law against the hand value of HD3, and garbled records (``tests/test_settle.py``). The integrators' own law is kept the same way, as a table in the step and the state of the extracted ``integrator1`` at every corner (integrator document, Integration law).
   * - 25
     - At the class-A currents ota1's flicker noise rises to 18.7 uV at ss_hot.
     - serious
     - The sizer ranks candidates by their flicker noise at every corner, after the hard targets. Not met: the recycling mirrors must stay short for the phase margin, and the extracted ota1 gives 19.4 uV at tt and 25.7 uV at ss_hot against 12 uV. Listed in the pending row of sndr.
     - ota_ac noise_uv at every corner (OTA datasheet, Noise).
   * - 26
     - A recycling trial with mirror ratio 3 had 54 deg of phase margin, and its steered cascode's booster went to the rail.
     - serious
     - The mirror ratio, length and gm/ID are searched with the phase margin as a target; ota1 uses a ratio of 2 and 0.7 um mirrors, ota2 a ratio of 4. The booster's output still reaches the rail on the largest steps. The sizer predicts its swing back in 2.2 to 2.5 ns, but the extracted ota1 takes 6.9 to 9.6 ns to settle its gate after leaving the rail, because its booster loop rings. This part is not met and is a listed miss in the OTA datasheet, while ota_settle is met.
     - ota_pm at every corner after extraction, 62.38 deg at worst; ota_recovery on the extracted netlists (OTA datasheet, Settling); ota_settle.

Review of the measurements
--------------------------

A third review of the plan, made while the chopper of the first integrator was planned, found three measurements that gate or will gate sign-off and were not yet to be trusted. They are mended in the measurement, and no circuit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 27
     - The ota_settle figure of ota1 read -98.59 dBc at tt at the bench's settings, -106.94 dBc at a reltol of 1e-4 and -103.18 dBc with a 0.1 ns largest step, and at ff_cold -107.54 and -100.64 dBc; the table holds a scatter between neighbouring steps that depends on the state before the step, and a law of the step alone averages it away.
     - serious
     - The bench runs at a reltol of 1e-5 and a 0.1 ns largest step, chosen from runs at both and at tighter settings. The law is a table in the step and the state before it, fitted by least squares, and its fixture covers the plane of step and state that the loop visits. The loop model plays it through eight dithered records, since one record's harmonics move by 2 to 4 dB with harmless changes of the law. The figure is printed with the largest of eight laws fitted with their scatter drawn anew.
     - The convergence runs and the figures with their spread at every corner (OTA datasheet, Settling); the post script's tests of a leak in proportion to the state, a law even in the state against a hand calculation, the jump and one-sided cases, the warm-up and bad tables, and the fixture's coverage (``tests/test_settle.py``). Two of those tests are listed misses (tool document, Settling bench).
   * - 28
     - A chopped first integrator leaves on ota1's gates a charge in proportion to v1 at each flip, which a law of the step alone reads as distortion of -89 to -95 dBc though it costs the loop under 0.1 dB; the same figure moved with the bench's largest time step.
     - serious
     - The law in the step and the state reads such a leak as the leak it is. The chop state as a third dimension of the law, the break order of the chopper, the chopped ota_settle and its convergence with the chopper in place wait for the chopper.
     - A leak in proportion to the state on either integrator reads below -105 dBc (``tests/test_settle.py``); the rest comes with the chopper.
   * - 29
     - With OTA1's 1/f noise, single records of 2^16 samples at ss_hot read 75.8 to 80.5 dB of SNDR over twelve seeds, so a model SNDR from one fixed seed passes or fails the row sndr by chance.
     - serious
     - The model's SNDR, in ``sail-sizer loop`` and the studies, is a power average over eight records, one noise seed a record, with the lowest and highest single record beside it. The slice's SNDR is to be taken the same way.
     - The averaged SNDR against a hand calculation for white noise, and averages of eight records of a 1/f case spreading less than half as much as single records (``tests/test_loop.py``, ``tests/test_measure.py``); the model's figures at every corner (loop document, Model).

Review of the simulation cost
-----------------------------

A fourth review, after a clean-clone CI run of 41 minutes on 8 cores and 7125 s on 2, followed the time of the sign-off into the PSP model, which ngspice evaluates once an instance and an iteration. It changed the build and no circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 30
     - With ``extracted`` set, ``signoff extract`` copies the given netlist back instead of extracting, and fails where it is missing, so a clean clone could not make the merged netlist, and a fault's copy would meet the patched schematic with the unpatched merged netlist.
     - serious
     - ``make extracted`` writes Magic's netlists with ``signoff extract signoff/slice.toml -D merged=``, which leaves ``extracted`` unset, and merges them after the layouts. ``make cells``, the build of the fault ``short_cascode``, does both again in the fault's copy. The merged file names Magic's netlist by its SHA-256.
     - The merge's tests of capacitors kept line for line and equal totals per net of m W, junction areas and perimeters (``tests/test_extracted.py``); ``short_cascode`` caught on its rebuilt merged netlist in the sign-off run (tool document, Extracted netlists).
   * - 31
     - Magic writes one instance a finger, 445 in the two OTAs against 137 in their schematics, so one ota_settle run took about 1,500 s of one core and its five corners about 7,500 core-seconds of the sign-off.
     - serious
     - Every extracted cell is simulated on the merged netlist, 35 instances for each OTA.
     - Each bench at tt on both netlists, with the mismatch spread of ota_gain_mismatch on both, and the clean-clone CI times on 8 and 2 cores (tool document, Extracted netlists and Budget).
   * - 32
     - The CI budget left out the faults and the longest single run, and planned the slice on an instance count that switches and logic do not reach.
     - serious
     - The budget is kept in core-seconds for every stage, bench, corner, sample and fault, beside the plan's limits, and the unbuilt benches are planned from the seconds a period of one merged instance measured here. The wake-up is planned as its own bench, slice_wake, in the locked rows.
     - The budget table (tool document, Budget); slice_wake's rows stay pending until the slice is built.

Cases found while the integrators were built
--------------------------------------------

The integrators' characterisation found the case below. It was not part of a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 33
     - The extracted ``integrator1`` couples its CMFB's nets unequally to its two sides, ``outp`` to ``refresh_cmc_n`` with 104.8 fF against 8.8 fF for the mirror pair and ``cmc`` to ``outn`` with 61.4 fF against 12.1 fF. The output common mode then follows v1 by 0.27 V per volt, and the integration law through the loop reads 53.6 to 55.2 dB with HD2 near -54 dBc, against 86.9 to 88.3 dB on the schematic.
     - serious
     - Not mended in this release. The layout keeps the lines of the plates' sensitive nets and of ``cmc`` a free track from other lines and the sensitive nets off the clocks' tracks in the switch rows, which brought the coefficient rows inside their limits, but lines of one side still pass under the other side's plates. Of three layouts run through the law, the best read 65.3 to 66.2 dB with the CMFB's capacitors beside the switches, and failed ``coefficient_error`` at ff_cold. A layout whose two sides mirror each other is the mend; the same netlist with each coupling set to the mean of itself and its mirror reads 88.6 dB at tt. Listed in the pending row of ``sndr``.
     - The integration law of the extracted ``integrator1`` at every corner (integrator document, Integration law).

