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
