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
   twila_shift x10: gain[3:0], slope[3:0], sel_ptat, sel_idiff from vddl to vdd
```

| Block | File | Contents |
|---|---|---|
| twila_diff | circuit/twila_diff.spice | Q1/Q2 array, followers, triode converters with replica-biased companions, cascoded subtracting mirror, output mirror with the 4-bit gain trim |
| twila_ptat | circuit/twila_ptat.spice | self-biased Delta-V_BE core with start-up, I_PTAT and the bandgap-weighted I_BG |
| twila_load | circuit/twila_load.spice | two series triode halves, their dividers, tap followers, replicas and floating V_PTAT strings with the 4-bit slope trim (typed out by circuit/twila_load.py) |
| twila_atest | circuit/twila_atest.spice | replica V_PTAT string and the test-mode switches to ATEST |
| twila_shift | circuit/twila_shift.spice | 1.8 V to 3.3 V level shifter whose output is 0 while vddl is absent |
| twila | circuit/twila.spice | top level, joins the blocks |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.6 to 1.95 V | logic supply of the level shifters |
| pin | input | one V_EB | sense current through the external 10 MOhm |
| ibias | bias | vdd less one V_SG | 20 uA drawn out by the host |
| out | output | 0 to 1.5 V | log output into 10 pF |
| atest | analog | 0 to 1.5 V | V_PTAT, or out itself in I_DIFF mode; open otherwise |
| gain[3:0], slope[3:0] | input | vddl | trim codes, default 8 and 8 |
| sel_ptat, sel_idiff | input | vddl | test selects, never both high |

## Results

Every figure below comes from the schematic (no block is drawn yet), from the run of `signoff run signoff/twila.toml` on this commit's tree. Rows marked unmet stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| function_typical (conformance, default codes) | 3 % | 0.90 % | | | met |
| slope_typical (default codes) | 0.485 to 0.515 V/dec | 0.503 | | | met |
| conformance after trim | 3 % | 0.38 % | 1.13 % | 0.11 % | met on the schematic |
| conformance from 20 V after trim (stretch) | 1 % | 0.20 % | 0.59 % | 0.08 % | met on the schematic |
| slope after trim | 0.485 to 0.515 V/dec | 0.498 | 0.504 | 0.496 | met |
| drift at 0.5 and 50 uA, -40 / 125 C | 15 mV | 12.2 / 31.0 | 17.1 / 31.5 | 8.8 / 31.4 | unmet |
| offset sigma, 30 samples | 30 mV | 43.6 mV | | | unmet |
| settling, 50 to 500 V | 10 us | 2.5 us | 2.3 us | 3.1 us | met |
| overshoot (stability) | 1 % | 0.55 % | 1.03 % | 0.30 % | unmet at ss |
| supply step 3.0 to 3.6 V at 500 V | 5 mV | 1.0 mV | 0.17 mV | 0.12 mV | met |
| supply current | 500 uA | 337 uA | | | met |
| start-up after a 20 us ramp | 10 us | 3.4 us | 6.7 us | 4.4 us | met |
| load_triode, margin at 1.19 V (project row) | at least 0 | 145 mV | 28 mV | 308 mV | met |
| load_tap_follower, chain foot against tap (project row) | 10 mV | 31 mV | 24 mV | 42 mV | unmet |

The system, model, logic and flow rows, the layout of twila_diff, the register, the model, the datasheet and the four planted faults are not built yet and stand in signoff/pending.

## Tools

The project needs ngspice 45, the SKY130 PDK (sky130A) under `PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL that something else failed.

## Use

| Command | What it does |
|---|---|
| `make` | simulates the whole circuit at tt and prints its transfer |
| `make test` | runs the tests in tests/ and `signoff run` on each configuration in signoff/ |
| `make blocks` | runs each block bench of benches/blocks.toml through `signoff sim` at the five corners (not part of CI) |
| `python3 -m twila.trim READINGS.json` | the production trim from tester readings |

The production trim (twila/trim.py) reads V_PTAT at the default slope code and writes the slope code that brings it nearest its design value, then reads the current out of ATEST in I_DIFF mode at (0.5 uA, 1.00 V), (50 uA, 1.00 V) and (50 uA, 0.40 V), takes A from the two pin currents and G from the two voltages, and writes the gain code nearest 0.50 V/decade. The trimmed bench (benches/trimmed.py) runs exactly this sequence on the circuit at 27 C and 3.3 V before it measures at the run's corner.

Design notes are in doc/design_notes.md and the review table in doc/design_review.rst.
