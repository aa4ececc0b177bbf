Behavioural model
=================

``model/kouri_track.va`` describes the filter as its input coupling, two equal biquads of transconductors and node
admittances, and the driver. Every transconductor's output current depends on its input and its output voltage to
the third order, each node's charge has a cubic term, and the driver has a cubic of its own, so the model carries
the distortion of every block that reaches the output. It is Verilog-A, compiled by OpenVAF (``make model`` writes
``build/model/kouri_track.osdi``), and a deck loads it with ``pre_osdi`` in its ``.control`` section, which
ngspice 45 accepts. Each internal node carries the differential voltage of one integrator node, so every
capacitance and conductance of the model is differential, half the value to ground on each side.

Equations
---------

Node A of a biquad is driven by Gm1 from the biquad input and by Gm4 from node B with its inputs crossed, and node B
by Gm3 from node A:

.. code-block:: text

   d/dt (C_A v_A + q3_A v_A^3) + g_A v_A = i_1(v_in, v_A) + i(-v_B, v_A)
   d/dt (C_B v_B + q3_B v_B^3) + g_B v_B = i(v_A, v_B)

   i(v, w)   = Gm v  + g3 v^3    + k21 v^2 w    + k12 v w^2    + k03 w^3       (Gm3 and Gm4, gm_cell)
   i_1(v, w) = Gm1 v + g3_in v^3 + k21_in v^2 w + k12_in v w^2 + k03_in w^3    (gm_in)

Here v is a cell's input and w its output voltage. The linear part of each output current is in g_A and g_B. The
input of the second biquad is node A of the first, and the output is the driver's ``gain v + gain3 v^3`` of node A
of the second, held symmetrically about ground. There is no damping transconductor, so the centre and Q are

.. code-block:: text

   w0 = sqrt(Gm^2 + g_A g_B) / sqrt(C_A C_B)        Q = sqrt(Gm^2 + g_A g_B) / (g_A + g_B)

The input coupling feeds the gm_in gates through the series capacitance c_c, against the admittance g_g + j w c_g
at the gates. With c_c at zero, as in the model bench, the gates follow the pins.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - in_p, in_n
     - differential input, the pins ahead of the input coupling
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
   * - gm, k21, k12, k03
     - Gm of Gm3 and Gm4 and the terms in their output voltage
     - DC sweep of gm_cell (schematic) over +-20 mV of input and of output about vcm, vcmfb searched so that the
       outputs sit at vcm, least-squares fit of the six odd terms, each range
   * - g3
     - third-order term of Gm3 and Gm4
     - two-tone of the same gm_cell at 160 and 170 MHz, 10 mV a tone, outputs held: each product of the output
       current over the same product of the input cubed, in-phase part, mean of the two products
   * - gm_in, g3_in, k21_in, k12_in, k03_in
     - the same of Gm1
     - the same sweep and two-tone of gm_in (schematic), each range
   * - c_a, c_b
     - differential capacitance of node A and node B
     - imaginary part of the node admittance over 2 pi f0, at every code of both ranges
   * - g_a, g_b
     - residual differential conductance of node A and node B
     - real part of the same admittance at f0
   * - q3_a, q3_b
     - cubic term of each node's charge
     - the same admittance at f0 with the node held at -20, 0 and +20 mV through its port, C = C0 + 3 q3 v^2
       fitted (two-tone benches only)
   * - c_c, c_g, g_g
     - input coupling
     - AC run of the whole filter in transistors at 165 MHz at the code in use: the current into one input over
       the drop across the coupling, and over the voltage at the gates (two-tone benches only)
   * - gain
     - driver gain into 1 kohm in parallel with 1 pF
     - AC run of the driver (its extraction in sign-off) at 165 MHz from a 50 ohm source
   * - gain3
     - the driver's cubic
     - gain times the ratio of cubic to linear term, least-squares fit of the output against the input over two
       periods of a 20 MHz sine of 100 mV peak, differential, after the 1.2 us in which the coupling of the
       driver settles

The node admittances come from an S-parameter run of the extracted biquad, biased by its bias block and loaded by a
gm_in as its next stage, with ports at the gm_in gates, node A and node B. Y22 and Y33 are the admittances of node A
and node B with the other ports shorted, and Z21/Z11 is the response of node A to the biquad input, whose peak
gives f0 of the code. Most of the capacitance at code 0 is switch, device and wiring capacitance that no netlist
element holds, so it is measured, never summed from the netlist.

