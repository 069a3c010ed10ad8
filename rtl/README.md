# Loop logic

## 1. Design

The loop logic takes one sample each reference cycle on the logic clock ckr (the retimed
reference, 100 MHz). A sample is the 24-bit sampler word q and the two captured counts cnt0 and
cnt12. It is registered on a ckr edge, decoded, turned into a phase error, filtered, and spread
over the twelve ring segments. The fine code and the 60 group bits are registered on the next ckr
edge, so the code updates one reference cycle after its sample. The coarse code is the preset in
this version. Every module is synthesisable SystemVerilog, one module a file.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| tdc_decode | tdc_decode.sv | fraction 0 to 23 and a garbled flag from q, with the mirror for backward rotation |
| phase_detect | phase_detect.sv | count selection, plausibility check and phase error in half TDC steps |
| loop_filter | loop_filter.sv | PI filter with acquisition and track gears and a bumpless shift |
| fine_distribute | fine_distribute.sv | fine code to the twelve segments' group bits |
| pll_core | pll_core.sv | the four joined on ckr with an active-low asynchronous reset rst_n |
| pll_cosim | pll_cosim.sv | pll_core behind one input and one output vector for ngspice d_cosim (simulation only) |

## 2. Conventions

### 2.1 Decode

Sampler j reads 1 while tap j is in its positive half-cycle. At tap-0 phase p (in T/24) a
forward ring gives ones at taps p-11 to p, and the fraction is the tap where the word steps from
1 to 0, so fraction = floor(p) mod 24. With mirror set the word is reflected about tap 0
(w[j] = q[-j mod 24]), so a backward ring decodes to the same fraction at the same tap-0 phase.
A word one bit from an ideal word decodes to that word's fraction. A word one bit from two
neighbouring ideal words decodes to the end of its run of ones. Every other word is garbled.

### 2.2 Phase error

The count names the last tap-0 rising edge at or before the reference edge, and
24 × count + fraction is the DCO phase in TDC steps. cnt0 is used for fractions SEL_LOW to
SEL_HIGH (6 to 18), at least T/4 from the tap-0 edge. Elsewhere the count is
cnt12 + offset + (fraction < SEL_LOW), which assumes SEL_LOW ≤ 12 ≤ SEL_HIGH. The offset is learnt
from cnt0 - cnt12 - (fraction < 12) at fractions 6 to 8 and 16 to 18.

The reference is a count that advances 24 each reference cycle. The error is
e = 2 × (24 × (count - reference) + fraction - target) + 1 half-steps, with count - reference
modulo 256 and the phase folded to -3072 to 3071 steps. The lock point is the code boundary
between target - 1 and target, and e is never 0. The first sample after reset places the
reference within half a DCO cycle of the target.

A sample is dropped (valid low, both filter paths held) when its word is garbled, when its count
step is not 24 ± 1 in track (24 ± 4 in acquisition), or when it uses the other counter than the
sample before it while the offset has not been learnt and it does not teach the offset itself.
Counters that power up one count apart pass the count-step check with the provisional offset, so
without that rule a fast acquisition that steps over a learning zone takes an error of a whole DCO
cycle. After a garbled word the next step is
judged against 48 ± tolerance. A dropped sample that is not garbled becomes the base for the next
step, and the reference moves by whole DCO cycles to the phase nearest the last one.

### 2.3 Filter

The integrator i holds fine LSB with 10 fractional bits, g = norm/64, Kp = kp/16 and
Ki = ki/1024 LSB per half-step. On a valid sample, with i taken before the sample's update:

| Quantity | Rule |
|---|---|
| code | clamp(floor((1024 × i + kp × norm × e + 512) / 1024), 0, 255) |
| i | clamp(i + round(ki × norm × e / 64) / 1024, 0, 256 - 2^-10), halves rounded away from zero |
| gains | track kp 24, ki 24; acquisition kp 96, ki 512 |
| shift | on the 24th valid sample (ACQ_CYCLES), which still uses the acquisition gains and also adds (96 - 24) × norm × e / 1024 to i |

start_in_track skips acquisition. While rst_n is low, and for two ckr edges after it rises, the
outputs show preset_fine and preset_coarse without a clock and the registers load them, with
i = preset_fine. The first sample after that sets the reference and the second is the first
valid one.

## 3. Cosimulation

### 3.1 Compilation and instance

The wrapper is compiled with Icarus Verilog, pll_cosim.sv first so that every module takes its
1 ps time unit:

```
iverilog -g2012 -o pll_cosim.vvp -s pll_cosim rtl/pll_cosim.sv rtl/pll_core.sv rtl/tdc_decode.sv rtl/phase_detect.sv rtl/loop_filter.sv rtl/fine_distribute.sv
```

The deck instances it with these lines (sim_args is relative to the folder where ngspice runs):

```
.model tobit adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model tovolt dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=20p t_fall=20p
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10p
alogic [din63 din62 ... din1 din0] [dout79 dout78 ... dout1 dout0] logic
```

Each input passes its own adc_bridge (`abitN [ainN] [dinN] tobit`) and each output its own
dac_bridge (`avoltN [doutN] [outN] tovolt`). in_low must equal in_high: between them the bridge
passes x, and 0 to x to 1 is two rising edges for the logic. The norm is the parameter NORM
(64); another value is set with `-Ppll_cosim.NORM=value` on the iverilog line. The deck must hold
rst_n low from time 0 until the presets are applied.

### 3.2 Vectors

ngspice's Icarus shim keeps each port in one 32-bit word, so pll_cosim splits the vectors into
ports of at most 32 bits, declared most significant first. The instance lists the bits from
din[63] down to din[0] and from dout[79] down to dout[0]. The input bits are listed below.

| din bits | Signal |
|---|---|
| 0 | ckr |
| 1 | rst_n |
| 25:2 | q[23:0] |
| 33:26 | cnt0[7:0] |
| 41:34 | cnt12[7:0] |
| 46:42 | preset_coarse[4:0] |
| 54:47 | preset_fine[7:0] |
| 55 | start_in_track |
| 56 | mirror |
| 61:57 | target[4:0] |
| 63:62 | 0 |

The output bits are listed below. F[5s + b] is group bit b of segment s.

| dout bits | Signal |
|---|---|
| 4:0 | coarse[4:0] |
| 64:5 | F[59:0] |
| 72:65 | fine code (for waveforms) |
| 73 | valid |
| 74 | garbled |
| 79:75 | 0 |

q, cnt0 and cnt12 must be stable at the ckr rising edge. valid and garbled belong to the
sample registered one ckr edge earlier, like the code.

## 4. Verification

`pytest tests/logic` runs every cocotb case under Icarus, one pytest case each, and the
cosimulation above under ngspice. `make -C tests/logic` runs the same cocotb cases by module.
`python3 benches/bench_logic.py` prints logic.failures, logic.tests and logic.reset_unknowns.
The synthesis check is `yosys -p "read_slang rtl/*.sv; synth -top pll_core"`, which must leave
no latch.

The sample-to-code path does not meet the 10 ns ckr period at the slow corner. After placement
in the stock flow at sky130_fd_sc_hd ss_100C_1v60, the worst setup slack is -32.4 ns, and even at
tt_025C_1v80 the path is about 12 ns in a sized synthesis. Closing it needs more than one ckr
cycle from sample to code.
