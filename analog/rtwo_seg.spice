* ---------------------------------------------------------------------------------------------
* rtwo_seg.spice   rotary ring segment: gain, direction and both bank slices
* ---------------------------------------------------------------------------------------------

.subckt rtwo_seg A B AU BU VDD VSS VBP C0 C1 C2 C3 C4 F0 F1 F2 F3 F4

* header and local supply
XMH     VL    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=10    l=0.15 nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16 $ two 5 um replica fingers, 66 uA at tt; gm/ID 8.4 at 6.6 uA/um, pfet L 0.15, tt
XCL     VL    VSS              sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                             $ 0.40 pF holds VL over the 4.8 GHz supply ripple of the pair

* cross-coupled pair
* The PMOS half is kept weaker than the direction injector, so the pair alone cannot sustain a
* backward wave once the injector works against it.
XMN1    B     A     VSS   VSS  sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74   as=2.61   pd=7.16  ps=10.74 $ gm/ID 17 at 2.8 uA/um at the 0.7 V crossing, sinks 1 mA at 1.05 V; nfet L 0.15, tt
XMP1    B     A     VL    VL   sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=3.58  ps=7.16  $ 0.12 mA at |Vgs| 1.0 V (20 uA/um, gm/ID 5.1), a fifth of the injector; pfet L 0.15, tt
XMN2    A     B     VSS   VSS  sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74   as=2.61   pd=7.16  ps=10.74 $ XMN1
XMP2    A     B     VL    VL   sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=3.58  ps=7.16  $ XMP1

* direction sense
* Each pair compares a tap with its upstream neighbour. The difference is the voltage across the
* line section, which leads the line voltage by 90 degrees forward and lags it backward; the
* load pole on P and Q turns it back toward the line phase, so P falls while A is high only when
* the wave turns forward.
XMT1    SA    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=10    l=0.15 nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16 $ two replica fingers, as the header
XMT2    SB    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=10    l=0.15 nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16 $ XMT1
XMS1    P     AU    SA    VDD  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=3.58  ps=7.16  $ gm/ID 9.1 at 5.4 uA/um near the crossing, pfet L 0.15, tt
XMS2    Q     A     SA    VDD  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=3.58  ps=7.16  $ XMS1
XMS3    Q     BU    SB    VDD  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=3.58  ps=7.16  $ XMS1
XMS4    P     B     SB    VDD  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=3.58  ps=7.16  $ XMS1
XRP     P     VSS   VSS        sky130_fd_pr__res_high_po  w=0.35 l=6                                               $ 7 kohm puts P near 0.35 V; with the injector gates the pole is near 1.5 GHz
XRQ     Q     VSS   VSS        sky130_fd_pr__res_high_po  w=0.35 l=6                                               $ XRP

* direction injector
* The line's crest rises until the tail runs out of drain voltage, so the tail's vdsat sets the swing
* at ss. Every finger on VBP runs near 6 uA/um at tt, which keeps that vdsat at 0.23 V at ss.
XMT3    SI    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=80    l=0.15 nf=16 ad=11.6   as=13.05  pd=44.64 ps=50.22 $ 16 replica fingers, 0.46 mA at tt, eight times the header; vdsat 0.23 V at ss
XMI1    A     P     SI    VDD  sky130_fd_pr__pfet_01v8 w=16    l=0.15 nf=2  ad=2.32   as=4.64   pd=8.58  ps=17.16 $ steers the tail's 0.46 mA at tt (29 uA/um), pfet L 0.15
XMI2    B     Q     SI    VDD  sky130_fd_pr__pfet_01v8 w=16    l=0.15 nf=2  ad=2.32   as=4.64   pd=8.58  ps=17.16 $ XMI1

