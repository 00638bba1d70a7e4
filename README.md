# TWILA

TWILA is a temperature-compensated logarithmic amplifier for a power-controller die on SKY130. A 5 to 500 V rail drives the sense pin through an external 10 MOhm resistor, so the pin carries about 0.5 to 50 uA, and the output moves 0.50 V for each decade of that current, from about 0.2 V to 1.2 V, into the controller's ADC input (10 pF). It runs from 3.0 to 3.6 V over -40 to 125 C, is trimmed once at 27 C through a single ATEST pin, and contains no op-amp. The circuit follows the integrated log amplifier of W. C. Dillard, "A High-Voltage Temperature Compensated Logarithmic Amplifier Suitable for Integration in a BiCMOS Power Controller IC", section III.

## Block diagram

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

| Block | File | Layout | Contents |
|---|---|---|---|
| twila_diff | circuit/twila_diff.spice | layout/twila_diff.tcl | Q1/Q2 array, followers, triode converters with replica-biased companions, cascoded subtracting mirror, output mirror with the 4-bit gain trim |
| twila_ptat | circuit/twila_ptat.spice | layout/twila_ptat.tcl | self-biased Delta-V_BE core with start-up and power-down, I_PTAT and the bandgap-weighted I_BG |
| twila_load | circuit/twila_load.spice | layout/twila_load.tcl | two series triode halves, their dividers, tap followers, replicas and floating V_PTAT strings with the 4-bit slope trim (typed out by circuit/twila_load.py) |
| twila_atest | circuit/twila_atest.spice | layout/twila_atest.tcl | replica V_PTAT string and the test-mode switches to ATEST |
| twila_shift | circuit/twila_shift.spice | layout/twila_shift.tcl | 1.8 V to 3.3 V level shifter whose output is 0 while vddl is absent |
| twila_vddl | circuit/twila_vddl.spice | layout/twila_vddl.tcl | the one vddl detector of the eleven level shifters, below 0.1 uA |
| twila | circuit/twila.spice | layout/twila.tcl (macro and LEF) | top level, joins the blocks |
| twila_ctrl | rtl/twila_ctrl.sv | stock sky130hd flow (flow/run.py) | TRIM and TEST registers with break-before-make test selects and the PD bit |
| model | model/twila.va |  | Verilog-A model of the macro for OpenVAF, fitted by twila/fit.py |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.6 to 1.95 V | logic supply of the level shifters |
| pin | input | one V_EB | sense current through the external 10 MOhm |
| ibias | bias | vdd less one V_SG | 20 uA drawn out by the host, through a sink of at least 20 MOhm output resistance |
| out | output | 0 to 1.5 V | log output into 10 pF |
| atest | analog | 0 to 1.5 V | V_PTAT, or out itself in I_DIFF mode; open otherwise |
| gain[3:0], slope[3:0] | input | vddl | trim codes from twila_ctrl, reset 8 and 8 |
| sel_ptat, sel_idiff | input | vddl | test selects from twila_ctrl, never both high |
| pd | input | vddl | power-down from twila_ctrl, high to stop |
| clk, rst_n, cfg_we, cfg_addr, cfg_wdata[7:0], cfg_rdata[7:0] | bus | vddl | twila_ctrl's register bus, 50 MHz |

## Results

The table below was printed by `python3 tools/datasheet_table.py` from the runs that CI made on a clean clone of commit f786ef3 on 2026-12-25. `signoff run signoff/twila.toml` simulates every block from its extracted layout, `signoff run signoff/twila_diff.toml` holds the core row on the drawn twila_diff and twila_ptat, `signoff run signoff/twila_macro.toml` the transfer of the macro extracted whole, and each block's own configuration its row on that block alone. A cell with a range holds the figures at both ends of the supply and temperature ranges. The drift is in mV at -40 and 125 C against 27 C after trim, the offset is the sigma of 30 mismatch samples, and settling, supply current and the rows at default codes are judged at one corner only, as the specification sets them. The model row compares the Verilog-A model with the transistors. saturation, adc_sample, psrr_100k, psrr_1m, thermometer, the powerdown_ rows, wake, the system_ rows and the rows below core_conformance are the project's own. The logic rows are the register bench in Icarus and the flow rows the stock sky130hd flow, neither of which has the run's corners, so signoff files their figures under tt. The margin is the worst distance from the limit, in the row's unit.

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

