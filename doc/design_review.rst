Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. The
cases were reasoned from the plan and the specification, without simulation. Each fault below was shown with a
failing case, and the plan was fixed before design started. The last column names the bench, row or pending entry
that covers the fix. Rows are named as in the configuration ``signoff/kouri-track.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 14 26 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An NRL degenerated like the pair at 0.25 mA gives about -0.56 mS a cell against a biquad damping budget near
       0.4 mS. Held to cancel at most half, Q stays near 1.4. Left free, Q is a small difference of large terms and
       moves 30% for a 7% shift of the NRL.
     - blocks select_bw, hd3_reject, stable_q, stable_decay
     - The NRL is sized by conductance (about -0.05 mS and 20 to 30 uA a cell). The rppd sense resistors of the cmfb
       carry most of the residual conductance of each node.
     - ``stable`` at fast_cold and slow_hot with 40 samples; ``tune`` prints g_A, g_B and Q at every corner
   * - 2
     - Q written as Gm/(g_A + 2 g_B) counts node B twice. The loop gives Q = sqrt(Gm^2 + g_A g_B)/(g_A + g_B), so a
       design sized by the first form lands near Q = 6.7, above 5.85.
     - likely misses stable_q
     - Equations corrected and the budget set to g_A + g_B = Gm/4.5.
     - stable_q, select_bw; ``tune`` prints q_calc from the measured admittances beside the AC Q
   * - 3
     - Cells with no tail have about 5 mS of common-mode transconductance a side, which closes a positive loop of
       gain near 8 through Gm3 and Gm4. A cmfb bench that feeds one cell from a fixed vcm cannot see it.
     - likely misses startup and stable_decay while cmfb passes
     - A tail on each half from the bias mirror, which is also the range switch. The cmfb loop is probed inside a
       biquad built from the leaf cells, with the other loop closed, at codes 0 and 63 in both ranges.
     - cmfb_phase_margin, startup at every corner. The tails remove only part of the common-mode
       transconductance, so each loop is probed with the other one closed.
   * - 4
     - A model that takes C(code) from the netlist misses the switch junction and device capacitance, about three
       quarters of C(code 0), so its centre is far outside 3%.
     - blocks model_f0
     - C(code) is taken from the AC admittance of the biased biquad's nodes for every code and range.
     - model_f0 (pending until the model exists); ``tune`` already prints the node capacitance c_a from the
       admittance matrix
   * - 5
     - A driver gain of 0.8 is out of reach at 0.8 mA a side into 500 ohm and 2 pF a side. A wider follower loads
       node A of the second biquad only, and the tune bench used an unloaded biquad.
     - risk to tune_high_reach and the noise stretch row
     - Driver gain budget 0.7, driver input capacitance made equal to that of gm_in, and the tune bench loads its
       biquad with a gm_in as the next stage.
     - tune rows, select_bw
   * - 6
     - With Gm1 = Gm/4 and a cell at the 3% linearity limit, the IIP3 is -9.1 dBm at Q = 4.5 and -13.2 dBm at
       Q = 5.85.
     - likely misses iip3
     - Gm1 = Gm/6 (-7.1 dBm at Q = 5.85).
     - iip3 (pending until the model exists)
   * - 7
     - The CI time left out the planted faults. A fault aimed at a stability row reruns 80 samples, so CI would take
       33 to 65 minutes.
     - misses the 30-minute aim
     - The four faults are aimed at short rows (gm_linearity, iip3, lvs, logic_bench), and the model's two-tone test
       is a bench of its own.
     - elapsed time printed by ``.ci/run``; the gm_linearity and lvs faults run in CI, the other two are pending
       until their parts exist
   * - 8
     - A unit step of C(code 0)/13 gives 7.7% at typical and 8.1% at the slow corners, where MIM grows 10% and the
       switch and device capacitance does not. The low range is worse.
     - likely misses tune_step
     - Unit step of C(code 0)/14.5, taken in the low range at the slow corners, so C(63)/C(0) is about 5.3.
     - tune_step, tune_low_reach at every corner
   * - 9
     - At an effective overdrive of 0.157 V the ratio-2 degenerated pair moves Gm by 4.3% over +-75 mV, about 5% at
       fast_cold and 6.5% with mobility reduction.
     - likely misses gm_linearity
     - Effective overdrive near 0.2 V at about 1.0 mA a cell, pair L of 0.3 um or more, ratio settled by a gmlin run
       at fast_cold.
     - gm_linearity at every corner
   * - 10
     - Unbuffered bit lines load b5 with about 2.8 pF and b0 with 0.09 pF, so a change from code 31 to 32 passes
       through code 0 for about 10 ns, and the d_cosim bridge edge hid the skew.
     - risk, no row times a code change
     - An inverter driver per bit in each cap_bank, sized with the bit's weight. The flow gives each tune_ctrl output
       the load of four bank inputs.
     - ``main``, which loads its code through tune_ctrl with real edges; flow slack (pending until the flow exists)

