Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from schematic runs of the named bench.

Degeneration at a size ratio of 2
    With (W/L)pair/(W/L)triode at 2, each source node reaching the tail through two triode devices in parallel,
    the cell was over-degenerated in this kit. Gm reached only 1.5 to 1.8 mS at 1 mA and rose 8 to 11% at
    +-75 mV. The flattest Gm came at a ratio of 1.25, which gm_cell and gm_in now use (gmlin: 0.19 to 0.96% over
    the four corners).

Tail of 20 units
    A unit carries about 22 uA rather than 25 uA with its drain near 0.2 V, so 20 unit fingers gave 0.44 mA a
    half and Gm of 1.88 mS. The tail now has 22 unit fingers.

Finger width in the MOS model
    The kit's MOS model gives a current per micron that depends on the finger width. At l=0.5u, w=100u gave 19
    units of current as 20 fingers, 23.5 units as 10 fingers and 16 as 40 fingers, and a single-finger 40 um PMOS
    diode needed 0.73 V where four fingers needed 0.53 V. Every mirror keeps the unit finger (5 um NMOS, 10 um
    PMOS) and repeats it.

Half-B loads switched at their gates
    A pass gate on vcmfb, which sits at 0.47 to 0.82 V, barely conducts at 1.08 V and -20 C, and its resistance put
    a pole below 165 MHz in the common-mode loop at slow_cold. Half B's loads are now switched by a PMOS in their
    supply, with an identical switch tied on in half A. It costs 13 to 18 mV of load headroom.

One switch for the half-B sense resistors
    A single switch after a shared half-B sense node leaves the two half-B resistors in series across the outputs
    in the low range, so the node conductance does not halve. Each half-B resistor has its own transmission gate
    at the sense end.

Unit PMOS reference
    A bare unit mirrored at vb_p carried 16% too much at L = 0.5 um. A cascode diode stacked on the iref diode now
    cascodes the feed into the vb_p diode.

Fixed bank capacitance
    With 0.45 pF of fixed MIM in each bank, the node capacitance at code 0 was 1.22 pF and the high range reached
    only 275 MHz at typical (tune). The Gm cells, the cmfb compensation and the off branches already give about
    0.8 pF at code 0, so the fixed part was removed. The unit MIM was then raised from 112 fF to 115 fF, because
    the low range ended at 49.9 MHz at fast_cold against the 50 MHz row.

Q below its target
    With 0.15 mS of sense conductance per node, Q was 3.9 to 4.2 at typical against 4.5, because the Gm cell's own
    output conductance is 0.15 mS rather than 0.1 mS. A first step to 7.4 kohm sense resistors (0.135 mS per node)
    left Q at 4.0 to 4.2 at 165 MHz and off the centre of the 3.15 to 5.85 band of stable_q, with 3.43 at slow_hot
    against 4.99 at fast_cold over 40 samples each. The resistors are now 8.47 kohm (0.118 mS per node), which gives
    Q of 4.2 to 4.6 at typical (select).

Error lines missed by the bench scripts
    The first bench runner matched error lines with \b, which is a backspace in Tcl's regular expressions, and it
    did not treat ngspice's "is not a valid ... line, ignored" warning as an error, so a broken deck ran on. The
    unit tests caught both. The runner now uses \y and also stops on ignored lines and checkvalid warnings.

Start-up bench with a symmetric circuit
    A perfectly symmetric schematic cannot show a differential latch, and the first start-up bench settled before
    the end of the ramp every time. The bench now kicks the input differentially by 200 mV at the end of the ramp,
    so the figure includes the recovery from that kick.

Floating plates of an off bank unit
    With a bit low, the plates x and y of its units had no DC path, so the off switch rested at a gate-source voltage
    of zero with unbiased junctions, and a large swing on the node could turn it partly on. Each plate now has a
    PMOS diode from the inverted bit line, which holds it near the supply while the bit is low, since only leakage
    loads it, and is off while the bit is high. The capbank bench (schematic, typical, 1.2 V) gives an off plate at
    1.08 V, and the reverse bias cut the off capacitance of a unit from 3.16 to 2.89 fF. Under a -10 dBm tone pair
    at slow_cold (``make plates``, extracted biquad, code 40 so that the named unit of bit 0 is off) the lowest plate
    of an off unit stays at 0.859 V, so its switch sees a gate-source voltage of -0.859 V at worst and its junctions
    stay reverse-biased. hd3_reject holds at 39.9 dB or more with the repair (CI run on eb8673d).

