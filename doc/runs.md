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

### 1.2 With the coarse plate keepers

The sign-off run of d4f1cb2, the first with the coarse plate keepers (0b33de0), gave 21.38 ps at tt and
20.10 ps at ff. The runs below used `signoff sim build/<run>.toml tdc --corner <corner> --samples 0 -j 1`
on copies of the sign-off configuration, three side by side beside other work at a load average of 7 to
8 on 8 cores. Commit f567670 narrows the tuning band to 0.5 % below to 0.3 % above 2.34 GHz and stops a
run whose widest starting bracket exceeds 2.5 steps, and bdf7fc2 changes only the starting codes. The
ss and ff runs were repeated at b2fb876, which changes no bench, and started in the band at the new codes.

| Run | Corner | Commit | Result | CPU minutes, wall minutes |
|---|---|---|---|---|
| tdc2base_tt | tt | 9ca8a7c | 2.3173 GHz at code 17/77, step_max_ps 21.38, dnl_max_lsb 0.486, resolution 9.53 ps, widest starting bracket 150.83 ps | 24.0, 24 |
| tdc2_ss | ss | f567670 | 2.3084 GHz at 10/55, so tuned again (coarse 10: 2.3163 to 2.2808 GHz, coarse 8: 2.3531 to 2.3160 GHz); 2.3398 GHz at 8/89, step_max_ps 19.59, dnl_max_lsb 0.109, resolution 1.41 ps, widest starting bracket 21.91 ps | 33.9, 34 |
| tdc2_ff | ff | f567670 | 2.3244 GHz at 27/210, so tuned again (coarse 27: 2.3513 to 2.3188 GHz); 2.3399 GHz at 27/87, step_max_ps 18.59, dnl_max_lsb 0.065, resolution 1.40 ps, widest starting bracket 19.77 ps | 31.4, 32 |
| tdc2_tt | tt | bdf7fc2 | 2.3341 GHz at 16/60, step_max_ps 19.29, dnl_max_lsb 0.080, resolution 1.80 ps, widest starting bracket 27.86 ps | 25.9, 26 |
| tdc2fin_ss | ss | b2fb876 | 2.3398 GHz at 8/89 without tuning, the same figures and steps as tdc2_ss | 26.8, 27 |
| tdc2fin_ff | ff | b2fb876 | 2.3399 GHz at 27/87 without tuning, the same figures and steps as tdc2_ff | 26.6, 27 |

The steps, from sampler 0's transition to sampler 1's and on round the period, are given below in ps.

| Run | Steps |
|---|---|
| tdc2base_tt | 21.38 17.57 18.59 19.84 18.36 17.97 17.77 18.12 18.19 18.08 18.05 15.36 17.99 17.76 18.16 17.34 18.79 19.00 18.70 19.08 18.62 19.07 9.26 18.86 |
| tdc2_ss | 19.39 18.46 16.51 19.17 17.20 17.72 17.23 18.55 16.38 19.37 16.96 19.59 15.89 18.60 17.11 19.11 16.55 18.40 17.33 18.97 16.85 18.06 17.37 17.03 |
| tdc2_ff | 18.30 18.49 17.15 18.23 18.07 17.22 18.05 17.18 18.09 18.41 17.19 18.08 17.19 18.32 18.23 17.14 18.29 18.03 17.29 17.99 18.54 16.66 18.59 17.01 |
| tdc2_tt | 19.10 17.69 17.16 19.29 16.54 19.17 16.95 18.34 17.85 17.81 17.29 19.08 17.34 17.42 17.38 18.91 18.14 18.31 17.19 17.42 18.27 17.37 17.71 17.08 |

The ring itself was checked with two decks run by hand, which are not part of the project. Each is the
bench's own deck at tt and code 17/77 with no reference edges (ring, bias, tap buffers and loads,
reference buffer and TDC with fref low), run to 18 ns, and the 24 tap-pair crossings were read from 10 to
18 ns. With the keepers the ring ran at 2.3173 GHz and the crossings lay 17.95 to 18.01 ps apart. With
the keeper lines taken out of the leaf netlist it ran at 2.3379 GHz and the crossings lay 17.79 to 17.86
ps apart. Each took about 2 minutes on one thread. The ring's taps are therefore even with the keepers,
and the uneven steps of 9ca8a7c came from the bench's resolution of 9.5 ps. In the later runs the steps
spread over 1.9 ps (ff), 2.8 ps (tt) and 3.7 ps (ss), and each step can be off by up to its run's
resolution either way, so the shares of the samplers, the fref tree and the bisection in that spread
were not separated. A computation of the unaimed edges' phases over the new band found no slot of 3.30
to 3.75 periods whose widest gap stays lower than that of 3 13/24 periods.

## 2. Loop bench by hand (signoff sim)

