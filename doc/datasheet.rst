kouri-track datasheet
=====================

Description
-----------

kouri-track is a fourth-order Gm-C tracking band-pass filter for IHP SG13G2, tuned from 50 to 300 MHz. It is placed
between the LNA and the harmonic-rejection mixer of a digital-TV tuner and rejects the third harmonic band of the
local oscillator without coils or varactors. Two equal biquads are cascaded. Each is the high-Q biquad with its
damping transconductor removed, as described in "A 50-300-MHz Low power and High Linear Active RF Tracking Filter
for Digital TV Tuner ICs", section II.B "Proposed High Quality Factor (Q) Biquad".

Every Gm cell is a differential pair with dynamic source degeneration by four cross-gated triode devices, and has its
own cross-coupled negative-resistance load that cancels part of its output conductance. The residual conductance of
each integrator node, mostly the poly sense resistors of its common-mode feedback, sets Q. A 6-bit binary MIM bank at
every integrator node and a range pin set the centre frequency. The IP draws its bias from a reference current and
drives the mixer input through source followers. It is built from 1.2 V ``sg13_lv`` MOS devices, ``cap_cmim`` and
``rppd`` only.

The tuning register ``tune_ctrl`` is a separate block. It takes a range and a code on a clock edge and drives the
range and code pins of the filter, and holds the power-down pin from a strobe of its own. In power-down (pd high)
the filter draws under 1 uA at the four corners and 5.5 uA at ff, 1.32 V, 85 C, and it wakes within 0.4 us (CI run
on 44d0b11, extracted blocks).

Block diagram
-------------

::

   in_p/in_n   input coupling       biquad 1                          biquad 2            driver          mixer input
   (50 ohm) --[Cc, R to vcm]--> gm_in --> A ==[Gm3]==> B --> gm_in --> A ==[Gm3]==> B --> source     --> 1 kohm || 1 pF
                                          ^ cap_bank   | cap_bank          ^                followers      (out_p/out_n)
                                          +--[Gm4, inputs crossed]<--+     +--[Gm4]<--+
                                  every integrator node (A, B) has its own cmfb and cap_bank

   bias:       iref --> mirrors (tails, loads, cmfb, driver), replica that sets vcm; range_hi --> en_b; pd --> pd_b
   tune_ctrl:  clk, rst_n, load, range_d, code_d[5:0] --> range_hi, code[5:0] --> code5 to code0
               pd_load, pd_d --> pd

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 56

   * - Block
     - Pin
     - Direction
     - Meaning
   * - kouri_track
     - vdd, vss
     - supply
     - supply and ground
   * - kouri_track
     - in_p, in_n
     - input
     - differential RF input from the LNA, AC coupled on chip
   * - kouri_track
     - out_p, out_n
     - output
     - differential output into the mixer input
   * - kouri_track
     - iref
     - input
     - bias reference current, 100 uA pushed into the pin; its level is under the operating conditions
   * - kouri_track
     - range_hi
     - input
     - high selects the high range, low the low range
   * - kouri_track
     - code5 to code0
     - input
     - capacitor code, code5 the most significant bit. A higher code gives a lower centre frequency.
   * - kouri_track
     - pd
     - input
     - power-down, high turns the filter off. The range and the code are kept. The reference on iref must be off
       while pd is high, and may return as pd falls.
   * - tune_ctrl
     - clk
     - input
     - register clock
   * - tune_ctrl
     - rst_n
     - input
     - asynchronous reset, active low
   * - tune_ctrl
     - load
     - input
     - when high, the next rising edge of clk takes range_d and code_d
   * - tune_ctrl
     - range_d
     - input
     - range to load (1 for the high range)
   * - tune_ctrl
     - code_d[5:0]
     - input
     - code to load
   * - tune_ctrl
     - pd_load
     - input
     - when high, the next rising edge of clk takes pd_d
   * - tune_ctrl
     - pd_d
     - input
     - power-down state to load (1 for off)
   * - tune_ctrl
     - range_hi
     - output
     - to range_hi of kouri_track
   * - tune_ctrl
     - code[5:0]
     - output
     - to code5 to code0 of kouri_track (code[5] to code5)
   * - tune_ctrl
     - pd
     - output
     - to pd of kouri_track

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - supply (vdd)
     - 1.08 to 1.32 V, 1.2 V nominal
   * - temperature
     - -20 to 85 C
   * - reference current (iref)
     - 100 uA, held with the pin up to 0.90 V above vss (0.18 V below vdd, slow_cold)
   * - source
     - 50 ohm differential
   * - load
     - 1 kohm in parallel with 1 pF, differential (mixer input)
   * - tune_ctrl clock
     - 50 MHz
   * - range, code and pd pins
     - logic levels of vdd and vss

