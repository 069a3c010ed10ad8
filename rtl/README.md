# tolringclock logic

## 1. Design

The logic closes the loop once a reference cycle on the logic clock ckr (the reference retimed by
the oscillator, 100 MHz) and calibrates the oscillator and the sampling path at start-up. A
sample is the 24-bit sampler word q and the two captured counts cnt0 and cnt12. Edge k of ckr
registers the sample. Decode and count selection fill the cycle to edge k+1, the phase
detector's alignment and error the cycle to edge k+2, the filter's two products the cycle to
edge k+3, and the integrator, the code and the distributor the cycle to edge k+4, which registers
the fine code and the 60 group bits that drive the bank. The code therefore lands four ckr edges
after its sample, and the model's `LATENCY` is 4. The track gear (kp 24, ki 12) and the
acquisition gear (kp 48, ki 96) are chosen for that latency: the model gives 1.48 MHz and 0.92 dB
peaking in track at a fine LSB of 125 kHz with norm 41.

Writes arrive on ckref (`ref_in`), the reference watchdog runs on DCO/32 (`ckdiv`), and every
other register runs on ckr. All registers reset asynchronously on `rst_n`. Every module is
synthesisable SystemVerilog, one module a file.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| tolringclock_logic | tolringclock_logic.sv | top: sample registers, pipeline, bank outputs, clock-domain crossings |
| registers | registers.sv | register file on ckref, snapshot handshake to ckr, read-back, oscillator watchdog |
| startup | startup.sv | bias settle, count windows, band search, gain normalisation with the direction check, loop start |
| lock_monitor | lock_monitor.sv | lock, loss of lock, code history, relock, coarse re-centring, return to band search |
| reference_watch | reference_watch.sv | reference loss on DCO/32 with a sticky status |
| tdc_decode | tdc_decode.sv | fraction 0 to 23 and a garbled flag from q, with the mirror for backward rotation |
| phase_detect | phase_detect.sv | count selection, plausibility check and phase error in half TDC steps, two stages |
| loop_filter | loop_filter.sv | PI filter with acquisition and track gears, bumpless shift, re-centring step, two stages |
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
written in one burst are seen together or in the order written. A snapshot is launched on the
first ref_in edge without a write and reaches ckr about three reference cycles later.

COARSE and FINE also cross as a pair of their own under a second handshake, launched on the first
ref_in edge without a write to either of them. An idle sequencer shows that pair on the bank, so
the oscillator takes written start codes while the other writes of a burst and the main snapshot
are still on their way, and settles at them before the loop closes. The sequencer takes its start
codes from the main snapshot, which carries the same two fields.

