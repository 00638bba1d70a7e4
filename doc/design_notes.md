# TWILA design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from schematic simulations; the bench and corner are named with each.

## Slope 18 % low with five converter units
The first closed loop (converters of five load units, one load unit, V_PTAT about 1.0 V) gave 0.41 V/decade at tt. The loss against the hand estimate came from the companion and follower terms, which take about 9 % off the ideal gain. The converters went to six, then seven units once the load was split.

## Output shift of 21 mV for a supply step
The supply bench at tt gave 21 mV with the stand-in bias blocks. The floating PTAT source's current sources and the output mirror changed current with their drain voltages. Cascodes were added on the output mirror and on the string's source (attempt 1, still 21.7 mV). A DC sweep of the supply then showed that the string top came within 0.25 V of vdd below 3.4 V, so the cascode left triode only above that. The split load (attempt 2) cut the gate voltage by about 0.3 V: 1.6 mV at tt, 1.1 mV at ff, but 10.1 mV at ss. At ss, -40 C and 3.0 V the subtracting mirror's degenerated diode sat 2.3 V below vdd and pulled the companion M4 to the edge of triode. Halving the degeneration and doubling the unit width (attempt 3) gave 2.0 mV at ss.

## Overshoot of 3 to 11 % on the 50 to 500 V step
The settling bench overshot by 2.6 % at tt with one load device and 9.2 % at ss. Two causes were found by probing the gate chain during the step.
- The divider's capacitive ratio did not equal its resistive ratio once the resistors' own capacitance was counted, so the tap relaxed with a 5 us time constant. C4 is now sized for the ratio with the strays included, and every divider resistor sits over a well tied to its own foot, so its strays act across the lower arm.
- The capacitor across R_X, meant to carry the string with its foot, left the string top charging through R_X (0.9 us) and made V_PTAT dip by 3 to 8 % during the edge. Removing it and putting the string over a well tied to its foot left only the string top's own capacitance, and doubling the string current to 5 uA halved the dip that remained.
Recorded attempts: split load with 2 and 4 pF across R_X (2.7 % at tt), no capacitor across R_X (0.92 % at tt, 3.0 % at ss), 5 uA string current and a smaller cascode (0.63 % at tt, 1.03 % at ss, 0.30 % at ff). The ss figure still misses the 1 % row.

## A second operating point with the output near 2.7 V
The trimmed bench at ss returned 2.66 V at two points of the transfer. Under signoff's HSPICE-compatible settings the operating-point solver converged on an unstable equilibrium: a transient started from it returned to the normal state within a few microseconds. The benches now power the circuit up from zero and step the rail in a staircase, sampling each step after 29 us, as a tester would settle, rather than trusting a bare operating point.

## Companion bias stuck at zero current after power-up
The start-up bench at tt left the output at 0 V. The companion gate gc is fed by a copy of the reference-side current, which is itself zero until the companions conduct, so a ramp from zero left gc near 0.2 V for tens of microseconds. A long, weak NMOS from vdd with its gate on the reference follower now lifts gc at power-up and is cut off once gc reaches its operating level (its current is below 1e-30 A at tt once running).

## Drift of 17 to 57 mV against the 15 mV row
With the split load the trimmed bench gave 41 and 44 mV of drift at tt. A DC run of the difference block alone at I_PIN = I_REF/24, where the output current should be zero, showed 3.1, 1.5 and 0.7 uA at -40, 27 and 125 C. Most of it came from the subtracting mirror: its pin-side output sat 0.43 V lower in V_SD than its diode, and the 4x output mirror multiplied the 0.4 % difference. Cascodes on every subtracting-mirror unit, biased from their own weak diode so that the units keep 0.4 V at ss and -40 C, brought the zero-signal current to 0.5 to 0.8 uA and the drift at tt to 16.7 and 36.5 mV (attempt 1 of the residual). The remaining drift is mostly slope: 0.512, 0.503 and 0.490 V/decade at -40, 27 and 125 C. A narrower replica (attempt 2) made it worse (29.7 and 49.1 mV); a four-times wider one (attempt 3) gave 12.2 and 31.0 mV, and a sixteen-times wider one did not help further (11.3 and 31.5 mV). The hot-side loss is second order in temperature and needs the converter bias that tracks M9's overdrive; the row stays unmet.

## Impact ionisation in short PMOS cascodes
The PTAT block's cascodes of l=2 carried 19 % extra current at ff with 2.8 V across them. Every PMOS cascode in the IP now has l of 4 um or more.

## PTAT start-up held at low current
The PTAT block's first start-up released on a voltage before the core was running and then sat for about 200 us at ss, -40 C. It now senses the core current with a unit device and releases with hysteresis.

## Offset sigma above the 30 mV row
The offset bench over 30 mismatch samples at tt gave 32.9 mV with 20 kOhm of degeneration in the subtracting mirror (attempt 1). Halving the degeneration for headroom at ss and 3.0 V, and adding the mirror cascodes, raised it to 43.6 mV (attempt 2), because the mirror's own mismatch now passes with less degeneration. The row stays unmet until the pairs are resized against the budget.

## Tap follower error at the low end of the output
The load bench, with the output forced from 0.19 to 1.19 V, showed the foot of the lower chain 31 mV above its tap at 0.19 V and 9 mV above it at 0.54 V (tt). At 0.54 V the sink carried 14.2 uA against its reference's 14.7 uA, and the chain 4.88 uA, so the matched follower pair ran at 10.3 and 9.3 uA. The error in the sink enters both halves of the pair with opposite signs. A four times wider sink (attempt 2) gave 27 mV at tt and raised the overshoot at ss from 1.03 to 1.26 %, so it was not kept. The bench and its row stay in as a listed miss.

## Layout of twila_diff
The difference block is drawn by layout/twila_diff.tcl with the kit's Magic generators and checked by signoff/twila_diff.toml. Devices sit in rows, each row with a channel of metal 4 tracks above it, and nets that span rows or reach a port run on metal 3 risers at the left edge. Every device size is in the table at the top of the script. An analog configuration has no build key, so `make test` builds the GDS (`make layout`) before it runs signoff, and the layout fault's build remakes it in its copy. The entries below were met while building it. The checks named are from `signoff run signoff/twila_diff.toml`, and the conformance figures are from the core bench on the extracted netlist.

### Estimated wire capacitors refused by LVS
The first LVS run (all corners alike, since LVS has none) failed because the schematic still held the estimated wire capacitors (cw_nusr1 and 37 more), which are ideal elements. They were removed from circuit/twila_diff.spice once the block was drawn, and extraction now supplies the wiring capacitance.

### Thick-oxide marker spacing at the guard rings
KLayout reported 33 hvi.2a errors (spacing under 0.7 um) along the bottom of the NMOS rings. Magic widens the marker of a narrow tap ring to 0.84 um, which left 0.695 um to the marker of the units inside, just above the 0.69 um gap that Magic closes by itself. Every ring was moved 0.3 um further from its units.

### Latch-up distance in tall devices
Magic reported 59 LU.3 and 27 LU.2 errors in units with fingers wider than about 25 um (mg0 to mg7, the cascodes, the companions and the replica), whose centres were more than 15 um from the ring. A tap stripe joined to the ring now runs between the units of every group whose fingers exceed 24 um.

### Via enclosure on narrow metal 1
Magic reported 1010 via.5a errors where via1 landed on the 0.23 um metal 1 of the source and drain columns and of the gate contact bars. Each via1 now has its own metal 1 pad 0.03 um beyond the cut's enclosure in one direction. The gate via sits 0.05 um above the bar's centre so that its pad stays clear of the column below it.

### Core bench sampled on the rail's edge
The first core run at tt sampled each step 0.5 us into the next edge, so the sampled rail read 5.65 V for the 5 V step and the fit gave 0.45 %. Sampling 0.5 us before each edge gives the programmed rails and 0.055 % at tt (sizes before the freeze).

### Degeneration resistors too long for a row
The schematic gives the subtracting mirror's degeneration 10 kOhm (w=4, l=118.4) and the two copies 40 kOhm (w=2, l=236.8). Drawn straight they would set a row's height at 120 to 240 um. Each is drawn as a chain of straight generator segments of l=29.6 joined in series at alternate ends (four and eight segments), so every segment carries its own PCell l and LVS merges the chain. Each extra segment adds one head of about 345.8/(w + 0.16) Ohm, about 1.3 to 1.5 % of the value. R_D (w=1, l=127) stays one straight device lying on its side, because its value sets V_DS.

### Core row counted as schematic
The core row is judged on the extracted block, but its bench biases the block with the schematic twila_ptat and drives the gain bits through the schematic twila_shift. signoff therefore reports the row as met on the schematic and fails it until those blocks are drawn. The figures themselves come from the extracted twila_diff of the frozen schematic: 0.14 % at tt, 0.27 % at ss, 0.30 % at ff, 0.30 % at ss_hot and 0.28 % at ff_cold. On the schematic the same bench gives 0.12 % at tt, and the output's slope per decade agrees with the extracted one within 0.01 %.

## Offset, attempt 3: resized against a contribution table
The offset_table bench of benches/blocks.toml (benches/offset_table.py) powers the circuit up by a ramp, checks that the operating point it then solves is the same state, and moves each MOS threshold by 1 mV and each resistor body by 1 %, one device at a time, at equal pin and reference currents. Each output change times the kit's mismatch sigma for that device's size is its contribution, and the groups add as root sum of squares. On the first cut it computed 38.2 mV against the 43.6 mV measured over 30 samples (offset bench, tt, schematic). The largest groups were the companion replica's sink pair (19.1 mV), the followers (16.2), the subtracting mirror units (14.9), the PTAT block's V_BE/R_1 branch (14.1), the converters (9.8), the degeneration (9.4), the PTAT mirror (8.9) and the follower sources (8.7).

The groups were resized as follows.