`signoff run signoff/twila.toml` met every row of the specification at the five corners but start-up, and every project row but the two supply-rejection ones. Start-up has missed 10 us at -40 C at ss and ff_cold (11.4 us at worst) since every block is drawn, with 50 V on the rail, where its bench holds it; with 500 V on the rail it is slower and misses 10 us at -40 C at ss and ff_cold, and the bench does not run at 500 V. These three stand in signoff/pending with their figures and three recorded attempts each, so the run ends SIGNOFF OPEN. It caught its five planted faults (cascode_single_diode by saturation, pd_sg_free by wake, sel_idiff_decode and ctrl_trim_crossed by logic_bench, string_step_length by model). Each block's own configuration (signoff/twila_diff.toml, twila_ptat, twila_load, twila_atest, twila_shift and twila_vddl) ends SIGNOFF PASS with DRC and LVS clean and its row met at the five corners, and catches its planted faults: layout_swapped_drain and layout_ptat_mirror_drain by LVS, startup_removed by ptat_current and vddl_cap_removed by vddl_float. signoff/twila_macro.toml ends SIGNOFF PASS: the macro is clean in DRC and in LVS against circuit/twila.spice, its LEF passes the abstract check, and its transfer, extracted whole, meets 3 % at the five corners. In power-down the IP draws at most 0.081 uA from vdd and 0.0042 uA from vddl, and it wakes to within 10 mV in at most 8.6 us; the thermometer reads within 0.44 C from -40 to 125 C without mismatch. One finding stays listed in signoff/pending as well: over 30 mismatch samples trimmed at 27 C (`make yield`, schematic), mean plus three sigma of the drift reaches 24 mV at tt and 23 mV at fs_low_3v0 against a target of 15 mV, mostly from the slope's systematic bend below 0 C. The CI run took 22 min 59 s on 8 cores and 138.4 CPU-minutes (135.2 user, 3.2 system).

## Layout

Every block is drawn by a Magic script of its own under layout/, which places the kit's device generators from a size table and wires them explicitly, and layout/twila.tcl assembles the macro from the blocks' GDS files. `make layout` writes build/layout/CELL.gds for every block and build/layout/twila.gds with its LEF abstract twila.lef; none of them is committed, and `make layout-plot` redraws the pictures in doc/. The macro is 899 x 1030 um (0.926 mm2), with every port on metal4 at its left edge. The blocks' areas and device shares, the distances between the pairs that cancel temperature across blocks and the output's sensitivity to a temperature difference between the blocks (`make gradient`) are in the datasheet (Layout).

![the macro as drawn](doc/twila_layout.png)

## Tools

The project needs ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, OpenVAF, the SKY130 PDK (sky130A) under `PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`. `make datasheet-plots` also needs matplotlib, which CI does not install. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL that something else failed.

## Use

| Command | What it does |
|---|---|
| `make` | simulates the whole circuit at tt and prints its transfer |
| `make test` | runs the tests in tests/, draws every block and the macro and runs `signoff run` on each configuration in signoff/ |
| `make layout` | writes each block's GDS from its script under layout/, then the macro's GDS and LEF from layout/twila.tcl |
| `make layout-plot` | redraws doc/CELL_layout.png for every block and the macro (needs the klayout module, $PYTHON_EXE) |
| `make gradient` | the output's change with twila_ptat and twila_load 1 C above twila_diff, at tt and -40, 27 and 125 C, every block extracted, recorded in runs/gradient |
| `make crossings` | each block's short bench at the crossings beyond the five corners, and the trimmed drift at the mixed process corners, recorded in runs/crossings |
| `make powerup` | supply orders, late bias, a live pin before the supply and 1 us and 1 ms ramps, recorded in runs/powerup |
| `make yield` | 30 mismatch samples trimmed by twila/trim.py and read at -40 and 125 C, recorded in runs/yield |
| `make thermometer-yield` | the temperature readout over 30 mismatch samples at tt, recorded in runs/thermometer |
| `make thermometer-terms` | the readout's mismatch sigma by device group at tt, recorded in runs/thermometer |
| `make psrr-tran` | a 50 mV sine on vdd at 100 kHz and 1 MHz against the AC supply rejection at tt, recorded in runs/psrr |
| `make system-cpu` | the system bench at ss with its CPU time, recorded in runs/system |
| `make vddl-float` | the shift_dc bench on the drawn twila_shift and twila_vddl at the five corners and at sf_cold and fs_cold, vddl present, at 0 V and floating, recorded in runs/vddl_float |
| `make logic` | runs the register testbench (benches/logic/twila_ctrl_tb.sv) in Icarus and prints failures and unknown outputs |
| `make flow` | takes the register through the stock OpenROAD flow for sky130hd into build/flow and prints slack and violations |
| `make model-fits` | the model bench at the five corners and at -40 and 125 C at tt, recorded in runs/model |
| `make model-records` | the 201-step staircase, the output from -40 to 125 C and a 1,000-part trim yield on the compiled model with those fits, recorded in runs/model |
| `make blocks` | runs each block bench of benches/blocks.toml through `signoff sim` at the five corners (not part of CI) |
| `make datasheet-plots` | redraws the datasheet's curves in doc/plots from a whole run in build/signoff/twila and the model's temperature record |
| `python3 -m twila.trim READINGS.json` | the production trim from tester readings |

The production trim (twila/trim.py) reads V_PTAT at the default slope code and writes the slope code that brings it nearest its design value, then reads the current out of ATEST in I_DIFF mode at (0.5 uA, 1.00 V), (50 uA, 1.00 V) and (50 uA, 0.40 V), takes A from the two pin currents and G from the two voltages, and writes the gain code nearest 0.50 V/decade. The trimmed bench (benches/trimmed.py) runs exactly this sequence on the circuit at 27 C and 3.3 V before it measures at the run's corner.

The datasheet is doc/datasheet.md. Design notes are in doc/design_notes.md, the review table in doc/design_review.rst, and the Verilog-A model (model/twila.va), its fit and its bench in doc/model.md.