Every figure is given at the four corners below. Passive devices (MIM capacitors, poly resistors) follow their own
corner of the kit.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - high (wcs)
   * - fast_cold
     - ff
     - 1.32 V
     - -20 C
     - low (bcs)
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
     - high (wcs)

The iref pin is the top of the bias block's reference diode stack, so the source must keep its 100 uA with the pin
close to vdd. The pin's level with an ideal 100 uA source, from the iref_pin line of the biasref bench in the
sign-off run of kouri-track-bias (CI on a clean clone of commit f7efdb9, extracted bias block), is 0.761 V at
typical, 0.805 V at slow_hot, 0.709 V at fast_cold and 0.904 V at slow_cold, which leaves 0.44, 0.27, 0.61 and
0.18 V to vdd. The biasop bench (``signoff sim signoff/kouri-track.toml biasop``, commit fb69a03) prints the same
levels. Every bench but the pd bench feeds iref from an ideal current source, held or ramped. A source that cannot
hold its current that close to vdd delivers less at the slow corners, and the tail currents, the Gm and the centre
frequencies fall with it.

Tuning
------

Centre frequencies are untrimmed. The centre of a code moves with process, supply and temperature, so the code for a
channel is fixed per corner. The tables give the code whose whole-filter centre lies nearest the channel at each
corner, as found by the testbenches' code search. Calibration against a replica biquad is not part of this IP.

The ends of each range below are the centres of one extracted biquad with a gm_in as its next stage, from the tune
bench of the sign-off run of commit 44d0b11 (CI, clean clone).

.. list-table::
   :header-rows: 1

   * - Corner
     - High range, code 0
     - High range, code 63
     - Low range, code 0
     - Low range, code 63
   * - typical
     - 373.7 MHz
     - 75.2 MHz
     - 204.5 MHz
     - 38.2 MHz
   * - slow_hot
     - 316.3 MHz
     - 59.3 MHz
     - 172.0 MHz
     - 30.1 MHz
   * - fast_cold
     - 434.0 MHz
     - 94.7 MHz
     - 239.5 MHz
     - 48.3 MHz
   * - slow_cold
     - 380.2 MHz
     - 71.7 MHz
     - 207.6 MHz
     - 36.4 MHz

The fixed codes for the two channels that the specification names are taken from the select bench (165 MHz) and
the hd3 bench (100 MHz) of the sign-off run of commit 44d0b11. Each entry gives the code and the whole filter's
centre at that code.

.. list-table::
   :header-rows: 1

   * - Corner
     - 165 MHz, high range
     - 165 MHz, low range
     - 100 MHz, high range
     - 100 MHz, low range
   * - typical
     - 20 (163.7 MHz)
     - 3 (166.7 MHz)
     - 43 (100.2 MHz)
     - 15 (99.3 MHz)
   * - slow_hot
     - 13 (165.2 MHz)
     - 0 (168.8 MHz)
     - 31 (100.2 MHz)
     - 9 (101.5 MHz)
   * - fast_cold
     - 28 (165.9 MHz)
     - 7 (163.8 MHz)
     - 58 (100.6 MHz)
     - 22 (99.4 MHz)
   * - slow_cold
     - 19 (163.8 MHz)
     - 3 (166.8 MHz)
     - 41 (99.4 MHz)
     - 14 (100.4 MHz)

Results
-------

