Integrators
===========

The slice has two fully differential switched-capacitor integrators. ``integrator1`` holds ``ota1`` and the DAC of the loop, ``integrator2`` holds ``ota2``. Both come from one description, ``cells.integrator``, with the capacitors of ``design/loop.toml``, the switch widths and CMFB capacitors of ``targets/integrator.toml`` and the OTA cells of ``design/ota.toml``. ``sail-sizer netlists`` writes their schematics and ``sail-sizer layouts`` their GDS and LEF beside the OTAs'. Each holds its OTA one level down, as a subcircuit in the schematic and as the OTA's own drawing in the layout.

Design
------

Both integrators sample with bottom plates. In P1 the top plate of each sampling capacitor Cs is tied to vcmi and its bottom plate to the input, and P1 opens before P1D, so that the charge is fixed by the top-plate switch alone. In P2 the top plate moves to the OTA's virtual ground and the bottom plate to a reference, and the charge moves onto the integrating capacitor Ci. The p side's Ci runs from the OTA's inverting input to ``outp``, so that each output takes the step of its own side's input and the integrator does not invert.

In ``integrator1`` the bottom plate takes in P2 the reference that the bit selects: ``vrefp`` on the p side and ``vrefn`` on the n side when the bit is high, and the other way round when it is low. Each period then adds c1 (x - vref y) to the differential output, with y = 1 for a high bit and -1 for a low one. The bit selects the reference through a pair of steering gates ahead of the P2D gate, so that the comparator's latch only needs to hold the bit and its complement through P2. In ``integrator2`` the two bottom plates are shorted in P2, which moves c2 times the sampled differential v1 and leaves the common mode of v1 out.

The common-mode feedback is dynamic. A common capacitor from each output to ``cmc`` carries the output common mode to the gates of the OTA's PMOS sources. A refresh capacitor on each side is charged between vcmo and ``vbp`` in P2 and placed across the common capacitor in P1, which sets the output common mode at vcmo plus the difference between the gate voltage that the sources need and ``vbp``.

``reset`` ties both OTA inputs to vcmi and both outputs to vcmo, ties ``cmc`` to ``vbp``, and charges the refresh capacitors between vcmo and ``vbp`` (design review, case 9). It also holds each sampling capacitor as P1 does, its top plate at vcmi and its bottom plate on the input, so that no plate floats while the phases are low; without that the coefficients bench's operating point converged only through ngspice's transient fallback. ``reset`` is a port of its own, apart from power-down, because the capacitors can only be charged to their operating voltages once the bias is up.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``vdd``, ``vss``
     - supply
   * - ``inp``, ``inn``
     - inputs; the slice input for ``integrator1``, v1 for ``integrator2``
   * - ``outp``, ``outn``
     - outputs, v1 or v2 around vcmo
   * - ``vcmi``, ``vcmo``
     - OTA input and output common modes
   * - ``p1``, ``p1d``, ``p2``, ``p2d`` and ``p1b``, ``p1db``, ``p2b``, ``p2db``
     - clock phases and their complements
   * - ``reset``, ``resetb``
     - reset after power-down, high to reset, and its complement
   * - ``vbp``, ``vbn``, ``vrn``, ``vrp``
     - OTA bias, as the OTA's own ports; ``vbp`` is also the CMFB's reference
   * - ``vrefp``, ``vrefn``, ``bit``, ``bitb``
     - DAC references and the bit, ``integrator1`` only

Every capacitor is a whole number of the loop's unit cap_cmim, an 8 by 3.52 um plate of 43.16 fF at typ, and each unit is an instance of its own in the schematic.

.. list-table::
   :header-rows: 1

   * - Capacitor, per side
     - ``integrator1``
     - ``integrator2``
   * - Cs, sampling
     - 17 units
     - 1 unit
   * - Ci, integrating
     - 68 units
     - 3 units
   * - common, output to ``cmc``
     - 2 units
     - 2 units
   * - refresh
     - 1 unit
     - 1 unit

Every switch has L = 0.3 um, where the threshold is about 0.1 V lower than at the shortest length, in fingers of at most 2 um.

