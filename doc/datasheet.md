# TWILA datasheet

TWILA is a temperature-compensated logarithmic amplifier for a power-controller die on SKY130. A 5 to 500 V rail drives the sense pin through an external 10 MOhm resistor, so the pin carries about 0.5 to 50 uA. The output moves 0.50 V for each decade of pin current, from about 0.19 V at 0.5 uA to 1.19 V at 50 uA, and drives the controller's ADC input (10 pF) directly. It runs from 3.0 to 3.6 V over a junction range of -40 to 125 C. Slope and gain are trimmed once at 27 C through the single ATEST pin, and the untrimmed intercept is stored by the controller. The circuit contains no op-amp.

## Operation

The pin current flows into a diode-connected pnp (Q1, 4 units), and 5 uA mirrored from the host's 20 uA bias flows into a second one (Q2, 96 units) in the same 10 x 10 array. Each diode voltage drives a PMOS source follower, whose source drives the gate of an NMOS converter held in triode at V_DS = 0.4 V by a companion device. The difference of the two converter currents is proportional to V_T ln(24 I_PIN / I_REF), because the follower shift, the threshold and the bulk term cancel between the two sides. A cascoded PMOS mirror subtracts the currents, and an output mirror of gain (56 + gain)/16 of 4 delivers the difference to OUT.

