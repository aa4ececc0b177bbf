# kouri-track

kouri-track is a 50 to 300 MHz fourth-order Gm-C tracking band-pass filter for IHP SG13G2. It sits between the LNA
and the harmonic-rejection mixer of a digital-TV tuner and removes the local oscillator's third harmonic band without
coils or varactors. Two equal biquads are cascaded. Each is the high-Q biquad with its damping transconductor removed,
as in "A 50-300-MHz Low power and High Linear Active RF Tracking Filter for Digital TV Tuner ICs", section II.B. Every
Gm cell is a differential pair with dynamic source degeneration by four cross-gated triode devices and its own
cross-coupled negative-resistance load. A 6-bit binary MIM bank and a range pin set the centre frequency. The range
pin switches off half B of every Gm cell, its load, its NRL and its sense resistors, so Gm and every conductance halve
together and Q holds. All devices are 1.2 V `sg13_lv` MOS, `cap_cmim` and `rppd` from the PDK.

```
 in_p/in_n    input coupling        biquad 1                          biquad 2              driver           mixer model
 (50 ohm) --[Cc, R to vcm]--> gm_in --> A ==[Gm3]==> B --> gm_in --> A ==[Gm3]==> B  --> source     --> 1 kohm || 1 pF
                                        ^ cap_bank   | cap_bank            ^                         followers     (out_p/out_n)
                                        +--[Gm4, inputs crossed]<--+       +--[Gm4]<--+
                               every integrator node (A, B) has its own cmfb and cap_bank

 bias:      iref --> mirrors (tails, loads, cmfb, driver), replica that sets vcm; range_hi --> en_b; pd --> pd_b
 tune_ctrl: clk, rst_n, load, range_d, code_d[5:0] --> range_hi, code[5:0] --> bit drivers in each cap_bank
            pd_load, pd_d --> pd
```

## Results

Every figure below comes from a run of `bash .ci/run` on a clean clone of commit 44d0b11 (1678 s on 8 cores), unless
a table says otherwise. The biquad, the bias block, the driver and the input coupling are drawn, and every bench
that instantiates one simulates its extraction by Magic, capacitance only. The whole-IP benches wire the four
extractions through the schematic top level, with the drawn top's wire loads on the signal pairs and estimated
loads on the bias, code and pd lines (`benches/top_wires.spice`). The leaf cells of the two probe benches (`cmfb`
and the open biquad of `tune`) and the cells that the model's benches fit (gm_cell, gm_in) are schematics
with estimated wire loads. Corners: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, high passives),
fast_cold (ff, 1.32 V, -20 C, low passives) and slow_cold (ss, 1.08 V, -20 C, high passives). The stability rows
add 40 fixed-seed mismatch samples at fast_cold and at slow_hot, and the project's own row gm_linearity_mismatch 20
at typical and at fast_cold.

