Behavioural model
=================

``model/kouri_track.va`` describes the filter as two equal biquads of ideal transconductors and node admittances,
followed by the driver's gain. It is Verilog-A, compiled by OpenVAF (``make model`` writes
``build/model/kouri_track.osdi``), and a deck loads it with ``pre_osdi`` in its ``.control`` section, which
ngspice 45 accepts. Each internal node carries the differential voltage of one integrator node, so every
capacitance and conductance of the model is differential, half the value to ground on each side.

Equations
---------

Node A of a biquad is driven by Gm1 from the biquad input and by Gm4 from node B with its inputs crossed, and node B
by Gm3 from node A:

.. code-block:: text

   C_A dv_A/dt + g_A v_A = i_1(v_in) - i(v_B)
   C_B dv_B/dt + g_B v_B = i(v_A)

   i(v)   = Gm v + g3 v^3          (Gm3 and Gm4, gm_cell)
   i_1(v) = Gm1 v + g3_in v^3      (gm_in)

The input of the second biquad is node A of the first, and the output is ``gain`` times node A of the second, held
symmetrically about ground. There is no damping transconductor, so the centre and Q are

.. code-block:: text

   w0 = sqrt(Gm^2 + g_A g_B) / sqrt(C_A C_B)        Q = sqrt(Gm^2 + g_A g_B) / (g_A + g_B)

The input is high impedance and is driven directly from the 50 ohm differential source. The input coupling
(1.35 pF into the gm_in gates, about 0.1 dB of loss) is left out, so the model's intercept is low by that loss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - in_p, in_n
     - differential input, the gates of the first gm_in
   * - out_p, out_n
     - differential output, the driver into the mixer input

Parameters
----------

Every parameter comes from a simulation of the blocks at the corner in use, made by the bench that runs the model.
The model has no range parameter. Each range gets its own measured values instead, because the node capacitance
differs between the ranges and only a table per range can hold it: with half B off, each node loses 0.08 to
0.11 pF at code 0 (7 to 10%) at typical. Gm and Gm1 halve within 0.1%, but the node conductances only within 3%
(0.49 to 0.52 of their high-range values).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - gm, g3
     - Gm and third-order coefficient of Gm3 and Gm4
     - DC sweep of gm_cell (schematic) with its outputs held at vcm and vcmfb searched, least-squares odd cubic
       over +-75 mV, the span of gm_linearity, each range
   * - gm_in, g3_in
     - the same of Gm1
     - the same DC sweep of gm_in (schematic), each range
   * - c_a, c_b
     - differential capacitance of node A and node B
     - imaginary part of the node admittance over 2 pi f0, at every code of both ranges
   * - g_a, g_b
     - residual differential conductance of node A and node B
     - real part of the same admittance at f0
   * - gain
     - driver gain into 1 kohm in parallel with 1 pF
     - AC run of the driver (schematic) at 165 MHz from a 50 ohm source

The node admittances come from an S-parameter run of the extracted biquad, biased by its bias block and loaded by a
gm_in as its next stage, with ports at the gm_in gates, node A and node B. Y22 and Y33 are the admittances of node A
and node B with the other ports shorted, and Z21/Z11 is the response of node A to the biquad input, whose peak
gives f0 of the code. Most of the capacitance at code 0 is switch, device and wiring capacitance that no netlist
element holds, so it is measured, never summed from the netlist.

Benches
-------

``model`` (command bench, every corner) fits the Gm cells, runs the driver, measures the nodes of the extracted
biquad at all 64 codes of both ranges, and then runs one AC sweep of 128 model instances, one for each code and
range. It prints ``f0_err_pct``, the largest ``|f0_model/f0_biquad - 1| * 100`` over all 128, and the range and code
where it lies, with the figures below for the datasheet. The extracted biquad costs one operating point a code,
about 1 s. Each range has an ngspice of its own, whose nodesets hold the range inverters at that range's levels,
because with the other range's levels the operating point needs gmin stepping (5 to 7 s). A corner takes about
130 operating points of the biquad and 151 to 180 s of the bench's own time on one core (CI run on a2de667: 201 to
221 s with the machine full).

