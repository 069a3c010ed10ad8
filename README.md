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

The table gives every row of the specification as the sign-off run of commit ed3b8a6 measured it
(`.ci/run` on a clean clone, 8 cores, 2026-12-21, 38 minutes). Figures are from schematics with
estimated wire loads; no block is drawn yet. Rows not met or not measured stand in `signoff/pending`
with their reason.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| range_low, lowest frequency | at most 2.34 GHz | 2.310 GHz (ff) | met, schematic |
| range_high, highest frequency | at least 2.46 GHz | 2.607 GHz (ss) | met, schematic |
| fine_overlap, fine range over larger coarse step | at least 1.5 | 1.586 (ss) | met, schematic |
| fine_lsb | at most 150 kHz | 135.4 kHz (tt) | met, schematic |
| ring_direction, starts ending backward | 0 | 0 | met, schematic |
| capture_margin | at least 50 ps | 149.9 ps (ss) | met, schematic |
| capture_errors | 0 | 0 | met, schematic |
| ckr_mtbf | at least 10 years | 2.8e16 years (ss) | met, schematic |
| lock_typical, closed loop from half a DCO period | at most 1 us | 0.50 us (tt) | met, settling run |
| transistor_lock | at most 1 us | 0.50 us (tt) | met, settling run |
| transistor_count | 0 | 0 at tt and ff, ss running | met at tt and ff, transistors |
| transistor_sign | +1 | -1 at tt and ff | pending |
| det_jitter | at most 4 ps | 6.44 ps (tt), at 50 steps a DCO cycle | pending |
| power | at most 30 mW | 23.5 mW (tt) | met, transistors |
| out_modes, out_duty, out_glitch | 4, at most 5 %, 0 | 4, 1.24 % (ff), 0 | met, schematic |
| logic_failures, logic_tests, logic_reset | 0, at least 18, 0 | 0, 31, 0 | met, RTL |
| tdc_step, tdc_dnl | at most 20 ps, 0.5 LSB | 18.94 ps (ss), at 2.34 GHz; DNL 0.07 LSB (ss) without mismatch, mismatch sample 1 garbles a word | tdc_step met, schematic samplers; tdc_dnl pending |
| model_phase_step | at most 20 % | 74.0 % (tt, ten cycles on transistors), 4.6 % on the settling level | pending |
| model_freq_step | at most 20 % | 4.3 % (ss) | met, settling level against the model |
| cold_lock, relock, bandwidth, peaking, jitter, counter_margin | | | pending, model bench not built |
| logic_setup, logic_hold, logic_drc, logic_antenna, logic_power | | | pending, flow not built |

The loop rows come from two runs, as the specification allows where the whole transistor settling run
would take over 30 minutes. The settling run uses a behavioural oscillator and counters, and copies the
structure of the samplers, tree, tap buffers and retimers with delays that a probe run of the whole
transistor deck fits at the same corner. The logic starts from preset codes and norm written to its
registers, calibrates its own count windows and locks from half a DCO period in 0.50 us at tt, 0.43 us at
ss and 0.48 us at ff (`doc/lock_transient.png`). The run in lock is eleven reference cycles of the whole
transistor deck with the logic under d_cosim, at 50 steps a DCO cycle, started 6 steps from the lock
point with the codes, norm and windows of the settling run written through the register port. The
model comparison runs a reference phase step and frequency step over 64 cycles on the settling level
(`doc/runs.md`, section 2).

At lock the analog level draws 23.5 mW at tt: ring 13.2 mW, output divider and driver 5.6 mW, counter
and retimers 2.2 mW, tap buffers 1.2 mW, TDC 1.0 mW, bias 0.3 mW and input buffer 0.04 mW (run in lock,
each block's supply current).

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

Each bench prints its own CPU minutes. The table gives them from the same sign-off run, where up to
eight benches ran side by side. The loop bench's run in lock takes 31 to 34 of its minutes, behind the
register writes that start it.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 9.3 | 9.5 | 9.1 |
| retime | 7.6 | 6.7 | 10.8 |
| outdiv | 4.1 | 3.9 | 4.3 |
| logic (no corner) | 0.6 | | |
| loop (`signoff sim` of commit 37ec187, three benches side by side) | 39.4 | | 42.6 |
| tdc (`signoff sim` of 6672f6f, one run a corner; tt adds ten mismatch samples) | 18.0 | 18.5 | 18.5 |

## 5. Package notes

Every package named by the specification is served: numpy, scipy, control, cocotb, pytest and
matplotlib from PyPI.
