* ---------------------------------------------------------------------------------------------
* retimer.spice   fref retimed on taps 0 and 12, logic clock synchroniser
* ---------------------------------------------------------------------------------------------

* ---------------------------------------------------------------------------------------------
* Static master-slave flop, rising edge
* ---------------------------------------------------------------------------------------------
* The master loop is where a late fref edge resolves, so its two inverters are sized for gm
* and the slave hangs on it through one transmission gate only.

.subckt retimer_dff D CK Q VDD VSS
* local clock
xp0  ckb  CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 67 ps into 5 fF at wn 0.42, delay_inv ss
xn0  ckb  CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
* master, transparent while CK is low
xn1  D    ckb  m    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ transmission gate, as the 0.64 inverter
xp1  D    CK   m    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ transmission gate, as the 0.64 inverter
xp2  mb   m    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ loop gain, 33 ps into 2 fF at wn 0.64, delay_inv ss
xn2  mb   m    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ loop gain, 33 ps into 2 fF at wn 0.64, delay_inv ss
xp3  e    mb   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ feedback, as the 0.64 inverter
xp4  m    ckb  e    VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ stacked with xp3
xn3  m    CK   f    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked with xn4
xn4  f    mb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ feedback, as the 0.64 inverter
* slave, transparent while CK is high
xn5  mb   CK   s    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ transmission gate, as the 0.64 inverter
xp5  mb   ckb  s    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ transmission gate, as the 0.64 inverter
xp6  Q    s    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ output into about 10 fF, 54 ps into 10 fF at wn 1, delay_inv ss
xn6  Q    s    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ output into about 10 fF, 54 ps into 10 fF at wn 1, delay_inv ss
xp7  g    Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave keeper, as the 0.42 inverter
xp8  s    CK   g    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked with xp7
xn7  s    ckb  h    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked with xn8
xn8  h    Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, minimum
.ends retimer_dff

* ---------------------------------------------------------------------------------------------
* Static master-slave flop on two complementary clocks, rising edge of CK
* ---------------------------------------------------------------------------------------------
* CKB is the other tap's clock, the exact complement of CK, so no local inverter delays the
* master closing and the capture clocks leave one clock-to-output after their tap edge.

.subckt retimer_dff2 D CK CKB Q VDD VSS
* master, transparent while CK is low
xn1  D    CKB  m    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ transmission gate into 4 fF, as the 0.84 inverter
xp1  D    CK   m    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ transmission gate, as the 0.84 inverter
xp2  mb   m    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.92 ps=3.92  $ loop gain, 31 ps into 2 fF at wn 0.64, delay_inv ss, scaled to wn 0.84
xn2  mb   m    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ loop gain
xp3  e    mb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback, weaker than the input gate so that D writes through it
xp4  m    CKB  e    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked with xp3
xn3  m    CK   f    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked with xn4
xn4  f    mb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback, minimum
* slave, transparent while CK is high
xn5  mb   CK   s    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ transmission gate, as the 0.84 inverter
xp5  mb   CKB  s    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ transmission gate, as the 0.84 inverter
xp6  Q    s    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ output into about 10 fF, 54 ps into 10 fF at wn 1, delay_inv ss
xn6  Q    s    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ output into about 10 fF, 54 ps into 10 fF at wn 1, delay_inv ss
xp7  g    Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave keeper, as the 0.42 inverter
xp8  s    CK   g    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked with xp7
xn7  s    CKB  h    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked with xn8
xn8  h    Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, minimum
.ends retimer_dff2

* ---------------------------------------------------------------------------------------------
* Buffers
* ---------------------------------------------------------------------------------------------

.subckt retimer_inv A Y VDD VSS
xp1  Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 38 ps into 5 fF at wn 1, delay_inv ss
xn1  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 38 ps into 5 fF at wn 1, delay_inv ss
.ends retimer_inv

.subckt retimer_drv A Y VDD VSS
xp1  Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  $ about 20 fF, 51 ps into 20 fF at wn 2, delay_inv ss
xn1  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ about 20 fF, 51 ps into 20 fF at wn 2, delay_inv ss
.ends retimer_drv

* ---------------------------------------------------------------------------------------------
* Retimer
* ---------------------------------------------------------------------------------------------
* CKR0 is fref retimed twice on CK12, so it rises on a CK12 edge, half a period after the CK0
* edges that move the tap-0 count, and its first flop has a whole period to resolve. CKR12 is
* fref retimed on CK0 and captures the tap-12 count. The count to use is the one whose retimer
* clock edge is farther from fref, so CNT0 goes with CK12 and CNT12 with CK0. The logic
* clock CKR leaves three flops on a clock of one CK0 edge in four, so the first flop samples fref
* on a CK0 edge and every flop has four DCO periods to resolve. There is no reset. Every divider
* state is valid, and all three clocks follow fref from the first synchroniser period after the
* taps start.

.subckt retimer FREF0 FREF12 CK0 CK12 CKR0 CKR12 CKR VDD VSS

* capture clock of the tap-0 count
xa0     FREF0   CK12    CK0     a0      VDD VSS  retimer_dff2
xb0     a0      CK12    CK0     CKR0    VDD VSS  retimer_dff2

* capture clock of the tap-12 count
xa12    FREF12  CK0     CK12    a12     VDD VSS  retimer_dff2
xb12    a12     CK0     CK12    CKR12   VDD VSS  retimer_dff2

* synchroniser clock, a Johnson divider by four on CK0
xck1    CK0     sclkn   VDD VSS  retimer_inv
xck2    sclkn   sclk    VDD VSS  retimer_drv
xd0     dn1     sclk    d0      VDD VSS  retimer_dff
xd1     d0      sclk    d1      VDD VSS  retimer_dff
xdn1    d1      dn1     VDD VSS  retimer_inv
xsk1    d1      syncn   VDD VSS  retimer_inv
xsk2    syncn   sync    VDD VSS  retimer_drv

* logic clock synchroniser
xs1     FREF0   sync    s1      VDD VSS  retimer_dff
xs2     s1      sync    s2      VDD VSS  retimer_dff
xs3     s2      sync    s3      VDD VSS  retimer_dff
xoa     s3      ckrn    VDD VSS  retimer_inv
xob     ckrn    CKR     VDD VSS  retimer_drv

* wire-load estimates
cwck0   CK0     VSS  4f    $ wire-load estimate, tap-0 clock over four flops and a buffer, about 35 um of met1
cwck12  CK12    VSS  4f    $ wire-load estimate, tap-12 clock over four flops, about 35 um of met1
cwsclk  sclk    VSS  2f    $ wire-load estimate, divider clock over two flops, about 15 um of met1
cwsync  sync    VSS  3f    $ wire-load estimate, synchroniser clock over three flops, about 25 um of met1
cwo0    CKR0    VSS  5f    $ wire-load estimate, route to the counter, about 40 um of met2
cwo12   CKR12   VSS  5f    $ wire-load estimate, route to the counter, about 40 um of met2
cwo     CKR     VSS  15f   $ wire-load estimate, route to the logic clock root, about 120 um of met2
.ends retimer
