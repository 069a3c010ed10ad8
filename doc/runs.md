<!-- ------------------------------------------------------------------------------------------
     runs.md   results of the sweeps that run outside CI
     ------------------------------------------------------------------------------------------ -->

# tolringclock runs outside CI

Sweeps that take longer than CI allows are make targets. Their results are recorded here, failures too.

## 1. TDC bisection (make tdc)

The TDC bench runs the ring at a fixed code near 2.4 GHz with the schematic samplers and finds each of
the 24 transitions by one bracketing run and four bisection runs of 24 aimed reference edges. The table
gives the runs made so far.

| Run | Corner | Result | CPU minutes |
|---|---|---|---|
| `signoff sim` of the tdc bench, no mismatch | tt | step_max_ps 18.70, dnl_max_lsb 0.083, steps 16.03 to 18.70 ps, DCO at 2.4137 GHz, resolution 1.66 ps | 19.4 |
| the same bench by hand with the first mismatch sample's header (seed 1) | tt | failed: garbled sampler words, first on the edge after start-up (14 ones), then at a ring phase near 262 ps where sampler 11 read 1 one step late on three edges | 3.6 |

The mismatch failure points to a sampler offset or memory effect and is open. ss and ff were not run.
The tdc_step and tdc_dnl rows stay in `signoff/pending` until the bench is robust enough for CI.

## 2. Loop bench by hand (signoff sim)

The loop bench was run outside the sign-off run with `signoff sim` at each corner while it was built,
at most three benches side by side. The table gives the last run of each corner. In these runs the
settling run started from the tuning run's preset fine code (151 at tt, 76 at ss, 90 at ff), before
the bench moved its start to the probe's estimate of the lock code.

| Corner | Settling run (behavioural level) | Run in lock (whole transistor deck, 11 cycles) | CPU minutes |
|---|---|---|---|
| tt | lock in 0.26 us from +12.0 steps, codes 14/124 | count errors 0, sign +1 (0.76 step against 1.01 expected), det. jitter 6.8 ps, 23.5 mW | 24.8, run in lock 16.5 |
| ss | lock in 0.41 us from +12.1 steps, codes 8/57 | count errors 0, sign 0 (-0.18 step against 0.98 expected), det. jitter 7.3 ps, 23.5 mW | 25.6, run in lock 16.9 |
| ff | lock in 0.26 us from +12.1 steps, codes 25/52 | count errors 0, sign +1 (1.68 steps against 1.00 expected), det. jitter 6.0 ps, 24.5 mW | 30.1, run in lock 20.1 |

A settling run from the probe's lock-code estimate (14/123) at tt, by the same bench code, locked in
0.24 us.

## 3. Settling run with transistor samplers, tree, tap buffers and retimers (make settle_transistor)

Not run yet.

## 4. Ten cycles in lock at 200 steps a DCO cycle (make lock_200)

Not run yet.

## 5. Crossing corners (make crossings)

`make crossings` writes `build/crossings.toml`, which includes the sign-off configuration and adds the
two crossing corners below, and runs `signoff sim build/crossings.toml ring retime outdiv --corner
ss_cold,ff_hot -j 1`, so the six runs go one at a time. The passives and the line follow the process
as in the locked corners. The table gives the corners.

| Corner | Process | Supply | Temperature | Res and cap | line_q, line_c |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | 10, 1.1 |
| ff_hot | ff | 1.71 V | 125 C | low | 12, 0.9 |

The run was made once on branch faults at 828871e, whose analog netlists and benches are those of
7a95258, on 2026-12-21. The table gives every figure that the three benches printed, schematics with
estimated wire loads, judged against the specification's limits.

