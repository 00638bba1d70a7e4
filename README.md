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
| ibias | bias | vdd less one V_SG | 20 uA drawn out by the host |
| out | output | 0 to 1.5 V | log output into 10 pF |
| atest | analog | 0 to 1.5 V | V_PTAT, or out itself in I_DIFF mode; open otherwise |
| gain[3:0], slope[3:0] | input | vddl | trim codes from twila_ctrl, reset 8 and 8 |
| sel_ptat, sel_idiff | input | vddl | test selects from twila_ctrl, never both high |
| pd | input | vddl | power-down from twila_ctrl, high to stop |
| clk, rst_n, cfg_we, cfg_addr, cfg_wdata[7:0], cfg_rdata[7:0] | bus | vddl | twila_ctrl's register bus, 50 MHz |

## Results

The table below was printed by `python3 tools/datasheet_table.py` from the two runs that CI made on a clean clone of commit 65ae0be on 2026-12-25: `signoff run signoff/twila.toml`, whose benches simulate twila_diff from its extracted layout and the other blocks from their schematics, and `signoff run signoff/twila_diff.toml` for the core row. A cell with a range holds the figures at both ends of the supply and temperature ranges. The drift is in mV at -40 and 125 C against 27 C after trim, the offset is the sigma of 30 mismatch samples, and settling, supply current and the rows at default codes are judged at one corner only, as the specification sets them. The model row compares the Verilog-A model with the transistors. saturation, adc_sample, psrr_100k, psrr_1m, thermometer, the powerdown_ rows, wake and the system_ rows are the project's own rows in signoff/twila.toml; the psrr rows are missed and listed in signoff/pending. The logic rows are the register bench in Icarus and the flow rows the stock sky130hd flow, neither of which has the run's corners, so signoff files their figures under tt. The margin is the worst distance from the limit, in the row's unit.