| Group | First cut | Now | Reason |
|---|---|---|---|
| followers | w=40 l=2 | w=160 l=8 | same W/L, 16 times the area |
| follower sources | w=20 l=4 | w=80 l=16 | only the pair's match matters, the common error cancels |
| converters | unit w=2 l=8 | unit w=4 l=16 | same W/L, four times the area |
| companion replica | a quarter of I_2, sink pair w=20 l=2 | a sixteenth of I_2, sink pair w=20 l=8 | a quarter of the current through a pair of four times the area |
| subtracting mirror units | w=40 l=4 | w=80 l=8 | four times the area, same W/L and degeneration |
| degeneration | w=1 | w=4 | sixteen times the area |

The table then computed 21.6 mV, of which 7.9 mV was voltage-referred (followers, converters, subtracting mirror and its degeneration), and the offset bench measured 25.6 mV over 30 samples at tt. The later return of the degeneration to 10 kOhm (see the supply step below), the bias core's new V_BE/R_1 branch and the smaller tap followers give the final table below (offset_table bench at tt, schematic): 19.4 mV computed, 9.9 mV of it voltage-referred, against 15.9 mV measured over 30 samples (offset row, whole-circuit run with the drawn core).

| Group | Output sigma (mV) |
|---|---|
| PTAT mirror | 11.05 |
| PTAT V_BE/R_1 branch and start-up | 7.81 |
| subtracting mirror units | 7.27 |
| converters | 4.91 |
| PTAT core pair | 4.14 |
| followers | 4.00 |
| output mirror | 3.90 |
| tap chains | 3.47 |
| companion replica | 3.07 |
| companions | 3.05 |
| bias and reference mirror | 2.87 |
| R_D and I_BG units | 2.57 |
| load sink and cascode bias | 2.50 |
| subtracting mirror degeneration | 2.38 |
| follower sources | 2.14 |
| floating strings | 2.08 |
| load halves | 0.89 |
| load replicas | 0.19 |
| subtracting mirror cascodes | 0.01 |

The diff_headroom bench kept every current source and cascode of the block saturated at ss, -40 C and 3.0 V, with 82 mV at the least (the output mirror unit at 50 uA). The PTAT block's mirror and V_BE/R_1 branch now lead the table. Both move I_BG, so they act on V_DS and hence on the slope, which the gain trim removes, and they do not drift as 1/T after trim as the voltage-referred groups do.

## Load halves at four times the area overshoot by 4 %
The converters and the load halves were first both moved to a unit of w=4, l=16 for the converters' offset. The settling bench at ss then overshot by 4.0 %, against 1.04 % with the load at its old unit, because the load gates carry four times the capacitance behind the slope multiplexer. The load keeps its unit of w=2, l=8, and only the converters moved (same W/L). Their K/K9 at 27 C rose 2.5 % at tt, and the untrimmed slope at 27 C now spreads from -2.2 to +2.6 % over the five corners (slope_terms bench) against -1.1 to +1.4 % before, well inside the gain trim's range. The slope's change from -40 to 125 C differs between corners by 0.3 % as before.

## A bare operating point at -40 C finds I_PTAT 5 % high
The first version of the slope_terms bench solved an operating point at each temperature. At tt and -40 C it returned V_PTAT 4.9 % above its proportional value (0.467 V against 0.445 V), with V_DS 8 % high, while the same temperature reached after a supply ramp gave 0.445 V. The bench now powers up by a ramp at every temperature, as the offset, load and headroom benches do.

## Bias core

### PTAT start-up held on at fast transistors and cold
The startup bench at ff_cold, -40 C and 3.6 V left I_PTAT at 1.61 of design in both the ramp and the reference run, so the operating point itself sat in this state. The block bench ptat_probe at the same corner showed sg resting at 1.16 V with su still high: the detector carried 3.04 uA against 1.23 uA in the first sink stack and 1.81 uA in the hysteresis stack, while xmsi still pushed 1.73 uA into vnc. The start-up had become a regulator that held the core current at the sink level, which was above design. The gate-at-vdd stacks lose current with temperature through mobility while I_PTAT rises, so the release level ran from about 8 % of the detector's current at ss_hot to 170 % at ff_cold. The detector is now two units, each stack is eight devices of l = 20 um (the kit's g5v0d10v5 bins end at 20 um, and l = 30 or 40 um fails to find a model), and the release stays below the core current at ff, -40 C and 3.6 V. After the change every combination of the startup row and ff_cold at 3.3 V printed I_PTAT at 0.98 of design in all three ramps.

### Start-up time past 10 us after a 1 us supply ramp
The 1 us ramp added to the startup bench gave 11.5 us at tt, 125 C and 3.6 V with the first cut. Three causes were found with ptat_probe and ptat_powerup. The injectors' gates couple sg up to 2.6 V during a fast ramp, so injection began only after the sink had discharged sg. The injectors of w = 1 um and l = 20 um slewed vptp (about 15 pF of gates over the whole circuit) for several microseconds. After release the core approaches its operating point along one slow mode, the cascode bias node vptpc behind the 175 kOhm drop resistor with about 4 pF of cascode gates, which the core's own positive loop gain stretches to about 2 us. The mirror, pair and cascode sizes were left as they are.
Recorded attempts (startup bench with a 1 us ramp unless named):
- Weaker sink, two detector units and 0.5 pF on sg: I_PTAT within 1 % after 11.6 us at tt, 125 C, 3.6 V and 14.1 us at ss_hot, 3.0 V (ptat_startup).
- Injectors four times wider: 7.7 us at tt, 125 C, 3.6 V and 11.3 us at ss_hot, 125 C, 3.0 V.
- Short vptp injector (l = 4 um), 1 pF on sg and a stronger vnc injector: 6.1 to 8.3 us at every corner at 125 C, 9.5 to 12.3 us at -40 C. The 20 us ramp stays under 5 us everywhere and the 1 ms ramp is settled at the end of its ramp. An injector on vbgp was tried and dropped, because it drove the replica's R_D node to 2.7 V at -40 C without shortening the start-up.
The cold misses come from the companion replica of twila_diff rather than the bias core. At ss, -40 C and 3.0 V (ptat_powerup, 1 us ramp) I_PTAT is within 1 % of its final value 8 us after the ramp, while gc creeps from 0.64 V to 0.82 V and snaps to 1.5 V only at 10.5 us, and the output follows it. A scratch copy with the companion start-up device xmsu four times wider gave 11.3 us against 12.1 us there. The startup row stays unmet at -40 C with a 1 us ramp. With the resized difference block (larger subtracting mirror and followers) and its extracted layout, the startup row's 20 combinations and ff_cold at 3.3 V gave 11.3 us (ff_cold, 125 C, 3.6 V) to 21.6 us (ss_hot, -40 C, 3.0 V), all from the 1 us ramp, and up to 10.4 us from the 20 us ramp (ss_hot, -40 C, 3.0 V), with I_PTAT at 0.976 to 0.979 of design in every ramp. I_PTAT still settles within 1 % about 5 us after the ramp (ptat_powerup at tt, 125 C, 3.6 V), while gc needs 13 us to rise. The companion start-up device xmsu (w = 1 um, l = 20 um) charges the companions' gates, about 5 pF, with well under a microampere. In a scratch copy with xmsu at w = 4 um and l = 4 um the schematic start-up fell from 14.6 to 5.9 us at tt, 125 C, 3.6 V and from 19.3 to 12.2 us at ss, -40 C, 3.0 V, which leaves the bias core's own tail as the limit at cold. There I_PTAT overshoots to 1.37 of its final value 3 us after the ramp and settles from above over about 10 us. Going back to a weaker vnc injector (l = 20 um) in the same copy gave 11.5 us at ss, -40 C and 8.9 us at ss_hot, 125 C, against 12.2 and 7.6 us, so it was not kept.

### Tap-chain steps overshoot in the loops bench
The loops bench injects 2 % of each node's branch current through 10 MOhm with 10 ns edges. The PTAT core (gn, vptp, vbgp) and the companion gate gc stay under 0.05 % at all five corners. The chain feet pa and pb overshoot by 23 to 38 % at ff and ss_hot and by 91 to 120 % at ss and ff_cold. Sampling pb at ss shows no ringing: the node jumps by its own impedance within 100 ns and then decays monotonically over about 1 us to the final step, as the loop through the load gate and mid takes over. The peak-over-final figure therefore reads the loop gain at the chain foot rather than a lack of damping. The row stays unmet, and the load block is left to its owner.

### PTAT share of the offset
The offset_table bench at tt (schematic, with the resized difference block) computed 22.2 mV, and twila_ptat gave three of its largest groups: the V_BE/R_1 branch 15.3 mV (xmp3 12.1, xmn3 8.4, xmpb 4.1), the PMOS mirror 9.6 mV (xmp1 8.3, xmp2 4.8) and the core pair 5.0 mV. The branch dominated because Q3 sat at y, which mn3 holds at ea, so each millivolt of mismatch at y changed Q3's current by about 4 %, which is 3.5 % of I_BG.
Recorded attempts (offset_table at tt):
- Core ratio 1:24 with R_PTAT of 33.9 kOhm, to divide the pair and mirror errors by ln 24 instead of ln 8: 22.5 mV, mirror 9.9 mV, pair 5.3 mV. Not kept, because the y path, not the ratio, carried the error.
- Q3 as eight units behind its own copy of R_PTAT, a second 1:8 cell that still carries I_PTAT: 18.7 mV, branch 7.9 mV, mirror 11.2 mV, pair 4.2 mV. Kept. I_BG moves by +0.3 % at ss and -0.1 % at ff (ptat_dc), so the resistors of the temperature null may need a small retune.
The mirror and pair together stay at 12.0 mV against the 8 mV aim. Most of it is now the diode xmp2 (11.0 mV), whose threshold error shifts every I_PTAT copy against the core current by gm/I times (1 + 1/ln 8). That term falls only with a lower gm/I in the shared PMOS unit or a diode of more units, and neither was tried here. The pair's own threshold mismatch is 0.41 mV sigma from the kit's figure for two 800 um2 devices.

## Load