| Bench | Figure | Limit | ss_cold | ff_hot |
|---|---|---|---|---|
| ring | f_low_ghz (range_low) | at most 2.34 | 1.991, met | 2.262, met |
| ring | f_high_ghz (range_high) | at least 2.46 | 2.670, met | 2.779, met |
| ring | fine_over_coarse (fine_overlap) | at least 1.5 | 0.0046, **missed** | 2.606, met |
| ring | fine_lsb_khz (fine_lsb, set at tt) | at most 150 at tt | 115.1, not judged | 168.0, not judged |
| ring | backward_runs (ring_direction) | 0 | 0, met | 1, **missed** |
| ring | bias_settle_ns, lock_coarse, lock_fine, ring_power_mw | no row | 998, 10, 6, 6.96 | 996, 21, 165, 19.18 |
| retime | capture_margin_ps (capture_margin) | at least 50 | 135.1, met | 166.5, met |
| retime | count_errors (capture_errors) | 0 | 0, met | 0, met |
| retime | mtbf_years (ckr_mtbf) | at least 10 | 3.3e5, met | 7.3e36, met |
| outdiv | modes_ok (out_modes) | 4 | 4, met | 4, met |
| outdiv | duty_err_pct (out_duty) | at most 5 | 0.69, met | 1.15, met |
| outdiv | runt_pulses (out_glitch) | 0 | 0, met | 0, met |
| outdiv | en_low_edges, outdiv_power_mw | no row | 0, 4.77 | 0, 5.25 |

The CPU minutes that each bench printed are given below. The six runs took 37.9 CPU minutes in all
(38.1 minutes of wall time).

| Bench | ss_cold | ff_hot |
|---|---|---|
| ring | 8.2 | 9.8 |
| retime | 7.2 | 6.7 |
| outdiv | 2.8 | 3.1 |

At ss and -40 C the ring does not settle into a clean forward wave. It draws 6.7 to 7.1 mW at every
code, its three starts end forward with tap 6 behind tap 0 by 0.154, 0.316 and 0.235 of a period
(0.25 in a clean forward wave) at swings of 0.76 to 1.13 V, and its tuning table is irregular. Coarse
steps at fine code 0 run from 2.8 to 55.1 MHz, and at coarse code 12 fine codes 0 and 255 give 2.3321
and 2.3318 GHz, which sets the fine_overlap figure. The cause is not found.

At ff, 125 C and 1.71 V the backward start is still turning backward at the end of its 16 ns run
(tap 6 behind tap 0 by 0.750 of a period, swing 1.09 V), so the direction stage did not reverse an
established backward wave within the run. The symmetric and forward starts end forward at 1.36 V.

The fine LSB row is set at the typical corner, so its figures here are printed and not judged.
signoff sim prints that row as missed at ff_hot only because `--corner` replaces each row's corners.
At ss_cold the retimer's logic clock was high for only 1.74 ns in the first 100 MHz cycle. CKR rose at
3.37 ns from its power-up state, fell at 5.11 ns and rose again with the retimed reference edge at
6.70 ns. No row judges that first cycle.

The third crossing that the specification names, passives against transistors, was run for the ring
bench alone with `make crossings CROSSINGS=ss_rc_low,ff_rc_high CROSSING_BENCHES=ring` on branch
faults at 3389102 with the Makefile of the commit after it (ring netlists and bench as at 7a95258, and
model/measure.py only grown by new functions). The corners keep the supply and
temperature of the locked ss and ff corners and take the other passives, as the next table gives.

| Corner | Process | Supply | Temperature | Res and cap | line_q, line_c |
|---|---|---|---|---|---|
| ss_rc_low | ss | 1.71 V | 125 C | low | 12, 0.9 |
| ff_rc_high | ff | 1.89 V | -40 C | high | 10, 1.1 |

The ring bench printed the figures below. The two runs took 19.1 CPU minutes.

| Figure | Limit | ss_rc_low | ff_rc_high |
|---|---|---|---|
| f_low_ghz (range_low) | at most 2.34 | 2.262, met | 2.022, met |
| f_high_ghz (range_high) | at least 2.46 | 2.756, met | 2.708, met |
| fine_over_coarse (fine_overlap) | at least 1.5 | 2.475, met | 0.799, **missed** |
| fine_lsb_khz (fine_lsb, set at tt) | at most 150 at tt | 165.8, not judged | 135.2, not judged |
| backward_runs (ring_direction) | 0 | 1, **missed** | 0, met |
| bias_settle_ns, lock_coarse, lock_fine, ring_power_mw | no row | 997, 21, 145, 17.45 | 996, 11, 85, 10.20 |
| CPU minutes | | 8.3 | 10.8 |

At ss_rc_low the backward start again ends backward (swing 1.07 V), as at ff_hot. At ff_rc_high the
three starts end forward at about 0.98 V and the ring draws 10.0 to 10.2 mW. Its coarse steps at fine
code 0 run from 6.8 to 29.7 MHz, and at coarse code 20 the fine range of 21.5 MHz is 0.80 of the
26.9 MHz step beside it.