Cases from a second review
--------------------------

A second reading of the plan, without simulation, added the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 14 26 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11
     - The IIP3 model takes Gm and g3 from a gm_cell sweep and never reads gm_in, so its input elements can only be
       the nominal Gm/6. A gm_in drawn at Gm/3 doubles the gain of each biquad and lowers the real IIP3 by about
       10 dB, while the model still prints about -7 dBm and the -10 dBm row passes.
     - hides a miss of iip3, and the planted fault on gm_in
     - The model bench must also extract Gm1 and its third-order coefficient from a DC sweep of gm_in at each corner
       and range, and use them for the input elements of both biquads. The model is not built yet, so the rule stands
       in its pending entry.
     - pending entries ``model_gm_in_extraction`` and the iip3 row

Cases from the review of the first circuit
------------------------------------------

The first circuit and the plan for its layout and model were read together. The cases were reasoned from the
netlists, the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 38 14 26 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - With a bank bit low, the plates x and y of its units had no DC path. The off switch rested at a gate-source
       voltage of zero with unbiased junctions, and a large swing on the node could turn it partly on.
     - risk to hd3_reject and IIP3 at large input
     - Each plate has a PMOS diode to the inverted bit line. With the bit low it holds the plate about a
       threshold below the supply, so the switch sees a negative gate-source voltage and its junctions are
       reverse-biased. With the bit high the diode is off and the pull-downs hold the plates, so the on state is
       unchanged, and no resistor sits on the node.
     - ``capbank`` prints the off plate level; ``hd3``; the plate run of ``main`` at -10 dBm a tone at slow_cold
       (``make plates``), recorded in the design failures
   * - 13
     - CI took 1709 s on an 8-core clean clone before the layout, the model and the faults. ``stable`` recorded
       1000 ns for a ring that decays in about 10 ns, and ``power`` repeated the 5 us start-up transient.
     - misses the 30-minute aim
     - ``stable`` records 105 ns with its late window from 80 ns after the kick, at a 0.5 ns step with trapezoidal
       integration, which keeps a ring's amplitude. ``power`` runs its own 200 ns transient from the operating
       point. The two configurations run side by side, each whole-filter bench keeps one ngspice open for its code
       search and its measurements, the search starts at code 32, and nodesets for the bias block spare gmin
       stepping at slow_cold.
     - elapsed time printed by ``.ci/run``: 1371 s on commit a2de667, the model and the logic included
   * - 14
     - Recovering the high reach after extraction by cutting the cmfb compensation capacitors brings back the
       common-mode coupling through Gm3 and Gm4 at slow_cold, which only a schematic bench would show.
     - design weakened
     - The reach is recovered from the layout's wiring and the bank's plate parasitics first, then from Gm at the
       same Q. The compensation is left as drawn.
     - tune rows on the extracted biquad; cmfb_phase_margin
   * - 15
     - Removing the estimated wire loads inside the drawn biquad would leave the benches built from its leaf cells
       (the cmfb probe and the open biquad of ``tune``) with no wire loads, so the phase margin reads high.
     - hides a cmfb_phase_margin miss
     - Those benches add the same estimated loads at bench level, on the same nodes.
     - cmfb_phase_margin; ``tune`` g_A, g_B and q_calc
   * - 16
     - A circuit fault planted in a cell drawn inside the biquad changes only its schematic, so LVS fails and the run
       stops before the row moves. A gm_in at a third of gm_cell may land near -10 dBm at the best corner.
     - faults not a sure catch
     - A fault in a drawn block patches its schematic and the layout script together. Each circuit fault is chosen
       after the healthy figure is known and lands well past its limit at every corner.
     - the gm_linearity fault (triode devices at the minimum length); the iip3 fault (gm_in drawn as a copy of
       gm_cell with its pair at the minimum length: -17.6 to -27.1 dBm, against +4.3 to +7.4 dBm healthy at
       those corners and -0.6 dBm at fast_cold)
   * - 17
     - Only stretch rows and rows shown out of reach were to stay in the pending list, so the project's own listed
       cases (the crossing Q spread, the driver budget) could only be closed by deleting them.
     - a listed miss would be dropped
     - The project's own listed cases stay in the pending list, each with the figures of its latest run.
     - ``signoff/pending`` as printed by CI

