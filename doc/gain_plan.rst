Gain plan
=========

The filter's noise is set by the currents of its Gm cells and by the gain ahead of each node. With
G = Q Gm1/Gm the gain of a biquad at node A, a noise current at a node of biquad 1 reaches the input as i/Gm1 and one
of biquad 2 as i Q/(Gm G1 G2), so every node's noise falls with G1 and biquad 2's with G1 G2. The model's intercept
falls with the same gains, because gm_cell sets it and its swing grows with the gain ahead of it. The plan below
compares candidate changes before any cell is resized, at slow_hot (the worst noise) and fast_cold (the lowest
intercept), in both ranges, at the code nearest 165 MHz.

Method
------

Every candidate is a scratch copy of the schematics with new subcircuit names, run against today's schematic in
the same deck, so every figure in the table is a schematic figure, and the step to the extracted filter is taken
as the difference to today.

* NF and gain come from ``.noise`` and an AC point at 165 MHz on the whole filter (bias, driver and input
  coupling included), the noise bench's way, with the per-device split summed by group.
* IIP3 comes from the model's two-tone at -50 and -40 dBm a tone, the iip3 bench's way, with Gm and g3 fitted on
  the candidate's own gm_cell and gm_in and the node figures taken from the candidate's own biquads. Where the two
  biquads differ, a copy of the model with a second set of gm_in and node parameters carries biquad 2. With equal
  biquads it gives today's model's intercept to all printed digits.
* Gm1/Gm is changed by a scaled copy of gm_in (every width and finger count times k, same lengths).
* The load candidates change every PMOS load of gm_cell and gm_in together with the PMOS at vb_p in bias and the
  cmfb mirror, so that the mirror ratios hold.