| Row | Limit | Unit | tt | ss | ff | ss_hot | ff_cold | Margin | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | at most 3 | % | 0.5206 |  |  |  |  | 2.48 | twila_diff extracted, other blocks schematic |
| slope_typical | 0.485 to 0.515 | V/dec | 0.4937 |  |  |  |  | 0.00873 | twila_diff extracted, other blocks schematic |
| system | at most 3 | % | 0.5639 | 1.312 | 0.296 | 0.2332 | 1.286 | 1.69 | twila_diff extracted, other blocks schematic |
| conformance | at most 3 | % | 0.5333 | 1.126 | 0.3015 | 0.2687 | 1.173 | 1.83 | twila_diff extracted, other blocks schematic |
| slope | 0.485 to 0.515 | V/dec | 0.5013 | 0.4919 | 0.4969 | 0.5003 | 0.4967 | 0.00687 | twila_diff extracted, other blocks schematic |
| drift | at most 15 | mV | 3.686 to 6.784 | 4.204 to 8.775 | 3.375 to 6.8 | 3.694 to 8.064 | 2.194 to 7.261 | 6.22 | twila_diff extracted, other blocks schematic |
| offset | at most 0.03 | V | 0.01841 |  |  |  |  | 0.0116 | twila_diff extracted, other blocks schematic |
| settling | at most 10 | us |  | 1.974 |  |  |  | 8.03 | twila_diff extracted, other blocks schematic |
| supply_step | at most 5 | mV | 0.666 | 0.77 | 0.216 | 0.636 | 0.101 | 4.23 | twila_diff extracted, other blocks schematic |
| supply_current | at most 500 | uA | 312.9 |  |  |  |  | 187 | twila_diff extracted, other blocks schematic |
| conformance_20v (stretch) | at most 1 | % | 0.2485 | 0.589 | 0.1102 | 0.07238 | 0.6139 | 0.386 | twila_diff extracted, other blocks schematic |
| stability | at most 1 | % | 0.1111 | 0.169 | 0.07373 | 0.2297 | 0.1277 | 0.77 | twila_diff extracted, other blocks schematic |
| startup | at most 10 | us | 6.628 to 7.263 | 6.905 to 8.472 | 6.267 to 6.59 | 6.356 to 7 | 6.579 to 8.07 | 1.53 | twila_diff extracted, other blocks schematic |
| loop_stability | at most 10 | % | 5.287 | 5.335 | 5.282 | 6.243 | 4.342 | 3.76 | twila_diff extracted, other blocks schematic |
| model | at most 10 | mV | 2.062 | 1.746 | 3.963 | 3.496 | 1.684 | 6.04 | model against twila_diff extracted, other blocks schematic |
| logic_bench | at most 0 |  | 0 |  |  |  |  | 0 | twila_ctrl RTL in Icarus, no corners |
| logic_reset | at most 0 |  | 0 |  |  |  |  | 0 | twila_ctrl RTL in Icarus, no corners |
| flow_setup | at least 0 | ns | 4.465 |  |  |  |  | 4.46 | twila_ctrl through the stock sky130hd flow, its own slow and fast corners |
| flow_hold | at least 0 | ns | 0.1865 |  |  |  |  | 0.186 | twila_ctrl through the stock sky130hd flow, its own slow and fast corners |
| flow_route | at most 0 |  | 0 |  |  |  |  | 0 | twila_ctrl through the stock sky130hd flow, its own slow and fast corners |
| load_triode | at least 0 | mV | 150.1 | 36.28 | 312.5 | 310.8 | 37.64 | 36.3 | twila_diff extracted, other blocks schematic |
| load_tap_follower | at most 10 | mV | 6.152 | 6.142 | 6.286 | 6.516 | 5.92 | 3.48 | twila_diff extracted, other blocks schematic |
| saturation | at least 50 | mV | 130.5 | 81.86 | 84.34 | 188.1 | 76.24 | 26.2 | twila_diff extracted, other blocks schematic |
| adc_sample | at most 5 | us | 2.523 | 1.987 | 3.154 | 3.122 | 1.863 | 1.85 | twila_diff extracted, other blocks schematic |
| system_vout_match | at most 3 | mV | 0.02426 | 0.00658 | 0.01133 | 0.03866 | 0.004614 | 2.96 | twila_diff extracted, other blocks schematic |
| system_atest_ptat | at most 3 | mV | 0.05735 | 0.344 | 0.3632 | 0.1835 | 0.04261 | 2.64 | twila_diff extracted, other blocks schematic |
| system_atest_idiff | at most 3 | mV | 9.91e-06 | 9.289e-06 | 2.249e-05 | 3.005e-05 | 7.16e-06 | 3 | twila_diff extracted, other blocks schematic |
| system_atest_open | at least 0.1 | V | 0.7378 | 0.7205 | 0.7337 | 0.6938 | 0.7652 | 0.594 | twila_diff extracted, other blocks schematic |
| system_pd_out | at most 20 | mV | 0.0009925 | 0.0008464 | 0.006709 | 0.004465 | 0.0005418 | 20 | twila_diff extracted, other blocks schematic |
| system_pd_idd | at most 1 | uA | 0.05535 | 0.03964 | 0.1155 | 0.06591 | 0.05715 | 0.884 | twila_diff extracted, other blocks schematic |
| psrr_100k | at least 40 | dB | 19.3 | 15.24 | 24.46 | 20.69 | 15.66 | -24.8 | twila_diff extracted, other blocks schematic |
| psrr_1m | at least 30 | dB | 17.5 | 13.27 | 20.69 | 20.48 | 13.92 | -16.7 | twila_diff extracted, other blocks schematic |
| thermometer | at most 2 | C | 0.2491 | 0.2204 | 0.2661 | 0.3893 | 0.4324 | 1.57 | twila_diff extracted, other blocks schematic |
| powerdown_idd | at most 1 | uA | 0.002657 to 0.03084 | 0.001983 to 0.02908 | 0.04496 to 0.0808 | 0.01538 to 0.03828 | 0.002215 to 0.04072 | 0.919 | twila_diff extracted, other blocks schematic |
| powerdown_iddl | at most 1 | uA | 3.317e-05 to 3.983e-05 | 1.922e-05 to 2.342e-05 | 0.003602 to 0.004186 | 0.0007143 to 0.0008164 | 1.944e-05 to 2.369e-05 | 0.996 | twila_diff extracted, other blocks schematic |
| powerdown_out | at most 20 | mV | 0.0001414 to 0.0001963 | 9.525e-05 to 0.0002907 | 0.0002327 to 0.0002831 | 0.0002149 to 0.0002742 | 6.271e-05 to 0.0001393 | 20 | twila_diff extracted, other blocks schematic |
| powerdown_atest_open | at least 0.1 | V | 0.7831 to 0.7992 | 0.7693 to 0.7851 | 0.5545 to 0.5634 | 0.68 to 0.6937 | 0.8183 to 0.8351 | 0.454 | twila_diff extracted, other blocks schematic |
| powerdown_pin | at most 1 | V | 0.7462 to 0.7462 | 0.8592 to 0.8592 | 0.5672 to 0.5672 | 0.5678 to 0.5678 | 0.8583 to 0.8583 | 0.141 | twila_diff extracted, other blocks schematic |
| powerdown_pin_unpowered | at most 1 | V | 0.7462 to 0.7462 | 0.8592 to 0.8592 | 0.5672 to 0.5672 | 0.5678 to 0.5678 | 0.8583 to 0.8583 | 0.141 | twila_diff extracted, other blocks schematic |
| wake | at most 10 | us | 6.131 to 7.665 | 5.873 to 8.545 | 7.384 to 7.79 | 7.616 to 7.931 | 7.182 to 7.713 | 1.45 | twila_diff extracted, other blocks schematic |
| core_conformance | at most 3 | % | 0.2796 | 0.2665 | 0.4052 | 0.3981 | 0.2836 | 2.59 | twila_diff extracted, twila_ptat schematic |

`signoff run signoff/twila.toml` met every row of the specification at the five corners and every project row but the two supply-rejection ones, and caught its six planted faults (cascode_single_diode by saturation, startup_removed by startup, pd_sg_free by wake, sel_idiff_decode by system_atest_open, ctrl_trim_crossed by logic_bench and string_step_length by model). It ends SIGNOFF OPEN because psrr_100k and psrr_1m are missed at every corner (15.2 to 24.5 dB against 40 dB to 100 kHz, 13.3 to 20.7 dB against 30 dB at 1 MHz) and stand in signoff/pending after three recorded attempts. In power-down the IP draws at most 0.081 uA from vdd and 0.0042 uA from vddl, and it wakes to within 10 mV in at most 8.55 us; the thermometer reads within 0.43 C from -40 to 125 C without mismatch. `signoff run signoff/twila_diff.toml` ends SIGNOFF OPEN with DRC and LVS clean and its layout fault caught by LVS: twila_ptat, which biases the drawn core in the core bench, is not drawn yet, so the core row is listed in signoff/pending with its figures. One finding stays listed there as well: over 30 mismatch samples trimmed at 27 C (`make yield`), mean plus three sigma of the drift reaches 24 mV at tt and 23 mV at fs_low_3v0 against a target of 15 mV, mostly from the slope's systematic bend below 0 C. The CI run took 18 min 52 s on 8 cores and 120.5 CPU-minutes.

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