* coarse bank
* One unit cell, repeated: a 6.6 fF cap, its own 2 um switch, its own keeper and its own strap.
* Bit k is 2^k cells, so every unit of every bit switches the same capacitance and the bank is
* binary at its carries too (sizing/tables/coarse_bank_*.csv). A C bit at 1 grounds its units'
* bottom plates; off, a unit's junctions and strap leave about 1 fF in series with its cap.
XCA0_0  A     DA0              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 0, 1 unit
XSA0    DA0   C0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=2  ad=0.29   as=0.58   pd=1.58  ps=3.16   $ unit cell's switch, 2 um in two fingers around one drain: 440 ohm against 6.6 fF, Q 20 at 2.4 GHz; nfet L 0.15, tt
XCA1_0  A     DA1              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 1, 2 units
XCA1_1  A     DA1              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 1 unit
XSA1    DA1   C1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=4  ad=0.58   as=1.16   pd=3.16  ps=6.32   $ 2 unit switches: w, fingers and junctions 2 times XSA0's
XCA2_0  A     DA2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2, 4 units
XCA2_1  A     DA2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2 unit
XCA2_2  A     DA2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2 unit
XCA2_3  A     DA2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2 unit
XSA2    DA2   C2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.15 nf=8  ad=1.16   as=2.32   pd=6.32  ps=12.64  $ 4 unit switches: w, fingers and junctions 4 times XSA0's
XCA3_0  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3, 8 units
XCA3_1  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCA3_2  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCA3_3  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCA3_4  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCA3_5  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCA3_6  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCA3_7  A     DA3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XSA3    DA3   C3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=16 ad=2.32   as=4.64   pd=12.64 ps=25.28  $ 8 unit switches: w, fingers and junctions 8 times XSA0's
XCA4_0  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4, 16 units
XCA4_1  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_2  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_3  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_4  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_5  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_6  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_7  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_8  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_9  A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_10 A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_11 A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_12 A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_13 A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_14 A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCA4_15 A     DA4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XSA4    DA4   C4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=32    l=0.15 nf=32 ad=4.64   as=9.28   pd=25.28 ps=50.56  $ 16 unit switches: w, fingers and junctions 16 times XSA0's

XCB0_0  B     DB0              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 0, 1 unit
XSB0    DB0   C0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=2  ad=0.29   as=0.58   pd=1.58  ps=3.16   $ XSA0
XCB1_0  B     DB1              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 1, 2 units
XCB1_1  B     DB1              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 1 unit
XSB1    DB1   C1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=4  ad=0.58   as=1.16   pd=3.16  ps=6.32   $ XSA1
XCB2_0  B     DB2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2, 4 units
XCB2_1  B     DB2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2 unit
XCB2_2  B     DB2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2 unit
XCB2_3  B     DB2              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 2 unit
XSB2    DB2   C2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.15 nf=8  ad=1.16   as=2.32   pd=6.32  ps=12.64  $ XSA2
XCB3_0  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3, 8 units
XCB3_1  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCB3_2  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCB3_3  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCB3_4  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCB3_5  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCB3_6  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XCB3_7  B     DB3              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 3 unit
XSB3    DB3   C3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=16 ad=2.32   as=4.64   pd=12.64 ps=25.28  $ XSA3
XCB4_0  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4, 16 units
XCB4_1  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_2  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_3  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_4  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_5  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_6  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_7  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_8  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_9  B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_10 B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_11 B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_12 B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_13 B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_14 B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XCB4_15 B     DB4              sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                             $ bit 4 unit
XSB4    DB4   C4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=32    l=0.15 nf=32 ad=4.64   as=9.28   pd=25.28 ps=50.56  $ XSA4

* plate keepers
* A coarse bit at 0 left its bottom plate floating, and the plate pumped up through its switch's
* drain junction over tens of nanoseconds. Each keeper is on only while its bit is 0 and ties the
* plate to its own line, so the plate rests near the line's mean and no junction conducts. Each
* unit cell has its own minimum keeper with a plate stripe of its own, so the junctions on the plates
* scale with the units; two neighbouring keepers share a line stripe, which keeps the fixed load small.
XKA0    A     C0    DA0   VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.0609 as=0.1218 pd=0.5   ps=1      $ unit cell's keeper, minimum pfet, on near the line's crest: its own plate stripe, the line stripe shared with the next unit's keeper; the plate settles within 7 ns after the bit turns off, ss
XKA1    A     C1    DA1   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1     ps=2      $ 2 unit keepers: w, fingers and junctions 2 times XKA0's
XKA2    A     C2    DA2   VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=4  ad=0.2436 as=0.4872 pd=2     ps=4      $ 4 unit keepers: w, fingers and junctions 4 times XKA0's
XKA3    A     C3    DA3   VDD  sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 nf=8  ad=0.4872 as=0.9744 pd=4     ps=8      $ 8 unit keepers: w, fingers and junctions 8 times XKA0's
XKA4    A     C4    DA4   VDD  sky130_fd_pr__pfet_01v8 w=6.72  l=0.15 nf=16 ad=0.9744 as=1.949  pd=8     ps=16     $ 16 unit keepers: w, fingers and junctions 16 times XKA0's