| Row | Source | Limit | Worst | Where |
|---|---|---|---|---|
| tune_low_reach, lowest low-range centre | extracted biquad | at most 50 MHz | 48.3 MHz | fast_cold |
| tune_high_reach, highest high-range centre | extracted biquad | at least 300 MHz | 316.3 MHz | slow_hot |
| tune_overlap | extracted biquad | at least 1 | 2.53 | fast_cold |
| tune_step, largest move between adjacent codes | extracted biquad | at most 8 % | 7.67 % | slow_cold |
| select_bw, -3 dB band at the code nearest 165 MHz | whole IP, extracted blocks | 10 to 50 MHz | 20.8 to 29.1 MHz | fast_cold, slow_hot |
| hd3_reject, third-harmonic rejection near 100 MHz | whole IP, extracted blocks | at least 30 dB | 39.9 dB | slow_hot |
| stable_decay, late over early impulse response | whole IP, extracted blocks | at most 0.1 | 0.0099 | fast_cold |
| stable_q, Q of each biquad | whole IP, extracted blocks | 3.15 to 5.85 | 3.55 to 5.23 | slow_hot and fast_cold samples |
| gm_linearity, Gm change over +-75 mV | gm_cell schematic | at most 3 % | 1.11 % | fast_cold |
| gm_linearity_mismatch, the same over 20 samples (project row) | gm_cell schematic | at most 3 % | 1.74 % | fast_cold |
| iip3, 160 and 170 MHz two-tone at the code nearest 165 MHz | model | at least -10 dBm | -1.86 dBm | slow_cold |
| model_f0, model centre against the extracted biquad's, 128 codes | model, extracted biquad | at most 3 % | 0.65 % | slow_hot |
| model_twotone_gap, model IIP3 minus the transistors' (project row) | model, whole IP with extracted blocks | -2 to 2 dB | -0.83 to +0.58 dB | fast_cold, typical |
| supply_current, high range | whole IP, extracted blocks | at most 10 mA | 7.75 mA | typical |
| main_typical, whole IP with tune_ctrl in transient | whole IP, extracted blocks | at least 30 dB | 43.5 dB | typical |
| main_corners, the same at every corner | whole IP, extracted blocks | at least 30 dB | 39.0 dB | slow_cold |
| cmfb_phase_margin | leaf-cell probe, schematic | at least 45 deg | 86.8 deg | fast_cold |
| startup, settling after a supply ramp (three ramps a corner) | whole IP, extracted blocks | at most 2 us | 0.30 us | slow_hot |
| logic_bench, failures of the testbench and the reset test | RTL in Icarus | 0 | 0 | |
| flow_setup, worst setup slack, slow and fast, 5% derate | routed tune_ctrl | at least 0 ns | 12.84 ns | |
| flow_hold, worst hold slack, slow and fast, 5% derate | routed tune_ctrl | at least 0 ns | 0.120 ns | |
| flow_drc, violations after detailed routing | routed tune_ctrl | 0 | 0 | |
| pd_supply, supply current in power-down, settled (project row) | whole IP, extracted blocks | at most 10 uA | 0.90 uA | fast_cold |
| pd_supply_leakage, the same at ff, 1.32 V, 85 C (project row) | whole IP, extracted blocks | at most 10 uA | 5.52 uA | fast_cold at 85 C |
| pd_wake, wake-up after power-downs with the range and code changed (project row) | whole IP, extracted blocks | at most 2 us | 0.36 us | slow_cold |
| pd_iref, v(iref) outside 0 to vdd while pd is high (project row) | whole IP, extracted blocks | at most 10 mV | 0.31 mV | slow_cold |
| main_wake, main's rejection after a power-down and wake-up (project row) | whole IP, extracted blocks | at least 30 dB | 40.5 dB | typical |
| tune_high_reach in the drawn biquad's own configuration | extracted biquad | at least 300 MHz | 316.3 MHz | slow_hot |
| tail_ratio in the bias block's configuration (project row) | extracted bias | 0.2125 to 0.2875 | 0.224 | slow_cold |
| driver_gain at 400 MHz in the driver's configuration (project row) | extracted driver | at least 0.7 | 0.703 | slow_hot |
| coupling_loss at 50 MHz in the coupling's configuration (project row) | extracted coupling | at most 1.5 dB | 1.28 dB | fast_cold |
| top_supply in the top level's configuration (project row) | flat extracted top | at most 10 mA | 8.00 mA | fast_cold |
| iip3_stretch (stretch) | model | at least 0 dBm | -1.86 dBm, unmet | slow_cold |
| noise_figure (stretch, estimated from .noise) | whole IP, extracted blocks | at most 20 dB | 37.0 to 44.8 dB, unmet | slow_hot |

All six configurations end in SIGNOFF PASS, and every drawn block shows DRC 0 and an LVS match. The five planted
faults are caught: the triode devices at the minimum length move gm_linearity to 48.8% or more at every corner,
gm_in drawn as a copy of gm_cell with its pair at the minimum length drops the model's iip3 to -12.9 dBm (slow_hot)
or lower, the via left out of Gm3's output fails the biquad's LVS, the via left out of the driver's follower gates
fails the driver's LVS, and a reset code written as 31 fails the logic bench.

