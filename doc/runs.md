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

Not run yet.

## 6. Sizing tables under the kit's start-up settings (make sizing)

Not run yet.

## 7. Model bench by hand (signoff sim)

The model bench (`python3 benches/pllbench.py model`) was run with `signoff sim` on a copy of the
sign-off configuration, one corner at a time, at commit 21ce8d5 of branch model (the logic with its
four-cycle sample-to-code pipeline). Each run measures the ring, the analog level, one counter half and
the bias on schematics, writes `tests/cases/model_<corner>.json`, and closes the RTL around the fitted
plant under Icarus. The table gives the figures of the rows.

| Corner | cold_lock_us | relock_us | bw_mhz | peaking_db | jitter_rms_ps (TDC, DCO, fine) | counter_margin_pct | norm | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 3.05 | 0.45 | 1.499 | 0.91 | 1.21 (1.04, 0.23, 0.57) | 63.1 | 37 | 5.1 |
| ss | 3.31 | 0.39 | 1.467 | 0.92 | 1.23 (1.03, 0.21, 0.64) | 29.3 | 33 | 4.7 |
| ff | 2.98 | 0.49 | 1.494 | 0.91 | 1.22 (1.04, 0.30, 0.56) | 104.5 | 38 | 5.0 |

The measured inputs behind them are given in the next table. The frequencies are those of the ring with
its tap loads, and the coarse step is measured across the lock code. The lock code comes from the law
after its constant term is moved to the analog level's frequency (5380 to 5900 ppm lower than the ring
with its tap loads at the same codes).

| Corner | Highest ring frequency | Counter limit | Fine LSB at 2.4 GHz | Coarse step | Lock code | TDC steps | Tap buffer, retimer delay | Bias settling | L(1 MHz) simulation, analysis | 1/f^3 corner |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.7224 GHz | 4.44 GHz | 140.1 kHz | 17.73 MHz | 14/131 | 17.27 to 17.46 ps | 12.21, 6.03 steps | 36 ns | -116.0, -129.2 dBc/Hz | 166 kHz |
| ss | 2.6116 GHz | 3.38 GHz | 154.6 kHz | 22.23 MHz | 7/197 | 17.20 to 17.49 ps | 15.23, 7.84 steps | 45 ns | -116.7, -127.7 dBc/Hz | 117 kHz |
| ff | 2.8551 GHz | 5.84 GHz | 136.0 kHz | 13.18 MHz | 24/148 | 17.31 to 17.50 ps | 9.60, 4.75 steps | 27 ns | -113.9, -130.3 dBc/Hz | 219 kHz |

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
