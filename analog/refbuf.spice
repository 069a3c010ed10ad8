* ---------------------------------------------------------------------------------------------
* refbuf.spice   reference input squaring buffer
* ---------------------------------------------------------------------------------------------

.subckt refbuf IN OUT VDD VSS

* Input inverter
XMP1  MID  IN   VDD  VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 49 ps into 20 fF at wn 1.5, delay_inv tt
XMN1  MID  IN   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ 49 ps into 20 fF at wn 1.5, delay_inv tt

* Output inverter
XMP2  OUT  MID  VDD  VDD sky130_fd_pr__pfet_01v8 w=10   l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16 $ 45 ps into 50 fF at wn 4, delay_inv tt, scaled to 73 fF
XMN2  OUT  MID  VSS  VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 nf=2 ad=0.725 as=1.45  pd=5.58  ps=11.16 $ 45 ps into 50 fF at wn 4, delay_inv tt, scaled to 73 fF

* Wire-load estimate
CWMID MID  VSS  1f

.ends refbuf
