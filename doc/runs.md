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
| make settle_transistor, commit 0b33de0 (with the ring's plate keepers) | tt, ss, ff, then loop_transistor tt | queued at 04:51 behind the loop bench at ss, tt and ff of the same commit | |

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
| make lock_200 LOOP_CORNERS=tt, commit 0b33de0 (with the ring's plate keepers) | tt | started at 04:51, running at 05:20 (about 240 ns of the whole deck at 2.08 ps, some 3 to 4 CPU hours) | |

The CI figures beside which it is to be read are those of section 2: 6.44 ps at tt and 6.20 ps at ff,
at 50 steps a DCO cycle.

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