The entries below cover twila_load as typed out by circuit/twila_load.py. Figures are from schematic simulations run through `signoff sim`.

### Foot sink out of saturation at the low end
The foot of each tap chain sits at its tap, 50 to 70 mV above vss for the lower half at the bottom of the output range. The first cut mirrored the chain's 15 uA into a sink there, and no mirror output stays saturated at that voltage, so the sink lost up to 11 % of its current at 0.19 V out (tt) and the loss split the matched follower pair. A wider sink (attempt 2 of the first cut) only moved the error from 31 to 27 mV at tt.

The sink is now servoed. The follower's drain goes to a node held by a 10 uA sink, and that node drives the foot sink's gate, so the loop sets the follower's current to exactly half of the 20 uA bias and the foot sink takes whatever the foot needs, in triode if it must. A 5 pF MIM capacitor on the servo node is the dominant pole. With 1.8 pF a first version of the load_servo bench showed 11.6 % of overshoot on a 0.5 uA step at 1.19 V out and ff, against 4.0 % with 5 pF in the same run. The residual tap error of about 4 mV comes from the follower running at 0.4 V of V_SD against the matched diode's 1.2 V.

| Corner | tap_error_mv | triode_margin_mv | servo_overshoot_pct |
|---|---|---|---|
| tt | 4.3 | 149 | 3.3 |
| ss | 5.3 | 36 | 2.8 |
| ff | 4.0 | 311 | 3.9 |
| ss_hot | 4.5 | 310 | 4.7 |
| ff_cold | no figure | no figure | 2.5 |

The first two columns are from the load bench and the last from the load_servo block bench. The first cut gave 24 to 42 mV of tap error on the same corners.

### Load bench landing in a second state
The load bench took its figures from a bare operating point and a DC sweep. With the servoed sink in place, the sweep reported 41.6 mV of tap error at ff while a transient ramp over the same range gave 4.0 mV, so the sweep had left the operating state. The bench now ramps the supply from zero with the output held at 0.19 V, ramps the output to 1.19 V over 100 us, and takes both figures from that transient. It prints nothing unless the string carries its design V_PTAT within 25 %. At ff_cold it prints nothing: after the ramp the string sits at 1.65 times its design V_PTAT, which is the PTAT block's own second state (the design review, item R3-3), so the load rows at ff_cold wait for that fix.

### Overshoot from the divider's capacitive ratio
The settling bench overshot by 1.03 % at ss, 0.90 % at ff_cold, 0.55 % at tt, 0.46 % at ss_hot and 0.30 % at ff, as a slow tail with no ringing. Probing the taps during the step showed each tap at 0.6952 to 0.6981 of its half just after the edge, against 0.6999 at rest, relaxing with about 12 us. The lower arm carried more than its share of capacitance for two reasons. The resistors' own poly capacitance was 0.186 pF on the tap as the kit models it, not the 0.143 pF allowed for, and on the cap corners the poly moves by 19 % while the MIM moves by 11.5 % and its edge term differs between a 44.7 um and a 28 um square.

Both arms are now built of the same kinds in the same ratio. Ten equal MIM cells are split seven across the upper arm and three across the lower. The upper resistor sits over a well tied to the drain and the lower over a well tied to the foot, and a poly plate over a well tied to the drain brings the upper arm's poly to 7/3 of the lower arm's.

| Corner | overshoot_pct, first cut | with the matched divider | with the resized difference block |
|---|---|---|---|
| tt | 0.55 | 0.15 | 0.13 |
| ss | 1.03 | 0.21 | 0.28 |
| ff | 0.30 | 0.14 | 0.18 |
| ss_hot | 0.46 | 0.19 | 0.28 |
| ff_cold | 0.90 | 0.17 | 0.65 |

All from the settling bench. The last column has the difference block's resized followers, converters and mirrors from the offset work and the interim temperature null. Settling at ss is 2.0 us. The ff_cold figure may come from the PTAT block's second state described above.

### Replica overdrive over temperature and corners
The load_replica block bench holds the output at 0.69 V and reads, at -40, 27 and 125 C, the replica's V_GS less the load's own V_th. The part of it that is not proportional to absolute temperature, taken against its 27 C value and divided by the load's gate drive, is the replica's own term in the slope's drift. The bench also prints the load's whole gate drive against a drive proportional to absolute temperature. The replica runs on the string's 5 uA, as in the first cut. Its 27 C overdrive follows both K and I_PTAT, from 6.6 mV (fs_high) to 26.8 mV (sf_low), but only the part that is not proportional to absolute temperature survives the trim, and that part is the same at every corner within 0.24 % of the gate drive. The first-order temperature null therefore removes it, and the corner spread of the drift comes from elsewhere.

Three replicas were tried to make the term itself small.
- Attempt 1 ran the replica deep in weak inversion: unit fingers of the load, 640 um wide, at 1 uA with 4 uA of the string bypassed. Its overdrive fell to -147 mV at tt and 27 C, its term grew to -1.7 and +2.3 %, and the gate drive fell by 160 mV, which left the load in saturation at ss (triode margin -53 mV, load bench). Weak inversion alone leaves a term of about 0.14 n V_T at 125 C, because the specific current rises as mu T^2 while I_PTAT rises as T.
- Attempt 2 fed the replica from a current of the load's own law: one load finger, saturated with its gate on the load's gate and its source on the chain's foot, conducts K V^2 with V the load's gate drive, which scales as mu T^2 like the specific current. A PMOS mirror of 1.3 fed it into the replica, and an NMOS mirror of I_PTAT took the whole string current back out at the replica's drain. Half b latched with no current in the replica (settling bench, tt, output at 2.24 V), since the loop through the gate has a state at zero.
- Attempt 3 left a tenth of the string current in the replica, which removed that state. The term fell to -0.02 to -0.37 % at -40 C and -0.09 to +0.24 % at 125 C, but its spread over the nine corners rose from 0.24 to 0.35 %. With the interim temperature null (R_1 l=145, R_D l=127), which was set with the term in place, the slope then rose by 2.9 to 3.2 % from -40 to 125 C and the drift came to 11.2 to 20.2 mV on the four corners that reach their operating state, against 0.8 to 13.8 mV with the replica on the string current. It was not kept.

| Corner | V_ov at 27 C, string current (mV) | term at -40 / 125 C (%) | V_ov at 27 C, attempt 3 (mV) | term at -40 / 125 C (%) |
|---|---|---|---|---|
| tt | 15.7 | -1.42 / +1.32 | 25.0 | -0.19 / +0.07 |
| ss | 8.2 | -1.45 / +1.36 | 20.9 | -0.26 / +0.14 |
| ff | 25.2 | -1.38 / +1.29 | 29.2 | -0.13 / +0.01 |
| ss_hot | 25.5 | -1.47 / +1.37 | 22.7 | -0.30 / +0.18 |
| ff_cold | no figure | no figure | no figure | no figure |
| sf_low | 26.8 | -1.32 / +1.22 | 28.9 | -0.06 / -0.05 |
| sf_high | 9.5 | -1.30 / +1.21 | 27.3 | -0.02 / -0.09 |
| fs_low | 23.9 | -1.54 / +1.43 | 23.0 | -0.37 / +0.24 |
| fs_high | 6.6 | -1.52 / +1.43 | 21.3 | -0.33 / +0.20 |

The bench sweeps its own temperatures, so each row's own temperature is not used. At ff_cold the bench prints nothing for the same reason as the load bench. The mixed corners are [[corner]] entries of benches/blocks.toml.

Drift after trim (trimmed bench) at both ends of the range:

| Corner | first cut | sink and divider changes | attempt 3 | interim null, string-current replica | interim null, attempt 3 |
|---|---|---|---|---|---|
| tt | 12.2 / 31.0 | 9.2 / 28.3 | 2.8 / 14.3 | 5.6 / 1.5 | 17.6 / 14.2 |
| ss | 17.1 / 31.5 | 12.4 / 26.6 | 1.0 / 11.7 | 13.8 / 0.8 | 11.2 / 16.6 |
| ff | 8.8 / 31.4 | 6.4 / 28.8 | 5.9 / 14.7 | 7.1 / 2.6 | 20.2 / 13.9 |
| ss_hot | 10.7 / 27.1 | 6.1 / 22.7 | 6.0 / 9.0 | 6.0 / 2.0 | 16.9 / 16.2 |
| ff_cold | 295 / 34.2 | 300 / 31.3 | 252 / 16.9 | 451 / 1.8 | 409 / 14.3 |

Figures are drift_mv at -40 / 125 C. The first three columns used the null of the first cut and the last two the interim null with the resized difference block. The -40 C figure at ff_cold is the PTAT block's second state, not the load.

The mixed process corners, run as the trimmed bench from benches/blocks.toml with the null of the first cut, gave 10.9 / 23.0 mV (sf_low), 17.2 / 27.1 (sf_high), 10.7 / 48.8 (fs_low) and 14.1 / 50.5 (fs_high) on the first cut, and 5.5 / 5.5, 3.7 / 9.7, 5.8 / 33.0 and 4.3 / 34.1 with attempt 3. The load is not the cause of the fs figures: with attempt 3 its whole gate drive stayed within 0.34 % of proportional at -40 and 125 C on tt, sf_high and fs_high (+0.01 % at fs_high and 125 C), while the fs drift stayed above 30 mV.

### Slope switches near threshold at the lowest output
The PMOS switches of the slope-code tree had their n-well on vdd, so at 0.15 V out, ss and -40 C their source sat about 1.6 V below the well and the body effect raised |V_T| to the string's own level. The load_mux block bench steps every code with the output held at 0.15 V and found the worst selected switch 1.7 mV above threshold and a path time constant of 238 ns into the load's gate, more than the whole gate-lag budget. The switches' well is now the string top, the highest node they see, which gives 309 mV of overdrive and 24.3 ns (load_mux, ss). The bench also checks that the gate sits on the selected tap (0.2 mV worst).

