* ---------------------------------------------------------------------------------------------
* treebuf.spice   fref tree inverter stage
* ---------------------------------------------------------------------------------------------

.subckt treebuf IN OUT VDD VSS

XMP   OUT  IN   VDD  VDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16 $ 55 ps into 50 fF at wn 3, delay_inv tt, doubled for 70 to 120 fF
XMN   OUT  IN   VSS  VSS sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16 $ 55 ps into 50 fF at wn 3, delay_inv tt, doubled for 70 to 120 fF

.ends treebuf