* Impedance scaling multiplies every width, finger count and MIM area of gm_cell, gm_in, cmfb and cap_bank by s,
  and divides the sense resistors by s. It was run at s = 2, where every finger keeps its width. A factor that
  widens fingers instead (s = 1.3 on today's counts) raised Gm by 1.39 and g3 by 1.75 at fast_cold, because the
  tail's current per micron rises with finger width, and cost 1.4 dB of intercept for that reason alone.

Candidates
----------

Each cell gives the high range / the low range. NF is the ``.noise`` estimate, IIP3 the model's, gain the output
over the open-circuit source voltage at 165 MHz, and the gates' figure the gain from the source to the gm_in 1 gates.

.. list-table::
   :header-rows: 1

   * - Candidate
     - slow_hot NF (dB)
     - slow_hot IIP3 (dBm)
     - slow_hot gain (dB)
     - slow_hot gates (dB)
     - fast_cold NF (dB)
     - fast_cold IIP3 (dBm)
     - fast_cold gain (dB)
     - fast_cold gates (dB)
   * - today (Gm1/Gm 1/6 in both)
     - 40.9 / 44.2
     - 7.5 / 8.0
     - -12.5 / -13.0
     - -0.7 / -0.6
     - 36.5 / 39.4
     - -0.6 / -0.5
     - -7.0 / -7.3
     - -1.0 / -0.8
   * - Gm1/Gm 1/8 in biquad 1 (k1 = 0.75)
     - 43.2 / 46.5
     - 9.3 / 9.1
     - -14.7 / -15.3
     - -0.6 / -0.4
     - 38.7 / 41.7
     - 1.8 / 1.9
     - -9.2 / -9.6
     - -0.8 / -0.6
   * - Gm1/Gm 1/4 in biquad 1 (k1 = 1.5)
     - 38.0 / 41.1
     - 4.6 / 5.2
     - -9.5 / -9.9
     - -1.1 / -0.8
     - 33.5 / 36.3
     - -3.9 / -4.3
     - -4.1 / -4.3
     - -1.5 / -1.1
   * - Gm1/Gm 1/3 in biquad 2 (k2 = 2)
     - 37.8 / 40.7
     - 6.0 / 6.0
     - -7.0 / -7.3
     - -0.7 / -0.6
     - 34.0 / 36.9
     - -3.6 / -4.0
     - -1.4 / -1.5
     - -1.0 / -0.8
   * - loads at L = 1.0 um
     - 40.2 / 43.1
     - 7.5 / 7.6
     - -11.6 / -11.9
     - -0.7 / -0.6
     - 35.7 / 38.4
     - -0.8 / -0.8
     - -6.2 / -6.2
     - -1.0 / -0.8
   * - loads at half width, L = 0.5 um
     - 40.5 / 43.5
     - 8.0 / 8.0
     - -12.8 / -13.5
     - -0.7 / -0.6
     - 35.8 / 38.5
     - -0.5 / -0.3
     - -6.9 / -7.1
     - -1.0 / -0.8
   * - impedance scale s = 2
     - 38.6 / 41.3
     - 7.7 / 7.6
     - -12.9 / -12.7
     - -1.4 / -1.1
     - 34.2 / 36.8
     - -0.3 / -0.7
     - -7.5 / -7.2
     - -1.9 / -1.4
   * - Gm1/Gm 7/48 in biquad 1, loads at L = 1.0 um
     - 41.4 / 44.4
     - 8.2 / 8.3
     - -12.8 / -13.2
     - -0.7 / -0.5
     - 36.9 / 39.7
     - 0.5 / 0.6
     - -7.4 / -7.5
     - -0.9 / -0.7
   * - Gm1/Gm 7/48 in biquad 1, loads at half width (chosen, with s = 1.3)
     - 41.8 / 44.8
     - 8.6 / 8.6
     - -14.0 / -14.7
     - -0.7 / -0.5
     - 37.0 / 39.8
     - 0.9 / 1.1
     - -8.1 / -8.3
     - -0.9 / -0.7
   * - Gm1/Gm 7/48 in biquad 1, loads at L = 1.0 um and half width
     - 41.2 / 44.1
     - not run
     - -13.4 / -14.0
     - -0.7 / -0.5
     - not run
     - 0.8 / 0.3
     - not run
     - not run

Today's schematic reads 0.5 dB of NF below the extracted filter at slow_hot (41.4 / 44.7 dB) and its model
intercept within 0.1 dB of the extracted one at fast_cold (-0.63 / -0.57 dBm).

.. image:: plots/gain_plan.png

The plot (``tclsh scripts/gain_plan.tcl`` on the runs' command logs) sets the worse range's NF at slow_hot against
the worse range's intercept at fast_cold. Every gain candidate lies on the line of one dB for one dB through today,
within about half a dB, whichever biquad carries the gain. A larger Gm1 in biquad 1 lowers the noise of both biquads' nodes, while in
biquad 2 it lowers only biquad 2's, but biquad 1's cells set most of the intercept (their swing is G1 against
G1 G2 < G1 for biquad 2), so both end on the same line. Only the loads and the impedance scale fall below it.

Loadings
--------

A larger gm_in 1 adds its drains and cmfb-share loads to node A1, and its gates to the input. At fast_cold, high
range, code 31, node A1 (differential, from the model's node fit) gains 20 fF at k1 = 1.5 and 37 fF at k1 = 2, about
1.3% of the node, and loses 4 fF at k1 = 7/8. A larger gm_in 2 puts its gates on node A1: 65 fF at k2 = 2. Against
the 1.35 pF coupling, the gates cost 0.6 to 1.0 dB today (about 0.12 pF a side at slow_hot, high range), 0.8 to 1.5
dB at k1 = 1.5 and 1.1 to 1.9 dB at s = 2, which is why the coupling must scale with gm_in 1.

Chosen point
------------

The intercept must stay at or above 0 dBm at every corner. With the model of the time it read -0.63 dBm at
fast_cold, so the study first looked for about 1 dB less gain (Gm1/Gm of 7/48 in biquad 1), with half-width loads
and an impedance scale of 1.3 to win the noise back. That point was expected to lower the noise figure by 0.1 to
0.6 dB only (schematic deltas of the table above, the scale taken as log 1.3 / log 2 of the s = 2 run), at about
9.0 mA at typical and with a redraw of every cell and the bank.

The point chosen is today's gain and today's cells, for three reasons found after the study:

* The half-width loads were built on the drawn biquad and taken back. They lowered the noise figure by 0.5 to
  0.8 dB, but they widened the spread of Q over the corners and took tune_step to 7.95% at slow_cold against the
  8% row (``doc/failures.rst``, "Half-width loads").
* The model now holds the output, charge and driver terms and agrees with the transistors' two-tone within 2 dB
  (``doc/model.rst``). It moves the lowest intercept from fast_cold to slow_cold, where the loads have the least
  headroom: -1.5 to -1.9 dBm on the model and -1.1 dBm on the transistors, high range. No gain can be added there
  without going further from 0 dBm, and at fast_cold, where the study found its bound, the intercept is now near
  +5 dBm.
* Impedance scaling needs every cell and the bank redrawn for about 1 dB, and it raises the supply current by
  0.3 mA for each 0.1 of scale. It stays for the redraw of the whole filter.

So the noise figure keeps its bound: each node's noise falls only with the gain ahead of it or with its current,
the gain ahead of gm_cell sets the intercept one dB for one dB, and the levers that cost no intercept are worth
about 1 dB (loads) and 1 dB (scale of 1.3). From 36.9 to 44.7 dB today the stretch row of 20 dB stays 15 dB or
more away.

Runs
----

The study's testbenches are ``benches/gainplan.toml``, which adds three benches to the filter's configuration, and
their scripts ``benches/gainplan_noise.tcl`` (NF, gain and the noise split), ``benches/gainplan_model.tcl`` (the
model's two-tone) and ``benches/gainplan_headroom.tcl`` (operating point), all on the project's bench library.
``benches/gainplan_variant.tcl`` writes every candidate from the schematics in ``cells/`` at run time, so a candidate
is always a change to the cells as they stand, and the model's bench compiles the model with a second parameter set
for biquad 2 from ``model/kouri_track.va`` into its run folder. ``make gainplan`` runs noise and the two-tone at
slow_hot and fast_cold and the operating point at slow_cold and typical, all on the schematic, and then redraws the
plot. A run of a few candidates names them, for example ``-D candidates="today k1_15"``. The candidate ``same`` is
today's circuit written through the copies, and a run that holds both fails unless they read alike within 0.01 dB.

Every schematic figure above, and the plot, comes from the earlier study on commit a863343, made with copies of
these benches and of that commit's bench library, each run with ``--schematic --samples 0`` at one corner: noise at
slow_hot and fast_cold, the model's two-tone at fast_cold and slow_hot, and the operating point at slow_cold and
typical. The candidate with L = 1.0 um loads at half width was run for NF at slow_hot, the intercept at fast_cold and
the headroom at slow_cold only (0.118 V over saturation, 8% less supply current). slow_cold and typical were not run
for NF or intercept. The Gm1/Gm 1/3 candidates at slow_hot (NF) and fast_cold (intercept) were run before
single-finger devices of gm_in were doubled by finger count, so their 3 um NRL pair and its tail were one wider finger
there. In the cells of a863343 part of every load's fingers sat on vb_p. Since then every load finger hangs on vcmfb,
and the half-width loads of gm_cell and gm_in were built in commit c8b54e5 and taken back in the next but one. The
table and the plot have not been rerun on these cells.

The committed benches were checked on commit c8b54e5, whose loads were at half width, for that circuit (the
column "today, c8b54e5"), ``same`` and Gm1/Gm 1/4 in biquad 1 (k1 = 1.5), with NF at slow_hot and the model's
intercept at fast_cold only, on the schematic, one corner a run, with the model of the study.

.. list-table::
   :header-rows: 1

   * - Figure (high / low range)
     - today, c8b54e5
     - today, a863343
     - Gm1/Gm 1/4, c8b54e5
     - Gm1/Gm 1/4, a863343
   * - NF, slow_hot (dB)
     - 40.4 / 43.3
     - 40.9 / 44.2
     - 37.4 / 40.3
     - 38.0 / 41.1
   * - gain, slow_hot (dB)
     - -12.6 / -13.0
     - -12.5 / -13.0
     - -9.6 / -10.0
     - -9.5 / -9.9
   * - gates, slow_hot (dB)
     - -0.7 / -0.6
     - -0.7 / -0.6
     - -1.1 / -0.8
     - -1.1 / -0.8
   * - IIP3, fast_cold, model (dBm)
     - -0.5 / -0.8
     - -0.6 / -0.5
     - -3.8 / -4.1
     - -3.9 / -4.3

The half-width cells read within 0.2 dB of the earlier half-width row at slow_hot (40.5 / 43.5 dB). The step to
k1 = 1.5 is -3.0 / -3.0 dB of NF and -3.3 / -3.3 dB of intercept, against -2.9 / -3.1 dB and -3.3 / -3.8 dB in the
earlier study. ``same`` read today's NF and intercept to all printed digits, and the model with a second parameter
set gave the plain model's intercept with equal sets. The operating point at slow_cold, high range, code 32, leaves the
loads 0.163 V over saturation at 6.92 mA on c8b54e5.