The start-up deck (`benches/startup.sp`) ramps supply and reference in 1 us at code 32 from the operating point with
every source at zero, and in 20 ns from every node at zero (uic) at codes 0 and 63, each with 2 us of record past
the row. Every Gm-cell load finger hangs on its cmfb. An earlier load with four of its ten fingers on a fixed bias
left both biquads in a common-mode oscillation after a fast ramp at code 0 and fast_cold (`doc/failures.rst`).

The tune bench gives the centre at both ends of each range, for one biquad with a gm_in as its next stage
(extracted, same run).

| Corner | High range, code 0 / 63 | Low range, code 0 / 63 |
|---|---|---|
| typical | 373.7 / 75.2 MHz | 204.5 / 38.2 MHz |
| slow_hot | 316.3 / 59.3 MHz | 172.0 / 30.1 MHz |
| fast_cold | 434.0 / 94.7 MHz | 239.5 / 48.3 MHz |
| slow_cold | 380.2 / 71.7 MHz | 207.6 / 36.4 MHz |

At the code nearest 165 MHz the biquads' Q (select, extracted) lies between 3.62 (slow_hot) and 5.10 (fast_cold). Q
follows Gm while most of the residual conductance is rppd, which follows neither process nor temperature, so Q is
lowest at slow_hot.

The model (`model/kouri_track.va`, described in `doc/model.rst`) takes each cell's transconductance with its
input and output terms from sweeps of gm_cell and gm_in, the input coupling and the driver's gain and cubic term,
and the capacitance, its cubic term and the residual conductance of nodes A and B from the extracted biquad, all at
the corner in use. The `twotone` bench runs the 160 and 170 MHz two-tone on the transistors and on the model at
the same code and the same levels (-34 and -28 dBm a tone), and quotes an intercept only where both products grow
by 3 +- 0.5 dB per dB.

| Corner | model_f0 (worst code, high range) | iip3, model, high / low range | twotone, transistors / model (high) | main rej3 | main wanted tone |
|---|---|---|---|---|---|
| typical | 0.47 % (23) | 6.09 / 5.84 dBm | 5.56 / 6.13 dBm | 43.5 dB | 107.8 mV |
| slow_hot | 0.65 % (17) | 7.67 / 8.15 dBm | 7.44 / 7.67 dBm | 40.7 dB | 82.1 mV |
| fast_cold | 0.38 % (28) | 5.16 / 4.98 dBm | 6.34 / 5.51 dBm | 42.5 dB | 112.0 mV |
| slow_cold | 0.54 % (17) | -1.44 / -1.86 dBm | -1.03 / -1.44 dBm | 39.0 dB | 121.7 mV |

The lowest intercept lies at slow_cold, where the loads keep the least headroom, on the model and on the
transistors alike. main measures 250 ns after reset, about 225 ns after tune_ctrl loads the code: the bank plates
that switch at the load kick the nodes' common mode, and the cmfb takes about 200 ns to bring it back
(`doc/failures.rst`).

The noise bench prints, beside the input noise and the noise figure, the share of each biquad and of each kind of
device (about 55% loads, 20% triode devices, 14% pairs, 7.5% gm_in, 1.6 to 1.9% cmfb and 0.3 to 0.5% driver at every
corner). The gain
plan (`doc/gain_plan.rst`) weighs gain, load and scale against noise figure and intercept.

The power-down mode is described in the datasheet. The pd bench (`benches/pd.sp`) feeds the reference through a
PMOS mirror from vdd, powers the filter down three times with the range and code moved while off, and reads the
settled supply current, the wake-up and v(iref).

The unmet stretch rows, the crossing Q spread, the driver's budgets and the whole-IP benches on the flat extracted
top stay listed in `signoff/pending`, and CI prints that list. The crossings of the ranges are in `doc/crossings.rst`, the datasheet in `doc/datasheet.rst`.

