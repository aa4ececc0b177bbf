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
