* ---------------------------------------------------------------------------------------------
* treebuf2.spice   fref tree half and quarter stage
* ---------------------------------------------------------------------------------------------

.subckt treebuf2 IN OUT VDD VSS

XMP   OUT  IN   VDD  VDD sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74 $ half's rise 0.19 ps rms into 100 fF at wn 12 against 0.38 at wn 6, tree edge, mismatch_delay tt
XMN   OUT  IN   VSS  VSS sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74 $ quarter's fall 0.35 ps rms into 100 fF at wn 12 against 0.53 at wn 6, tree edge, mismatch_delay tt

.ends treebuf2
