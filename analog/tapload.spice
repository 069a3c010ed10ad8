* ---------------------------------------------------------------------------------------------
* tapload.spice   matched non-switching tap load
* ---------------------------------------------------------------------------------------------

.subckt tapload IN VDD VSS

* tapbuf input network
* The gate rests at VSS through XR1 and both devices have drain and source on their own rail, so
* nothing conducts or switches.
XC1   IN    gate        sky130_fd_pr__cap_mim_m3_1 w=2   l=2                                                     $ tapbuf XC1
XR1   gate  VSS   VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=40                                                   $ tapbuf XR1
XMN1  VSS   gate  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68  ps=1.68  $ tapbuf XMN1
XMP1  VDD   gate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ tapbuf XMP1

* wire-load estimates
CW1   IN    VSS   0.5f
CW2   gate  VSS   0.5f

.ends tapload