The load is two triode NMOS halves in series. The gate of each half sits at 0.70 of its own drop plus the V_GS of a replica in weak inversion plus a floating V_PTAT, which is a PTAT current in a trimmed res_high_po string (R_X). The conductance of the load is therefore proportional to V_PTAT, which cancels V_T in the slope. The remaining first-order drift terms (V_DS, the replica's overdrive and the mobility ratio of converter and load) are nulled by the weighting of the bias current I_BG between I_PTAT and V_BE/R_1 against R_D's own temperature coefficient.

```
 pin ──► Q1 (4) ─► pmos follower ─► M1 triode ─┐ companions, V_DS = 0.4 V
 ibias ► I_REF 5 uA ─► Q2 (96) ─► follower ─► M3 triode ─┘        │
                                                    subtracting mirror, cascoded
                                                             │
                                       output mirror x(56+gain)/16 ──► out ──► 10 pF
                                                                        │
   twila_ptat: I_PTAT, I_BG ─────► twila_load: two series triode halves,
                                   each gated at 0.70 of its own drop
                                   + replica V_GS + floating V_PTAT (slope code)
   twila_atest: replica V_PTAT or out ──► atest
   twila_shift x11: gain[3:0], slope[3:0], sel_ptat, sel_idiff, pd from vddl to vdd
   twila_vddl: one vddl detector for the eleven shifters
   twila_ctrl (1.8 V logic): TRIM and TEST registers ──► the eleven level shifters
```

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.6 to 1.95 V | logic supply of the register and the level-shifter inputs |
| pin | input | one V_EB, 0.45 to 0.9 V | sense current through the external 10 MOhm |
| ibias | bias | vdd less one V_SG | 20 uA drawn out by the host, temperature-independent, through a sink of at least 20 MOhm output resistance (Electrical characteristics) |
| out | output | 0 to 1.5 V in operation | log output into 10 pF |
| atest | analog | 0 to 1.5 V in operation | V_PTAT in V_PTAT mode, out itself in I_DIFF mode, open in normal mode |
| gain[3:0], slope[3:0] | input | vddl | trim codes, from twila_ctrl |
| sel_ptat, sel_idiff | input | vddl | test selects, from twila_ctrl, never both high |
| pd | input | vddl | power-down, from twila_ctrl, high to stop |
| clk, rst_n, cfg_we, cfg_addr, cfg_wdata[7:0], cfg_rdata[7:0] | bus | vddl | twila_ctrl's register bus, 50 MHz |

## Register map

twila_ctrl (rtl/twila_ctrl.sv) holds two registers. rst_n clears both asynchronously. cfg_rdata returns the register that cfg_addr selects without a clock.

| cfg_addr | Name | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | TRIM | [7:4] slope, [3:0] gain | 0x88 | slope code (R_X, V_PTAT) and gain code (output mirror) |
| 1 | TEST | [1:0] mode, [2] PD, [7:3] read as 0 | 0x00 | mode 00 normal, 01 V_PTAT, 10 I_DIFF, 11 normal; PD 1 powers the IP down |

A write that changes the mode or PD drops both selects at that clock edge. Both stay low for two whole clock cycles, and the new select rises at the second edge after the write, so the two ATEST gates are never on together. A further change inside the gap restarts it. No select rises while PD is 1, and pd changes on the same edge as the falling selects. When PD is cleared with mode 01 or 10 kept, that mode's select rises two cycles after the write. A write to TEST sets PD and the mode together, so bit 2 must be written as 0 unless power-down is meant. The outputs are flip-flops and reach the analog blocks through the eleven level shifters. One detector (twila_vddl) holds every shifter's output at 0 while vddl is absent, so without vddl the IP runs with every code bit at 0, in normal mode, and cannot be powered down.

## Modes

| Mode | Set by | OUT | ATEST | Supply current |
|---|---|---|---|---|
| normal | reset, TEST mode 00 or 11 | log output | open | 313 uA at tt and 500 V |
| V_PTAT | TEST mode 01 | log output | replica V_PTAT through about 130 kOhm | as normal |
| I_DIFF | TEST mode 10 | joined to ATEST | OUT | as normal |
| power-down | TEST bit 2 (PD) | held at vss, within 0.01 mV | open | at most 0.081 uA from vdd and 0.0042 uA from vddl |

In power-down every bias stops. twila_diff cuts the host's ibias pin from its mirror and pulls the mirror's gate to vdd, so a host sink still connected draws nothing and the pin falls to vss. The PTAT core, the companion replica, the load's chains and both ATEST paths are off, OUT is pulled to vss and ATEST opens whatever the test selects hold. The sense pin still takes up to 50 uA through Q1 at 0.57 to 0.86 V, with vdd present or absent. The start-up of the PTAT core stays armed through power-down, so a release starts as a power-up does. PD needs vddl: without it the level shifters give 0 and the IP runs.

## Electrical characteristics

The conditions are those of the Pins table with the pin driven through 10 MOhm, OUT loaded with 10 pF and ibias drawn by a 20 uA host sink of 20 MOhm output resistance. The supply-step figures hold with that sink: the ibias pin follows vdd at one V_SG below it, so a sink of lower output resistance, such as a plain current mirror, turns a supply step into a change of I_REF and so of OUT. Every figure comes from a simulation. The whole-circuit rows ran in the whole run of signoff/twila.toml that CI made on a clean clone of commit f786ef3 on 2026-12-25 (`signoff run`, SIGNOFF OPEN: every row of the specification met but start-up at -40 C at ss and ff_cold, the project's supply-rejection rows missed, these three listed in signoff/pending, and its five planted faults caught), with every block simulated from its extracted layout. core_conformance ran in `signoff run signoff/twila_diff.toml` of the same CI run on the drawn twila_diff and twila_ptat, macro_conformance in `signoff run signoff/twila_macro.toml` on the macro extracted whole, and the rows below it in each block's own configuration on that block alone. The five corners are tt (27 C, 3.3 V), ss (-40 C, 3.0 V, passives high), ff (125 C, 3.6 V, passives low), ss_hot (125 C, 3.0 V, passives low) and ff_cold (-40 C, 3.6 V, passives high). A cell with a range holds the figures at both ends of the supply and temperature ranges at that corner. The drift is the change from 27 C at -40 and 125 C after trim, and the offset is the sigma of 30 mismatch samples at tt before trim. Rows judged at one corner only are left empty at the others, as the specification sets them. The register rows have no corners, and signoff files their figure under tt. The margin is the worst distance from the limit, in the row's unit.

The table was printed by tools/datasheet_table.py from those run folders.

| Row | Limit | Unit | tt | ss | ff | ss_hot | ff_cold | Margin | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | at most 3 | % | 0.522 |  |  |  |  | 2.48 | every block extracted |
| slope_typical | 0.485 to 0.515 | V/dec | 0.4917 |  |  |  |  | 0.0067 | every block extracted |
| system | at most 3 | % | 0.5597 | 1.328 | 0.2951 | 0.2333 | 1.244 | 1.67 | every block extracted |
| conformance | at most 3 | % | 0.5442 | 1.142 | 0.3091 | 0.2759 | 1.136 | 1.86 | every block extracted |
| slope | 0.485 to 0.515 | V/dec | 0.4992 | 0.4925 | 0.5004 | 0.5011 | 0.4917 | 0.00672 | every block extracted |
| drift | at most 15 | mV | 3.447 to 7.146 | 4.102 to 8.716 | 3.038 to 8.39 | 3.673 to 8.093 | 1.725 to 8.118 | 6.28 | every block extracted |
| offset | at most 0.03 | V | 0.0155 |  |  |  |  | 0.0145 | every block extracted |
| settling | at most 10 | us |  | 1.967 |  |  |  | 8.03 | every block extracted |
| supply_step | at most 5 | mV | 0.569 | 0.929 | 0.236 | 0.718 | 0.285 | 4.07 | every block extracted |
| supply_current | at most 500 | uA | 312.3 |  |  |  |  | 188 | every block extracted |
| conformance_20v (stretch) | at most 1 | % | 0.2465 | 0.5956 | 0.1103 | 0.07234 | 0.5909 | 0.404 | every block extracted |
| stability | at most 1 | % | 0.3054 | 0.4328 | 0.2838 | 0.466 | 0.5269 | 0.473 | every block extracted |
| startup | at most 10 | us | 6.835 to 9.922 | 7.132 to 11.45 | 6.518 to 8.5 | 7.003 to 8.756 | 6.814 to 10.96 | -1.45 | every block extracted |
| loop_stability | at most 10 | % | 5.92 | 5.253 | 6.744 | 7.132 | 4.918 | 2.87 | every block extracted |
| model | at most 10 | mV | 2.018 | 1.59 | 4.016 | 3.364 | 1.662 | 5.98 | model against every block extracted |
| logic_bench | at most 0 |  | 0 |  |  |  |  | 0 | twila_ctrl RTL in Icarus, no corners |
| logic_reset | at most 0 |  | 0 |  |  |  |  | 0 | twila_ctrl RTL in Icarus, no corners |
| flow_setup | at least 0 | ns | 4.465 |  |  |  |  | 4.46 | twila_ctrl through the stock sky130hd flow, its own slow and fast corners |
| flow_hold | at least 0 | ns | 0.1865 |  |  |  |  | 0.186 | twila_ctrl through the stock sky130hd flow, its own slow and fast corners |
| flow_route | at most 0 |  | 0 |  |  |  |  | 0 | twila_ctrl through the stock sky130hd flow, its own slow and fast corners |
| load_triode | at least 0 | mV | 150.1 | 36.21 | 312.5 | 310.8 | 37.52 | 36.2 | every block extracted |
| load_tap_follower | at most 10 | mV | 6.191 | 6.15 | 6.346 | 6.513 | 6.013 | 3.49 | every block extracted |
| saturation | at least 50 | mV | 131.5 | 82.63 | 83.82 | 187.9 | 77.64 | 27.6 | every block extracted |
| adc_sample | at most 5 | us | 2.574 | 1.839 | 3.336 | 3.304 | 1.67 | 1.66 | every block extracted |
| system_vout_match | at most 3 | mV | 0.01634 | 0.03963 | 0.02761 | 0.01469 | 0.01009 | 2.96 | every block extracted |
| system_atest_ptat | at most 3 | mV | 0.02617 | 0.1924 | 0.4382 | 0.1797 | 0.3001 | 2.56 | every block extracted |
| system_atest_idiff | at most 3 | mV | 9.938e-06 | 9.384e-06 | 2.56e-05 | 3.389e-05 | 7.144e-06 | 3 | every block extracted |
| system_atest_open | at least 0.1 | V | 0.3044 | 0.3003 | 0.2993 | 0.2908 | 0.31 | 0.191 | every block extracted |
| system_pd_out | at most 20 | mV | 0.0007331 | 0.0009252 | 0.005201 | 0.003261 | 0.0003503 | 20 | every block extracted |
| system_pd_idd | at most 1 | uA | 0.05637 | 0.0385 | 0.1177 | 0.06829 | 0.05547 | 0.882 | every block extracted |
| psrr_100k | at least 40 | dB | 15.56 | 11.76 | 20.83 | 17.62 | 12.19 | -28.2 | every block extracted |
| psrr_1m | at least 30 | dB | 18.56 | 13.89 | 21.91 | 21.72 | 14.42 | -16.1 | every block extracted |
| thermometer | at most 2 | C | 0.2492 | 0.2196 | 0.2673 | 0.3762 | 0.4356 | 1.56 | every block extracted |
| powerdown_idd | at most 1 | uA | 0.002912 to 0.03112 | 0.002171 to 0.02928 | 0.04489 to 0.08074 | 0.01533 to 0.03825 | 0.002428 to 0.04095 | 0.919 | every block extracted |
| powerdown_iddl | at most 1 | uA | 3.316e-05 to 3.982e-05 | 1.921e-05 to 2.342e-05 | 0.003591 to 0.004176 | 0.000704 to 0.0008061 | 1.944e-05 to 2.369e-05 | 0.996 | every block extracted |
| powerdown_out | at most 20 | mV | 2.62e-05 to 0.0003544 | 8.508e-05 to 0.0004113 | 0.0002561 to 0.000429 | 0.0002476 to 0.0003196 | 8.849e-05 to 0.0005284 | 20 | every block extracted |
| powerdown_atest_open | at least 0.1 | V | 0.3135 to 0.3163 | 0.3102 to 0.3132 | 0.2626 to 0.2646 | 0.2937 to 0.2963 | 0.3199 to 0.3226 | 0.163 | every block extracted |
| powerdown_pin | at most 1 | V | 0.7462 to 0.7462 | 0.8592 to 0.8592 | 0.5672 to 0.5672 | 0.5678 to 0.5678 | 0.8583 to 0.8583 | 0.141 | every block extracted |
| powerdown_pin_unpowered | at most 1 | V | 0.7462 to 0.7462 | 0.8592 to 0.8592 | 0.5672 to 0.5672 | 0.5678 to 0.5678 | 0.8583 to 0.8583 | 0.141 | every block extracted |
| wake | at most 10 | us | 6.342 to 8.034 | 6.028 to 8.59 | 7.549 to 7.998 | 7.835 to 8.162 | 6.747 to 7.661 | 1.41 | every block extracted |
| core_conformance | at most 3 | % | 0.279 | 0.2649 | 0.4071 | 0.3985 | 0.2805 | 2.59 | twila_diff and twila_ptat extracted |
| macro_conformance | at most 3 | % | 0.522 | 1.169 | 0.302 | 0.2742 | 1.105 | 1.83 | the macro extracted whole |
| ptat_current | 0.995 to 1.035 |  | 1.015 | 1.014 | 1.017 | 1.014 | 1.017 | 0.0178 | twila_ptat extracted |
| load_tap_alone | at most 10 | mV | 6.178 | 6.156 | 6.255 | 6.422 | 6.015 | 3.58 | twila_load extracted |
| atest_open | at least 0.1 | V | 0.261 | 0.2556 | 0.2587 | 0.2545 | 0.2615 | 0.155 | twila_atest extracted |
| shift_levels | at most 30 | mV | 7.266e-06 | 5.975e-06 | 0.004 | 0.001 | 5.618e-06 | 30 | twila_shift extracted |
| vddl_levels | at most 30 | mV | 0.001 | 1.25e-05 | 0.021 | 0.005 | 0.001 | 30 | twila_vddl extracted |
| vddl_float | at most 30 | mV | 8.769e-06 | 6.023e-06 | 0.004 | 0.001 | 5.618e-06 | 30 | twila_vddl extracted |

conformance_20v is the specification's stretch row, which gates nothing. load_triode, load_tap_follower and the system_ rows are checks of this design kept as rows. saturation (every current source and cascode of twila_diff saturated by 50 mV at 0.5 and 50 uA), adc_sample (Output drive) and psrr_100k and psrr_1m (the least rejection of supply ripple from 1 kHz to 100 kHz and at 1 MHz, at 0.5 and 50 uA) are the project's own rows; the psrr rows are missed at every corner and listed in signoff/pending. The start-up row of the specification is missed at -40 C at ss and ff_cold since every block is drawn (11.5 us at worst against 10 us; 8.5 us with the schematics) and is listed in signoff/pending with three recorded attempts (design notes, Start-up past 10 us at -40 C with every block drawn). These start-up figures, and the row met at tt, ff and ss_hot, are with 50 V on the rail, where the start-up bench holds it; with 500 V on the rail start-up is slower and misses 10 us at -40 C at ss and ff_cold, and the bench does not run there. With the blocks drawn, ATEST's open rise is lower (0.29 to 0.31 V against 0.69 to 0.77 V with the schematics) because the drawn pin carries about 160 fF, and the supply rejection fell by up to 3.7 dB. The rows from core_conformance down are each on one drawn block or on the macro: the core bench, the macro's transfer, I_PTAT against its design law, the tap follower error, ATEST open, the shifter's and the detector's output levels and a floating vddl. The model row compares the Verilog-A model with the transistors over the 5 to 500 V sweep, at the default codes and at gain 3 and slope 13.

## Output drive

OUT is the load's own node and has no buffer. The adc_sample bench (benches/adc_sample.sp, row adc_sample) loads it as a controller's SAR ADC does: the 10 pF stays on, and a 5 pF sampling capacitor is reset to 0 V before each sample and joined to OUT for a window, at 100 kS/s. The figures below are from the whole run of signoff/twila.toml of 2026-12-25 on commit 275ded4 (twila_diff extracted, other blocks schematic), at 5 and 500 V on the rail. With every block drawn the windows of the adc_sample row in the table above (CI run on commit f786ef3) are within 0.19 us of these, the longest 3.34 us at ff. The output resistance is taken from the probe current drawn from OUT. The error is the sampled value against the settled output at the end of a window of the given length, and the last column is the window after which the sample stays within 1 mV.

| Corner | Output resistance, 5 / 500 V | Error after 0.5 us | Error after 1 us | Error after 2 us | Window for 1 mV |
|---|---|---|---|---|---|
| tt | 31.0 / 30.0 kOhm | 19.8 / 130.4 mV | 6.8 / 40.5 mV | 0.72 / 3.7 mV | 1.86 / 2.52 us |
| ss | 28.0 / 25.3 kOhm | 18.4 / 108.4 mV | 5.5 / 24.1 mV | 0.43 / 0.95 mV | 1.68 / 1.99 us |
| ff | 35.5 / 35.9 kOhm | 22.9 / 151.7 mV | 9.1 / 59.7 mV | 1.35 / 9.1 mV | 2.16 / 3.15 us |
| ss_hot | 37.5 / 38.5 kOhm | 24.5 / 165.9 mV | 10.3 / 68.9 mV | 1.70 / 10.9 mV | 2.29 / 3.12 us |
| ff_cold | 26.5 / 24.0 kOhm | 16.5 / 97.7 mV | 4.5 / 19.5 mV | 0.30 / 0.58 mV | 1.56 / 1.87 us |

A window of 3.2 us holds every corner within 1 mV (the row allows 5 us). A 1 us window costs up to 10 mV at 5 V and 69 mV at 500 V, that is up to 0.14 decade of pin current at the top of the range, and a 2 us window up to 11 mV at 500 V. For another sampling capacitor C_S the window is about R_OUT (C_S + 10 pF) ln(V_OUT C_S / ((C_S + 10 pF) x 1 mV)): charge sharing first pulls OUT down by V_OUT C_S / (C_S + 10 pF), and OUT then recovers through its output resistance. This gives 2.7 us at tt and 500 V against the 2.52 us simulated. A controller that cannot wait should pre-charge its capacitor near the last reading instead of to 0 V.

## Power-down and wake

The powerdown bench (benches/powerdown.py) enters power-down from normal operation at 500 V and averages the supply currents 180 to 200 us later, at vdd 3.0 and 3.6 V and vddl 1.6 and 1.95 V. The wake bench (benches/wake.py) releases power-down pulses of 0.5 us, 20 us and 1 ms at 500 V and takes the time from pd falling until OUT stays within 10 mV of its value before the first pulse, at vdd 3.0 and 3.6 V. The figures below are from the whole run of signoff/twila.toml in the CI run on commit f786ef3 (every block extracted), printed from its values and bench logs. The system rows write PD through twila_ctrl in the system bench. A range holds both supply ends (and both vddl ends for the currents).

| Figure | Row | Unit | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| current from vdd | powerdown_idd | uA | 0.00291 to 0.0311 | 0.00217 to 0.0293 | 0.0449 to 0.0807 | 0.0153 to 0.0383 | 0.00243 to 0.041 |
| current from vddl into the IP | powerdown_iddl | uA | 3.3e-05 to 4e-05 | 1.9e-05 to 2.3e-05 | 0.0036 to 0.0042 | 0.0007 to 0.00081 | 1.9e-05 to 2.4e-05 |
| OUT | powerdown_out | mV | 2.62e-05 to 0.000354 | 8.51e-05 to 0.000411 | 0.000256 to 0.000429 | 0.000248 to 0.00032 | 8.85e-05 to 0.000528 |
| ATEST rise, 10 nA for 5 us | powerdown_atest_open | V | 0.314 to 0.316 | 0.31 to 0.313 | 0.263 to 0.265 | 0.294 to 0.296 | 0.32 to 0.323 |
| pin at 50 uA | powerdown_pin | V | 0.746 | 0.859 | 0.567 | 0.568 | 0.858 to 0.858 |
| pin at 50 uA, vdd at 0 V | powerdown_pin_unpowered | V | 0.746 | 0.859 | 0.567 | 0.568 | 0.858 |
| wake to 10 mV | wake | us | 6.34 to 8.03 | 6.03 to 8.59 | 7.55 to 8 | 7.84 to 8.16 | 6.75 to 7.66 |
| OUT, written through twila_ctrl | system_pd_out | mV | 0.000733 | 0.000925 | 0.0052 | 0.00326 | 0.00035 |
| current from vdd, 7.5 to 9.5 us after PD | system_pd_idd | uA | 0.0564 | 0.0385 | 0.118 | 0.0683 | 0.0555 |

The worst wake is 8.59 us, at ss and 3.6 V after the 0.5 us pulse. With the drawn load OUT overshoots its settled value by up to 290 mV during a wake at the cold corners (ss and ff_cold, 205 to 290 mV) and by at most 21 mV at the others, and the open ATEST pin rises to at most 0.18 V, so a controller should ignore both for 10 us after pd falls.

After every wake the core current is back within 0.001 % of its value before any power-down. The wake after a long pulse is about as long as a start-up from a 1 us supply ramp, because the companion gate of twila_diff recharges from zero in both. The current drawn while power-down is entered decays over about 10 us, and the system bench reads 0.039 to 0.118 uA 7.5 to 9.5 us after PD is written.

## Trim

The tester works at 27 C and 3.3 V with IBIAS at 20 uA, through ATEST alone.

1. With TEST = 01, ATEST shows the replica I_PTAT R_X at the default slope code 8. The slope code that brings V_PTAT nearest its design value (0.5727 V) is written to TRIM before anything else is read.
2. With TEST = 10, ATEST is joined to OUT. The tester holds ATEST and forces the pin at (0.5 uA, 1.00 V), (50 uA, 1.00 V) and (50 uA, 0.40 V), and reads the current out of ATEST. The two pin currents give the converter gain A, the two voltages give the load conductance G free of the offset, and S = A ln 10 / G.
3. The gain code that brings the least-squares slope over 5 to 500 V nearest 0.50 V/decade is written to TRIM, and TEST returns to 00.

`python3 -m twila.trim READINGS.json` computes both codes from the tester's readings and rejects readings out of range, out of order or garbled, and a code that lands on 0 or 15 with more than half a step of error. The readings below are those of the trimmed bench in the whole run of signoff/twila.toml in the CI run on commit f786ef3 (every block extracted). Each corner is trimmed at 27 C and 3.3 V at its own process and passives.

The table was printed by tools/trim_readings.py from that run folder.

| Corner | V_PTAT at code 8 (V) | I_ATEST at 0.5 uA, 1.00 V (uA) | at 50 uA, 1.00 V (uA) | at 50 uA, 0.40 V (uA) | Slope code | Gain code |
|---|---|---|---|---|---|---|
| tt | 0.5742 | -26.069 | 6.030 | 25.598 | 8 | 9 |
| ss | 0.5740 | -24.784 | 6.884 | 25.584 | 8 | 7 |
| ff | 0.5744 | -27.489 | 5.045 | 25.409 | 8 | 11 |
| ss_hot | 0.5736 | -25.614 | 5.980 | 25.192 | 8 | 9 |
| ff_cold | 0.5749 | -26.627 | 5.977 | 25.895 | 8 | 9 |

## Temperature readout

V_PTAT on ATEST is proportional to absolute temperature, and the tester keeps its reading at 27 C as the thermometer's calibration point (`python3 -m twila.trim` returns it with the codes). A later reading V in mode 01 gives the die temperature

    T = 300.15 K x V / V_27 - 273.15

which twila.trim converts, rejecting a reading out of range or not finite and a trim without its 27 C point. ATEST's source resistance in mode 01 is up to 124 to 166 kOhm at the five corners (the largest over -40 to 125 C at each), so a sampling ADC must wait for it. The thermometer bench (benches/thermometer.py) samples ATEST with 5 pF reset to 0 V through an 8 us window, which leaves at most 0.06 mV (0.03 C) of settling error, and takes the 27 C point through that same sampler at 3.3 V after the slope trim. It then reads at -40, 0, 27, 85 and 125 C at the corner's supply.

The table below is from the thermometer bench in the CI run on commit f786ef3 (every block extracted). The errors are signed, in C, and zero at 27 C by construction; the source resistance is the largest over the readings and the settling error the sampler's worst.

| Corner | Worst error (C) | -40 C | 0 C | 85 C | 125 C | ATEST source (kOhm) | settling error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.25 | +0.25 | +0.07 | -0.00 | +0.19 | 144.4 | 0.058 |
| ss | 0.22 | +0.22 | +0.03 | -0.05 | +0.14 | 165.7 | 0.134 |
| ff | 0.27 | +0.27 | +0.09 | +0.04 | +0.23 | 123.6 | 0.028 |
| ss_hot | 0.38 | +0.06 | -0.04 | +0.10 | +0.38 | 130.8 | 0.030 |
| ff_cold | 0.44 | +0.44 | +0.16 | -0.12 | -0.02 | 159.3 | 0.122 |

The worst error without mismatch is 0.44 C against the row's 2 C.

Over 30 mismatch samples at tt (`make thermometer-yield`, runs/thermometer/tt.txt, schematic, commit b027d8f) the error has a sigma of 0.70 C at -40 C and 1.12 C at 125 C with means of +0.25 and +0.20 C, so the mean plus three sigma is 2.3 C at -40 C and 3.6 C at 125 C, and 3 of the 30 samples read more than 2 C off at 125 C. The largest terms are the PTAT mirror (0.86 C a sigma at 125 C), the PTAT core pair (0.59 C) and ATEST's copy mirror (0.32 C) (`make thermometer-terms`, runs/thermometer/terms.txt). An error in the calibration temperature moves every reading by that error times T/300.15 K.

## Curves

The curves were generated by tools/datasheet_plots.py (`make datasheet-plots`) from the whole run of signoff/twila.toml in the CI run on commit f786ef3, and each names that run in its caption. The drift plot adds the model's temperature record as lines (runs/model/temperature.txt, model with the tt fits).

![transfer at -40, 27 and 125 C](plots/transfer.png)

![conformance error against pin current at each corner](plots/conformance.png)

![output drift against temperature at 0.5 and 50 uA](plots/drift.png)

![step response](plots/step.png)

## Model

model/twila.va is a Verilog-A model of the macro for OpenVAF, described in full in the model reference manual (TWILA behavioural model). At the default codes and its fit temperature it holds

    V_OUT = V_0 + S x + C x^2,   x = log10(I_PIN / I_0),   I_0 = 5 uA

with I_PIN the current of a pin junction of emission coefficient N. S and V_0 follow the PTAT law of the circuit, with residual first- and second-order temperature terms from fits at -40, 27 and 125 C at tt. The trim codes act on the load's linear image of the output through the gain ratio (56 + gain)/64 and the string ratio of V_PTAT, and the output is driven through R_OUT behind one internal pole.

The model bench fits the parameters from block benches of twila_diff, twila_ptat and twila_load run at the same corner in the same run, compiles the model and runs it over the 5 to 500 V staircase beside the transistors, at the default codes and at gain 3 and slope 13, which the fit never sees. The table below was printed by tools/model_parameters.py from the whole run of signoff/twila.toml in the CI run on commit f786ef3. Each corner is fitted at its own temperature, so V_PTAT is 0.446 to 0.447 V at the cold corners and 0.761 to 0.763 V at the hot ones.

| Parameter | Unit | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| S | V/decade | 0.4915 | 0.4990 | 0.4779 | 0.4932 | 0.4840 |
| V_0 (I_0 = 5 uA) | V | 0.6983 | 0.7297 | 0.6715 | 0.6926 | 0.7026 |
| C | mV/decade^2 | -7.68 | -16.87 | -3.78 | -2.30 | -15.54 |
| R_OUT | kOhm | 30.7 | 27.2 | 35.7 | 37.9 | 25.5 |
| V_PTAT | V | 0.5743 | 0.4463 | 0.7625 | 0.7613 | 0.4474 |
| V_OVR | mV | 15.9 | -0.1 | 44.0 | 45.2 | 0.1 |
| N (pin junction) |  | 1.0157 | 1.0148 | 1.0182 | 1.0185 | 1.0145 |
| fit residual | mV | 0.45 | 1.18 | 0.21 | 0.44 | 1.04 |
| model against transistors (row model) | mV | 2.02 | 1.59 | 4.02 | 3.36 | 1.66 |

The longer records run on the compiled model with the fits of `make model-fits` (runs/model, commit b185064) and are model figures, not transistor figures. Over the 201-step staircase the conformance is 0.16 to 1.22 % at the five corners. From -40 to 125 C in 5 C steps at tt the output stays within 5.56 mV of its 27 C value. The 1,000-part trim yield draws the offset, V_PTAT and slope spreads and, for each part, temperature terms with the means and sigmas of the 30 transistor samples of `make yield` and `make thermometer-yield`. Its drift lands within 0.3 mV of the transistor samples' means and sigmas at each reading, and 847 of 1,000 parts stay within 15 mV (slope code 4 to 13, gain code 6 to 12, drift 2.1 to 25.8 mV). The model also has the pd input (power-down as a continuous-time lag, since OpenVAF has no timers) and ATEST's V_PTAT in mode 01 behind its source resistance, selected by the instance parameter TEST_MODE.

## Layout

TWILA is delivered as one macro, build/layout/twila.gds with its abstract build/layout/twila.lef, both written by Magic from layout/twila.tcl. The macro is 899 x 1030 um (0.926 mm2). Every port is a metal4 pin at its left edge, and metal5 is free over the whole macro. The difference block sits in the middle row with its ports facing down into a channel of metal4 tracks. Below the channel the PTAT generator, the test switches and the load stand turned half round with their ports facing up, and the eleven level shifters with the vddl detector form an upper row over a channel of their own. The supply tracks are 4 um wide. In `signoff run signoff/twila_macro.toml` the macro is clean in DRC and LVS against circuit/twila.spice, its LEF passes the abstract check, and the transfer bench on the extracted macro meets 3 % conformance at the five corners (table above).

Each leaf block is drawn by a Magic script of its own with the kit's device generators and explicit wires. Matched groups stand in common centroid with shorted dummies: the Q1/Q2 array and the converter, follower, companion and mirror pairs of twila_diff, the PTAT mirror units, the core pair and the 5 x 5 pnp array with its two 1:8 cells in twila_ptat, and the two load halves and their replicas in twila_load. R_PTAT and its copy stand one above the other at the centre of the row of R_1's ten segments, five on each side, all of the same width and orientation, and the R_X strings of twila_load and twila_atest stand in the same orientation as they do. The 10 MOhm dividers are serpentines of straight generator segments with their MIM cells over them. Each block has its own configuration (signoff/CELL.toml), in which DRC and LVS are clean and one row on the block alone is met at the five corners.

| Block | Script | Area (um2) | Device area (um2) | Device share | MIM (um2) | Own row |
|---|---|---|---|---|---|---|
| twila_diff | layout/twila_diff.tcl | 305,216 | 37,240 | 12.2 % | 0 | core_conformance |
| twila_ptat | layout/twila_ptat.tcl | 53,011 | 11,640 | 22.0 % | 511 | ptat_current |
| twila_load | layout/twila_load.tcl | 198,856 | 23,390 | 11.8 % | 25,669 | load_tap_alone |
| twila_atest | layout/twila_atest.tcl | 15,772 | 2,331 | 14.8 % | 0 | atest_open |
| twila_shift (x 11) | layout/twila_shift.tcl | 1,042 | 9.7 | 0.9 % | 9 | shift_levels |
| twila_vddl | layout/twila_vddl.tcl | 2,022 | 106 | 5.3 % | 436 | vddl_levels, vddl_float |
| twila (macro) | layout/twila.tcl | 925,747 | 74,813 | 8.1 % | 26,714 | macro_conformance |

The areas are the bounding boxes that each script prints in `make layout` on commit f786ef3; CELL.area_um2 of each block's own configuration agrees within 0.5 %. Device area is W times L of every MOS channel and resistor body and the drawn size of every pnp cell (6.7 x 6.7 um); MIM cells are given apart because they can sit over other devices. No block reaches the 35 % aimed at. Every row of twila_ptat has its own wiring channel and the 145 um segments of R_1 set a 160 um column. The two 10 MOhm dividers (21.5 mm of 0.35 um poly) and the 335 um base of each R_X string set tall resistor columns in twila_load and twila_atest, and the load's 20 pF of servo capacitance takes 20,000 um2 of MIM. The shifter and the vddl detector are a dozen minimum thick-oxide devices whose wells, rings and contact spacings set their size.

### Temperature gradient

Pairs that cancel temperature across blocks are placed together, and layout/twila.tcl prints their distances, centre to centre: the PTAT pnp array is 98 um from the Q1/Q2 array, the load's halves 80 um from the converters, and the R_X strings of twila_atest and twila_load 99 and 165 um from R_PTAT and R_1. A temperature difference between the blocks still moves the output, because the slope's temperature compensation is shared between them. The recorded run `make gradient` (benches/gradient.py, runs/gradient, tt, every block extracted, commit af489fa) puts twila_ptat and twila_load 1 C above twila_diff. The kit's MOS models take no instance temperature in ngspice, so each block is simulated at its own temperature and the blocks are joined at their DC interfaces; the same joining at one temperature agrees with the whole circuit within 0.22 mV.

| Pin current | Output change, -40 C | 27 C | 125 C |
|---|---|---|---|
| 0.5 uA | -4.5 mV/C | -3.9 mV/C | -3.3 mV/C |
| 5 uA | -15.2 mV/C | -13.7 mV/C | -12.0 mV/C |
| 50 uA | -23.7 mV/C | -22.6 mV/C | -20.5 mV/C |

About three quarters of the change comes from twila_load and the rest from twila_ptat. A difference of 0.1 C between the blocks therefore moves the output by up to 2.4 mV at 50 uA, and the macro should be placed away from the controller's power devices, where the die is isothermal to a tenth of a degree across 1 mm. The divider and servo MIMs changed after this run (Design notes, Drawn load's step response); they carry no DC current, so the figures stand.

The register went through the stock OpenROAD flow for sky130hd in the flow bench of the CI run on commit f786ef3 (flow/run.py). With the PD bit it has 55 cells after synthesis, 15 of them flip-flops (713 um2), and 1,216 um2 of cells on a 60 x 60 um die after routing (51 % utilisation). With a 5 % derate the worst setup slack at the slow corner is 4.46 ns and the worst hold slack at the fast corner is 0.19 ns for the 20 ns clock, and routing, antenna and KLayout DRC report no violation. The flow's own `make lvs` fails as installed, so the register has had no LVS.

The pictures below were generated by layout/plot.py (`make layout-plot`) from the GDS that `make layout` writes on commit f786ef3.

![the macro as drawn](twila_layout.png)

| | |
|---|---|
| ![twila_diff](twila_diff_layout.png) | ![twila_load](twila_load_layout.png) |
| ![twila_ptat](twila_ptat_layout.png) | ![twila_atest](twila_atest_layout.png) |
| ![twila_shift](twila_shift_layout.png) | ![twila_vddl](twila_vddl_layout.png) |

## Power-up

The output and ATEST are not clamped during power-up. The power-up record (`make powerup`, runs/powerup, every block from its schematic before the blocks were drawn, with 500 V on the rail) brings up vdd, vddl, IBIAS and the pin in five orders and ramps both supplies in 1 us and in 1 ms. The output peaks at 2.12 V at tt and at up to 2.71 V at ss, and ATEST peaks at 2.14 V at tt and at up to 2.35 V at ff_cold, before both settle. In every order the output is within 10 mV of its final value at most 26 us after the last of the supplies, the bias and the pin starts to rise, and it settles to within 0.004 mV of the value it reaches when everything starts together. The ADC input must tolerate these levels while the supplies come up, and the controller should ignore the output until then.

## Open items

The first four items are listed in signoff/pending, which CI prints. The others are outside what this release draws and checks, or findings without a limit.

| Item | Status |
|---|---|
| drift over mismatch | In the 30-sample trimmed records (`make yield`, runs/yield, schematic) mean plus three sigma reaches 24 mV at tt and 23 mV at fs_low_3v0, at 50 uA and -40 C, against a target of 15 mV; the specification's drift row, judged at each corner without mismatch, is met. What remains is mostly the slope's systematic bend below 0 C (design notes, Drift contribution table). |
| supply rejection to 100 kHz | 11.8 to 20.8 dB against the project's 40 dB at the five corners (psrr row), 3.7 dB less at worst than with only twila_diff drawn. Ripple on vdd reaches OUT through the PTAT mirror's gate lines and the companion gate. |
| supply rejection at 1 MHz | 13.9 to 21.9 dB against the project's 30 dB at the five corners (psrr row). |
| start-up at -40 C | 11.4 us at ss and 11.0 us at ff_cold against the specification's 10 us with 50 V on the rail, where the start-up bench holds it, since every block is drawn (8.5 us with the schematics); met at tt, ff and ss_hot at 50 V. The drawn PTAT core's wiring and the load's divider MIMs, trimmed against the step overshoot, account for the miss (design notes, Start-up past 10 us at -40 C with every block drawn). With 500 V on the rail start-up is slower and misses 10 us at -40 C at ss and ff_cold; the bench does not run at 500 V. |
| thermometer over mismatch | Over 30 samples at tt the mean plus three sigma of the temperature error is 3.6 C at 125 C, and 3 of 30 samples read more than 2 C off there (Temperature readout); the 2 C row, judged at each corner without mismatch, is met. The PTAT mirror is the largest term. |
| device share of the drawn blocks | No block reaches the 35 % device share aimed at: twila_ptat has 22.0 %, twila_atest 14.8 %, twila_diff 12.2 %, twila_load 11.8 % and the shifter and the vddl detector less than 6 % (Layout). twila_diff is not redrawn. |
| floating vddl on a slow ramp | With vddl left floating on 1 GOhm to vdd, a vdd ramp of 10 ms or longer still latches the vddl detector present at ff and 125 C, because the leak outruns the clamp while vdd is below about 0.6 V. Ramps of up to 3 ms read absent at every corner. |
| register LVS | The stock flow's `make lvs` fails as installed, so the routed register has no LVS. |

The mixed process corners (fs and sf at both temperature ends) were run once outside CI in `make crossings` (runs/crossings, schematic), where the trimmed drift reached 13.5 mV at fs and 125 C. Noise was not simulated.