## Start-up of 11 to 16 us after a 1 us ramp when cold
With the bias core released at every corner (startup bench), the 1 us supply ramp still took 11 to 15.7 us to reach 10 mV of the output at -40 C (ss, ss_hot and ff_cold, schematic), against 6 to 8 us at 125 C. The bias core and the companion gate were settled by 8 us. The rest was a creep of the output by about 20 mV, from the lower tap of each load divider sitting 11 mV above 0.70 of its half's drop and relaxing through the 10 MOhm divider with about 12 us. When a tap follower's bias starts, its source jumps by V_SG, and its gate-source capacitance couples that step into the tap. A four times stronger companion start-up device (attempt 1) took ss_hot at -40 C from 21.6 to 10.0 us. A further doubling (attempt 2) gave 10.3 us, because the divider was then the limit. Halving the tap followers and their matched diodes (attempt 3) gave 9.7 us at ss, -40 C and 3.0 V, and a quarter of the first size (w=10, l=2) gave 8.5 us, but the tap chains' loops then overshot by 10.7 % at ss_hot (loops bench). At w=10, l=1 the loops gave 3.5 to 5.5 % and start-up 8.0 us, but the tap error rose to 10.3 mV at ff (load bench), because the short follower and its diode see different V_SD. The followers are now w=14, l=1.4, a quarter of the first gate area at the first W/L: 8.4 us at ss, -40 C and 3.0 V (startup bench), 6.2 % at ss_hot (loops bench) and 6.3 to 6.5 mV of tap error at ff and ss_hot (load bench).

## Supply step of 7.4 mV at ss with 20 kOhm of degeneration
The first resize of the subtracting mirror also doubled its degeneration to 20 kOhm, which halved the units' share of the offset. The supply bench at ss (-40 C, 3.0 to 3.6 V) then shifted the output by 7.4 mV against the row's 5 mV, and by 3.7 mV at ff_cold (whole-circuit run, schematic with the drawn core). Trying each resized group alone on the first cut's circuit showed the mirror as the cause (9.2 mV, against 0.1 to 0.35 mV for the other groups). The extra 0.12 V of drop puts the reference-side diode low enough that the companion M4 sits at the edge of triode at 3.0 V, as the first cut's notes found for the same change. The degeneration is back at 10 kOhm, now four times wider, which gives 0.74 mV at ss.

## Temperature null of the slope
The slope is S = 2 g (K/K9) V_DS/(V_PTAT + V_ovr) V_T ln 10, and its one first-order null is the weighting of I_BG = I_PTAT/2 + V_BE/R_1 against R_D's own coefficient. The slope_terms bench of benches/blocks.toml powers the whole circuit up at each temperature, forces 0.5 and 50 uA into the pin and prints each term. tools/slope_terms_table.py turns its log into the table below (tt, default codes, schematic, R_1 of ten segments of l=145 and R_D of l=127). Each entry is the term's change from 27 C, signed as it moves the slope, so the rows add up to the slope's own change. The K/K9 row is what remains of the slope once the other terms are divided out.

| Term | -40 C | 0 C | 27 C | 85 C | 125 C |
|---|---|---|---|---|---|
| V_DS = R_D I_BG | -0.82 % | -0.31 % | +0.00 % | +0.54 % | +0.82 % |
| V_T / V_PTAT | -0.14 % | -0.03 % | +0.00 % | +0.01 % | -0.05 % |
| V_PTAT / (V_PTAT + V_ovr) | +1.30 % | +0.47 % | +0.00 % | -0.80 % | -1.21 % |
| K/K9 and the rest | -0.94 % | +0.08 % | +0.00 % | +0.18 % | +0.57 % |
| slope | -0.61 % | +0.20 % | +0.00 % | -0.07 % | +0.11 % |

The same bench at ss, ff, ss_hot and ff_cold gives every term within 0.35 % of these figures, so one resistor ratio serves every corner. What a linear null cannot remove is the bend of the K/K9 term below 0 C, which leaves the slope 0.6 to 1.3 % low at -40 C. The null was therefore set for the worst corners rather than for tt. At -40 C the worst drift is the output at 0.5 uA at ss (13 mV, yield_trimmed bench at ss, schematic), which the slope's tilt does not move. At 125 C it is 50 uA at the mixed corner fs (13.5 mV). Raising R_1 would help fs at 125 C and cost the same at -40 C on tt and ff, so R_1 stays at the balance point.

Recorded attempts, each with R_D retuned for V_DS near 0.40 V at 27 C:

| R_1 segment l | R_D l | Circuit | Result |
|---|---|---|---|
| 133 | 122 | first cut | drift 12.2 and 31.0 mV at tt (trimmed bench) |
| 160 | 134.3 | first cut's twila_diff | slope within 0.75 % from -40 to 125 C at tt (slope_terms) |
| 160 | 134.3 | resized twila_diff | slope +4.4 % from -40 to 125 C at tt, drift 14.1 and 15.4 mV at 50 uA (yield_trimmed, tt) |
| 140 | 124.7 | resized twila_diff | slope -0.35 %, drift 1.2 and 9.8 mV at 50 uA |
| 145 | 127 | merged bias core and load | drift 1.8 to 9.5 mV at the five corners (whole-circuit run), 13.5 mV at fs and 125 C |

The last row is the one kept. The resized companion replica alone moved the slope's change over temperature by about +2.3 %, and the bias core's new V_BE/R_1 branch by about +3 %, which is why the null was set again after each merge.

## Trimmed yield over 30 mismatch samples
`make yield` runs the yield_trimmed bench of benches/blocks.toml on 30 mismatch samples at tt and on 30 at fs_low_3v0, the mixed corner with low passives at 3.0 V where the corner drift was worst. Each sample is trimmed at 27 C by twila/trim.py, as the tester would do it, and then read at -40 and 125 C. The records are runs/yield/tt.txt and runs/yield/fs.txt (schematic); each prints the mean and sigma of every reading and every sample beyond 15 mV.

The first record (tt only, before the moves below) had 6 of 30 samples beyond 15 mV, worst 19.4 mV at 50 uA and -40 C, with a sigma of 5.5 mV there. The design review, item R4-2, predicted it: a voltage-referred offset reaches the output as S V_os/(V_T ln 10), which a trim at 27 C removes only at 27 C. The drift contribution table below showed that at 50 uA the larger share comes from the groups that tilt the temperature null (item R6-3).

