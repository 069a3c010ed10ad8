<!-- ------------------------------------------------------------------------------------------
     design-notes.md   design failures met, with cause and fix
     ------------------------------------------------------------------------------------------ -->

# tolringclock design notes

Each note records a failure met while building the design, its cause and the fix that was kept.

## 1. Loop filter and model

| Failure | Cause | Fix |
|---|---|---|
| Track gear with kp_num 24 and ki_num 32 peaked 1.70 dB at 1.5 MHz in the model. | The integral zero sat too close to the crossover for one cycle of latency plus the synchroniser's. | ki_num 24, which gives 1.30 dB at 1.48 MHz for a fine LSB of 125 kHz. |
| Gain sets 20/16 and 32/12 never locked at some lock-code positions in the model. | The lock point on a TDC boundary makes the code toggle by the proportional step every cycle, which exceeded 100 ppm per cycle there. | 24/24 locked in all 300 runs of the model's spread (fine LSB 90 to 170 kHz, TDC step errors of 0.4 LSB, random start phase). |
| Lock time judged against the nominal TDC boundary missed lock when step errors moved the boundary. | The measurement assumed ideal steps. | The model judges the phase against the real boundary of the run. |
| A zero proportional term at an error of one half step was tried in the model. | It let the phase wander further between corrections. | Rejected: the limit cycle grew to 137 to 168 ppm. |

## 2. Bias and tap buffers

| Failure | Cause | Fix |
|---|---|---|
| Header current 0.47 mA instead of 0.7 mA at tt. | The 0.15 um header has an intrinsic gain near 8 and ran at a lower drain voltage than the diode. | A 2.8 kOhm kit resistor lowers the diode's drain voltage to the header's, and the diode current is 145 uA. |
| Mirror ratio jumped between diode widths of 7 and 7.5 um. | The models change bins at that width. | The diode is built from the header's own 5 um fingers. |
| Start-up pull-up drew 2.9 uA at L 4 um. | Too short a device for the trickle current. | L 8 um (1.0 to 2.0 uA). |
| Tap buffer duty moved 7 % per 100 mV of tap common mode, 25 to 38 % at ss with 1.2 V peak to peak. | A gate on the tap inherits the line's common mode, which the headers set near 0.6 to 0.7 V. | An 8 fF MIM couples the tap into a first inverter self-biased at its trip point through a 0.3 MOhm resistor. tapload copies that input. |
| At ss, -40 C and 0.8 V peak to peak the AC-coupled chain did not toggle. | The second stage's trip point was off the first stage's bias. | The second stage is a copy of the first. |

## 3. TDC

| Failure | Cause | Fix |
|---|---|---|
| The StrongARM latch stalled for up to 300 ps. | Regeneration ran through input devices that the 0.7 V tap swing turns off. | A clocked nfet (w 0.5 um) from each input drain to VSS. |
| The decision showed 0.45 ps of hysteresis. | The NAND SR latch loaded the latch outputs according to its own state. | Two inverters on each latch output. |
| The fref tree took 500 to 700 ps. | Quarter buffers drove five 300 um routes, and two-inverter stages were slow. | Leaf buffers clustered at each quadrant centre, each driving its own route, and treebuf is one inverter (266 ps at tt). |
| Quarter 0 of the tree was 2 ps slower than the others. | Its dummy leaves had no load. | Dummy leaves carry the FL leaf's wire, pad and a 5 fF equivalent. |
| Mismatch runs repeated one sample. | The header's seed option wins over a seed set after the include. | The seed option is set before the header is included. |

## 4. Output path

