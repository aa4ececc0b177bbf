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

Every figure below comes from the CI run (`signoff run signoff/kouri-track.toml`) on the schematic, since no layout
is drawn yet, with the estimated wire loads of the netlists. Corners: typical (tt, 1.2 V, 27 C), slow_hot (ss,
1.08 V, 85 C, high passives), fast_cold (ff, 1.32 V, -20 C, low passives) and slow_cold (ss, 1.08 V, -20 C, high
passives). The stability rows add 40 fixed-seed mismatch samples at fast_cold and at slow_hot.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| tune_low_reach, lowest low-range centre | at most 50 MHz | 48.7 MHz | fast_cold |
| tune_high_reach, highest high-range centre | at least 300 MHz | 323.1 MHz | slow_hot |
| tune_overlap | at least 1 | 2.64 | fast_cold |
| tune_step, largest move between adjacent codes | at most 8 % | 7.79 % | slow_cold |
| select_bw, -3 dB band at the code nearest 165 MHz | 10 to 50 MHz | 21.0 to 28.4 MHz | fast_cold, slow_hot |
| hd3_reject, third-harmonic rejection near 100 MHz | at least 30 dB | 39.9 dB | slow_hot |
| stable_decay, late over early impulse response | at most 0.1 | 3.6e-7 | slow_hot, sample 28 |
| stable_q, Q of each biquad | 3.15 to 5.85 | 3.65 to 5.39 | slow_hot and fast_cold samples |
| gm_linearity, Gm change over +-75 mV | at most 3 % | 0.96 % | fast_cold |
| supply_current, high range | at most 10 mA | 6.71 mA | typical |
| main_typical, whole IP in transient | at least 30 dB | 43.6 dB | typical |
| main_corners, whole IP in transient | at least 30 dB | 40.8 dB | slow_hot |
| cmfb_phase_margin | at least 45 deg | 68.4 deg | fast_cold |
| startup, settling after the supply ramp | at most 2 us | 0.022 us | fast_cold |
| noise_figure (stretch, estimated from .noise) | at most 20 dB | 44.6 dB, unmet | slow_hot |

The tune bench gives the centre at both ends of each range, and the Q and residual node conductances of one
biquad at code 0 in the high range (g_A and g_B from the admittance matrix of the two nodes at the centre).

| Corner | High range, code 0 / 63 | Low range, code 0 / 63 | Q, AC / from g | g_A, g_B |
|---|---|---|---|---|
| typical | 382.9 / 75.4 MHz | 213.8 / 38.5 MHz | 4.92 / 4.55 | 0.232, 0.215 mS |
| slow_hot | 323.1 / 59.6 MHz | 178.9 / 30.4 MHz | 4.07 / 3.85 | 0.236, 0.216 mS |
| fast_cold | 445.1 / 95.1 MHz | 251.3 / 48.7 MHz | 5.72 / 5.09 | 0.239, 0.222 mS |
| slow_cold | 383.7 / 71.1 MHz | 213.6 / 36.2 MHz | 5.40 / 5.05 | 0.214, 0.198 mS |

The centre at code 0 of the high range moves by 1.38 between slow_hot and fast_cold, against 1.75 in the plan. The
AC Q rises above the Q of the conductances toward 400 MHz because of the Gm cells' excess phase. At the code nearest
165 MHz the two biquads' Q lies between 3.60 (slow_hot) and 5.18 (fast_cold), and 4.24 to 4.55 at typical. The
tightest headroom at slow_cold is 0.161 V on a Gm-cell tail, 0.370 V across a PMOS load and 0.290 V on a driver
sink; over all corners the tails keep 0.148 V or more (fast_cold).

The rows of the model (model_f0, iip3), of the logic (logic_bench, flow_setup, flow_hold, flow_drc), the layout of
`biquad`, the four planted faults and the unmet stretch rows are open. `signoff/pending` lists each with its
reason, and CI prints that list. The crossings of the ranges are in `doc/crossings.rst`.

The curves of the datasheet, at typical from the same run (schematic):

![centre frequency against code](doc/plots/tuning_typical.png)

![filter response](doc/plots/response_typical.png)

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

The tools are those of the machine: ngspice 45, Icarus Verilog with its `ivlng` d_cosim library, tclsh 8.6, GNU make
and the project's sign-off command `signoff`. The IHP SG13G2 PDK is taken from `$PDK_ROOT`. gnuplot draws the plots
(`tclsh scripts/plots.tcl build/signoff/kouri-track/spec` after a run) and is needed for nothing else.

| Command | What it does |
|---|---|
| `make` | compiles tune_ctrl and runs every bench once at the typical corner, leaving the table in `build/signoff/kouri-track.sim.*/spec/table.md` |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI |
| `make test` | the unit tests of the project's measurement code (`tests/*.test`), then `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | installs what CI needs, runs `make test`, prints the open items, the elapsed time and a closing count |

`signoff` is the sign-off of this IP. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the run ends with SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gm_cell, gm_in, cmfb, cap_bank, biquad, bias, driver, kouri_track |
| `rtl/` | tune_ctrl in SystemVerilog |
| `benches/` | ngspice decks, and Tcl benches that search codes and measure the whole filter (`benches/tcl/`) |
| `signoff/` | the configuration, the exact copy of the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code; their inputs are in `tests/cases/` |
| `doc/` | the design review, the design failures, the crossings and the datasheet plots |