The register map is listed below. Reads of COARSE, FINE, NORM, WINDOW and STEP return the values
in use (the calibrated ones after start-up), through two flops on ckref. A code read while the
loop runs can mix two updates, so a code is read twice.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CONTROL | 0 run | 0 | 0 to 1 starts the sequence; with 0 the sequencer idles and the bank shows COARSE and FINE |
| | | 1 track | 0 | the loop starts in the track gear, without acquisition |
| | | 2 code_override | 0 | COARSE and FINE are the loop's start codes, band search is skipped |
| | | 3 norm_override | 0 | NORM is used, gain normalisation and its direction check are skipped |
| | | 4 window_restore | 0 | WINDOW (boundary and mirror) is used, window calibration is skipped |
| | | 6:5 | 0 | reserved |
| | | 7 power_down | 0 | bias_enable low |
| 1 | OUTPUT | 1:0 mode | 0 | out_mode, divide-by-1 at reset |
| | | 2 enable | 1 | out_enable |
| | | 5:3 amp_trim | 4 | amp_trim |
| 2 | COARSE | 4:0 | 16 | coarse code in idle and start code with code_override; reads the code in use |
| 3 | FINE | 7:0 | 128 | fine code in idle and start code with code_override; reads the code in use |
| 4 | NORM | 6:0 | 41 | gain normalisation (64 is unity) with norm_override, 0 is taken as 1; reads the one in use |
| 5 | WINDOW | 4:0 boundary | 0 | fraction where cnt0 steps, 0 to 23 (larger values are taken as 23), with window_restore |
| | | 7 mirror | 0 | decode mirrored for a backward ring; normalisation corrects it when it runs |
| 6 | STEP | 7:0 | 136 | coarse step in fine LSB for re-centring when band search and normalisation are skipped; reads the measured step |
| 7 | SETTLE | 7:0 | 30 | bias settle time in ckr cycles from reset release (0.3 us for the bias's 300 ns) |
| 8 | TARGET | 4:0 | 9 | fraction of the lock point: the loop locks where the fraction steps from TARGET - 1 to TARGET |
| 12 | STATUS | 0 lock | 0 | read only |
| | | 1 band_fail | 0 | band search could not bring the oscillator within reach of 2.4 GHz |
| | | 2 osc_dead | 0 | no ckr edge for 64 ref_in cycles |
| | | 3 ref_lost | 0 | sticky: the reference was declared lost; any write to 12 clears it |
| | | 7:4 state | 0 | sequencer state |

## 4. Start-up

The sequencer runs on ckr. Its states, in order, are listed below with the reference cycles each
takes. The times in the last column are the entry times read from
`model.plant.run_rtl(load_params(corner), "relock", ...)` on branch rtl at commit 05f6c47, with
the hand-written starting parameters of `tests/cases/model_<corner>.json` (entry times at tt).
The same runs gave a cold lock of 3.14 us at tt, 3.21 us at ss and 3.10 us at ff, and a relock of
0.50, 0.52 and 0.54 us after 2 us without reference, the reference returning half a DCO period
from the lock point.

| State | Code | Function | Reference cycles | Entry at tt (us) |
|---|---|---|---|---|
| idle | 0 | waits for run | | 0.00 |
| settle | 1 | bias settle, SETTLE ckr cycles counted from reset release | up to 30 | 0.07 |
| window | 2 | fine code moved 64 then 128 LSB from its start so the fraction sweeps; each sample marks whether cnt0 - cnt12 is high or low at its fraction | 16 | 0.31 |
| score | 3 | the 12-wide run of highs that fits the marks best, four candidates a cycle, gives the boundary where cnt0 steps | 8 | 0.47 |
| search | 5 | five binary steps over coarse 0 to 31 at fine 128, then the missing neighbour, each a measurement of 8 cycles after 7 to settle; the nearer of the pair is kept | 6 x 17 | 0.55 |
| normalise | 6 | fraction advance at fine 64 and 192, 32 cycles each after 7 to settle; a reading that rises with the fine code means the ring turns backward, which flips the mirror and repeats window and score | 82 | 1.58 |
| divide | 7 | norm = 5038 / (advance at 64 - advance at 192) and the coarse step in LSB = 512 x search step / the same difference, nine quotient bits each | 22 | 2.40 |
| loop | 8 | acquisition gear for 24 valid samples (unless track), then track, under the lock monitor | | 2.62 |
| fail | 9 | band_fail: codes parked at the chosen coarse code and fine 128, lock low, until run is cleared | | |

A search measurement sums the phase advance 24 x count + r of every good sample, with r =
fraction - boundary (mod 24), cnt0 for r from 6 to 18 and cnt12 plus the learnt offset
elsewhere. Its deviation from 576 steps a cycle is the frequency error (8 cycles: 217 ppm a
step). Normalisation sums the wrapped change of the fraction alone, which needs no count and
shows the direction of rotation, because near the target the phase moves by less than half a
period a cycle. The norm constant 5038 is 41 x 122.88, the difference of the two normalisation
sums for a fine LSB of 125 kHz, where the model gives 41 for a track bandwidth of 1.5 MHz at a
latency of four cycles. Band search fails when the nearer code is still more than 32 steps (about
16.7 MHz) from the target over its 8 cycles, or the fine bank shows no slope. A backward ring is
measured by band search before its mirror is known, so its search decisions carry up to one
count of error at each end of a measurement (about 1 %).

The overrides skip steps as listed below.

| Setting | Steps that run |
|---|---|
| run alone | settle, window, score, search, normalise, divide, loop |
| code_override | settle, window, score, normalise, divide, loop |
| code_override, norm_override | settle, window, score, loop (mirror from WINDOW bit 7) |
| code_override, norm_override, window_restore | settle, loop |
| window_restore alone | settle, search, normalise, divide, loop |

With code_override the window step still runs, 24 cycles, so that a loop started from preset
codes calibrates its own count windows. The coarse step for re-centring is then STEP.

### 4.1 Start from preset codes

A bench that starts the closed loop from preset codes writes these registers, one on each rising
edge of ref_in from the first edge after reset release on: COARSE, FINE, NORM, SETTLE = 0,
CONTROL = 0x0D (run, code_override, norm_override; 0x0F to skip acquisition). A burst of writes
on consecutive edges travels as one snapshot after its last write. With the writes on edges 1 to
5, the preset codes reach the bank at edge 8, the sequencer leaves idle at edge 10, the window
and score steps follow, and the loop closes at edge 35 (plant at tt). From the tt lock codes with
half a DCO period of phase error this locks 0.75 us after reset release (cocotb case
`preset_half_period`), against 0.85 us when the codes reached the bank only at edge 11.

### 4.2 Start straight in track with restored windows

A bench that starts in lock writes COARSE, FINE, NORM, SETTLE = 0, WINDOW = boundary + 128 x
mirror (as read back from a calibrated run at the same corner) and then CONTROL = 0x1F (run,
track, code_override, norm_override, window_restore). With the writes on edges 1 to 6, the
preset codes reach the bank at edge 8, through the code pair's own handshake, the sequencer leaves
idle at edge 11 and the loop closes in the track gear at edge 12 (plant at tt, cocotb cases
`track_with_restored_windows` and `preset_half_period`, which check that the codes land before
the sequencer leaves idle). Before edge 8 the bank shows 16 and 128 from reset. The first sample
after the loop closes sets the detector's reference, and the first code change follows four edges
later.

## 5. Lock, hold and relock

The lock monitor reads the registered phase error pe = e >>> 1 TDC steps (e is held to
+-255 half-steps, pe to +-127 steps). Lock is asserted after
16 valid samples in a row within 2 steps whose first and last differ by at most one step, which
bounds the mean frequency over them to about 100 ppm. Dropped samples neither count nor break the
run. Lock is lost after three valid samples in a row more than 4 steps away. The codes shift into
a five-deep history only while locked, so the held pair is at least four cycles old. After the
codes move by the coarse step (a track re-centre, or a held pair re-centred as it is loaded), the
history pauses until 16 valid samples in a row fall within 2 steps, so the held pair never comes
from the cycles just after a re-centre.

Two dropped samples in a row while locked return the filter and the coarse code to the held pair,
and the detector carries on. On loss of lock, or when the reference is declared lost, the filter
and the coarse code take the held pair, the detector restarts, and the loop relocks in the track
gear. A held fine code within
16 LSB of a rail is re-centred as it is reloaded (coarse one code toward the centre, fine moved by
the coarse step), and that relock starts in the acquisition gear instead. The measured step
carries the rounding of the band search's 8-cycle measurement, about 3 % of the step, and the
tuning law's steps change by about 2 % from one pair of codes to the next. Every unit of every
coarse bit switches the same capacitance, so the steps at the carries are within 1 % of bit 0's
(`sizing/tables/coarse_bank_*.csv`: 15 to 16 is 1.000, 0.995 and 1.010 times bit 0 at tt, ss and
ff). The track gear's integrator
takes over 1 us to remove 3 % of a step. A relock that has not
locked after 100 cycles is tried once more from the held pair, and a second failure, or a first
acquisition without lock after 400 cycles, sends the sequencer back to band search.

In track, when the fine code stays within 16 LSB of a rail for 64 cycles, the coarse code steps
toward the centre and the integrator takes the coarse step in fine LSB on the same ckr edge, and
the sample of that cycle is skipped. The filter then runs the acquisition gear for 24 valid
samples and shifts back to track without a jump, as after a start, so the error of the measured
step is removed quickly.

The reference watchdog counts DCO/32 edges that see no move of a two-bit Gray count advanced by
ckr. Three such edges in a row need at least 40 ns without a ckr edge, so five missing reference
periods always declare the reference lost, four can, and three never do (DCO/32 is 13.3 ns at
2.4 GHz). On a declared loss lock falls, the bank shows the held codes, and ref_lost is set.

The phase detector drops a sample whose count step is not 24 ± 1 in track (± 4 in
acquisition) or whose word is garbled, so a missing or extra edge moves the integrator by at
most one LSB. Before the counters' offset is learnt, a sample that moves onto the other counter
is dropped unless it teaches the offset.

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

A deck can start the logic in the state that an earlier run left it in. With
`sim_args=["pll_cosim.vvp","+replay+FILE"]` the wrapper first applies the input words of FILE, one
line of 64 binary digits (din[63] first) every femtosecond, to the logic, holds its outputs low
meanwhile, and then passes din on with reset held released. The words are the logic's inputs at each
change of a recorded run up to the chosen instant (`benches/loop_replay.py`), so the logic goes
through the same register writes and clock edges as in that run. The wrapper's time precision is
1 fs for this reason. The loop bench's run in lock replays the restore of the settling level this
way, and `tests/logic/test_replay.py` shows that a restore written through the register port and its
replay give the same outputs and read-back registers for ten cycles after the cut.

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

`python3 -m pytest -q tests/logic` runs every cocotb case under Icarus, one pytest case each, the
known-answer tests of the lock-time and jitter measurements, and the cosimulation above under
ngspice. `python3 benches/bench_logic.py` runs the same set and prints logic.failures,
logic.tests and logic.reset_unknowns.

The closed-loop cases (`tests/logic/tb_top.py`) run the top around `model/plant.py`, the sampled
oscillator, TDC and counters with the parameters of `tests/cases/model_<corner>.json`: the DCO
law 1/f^2 = a + b x + g fine from the bank pins, the measured TDC steps, cnt0 stepping at
tap-0 phase 12 + tap-buffer delay + retimer delay and cnt12 twelve steps later, ckr 1.6 ns after
each reference edge, and DCO/32 on ckdiv. The law was fitted through coarse codes 0, 1, 3, 7, 15
and 31, and x places every coarse code between those by its switched units in
`sizing/tables/coarse_bank_<corner>.csv`, so the steps at the carries are the bank's. The cases
are listed below. recentre_up_across_carry and recentre_down_across_carry fail with the present
bank tables, whose step from coarse 15 to 16 is 1.18 to 1.27 times bit 0's, and
`tests/logic/test_logic.py` marks them as strict expected failures.

| Case | Checks |
|---|---|
| cold_lock_tt, cold_lock_ss, cold_lock_ff | cold lock in each output mode within 4 us, fine code 32 to 223, mirror clear |
| band_fail_out_of_reach | range 25 % up and 15 % down: band_fail, lock low, codes parked |
| backward_rotation | backward ring at each corner from three starts: mirror set, lock within 4 us |
| missing_edge, extra_edge, three_missing_edges | integrator within 1 LSB, phase within 2 steps, no loss declared |
| five_missing_edges | loss declared and sticky, integrator within 1 LSB, lock back with the phase within 2 steps |
| two_garbled_words | both dropped, one return to the held codes, integrator within 1 LSB, lock held |
| gap_each_fraction | 2 us gap returning at each of the 24 fractions: lock low and ref_lost set in the gap, relock within 1 us |
| target_across_coarse_step | 2.4 GHz at 16 positions across one coarse step: lock within 4 us, fine code 32 to 223 |
| drift_one_percent | 1 % over 200 us: coarse re-centred, lock held, phase within 2 steps |
| relock_fine_at_rail | held fine code within 16 LSB of the rail, 2 us gap: relock within 1 us, coarse re-centred |
| band_search_after_failed_relocks | a step of three coarse steps: two relocks fail, band search runs again, lock at the new coarse code |
| retimer_delay_sweep | retimer delay 0 to 23 steps from preset codes: window within 2.5 steps of the boundary, lock within 1.2 us, no count error after |
| preset_half_period | preset tt codes, half a DCO period of error: lock within 1 us of reset release |
| track_with_restored_windows | windows read back and restored, started in track: no window step, lock within 1 us |
| registers_while_locked | mode and trim writes follow on the pins, read-back matches, lock held |
| oscillator_dead | no ckr: osc_dead in STATUS, lock low, mid codes |
| recentre_up_across_carry | at each corner, lock at 15/243 with STEP from codes 14 and 15, +1 ppm/us: re-centre to 16 with lock held and no band search |
| recentre_down_across_carry | at each corner, lock at 16/12 with STEP from codes 16 and 17, -1 ppm/us: re-centre to 15 with lock held and no band search |
| recentre_with_short_step | STEP 20 % short of the step from 15 to 16: held pair from before the re-centre, lock back within 1 us, no band search |
| relock_across_carry | at each corner, locked beside a rail at 15 or 16, 2 us gap: held pair re-centred across the carry, relock within 1 us, no band search |

## 8. Timing

Each ckr stage must fit 10 ns at the slow corner with a 5 % derate. The estimate below is a
synthesis without placement, so it has no wire load and is a lower bound on each stage. It was
run on commit f2c306c from the repository root:

```
yosys -q -l build/timing/synth.log rtl/timing/estimate.ys
sta -exit rtl/timing/estimate.tcl
```

`estimate.ys` reads the RTL with read_slang, maps adders to Kogge-Stone prefix trees and
multipliers to Booth form, and maps to sky130_fd_sc_hd at ss_100C_1v60 with ABC's buffering and
sizing toward 9.5 ns; it asserts that no latch is left. `estimate.tcl` times the netlist in
OpenSTA with the three clocks asynchronous and a 5 % late derate. The netlist has an area of
94,000 um2, 35 % of it in flip-flops.

The result misses the budget. The worst ckr stage arrives at 11.32 ns against a required 9.65 ns
(slack -1.67 ns, total negative slack -103 ns over 131 endpoints). ABC's result moves between
runs of nearly the same RTL: -1.56 ns at commit b1d39d1, and -2.37 ns at commit e3d4638, where the
integral product alone arrived at 12.06 ns against 10.79 ns here. The worst stages of the run of
f2c306c are listed below. The ckref and ckdiv paths meet with at least 6.3 ns to spare.

| Stage | Worst arrival |
|---|---|
| phase detector stage two: alignment and error | 11.32 ns |
| filter stage two: integrator and integrator + 512 | 10.98 ns |
| filter stage two: group bits of the next code | 10.90 ns |
| filter stage one: products of the error and the gains | 10.79 ns |
| sequencer paths | 10.21 ns |
| count selection: decoder to the phase detector's first registers | 9.48 ns |

The single-cycle logic that this replaces took 42 ns after placement in a trial of the stock
flow. The records of the attempts are in the design notes.
