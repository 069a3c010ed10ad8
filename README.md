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

The table gives every row of the specification, worst over tt, ss and ff. The rows of the ring, TDC,
model, loop and logic benches come from `signoff sim` of each bench at tt, ss and ff on the unit-cell
coarse bank (commits b018ab3 and c6f37a4, 2026-12-24, `doc/runs.md` section 21); the retime and
output-divider rows, whose circuits that change did not touch, from the sign-off run of commit
d63d280 (`.ci/run` on a clean clone, 8 cores, 2026-12-23, signoff's `spec/table.md`). Inside the
operating range the ring fails at two crossing corners: at ss, 1.71 V and -40 °C it does not settle
into a clean forward wave (fine_overlap 0.316 against 1.5), and at ff, 1.71 V and 125 °C a backward
start stays backward; with fast transistors against high res and cap, fine_overlap is 0.946
(`signoff/pending`). Figures are from schematics with estimated wire loads; no block is drawn yet.
Rows not met stand in `signoff/pending` with their reason.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| range_low, lowest frequency | at most 2.34 GHz | 2.298 GHz (ff) | met, schematic |
| range_high, highest frequency | at least 2.46 GHz | 2.543 GHz (ss) | met, schematic |
| fine_overlap, fine range over larger coarse step | at least 1.5 | 1.574 (ss) | met, schematic |
| fine_lsb | at most 150 kHz | 147.4 kHz (tt) | met, schematic |
| ring_direction, starts ending backward | 0 | 0 | met, schematic |
| capture_margin | at least 50 ps | 148.1 ps (ss) | met, schematic |
| capture_errors | 0 | 0 | met, schematic |
| ckr_mtbf | at least 10 years | 2.2e16 years (ss) | met, schematic |
| tdc_step | at most 20 ps | 19.32 ps (ff), 19.20 to 19.32 ps | met, schematic |
| tdc_dnl, ten mismatch samples | at most 0.5 LSB | 0.51 to 2.36 LSB, 0 to 24 garbled words a sample | pending |
| cold_lock | at most 4 us | 3.19 us (ss) | met, model around the RTL |
| relock | at most 1 us | 0.54 us (tt) | met, model around the RTL |
| bandwidth | 1.05 to 1.95 MHz | 1.426 to 1.468 MHz | met, model |
| peaking | at most 1.5 dB | 0.94 dB (tt) | met, model |
| jitter, 10 kHz to 50 MHz | at most 3 ps (ss) | 1.24 ps (TDC 1.03, DCO 0.23, fine 0.66) | met, model |
| counter_margin | at least 10 % | 32.8 % (ss) | met, schematic |
| lock_typical, closed loop from half a DCO period | at most 1 us | 0.46 us (tt) | met, settling run |
| transistor_lock | at most 1 us | 0.70 us (ff) | met, settling run |
| transistor_count | 0 | 0 at tt, ss and ff | met, ten cycles on transistors |
| transistor_sign | +1 | +1 at tt, ss and ff | met, ten cycles on transistors |
| model_phase_step | at most 20 % | 11.94 % (ss), 6.74 % (tt), 5.37 % (ff) | met, ten cycles on transistors and settling run |
| model_freq_step | at most 20 % | 3.57 % (ss) | met, settling run |
| det_jitter | at most 4 ps | 3.75 ps (ss), 3.06 ps (tt), 2.08 ps (ff); the ring's own period spread 1.64, 1.52 and 1.44 ps | met, ten cycles on transistors |
| power | at most 30 mW | 23.41 mW (tt) | met, transistors |
| out_modes, out_duty, out_glitch | 4, at most 5 %, 0 | 4, 2.26 % (ss), 0 | met, schematic |
| logic_failures, logic_tests, logic_reset | 0, at least 18, 0 | 0, 61, 0 | met, RTL |
| logic_setup, logic_hold, logic_drc, logic_antenna, logic_power | | | pending, flow not built |

The project's own configuration adds a row on the output path, which the table below gives from the
same run.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| out_period_div1, divide-by-1 period peak to peak in the output bench | at most 1 ps | 0.25 ps (ff) | met, schematic |

The sampler bench's rows (sampler_spread, sampler_offset, sampler_cin_phase, sampler_cin,
sampler_kickback and sampler_decision) came after that run. Their figures from `signoff sim` at tt, ss
and ff are in `doc/runs.md` section 15, and the rows that the sampler misses stand in `signoff/pending`.

The loop rows come from two runs, as the specification allows where the whole transistor settling run
would take over 30 minutes. The settling run uses a behavioural oscillator and counters, and copies the
structure of the samplers, tree, tap buffers and retimers with delays that a probe run of the whole
transistor deck fits at the same corner; its samplers decide at the ideal tap crossings. The logic
starts from preset codes and norm written to its registers, calibrates its own count windows and
locks from half a DCO period. The run in lock is eleven reference cycles of the whole transistor deck
with the logic under d_cosim, at 50 steps a DCO cycle, started in lock and stepped 6 steps from the
lock point. Its logic starts in the state that writing the codes, norm and windows of the settling
run through the register port left on the behavioural level, by replaying that run's inputs in the
deck's first picosecond, and its ring runs at those codes from the start. The model comparison
runs a reference phase step and frequency step over 64 cycles on the settling level
(`doc/lock_transient.png`, `doc/runs.md`). The whole transistor loop also settles on its own at tt
(`make settle_transistor` at 95b6cb7): lock in 0.33 us, 146 CPU minutes (`doc/runs.md` section 3).

