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

 bias:      iref --> mirrors (tails, loads, cmfb, driver), replica that sets vcm; range_hi --> en_b
 tune_ctrl: clk, rst_n, load, range_d, code_d[5:0] --> range_hi, code[5:0] --> bit drivers in each cap_bank
```

## Results

Every figure below comes from a run of `bash .ci/run` on a clean clone of commit eb8673d (1686 s on 8 cores), unless
a table says otherwise. The biquad is drawn (`layout/biquad.tcl`), and every bench that instantiates it simulates its
extraction by Magic, capacitance only. The bias block, the driver and the input coupling are schematics with estimated wire loads, and so are the leaf
cells of the two probe benches (`cmfb` and the open biquad of `tune`). Corners: typical (tt, 1.2 V, 27 C), slow_hot
(ss, 1.08 V, 85 C, high passives), fast_cold (ff, 1.32 V, -20 C, low passives) and slow_cold (ss, 1.08 V, -20 C, high
passives). The stability rows add 40 fixed-seed mismatch samples at fast_cold and at slow_hot, and the project's own
row gm_linearity_mismatch 20 at typical and at fast_cold.

| Row | Limit | Worst | Where |
|---|---|---|---|
| tune_low_reach, lowest low-range centre (extracted biquad) | at most 50 MHz | 48.2 MHz | fast_cold |
| tune_high_reach, highest high-range centre (extracted biquad) | at least 300 MHz | 315.9 MHz | slow_hot |
| tune_overlap (extracted biquad) | at least 1 | 2.53 | fast_cold |
| tune_step, largest move between adjacent codes (extracted biquad) | at most 8 % | 7.67 % | slow_cold |
| select_bw, -3 dB band at the code nearest 165 MHz | 10 to 50 MHz | 20.9 to 29.3 MHz | fast_cold, slow_hot |
| hd3_reject, third-harmonic rejection near 100 MHz | at least 30 dB | 39.9 dB | slow_hot |
| stable_decay, late over early impulse response | at most 0.1 | 0.0080 | fast_cold, sample 10 |
| stable_q, Q of each biquad | 3.15 to 5.85 | 3.55 to 5.29 | slow_hot and fast_cold samples |
| gm_linearity, Gm change over +-75 mV (gm_cell schematic) | at most 3 % | 1.11 % | fast_cold |
| gm_linearity_mismatch, the same over 20 samples (project row) | at most 3 % | 2.02 % | fast_cold |
| supply_current, high range | at most 10 mA | 7.45 mA | typical |
| main_typical, whole IP in transient | at least 30 dB | 39.5 dB | typical |
| main_corners, whole IP in transient | at least 30 dB | 37.7 dB | slow_hot |
| cmfb_phase_margin (leaf-cell probe, schematic) | at least 45 deg | 77.5 deg | fast_cold |
| startup, settling after the supply ramp | at most 2 us | 0.095 us | slow_cold |
| tune_high_reach in the drawn biquad's own configuration | at least 300 MHz | 315.9 MHz | slow_hot |
| noise_figure (stretch, estimated from .noise) | at most 20 dB | 36.9 to 44.7 dB, unmet | slow_hot |

The drawn biquad's configuration shows DRC 0 and an LVS match and ends in SIGNOFF PASS. Both planted faults of
this stage are caught: the triode devices at the minimum length move gm_linearity far past 3%, and the via left out
of Gm3's output fails LVS.

The tune bench gives the centre at both ends of each range, for one biquad with a gm_in as its next stage. The
extracted figures come from the same run, the schematic ones from `signoff sim signoff/kouri-track.toml tune
--schematic` on the same cells, whose biquad carries no estimated wire loads.

| Corner | High range, code 0 / 63, extracted | schematic | Low range, code 0 / 63, extracted | schematic |
|---|---|---|---|---|
| typical | 373.3 / 75.1 MHz | 460.7 / 77.1 MHz | 204.3 / 38.2 MHz | 263.1 / 39.4 MHz |
| slow_hot | 315.9 / 59.2 MHz | 390.6 / 60.7 MHz | 171.7 / 30.1 MHz | 221.1 / 31.0 MHz |
| fast_cold | 433.7 / 94.6 MHz | 531.6 / 97.3 MHz | 239.3 / 48.2 MHz | 307.0 / 49.9 MHz |
| slow_cold | 379.9 / 71.6 MHz | 466.7 / 73.4 MHz | 207.5 / 36.4 MHz | 265.8 / 37.5 MHz |

Extraction lowers the top of each range by about 19% against the schematic, which no longer carries estimated wire loads inside the biquad, mostly through the bank. At the code nearest 165 MHz the
biquads' Q (select, extracted) lies between 3.60 (slow_hot) and 5.10 (fast_cold), and 4.25 to 4.50 at typical. Q follows Gm while most of the residual conductance is rppd,
which follows neither process nor temperature, so Q is lowest at slow_hot. The tightest headroom is 0.146 V on a Gm-cell tail (fast_cold), 0.369 V across a PMOS load (slow_cold) and 0.283 V on a driver sink (fast_cold).

The rows of the model (model_f0, iip3), of the logic (logic_bench, flow_setup, flow_hold, flow_drc), two of the
four planted faults and the unmet stretch rows are open, and CI takes 28 to 30 minutes on 8 cores, more than the
24 minutes budgeted for this stage. `signoff/pending` lists each with its reason, and CI prints
that list. The crossings of the ranges are in `doc/crossings.rst`.

The curves of the datasheet, at typical from the same run, with the biquad extracted (`make plots` draws them):

![centre frequency against code](doc/plots/tuning_typical.png)

![filter response](doc/plots/response_typical.png)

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
| size | 0.148 mm2 (about 425 by 350 um) |
| wiring capacitance of all nets (pex) | 8.0 pF |
| node A (outp, outn), a side | 299 and 307 fF, 31 fF of it between them |
| node B (bp, bn), a side | 266 and 274 fF, 20 fF of it between them |

![the drawn biquad](doc/plots/biquad_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_p, in_n | input | differential RF input from the LNA, AC coupled on chip |
| out_p, out_n | output | differential output into the mixer (1 kohm in parallel with 1 pF) |
| iref | input | 100 uA bias reference current, pushed into the pin |
| range_hi | input | high selects the high range (both halves of every Gm cell on) |
| code5 to code0 | input | capacitor code, code5 the most significant bit; a higher code gives a lower centre |

Centre frequencies are untrimmed, with a fixed code per corner. A calibration against a replica biquad is later
work. `rtl/tune_ctrl.sv` registers range and code on a clock edge with load high, so that every output moves on the
same edge, and resets to the high range and code 32.

## Building and testing

The tools are those of the machine: ngspice 45, Icarus Verilog with its `ivlng` d_cosim library, Magic, netgen,
KLayout, tclsh 8.6, GNU make and the project's sign-off command `signoff`. The IHP SG13G2 PDK is taken from
`$PDK_ROOT`. gnuplot and KLayout draw the plots and are needed for nothing else in CI.

| Command | What it does |
|---|---|
| `make` | builds tune_ctrl and the layout and runs every bench once at the typical corner, leaving the table in `build/signoff/kouri-track.sim.*/spec/table.md` |
| `make layout` | draws the biquad in Magic into `build/layout/biquad.gds` |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI |
| `make crossings-stable` | the stability rows with 40 samples at two crossings, outside CI |
| `make plates` | the off plate levels of the bank under a -10 dBm tone pair at slow_cold, outside CI |
| `make plots` | the datasheet's plots from the last sign-off run and the layout picture |
| `make test` | the unit tests of the project's measurement code (`tests/*.test`), then `signoff run` on both configurations in `signoff/`, side by side |
| `bash .ci/run` | installs what CI needs, runs `make test`, prints the open items, the elapsed time and a closing count |

`signoff` is the sign-off of this IP. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the run ends with SIGNOFF OPEN. `signoff/kouri-track.toml` holds every row of the specification
on the models of the blocks, with the drawn biquad extracted. `signoff/kouri-track-biquad.toml` is the drawn
biquad's own: DRC, LVS, extraction and the high reach on the extracted biquad. In both, the tune bench lists only
the biquad, because its rows are the biquad's. Its bias block, the next stage's gm_in and the leaf cells of its open
biquad come into its decks from their schematics in `cells/`.

Each whole-filter bench keeps one ngspice open for its code search and its measurements, because expanding the
kit's models takes about 13 s a run, and starts its operating point from nodesets taken from the bias block alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gm_cell, gm_in, cmfb, cap_bank, biquad, bias, driver, kouri_track |
| `rtl/` | tune_ctrl in SystemVerilog |
| `layout/` | the Magic scripts of the drawn biquad |
| `benches/` | ngspice decks, and Tcl benches that search codes and measure the whole filter (`benches/tcl/`) |
| `signoff/` | the two configurations, the exact copies of the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code; their inputs are in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures, the crossings and the datasheet plots |
| `scripts/` | the plot scripts |
