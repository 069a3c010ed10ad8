# tolringclock

tolringclock is an all-digital PLL for SKY130 at 1.8 V (±5 %) from −40 to 125 °C. It makes the 2.4 GHz
fabric clock of a network-switch chip from a 100 MHz reference (integer divide by 24, tuning 2.34 to
2.46 GHz). The oscillator is a 12-segment rotary traveling-wave ring. Its 24 taps, spaced T/24 (17.4 ps),
are sampled by a 24-sampler TDC at the reference edge, a TSPC counter counts the ring's cycles, and a
proportional-integral filter with two gears steers a 5-bit coarse and an 8-bit fine capacitor bank.

```
ref_in ─ refbuf ─ fref tree ─┬─ 24 saff ◄── tap[23:0] ◄─────────────────────────┐
                             └─ leaves FL0, FL12 ─ retimer ─ ckr0, ckr12, ckr     │
 tap 0, tap 12 ─ tapbuf ─┬─ counter (captured half a DCO period after it moves)  │
                         └─ outdiv (/1 /2 /4, bypass) ─ outdrv ─ clk_out          │
 logic on ckr: tdc_decode ─ phase_detect ─ loop_filter ─ fine_distribute ─ C, F ─┘
 rtwo_bias ─ vbp ─ 12 segment headers
```

## 1. Results

RESULTS_TABLE

## 2. Use

Two commands do the whole set-up on a fresh machine (Python packages from `requirements.txt`; the
simulators and the kit are the machine's own: ngspice 45 with d_cosim, Icarus Verilog, Yosys, and
SKY130 under `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make lock` | The closed loop at typical: tuning run, settling from preset codes with half a DCO period of phase error, ten cycles in lock. Writes `doc/lock_transient.png`. |
| `make test` | Unit, logic and measurement tests, then `signoff run signoff/tolringclock.toml`, then prints `signoff/pending`. |

The project needs the sign-off command `signoff` on the machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
`.ci/run` installs what the project uses and calls `make test`.

## 3. Repository

| Folder | Contents |
|---|---|
| `analog/` | One block a file. Leaves are listed in `signoff/tolringclock.toml`; `rtwo_ring.spice`, `tdc.spice` and `pll_analog.spice` are levels that the benches include. |
| `sizing/` | gm/ID and inverter delay tables from ngspice sweeps (`make sizing`), and `bank.py`, the overlap of the fine and coarse banks per code. |
| `rtl/` | SystemVerilog of the loop logic and its d_cosim wrapper. |
| `model/` | The sampled loop model, the measurement functions and the rotary phase-noise expression. |
| `benches/` | `pllbench.py` and one module for each bench (ring, retime, loop, outdiv, logic). |
| `tests/` | pytest and cocotb tests. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `doc/` | Design review, design notes and plots. |

## 4. Bench cost

BENCH_COST

## 5. Package notes

Every package named by the specification is served: numpy, scipy, control, cocotb, pytest and
matplotlib from PyPI.