The curves of the datasheet come from the same run (`make plots` draws them, the Gm curves from `make gmratio`):

![centre frequency against code](doc/plots/tuning.png)

![filter response at the code nearest 165 MHz](doc/plots/response_165.png)

![model two-tone spectrum](doc/plots/twotone_typical.png)

![Gm against differential input for pair-to-triode ratios](doc/plots/gm_ratio.png)

## Layout

`layout/biquad.tcl` draws one biquad in Magic from the kit's device generators, with one script a block
(`gm_cell.tcl`, `gm_in.tcl`, `cmfb.tcl`, `cap_bank.tcl`). `make layout` writes `build/layout/biquad.gds`. The two
cap banks sit side by side on top. Below them run the bit lines on Metal2 and the integrator buses on Metal4, and at
the bottom the row of cmfb a, gm_in, Gm4, Gm3 and cmfb b, with the bias lines under it. Each Gm cell mirrors its
left side onto its right, so both halves and every device group are centred on the cell, with the halves A and B
interleaved and dummies at the row ends. Each bank is a 5 by 13 array of branches in a ring of dummy MIMs, with
the binary groups spread about its centre. Nothing lies under a bottom plate, because every fF there adds to the
capacitance of an off unit, and the p and n plates face only their own kind. The cmfb's four sense resistors are
common centroid between dummies.

| Figure | Value |
|---|---|
| size | 0.148 mm2 (445.7 by 331.5 um) |
| wiring capacitance of all nets (pex) | 7.95 pF |
| node A (outp, outn), a side | 299 and 307 fF, 30 fF of it between them |
| node B (bp, bn), a side | 266 and 274 fF, 20 fF of it between them |

![the drawn biquad](doc/plots/biquad_layout.png)

The other blocks are drawn the same way, one script each. `layout/bias.tcl` places the NMOS and PMOS mirror units
in two common-centroid rows with dummies at the ends, every output unit paired about the reference units, and the
decoupling MIMs below them. `layout/driver.tcl` mirrors the two followers, their sinks, coupling caps and gate
resistors about the block's axis, each follower's gate dropping straight from its cap's bottom plate.
`layout/coupling.tcl` mirrors the two input caps and their bias resistors. `layout/kouri_track.tcl` reads the four
drawn blocks and places the coupling, the two biquads side by side in one orientation, the driver and the bias
block below, with the differential pairs drawn as mirrored, equal-length paths and every port labelled on metal.

| Block | Size | Area | Wiring capacitance (pex) |
|---|---|---|---|
| biquad | 445.7 by 331.5 um | 0.148 mm2 | 7.95 pF |
| bias | 111.0 by 99.2 um | 0.011 mm2 | 0.28 pF |
| driver | 132.4 by 87.2 um | 0.012 mm2 | 0.34 pF |
| coupling | 69.4 by 34.2 um | 0.002 mm2 | 0.04 pF |
| kouri_track, the whole IP | 1071.7 by 461.9 um | 0.495 mm2 | 17.2 pF, all nets flat |