Devices under the bank's plates
    The first drawn bank placed its switches, taps and bit lines under the Metal5 bottom plates. Each plate then
    carried about 9 fF of wiring, which sits in series with the 115 fF MIM of an off unit and so adds to the
    capacitance of every off unit. The extracted bank had 483 fF at code 0 against 182 fF for the schematic
    (capbank bench on the extracted bank, typical), and the drawn biquad's highest centre fell to 272 MHz at
    typical (tune, extracted). The bank was redrawn with nothing below a bottom plate, plates 2 um apart and the
    devices in channels beside them, which gave 303 fF. One plate still extracts about 1.8 fF to the substrate,
    so the extracted bank cannot reach the schematic's figure.

Integrator wiring in the Gm cells
    The first drawn gm_cell had about 64 fF of wiring on each of outp, outn, inp and inn, mostly in wide Metal1 and
    Metal2 columns and in tracks beside the rails. Single tracks on higher metal and grouped devices took it to
    39 to 45 fF (gm_in 19 to 21 fF), from the extraction of each cell.

High reach after extraction
    With both redraws the extracted biquad reached only 281.0 MHz at slow_hot (tune, drawn biquad's
    configuration). The cmfb compensation was left alone. Gm was raised instead at the same Q: the pair, triode,
    tail, load and NRL devices of gm_cell and gm_in were widened by 1.2 through their finger width, and the cmfb
    sense resistors were shortened by the same factor. The tail's 6 um fingers carry more than 1.2 times the
    current of 5 um units in this kit, so Gm rose by 25% (gmlin, schematic, typical: 2.02 to 2.54 mS) and the reach
    went to 319.7 MHz at slow_hot.

Low reach after the Gm increase
    With 25% more Gm the low range ended at 58.1 MHz at fast_cold (tune, extracted), above the 50 MHz row. The
    unit MIM was raised from 115 fF to 143 fF, which lengthens both ranges at the cost of a larger step between
    codes. The CI run on eb8673d gives 48.2 MHz at fast_cold, 315.9 MHz at slow_hot and a largest step of 7.67%.

A layout variable shared by two scripts
    The top-level script set a variable named gap in the layout namespace, which the Gm-cell script also reads as
    its device spacing. The Gm cells were drawn with the wrong spacing and KLayout reported 204 Metal3 spacing
    errors inside them. The top-level variable is now block_gap.

Bench run time on the extracted filter
    Every ngspice run of the whole filter spends about 13 s expanding the kit's statistical models and about 10 s
    on an operating point that only gmin stepping finds. With eight or more runs for each code search, a stable
    sample took over five minutes. The benches now keep one ngspice open for a search and its measurements, start
    the search from a guess that is linear in 1/f, skip the direct operating-point attempt and use KLU, and record
    only what the rows need (stable 105 ns, main 120 ns of settling and a window of at least 80 ns, startup 3.5 us).
    Operating points start from nodesets taken from the bias block alone, which spares gmin stepping at every
    corner but slow_cold.

Common-mode loop margin at a crossing
    After the Gm increase, the cmfb loop kept 70.9 deg at the sign-off corners but only 37.0 deg at ss, 1.08 V,
    85 C with low passives, high range, code 0 (``make crossings``, cmfb bench, schematic leaf cells). A larger rc
    moved it by 2 deg, more tail current made it worse (23 deg), and less tail current through the bias alone did
    not help (36.9 deg). Tails and mirror of one unit each, in the same four fingers, gave 51.4 deg there and 77 deg
    or more at the sign-off corners, so the capacitance of the three-unit mirror on vcmfb had set the margin.

Main's window before the filter had settled
    The main bench measured its tones from 120 ns, 95 ns after tune_ctrl loads the code, on the assumption that
    the envelope settles with the biquads' ring time of about 10 ns. A record to 400 ns at typical showed
    otherwise: the bank plates that switch on at the load pull node A's common mode down by 75 mV, and the cmfb
    brings it back over about 200 ns, with the wanted tone following it (89.7 mV in the old window, 107.2 mV once
    settled). The rejection read 39.6 dB instead of 43.4 dB. The window now starts at 250 ns, and the bench fails
    when the wanted tone differs by more than 2% between the window's two halves. The default reltol of ngspice
    reads the rejection within 0.5 dB of reltol=1e-4 there, at less than half the time, so main uses it.

Operating points at slow_cold
    At slow_cold every operating point of the filter took gmin stepping, which made each AC run of the extracted
    filter about five times longer (tune took 1088 s at that corner). The bias block was the cause: its reference
    input and inner nodes started at zero and the range inverters at the wrong levels. Nodesets for iref and the
    bias block's inner nodes, from the run of the bias block alone, and for en_b and range_b at the levels of the
    deck's starting range, remove it (tune at slow_cold: 239 s). The cmfb deck, whose leaf cells are schematics,
    gets fixed nodesets that hold within 0.1 V at every corner.