``iip3`` (command bench, every corner) finds the code nearest 165 MHz on the extracted biquad in each range that
reaches it, with the whole filter's search, takes the parameters in the same way at that code, and runs the model in
a transient with tones at 160 and 170 MHz, equal at the source. Levels are available power from the 50 ohm
differential source, -50 and -40 dBm a tone. Both third-order products (150 and 180 MHz) must grow by 2.5 to 3.5 dB
per dB between the two levels, or the bench fails. The intercept is taken at -50 dBm, from each product against the
tone beside it, and the lower of the two counts. The transient runs at a fixed 50 ps step, because a step that
follows the truncation error mixes the tones into products near -90 dBc, above the model's own at these levels. A
corner takes 32 to 45 s.

Results
-------

``signoff sim signoff/kouri-track.toml model --corner C`` and ``... iip3 --corner C`` on the extracted biquad,
one corner a run (folders ``build/try-model/C`` and ``build/try-iip3/C``). Every figure is the model's, with its
parameters taken from the schematic Gm cells and driver and the extracted biquad.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0_err_pct
     - where
     - iip3, high range (code)
     - iip3, low range (code)
   * - typical
     - 0.58 %
     - high, code 23
     - 4.34 dBm (20)
     - 4.63 dBm (3)
   * - slow_hot
     - 0.80 %
     - high, code 20
     - 7.59 dBm (13)
     - 7.36 dBm (1)
   * - fast_cold
     - 0.47 %
     - high, code 28
     - -0.63 dBm (28)
     - -0.57 dBm (7)
   * - slow_cold
     - 0.66 %
     - high, code 17
     - 1.20 dBm (19)
     - 0.98 dBm (3)

The sign-off run of commit a2de667 (CI, clean clone) printed the same figures at every corner.

model_f0 (at most 3 %) and iip3 (at least -10 dBm) are met at every corner. The stretch row iip3_stretch (at least
0 dBm) is missed at fast_cold by 0.63 dB, where the Gm cells bend most (g3 of gm_cell is -1.67 mA/V^3 there
against -0.65 at typical).

.. list-table:: Parameters of the high range (low range in parentheses)
   :header-rows: 1

   * - Corner
     - Gm (mS)
     - g3 (mA/V^3)
     - Gm1 (mS)
     - g3_in (mA/V^3)
     - g_A, g_B at code 0 (mS)
     - g_A, g_B at code 63 (mS)
     - gain
   * - typical
     - 2.536 (1.268)
     - -0.647 (-0.324)
     - 0.412 (0.206)
     - 0.069 (0.035)
     - 0.281, 0.261 (0.145, 0.135)
     - 0.289, 0.269 (0.143, 0.133)
     - 0.732
   * - slow_hot
     - 2.167 (1.084)
     - -0.379 (-0.188)
     - 0.352 (0.176)
     - 0.074 (0.037)
     - 0.287, 0.264 (0.148, 0.136)
     - 0.295, 0.272 (0.147, 0.135)
     - 0.721
   * - fast_cold
     - 2.930 (1.465)
     - -1.669 (-0.836)
     - 0.478 (0.239)
     - -0.075 (-0.038)
     - 0.288, 0.270 (0.147, 0.138)
     - 0.296, 0.278 (0.145, 0.136)
     - 0.742
   * - slow_cold
     - 2.632 (1.316)
     - 0.785 (0.392)
     - 0.422 (0.211)
     - 0.435 (0.218)
     - 0.263, 0.243 (0.137, 0.127)
     - 0.273, 0.253 (0.135, 0.126)
     - 0.735

Two-tone on the transistors
---------------------------

``make twotone`` (``benches/twotone.toml``, outside CI) runs the same two-tone on the whole filter in transistors,
with the biquad extracted, at typical and at fast_cold, where the model's iip3 is lowest. It searches the code
nearest 165 MHz on the whole filter, and runs -20 and -10 dBm a tone. The envelope is read in windows of one
10 MHz period. At typical the products settle within 0.1 dB about 150 ns after the tones start, so the intercept
is read in the window from 250 to 350 ns, and the run fails unless the products in the window before agree within
0.5 dB and the tones within 0.05 dB.

The run (``build/signoff/kouri-track-twotone.sim.twotone``) took 16 minutes on two cores. The transistor figures
are from the extracted biquad with the bias block, driver and input coupling as schematics, and are taken at
-20 dBm a tone. The model's figures are those of the iip3 bench at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Code (transistors, model)
     - IIP3, transistors
     - IIP3, model
     - Gap
   * - typical, high
     - 20, 20
     - 7.24 dBm
     - 4.34 dBm
     - 2.9 dB
   * - typical, low
     - 3, 3
     - 8.22 dBm
     - 4.63 dBm
     - 3.6 dB
   * - fast_cold, high
     - 28, 28
     - 5.18 dBm
     - -0.63 dBm
     - 5.8 dB
   * - fast_cold, low
     - 7, 7
     - 4.19 dBm
     - -0.57 dBm
     - 4.8 dB

