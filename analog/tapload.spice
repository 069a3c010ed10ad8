* ---------------------------------------------------------------------------------------------
* tapload.spice   matched non-switching tap load
* ---------------------------------------------------------------------------------------------

.subckt tapload IN VDD VSS

* tapbuf input networks, one INP and one INN
* Each gate rests at VSS through its resistor, with source and drain on VDD, so the channel is formed
* as in the running pair and nothing conducts or switches.
XCP   IN       inp_gate       sky130_fd_pr__cap_mim_m3_1 w=1   l=1                                                   $ tapbuf XCP
XCN   IN       inn_gate       sky130_fd_pr__cap_mim_m3_1 w=1   l=1                                                   $ tapbuf XCN
XRP   inp_gate VSS      VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=20                                                 $ tapbuf XRP
XRN   inn_gate VSS      VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=20                                                 $ tapbuf XRN
XMA1  VDD      inp_gate VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ tapbuf XMA1
XMA2  VDD      inn_gate VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ tapbuf XMA2

* wire-load estimates
CW1P  IN       VSS   0.25f
CW1N  IN       VSS   0.25f
CW2P  inp_gate VSS   0.5f
CW2N  inn_gate VSS   0.5f

.ends tapload
