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

``sail-sizer characterise --corners crossings`` ran ota_ac, ota_range and ota_recovery on the netlists that ``signoff extract`` wrote from the layouts of this release. ota_settle was not run at the crossings for this sizing; at the crossings of the first release's sizing ota1 read -99.46 dBc or lower and ota2 -112.4 dBc or lower.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain dB, PM deg
     - ota2 gain dB, PM deg
     - Swing ota1, ota2
     - Current ota1, ota2
   * - slow_cold
     - 80.10, 61.39
     - 79.35, 64.73
     - 278.4, 262.0 mV
     - 72.9, 24.7 uA
   * - fast_hot_low
     - 72.11, 65.97
     - 73.32, 64.72
     - 169.0, 148.6 mV
     - 83.4, 28.0 uA
   * - slow_bcs
     - 71.55, 64.85
     - 72.01, 65.02
     - 213.0, 190.2 mV
     - 78.9, 26.6 uA
   * - fast_wcs
     - 80.75, 63.85
     - 82.70, 64.51
     - 248.7, 237.1 mV
     - 80.1, 26.8 uA
   * - fast_hot_high
     - 73.14, 65.98
     - 74.62, 64.56
     - 209.6, 189.7 mV
     - 85.2, 28.6 uA

The extracted OTAs carry no resistor or capacitor of the kit, so slow_bcs gives the figures of ss_hot and fast_wcs those of ff_cold. Every crossing meets ota_gain, ota_pm and ota_vin_cm. Three things miss. The swing of ota2 at fast_hot_low is 148.6 mV, below the 150 mV of ota_swing. There the fast PMOS cascodes need less VSG, so with their gates at a fixed drop below vdd the top nodes sit lower and the sources have less headroom, as in the first release. ota1 draws 85.2 uA at fast_hot_high, just over its 85 uA, and ota2 28.6 uA there against its 28 uA. These are listed in the pending row of the crossings. The phase margin of ota1 is least at slow_cold, 61.39 deg. The booster recovery of ota_recovery takes 6.25 to 7.75 ns at the crossings, as at the corners of the specification (OTA datasheet, Settling).

Slice
-----

The slice is not built yet. Its crossings run slice_tran on the extracted slice, with all of that bench's rows, including SNDR, wake-up and power-down current.