.. list-table::
   :header-rows: 1

   * - Switch
     - Devices
     - Phase
   * - input, Cs bottom plate to the input
     - transmission gate
     - P1D
   * - reference, Cs bottom plate to the DAC node (``integrator1``) or to the other side (``integrator2``)
     - transmission gate
     - P2D
   * - steering, DAC node to ``vrefp`` or ``vrefn``
     - transmission gate
     - bit
   * - top, Cs top plate to vcmi or to the virtual ground
     - NMOS
     - P1, P2
   * - CMFB, refresh capacitor to the outputs and ``cmc`` or to vcmo and ``vbp``
     - transmission gate
     - P1, P2
   * - reset
     - NMOS at the OTA inputs and the Cs top plates, transmission gates elsewhere
     - ``reset``

The widths of ``targets/integrator.toml`` follow the sampling run below for the input, reference, steering and top switches. The CMFB and reset switches keep their first widths.

.. list-table::
   :header-rows: 1

   * - Switch, um
     - ``integrator1``
     - ``integrator2``
   * - input, reference and steering, NMOS and PMOS
     - 4.32 and 8.64
     - 0.26 and 0.52
   * - top, NMOS
     - 3.9
     - 0.15
   * - CMFB and reset, NMOS and PMOS
     - 0.5 and 1
     - 0.5 and 1

The reset switches of the Cs plates take the widths of the input gate and the top-plate NMOS, so that they load the plates no more than the switches that sample.

Sampling switches
-----------------

``python -m sail_sizer.sampling`` sizes the input gate and the top-plate NMOS of each integrator against the sampled value's memory of the previous sample (design review, case 8). It runs one side of one sampling capacitor through one P1 at the slow and cold crossing (ss, -40 C, 1.08 V) from two bottom-plate voltages before the phase, and takes the difference of the two sampled values at each input. The transmission gate's PMOS has a whole number of times the NMOS fingers, and the search takes the narrowest gate at each ratio and top-plate width and then the narrowest top-plate NMOS. The widths must meet 0.05 mV with P1 cut to 32 ns, and the table gives the memory at 40 ns as well, against the 43.6 ns of P1 in the clock timing below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Gate NMOS and PMOS, top NMOS, um
     - Largest memory, P1 of 40 ns, mV
     - P1 of 32 ns, mV
   * - Cs1, 17 units, bottom plate from 0.9 or 0.3 V
     - 4.32 and 8.64, 3.9
     - 0.0049
     - 0.0495
   * - Cs2, 1 unit, bottom plate from 0.531 V or the input
     - 0.26 and 0.52, 0.15
     - 0.0083
     - 0.0460

The memory peaks near 0.6 V, where both devices of the gate conduct worst. The run used the schematic switches with cap_cmim plates. It was checked with an ideal resistor in place of the gate, where the simulated memory agreed with the hand value of the RC decay within 0.3 %, and with a tighter tolerance (reltol 1e-7), which moved the largest memory by 0.0002 mV. The run on the extracted switch and capacitor that the plan names was not made; the switches' wiring in the layout adds a few femtofarads to a 43 fF or 734 fF capacitor and is not expected to move the figure by a factor, but that is not shown.

Layout
------

``floorplan.draw_integrator`` draws each integrator from its description. The OTA sits at the bottom as its own drawing, unchanged from the cell that the OTA rows sign off. The switches sit above it in rows drawn by the OTA's row generator, first the sampling and DAC switches and then those at the virtual grounds and of the CMFB, each group's NMOS rows below its PMOS rows and the p side's devices ahead of the n side's. The capacitor column stands over both, since cap_cmim lies between Metal5 and TopMetal1 and the circuits below keep to Metal1 to Metal3.

Each capacitor is a group of unit plates 0.6 um apart under one Metal5 bottom plate and one TopMetal1 sheet. The groups follow each other from the bottom as integrating, sampling, common and refresh, the p side first. A group's connections sit in a 3.1 um gap beside it: the bottom plate drops through Via4 in the Metal5 enclosure, and the top plate runs on a 1.64 um strip of TopMetal1 to a Metal5 island with TopVia1 and Via4. A group that starts below the top of the switches takes its gap above it and the others below, so that the lines of the virtual grounds stay short.