Both fine-overlap misses (ss_cold, ff_rc_high) came with res high at -40 C and a ring power of 7 to
10 mW, and both direction misses (ff_hot, ss_rc_low) with res low at 125 C and 1.71 V and a ring power
of 17 to 19 mW. A ring current that follows the bias resistors across the res corner and temperature
would fit both, but that is suspected and not checked.

The TDC and model benches were left out of these runs, and the retime and output-divider benches
were not run at the passives crossing.

## 6. Sizing tables under the kit's start-up settings (make sizing)

Not run yet.

## 7. Model bench by hand (signoff sim)

The model bench (`python3 benches/pllbench.py model`) was run with `signoff sim` on a copy of the
sign-off configuration, one corner at a time, at commit d95ef2a of branch model (the logic with its
four-cycle sample-to-code pipeline). The same bench at commit 1bba3d4 gave the same figures, with CPU
minutes of 5.5 to 5.8 while more benches ran beside it. Each run measures the ring, the analog
level, one counter half and the bias on schematics, writes `tests/cases/model_<corner>.json`, and closes
the RTL around the fitted plant under Icarus. The table gives the figures of the rows.

| Corner | cold_lock_us | relock_us | bw_mhz | peaking_db | jitter_rms_ps (TDC, DCO, fine) | counter_margin_pct | norm | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 3.18 | 0.50 | 1.499 | 0.91 | 1.21 (1.04, 0.23, 0.57) | 63.1 | 37 | 4.7 |
| ss | 3.34 | 0.44 | 1.467 | 0.92 | 1.23 (1.03, 0.22, 0.64) | 29.3 | 33 | 4.6 |
| ff | 3.08 | 0.50 | 1.441 | 0.93 | 1.21 (1.02, 0.30, 0.56) | 104.5 | 37 | 4.6 |

The measured inputs behind them are given in the next table. The frequencies are those of the ring with
its tap loads. The lock code comes from the law after its constant term is moved to the analog level's
frequency (5380 to 5900 ppm lower than the ring with its tap loads at the same codes).

| Corner | Highest ring frequency | Counter limit | Fine LSB at 2.4 GHz | Coarse step | Lock code | TDC steps | Tap buffer, retimer delay | Bias settling | L(1 MHz) simulation, analysis | 1/f^3 corner |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.7224 GHz | 4.44 GHz | 140.1 kHz | 17.16 MHz | 14/128 | 17.29 to 17.44 ps | 12.22, 6.04 steps | 36 ns | -115.9, -129.2 dBc/Hz | 141 kHz |
| ss | 2.6116 GHz | 3.38 GHz | 154.6 kHz | 21.00 MHz | 7/189 | 17.21 to 17.51 ps | 15.23, 7.85 steps | 45 ns | -116.6, -127.7 dBc/Hz | 111 kHz |
| ff | 2.8551 GHz | 5.84 GHz | 136.0 kHz | 13.47 MHz | 24/150 | 17.31 to 17.48 ps | 9.60, 4.75 steps | 27 ns | -113.9, -130.3 dBc/Hz | 220 kHz |

The counter limit re-checks the 3.1 GHz at ss that an earlier counter-only deck gave without the kit's
start-up settings. Under those settings one counter half, clocked by a square wave behind 50 ohm whose
period shrinks over 192 cycles from 2.5 to 6.0 GHz, counted every edge up to 3.38 GHz at ss (state read
5 ps before the next clock edge). The chirp passes every path of one and four clock periods many times,
but the carry into the top bits only where the count rolls over. The TDC steps are a short estimate,
the spacing of the tap-pair crossings less the skew of the fref tree's leaves over three reference edges,
without the samplers' own offsets; the TDC bench's bisection judges the TDC rows. The phase noise is an estimate: the
sensitivity comes from 20 differential kicks of 15 fC between taps 0 and 12, and the noise from `.noise`
of one segment at 24 bias points of the cycle plus the line's series loss. It leaves out the bias
generator's noise and the common-mode path from a single-ended current to phase. A repeat of the
kick run at tt with kicks of 30 fC gave an rms sensitivity within 0.1 % of the 15 fC run's.