![the drawn top level](doc/plots/kouri_track_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_p, in_n | input | differential RF input from the LNA, AC coupled on chip |
| out_p, out_n | output | differential output into the mixer (1 kohm in parallel with 1 pF) |
| iref | input | 100 uA bias reference current, pushed into the pin, which sits up to 0.90 V above vss (the datasheet's operating conditions) |
| range_hi | input | high selects the high range (both halves of every Gm cell on) |
| code5 to code0 | input | capacitor code, code5 the most significant bit; a higher code gives a lower centre |
| pd | input | power-down, high turns the filter off and keeps the range and code; the reference on iref must be off while pd is high |

Centre frequencies are untrimmed, with a fixed code per corner. A calibration against a replica biquad is later
work. `rtl/tune_ctrl.sv` registers range and code on a clock edge with load high, so that every output moves on the
same edge, and pd on an edge with pd_load high, so that a power-down never rewrites the range or the code. It
resets to the high range, code 32 and the filter on.

## Building and testing

The tools are those of the machine: ngspice 45, OpenVAF, Icarus Verilog with its `ivlng` d_cosim library, Magic,
netgen, KLayout, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2), Yosys, tclsh 8.6, GNU make
and the project's sign-off command `signoff`. The IHP SG13G2 PDK is taken from `$PDK_ROOT`. gnuplot and KLayout draw
the plots and are needed for nothing else in CI.

| Command | What it does |
|---|---|
| `make` | builds tune_ctrl, the layout and the model and runs every bench once at the typical corner, leaving the table in `build/signoff/kouri-track.sim.*/spec/table.md` |
| `make layout` | draws the biquad, the bias block, the driver and the input coupling in Magic into `build/layout/` |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/kouri_track.osdi` |
| `make flow` | places and routes tune_ctrl with the kit's stock OpenROAD flow into `build/flow` |
| `make twotone` | the two-tone bench of sign-off (transistors and model at the same levels) at every corner |
| `make gmratio` | Gm against differential input for pair-to-triode ratios from 1 to 3, outside CI |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI |
| `make crossings-stable` | the stability rows with 40 samples at two crossings, outside CI |
| `make plates` | the off plate levels of the bank under a -10 dBm tone pair at slow_cold, outside CI |
| `make gainplan` | the gain plan's candidates against today's schematic (`doc/gain_plan.rst`), outside CI |
| `make plots` | the datasheet's plots from the last sign-off run and the layout picture |
| `make test` | the unit tests of the project's measurement code (`tests/*.test`), then `signoff run` on every configuration in `signoff/`, side by side |
| `bash .ci/run` | installs what CI needs, runs `make test`, prints the open items, the elapsed time and a closing count |

`signoff` is the sign-off of this IP. Only a run whose last line is SIGNOFF PASS is signed off. While a row of the
specification stands in `signoff/pending` the run ends with SIGNOFF OPEN. The project's own listed cases in that file
(unmet stretch rows, the crossing Q spread, the driver's budgets, the top level not drawn yet) hold no row open.
`signoff/kouri-track.toml` holds every row of the specification and the power-down rows on the models of the
blocks, with every drawn block extracted. Each drawn block has a configuration of its own with DRC, LVS, extraction
and one row on that block alone: `kouri-track-biquad.toml` (the high reach), `kouri-track-bias.toml` (the tail
reference over iref), `kouri-track-driver.toml` (the gain at 400 MHz) and `kouri-track-coupling.toml` (the loss at
50 MHz into the first gm_in). In `kouri-track.toml` and `kouri-track-biquad.toml` the tune bench lists only the
biquad, because its rows are the biquad's. Its bias block, the next stage's gm_in and the leaf cells of its open
biquad come into its decks from their schematics in `cells/`.

Each whole-filter bench keeps one ngspice open for its code search and its measurements, because expanding the
kit's models takes about 13 s a run, and starts its operating point from nodesets taken from the bias block alone.
The `logic` bench runs the self-checking testbench and the reset test of tune_ctrl in Icarus, and the `flow` bench
runs `flow/flow.tcl`, which places and routes tune_ctrl with a 20 ns clock and times the routed block at the slow and
the fast corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gm_cell, gm_in, cmfb, cap_bank, biquad, bias, driver, coupling, kouri_track |
| `rtl/` | tune_ctrl in SystemVerilog |
| `model/` | the Verilog-A model of the filter |
| `flow/` | the OpenROAD flow script of tune_ctrl, its configuration and constraints |
| `layout/` | the Magic scripts of the drawn biquad |
| `benches/` | ngspice decks, the top level's estimated wire loads (`top_wires.spice`), Tcl benches that search codes and measure the whole filter (`benches/tcl/`), the model's benches and the testbenches of tune_ctrl (`benches/logic/`) |
| `signoff/` | the two configurations, the exact copies of the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code; their inputs are in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the model, the design review, the design failures, the crossings and the plots |
| `scripts/` | the plot scripts |