The results below come from the sign-off run of commit 44d0b11 (CI, clean clone). In the Source column, extracted
means that the drawn biquad, bias block, driver and input coupling are simulated from their extractions
(capacitance only), wired through the schematic top level with the drawn top's wire loads on the signal pairs and
estimated loads on the bias, code and pd lines. Schematic means the cell schematics alone. Where a row is
taken in both ranges, the entry gives the high range first. Figures taken "at the code nearest F" use the codes
of the tables above. The stability rows add 40 fixed-seed mismatch samples at slow_hot and at fast_cold, and the Gm
rows 20 at typical and at fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 14

   * - Figure
     - Limit
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
     - Source
   * - lowest centre of the low range (MHz)
     - at most 50
     - 38.2
     - 30.1
     - 48.3
     - 36.4
     - extracted
   * - highest centre of the high range (MHz)
     - at least 300
     - 373.7
     - 316.3
     - 434.0
     - 380.2
     - extracted
   * - highest low-range centre over lowest high-range centre
     - at least 1
     - 2.72
     - 2.90
     - 2.53
     - 2.90
     - extracted
   * - largest centre step between adjacent codes (%)
     - at most 8
     - 6.38 / 6.97
     - 7.03 / 7.64
     - 5.87 / 6.33
     - 7.04 / 7.67
     - extracted
   * - -3 dB bandwidth at the code nearest 165 MHz (MHz)
     - 10 to 50
     - 23.3 / 24.7
     - 28.4 / 29.1
     - 21.3 / 20.8
     - 21.6 / 22.9
     - extracted
   * - passband gain from the open-circuit source at the code nearest 165 MHz (dB)
     - none
     - -9.96 / -10.46
     - -13.11 / -13.55
     - -7.86 / -8.09
     - -8.65 / -9.19
     - extracted
   * - Q of each biquad at the code nearest 165 MHz, both ranges
     - none
     - 4.24 to 4.48
     - 3.62 to 3.77
     - 4.81 to 5.10
     - 4.60 to 4.83
     - extracted
   * - passband gain over the response at three times the centre, code nearest 100 MHz (dB)
     - at least 30
     - 43.1 / 42.8
     - 40.2 / 39.9
     - 45.2 / 44.9
     - 44.6 / 44.2
     - extracted
   * - whole IP in transient, tone at the centre over the tone at three times it, high range, code nearest 100 MHz (dB)
     - at least 30
     - 43.5
     - 40.7
     - 42.5
     - 39.0
     - extracted
   * - impulse response, late over early deviation, worst sample, high range
     - at most 0.1
     - not taken
     - 0.00083
     - 0.0099
     - not taken
     - extracted
   * - Q of each biquad over the mismatch samples, high range
     - 3.15 to 5.85
     - not taken
     - 3.55 to 3.82
     - 4.77 to 5.23
     - not taken
     - extracted
   * - supply current, high range (mA)
     - at most 10
     - 7.75
     - not taken
     - not taken
     - not taken
     - extracted
   * - settling after a supply ramp, high range (us)
     - at most 2
     - 0.24
     - 0.30
     - 0.20
     - 0.29
     - extracted
   * - Gm change of one gm_cell over +-75 mV of differential input (%)
     - at most 3
     - 0.54 / 0.54
     - 0.35 / 0.35
     - 1.11 / 1.11
     - 0.35 / 0.35
     - schematic
   * - the same, worst mismatch sample, both ranges (%)
     - at most 3
     - 1.06
     - not taken
     - 1.74
     - not taken
     - schematic
   * - lowest phase margin of the common-mode loops, both ranges, codes 0 and 63 (deg)
     - at least 45
     - 93.6
     - 92.1
     - 86.8
     - 94.5
     - schematic
   * - model centre against the extracted biquad's, worst of 64 codes in each range (%)
     - at most 3
     - 0.47
     - 0.65
     - 0.38
     - 0.54
     - model, extracted biquad
   * - IIP3 from a 160 and 170 MHz two-tone at the code nearest 165 MHz, available from the source (dBm)
     - at least -10
     - 6.09 / 5.84
     - 7.67 / 8.15
     - 5.16 / 4.98
     - -1.44 / -1.86
     - model
   * - the same, stretch
     - at least 0
     - met
     - met
     - met
     - missed
     - model
   * - noise figure at the code nearest 165 MHz against 50 ohm, estimated from .noise (dB)
     - at most 20 (stretch)
     - 38.9 / 42.1
     - 41.5 / 44.8
     - 37.0 / 39.8
     - 37.7 / 40.9
     - extracted

Every row with a limit is met. The two stretch rows, which gate nothing, are missed: the noise figure everywhere,
and an IIP3 of 0 dBm at slow_cold by 1.86 dB. The model's figures take their parameters from the gm_cell and gm_in
schematics, the extracted driver, the input coupling and the extracted biquad at the same corner (see the model's own
description in ``doc/model.rst``). The same two-tone on the transistor filter (``twotone``, high range, -34 and
-28 dBm a tone) gives 5.56, 7.44, 6.34 and -1.03 dBm at typical, slow_hot, fast_cold and slow_cold, within 0.83 dB
of the model at every corner, so slow_cold is the filter's own lowest intercept. The settling row is the worst of three
ramps a corner: 1 us at code 32, and 20 ns from every node at zero at codes 0 and 63.