The model is pessimistic by 2.9 to 5.8 dB, so iip3, which is judged on the model, holds with margin on the
transistors. Three parts of the gap were found with the model alone, at the same codes and parameters:

- The cubic fitted over +-75 mV carries the cells' fifth-order bend, so its g3 is larger than the small-signal
  one. Fitted over +-25 mV, g3 of gm_cell is -0.36 mA/V^3 at typical and -1.21 mA/V^3 at fast_cold (against
  -0.65 and -1.67), and the model's intercept rises by 1.7 and 1.5 dB.
- The transistor filter's tones leave the driver 0.8 to 1.1 dB lower than the model's (-37.2 against -36.1 dBm
  at typical, high range, -20 dBm a tone), so its Gm cells see somewhat smaller swings.
- The remainder, 0 to 3 dB, is nonlinearity that the model leaves out and that these runs do not separate: the
  cells' output current depends on their output voltage (the DC sweeps hold the outputs at vcm), and the NRL and
  loads add cubic terms of their own at the nodes.

The Gm cells set the model's intercept. With g3 of gm_in set to zero it moves by less than 0.5 dB, and with g3 of
gm_cell set to zero it rises to 12.6 dBm at typical and 12.7 dBm at fast_cold.

Between -20 and -10 dBm the transistors' products grow by 3.5 to 4.3 dB per dB, and the tones compress by about
1 dB at -10 dBm, so -10 dBm lies past the third-order region of the transistor filter. One more run of the same
deck at -30 dBm a tone (typical, high range, code 20, outside the make target) gave 5.63 dBm and a slope of 2.7
between -30 and -20 dBm. The transistors' intercept therefore moves by 1.6 dB with the level below -20 dBm, and
the gap at typical lies between 1.3 and 2.9 dB. At -30 dBm the products lie 72 dB below the tones, and how far the
transient's own error reaches there was not checked.

Planted fault
-------------

``tests/faults/gm_in_copy_with_short_pair.patch`` draws gm_in as a full copy of gm_cell with its input pair at the
kit's minimum length (0.13 um instead of 0.3 um), in its schematic and its layout script alike. Gm1 then lies
above Gm instead of at a sixth of it (3.01 against 2.17 mS at slow_hot), and its third-order term is compressive
like gm_cell's, so the two add. The drawn biquad of a patched copy passes ``signoff run
signoff/kouri-track-biquad.toml --only drc,lvs``, and the iip3 bench on that copy (one corner a run, with the
faulty gm_in swept and the faulty biquad extracted) gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - iip3, healthy
     - iip3, with the slip (high / low range)
   * - typical
     - 4.34 dBm
     - -21.7 / -21.3 dBm
   * - slow_hot
     - 7.36 dBm
     - -17.6 dBm / none (the low range no longer reaches 165 MHz)
   * - fast_cold
     - -0.63 dBm
     - -27.1 / -26.6 dBm
   * - slow_cold
     - 0.98 dBm
     - -25.5 / -24.9 dBm

A single slip in gm_in did not reach 5 dB below the limit at slow_hot, where the healthy filter is most linear.
gm_in drawn as a plain copy of gm_cell gave -13.5 dBm there (-18.9 to -24.9 dBm at the other corners). A gm_in made
as nonlinear as its sizes allow, at its own size, keeps its own intercept near -9.5 dBm, so the slip must raise the
gain as well. The tail copied from gm_cell gave -7.3 dBm at typical, the triode devices copied -6.7 dBm, the
triode devices gated from their own side -6.3 dBm and a wider pair -9.8 dBm. Slips in gm_in's connections (the
pair's sources on the tail, the triode devices left out, their gates swapped) stopped the biquad's operating
point under KLU with the bench's nodesets, so they could not be a catch.

Tests
-----

``tests/model.test`` holds the known-answer tests of the fit, the intercept, the slope and the reading of tones
from a record, and runs the model itself, compiled into a folder of its own: its centre against w0 above, and a
ten times larger g3 against an intercept 10 dB lower.
