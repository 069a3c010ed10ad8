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

## 7. Ring repairs (signoff sim ring, make ring_drift)

The ring bench and the ring drift bench were run on branch ring with `signoff sim` on a copy of the
sign-off configuration, one corner at a time, with up to three benches of other work on the machine.
The table gives the runs that the ring's repairs rest on.

| Run | Corner | Result | CPU minutes |
|---|---|---|---|
| ring bench at 0e24e4f (circuit 3ec371d) | tt | f_low 2.134 GHz, f_high 2.664 GHz, fine_over_coarse 1.757, fine_lsb 148.0 kHz, backward_runs 0, swing in the output range at least 1.233 V (1.262 V at the lock code 13/140), injector 462 uA, tail headroom 202 mV, ring 13.7 mW; fine 64, 180, 181, 192, 255 at 2.4106, 2.3937, 2.3935, 2.3922, 2.3830 GHz (step 180 to 181 0.85 LSB) | 14.4 |
| the same | ss | f_low 1.987 GHz, f_high 2.549 GHz, fine_over_coarse 1.548, fine_lsb 162.1 kHz, backward_runs 0, swing in the output range at least 1.216 V (1.287 V at 6/145), injector 536 uA, tail headroom 12 mV, ring 14.9 mW; fine 64 to 255 at 2.4122, 2.3938, 2.3937, 2.3921, 2.3821 GHz (step 0.43 LSB) | 16.8 |
| the same | ff | f_low 2.297 GHz, f_high 2.799 GHz, fine_over_coarse 2.056, fine_lsb 149.7 kHz, backward_runs 0, swing in the output range at least 1.196 V (1.216 V at 24/110), injector 430 uA, tail headroom 363 mV, ring 13.7 mW; fine 64 to 255 at 2.4042, 2.3883, 2.3882, 2.3869, 2.3782 GHz (step 0.47 LSB) | 17.7 |
| ring bench, one minimum keeper a bit, first-cut VBP fingers (branch ring before 3ec371d) | ss | fine_over_coarse 1.315, fine_lsb 177.6 kHz, swing 0.97 V over all codes and 1.16 V at 2.36 GHz, tail headroom -10 to -29 mV, injector 499 to 517 uA | 14.2 |
| `make ring_drift` at 0e24e4f (coarse 8, fine 128, drift after 10 ns) | tt, ss, ff | 23.6, 27.6 and 11.8 ppm | 2.1, 2.0, 1.8 |
| the ring_drift bench of 0e24e4f on the cells of 7a95258 | tt, ss | 580 and 762 ppm | 1.5, 1.4 |
| retime bench at 0e24e4f, CK0 and CK12 loads of pll_analog | ss | capture_margin 148.1 ps, count_errors 0, mtbf 2.2e16 years (149.9 ps and 2.8e16 years in the sign-off run of ed3b8a6) | 4.3 |

Scratch decks of the ring bench's parts gave the figures behind the choices: at ss and coarse 8, fine
57 the first-cut ring rose 1390 ppm from 4 to 38 ns, with the tail at 510 uA and 0.28 V against a
vdsat of 0.30 V; a 32 um injector pair gave 1.14 V of swing; the pair's body on its source gave 1.21 V;
half-density VBP fingers gave 1.26 V (about 2 CPU minutes each). With all five coarse bits turned off
at once at ss, the frequency came within 410 ppm after 5.4 ns and 40 ppm after 7 ns, with keepers of
0.42 or 0.84 um a unit alike (1.6 CPU minutes each). The clock pins on CK0 and CK12 were measured at tt
from the charge that each tap buffer delivers per edge, driven from 1.2 V differential taps (5, 2 and
3 CPU minutes).
