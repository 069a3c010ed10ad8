<!-- ------------------------------------------------------------------------------------------
     runs.md   results of the sweeps that run outside CI
     ------------------------------------------------------------------------------------------ -->

# tolringclock runs outside CI

Sweeps that take longer than CI allows are make targets. Their results are recorded here, failures too.

## 1. TDC bench (tdc, in the sign-off configuration)

The TDC bench starts the ring forward at a code near 2.34 GHz, checks before the first reference edge
that the wave runs forward at a settled swing and frequency, and finds each sampler's 0 to 1 transition
with one bracketing run and four bisection runs of 24 reference edges about 1.5 ns apart. The table
gives every run of the bench made on this branch, with the bench's commit. Runs by hand used
`python3 benches/pllbench.py tdc` with the corner's header from a sign-off run and the kit's start-up
settings. The two first runs by hand ran the bench of e22011d before its decision record was added.
The machine's load average was 5 to 12 on 8 cores, so CPU minutes are under load. Commit 5dbf4c5 only
drops an unused kit inverter from the bench's cell file after these runs.

| Run | Corner | Commit | Result | CPU minutes |
|---|---|---|---|---|
| by hand | ff | e22011d | 2.3399 GHz at code 27/210, step_max_ps 19.47, dnl_max_lsb 0.092, resolution 2.12 ps | 22.4 |
| by hand | tt | e22011d | 2.3397 GHz at code 17/77, step_max_ps 19.52, dnl_max_lsb 0.095, resolution 2.00 ps | 22.0 |
| `signoff sim build/tdc_ss.toml tdc --corner ss --samples 0` | ss | e22011d | 2.3398 GHz at code 10/55, step_max_ps 19.23, dnl_max_lsb 0.092, resolution 1.72 ps | 20.3 |
| by hand, mismatch sample 1 (seed 1) | tt | e22011d | stopped: its tuning deck held one more instance than its measuring deck and was another sample (2.3314 GHz at 17/77, then 2.3284 GHz at the 17/101 that tuning gave) | 11.2 |
| by hand, mismatch sample 1 (seed 1) | tt | 6672f6f | failed in the bracketing run: word 010000000000011111111111 at a ring phase of 307.28 ps, samplers 0 and 1 both wrong | 4.4 |
| `signoff sim build/tdc_tt.toml tdc --corner tt --samples 0` | tt | 6672f6f | 2.3397 GHz at code 17/77, step_max_ps 18.71, dnl_max_lsb 0.051, resolution 1.32 ps, widest starting bracket 20.6 ps | 18.0 |
| by hand, mismatch seed 2 | tt | 6672f6f | failed in the bracketing run: word 000000000001111111111101 at 286.49 ps (sampler 22 or 11 wrong), and at 374.23 ps samplers 15 and 16 read out of order | 3.8 |
| by hand, mismatch seed 3 | tt | 6672f6f | code 17/77, period 427.86 ps over the edges; failed in bisection run 2: word 101000000000001111111111 at 326.02 ps, samplers 1 and 2 read out of order | 11.3 |
| `signoff sim build/tdc_ss.toml tdc --corner ss --samples 0` | ss | 6672f6f | 2.3398 GHz at code 10/55, step_max_ps 18.94, dnl_max_lsb 0.072, resolution 1.93 ps, widest starting bracket 30.1 ps | 18.5 |
| `signoff sim build/tdc_ff.toml tdc --corner ff --samples 0` | ff | 6672f6f | 2.3399 GHz at code 27/210, step_max_ps 18.72, dnl_max_lsb 0.057, resolution 1.20 ps, widest starting bracket 18.5 ps | 18.5 |

In the e22011d runs the unaimed edges fell in pairs (starting brackets of 28 to 32 ps), so the steps
alternate by about 2 ps around their mean; commit 6672f6f counts the slots in the loaded period. At ss
the samplers slow the ring by 0.03 % instead of 0.08 %, so its brackets still pair. At ff the steps of
6672f6f still alternate between about 18.5 and 17.0 ps with 1.2 ps resolution; the cause was not found.
The tdc_step row is met at every corner by commit 6672f6f. The tuning runs that set the starting
codes (coarse 27 at ff, 13 and 10 at ss, 19 and 17 at tt, each from fine 0 to 255) took 2.5 CPU
minutes each.

Samples 2 and 3 were run by hand with the header of sample 1 and the seed set to 2 and 3, which is
assumed, not checked, to be how `signoff` draws them.

### 1.1 Mismatch sample 1

In sample 1 the taps and the sampler clocks are as regular as without mismatch: the 24 tap-pair
crossings are 17.71 to 17.83 ps apart (17.78 to 17.88 ps without mismatch) and the 12 leaf clocks
arrive within 2.1 ps of each other (0.05 ps without mismatch). The samplers are not: in the bracketing run sampler
1 turns at least 14 ps early and sampler 0 at least 4.5 ps late, so at 307 ps both read wrong, and
samplers 3, 8 and 16 turn 8 to 18 ps early. A deck of 16 samplers on one clock leaf each, with a DC
differential input stepped by 2 mV around the tap crossing's common mode (0.69 V), found the
thresholds below (first mismatch seed, tt).

| Samplers | Thresholds |
|---|---|
| no mismatch | 0 to 2 mV, all 16 |
| mismatch | 10, 34, 46, 60, 134 and -34 mV; the other 10 beyond +-150 mV |
| mismatch, XMGP and XMGN taken out | -148 mV; the other 15 beyond +-150 mV |

At a tap slope of 17.6 mV/ps, 150 mV is 8.5 ps, about half a TDC step, so the sampler's own offset
breaks tdc_dnl and garbles words. The offset is the circuit's, not the bench's, and it does not come
from the clocked discharge devices alone. The sampler's size comments give 9 mV rms for the input
pair alone, and which of the other devices sets the offset was not found. These offset decks were run
by hand (16 samplers, ideal DC inputs, a pulse source through treebuf as each clock) and are not part
of the project.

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
