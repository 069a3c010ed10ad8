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
| In the sign-off run of d4f1cb2 the largest TDC step was 21.38 ps at tt with a DNL of 0.49 LSB, against 18.71 ps and 0.05 LSB before the coarse plate keepers. The same bench at 9ca8a7c gave the same figures, with steps from 9.26 to 21.38 ps, a widest starting bracket of 150.8 ps and a resolution of 9.5 ps. | The keepers slowed the ring at the starting code 17/77 from 2.3379 to 2.3173 GHz, and the tuning band accepted 1 % below 2.34 GHz. A slot of 3 13/24 periods then moves an unaimed edge by 12.2 steps instead of 13, so the bracketing run's edges gathered in two clusters and the bisection kept brackets of up to 9.5 ps. The ring was not the cause, because its tap-pair crossings without reference edges lie 17.95 to 18.01 ps apart with the keepers and 17.79 to 17.86 ps without them. | The band is 0.5 % below to 0.3 % above 2.34 GHz, where the widest gap between unaimed edges stays under 2.1 steps, and a starting bracket over 2.5 steps stops the run. The starting codes at ss and ff are those that the bench tuned to with the keepers, and 16/60 at tt lands 0.25 % below 2.34 GHz. |

## 4. Output path

| Failure | Cause | Fix |
|---|---|---|
| Divide-by-1 duty was 55.6 % behind a tap buffer whose trip point sat below mid-supply. | CK and CKB were both high for too long. | A cross-coupled input pair at 1.5 times the input stage puts the internal clock at 49.2 to 49.6 %. |
| Divide-by-2 duty was 54.6 % straight from the TSPC stage. | Its rising and falling outputs take one and two stages. | Both polarities are retimed in latches that open on the clock's low phase, with cross-coupled outputs. |
| At ss the first divide-by-1 pulse after leaving divide-by-2 or 4 was 183 ps, a runt. | The NAND4 and driver cut 14 ps from it while the steady duty sat at 48 %. | The divided and reference clocks merge ahead of a final NAND2, so the 2.4 GHz path passes two gates, and the first driver stage is 1.2/3.0 um. |
| The divide-by-4 stage settled 195 ps after the clock at ss, against a 205 ps high phase. | TSPC stage 3 and its inverter were too small. | Stage 3 at p 2.5 and n 1.5 um, inverter 1.2/2.4 um, which gives 159 ps. |
| The output bench stopped at 71.3 ns at tt with a time step too small on a reference edge. | Convergence on the fast edge with default tolerances. | abstol 1e-10 and chgtol 1e-15 in the deck. This is a workaround and not a root cause. |
| The bench's kit-cell file overwrote the leaf netlist that signoff writes. | Both were named cells.spice in the run folder. | The kit cells are written to kit_cells.spice. |
| The deterministic period jitter of the ten cycles on transistors was 5.66 to 7.74 ps against at most 4 ps. | In the tt run in lock of 73d32c2 (loop bench by `signoff sim`, doc/runs.md section 2.2) the ring's own periods (tap 0 against tap 12) spread by 1.67 ps, while the divide-by-1 output's periods alternate every DCO cycle, 6.39 ps peak to peak. The output bench shows the same alternation without ring, counter or samplers (4.41 ps at tt at 95b6cb7, doc/runs.md section 12). The divide-by-2 toggle flop and its latches were clocked by ckx and ckbx in every mode, and their alternating state loaded those nodes differently on alternate cycles, so every other divide-by-1 edge moved. | The divide-by-2 stage runs on its own gated clock pair (dck, dckb), which is stopped outside the divided modes (the row on the divider clock below). In the output bench at 7d665d2 the divide-by-1 periods spread by 0.13, 0.07 and 0.25 ps at tt, ss and ff (row out_period_div1, at most 1 ps), with modes 4, no runt and a duty error of at most 2.26 % (doc/runs.md section 12). In the loop bench at 7d665d2 det. jitter is 2.48, 3.67 and 2.17 ps at tt, ss and ff against the ring's own 1.68, 1.70 and 1.40 ps, and the output's periods no longer alternate (doc/runs.md section 12.1). At ss one output period a reference cycle, the one that ends just after the sampling instant, is about 1.5 ps shorter than the ring's, which leaves 0.33 ps of the row; its cause was not separated. Two earlier attempts were not merged. The first put the divider on its own inverters from ck1b and ckb1b and lost the duty (4.18 % at ff), because ckx lost the load that its inverter's pfet width was chosen to centre. The second added gate twins on ckx and ckbx, and its divide-by-1 output stopped at ss when the preset codes landed in the loop bench (the row below). |
| The divide-by-2 output's periods alternated by 3.53 to 3.61 ps at tt (output bench at 95b6cb7). | The divide-by-4 stage toggles on c2 and c2b, and its alternating state loads them as the divide-by-2 stage loaded ckx. | The divide-by-4 flop and latches take their clocks from two inverters of their own (c2k from c2b, c2kb from c2). Divide-by-2 periods 0.39, 0.14 and 0.28 ps at tt, ss and ff, duty 51.5, 52.3 and 51.3 %. |
| A gated divider clock can hold the output off for good. | The interlock keeps channel 1 off while e2 or e4 is high, and only the divider's own clocks clear them. A gate that stops the divider while one of its channels' synchroniser flops holds a one, from power-up or from a mode change that drops the request before the channel has cleared, leaves e1 low with nothing left to clear the flop. | The gate's request is the divided modes or any of s2, e2, s4 and e4 high, so the divider runs until every divided channel has cleared and only then stops. The gate stops dck high, where the divide-by-2 latches are shut and c2 and c2b stay driven, and its enable comes from two flops on ckx whose last inverting node drives the gate directly, so it changes only while ckx is high and dck carries no runt. The stopped synchroniser flops hold their zeros on dynamic nodes; a leak that sets one restarts the divider, which clears it within two divided periods, at the cost of a short break on the output. That case was not simulated. |
| In the loop bench at ss the divide-by-1 output of the second attempt stopped when the preset codes landed in the run in lock and stayed low, with either start, while the sign-off configuration's divider ran on (doc/runs.md sections 2.3 and 10). | That branch is gone, so its netlist was not rerun. The output supply fell from 2.4 mA to 0.07 to 0.09 mA, less than ck1b and ckb1b alone draw while they toggle (about 0.2 mA at 2.2 to 2.4 GHz), so the input pair itself had stopped. The pair is a latch (XX1 and XX2 at 1.5 times the input inverters) that the inputs flip only while they pull together, and the second attempt hung a second inverter (XI5, XI6) on each of its nodes. At ss a half period of the 2.4 GHz reached after the codes land is likely too short to flip it with that load and the loop's slower tap-buffer edges (41 fF on CK0 against the output bench's 10 fF); once a flip is missed the pair stays put. A stand-in supports this: the divider of 7d665d2 with one inverter as XI3 added on each of ck1b and ckb1b (19 fF each), in the output bench at ss with 37 fF on each tap buffer in place of 10 fF, gave no output period in any tap-clocked mode from the start (0.77 mW, bypass only), while the same bench without the two inverters met every row (doc/runs.md section 12). | The input pair keeps exactly the load of the sign-off configuration (XI3 and XI4 only), and the divider clock is derived from ckx behind its gate. The output bench now starts its taps at 2.2 GHz and steps them to 2.4 GHz after 10 ns, as the ring does at ss when the preset codes land. The pair's margin was not measured: one more inverter on each of its nodes stops it at ss, so any load added there must be checked at ss with the analog level's tap-buffer load. |
| The planted fault `divider_clocked_in_div1` did not apply in the `.ci/run` of 6168c80, so its faults check ended in error. | The patch was made before the divider's size comments changed, and its context lines held the old comments. | The patch was made again from the present netlist (a0e8640), and a faults run on a clean clone caught it at every corner (doc/runs.md section 11.2). A patch in tests/faults/ must be made again whenever its netlist changes. |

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
| With the sample-to-code path in two ckr stages (decode and detector, then filter and distributor) the estimate of `rtl/timing` gave 30.9 ns for the filter stage at ss_100C_1v60 with 5 % derate. | Yosys maps adders to ripple carry (0.9 ns a bit in maj3 cells at that corner), and the filter chained a multiplier, a constant multiplier, two wide adders and clamps. | First of three recorded attempts. Prefix adders and Booth multipliers in the estimate: 22.3 ns for the filter, 27.5 ns for the decode and detector stage. |
| Four stages (count selection, detector, products, integrator and code) still took 15.9 ns, and the sequencer's measurement and search paths 25 ns. | Decode, rotation and a counter sum in series, an 8-bit reference recursion with two adders, and a measurement that formed, folded and accumulated a phase in one cycle. | Second attempt. The sequencer's rotation, phase and advance each registered, window scores compared through registered pairs, division with a shifting divisor. |
| The four stages after the second attempt still missed 9.5 ns (slack -1.82 ns, worst 11.62 ns at the code and distributor, commit 05f6c47, `rtl/timing`). | A 9 by 15 bit product and a 25-bit sum with clamp and a 256-entry table remain in one stage each. | Third attempt kept: counts selected by window masks on the decoder's one-hot marker, precomputed counter sums, the detector's reference moved by 24 without a chained adder, registered gear gains, one multi-operand integrator sum, integrator + 512 kept beside it, error held to 9 bits, table distributor. A further step (the sample's code distributed beside its clamp) gave slack -1.56 ns, worst 11.26 ns at the integrator (commit b1d39d1). The row stays pending with that figure. |
| Acquisition at 96/512 peaked 16.6 dB and the track gear 24/24 1.82 dB once the code landed four cycles after its sample. | The two extra cycles of latency. | Track 24/12 (1.48 MHz, 0.92 dB at 125 kHz with norm 41 in the model) and acquisition 48/96 (4.3 MHz); the model's LATENCY, TRACK and ACQUIRE follow. |
| A loop from preset codes with the phase parked outside cnt0's window never locked. | With the counter offset unknown every sample that needed cnt12 was dropped, and the phase never moved into the learning zone. | cnt12 runs on the last offset held, and only a sample that changes counter before the offset is learnt is dropped (case `unlearnt_counter_switch`). |
| The direction check at mid codes read a forward ring at ss as backward and a backward ring at ff as forward. | The test compared the second differences of the phase under both readings; where the oscillator sat near 12 steps a cycle from the target both readings advanced evenly. | The direction comes from normalisation: near the target the wrapped change of the fraction alone gives the advance, which must fall from fine 64 to fine 192. |
| Reference loss needed six missing reference periods. | The watchdog declared on the fifth DCO/32 edge in a row without a ckr edge, 67 ns at 2.4 GHz. | Declared on the third such edge (at least 40 ns): five missing periods always declare, three never (cases `three_missing_edges` and `five_missing_edges`). |
| Reference loss was declared while the reference ran, and the codes jumped to the held pair. | The bench started a new DCO/32 clock for every plant in one simulation, so several drivers toggled ckdiv. | One ckdiv driver, handed over when a plant resets. |
| A relock with the held fine code at its rail took 1.24 us. | The re-centring waited 64 cycles at the rail while the code dithered in and out of the rail margin. | A held code within 16 LSB of a rail is re-centred as it is reloaded; the case relocks in 0.47 us (commit 2b86e5e). |
| The cold-lock measurement found lock 2.0 us from reset while the sequencer was still dividing. | At fine 192 during normalisation the ss oscillator sat within 2 LSB of the lock code and within 2 steps of the lock point for 16 cycles. | The bench measures lock from the cycle where the loop closes; the time still counts from reset release. |
| The window calibration missed the counters' boundary by 1.6 steps at a retimer delay of 5 steps. | With 16 samples some fractions are not seen, and equal scores take the lowest candidate. | None in the logic: the count selection keeps cnt0 at least 6 steps from the calibrated boundary, so 2.5 steps of error leave 3.5. The sweep checks 2.5 steps and that no count error follows lock. |
| From preset codes the loop locked 0.65 to 1.27 us after reset release over the retimer sweep. | Five register writes, the transfer and 30 cycles of window calibration come first, and the proportional dither leaves 104 ppm cycles that restart the 16-cycle window. | Window calibration in 16 samples with 64 and 128 LSB of dither and 8 scoring cycles: 0.52 to 1.01 us over the sweep (commit 2b86e5e). The case holds 1.2 us over the sweep; the preset start with half a DCO period holds 1 us (0.86 us). |
| With the model bench's parameters (tests/cases/model_tt.json of commit 635d812) the case `relock_fine_at_rail` found no relock within 1.5 us: the held pair 12/242 was re-centred to 13/131, and the loop then sat 2.5 steps from the lock point (error -5 half-steps) with the code at 127 until the 100-cycle relock timer reloaded the pair (branch rtlfix at 635d812, `python3 -m pytest -q -k relock_fine_at_rail` in tests/logic, tt). With the parameters of 0b092ae the same case went from 14/240 to 15/113 and failed the same way. | The re-centred pair moves by the measured coarse step, 111 LSB at tt, against 114.5 LSB that the law gives from 12/242 to code 13: band search measures each code over 8 cycles to one TDC step, about 3 % of a step of 34 TDC steps. The 3.5 LSB (200 ppm) left is held by the proportional path at a standing phase error outside the 2-step lock window, and the track gear's integrator (ki 12, norm 36) removes it at 0.03 LSB a cycle, over 1 us. | A relock from a re-centred held pair starts in the acquisition gear (lock_monitor's held_moved) and shifts to track after 24 valid samples, bumplessly; a relock from held codes that are not moved stays in track. The case relocks in 0.65 us at tt (commit 69132c4, same command). Runs of the case's body with the other corners' parameters, not committed: 0.63 us at ff, 0.52 us at ss with the drift run to 9000 cycles (within 4000 cycles the ss code reaches 216, not the rail), and 0.54 us with the tt parameters of 0b092ae. |
| The case `drift_one_percent` gave 2.17 steps of phase error at the coarse re-centring against its 2 steps, with the tt parameters of 0b092ae (measured step 129 LSB; branch rtlfix at 69132c4, a run of the case's body with those parameters, not committed). With the parameters of 635d812 it passed (1.03 steps at tt), 1.56 steps at ss over 400 us and 1.34 at ff in such runs. | The re-centring moves the integrator by the measured step on one ckr edge; 129 LSB against the law's 126.4 LSB from 14/240 leaves the code 2.6 LSB low, about 150 ppm fast, and the drift pushes the same way. The track gear's integrator takes that frequency error out slowly, so the phase runs on while it does: the case's margin rested on the sign of the step's error. | A re-centring also returns the filter to the acquisition gear for 24 valid samples, with the bumpless shift back to track (loop_filter, commit 0a6f5f1). At that commit, in runs of the case's body: 1.14 steps with the tt parameters of 0b092ae (0.96 to 1.10 with seeds 1 to 3), and with those of 635d812 1.05 steps at tt (1.00 to 1.06 with seeds 1 to 3), 1.12 at ss over 400 us (its code reaches the rail only after 200 us) and 1.31 at ff; the case itself passes at tt. A finer step measurement (the search's final pair over more cycles) would cost cold-lock time and was not made. |
| In the loop bench at ss with the restore's edges 5 ns apart (branch loopburst) the loop moved the phase step's error the wrong way (sign -1, -3.40 steps against +0.85 expected), and the bench could not read the counts. | After the step every sample lay at r 19 to 22, where the logic reads cnt12, and no sample of the run had fallen in r 6 to 8 or 16 to 18, where the logic learns the counters' offset. | Open (`restore_offset` in signoff/pending); the 5 ns start is not merged. Tried on a branch (restore, 8986d1f, not merged; doc/runs.md section 2.4): the detector learnt the offset from every readable sample with the loop on or off and cleared it at reset, on a new window and while the ring was stopped; learning with the loop off first left a value one count out from the window calibration's samples (logic case `retimer_delay_sweep` failed), so the value was cleared with the flag. With the burst spacing chosen for fraction steps coprime with 24, tt and ff met every row of the bench but det_jitter, and at ss the loop's first sample fell 13.5 steps from its aim, no sample before it taught the offset, and the sign was -1 again; the burst's samples are read under the reset window, and nine edges at steps of 12 to 13 cover few fractions. |
| `model.plant.run_rtl` failed with a relative out_dir (FileNotFoundError on params.json). | The simulator runs in its own folder under out_dir and reads the parameter and result paths, given relative to the caller's folder, from there. | out_dir is resolved to an absolute path first; tests/test_plant.py runs it from a relative folder (commit 28b007a). |

## 9. TDC bench

| Failure | Cause | Fix |
|---|---|---|
| The first word of the first mismatch sample held 14 ones. | One tap was kicked, which launches waves both ways, and sampling began at 4 ns while a backward wave takes about 6 ns to turn at ff. | The ring bench's forward start (every tap pulled low in forward order for two cycles). The first reference edge comes at 10 ns, after a check that the swing and frequency of the last two 1.5 ns windows agree within 3 % and 0.1 % and that tap 6 lags tap 0 by a quarter period. A failed check stops the bench as a ring start-up failure. |
| Every corner ran coarse 16 and fine 144, so the steps were judged 2.5 % away from the bottom of the range at ss. | One fixed code. | Each corner starts at a code near 2.34 GHz (tt 17/77, ss 10/55, ff 27/210, from tuning runs of this bench), measures the frequency before the first edge, and tunes again by whole fine ranges outside -1 % to +0.3 %. The bench prints the frequency. A lower frequency only overstates the steps and leaves the DNL unchanged. |
| The tap clocks carried 30 fF and fl0 and fl12 a kit inverter each, unlike the analog level. | Loads were estimates. | The analog level's wire estimates, and the counter, retimer and divider as their input charge for one edge over the supply, measured on those blocks at tt: 29.9 and 26.1 fF on ck0 and ck12, 12.1 and 6.5 fF on fl0 and fl12, 3.2 fF on fref. |
| In mismatch sample 1 of tt the tuning run put 2.34 GHz at fine 101 of coarse 17, where the measuring deck then ran at 2.3284 GHz (commit e22011d). | The tuning deck held one more kit buffer. The kit draws every device's mismatch in turn, so the extra instance made the tuning deck another sample. | Every deck holds the same instances in the same order, and a unit test compares them. Each bisection run's ring crossings before its first edge must agree with the bracketing run's within 0.05 ps (they agree exactly), or the bench fails. |
| The 24 unaimed edges of the bracketing run fell in 12 pairs, so every starting bracket was 28 to 32 ps wide and four bisection runs left 2 ps (tt and ff, commit e22011d). | The slot was counted in periods of 2.34 GHz, while the ring ran 0.06 to 0.08 % slower with the samplers working. The phase then drifted 1.25 ps a slot, and phases adjacent in the period are 13 slots apart. | Slots are counted in the loaded period (0.08 % longer). |
| Mismatch sample 1 of tt stopped in its bracketing run on the word 010000000000011111111111 at 307 ps (commit 6672f6f). | The samplers' own offsets. The taps and leaf clocks of that sample are regular within 0.1 and 2.1 ps, while sampler 1 turns at least 14 ps early and sampler 0 at least 4.5 ps late. A deck of 16 samplers with mismatch put 10 thresholds beyond 150 mV (8.5 ps) at the tap crossing's common mode, against 2 mV without mismatch. | Open. The bench fails the sample and names the edge, its phase and the word. An offset study deck (signoff sim at tt, two mismatch samples) traced the offsets, up to 380 mV, to the clocked regeneration paths (44 mV rms Vth mismatch at w 0.5) and the latch nfets (20 mV rms), which carry about 210 uA while the input pair, in weak inversion at 0.69 V, carries a few uA. `sizing/saff_offset.py` (96 samplers, seed 1, tt) found offsets up to 503 mV (240 mV rms) on the sampler of the design. A resized sampler (LVT input pair 8/0.3 on a tail of 8 um, paths 0.42/1, latch w 2, precharge w 1) gave at most 13.4 mV (5.8 mV rms) over 96 samplers in two mismatch samples (`make saff_offset`), with the decision at 5 mV kept (385 ps tt, 505 ps ss), but its input load rose from 2.2 to 15.9 fF with the clock running and its clock load from 6.4 to 20.5 fF. In the TDC bench at tt (study branch, doc/runs.md section 1.4) the ring ran 1.54 % slower at 16/60 and the largest step was 23.45 ps, the steps of samplers 1 to 9 and 18 to 23 alternating by up to 9 ps, so the resized sampler was not merged (`sampler_offset` in the pending list). The study also found that the sampler's tail node floats while the clock is low and keeps the last input's level, so a decision within 14 mV of the threshold after a large input step can come out wrong; whether this memory is what moves sampler 7's transition when the TDC bench's edges come closer (the row on closer edges below) was not separated. |
| A bench run costs 20 to 22 CPU minutes, so the ten mismatch samples at tt take about 220. | Five transients of 46 ns with 1,450 devices at about 5 CPU seconds a nanosecond. Bisection gains one bit an edge, so about 120 edges are needed for 1 ps. The time step is not what sets the cost: with a maximum step of 26 ps (16 a cycle, in place of 50) the bracketing run at tt took 4,033 time points against 6,538, because the samplers' decisions hold the step short, and the ring ran 0.39 % slower at 16/60 (2.3251 against 2.3341 GHz) from the integration error (`signoff sim` at tt, uncommitted variant of 37bcb08, stopped after its tuning runs). | Open (`tdc_cpu` in the pending list); the coarser step was not adopted. |
| In the sign-off run of d4f1cb2 the largest step was 21.38 ps at tt and 20.10 ps at ff, above 20 ps, and 19.59 ps at ss. | The tuning band let the ring run 1 % slow, where the bracketing run's unaimed edges gather and the bisection keeps wide brackets (section 3). | The band narrowed to -0.5 % to +0.3 % (section 3); 19.29, 19.59 and 18.59 ps at tt, ss and ff. |
| A bench run took 24.7 to 26.2 CPU minutes a corner in the sign-off run of cfd006d, against 5 in the architecture. | Each of the five transients spent 10 ns before its first edge and 1.52 ns on each edge. The start-up kicks' PWL gate sources put 96 breakpoints in every cycle, so the first 2 ns took 924 time points where the 8.3 ps step needs 240 (bracketing run at tt, 6,541 time points in all). Elsewhere the step stays near 8.3 ps (120 time points a ns before the edges, 128 to 137 during them) at about four iterations a point, so the time step leaves little to gain. | Tried on a branch and not merged: the first edge at 8 ns, where the settled-ring check passed at tt and ss, the kicks' gates as B sources, whose pwl() sets no breakpoints (268 time points in the first 2 ns), and only the vectors read saved, which took 1.5 % off a 12 ns deck. With these the bracketing run at tt took 5,683 time points, and the bench took 26.3 CPU minutes at tt and 26.0 at ss (signoff sim at b8d0afa, largest step 19.22 and 20.03 ps, resolution 1.83 and 1.44 ps), two runs side by side at a load average of about 6.5 on 8 cores. The largest step at ss, 20.03 ps against 19.59 ps with the first edge at 10 ns, misses tdc_step by less than the resolution, so the bench does not decide that row at ss, and the change saved no CPU time under that load. `tdc_cpu` stays open. |
| Edges closer than 1.52 ns did not keep the bench's accuracy at every corner. With edges 0.66 ns apart and the reference high 0.15 ns, tt met its figures in 16.7 CPU minutes, but at ss bisection run 2 read Q8 at 1.08 V (commit 61c2858). With bisection edges 0.84 ns apart the largest step was 20.42 ps at tt and 21.68 ps at ss (37623d0), and with 1.09 ns 19.07 ps at tt in 23.6 CPU minutes but 20.47 ps at ss (93ff5a5). | At ss, Q reaches 90 % of its swing 0.48 ns after the sampler clock on average and up to 0.66 ns, and a decision close to the threshold set the latch late in a clock pulse of 350 ps. At 0.84 ns each edge lay one step in phase from the edge before, and sampler 7's transition at ss came 3.8 ps earlier than with edges 1.52 ns apart. At 1.09 ns, with neighbouring edges 11 and 13 steps apart in phase, it still came about 2 ps earlier (steps 6 and 7 of 15.09 and 20.47 ps against 17.23 and 18.55 ps), more than the two runs' resolutions of 1.04 and 1.41 ps explain. Which part of the sampler or the ring carries that history was not found. | Not adopted. The edges stay 3 13/24 periods apart. The branch's check that every Q lies within 10 % of a rail when read was not merged with it. A bracketing run of 36 unaimed edges 2 19/36 periods apart, with four bisection runs, gave starting brackets of 18.41 ps at tt and 15.25 ps at ss (against 27.86 and 21.91 ps). |
| The first run with edges 0.66 ns apart stopped at tt with sampler 0 turning twice over the period (commit 7fdbc55). | The last word was read one slot after its edge, while the sampler clock follows the reference edge by 0.52 ns, so it gave the word of the edge before. | Edges 0.66 ns apart were not adopted. A run with edges closer than the clock delay plus Q's settling must read its last word one slot after its own clock edge. |
| A bench run took 13.2 CPU-minutes at tt on this machine (95b6cb7), against 6. | Five transients of 46 ns, each restarting the ring from its kicks, and about 120 edges 1.5 ns apart, of which four bisection runs of 24 halve the one-step brackets of the unaimed run. | One transient in ngspice's shared library, halted before each edge so that the edge is aimed on a simulated tap-0 crossing, and a search on each sampler's own decisions from its expected turn (doc/runs.md section 1.5): 58 edges and 7.1 CPU-minutes at tt with the same figures within the resolution. Still above 6, so `tdc_cpu` stays open; about 50 edges would meet it. |
| A mismatch sample whose sampler offsets garbled a word stopped the run, so 8 of 10 samples gave no DNL. | The brackets came from whole words, and the bisection stopped on a decision that contradicted a word's bracket. | Each sampler's bracket comes from its own decisions alone, steps are taken between the per-sampler turns within half a period (a sampler past its neighbour gives a negative step), and the garbled words are counted as `garbled_words`. A sampler whose decisions never turn, or turn more than once, still fails the run. |
| After 35 edges the first single-transient run waited for a word it could not read, and ran on to 105 ns (uncommitted variant of 15acabf). | Words were paired with sampler clock edges by count, and the last word was read only after a clock edge that no further edge would bring. | Each edge's word is read before the first clock edge after the next edge, the last one a slot after its edge, and the run fails when a word cannot be read. |
| With the altered PWL reference the ss and ff runs stopped after 34 edges (db1c5fe). | From the 11th edge on, the PWL source, altered while the transient was halted, stayed high after its rise, so no further sampler clock came. The cause inside ngspice was not found; at tt the same code ran its 58 edges. | The reference source is `dc 0 external`, valued by the bench from the edges set, with a breakpoint at each corner; the run checks the source waveform against the edges set. It costs about 0.5 CPU-minutes more a run than the alters. |
| With the start-up kicks as B sources the ring's swing was 0.266 V and then 0.332 V before the first edge at tt (15acabf). | Not separated; the kicks' 20 ps ramps set no breakpoints in a B source. | PWL kicks again. |
| Expected turns moved by each tap crossing less its leaf's delay, read from the running transient, moved step_max_ps at tt from 19.0539 to 19.1222 ps with the same 58 edges, and took sample 1 from 98 to 100 edges (7c39edf, doc/runs.md section 16). | Each transition is the middle of a bracket of probed phases, so a probe moved by a few hundredths of a ps moves the figures. The ring and the tree are even to 0.03 ps and 0.3 to 1.3 ps rms, below the 1.5 ps probe step, while the samplers' own shares (4.8 to 8.3 ps rms in samples 1 to 3) set the edges. | Left out (c3a1da0). The bench prints each source's share of the DNL instead (1b80a0d). |

## 10. Model bench

| Failure | Cause | Fix |
|---|---|---|
| In the coarse sweep bit 4 weighed less than bit 3, and the fine range at coarse 31 came to 3.7 coarse steps (tt). | The dwell after bit 4 switched on (1.2 ns) ended before its switch gates and plates had settled. | The ring bench's settling per bit (0.2 to 2.5 ns) and 1 ns after a fine step. The bit weights then rise smoothly from 105 to 118 fine LSBs a coarse LSB, and a quadratic in the code through coarse 0, 1, 3, 7, 15 and 31 fits within 245 to 686 ppm. |
| Repeated dwells at one fine code differed by up to 390 ppm at tt. | The ring's slow settling after start-up (26 to 59 ppm a nanosecond over the bench's first 30 ns). | Dwells in the order A B B A, with a drift term in the fit of the fine slope. |
| Single-ended kicks of 3 fC at tap 0 gave sensitivities that jumped by a factor of three between adjacent phases, nearly all of one sign. | The phase step of a kick (about 60 fs) was only three times the fit residual (17 fs), and a single-ended kick also moves the lines' common mode, which settles over several periods. | Differential kicks of 15 fC, into tap 0 and out of tap 12. The sensitivity's mean is then 5 to 19 % of its rms and the residual 18 to 36 fs. |
| A counter chirp over both halves, 640 cycles up to 7 GHz at 2.9 ps steps, had used 6.7 CPU minutes when it was stopped (tt). | 560 transistors over 55,000 time steps. | One counter half, since the two are equal, and 192 cycles from 2.5 to 6.0 GHz at 40 steps a cycle of the top frequency (0.7 to 1.2 CPU minutes). |
| The segment's .noise stopped with no ac input, and then no noise spectrum could be written. | The input source had no ac value, and after a noise analysis the current plot holds the integrated noise. | ac 1 on the input source, and setplot previous before wrdata. |
| The analog level's run stopped on an unknown subcircuit outdiv. | The bench's cell list in the sign-off configuration lacked outdiv and outdrv. | Both added to the model bench's cells. |
| The first bias settling figure was 997 ns at tt. | The ring bench's bias deck ramps the supply over 1 us and counts the ramp. | The model bench enables the bias with the supply up and times VBP from the enable edge (36 ns at tt, 45 ns at ss). |
| At the lock code of the law fitted on the ring with its tap loads, the analog level ran at 2.3866 GHz (TDC steps adding up to 419.0 ps) at tt, 5600 ppm from the law. | The analog level's samplers, fref tree and tap buffers load the taps more than the ring bench's tap loads (5380 to 5900 ppm over the corners). | The law's constant term takes the analog level's frequency at the ring's lock code, and the lock code comes from the corrected law. The ring's start-up drift still leaves a few hundred ppm between runs. |
| The RTL run around the plant failed at once with the parameters file not found. | model.plant.run_rtl runs the cocotb test in its own folder, so a relative output folder does not resolve there. | The bench passes the run folder as an absolute path. |
| The coarse step at the lock code taken from the quadratic through the coarse sweep was 3 % (tt) and 6 % (ss) below the step measured across the lock code, and 2 % above it at ff. | Six codes that each switch one more bit on do not carry the weight of every code's own bits. | The lock-code run adds a dwell at each adjacent coarse code, and their step, less the drift that the fine steps show, is the law's coarse term. |
| With the measured coarse step in the law, the coarse residuals still followed the coarse sweep's own slope, about 220 ppm a code near the lock code at tt. | The residuals were taken against the whole quadratic, so they undid the measured step. | The residuals carry only the quadratic's square term about the lock-code run's coarse code, zero and flat there. |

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
| With its registers written one a reference edge, the run in lock carries 12 reference edges of writes and start-up handshake before the ten cycles, and grows from 121 to about 240 ns of the whole deck. | The register port is clocked by ref_in, and the written fields reach ckr through a snapshot handshake of about five edges. | Not mended. The bench's whole run reached 42.6 of a 45-minute limit at ff on a loaded machine, so the limit is 60 minutes; a preset path that loads codes and windows while the reference is still held low would save about 110 ns of the whole deck. |
| The loop bench took 50 to 58 CPU minutes a corner, 8.6 to 12.5 of them before the ten cycles on transistors, and its runs went one after another. | The ten cycles need the ring-level code run and the start with restored windows, but not the model comparison, and the start probe ran three reference cycles past the loop's first sample. | The code run goes beside the start probe and the comparison beside the run in lock, two single-threaded ngspice at a time, each reaped with wait4 so that its CPU minutes are its own. The start probe ends 9 ns after reference edge 11 (counted from 0), where a restore reaches the loop's first sample: six writes, the edge that launches the snapshot, two synchronising ckr edges and the copy, then one edge each in idle and settle. The ckr edge of that sample comes 4.4 to 5.4 ns after its reference edge, and a first tail of 2 ns ended the probe before it (6fdfaae, mended in 73d32c2). Leaving idle straight for the first step when the settle time is over would save one edge, 10 ns of the run in lock, and the logic bench passed with it, but the timing estimate's total negative slack grew from 161.4 to 163.2 ns and the sequencer's worst path from 10.25 to 10.56 ns, so the logic was left as it was (doc/runs.md section 2.2). |
| The run in lock at ss was stopped by the kernel for want of memory 25 CPU minutes in, with two other runs in lock beside it. | ngspice kept every node vector of the whole deck, about 4 GB over 240 ns. | The transistor runs save only the vectors that they write out. |
| On the logic's top the ten cycles on transistors gave correction_sign -1 at tt and ff (the phase moved 2.28 steps away at tt against 1.74 expected back), with 72 to 74 % deviation from the model. | The logic shows 16/128 on the bank from reset and loads the start codes only as the loop closes. After that coarse switch the ring ran about 1000 ppm fast for some 40 ns (tt), which acts as a frequency step. The old bench set the codes from the start of the run, 10 ns before the first reference edge. | The logic now puts written codes on the bank while the start-up writes go on, and the placement of the first sample was mended (the row on ff below). At ff after the plate keepers the ring ran within 100 ppm of the probe's prediction from its first 10 ns at the new codes, so the drift seen at tt before the keepers was not met there. |
| The ten cycles at ff gave correction_sign -1 and 76.6 % from the model in the sign-off run of d4f1cb2, and -1 and 71.7 % again at 9ca8a7c: the sample after the step read 10.8 steps below the lock point, and the phase moved further away. | The placement took the ring at the reset codes 16/128, seven coarse codes from the preset 23/134, from the tuning run's local gains, which put it 870 ppm slower than it ran (2.48802 against 2.49020 GHz) for the first 105 ns. The loop's first sample fell 7.7 steps past the lock point instead of 0.5, and the step put the next at 13.2 steps, beyond half a DCO period. The logic's counts read that as 13.2 steps ahead and raised the fine code, while the bench's nearest lock point read it as 10.8 steps behind, so the correction looked reversed. The placement also missed that the coarse code reaches the bank one ckr edge before the fine code, and that the ring takes a new code about 1.05 ns after its ckr edge. The tuning run's 1/f^2 fit is no better at the reset codes (1000 ppm fast). | COARSE and FINE cross to ckr under their own handshake, and an idle sequencer shows them (5028082), so at ff the coarse code landed at 65.5 ns and the fine at 75.4 ns instead of about 105 and 115.7 ns. With that and the 1/f^2 fit (71cbc47) ff gave +1 and 2.7 %, the sample after the step at +6.27 steps, partly because two errors of about 3.5 steps cancelled. The bench now measures the ring level at the reset, preset and lock codes and at the lock coarse with fine 128, scales the probe by those ratios and places the two landings apart, each 1.05 ns after its edge (6b2aa23). At ff the ring level's ratio of the reset to the preset codes came within 10 ppm of the whole deck's. |
| In the sign-off run of d4f1cb2 the loop bench stopped at ss with "record never holds lock for the window". | The loop locked about 55 cycles after its first sample on the logic's later gears and window step, and the settling record held 70 cycles, so the 16 cycles of the lock window did not fit. | The settling record holds 100 cycles. |
| In the same run the frequency step at tt deviated 417.5 % from the model. The first code change after the step moved the fine code from 155 to 196 at a phase error of -1.4 steps, as a whole-cycle count error would. | The bench placed the step, not the counters or the window. `place_start` placed the second reference edge modulo a DCO period, apart from the first edge's shift. At tt the first sample fell 12 steps from its wanted phase, so the first edge moved 209 ps early and the second as much late, and that reference period held 25 DCO cycles. The logic rightly saw a 24-step phase error, which the phase record, unwrapped modulo a period, does not show. In a repeat at 9ca8a7c (360.8 % at tt) cnt0 and cnt12 agreed with the counts of tap-0 and tap-12 crossings at every sample except six within 0.13 steps of their boundaries. The settling level's cnt0 boundary, where the sampling instant meets the ck12 edge (12 + 11.96 steps at tt), lies at fraction 0, the window that the logic found. | The second edge is placed on the ring's unwrapped phase from the moved first sample, so that the period holds DIVIDE cycles plus the step (commit 7053534, unit test `test_place_start_keeps_whole_cycles`). A comparison run whose ring phase, counted in crossings, leaves the record by half a cycle now fails (`check_whole_cycles`). The run in lock places its start with the same function. Frequency step 2.0 % at tt, 1.5 % at ss and 4.2 % at ff (doc/runs.md section 2). |

## 13. Sizing under the kit's start-up settings

| Failure | Cause | Fix |
|---|---|---|
| The sizing tables and the bias, header and injector currents in the size comments came from ngspice runs without the kit's start-up settings. | The tables were made before the project's runner gave ngspice `benches/spiceinit`. Without `ngbehavior=hsa` a w=W nf=N device takes the model bin of its whole width, while with it the device is exactly N fingers of W/N (w=12 nf=4: 521.1 uA against 4 x 130.3 uA at 0.9 V, tt). | Every sizing deck runs through `gmid.simulate`, which fails unless the deck's echo shows `ngbehavior=hsa` and `ng_nomodcheck`, with a unit test. Tables regenerated (tt unchanged, ss and ff 1 um fingers up to 14 % in subthreshold, delays within 0.8 %); bias and segment comments updated (doc/runs.md section 6). |
| With the settings the bias core carries 10.4 uA and the replica 136 uA at tt, not 10.6 and 145 uA, and a header finger 68 uA, not 72 uA. | The replica (w=10 nf=2) and the core's multi-finger devices ran on the bin of their whole width before. | Comments updated; the mirror ratios now hold as drawn, because each multi-finger leg is its unit fingers. Bias power 0.285 mW. No size changed. |
| The bias leg switches XMT9 and XMT2, the legs on at AMP 100, drop 32 and 34 mV at tt and 56 and 61 mV at ss, not under 10 mV; XMT0 and XMT1 are scaled alike. | The switches are single fingers, so the settings do not cause it. Their sources sit at the leg voltage (0.77 V at tt), and body effect leaves them little overdrive. | The switch comments now give the measured drops; no size changed, since the legs stay saturated and the mirror current is kept. |
| The injector tail XMT3 gives 0.55 mA at the replica's drain voltage but 0.40 mA at the 0.3 V of headroom that FL9 finds at tt, so XMI1 steers less than its comment's 0.55 mA in the running ring. | The tail's headroom (FL9), not the settings. Twelve segments at about 68 + 68 + 68 + 403 uA make 7.3 mA, close to the ring's 13.2 mW at tt in the sign-off run of ed3b8a6. | Open for the ring owner (FL9). |
| XMN1's cited table point, 2.8 uA/um at the 0.7 V crossing, gives 34 uA, while the device carries 41 to 54 uA there. | The table holds a 1 um finger, and XMN1's fingers are 3 um wide with their own bin. gm/ID (16.8 to 17.3) and the 1 mA at 1.05 V hold. | Open for the ring owner; the comment is unchanged. |
| The retimer's local clock inverter (xp0, xn0) cited 33 ps into 5 fF at wn 0.64, ss, while that point reads 49 ps and its own width 0.42 reads 67 ps. | A wrong table point, in the old tables as in the new. | The comment cites wn 0.42 (67 ps). Open for the retimer owner whether 67 ps is enough. |
| In the analog level's context at tt, FL0 and FL12 reach the retimer 3.3 and 2.2 ps after CK0 on a rising fref, and the dummy leaves lead FL0 by 3.5 ps, against the TDC comments' 0.3 and 0.1 ps. | FL0 carries the retimer's two input gates and the 5 fF wire of `pll_analog`, FL12 one gate and 5 fF, which the pads do not copy. | The pad and dummy comments now give the measured skews; no size changed. The TDC bench loads its taps as the analog level does, so its steps and DNL include this skew. |

## 14. Sampler repair (study branch saff2)

The repaired sampler below was designed and measured on the study branch saff2 (its last commit d311331, kept in the history by a merge that takes none of its files). It is not in the design yet: its decision time and power rows are missed, the TDC's mismatch sample 1 still misses the DNL row, and the loop and model benches have not run with it, so analog/saff.spice is still the former sampler.

The sampler is a StrongARM latch with a PMOS input pair. At the taps' crossing (0.69 V) the pair has
1.1 V of gate drive and runs in strong inversion (gm/ID 4 at 31 uA/um, pfet L 0.15, tt), so the pair
itself, not a path beside it, carries the decision. A copy of the pair, the dummy pair, conducts while
the sampler resets, so each tap carries one formed channel in either clock phase. The reset holds the
tail, drain and latch nodes at VSS. A NOR of CK and CK delayed by four inverters (CKL) keeps the
sampler deciding for about 0.2 ns after CK falls, and a cross-coupled pfet pair from its own switch
joins the latch about 0.15 ns after the decision starts. Two inverters on each latch node drive a NOR
set-reset latch, because the latch nodes rest low. Figures are from the sampler bench (doc/runs.md
section 13).

| Failure | Cause | Fix |
|---|---|---|
| Input-referred offset up to 503 mV (240 mV rms, 96 samplers, seed 1, tt), so 8 of 10 TDC mismatch samples stopped on a garbled word. | The NMOS pair ran in weak inversion at 0.69 V, carrying a few uA, while each clocked regeneration path carried about 210 uA; the paths' and latch nfets' mismatch reached the input almost whole. | PMOS pair in strong inversion and no clocked path beside it. Over 32 samplers with the kit's mismatch (the bench's seed 1): 38.4, 40.3 and 38.4 mV largest, 19.5, 19.6 and 19.9 mV rms at tt, ss and ff. |
| The offset stays near 20 mV rms, not a few mV. | The pair's own Vth mismatch. Doubling the pair's width took a prototype from 16.6 to 12.8 mV rms (32 samplers by hand, tt), so the pair gives about 15 mV rms at w 1 and the latch about 7 mV. A few mV needs about ten times the gate area, and the tap's load follows the area. | Open (`sampler_offset` in the pending list). The pair is held at w 1, L 0.15 so that the input load stays at the former sampler's. |
| Input capacitance 2.41 fF with the clock high and 1.61 fF with it low, and edge charges of +1.35 and -1.12 fC at the crossing (former sampler, the bench's load and kickback runs by hand, tt). | The pair's channel formed only while the clock was high, and its tail floated during the reset. | Dummy pair on the other phase, tail held at VSS in reset. 1.82 and 1.84 fF at tt (difference 0.023 fF, 0.018 and 0.025 fF at ss and ff); net charge of an edge under 0.004 fC at every corner; the largest charge within an edge, before the dummy's opposite edge returns it, 0.55, 0.56 and 0.56 fC at tt, ss and ff. The tail no longer keeps the last input's level. |
| The PMOS latch alone left 1 mV unresolved at the end of a 0.5 ns clock pulse (OP 0.58 V, ON 0.90 V at tt, by hand). | Once the drains rise, the pair's current falls, and the pfet latch is degenerated by the pair in triode. | A cross-coupled pfet pair on its own switch, enabled about 0.15 ns after the decision starts, and the decision kept running about 0.2 ns after CK falls (NOR with CKL). |
| A prototype with one inverter on each latch node and a NAND latch decided 1111010 where 1010010 was expected, at 5 mV about its thresholds. | The set-reset latch's state loaded the latch nodes through one inverter, and the decision followed the last one. | Two inverters on each latch node, and a NOR latch for the active-high set and reset. |
| The regeneration pair on the undelayed clock put a threshold beyond +-600 mV at tt (planted fault `regeneration_undelayed`). | The pair pulls both latch nodes up before the input pair has set them apart, so its own mismatch decides. | The pair's switch takes CKBD, four inverters after CKB. The fault stays planted against sampler_offset. |
| The bench's first run stopped with Q at 1.39 V when read 0.93 ns after the edge. | A level 0 mV from a threshold takes the latch about 0.9 ns to resolve. | The bench reads Q as the TDC bench does, 50 ps before the next edge 1.52 ns later. |
| Clock to Q at 1 mV about each threshold takes up to 833 ps at tt and 1072 ps at ss (645 ps at ff), against about 0.4 ns for the former sampler at 5 mV. | The pair's current at the crossing is about 31 uA a side, against 210 uA in each former path. | Open (`sampler_decision` in the pending list). Q still settles before the TDC bench reads it. |
| A sampling cycle takes 346 fJ at tt (about 0.83 mW for 24 samplers at 100 MHz) against 86 fJ before. | The two delay chains with their 3 and 5 fF loads, the dummy pair's own charge and the NOR's output switch every cycle. | Open (`sampler_power` in the pending list). The CK pin's load is kept at 6.4 fF, so the tree and the retimer leaf pads need no change. |
| With the repaired sampler, mismatch sample 1 of the TDC bench at tt runs to its end but gives a DNL of 0.535 LSB (steps 9.66 to 27.41 ps), against 0.080 LSB without mismatch. | Not separated. The steps spread about twice as much as the DC offsets explain; the pair's integration of about 0.15 ns before the regeneration pair joins may turn mismatch into a sampling-time spread on moving taps. | Open (`tdc_dnl` in the pending list). A bench figure on moving taps (the threshold's time on tap sines) would show it. |

## 15. Run in lock started in lock

The loop bench's ten cycles on transistors start with the logic replaying the restore that the
settling level wrote through the register port, and with each of the first two reference edges
aimed in ngspice's shared library as the ring runs (`doc/runs.md` section 14.1).

| Failure | Cause | Fix |
|---|---|---|
| The run held 3.8 GB, against 2.3 GB for the same deck in batch. | The session's `delete all`, which clears the last halt, clears the saves too, so every one of the deck's 10,706 vectors was kept. The TDC bench's session had the same fault (2.2 to 2.7 GB a run). | The session gives the deck's save list again before each run or resume: 2.47 GB for the run in lock, 1.37 GB for a TDC run. |
| The first run stopped at the seventh edge of the train of twelve, "set too close to the one before". | The spacing check asked for two pulse widths (10 ns) between edges set 10 ns apart, and rounding of the sums put one a few femtoseconds short. | An edge needs only the previous pulse to have fallen (pulse width and two ramps). |
| The model comparison on transistors deviated 10.7 % at tt, the model's phase drifting 0.025 steps a cycle before the first code change against 0.007 measured. | The ring's frequency at the codes was taken over the first reference cycle, in which the samplers' first kick after the quiet start makes the ring run about 30 ppm fast. | It is taken from the second to the fifth sampling, before the first code change lands, which the bench checks: 8.5 % at tt. |
| A replay word could pair a clock edge with a data change of the same instant, whose order the logic saw is unknown. | The recorded inputs change at ngspice's time points, and two bridges can switch on the same one. | The replay writer stops on a rising ckr, ckdiv or ref_in that falls on a data bit's change. Clocks and reset changing together are taken together, as every flop reads the values before them. |

## 16. Sign-off cost

The ring, retime, model and output benches were made cheaper with every figure kept (`doc/runs.md`
section 14.2). The failures met on the way are listed below.

| Failure | Cause | Fix |
|---|---|---|
| With the ring's direction kicks as B sources, the forward start ended with 0.45 V of swing against 1.25 V (backward_runs still 0). | A B source's `pwl()` extends its last segment past its last point, so each kick gate ran down to about -637 V after its last pulse. | A flat point at 1 s ends each kick's table; a unit test holds the source's text. |
| Resolution runs on the synchroniser's first clock edge moved mtbf_years from 1.04e37 to 6.13e36 at tt (tau 24.92 to 25.03 ps). | The earlier edge's first stage starts from another state, and the fit moves with it. | Left out; the resolution runs keep the second edge. |
| The memory watch's unit test read 299.9 MB for a 300 MB child in the first .ci/run of f697479. | The test runner's own size moved between the baseline call and the reading. | The runner's size at the start of each watch is taken out of the reading, and the reading is held within 2 % of the sizes that the children report for themselves, each at least its block. |

## 17. Sampler bench

The sampler bench finds each sampler's decision instant on tap sines and its DC offset by bisection
in one transient (`doc/runs.md` section 15). The failures met while building it are listed below.

| Failure | Cause | Fix |
|---|---|---|
| A sampler read 1 at a shift of 208.23 ps on the first edge and 0 down to 207.6 ps on every later edge (tt), so its check at the turn failed. | The first decision after the operating point does not start from the state that a reset leaves. | A lead edge whose read no search uses. |
| Read on the first edge after each level step, 3 of 32 samplers of the design then failed the decision pair at 1 mV (tt), one having read 0 at 150 mV where the search with held levels puts its threshold at 146.8 mV. | The sampler's tail floats while the clock is low and keeps the charge of the last level (section 9). | Each level is held for one edge and read on the next, as in the offset study. The sines need no hold, since every tap period charges the tail to the same peak. |
| The cycle energy of the sampler of the design at 1 mV with the clock held high for 3 ns was 138 fJ in the bench's load deck and 86 fJ in the study branch's deck with the same header (tt); its supply drew 4.5 uA and 0.02 uA while the clock was high. | The figure hung on how the 1 mV decision resolved while the clock stayed high; why the two decks differ was not separated. | The energy is taken from a sampler at 20 mV on one 0.5 ns pulse, with Q switching: 127.5 fJ at tt. |
| With the study sampler the shift bisection ended at the top of its span (282.7 ps after the source edge), because the span was centred on the CK pin's crossing. | That sampler decides about 150 ps after its CK pin's 50 % point (clock inverter, pulse-stretch NOR and delayed regeneration). | The run without mismatch spreads its eight samplers over one tap period on one edge and centres the span on the turn they show. |
| At ss, samplers 12 and 15 of the design did not switch Q at 1 mV about the thresholds found, and the bench stopped. | The threshold moves by about 1 mV with the previous edge's level and decision (sampler 12: 23.0 to 23.5 mV after a 1 at 40 mV, 24.0 to 24.5 mV after a 0 at 0 mV), while one sampler alone resolves 0.5 mV within the pulse. | The bench counts such samplers (decision_1mv_missed) and prints no decision time where any missed, so `sampler_decision` is unmeasured at ss (pending list). |

## 18. TDC timing budget

A TDC bin edge is the instant at which sampler k decides tap k against tap k+12 on the edge of
leaf k mod 12. It moves with the ring's tap crossing, with the leaf's arrival at the sampler and with
the sampler's own decision instant against its CK pin, which holds its DC offset over the taps'
slope and the timing of its clock path and integration window. The taps' differential crosses at
19.0 mV/ps at tt (two taps of 0.631 V at 2.4 GHz, the sampler bench's sines), and at about
17.3 mV/ps with the swing that a buildable line allows (design review OL1).

With a step of 17.4 ps and 0.08 LSB of DNL measured without mismatch, the largest of 240 DNL values
(ten mismatch samples of 24 steps) stays under 0.5 LSB with about 90 % odds when each bin edge moves
by at most 1.5 ps rms. The budget below shares that spread between the sources. Measured figures are
at tt unless a corner is named; the runs are in `doc/runs.md` sections 15, 16, 18 and 19.

| Source | Allowed (ps rms) | Measured | What it takes | Row or print |
|---|---|---|---|---|
| Sampler input pair, DC offset over the slope | 0.6 (11.4 mV rms at 19.0 mV/ps, 10.4 mV at 17.3) | sampler of the design 197.9 mV rms (10.4 ps); study sampler of d311331 18.1 mV rms (0.95 ps) | A_VT of a pfet pair 7.0 mV um in strong inversion at L 0.15 (`mismatch_vt_tt.csv`): 10 mV rms from the pair alone needs W of about 3.4 um at L 0.15, about 3.7 fF of gate a side | `sampler_offset` (largest, 40 mV) |
| Sampler clock path and integration window | 0.8 | sampler of the design 1.7 to 2.3 ps rms beyond its offset's share at tt, ss and ff; study sampler 2.26 ps rms (its delayed regeneration behind minimum inverters) | a minimum inverter (wn 0.42) into 10 fF spreads 1.8 ps rms on the tree's edge and one of wn 3 about 0.3 ps (`mismatch_delay_tt.csv`), so the decision path holds no stage below wn 3 | `sampler_spread` (1.0 ps rms for the sampler with its own leaf) |
| fref tree, leaf and the levels above it | 0.7 | the tree of the design (treebuf at every level) spreads its sampler leaves by 0.73, 0.98 and 0.52 ps rms at tt, ss and ff over 48 trees, and TDC mismatch samples 1 to 3 give it 0.33, 1.33 and 0.55 ps rms | halves and quarters on a stage twice a leaf (wn 12, wp 24) gave 0.40, 0.53 and 0.29 ps rms and 487 uA at 100 MHz for the tree at tt against 449 on branch tree (6339203), which is not in the design (section 19) | tree bench on branch tree |
| Ring tap spacing | 0.3 | 0.024 to 0.032 ps rms in TDC mismatch samples 1 to 3 | nothing beyond the ring's own sizes | TDC bench `spread_ring_ps` |
| All together | 1.5 | 1.26 from the shares allowed | | `tdc_dnl` |

The sampler row takes the instant against its own leaf's input, so the leaf's 0.25 to 0.49 ps rms
is counted in both the sampler's and the tree's figure. The tap load stays at most about 15 fF and
the same in both reference phases: each tap carries two sampler inputs and the tap buffers' or
tapload's coupled input pair (2.76 fF at tt). A sampler whose inputs load 3.7 fF of gate a side
keeps the tap near 10 fF only if a dummy pair holds the same channel in the other clock phase,
which `sampler_cin_phase` checks. The sampler of the design meets neither of its two shares and
loads each tap by 3.2 fF with the clock low and 4.8 fF with it high (`signoff/pending`).

## 19. Tree and tap buffer changes held back

Two changes were built on their own branches and each passed its own benches, but together they
were not taken into the design. The fref tree with its halves and quarters on a stage twice a leaf
(branch tree, 6339203) meets its 0.7 ps rms share at every corner, and the tap buffer that takes tap
0 against tap 12 through a PMOS pair on coupled gates (branch tapcm, b982d45) moves the output edge by
0.053, 0.069 and 0.026 ps for a 5 mV common-mode step at tt, ss and ff against 0.2. With both merged
(9502761, `doc/runs.md` section 20) three rows of the specification that the design meets were
missed at ss: det_jitter 4.23 ps against 4, capture_errors 1 against 0 and fine_lsb 162.2 kHz
against 150.

| Failure | Cause | Fix |
|---|---|---|
| det_jitter, capture_errors and fine_lsb missed at ss with the new tree and tap buffer together. | The tap buffer alone (b982d45, without the new tree, branch tapcm at 640d20e) gives det_jitter 4.258 ps at ss against 3.539 with the former buffer in the same hands' rerun, with capture_margin 150.5 ps and no count errors, so det_jitter follows the tap buffer; the output periods dip about 1.9 ps 0.4 to 0.8 ns after each fl0 edge with either buffer, so the taps' common mode is not that pattern's cause. The rest is not separated: the tap buffer changes the taps' load and the delay from tap to CK, the tree the delay from fref to FL0 and FL12, and no run has taken them one at a time in the loop, retime and ring benches at ss. | Open. Both stay on their branches, and the open parts stand in `signoff/pending` (edge_spread, tap_common_mode). |


## 20. Coarse bank carries

| Failure | Cause | Fix |
|---|---|---|
| A chip locked next to the coarse bank's major carry (coarse 15, fine near its upper rail) lost lock at the track re-centre and ran band search again: lock low for 3.55, 3.73 and 3.56 us at tt, ss and ff, the output stepping through coarse 8, 12, 14, 15 and 16 (logic bench case `recentre_up_across_carry`, and `recentre_down_across_carry` the other way, on branch carry at 870659b). | The bank was binary in its caps but not in what hung on their plates. Bit 0's switch, keeper and strap left more capacitance a unit in series with the cap when off than the wider bits' did, so C1 to C4 were 2.033, 4.108, 8.279 and 16.64 times C0 at tt and the step from 15 to 16 was 1.22 times bit 0's (1.18 at ss, 1.27 at ff; `sizing/coarse_bank.py` at 25fc811). The re-centre moves fine by the one step that band search measured beside the carry, so it landed 21 to 29 LSB off. Lock stayed high for a few cycles after it, so the codes of those cycles went into the history and the held pair was off too. The logic bench's plant had a smooth coarse law through codes 0, 1, 3, 7, 15 and 31, none beside a carry, so no case crossed one. The ring bench's least fine_over_coarse (1.548 at ss, section 11) came from the same steps. | Each coarse bit is 2^k copies of one unit cell: a 6.6 fF cap, two 1 um switch fingers around its own plate stripe, a minimum keeper with its own plate stripe (line stripes shared) and a 0.2 fF strap. The step from 15 to 16 is now 1.0001, 0.9950 and 1.0098 times bit 0 at tt, ss and ff (b018ab3). The ss and ff departures come from the kit's model of each bit's switches as one multi-finger device: at ff with every unit a device of its own the bank is binary to 1e-4, at about three times the CPU. The lock monitor pauses its code history after a move by the coarse step until 16 valid samples in a row fall within 2 steps (c9dcba0). The plant places every coarse code by the bank table of its corner. |
| The first unit cell, with every keeper on line stripes of its own, moved the ring 0.3 % slower at tt, its lock code from 13 to 12, and fine_lsb to 155.5 kHz against 150 (ring bench, `ring_unit`, doc/runs.md section 21.1). | The unshared line stripes added fixed load on the line, and at code 12 the sweep measures fine 0 just after bit 3 turns on, while the frequency still falls about 2 MHz a nanosecond, so its fine range read 39.6 MHz against 37.0 at code 13. | Neighbouring keepers share their line stripe and keep a plate stripe each, which puts the fixed load back near the former one: lock code 13/115, fine_lsb 147.4 kHz (b018ab3). The sweep's transient after a heavy bit turns on is not mended; it now sets the least fine_over_coarse, at code 25. |