Noise
-----

The noise figure is an estimate from ``.noise``. The noise bench splits the input-referred noise power by block and
by kind of device. In the sign-off run of commit 44d0b11 the split is nearly the same at every corner and range:

.. list-table::
   :header-rows: 1

   * - Group
     - Share of the input noise power
   * - biquad 1 / biquad 2
     - 24 to 39% / 60 to 75%
   * - PMOS loads of Gm3 and Gm4
     - 54.4 to 55.2%
   * - triode devices of Gm3 and Gm4
     - 20 to 21%
   * - input pairs of Gm3 and Gm4
     - 14.0 to 14.4%
   * - gm_in, every device
     - 7.2 to 7.6%
   * - cmfb with its sense resistors
     - 1.6 to 1.9%
   * - NRL, driver, input coupling, bias
     - below 1% each

Biquad 2's share is largest at slow_hot, where the gain of biquad 1 is lowest. Its node noise reaches the input
divided by the gain of both biquads, so it falls only with the total gain, which the intercept bounds. The gain plan
(``doc/gain_plan.rst``) gives the measured trade.

Start-up
--------

Every Gm-cell load is driven by its node's cmfb, so after any supply ramp the cmfb can bring each node back to vcm
whatever the tails do. The start-up row is the worst of three ramps of supply and reference at every corner: 1 us
at code 32 from the operating point with every source at zero, and 20 ns from every node at zero at codes 0 and 63.
Every integrator node settles within 20 mV of its reference in 0.30 us or less after the ramp (slow_hot), with no
differential latch after a 200 mV kick at the input.

After a code change the filter needs about 200 ns to settle. The bank plates that switch pull the common mode of
the integrator nodes (by 75 mV at typical for a load from code 32 to code 43, from a record of the whole-IP
transient to 400 ns), and the common-mode loops bring it back over that time, with the passband gain following. The whole-IP transient of the results loads its code through tune_ctrl and measures from 225 ns after the
load.

Power-down
----------

With pd high the bias block clamps iref to vss and drives every bias line to the rail that turns its devices off:
the tail, cmfb and sink lines and vcm and the follower gates to vss, vb_p to vdd. Each cmfb pulls its output, the
gate line of its loads, to vdd, so every Gm-cell load is off at once. The range and code pins keep their state, and
the bank's bit drivers hold their levels. The reference on iref must be off while pd is high and may return as pd
falls. The iref clamp lets go about 25 ns after pd falls, so a reference that returns with pd falling finds the pin
still held, and a reference left on during power-down runs into the clamp as supply current instead of lifting the
pin.

The pd bench (``benches/pd.sp``) feeds the reference through a PMOS mirror from vdd with real edges and counts
every microamp drawn from vdd. It starts powered down from the operating point, wakes in the high range at code 32,
powers down, moves to code 0 while off, wakes, powers down again, moves to the low range at code 63 and wakes. The
supply current is read at the end of each power-down, after the off plates of the bank have settled, and the
wake-up is the time from pd falling until every integrator node and vcm sit within 20 mV of their levels.

At slow_hot and slow_cold the pin leaves that mirror's output device little headroom (0.27 and 0.18 V to vdd,
see the operating conditions), and the mirror delivers less than 100 uA there: 92.2 uA at slow_hot and
85.3 uA at slow_cold, against 97.9 uA at typical and 99.8 uA at fast_cold. These come from an operating point of
the biasop deck with the pd bench's mirror in place of its ideal source, run by hand on commit fb69a03 with the
bias block extracted, and not part of CI. The slow_hot and slow_cold columns below are therefore for a reduced
reference: the supply current once awake is that of the reduced reference, and the wake-up is read against the
levels it sets.

