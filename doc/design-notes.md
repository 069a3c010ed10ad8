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
