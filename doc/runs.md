<!-- ------------------------------------------------------------------------------------------
     runs.md   results of the sweeps that run outside CI
     ------------------------------------------------------------------------------------------ -->

# tolringclock runs outside CI

Sweeps that take longer than CI allows are make targets. Their results are recorded here, failures too.

## 1. TDC bench (tdc, in the sign-off configuration)

The TDC bench starts the ring forward at a code near 2.34 GHz, checks before the first reference edge
that the wave runs forward at a settled swing and frequency, and finds each sampler's 0 to 1 transition
with one bracketing run and four bisection runs of 24 reference edges about 1.5 ns apart. Sections 1 to
1.4 are of that bench; from commit 15acabf it runs one transient whose edges are aimed as it runs
(section 1.5). The table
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

### 1.3 Cheaper bench runs

The runs below tried to shorten the bench's transients, on a branch that was not merged (the commits named are that branch's; the bench in the design is still that of e4fb7a2, with its first edge at 10 ns and 3 13/24 periods between edges). Each used `signoff sim build/<run>.toml tdc --corner
<corner> --samples 0 -j 1` on a copy of the sign-off configuration, two side by side beside other work at
a load average of 6 to 11 on 8 cores. Every commit below starts the first edge at 8 ns, saves only the
vectors read, and fails a run whose Q lies more than 10 % of the supply from a rail when read. From
61c2858 on, the start-up kicks are driven by B sources. slot2 is an uncommitted variant of 7fdbc55 with edges 2 13/24
periods apart and the reference high 0.3 ns, run from a copy of the tree. The steps of b2fb876 (tdc2
runs, section 1.2) are those of e4fb7a2, whose bench and blocks are the same.

| Run | Corner | Commit | Edges | Result | CPU minutes |
|---|---|---|---|---|---|
| tdcfast_tt | tt | 7fdbc55 | 24 unaimed and 4 x 24 aimed, 0.66 ns apart | stopped after the bracketing run: sampler 0 turns twice (its last word was read before the last edge's Q) | 3.9 |
| slot2_tt | tt | 7fdbc55 variant | 24 unaimed, 1.09 ns apart | bracketing run only (widest starting bracket 29.42 ps), then stopped by hand | 5.0 in the bracketing run |
| tdcfast2_tt | tt | 61c2858 | 36 unaimed and 4 x 24 aimed, 0.66 ns apart | 2.3342 GHz at 16/60, step_max_ps 19.19, dnl_max_lsb 0.111, resolution 1.31 ps, widest starting bracket 20.52 ps | 16.7 |
| tdcfast2_ss | ss | 61c2858 | as tdcfast2_tt | bracketing run passed (widest starting bracket 14.30 ps); bisection run 2 read Q8 at 1.08 V, so the word had not settled | 10.3 |
| tdcfast3_tt | tt | 37623d0 | 36 unaimed 1.08 ns and 4 x 24 aimed 0.84 ns apart | 2.3342 GHz, step_max_ps 20.42 (tdc_step missed), dnl_max_lsb 0.143, resolution 1.85 ps, widest starting bracket 18.41 ps | 22.1 |
| tdcfast3_ss | ss | 37623d0 | as tdcfast3_tt | 2.3398 GHz at 8/89, step_max_ps 21.68 (tdc_step missed), dnl_max_lsb 0.247, resolution 1.76 ps, widest starting bracket 15.25 ps | 21.4 |
| tdcfast4_tt | tt | 93ff5a5 | 36 unaimed 1.08 ns and 4 x 24 aimed 1.09 ns apart | 2.3342 GHz, step_max_ps 19.07, dnl_max_lsb 0.109, resolution 1.20 ps, widest starting bracket 18.41 ps | 23.6 |
| tdcfast4_ss | ss | 93ff5a5 | as tdcfast4_tt | 2.3398 GHz, step_max_ps 20.47 (tdc_step missed), dnl_max_lsb 0.154, resolution 1.04 ps, widest starting bracket 15.25 ps | 23.1 |
| tdcfast5_tt | tt | b8d0afa | 24 unaimed and 4 x 24 aimed, 1.52 ns apart | 2.3342 GHz at 16/60, step_max_ps 19.22, dnl_max_lsb 0.076, resolution 1.83 ps, widest starting bracket 27.95 ps | 26.3 |
| tdcfast5_ss | ss | b8d0afa | 24 unaimed and 4 x 24 aimed, 1.52 ns apart | 2.3398 GHz at 8/89, step_max_ps 20.03, dnl_max_lsb 0.123, resolution 1.44 ps, widest starting bracket 21.95 ps | 26.0 |

The steps are given below in ps, from sampler 0's transition to sampler 1's and on round the period.

| Run | Steps |
|---|---|
| tdcfast2_tt | 19.19 17.37 18.12 18.10 18.19 17.99 18.19 18.00 17.21 17.95 17.97 17.31 18.05 18.12 18.02 18.05 17.14 18.10 17.93 18.12 17.52 19.12 17.35 15.89 |
| tdcfast3_tt | 20.42 17.21 17.68 18.10 17.77 17.52 17.32 18.45 18.37 16.86 18.35 18.46 17.60 17.40 18.44 17.31 18.62 17.51 17.53 18.47 17.82 17.72 17.48 16.55 |
| tdcfast3_ss | 17.88 17.96 17.53 18.36 17.68 17.75 13.42 21.68 17.29 18.28 18.43 17.15 18.66 17.51 18.11 17.72 18.02 17.84 16.73 18.69 17.40 18.76 15.71 19.35 |
| tdcfast4_tt | 18.23 17.46 18.35 17.45 18.40 17.83 17.45 17.28 18.35 18.34 17.21 18.34 18.00 17.46 18.46 17.42 17.67 17.93 18.60 16.93 18.46 18.34 15.92 19.07 |
| tdcfast5_tt | 18.15 18.54 17.84 18.13 16.68 19.22 17.53 17.54 17.30 19.22 17.28 17.43 17.95 18.30 17.84 18.22 17.41 18.83 17.19 17.44 17.24 19.11 17.31 17.11 |
| tdcfast5_ss | 20.03 16.22 18.70 17.70 18.67 16.32 19.04 16.64 18.63 18.25 17.98 16.96 19.27 16.98 17.78 17.10 19.18 17.14 17.79 17.82 17.36 17.46 18.50 16.30 |
| tdcfast4_ss | 17.26 18.65 17.70 17.78 18.09 17.04 15.09 20.47 18.26 17.84 18.14 17.79 17.65 17.63 17.69 17.91 17.55 17.85 17.85 17.91 17.96 17.67 17.91 18.25 |

At tt the steps lie within 1.77 ps (tdcfast2_tt), 1.65 ps (tdcfast3_tt) and 1.99 ps (tdcfast4_tt) of
tdc2_tt's, whose steps alternate by about 2 ps. At ss steps 6 and 7 lie 3.81 ps below and 3.13 ps above
tdc2_ss's in tdcfast3_ss, and 2.14 ps below and 1.92 ps above in tdcfast4_ss, so sampler 7 turns earlier
when the edges come closer than 1.52 ns. The shorter spacings were therefore not adopted (design notes,
section 9). Nor was b8d0afa, whose largest step at ss (20.03 ps) misses tdc_step by less than its resolution of 1.44 ps while saving no CPU time under that load. The time points and analysis times of single transients at tt are given below
from the ngspice logs (`rusage all`).

| Transient | Length | Time points | Iterations | Analysis time |
|---|---|---|---|---|
| bracketing run of e4fb7a2 (24 edges 1.52 ns apart) | 46.4 ns | 6,541 (924 in the first 2 ns) | not logged | not logged |
| bracketing run of 61c2858 (36 edges 0.65 ns apart) | 32.2 ns | 4,309 (268 in the first 2 ns) | 17,862 | 239 s |
| bisection run 1 of 61c2858 (24 edges 0.66 ns apart) | 24.5 ns | 3,289 | 13,488 | 172 s |
| bracketing run of 37623d0 (36 edges 1.08 ns apart) | 47.5 ns | 6,172 | 25,684 | 364 s |
| bisection run 1 of 37623d0 (24 edges 0.84 ns apart) | 28.9 ns | 3,836 | 15,792 | 226 s |
| bisection run 1 of 93ff5a5 (24 edges 1.09 ns apart) | 35.2 ns | 4,580 | 18,920 | 254 s |
| bracketing run of 7fdbc55 (PWL kicks, 24 edges 0.66 ns apart) | 23.8 ns | 3,829 (924 in the first 2 ns) | 15,138 | 222 s |
| slot2 bracketing run (24 edges 1.09 ns apart) | 34.1 ns | 5,055 | 20,386 | 297 s |
| first 12 ns of the 61c2858 bracketing deck, read vectors saved (twice) | 12 ns | 1,579 | 6,457 | 94.6 and 94.7 s CPU |
| the same, every vector kept | 12 ns | 1,579 | 6,457 | 96.1 s CPU |

### 1.4 With a resized sampler (study, not merged)

The resized sampler of section 9 was tried in the TDC bench on a study branch that was not merged, because of the steps below; the commits named are that branch's. The runs below used `signoff sim build/<run>.toml tdc --corner tt -j 1` on copies of the sign-off
configuration, with `--samples 0` for the corner alone, beside the offset study or another TDC run. The
resized sampler slows the ring at the starting code 16/60 from 2.3341 GHz (tdc2_tt) to 2.2982 GHz, by
1.54 %, and while the samplers work it runs 1.07 % slower again than before the first edge, against
0.08 % with the former sampler. The bench's slot was still counted with 0.08 % in the first run.

| Run | Corner | Commit | Result | CPU minutes |
|---|---|---|---|---|
| tdc_tt | tt | 623ffa0 | 2.2982 GHz at 16/60, so tuned again (coarse 16: 2.3061 to 2.2743 GHz, coarse 13: 2.3538 to 2.3200 GHz); 2.3397 GHz at 13/103, period over the edges 431.98 ps (2.3149 GHz); stopped on a widest starting bracket of 154.74 ps, more than 2.5 steps | about 18 (wall clock from its files; a failed run prints no CPU figure) |
| tdc_tt2 | tt | 3dd5ece | 2.3398 GHz at 13/103 without tuning, period over the edges 431.94 ps, widest starting bracket 19.93 ps; step_max_ps 23.45, dnl_max_lsb 0.303, resolution 2.75 ps, so tdc_step is missed | 31.4 |
| tdcmm_tt (`--samples 2`) | tt | 6a336bc | ran the corner first, not a sample, with the figures of tdc_tt2 up to its second bisection run; stopped by hand | about 14 (wall clock) |
| by hand, header of mismatch sample 1 (seed 1) | tt | 78a2ec5 | bracketing run and bisection runs 1 and 2 without a garbled word at 13/103 (period 431.96 ps, widest starting bracket 20.09 ps); stopped by hand in bisection run 3, so no step or DNL figure | about 24 (wall clock) |

The steps of tdc_tt2 in ps, from sampler 0's transition to sampler 1's and on round the period, are
17.64 21.50 14.48 21.91 14.28 22.37 14.16 23.34 14.67 17.67 17.96 17.70 17.94 17.80 18.04 17.84 18.10
19.15 12.84 23.45 15.84 19.75 15.70 17.82. From sampler 1 to 9 and from 18 to 23 they alternate by up
to 9 ps between neighbours, far more than the run's resolution of 2.75 ps, while the steps from sampler
9 to 17 lie within 0.35 ps of the mean of 18.0 ps. The cause was not separated. The resized sampler's input load more than
doubles while its clock is high, and its clock load is three times the former, so the disturbance of
the taps while the samplers decide and the fref tree's leaf timing are the first candidates.

### 1.5 One transient with every edge aimed as it runs

From commit 15acabf the bench runs a single transient in ngspice's shared library (the same ngspice-45
build, with the kit's start-up settings sent as commands) and halts it before each reference edge. The
edge is set after the tap-0 crossing it is counted from, once that crossing has been simulated, or one
period on from the crossing before where its phase is under 35 ps, so the edges land on their aimed
phases (in the runs below within 0.03 ps, or 0.2 ps after the crossing before). Two edges at 0 and 0.52
of a period come first. Each sampler is then probed at its expected turn (the offset that agrees with
the most decisions so far on a grid of one mean step a sampler, or one mean step on from a resolved
neighbour), then outward by 1.5 ps doubling, then by halving, until the bracket from its own decisions is
1.7 ps or narrower. Every edge counts for every sampler's bracket. The edges stay at least 1.515 ns apart,
the slot of the former bench, and the probe that comes soonest after that is taken. A mismatch sample is
not tuned again. The reference source is written `dc 0 external`, takes its value from the bench's PWL
of the edges set, and has a breakpoint at every corner; the run checks that the source waveform read
back holds exactly the edges set, each within 0.05 ps, and nothing before the first, and that each edge
gave one sampler clock edge. Steps are taken between the per-sampler turns, each within half a period, so
a sampler that turns past its neighbour gives a negative step and a failing DNL, and the number of
garbled words is printed as `garbled_words`. A sampler whose decisions never turn fails the run.

The runs used `signoff sim signoff/tolringclock.toml tdc --corner <corner> --samples 0 -j 1` in a
worktree, at a load average of 3 to 7 from other work on the 8 cores; ss and ff ran side by side
(`--corner ss,ff -j 2`). The first row is the former bench, run for comparison on the same machine.

| Run | Corner | Commit | Result | CPU minutes |
|---|---|---|---|---|
| former bench | tt | 95b6cb7 | 2.3341 GHz at 16/60, step_max_ps 19.29, dnl_max_lsb 0.080, resolution 1.80 ps (five transients, 120 edges), the same steps as tdc2_tt | 13.23 |
| PWL reference altered at each edge | tt | uncommitted variant of 15acabf with PWL kicks | stopped by hand: after 35 edges the bench waited for a word that its clock count never let it read, and the transient ran on to 105 ns without edges | about 9 |
| PWL reference altered at each edge | tt | as above, words read by each edge's own clock | 2.3341 GHz, step_max_ps 19.05, dnl_max_lsb 0.077, resolution 1.68 ps, garbled_words 0, 58 edges | 6.60 |
| external source, B-source kicks | tt | 15acabf | stopped at the start-up check: swing 0.266 V then 0.332 V before the first edge | about 1 |
| external source | tt | ed41a94 | the same figures and steps as the row above, 58 edges | 7.12 |
| PWL reference altered at each edge | ss, ff | db1c5fe | both stopped after 34 edges: from the 11th edge on the altered PWL source stayed high (its pulse never fell), so no further sampler clock came | about 4 each |
| external source | ss | daa2834 (the code of ed41a94) | 2.3398 GHz at 8/89, step_max_ps 19.20, dnl_max_lsb 0.077, resolution 1.54 ps, garbled_words 0, 56 edges | 5.53 (beside ff) |
| external source | ff | daa2834 | 2.3398 GHz at 27/87, step_max_ps 19.32, dnl_max_lsb 0.084, resolution 1.50 ps, garbled_words 0, 57 edges | 5.44 (beside ss) |
| external source, `--corner tt --samples 2 -j 2` | tt | b1237d4 (the bench of daa2834) | the same figures and steps as ed41a94 | 5.46 (beside mismatch sample 1) |
| the same command, mismatch sample 1 | tt | b1237d4 | ran to its end: 2.3339 GHz at 16/60, garbled_words 6, step_max_ps 41.83, dnl_max_lsb 1.42 (tdc_dnl missed), resolution 1.55 ps, 98 edges; steps 22.24 5.45 41.83 -7.54 21.24 23.62 18.91 1.32 34.44 20.85 22.35 12.62 13.54 29.67 5.96 23.28 1.51 34.85 27.25 23.98 0.00 16.25 23.49 11.74 ps (sampler 4 turns 7.5 ps before sampler 3) | 8.73 (beside the tt run for its first 5.5) |

The steps in ps, from sampler 0's turn to sampler 1's and on round the period:

| Run | Steps |
|---|---|
| ed41a94 tt | 16.93 18.43 17.55 19.05 16.49 17.99 18.90 17.87 18.08 16.49 17.89 17.86 18.62 18.48 16.98 17.55 19.05 16.49 17.99 18.62 16.99 17.87 17.99 18.62 |
| daa2834 ss | 18.20 18.26 16.76 18.57 17.31 18.84 16.57 18.05 18.57 17.07 17.59 18.31 18.84 17.19 18.46 16.76 17.39 19.20 16.71 18.93 16.45 18.07 18.57 17.07 |
| daa2834 ff | 17.70 19.24 17.33 17.35 18.87 17.07 17.33 17.98 17.49 18.99 17.07 18.57 17.44 17.07 17.70 19.32 16.70 17.96 18.81 16.95 18.45 17.07 18.19 17.07 |

Against the former bench (tdc2 runs, section 1.2) the largest step is 0.24 ps lower at tt (19.05 against
19.29 ps), 0.39 ps lower at ss (19.20 against 19.59) and 0.73 ps higher at ff (19.32 against 18.59), and
the DNL 0.077, 0.077 and 0.084 LSB against 0.080, 0.109 and 0.065, each inside the resolution of either
run (1.50 to 1.68 ps here, 1.40 to 1.80 there). Single steps differ by up to about the sum of the two
resolutions.
Of the 58 edges at tt, 2 placed the turns, 21 samplers took two probes each and the three probed first
(8, 11 and 22, before the offset had settled) took 4 to 6. The cost by hand, on decks of the former tt run
(its header and code 16/60, the library loaded from Python): 32 CPU ms a time point in the library
against 30 in the ngspice program, 35 more time points and no measurable CPU time for twelve halts in
3 ns, 0.77 CPU s for each alter of the reference PWL, 59 CPU s for the start-up to 9.5 ns (1,826 time
points), and 6.4 CPU s (193 time points) for each edge 1.515 ns apart with an alter. The external source
costs about 0.5 CPU-minutes more a run than the alters at tt, and was kept because the altered PWL source
failed at ss and ff. The runs took 5.4 to 7.1 CPU-minutes; the same tt run took 7.12 alone and 5.46 beside a mismatch sample, so the machine's other load moves the figure by about a quarter, and tt alone is still above the budget of 6. With
about 1 CPU-minute of start-up and 6 CPU s an edge, 6 CPU-minutes hold about 50 edges, two a sampler and
the two first.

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

### 2.2 The bench's critical path

From commit 73d32c2 the ten cycles on transistors wait only for the runs whose results they use.
The start with restored windows and the ring-level code run go side by side, and the two model
comparison runs follow the start beside the code run and the run in lock. Each ngspice is single-threaded and is reaped
with wait4, so every run's CPU minutes are its own. The start probe ends one reference period after
edge 11 (counted from 0), where a restore reaches the loop's first sample. The three corners were run
side by side with `signoff sim build/loopfast_<corner>.toml loop --corner <corner> -j 1`, each on its
own copy of the configuration, on a machine that other work kept at a load of 6 to 7 on 8 cores. The
runs before the ten cycles took the CPU minutes below.

| Run | tt | ss | ff |
|---|---|---|---|
| tuning (ring level) | 2.94 | 3.28 | 3.51 |
| probe (whole deck, 21 ns) | 7.79 | 4.65 | 8.81 |
| settle_shift and settling run (behavioural level) | 2.46 | 2.63 | 2.52 |
| ring level at the codes of the run in lock | 2.47 | 2.40 | 2.60 |
| path to the ten cycles, as the bench prints it | 15.68 | 12.99 | 17.46 |
| beside the path: start probe and model comparison | 1.97 | 1.94 | 2.23 |
| wall time to the ten cycles (minutes) | 15.8 | 13.1 | 17.5 |

The start probe and both comparison runs ended before the code run, so none of them lies on the
path. The probe took 4.7 to 8.8 CPU minutes against 3.6 in earlier runs of the same deck, with three
whole decks side by side. The ten cycles of these runs are given below.

| Corner | Settling run (behavioural level) | Model comparison (settling level) | Ten cycles on transistors | CPU minutes (path before the ten cycles, beside it, run in lock, whole bench) | Wall time |
|---|---|---|---|---|---|
| tt | WINDOW 0, lock in 0.46 us from +11.63 steps, codes 12/157 | phase step 4.0 % of 6.01 steps, frequency step 2.3 % of 7.31 steps | count errors 0, sign +1 (sample after the step +8.97 steps, reduced by 2.19 against 1.78 expected), 3.1 % from the model, det. jitter 6.39 ps, 23.98 mW | 15.68, 1.97, 47.40, 65.13 | 63.3 minutes |
| ss | WINDOW 3, lock in 0.60 us from +11.99 steps, codes 6/60 | phase step 4.3 % of 6.00 steps, frequency step 1.9 % of 7.26 steps | count errors 0, sign +1 (sample after the step +7.66 steps, reduced by 2.72 against 2.02 expected), 9.9 % from the model, det. jitter 7.74 ps, 24.32 mW | 12.99, 1.94, 46.96, 61.96 | 60.2 minutes |
| ff | WINDOW 22, lock in 0.49 us from +12.03 steps, codes 23/111 | phase step 2.2 % of 6.00 steps, frequency step 2.7 % of 7.48 steps | count errors 0, sign +1 (sample after the step +6.53 steps, reduced by 2.00 against 1.69 expected), 6.6 % from the model, det. jitter 5.66 ps, 24.84 mW | 17.46, 2.23, 54.30, 74.08 | about 72 (16:00 to 17:12) |

The run in lock covers 241.3 ns of the whole deck, about 120 ns of it before the loop's first sample (10 ns
quiet and eleven reference edges). Every row of the bench was met at tt, ss and ff except det_jitter
(at most 4 ps), which stays pending. The figures at tt and ss equal those of the earlier runs that
the README gives (det. jitter 6.39 and 7.74 ps, power 23.98 mW at tt, model_phase_step 3.96 and
9.87 %). The ff figures equal those of the earlier runs too (det. jitter 5.66 ps, model_phase_step 6.60 %). The run in lock took 47.0 to 54.3 CPU minutes, against 38 to 48 in earlier runs, and the
whole bench 62 to 74.