| Failure | Cause | Fix |
|---|---|---|
| Divide-by-1 duty was 55.6 % behind a tap buffer whose trip point sat below mid-supply. | CK and CKB were both high for too long. | A cross-coupled input pair at 1.5 times the input stage puts the internal clock at 49.2 to 49.6 %. |
| Divide-by-2 duty was 54.6 % straight from the TSPC stage. | Its rising and falling outputs take one and two stages. | Both polarities are retimed in latches that open on the clock's low phase, with cross-coupled outputs. |
| At ss the first divide-by-1 pulse after leaving divide-by-2 or 4 was 183 ps, a runt. | The NAND4 and driver cut 14 ps from it while the steady duty sat at 48 %. | The divided and reference clocks merge ahead of a final NAND2, so the 2.4 GHz path passes two gates, and the first driver stage is 1.2/3.0 um. |
| The divide-by-4 stage settled 195 ps after the clock at ss, against a 205 ps high phase. | TSPC stage 3 and its inverter were too small. | Stage 3 at p 2.5 and n 1.5 um, inverter 1.2/2.4 um, which gives 159 ps. |
| The output bench stopped at 71.3 ns at tt with a time step too small on a reference edge. | Convergence on the fast edge with default tolerances. | abstol 1e-10 and chgtol 1e-15 in the deck. This is a workaround and not a root cause. |
| The bench's kit-cell file overwrote the leaf netlist that signoff writes. | Both were named cells.spice in the run folder. | The kit cells are written to kit_cells.spice. |

## 5. Counter and retimer

| Failure | Cause | Fix |
|---|---|---|
| Internal nets shorted to ports in the counter. | Nets named ck and a collided with the ports CK and A, and ngspice is case-blind. | Distinct internal names. |
| A mid-level state persisted from power-up. | A TSPC dynamic node served fan-out and feedback. | The dynamic node drives only its own inverter, and all fan-out comes from static outputs. |
| At 3.1 GHz and ss the clock's low phase shrank to about 100 ps, and stacked pull-ups and four-level enable logic missed setup. | Too much logic between flops at the oscillator rate. | Johnson low bits, high bits on a clock gated to one edge in four, and the enable registered one edge early. |
| Four synchroniser flops on the 2.4 GHz clock gave an MTBF of 0.0002 years at tt. | Clock-to-output plus setup took 43 % of each period. | The CKR synchroniser runs on CK0 divided by 4, three stages, each with four DCO periods to resolve. |
| Handing fref from CK0 to CK12 in half a period failed at ss (130 ps plus 100 ps against 208 ps). | Two flops on opposite taps in series. | Both stages of each capture clock on one tap, clocked by the complementary tap clocks. |
| Captured counts took 0.9 ns to settle at ss. | A weak capture output stage. | A stronger capture output stage. |
| The retime bench's clock moved as the number of copies changed. | The copies shared the tap sources. | Each copy has its own sources. |

## 6. Ring

| Failure | Cause | Fix |
|---|---|---|
| A coupling inverter from the upstream taps gave equal gain both ways, and a backward wave persisted at 2.38 GHz against 2.44 GHz forward. | A stage driven by a tap injects 15 degrees off in both directions. | The direction stage senses AU - A, the voltage across the upstream line section, whose phase flips with direction. |
| Couplings with two inversions latched the line common mode at 0.1 to 0.23 V. | The chain had gain for the common mode. | A steering pair with a VBP tail, neutral for the common mode. |
| A weak direction stage could not reverse an established backward wave. | The saturated cross-coupled pair sustains either direction. | Header of one finger, injector tail of eight fingers (0.58 mA) and cross PMOS cut to 6 um, so the stage out-drives the pair's PMOS half. A backward wave turns forward within about 6 ns at ff. |
| A C-element direction detector failed. | The sine-like taps leave windows of only about 17 ps. | Dropped in favour of the sense pairs. |
| A spurious operating point (P at -497 V, 142 mW in the ring). | The voltage coefficient of res_xhigh_po at 1 um length. | res_high_po 0.35 by 6 um. |
| ngspice stopped with BSIM4 parameter errors on some multi-finger fine units. | nf 7 to 8 at L 0.35 um and above, nf 3 to 4 at L 0.30 um, and w 6 nf 2 at L 0.15 um at ff. | Groups of at most four fingers, each geometry checked at all three corners. |
| Alternate coarse steps differed by 6 % at tt and 14 % at ss. | The bit-0 switch had one finger and the others shared drains. | Bit 0 uses the same two-finger shared-drain cell. |
| Codes 8 and 16 were mis-measured. | buf_2 could not drive the 1.2 pF gate load of C4 within the window. | buf_4 on C2 to C4, Gray order, and extra settling after the heavy bits. |
| The fine LSB reached 149.5 kHz. | The fine range rose 10 % when the swing fell from 1.35 to 1.2 V. | Fine unit length 0.315 um instead of 0.33 um. |
| Netlist expansion grew with the square of the instance count (2000 instances took 71 s). | One instance a fine unit. | Fine groups are multi-finger devices. |

