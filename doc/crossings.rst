Crossings
=========

The four sign-off corners pair slow transistors with high-resistance, high-capacitance passives and fast
transistors with low ones. The supply, temperature and passive ranges also allow the crossings below. They are run
outside CI by ``make crossings`` (``benches/crossings.toml``, no mismatch), with the shortest bench of each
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

The figures below come from ``make crossings`` and ``make crossings-stable`` on the drawn biquad, extracted, run
before the cmfb tails and mirror took their present size. The cmfb row comes from the cmfb bench (schematic leaf
cells) at the crossings with the present size. Every row that these benches carry is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Crossing
   * - tune_low_reach
     - at most 50 MHz
     - 41.2 MHz
     - fast_cold_highpass
   * - tune_high_reach
     - at least 300 MHz
     - 319.0 MHz
     - slow_hot_lowpass
   * - tune_step
     - at most 8 %
     - 7.56 %
     - fast_cold_highpass
   * - select_bw
     - 10 to 50 MHz
     - 19.0 to 30.7 MHz
     - fast_cold_highpass, fast_hot_low
   * - hd3_reject
     - at least 30 dB
     - 38.5 dB
     - slow_hot_lowpass
   * - gm_linearity
     - at most 3 %
     - 1.14 %
     - fast_cold_highpass
   * - cmfb_phase_margin
     - at least 45 deg
     - 51.4 deg (37.0 deg before the tails and mirror were narrowed)
     - slow_hot_lowpass
   * - startup
     - at most 2 us
     - 0.024 us
     - fast_cold_highpass
   * - stable_decay, 40 samples
     - at most 0.1
     - 0.0146
     - fast_cold_highpass
   * - stable_q, 40 samples
     - 3.15 to 5.85
     - 3.43 to 5.81
     - fast_hot_low, fast_cold_highpass

Q follows Gm over temperature and process, while most of the residual conductance is rppd, which follows neither.
With 40 fixed-seed samples at each of the two crossings that set its extremes, every biquad's Q stays inside the
band that stable_q holds at fast_cold and slow_hot, but the highest sample (fast_cold_highpass, sample 10) keeps
only 0.04 of margin. The case stands in ``signoff/pending`` as ``crossing_q_spread``.

Since every load finger of the Gm cells hangs on its cmfb, ``make crossings-stable`` at fast_cold_highpass gives Q
from 5.29 to 5.70 (sample 31) over the same 40 samples, decay 0.0184 or less, so the highest sample keeps 0.15 of
margin. At fast_hot_low the same run gives 3.40 to 3.63 and decay 0.00051 or less. The other crossings above were
not run again after that change.

The start-up deck, with its 1 us ramp at code 32 and its 20 ns ramps from every node at zero at codes 0 and 63,
was run at the three crossings on commit ab314dd (``signoff sim benches/crossings.toml startup``, extracted biquads,
bias, driver and coupling, the power-down pin held low). Every ramp settles within 20 mV: the worst is 0.28 us at
slow_hot_lowpass, 0.23 us at fast_cold_highpass and 0.22 us at fast_hot_low, with no oscillation in the 4 us
records.

The power-down bench was run at the same three crossings on commit ab314dd (``signoff sim benches/crossings.toml
pd``, extracted blocks), at each crossing's own temperature and again at 85 C. The settled supply current in
power-down is 4.95 uA or less (fast_hot_low), and 5.77 uA at fast_cold_highpass taken to 85 C, against 10 uA. The
filter wakes within 0.33 us (slow_hot_lowpass), and v(iref) stays within 0.13 mV of the rails while pd is high.
