* ---------------------------------------------------------------------------------------------
* counter.spice   two 8-bit TSPC cycle counters with capture registers
* ---------------------------------------------------------------------------------------------

* ---------------------------------------------------------------------------------------------
* TSPC D flop, Q and QN static
* ---------------------------------------------------------------------------------------------

* The dynamic node qb drives only the output inverter, because fan-out on it lets a mid-level
* state persist from one cycle to the next.

.subckt counter_dff D CK Q QN VDD VSS
* input stage, transparent while CK is low
xp1  a     D     VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two stacked pfets settle x1 within a 100 ps low phase, 3.1 GHz, ss
xp2  x1    CK    a     VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xp1
xn1  x1    D     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, 38 ps into 2 fF at wn 0.42, delay_inv ss
* precharged stage
xp3  x2    CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ precharges 4 fF within the low phase, 46 ps into 5 fF at wn 0.64, delay_inv ss
xn2  x2    x1    b     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ x2 falls ahead of the output stage, which keeps the qb dip small
xn3  b     CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xn2
* output stage, dynamic while CK is low
xp4  qb    x2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 5 fF of output inverter and junctions, 32 ps into 5 fF at wn 1.5, delay_inv ss
xn4  qb    CK    c     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked pair kept weaker than xn2 and xn3 against the qb dip
xn5  c     x2    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xn4
* static outputs
xp5  Q     qb    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 8 fF of fan-out, 54 ps into 10 fF at wn 1, delay_inv ss
xn6  Q     qb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 54 ps into 10 fF at wn 1, delay_inv ss
xp6  QN    Q     VDD   VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14  $ about 4 fF of fan-out, 49 ps into 5 fF at wn 0.64, delay_inv ss
xn7  QN    Q     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 49 ps into 5 fF at wn 0.64, delay_inv ss
.ends counter_dff

* ---------------------------------------------------------------------------------------------
* TSPC flop with an AND input, Q = A and B on the rising edge
* ---------------------------------------------------------------------------------------------

.subckt counter_andff A B CK Q QN VDD VSS
* input stage, x1 = not (A and B)
xp1  pu    A     VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as the inverter of wn 0.5, stacked with the clocked pfet
xp2  pu    B     VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ parallel with xp1
xp3  x1    CK    pu    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xp1 and xp2, settles x1 within a 130 ps low phase, ss
xn1  x1    A     dn    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two stacked nfets, 2x of the single nfet
xn2  dn    B     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xn1
* precharged stage
xp4  x2    CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ precharges 4 fF within the low phase, 46 ps into 5 fF at wn 0.64, delay_inv ss
xn3  x2    x1    st    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ x2 falls ahead of the output stage, which keeps the qb dip small
xn4  st    CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xn3
* output stage, dynamic while CK is low
xp5  qb    x2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 5 fF of output inverter and junctions, 32 ps into 5 fF at wn 1.5, delay_inv ss
xn5  qb    CK    so    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked pair kept weaker than xn3 and xn4 against the qb dip
xn6  so    x2    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xn5
* static outputs
xp6  Q     qb    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 6 fF of latch gate, 38 ps into 5 fF at wn 1, delay_inv ss
xn7  Q     qb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 38 ps into 5 fF at wn 1, delay_inv ss
xp7  QN    Q     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ unloaded, 38 ps into 2 fF at wn 0.42, delay_inv ss
xn8  QN    Q     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
.ends counter_andff

* ---------------------------------------------------------------------------------------------
* Clock gate of the high bits
* ---------------------------------------------------------------------------------------------

* ENB follows not EN while CK is low and holds while CK is high. CKN is CK inverted one stage
* earlier, so the latch closes before CK rises.

.subckt counter_gate EN CK CKN ENB VDD VSS
xp1  pu    EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ two stacked pfets into 9 fF of clock gate, as an inverter of wn 0.75, settle within a 130 ps low phase, ss
xp2  ENB   CK    pu    VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stacked with xp1
xn1  ENB   CKN   dn    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ two stacked nfets, as an inverter of wn 0.75
xn2  dn    EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stacked with xn1
.ends counter_gate

* GCLK = CK and not ENB, one stage after CKN like CK itself

.subckt counter_gclk CKN ENB GCLK VDD VSS
xp1  pu    ENB   VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.2  $ two stacked pfets into about 25 fF of flop clocks, as an inverter of wn 1.5, 62 ps into 20 fF, delay_inv ss
xp2  GCLK  CKN   pu    VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.2  $ stacked with xp1
xn1  GCLK  CKN   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 62 ps into 20 fF at wn 1.5, delay_inv ss
xn2  GCLK  ENB   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 62 ps into 20 fF at wn 1.5, delay_inv ss
.ends counter_gclk

* ---------------------------------------------------------------------------------------------
* TSPC D flop of the high bits, light clock load
* ---------------------------------------------------------------------------------------------

