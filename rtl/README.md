# tolringclock logic

## 1. Design

The logic closes the loop once a reference cycle on the logic clock ckr (the reference retimed by
the oscillator, 100 MHz) and calibrates the oscillator and the sampling path at start-up. A
sample is the 24-bit sampler word q and the two captured counts cnt0 and cnt12. Edge k of ckr
registers the sample. Decode, window rotation and the phase detector fill the cycle to edge k+1,
which registers the phase error. The filter and the distributor fill the next cycle, and edge k+2
registers the fine code and the 60 group bits that drive the bank. The code therefore lands two
ckr edges after its sample, and the model's `LATENCY` is 2.

Writes arrive on ckref (`ref_in`), the reference watchdog runs on DCO/32 (`ckdiv`), and every
other register runs on ckr. All registers reset asynchronously on `rst_n`. Every module is
synthesisable SystemVerilog, one module a file.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| tolringclock_logic | tolringclock_logic.sv | top: sample registers, pipeline, bank outputs, clock-domain crossings |
| registers | registers.sv | register file on ckref, snapshot handshake to ckr, read-back, oscillator watchdog |
| startup | startup.sv | bias settle, count windows, direction, band search, gain normalisation, loop start |
| lock_monitor | lock_monitor.sv | lock, loss of lock, code history, relock, coarse re-centring, return to band search |
| reference_watch | reference_watch.sv | reference loss on DCO/32 with a sticky status |
| tdc_decode | tdc_decode.sv | fraction 0 to 23 and a garbled flag from q, with the mirror for backward rotation |
| phase_detect | phase_detect.sv | count selection, plausibility check and phase error in half TDC steps |
| loop_filter | loop_filter.sv | PI filter with acquisition and track gears, bumpless shift, re-centring step |
| fine_distribute | fine_distribute.sv | fine code to the twelve segments' group bits |
| pll_cosim | pll_cosim.sv | the top behind one input and one output vector for ngspice d_cosim (simulation only) |

## 2. Ports

The top's ports are listed below. The first seven are the IP's, the rest face the analog level.

| Port | Direction | Clock | Function |
|---|---|---|---|
| ref_in | input | | 100 MHz reference, ckref of the register block |
| rst_n | input | async | active-low reset |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | ref_in | register write, taken on the rising edge of ref_in |
| reg_rdata[7:0] | output | ref_in | read data of reg_addr, registered |
| lock | output | | lock indicator, low while the reference is declared lost |
| ckr | input | | logic clock, the reference retimed by the oscillator |
| ckdiv | input | | DCO/32 for the reference watchdog |
| q[23:0] | input | ckr | sampler word, stable at the ckr rising edge |
| cnt0[7:0], cnt12[7:0] | input | ckr | retimed counts, stable at the ckr rising edge |
| coarse[4:0] | output | ckr | coarse bank code |
| fine_groups[59:0] | output | ckr | fine group bits, F[5s + b] is group b of segment s |
| out_mode[1:0] | output | ref_in | output divider mode: 0 divide-by-1, 1 by 2, 2 by 4, 3 reference bypass |
| out_enable | output | ref_in | output enable |
| amp_trim[2:0] | output | ref_in | bias amplitude trim |
| bias_enable | output | ref_in | bias enable |
| fine[7:0] | output | ckr | fine code, for waveforms |
| state[3:0] | output | ckr | sequencer state (section 4), for waveforms |

While `rst_n` is low the bank shows coarse 16 and fine 128 without any clock, so the oscillator
starts at mid codes from reset release.

## 3. Registers

A write takes effect on ckref. The loop's fields (every field except OUTPUT) reach ckr as one
snapshot: the block loads the snapshot when no transfer is open and toggles a request, ckr copies
it two ckr edges after the toggle and returns an acknowledge, which ckref sees two edges later.
Writes made while a transfer is open are collected and sent in the next snapshot, so fields
written in one burst are seen together or in the order written. A write reaches ckr about three
reference cycles after its edge.

