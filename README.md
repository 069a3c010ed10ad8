# tolringclock

tolringclock is an all-digital PLL for SKY130 at 1.8 V (±5 %) from −40 to 125 °C. It makes the 2.4 GHz
fabric clock of a network-switch chip from a 100 MHz reference (integer divide by 24, tuning 2.34 to
2.46 GHz). The oscillator is a 12-segment rotary traveling-wave ring. Its 24 taps, spaced T/24 (17.4 ps),
are sampled by a 24-sampler TDC at the reference edge, a TSPC counter counts the ring's cycles, and a
proportional-integral filter with two gears steers a 5-bit coarse and an 8-bit fine capacitor bank.

```
ref_in ─ refbuf ─ fref tree ─┬─ 24 saff ◄── tap[23:0] ◄──────────────────────────────────┐
                             └─ leaves FL0, FL12 ─ retimer ─ cnt0, cnt12 words, ckr        │
 tap 0, tap 12 ─ tapbuf ─┬─ counter (captured half a DCO period after it moves)           │
                         └─ outdiv (/1 /2 /4, bypass) ─ outdrv ─ clk_out                   │
 tolringclock_logic on ckr:                                                                │
   tdc_decode ─ phase_detect ─ loop_filter ─ fine_distribute ─ coarse C[4:0], fine groups ─┘
   startup (bias settle, windows, band search, normalisation, gears) · lock_monitor ─ lock
   reference_watch (on DCO/32) · registers (reg_addr, reg_wdata, reg_we, reg_rdata on ref_in)
 rtwo_bias ─ vbp ─ 12 segment headers
```

## 1. Results