The cells are fitted over +-20 mV, the peak of the two-tone at -34 dBm a tone on node A1. Over the +-75 mV of the
linearity row the fifth-order bend doubles g3 of gm_cell at typical (-0.64 against -0.35 mA/V^3). Their
third-order current at the tones, with the outputs held and 10 mV a tone, differs from the DC fit's by -3.6 and
-6.8 dB (lower and upper product) at typical, -1.7 and -1.9 dB at fast_cold and +2.1 and +1.9 dB at slow_cold. The
internal nodes of a cell (sources and tail), which carry the second-order currents at 10 MHz and near 330 MHz, are
the likely cause; it was not separated further. The DC sweep still gives the output terms, which the two-tone
cannot reach with the outputs held. The driver's coupling blocks a DC sweep, so its
cubic comes from the low-frequency sine. Below about 50 mV its cubic sinks under the transient's error, and up to
200 mV it stays within 10% of its small-signal value.

Benches
-------

``model`` (command bench, every corner) fits the blocks, measures the nodes of the extracted biquad at all 64 codes
of both ranges, and then runs one AC sweep of 128 model instances, one for each code and range. It prints
``f0_err_pct``, the largest ``|f0_model/f0_biquad - 1| * 100`` over all 128, and the range and code where it
lies, with the fitted terms for the datasheet. The extracted biquad costs one operating point a code, about 1 s.
Each range has an ngspice of its own, whose nodesets hold the range inverters at that range's levels, because with
the other range's levels the operating point needs gmin stepping (5 to 7 s).

``iip3`` (command bench, every corner) finds the code nearest 165 MHz on the extracted biquad in each range that
reaches it, with the whole filter's search, takes the parameters in the same way at that code with the nodes'
cubics and the input coupling, and runs the model in a transient with tones at 160 and 170 MHz, equal at the
source. Levels are available power from the 50 ohm differential source, -50 and -40 dBm a tone. Both third-order
products (150 and 180 MHz) must grow by 2.5 to 3.5 dB per dB between the two levels, or the bench fails. The
intercept is taken at -50 dBm, from each product against the tone beside it, and the lower of the two counts. The
transient runs at a fixed 50 ps step, because a step that follows the truncation error mixes the tones into
products near -90 dBc, above the model's own at these levels. A corner takes 60 to 80 s.

``twotone`` (command bench, every corner) runs the same two-tone on the whole filter in transistors, with the
biquads extracted, in the high range at the code nearest 165 MHz from the whole filter's search, and then on the
model with its parameters fitted at the same corner and code. Both take -34 and -28 dBm a tone. The bench prints
both products' slope for each, and quotes an intercept at -34 dBm only where both slopes lie within 3 +- 0.5,
otherwise it fails. It prints the gap, the model's intercept minus the transistors', which the project's row
model_twotone_gap holds within +-2 dB.

The transistor record holds 352 ns at 40 steps a period of 180 MHz. The products are read from 250 to 350 ns, one
period of the 10 MHz spacing, and the run fails unless the period before agrees within 0.05 dB on the tones and
0.5 dB on the products. At -34 dBm the start of the tones still moves the lower product by 1.8 dB in the window
from 100 to 200 ns at typical, and by less than 0.05 dB from 150 ns on. The last samples of a record move the
products of a window that ends there by 0.3 dB, so the record runs 2 ns past the window. The run fails as well
where the products at -34 dBm stand less than 20 dB above the lines at 120 and 210 MHz, where no product below the
ninth order falls, so they show the transient's own error. Above -28 dBm the products grow more slowly (2.75 dB
per dB from -28 to -22 dBm at typical, cells of a863343). The transient uses the trapezoidal rule, because Gear's
damping at 40 steps a period of 180 MHz lowers the tone at 170 MHz by 0.3 dB and moves the intercept by 0.13 dB
against it, and at 30 steps by 0.65 and 0.35 dB (typical, cells of cefe985). A corner takes about 5 minutes of
one core, of which the two transients take 4.

Results
-------

Every figure in this section comes from runs on the cells of 903aa4f with the benches of b32d47c, one corner a run,
at typical, fast_cold and slow_cold: the twotone bench (folders ``build/twotone/final_C``), the iip3 bench
(``build/twotone/iip3_C``) and the model alone with one term changed (``build/twotone/var_C``). The transistor
figures are of the whole filter with the biquads extracted and the bias block, driver and input coupling as
schematics. The model's parameters come from the schematic Gm cells and driver, the extracted biquad and the whole
filter's input coupling. slow_hot was not run.

.. list-table:: twotone, high range, -34 and -28 dBm a tone
   :header-rows: 1

   * - Corner
     - Code
     - Slopes, transistors (150 / 180 MHz)
     - IIP3, transistors
     - IIP3, model
     - Gap
     - Floor margin
     - One core
   * - typical
     - 20
     - 2.91 / 2.93
     - 5.45 dBm
     - 6.04 dBm
     - +0.59 dB
     - 44.7 dB
     - 4 min 58 s
   * - fast_cold
     - 28
     - 3.01 / 2.96
     - 6.34 dBm
     - 5.43 dBm
     - -0.90 dB
     - 41.9 dB
     - 5 min 10 s
   * - slow_cold
     - 19
     - 2.97 / 2.98
     - -1.14 dBm
     - -1.52 dBm
     - -0.38 dB
     - 56.8 dB
     - -1.14IME