Earlier attempts of the same day are listed below, failures included.

| Run | Result |
|---|---|
| 6fdfaae, 15:22 | stopped by hand in the tuning runs to try the change to the sequencer below |
| 6fdfaae, 15:27 | all three ended by SIGTERM 8 s after their start, from outside the bench (cause not found); started again detached from the shell |
| 6fdfaae, 15:39 | each stopped at the start probe with "the sequencer never reached the loop state": the probe ended 2 ns after edge 11, and the logic clock edges came 4.4 ns (tt), 5.4 ns (ss) and 5.3 ns (ff) after their reference edges (mended in 73d32c2). The code run had finished beside the start probe. Tuning 2.90, 2.90 and 2.89, probe 8.57, 5.45 and 9.55 CPU minutes (tt, ss, ff) |

A restore takes eleven reference edges before the loop's first sample: six writes, the edge that
launches the snapshot, two synchronising ckr edges, the copy, and one edge each in idle and settle.
A sequencer that leaves idle straight for its first step, when the settle time is already over, saves
the settle edge and 10 ns of the run in lock. It was tried in the working tree of 6fdfaae and not
committed. The logic bench passed with it (`signoff sim build/loopfast_logic.toml logic -j 1`: 56
cases, 0 failures, 0 reset unknowns, 2.75 CPU minutes). The timing estimate of rtl/README.md
section 8 (`yosys -q -l build/timing/synth.log rtl/timing/estimate.ys`, then
`sta -exit rtl/timing/estimate.tcl`) was run twice on each version, each time in a fresh export,
and gave the same figures both times. The sequencer's worst path was read with `report_checks` to
the flip-flops whose outputs are sequencer nets. The table gives the figures.

| RTL | Worst slack | Total negative slack | Sequencer's worst arrival |
|---|---|---|---|
| 6fdfaae | -2.32 ns | -161.42 ns | 10.25 ns |
| idle straight to the first step | -2.26 ns | -163.22 ns | 10.56 ns |

The total negative slack and the sequencer's worst path got worse, so the sequencer was left as it
was. The same RTL of 6fdfaae run once through `yosys -p "script rtl/timing/estimate.ys"` gave -2.12
ns, -204.52 ns and 11.56 ns, so ABC's result moves by more than this change with the way yosys is
called.

### 2.3 The restore on reference edges 5 ns apart (tried, not merged)

The restore's six writes and its handshake count reference edges, not time, so a branch (4bfdcf6,
loopburst) put the first nine edges of the start 5 ns apart and kept the last three up to the loop's
first sample at 100 MHz; ring_phase counted each early edge's kickback. The output divider on its own
clock pair with gate twins (section 10) was merged into the same branch (7dfd7ae). The three corners
ran side by side (`signoff sim build/loop_<corner>.toml loop --corner <corner> -j 1`) beside other
benches, at a load of 7 to 10 on 8 cores.

| Corner | Start | Run in lock | Figures | CPU minutes (path, run in lock, bench) |
|---|---|---|---|---|
| tt | first loop sample on edge 10, preset codes from 45.46 ns | 191.3 ns against 241.3 | count errors 0, sign +1 (sample after the step +11.87 steps, reduced by 3.58 against 3.06 expected), 2.0 % from the model, det. jitter 2.70 ps, 24.39 mW; settling and comparison figures as before (lock 0.47 us, phase step 4.05 %, frequency step 2.39 %) | 13.89, 40.60, 56.75 |
| ss | edge 11, preset codes from 44.78 ns | 200.9 ns | the bench stopped in the count check: "cnt12 needed and no sample of the record teaches the counters' offset". The record's fractions were 13 and then 19 to 22, and no sample of the whole run fell in r 6 to 8 or 16 to 18. Read again from the run's files with each counter's samples against their own median: count errors 0, but sign -1 (the phase moved by -3.40 steps against +0.85 expected) and 176 % from the model. The divide-by-1 output also stopped at 50 ns and stayed low (output supply 0.07 to 0.09 mA from 45 ns against 2.4 mA before) | 13.47, 42.30, not printed |
| ff | edge 11, preset codes from 39.70 ns | 201.1 ns | count errors 0, sign +1 (+9.88 steps, reduced by 2.84 against 2.54 expected), 4.8 % from the model, det. jitter 2.07 ps, 25.32 mW | 15.43, 47.10, 65.04 |

The shorter start moved the ss record's samples out of the counters' teaching windows, and the logic
reads those samples from cnt12 with an offset that no sample has taught; whether that alone turned
the sign is not separated yet (`restore_offset` in signoff/pending). The start is not merged. Two runs of the ss deck by hand (ngspice with the project's start-up file, one thread each, beside a
sign-off run) separated the stopped output. The run in lock of this branch at ss with the sign-off
configuration's divider, cut to 80 ns, kept the divide-by-1 output running (24 rising edges every
10 ns from 40 to 80 ns). The run in lock of the sign-off run of 3b5546f at ss (100 MHz start, codes
landing at 64 to 74 ns) with the divider of this branch, cut to 100 ns, stopped: 22 edges from 60 to
70 ns, one from 70 to 80 ns and none after, the output supply falling from 2.37 mA at 30 ns to
0.07 mA at 90 ns. So the divider on its own clock pair stops at ss when the preset codes land, with
either start; the output bench, with ideal sine taps at a fixed frequency, does not show it.

### 2.4 The restore's burst with the offset learnt before the loop (tried, not merged)