The records of 2026-12-25 on commit 275ded4, after the kept move (PTAT mirror at twice a unit's area), in mV:

| Reading | tt mean | tt sigma | tt abs(mean) + 3 sigma | fs mean | fs sigma | fs abs(mean) + 3 sigma |
|---|---|---|---|---|---|---|
| 0.5 uA, -40 C | +5.51 | 3.52 | 16.07 | +4.71 | 3.09 | 13.98 |
| 50 uA, -40 C | -9.65 | 4.81 | 24.06 | -8.97 | 4.60 | 22.77 |
| 0.5 uA, 125 C | -2.85 | 2.71 | 10.98 | -5.45 | 2.56 | 13.11 |
| 50 uA, 125 C | +1.76 | 4.82 | 16.21 | -7.38 | 4.80 | 21.79 |

Conformance after trim stayed between 0.44 and 0.61 % at tt and 0.40 and 0.58 % at fs. 5 samples at tt and 4 at fs drift more than 15 mV, all at 50 uA and -40 C, the worst by 19.3 mV. The specification's drift row is judged at the five corners without mismatch and is met. The target of mean plus three sigma within 15 mV is missed at three readings at tt and two at fs; this stays listed in signoff/pending under the key yield_drift.

## Drift contribution table
The drift_table bench of benches/blocks.toml (benches/drift_table.py, run by `signoff sim benches/blocks.toml drift_table --corner tt`) moves each MOS, resistor and pnp array of twila_diff, twila_ptat, twila_load and twila_atest by a small step, at every operating point that the tester's trim and the four drift readings use. The trim is applied to each result as a linear correction from one-code steps of the slope and gain codes, and the change of the trimmed drift, scaled to the device's own mismatch sigma, is its contribution. Groups add as root sum of squares. The table below is from that bench at tt on commit a3f13fb (schematic of every block), before the moves below. Figures are in mV at the four readings.

| Group | 0.5 uA, -40 C | 50 uA, -40 C | 0.5 uA, 125 C | 50 uA, 125 C |
|---|---|---|---|---|
| PTAT mirror (twila_ptat) | 0.73 | 3.18 | 0.60 | 3.36 |
| replica share (companion replica and its sink) | 0.55 | 2.81 | 0.41 | 2.40 |
| companions | 2.03 | 1.62 | 1.69 | 1.55 |
| subtracting mirror degeneration | 1.97 | 1.59 | 1.46 | 1.34 |
| PTAT core pair (twila_ptat) | 0.38 | 1.77 | 0.28 | 1.65 |
| tap chains (twila_load) | 0.35 | 1.39 | 0.29 | 1.51 |
| converters | 1.49 | 1.01 | 1.27 | 1.07 |
| I_BG weighting | 0.21 | 1.12 | 0.24 | 1.43 |
| followers | 1.20 | 0.80 | 1.03 | 0.87 |
| load sink and cascode bias (twila_load) | 0.26 | 1.06 | 0.21 | 1.11 |
| subtracting mirror | 0.24 | 0.25 | 1.04 | 0.76 |
| bias and reference mirror | 0.50 | 0.75 | 0.40 | 0.45 |
| floating strings (twila_load) | 0.16 | 0.62 | 0.14 | 0.74 |
| follower sources | 0.66 | 0.44 | 0.51 | 0.43 |
| every other group | under 0.35 | under 0.35 | under 0.35 | under 0.35 |
| voltage-referred groups, root sum of squares | 2.76 | 2.06 | 2.42 | 2.07 |
| groups that tilt the temperature null, root sum of squares | 2.47 | 5.42 | 2.03 | 5.38 |
| all groups, root sum of squares | 3.70 | 5.80 | 3.16 | 5.76 |
| sigma of the 30 samples (`make yield`, tt, same commit) | 4.30 | 5.53 | 3.04 | 5.34 |
| systematic drift of the nominal die | +6.34 | -7.74 | -3.47 | +0.51 |

The table's root sum of squares lands within 0.25 to 1.3 mV of the 30-sample sigma at every reading, so the devices it lists are the ones that spread the drift. At 50 uA the groups that tilt the null (PTAT mirror, replica share, PTAT core pair, I_BG weighting, load chains) outweigh the voltage-referred ones by more than two to one, as the design review's item R6-3 says. The systematic column is the slope's bend below 0 C: the nominal die's slope is 1.42 % low at -40 C and 0.40 % high at 125 C after trim, which tips the -40 C readings apart by 14 mV with the pivot near 5 uA.

### Moves against the table
Each move was judged with the yield_trimmed bench on 30 samples at tt and at fs_low_3v0 (`signoff sim benches/blocks.toml yield_trimmed --corner C -j 4`, schematic, the command that `make yield` records). The figure is the worst of the four readings of |mean| + 3 sigma.

| Attempt | Move | Cost | tt worst | fs worst | Kept |
|---|---|---|---|---|---|
| none | commit a3f13fb | | 26.1 mV (50 uA, -40 C) | 29.4 mV (50 uA, 125 C) | |
| 1 | PTAT mirror (xmp1, xmp2) and core pair (xmn1, xmn2, and xmn3 with them) at four times the area, same W/L | start-up 13.1 us at ff_cold and 125 C, 9 of 20 startup readings past 10 us (whole run of signoff/twila.toml, twila_diff extracted), against 8.4 us at most before | 23.1 mV (50 uA, -40 C) | 21.9 mV (50 uA, -40 C) | no |
| 2 | 1, and the converters on the load's unit (w=2, l=8, seven units) | converters' offset sigma doubles | 34.3 mV (50 uA, -40 C) | 31.6 mV (50 uA, -40 C) | no |
| 3 | 1, and the converters at l=20 (w=5 a unit, the longest length the kit's model takes) | 1.6 times the converters' gate on the followers | 24.3 mV (50 uA, -40 C) | 23.2 mV (50 uA, -40 C) | no |
| 1a | PTAT mirror alone at four times the area, core pair at its unit, start-up slew device xmsv doubled | start-up 9.74 us at ss and 9.20 us at ff_cold (startup bench, schematic) | 23.3 mV (50 uA, -40 C) | 22.2 mV (50 uA, -40 C) | no |
| 1b | PTAT mirror alone at twice the area (w=112, l=14, nf=2), core pair at its unit, xmsv doubled (w=8, l=4) | start-up 8.51 us at ss and 7.96 us at ff_cold (startup bench, schematic); 1,540 um2 more gate in twila_ptat, which is not drawn yet; supply rejection to 100 kHz 1.4 to 2.3 dB lower at four corners (whole run, Supply ripple reaching the output) | 24.1 mV (50 uA, -40 C) | 22.8 mV (50 uA, -40 C) | yes |

Attempt 1 took the sigma at 50 uA and -40 C from 5.5 to 4.7 mV at tt, as the table predicts for a halved PTAT mirror and core pair, and moved the fs readings at 125 C from a mean of -13.5 to -7.8 mV, because the mirror at l=20 copies into the l=10 units of twila_diff with a slightly different ratio over temperature. Its cost was the start-up: the core pair's gate at four times the area is slewed by the core's own few microamps, and the whole run missed the startup row. Attempts 1a and 1b show that the mirror carries nearly all of the gain: the mirror alone at four times the area gives back 0.2 mV of attempt 1 and leaves start-up 0.26 us inside its row, and at twice the area it gives back another 0.8 mV with start-up where it was. 1b is kept. Attempt 2 was to remove the bend by giving the converters and the load halves one unit. It made the bend worse: the 50 uA reading at -40 C fell from a mean of -8.9 to -19.8 mV at tt. The bend therefore follows the converters' own geometry and not a mismatch of units. Attempt 3 went the other way, to the longest converter that the kit's continuous model accepts (l up to 20.2 um; l=24 and l=32 stopped ngspice with "could not find a valid modelname"), and moved the 50 uA readings by only -1 mV at -40 C and +3 mV at 125 C.

What is left after 1b is mostly the systematic bend: at tt the -40 C means are +5.5 mV at 0.5 uA and -9.6 mV at 50 uA, and the mismatch sigma alone (4.8 mV at 50 uA) would give 14.4 mV. The bend needs a curvature term in the slope's temperature null, which is a change of the plan's slope equation and is not made here. The yield row stays listed in signoff/pending under the key yield_drift with the figures of the `make yield` record of 1b.

## Subtracting mirror cascodes out of saturation at tt and ff
The diff_headroom block bench printed the saturation margin (|V_DS| less the model's |V_DSAT|) of every current source and cascode of twila_diff after a ramp, at 0.5 and 50 uA. At ss every margin was positive, with 82 mV at the least. At tt the pin-side cascode of the subtracting mirror sat 0.26 V inside triode at 0.5 uA, and at ff both the reference-side and pin-side cascodes sat 0.59 to 0.74 V inside it. Their gate came from one weak PMOS diode (w=1, l=8 at 5 uA), whose V_SG moves by about 0.5 V between ss and tt, far more than the mirror units' own V_SG. The units still saw the same V_SD on both sides (within 3 mV at tt), so no row moved, but the mirror lost its cascodes' output resistance at the hot corners.

The cascode gate vsc now comes from a stack that copies a unit. A 20 kOhm res_high_po (xrb5), a PMOS diode of half a unit (xmb5, w=40, l=8, nf=2) and a fixed drop of about 0.6 V in a second res_high_po (xrb6, w=1, l=374.4) carry the 5 uA of xmb6. At half the current, half a unit runs at the unit's density, and twice the degeneration gives the units' own drop, so the stack follows the units' V_SG and degeneration over process and temperature. The unit's V_SD is then its own V_SG plus the fixed drop less the cascode's V_SG. The pin-side cascodes see what the output mirror's diode leaves above n1, which is least at 125 C, while the units need the most room at ss and -40 C, so the drop was set to balance those two ends. The stack draws no more current than the diode it replaces.

The saturation bench (benches/saturation.py) replaces diff_headroom and is a row of signoff/twila.toml: the least margin of every current source and cascode must be 50 mV at every corner. It finds each device in the run's netlist by its nets, so it runs on the extracted twila_diff. Figures from `signoff sim signoff/twila.toml saturation --corner C` on the extracted twila_diff with the other blocks from their schematics:

| Corner | Least margin | Device | Least of the mirror units | Least of the mirror cascodes |
|---|---|---|---|---|
| tt | 129.8 mV | xmo1 at 50 uA | 306 mV | 289 mV |
| ss | 81.8 mV | xmo1 at 50 uA | 124 mV | 425 mV |
| ff | 84.9 mV | xmcsp1 at 0.5 uA | 468 mV | 84.9 mV |
| ss_hot | 188.3 mV | xmcsp1 at 0.5 uA | 430 mV | 188 mV |
| ff_cold | 75.5 mV | xmo1 at 50 uA | 171 mV | 314 mV |

The whole run of signoff/twila.toml of 2026-12-25 on commit 275ded4 (PTAT mirror at twice a unit's area, twila_diff extracted) gives the row 130.5, 81.9, 84.3, 188.0 and 76.3 mV at tt, ss, ff, ss_hot and ff_cold.

The planted fault cascode_single_diode returns the gate to the single diode in the schematic and the layout. It puts the pin-side cascode 256 mV inside triode at tt, 738 mV at ff and 625 mV at ss_hot, and the saturation row catches it.

## Whole circuit with the register in the run
The system bench (benches/system.py) runs every analog block as transistors with twila_ctrl acting through d_cosim. The bench compiles rtl/twila_ctrl.sv and the wrapper benches/twila_ctrl_cosim.sv with Icarus into its run folder, because d_cosim takes one input and one output vector. The bus lines are PWL sources at vddl levels with 1 ns edges, read through an adc_bridge. The register's outputs leave through a dac_bridge at vddl levels, with 1 ns edges, into the sky130hd buffers of the harness. The 50 MHz clock runs for five cycles around each write and stays low otherwise.

The supplies ramp in 20 us, rst_n is released at 22 us, and the register is written at 25, 30, 45 and 60 us with TRIM = 0x5B (slope 5, gain 11), then TEST = 01, 10 and 00. Nothing is read back, since the register bench checks the read-back. The rail stays at 5 V through the writes and then steps through 11 levels from 5 to 500 V, 20 us each, from 70 us. A second run replaces the register with the harness's own code sources, stepped at the instants where the register steps its outputs. The bench prints conformance_pct over the 11 steps only when all four comparisons below hold, and exits with an error otherwise.

| Figure | Comparison | Bound |
|---|---|---|
| vout_match_mv | OUT of both runs at the end of each mode and of each step | at most 3 mV |
| atest_ptat_error_mv | ATEST in V_PTAT mode against ATEST of the direct run | at most 3 mV |
| atest_idiff_error_mv | ATEST against OUT in I_DIFF mode | at most 3 mV |
| atest_open_v | rise of ATEST under a 10 nA probe for 5 us in normal mode | at least 0.1 V |

The open pin charges only its own capacitance of about 60 fF, so it rises by 0.7 to 0.8 V. A gate stuck closed would hold ATEST within a few mV of OUT or of the replica, and the planted fault sel_idiff_decode, which leaves the I_DIFF gate closed in normal mode, gives 0.3 mV at tt. The figures below come from `signoff sim signoff/twila.toml system --corner CORNER`, with twila_diff simulated from its extracted layout and the other blocks from their schematics. The slope is that of the fixed codes 5 and 11, not of a trim. The CPU time is that of the two ngspice runs, as the bench counts it.

| Corner | conformance_pct | Slope (V/dec) | vout_match_mv | atest_ptat_error_mv | atest_idiff_error_mv | atest_open_v | CPU time (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.455 | 0.527 | 0.047 | 0.357 | 1.1e-5 | 0.785 | 21.0 + 10.4 |
| ss | 1.316 | 0.532 | 0.001 | 0.236 | 9.3e-6 | 0.763 | 20.2 + 10.4 |
| ff | 0.180 | 0.516 | 0.033 | 0.209 | 2.3e-5 | 0.802 | 21.1 + 9.7 |
| ss_hot | 0.112 | 0.525 | 0.031 | 0.050 | 3.1e-5 | 0.740 | 18.6 + 10.4 |
| ff_cold | 1.315 | 0.525 | 0.039 | 0.057 | 7.2e-6 | 0.829 | 24.9 + 9.2 |

`make system-cpu` records the ss run with its CPU time in runs/system/ss_cpu.txt. The V_PTAT difference of 0.05 to 0.36 mV between the two runs stays constant through the mode, while OUT agrees within 0.05 mV. It is within ngspice's default relative tolerance (1e-3) of 0.56 V, and its cause was not traced further.

When TEST = 00 opens the I_DIFF gate, its channel charge pulls ATEST to between -0.11 and -0.19 V, because the bench loads the pin with 1 GOhm alone. A tester or ADC input capacitance on the pin would reduce the dip. Each register run log also holds one d_cosim warning of an output scheduled with negative delay at 5 ns, before the supplies ramp. The code lines carry the reset value 0x88 from then until the first write.

## Model missed 10.4 mV at ss away from the default codes
The first model scaled V_OUT itself by the gain and slope code ratios. Against the transistors at gain 3 and slope 13 it missed by 5 mV at tt and 10.4 mV at ss (model bench, twila_diff extracted, other blocks schematic), because the load's conductance rises with voltage and that rise does not follow the slope code. The code laws now act on I_DIFF and on the load's linear part only, which gave 1.8 mV at ss. The details are in the model reference manual (TWILA behavioural model, Equations).

## System fault not counted as caught
Under tests/faults/sel_idiff_decode.patch the system bench found ATEST held by the I_DIFF gate in normal mode (atest_open_v 0.3 mV at tt) and withheld conformance_pct, as it must. In the whole run of signoff/twila.toml, signoff counted the five runs with no value as an error, not as the system row going from pass to fail, so the fault was reported as not caught. The entry was taken out of signoff/twila.toml and is listed in signoff/pending. The fix is to give the ATEST checks rows of their own and aim the fault at one of them.

The ATEST checks and the OUT match are now rows of their own (system_vout_match, system_atest_ptat, system_atest_idiff and system_atest_open), and the bench exits 0 once both simulations ran, printing every check and withholding conformance_pct when one disagrees. In the whole runs of 2026-12-24 the fault failed system_atest_open at all five corners (0.30 to 0.38 mV against at least 0.1 V), so it is caught.

## Microvolt figures read as a missing unit prefix
The first whole run with the new rows failed system_vout_match, because signoff takes a figure far below its limit as one printed without its prefix (0.047 mV against 3 mV at tt). The figure is right: both runs simulate the same circuit with the same codes and differ by tens of microvolts. The system bench now lists vout_match_mv and atest_idiff_error_mv, whose ATEST and OUT are one node in I_DIFF mode, as printed as they are.

## Supply ripple reaching the output
The psrr bench (benches/psrr.py, rows psrr_100k and psrr_1m) powers the circuit up by a 20 us ramp and takes every node's voltage at 60 us as the starting guess of an operating point. The bench fails unless the floating string's drop there is within 25 % of design (I_PTAT 0.976 of design at tt) and OUT agrees with the ramp's end within 3 mV. It then drives vdd with a unit AC source from 1 kHz to 10 MHz, with the pin at 0.5 and 50 uA (5 and 500 V through 10 MOhm), 10 pF on OUT and the host's 20 uA sink on ibias. The figures below are the least rejection from 1 kHz to 100 kHz and the rejection at 1 MHz, in dB (`signoff sim signoff/twila.toml psrr --corner C`, twila_diff extracted, other blocks schematic).

| Corner | to 100 kHz, 0.5 uA | to 100 kHz, 50 uA | 1 MHz, 0.5 uA | 1 MHz, 50 uA |
|---|---|---|---|---|
| tt | 32.1 | 19.5 | 17.7 | 18.2 |
| ss | 25.9 | 15.4 | 13.4 | 13.0 |
| ff | 36.2 | 24.5 | 21.0 | 21.6 |
| ss_hot | 35.7 | 20.9 | 20.8 | 25.0 |
| ff_cold | 28.0 | 15.8 | 14.0 | 14.4 |

These are from the whole run of signoff/twila.toml of 2026-12-25 on commit 275ded4, with the PTAT mirror at twice a unit's area. Before that move (commit a3f13fb, `signoff sim` at each corner) the worst figures were 21.4 / 18.3 dB at tt, 16.8 / 13.8 at ss, 26.8 / 20.9 at ff, 20.0 / 21.3 at ss_hot and 17.3 / 14.4 at ff_cold: with the larger mirror the rejection to 100 kHz fell by 1.4 to 2.3 dB at tt, ss, ff and ff_cold and rose by 0.9 dB at ss_hot, and at 1 MHz it moved by -0.8 to +0.1 dB. The mirror's gate line is the first of the paths below; psrr_paths was not run again to split the change between the paths.

Both rows are missed at every corner and stand in signoff/pending. The ripple at OUT rises by about 20 dB a decade from 1 kHz, so every path is capacitive, and it is largest at 50 uA, because the paths change the gain and OUT sits highest there. `make psrr-tran` drives a 50 mV sine on vdd at 100 kHz and at 1 MHz after the ramp and fits OUT's amplitude over the last four cycles. It agrees with the AC figure within 0.013 dB at both pin currents (runs/psrr/tt.txt, tt, twila_diff schematic).

### Coupling path
The psrr_paths bench of benches/blocks.toml (twila_diff schematic) prints the ripple of each bias node against the rail that its gates are referred to, and the rejection that remains when nodes are held to that rail by 1 F, which leaves the operating point alone. Three paths carry vdd to OUT.
- The PTAT mirror's gate lines. The core's branch current moves with vdd through capacitance, and the diode that sets vptp passes the change on. vptp moves against vdd by -61 dB at 10 kHz and -44 dB at 100 kHz, and vptpc, 175 kOhm further down the same branch, by -46 and -28 dB. Every I_PTAT copy follows. The load's floating strings carry the largest share, and their drop moves by -43 dB at 10 kHz and -25 dB at 100 kHz, that is 9 % of V_PTAT per volt of ripple at 100 kHz. The string sets the load's gate drive, so the ripple reaches OUT as a change of the load's conductance. vbgp follows vdd far better (-61 dB at 100 kHz), because the V_BE/R_1 loop holds it.
- The companion gate gc of twila_diff. gc is referred to vss and is driven through the replica diode and R_D, while the companions' gate-drain capacitance ties it to n1 and nr, which follow vdd. gc moves by -34 dB at 100 kHz, and the converters' V_DS and I_DIFF follow it. The drawn block adds 118 fF of wiring from n1 to gc and 47 fF from ibias (extraction of the psrr run), which is why the extracted block gives 18.3 dB at 1 MHz and tt against 25.7 dB with its schematic.
- The subtracting mirror's cascode gate vsc at tt. Its weak diode moves by 4.3 % of the ripple against vdd from DC on, and the cascodes that it drives sit in triode at tt (the subtracting mirror cascode entry above). At ss, where the cascodes are saturated, it carries nothing.

The first two paths move OUT in opposite directions and cancel in part, so each one held alone gains little or even loses. Held together they show the share of each (psrr_paths, 100 kHz / 1 MHz in dB, worst of both pin currents).

| Held to its rail | tt | ss | ff_cold |
|---|---|---|---|
| nothing | 23.2 / 25.7 | 18.2 / 16.4 | 18.7 / 17.6 |
| vptp, vptpc, vbgp | 31.4 / 19.5 | 33.2 / 16.3 | 33.5 / 16.8 |
| gc | 20.2 / 19.3 | 16.5 / 14.2 | 17.0 / 13.7 |
| vptp, vptpc, vbgp and gc | 38.2 / 32.1 | 39.4 / 27.1 | 44.8 / 27.9 |
| the same and vsc | 49.9 / 31.8 | 39.4 / 27.4 | 45.2 / 28.1 |

With every one of these held, 1 MHz still misses 30 dB at ss and ff_cold by 2 to 3 dB, so a smaller path remains there that these runs do not name.

Each attempt below was run on a copy of the circuit with the psrr bench at tt.

| Attempt | Change | to 100 kHz | 1 MHz | Cost |
|---|---|---|---|---|
| none | twila_diff extracted | 21.4 | 18.3 | |
| 1 | 5 pF of MIM from vptp and from vptpc to vdd in twila_ptat | 22.5 | 19.8 | 5,000 um² of MIM and more charge for the start-up injectors to slew; 0.5 uA to 100 kHz fell from 32.2 to 29.5 dB |
| 2 | the string sources' gates (xmp0a and xmp0b of twila_load, xmptat1 of twila_atest) fed from vptp through 3 MOhm of poly over a well at vdd, so that their own gate capacitance filters them against vdd | 23.1 | 14.7 | OUT was still 118 mV above its settled level 40 us after the ramp at 0.5 uA, so the bench failed with its 60 us ramp (figures with a 300 us ramp); 1 MHz fell by 3.7 dB, because the string path no longer cancelled the companion path |
| 3 | 1 and 2 together with 5 pF of MIM from gc to vss in twila_diff; twila_diff schematic (23.2 / 25.7 without the change), 300 us ramp | 26.1 | 30.9 | the start-up of 2, and 5 pF more on gc, whose charging already sets the cold start-up; 12,500 um² of MIM |

None was kept. A filter cannot reach 40 dB at 100 kHz within the 10 us start-up, and caps to vdd on the PTAT lines act only above about 100 kHz behind the core's own diode. The mend has to remove the ripple where it enters. The PTAT core needs gate lines that follow vdd with no capacitive current through its diode branch, the companion gate needs to be shielded from n1 and ibias in the drawn block and driven from a lower impedance, and the cascode bias stack of the subtracting mirror must follow vdd.

## Start-up fault ran for half an hour
With the planted fault startup_removed the core never starts, and the startup bench ran all three ramps (1 us, 20 us and 1 ms) at each of its 20 points, one ngspice thread each: about 1.5 minutes a point and 30 minutes for the fault alone in the whole run of 2026-12-25, more than CI's wall-clock budget. The row has no figure as soon as one ramp fails, so the bench now stops at the first failed ramp and says which ramps it did not run. Runs that pass are unchanged.

The whole run with the power-down and thermometer benches took 34 minutes on seven jobs, of which 988 s were the startup_removed fault alone: each of its 20 points ran the reference run before the 1 us ramp that fails. The bench now judges the first ramp's core current before the reference runs, so a core that never starts costs one transient (50 s a point at tt instead of about 95), and the 1 ms ramp is stepped at up to 500 ns instead of 200 ns. The start-up figures at tt and ff_cold moved by at most 0.02 us (`signoff sim signoff/twila.toml startup`, twila_diff extracted).

In the next whole run the start-up point at ss, -40 C and 3.6 V ran for more than 20 minutes: the operating point that seeded the reference run failed gmin and source stepping there, and ngspice fell back to its slow transient operating point. The reference run now starts at full supply with the core held at the state that the 1 us ramp settled to (gn and vptp averaged over its last 5 us), so no operating point of the whole circuit is needed. The four points at ss then gave 6.91 to 8.47 us, and tt and ff_cold gave the same figures as before (`signoff sim signoff/twila.toml startup`, twila_diff extracted, commit 65ae0be).

## Power-down

In power-down every bias stops. twila_diff cuts the host's ibias pin from its mirror gate ibg and pulls ibg to vdd, which stops twila_diff's own mirrors and twila_load's, since the load takes its bias from ibg. twila_ptat pulls vptp and vbgp to vdd, holds gn and sg at vss and cuts each start-up injector at its rail, so the start-up is armed while powered down and a release starts as a power-up does. twila_load pulls OUT to vss and holds its sink reference at vss, and twila_atest gates both test selects with pd, so ATEST opens whatever the shifters hold.

### ibias switch starved at ss and -40 C
The first ibias switch was a PMOS (w=10, l=0.5) with its body at vdd. Once the harness's host sink was given its compliance at 0 V, the trimmed bench at ss_hot's process read 34.5 mV of drift at -40 C (8.06 mV before). The switch's source sits at ibg, about 1.6 V at ss and -40 C, with its body 1.4 V higher, so the body effect left it nearly off: it dropped 1.49 V, the pin fell to 74 mV and the sink gave about 18 uA instead of 20. The switch now has its own well tied to ibg and is twice as wide. The drift returned to 8.06 mV (ss_hot) and 8.78 mV (ss), and the drop is about 40 mV (`signoff sim signoff/twila.toml trimmed`, twila_diff extracted, other blocks schematic).

### Start-up set by the companion gate at 125 C
With the host sink's compliance the start-up after a 1 us ramp at tt, 125 C and 3.0 V rose from 8.15 to 8.70 us, and to 9.29 us at ss_hot. The slow node was the companions' gate gc (5 pF), charged by the start-up device xmsu (w=4, l=4) from 0.44 V at 1.5 us to 1.25 V at 9 us. At four times the width xmsu brings the start-up to 6.80 us at tt, 125 C and 3.0 V, 6.46 to 7.02 us at ss_hot (was 6.57 to 8.66) and 6.93 to 8.52 us at ss (was 6.54 to 8.51), with the function and drift figures unchanged (startup, function and trimmed benches through `signoff sim`, twila_diff extracted). xmsu is cut off at gc's operating level, so its larger leakage stays below 1 nA against the replica's microamps.

### Supply current with a tail from the companion gate
The system bench read 1.84 uA from vdd 7.5 to 9.5 us after PD was written, against 1 uA. Splitting the supply by block showed twila_diff drawing a tail that fell as 1/t: 1.2 uA 25 us after entry, 0.4 uA after 85 us and 0.17 uA after 180 us. gc decayed only through the replica diode and R_D, and while it did, the companions kept the output mirror and the subtracting mirror diodes drawing from vdd through the converters, whose gates floated at the followers' last level. The converter gates s1 and s2 are now pulled to vss in power-down by a small NMOS each, matched on both sides. The current fell to 0.069 uA 5 to 10 us after entry and 0.011 uA after 180 us (powerdown bench with the supply split by block, tt, 3.3 V, twila_diff extracted), and the drawn block grew from 300,020 to 304,040 um2.

### Start-up bench without an operating point at ff_cold
With the gn pull-down of twila_ptat at w=0.42 the start-up bench found no operating point at ff_cold, -40 C and 3.6 V (gmin stepping, source stepping and the transient fallback all failed). It converged with the device at w=1, which is kept, and gave 7.35 us there. The operating point was already fragile before the change and needed true gmin stepping.

### Wake after short and long pulses
vbgp is pulled to vdd in power-down and slews back at about 0.3 V/us, so it sets the wake after short pulses (7.1 us at tt before the companion start-up was widened). Leaving it floating would avoid that, since the vptpc cascodes already cut I_BG, but its level after a long power-down would be undefined, so it stays pulled up. After a long power-down the wake is set by the companion gate gc recharging, as the start-up is. Holding gc's charge through power-down by cutting the replica diode's path would shorten it and is not built.

### Currents averaged over a window
The supply current of a transient alternates around its value from step to step (trapezoidal ringing), by several microamps in power-down against a mean below 0.2 uA. The power-down and system benches therefore take window averages, which agree within 1 nA at maximum steps of 0.2, 1 and 2 us. A `meas avg` needs time points inside its window, so the window must be longer than the largest step.

## One vddl detector for the eleven shifters
Each level shifter detected vddl with five series PMOS pull-ups whose gates sat at vss, drawing 0.42 to 0.55 uA each (0.546 uA at ff_cold), 4.8 uA for eleven, which alone broke the 1 uA power-down budget. One detector (twila_vddl) now serves all eleven. Twelve PMOS of 0.42/20 in series, with their gates on vddl, pull against an NMOS gated by vddl. With vddl up the stack has only vdd - vddl - |V_T| of drive and draws at most 38.7 nA (ff, -40 C, 3.6 V, vddl 1.6 V); with vddl gone it runs at full drive. A 32 fF capacitor from vdd holds the sense node high through a fast vdd ramp, and a first inverter with a low threshold makes a ramp read as absent. The eleven shifters and the detector draw at most 92 nA from vdd and 11 nA from vddl (sf, 125 C, 3.6 V, vddl 1.6 V; shift_bank and shift_dc benches of benches/blocks.toml, schematic).

The weaker shared stack first detected a falling vddl 0.8 us after vddl had reached 0 V. A weaker sense NMOS (0.42/4 in place of 1/1) and the low-threshold first inverter brought that to 0.3 us at tt, and the vddl level at which the outputs release on a rising vddl went up by about 0.1 V (0.957 to 1.075 V at tt; shift_powerup bench, schematic). The same bench gave 1.067 V at tt on commit c56deeb, before and after the detector's capacitor.

## Temperature readout

The thermometer bench (benches/thermometer.py, row thermometer) trims the slope at 27 C and 3.3 V, takes the 27 C point through a 5 pF sampling capacitor reset to 0 V before an 8 us window, and reads at -40, 0, 27, 85 and 125 C through the same sampler at the corner's supply. ATEST's source resistance in mode 01 is 124 to 166 kOhm across the corners (130.7 kOhm at tt and 27 C), and the 8 us window leaves at most 0.06 mV (0.03 C) of settling error. Without mismatch the worst error is 0.43 C. Reading at 3.0 or 3.6 V against a trim at 3.3 V costs at most 0.04 C, and the junction leakage of ATEST's switches at 125 C (at most 555 pA, 80 uV) another 0.04 C.

The mismatch terms by group were taken with `make thermometer-terms` (runs/thermometer/terms.txt, tt, schematic, commit b027d8f), each group's sigma in C after the one-point trim.

| Group | -40 C | 125 C |
|---|---|---|
| PTAT mirror | 0.52 | 0.86 |
| PTAT core pair | 0.40 | 0.59 |
| ATEST copy mirror | 0.21 | 0.32 |
| ATEST switches and power-down gating | 0.01 | 0.01 |
| every other device | below 0.01 | below 0.01 |
| root sum of squares | 0.69 | 1.09 |

The terms bench stopped at first on the power-down gates that twila_atest gained, since it knew no group for them. They now have a group of their own, and its share is 0.01 C.

The 30 samples of `make thermometer-yield` (runs/thermometer/tt.txt, tt, schematic, commit b027d8f) measured a sigma of 0.70 C at -40 C and 1.12 C at 125 C, with means of +0.25 and +0.20 C, so the mean plus three sigma is 2.3 C at -40 C and 3.6 C at 125 C, and 3 of the 30 samples miss 2 C at 125 C. The PTAT mirror, not the core pair, is the largest term. An error of the calibration temperature moves every reading by that error times T/300.15 K, 0.78 of it at -40 C and 1.33 of it at 125 C.

## Model mismatch in the temperature law
The model drew no mismatch in its temperature terms, so its 1,000-part trim yield passed every part while 5 of 30 transistor samples drifted more than 15 mV. Per-part terms of V_0, S and V_PTAT at -40 and 125 C (DV0_*, DS_*, DVP_*, zero at the 27 C trim) are now drawn with the spreads that the transistor samples show. They are tied to the trim temperature, because tying them to the fit temperature failed the ss fit, whose fit temperature is -40 C. Over 1,000 model parts the drift means and sigmas land within 0.3 mV of the 30 transistor samples at each of the four readings, and 847 of 1,000 parts are within 15 mV (runs/model/yield.txt, model with the tt fits).

## Drawn blocks
Every leaf block is drawn by a Magic script of its own under layout/, in the style of layout/twila_diff.tcl, and the macro by layout/twila.tcl. The notes below are the failures met while drawing, each with its cause and fix. Figures are from the extracted blocks unless a note says otherwise.

### Start-up slowed by the PTAT core's wiring
The schematic's wire estimates for the core nodes were 7 to 12 fF, and the extraction gives 178 fF on sg, 175 fF on gn, 120 fF on vnc, 148 fF on vptpc and 284 fF on vptp. With the first floorplan the start-up at ss, -40 C and 3.0 V went from 8.47 to 9.57 us (startup bench, twila_diff and twila_ptat extracted). Removing the wire capacitance from the extracted netlist one group of nets at a time gave 0.6 us for sg, 0.4 us for vnc and gn together and 0.3 us for vptpc, and 8.37 us with all five removed. The detector units and the start-up devices were moved to the left end of their rows beside the spines, which shortened sg and gave 9.37 us. About 45 fF of sg's 74 fF to vss is the MIM plate's fringe, which Magic extracts on top of the device.

### Slope moved when the I_PTAT copies were split into narrow fingers
Splitting the load's xmp0 into 20 um fingers moved slope_typical from 0.4937 to 0.4892 V/dec, because the PTAT mirror's unit is one 80 um finger and the narrow-width effect changed the copy ratio. The copies keep the unit's 80 um finger (and the replicas their 40 um finger), with tap stripes between fingers for latch-up reach.

### Shorts in minimum-width fingers
Straps over the 0.42 um finger of twila_load's xmpdk shorted pd to vss, and in twila_shift two m2 straps across a 0.42 um finger shorted source to drain. In both the contacts now sit on the finger's centre line and the straps leave sideways.

### Dummy bodies in the isolated p-wells
The load's dummies in the replicas' isolated p-wells were tied to the deep n-well net (vdd), which LVS refused. They are now tied to their well's body.

### Probes of extracted devices
Extracted devices have no schematic names, so probes such as `@m.xdut.xload.xm9a...` failed. benches/load.sp and benches/model.py now read V_DSAT and V_TH from copies of xm9a and xm9b in the bench, driven by voltage sources at the devices' terminal voltages. The block benches load_replica, load_mux and slope_terms of benches/blocks.toml still probe load devices by name, which works because that configuration simulates schematics.

### Stubs of two rows crossing in twila_atest
In the first draw of twila_atest, stubs from an upper row ran down into the lower row's channel and crossed that row's stubs on the same 1 um grid, which shorted out to pd. Each gating chain now sits in the same row as the gate it drives, so only vsel and the ports leave a row.

### Rounding of midway switches
A tree switch placed midway between two others sat on a 2.5 nm fraction, and rounding to the 5 nm grid left only 25 nm of metal1 over via1. Switch rows are rounded to 10 nm.

### ATEST's coupling to OUT
ATEST's spine picked up 37 fF from OUT's spine beside it. The spines now run atest, vss, out, vdd, which brings it to 15 fF. Drawn, ATEST carries about 160 fF against about 65 fF in the schematic, and the ATEST open rise in the system bench fell from 0.738 to 0.304 V at tt, against its limit of 0.1 V.

### Rules met while drawing
MIM to unrelated metal3 needs 1.34 um, a precision resistor 0.525 um to an N+ tap and about 1.5 um to a tap ring, deep n-well 4.5 um to n-well, and diffusion may sit at most 15 um from a tap. A 150 um ring contact strip comes out of the GDS writer as two rows too close together, so long rings are drawn in 40 um pieces.

### Drawn load's step response
With the first drawn load the whole run on commit 2998c28 missed three rows that its schematic met: stability (1.02 to 1.80 % against 1 %), loop_stability (18.3 to 20.9 % against 10 %) and wake (7.6 to 16.9 us against 10 us, worst at ss and 3.6 V), and settling at ss rose from 1.97 to 5.85 us. Two causes were found.

The divider's capacitive ratio fell below its resistive tap of 0.70. The extraction adds about 27 fF a MIM cell between the plates' edges and up to 221 fF on the taps from the bottom plates and the tap wiring, which left the capacitive ratio at 0.692 and 0.696 in the two halves. The output then overshoots a current step and creeps back with the divider's time constant of about 13 us, which the 10 mV band of the wake row sees. Three moves were made, each measured with the settling bench (`signoff sim signoff/twila.toml settling`) and the wake bench at tt and 3.0 V:

| Move | Capacitive ratio, half a / b | Overshoot (tt / ss / ff_cold) | Wake at tt, 3.0 V |
|---|---|---|---|
| first draw | 0.692 / 0.696 | 1.29 / 1.77 / 1.80 % | 12.2 us |
| tap on every top plate, so the bottom plates sit on the drain or source | 0.698 / 0.697 | 1.10 % at ss | 8.4 us |
| lower cells smaller by the measured tap wiring, 17 and 26 fF | | 0.53 / 0.91 / 0.99 % | |
| lower cells smaller by twice that, 34 and 52 fF (kept) | | 0.36 / 0.70 / 0.80 % | |

The residue that the first trim left is not explained by the lumped capacitances read from the extraction; the kept trim was set by the overshoot itself.

The tap chains' servo loops lost phase margin to the replica's isolated p-well. Its junction to the deep n-well puts 0.42 pF on node p, against the 0.2 pF that the schematic carried as an estimate. The same schematic with 0.42 pF on p gave 10.2 % overshoot against 1.8 % without it (loops bench at tt). The servo capacitor xcq went from 5 to 12.8 pF (9.3 % at tt) and then to 20 pF, which gives 4.9 to 7.1 % at the five corners (loops bench, drawn load). The load grew from 157,901 to 198,856 um2, almost all of it the two larger MIMs.

### A floating vddl in the drawn detector
The twelve pull-up gates of twila_vddl tie vddl to vdd through their channels and n-well, 158 to 200 fF at tt and ss on the extracted block, against about 14 fF to vss. With vddl left floating on 1 GOhm to vdd, vddl followed a vdd ramp at about 0.9 of vdd, the stack never turned on, the block read present and turned its clamp off, and the leak then held vddl at 2.5 to 3.2 V. The drawn block latched so at ss and ff_cold in shift_dc, and the schematic at the crossing sf_cold, whose record had ended with exit status 0 because shift_dc judges nothing. A 0.85 pF MIM from vddl to vss now sits over the stack inside its ring, at no cost in area or current. A floating vddl stays below 0.34 V through vdd ramps of 1 us to 3 ms at every corner and crossing run (`make vddl-float`, runs/vddl_float), and the row vddl_float of twila_vddl's own configuration judges ramps of 2 us and 1 ms, with the planted fault vddl_cap_removed caught by it. With a 1 GOhm leak a ramp of 10 ms still latches present at ff and 125 C, because the leak outruns the clamp while vdd is below about 0.6 V.

### CI time with extracted blocks
The whole run of signoff/twila.toml on commit 2998c28, with every block extracted, took 34 minutes and 146 CPU-minutes on five jobs, against about 100 CPU-minutes for the whole of CI before, so CI would have passed its budget of 150 CPU-minutes. The start-up bench alone took about 34 job-minutes, and the faults 51, of which startup_removed took 17 and sel_idiff_decode 12, each rerunning a long row at every corner. startup_removed is now judged by twila_ptat's own row ptat_current (the core does not start in that bench either, a few seconds a corner), and sel_idiff_decode by the register bench, where it gives 2,076 failures. Both rows they were judged by before are unchanged. The start-up bench now steps at up to 50 ns instead of 20 ns before its 1 ms ramp, which moved the figure at ss, -40 C and 3.0 V from 11.466 to 11.447 us and cut the bench from 38 to 26 job-minutes, and the whole run and the macro use ngspice's KLU solver in place of Sparse 1.3, with the same figures to four digits at tt on the transfer, trimmed and supply-rejection benches and on the start-up at ss and -40 C. A clean-clone CI on commit 1fe130a, before KLU, took 25 min 27 s and 154.8 CPU-minutes; the one on commit f786ef3, with it, took 22 min 59 s and 138.4 CPU-minutes on 8 cores.

### Start-up past 10 us at -40 C with every block drawn
With every block extracted the start-up row misses at -40 C at ss (11.5 and 11.3 us at 3.0 and 3.6 V) and ff_cold (11.0 and 10.9 us), against 8.5 us at worst with the schematics (whole run of `make test` on commit a4c0fae). The drawn PTAT core alone brings ss, -40 C, 3.0 V from 8.47 to 9.37 us through its wiring (Start-up slowed by the PTAT core's wiring). The rest comes from the drawn load. Its divider's capacitive ratio sets how long OUT takes to come within 10 mV after a power-up, and the trim that brings the step overshoot under 1 % lengthens it. The first drawn load met the row but missed stability, loop_stability and wake. Three attempts were measured with the startup bench at ss, -40 C and 3.0 V (`signoff sim signoff/twila.toml startup --corner ss --at temp=-40 --at vdd=3.0`), none of them kept:

| Attempt | Start-up | Cost |
|---|---|---|
| kept design (lower cells less 34 and 52 fF, servo capacitor 20 pF) | 11.47 us | |
| servo capacitor 12.8 pF instead of 20 pF | 11.49 us | loop_stability 9.3 % at tt |
| sg capacitor of twila_ptat 0.87 pF instead of 1 pF (its extracted wiring taken off) | 11.32 us | less hold of sg on a fast ramp |
| start-up injector xmsv of twice the width | 11.23 us | |
| divider lower cells less 17 and 26 fF | 10.97 us | stability 0.91 % at ss, 0.99 % at ff_cold |
| divider lower cells untrimmed | 10.55 us | stability 1.10 % at ss |

The row stands in signoff/pending with its figures. Meeting it needs a faster PTAT start-up or a divider whose capacitive ratio holds for both a small step and a power-up from zero, and neither was found within this issue.