The model's slopes lie between 3.00 and 3.01, and every drift between the last two periods stays under 0.08 dB.

.. list-table:: iip3 (model), -50 and -40 dBm a tone
   :header-rows: 1

   * - Corner
     - iip3, high range (code)
     - iip3, low range (code)
     - iip3_dbm
   * - typical
     - 6.00 dBm (20)
     - 5.74 dBm (3)
     - 5.74 dBm
   * - fast_cold
     - 5.09 dBm (29)
     - 4.90 dBm (7)
     - 4.90 dBm
   * - slow_cold
     - -1.52 dBm (19)
     - -1.94 dBm (3)
     - -1.94 dBm

iip3 (at least -10 dBm) holds at the three corners. The stretch row iip3_stretch (at least 0 dBm) is missed at
slow_cold by 1.9 dB, where the model and the transistors both put the lowest intercept. The model without the terms
above put its lowest intercept at fast_cold (-0.63 dBm on a2de667), 5.8 dB below the transistors there. The model
bench at typical prints f0_err_pct = 0.47 % (high range, code 23) with the same fits.

.. list-table:: Parameters of the high range at the twotone codes
   :header-rows: 1

   * - Corner
     - Gm, Gm1 (mS)
     - g3 at the tones, DC (mA/V^3)
     - g3_in at the tones, DC (mA/V^3)
     - k21, k03 (mA/V^3)
     - q3_A, q3_B (pF/V^2)
     - c_c, c_g (pF)
     - gain, gain3 (1/V^2)
   * - typical
     - 2.536, 0.412
     - -0.152, -0.345
     - 0.137, 0.121
     - 1.05, -0.24
     - -0.44, -0.36
     - 0.674, 0.086
     - 0.746, -0.026
   * - fast_cold
     - 2.930, 0.478
     - -0.957, -1.188
     - 0.024, 0.002
     - 1.47, -0.35
     - -0.58, -0.47
     - 0.607, 0.090
     - 0.754, -0.021
   * - slow_cold
     - 2.631, 0.422
     - 1.744, 1.407
     - 0.583, 0.546
     - 1.15, -0.38
     - -0.51, -0.40
     - 0.741, 0.085
     - 0.749, -0.022

The input coupling loses 1.0 to 1.1 dB into the gm_in gates, because gm_in's gates and their Miller part hold 85
to 90 fF differential against 0.61 to 0.74 pF of coupling.

How far each term moves the model's intercept at -34 dBm was found with the model alone, with the parameters
above and one term changed:

.. list-table::
   :header-rows: 1

   * - Model
     - typical
     - fast_cold
     - slow_cold
   * - every term
     - 6.04 dBm
     - 5.43 dBm
     - -1.52 dBm
   * - g3 and g3_in from the DC fit
     - 7.33 dBm
     - 4.28 dBm
     - -0.94 dBm
   * - k21 and k21_in at zero
     - 7.53 dBm
     - 5.63 dBm
     - -1.33 dBm
   * - k03 and k03_in at zero
     - 4.98 dBm
     - 4.17 dBm
     - -1.68 dBm
   * - node charge cubic at zero
     - 6.99 dBm
     - 3.06 dBm
     - -0.71 dBm
   * - no input coupling
     - 4.97 dBm
     - 4.20 dBm
     - -2.50 dBm
   * - driver cubic at zero
     - 6.01 dBm
     - 5.40 dBm
     - -1.53 dBm

The terms in the output voltage, the nodes' charge, the input coupling and the cells' third-order term at the tones
each move the intercept by 0.2 to 2.4 dB, in directions that differ between the corners. k12 moves it by less than
0.05 dB, and so does the driver's cubic.

Planted fault
-------------

The figures of this section are those of the model before its output, charge, coupling and driver terms and its
third-order term at the tones, on a2de667. On the present model and cells (CI run on b32d47c) the fault gives
-15.5, -12.9, -14.8 and -25.8 dBm at typical, slow_hot, fast_cold and slow_cold, against the -10 dBm row.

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

``tests/model.test`` holds the known-answer tests of the fits (the odd cubic, the six terms of a cell against
input and output, the node charge, the third-order term from a two-tone, the input coupling), of the intercept, the
slope and the third-order check, of the tone sources and of the reading of tones from a record, settled or not. It
runs the model itself, compiled into a folder of its own: its centre against w0 above, a ten times larger g3
against an intercept 10 dB lower, twice the driver's or the nodes' cubic against an intercept 3 dB lower, and a
coupling capacitance equal to the gate capacitance against tones 6 dB lower.