The figures below come from the pd bench in the sign-off run of commit 44d0b11, with the blocks extracted. The
supply current counts the reference's own mirror. The first power-down starts from an operating point that ngspice
reaches only by its transient fallback; the second and third come from operation, and the row takes the highest of
the three.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 11

   * - Figure
     - Limit
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
   * - supply current in power-down, settled (uA)
     - at most 10
     - 0.41
     - 0.89
     - 0.90
     - 0.078
   * - the same at ff, 1.32 V, 85 C (uA)
     - at most 10
     -
     -
     - 5.52
     -
   * - wake-up, pd falling to every integrator node within 20 mV (us)
     - at most 2
     - 0.29
     - 0.34
     - 0.24
     - 0.36
   * - v(iref) outside 0 to vdd while pd is high (mV)
     - at most 10
     - 0.22
     - 0.03
     - 0.21
     - 0.31
   * - supply current once awake, high range (mA)
     - none
     - 7.68
     - 6.98
     - 8.08
     - 6.16
   * - whole IP in transient after a power-down and wake-up through tune_ctrl, tone at the centre over the tone at
       three times it (dB)
     - at least 30
     - 40.5
     - not taken
     - not taken
     - not taken

The wake-up after a power-down with the range or code changed while off is no slower than after one without: the
worst of the three wake-ups is the figure above. At the three crossings of the ranges (``doc/crossings.rst``) the
settled current is 5.77 uA or less and the wake-up 0.33 us or less. With a reference left on during power-down the
clamp holds iref at 13 to 22 mV (biasref bench, bias block alone).

Drawn blocks
------------

The biquad, the bias block, the driver and the input coupling are drawn in Magic with the kit's device generators,
each by its own script, and the top level places and wires the four. Each is signed off in its own configuration
with one row on that block alone. The whole-IP benches of the results wire the four extractions through the
schematic top, with the drawn top's wire loads on the signal pairs. They do not simulate the flat extracted top
yet.

The figures come from the configurations of the sign-off run of commit 44d0b11, each of which ends in SIGNOFF
PASS. Each row is held at the four corners on the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 12 48

   * - Block
     - Size
     - Area
     - Wiring
     - Row on the block alone, typical / slow_hot / fast_cold / slow_cold
   * - biquad
     - 445.7 x 331.5 um
     - 0.148 mm2
     - 7.95 pF
     - highest centre of the high range, at least 300 MHz: 373.7 / 316.3 / 434.0 / 380.2 MHz
   * - bias
     - 111.0 x 99.2 um
     - 0.011 mm2
     - 0.28 pF
     - one tail unit on vb_n over iref, 0.25 within 15%: 0.244 / 0.235 / 0.254 / 0.224
   * - driver
     - 132.4 x 87.2 um
     - 0.012 mm2
     - 0.34 pF
     - gain at 400 MHz into the mixer input, at least 0.7: 0.715 / 0.703 / 0.725 / 0.718
   * - coupling
     - 69.4 x 34.2 um
     - 0.002 mm2
     - 0.04 pF
     - loss from the source into the gm_in gates at 50 MHz, at most 1.5 dB: 1.05 / 0.89 / 1.28 / 0.91 dB
   * - kouri_track
     - 1071.7 x 461.9 um
     - 0.495 mm2
     - 17.2 pF
     - supply current of the flat extracted top, at most 10 mA: 7.75 / 7.52 / 8.00 / 7.22 mA

Every block shows no DRC violation and an LVS match. The whole IP occupies 0.495 mm2. Its top level places the
input coupling, the two biquads side by side in one orientation, the driver and the bias block below them, with
the differential pairs as mirrored paths of equal length. The drawn driver presents 173 fF at its input at
typical, 28 to 43% more than gm_in in the high range, so biquad 2's node A carries more than biquad 1's. This
stands as an open item.

.. figure:: plots/kouri_track_layout.png

   The drawn top level: the input coupling at the left, the two biquads, the driver at the right and the bias block
   below.

Drawn biquad
------------

One biquad is drawn in Magic with the kit's device generators and is signed off in its own configuration. The
figures below come from that configuration in the sign-off run of commit 44d0b11, which ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - DRC
     - no violation
     - layout
   * - LVS
     - 1084 devices and 17 ports match
     - layout
   * - area
     - 0.148 mm2
     - layout
   * - wiring capacitance of all nets
     - 7.95 pF
     - extracted
   * - highest centre of the high range, typical / slow_hot / fast_cold / slow_cold
     - 373.7 / 316.3 / 434.0 / 380.2 MHz
     - extracted

Low range
---------

With range_hi low, half B of every Gm cell is switched off together with its load, its negative-resistance load and
the half-B sense resistors of every common-mode loop. Gm and every node conductance halve together, so Q holds while
the centre falls to a little over half. The low range covers the bottom of the band and overlaps the high range
widely, so both ranges reach 100 and 165 MHz at every corner.