Common-mode oscillation after a fast ramp at code 0
    A supply and reference ramp of 20 ns from every node at zero, at fast_cold, high range, code 0, left both
    biquads in a common-mode oscillation of about 40 ns period: node A and node B of each biquad swung between
    0.27 and 1.26 V about a vcm of 0.59 V in turn, the cmfb outputs between 0.75 and 1.25 V, and the supply current
    between 4.1 and 7.1 mA, with no decay after 4 us (extracted biquads, and the schematic alike). Two parts of the
    Gm cell's load made it. Four of its ten load fingers hung on vb_p, outside the cmfb's control. While a node's
    common mode was low, the cell it drives lost its tail current, so the fixed vb_p share of that cell pushed the
    next node up while its cmfb could only turn its own share off. The cmfb, meanwhile, slewed its 25 uA into the gates
    of every load it drives. At code 0 every bank unit is off, so the nodes carry the least common-mode capacitance and
    the relaxation did not die out. The off-unit plate diodes were a suspect, but the oscillation ran on with them
    removed. Every load finger now hangs on vcmfb, so the cmfb can always return its node. The cmfb loop's phase
    margin rose from 77.5 to 88.3 deg at its worst corner (cmfb bench, schematic leaf cells), and the start-up deck
    now adds a 20 ns ramp from zero at codes 0 and 63 at every corner. Doubling the cmfb tails also ended the
    oscillation at fast_cold, but it left the uncontrolled share in place and cost 3 deg of margin.

Half-width loads
    The PMOS loads are the largest noise source of the filter (about 55% of the input noise power, noise bench).
    Halving their width raises their overdrive and lowers their noise current at the same current. Built on the
    drawn biquad (commit c8b54e5), they lowered the noise figure by 0.5 to 0.8 dB (noise bench, extracted: 40.9 /
    43.9 dB at slow_hot and 36.1 / 39.2 dB at fast_cold, high / low range). They also left the loads closer to
    triode at the slow corners, so Q fell at slow_hot (select: 3.52 to 3.69 against 3.61 to 3.78 with full-width
    loads) and rose at fast_cold (4.87 to 5.16 against 4.78 to 5.12), and the smaller drain capacitance at code 0
    took tune_step to 7.95% at slow_cold against the 8% row. Both rows belong to the specification while the noise
    figure is a stretch row 16 dB away, so the loads went back to full width. Halving the cmfb mirror's fingers with
    them (1.25 um) let the layout script's strap join vcmfb to vdd, which LVS caught.

Q at the fast crossing
    The highest Q over 40 mismatch samples at ff, 1.32 V, -20 C with high passives is 5.70 (sample 31) once every
    load finger is on vcmfb, against 5.81 before (``make crossings-stable``, extracted). Shortening the sense
    resistors by 1.1% (26.9 and 25.2 um) should have lowered every Q by about 1%, but sample 10 rose to 5.80 while
    the lowest sample fell from 5.29 to 5.28, so one sample's Q follows its own offsets more than the resistors.
    The resistors were left as drawn, and the case stays listed.

Noise figure
    The noise figure at the code nearest 165 MHz is 36.9 to 44.7 dB (CI run on a863343) against the 20 dB of the
    stretch row. Three changes were tried, each against the schematic of the day, in the gain plan
    (``doc/gain_plan.rst``):

    * more gain ahead of the cells. Gm1/Gm of 1/4 in biquad 1 or 1/3 in biquad 2 lowers the noise figure by 2.5 to
      3.5 dB and the model's intercept by the same, so fast_cold falls to -3.6 to -4.3 dBm, below the 0 dBm of
      the stretch row;
    * less noise per unit current in the PMOS loads. Loads at half width, L = 0.5 um, lower it by 0.4 to 0.9 dB
      and raise the intercept by up to 0.5 dB; L = 1.0 um lowers it by 0.7 to 1.1 dB but raises Q by 5%. The
      half-width loads were built and taken back (above);
    * impedance scaling, Gm and C together. At s = 2, which the supply row does not allow, it lowers the noise
      figure by 2.3 to 2.9 dB at an unchanged intercept, so s = 1.3, the most that 10 mA allows, is worth about
      1 dB.

    The noise of each node falls only with the gain ahead of it or with the current, and the gain ahead of gm_cell
    sets the intercept one dB for one dB. With the intercept held at 0 dBm, the three levers together reach about
    35 dB at fast_cold and 40 dB at slow_hot, so the stretch row stays unmet.

