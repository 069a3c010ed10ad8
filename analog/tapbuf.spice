* ---------------------------------------------------------------------------------------------
* tapbuf.spice   tap pair to rail-to-rail clock buffer
* ---------------------------------------------------------------------------------------------

.subckt tapbuf INP INN OUT VDD VSS

* input coupling
* Each tap reaches a pair gate through its own capacitor, biased well below the tap's common mode,
* so a common-mode step arrives at both gates alike and the pair rejects it. Each tap carries one
* INP and one INN, which together load it about as the former single input did.
XCP   INP      inp_gate       sky130_fd_pr__cap_mim_m3_1 w=1   l=1                                                   $ 2.6 fF; a tapload carries 2.93 and 3.25 fF at tt and ss against 3.07 and 3.25 before
XCN   INN      inn_gate       sky130_fd_pr__cap_mim_m3_1 w=1   l=1                                                   $ XCP, equal coupling keeps the common mode equal on both gates
XRP   inp_gate bias     VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=20                                                 $ 0.15 Mohm against the 25 kohm reactance of XCP at 2.4 GHz; shorter loses tap swing
XRN   inn_gate bias     VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=20                                                 $ XRP

* bias
XMB   ref      ref      VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 6.0 uA/um at |VGS| 1.2, pfet L 0.5, tt: 10 uA of reference
XRB2  ref      bias     VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=4.4                                                $ 33 kohm, drops the rest of the supply
XRB1  bias     VSS      VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=3.3                                                $ 25 kohm: gates at 0.25 V, 1.29 V below the tail at tt
XMT0  tail     ref      VDD   VDD  sky130_fd_pr__pfet_01v8 w=12   l=0.5  nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ six times XMB, 46 uA; vdsat 0.23 V in 0.26 V of headroom at tt, by simulation
XMT1  tail     ref      VDD   VDD  sky130_fd_pr__pfet_01v8 w=12   l=0.5  nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ XMT0, 92 uA of tail in all

* input pair with mirror load
* XRC holds amp at the trip point of the inverter it feeds and turns the pair's output current into
* voltage, so an edge falls where the two tap currents cross and not where a slewing node passes a
* threshold, and the duty cycle stays centred without a second coupling capacitor.
XMA1  mirror   inp_gate tail  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ gm/ID 2.9 at 55 uA/um, pfet L 0.15, tt: 46 uA a side; 1 um holds the tap load
XMA2  amp      inn_gate tail  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ XMA1
XMM1  mirror   mirror   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ gm/ID 11 at 16 uA/um, nfet L 0.15, tt: mirror at 0.84 V, near the trip of XMN2
XMM2  amp      mirror   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ XMM1
XRC   amp      tia      VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1.5                                                $ 11 kohm: the tail's 92 uA swings tia over most of the supply
XMN2  tia      amp      VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ 24.2 ps into 5 fF at wn 1.5, delay_inv tt; wp 2.4 wn: CK duty 51.0, 49.2, 49.0 % at tt, ss, ff, by simulation
XMP2  tia      amp      VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 nf=1 ad=0.986  as=0.986  pd=7.38  ps=7.38  $ 24.2 ps into 5 fF at wn 1.5, delay_inv tt; wp 2.4 wn: CK duty 51.0, 49.2, 49.0 % at tt, ss, ff, by simulation

* output chain
* XMN3 is small and XMN5 is an extra stage, so the tap-to-CK delay stays near the former buffer's
* (199, 251 and 163 ps at tt, ss and ff against 207, 254 and 161).
XMN3  n3       tia      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 37.6 ps into 5 fF at wn 0.64, delay_inv tt
XMP3  n3       tia      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ 37.6 ps into 5 fF at wn 0.64, delay_inv tt
XMN5  n4       n3       VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 41.7 ps into 10 fF at wn 1, delay_inv tt
XMP5  n4       n3       VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ 41.7 ps into 10 fF at wn 1, delay_inv tt
XMN4  OUT      n4       VSS   VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 55.0 ps into 50 fF at wn 3, delay_inv tt; CK0 carries 41 fF in pll_analog
XMP4  OUT      n4       VDD   VDD  sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 nf=1 ad=1.885  as=1.885  pd=13.58 ps=13.58 $ 55.0 ps into 50 fF at wn 3, delay_inv tt; CK0 carries 41 fF in pll_analog

* wire-load estimates
* The two buffers sit side by side between tap 0 and tap 12, so each tap's 0.5 fF of wire is split
* between its INP and its INN.
CW1P  INP      VSS   0.25f
CW1N  INN      VSS   0.25f
CW2P  inp_gate VSS   0.5f
CW2N  inn_gate VSS   0.5f
CW3   mirror   VSS   1f
CW4   amp      VSS   1f
CW5   tia      VSS   1f
CW6   n3       VSS   1f
CW7   n4       VSS   1f

.ends tapbuf