Every net that joins the OTA, the switches and the plates runs on one vertical Metal4 line on the Metal3 track grid. A line lands on the OTA's Metal3 track of its port, with a short jog where ports share a track, and on the switches' track of its net, which the switch rows hold at the line's x. The lines of the integrating and sampling capacitors' top plates, the nets that meet an OTA input in P2, and that of ``cmc``, the common capacitors' top plate, keep a free track from every other net's line except their own side's partner and the lines held at a DC voltage. In the switch rows the top plates' nets keep off the tracks and lanes beside a clock's. A first layout without either rule read 13.9 % of coefficient error at tt in ``integrator2`` and 6.1 % in ``integrator1``. With the couplings of the virtual grounds and top plates taken out of each one's extracted netlist in turn, the same bench read 0.9 % and 0.34 %. Those runs were made by hand outside signoff.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width, um
     - Height, um
     - Area, um2
     - Plates
     - Switch devices
   * - ``integrator1``
     - 9.5
     - 746.32
     - 7090
     - 176
     - 58
   * - ``integrator2``
     - 9.5
     - 171.95
     - 1633.5
     - 14
     - 48

``integrator1``'s height is its column's and ``integrator2``'s its OTA's and switches'. Together they take 918.3 um of the slice's 970 um stretch row for height, which leaves 52 um for the comparator, the clock generator and the bias. ``integrator2``'s column fills about 76 um of its 172 um, so about 95 um over its circuits remain for the summing network's 21 plates. The widths are 9.5 um, within the 10 um pitch. ``signoff run`` checks drc, lvs, pex and lef of both cells; the areas are its ``area_um2`` figures.

Clock timing of the benches
---------------------------

The benches drive the phases from ideal sources with the timing that the clock generator is planned to give. P1D and P2D follow P1 and P2 by 1 ns on both edges, every edge takes 0.2 ns, and 1.8 ns part each delayed phase from the next phase. P2 is held for 50 ns, which leaves the OTAs more than the 42 ns of the plan, and P1 for 43.6 ns. The bit changes 0.3 ns after P1 has fallen, well before P2D rises. These numbers are set once, in ``sail_sizer.coefficients``.

Coefficients
------------

``benches/coefficients.sp`` holds both integrators, with ``integrator1``'s outputs on ``integrator2``'s inputs and each output loaded by Cf1 or Cf2 in series with the rest of the summing network as ideal capacitors. The bias comes from ideal sources as in the OTA benches. The run starts in reset, releases it one period before the first clock, and then holds a DC input of 0.3 V, the -6 dBFS peak, for 40 periods. The bit comes from the loop's quantizer, ideal in the bench: it tracks x + a1 v1 + a2 v2 for 0.3 ns as P1 falls and holds its sign through P2, so that the integrators' offsets are taken back as the loop takes them back and their states stay in range. ``benches/coefficient_bits.py`` writes the bench's settings, the first bit of the ideal loop among them, to ``tests/cases/coefficient_bits.spice``. An earlier form of the bench played the ideal loop's bits instead; there a mismatch sample whose ``integrator1`` had an offset of 2 mV a period carried v1 and v2 out of range within the 40 periods and read 8.2 %.

The post script ``benches/coefficients.py`` reads v1 and v2 at the end of each P2 and v1 at the end of each P1, when ``integrator2`` samples it. Each period's step is set against its drive, x - vref y for ``integrator1`` and the held v1 for ``integrator2``. A straight line through each integrator's steps against their drives gives its offset, the step at zero drive, and each period's step less that offset, over its drive, is compared with the coefficient that the capacitor counts give, 17/68 and 1/3. ``error_pct`` is the largest relative error of either integrator. A period whose drive is under a quarter of the record's largest is not judged, since the ratio of two small numbers is noise, and neither are the first two periods after reset, while the dynamic CMFB's ``cmc`` settles from ``vbp``. That leaves 38 periods of ``integrator1`` and 20 to 28 of ``integrator2``. The bench prints the offsets a period as ``offset1_mv`` and ``offset2_mv``, the largest error of the first two periods as ``warmup_error_pct``, and each OTA's input common mode as the first integration after reset starts. In the mismatch samples of the layouts of this release the first two periods read up to 6.3 %, and the rest 3.3 % at most.