Intercept at slow_cold
    With its output, charge, coupling and driver terms the model puts the lowest intercept at slow_cold, as the
    transistors do: -1.52 / -1.94 dBm, high / low range (iip3 bench, CI run on b32d47c), where the loads keep the
    least headroom. Three changes were tried against today's schematic at slow_cold with the gain plan's benches
    (``signoff sim benches/gainplan.toml gainplan_model gainplan_noise --corner slow_cold --schematic``, today
    -1.32 / -1.85 dBm and 37.3 / 40.3 dB there):

    * loads 1.5 times wider, for a smaller saturation voltage: -1.57 / -1.31 dBm, noise figure 0.2 dB higher;
    * loads at L = 0.35 um: -0.60 / -0.95 dBm, but Q falls by 7% and the noise figure rises by 0.6 to 0.8 dB;
    * Gm1/Gm of 1/8 in biquad 1: +0.50 / +0.05 dBm, which meets the stretch row, at 2.3 dB more noise figure.

    Only less gain meets the 0 dBm stretch row there, and it trades the noise figure one dB for one dB. It also
    makes the two biquads differ, so each would need its own drawn biquad, tune and cmfb runs. None is built, and
    the row stays listed.

Loads left weakly on in power-down
    With the cmfb tails off, each cmfb output only drifted towards vdd, so the PMOS loads stayed weakly on and kept
    charging the integrator nodes and banks long after pd rose. At ff, 1.32 V, 85 C the supply current read
    18.8 uA 4.5 us after a power-down and 10.2 uA at code 63 (pd bench, extracted biquads), against 5.5 uA at the
    power-down operating point. Each cmfb now has a small PMOS that pulls its output to vdd while pd_b is low, which
    turns every load off at once: 5.5 and 4.2 uA at the same points (schematic).

Reference pin kicked below vss after pd
    Released at the same edge as pd, the iref clamp left the pin floating, and the gate swing of the reference's own
    PMOS mirror pulled it to -67 mV (typical) before the current arrived. A dummy switch on the inverse edge only
    moved the dip. The clamp's gate now follows pd through 21 kohm and 1 pF, so the pin is still held when a
    reference that returns with pd falling turns on. The residual dip, about 1 mV through the clamp's channel, lies
    after pd has fallen, so the power-down check on v(iref) is held while pd is high. There the clamped pin still
    takes up to 0.2 mV below vss from the edges around it (typical, extracted), so the check allows 10 mV, far
    below the volts of a pin driven without bound. Putting the reference node's clamp on the slow gate as well
    made that dip 0.8 mV (schematic), so it was taken back.

Off plates after a code change in power-down
    The off units' plates are lifted by diodes that carry only leakage, so after a code change they take
    microseconds to settle, in power-down as in operation. 5 us after a change to code 0 in power-down the supply
    current at ff, 1.32 V, 85 C was 10.4 uA with the loads already off. The pd bench holds that power-down for 15 us
    and reads 5.5 uA at its end (schematic), so its figure is the settled current.

Estimated loads in the driver
    The driver's schematic carried 20 fF of cparasitic on each follower gate, which LVS refuses once the block is
    drawn, so they were removed. The drawn driver's input capacitance is 173 fF at typical against about 110 fF on
    the schematic, because the bottom plate of each 5.8 pF coupling MIM puts about 36 fF on its gate. Its gain at
    400 MHz stays at 0.703 or more (kouri-track-driver, extracted).

Driver layout rules
    At L = 0.5 um the generator's full-length metal2 columns of the sinks came within 0.15 um of their gate bars
    (M2.b), the metal1 rail merged with the sink ring and widened it (M1.e), and ringed devices with gate contacts
    on one side put the ring's pSD within 0.3 um of the gates (pSD.j). The sink columns carry metal2 on their
    middle part only, the rail joins the ring by stubs, and the followers have no ring of their own.

Bias layout
    PMOS dummies with their gates on the vb_p bar were not dropped by LVS and merged into an eleventh device, so the
    dummy gates are tied to vdd and the bar is broken at the inner dummy. Abutted MIM plates left 1.2 um between top
    plates against the 1.64 um of TM1.b, so the plates stand 0.4 to 0.6 um apart, with metal5 between them where
    both bottom plates are vss. Beside xc4's plate, on vb_p, a gap of 0.5 um broke M5.f (0.6 um beside a line wider
    than 10 um over a run of more than 10 um), which the kit's KLayout deck did not report; xc2 stands 0.6 um from
    it. Magic refused to place a cell on an exact copy of itself still at the origin, which dropped three
    capacitors, so each cell is created away from the block and then moved.

Tail reference at slow_cold
    One 5 um by 0.5 um unit on vb_n with its drain at the tails' 0.3 V carries 0.224 of iref at slow_cold, 10% under
    a quarter, because the vb_n diode sits at 0.45 V there (biasref bench, schematic and extracted alike). The bias
    block's row holds the ratio to a quarter within 15%.