Cases from the review of the specification as built
----------------------------------------------------

The design of commit a863343 was rerun on a clean clone and tried with decks of its own (a 20 ns supply ramp from
zero at four corners, the transistor two-tone at four corners and two levels, range and code changes after a fast
ramp, and ``.noise`` split by device). Cases 18 and 19 come from those runs, 20 to 26 from a reading of the two
stages that follow the specification. Cases 27 to 31 were found while the cases were worked.

.. list-table::
   :header-rows: 1
   :widths: 4 38 14 26 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18
     - From every node at zero, a supply and reference ramp of 20 ns to 1 us at fast_cold, high range, code 0 left
       both biquads in a common-mode oscillation that outlasted the 2 us of the startup row. The startup bench
       ramped only at code 32 from a computed operating point, so it never saw it.
     - startup row, and every power-up at fast_cold
     - The mechanism is in ``doc/failures.rst`` ("Common-mode oscillation after a fast ramp at code 0"): the load
       share on vb_p lay outside the cmfb's reach. Every load finger now hangs on vcmfb.
     - ``startup`` (``benches/startup.sp``): the 1 us ramp at code 32 and 20 ns ramps from zero (uic) at codes 0
       and 63, each with 2 us of record past the row, at every corner; the row takes the worst
   * - 19
     - The transistor two-tone gave its lowest intercept at slow_cold while the model put its lowest at fast_cold,
       and the transistors' intercept moved by 1.8 to 3.4 dB between -24 and -18 dBm a tone.
     - iip3 row's meaning, model agreement
     - The two-tone runs at every corner at -34 and -28 dBm a tone, with the IM3 slope printed and an intercept
       quoted only inside 3 +- 0.5. The model gained the output-voltage and charge terms of the cells, the input
       coupling and the driver's cubic term (``doc/model.rst``), and runs at the same levels in the same bench.
     - ``twotone`` at every corner and the project row model_twotone_gap (within +-2 dB); iip3
   * - 20
     - Moving gain from biquad 2 to biquad 1 at the same total leaves biquad 2's node noise where it was and removes
       only gm_in 2's share, while biquad 1's cells swing more.
     - budget could not close
     - The noise bench prints the share of each biquad and each kind of device, and the gain plan compares gain in
       either biquad: both lie on the same line of one dB of noise figure for one dB of intercept.
     - ``noise`` shares at every corner and range; ``doc/gain_plan.rst`` (``make gainplan``)
   * - 21
     - A gain row of 0 dB needs about +13.5 dB at slow_hot, low range, and gain ahead of gm_cell trades intercept one
       for one, so the iip3 row at fast_cold would fall near -14 dBm.
     - binding iip3 row
     - Gain is a printed figure. The gain plan is bounded by the intercept, and the stretch rows carry the bound as
       their analysis.
     - ``select`` and ``noise`` print the gain; ``signoff/pending`` (noise_figure_stretch, iip3_stretch)
   * - 22
     - A larger gm_in 1 loads node A1 with its drains and the input with its gates against the 1.35 pF coupling.
     - tune_high_reach, stable_q, cmfb_phase_margin, NF
     - The gain plan states both loadings (node A1 gains 20 fF at 1.5 times gm_in 1 and 37 fF at twice it; the
       gates cost 0.6 to 1.0 dB today). No gm_in was resized, so the two biquads stay equal and share their tune and cmfb
       runs.
     - ``doc/gain_plan.rst``; the gain to the gm_in gates printed by the gain plan's noise bench
   * - 23
     - The first noise budget was set at typical, high range, while slow_hot, low range reads 5.9 dB worse.
     - NF stretch row
     - The gain plan is set at slow_hot and fast_cold in both ranges, and the noise bench prints its split at every
       corner and range.
     - ``noise`` at every corner and range
   * - 24
     - In power-down the bench's ideal reference would add 100 uA to a 10 uA row, or drive an opened pin without
       bound, and the leakage peak lies at none of the four corners.
     - power-down row
     - bias clamps iref to vss while pd is high, and the pin table asks for the reference off then. The pd bench
       feeds the reference through a PMOS mirror from vdd with real edges, counts every microamp from vdd, and
       runs at every corner and at ff, 1.32 V, 85 C.
     - ``pd`` rows pd_supply, pd_supply_leakage and pd_iref; biasref prints the clamp's level with a reference
       left on
   * - 25
     - Figures of the first draft of the plan were wrong (a split by kind adding to 107%, the ratio of the two
       biquads' noise, the reference design's current, the parts of the model's gap).
     - wrong figures in the plan
     - Corrected in the plan. The noise bench now fails unless each split adds to 100%.
     - ``noise``; ``tests/noise.test``
   * - 26
     - The planted iip3 fault was a patch on the gm_in of its day, so any change to gm_in leaves a patch that no
       longer applies, and a driver row would gate on a gain that missed 0.7 at slow_hot.
     - CI fails; a new gate on an unmet figure
     - The gm_in fault was derived again on the changed cells, and every fault is checked at every corner in CI.
       The driver now meets its gain at every corner (0.709 or more at 400 MHz).
     - the four [[fault]] entries; ``drv``
   * - 27
     - The off-unit plate diodes of the bank were the first suspect for case 18, since they follow their node about
       0.72 V above it during the oscillation.
     - wrong repair
     - With the diodes removed the oscillation ran on unchanged (schematic, fast_cold, code 0), so the diodes stay.
     - ``doc/failures.rst``
   * - 28
     - The loads are the largest noise source, and half-width loads lower the noise figure by 0.5 to 0.8 dB. They
       also leave the loads near triode at the slow corners, widen Q over the corners and take tune_step to 7.95%
       at slow_cold.
     - tune_step, stable_q at the crossings
     - Taken back (``doc/failures.rst``, "Half-width loads").
     - tune_step at every corner
   * - 29
     - gm_in loses half B's channel charge in the low range and the driver does not, so its input capacitance
       stands 28 to 44% above gm_in's there while the high range is within 10%. Drawn, the driver presents 173 fF
       at typical, 28 to 43% above gm_in's in the high range too, most of it the coupling MIM's bottom plate.
     - centres of the two biquads differ slightly
     - Listed as driver_budget. A smaller coupling cap, or a range-switched trim on the driver, would close it.
     - ``drv`` prints cin_match_lo_pct; ``signoff/pending``
   * - 30
     - ngspice lists each device's own noise in the noise plot only when the noise line has a summary count.
     - a split that cannot run
     - The noise bench asks for a summary count of 1.
     - ``noise``
   * - 31
     - One mismatch sample at the fast crossing (sample 10) follows its own offsets more than the sense resistors,
       so a 1.1% shorter resistor raised its Q instead of lowering it.
     - crossing Q spread not closed by a trim
     - Resistors left as drawn; listed as crossing_q_spread with the latest run.
     - ``make crossings-stable``; ``signoff/pending``
   * - 36
     - pd registered with the code on load would write code_d over the range and code at every power-down.
     - tuning wrong after a power cycle
     - tune_ctrl writes pd from a strobe of its own.
     - ``logic`` (tune, power down, wake with other data on the inputs); ``main_wake``
   * - 37
     - After a power-down the cmfb outputs only drifted towards vdd, so the loads stayed weakly on and charged the
       nodes and banks for microseconds: 18.8 uA at ff, 1.32 V, 85 C 4.5 us into a power-down.
     - pd_supply_leakage
     - Each cmfb pulls its output to vdd while pd_b is low.
     - ``pd`` at the leakage corner
   * - 38
     - Released with pd, the iref clamp left the pin floating, and the reference mirror's gate swing pulled it to
       -67 mV before its current arrived.
     - the pd bench's check on v(iref)
     - The clamp lets go about 25 ns after pd falls.
     - ``pd`` prints iref_awake_low_mv beside pd_iref