The rows of channel selection, harmonic rejection and Gm linearity are taken in both ranges. The noise figure is
higher in the low range, where every Gm is halved. The stability, start-up, supply-current and whole-IP transient
rows are taken in the high range only, which is the range that reset selects.

Tuning register
---------------

``tune_ctrl`` holds the range and the code in one register. While load is high, the rising edge of clk takes
range_d and code_d, and all seven outputs change on that edge. pd has a strobe of its own, so a power-down or a
wake-up never rewrites the range or the code, and a load never rewrites pd. Both strobes can be high on one edge.
rst_n low resets the register at once, with no clock, and leaves the filter on.

.. list-table::
   :header-rows: 1

   * - Field
     - Bits
     - Reset
     - Meaning
   * - range_hi
     - 1
     - 1 (high range)
     - range pin of kouri_track
   * - code
     - 6
     - 32
     - capacitor code, code[5] the most significant bit
   * - pd
     - 1
     - 0 (filter on)
     - power-down pin of kouri_track, written only by pd_load

The register is placed and routed with the kit's stock OpenROAD flow (``make flow``) with a 20 ns clock, each range and
code output loaded with four inverter inputs (12.2 fF) and pd with the gates of the bias block's power-down clamps
(18.4 fF), and timed at the slow and the fast corner with a 5% derate. Its
self-checking testbench loads every code in both ranges, checks holds, resets between edges and resets together with
a load, tunes, powers down and wakes with other data on the unused inputs, and the reset test checks that no
output is unknown after reset with the inputs unknown. The figures come from the sign-off run of commit 44d0b11.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - testbench and reset test failures
     - 0
   * - worst setup slack, slow and fast corners
     - 12.84 ns
   * - worst hold slack, slow and fast corners
     - 0.120 ns
   * - violations after detailed routing
     - 0
   * - cells after place and route
     - 43, 717 um2

Degeneration ratio of the Gm cell
---------------------------------

The reference design sizes the pair against each triode device at a W/L ratio of 2, where its Gm is flattest ("A
50-300-MHz Low power and High Linear Active RF Tracking Filter for Digital TV Tuner ICs", section II.B "Gm-cell
Design"). In this kit the flattest Gm lies near 1.25, which gm_cell and gm_in use. ``make gmratio`` sweeps the
differential input of gm_cell over +-100 mV at typical, in the high range with the outputs held at vcm, for copies of
the cell whose triode devices are narrowed for each ratio with the pair unchanged. The figures below come from one
run of ``make gmratio`` on the gm_cell and bias schematics of commit 632adb4, which are those of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Pair over triode W/L
     - Triode W (L = 0.3 um)
     - Gm at zero input
     - Gm change over +-75 mV
     - Tail drain voltage
   * - 1
     - 60 um
     - 2.87 mS
     - 3.35 %
     - 0.188 V
   * - 1.25 (gm_cell)
     - 48 um
     - 2.54 mS
     - 0.54 %
     - 0.180 V
   * - 1.5
     - 40 um
     - 2.25 mS
     - 2.11 %
     - 0.173 V
   * - 2 (reference design)
     - 30 um
     - 1.80 mS
     - 6.91 %
     - 0.161 V
   * - 2.5
     - 24 um
     - 1.48 mS
     - 11.04 %
     - 0.149 V
   * - 3
     - 20 um
     - 1.24 mS
     - 14.48 %
     - 0.139 V

Below 1.25 Gm falls as the input grows, and above it Gm rises.

Plots
-----

``make plots`` draws the curves below with ``scripts/plots.tcl`` from the spec folder of a sign-off run. Those shown
come from the sign-off run of commit 44d0b11. The Gm curves come from the ``make gmratio`` run above.

.. figure:: plots/tuning.png

   Centre frequency of one extracted biquad against code, both ranges, at the four corners.

.. figure:: plots/response_165.png

   Whole-filter response at the code nearest 165 MHz in each range, at the four corners (extracted biquads).

.. figure:: plots/twotone_typical.png

   Output spectrum of the model at typical, 160 and 170 MHz at -40 dBm a tone, code nearest 165 MHz in each range,
   from the record of the iip3 bench.

.. figure:: plots/gm_ratio.png

   Gm of gm_cell against differential input at typical, normalised to its value at zero input, one curve a ratio.

.. figure:: plots/biquad_layout.png

   The drawn biquad.