.subckt counter_dffh D CK Q QN VDD VSS
* input stage, transparent while CK is low
xp1  a     D     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2x nfet, stacked with the clocked pfet, the gated clock stays low for three periods
xp2  x1    CK    a     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xp1
xn1  x1    D     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
* precharged stage
xp3  x2    CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, three periods to precharge
xn2  x2    x1    b     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ x2 falls ahead of the output stage, which keeps the qb dip small
xn3  b     CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xn2
* output stage, dynamic while CK is low
xp4  qb    x2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 5 fF of output inverter and junctions, 32 ps into 5 fF at wn 1.5, delay_inv ss
xn4  qb    CK    c     VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ stacked pair kept weaker than xn2 and xn3 against the qb dip
xn5  c     x2    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ stacked with xn4
* static outputs
xp5  Q     qb    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 8 fF of fan-out, 54 ps into 10 fF at wn 1, delay_inv ss
xn6  Q     qb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 54 ps into 10 fF at wn 1, delay_inv ss
xp6  QN    Q     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ about 3 fF of fan-out, 38 ps into 2 fF at wn 0.42, delay_inv ss
xn7  QN    Q     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
.ends counter_dffh

* ---------------------------------------------------------------------------------------------
* Capture flop, TSPC with a static output and keeper
* ---------------------------------------------------------------------------------------------

.subckt counter_capture D CK Q VDD VSS
* input stage
xp1  a     D     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2x nfet, stacked with the clocked pfet
xp2  x1    CK    a     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xp1
xn1  x1    D     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
* precharged stage
xp3  x2    CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, the 100 MHz capture clock leaves 5 ns to precharge
xn2  x2    x1    b     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ x2 falls ahead of the output stage
xn3  b     CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xn2
* output stage
xp4  qb    x2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 5 fF of output inverter and keeper, 32 ps into 5 fF at wn 1.5, delay_inv ss
xn4  qb    CK    c     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked pair kept weaker than xn2 and xn3 against the qb dip
xn5  c     x2    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xn4
* static output
xp5  Q     qb    VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ logic input, decode and route, 62 ps into 20 fF at wn 1.5, delay_inv ss
xn6  Q     qb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 62 ps into 20 fF at wn 1.5, delay_inv ss
* keeper, holds qb while CK is low for up to 5 ns
xp6  qb    Q     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, long L so that the output stage overrides it
xn7  qb    Q     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, long L so that the output stage overrides it
.ends counter_capture

* ---------------------------------------------------------------------------------------------
* Static gates
* ---------------------------------------------------------------------------------------------

.subckt counter_inv A Y VDD VSS
xp1  Y     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 61 ps into 5 fF at wn 0.42, delay_inv ss
xn1  Y     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
.ends counter_inv

.subckt counter_inv4 A Y VDD VSS
xp1  Y     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 10 fF, 54 ps into 10 fF at wn 1, delay_inv ss
xn1  Y     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 54 ps into 10 fF at wn 1, delay_inv ss
.ends counter_inv4

.subckt counter_predrv A Y VDD VSS
xp1  Y     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ drives about 25 fF of clock gate and driver, 51 ps into 20 fF at wn 2, delay_inv ss
xn1  Y     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 51 ps into 20 fF at wn 2, delay_inv ss
.ends counter_predrv

.subckt counter_clkdrv A Y VDD VSS
xp1  Y     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.2  $ about 20 fF of flop clocks, edge under 25 ps, 30 ps into 10 fF at wn 3, delay_inv ss
xn1  Y     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 30 ps into 10 fF at wn 3, delay_inv ss
.ends counter_clkdrv

.subckt counter_nand2 A B Y VDD VSS
xp1  Y     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as the 0.42 inverter
xp2  Y     B     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as the 0.42 inverter
xn1  Y     A     f     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two stacked nfets, 2x of the single nfet
xn2  f     B     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked with xn1
.ends counter_nand2

* Y = S ? B : A, with SN the inverse of S and A, B driven by static gates

.subckt counter_mux S SN A B Y VDD VSS
xn1  A     SN    Y     VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ transmission gate into 2 fF, as the 0.64 inverter
xp1  A     S     Y     VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ transmission gate, as the 0.64 inverter
xn2  B     S     Y     VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ transmission gate into 2 fF, as the 0.64 inverter
xp2  B     SN    Y     VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ transmission gate, as the 0.64 inverter
.ends counter_mux

* Y = A xor B, drives the count output

.subckt counter_xor A B Y VDD VSS
xp1  an    A     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 61 ps into 5 fF at wn 0.42, delay_inv ss
xn1  an    A     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xp2  bn    B     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 61 ps into 5 fF at wn 0.42, delay_inv ss
xn2  bn    B     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xp3  e     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two stacked pfets into the 10 fF route, as an inverter of wn 0.5
xp4  e     B     VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ parallel with xp3
xp5  Y     an    e     VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stacked with xp3
xp6  Y     bn    e     VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ parallel with xp5
xn3  Y     A     f     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two stacked nfets, as an inverter of wn 0.5
xn4  f     B     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xn3
xn5  Y     an    g     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two stacked nfets, as an inverter of wn 0.5
xn6  g     bn    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked with xn5
.ends counter_xor