The offset is taken out because it is not a coefficient. It is charge that the clock edges and switches leave on the virtual grounds each period, unequally on the two sides, and the loop sees it as a DC error. ``integrator2``'s is 4 to 6 mV a period at the corners, which read as errors of up to 23 % of its smallest judged steps when it was left in. Referred to the slice's input it lies behind ``integrator1``'s gain, and ``integrator1``'s own is 0.3 mV a period, 1.2 mV at the input.

The coefficient rows are signed off on the merged extracted netlists. The table gives the figures of ``signoff run signoff/slice.toml`` in the clean-clone ``.ci/run`` of commit f9d892e, and of the same deck at the slow and cold crossing (ss, -40 C, 1.08 V) run by hand through ``check.deck``. That run also caught the fault ``open_feedback_cap``, whose bench read 1233 to 1398 % at the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``error_pct``
     - ``integrator1``, %
     - ``integrator2``, %
     - Offsets a period, mV
     - ``warmup_error_pct``
     - Input common mode of ``ota1`` / ``ota2``, V
   * - tt
     - 2.35
     - 1.26
     - 2.35
     - -0.53 / -0.23
     - 2.96
     - 0.423 / 0.406
   * - ss_hot
     - 2.39
     - 1.15
     - 2.39
     - -0.71 / -0.38
     - 2.63
     - 0.432 / 0.422
   * - ff_cold
     - 2.51
     - 1.30
     - 2.51
     - -0.43 / -0.07
     - 2.66
     - 0.410 / 0.392
   * - sf
     - 2.41
     - 1.25
     - 2.41
     - -0.65 / -0.26
     - 3.14
     - 0.432 / 0.414
   * - fs
     - 2.31
     - 1.07
     - 2.31
     - -0.42 / -0.23
     - 2.84
     - 0.413 / 0.398
   * - slow and cold
     - 4.30
     - 1.26
     - 4.30
     - -1.03 / -0.63
     - 0.84
     - 0.444 / 0.424
   * - tt, 10 mismatch samples
     - 1.98 to 3.29
     - 1.02 to 1.37
     - 1.98 to 3.29
     - -1.92 to 0.72 / -6.88 to 8.60
     - 1.83 to 6.32
     - 0.395 to 0.457 / 0.378 to 0.479

``coefficient_error`` keeps 2.49 % of margin at ff_cold, and ``coefficient_error_mismatch`` 1.71 % in its worst sample. The slow and cold crossing reads 4.30 %, inside the row's limit by 0.70 %. The schematics read 0.41 to 0.68 % at the corners with the first switch widths; the rest is the layout's wiring, most of it in ``integrator2``, whose Ci of three units takes 2.8 fF of wiring between its virtual ground and its output on one side and 6.0 fF on the other. ``integrator1``'s extracted plates with the wiring between their nets give 739.9 fF for Cs1 and 2966.5 fF for Ci1, a ratio of 0.2494. By hand, a period with the bit high takes 0.2494 (0.3 - 0.6) V = -74.83 mV, and the bench's fourth period at tt took -74.76 mV, or -74.23 mV less the offset.

With reltol ten times tighter, 1e-5, ``error_pct`` at tt read 2.352 % against 2.353 %. One period of both extracted integrators takes 4.1 s of one core: the run at tt, 45 periods of 100 ns with ``.options method=gear reltol=1e-4``, a largest step of 0.1 ns and edges of 0.2 ns, took 185.6 s alone on the machine, and the fifteen runs of that sign-off took 178 to 205 s each on its eight cores. The merged netlists hold 93 transistors, 176 plates and 681 wiring capacitors in ``integrator1``, and 83, 14 and 544 in ``integrator2``.

Common mode
-----------

The dynamic CMFB holds the common mode loosely. At tt the input common mode of ``ota1`` at the end of P2 lies between 0.31 and 0.41 V against vcmi of 0.35 V, and between 0.29 and 0.40 V at the slow and cold crossing; that of ``ota2`` stays within 0.34 to 0.41 V. The earlier schematic run showed the outputs of ``ota1`` 22 mV above vcmo in reset, because the reset gates are small against the current that the OTA's sources and sinks leave unbalanced with ``cmc`` at ``vbp``, and ``cmc`` settling 10 to 30 mV above ``vbp`` after release.