XKB0    B     C0    DB0   VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.0609 as=0.1218 pd=0.5   ps=1      $ XKA0
XKB1    B     C1    DB1   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1     ps=2      $ XKA1
XKB2    B     C2    DB2   VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=4  ad=0.2436 as=0.4872 pd=2     ps=4      $ XKA2
XKB3    B     C3    DB3   VDD  sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 nf=8  ad=0.4872 as=0.9744 pd=4     ps=8      $ XKA3
XKB4    B     C4    DB4   VDD  sky130_fd_pr__pfet_01v8 w=6.72  l=0.15 nf=16 ad=0.9744 as=1.949  pd=8     ps=16     $ XKA4

* fine bank
* Unit pairs of gate capacitance in groups of 1, 2, 4, 8 and 7. An F bit at 1 drives the group's
* channel node G to VSS, so the gate sees the inverted channel; at 0 the channel node sits at
* VDD and the gate sees only depletion and overlap.
XMFN0   G0    F0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFP0   G0    F0    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFN1   G1    F1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFP1   G1    F1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFN2   G2    F2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFP2   G2    F2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFN3   G3    F3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFP3   G3    F3    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFN4   G4    F4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMFP4   G4    F4    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XUA0_0  G0    A     G0    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.315 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 unit of group 0 (weight 1); 0.47 fF a unit between F 0 and 1 at 1.2 V differential peak, sizing/bank.py, tt
XUA1_0  G1    A     G1    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.315 nf=2  ad=0.1218 as=0.2436 pd=1     ps=2     $ 2 units of group 1 (weight 2)
XUA2_0  G2    A     G2    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 2 (weight 4)
XUA3_0  G3    A     G3    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 3 (weight 8)
XUA3_1  G3    A     G3    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 3 (weight 8)
XUA4_0  G4    A     G4    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 4 (weight 7)
XUA4_1  G4    A     G4    VSS  sky130_fd_pr__nfet_01v8 w=1.26  l=0.315 nf=3  ad=0.2436 as=0.2436 pd=2     ps=2     $ 3 units of group 4 (weight 7)

XUB0_0  G0    B     G0    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.315 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 unit of group 0 (weight 1)
XUB1_0  G1    B     G1    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.315 nf=2  ad=0.1218 as=0.2436 pd=1     ps=2     $ 2 units of group 1 (weight 2)
XUB2_0  G2    B     G2    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 2 (weight 4)
XUB3_0  G3    B     G3    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 3 (weight 8)
XUB3_1  G3    B     G3    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 3 (weight 8)
XUB4_0  G4    B     G4    VSS  sky130_fd_pr__nfet_01v8 w=1.68  l=0.315 nf=4  ad=0.2436 as=0.3654 pd=2     ps=3     $ 4 units of group 4 (weight 7)
XUB4_1  G4    B     G4    VSS  sky130_fd_pr__nfet_01v8 w=1.26  l=0.315 nf=3  ad=0.2436 as=0.2436 pd=2     ps=2     $ 3 units of group 4 (weight 7)

* wire-load estimates
CWA     A     VSS   8f           $ segment wiring to the line, both banks
CWB     B     VSS   8f           $ CWA
CWAU    AU    VSS   1f           $ sense gate lead
CWBU    BU    VSS   1f           $ CWAU
CWVL    VL    VSS   3f
CWP     P     VSS   1f
CWQ     Q     VSS   1f
CWSI    SI    VSS   1f
CWDA0   DA0   VSS   0.20f           $ 0.2 fF a unit: 3 um of metal 2 from each plate to its switch
CWDA1   DA1   VSS   0.40f           $ 2 unit straps
CWDA2   DA2   VSS   0.80f           $ 4 unit straps
CWDA3   DA3   VSS   1.60f           $ 8 unit straps
CWDA4   DA4   VSS   3.20f           $ 16 unit straps
CWDB0   DB0   VSS   0.20f           $ CWDA0, a unit's strap
CWDB1   DB1   VSS   0.40f           $ 2 unit straps
CWDB2   DB2   VSS   0.80f           $ 4 unit straps
CWDB3   DB3   VSS   1.60f           $ 8 unit straps
CWDB4   DB4   VSS   3.20f           $ 16 unit straps
CWG0    G0    VSS   0.4f
CWG1    G1    VSS   0.5f
CWG2    G2    VSS   0.7f
CWG3    G3    VSS   1.1f
CWG4    G4    VSS   1.0f

.ends rtwo_seg