The table gives every row of the specification as the sign-off run of commit d4f1cb2 measured it
(`.ci/run` on a clean clone, 8 cores, 2026-12-21), worst over tt, ss and ff. Figures are from
schematics with estimated wire loads; no block is drawn yet. In that run the loop bench stopped at ss
(its 70-cycle settling record was too short for the lock window) and at ff (its count check needed the
counters' offset in a record read wholly from cnt12); af32ef8 and a0daaef mend both, and the loop
figures at ss and ff below come from a rerun of the ss bench at af32ef8 (`signoff sim`) and from the
ss and ff runs' own files read again with a0daaef's count check. The model_freq_step figures come from
the settling level's comparison runs at 7053534, after the mend of the step's placement (`doc/runs.md`
section 2). The TDC step figures come from `signoff sim` runs at b2fb876 (ss, ff) and bdf7fc2 (tt),
after the TDC bench's tuning band was narrowed (doc/runs.md section 1.2), where the sign-off run of
d4f1cb2 gave 21.38 ps at tt. Rows not met stand in `signoff/pending` with their reason.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| range_low, lowest frequency | at most 2.34 GHz | 2.297 GHz (ff) | met, schematic |
| range_high, highest frequency | at least 2.46 GHz | 2.549 GHz (ss) | met, schematic |
| fine_overlap, fine range over larger coarse step | at least 1.5 | 1.548 (ss) | met, schematic |
| fine_lsb | at most 150 kHz | 148.0 kHz (tt) | met, schematic |
| ring_direction, starts ending backward | 0 | 0 | met, schematic |
| capture_margin | at least 50 ps | 148.1 ps (ss) | met, schematic |
| capture_errors | 0 | 0 | met, schematic |
| ckr_mtbf | at least 10 years | 2.2e16 years (ss) | met, schematic |
| tdc_step | at most 20 ps | 19.59 ps (ss), 19.29 ps (tt), 18.59 ps (ff) | met, schematic |
| tdc_dnl, ten mismatch samples | at most 0.5 LSB | 9 of 10 samples garble a sampler word (sampler offsets) | pending |
| cold_lock | at most 4 us | 3.34 us (ss) | met, model around the RTL |
| relock | at most 1 us | 0.53 us (tt) | met, model around the RTL |
| bandwidth | 1.05 to 1.95 MHz | 1.454 to 1.468 MHz | met, model |
| peaking | at most 1.5 dB | 0.93 dB (ff) | met, model |
| jitter, 10 kHz to 50 MHz | at most 3 ps (ss) | 1.24 ps (TDC 1.03, DCO 0.20, fine 0.66) | met, model |
| counter_margin | at least 10 % | 32.5 % (ss) | met, schematic |
| lock_typical, closed loop from half a DCO period | at most 1 us | 0.48 us (tt) | met, settling run |
| transistor_lock | at most 1 us | 0.48 (tt), 0.60 (ss), 0.49 us (ff) | met, settling run |
| transistor_count | 0 | 0 at tt, ss and ff | met, ten cycles on transistors |
| transistor_sign | +1 | +1 at tt, ff and ss (71cbc47), -1 at ss and +1 at ff (6b2aa23) | pending |
| model_phase_step | at most 20 % | 7.9 % (tt), 7.1 % (ss), 2.7 % (ff) at 71cbc47; 93.8 % (ss), 6.6 % (ff) at 6b2aa23 | pending |
| model_freq_step | at most 20 % | 2.0 % (tt), 1.5 % (ss), 4.2 % (ff) | met, settling run |
| det_jitter | at most 4 ps | 5.90 ps (tt), 6.34 ps (ss), 5.85 ps (ff), at 50 steps a DCO cycle | pending |
| power | at most 30 mW | 23.99 mW (tt) | met, transistors |
| out_modes, out_duty, out_glitch | 4, at most 5 %, 0 | 4, 1.24 % (ff), 0 | met, schematic |
| logic_failures, logic_tests, logic_reset | 0, at least 18, 0 | 0, 56, 0 | met, RTL |
| logic_setup, logic_hold, logic_drc, logic_antenna, logic_power | | | pending, flow not built |

The loop rows come from two runs, as the specification allows where the whole transistor settling run
would take over 30 minutes. The settling run uses a behavioural oscillator and counters, and copies the
structure of the samplers, tree, tap buffers and retimers with delays that a probe run of the whole
transistor deck fits at the same corner; its samplers decide at the ideal tap crossings. The logic
starts from preset codes and norm written to its registers, calibrates its own count windows and
locks from half a DCO period. The run in lock is eleven reference cycles of the whole transistor deck
with the logic under d_cosim, at 50 steps a DCO cycle, started 6 steps from the lock point with the
codes, norm and windows of the settling run written through the register port. The model comparison
runs a reference phase step and frequency step over 64 cycles on the settling level
(`doc/lock_transient.png`, `doc/runs.md`).

At lock the analog level draws 24.0 mW at tt: ring 13.7 mW, output divider and driver 5.6 mW, counter
and retimers 2.2 mW, tap buffers 1.2 mW, TDC 1.0 mW, bias 0.3 mW and input buffer 0.04 mW (run in lock
of the sign-off run of d4f1cb2, each block's supply current at 1.8 V).

## 2. Use

Two commands do the whole set-up on a fresh machine (Python packages from `requirements.txt`; the
simulators and the kit are the machine's own: ngspice 45 with d_cosim, Icarus Verilog, Yosys, and
SKY130 under `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make lock` | The closed loop at typical, about 40 CPU minutes: tuning run on the ring and TDC level, probe run on the whole transistor deck, start from preset codes written to the logic's registers with half a DCO period of phase error on the behavioural level that the probe run fits (the logic calibrates its count windows), the model comparison, and eleven reference cycles of the whole transistor deck started in lock. Writes `doc/lock_transient.png`. |
| `make test` | Unit, logic and measurement tests, then `signoff run signoff/tolringclock.toml`, then prints `signoff/pending`. |

Longer runs outside CI, each recorded in `doc/runs.md`, failures too:

| Command | What it does |
|---|---|
| `make crossings` | The ring, retime and output-divider benches at the crossing corners, one run at a time: ss at 1.71 V and -40 C, and ff at 1.71 V and 125 C. `CROSSINGS=ss_rc_low,ff_rc_high` crosses the passives against the transistors instead. |
| `make lock_200`, `make settle_transistor` | The ten cycles in lock at 200 steps a DCO cycle, and the settling run on the hybrid level (transistor samplers, tree, tap buffers and retimers) at every corner and on the whole transistor deck at tt; hours each. |
| `make tdc`, `make ring_drift`, `make sizing` | The TDC bench at tt, ss and ff without mismatch; the ring's frequency drift after start-up; the gm/ID and delay tables. |

The project needs the sign-off command `signoff` on the machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
`.ci/run` installs what the project uses and calls `make test`.

## 3. Repository

| Folder | Contents |
|---|---|
| `analog/` | One block a file. Leaves are listed in `signoff/tolringclock.toml`; `rtwo_ring.spice`, `tdc.spice` and `pll_analog.spice` are levels that the benches include. |
| `sizing/` | gm/ID and inverter delay tables from ngspice sweeps (`make sizing`), and `bank.py`, the overlap of the fine and coarse banks per code. |
| `rtl/` | SystemVerilog of the logic, top `tolringclock_logic` (register map and start-up in `rtl/README.md`), and its d_cosim wrapper. |
| `model/` | The sampled loop model, the plant that the logic bench closes around the RTL, the measurement functions, and the line and rotary phase-noise expressions. |
| `benches/` | `pllbench.py` and one module for each bench (ring, retime, tdc, model, loop, outdiv, logic), and the ring drift bench. |
| `tests/` | pytest and cocotb tests; `cases/` holds the model bench's fitted parameters, `faults/` the planted faults. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `doc/` | Design review, design notes and plots. |

## 4. Bench cost

Each bench prints its own CPU minutes. The table gives them from the sign-off run of d4f1cb2, where up
to eight benches ran side by side. The loop bench's run in lock takes 31 to 35 of its minutes, behind
the register writes that start it; its ss and ff runs stopped there before their last figure (section
1). The TDC bench's mismatch samples at tt stop on their first garbled word, after 4 to 30 minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 18.7 | 18.2 | 18.7 |
| retime | 8.7 | 6.5 | 11.0 |
| tdc (one run a corner; tt adds ten mismatch samples) | 22.5 | 30.7 | 22.9 |
| model | 8.0 | 7.7 | 8.9 |
| loop | 46.2 | | |
| outdiv | 3.6 | 3.5 | 4.0 |
| logic (no corner) | 1.5 | | |

## 5. Package notes

Every package named by the specification is served: numpy, scipy, control, cocotb, pytest and
matplotlib from PyPI.
