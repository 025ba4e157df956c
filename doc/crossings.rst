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

``sail-sizer characterise --corners crossings --netlists build/signoff/slice/netlists`` ran ota_ac, ota_range and ota_settle on the netlists that signoff extracted from the layouts of this release.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain dB, PM deg
     - ota2 gain dB, PM deg
     - Swing ota1, ota2
     - ota1 settling
   * - slow_cold
     - 73.33, 63.74
     - 71.24, 70.70
     - 245.4, 245.9 mV
     - 157.4 ns
   * - fast_hot_low
     - 71.43, 66.56
     - 68.69, 72.42
     - 141.6, 148.5 mV
     - 171.6 ns
   * - slow_bcs
     - 68.44, 66.87
     - 66.08, 72.63
     - 179.3, 183.6 mV
     - 158.1 ns
   * - fast_wcs
     - 79.54, 63.44
     - 76.72, 70.37
     - 245.1, 240.8 mV
     - 144.0 ns
   * - fast_hot_high
     - 74.49, 66.22
     - 71.30, 72.10
     - 211.6, 206.5 mV
     - 170.5 ns

Every crossing meets ota_gain, ota_pm and ota_vin_cm. The swing at fast_hot_low, 141.6 mV for ota1 and 148.5 mV for ota2, is below the 150 mV of ota_swing. There the fast PMOS cascodes need less VSG, so with their gates at a fixed drop below vdd the top nodes sit lower and the sources have less headroom. This crossing is not mended in this release and is listed as unmet in the pending row of the crossings; a booster on each PMOS cascode would hold the top nodes, at about 6 uA more a cell. The settling misses its budget at every crossing, as it does at the corners (OTA datasheet, Settling).

Slice
-----

The slice is not built yet. Its crossings run slice_tran on the extracted slice, with all of that bench's rows, including SNDR, wake-up and power-down current.
