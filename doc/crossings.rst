Crossings
=========

The operating range is 1.08 to 1.32 V and -40 to 125 C. Before the corners of the specification count as closed, each block's benches run once, outside CI, at the crossings of that range. The crossings are defined in ``sail_sizer/check.py``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - typ
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - typ
   * - slow_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - fast_hot_high
     - ff
     - 1.32 V
     - 125 C
     - typ

fast_hot_high is the fast and hot case at the high supply, where leakage in power-down is worst.

OTAs
----

``sail-sizer characterise --corners crossings`` ran ota_ac, ota_range, ota_settle and ota_recovery on the netlists that the signoff run of this release extracted from its layouts. ota2 reads -112.4 dBc or lower in ota_settle at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain dB, PM deg
     - ota2 gain dB, PM deg
     - Swing ota1, ota2
     - ota1 ota_settle
     - Current ota1, ota2
   * - slow_cold
     - 79.76, 61.57
     - 78.10, 65.50
     - 275.2, 264.7 mV
     - -103.7 dBc
     - 72.4, 23.1 uA
   * - fast_hot_low
     - 72.32, 64.26
     - 73.04, 65.35
     - 162.5, 134.2 mV
     - -106.7 dBc
     - 83.2, 26.4 uA
   * - slow_bcs
     - 71.44, 64.05
     - 71.56, 65.90
     - 207.1, 179.6 mV
     - -99.46 dBc
     - 78.3, 24.9 uA
   * - fast_wcs
     - 80.78, 62.38
     - 82.36, 64.76
     - 242.3, 245.1 mV
     - -106.9 dBc
     - 80.4, 25.4 uA
   * - fast_hot_high
     - 73.52, 64.27
     - 74.57, 65.16
     - 199.0, 199.9 mV
     - -101.0 dBc
     - 85.1, 27.0 uA

The extracted OTAs carry no resistor or capacitor of the kit, so slow_bcs gives the figures of ss_hot and fast_wcs those of ff_cold. The tool's run of ota_settle reads 0.35 to 0.64 dB higher than the signoff run at those two corners. Every crossing meets ota_gain, ota_pm, ota_vin_cm and ota_settle. Two things miss. The swing of ota2 at fast_hot_low is 134.2 mV, below the 150 mV of ota_swing. There the fast PMOS cascodes need less VSG, so with their gates at a fixed drop below vdd the top nodes sit lower and the sources have less headroom, as in the first release. ota1 draws 85.1 uA at fast_hot_high, just over its 85 uA. Both are listed in the pending row of the crossings. The booster recovery of ota_recovery takes 6.9 to 9.6 ns at the crossings, as at the corners of the specification (OTA datasheet, Settling).

Slice
-----

The slice is not built yet. Its crossings run slice_tran on the extracted slice, with all of that bench's rows, including SNDR, wake-up and power-down current.
