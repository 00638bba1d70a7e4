TWILA design review
===================

The plan was read against the specification before any circuit was drawn, and concrete cases were worked from the kit's model cards without simulation. A second reading of the revised plan added R2-1 to R2-5, and reviews of simulated results added R3-1 to R3-7, R4-1 to R4-6, R5-1 to R5-6 and R6-1 to R6-6. Each finding below was first run on the first-cut schematic where a short simulation could show it, and the last column names the bench, row or record that now covers it, and the run behind each figure it gives.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR-1
     - A plain cascode as companion lets V_DS of the converters move by tens of mV with signal and temperature.
     - fatal
     - V_DS of 0.4 V from R_D and the bandgap-weighted current; companion gate from a replica fed with a quarter of the reference-side current. No local gain stage yet.
     - trimmed.drift_mv at -40 and 125 C on every corner: 1.8 to 9.5 mV in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - DR-2
     - M9 saturates above 0.7 V at ss, 3.0 V and -40 C.
     - fatal
     - Load split into two series halves, each gated at a tap of its own drop (R2-2). Each half is in triode at ss, -40 C, 3.0 V with 1.19 V at the output (V_DS 0.59 V against V_DSsat 0.65 V), not yet at 1.5 V.
     - load_triode row (load bench, output forced to 1.19 V): margin 145, 28 and 308 mV at tt, ss and ff; trimmed rows at ss.
   * - DR-3
     - A tap of V_OUT/2 leaves 8 to 13 % conformance from the bulk-charge factor.
     - fatal
     - Tap of 0.70 of each half's drop, taken from a DC sweep of the half's conductance against the output.
     - twila_load DC sweep of I/V_OUT from 0.1 to 1.6 V at tt; function.conformance_pct.
   * - DR-4
     - The gate lags the output through the divider and the floating source, so the step overshoots.
     - fatal
     - Capacitors across both arms of each divider in the resistive ratio, resistors over wells tied to the half's foot, and no capacitor across R_X (it slowed the string, see the design notes).
     - settling.overshoot_pct at the five corners: 0.10 to 0.33 % in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - DR-5
     - A fast divider loads the output with non-PTAT conductance; a slow one is moved by the chain's source and sink imbalance.
     - serious
     - 10 MOhm dividers, tap buffered by a PMOS follower and a matched PMOS diode (R2-1), so the imbalance flows in the follower.
     - load_tap_follower row at the five corners: 5.9 to 6.5 mV in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - DR-6
     - Standing converter current and companion mismatch push the offset sigma to 44 mV.
     - serious
     - V_DS 0.4 V, companions of 912 um2, degenerated and cascoded subtracting mirror, output mirror of gain 4; pairs resized against the offset table (design notes, offset attempt 3).
     - offset.vout_v over 30 samples at tt: 15.9 mV sigma in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - DR-7
     - A unity output mirror draws about 546 uA.
     - serious
     - Output mirror of gain (56 + code)/16.
     - idd.idd_ua at tt.
   * - DR-8
     - One pnp unit at 50 uA shows high injection.
     - serious
     - Q1 four units, Q2 96 units in one array.
     - function and trimmed conformance_20v_pct at every corner.
   * - DR-9
     - Mobility terms of converters and load do not cancel over temperature.
     - serious
     - Converters of four times the load unit's area at its W/L (w=4, l=16 against w=2, l=8), because a load of the larger unit overshot by 4 % at ss. The mobility term is folded into the temperature null with the replica's overdrive.
     - trimmed.drift_mv at -40 and 125 C on every corner, 1.8 to 9.5 mV in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); slope_terms block bench.
   * - DR-10
     - G taken from one voltage absorbs the untrimmed offset.
     - serious
     - G from two ATEST voltages at one pin current; slope code written first; codes rejected beyond half a step.
     - tests/test_trim.py, readings with +30 and -30 mV of offset; `make yield` (runs/yield/tt.txt, 30 samples trimmed at tt, schematic).
   * - DR-11
     - A broken circuit passes rows (flat output, dead start-up, signed drift).
     - serious
     - Conformance as a share of the fitted line's span, start-up referenced by .ic and printed only with I_PTAT within 25 %, drift and shift as magnitudes.
     - tests/test_measure.py (flat output fails); startup bench prints no time unless I_PTAT is within 25 % after every ramp; the planted fault startup_removed is caught by twila_ptat's own row ptat_current, where the core does not start either.
   * - DR-12
     - Fitting against the rail voltage instead of the pin current reads the slope high.
     - minor
     - Every bench fits against the measured pin current.
     - function and trimmed benches.
   * - DR-13
     - A clocked system run takes the whole CI budget.
     - serious
     - Clock only around register writes, 11 steps of 20 us in the staircase.
     - CPU time of the system bench at ss, 20.2 s for the register run and 10.4 s for the directly driven run when run alone (runs/system/ss_cpu.txt, twila_diff extracted, other blocks schematic), and 16 to 21 s and 8 to 9 s at the five corners in the whole-circuit run of 2026-12-24 on commit 5b3f643.
   * - DR-14
     - A replica with its body at ground, and NMOS trim switches, fail over the range.
     - serious
     - Replicas with body at source (isolated p-well), PMOS switches in the floating strings, NMOS switches only in the ATEST replica, which sits near ground.
     - twila_load and function benches at tt, ss and ff.
   * - DR-15
     - Shifter outputs are undefined while vddl is absent.
     - minor
     - A vddl detector forces each shifter's output to 0.
     - benches/blocks/shift_powerup.sp at tt, ss and ff, both supply orders.
   * - R2-1
     - An NMOS follower for the tap would need its source below ground.
     - serious
     - PMOS follower and matched PMOS diode, with the foot sink servoed from the follower's drain so that it may enter triode at the low end without error.
     - load_tap_follower row (load bench, output ramped from 0.19 to 1.19 V): 5.9 to 6.5 mV in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - R2-2
     - M9 saturates at -40 C below full-scale output, and a higher V_PTAT runs out of supply when hot.
     - serious
     - Split load as the baseline. The top gate is 2.36 V at ss, -40 C and 1.19 V; the supply step is 2 mV at ss.
     - supply.shift_mv at every corner; twila_load check at ss, -40 C.
   * - R2-3
     - The local loops' stability is not shown by any row.
     - serious
     - The loops bench steps a small current into the PTAT core (gn, vptp, vbgp), the companion bias (gc) and each tap chain's foot, and reads each loop's own output.
     - loop_stability row: 4.4 to 6.2 % in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - R2-4
     - The binding conformance rows are measured on the schematic, not on the extracted core.
     - serious
     - twila_diff is drawn by layout/twila_diff.tcl; the whole-circuit configuration gives it its layout key, and the trimmed bench names the netlist it read and fails when a drawn core arrives as a schematic.
     - trimmed bench's note in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); core row of `signoff run signoff/twila_diff.toml`.
   * - R2-5
     - The system row passes with crossed trim nibbles or crossed test selects.
     - serious
     - The system bench writes TRIM = 0x5B, whose nibbles differ, and compares OUT with a run driven straight from sources. ATEST is compared with that run's V_PTAT in V_PTAT mode and with OUT in I_DIFF mode, and a 10 nA probe must move it freely in normal mode.
     - system, system_vout_match, system_atest_ptat, system_atest_idiff and system_atest_open rows at the five corners in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic). The faults sel_idiff_decode and ctrl_trim_crossed are caught by logic_bench (with sel_idiff_decode, ATEST rose only 0.30 to 0.38 mV under the probe of system_atest_open); tests/test_system.py.
   * - R3-1
     - Drift after trim 31 mV at 125 C and a slope that falls 3.5 % from -40 to 125 C.
     - fatal
     - One first-order null by the weighting of I_BG against R_D's coefficient (R_1 ten segments of l=145, R_D l=127), set for the worst corners; the term-by-term table is in the design notes.
     - trimmed.drift_mv at the five corners, 1.8 to 9.5 mV in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); slope_terms bench at the five corners; `make crossings` (runs/crossings), 13.5 mV at fs and 125 C.
   * - R3-2
     - Offset sigma 43.6 mV over 30 samples.
     - serious
     - Groups resized against the offset_table bench's contributions; the bias core's V_BE/R_1 branch behind its own resistor; 9.9 mV of the computed 19.4 mV sigma is voltage-referred.
     - offset row, 15.9 mV sigma over 30 samples at tt in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); offset_table bench at tt.
   * - R3-3
     - The PTAT start-up stays on after power-up at fast and cold corners.
     - fatal
     - Two detector units against two long sink stacks, 1 pF on the start-up gate and injectors fully off once released.
     - startup row at both ends of supply and temperature on every corner, 1 us, 20 us and 1 ms ramps: 5.4 to 8.4 us in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); `make powerup` (runs/powerup).
   * - R3-4
     - The function bench samples each step in its edge.
     - serious
     - Each step is read 0.5 us before the next edge.
     - function bench in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - R3-5
     - Block benches ran outside signoff.
     - serious
     - Every block bench is a [[bench]] of benches/blocks.toml run by `signoff sim`; tools/header.py and tools/block.sh are gone.
     - `make blocks`.
   * - R3-6
     - Benches that rely on a bare operating point can land in a second state.
     - serious
     - The offset, load, slope_terms and headroom benches power up by a ramp; the offset bench refuses a moving output and the offset table checks that its operating point is the powered-up state. A bare operating point at tt and -40 C was seen to give I_PTAT 5 % high.
     - offset and load benches in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic).
   * - R3-7
     - The output peaks near 2 V during a 1 ms supply ramp and ATEST reaches 1.8 V during power-up.
     - minor
     - Not clamped. The datasheet states both peaks and the settling time for the ADC input (Power-up).
     - `make powerup` (runs/powerup): output peak 2.12 V and ATEST 2.14 V at tt.
   * - R4-1
     - The replica's overdrive depends on both transistor and passive corners.
     - fatal
     - The replica stays on the string's current, because its non-proportional term was measured equal at every corner within 0.24 % (load_replica bench); three replica changes were tried and not kept (design notes). The null is set for the worst corner.
     - trimmed.drift_mv at the five corners in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); mixed process corners fs and sf at both temperature ends in `make crossings`: 13.5 mV at fs and 125 C, 10 mV at sf and -40 C (nominal).
   * - R4-2
     - A voltage-referred offset drifts as 1/T after trim.
     - serious
     - Voltage-referred groups resized to 9.9 mV computed against the plan's 7 mV, because 20 kOhm of mirror degeneration failed the supply step at ss; the PTAT core pair's threshold mismatch is 0.41 mV sigma.
     - `make yield` (runs/yield): 6 of 30 samples drift more than 15 mV after trim; listed as pending (yield_drift).
   * - R4-3
     - The offset budget grows by 1.29 at -40 C.
     - minor
     - Budgeted at 27 C as the row is judged; the cold figure comes from the yield record.
     - offset row at tt; `make yield` at -40 C.
   * - R4-4
     - Slope-code switches near weak inversion at the lowest output.
     - minor
     - The switches' n-well is tied to the string top, so their V_SB stays near zero.
     - load_mux block bench at ss, 0.15 V out, every code: 309 mV above threshold, 24 ns.
   * - R4-5
     - The startup row ramped in 20 us only.
     - serious
     - The startup bench ramps in 1 us, 20 us and 1 ms and prints the worst; supply orders and late bias are in the power-up record.
     - startup row in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); `make powerup`.
   * - R4-6
     - Budget sums were off.
     - minor
     - Restated in the plan; supply current now includes the companion replica.
     - idd row, 316 uA at tt in the whole-circuit run (`signoff run signoff/twila.toml`, twila_diff extracted, other blocks schematic); trim tests at codes 0 and 15.
   * - R5-1
     - The core row's pending reason began with 'tool:', but the sign-off command reports as documented that the core bench holds twila_ptat, which had no layout.
     - serious
     - The reason was restated as a design reason, and the row waited for twila_ptat's layout. twila_ptat is now drawn (layout/twila_ptat.tcl), so the core bench holds two drawn blocks and the row is credited as extracted. It has left the pending list.
     - core_conformance in `signoff run signoff/twila_diff.toml` (twila_diff and twila_ptat extracted), in the CI run on commit f786ef3: 0.279 %, 0.2649 %, 0.4071 %, 0.3985 % and 0.2805 % at tt, ss, ff, ss_hot and ff_cold against 3 %.
   * - R5-2
     - Over 30 mismatch samples at tt, 6 drifted more than 15 mV after trim, worst 19.4 mV at 50 uA and -40 C.
     - serious
     - A drift contribution table (drift_table bench) ranks each group; the PTAT mirror, the largest group, is at twice a unit's area with the start-up slew device doubled. Three moves and two follow-ups are recorded with their costs in the design notes (Drift contribution table). The target of mean plus three sigma within 15 mV is not reached: the systematic bend of the slope below 0 C remains.
     - `signoff sim benches/blocks.toml drift_table --corner tt` (schematic); `make yield` at tt and fs_low_3v0 (runs/yield, schematic), listed as pending (yield_drift) with its figures.
   * - R5-3
     - The subtracting mirror's cascodes sat 0.26 to 0.74 V inside triode at tt and ff, with their gate from one weak diode.
     - serious
     - The cascode gate comes from a stack that copies half a unit at half the current, twice the degeneration and a fixed drop in res_high_po, so it tracks the units over process and temperature.
     - saturation row of signoff/twila.toml (benches/saturation.py, every current source and cascode at 0.5 and 50 uA, twila_diff extracted): 130.5, 81.9, 84.3, 188.0 and 76.3 mV at tt, ss, ff, ss_hot and ff_cold against 50 mV; the planted fault cascode_single_diode is caught by that row.
   * - R5-4
     - Supply ripple reaches the output at about -25 dB at 100 kHz and -18 dB at 1 MHz.
     - serious
     - The psrr bench names three coupling paths (PTAT mirror gate lines, the companion gate, the cascode bias at tt). The cascode stack of R5-3 removed the third; three attempts on the first two are recorded and none was kept.
     - psrr_100k and psrr_1m rows in the whole run of signoff/twila.toml (CI run on commit f786ef3, every block extracted): 11.8 to 20.8 dB and 13.9 to 21.9 dB, listed as pending (15.2 to 24.5 and 13.3 to 20.7 dB with only twila_diff drawn); `make psrr-tran` (runs/psrr, tt) agrees with the AC figure within 0.013 dB.
   * - R5-5
     - OUT is a 30 kOhm node, and a sampling capacitor reset between conversions reads low after a short window.
     - minor
     - The datasheet gives the output resistance, the window for 1 mV with 5 pF reset to 0 V at 100 kS/s, and the error of shorter windows (Output drive).
     - adc_sample row of signoff/twila.toml (twila_diff extracted): 2.52, 1.99, 3.15, 3.12 and 1.87 us at tt, ss, ff, ss_hot and ff_cold against 5 us.
   * - R5-6
     - twila_diff leaves most of its area empty.
     - minor
     - twila_diff is not redrawn. The blocks drawn after it are denser, but none reaches the 35 % aimed at, for the reasons in the datasheet (Layout): the 10 MOhm dividers and the 335 um base of each R_X string set tall resistor columns in twila_load and twila_atest, each row of twila_ptat keeps its own wiring channel, and the shifter and the vddl detector are a dozen minimum thick-oxide devices whose wells and rings set their size.
     - area_um2 and device_um2 printed by each block's script (`make layout`), and CELL.area_um2 of each block's own configuration (commit f786ef3): twila_diff 12.2 % of 305,216 um2, twila_ptat 22.0 % of 53,011 um2, twila_load 11.8 % of 198,856 um2, twila_atest 14.8 % of 15,772 um2, twila_shift 0.9 % of 1,042 um2 and twila_vddl 5.3 % of 2,022 um2.
   * - R6-1
     - Each of the eleven level shifters detected vddl with a weak pull-up that drew 0.44 uA at ff and -40 C, 4.8 uA in all, so no power-down state could reach 1 uA.
     - fatal
     - One detector (twila_vddl) serves all eleven shifters: a stack of twelve long PMOS with their gates on vddl draws at most 38.7 nA with vddl up and runs at full drive once vddl has gone. Without vddl every shifter gives 0, PD reads 0 and the IP runs.
     - shift_dc and shift_bank benches of benches/blocks.toml (schematic): 38.7 nA at ff, -40 C, 3.6 V, vddl 1.6 V; the eleven shifters and the detector at most 92 nA from vdd. powerdown_idd and powerdown_iddl rows of signoff/twila.toml at vdd 3.0 and 3.6 V and vddl 1.6 and 1.95 V, five corners, in the CI run on commit 65ae0be (twila_diff extracted, other blocks schematic): at most 0.081 uA from vdd (ff) and 0.0042 uA from vddl.
   * - R6-2
     - Forcing the PTAT core off stops its start-up detector; sg then discharges only through the sink stacks, so after a short power-down the core starts against one stack, and after a long one the injectors pull on a clamped gate.
     - serious
     - In power-down sg is held at vss, so the start-up stays armed, each injector leg is cut at its rail by a device driven by pd, and vptp and vbgp are pulled to vdd. OUT is pulled to vss until the release.
     - wake row of signoff/twila.toml, pulses of 0.5 us, 20 us and 1 ms at 500 V, vdd 3.0 and 3.6 V, five corners, in the CI run on commit f786ef3 (every block extracted): 6.03 to 8.59 us, worst at ss and 3.6 V after the 0.5 us pulse, with I_PTAT back within 0.001 % after every wake. The planted fault pd_sg_free, which leaves sg free, fails it on the 0.5 us pulse.
   * - R6-3
     - A drift budget of 5 mV systematic plus three sigma of 3 mV cannot close: the slope's bend below 0 C and the groups that tilt the temperature null dominate.
     - serious
     - Each group is budgeted by what it adds to the drift at -40 and 125 C (drift contribution table); at 50 uA the groups that tilt the null are more than twice the voltage-referred ones, as predicted. The bend needs a curvature term in the slope's temperature null, which is not made yet.
     - drift_table bench at tt (schematic); `make yield` at tt and fs_low_3v0 (runs/yield, schematic).
   * - R6-4
     - A 2 C thermometer is 3.8 mV of V_PTAT; the core pair's offset, the ATEST copy mirror, the sampling path and the calibration temperature each take a share.
     - serious
     - The 27 C point is taken through the same 5 pF sampler and 8 us window as in use, and ATEST's source resistance (124 to 166 kOhm) and the window are stated. The error is budgeted term by term in the design notes (Temperature readout); the PTAT mirror, not the core pair, is the largest term.
     - thermometer row of signoff/twila.toml, five corners, in the CI run on commit 65ae0be: 0.22 to 0.43 C against 2 C. `make thermometer-yield` (runs/thermometer/tt.txt, 30 samples, schematic, commit b027d8f): mean plus three sigma 2.3 C at -40 C and 3.6 C at 125 C; `make thermometer-terms` (runs/thermometer/terms.txt).
   * - R6-5
     - Pairs that cancel temperature sit in different blocks (Q1/Q2 against the PTAT pnps, converters against the load, R_X against R_PTAT), so a gradient across the die moves the output; no uniform-temperature bench sees it.
     - serious
     - The macro (layout/twila.tcl) sets the PTAT pnp array under the Q1/Q2 array, the load's halves under the converters, and the R_X strings of twila_atest and twila_load beside R_PTAT and R_1, all standing in one orientation, and prints their distances: 98, 80, 99 and 165 um. The gradient sensitivity is stated in the datasheet (Layout).
     - `make gradient` (benches/gradient.py, runs/gradient, tt at -40, 27 and 125 C, every block extracted, commit af489fa): with twila_ptat and twila_load 1 C warmer than twila_diff the output moves by -3.9, -13.7 and -22.6 mV at 0.5, 5 and 50 uA at 27 C, and by up to -23.7 mV at -40 C; twila_load alone gives about three quarters of it.
   * - R6-6
     - Start-up figures held at 50 V alone; ibias sink resistance unstated.
     - minor
     - Documents now state both: 500 V slower, sink at least 20 MOhm.
     - None: startup bench 50 V only; `make powerup` (500 V, schematic) outside CI; no weaker-sink bench.