On a branch that is not merged (restore; the commits named below are that branch's), the burst of
section 2.3 was run again with the phase detector learning the counters' offset with
the loop off (the branch's phase_detect.sv; design notes section 8) and the burst spacing chosen on each run so that the fraction
moves by a number of steps coprime with 24 from edge to edge, at the reset and at the preset codes of
the settling level (`burst_spacing`). The sequencer takes a restored window as it leaves idle. The
count check reads cnt12 samples with the offset of the run's first sample that teaches it
(`run_offset`). The three corners ran side by side, with the model bench at tt beside them, on a
machine at a load of about 4 to 5 on 8 cores, with
`signoff sim build/restore2_<corner>.toml loop --corner <corner> -j 1` at commit 8986d1f (a later
commit changed comments and documents only). The table gives the start and the run in lock.

| Corner | Burst spacing | Fraction step a burst edge in the run in lock | Run in lock | Start |
|---|---|---|---|---|
| ss | 5.227 ns | 12 to 13 steps at the reset codes | 203.1 ns | preset codes at the bank from 41.13 ns on the settling level; loop's first sample on edge 11 |
| tt | 5.539 ns | 23 steps (one back) at the reset codes | 205.5 ns | preset codes from 48.83 ns; edge 11 |
| ff | 5.541 ns | 19 steps (five back) at the reset codes | 205.3 ns | preset codes from 47.74 ns; edge 11 |

The ten cycles of the same runs are given below.

| Corner | Settling run | Ten cycles on transistors | CPU minutes (path, beside, run in lock, bench) |
|---|---|---|---|
| ss | lock 0.60 us, codes 6/60, window 3; frequency step 1.77 % | count errors 0, sign -1 (sample after the step +2.41 steps, moved by -4.71 against 0.53 expected back), model_phase_step 416.5 %, det. jitter 7.66 ps, 24.34 mW | 13.43, 2.83, 44.59, 60.94 |
| tt | lock 0.46 us, codes 12/157, window 0; frequency step 1.97 % | count errors 0, sign +1 (+11.64 steps, reduced by 3.64 against 3.12 expected), model_phase_step 3.51 %, det. jitter 6.64 ps, 24.00 mW | 15.87, 2.98, 46.74, 65.66 |
| ff | lock 0.49 us, codes 23/111, window 22; frequency step 2.60 % | count errors 0, sign +1 (+9.50 steps, reduced by 2.83 against 2.51 expected), model_phase_step 5.03 %, det. jitter 5.26 ps, 24.84 mW | 17.07, 2.93, 50.70, 70.76 |

At tt and ff every row of the bench was met except det_jitter, which stays pending; the run in
lock took 46.7 and 50.7 CPU minutes against 47.4 and 54.3 for the design's bench (section 2.2), for
205.5 and 205.3 ns of the whole deck against 241.3. At tt the restored window is 0, so the burst's
first samples (r 7 and 6, at the reset codes) taught the logic the offset, and the record's samples
at r 22 were read from cnt12 with it. At ff the burst's samples, read under the reset window, did
not teach, and the loop's first sample (r 16, from cnt0) taught the offset that the samples at r 21
used.

At ss the loop's first sample fell at r 23, 13.5 steps from the 9.5 where `place_start` put it
(the 5 ns start put it at r 0, section 2.3), and the sample after the step at r 11. The sample before the
loop's first, the only one before it that the logic reads with the restored window, lay at r 23
and taught nothing, and the burst's samples, read at r 11, 23, 12, 1, 14, 3, 15, 9 and 23 against
the restored window, fell in no teaching window either. A step of 12 to 13 steps is coprime with 24
or nearly so, but it alternates between the two halves of the period and walks by one step every
two edges, so nine edges cover few fractions. The spacing is chosen from the settling level's code
law, which is fitted near the preset codes; at the reset codes the ring level's frequencies of the
same runs (2.20929 GHz at ss, 2.34195 GHz at tt) give the steps measured here (13.2 and 23.3), so
the choice needs the ring level's frequencies and a rule for coverage within nine edges, not
coprimality alone. The first loop sample was read from
cnt12 with the offset unknown, the next (r 11, from cnt0) was dropped, and the phase moved away from
the lock point while the fine code fell from 60 to 39. So transistor_sign and model_phase_step are
missed at ss, and `restore_offset` stays in signoff/pending. The placement error at ss (13.5 steps
here and 9.5 with 5 ns edges at the first loop sample, against 1.75 at the sample after the step
with the 100 MHz start of 6b2aa23) is not explained yet; the
ring_phase prediction of the burst's kickback at the reset codes, 8 % below the preset frequency at
ss, is where to look.

The logic bench at 8986d1f (`signoff sim build/restore2_logic.toml logic -j 1`) ran 57 cases with 0
failures and 0 unknown reset bits in 2.79 CPU minutes, and `python3 -m pytest -q tests` passed 338
tests. The model bench at tt (`signoff sim build/restore2_tt_model.toml model --corner tt -j 1`,
11.69 CPU minutes) gave the figures of the design's sign-off run: cold lock 3.052 us (codes 12/163,
norm 36), relock 0.53 us, bandwidth 1.457 MHz, peaking 0.93 dB, jitter 1.21 ps and counter margin
66.6 %; cold_lock_stretch (2 us) is missed as before.

Earlier attempts of the same work are listed below.

| Run | Result |
|---|---|
| logic bench at c9dea77 with the logic cases of 8986d1f, the offset learnt with the loop off and its flag cleared on a new window or a ring restart (`signoff sim build/restore_logic.toml logic -j 1`) | 1 failure in 57 cases (`retimer_delay_sweep`: 5.3 steps of phase error after lock at a retimer delay of 17 steps), 2.70 CPU minutes. Samples of the window calibration, read under the reset window, left a held value one count out (design notes section 8); 8986d1f clears the value with the flag |
| loop bench at c9dea77, ss, tt and ff side by side (`build/restore_<corner>.toml`), and the model bench at tt | stopped by hand in the probe, 6 minutes in, when the logic bench showed the failure above; tuning 3.13, 3.17 and 3.27 CPU minutes |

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
| the runs of make settle_transistor, commit 95b6cb7, each `signoff sim build/<mode>_<corner>.toml <mode> --corner <corner> -j 1` in the configuration that the target writes, the four side by side | tt | hybrid run of 1352 ns: frequency within 100 ppm from about the 48th loop sample, then -57 to -147 ppm; the fine code stays at 157 to 159 over the last 60 samples while the phase on the FL0 clock drifts from 135.7 to 133.5 steps (about 0.05 steps a cycle) and the TDC word moves by one tap (000001111111111110000000 to 000011111111111100000000); the logic's lock stays low; the bench stops with "record never holds lock for the window" | 50.7 in the hybrid run |
| same | ss | hybrid run of 1352 ns: frequency within 50 ppm from the 48th sample, phase steady at -65.6 +- 0.1 steps, 2.6 steps from the bench's lock point (-63); the logic asserts its own lock (100 ppm and 2 TDC steps for 16 cycles) from the 88th sample at codes 6/59 to 6/60; the bench stops with "record never holds lock for the window" | 46.6 in the hybrid run |
| same | ff | hybrid run of 1352 ns: -97 to -155 ppm over the last 50 samples with the fine code at 112 to 113, phase drifting from -29.3 to -32.0 steps against the lock point -39; the logic's lock stays low; the bench stops as at tt | 53.6 in the hybrid run |
| loop_transistor, same commit and form | tt | settling run of 1352 ns on the whole transistor deck (2558 transistors and the logic under d_cosim): window step by the logic (WINDOW read back 22), first loop sample -0.40 steps from the lock point, where the behavioural level's placement aimed half a DCO period, **lock in 0.330 us**, settled at -1.82 steps, codes 12/158 | 145.9 (141.1 in the settling run) |

The bench reads the phase on FL0, the retimer leaf, while the hybrid level's loop settles where its
transistor samplers' own transitions put the lock point; at ss that alone would explain a steady
offset (the logic's own monitor declares lock there). At tt and ff the loop holds its fine code
while about -100 ppm of frequency error remains, which the behavioural level, whose samplers decide
at the ideal tap crossings, does not show; the cause is not found. The records were read from each
run's files (`settle_hybrid_wave.dat` and `settle_hybrid_logic.vcd`) with the bench's own readers.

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

The bench runs its ngspice decks two at a time, each single-threaded. The counter chirp and the bias
run go beside the coarse sweep and the lock run, and the noise and analog level runs go side by side
after the lock run, so the coarse sweep, the lock run and the analog level set the wall time. Each
run's CPU minutes are those of its own ngspice. The bench of 5bc034b was run at tt and ss at the same
time (`signoff sim build/model_<corner>.toml model --corner <corner> -j 1` on 795e5bc with that file in
the working tree) beside other benches, at a load average of 8 on 8 cores. Every figure and note
equalled the sign-off run of 3b5546f, apart from CPU minutes, and so did the written parameters apart
from their commit stamp. The table compares the two, with the wall time from the bench's command line
to its last log line. Both runs had other benches beside them, so their wall times compare only
roughly.

| Corner | Run | Wall time | CPU minutes | Coarse sweep, lock run, analog level | Counter, bias |
|---|---|---|---|---|---|
| tt | sign-off run of 3b5546f, one run after another | 783 s | 12.98 | 2.28, 5.27, 2.57 | 2.36, 0.35 |
| tt | 5bc034b, two at a time | 599 s | 11.12 | 2.15, 4.30, 2.48 | 1.75, 0.31 |
| ss | sign-off run of 3b5546f, one run after another | 785 s | 13.00 | 2.47, 5.53, 2.47 | 2.06, 0.34 |
| ss | 5bc034b, two at a time | 632 s | 11.45 | 2.14, 4.82, 2.41 | 1.57, 0.33 |

## 9. Sampler offset study (sizing/saff_offset.py, make saff_offset)

`sizing/saff_offset.py` builds a deck of samplers on one ideal clock (40 ps edges, 0.5 ns high, 1.25 ns
period) and gives each its own differential DC input about the tap crossing's common mode of 0.69 V. It
finds each sampler's threshold by search over runs of the same deck: the first run steps every input
from -0.6 to +0.6 V in seven levels, and each of the three runs after it places five levels inside the
bracket left, so the last bracket is 0.93 mV wide. Every level is held for two clock cycles and the
second decision is read, because the tail node floats while the clock is low and keeps the level of the
last input. A first draft that read the first cycle after each step found out-of-order decisions within
14 mV of a threshold after a step from -0.6 V. A last run gives every sampler 5 mV on either side of its
threshold, then 0.7 V either way, and must read every decision as the thresholds predict. It times the
clock's 50 % point to Q's, the latch and drain nodes of the first sampler back to 90 % of VDD after the
clock falls, and the clock source's charge over a rising edge. A separate deck drives one sampler's
inputs with antiphase 0.35 V sines at 2.4 GHz about 0.69 V and takes INP's capacitance from the
fundamental of its current, with the clock running, and from an AC analysis with the clock low.

By hand the script builds the kit's corner models and sets the seed ahead of them; with `--seed 0` the
mismatch is off and `--cell` takes another sampler netlist. Under `signoff sim` it takes the sample's
header, so `make saff_offset` (48 samplers in each of two mismatch samples at tt) runs it with the
kit's mismatch and signoff's seeds. Every run below was made at tt unless the corner says otherwise, one
or two at a time beside the TDC bench and other work at a load average of 6 to 7 on 8 cores.

The study's figures for the sampler of the design and for the resized one of the study branch (not merged, section 1.4) are given below.

| Sampler | Run | Commit | Samplers | Offset, largest and rms | Decision at 5 mV, median and largest | Decision at 0.7 V | Input load, clock running and low | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| before the resize (sampler of e4fb7a2) | `python3 sizing/saff_offset.py --seed 1`, by hand | e9f91da | 96, seed 1 | 503.2 mV, 240.4 mV | 353 ps, 404 ps | 250 ps | 2.19 fF, 1.52 fF | 32.6 |
| resized (623ffa0, study branch) | `make saff_offset` (signoff sim, mismatch samples 1 and 2) | 623ffa0 | 48 and 48 | 13.4 and 12.5 mV, 5.61 and 5.92 mV (5.76 mV over the 96) | 385 and 384 ps, 397 and 398 ps | 239 and 240 ps | 15.9 fF, 7.1 fF | 13.5 and 12.4 |

The candidates were compared with 24 samplers of seed 1 at tt (by hand, `--cell` on copies in build/),
and without mismatch (`--seed 0`, 4 samplers) at tt and ss. The table gives them.

| Candidate | Offset over 24 samplers, largest and rms | Decision at 5 mV, tt and ss | Decision at 0.7 V, tt and ss | Input load, clock running, tt | CPU minutes |
|---|---|---|---|---|---|
| before the resize | 395.8 mV, 223.7 mV (the first 24 of the 96 above) | 383 ps, 493 ps | 229 ps, 311 ps | 2.17 fF | 0.4 |
| A: LVT pair 8/0.3, tail 4, paths 0.42/1, latch 2, precharge 1 | 11.6 mV, 5.29 mV | 409 ps, 538 ps | 240 ps, 327 ps | 15.4 fF | 4.7 |
| B: A with a standard-threshold pair 4/0.3 | 21.8 mV, 11.5 mV | 613 ps (median of the 24 with mismatch, tt only) | 281 ps (with mismatch, tt only) | 7.1 fF | 4.4 |
| A with a tail of 8 um (the study's choice) | 11.6 mV, 5.25 mV | 385 ps, 505 ps | 230 ps, 312 ps | 15.9 fF | 5.4 |

Without mismatch the sampler before the resize took 172 ps at tt and 216 ps at ss to precharge its latch
and drain nodes to 90 % of VDD, and the resized one 201 and 258 ps. Its clock load over a rising edge is
20.5 fF against 6.4 fF before (tt). Each run without mismatch took 0.4 to 0.5 CPU minutes.

The standard-threshold pair halves the input load but runs in weak inversion at 0.69 V, so the other
devices' mismatch still reaches the input (11.5 mV rms) and the decision at 5 mV slows by 60 %. The
offsets of candidate A and of the kept sampler agree within 1 mV sampler by sampler (seed 1), so the
pair's own Vth mismatch (3.5 mV rms a device by the kit's LVT coefficient, 5.0 mV for the pair) sets
them. That offset falls only with the square root of the pair's area, which the input load follows.

## 10. Source of the deterministic period jitter

The records below were read with a short script over the files that the runs left: the run in lock's
`lock_wave.dat` (differential tap 0 against tap 12, fl0, ckr and clk_out) and the output bench's
`outdiv.dat`. Periods are taken between rising crossings, the ring's at 0 V differential and the
output's at half the supply, over the last 100 ns of the run in lock and over 20 to 30 ns (the first
divide-by-1 dwell) of the output bench.

| Run | Commit | Ring periods | Output periods | CPU minutes |
|---|---|---|---|---|
| loop bench at tt, run in lock (`signoff sim build/loopfast_tt.toml loop --corner tt -j 1`, section 2.2) | 73d32c2 | 239 periods, mean 416.92 ps, 1.67 ps peak to peak, 0.52 ps rms | 239 periods, 6.39 ps peak to peak, 2.22 ps rms; alternately short by 2.6 to 3.6 ps and long by 0.3 to 2.2 ps about the median at every position in the reference cycle | 65.1 (the bench) |
| output bench at tt (`signoff sim signoff/tolringclock.toml outdiv --corner tt --samples 0 -j 1`) | 5a39640 | ideal sine taps | 23 periods, alternately 414.5 and 418.8 ps, 4.4 ps peak to peak | 8.1, beside a sign-off run |
| TDC bench at tt, bracketing run (`signoff sim signoff/tolringclock.toml tdc --corner tt --samples 0 -j 1`, stopped in bisection run 1 by another process) | e4fb7a2 | 13 periods before the first edge 0.23 ps peak to peak; 83 periods among the edges, mean 428.81 ps, 0.98 ps peak to peak, the period holding a reference edge about 0.8 ps longer | not in the bench | not printed |
| output bench at tt with the divider on its own clock pair (branch, not merged) | outdivclk branch, first run | ideal sine taps | none: stopped by the bench's 10-minute limit at a load of 9 to 10 | not printed |
| output bench at ss and ff of the sign-off configuration (`.ci/run` of 3b5546f) | 3b5546f | ideal sine taps | alternately 414.4 and 418.9 ps at ss (4.44 ps), 414.8 and 418.5 ps at ff (3.70 ps); duty error 0.89 and 1.24 % | 7.4 and 9.8 |
| output bench at tt, ss and ff with the divider on its own clock pair (`signoff sim build/odc_<corner>.toml outdiv --corner <corner> --samples 0 -j 1`) | outdivclk branch (d720331), not merged | ideal sine taps | alternation 0.13, 0.15 and 0.07 ps (0.30, 0.21 and 0.36 ps peak to peak over 23 periods); modes 4, no runt; duty error 3.32, 2.05 and 4.18 % | 7.7, 6.8 and 8.1, beside the sign-off run's loop benches |
| output bench at tt, ss and ff with the divider on its own clock pair and gate twins of the moved clock gates on ckx and ckbx (`signoff sim build/od2_<corner>.toml outdiv --corner <corner> -j 1`) | outdiv2 branch (9b4a47f), not merged | ideal sine taps | alternation 0.12, 0.28 and 0.00 ps (0.25, 0.35 and 0.35 ps peak to peak over 23 periods); modes 4, no runt (shortest pulse 49.0, 46.7 and 48.2 % of the faster period); duty error 0.88, 1.60 and 1.72 % (divide-by-1 duty 50.51, 48.41 and 51.72 %) | 8.5, 8.0 and 9.4, beside three loop benches |
| loop bench at tt, ss and ff with that divider and the restore on 5 ns edges (section 2.3) | loopburst branch (7dfd7ae), not merged | | det. jitter 2.70 ps (tt) and 2.07 ps (ff); at ss the divide-by-1 output stopped 50 ns into the run in lock and stayed low | 56.75, not printed and 65.04 (the bench) |

The ring's own period spread, mostly the samplers' kickback, is about a quarter of the output's, and the
output bench shows the alternation without the ring, the counter or the samplers. The divide-by-2 stage
toggles on ckx in every mode, so its TSPC flop and latches present a different load on ckx and ckbx on
alternate cycles, and the divide-by-1 gate takes its clock from the same nodes.

## 11. Sign-off run time

The `.ci/run` of 3b5546f on a 2.0 GHz host (section 2.2 and the README's bench cost) took 7219 s in the
spec check alone. The run folders' file times show where it went: the ring, retime and two TDC runs
started at once, the TDC's ten mismatch samples and the model bench followed, and the loop bench,
whose rows come after the model's in the locked limits, started 47 minutes in and ended at 120. The
planted faults ran after the spec check, each with two cores: the retime bench at three corners for
capture_on_own_tap and the model bench at three corners for gated_clock_weak, two rounds each, about
33 and 27 minutes by those benches' times. A `.ci/run` of 795e5bc on another host was stopped at
7200 s in the planted faults. What was changed, and what was tried and left out:

| Change | Runs | Effect |
|---|---|---|
| Retime bench: the capture sweep in two halves side by side, the second moved by 256 DCO periods (a whole count cycle), the resolution runs beside the longer half | `signoff sim build/retime_<corner>.toml retime --corner <corner> -j 1` at 1c9b848, ss and ff side by side at a load of 5 to 9 | capture_margin 148.13 ps at ss (equal), 167.45 ps at ff against 167.95 (the second half's first 25 to 50 captures differ from a continuous walk by up to 8 ps after its own power-up captures; the least hold falls among them); count errors 0, MTBF equal; wall time 408 s (ss) and 643 s (ff), CPU minutes 12.86 and 21.04; at tt 158.54 ps, count errors 0, 18.31 CPU minutes (`signoff sim build/rt_tt.toml retime --corner tt -j 1` on 3a8971a); with tests/faults/capture_on_own_tap.patch applied to a copy of 3a8971a, ss gave 0.53 ps and 104 count errors |
| Model bench: its decks two at a time (section 8) | `signoff sim build/model_<corner>.toml model --corner <corner> -j 1`, tt and ss | every figure equal; wall time 599 and 632 s against 783 and 785 s |
| Unit tests beside the sign-off run (`make test`) | | about 2.5 minutes of wall time |

Tried and left out:

| Attempt | Runs | Result |
|---|---|---|
| Loop bench: the restore's writes and handshake on reference edges 5 ns apart | section 2.3 | the run in lock covered 191 to 201 ns against 241 and took 40.6 to 47.1 CPU minutes beside other benches; at ss the samples after the phase step left the counters' teaching windows and the correction's sign turned -1, so it was left out |
| ngspice's device bypass (`.option bypass=1`) | the TDC bench's bracketing deck of the 3b5546f run cut to 12 ns, and the loop bench's run in lock cut to 30 ns, each run by hand with the project's start-up file, with and without the option | 18 % and 12 % less CPU; the ring period moved by 0.17 ps (0.04 %) in the TDC deck, against 0.50 ps between reltol 1e-3 and 1e-4. Left out: the saving is small and every figure would move |
| The probe run's operating point (5 of its 9 CPU minutes in gmin stepping, 1527 iterations, while the run in lock converges in 21): a nodeset fitted to the preset codes, and the code pins at 0 or at 0.9 V at the operating point with the preset 10 ps later | the probe deck of the 3b5546f run at tt cut to 20 ps | gmin stepping in every case, 1471 to 2574 iterations; cause not found |

### 11.1 Where the time goes, and the planted faults' cores

The `.ci/run` of 345be2d on the same 2.0 GHz host took 147 minutes: spec check 7587 s, planted faults
1239 s (two hand runs of about 20 CPU minutes each ran beside its first 30 minutes). Its run folders
give each run's start and end: the ring, retime and TDC runs started at once, the loop bench at tt,
ss and ff started 48.9, 50.1 and 52.2 minutes in (the locked limits list its rows after the TDC's ten
mismatch samples and the model's, and the sign-off run starts its runs in that order, as many at a
time as it has cores), and the loop bench at ff ended the spec check at 126.5 minutes, after 74.3
minutes (15.1 CPU minutes of tuning, probe, settling and start runs, then 58.1 in the run in lock).
From about 66 minutes on, only the three loop benches and one mismatch sample ran. In the planted
faults each fault had two of the eight cores, so the retime bench (capture_on_own_tap) and the model
bench (gated_clock_weak) each ran their three corners in two rounds: 19.6 and 20.6 minutes.

A model of that schedule (a short script run by hand, not in the repository; runs started in the locked row order as cores free up, CPU shared evenly,
each run's CPU minutes from that `.ci/run`) gives 123.4 minutes for its spec check against 126.5
measured. It gives 122.9 minutes with nine runs at a time and 121.4 with the loop bench's ngspice at
three times the CPU share, so neither the number of runs at a time nor priority shortens the spec
check much while the loop bench starts behind the samples; starting every run at once with the loop
bench favoured would give about 89 minutes, but the whole transistor deck holds 2.34 GB and the TDC
deck 1.77 GB in ngspice (peak resident size, decks of that run cut short, by hand), so 24 GB does not
hold that many runs side by side.

`make test` now gives the sign-off run the core count rounded up to a multiple of three (`-j 9` on 8
cores), so that each planted fault has three cores and runs its three corners at once; the `.ci/run`
of a7235f8 on the same host, idle but for it, with an empty HOME, took 137.8 minutes (exit 0): unit
tests 337 passed, spec check 7393 s (the loop bench started 44.1 to 44.5 minutes in), planted faults
841 s against 1239, SIGNOFF OPEN with 28 of 35 rows met as before.

Measured by hand on the run in lock of the `.ci/run` of 345be2d (loop/tt/lock.sp cut to 25 ns, ngspice with
the project's start-up file, `perf record`): 3080 time points (the 8.33 ps step), 12,983 Newton
iterations (4.2 a point), 342 s of transient analysis of which 261 s is device evaluation, 34 s
factoring and 9 s solving; the logic under d_cosim takes under 0.1 % of the samples. The same deck
with `abstol=1e-10`, `abstol=1e-9` and `abstol=1e-9 vntol=1e-5` took 12,791, 12,774 and 12,675
iterations, so the tolerances are not what holds the iteration count up.

### 11.2 The .ci/run of 6168c80

The `.ci/run` of 6168c80 (output divider repaired, TDC bench in one transient) ran on a clean clone with
an empty HOME on this session's 8-core host, with one settling run of `make settle_transistor` beside
it: 72.7 minutes of wall time and 381 CPU minutes. Unit tests 327 passed. The spec check took 3913 s
(OPEN, 30 of 36 items: tdc_dnl and the five flow rows open). The three TDC runs took 6.5 to 6.8 CPU
minutes and the ten mismatch samples 12.0 to 15.1, each to its end; the loop benches started about 25
minutes in and took 34.7 to 39.8 CPU minutes. Every ngspice of the TDC bench holds 2.2 to 2.7 GB, and
the machine's free memory fell to about 4 GB while eight TDC runs ran. The planted faults took 446 s: three
were caught, and the patch of `divider_clocked_in_div1` no longer applied, because the divider's size
comments had changed after the patch was made, so the run ended SIGNOFF FAIL. The patch was made again
against the present netlist (same four devices). `signoff run signoff/tolringclock.toml --only faults -j 9` on a
clean clone of a0e8640 applied all four patches; the divider fault's run gave out_period_div1 3.96 to
4.41 ps against at most 1 ps at the three corners, so it is caught. That command also runs a clean
spec check as its baseline, which was stopped by hand after 13 minutes for lack of time, so it gave no
verdict.

## 12. Output path with a gated divider clock

The output bench drives the tap buffers from ideal tap sines behind 50 ohm and switches every ordered
pair of modes. From 7d665d2 on its taps start at 2.2 GHz and step to 2.4 GHz 10 ns into the first
divide-by-1 dwell, and it prints the period spread of each mode (`period_pp_div1_ps` and the others),
the worst over the measured tails of that mode's dwells. The divider of 7d665d2 clocks its
divide-by-2 stage through a gate that runs only in the divided modes and while a divided channel
clears, and its divide-by-4 stage from inverters of its own (design notes section 4). The runs below
were made with `signoff sim` in this worktree, at most two at a time, on a machine that other work
kept at a load of 4 to 7 on 8 cores. The spreads of the first two rows were read from the runs'
`outdiv.dat` with a short script over the bench's dwells, as the bench now does.

| Run | Commit | Command | Corner | Figures | CPU minutes |
|---|---|---|---|---|---|
| output bench before the change | 95b6cb7 | `signoff sim signoff/tolringclock.toml outdiv --corner tt -j 1` | tt | modes 4, duty error 0.45 %, no runt, 5.54 mW; divide-by-1 periods 4.41 to 4.44 ps peak to peak (alternation 4.34 ps), divide-by-2 3.53 to 3.61 ps, divide-by-4 0.02 to 0.08 ps, bypass 0.00 ps | 2.70 |
| gated divider, bench without the frequency step | working tree of 7d665d2, same netlist | `signoff sim signoff/tolringclock.toml outdiv --corner tt,ss -j 2` | tt, ss | modes 4, duty error 1.51 and 2.26 %, no runt, 5.06 and 4.60 mW; divide-by-1 0.13 and 0.07 ps, divide-by-2 0.39 and 0.14 ps, divide-by-4 0.23 and 0.20 ps | 3.14, 2.80 |
| gated divider | working tree of 7d665d2, same netlist and benches | `signoff sim signoff/tolringclock.toml outdiv --corner tt,ss,ff -j 2` | tt, ss, ff | see the table below | 3.25, 2.99, 3.48 |
| probe of the output bench's deck at ss, cut to 48 ns at a 2 ps step, writing dck, q2, eab and ckx (ngspice by hand with `benches/spiceinit`, one thread) | 7d665d2 | `ngspice -b outdiv.sp` in a copy of the ss run folder | ss | q2 settles 154 ps after dck rises and the latches open 188 ps after it; dck rises 147 ps after ckx; eab falls 63 ps after ckx rises, 144 ps before ckx falls | not printed (about 1 minute of wall time) |
| stand-in for the second attempt's input load: one inverter as XI3 added on each of ck1b and ckb1b, each into 19 fF, and 37 fF in place of 10 fF on each tap buffer, in a copy of the tree (CLOCK_LOAD edited there) | 7d665d2 with the edits | `signoff sim signoff/tolringclock.toml outdiv --corner ss -j 1` in the copy | ss | no output period in any tap-clocked mode, from the start: modes 1 (bypass only), 0.77 mW | 2.58 |
| the divider of 7d665d2 with 37 fF in place of 10 fF on each tap buffer, in a copy of the tree | 7d665d2 with CLOCK_LOAD edited | same | ss | modes 4, duty error 2.27 %, no runt (shortest pulse 46.3 %), 4.63 mW; divide-by-1 0.08 ps, divide-by-2 0.09 ps, divide-by-4 0.12 ps | 2.78 |
| planted fault `divider_clocked_in_div1` on a copy of that tree (`patch -p1`, build folder left out) | 7d665d2 with the patch | `signoff sim signoff/tolringclock.toml outdiv --corner tt -j 1` in the copy | tt | out_period_div1 missed: 4.41 ps (divide-by-1 dwells 4.35 to 4.41 ps); modes 4, duty error 1.13 %, no runt, shortest pulse 47.7 %, 5.18 mW | 3.79 |

The table gives the output bench's figures at 7d665d2.

| Figure | tt | ss | ff |
|---|---|---|---|
| modes_ok (out_modes, at least 4) | 4 | 4 | 4 |
| duty_err_pct (out_duty, at most 5) | 1.51 | 2.26 | 1.45 |
| divide-by-1, divide-by-2 and divide-by-4 duty, % | 50.59, 51.51, 50.22 | 49.40, 52.26, 50.74 | 51.44, 51.30, 49.97 |
| runt_pulses (out_glitch, 0) | 0 | 0 | 0 |
| shortest pulse while switching, % of the faster period | 48.5 | 46.7 | 48.1 |
| period_pp_div1_ps (out_period_div1, at most 1) | 0.13 | 0.07 | 0.25 |
| period_pp_div2_ps | 0.39 | 0.14 | 0.28 |
| period_pp_div4_ps | 0.23 | 0.20 | 0.17 |
| period_pp_bypass_ps | 0.00 | 0.00 | 0.01 |
| en_low_edges | 0 | 0 | 0 |
| outdiv_power_mw | 5.06 | 4.60 | 5.43 |

### 12.1 Loop bench with the gated divider

The loop bench ran at tt, ss and ff side by side on 7d665d2 with
`signoff sim signoff/tolringclock.toml loop --corner tt,ss,ff -j 3`, from 18:13 to 18:55 UTC, on a
machine that other work kept at a load of 6 to 8 on 8 cores. `ring_period_pp_ps` is the ring's own
period spread (rising crossings of tap 0 against tap 12) over the same ten reference cycles that
det_jitter reads from clk_out. Every row of the bench was met at the three corners.

| Figure | Row and limit | tt | ss | ff |
|---|---|---|---|---|
| lock_us (settling run, behavioural level) | lock_typical, transistor_lock, at most 1 | 0.47 | 0.59 | 0.49 |
| lock codes, window | | 12/157, 0 | 6/60, 3 | 23/111, 22 |
| count_errors | transistor_count, 0 | 0 | 0 | 0 |
| correction_sign | transistor_sign, at least 1 | +1 | +1 | +1 |
| phase_step_dev_pct | model_phase_step, at most 20 | 4.10 | 9.86 | 6.54 |
| freq_step_dev_pct | model_freq_step, at most 20 | 2.32 | 1.79 | 2.44 |
| det_jitter_pp_ps (50 steps a DCO cycle) | det_jitter, at most 4 | 2.48 | 3.67 | 2.17 |
| ring_period_pp_ps (same cycles) | no row | 1.68 | 1.70 | 1.40 |
| power_mw | power, at most 30 at tt | 23.40 | 23.77 | 24.21 |
| outdiv_ma (output divider and driver) | | 2.80 | 2.67 | 2.92 |
| CPU minutes: path before the ten cycles, run in lock, whole bench | | 7.51, 27.29, 36.28 | 7.26, 26.68, 35.36 | 7.83, 31.26, 40.60 |

Read from the runs' `lock_wave.dat` with a short script (the bench's window, 239 periods each), the
output's periods no longer alternate: the mean of the even periods less the mean of the odd ones is
0.01, -0.07 and 0.02 ps at tt, ss and ff, against -2.13 and +2.15 ps about the median before (section
10). At tt and ff the shortest and longest output periods fall where the ring's do, 5.7 to 9.9 and
0.7 ns after the sampling instant, and the output adds 0.80 and 0.77 ps to the ring's spread. At ss the
shortest output periods (414.89 to 414.93 ps) fall in the period that ends 0.13 ns after the sampling
instant, in every reference cycle, where the ring's periods are 416.29 to 417.10 ps, so the output path
adds about 1.5 ps there and det_jitter at ss has 0.33 ps left against its 4 ps. The output bench,
whose reference input toggles at 100 MHz as in the loop but whose tap buffers drive fixed capacitors
in place of the counter and retimer, does not show it (0.07 ps at ss). The counter and retimer on CK0
and CK12, whose state changes with each sample, are where to look; the cause was not separated.

## 13. Sampler bench on the study branch saff2

The repaired sampler below was designed and measured on the study branch saff2 (its last commit d311331, kept in the history by a merge that takes none of its files). It is not in the design yet: its decision time and power rows are missed, the TDC's mismatch sample 1 still misses the DNL row, and the loop and model benches have not run with it, so analog/saff.spice is still the former sampler.

The sampler bench (`benches/bench_saff.py`) runs 32 samplers in one deck, each its own instance with
the kit's mismatch switched on in the bench's copy of the corner's header (seed 1, set before the
models). It finds every sampler's threshold at the tap crossing's common mode (0.69 V) with four search
runs on an ideal clock (40 ps edges, 0.3 ns high, 1.52 ns period), the first from -0.6 to +0.6 V in
seven levels and each later one with five levels inside the bracket left (0.93 mV last). Every level
is held two cycles and the second is read, 50 ps before the next edge as the TDC bench reads Q. A
decision run then gives each sampler 1 mV either side of its own threshold and times clock to Q (50 %
to 50 %, Q loaded by 10 fF). Without mismatch, one sampler is driven by antiphase 0.5 V sines at
2.4 GHz about 0.69 V with the clock held 3 ns low, 3 ns high and low again, and each input's
capacitance is taken from the fundamental of its current over the whole tap periods of each phase
after 1 ns of settling. The same deck with the inputs at 0.69 V +-0.5 mV gives the charge into each
input over 1 ns from each clock edge (net) and the largest charge within that window, the supply's
charge over one cycle and the clock pin's charge over its rising edge. The machine's load average was
7 to 10 on 8 cores, so CPU minutes are under load.

| Run | Corner | Commit | Offset, largest and rms | Clock to Q at 1 mV, largest and median | Input capacitance, clock low and high (INP) | Edge charge, net largest and largest within an edge | Cycle energy | Clock pin | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/tolringclock.toml saff --corner tt -j 1` | tt | cc5c09a | 38.43 mV, 19.51 mV | 833.3 ps, 705.1 ps | 1.817 fF, 1.840 fF | 0.0003 fC, not printed | 345.7 fJ | 6.37 fF | 11.85 |
| `signoff sim signoff/tolringclock.toml saff --corner tt -j 1 --out build/signoff/saff_tt2` | tt | 21da96c | 38.43 mV, 19.51 mV | 833.3 ps, 705.1 ps | 1.817 fF, 1.840 fF | 0.0003 fC, 0.549 fC | 345.7 fJ | 6.37 fF | 9.03 |
| `signoff sim signoff/tolringclock.toml saff --corner ss -j 1 --out build/signoff/saff_ss` | ss | 21da96c | 40.28 mV, 19.60 mV | 1072.3 ps, 931.4 ps | 1.776 fF, 1.794 fF | 0.0032 fC, 0.564 fC | 327.7 fJ | 6.40 fF | 9.68 |
| `signoff sim signoff/tolringclock.toml saff --corner ff -j 1 --out build/signoff/saff_ff` | ff | 21da96c | 38.43 mV, 19.92 mV | 644.8 ps, 540.4 ps | 1.868 fF, 1.893 fF | 0.0002 fC, 0.560 fC | 432.8 fJ | 6.38 fF | 9.40 |
| the same at tt on a copy of cc5c09a with tests/faults/regeneration_undelayed.patch applied | tt | cc5c09a + patch | stopped in the first search run: sampler 6 has its threshold beyond +-600 mV (word 0000000), so every row of the bench is unmeasured | | | | | | |

The rows met are sampler_cin_phase (at most 0.15 fF: 0.023, 0.018 and 0.025 fF), sampler_cin (at most
2.4 fF: 1.84, 1.79 and 1.89 fF) and sampler_kickback (net, at most 0.5 fC) at every corner, and
sampler_offset (at most 40 mV) at tt and ff. sampler_offset is missed at ss by 0.28 mV and
sampler_decision (at most 750 ps) at tt and ss. Commit 21da96c only added the largest charge within an
edge to cc5c09a's bench; the sampler netlist is the same.

The former sampler (analog/saff.spice of 95b6cb7) was put through the bench's load and kickback runs
by hand at tt (a short script in build/ calling `bench_saff.load_and_kickback` with the tt header of
the run above): 1.608 fF with the clock low and 2.409 fF with it high at INP (difference 0.80 fF),
edge charges +1.350 fC at the rise and -1.122 fC at the fall, 85.9 fJ a cycle and a clock pin of
6.45 fF.

### 13.1 Prototypes by hand

The candidates were compared by hand with the search of `sizing/saff_offset.py` (its `search` and
`input_load` functions, 32 samplers, seed 1, tt, 0.5 ns clock pulse, 1.25 ns period, Q loaded by
2 fF), through the project's runner and start-up file, on netlists in build/ that are not committed,
and with a single sampler at +-1, +-0.1 and +-0.01 mV and +-0.5 V without mismatch. The table gives
what set the design.

| Candidate | Offset, rms and largest | Result |
|---|---|---|
| PMOS pair 1/0.15 with dummy pair, latch 1, one inverter and a NAND latch | 16.6 mV, 38.4 mV | input load 2.03 fF (clock running, 0.35 V sines); decisions at 5 mV followed the last decision (1111010) |
| the same with a pair of 2/0.15 | 12.8 mV, 27.3 mV | the pair's share about 15 mV rms at w 1, the latch's about 7 mV |
| the same with the latch at 2/0.3 | | stopped: Q at 1.05 V when read (slow latch) |
| PMOS pair 1/0.15, two inverters and a NOR latch | | stopped: Q at 0.44 V when read; alone at tt, 1 mV left OP 0.58 V and ON 0.90 V at the end of a 0.5 ns pulse |
| with the delayed regeneration pair (3 fF delay loads) | 21.9 mV, 48.6 mV | 1 mV resolved at tt, not at ss, within a 0.5 ns pulse |
| and the NOR pulse stretch (the design, before its CK inverter sizes were set) | 16.7 mV, 25.5 mV | with a 0.33 ns pulse, 1 mV resolved at tt and ss, 0.1 mV at tt |

### 13.2 The ring's range

The ring bench was not run for the sampler: its decks hold the ring, the bias, the tap buffers on taps
0 and 12 and tapload on the other taps, and no sampler (its cells are rtwo_seg, rtwo_bias, tapbuf and
tapload), so range_high and fine_overlap cannot move with the sampler's netlist. The sampler's load on
the taps is held by sampler_cin (1.79 to 1.89 fF in either phase, against 1.61 and 2.41 fF for the
former sampler) and seen in the TDC bench's ring frequency (section 13.3). The sampler keeps its ports,
so analog/tdc.spice is unchanged.

### 13.3 TDC bench with the repaired sampler

The nominal run used `signoff sim signoff/tolringclock.toml tdc --corner tt --samples 0 -j 1 --out
build/signoff/tdc_tt` at 21da96c. Mismatch sample 1 was run by hand beside it
(`python3 benches/pllbench.py tdc` with that run's cell file and its tt header with MC_MM_SWITCH set
to 1 and its seed of 1 kept, the SIGNOFF_ variables of tt and the project's start-up file), as the
samples of section 1 were; that this is the sample signoff draws as sample 1 is assumed, not
checked. `signoff sim` takes `--samples` of 0 or at least 2, and two samples with the nominal run did
not fit the time left.

| Run | Corner | Commit | Result | CPU minutes |
|---|---|---|---|---|
| `signoff sim`, as above | tt | 21da96c | 2.3331 GHz at 16/60 (period over the edges 428.60 ps), step_max_ps 18.87, dnl_max_lsb 0.080, resolution 1.89 ps, widest starting bracket 29.32 ps; tdc_step met | 23.8 |
| by hand, mismatch sample 1 (seed 1) | tt | 21da96c | ran to its end with no garbled word: 2.3328 GHz at 16/60, step_max_ps 27.41, dnl_max_lsb 0.535, resolution 1.88 ps, widest starting bracket 29.08 ps | 24.2 |

At 16/60 the ring runs 0.04 % slower than with the former sampler (2.3341 GHz, tdc2_tt in section 1.2),
against 1.54 % with the resized sampler of section 1.4. Without mismatch the steps lie within 16.43 and
18.87 ps. In mismatch sample 1 they are given below in ps, from sampler 0's transition to sampler 1's and
on round the period.

20.87 11.34 27.41 11.20 20.92 16.14 17.64 19.96 16.30 18.67 18.05 15.81 20.97 14.43 22.43 16.24 15.99
15.34 23.63 16.31 22.13 9.66 17.71 19.45

Their spread (about 4 ps rms) is about twice what the sampler bench's offsets give at the crossing's
slope of about 15 mV/ps (19.5 mV rms, 1.3 ps rms a transition, 1.8 ps a step). The bench's offsets
are taken on DC inputs; with the taps moving, a sampler that integrates for longer also takes its
input later, and the PMOS pair integrates for about 0.15 ns before the regeneration pair joins. That
this is the rest of the spread is a guess that no run has separated; the fref tree's leaves of that
sample differ by up to 2.1 ps (section 1.1).

## 14. Sign-off cost

The runs below cut the sign-off's cost without changing what any figure means. Each bench was run
with `signoff sim signoff/tolringclock.toml BENCH --corner C` on this 8-core host, with other benches
of the same work beside it (load 2 to 5), so CPU minutes move by up to about 30 % between runs of the
same deck. Where a cut could move a figure, every printed figure was compared before and after at
one corner, and a cut that moved one was left out.

### 14.1 Loop bench: the run in lock started in lock

The run in lock used to start the whole transistor deck at the reset codes and write codes, norm
and the calibrated window through the register port on eleven reference edges before the loop's
first sample, about 120 of its 241 ns. It now starts in lock. The restore is written through the
port on the behavioural level as before (`start_probe`), and the logic of the transistor deck
replays that run's recorded inputs up to 0.5 ns before the loop's first reference edge in its first
picosecond (`rtl/pll_cosim.sv`, `benches/loop_replay.py`), so it holds the state the restore left,
and nothing of it is touched after that. The ring runs at the lock codes from the start. The run
goes in ngspice's shared library: it halts 0.3 ns before the first edge and 1.5 ns before the
second, and aims each from the ring's own crossings (`benches/loop_lock.py`). The ring's frequency
at the codes, which the model comparison starts from, is taken from the run itself over the second
to fifth sampling, before the first code change lands. The ring-level run at the codes of the run
in lock and its phase prediction are gone. `tests/logic/test_replay.py` shows that a restore
written through the port and its replay give the same 93 outputs and the same read-back registers
over ten cycles after the cut.

Two faults were found on the way. The first version set the train of ten edges with a spacing
check that rounding failed at the seventh edge (stopped, mended). The shared library kept every
one of the deck's 10,706 vectors (3.8 GB resident), because the `delete all` that clears a halt
also clears the saves: the session now gives the deck's save list again before each run or resume,
and the same run held 2.47 GB. The TDC bench, which uses the same session, went from 2.2 to 2.7 GB
a run to 1.37 GB at tt (6.31 CPU minutes, step_max_ps 19.054 and dnl_max_lsb 0.0770 without
mismatch, as in the sign-off run of 6168c80).

The three corners at 992919b and 5db9c97 (tt alone, then ss and ff side by side) gave the figures
below, beside the sign-off run of 6168c80 with the old run in lock.

| Figure | tt | ss | ff | 6168c80 (tt, ss, ff) |
|---|---|---|---|---|
| lock_us (settling level) | 0.47 | 0.59 | 0.49 | 0.47, 0.59, 0.49 |
| count_errors, correction_sign | 0, +1 | 0, +1 | 0, +1 | 0, +1 at each |
| phase_step_dev_pct | 8.50 | 14.53 | 5.77 | 4.10, 9.86, 6.54 |
| freq_step_dev_pct | 2.35 | 2.02 | 2.44 | 2.32, 1.79, 2.44 |
| det_jitter_pp_ps (ring's own spread) | 3.07 (1.54) | 3.54 (1.66) | 2.07 (1.37) | 2.48 (1.68), 3.67 (1.70), 2.17 (1.40) |
| power_mw | 23.40 | 23.78 | 24.22 | 23.40 at tt |
| run in lock, ns of the whole deck | 131.2 | 131.2 | 131.2 | 241 |
| CPU minutes: before the run in lock, run in lock, whole bench | 5.60, 12.84, 19.80 | 5.04, 14.17, 20.56 | 5.56, 16.83, 23.75 | 35.6, 34.7, 39.8 whole bench, under CI load |
| peak memory of the bench's processes, GB | 2.47 | 2.48 | 2.47 | not measured |

The phase-step figure on transistors moved most. In the ten cycles at tt the phase falls by 0.47
steps a cycle once the first code change lands, where the model, with the tuning run's fine gain
on the ring level (143.3 kHz), falls by 0.37; the old run in lock showed the same excess (reduced by
2.19 against 1.78 expected in section 2.2), with its first samples after eleven cycles of
reference edges and its model started from a frequency scaled from the probe; why its deviation
was smaller was not separated. The figure now reads the ring's own frequency over the cycles
before the first code change. At tt
the output's period spread within one reference cycle is 2.33 ps against the ring's 1.19 ps, and the
first code change adds 0.35 ps to the mean period; why the output path spreads more in the first
120 ns after start than after 130 ns in the old run was not separated.

### 14.2 Ring, retime, model and output benches

Each helper run kept the figures at tt to every printed digit. The table gives the cuts, the CPU
minutes at tt before (4c17f99) and after, and the check at ss.

| Bench | Cut | tt before | tt after | ss after, against the earlier records |
|---|---|---|---|---|
| ring | KLU with pivrel 0.1 in all four decks (same 9,876 iterations and 2,443 time points on a 20 ns cut of the sweep); the direction deck's 24 kick gates as B sources with a flat end point, which set no breakpoints (6,072 to 4,712 time points) | 9.04 | 7.42 | 7.83; range_high 2.5486 GHz, fine_overlap 1.54789, every other figure as in section 7 |
| retime | only the vectors read are saved (a 25 ns cut gave a byte-identical file); the second half of the sweep without its 100 MHz cycle and idle lead, split at step 78 with its first edge 256 DCO periods from its place in one walk (320 to 286 ns of sweep) | 5.40 | 4.45 | 148.128 ps, count errors 0; the planted fault gives 0.532 ps and 104 count errors |
| model | only the written vectors saved; KLU on the coarse sweep, lock run, counter chirp and bias decks (not the noise deck) | 4.13 to 4.27 | 2.81 to 3.28 | 3.52; every figure equal to the run of 4c17f99 at ss; the planted fault gives counter_margin 0.78 % |
| outdiv | only the written vectors saved; KLU | 3.01 | 2.39 | 2.07; equal to 4c17f99 at ss; the planted fault gives 4.0121 ps |

What no figure reads was looked for in each run. Every window of the ring's sweep is read by a
figure or a printed line, and the sweep runs at its 8.33 ps step limit almost everywhere. The
cuts below were tried and left out.

| Bench | Attempt | Result |
|---|---|---|
| ring | no breakpoints in the sweep and mapping code inputs either | fine_lsb 148.033 to 147.765 kHz, step_180_181 0.849 to 1.784 LSB |
| ring | windows measured over 1.5 ns instead of 1.8 (read again from the tt sweep) | lock_fine 140 to 141, fine_over_coarse 1.7574 to 1.7545 |
| retime | resolution runs on the first synchroniser edge where the first stage starts low (4.45 to 4.04 CPU minutes) | tau 24.92 to 25.03 ps, mtbf_years 1.04e37 to 6.13e36 at tt |
| retime | KLU | capture_margin 158.538 to 159.005 ps at tt, and over half the single setup and hold values moved by more than 1 ps |
| model | counter chirp at 20 or 30 steps a 6 GHz cycle | the same chirp cycle at tt, but no bound on the step's error below the figure's 1 ps resolution, and at ff three points on a clock edge |

The planted faults rerun their benches at every corner, so their cost falls with the retime,
model and output benches, about 5 CPU minutes a sign-off run in all.

### 14.3 The .ci/run of cae08aa

The `.ci/run` of cae08aa ran on a clean clone in a folder with nothing beside it, with an empty
HOME, on this 8-core host with nothing else running, under `/usr/bin/time -v` and beside a script
that read MemTotal and MemAvailable every 5 s. It exited 0 in 47.9 minutes with 362 CPU minutes
(21,449 s user, 298 s system). Unit tests 356 passed; `make test` chose `-j 8`, set by the cores
(the 23.5 GB of memory allows 8 runs of 2.8 GB). The spec check took 2482 s (OPEN, 30 of 36 items:
tdc_dnl and the five flow rows open) and the planted faults 391 s (PASS, 4 of 4 caught). Memory in
use peaked at 15.3 GB. The loop, ring, retime, model and output figures of spec/table.md equal the
hand runs of sections 14.1 and 14.2, and the other rows agree with the sign-off run of 6168c80 to
the digits that the README gave for it. The table gives each run's
start and end, in minutes from the start of the `.ci/run`, from its run folder's file times.

| Runs | Start | End | CPU minutes | Peak memory (GB) |
|---|---|---|---|---|
| loop tt, ss, ff | 0 | 26, 25, 29 | 26.8, 26.3, 30.0 | 2.49 |
| tdc tt, ss, ff | 0 | 8, 8, 7 | 7.9, 7.3, 7.2 | 1.37 |
| tdc mismatch samples 1 to 10 | 0 to 24 | 12 to 40 | 12.0 to 16.1, 144.4 in all | 1.38 to 1.41 |
| ring tt, ss, ff | 25 to 27 | 37 | 10.2, 9.7, 9.6 | 0.73 |
| retime tt, ss, ff | 29 to 33 | 33 to 38 | 6.6, 4.7, 7.7 | 1.92 |
| model tt, ss, ff | 35 to 37 | 39 to 41 | 4.4, 4.3, 4.6 | 2.25 |
| outdiv tt, ss, ff | 37 to 38 | 40 to 41 | 2.8, 2.4, 3.0 | 0.31 |
| logic | 38 | 40 | 1.6 | 0.38 |
| planted faults (retime, model and output at three corners, logic) | 41 to 44 | 43 to 47 | 37.6 in all | 0.31 to 2.25 |

The loop benches now start at once and end before the TDC's samples, which set the spec check's
length: five of the eight runs held mismatch samples until 24 minutes in, and the ring, retime,
model and output benches, whose rows follow the TDC's in the locked limits, started only as the
loop benches and samples ended. Against the `.ci/run` of 3992f28 with the same row order (54.9
minutes, about 397 CPU minutes, 20.4 GB in use at its fullest) the run is 7 minutes shorter, about
35 CPU minutes cheaper and holds 5 GB less. Under eight runs the loop bench took 26 to 30 CPU
minutes against 20 to 24 with fewer runs beside it (section 14.1), and the ring bench 9.6 to 10.2
against 7.4 to 7.8, so about a quarter of the CPU figure is the cost of running eight at once on
this host. The whole run misses the 45 minutes and 300 CPU minutes aimed at; the mismatch samples
are 40 % of its CPU time.

### 14.4 The .ci/run of d63d280

The commits after cae08aa change a shared netlist line reader (the loop deck's size count and the
session's save list), documents, and a bound of the memory watch's unit test, which a first
`.ci/run` of f697479 failed (299.9 MB read against at least 300 for a 300 MB child, because the test
runner's own size moved between the baseline and the reading; stopped after the unit tests, mended
by taking the runner's size out). The `.ci/run` of d63d280, run as in section 14.3, exited 0 in 43.9
minutes with 325 CPU minutes (19,254 s user, 266 s system): 356 unit tests passed, spec check 2197 s
(OPEN, 30 of 36, every value of spec/values.csv equal to the run of cae08aa), planted faults 436 s
(PASS, 4 of 4), peak memory in use 15.3 GB. The loop benches took 22.7 to 26.3 CPU minutes and ended
22 to 25 minutes in, the ten mismatch samples 119 CPU minutes in all (10.1 to 13.8 each) and the
last ended 35 minutes in, and the planted faults 41.8. The same work took 10 % less CPU than in the
run of cae08aa on the same host, so the host's speed, not the project, moved the two runs apart by 4
minutes. Against the sign-off budget of 45 minutes, 240 CPU minutes and 20 GB (300 CPU minutes while
the mismatch samples keep their present cost), the 45 minutes are met in this run and missed in the
other, the CPU minutes are missed in both, and the memory is met in both.

### 14.5 The .ci/run of 6e1f819

The commits after d63d280 take the run in lock's ring frequency from `measure.cycle_frequency` (the
same interpolated count as the function it replaces), mend a note's text, and hold the memory
watch's unit test to the sizes that its children report for themselves. The `.ci/run` of 6e1f819
ran on a clean clone at ../ci-check, beside the shared folder, with an empty HOME, as in section
14.3: exit 0 in 47.8 minutes with 356 CPU minutes (21,074 s user, 285 s system), 355 unit tests
passed, lock PASS (2 of 2 locked files equal), spec check 2381 s (OPEN, 30 of 36, every value of
spec/values.csv equal to the run of d63d280), planted faults 481 s (PASS, 4 of 4), peak memory in
use 15.2 GB. The loop benches took 27.2, 23.2 and 24.4 CPU minutes (tt, ss, ff) and the ten
mismatch samples 133.8 in all. Against the sign-off budget of 45 minutes, 240 CPU minutes and
20 GB, only the memory is met.

## 15. Sampler bench (saff, in the sign-off configuration)

The sampler bench (`benches/bench_saff.py`) measures the sampler of analog/saff.spice as the TDC uses
it. Each of 32 samplers is its own instance with its own taps and its own tree leaf, so the kit's
mismatch, switched on in the bench's copy of the corner's header (MC_MM_SWITCH 1, seed 1), draws
each sampler and each leaf apart. A sampler's taps are antiphase 2.4 GHz sines about 0.69 V, each
source behind 50 ohm into the tap's 349 fF. Their amplitude is half the ring bench's differential
peak at the lock code (section 7): 0.631, 0.644 and 0.608 V at tt, ss and ff, which gives the
crossing a slope of about 19 mV/ps. The tree is that of analog/tdc.spice. A leaf drives its sampler,
the 55.8 fF wire and 6.4 fF for the second sampler's clock pin. Each treebuf quarter drives four
sampler leaves and one dummy leaf with its pad and wire, and each treebuf half two quarters. The
halves are driven by one ideal source that rests high (three stages invert) with 60 ps ramps and a pulse 0.5 ns
wide between its 50 % points, as at the TDC's leaves.

All probes of a run lie in one transient in ngspice's shared library, with reference edges four tap
periods (1.667 ns) apart, so the sines stand at the same phase at every edge. Each sampler's Q is
read 0.25 ns before the next edge, and its source's shift or level then moves to its next probe over
0.1 ns. The run with mismatch takes the edges below in order.

| Edges | Purpose |
|---|---|
| 1 | lead edge, not read, since the first decision after the operating point differs from the later ones |
| 13 | bisection of the sines' shift from a span of half a tap period, 25 fs last bracket |
| 2 | check at 0.5 ps either side of each turn, which must read 1 then 0 |
| 22 | bisection of the DC differential level from +-0.6 V, each level held for one edge and read on the next, 0.59 mV last bracket |
| 2 | decision pair at 1 mV either side of each threshold, the first away from the last decision |

A run without mismatch comes first: eight samplers on one half of the tree spread their shifts over
one tap period on one edge, the span is centred on the turn they show, and a shift bisection and its
check follow. Its turn centres the span of the run with mismatch. Its samplers' spans are staggered by
0.137 ps, so that each probes its own times, and the spread of their instants is the search's own
scatter (instant_nominal_pp_ps). The decision instant is the crossing of a sampler's tap sines at its
turn, taken as at the tap without the sampler (the source's crossing delayed by 17.06 ps by 50 ohm
and 349 fF). It is given against the sampler's CK pin at its 50 % rise (a, the sampler alone), and
against its leaf's input at its 50 % fall (b, sampler and leaf), as the crossing from a quarter period
before to three quarters after the CK pin's. The decision time runs from the CK pin's 50 % point to
Q's, Q loaded by 10 fF.

A load deck without mismatch holds three samplers on ideal sources, each with its own supply and
clock. The first is on the tap sines with the clock held 3 ns low, 3 ns high and low again, and its
input capacitance is the fundamental of its pin current over the whole tap periods after 1 ns of each
phase. The second, at 0.69 V +-0.5 mV on the same clock, gives the charge into each input over 1 ns
from each clock edge (net) and the largest charge within that window. The third, at +-10 mV whose
sign turns between a lead pulse and the measured 0.5 ns pulse, so that Q switches, gives the supply's
charge from the rise to 1 ns after the fall (cycle energy) and the clock pin's charge over its rise.

The sampler of the design was run at commit 08e942e with `signoff sim signoff/tolringclock.toml saff
--corner C -j 1 --out build/signoff/saff_C`, tt beside ss and then ff beside the study sampler's run,
at a load of 2 to 5 on 8 cores. The study sampler of d311331 was run by hand with the same bench:
`git show d311331:analog/saff.spice > build/study/saff.spice`, the other cells copied from analog/,
and a copy of the configuration at build/study/saffstudy.toml whose `schematic` is
`build/study/{cell}.spice` (neither committed), then `signoff sim build/study/saffstudy.toml saff
--corner tt -j 1 --out build/signoff/study_tt`. A second run of the design at tt
(`--out build/signoff/saff_tt_alone`), with no other run of this work beside it at a load of 4 to 4.5
from other work, printed every figure equal and took 2.85 CPU minutes. The figures are given below.

| Figure | Design, tt | Design, ss | Design, ff | Study sampler, tt |
|---|---|---|---|---|
| Instant against the CK pin, rms and largest deviation (a) | 11.42 ps, 28.80 ps | 9.28 ps, 26.09 ps | 12.47 ps, 29.08 ps | 2.61 ps, 6.20 ps |
| Instant against the leaf's input, rms and largest deviation (b) | 11.39 ps, 29.12 ps | 9.27 ps, 26.54 ps | 12.45 ps, 29.29 ps | 2.74 ps, 6.28 ps |
| Mean instant against the CK pin, with mismatch and without | 32.34 ps, 30.33 ps | 49.24 ps, 48.20 ps | 21.45 ps, 18.18 ps | 150.34 ps, 150.44 ps |
| Mean instant against the leaf's input, with mismatch and without | 96.22 ps, 94.07 ps | 126.36 ps, 125.13 ps | 72.41 ps, 69.05 ps | 214.37 ps, 214.34 ps |
| Search scatter without mismatch (peak to peak), last bracket | 0.021 ps, 0.025 ps | 0.049 ps, 0.025 ps | 0.024 ps, 0.025 ps | 0.021 ps, 0.025 ps |
| DC offset, largest and rms | 446.8 mV, 197.9 mV | 380.6 mV, 151.0 mV | 462.0 mV, 217.9 mV | 35.4 mV, 18.1 mV |
| Decision at 1 mV, largest and median | 582.2 ps, 474.4 ps | not measured: samplers 12 and 15 did not switch, the others up to 760.0 ps | 441.8 ps, 358.3 ps | 846.1 ps, 722.6 ps |
| INP capacitance, clock low and high | 1.609 fF, 2.397 fF | 1.580 fF, 2.389 fF | 1.643 fF, 2.424 fF | 1.785 fF, 1.817 fF |
| Largest input capacitance, largest phase difference | 2.399 fF, 0.790 fF | 2.393 fF, 0.813 fF | 2.425 fF, 0.782 fF | 1.817 fF, 0.032 fF |
| Net charge into INP at the clock's rise and fall | +1.350 fC, -1.120 fC | +1.325 fC, -1.110 fC | +1.359 fC, -1.166 fC | +0.0002 fC, +0.0001 fC |
| Largest charge within an edge | 1.352 fC | 1.326 fC | 1.363 fC | 0.549 fC |
| Cycle energy, clock pin | 127.5 fJ, 6.33 fF | 120.3 fJ, 6.31 fF | 137.7 fJ, 6.45 fF | 394.3 fJ, 6.37 fF |
| CPU minutes, peak memory | 3.03, 0.96 GB | 2.74, 0.96 GB | 2.71, 0.96 GB | 6.63, 1.92 GB |

Of the project's rows the sampler of the design meets sampler_cin at tt and ss and sampler_decision at
tt and ff, and misses sampler_spread, sampler_offset, sampler_cin_phase and sampler_kickback at every
corner, sampler_cin at ff; sampler_decision is unmeasured at ss. The study sampler meets
sampler_offset, sampler_cin_phase, sampler_cin and sampler_kickback at tt and misses sampler_spread
and sampler_decision.

The instants were split by source from the notes of these runs. A sampler whose DC offset is o turns
where the differential 2A sin(wt) equals o, so its offset moves the instant by -asin(o/2A)/w; the
instant less that share is the part that the DC offset does not explain, and the instant against the
leaf's input less that against the CK pin is the leaf's own delay. The table gives their rms over the
32 samplers.

| Sampler, corner | Offset's share | The rest of the sampler | Leaf |
|---|---|---|---|
| design, tt | 10.49 ps | 1.87 ps | 0.37 ps |
| design, ss | 7.83 ps | 2.29 ps | 0.49 ps |
| design, ff | 11.99 ps | 1.71 ps | 0.25 ps |
| study, tt | 0.95 ps | 2.26 ps | 0.36 ps |

The study sampler's spread is thus mostly dynamic, as its TDC mismatch sample (section 13.3)
suggested, and the part that no DC offset shows misses the 1.0 ps row by itself in both samplers.

Three checks back the figures. The bench at 614168a run by hand at tt with a 2 ps time step in place of
5 ps (7.22 CPU minutes) moved the spreads by 0.003 ps, the mean instants by 0.05 to 0.06 ps, the
rms offset by 0.03 mV and the largest decision time from 582.2 to 575.7 ps, and left the largest
offset and the load deck's figures to every printed digit. Without mismatch one sampler alone at ss on 0.5 ns pulses resolved +-0.5 mV
before the clock fell (latch nodes 1.56 V and 0.16 V apart). With a fixed sequence of levels on the
bench's array at ss (by hand, the array run of 614168a), sampler 12 turned between 23.0 and 23.5 mV
after deciding 1 at 40 mV and between 24.0 and 24.5 mV after deciding 0 at 0 mV, so its threshold
moves by about 1 mV with the previous edge's level and decision, which is why it did not switch at
1 mV about the threshold that the bench found.

## 16. TDC bench by source and its cost

From commit 1b80a0d every run of the TDC bench splits each sampler's transition into three shares,
read from the same transient as the edges. The ring's share is the crossing of tap k against tap
k+12 after tap 0's, averaged over every period from the first edge to the end of the run. The tree's
share is the delay from each reference edge to its leaf's rising clock (CK0 to CK11 inside xtdc, at
half the supply), averaged over the edges. The sampler's share is what is left of the transition
once its tap crossing and its leaf's delay are taken out, so it holds the sampler's own decision
instant and the search's resolution. Each share is taken as its deviation from its own mean, the
ring's from one mean step a sampler, and signed as it moves the transition. The shares rebuild
every transition, and the largest residual is printed. Because the sampler's share is what is left,
the residual checks only the bookkeeping of phases, wraps and means.

The figures below are printed beside the bench's own. They are not judged, since no row names them.

| Figure | Meaning |
|---|---|
| dnl_ring_lsb, dnl_tree_lsb, dnl_sampler_lsb | Largest DNL magnitude that one share alone gives, in LSB of the mean step |
| spread_ring_ps, spread_tree_ps, spread_sampler_ps | rms over the 24 samplers of one share, in ps |
| sampler_max_ps | Largest magnitude of the sampler's share, in ps |
| decomposition_residual_ps | Largest difference between a transition and its three shares added up, in ps |

The nominal runs used `signoff sim signoff/tolringclock.toml tdc --corner tt --samples 0 -j 1 --out
build/signoff/<run>` in this worktree. The mismatch samples were run by hand with `python3
benches/pllbench.py tdc` and the nominal run's cell file, its tt header with MC_MM_SWITCH set to 1
and `.option seed=N` for sample N (the header holds seed 1 already), SIGNOFF_SEED=N and the other
SIGNOFF_ variables that `signoff sim` gives a tt run (CORNER and PROCESS tt, VDD 1.8, TEMP 27,
LINE_Q 11.0, LINE_C 1.0, RES, CAP and HBT typ), and a copy of the run's start-up file. These headers
are byte for byte those of samples 1, 2 and 3 in the sign-off run of 6e1f819 (../ci-check), whose
cell files equal the nominal run's, and every decision record of the samples run here equals that
run's record of the same sample. The samples run here are therefore the sign-off run's samples 1
to 3. The value that signoff gives SIGNOFF_SEED in a sample was not seen, and the bench reads it
only to skip tuning, which none of these runs needed. At most two simulations ran at once, with a
load average of about 4 on the 8 cores.

The runs are given below. Figures that the bench printed before are equal, to every printed digit,
to those of the same sample in the sign-off run of 6e1f819.

| Run | Commit | Edges | freq_ghz | resolution_ps | garbled_words | step_max_ps | dnl_max_lsb | CPU minutes | Peak memory (GB) |
|---|---|---|---|---|---|---|---|---|---|
| nominal, before | 3d21ff0 | 58 | 2.33411 | 1.68339 | 0 | 19.0539 | 0.0769815 | 4.76 | 1.372 |
| nominal | 1b80a0d | 58 | 2.33411 | 1.68339 | 0 | 19.0539 | 0.0769815 | 5.78 | 1.366 |
| nominal | 36dc993 | 58 | 2.33411 | 1.68339 | 0 | 19.0539 | 0.0769815 | 7.54 | 1.351 |
| sample 1, before | 3d21ff0 | 98 | 2.33386 | 1.54509 | 6 | 41.8289 | 1.42225 | 8.31 | 1.403 |
| sample 1 | 1b80a0d | 98 | 2.33386 | 1.54509 | 6 | 41.8289 | 1.42225 | 9.37 | 1.411 |
| sample 2 | 1b80a0d | 120 | 2.33631 | 3.00 | 5 | 40.2963 | 1.25759 | 10.97 | 1.407 |
| sample 3 | 36dc993 | 107 | 2.33422 | 1.63618 | 0 | 28.6535 | 0.664438 | 9.51 | 1.397 |

The shares of the same runs are given below, as rms in ps and the DNL that each alone gives in LSB.

| Run | Ring | Tree | Sampler (rms, largest) | Residual (ps) |
|---|---|---|---|---|
| nominal (1b80a0d, 36dc993) | 0.0071 ps, 0.0007 LSB | 0.023 ps, 0.0030 LSB | 0.54 ps, 0.89 ps, 0.077 LSB | 1.0e-13 |
| sample 1 | 0.032 ps, 0.0020 LSB | 0.33 ps, 0.044 LSB | 8.34 ps, 18.85 ps, 1.41 LSB | 1.0e-13 |
| sample 2 | 0.030 ps, 0.0029 LSB | 1.33 ps, 0.19 LSB | 7.73 ps, 14.81 ps, 1.25 LSB | 1.3e-13 |
| sample 3 | 0.024 ps, 0.0032 LSB | 0.55 ps, 0.10 LSB | 4.75 ps, 9.35 ps, 0.77 LSB | 1.3e-13 |

The samplers set the DNL in every run. Without mismatch their share, 0.54 ps rms, is about what
the search's brackets allow (each transition is the middle of a bracket of up to 1.68 ps), so the
nominal DNL of 0.077 LSB is the bench's resolution. With mismatch the samplers' own decision
instants spread by 4.8 to 8.3 ps rms, three to six times the 1.5 ps rms that 0.5 LSB allows over
ten samples, while the ring stays within 0.03 ps rms and the tree within 1.33 ps rms. In sample 2
the tree's share follows the quarter buffers: leaves 0 to 2 are early by 1.6 to 1.9 ps, 3 to 5 by
0.8 to 0.9 ps, and leaves 6 to 8 and 9 to 11 late by 0.9 to 1.0 ps and 1.2 to 1.8 ps. In sample 3
the sampler's share alone gives 0.77 LSB against the bench's 0.66 LSB, because the tree partly cancels it
at the worst step. The mean decision comes 33 to 36 ps after the leaf clock crosses half the
supply, and the leaf clocks 518 to 521 ps after the reference edge starts. Sample 2 reached the
bench's limit of 120 edges with brackets of up to 3 ps. The per-sampler shares are in each run's
command.log.

### 16.1 Cost

Repeated runs of the same deck gave every figure except cpu_minutes and the memory figures to every
printed digit (the nominal run and sample 1 before and after 1b80a0d, and the sign-off run of
6e1f819, and the nominal run of 36dc993, whose bench differs only by a note), so the run-to-run
spread of those figures at tt is zero. CPU minutes moved from 4.76 to 7.54 between three runs of the
same nominal deck, with other work on the machine. Before the first edge a run took 0.67 CPU
minutes (sample 3) and 1.23 (nominal at 36dc993), and each edge then 5.0 and 6.5 CPU seconds, so the
edges are about five sixths of a nominal run and more of a sample.

Each transition is the middle of a bracket whose ends are probed phases, so any change of which
phases are probed moves step_max_ps and dnl_max_lsb. No cut of the edges can therefore keep the
figures, and none was kept. The attempts are listed below.

| Attempt | Commit | Result |
|---|---|---|
| Expected turns moved by each tap crossing less its leaf's delay, read from the running transient (the grid offset fitted to them) | 7c39edf, reverted in c3a1da0 | Nominal at tt: 58 edges as before, step_max_ps 19.0539 to 19.1222, dnl_max_lsb 0.0769815 to 0.0768451, resolution_ps 1.68339 to 1.68335, 5.19 CPU minutes. Sample 1 (by hand as above): 98 to 100 edges, step_max_ps 41.8289 to 40.1675, dnl_max_lsb 1.42225 to 1.36241, garbled_words 6 to 4, resolution_ps 1.54509 to 1.62673, 9.25 CPU minutes. Left out. |
| No tuning within a mismatch sample | none needed | Already so: a run with SIGNOFF_SEED set is never tuned again, and the sample folders of 6e1f819 and of this section hold only the measuring run's deck. |
| Fewer saved vectors | 1b80a0d | The shares add 31 saved vectors to the 30 read before. Peak memory was 1.372 and 1.366 GB without and with them at tt, and 1.403 and 1.411 GB in sample 1, so the saved points are not what the memory holds (the kit's models are). Nothing to cut. |
| Search arithmetic in Python | none | Replaying the search's fit and brackets over the decision records of 6e1f819 took 1.1 CPU seconds at tt and 2.8 in sample 1. Nothing worth cutting. |

The ring's and the tree's shares are too small to place a probe better than the grid does, which
the attempt above shows. The edges are set by how well each sampler's own turn is known before it
is probed. On the tests' model of the search (`tests/test_tdc_bench.py`, samplers that read 1 for
half a period from the transitions of these runs, started at six phases) the search needs 53 to 61
edges at the nominal steps and 99 to 115 at those of sample 1, against 58 and 98 in the runs. It
needs 45 to 50 when every turn is known beforehand, 56 to 65 when the turns are known to 1 ps rms
and 81 to 95 when they are known to 3 ps rms. With the ring's and tree's shares of sample 1 added
to the grid it needed 98 to 120 edges against 99 to 115 without. A mismatch sample can come down
toward 50 edges only with a sampler whose own spread is about 1 ps.

## 18. Mismatch tables (make mismatch)

`make mismatch` ran `sizing/mismatch.py` at commit 87e3736 and wrote `sizing/tables/mismatch_vt_CORNER.csv`
and `sizing/tables/mismatch_delay_CORNER.csv` at tt, ss and ff in 15.0 CPU minutes (856 s user, 46 s
system), one ngspice at a time beside other work. `sizing/README.md`, section 6, describes the decks,
seeds and columns. A first run at e93fb7b (11.2 CPU minutes) wrote the same delay tables to the last
digit. In that run, one threshold point at ff (pfet 0.42/0.3, weak inversion) held every instance
at 399 V, because its gate loop had found a second solution carried by gate leakage. The loop's output
is now bounded, and every device is checked for its bias before a table is written.

The fitted A_VT at L = 0.15 um, the Pelgrom coefficient of a pair's difference over the eight widths
from 0.42 to 32 um, is given below in mV um.

| Device | tt, weak | tt, strong | ss, strong | ff, strong |
|---|---|---|---|---|
| nfet_01v8 | 7.97 | 7.97 | 8.25 | 7.70 |
| pfet_01v8 | 7.63 | 7.02 | 6.78 | 6.73 |

The nfet's fit leaves a 32 % rms residual, because the kit raises its mismatch at narrow width. Over
widths of 1 um and more it is 7.4 mV um at tt with a 16 % residual. At tt the sampler's present input
pair (nfet 2/0.15) has an offset of 15.6 mV rms in weak and 15.8 mV rms in strong inversion, sqrt(2)
times one device's sigma.

The present treebuf leaf (wn 6 in two fingers) into 100 fF gives the delay spread below, with the
input edge 20 to 80 % times of each drive.

| Corner | Drive | Input rise / fall | Rising output, mean and sigma | Falling output, mean and sigma | Charge a cycle |
|---|---|---|---|---|---|
| tt | tree | 81.7 / 60.1 ps | 79.0 ps, 0.379 ps | 72.3 ps, 0.534 ps | 245 fC |
| ss | tree | 96.3 / 79.4 ps | 95.2 ps, 0.478 ps | 96.0 ps, 0.742 ps | 234 fC |
| ff | tree | 69.4 / 49.1 ps | 63.3 ps, 0.284 ps | 55.5 ps, 0.384 ps | 255 fC |
| tt | edge | 24 / 24 ps | 61.1 ps, 0.300 ps | 47.0 ps, 0.282 ps | 246 fC |

The leaf clocks its samplers on its rising output. The tree's slower edge nearly doubles the falling
output's spread against the 40 ps edge. A second tt run of the delay table at 87e3736 with base seed
101 (`python3 sizing/mismatch.py --corners tt --tables delay --seed 101 --out build/seed101 --workdir
build/seed101`, 3.5 CPU minutes) gave 0.362 and 0.571 ps for the same leaf on the tree's edge. The two
runs differ by 4.5 and 6.9 %, within the 8.9 % standard error of a difference of two estimates from
128 instances each.

## 20. Tree and tap buffer together (held back)

The fref tree of branch tree (6339203) and the tap buffer of branch tapcm (b982d45) were merged
together at 9502761 and each bench was run at each corner with `signoff sim signoff/tolringclock.toml
BENCH --corner C --out build/signoff/v_BENCH_C` (tdc with `--samples 0`), six at a time on this 8-core
host. The retime bench at ff ran at c846b8f (the tap buffer's 14 um resistors). Three rows that the
design meets were missed at ss, so neither change is in the design (design notes section 19).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop: det_jitter_pp_ps (ring's own), power_mw, count_errors, CPU minutes | 3.13 (1.54), 23.91, 0, 22.4 | 4.23 (1.63), 24.22, 0, 19.9 | 2.25 (1.38), 24.86, 0, 22.9 |
| ring: f_high_ghz, fine_over_coarse, fine_lsb_khz | 2.6654, 1.7671, 147.9 | 2.5489, 1.5491, 162.2 | 2.8010, 2.0479, 150.0 |
| retime: capture_margin_ps, count_errors | 158.1, 0 | 71.6, 1 | 169.1, 0 |
| tdc: step_max_ps, dnl_max_lsb | 19.27, 0.079 | 19.12, 0.081 | 19.06, 0.070 |
| model: counter_margin_pct | 66.6 | 32.5 | 108.4 |
| outdiv: cm_shift_ps, period_pp_div1_ps, duty_err_pct | 0.053, 0.22, 1.51 | 0.069, 0.11, 2.26 | 0.026, 0.70, 1.48 |

det_jitter (4 ps), capture_errors (0) and fine_lsb (150 kHz) are missed at ss; which change moves
each was not separated.

## 21. Coarse bank of one unit cell

The coarse bank was rebuilt as 2^k copies of one unit cell a bit (b018ab3) and the logic bench's
plant was given the bank's own steps (design notes section 20). The tables come from
`python3 sizing/coarse_bank.py --corner C`, about 4 CPU minutes a corner, one run a corner. Each
bench was then run with `signoff sim signoff/tolringclock.toml BENCH --corner tt,ss,ff -j 3 --out
build/signoff/v_BENCH` (the ring at b018ab3 as `ring_unit2`; the model, loop and TDC on the same
netlists with the plant of the merge f123d7a; the TDC with `--samples 0`), up to eight runs side by
side on this 8-core host, so the CPU minutes are higher than in a `.ci/run`.

### 21.1 Coarse bank tables

The step from 15 to 16, and each bit, over bit 0's switched capacitance on one line of one segment.

| Netlist | Corner | Bit 0 (fF) | Bits 1 to 4 over bit 0 | 7 to 8, 15 to 16, 23 to 24 |
|---|---|---|---|---|
| before (25fc811) | tt | 5.089 | 2.0334, 4.1086, 8.2797, 16.6419 | 1.1376, 1.2202, 1.1376 |
| before | ss | 6.416 | 2.0254, 4.0854, 8.2226, 16.5176 | 1.1118, 1.1842, 1.1118 |
| before | ff | 3.920 | 2.0504, 4.1527, 8.3819, 16.8598 | 1.1788, 1.2748, 1.1788 |
| unit cells (b018ab3) | tt | 5.205 | 2.0000, 4.0000, 8.0000, 16.0001 | 1.0000, 1.0001, 1.0000 |
| unit cells | ss | 6.540 | 1.9985, 3.9958, 7.9904, 15.9797 | 0.9961, 0.9950, 0.9961 |
| unit cells | ff | 4.026 | 2.0028, 4.0082, 8.0186, 16.0394 | 1.0076, 1.0098, 1.0076 |
| unit cells, every unit's switch and keeper a device of its own (a first keeper geometry, the line stripe not shared; by hand, `--segment`) | ff | 4.009 | 2.0000, 4.0000, 8.0000, 16.0000 | 1.0000, 1.0000, 1.0000 |

A first cut of the unit cell gave every keeper its own line stripe as well. Its ring ran 0.3 %
slower at tt, the lock code moved from 13 to 12, and fine_lsb read 155.5 kHz against 150
(`ring_unit`, not kept): the sweep measures code 12 at fine 0 right after bit 3 turns on, while the
frequency still falls by about 2 MHz a nanosecond (2427.2, 2425.7, 2423.4 and 2422.0 MHz in
successive 0.6 ns bins of that window), so its fine range read 39.6 MHz against 37.0 at code 13.
Shared line stripes put the fixed load back near the former one.

### 21.2 Benches

| Bench | tt | ss | ff |
|---|---|---|---|
| ring: f_low_ghz, f_high_ghz, fine_over_coarse, fine_lsb_khz (judged at tt), lock code, ring_power_mw, swing_min_v, backward_runs, CPU minutes | 2.1344, 2.6568, 1.835, 147.4, 13/115, 13.73, 1.228, 0, 18.2 | 1.9878, 2.5429, 1.574, 161.4, 6/121, 14.94, 1.206, 0, 18.2 | 2.2975, 2.7881, 2.347, 149.4, 24/113, 13.66, 1.194, 0, 18.0 |
| model: cold_lock_us, relock_us, bw_mhz, peaking_db, jitter_rms_ps (TDC, DCO, fine), counter_margin_pct, norm, CPU minutes | 2.982, 0.54, 1.426, 0.937, 1.205 (1.019, 0.252, 0.592), 67.1, 35, 9.6 | 3.192, 0.43, 1.462, 0.925, 1.241 (1.030, 0.225, 0.655), 32.8, 32, 8.7 | 2.942, 0.49, 1.468, 0.923, 1.202 (1.032, 0.272, 0.553), 109.3, 38, 10.6 |
| tdc (no mismatch): freq_ghz, step_max_ps, dnl_max_lsb, resolution_ps | 2.3338, 19.244, 0.0769, 1.552 | 2.3379, 19.201, 0.0765, 1.500 | 2.3399, 19.321, 0.0841, 1.500 |
| logic (no corner): cases, failures, CPU minutes | 61, 0, 3.9 | | |
| loop: lock_us (settling run), count_errors, correction_sign, det_jitter_pp_ps (ring's own), phase and frequency step deviation from the model (%), power_mw, CPU minutes | 0.46, 0, +1, 3.06 (1.52), 6.74, 1.04, 23.41, 43.6 | 0.57, 0, +1, 3.75 (1.64), 11.94, 3.57, 23.77, 39.9 | 0.70, 0, +1, 2.08 (1.44), 5.37, 1.89, 24.22, 47.1 |

Against the ring bench at 0e24e4f (section 7) the least fine_over_coarse rose from 1.757, 1.548 and
2.056 to 1.835, 1.574 and 2.347, and now falls at code 25 at every corner, beside the step from 24
to 25 at fine 0, which the sweep measures just after bit 4 turns on (section 21.1). `make unit`
(`pytest tests`) gave 429 passed.

The ring bench at the crossing corners on b018ab3 (`signoff sim build/crossings.toml ring --corner
ss_cold,ff_rc_high -j 2`, then ff_hot,ss_rc_low the same way):

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| f_low_ghz, f_high_ghz | 1.9836, 2.6347 | 2.2487, 2.6921 | 2.2472, 2.6800 | 2.0071, 2.6587 |
| fine_over_coarse (at least 1.5) | 0.316, **missed** (code 24) | 2.338 | 2.083 | 0.946, **missed** (code 12) |
| backward_runs (0) | 0 | 1, **missed** | 1, **missed** | 0 |
| ring_power_mw, swing_min_v | 6.84, 0.799 | 20.46, 1.376 | 18.64, 1.317 | 10.66, 0.978 |
| CPU minutes | 19.1 | 18.6 | 19.2 | 21.4 |


### 21.3 The .ci/run of a5be81b

`.ci/run` on a clean clone of a5be81b with an empty HOME, 8 cores (AMD EPYC at 2.0 GHz), `-j 8`,
2026-12-24, nothing else running: SIGNOFF OPEN with the lock check and the four planted faults
passed and spec 30 of 42 (every open row in `signoff/pending`), exit status 0. It took 97.5 minutes
and 723 CPU minutes (`/usr/bin/time -v`: 42954.5 s user, 410.6 s system); the least memory
available was 9.3 GB of 23.5, so about 14.2 GB in use at the peak. Against the sign-off budget of 45
minutes, 240 CPU minutes and 20 GB, the wall time and CPU minutes are missed and the memory is met
(`ci_time` in `signoff/pending`). Every bench took two to three
times the CPU minutes of the `.ci/run` of d63d280 (section 14.4), the retime and output benches too,
whose netlists this change did not touch. The table gives the CPU minutes each bench printed.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 42.7 | 39.3 | 46.6 |
| tdc (one run a corner) | 13.1 | 10.8 | 11.7 |
| tdc, mismatch samples at tt | 20.5 to 24.5 (samples 1 to 7 and 9); samples 8 and 10 were stopped by signoff after 30 minutes, so tdc_dnl has 8 of 10 values | | |
| ring | 22.8 | 23.5 | 24.4 |
| retime | 15.6 | 11.8 | 22.5 |
| model | 10.7 | 11.6 | 12.2 |
| outdiv | 10.2 | 9.4 | 10.6 |
| saff | 7.9 | 7.7 | 8.1 |
| logic (no corner) | 4.1 | | |

The mismatch samples that ended gave DNL 1.42, 1.26, 0.68, 1.66, 2.44, 0.51, 1.50 and 1.35 LSB
(samples 1 to 7 and 9) with 8, 5, 0, 10, 28, 0, 10 and 9 garbled words.
