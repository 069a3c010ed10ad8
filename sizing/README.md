# Sizing tables

The tables in `tables/` are built from ngspice sweeps of the kit transistors at the three sign-off corners
(tt 1.80 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C). Each script builds its corner's model includes from
`$PDK_ROOT/sky130A/libs.tech/combined` (default `/opt/pdk`) and runs from a clean clone with `make sizing`,
or with `make mismatch` for the mismatch tables.
Every CSV begins with a comment line that names its generator and the command that wrote it.

Every sizing deck runs through the project's runner (`benches/spice.py`) under the kit's start-up
settings: `benches/spiceinit/.spiceinit`, or signoff's own file when signoff has set one. Each deck echoes
`ngbehavior` and `ng_nomodcheck`, and a run that does not show `hsa` and both set stops before it writes
a table, because without `ngbehavior=hsa` a multi-finger device takes the model bin of its whole width.
`tests/test_sizing_settings.py` checks this and compares a fresh ss run with the committed ss tables.
A deck that a script leaves in `build/sizing` runs by hand under the same settings with
`SPICE_USERINIT_DIR=benches/spiceinit ngspice -b build/sizing/gmid_tt.sp` from the repository's root.

## 1. gm/ID tables

`gmid.py` writes `gmid_DEVICE_lL_CORNER.csv` for sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at
L = 0.15, 0.30 and 0.50 um. The device is one finger of W = 1 um at VDS = 0.9 V (magnitudes for the PMOS),
with VGS swept from 0 to 1.8 V in 25 mV steps. Rows below 1 pA are left out.

The columns are listed below.

| Column | Unit | Quantity |
|---|---|---|
| vgs | V | gate-source voltage (magnitude) |
| id_per_w | A/um | drain current per width |
| gm_id | 1/V | transconductance efficiency |
| gm_gds | | intrinsic gain |
| ft | Hz | gm / (2 pi Cgg) |
| cgg_per_w | F/um | gate capacitance per width, intrinsic plus overlaps |

## 2. Inverter delay tables

`delay.py` writes `delay_inv_l0.15_CORNER.csv`: an inverter at L = 0.15 um with wp = 2 wn, for wn from 0.42
to 4 um and loads from 2 to 50 fF. Each inverter is driven by an equal inverter and carries junction areas for
a 0.29 um contacted diffusion.

The columns are listed below.

| Column | Unit | Quantity |
|---|---|---|
| wn_um, wp_um | um | NMOS and PMOS widths |
| load_ff | fF | load capacitance |
| rise_ps, fall_ps | ps | 50 % delay to the rising and to the falling output |
| mean_ps | ps | mean of rise and fall delay |
| tr_ps, tf_ps | ps | output 20 to 80 % rise and fall time |
| cin_ff | fF | switching input capacitance, gate charge per volt of swing |

## 3. Citing a table point

A device line cites its point by device, length, corner and coordinate, for example
`$ gm/ID 13 at 10 uA/um, nfet L 0.15, tt` or `$ 42 ps into 10 fF at wn 1, delay_inv tt`.

## 4. Re-checks of size comments