The loop bench was run outside the sign-off run with `signoff sim` on a copy of the configuration at
each corner, at most three benches side by side on a machine that other runs kept at a load of 9 to 12.
It tunes on the ring and TDC level (ring, bias, tap buffers and loads, reference buffer, tree and
samplers, with fref held low), probes the whole transistor deck at the preset codes, and runs the
settling level. There the logic starts from preset codes and norm written to its registers and
calibrates its own count windows, which are read back through the register port. The same level runs
the model comparison from lock codes and the restored windows, and the whole transistor deck then runs
the ten cycles started in lock with those codes, norm and windows written the same way. The table gives
the runs of commit 37ec187 (branch loop, merged with the logic's top), command
`signoff sim build/loop_<corner>.toml loop --corner <corner> -j 1`.

| Corner | Settling run (behavioural level) | Model comparison (settling level) | CPU minutes before the ten cycles |
|---|---|---|---|
| tt | WINDOW 0, lock in 0.50 us from +10.6 steps, codes 14/123 | phase step 4.6 % of 6.08 steps, frequency step 1.5 % of 6.89 steps | 8.00 |
| ss | WINDOW 4, lock in 0.43 us from +11.2 steps, codes 8/57 | phase step 2.6 % of 5.39 steps, frequency step 4.3 % of 7.02 steps | 7.74 |
| ff | WINDOW 21, lock in 0.48 us from +12.0 steps, codes 24/143 | phase step 2.7 % of 6.33 steps, frequency step 1.5 % of 6.57 steps | 8.49 |

The ten cycles on transistors of the same runs are given below.

| Corner | Count errors | Correction | Deviation from the model | Det. jitter (50 steps) | Power | CPU minutes (run in lock, whole bench) |
|---|---|---|---|---|---|---|
| tt | 0 | -1: sample after the step +6.56 steps, phase moved 2.28 steps away against 1.74 expected | 74.0 % | 6.44 ps | 23.5 mW | 31.4, 39.4 |
| ss | stopped by the kernel for want of memory in the run in lock (design notes); the rerun of commit 50bc569, which saves only the vectors it writes, was still in its run in lock at 05:20 (`build/signoff/loop_ss.sim.loop/spec/loop/ss/command.log`) | | | | | setup 7.74, rerun 7.61 |
| ff | 0 | -1: sample after the step +0.73 steps, moved 0.60 step away against 0.15 expected | 72.3 % | 6.20 ps | 24.4 mW | 34.1, 42.6 |

The counts are right at tt and ff with the windows that the logic calibrated itself. The correction
fails because the start is not in lock on transistors: the logic loads the start codes onto the bank
only as the loop closes, after 16/128 since reset, and in the first 40 ns after that switch the ring at
tt ran about 1000 ppm faster than at the same codes set from the start (1030 ppm over 130 to 160 ns,
settling to 0 by 200 ns while the loop raised the fine code from 123 to 141). That drift is a frequency
step, which the loop follows and the phase-step model does not carry, so the deviation from the model is
72 to 74 %. The settling level has no such drift, and there the comparison is within 5 %. The ten cycles
took 31 to 34 CPU minutes because of the twelve reference edges of register writes and start-up
handshake before them, and the whole bench 39 to 43 CPU minutes against its 45.

After the ring's coarse bits got plate keepers (commit 0b33de0, merged from the ring's branch), the
bench was started again at ss, tt and ff in that order, one after another
(`signoff sim build/loopring_<corner>.toml loop --corner <corner> -j 1`, run folders
`build/signoff/loopring_<corner>.sim.loop/spec/loop/<corner>/`). The ss run had not finished at 05:20.

Earlier runs of this branch are listed below, failures included.

| Run | Corner | Result |
|---|---|---|
| commit f0344ba (logic before its top, sampler word turned by the bench), same command | tt | tuning 2.38, probe 3.62, settling run 0.56, comparison 1.02 CPU minutes (7.58 before the ten cycles); lock in 0.32 us, phase step 5.8 %, frequency step 3.5 %; the run in lock (17.98 CPU minutes) was simulated, but its count check stopped because the record started outside the cnt0 window before a sample had taught the counters' offset (mended in 1bf230f); no figure |
| commit 1bf230f with the logic's top (start codes landing on the loop's first sample), same command | tt, ss | comparison at ss 20.3 % (phase) and 17.5 % (frequency), because the ring still ran at the reset codes for part of the first cycle; stopped by hand in the run in lock when the start was mended in 37ec187 |

Before this branch the bench tuned on the whole deck and turned the sampler word (section 7 of the design
notes). Its last runs gave count errors 0 at every corner, sign +1 at tt and ff and 0 at ss (-0.18 step
against 0.98 expected), deterministic jitter 6.8, 7.3 and 6.0 ps and 23.5 to 24.5 mW, for 24.8 to 30.1
CPU minutes a corner.

The sign-off run of d4f1cb2 (`.ci/run` on a clean clone) stopped the loop bench at ss, where the
70-cycle settling record could not hold the 16-cycle lock window, and at ff, where the count check
met a record read wholly from cnt12. After the mends (af32ef8, a0daaef) the ss bench was run again
with `signoff sim` at af32ef8 (one corner, 9.2 CPU minutes before the ten cycles), and the ten cycles
of ss and ff were read again from their own files with a0daaef's count check:

| Corner | Settling run | Ten cycles on transistors | Source |
|---|---|---|---|
| tt | lock 0.48 us, codes 12/155, window 0; phase step 1.8 %, frequency step 417.5 % | count errors 0, sign +1, 8.8 % from the model, det. jitter 5.90 ps, 23.99 mW; 46.2 CPU minutes | sign-off run of d4f1cb2 |
| ss | lock 0.60 us, codes 6/60, window 1; phase step 2.5 %, frequency step 1.5 % | count errors 0, sign +1 (1.72 steps against 2.28 expected), 8.4 %, det. jitter 6.34 ps, 24.3 mW | rerun at af32ef8, read with a0daaef |
| ff | lock 0.49 us, codes 23/110, window 21; phase step 2.8 %, frequency step 2.0 % | count errors 0, sign -1 (started 10.8 steps below the lock point, moved 4.0 further), 76.6 %, det. jitter 5.85 ps, 24.9 mW | sign-off run of d4f1cb2, read with a0daaef |

The model's start frequency in the two re-read runs was taken as 2.4 GHz rather than the probe's
estimate; that touches only the model comparison, and its size was not checked.

The frequency step at tt was repeated on the settling level alone with a scratch script (not committed)
that calls the bench's functions in order up to the model comparison: tuning, probe, settling run,
start with restored windows, and the phase step and frequency step runs. It ran under `signoff sim` on
copies of the configuration, `build/window_<corner>.toml` before the mend and
`build/window2_<corner>.toml` after it, one run folder a corner and at most two corners side by side,
with other work keeping the machine's load near 7 to 8. The runs after the mend took the tuning and
probe of the earlier run at the same corner. The table gives the runs.

| Corner | Commit | Settling run | Phase step | Frequency step | CPU minutes |
|---|---|---|---|---|---|
| tt | 9ca8a7c | window 0, lock in 0.48 us, codes 12/157 | 1.2 % of 5.70 steps | 360.8 % of 7.31 steps, the period after the loop's first sample holding 25 DCO cycles | 11.1 |
| ss | 9ca8a7c | window 1, lock in 0.60 us, codes 6/60 | 2.5 % | 1.5 % | 9.7 |
| ff | 9ca8a7c | window 21, lock in 0.49 us, codes 23/110 | 2.3 % | 4.2 % | 11.5 |
| tt | 7053534 | as before | 1.2 % of 5.70 steps | 2.0 % of 7.30 steps | 3.7 |
| ss | 7053534 | as before | 2.5 % of 5.91 steps | 1.5 % of 7.26 steps | 3.5 |
| ff | 7053534 | as before | 2.3 % of 5.89 steps | 4.2 % of 7.06 steps | 4.0 |

At ss and ff the first edge of the comparison runs moved 19 ps earlier and 88 ps later, far from half a
DCO period, and the mended placement wrote the same reference sources and gave the same figures.

In the tt run at 9ca8a7c the probe put the tap buffers at 211.1 ps (CK0) and 207.7 ps (CK12), 12.16 and
11.96 steps, and the retimer's capture clock 105.5 ps after its tap clock. cnt0 therefore steps where
the sampling instant meets the CK12 edge, 23.96 steps after the tap-0 crossing plus the first flop's
5 ps (fraction 0.25), and is captured about 6 steps before its own clock's next edge. cnt12 steps at
12.45. In every logic sample of the five settling-level runs of the bench (345 samples) both counts
agree with the ring's crossings counted up to the sample, except six samples that lay within 0.13 steps
of those boundaries. At ss the level's cnt0 boundary lay between fractions 0.9 and 3.3 in the settling
run's calibration samples (3.1 from the fitted delays). The logic found 1, 2 steps early, which leaves
cnt0 read at least 3.9 steps from its boundary.

The whole bench at tt was then run at 7053534 with
`signoff sim build/window_loop_tt.toml loop --corner tt -j 1`, and the table gives its figures. The
logic bench (`python3 benches/pllbench.py logic`) on the same RTL, which the mend leaves as at 9ca8a7c,
ran 56 cases with 0 failures and 0 reset unknowns in 1.8 CPU minutes.

| Corner | Settling run | Model comparison | Ten cycles on transistors | CPU minutes |
|---|---|---|---|---|
| tt | WINDOW 0, lock in 0.48 us from +11.99 steps, settled at +0.24, codes 12/157 | phase step 1.2 % of 5.70 steps, frequency step 2.0 % of 7.30 steps | count errors 0, sign 0 (sample after the step 2.26 steps below the lock point, moved back 0.18 steps against 0.48 expected), 9.5 % from the model, det. jitter 5.66 ps, 23.99 mW | 10.78 before the ten cycles, 40.18 in them, 51.0 in all |

The ten cycles' start was placed as the bench of 9ca8a7c would have placed it: the first edge moved 93 ps
earlier, and both versions of `place_start` put the second edge at 130.0025 ns. The ring's prediction
from the probe gave the loop's first sample 9.60 steps and the sample after the step 14.98 steps, where
they fell at 1.34 and 6.74, so the start lay 8.2 steps below its plan at both samples. At the sample
before the loop's first the prediction was 16 steps off. The mend does not touch that prediction.

### 2.1 Correction sign at ff

The loop bench at ff was run again on main's commit 9ca8a7c, and its files were read against the
placement's prediction: the ring's frequency in 10 ns windows from the tap-0 crossings of the run in
lock, and its phase at each sampling against the phase that `ring_phase` predicts. The reading was
done by a script outside the project. The run repeated the sign-off run's failure, and the reading
gave its cause.

