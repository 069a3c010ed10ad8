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