## 7. Closed loop

| Failure | Cause | Fix |
|---|---|---|
| Only bits 0 and 1 of a 64-bit cosimulation port reached the logic. | ngspice's Icarus interface keeps a port in one 32-bit word. | pll_cosim ports of at most 32 bits, listed most significant first. |
| Every ckr edge clocked the logic twice. | adc_bridge with two thresholds passes an unknown state between them, so 0 to x to 1 is two rising edges. | One threshold at half the supply. |
| Behavioural samplers stuck at 0. | Internal digital nets named like the ports (q0 and Q0), and SPICE names are case-blind. | Distinct internal names. |
| The behavioural loop at 8.3 ps steps did not lock in 0.7 us. | A bridge sees a crossing only at the next time point, so samplers read up to half a step late, and the gear shift came at 3 half steps and left 10 LSB in the integrator. | 2 ps maximum step for the behavioural level (lock in 0.51 us). |
| The settling run from half a DCO period stepped its phase from fraction 2 to 9 in one acquisition cycle, railed the fine code and had not locked after 0.7 us. | The counters powered up one count apart, so the sample that moved from cnt12 to cnt0 before the offset was learnt passed the count-step check with the provisional offset and carried an error of a whole DCO cycle. | phase_detect drops a sample that changes counter before the offset is learnt unless it teaches the offset; cocotb case `unlearnt_counter_switch`. |
| A loop with behavioural ring and TDC and transistor counter and retimers never locked, with 24-step phase jumps. | The retimers sample fref about 150 ps (8.6 TDC steps) after the tap crossing, so the counts change inside the phase detector's fixed count windows. | The bench measures the retimer delay in its tuning run and turns the sampler word by that many taps. Calibrated windows in the logic come with the sequencer. |
| The full deck spent 140 to 190 s in subcircuit expansion. | The supply node was named vdd like the header's parameter vdd. | Supply node vdd_main, expansion about 20 s. |
| The full deck's operating point failed with every stepping method. | The TSPC counter, retimers and divider are clocked by tap buffers that sit on the DC-shorted ring. | Counter and output supplies held at 0 V for the operating point and ramped in 0.2 to 0.7 ns. |
| A whole-supply ramp left VBP at 1.72 V after 8 ns and the ring died. | The bias start-up charges its 2 pF slowly. | Start from the operating point. |
| The ring frequency depended on the time step by 0.13 % (about 24 fine LSBs) at 50 steps a cycle. | Trapezoidal integration warps the period. | Every transistor run of the loop bench takes 50 steps a cycle under one time-step control, so the tuning, probe and ten-cycle runs share the warp. |
| Tuning points lay 3500 ppm off the 1/f^2 law. | A coarse bit switched off leaves its plate floating, and it took more than 4 ns to settle. | Coarse points 2, 6, 14 and 30, each switching one more bit on, with 6 ns dwells after coarse steps and 3 ns after fine steps (residual 750 ppm). |
| The run started in lock stopped with a time step too small, at 2.5 ns, 3.1 ns or 10 ps and at a different node each time (a sampler's buffer, a retimer flop, the reference pin), while the same deck without the logic ran. | KLU refactors on the pivot order of its last full factorisation, and with the default pivrel of 1e-3 that order went bad when the logic's bridges switched. The same decks with ngspice's sparse solver ran through every one of those points, at 1.5 times the time an iteration. | KLU with pivrel 0.1; the probe deck then ran through and its tap crossings matched the sparse solver's within 0.3 fs. |
| With the logic under d_cosim the probe run took 9.6 CPU minutes for 13 ns, four times the tuning run's rate, and ran the ring 1100 ppm faster than the tuning run at the same codes. | XSPICE lowers trtol to 1 for the whole deck, which halves the time step, and trapezoidal integration slows a line oscillator by the square of the step. | `set xtrtol=7` in every transistor run, so that the tuning, probe and lock runs share one time-step control. |
| The operating point of the whole deck took 60 to 220 CPU seconds of gmin stepping in every run. | The first Newton attempt from zero does not converge on the DC-shorted ring. | The tuning run's initial solution is written as a .nodeset file that the probe and lock runs include; their operating points take 9 to 15 Newton iterations and stay within 0.5 ppm of the ring's frequency. |
| The full deck (2812 transistors, 390 of them in the 65 kit buffers of the code pins) took about 95 ms a time step on the loaded machine, about 130 CPU minutes for the settling run and 80 for the run in lock at tt. | Deck size against the 30-minute budget. | The settling run uses the specification's two runs: a behavioural level fitted by the probe run, and ten reference cycles of the whole transistor deck at 50 steps a DCO cycle. |
| The behavioural settling level retimed cnt0 on ck0 and then ck12 and took its tap clocks at the tap crossing, so the 24-step count jumps met on transistor retimers could not appear in its lock time. | Its structure was not the transistor level's. | The settling level copies the transistor structure: cnt0 retimed twice on ck12 and cnt12 twice on ck0, the logic clock from three flops on CK0 divided by four, tap clocks late by the tap buffers' delay, and every delay fitted by the probe run on transistors at the same corner. |
| The probe's frequency before its reference edge put the settling run's lock code 25 LSB from the transistors' (about 1500 ppm). | While fref is high the samplers load the taps more, and the ring runs 2500 to 3000 ppm slower than with fref low. | The probe runs one whole reference cycle and the settling level takes the mean frequency between two sampling edges. |
| At ss the run started in lock showed no correction (-0.18 step against 0.98 expected), although the first code change had the right sign. | The ring at the start codes sped up by 360 ppm over the first two reference cycles. At tt the mean frequency settles by 180 and then 80 ppm a cycle from 5 ns on, and a run with the twelve header nodes preset to their settled voltage drifted the same, so the header is not the cause. | Open (`ring_drift` in the pending list). |
| Probe runs at the same codes differed by 2100 ppm at 3 ns. | The logic's bridges apply the preset codes about 10 ps into the run, after an operating point at code 0, and the ring takes about 5 ns to settle from it. | The first reference edge comes 10 ns into every probe and lock run. |
| The tuning run stopped at tt in CI when a dwell held three rising crossings in its 1.5 ns window. | The frequency needed four crossings. | Frequency over every whole period in the dwell's last 2 ns. |
| correction_sign could read +1 from codes that never moved. | A fixed 0.1-step threshold against a drift of up to 0.12 step from the fine code's residual. | The threshold is half the reduction that the model predicts from the same start, and the first code change must have the sign of the phase error. |

## 8. Logic

| Failure | Cause | Fix |
|---|---|---|

## 9. TDC bench

| Failure | Cause | Fix |
|---|---|---|

## 10. Model bench

| Failure | Cause | Fix |
|---|---|---|

## 11. Ring repairs

| Failure | Cause | Fix |
|---|---|---|
| After a forward start the ring's frequency moved by 762 ppm between 10 and 40 ns at ss and 580 ppm at tt (the ring_drift bench of 0e24e4f on the cells of 7a95258, coarse 8, fine 128). | A coarse bit at 0 left its bottom plate floating. The line took the plate 0.4 V below ground on every cycle, so the switch's drain junction conducted and the plate climbed from 0.05 to 0.2 V in 40 ns at ss, which lowered the off bits' capacitance. | A PMOS keeper from each plate to its own line, gated by the bit, so the plate rests near the line's mean (0.75 to 0.8 V) and no junction conducts. `make ring_drift` at 0e24e4f gives 24 ppm at tt, 28 ppm at ss and 12 ppm at ff. |
| With one minimum keeper a bit, the ring bench at ss gave fine_overlap 1.31, with the steps into codes 8, 16 and 20 up to 1.5 times the others. | A bit that turns off must lift its plate from 0 to about 0.8 V through its keeper, and the minimum keeper of the 16-unit bit took far longer than the window's settling time. | Keepers scaled at 0.42 um a unit, and the ring bench settles 2 to 5 ns longer after a bit turns off. After all five bits turn off at once the frequency is within 410 ppm after 5.4 ns and 40 ppm after 7 ns at ss, so band search and coarse re-centring must allow about 7 ns. |
| At ss the direction injector's tail ran in triode (10 to 29 mV below vdsat over the codes) and the swing fell to 1.16 V at 2.36 GHz, against the budget of 1.2 V. | The line's crest rises until the injector runs out of drain voltage, so the tail ends at the edge of saturation and its vdsat (0.30 V at ss) limits the swing. | The bias replica, headers, sense tails and injector tail doubled in width at equal current, so vdsat falls to 0.23 V. At ss the swing inside the output range is at least 1.216 V, the tail has 12 mV of headroom and carries 533 to 540 uA, and the ring draws 0.8 mW more. |
| A 32 um injector pair lowered the swing at ss from 1.21 to 1.14 V and the frequency by 0.9 %, although the tail gained 85 mV of headroom. Tying the pair's body to its source gained 40 mV and no swing. | The wide pair's gate capacitance lowered the sense pole, so the pair steered less. | Not kept. |
| lseg and cline had no geometry behind them, and the geometry that gives them has a series-loss Q of 0.97 at 2.4 GHz, against 10 to 12 in line_q. | Z0 of 75.9 ohm needs a narrow, widely spaced strip (met5, 3 um wide, 80 um apart, 1.05 mm a segment), which has 13.5 ohm a segment at 2.4 GHz. A met5 pair of Q 11 (40 um wide, 400 um apart) has a Z0 of 42 ohm, and at 2.4 GHz a segment of it would hold 576 pH and 324 fF (0.83 mm), which lowers the loaded Z0 from 49.7 to 33 ohm. | Open (`line_q`). The formulas are in `model/rotary.py` and the geometry is named in `rtwo_ring.spice`. |
| After the repairs the fine LSB at tt is 148.0 kHz (ring bench at 0e24e4f, lock code 13/140), above the budget of 110 to 140 kHz and 1.3 % inside the specification's 150 kHz. The sign-off run of ed3b8a6 gave 135.4 kHz. | The keepers and the half-density bias moved the fine range at the lock code, and the earlier sweep measured fine 255 after fine 0 while the off plates were still drifting upward, which shrank its fine range. The two shares were not separated. | None yet. The row holds. |
| fine_over_coarse at ss is 1.548 after the repairs (ring bench at 0e24e4f), under the budget of 1.7 and 3 % above the specification's 1.5. Its least values fall at codes 16 (1.55), 25 (1.60) and 15 (1.61). | The steps into codes 8 and 16 (21.9 and 20.6 MHz at ss) exceed their neighbours by up to 25 %, so the binary bank's off-state capacitance a unit differs between bits. The share of each bit's wiring, switch junctions and keeper was not separated. | None yet. The row holds at every corner (1.757 at tt, 2.056 at ff). |
| The ring bench loaded CK0 and CK12 with 30 fF, the retime bench gave the divider's clock pin 10 fF with no wire, and the tap buffer's comment named 30 fF. | The loads were estimates, not the analog level's. | Loads copied from `pll_analog`: clock pins by their charge per edge at tt (counter 7.6 fF, retimer 19.4 and 15.5 fF, divider 4.1 fF) and the 10 fF wires, so CK0 carries 41 fF and CK12 37 fF. |

The phase-noise expression of the rotary VCO thesis (section 4.3.1, equation 4.20) takes these line
figures. They come from the line model, whose Q has no geometry behind it yet (`line_q`).

| Quantity | tt | ss | ff | Source |
|---|---|---|---|---|
| Loaded Z0 at 2.4 GHz (2 N f lseg) | 49.7 ohm | 49.7 ohm | 49.7 ohm | `rotary.loaded_impedance` |
| Stages N | 12 | 12 | 12 | |
| Loaded Q (line_q by equation 3.22) | 10.8 | 9.8 | 11.8 | `rotary.loaded_q` |
| Pdiss, ring at the lock code | 13.7 mW | 14.9 mW | 13.7 mW | ring bench, `ring_power_mw` |

## 12. Loop bench repairs

The rows below were met while the loop bench was cut to its CPU budget, given the model comparison
and moved onto the top with registers. The time-step collapse of the run in lock had been traced
before (KLU pivot order, pivrel 0.1, section 7) and did not recur.

| Failure | Cause | Fix |
|---|---|---|
| A tuning run on the ring alone (ring, bias, tap buffers and loads) put the preset at 15/97, where the whole deck ran 5300 ppm slow, so the settling run started at fine 9 and its frequency step railed the fine code. | The samplers are the taps' largest load. | The tuning level also carries the reference buffer and the TDC, with fref held low: preset 14/145, 1302 ppm slow at tt, 2.1 to 2.4 CPU minutes against 3.7 for the whole deck. |
| The probe's operating point on the whole deck still took dynamic gmin stepping (about 1.5 CPU minutes) with the tuning level's solution as .nodeset. | The counter, retimer and output path had no starting values. | Their nodes are set to 0 V, where their held-off supplies put them, and the sampler outputs take their names in the whole level. The probe took 3.6 CPU minutes without gmin stepping and gave the same frequency. |
| A run in lock that included the probe's own initial solution as .nodeset stopped at its operating point ("KLU mode cannot create a new element", then out of memory), which lost one 200-step run at tt. | The probe's solution lists nodes that the tuning-based set does not (rst_n and the logic outputs that only XSPICE bridges drive), and KLU builds no matrix element for at least one of them. Which one was not isolated. | Every transistor run takes the set built from the tuning run. |
| With the two model comparison runs added, everything but the ten cycles on transistors took about 10.4 CPU minutes at tt. | The behavioural level ran at a 2 ps maximum step from end to end, and it evaluated 24 tap sources and a 65-term code expression at every iteration. | A PWL source forces time points every 2 ps around each reference pin crossing and each sampling instant only, and the rest of the run takes 50 steps a DCO cycle. Twelve differential tap sources and linear code sums replace the expressions. A 300 ns settling run took 15 CPU seconds instead of 32, and its phase record agreed within 0.3 step. |
| On the new top the phase step deviated from the model by 21 %. | The bench took the first code change as the end of the filter's idle samples, but that change answers a sample LATENCY (4) cycles older. | The model's filter starts LATENCY samples before the first code change (4.2 % in the same run). |
| On the new top the preset codes reached the bank on the logic clock edge of the loop's first sample, so at ss the ring still ran at the reset codes (16/128, about 180 MHz from 8/57) for part of the first cycle, and the comparison deviated by 20.3 % (phase step) and 17.5 % (frequency step). | The sequencer loads the start codes as it leaves its settle state and closes the loop on the same edge. | The loop's first sample is placed half a step past the lock point, where the loop holds, and the step comes on the second sample, after the codes have landed (2.6 % and 4.3 % at ss). |
| A count check of the run in lock stopped with "cnt12 needed before the counters' offset could be learnt" once the start moved 6 steps past the lock point. | The first sample fell outside the cnt0 window, and the bench's reference decode learnt the offset only from samples before the one that needed it. | The offset is one number for the whole record, so it is taken from the record's first sample that teaches it, wherever that sample lies. |
| With its registers written one a reference edge, the run in lock carries 12 reference edges of writes and start-up handshake before the ten cycles, and grows from 121 to about 240 ns of the whole deck. | The register port is clocked by ref_in, and the written fields reach ckr through a snapshot handshake of about five edges. | Not mended. The bench stays within its 45 minutes (section 2 of the run records), and a preset path that loads codes and windows while the reference is still held low would save about 110 ns of the whole deck. |
| The run in lock at ss was stopped by the kernel for want of memory 25 CPU minutes in, with two other runs in lock beside it. | ngspice kept every node vector of the whole deck, about 4 GB over 240 ns. | The transistor runs save only the vectors that they write out. |
| On the logic's top the ten cycles on transistors gave correction_sign -1 at tt and ff (the phase moved 2.28 steps away at tt against 1.74 expected back), with 72 to 74 % deviation from the model. | The logic shows 16/128 on the bank from reset and loads the start codes only as the loop closes. After that coarse switch the ring ran about 1000 ppm fast for some 40 ns (tt), which acts as a frequency step. The old bench set the codes from the start of the run, 10 ns before the first reference edge. | Open. A preset path in the logic that drives the written COARSE and FINE onto the bank while the sequencer still counts SETTLE would let the ring settle before the loop closes (SETTLE a few cycles). The ring's slow settling after a coarse bit turns off is what the plate keepers on the coarse bits (merged from the ring's branch in 0b33de0) address, and the rerun with them had not finished. |

## 13. Sizing under the kit's start-up settings

| Failure | Cause | Fix |
|---|---|---|