| Interval of the run in lock (9ca8a7c, ff) | Ring | Prediction |
|---|---|---|
| 15 to 105 ns, reset codes 16/128 | 2.49020 GHz | 2.48802 GHz from the tuning run's local gains (870 ppm slow); 2.49266 GHz from its 1/f^2 fit (990 ppm fast) |
| 116 to 175 ns, lock codes 23/110, before the first code change | 2.40023 to 2.40028 GHz | 2.40004 GHz (80 ppm slow) |
| first loop sample, 120.4 ns | 7.7 steps past the lock point | 0.5 steps |

The coarse code reached the bank on the ckr edge before the fine code, and the ring took it about
1.05 ns after that edge (the crossing of the lines fitted to its phase before and after the switch).
With the step of 5.5 steps the next sample came 13.2 steps past the lock point, which the logic's
counts read as ahead (the fine code went from 110 to 135) and the bench's nearest lock point as 10.8
steps behind. Design note 12 gives the fix. All runs below used
`signoff sim build/loopsign_<corner>.toml loop --corner <corner> -j 1`, each on its own copy of the
configuration in a clean export of its commit, at most three side by side on a machine whose load
stood at 7 to 9 on 8 cores. Their runs in lock took 39 to 46 CPU minutes against 31 to 35 in the
sign-off run, at the old commit as at the new ones, so the difference is the load.

| Commit | Corner | Sample after the step | Count errors | Correction | Deviation from the model (ten cycles, settling level) | Det. jitter | Power | Lock | CPU minutes (before the ten cycles, ten cycles) |
|---|---|---|---|---|---|---|---|---|---|
| 9ca8a7c | ff | -10.82 steps | 0 | -1 (moved 3.50 steps away against 2.72 expected back) | 71.7 %, 2.3 % | 5.70 ps | 24.85 mW | 0.49 us | 11.36, 45.68 |
| 71cbc47 | ff | +6.27 steps | 0 | +1 (2.00 steps against 1.69) | 2.7 %, 2.2 % | 5.81 ps | 24.84 mW | 0.49 us | 12.11, 43.92 |
| 71cbc47 | ss | -7.74 steps | 0 | +1 (1.55 steps against 2.08) | 7.1 %, 4.3 % | 6.09 ps | 24.33 mW | 0.60 us | 8.65, 39.26 |
| 71cbc47 | tt | -4.66 steps | 0 | +1 (0.58 steps against 0.99) | 7.9 %, 4.0 % | 5.67 ps | 23.99 mW | 0.46 us | 12.23, 42.14 |
| 6b2aa23 | ff | +6.53 steps | 0 | +1 (2.00 steps against 1.69) | 6.6 %, 2.2 % | 5.66 ps | 24.84 mW | 0.49 us | 64.2 (15.9 before the run in lock, 48.2 in it; finished after 11:00) |
| 6b2aa23 | ss | +7.75 steps | 0 | -1 (moved 3.77 steps away against 2.08 expected back) | 93.8 %, 4.3 % | 7.99 ps | 24.34 mW | 0.60 us | 12.48, 41.44 |

At 71cbc47 the codes land early but the reset codes still come from the 1/f^2 fit and one landing,
so the sample after the step came 13.7 steps from its aim at ss (the fit put 16/128 1750 ppm slow
there) and 10.7 steps at tt, and the sign and deviation held only because each start stayed within
half a DCO period of a lock point. At ff two errors of about 3.5 steps cancelled. Commit 6b2aa23 measures the codes on
the ring level. Its code run was first tried by hand at ff on the files of the 9ca8a7c run (2.00 CPU
minutes): 2.49326 GHz at 16/128 and 2.39971 GHz at 23/134 on the ring level, a ratio within 10 ppm
of the whole deck's 2.49020 against 2.39673 GHz. At ss the run of 6b2aa23 placed the sample after the
step within 1.75 steps of its aim, yet the loop moved the phase away; its cause was not looked into.

The logic bench (`python3 benches/pllbench.py logic`) gave 56 cases with 0 failures and 0 unknown
reset bits on the RTL of 5028082 before its two cases checked the landing (1.76 CPU minutes), and
again at f6039fd with those checks (1.79 CPU minutes). The model bench at 71cbc47
(`signoff sim build/loopsign_model_tt.toml model --corner tt -j 1`, 7.59 CPU minutes), whose cold
lock and relock run the same RTL, gave cold_lock 3.052 us, relock 0.53 us, bw 1.457 MHz, peaking
0.93 dB, jitter 1.21 ps (TDC 1.03, DCO 0.25, fine 0.58), counter_margin 66.6 % and norm 36; the
stretch goal cold_lock_stretch (2 us) is missed at 3.052 us, as before.

## 3. Settling run with transistor samplers, tree, tap buffers and retimers (make settle_transistor)

