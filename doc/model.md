# TWILA behavioural model

model/twila.va is a Verilog-A model of the whole macro for OpenVAF. It holds the transfer at the default codes as a quadratic in decades of pin current, moves it with the trim codes through the same laws as the circuit, and drives the output through the load's own output resistance behind one internal pole. It also gives ATEST's V_PTAT in test mode 01 behind its source resistance, and stops in power-down. It is continuous-time only and uses none of cross, timer, transition, idtmod or absdelay.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | draws IDD |
| vss | ground | reference of every branch |
| pin | input | one emitter-base junction to vss, so a source through 10 MOhm from a rail sets the pin current as on silicon |
| out | output | the load's conductance behind the internal pole, pulled to vss through R_PD in power-down |
| atest | analog | V_PTAT behind R_ATEST in mode 01, joined to out through R_IDIFF in mode 10, open otherwise and in power-down |
| pd | input | power-down at vddl level, high to stop; draws no current |

The trim codes and the test mode are instance parameters (GAIN_CODE, SLOPE_CODE, TEST_MODE) and not pins. They are static register bits, and a parameter keeps the model free of switching that OpenVAF cannot time. pd is a pin, because a power-down and its wake are events in time that a testbench drives. There is no ibias pin and no vddl, so the host bias and a missing logic supply are not modelled.

## Equations

At the default codes (gain 8, slope 8) and the fit temperature TNOM the output is

    V_OUT = V_0 + S x + C x^2,   x = log10(I_PIN / I_0)

where I_PIN is the current through the pin junction, I_PIN = IS (exp(V_pin / (N V_T)) - 1), with the usual EG and XTI law for IS over temperature.

The slope of the circuit is S = 2 g (K/K9) V_DS / (V_PTAT + V_ovr) V_T ln 10. V_PTAT and the replica overdrive V_ovr are taken as proportional to absolute temperature, so V_T / (V_PTAT + V_ovr) is flat and only the residual terms move S, V_0 and C. The curvature can cross zero, so its terms are absolute:

    S(T)   = S   (1 + TC1_S dT + TC2_S dT^2)
    V_0(T) = V_0 (1 + TC1_V0 dT + TC2_V0 dT^2),   dT = T - TNOM
    C(T)   = C + TC1_C dT + TC2_C dT^2

The load does not conduct exactly G V_OUT. It conducts G (V + A_2 V^2 + A_3 V^3) plus an offset that the transfer absorbs. The model therefore carries the transfer back to the load's linear image u = V_OUT (1 + A_2 V_OUT + A_3 V_OUT^2), which is I_DIFF / G, and applies the code laws there:

    u(codes) = u (56 + GAIN_CODE) / 64 (V_PTAT + V_OVR) / (V_PTAT(SLOPE_CODE) + V_OVR)
    V_PTAT(code) = V_PTAT (R_X_BASE + code R_X_STEP) / (R_X_BASE + 8 R_X_STEP)

The linear part of the load follows the slope code and its rise with voltage does not, so A_2 and A_3 are scaled by the same string ratio while the load's linear conductance is divided by it. The output node solves G (V + A_2 V^2 + A_3 V^3) = G u(codes). Scaling V_OUT itself by the code ratios left 5 mV at tt and 10.4 mV at ss for gain 3 and slope 13, because the load's rise with voltage was then scaled as well. The load terms are continued as a straight line above V_LOAD_MAX, the top of the span they were fitted on, because the cubic has far roots of its own.

u(codes) reaches the output through a first-order pole of TAU, and the output resistance at V_0 and the default codes is R_OUT.

### Per-part temperature terms

Each part can carry its own departures of V_0 and S at the ends of the temperature range, which pass through zero at the trim temperature T_TRIM and follow a parabola in between:

    V_0(T) += DV0_COLD f_cold + DV0_HOT f_hot,   S(T) += DS_COLD f_cold + DS_HOT f_hot
    f_cold = d (d - d_hot) / (d_cold (d_cold - d_hot)),   f_hot = d (d - d_cold) / (d_hot (d_hot - d_cold))

with d = T - T_TRIM, d_cold = T_COLD - T_TRIM and d_hot = T_HOT - T_TRIM. They are tied to the trim and not to TNOM, because a fit can be taken at either end of the range. At 0.5 uA (x = -1) and 50 uA (x = +1) the drift of a part at T_COLD therefore moves by DV0_COLD - DS_COLD and DV0_COLD + DS_COLD. They are zero by default and are drawn per part by the trim yield record.