From reset, each OTA's input common mode as the first integration starts lies between 0.392 and 0.432 V at the corners, at 0.444 and 0.424 V at the slow and cold crossing, and within 0.378 to 0.479 V over the mismatch samples (design review, case 9). The schematics of the first switch widths had left ``ota1``'s at 0.654 V at the slow and cold crossing, where its tail is nearly cut off; with the widths of the sampling run and the layout it reads 0.444 V there.

Two causes of the loose common mode are known. The gates of the PMOS sources load ``cmc`` with several hundred femtofarads, so the two common capacitors of 86 fF carry only a fraction of an output step to it. And a recycling OTA that the largest steps steer fully unbalances its common-mode current while it slews. The output range at ss_hot leaves little room for a common mode that moves by 50 mV. The ota_settle bench holds the common mode with an ideal fast loop, so its figures do not include this effect.

OTA loads
---------

``sail-sizer loads`` reads the merged extracted integrators and writes ``build/design/loads.spice``, which ``ota_ac`` and ``ota_settle`` include after the sizing's bias file and the settling fixture, so that its values take the place of the sizing's. Cs and Ci are the extracted plates with the wiring between their own nets. The output load is the output's wiring beyond what the OTA's own extracted netlist holds, with the common CMFB capacitor and the summing network's load. The effective load of ``ota_ac`` adds Ci in series with Cs and the virtual ground's wiring. Each is the mean of the two sides.

.. list-table::
   :header-rows: 1

   * - Load, fF
     - ota1, sizing
     - ota1, extracted
     - ota2, sizing
     - ota2, extracted
   * - Cs
     - 733.7
     - 739.9
     - 43.2
     - 43.8
   * - Ci
     - 2935.0
     - 2966.5
     - 129.5
     - 133.9
   * - output, integration phase
     - 313.8
     - 577.0
     - 322.0
     - 342.0
   * - effective, ``ota_ac``
     - 1108.5
     - 1204.9
     - 440.3
     - 383.2

``integrator1``'s outputs carry about 260 fF more than the sizing allowed, mostly where the lines of other nets pass under the Ci plates. The OTAs were not resized. With these loads every OTA row stays met at every corner in the sign-off run of this release: ``ota_pm`` at 61.38 deg at ff_cold, and ``ota_settle`` at -93.07 dBc at ss_hot, 2.07 dB inside its row against 7.93 dB with the sizing's loads.

Integration law
---------------

The integration law of ``integrator1`` is characterised outside CI at every corner, on the schematic and on the merged extracted netlist, by ``benches/integrator_law_corners.py``, which ``make law`` runs on the extracted netlist. ``benches/integrator_law.sp`` holds ``integrator1`` alone, with its switches, its DAC and its dynamic CMFB, and loads each output with Cf1 in series with the rest of the summing network. The bias and the phases come from ideal sources with the clock timing above. The run starts in reset, releases it one period before the first clock, and then drives the 200 periods of the ota_settle sequence in ``tests/cases/ota_settle_steps.csv``, so that each step starts from the state that the steps before it left. Each period's input is applied during the P2 before it and held through its P1, and its bit changes 0.3 ns after P1 has fallen. ``benches/integrator_law_steps.py`` writes the bench's include, ``tests/cases/integrator_law_steps.spice``.

The post script ``benches/integrator_law.py`` reads v1 0.5 ns before each P2 falls. From the eleventh period on, each period's change of v1 over c1 is fitted against its step x - vref y and its state, v1 at the end of the P2 before, as the piecewise-linear table of ``settle.law``, whose straight line in the step is put back so that the loop sees the integrator's own coefficient and offset. v1 is still moving at the end of P2, and about 0.05 % of each step arrives in the next period. A table in the step and the state would read that memory as distortion, so the share of the previous step is fitted beside the table and printed as ``memory_pct``, but not played; in the loop a linear memory of that size moves the SNDR by under 0.1 dB. The law is played through ``sail_sizer.loop`` for 2^16 samples of a -6 dBFS sine, as a power average over 8 records with the noise seeds 1 to 8. The loop adds the kT/C noise of Cs1 and Cs2 at the corner's temperature and no OTA noise, so ``sndr_db`` is the law's own figure, and ``sndr_ota_noise_db`` adds ``ota1``'s unchopped thermal and flicker noise as the sizing predicts it. No figure is given when more than 0.1 % of the loop's samples lie outside the fitted steps and states, widened by 1 % of their span.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic ``sndr_db``
     - HD2 / HD3, dBc
     - ``sndr_ota_noise_db``
     - Extracted, without the range check, dB
     - Extracted HD2, dBc
   * - tt
     - 87.34
     - -100.6 / -91.8
     - 78.7
     - 54.32
     - -54.4
   * - ss_hot
     - 87.61
     - -100.8 / -97.5
     - 76.7
     - 53.86
     - -54.0
   * - ff_cold
     - 87.04
     - -98.2 / -90.3
     - 80.2
     - 55.22
     - -55.4
   * - sf
     - 86.93
     - -101.1 / -90.7
     - 78.7
     - 53.61
     - -53.7
   * - fs
     - 88.27
     - -101.5 / -95.1
     - 78.8
     - 54.85
     - -55.0