`make settle_transistor` runs the bench's mode `settle_transistor` at tt, ss and ff and then
`loop_transistor` at tt, each with `signoff sim` in its own configuration. The first is the settling
run on a hybrid level: the behavioural oscillator and counters around transistor samplers, tree, tap
buffers and retimers, with the taps as sines at the mid level and swing that the probe measures on
tap 0. The second is the settling run on the whole transistor deck. Both take their first reference
edge from the behavioural level's run through the window step. Each writes
`build/signoff/<mode>_<corner>.sim.<mode>/spec/<mode>/<corner>/command.log`, whose figures are
lock_us, lock_coarse, lock_fine, window and the CPU minutes.

| Run | Corner | Result | CPU minutes |
|---|---|---|---|
| loop_transistor, working tree of 02:58 before f0344ba | tt | stopped at the operating point of its first run: the probe's own solution as .nodeset ("KLU mode cannot create a new element") | about 7, no figure |
| settle_transistor, commit f0344ba (logic before its top) | tt | hybrid level ran at about 38 ms a time step (11.5 ns in 0.77 CPU minutes, against about 100 ms for the whole deck); stopped by hand after about 20 CPU minutes of its 70 cycles to free a core for the runs on the logic's top | no figure |
| make settle_transistor, commit 1015d29 | tt | started at 04:49, stopped by hand two CPU minutes in when the ring's plate keepers were merged | no figure |
| make settle_transistor, commit 0b33de0 (with the ring's plate keepers) | tt, ss, ff, then loop_transistor tt | queued at 04:51 behind the loop bench at ss, tt and ff of the same commit; the queue stopped when the session that started it ended, with the hybrid run at tt past its deck listing and loop_transistor at tt past its probe, and no figure | no figure |

## 4. Ten cycles in lock at 200 steps a DCO cycle (make lock_200)

`make lock_200` runs the bench's mode `lock_200` at each corner: the probe and the ten cycles on the
whole transistor deck at 200 steps a DCO cycle (2.08 ps), everything else as in CI. Each corner writes
`build/signoff/lock_200_<corner>.sim.lock_200/spec/lock_200/<corner>/command.log`. The table sets
its figures beside the CI figures at 50 steps a cycle.

| Run | Corner | Result | CPU minutes |
|---|---|---|---|
| working tree of 02:40 (tuning on the ring and TDC level, logic before its top) | tt | probe at 200 steps: 2.40194 GHz at 14/145, +810 ppm against -1302 ppm at 50 steps (the time step moves the ring's frequency by about 2100 ppm); settling run locked at 14/159; the run in lock stopped at its operating point (the probe's solution as .nodeset, design notes); no figure | 16.9 before the run in lock |
| commit f0344ba (logic before its top) | tt | probe and settling run again, run in lock at 200 steps started; stopped by hand after 16 CPU minutes, when it held 3.6 GB of node vectors and would have run out of memory | no figure |
| make lock_200 LOOP_CORNERS=tt, commit 1015d29 | tt | started at 04:47, stopped by hand in its probe when the ring's plate keepers were merged | no figure |
| make lock_200 LOOP_CORNERS=tt, commit 0b33de0 (with the ring's plate keepers) | tt | stopped in its settling run with "record never holds lock for the window": the 70-cycle settling record was too short for the logic's later gears and window step (the same failure as the sign-off run of d4f1cb2 at ss; the record holds 100 cycles since af32ef8) | no figure |
| make lock_200 LOOP_CORNERS=tt, commit 37bcb08 | tt | started at 10:13 beside other work; probe at 200 steps 2.40212 GHz at the preset (+882 ppm); settling run lock in 0.63 us at 12/197, window 0; run in lock at 200 steps: count errors 0, correction +1 (sample after the step -4.38 steps, reduced by 0.53 against 0.97 expected), 11.1 % from the model, **det. jitter 5.57 ps** against 5.66 to 6.39 ps at 50 steps, power 24.01 mW | 176.0 (22.0 before the run in lock, 154.0 in it) |

The CI figures beside which it is to be read are those of the sign-off run of d4f1cb2 at 50 steps a DCO
cycle: 5.90 ps at tt and 5.85 ps at ff (the ff figure read again from that run's files with the count
check of a0daaef). At 200 steps a DCO cycle the deterministic jitter at tt is 5.57 ps, so a
four-times finer time step removes little of it: the 4 ps row is missed by the circuit, not by the
step's numerical error. ss and ff were not run at 200 steps.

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

The ring bench was run again at ss_cold and ff_hot on the merged design with the plate keepers and
half-density VBP devices of 3ec371d (`signoff sim` of copies of `build/crossings.toml`, commit
fb9b8b4, one run a corner, two side by side). At ss_cold fine_over_coarse is 0.315 (at least 1.5,
missed), range 1.982 to 2.645 GHz, backward_runs 0, fine LSB 133.3 kHz. At ff_hot backward_runs is
still 1 (missed), fine_over_coarse 2.440, range 2.248 to 2.698 GHz, fine LSB 167.8 kHz (the fine LSB
is set at tt only). The retime and output-path benches were not run again.

The TDC and model benches were then run at ss_cold and ff_hot with
`make crossings CROSSING_BENCHES="tdc model" CROSSINGS=ss_cold,ff_hot` on main at 37bcb08 (the TDC
bench's narrowed tuning band), one run at a time beside other work. signoff sim ran the TDC row's
mismatch samples at ss_cold as well, which was not intended; the run was stopped by hand during the
fourth sample, so the model bench was not reached at either crossing corner.

| Run | Result | CPU minutes |
|---|---|---|
| tdc, ff_hot | starting code 27/87 ran at 2.2892 GHz and was tuned again to 23/47, 2.3399 GHz, settled swing 1.404 V; step_max_ps 18.97 (tdc_step, at most 20, met), dnl_max_lsb 0.090, resolution 1.50 ps | 37.4 |
| tdc, ss_cold | ring start-up failure in the bracketing run at the ss starting code: swing 0.755 V then 0.674 V in the two windows before the first edge, so the ring had not settled (as in the ring bench at ss_cold, crossing_overlap); no figure | not printed |
| tdc, ss_cold samples 1 to 3 | the same start-up failure (swings 0.665 then 0.551 V, 0.611 then 0.501 V, and sample 3 stopped by hand) | not printed |
| model, ss_cold and ff_hot | not run | |

## 6. Sizing tables under the kit's start-up settings (make sizing)

The tables in `sizing/tables` were regenerated on branch sizing (commit 85888ec) by `make sizing`, which
runs `sizing/gmid.py` and `sizing/delay.py` through the project's runner with
`benches/spiceinit/.spiceinit`. Each deck echoes `ngbehavior` and `ng_nomodcheck`, and the run stops
unless they read `hsa` and set. The three corners took 0.21 CPU minutes (12.0 s user, 0.8 s system).
The previous tables (commit 37f9bc5) came from runs without these settings.

The tables hold one finger of W = 1 um, which the settings do not change at tt: current within 0.1 %,
gm/ID and delays within rounding. At ss and ff the 1 um finger moves. Subthreshold current changes by up
to 14 % (nfet L 0.15, ss, below 0.3 V), current between 0.6 and 1.2 V by up to 8 % (pfet L 0.30, ff),
gm/ID by at most 3.1 %, and inverter delays by at most 0.5 % at ss and 0.8 % at ff. Input capacitances
are unchanged. Where the settings do matter is a device of several fingers: with them a w=W nf=N device
is exactly N single fingers of W/N (w=12 nf=4 at VGS = VDS = 0.9 V, tt: 521.1 uA against 4 x 130.3 uA,
`python3 sizing/recheck.py devices --corner tt`), so a size that repeats a table finger now scales as its
comment reckons.

The next table gives every table point that a size comment in `analog/` cites, with the figure cited,
the old and the new table value (delays as rise / fall / mean, ps). Where the comment's figure was
updated, the point it now cites is given in brackets.

| Table point | Figure cited | Old table | New table | Cited by |
|---|---|---|---|---|
| delay_inv ss, wn 0.42, 2 fF | 38 ps | 38.4 / 46.5 / 42.4 | 38.4 / 46.5 / 42.4 | counter xn1, counter xp6, counter xp7 |
| delay_inv ss, wn 0.64, 5 fF | 46 / 49 ps | 46.8 / 52.1 / 49.4 | 46.8 / 52.1 / 49.4 | counter xn7, counter xp3, counter xp4 and 1 more |
| delay_inv ss, wn 1.5, 5 fF | 32 ps | 30.5 / 33.3 / 31.9 | 30.5 / 33.3 / 31.9 | counter xp4, counter xp5 |
| delay_inv ss, wn 1, 10 fF | 54 ps | 52.4 / 55.7 / 54.0 | 52.3 / 55.9 / 54.1 | counter xn1, counter xn6, counter xp1 and 3 more |
| delay_inv ss, wn 1, 5 fF | 38 ps | 36.5 / 40.5 / 38.5 | 36.5 / 40.7 / 38.6 | counter xn7, counter xp6, retimer xn1 and 1 more |
| delay_inv ss, wn 1.5, 20 fF | 62 ps | 62.3 / 62.3 / 62.3 | 62.3 / 62.3 / 62.3 | counter xn1, counter xn2, counter xn6 and 1 more |
| delay_inv ss, wn 0.42, 5 fF | 61 / 67 ps | 61.3 / 71.8 / 66.6 | 61.3 / 71.8 / 66.6 | counter xp1, counter xp2, retimer xp0 |
| delay_inv ss, wn 2, 20 fF | 51 ps | 51.3 / 51.7 / 51.5 | 51.3 / 51.7 / 51.5 | counter xn1, counter xp1, retimer xn1 and 1 more |
| delay_inv ss, wn 3, 10 fF | 30 ps | 29.6 / 31.3 / 30.4 | 29.6 / 31.3 / 30.5 | counter xn1, counter xp1 |
| delay_inv tt, wn 1, cin | 3.8 fF | 3.79 fF | 3.79 fF | outdiv XI1N, outdiv XI1P, outdiv XI2N and 1 more |
| delay_inv tt, wn 2, 10 fF | 28 ps | 28.9 / 27.2 / 28.1 | 28.9 / 27.2 / 28.1 | outdiv XI3N, outdiv XI3P, outdiv XI4N and 1 more |
| delay_inv tt, wn 1, 5 fF | 29.2 ps | 29.5 / 28.9 / 29.2 | 29.5 / 28.9 / 29.2 | outdiv XQ2N, outdiv XQ2P |
| delay_inv tt, wn 1.5, 10 fF | 32.8 ps | 34.0 / 31.5 / 32.8 | 34.0 / 31.5 / 32.8 | outdiv XC2BN, outdiv XC2BP, outdiv XC2N and 3 more |
| delay_inv tt, wn 0.64, 5 fF | 37.6 ps | 38.4 / 36.8 / 37.6 | 38.4 / 36.8 / 37.6 | outdiv XF1N, outdiv XF1P, outdiv XF2N and 5 more |
| delay_inv tt, wn 1, 10 fF | 41.7 / 42 ps | 43.6 / 39.8 / 41.7 | 43.6 / 39.8 / 41.7 | outdiv XC4BN, outdiv XC4BP, outdiv XC4N and 9 more |
| delay_inv tt, wn 0.42, 2 fF | 30 / 30.3 ps | 30.0 / 30.7 / 30.3 | 30.0 / 30.7 / 30.3 | outdiv XM0N, outdiv XM0P, outdiv XM1N and 23 more |
| delay_inv tt, wn 0.64, 10 fF | 57 ps | 60.1 / 53.9 / 57.0 | 60.1 / 53.9 / 57.0 | outdiv XE2N, outdiv XE2P, outdiv XE4N and 15 more |
| delay_inv tt, wn 3, 10 fF | 23.4 ps | 23.9 / 22.9 / 23.4 | 23.9 / 22.9 / 23.4 | outdrv XD2N, outdrv XD2P |
| delay_inv tt, wn 4, 20 fF | 27.3 ps | 28.4 / 26.2 / 27.3 | 28.4 / 26.2 / 27.3 | outdrv XD3N, outdrv XD3P |
| delay_inv tt, wn 1.5, 20 fF | 49 ps | 52.6 / 45.3 / 48.9 | 52.6 / 45.3 / 48.9 | refbuf XMN1, refbuf XMP1 |
| delay_inv tt, wn 4, 50 fF | 45 ps | 48.6 / 41.4 / 45.0 | 48.6 / 41.4 / 45.0 | refbuf XMN2, refbuf XMP2 |
| delay_inv ss, wn 0.64, 2 fF | 31 / 33 ps | 31.3 / 36.3 / 33.8 | 31.3 / 36.3 / 33.8 | retimer xn2, retimer xp2 |
| gmid pfet L 0.15 tt, 20 uA/um | gm/ID 5.1 | 5.13 | 5.13 | rtwo_seg XMH |
| gmid pfet L 0.15 tt, 5.4 uA/um | gm/ID 9.1 | 9.12 | 9.12 | rtwo_seg XMS1 |
| gmid nfet L 0.15 tt, VGS 1.8 V | 426 uA/um | 425.6 | 425.6 | rtwo_seg XSA1, rtwo_seg XSA2, rtwo_seg XSA3 and 5 more |
| gmid nfet L 0.15 tt, VGS 0.9 V | gm/ID 8.4 | 8.42 | 8.42 | saff XMIN, saff XMIP |
| delay_inv tt, wn 0.42, 5 fF | 49 ps | 49.9 / 47.3 / 48.6 | 49.9 / 47.3 / 48.6 | saff XMBN2, saff XMBN4, saff XMBP2 and 1 more |
| delay_inv tt, wn 3, 50 fF | 55 / 55.0 ps | 59.8 / 50.1 / 55.0 | 59.8 / 50.1 / 55.0 | tapbuf XMN4, tapbuf XMP4, treebuf XMN and 1 more |
| gmid nfet L 0.5 tt, 2.1 uA/um | gm/ID 15.8 | 15.82 | 15.82 | rtwo_bias XM1 |
| gmid nfet L 0.5 tt, 0.53 uA/um (now 0.52) | gm/ID 19.9 (now 20.0) | 19.92 | 19.92 (19.96 at 0.52) | rtwo_bias XM2 |
| gmid pfet L 0.5 tt, 1.06 uA/um (now 1.03) | gm/ID 12.4 (now 12.5) | 12.36 | 12.36 (12.46 at 1.03) | rtwo_bias XM3, XM4 |
| gmid pfet L 0.15 tt, 14.5 uA/um (now 13.6) | gm/ID 6.0 (now 6.2) | 6.01 | 6.01 (6.19 at 13.6) | rtwo_bias XMR |
| gmid nfet L 0.15 tt, 2.8 uA/um | gm/ID 17 | 17.23 | 17.23 | rtwo_seg XMN1 |
| gmid pfet L 0.15 tt, VGS 1.0 V | 20 uA/um, gm/ID 5.1 | 20.4, 5.08 | 20.4, 5.08 | rtwo_seg XMP1 |
| gmid pfet L 0.15 tt, VGS 1.15 V (now 1.14 V) | 37 uA/um, gm/ID 3.7 (now 36, 3.7) | 37.8, 3.65 | 37.8, 3.65 (36.5, 3.73 at 1.14 V) | rtwo_seg XMI1 |
| delay_inv tt, cin at wn 0.55 from wn 0.42 and 0.64 | 2.1 fF | 2.10 fF | 2.10 fF | tapbuf XMN1, XMP1 |
| delay_inv tt, 10 fF at wn 1.2 from wn 1 and 1.5 | 38 ps | 38.1 ps | 38.1 ps | tapbuf XMN3, XMP3 |
| delay_inv ss, wn 4, 50 fF | 56 ps | 57.1 / 55.3 / 56.2 | 57.1 / 55.3 / 56.2 | outdrv XD4N, XD4P |

The following table gives the figures of device currents and bias points that size comments state,
re-checked by `sizing/recheck.py` on branch sizing (commit 3ba838d) under the kit's settings. The old
figure is the comment's, from runs without the settings. Each check took under 0.05 CPU minutes.

| Device | Comment's figure | Re-checked figure | Command and corner | Comment now |
|---|---|---|---|---|
| rtwo_bias XR1 | core 10.6 uA | 10.38 uA | `recheck.py bias --corner tt` | 10.4 uA |
| rtwo_bias XM2, XM3, XM4 | 0.53 and 1.06 uA/um | 0.52 and 1.03 uA/um | `recheck.py bias --corner tt` | updated |
| rtwo_bias XMR, XR2 | 145 uA, 14.5 uA/um, 0.4 V | 136.4 uA, 13.6 uA/um, 0.384 V | `recheck.py bias --corner tt` | updated |
| rtwo_bias XMS1 | 1.4 uA at tt, 1.0 uA at ss | 1.396 uA, 1.015 uA | `recheck.py bias`, tt and ss | unchanged |
| rtwo_bias XMT9, XMT0, XMT1, XMT2 | under 10 mV drop | 31.7 and 33.9 mV (XMT9, XMT2) at tt, 56.0 and 60.8 mV at ss | `recheck.py bias`, tt and ss | unchanged, does not hold |
| rtwo_seg XMH, XMT1 | 72 uA | 68.2 uA at the replica's drain voltage | `recheck.py bias --corner tt` | 68 uA |
| rtwo_seg XMT3 | 0.58 mA | 0.546 mA at the replica's drain voltage, 0.403 mA at 0.3 V | `recheck.py bias --corner tt` | 0.55 mA |
| rtwo_seg XMI1 | 0.58 mA at 1.15 V | 0.555 mA at 1.14 V | `recheck.py devices --corner tt` | 0.55 mA at 1.14 V |
| rtwo_seg XMN1 | 2.8 uA/um (34 uA) at the crossing, 1 mA at 1.05 V | 41.2 to 54.0 uA at VGS 0.7 V (VDS 0.7 to 1.05 V), gm/ID 17.3 to 16.8; 1.13 to 1.26 mA at VGS 1.05 V | `recheck.py devices --corner tt` | unchanged, current at the crossing does not hold |
| rtwo_seg XMP1 | 0.12 mA at 1.0 V | 0.110 mA | `recheck.py devices --corner tt` | unchanged |
| rtwo_seg XUA0_0 | 0.47 fF a unit | 0.466 fF | `python3 sizing/bank.py --corner tt` (0.03 CPU minutes) | unchanged |
| retimer xp0, xn0 | 33 ps into 5 fF at wn 0.64, ss | 49.4 ps at wn 0.64, 66.6 ps at its own wn 0.42 | table | 67 ps at wn 0.42, does not hold |

Figures that earlier runs without the settings gave for whole blocks were re-run at one corner each. The
table gives them.

| Figure | Earlier | Re-run | Command and corner | CPU minutes |
|---|---|---|---|---|
| counter counts at 3.1 GHz | counted, counter-only deck | one counter half on an ideal 3.1 GHz clock, ten captures 31 periods apart: all nine steps 31, counts 1 to 24 through the wrap, 0 errors | `python3 sizing/recheck.py counter --corner ss` | 2.44 |
| TDC power | 1.0 mW, block deck by hand | 0.998 mW over one reference cycle, samplers on ideal 2.4 GHz taps, fref through refbuf | `python3 sizing/recheck.py tdc --corner tt` | 5.47 |
| bias power | 0.3 mW, block deck by hand | 0.285 mW (0.288 mW at ss) | `python3 sizing/recheck.py bias --corner tt` | 0.01 |
| fref tree, leaves FL0 and FL12 | within 0.3 ps of CK, dummies within 0.1 ps of FL0 | tree 270.5 ps rising, 277.4 ps falling; FL0 +3.3 and +4.1 ps, FL12 +2.2 and +2.3 ps from CK0; dummies 3.5 and 2.5 ps ahead of FL0 | the same TDC run, with the retimer and the 5 fF FL wires of `pll_analog` | (above) |

The same TDC run puts the twelve sampler clocks within 0.05 ps of each other. The leaf offsets depend on
the retimer's transmission gates, so they were measured at one phase of CK0 against fref (CK0 rising at
whole periods of 416.7 ps from 0 ns, fref rising at 5 ns at the refbuf input). Figures from the sign-off
run of ed3b8a6 were made under signoff's own start-up file and were not re-run here. The ring, retime,
outdiv and TDC benches, and the clk-to-Q, precharge and duty figures that the sampler, counter, retimer
and divider comments quote "by simulation", were not re-run.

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

## 8. Model bench by hand (signoff sim)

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