* ---------------------------------------------------------------------------------------------
* One 8-bit counter with its capture register
* ---------------------------------------------------------------------------------------------

* The two low bits are a Johnson counter on every clock edge (00 01 11 10), with no logic
* between the flops. The six high bits count on a clock gated to one edge in four, the edge
* that takes the low bits from 10 to 00, so their carry chain has four periods to settle. A
* flop marks the state 11 one edge ahead, so the enable is still before the gate latch opens. The
* high bits move about one gate delay after the low bits, all within one clock-to-output delay
* of CK. The low bits are captured as they are and turned into binary after the capture.
* There is no reset. Every state of the flops is a count, so from power-up the counter counts
* from the first clock edge, and captured counts differ from the edges counted by a constant.

.subckt counter_half CK CKR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 VDD VSS

* clock buffers
xck1   CK     clkn   VDD VSS  counter_predrv
xck2   clkn   clk    VDD VSS  counter_clkdrv
xckr1  CKR    clkrn  VDD VSS  counter_inv4
xckr2  clkrn  clkr   VDD VSS  counter_predrv

* low bits
xj0    jn1    clk    j0     jn0    VDD VSS  counter_dff
xj1    j0     clk    j1     jn1    VDD VSS  counter_dff

* clock of the high bits
xen    j1     j0     clk    en     enn    VDD VSS  counter_andff
xgate  en     clk    clkn   enb    VDD VSS  counter_gate
xgclk  clkn   enb    gclk   VDD VSS  counter_gclk

* carry chain of the high bits
xa4n   q2     q3     an4    VDD VSS  counter_nand2
xa4    an4    a4     VDD VSS  counter_inv
xa5n   a4     q4     an5    VDD VSS  counter_nand2
xa5    an5    a5     VDD VSS  counter_inv
xa6n   a5     q5     an6    VDD VSS  counter_nand2
xa6    an6    a6     VDD VSS  counter_inv
xa7n   a6     q6     an7    VDD VSS  counter_nand2
xa7    an7    a7     VDD VSS  counter_inv

* next state of the high bits
xm3    q2     qn2    q3     qn3    d3     VDD VSS  counter_mux
xm4    a4     an4    q4     qn4    d4     VDD VSS  counter_mux
xm5    a5     an5    q5     qn5    d5     VDD VSS  counter_mux
xm6    a6     an6    q6     qn6    d6     VDD VSS  counter_mux
xm7    a7     an7    q7     qn7    d7     VDD VSS  counter_mux

* high bits
xb2    qn2    gclk   q2     qn2    VDD VSS  counter_dffh
xb3    d3     gclk   q3     qn3    VDD VSS  counter_dffh
xb4    d4     gclk   q4     qn4    VDD VSS  counter_dffh
xb5    d5     gclk   q5     qn5    VDD VSS  counter_dffh
xb6    d6     gclk   q6     qn6    VDD VSS  counter_dffh
xb7    d7     gclk   q7     qn7    VDD VSS  counter_dffh

* capture register and binary low bits
xc0    j0     clkr   k0     VDD VSS  counter_capture
xc1    j1     clkr   CNT1   VDD VSS  counter_capture
xc2    q2     clkr   CNT2   VDD VSS  counter_capture
xc3    q3     clkr   CNT3   VDD VSS  counter_capture
xc4    q4     clkr   CNT4   VDD VSS  counter_capture
xc5    q5     clkr   CNT5   VDD VSS  counter_capture
xc6    q6     clkr   CNT6   VDD VSS  counter_capture
xc7    q7     clkr   CNT7   VDD VSS  counter_capture
xbin   k0     CNT1   CNT0   VDD VSS  counter_xor

* wire-load estimates
cwclk  clk    VSS  3f   $ wire-load estimate, clock over two flops and the gate, about 25 um of met1
cwgclk gclk   VSS  5f   $ wire-load estimate, clock over six flops, about 40 um of met1
cwclkr clkr   VSS  4f   $ wire-load estimate, capture clock over eight flops, about 30 um of met1
cwcnt0 CNT0   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt1 CNT1   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt2 CNT2   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt3 CNT3   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt4 CNT4   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt5 CNT5   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt6 CNT6   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
cwcnt7 CNT7   VSS  10f  $ wire-load estimate, route to the logic, about 80 um of met2
.ends counter_half

* ---------------------------------------------------------------------------------------------
* Counter
* ---------------------------------------------------------------------------------------------

* CNT0 counts CK0 and is captured on CKR0, CNT12 counts CK12 and is captured on CKR12.

.subckt counter CK0 CK12 CKR0 CKR12 CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7
+ CNT12_0 CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7 VDD VSS
xtap0   CK0    CKR0   CNT0_0  CNT0_1  CNT0_2  CNT0_3  CNT0_4  CNT0_5  CNT0_6  CNT0_7
+       VDD VSS  counter_half
xtap12  CK12   CKR12  CNT12_0 CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7
+       VDD VSS  counter_half
.ends counter
