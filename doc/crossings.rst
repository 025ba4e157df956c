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

``sail-sizer characterise --corners crossings --netlists build/signoff/slice/netlists`` ran ota_ac, ota_range, ota_settle and ota_recovery on the netlists that signoff extracted from the layouts of this release. ota2 reads -108.3 dBc or lower in ota_settle at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain dB, PM deg
     - ota2 gain dB, PM deg
     - Swing ota1, ota2
     - ota1 ota_settle
     - Current ota1, ota2
   * - slow_cold
     - 79.76, 60.33
     - 78.10, 64.15
     - 275.2, 264.7 mV
     - -92.24 dBc
     - 72.4, 23.1 uA
   * - fast_hot_low
     - 72.32, 62.83
     - 73.04, 63.80
     - 162.5, 134.2 mV
     - -91.78 dBc
     - 83.2, 26.4 uA
   * - slow_bcs
     - 71.44, 62.55
     - 71.56, 64.33
     - 207.1, 179.6 mV
     - -93.95 dBc
     - 78.3, 24.9 uA
   * - fast_wcs
     - 80.78, 61.32
     - 82.36, 63.39
     - 242.3, 245.1 mV
     - -89.17 dBc
     - 80.4, 25.4 uA
   * - fast_hot_high
     - 73.52, 62.90
     - 74.57, 63.59
     - 199.0, 199.9 mV
     - -97.51 dBc
     - 85.1, 27.0 uA

The extracted OTAs carry no resistor or capacitor of the kit, so slow_bcs gives the figures of ss_hot and fast_wcs those of ff_cold. Every crossing meets ota_gain, ota_pm and ota_vin_cm. Three things miss. The swing of ota2 at fast_hot_low is 134.2 mV, below the 150 mV of ota_swing: there the fast PMOS cascodes need less VSG, so with their gates at a fixed drop below vdd the top nodes sit lower and the sources have less headroom, as in the first release. ota1's ota_settle misses -91 dBc at fast_wcs, as at ff_cold. ota1 draws 85.1 uA at fast_hot_high, just over its 85 uA. These are listed in the pending rows of the crossings and of ota_settle.

Slice
-----

The slice is not built yet. Its crossings run slice_tran on the extracted slice, with all of that bench's rows, including SNDR, wake-up and power-down current.