### ATEST

In test mode 01 ATEST is V_PTAT at the slope code, on the PTAT law with its residual terms and a per-part term of the same form, behind a source resistance with its own temperature law:

    V_ATEST = V_PTAT(SLOPE_CODE) (T / TNOM) (1 + TC1_VP dT + TC2_VP dT^2) (1 + DVP_COLD f_cold + DVP_HOT f_hot)
    R(T) = R_ATEST (1 + TC1_RA dT + TC2_RA dT^2)

The replica string that ATEST reads is taken to track the load's own string, because the system bench finds ATEST within 0.37 mV of the load's V_PTAT at every corner. R_ATEST and its terms were set against the thermometer bench at tt (130.7 kOhm at 27 C, 124.0 kOhm at -40 C and 144.6 kOhm at 125 C, slope code 8), and R_ATEST does not follow the slope code, which moves it by less than 1 %. In mode 10 ATEST is joined to out through R_IDIFF. In modes 00 and 11 and in power-down only G_OPEN holds it.

### Power-down

pd is read against V_PD through a tanh of width V_PD_WIDTH. An internal node lags the resulting enable with TAU_WAKE when waking and TAU_SLEEP when stopping, and its value (1 awake, 0 stopped) scales the output drive, ATEST's source and the supply current, which falls to IDD_PD. While stopped, R_PD pulls out to vss. With the defaults and the tt fit the output is back within 10 mV of its settled value 7.4 us after pd falls. The lag stands for a start-up whose shape the model does not know, and none of these parameters is fitted.

## Parameters

| Parameter | Unit | Default | Source |
|---|---|---|---|
| S | V/decade | 0.5 | fit |
| V_0 | V | 0.69 | fit, output at I_0 |
| I_0 | A | 5e-6 | fixed at the middle of the range in decades |
| C | V/decade² | 0 | fit |
| R_OUT | ohm | 40e3 | fit, 1 / (dI_load / dV) at V_0 |
| A_2, A_3 | 1/V, 1/V² | 0 | fit, load conductance terms |
| V_LOAD_MAX | V | 1.5 | fit, top of the load sweep |
| TAU | s | 0.2e-6 | set against the settling bench |
| GAIN_CODE, SLOPE_CODE | | 8 | instance |
| GAIN_BASE | | 56 | design |
| R_X_BASE, R_X_STEP | ohm | 109.20e3, 1.012e3 | design, as simulated (twila/trim.py) |
| V_PTAT | V | 0.5727 | fit, load string at slope code 8 |
| V_OVR | V | 0.015 | fit, load replica overdrive |
| TNOM | C | 27 | temperature of the fit |
| TC1_S, TC2_S, TC1_V0, TC2_V0 | 1/K, 1/K² | 0 | fits at three temperatures |
| TC1_C, TC2_C | V/decade² a K and a K² | 0 | fits at three temperatures |
| IS, N | A, none | 1e-16, 1.0 | fit of the pin voltage |
| T_TRIM, T_COLD, T_HOT | C | 27, -40, 125 | trim temperature and ends of the range |
| DV0_COLD, DV0_HOT | V | 0 | instance, drawn per part |
| DS_COLD, DS_HOT | V/decade | 0 | instance, drawn per part |
| DVP_COLD, DVP_HOT | | 0 | instance, drawn per part |
| TEST_MODE | | 0 | instance, 0 and 3 normal, 1 V_PTAT, 2 I_DIFF |
| TC1_VP, TC2_VP | 1/K, 1/K² | 0 | V_PTAT of fits at three temperatures against T / TNOM |
| R_ATEST | ohm | 130.7e3 | thermometer bench at tt, 27 C |
| TC1_RA, TC2_RA | 1/K, 1/K² | 9.0e-4, 1.9e-6 | thermometer bench at tt, -40 and 125 C |
| R_IDIFF | ohm | 300 | design, I_DIFF gate |
| G_OPEN | S | 1e-12 | keeps an open atest defined |
| V_PD, V_PD_WIDTH | V | 0.8, 0.05 | half the lowest vddl |
| TAU_WAKE, TAU_SLEEP | s | 1.5e-6, 0.1e-6 | not fitted |
| R_PD | ohm | 20e3 | not fitted |
| IDD_PD | A | 0.1e-6 | not fitted, inside the 1 uA budget |
| EG, XTI | eV, none | 1.11, 3 | not fitted |
| C_PIN | F | 0 | not fitted |
| IDD | A | 316e-6 | supply_current row at tt |

