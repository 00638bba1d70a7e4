TWILA design review
===================

The plan was read against the specification before any circuit was drawn, and concrete cases were worked from the kit's model cards without simulation. A second reading of the revised plan added R2-1 to R2-5. Each finding below was then run on the first-cut schematic where a short simulation could show it, as the last column says. "Not run yet" means that no bench covers the case at this stage.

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
     - Diff-block DC check at -40, 27 and 125 C (V_DS1 falls 8 mV at 50 uA and 27 C, 16 mV at 125 C); trimmed.drift_mv, still unmet.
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
     - settling.overshoot_pct at tt, ss and ff; unmet at ss (1.03 %).
   * - DR-5
     - A fast divider loads the output with non-PTAT conductance; a slow one is moved by the chain's source and sink imbalance.
     - serious
     - 10 MOhm dividers, tap buffered by a PMOS follower and a matched PMOS diode (R2-1), so the imbalance flows in the follower.
     - load_tap_follower row; the case with the chain's source and sink mismatched by 1 % is not run yet.
   * - DR-6
     - Standing converter current and companion mismatch push the offset sigma to 44 mV.
     - serious
     - V_DS 0.4 V, companions of 912 um2, degenerated and cascoded subtracting mirror, output mirror of gain 4.
     - offset.vout_v over 30 samples at tt; unmet.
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
     - Converters and load from one unit device (w=2, l=8). The follower bias that would track M9's overdrive is not built; the residual slope drift is set for now by the replica's width.
     - trimmed.drift_mv at -40 and 125 C on every corner; unmet.
   * - DR-10
     - G taken from one voltage absorbs the untrimmed offset.
     - serious
     - G from two ATEST voltages at one pin current; slope code written first; codes rejected beyond half a step.
     - tests/test_trim.py, readings with +30 and -30 mV of offset; the 30-sample yield run is not run yet.
   * - DR-11
     - A broken circuit passes rows (flat output, dead start-up, signed drift).
     - serious
     - Conformance as a share of the fitted line's span, start-up referenced by .ic and printed only with I_PTAT within 25 %, drift and shift as magnitudes.
     - tests/test_measure.py (flat output fails); startup bench (a companion-bias zero state was caught by it); planted faults not built yet.
   * - DR-12
     - Fitting against the rail voltage instead of the pin current reads the slope high.
     - minor
     - Every bench fits against the measured pin current.
     - function and trimmed benches.
   * - DR-13
     - A clocked system run takes the whole CI budget.
     - serious
     - Clock only around register writes.
     - Not run yet: the system bench comes with the register.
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
     - PMOS follower and matched PMOS diode. The foot still errs by up to 31 mV at tt at the low end of the output, because the sink under it leaves saturation near 0.07 V; this stays open.
     - load_tap_follower row (load bench, output forced from 0.19 to 1.19 V); unmet and listed.
   * - R2-2
     - M9 saturates at -40 C below full-scale output, and a higher V_PTAT runs out of supply when hot.
     - serious
     - Split load as the baseline. The top gate is 2.36 V at ss, -40 C and 1.19 V; the supply step is 2 mV at ss.
     - supply.shift_mv at every corner; twila_load check at ss, -40 C.
   * - R2-3
     - The local loops' stability is not shown by any row.
     - serious
     - Not built yet: a row for each loop (companion replica, tap followers, PTAT core) is listed as pending; benches/blocks/ptat_loop.sp covers the PTAT core only.
     - benches/blocks/ptat_loop.sp at tt, ss and ff.
   * - R2-4
     - The binding conformance rows are measured on the schematic, not on the extracted core.
     - serious
     - Not built yet: twila_diff is not drawn. The trimmed bench prints a note that its figures come from the schematic.
     - Listed as pending.
   * - R2-5
     - The system row passes with crossed trim nibbles or crossed test selects.
     - serious
     - Not built yet: the system bench will compare written codes with directly driven ones and check ATEST in both test modes.
     - Listed as pending.