At lock the analog level draws 23.4 mW at tt: ring 13.7 mW, output divider and driver 5.0 mW, counter
and retimers 2.2 mW, tap buffers 1.2 mW, TDC 1.0 mW, bias 0.3 mW and input buffer 0.04 mW (run in lock
of the sign-off run of d63d280, each block's supply current at 1.8 V).

## 2. Use

Two commands do the whole set-up on a fresh machine (Python packages from `requirements.txt`; the
simulators and the kit are the machine's own: ngspice 45 with d_cosim, Icarus Verilog, Yosys, and
SKY130 under `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make lock` | The closed loop at typical, about 20 CPU minutes: tuning run on the ring and TDC level, probe run on the whole transistor deck, start from preset codes written to the logic's registers with half a DCO period of phase error on the behavioural level that the probe run fits (the logic calibrates its count windows), the model comparison, and eleven reference cycles of the whole transistor deck started in lock. Writes `doc/lock_transient.png`. |
| `make test` | Unit, logic and measurement tests beside `signoff run signoff/tolringclock.toml` (with `-j` one run per core and per 2.8 GB of memory, whichever is fewer, printed with the limit that set it), then prints `signoff/pending`. |

Longer runs outside CI, each recorded in `doc/runs.md`, failures too:

| Command | What it does |
|---|---|
| `make crossings` | The ring, retime and output-divider benches at the crossing corners, one run at a time: ss at 1.71 V and -40 C, and ff at 1.71 V and 125 C. `CROSSINGS=ss_rc_low,ff_rc_high` crosses the passives against the transistors instead. |
| `make lock_200`, `make settle_transistor` | The ten cycles in lock at 200 steps a DCO cycle, and the settling run on the hybrid level (transistor samplers, tree, tap buffers and retimers) at every corner and on the whole transistor deck at tt; hours each. |
| `make tdc`, `make ring_drift`, `make sizing`, `make coarse_bank`, `make saff_offset` | The TDC bench at tt, ss and ff without mismatch; the ring's frequency drift after start-up; the gm/ID and delay tables; the switched capacitance of every coarse code at tt, ss and ff (about 4 CPU minutes a corner); the sampler's offset over mismatch samples. |

The project needs the sign-off command `signoff` on the machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
`.ci/run` installs what the project uses and calls `make test`.

## 3. Repository

| Folder | Contents |
|---|---|
| `analog/` | One block a file. Leaves are listed in `signoff/tolringclock.toml`; `rtwo_ring.spice`, `tdc.spice` and `pll_analog.spice` are levels that the benches include. |
| `sizing/` | gm/ID and inverter delay tables from ngspice sweeps (`make sizing`), `bank.py`, the overlap of the fine and coarse banks per code, and the coarse bank table of every code on the segment's netlist (`make coarse_bank`), which the logic bench's plant reads. |
| `rtl/` | SystemVerilog of the logic, top `tolringclock_logic` (register map and start-up in `rtl/README.md`), and its d_cosim wrapper. |
| `model/` | The sampled loop model, the plant that the logic bench closes around the RTL, the measurement functions, and the line and rotary phase-noise expressions. |
| `benches/` | `pllbench.py` and one module for each bench (ring, retime, tdc, model, loop, outdiv, logic, saff), and the ring drift bench. The loop bench keeps its deck writer in `loop_deck.py`, its waveform readers in `loop_waves.py`, its runs in `loop_runs.py` and its figures in `loop_figures.py`. |
| `tests/` | pytest and cocotb tests; `cases/` holds the model bench's fitted parameters, `faults/` the planted faults. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `doc/` | Design review, design notes and plots. |

## 4. Bench cost

Each bench prints its own CPU minutes and the peak resident memory of its processes. The table gives
them from the `.ci/run` of d63d280 on a clean clone with nothing beside it and an empty HOME, 8 cores,
eight runs side by side (`-j 8`, set by the cores; the memory allows 8 runs of 2.8 GB). That run took
43.9 minutes and 325 CPU minutes: spec check 2197 s, planted faults 436 s, and its peak memory in use
was 15.3 GB of 23.5. The `.ci/run`s of cae08aa and 6e1f819, the same benches, took 47.9 and 47.8 minutes and 362
and 356 CPU minutes with equal figures (`doc/runs.md` section 14). The loop benches and five TDC runs start at
once, because the locked limits list the loop's rows first, and the rest of the spec check waits for
the TDC's mismatch samples (`ci_time` in `signoff/pending`).

| Bench | tt | ss | ff | Peak memory (GB) |
|---|---|---|---|---|
| loop | 23.0 | 22.7 | 26.3 | 2.48 |
| tdc (one run a corner) | 7.5 | 7.5 | 7.2 | 1.35 to 1.41 |
| tdc, ten mismatch samples at tt | 10.1 to 13.8 | | | 1.35 to 1.41 |
| ring | 9.3 | 9.3 | 9.4 | 0.73 |
| retime | 5.3 | 4.4 | 8.1 | 1.92 |
| model | 4.4 | 3.7 | 4.2 | 2.25 |
| outdiv | 2.6 | 2.4 | 2.8 | 0.31 |
| logic (no corner) | 1.5 | | | 0.38 |

## 5. Package notes

Every package named by the specification is served: numpy, scipy, control, cocotb, pytest and
matplotlib from PyPI.