## Fit

twila/fit.py fits the parameters to one block run at the corner in use, at the default codes. benches/model.py writes that run as one deck of twila_ptat, twila_diff and twila_load with their own bias and level shifters, and with the outputs of twila_diff and twila_load apart:

- a current forced into the pin in 11 steps from 0.5 to 50 uA, with twila_diff's output held near where the whole circuit would put it, gives I_DIFF and the pin voltage,
- twila_load's output forced from 0.10 to 1.30 V in 11 steps gives the load current,
- the load's string voltage (gate less replica drain, both halves) gives V_PTAT, and the replica drain less its source and the threshold of the first load device gives V_ovr.

I_DIFF is fitted as a quadratic in decades and the load current as a cubic in volts. The output is solved where the two currents are equal on 201 points of the pin range, and V_0, S and C are fitted to that solution (fit_residual_mv is the worst departure). The temperature terms, TC1_VP and TC2_VP among them, come from fits at -40, 27 and 125 C at tt with `twila.fit.temperature_terms`.

## The model bench

The model bench (benches/model.py, bench `model` of signoff/twila.toml) runs the block deck at the run's corner, fits, compiles model/twila.va with openvaf into the run folder and runs the model over an 11-step staircase from 5 to 500 V through 10 MOhm into 10 pF. Beside it the whole circuit runs the same staircase on transistors, with twila_diff from its extracted layout, at the default codes and at gain 3 and slope 13. The second code pair is predicted from the code laws, never fitted, so a slip in the string between codes 8 and 13 or in the gain units shows in the error. error_mv is the worst magnitude of the difference of the outputs over both sweeps. The bench exits non-zero when a simulation, the fit or the compilation fails.