`recheck.py` re-runs the figures that size comments state beyond the tables, through the same checked
path: `bias` (rtwo_bias operating point at AMP code 100, with a header finger and the injector tail on
VBP), `devices` (the segment's multi-finger devices at their stated bias), `counter` (one counter half on
an ideal clock, 3.1 GHz by default, captured every 31 periods) and `tdc` (samplers and fref tree on ideal
taps, with the retimer's inputs on FL0 and FL12). Each takes `--corner` and prints its CPU minutes. The
results are recorded in `doc/runs.md`, section 6.

## 5. Sampler offset study

`saff_offset.py` finds the differential threshold of each sampler in a deck of `--samplers` copies of
`saff` at the tap crossing's common mode (0.69 V), by search over runs of the same deck, and prints the
offsets, their largest magnitude and rms, the clock-to-Q time at 5 mV about each threshold and at 0.7 V,
the precharge time, the clock load and the input load at 2.4 GHz. By hand it builds the corner's models
with the kit's mismatch and `--seed` (0 for none), and `--cell` takes another sampler netlist. Under
`signoff sim` it takes the sample's header, which carries the mismatch and signoff's seed, as
`make saff_offset` does. The results are recorded in `doc/runs.md`, section 9.

## 6. Mismatch tables

`mismatch.py` writes `mismatch_vt_CORNER.csv` and `mismatch_delay_CORNER.csv` at the three corners from
the kit's own mismatch models (MC_MM_SWITCH on, process variation off). Each deck holds many equal
instances, and every instance draws its own threshold shift. A deck takes its own fixed seed, the base
seed (`--seed`, default 1) plus the deck's place in the script's list, so a rerun writes the same
tables. The kit's FET models draw a threshold shift alone, so the offset of a pair is the difference
of two VGS at equal current. A sigma is the sample standard deviation over the instances and is good
to about 1/sqrt(2N), 4.4 % at 256 instances and 6.3 % at 128. `make mismatch` writes every corner in
about 15 CPU minutes and is not part of `make sizing`.

The threshold table holds sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at W = 0.42 to 32 um
and L = 0.15, 0.30 and 0.50 um, one finger, 256 instances a size. Each device has its source and bulk
on ground and its drain on a current source of 10 nA a square (weak inversion) and then of 5 uA a
square (strong), where a square is W/L. A bounded loop of gain 1000 on each gate holds |VDS| at 0.9 V,
and a device found off that bias stops the run. The columns are listed below.

| Column | Unit | Quantity |
|---|---|---|
| device, w_um, l_um | um | device and size |
| instances | | instances drawn |
| vgs_weak_v, vgs_strong_v | V | mean VGS magnitude at 10 nA and at 5 uA a square |
| sigma_weak_mv, sigma_strong_mv | mV | sigma of one device's VGS |
| avt_weak_mv_um, avt_strong_mv_um | mV um | A_VT fitted for the device and length over its widths |

A_VT is the Pelgrom coefficient of the difference of two equal devices, sigma(dVGS) = A_VT / sqrt(W L),
so one device's sigma is A_VT / sqrt(2 W L). The fit minimises the relative error, and the table's
third comment line gives each device's fit over all 24 sizes with its rms relative residual. Note
that the kit raises the nfet's threshold mismatch at short length and at narrow width, so the nfet
departs from one coefficient below about 1 um, and that a pfet's VGS at L 0.15 moves by less than its
threshold shift, most in strong inversion.

The delay table holds an inverter at L = 0.15 um with wp = 2 wn, for wn from 0.42 to 24 um. Both devices
have the same number of fingers, none wider than 6 um (wn 6 in two fingers is treebuf's leaf), with
the junctions of a 0.29 um contacted diffusion. Loads of 10, 50 and 100 fF carry 128 instances each,
and all instances of a width share one ideal input source. The drive `edge` is an ideal ramp of 40
ps. The drive `tree` replays, from a run without mismatch, the quarter node of the fref tree: an ideal
40 ps edge into a treebuf on the half node's 51 fF, driving two quarter treebufs on 8.5 fF and five
treebuf leaves of 70 fF each. Delays run from the input's 50 % point to the output's. Note that a
leaf clocks its samplers on its rising output. The columns are listed below.

| Column | Unit | Quantity |
|---|---|---|
| wn_um, wp_um, nf | um | NMOS and PMOS widths, fingers of each |
| load_ff | fF | load capacitance |
| drive | | input: `edge` or `tree` |
| input_tr_ps, input_tf_ps | ps | input 20 to 80 % rise and fall time |
| instances | | instances drawn |
| rise_ps, fall_ps | ps | mean delay to the rising and to the falling output |
| rise_sigma_ps, fall_sigma_ps | ps | sigma of those delays |
| charge_fc | fC | charge a cycle from the supply, the input's gate charge included |

A stage's supply current at 100 MHz is charge_fc times 0.1 uA.

## 7. Coarse bank table

`coarse_bank.py` writes `coarse_bank_CORNER.csv`: the capacitance that each of the 32 coarse codes adds
to one line of one ring segment over code 0's, on the segment's own netlist (`analog/rtwo_seg.spice`).
Each code has its own segment with ideal sources on its lines at 2.4 GHz (A and B at 0.65 V ± 0.60 V in
antiphase, AU and BU a tap earlier), the fine code at 0 and the bias off. A code's capacitance is the
in-phase fundamental of line A's current over 12 of 24 cycles, less code 0's, so the segment's own
devices drop out. The column units is each code's capacitance over code 1's: a binary bank gives the
code itself, and the step from 15 to 16 in units is that carry's step over bit 0's. `make coarse_bank`
writes the three corners in about 4 CPU minutes each. The logic bench's plant (`model/plant.py`)
places each coarse code on its tuning law by these units.

| Column | Unit | Quantity |
|---|---|---|
| code | | coarse code C[4:0] |
| cap_ff | fF | capacitance on one line over code 0's |
| units | | cap_ff over code 1's |