On the schematics with the widths of the sampling run the law gives 86.9 to 88.3 dB, with HD2 at -98 dBc or below. With reltol 1e-5 the figure at tt moved by 0.10 dB. One period took 1.7 to 2.3 s of one core on the schematics and 1.4 to 1.9 s on the merged netlists, with ``.options method=gear reltol=1e-4``, a largest step of 0.1 ns and 0.2 ns edges, four runs at once with others on the machine.

The extracted ``integrator1`` misses 80 dB at every corner. The extracted columns are from the merged netlist of this release's layout. The run gives no SNDR with the range check on, since an offset of 1.6 to 3.2 mV a step walks the bench's fixed-bit states 79 to 157 mV away from the loop's, and the table holds its figures with the check lifted. The cause is wiring capacitance that differs between the two sides at the CMFB's nets. ``outp`` couples 104.8 fF to ``refresh_cmc_n`` where ``outn`` couples 8.8 fF to ``refresh_cmc_p``, ``bottom_n`` 89.6 fF to ``refresh_cmc_p`` against 2.1 fF, and ``cmc`` 61.4 fF to ``outn`` against 12.1 fF to ``outp``. The output common mode of ``ota1`` then follows v1 by 0.27 V per volt, against 0.014 on the schematic, and the differential error follows the common mode, which is a second harmonic near -54 dBc. With the same netlist's wiring made equal on both sides, each coupling set to the mean of itself and its mirror, the law reads 88.6 dB at tt. Taking out only the couplings between p and n nets of an earlier layout left 74.1 dB, and taking out only those of the CMFB's nets 67.0 dB, so no single group of couplings accounts for it.

Three layouts were run through the law at every corner.

.. list-table::
   :header-rows: 1

   * - Layout
     - ``sndr_db``
     - HD2, dBc
     - ``coefficient_error``
   * - An earlier one, with the first switch widths and ``cmc``'s line beside others
     - 63.6 to 65.8
     - -63.8 to -66.5
     - not run on the same netlist
   * - This release: lines of the sensitive nets and of ``cmc`` a track apart, sensitive nets off the clocks in the switch rows
     - 53.6 to 55.2, range check lifted
     - -53.7 to -55.4
     - 2.31 to 2.51 %
   * - The CMFB's capacitors beside the switches, the first integrating capacitor split round them
     - 65.3 to 66.2
     - -66.2 to -67.1
     - 4.33 to 5.56 %, over the limit at ff_cold

The third brought ``cmc``'s couplings to the two outputs to 7.9 and 8.0 fF, but its longer lines between the sampling capacitors' plates added 23 and 40 fF to Cs1 on the two sides, and ``coefficient_error`` failed in the clean-clone ``.ci/run`` of commit fe861cd, so this release keeps the second. The law misses by 12 dB or more in all three, and the diagnosis above shows that no one group of couplings carries it. The mend is a layout whose two sides mirror each other: the CMFB's nets, the bottom plates and the outputs drawn as mirror images, and no line of one side under the other side's plates or beside its outputs. It is not built in this release; the row ``sndr`` stays pending with these figures, and the design review holds the case.

Not done yet
------------

The integration law of the extracted ``integrator1`` misses 80 dB, as above, until the two sides of its layout mirror each other. The sampling run was made on the schematic switches, not on the extracted switch and capacitor. The dynamic CMFB holds the common mode loosely (Common mode). The pending row of ``sndr`` holds the law's figures.