The block deck draws ibias through the same host sink as the harness (20 uA with its compliance at 0 V and 20 MOhm of output resistance, the least that the datasheet asks of the host's sink), so that the fit sees the bias that the whole circuit gets. While twila_diff's ibias switch was starved at ss and -40 C (the design notes, Power-down), the host pin fell to 74 mV there and an ideal 20 uA source in the fit left the model 23.5 mV from the whole circuit.

The table below holds the runs of `make model-fits` (runs/model/fit_CORNER.txt), twila_diff from its extracted layout and the other blocks from their schematics. The seven runs take about 6 minutes. The records in runs/model were taken on commit b185064.

| Corner | error_mv | gain 8, slope 8 (mV) | gain 3, slope 13 (mV) | S (V/dec) | V_0 (V) | C (mV/dec²) | R_OUT (kOhm) | V_PTAT (V) | V_ovr (mV) | N |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.06 | 0.26 | 2.06 | 0.4935 | 0.7012 | -7.72 | 30.7 | 0.5743 | 15.9 | 1.0157 |
| ss | 1.75 | 1.75 | 1.50 | 0.4985 | 0.7286 | -16.52 | 27.0 | 0.4464 | -0.2 | 1.0148 |
| ff | 3.96 | 0.50 | 3.96 | 0.4818 | 0.6769 | -3.80 | 35.8 | 0.7625 | 44.2 | 1.0182 |
| ss_hot | 3.49 | 1.25 | 3.49 | 0.4925 | 0.6916 | -2.27 | 37.8 | 0.7614 | 45.0 | 1.0185 |
| ff_cold | 1.67 | 1.67 | 1.61 | 0.4889 | 0.7105 | -16.12 | 25.6 | 0.4474 | 0.3 | 1.0145 |
| tt at -40 C | 1.67 | 1.67 | 1.41 | 0.4881 | 0.7089 | -15.25 | 26.0 | 0.4466 | 5.9 | 1.0144 |
| tt at 125 C | 4.07 | 0.52 | 4.07 | 0.4943 | 0.6951 | -3.98 | 37.4 | 0.7623 | 31.6 | 1.0185 |

The planted fault tests/faults/string_step_length.patch types the eleventh step resistor of half a's string ten times long. The default code does not pass it and slope code 13 does, so the fit is unchanged. On a patched copy, with the same `signoff sim` runs, error_mv rose to 25.4 mV at tt, 26.0 mV at ss, 21.9 mV at ff, 23.2 mV at ss_hot and 25.2 mV at ff_cold.

## Records

`make model-fits` runs the model bench at the five corners and at -40 and 125 C at tt, and `make model-records` runs the long records on the compiled model with those fits (runs/model, 11 s). Every figure below comes from the model, not from transistors.

### Staircase

The 201-step staircase from 5 to 500 V at the default codes, each corner on its own fit (runs/model/staircase.txt):

| Corner | conformance_pct | conformance_20v_pct | slope_v_per_dec |
|---|---|---|---|
| tt | 0.565 | 0.263 | 0.4939 |
| ss | 1.220 | 0.566 | 0.4993 |
| ff | 0.276 | 0.131 | 0.4819 |
| ss_hot | 0.161 | 0.076 | 0.4926 |
| ff_cold | 1.214 | 0.563 | 0.4898 |

### Temperature

The output at forced 0.5 and 50 uA from -40 to 125 C in 5 C steps at the default codes uses the tt fit at 27 C with the temperature terms of the three tt fits (runs/model/temperature.txt). The worst change from 27 C is 5.56 mV (0.5 uA, -40 C), -5.26 mV at 50 uA and -40 C, and the 125 C ends are -3.18 and -1.65 mV. Between -40, 27 and 125 C the output is the quadratic through the three fits, and at those three temperatures the model bench put the model within 1.67, 2.06 and 4.07 mV of the transistors.

### Trim yield

1,000 parts are drawn with seed 1 from the tt fit and its temperature terms. Each part's offset (V_0) has a sigma of 15.9 mV, from the offset row (30 samples, twila_diff extracted). Its V_PTAT and its slope have sigmas of 1.16 % and 1.53 %, from the slope and gain code spreads of the yield_trimmed record (1.38 and 1.02 codes over 30 samples, schematic) less the rounding of a code. The string that ATEST reads and the load's own string are taken to track.

Each part also draws its temperature terms. The drifts at 0.5 and 50 uA, at -40 and at 125 C, are drawn as four independent normal values with the sigmas of the 30 transistor samples of `make yield` (runs/yield/tt.txt) and centred on those samples' means less the model's own drift at the default codes. DV0 and DS at each end are their half sum and half difference. DVP_COLD and DVP_HOT are drawn in the same way from the thermometer error of `make thermometer-yield` (runs/thermometer/tt.txt), divided by the absolute temperature. The correlations between the four drift readings are not recorded and are not drawn.

The tester reads V_PTAT on ATEST in mode 01 at the default code, and the three I_DIFF readings are currents of the compiled model with its output forced. twila/trim.py then sets the codes, and the parts are judged at 27 C over 21 steps and at -40 and 125 C, with ATEST read at the trimmed slope code at 27 C as the thermometer's calibration point (runs/model/yield.txt):

| Reading | Transistors, mean and sigma | Model undrawn | Model, 1,000 parts, mean and sigma |
|---|---|---|---|
| drift 0.5 uA, -40 C (mV) | +5.51, 3.52 | +5.56 | +5.44, 3.65 |
| drift 50 uA, -40 C (mV) | -9.65, 4.81 | -5.26 | -9.91, 4.80 |
| drift 0.5 uA, 125 C (mV) | -2.85, 2.71 | -3.18 | -2.82, 2.64 |
| drift 50 uA, 125 C (mV) | +1.76, 4.82 | -1.65 | +1.49, 4.93 |
| thermometer, -40 C (C) | +0.25, 0.70 | +0.24 | +0.26, 0.70 |
| thermometer, 125 C (C) | +0.20, 1.12 | +0.27 | +0.23, 1.13 |

| Figure | Range over 1,000 parts | Within its row |
|---|---|---|
| slope code | 4 to 13 | |
| gain code | 6 to 12 | |
| conformance_pct | 0.506 to 0.580 | 1,000 |
| slope_v_per_dec | 0.4953 to 0.5035 | 1,000 |
| drift_mv | 2.11 to 25.79 | 847 within 15 |
| thermometer error (C) | 0.03 to 4.10 | 916 within 2 |

847 of 1,000 parts (84.7 %) meet conformance, slope and drift together, against 25 of 30 transistor samples within 15 mV in runs/yield/tt.txt. The thermometer does not enter that yield.
