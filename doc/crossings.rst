Crossings
=========

The four sign-off corners pair slow transistors with high-resistance, high-capacitance passives and fast
transistors with low ones. The supply, temperature and passive ranges also allow the crossings below. They are run
outside CI by ``make crossings`` (``benches/crossings.toml``, schematic, no mismatch), with the shortest bench of each
block and the rows that move most.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply, temperature
     - Passives
   * - fast_hot_low
     - ff
     - 1.08 V, 85 C
     - low (bcs)
   * - fast_cold_highpass
     - ff
     - 1.32 V, -20 C
     - high (wcs)
   * - slow_hot_lowpass
     - ss
     - 1.08 V, 85 C
     - low (bcs)

Every row that these benches carry is met at the three crossings on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Crossing
   * - tune_low_reach
     - at most 50 MHz
     - 41.4 MHz
     - fast_cold_highpass
   * - tune_high_reach
     - at least 300 MHz
     - 332.6 MHz
     - slow_hot_lowpass
   * - tune_step
     - at most 8 %
     - 7.73 %
     - fast_cold_highpass
   * - select_bw
     - 10 to 50 MHz
     - 19.0 to 32.6 MHz
     - fast_cold_highpass, fast_hot_low
   * - hd3_reject
     - at least 30 dB
     - 38.2 dB
     - fast_hot_low
   * - gm_linearity
     - at most 3 %
     - 1.02 %
     - fast_hot_low
   * - cmfb_phase_margin
     - at least 45 deg
     - 51.5 deg
     - slow_hot_lowpass
   * - startup
     - at most 2 us
     - 0.024 us
     - fast_cold_highpass

Q follows Gm over temperature and process, while most of the residual conductance is rppd, which follows neither.
At the code nearest 165 MHz the biquads' Q spans 3.20 (fast_hot_low, second biquad) to 5.74 (fast_cold_highpass,
first biquad) without mismatch, against the 3.15 to 5.85 band that stable_q holds at fast_cold and slow_hot. The
stability rows are not run at the crossings, and 40 samples there would likely leave the band. The case stands in
``signoff/pending`` as ``crossing_q_spread``.
