Integrators
===========

The slice has two fully differential switched-capacitor integrators. ``integrator1`` holds ``ota1`` and the DAC of the loop, ``integrator2`` holds ``ota2``. Both come from one description, ``cells.integrator``, with the capacitors of ``design/loop.toml``, the switch widths and CMFB capacitors of ``targets/integrator.toml`` and the OTA cells of ``design/ota.toml``. ``sail-sizer netlists`` writes their schematics beside the OTAs'. Each schematic holds its OTA as a subcircuit, one level down.

The layouts, the extraction and the sign-off rows of the integrators are not built yet. Everything below was run on the schematics.

Design
------

Both integrators sample with bottom plates. In P1 the top plate of each sampling capacitor Cs is tied to vcmi and its bottom plate to the input, and P1 opens before P1D, so that the charge is fixed by the top-plate switch alone. In P2 the top plate moves to the OTA's virtual ground and the bottom plate to a reference, and the charge moves onto the integrating capacitor Ci. The p side's Ci runs from the OTA's inverting input to ``outp``, so that each output takes the step of its own side's input and the integrator does not invert.

In ``integrator1`` the bottom plate takes in P2 the reference that the bit selects: ``vrefp`` on the p side and ``vrefn`` on the n side when the bit is high, and the other way round when it is low. Each period then adds c1 (x - vref y) to the differential output, with y = 1 for a high bit and -1 for a low one. The bit selects the reference through a pair of steering gates ahead of the P2D gate, so that the comparator's latch only needs to hold the bit and its complement through P2. In ``integrator2`` the two bottom plates are shorted in P2, which moves c2 times the sampled differential v1 and leaves the common mode of v1 out.

The common-mode feedback is dynamic. A common capacitor from each output to ``cmc`` carries the output common mode to the gates of the OTA's PMOS sources. A refresh capacitor on each side is charged between vcmo and ``vbp`` in P2 and placed across the common capacitor in P1, which sets the output common mode at vcmo plus the difference between the gate voltage that the sources need and ``vbp``.

``reset`` ties both OTA inputs to vcmi and both outputs to vcmo, ties ``cmc`` to ``vbp``, and charges the refresh capacitors between vcmo and ``vbp`` (design review, finding 9). It is a port of its own, apart from power-down, because the capacitors can only be charged to their operating voltages once the bias is up. The top plates of Cs are set by the first P1 after release.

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
     - NMOS at the inputs, transmission gates elsewhere
     - ``reset``

The widths are those of ``targets/integrator.toml``. They are trial widths, not yet the ones of the sampling run below, which the layout will take.

Clock timing of the benches
---------------------------

The benches drive the phases from ideal sources with the timing that the clock generator is planned to give. P1D and P2D follow P1 and P2 by 1 ns on both edges, every edge takes 0.2 ns, and 1.8 ns part each delayed phase from the next phase. P2 is held for 50 ns, which leaves the OTAs more than the 42 ns of the plan, and P1 for 43.6 ns. The bit changes 0.3 ns after P1 has fallen, well before P2D rises. These numbers are set once, in ``sail_sizer.coefficients``.

Coefficients
------------

``benches/coefficients.sp`` holds both integrators, with ``integrator1``'s outputs on ``integrator2``'s inputs and each output loaded by Cf1 or Cf2 in series with the rest of the summing network as ideal capacitors. The bias comes from ideal sources as in the OTA benches. The run starts in reset, releases it one period before the first clock, and then holds a DC input of 0.3 V, the -6 dBFS peak, for 40 periods. The bit follows the ideal loop for that input, which ``benches/coefficient_bits.py`` takes from ``sail_sizer.loop`` and writes to ``tests/cases/coefficient_bits.spice``.

The post script ``benches/coefficients.py`` reads v1 and v2 at the end of each P2 and v1 at the end of each P1, when ``integrator2`` samples it. Each period's step over its drive, x - vref y for ``integrator1`` and the held v1 for ``integrator2``, is compared with the coefficient that the capacitor counts give, 17/68 and 1/3. ``error_pct`` is the largest relative error of either integrator. A period whose drive is under a quarter of the record's largest is not judged, since the ratio of two small numbers is noise; at 0.3 V that leaves all 40 periods of ``integrator1`` and 30 of ``integrator2``. The bench also prints each OTA's input common mode as the first integration after reset starts.

The table gives the figures of the schematics with the trial widths, run by hand through ``check.deck`` at every corner and at the slow and cold crossing (ss, -40 C, 1.08 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``error_pct``
     - ``integrator1``, %
     - ``integrator2``, %
     - Input common mode of ``ota1`` / ``ota2``, V
   * - tt
     - 0.58
     - 0.32
     - 0.58
     - 0.438 / 0.419
   * - ss_hot
     - 0.41
     - 0.41
     - 0.20
     - 0.453 / 0.434
   * - ff_cold
     - 0.68
     - 0.39
     - 0.68
     - 0.427 / 0.406
   * - sf
     - 0.50
     - 0.26
     - 0.50
     - 0.452 / 0.428
   * - fs
     - 0.66
     - 0.36
     - 0.66
     - 0.427 / 0.409
   * - slow and cold
     - 0.57
     - 0.57
     - 0.46
     - 0.654 / 0.446

At tt with reltol ten times tighter, 1e-5, ``error_pct`` read 0.60 % against 0.58 %, so the figure has converged well inside its 5 % limit. The first period's step at tt, -75.18 mV, agrees with c1 (x - vref) = 0.25 (0.3 - 0.6) V = -75.0 mV to 0.24 %.

One period of both schematics took 4.35 s of one core at tt (45 periods of 100 ns in 196 s, with ``.options method=gear reltol=1e-4`` and a largest step of 0.1 ns), when the machine had other runs on other cores. The runs at the corners, four at a time, took 344 to 563 s each.

Common mode
-----------

The runs show that the dynamic CMFB holds the common mode loosely. At tt the output common mode of ``ota1`` at the end of P2 lies between 0.48 and 0.61 V against vcmo of 0.531 V, and its input common mode between 0.30 and 0.39 V against vcmi of 0.35 V. A run of the same bench at tt that also recorded ``cmc`` showed the outputs of ``ota1`` 22 mV above vcmo in reset, because the reset gates are small against the current that the OTA's sources and sinks leave unbalanced with ``cmc`` at ``vbp``. After release ``cmc`` settled 10 to 30 mV above ``vbp``. At the slow and cold crossing the input common mode of ``ota1`` stood at 0.654 V as the first integration started, which is the hazard of finding 9 again.

Two causes are known. The gates of the PMOS sources load ``cmc`` with several hundred femtofarads, so the two common capacitors of 86 fF carry only a fraction of an output step to it. And a recycling OTA that the largest steps steer fully unbalances its common-mode current while it slews. These have to be mended before the layout fixes the capacitors, since the output range at ss_hot leaves little room for a common mode that moves by 60 mV. The ota_settle bench holds the common mode with an ideal fast loop, so its figures do not yet include this effect.

Not done yet
------------

The switch widths from the sampling run, the layouts, the extraction, the rows ``coefficient_error`` and ``coefficient_error_mismatch`` in sign-off, the integration law of the extracted ``integrator1``, the OTA loads from the extracted integrators, and the fault ``open_feedback_cap`` are not built yet. The pending rows of the integrators stay until they are.
