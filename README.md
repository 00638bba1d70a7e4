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

The table below was printed by `python3 tools/datasheet_table.py` from the runs that CI made on a clean clone of commit CIREF on 2026-12-25. `signoff run signoff/twila.toml` simulates every block from its extracted layout, `signoff run signoff/twila_diff.toml` holds the core row on the drawn twila_diff and twila_ptat, `signoff run signoff/twila_macro.toml` the transfer of the macro extracted whole, and each block's own configuration its row on that block alone. A cell with a range holds the figures at both ends of the supply and temperature ranges. The drift is in mV at -40 and 125 C against 27 C after trim, the offset is the sigma of 30 mismatch samples, and settling, supply current and the rows at default codes are judged at one corner only, as the specification sets them. The model row compares the Verilog-A model with the transistors. saturation, adc_sample, psrr_100k, psrr_1m, thermometer, the powerdown_ rows, wake, the system_ rows and the rows below core_conformance are the project's own. The logic rows are the register bench in Icarus and the flow rows the stock sky130hd flow, neither of which has the run's corners, so signoff files their figures under tt. The margin is the worst distance from the limit, in the row's unit.

RESULTS_TABLE

SUMMARY_TEXT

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