The register map is listed below. Reads of COARSE, FINE, NORM, WINDOW and STEP return the values
in use (the calibrated ones after start-up), through two flops on ckref. A code read while the
loop runs can mix two updates, so a code is read twice.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CONTROL | 0 run | 0 | 0 to 1 starts the sequence, 0 parks the sequencer in idle |
| | | 1 track | 0 | the loop starts in the track gear, without acquisition |
| | | 2 code_override | 0 | COARSE and FINE are the loop's start codes, band search and direction check are skipped |
| | | 3 norm_override | 0 | NORM is used, gain normalisation is skipped |
| | | 4 window_restore | 0 | WINDOW (boundary and mirror) is used, window calibration and direction check are skipped |
| | | 6:5 | 0 | reserved |
| | | 7 power_down | 0 | bias_enable low |
| 1 | OUTPUT | 1:0 mode | 0 | out_mode, divide-by-1 at reset |
| | | 2 enable | 1 | out_enable |
| | | 5:3 amp_trim | 4 | amp_trim |
| 2 | COARSE | 4:0 | 16 | start coarse code with code_override; reads the code in use |
| 3 | FINE | 7:0 | 128 | start fine code with code_override; reads the code in use |
| 4 | NORM | 6:0 | 44 | gain normalisation (64 is unity) with norm_override, 0 is taken as 1; reads the one in use |
| 5 | WINDOW | 4:0 boundary | 0 | fraction where cnt0 steps, 0 to 23 (larger values are taken as 23), with window_restore |
| | | 7 mirror | 0 | decode mirrored for a backward ring, used unless calibration runs the direction check |
| 6 | STEP | 7:0 | 136 | coarse step in fine LSB for re-centring when band search and normalisation are skipped; reads the measured step |
| 7 | SETTLE | 7:0 | 30 | bias settle time in ckr cycles from reset release (0.3 us for the bias's 300 ns) |
| 8 | TARGET | 4:0 | 9 | fraction of the lock point: the loop locks where the fraction steps from TARGET - 1 to TARGET |
| 12 | STATUS | 0 lock | 0 | read only |
| | | 1 band_fail | 0 | band search could not bring the oscillator within reach of 2.4 GHz |
| | | 2 osc_dead | 0 | no ckr edge for 64 ref_in cycles |
| | | 3 ref_lost | 0 | sticky: the reference was declared lost; any write to 12 clears it |
| | | 7:4 state | 0 | sequencer state |

## 4. Start-up

The sequencer runs on ckr. Its states, in order, are listed below with the cycles each takes.
The times were read from `model.plant.run_rtl(load_params("tt"), "cold_lock", ...)` on the
hand-written tt parameters of `tests/cases/model_tt.json` (branch rtl, section 6).

| State | Code | Function | Reference cycles |
|---|---|---|---|
| idle | 0 | waits for run | |
| settle | 1 | bias settle, SETTLE ckr cycles counted from reset release | up to 30 |
| window | 2 | fine code moved 48 then 96 LSB from its start so the fraction sweeps; each sample marks whether cnt0 - cnt12 is high or low at its fraction | 24 |
| score | 3 | the 12-wide run of highs that fits the marks best, four candidates a cycle, gives the boundary where cnt0 steps | 6 |
| direction | 4 | cold start only: which reading of the fraction against cnt0 keeps the phase's second difference small; a backward ring sets the mirror and repeats window | 16 |
| search | 5 | five binary steps over coarse 0 to 31 at fine 128, then the missing neighbour, each a measurement of 8 cycles after 4 to settle; the nearer of the pair is kept | 6 x 13 |
| normalise | 6 | phase advance at fine 64 and 192, 32 cycles each after 4 to settle | 74 |
| divide | 7 | norm = 5407 / (advance at 64 - advance at 192) and the coarse step in LSB = 512 x search step / the same difference, eight quotient bits each | 18 |
| loop | 8 | acquisition gear for 24 valid samples (unless track), then track, under the lock monitor | |
| fail | 9 | band_fail: codes parked at the chosen coarse code and fine 128, lock low, until run is cleared | |

A measurement sums the phase advance 24 x count + r of every good sample, with r = fraction -
boundary (mod 24), cnt0 for r from 6 to 18 and cnt12 plus the learnt offset elsewhere. Its
deviation from 576 steps a cycle is the frequency error (8 cycles: 217 ppm a step). The norm
constant 5407 is 44 x 122.88, the difference of the two normalisation advances for a fine LSB of
125 kHz, where the model gives 44 for a track bandwidth of 1.5 MHz at a latency of two cycles.
Band search fails when the nearer code is still more than 32 steps (about 16.7 MHz) from the
target over its 8 cycles, or the fine bank shows no slope.

The overrides skip steps as listed below.

| Setting | Steps that run |
|---|---|
| run alone | settle, window, direction, search, normalise, divide, loop |
| code_override | settle, window, normalise, divide, loop (mirror from WINDOW bit 7) |
| code_override, norm_override | settle, window, loop |
| code_override, norm_override, window_restore | settle, loop |
| window_restore alone | settle, search, normalise, divide, loop |

With code_override the window step still runs, 30 cycles, so that a loop started from preset
codes calibrates its own count windows. The coarse step for re-centring is then STEP.

### 4.1 Start from preset codes

A bench that starts the closed loop from preset codes writes these registers, one on each rising
edge of ref_in from reset release on: COARSE, FINE, NORM, SETTLE = 0, CONTROL = 0x0D (run,
code_override, norm_override; 0x0F to skip acquisition). The snapshot reaches ckr about three
reference cycles after the CONTROL write, the window step takes 30 cycles from there, and the
loop closes from the preset fine code.

### 4.2 Start straight in track with restored windows

A bench that starts in lock writes COARSE, FINE, NORM, SETTLE = 0, WINDOW = boundary + 128 x
mirror (as read back from a calibrated run at the same corner) and then CONTROL = 0x1F (run,
track, code_override, norm_override, window_restore). The loop closes in the track gear from the
preset fine code about three reference cycles after the CONTROL write, and the first sample after
that sets the detector's reference.

## 5. Lock, hold and relock

The lock monitor reads the registered phase error pe = e >>> 1 TDC steps. Lock is asserted after
16 valid samples in a row within 2 steps whose first and last differ by at most one step, which
bounds the mean frequency over them to about 100 ppm. Dropped samples neither count nor break the
run. Lock is lost after three valid samples in a row more than 4 steps away. The codes shift into
a five-deep history only while locked, so the held pair is at least four cycles old.

On loss of lock, or when the reference is declared lost, the filter and the coarse code take the
held pair, the detector restarts, and the loop relocks in the track gear. A held fine code within
16 LSB of a rail is re-centred as it is reloaded (coarse one code toward the centre, fine moved by
the coarse step). A relock that has not
locked after 100 cycles is tried once more from the held pair, and a second failure, or a first
acquisition without lock after 400 cycles, sends the sequencer back to band search.

In track, when the fine code stays within 16 LSB of a rail for 64 cycles, the coarse code steps
toward the centre and the integrator takes the coarse step in fine LSB on the same ckr edge, and
the sample of that cycle is skipped.

The reference watchdog counts DCO/32 edges that see no move of a two-bit Gray count advanced by
ckr. Four such edges (53 ns at 2.4 GHz, four to five missing reference periods) declare the
reference lost: lock falls, the bank shows the held codes, and ref_lost is set. The phase detector
drops a sample whose count step is not 24 ± 1 in track (± 4 in acquisition) or whose word is
garbled, so a missing or extra edge moves the integrator by at most one LSB.

## 6. Cosimulation

### 6.1 Compilation and instance

The wrapper is compiled with Icarus Verilog, pll_cosim.sv first so that every module takes its
1 ps time unit:

```
iverilog -g2012 -o pll_cosim.vvp -s pll_cosim rtl/pll_cosim.sv rtl/tolringclock_logic.sv rtl/registers.sv rtl/startup.sv rtl/lock_monitor.sv rtl/reference_watch.sv rtl/tdc_decode.sv rtl/phase_detect.sv rtl/loop_filter.sv rtl/fine_distribute.sv
```

The deck instances it with these lines (sim_args is relative to the folder where ngspice runs):

```
.model tobit adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model tovolt dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=20p t_fall=20p
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10p
alogic [din63 din62 ... din1 din0] [dout95 dout94 ... dout1 dout0] logic
```

Each input passes its own adc_bridge and each output its own dac_bridge. in_low must equal
in_high: between them the bridge passes x, and 0 to x to 1 is two rising edges for the logic.
The deck holds rst_n low from time 0 until it releases it.

### 6.2 Vectors

ngspice's Icarus shim keeps each port in one 32-bit word, so pll_cosim splits the vectors into
ports of at most 32 bits, declared most significant first (din_63_32, din_31_0; dout_95_64,
dout_63_32, dout_31_0). The input bits are listed below.

| din bits | Signal |
|---|---|
| 0 | ckr |
| 1 | ckdiv (tie low where no DCO/32 exists: the reference watchdog then never declares a loss) |
| 2 | ref_in |
| 3 | rst_n |
| 7:4 | reg_addr[3:0] |
| 15:8 | reg_wdata[7:0] |
| 16 | reg_we |
| 40:17 | q[23:0] |
| 48:41 | cnt0[7:0] |
| 56:49 | cnt12[7:0] |
| 63:57 | 0 |

The output bits are listed below.

| dout bits | Signal |
|---|---|
| 7:0 | reg_rdata[7:0] |
| 8 | lock |
| 13:9 | coarse[4:0] |
| 73:14 | fine_groups[59:0] |
| 75:74 | out_mode[1:0] |
| 76 | out_enable |
| 79:77 | amp_trim[2:0] |
| 80 | bias_enable |
| 88:81 | fine[7:0] |
| 92:89 | state[3:0] |
| 95:93 | 0 |

reg_addr, reg_wdata and reg_we must be stable at the rising edge of ref_in, and q, cnt0 and
cnt12 at the rising edge of ckr.

## 7. Verification

`python3 -m pytest -q tests/logic` runs every cocotb case under Icarus, one pytest case each, and
the cosimulation above under ngspice. `python3 benches/bench_logic.py` runs the same set and
prints logic.failures, logic.tests and logic.reset_unknowns. The closed-loop cases run the top
around `model/plant.py`, the sampled oscillator, TDC and counters with the fitted parameters of
`tests/cases/model_<corner>.json`.
