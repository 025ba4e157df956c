Studies
=======

Two results of "A Single-Bit 2nd-Order Delta-Sigma Modulator with 10-µm Column-Pitch for a Low Noise CMOS Image Sensor" are reproduced with the loop model and compared with the paper: the histogram of the first integrator's output (section 2.1, figure 3) and the SNR against the DC gain of each OTA (section 2.1, table 1). They are compared, not gated. ``make studies`` runs ``sail-sizer studies`` on the committed ``design/ota.toml`` and ``design/loop.toml``, prints the tables below and writes the two plots into ``doc/studies``. The figures in this document are from that command on the committed sizing of this release.

The paper is read from its text as copied unchanged into ``tests/fixtures`` by ``make fixtures REFERENCES=folder``, where the folder holds the project's reference documents. The copy is a text extraction of the original, so the figures are missing and the tables are split into cells, which the reader of table 1 joins again.

Histogram of the first integrator
---------------------------------

The paper's text says that the first integrator's output stays within about 33 % of the supply (1.8 V), and that this holds as the input grows by 6 dB. Its figure 3 is not in the copy, so whether the 33 % is a span or a peak on each side can't be read, nor the input level of the figure.

The model runs the chosen loop at tt with the predicted gain, range, bandwidth and noise of both OTAs, for 2^16 samples of a sine at -12, -6 and -2 dBFS. The histogram is of one side of the first integrator's output about vcmo, which is half the differential state.

.. image:: studies/integrator_histogram.png

.. list-table::
   :header-rows: 1

   * - Input
     - Peak a side
     - Span a side
     - Span of the 1.2 V supply
     - Span of the central 99.9 %
   * - -12 dBFS
     - 130.5 mV
     - 257.9 mV
     - 21.5 %
     - 20.2 %
   * - -6 dBFS
     - 132.0 mV
     - 262.3 mV
     - 21.9 %
     - 20.5 %
   * - -2 dBFS
     - 135.3 mV
     - 266.8 mV
     - 22.2 %
     - 20.1 %

What agrees is the behaviour: the output's distribution barely changes as the input rises by 6 dB and by 10 dB, as the CIFF form promises and the paper observes. What differs is the size. Each side spans about 22 % of the supply, against about 33 % in the paper, because the coefficients here are fitted to the 160 mV a side that the OTAs hold at ss_hot and 1.08 V, not to the supply. A span of 33 % of 1.2 V would need 200 mV a side.

The same histogram from the 300 transistor-level periods of the slice's transient bench is added when the slice is built.

SNR against the OTAs' gains
---------------------------

The model runs at -6 dBFS with the DC gain of each OTA set as in each row of the paper's table 1, and nothing else non-ideal. Each SNR is the power average over eight records of 2^16 samples with 1 uV of white dither and the seed fixed. The paper does not state the input level of its table; at -6 dBFS the model's ideal row reads 109.8 dB against the paper's 108.7 dB. Two coefficient sets are run: the unit coefficients c1 = c2 = 1 of the paper's figure 1, and the chosen c1 = 0.25 and c2 = 0.333. The loss is the SNR less that of the ideal row of the same column.

.. image:: studies/snr_against_gain.png

.. list-table::
   :header-rows: 1

   * - OTA1, OTA2
     - Paper SNR, loss (dB)
     - Model, unit coefficients (dB)
     - Model, chosen coefficients (dB)
   * - ideal, ideal
     - 108.70, +0.0
     - 109.8, +0.0
     - 109.8, +0.0
   * - 80, 80 dB
     - 108.40, -0.3
     - 109.7, -0.1
     - 109.8, +0.0
   * - 80, 60 dB
     - 111.10, +2.4
     - 110.5, +0.7
     - 109.4, -0.4
   * - 80, 40 dB
     - 101.20, -7.5
     - 104.0, -5.8
     - 109.2, -0.6
   * - 80, 20 dB
     - 87.26, -21.4
     - 87.1, -22.7
     - 97.0, -12.8
   * - 60, 80 dB
     - 109.90, +1.2
     - 110.7, +0.9
     - 109.6, -0.3
   * - 60, 60 dB
     - 108.50, -0.2
     - 110.5, +0.7
     - 110.6, +0.8
   * - 60, 40 dB
     - 101.80, -6.9
     - 105.0, -4.8
     - 109.4, -0.4
   * - 60, 20 dB
     - 81.84, -26.9
     - 86.6, -23.2
     - 96.3, -13.6
   * - 40, 40 dB
     - 94.00, -14.7
     - 97.3, -12.5
     - 108.1, -1.7
   * - 40, 20 dB
     - 76.32, -32.4
     - 80.5, -29.3
     - 94.9, -14.9
   * - 20, 20 dB
     - 66.78, -41.9
     - 65.4, -44.4
     - 81.8, -28.0

With the unit coefficients the model follows the paper's trend closely. Both show no loss with 60 dB or more in each stage, a loss that starts when the second stage falls to 40 dB, and 20 to 45 dB of loss when either stage is at 20 dB. The losses agree within 3.7 dB in every row. The paper's rows at 60 dB and above scatter by up to 2.4 dB about its ideal row, 80/60 dB reading 111.1 dB, which is the spread of one record of a noiseless loop; the model's average over eight records scatters by less than 0.9 dB. The largest difference is the row 60/20 dB, where the paper loses 5.5 dB more than at 80/20 dB and the model only 0.5 dB more; the paper's model of finite gain is not given, so this is not explained here.

With the chosen coefficients the losses are far smaller: at most 1.7 dB while both stages have 40 dB or more, and 12.8 to 28.0 dB where the paper loses 21 to 42 dB. A finite gain A leaves each integrator a leak of about c/A a period, so coefficients three to four times smaller leak that much less. The paper's conclusion that 60 dB in each stage is as good as ideal holds for both coefficient sets, and with the chosen ones it holds down to 40 dB.
