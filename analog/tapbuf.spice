* ---------------------------------------------------------------------------------------------
* tapbuf.spice   ring tap to rail-to-rail clock buffer
* ---------------------------------------------------------------------------------------------

.subckt tapbuf IN OUT VDD VSS

* input coupling
* The first stage biases itself at its own trip point through XR1 and takes the tap through XC1,
* so the duty cycle does not depend on the ring's common mode or on the stage's trip point.
XC1   IN    gate        sky130_fd_pr__cap_mim_m3_1 w=2   l=2                                                     $ 8 fF, passes 0.7 of the tap swing
XR1   gate  n1    VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=40                                                   $ 0.3 Mohm against the 8 kohm reactance of XC1 at 2.4 GHz

* input stage
XMN1  n1    gate  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68  ps=1.68  $ cin 2.1 fF interpolated at wn 0.55 (wn 0.42, 0.64), delay_inv tt
XMP1  n1    gate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ cin 2.1 fF interpolated at wn 0.55 (wn 0.42, 0.64), delay_inv tt

* output chain
* The second stage repeats the first, so its trip point sits at the self-biased level of n1 at
* every corner and the duty cycle stays centred.
XMN2  n2    n1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68  ps=1.68  $ XMN1, equal trip point
XMP2  n2    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ XMP1, equal trip point
XMN3  n3    n2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ 38 ps into 10 fF at wn 1.2 (wn 1, 1.5), delay_inv tt
XMP3  n3    n2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 38 ps into 10 fF at wn 1.2 (wn 1, 1.5), delay_inv tt
XMN4  OUT   n3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 55.0 ps into 50 fF at wn 3, delay_inv tt; CK0 carries 41 fF in pll_analog
XMP4  OUT   n3    VDD   VDD  sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 nf=1 ad=1.885  as=1.885  pd=13.58 ps=13.58 $ 55.0 ps into 50 fF at wn 3, delay_inv tt; CK0 carries 41 fF in pll_analog

* wire-load estimates
CW1   IN    VSS   0.5f
CW2   gate  VSS   0.5f
CW3   n1    VSS   1f
CW4   n2    VSS   1f
CW5   n3    VSS   1f

.ends tapbuf
