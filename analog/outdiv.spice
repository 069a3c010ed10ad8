* ---------------------------------------------------------------------------------------------
* outdiv.spice   output divider and glitch-free clock multiplexer
* ---------------------------------------------------------------------------------------------

.subckt outdiv CK CKB FREF MODE1 MODE0 EN OUT VDD VSS

* clock inputs
* The cross-coupled pair moves each edge of ck1b and ckb1b to the mean of a CK edge and the opposite
* CKB edge, so a duty error common to both tap buffers cancels.
XI1N     ck1b   CK     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cin 3.8 fF on each tap buffer at wn 1, delay_inv tt
XI1P     ck1b   CK     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ cin 3.8 fF on each tap buffer at wn 1, delay_inv tt
XI2N     ckb1b  CKB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cin 3.8 fF on each tap buffer at wn 1, delay_inv tt
XI2P     ckb1b  CKB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ cin 3.8 fF on each tap buffer at wn 1, delay_inv tt
XX1N     ckb1b  ck1b   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 1.5 times the input stage: ckx duty 49.2 to 49.6 % at ss to ff, by simulation
XX1P     ckb1b  ck1b   VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 1.5 times the input stage: ckx duty 49.2 to 49.6 % at ss to ff, by simulation
XX2N     ck1b   ckb1b  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 1.5 times the input stage: ckx duty 49.2 to 49.6 % at ss to ff, by simulation
XX2P     ck1b   ckb1b  VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 1.5 times the input stage: ckx duty 49.2 to 49.6 % at ss to ff, by simulation
XI3N     ckx    ck1b   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 28 ps into 10 fF at wn 2, delay_inv tt; wp 1.7 wn centres ckx duty
XI3P     ckx    ck1b   VDD    VDD  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 nf=1 ad=0.986  as=0.986  pd=7.38  ps=7.38  $ 28 ps into 10 fF at wn 2, delay_inv tt; wp 1.7 wn centres ckx duty
XI4N     ckbx   ckb1b  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 28 ps into 10 fF at wn 2, delay_inv tt; wp 1.7 wn centres ckx duty
XI4P     ckbx   ckb1b  VDD    VDD  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 nf=1 ad=0.986  as=0.986  pd=7.38  ps=7.38  $ 28 ps into 10 fF at wn 2, delay_inv tt; wp 1.7 wn centres ckx duty

* divide by 2
XT21P    t2a    z2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT22P    t2x    ckx    t2a    VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT23N    t2x    z2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT24P    t2y    ckx    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT25N    t2y    t2x    t2b    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT26N    t2b    ckx    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT27P    z2     t2y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT28N    z2     t2y    t2c    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XT29N    t2c    ckx    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ TSPC toggle: q2 settles 159 ps after ckx rises at ss, before the latches open at 205 ps, by simulation
XQ2N     q2     z2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ drives 6 fF in 159 ps from ckx at ss, 29.2 ps into 5 fF at wn 1, delay_inv tt
XQ2P     q2     z2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38  ps=5.38  $ drives 6 fF in 159 ps from ckx at ss, 29.2 ps into 5 fF at wn 1, delay_inv tt
* Both latches open while ckx is low, so every c2 edge follows a ckx falling edge through the same
* path. Their outputs form a cross-coupled pair, which averages the P-stack and N-stack edges.
XL2A1P   l2aa   q2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2A2P   a2     ckx    l2aa   VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2A3N   a2     ckbx   l2ab   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2A4N   l2ab   q2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2B1P   l2ba   z2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2B2P   b2     ckx    l2ba   VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2B3N   b2     ckbx   l2bb   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL2B4N   l2bb   z2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XY2AN    b2     a2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ averages the latch edges: c2 duty 51.1 % at tt, ss and ff, by simulation
XY2AP    b2     a2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ averages the latch edges: c2 duty 51.1 % at tt, ss and ff, by simulation
XY2BN    a2     b2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ averages the latch edges: c2 duty 51.1 % at tt, ss and ff, by simulation
XY2BP    a2     b2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ averages the latch edges: c2 duty 51.1 % at tt, ss and ff, by simulation
XC2N     c2     a2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 32.8 ps into 10 fF at wn 1.5, delay_inv tt
XC2P     c2     a2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 32.8 ps into 10 fF at wn 1.5, delay_inv tt
XC2BN    c2b    b2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 32.8 ps into 10 fF at wn 1.5, delay_inv tt
XC2BP    c2b    b2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 32.8 ps into 10 fF at wn 1.5, delay_inv tt

* divide by 4
* The flop runs on the retimed c2 and its latches open while c2 is low, over 300 ps after q4 settles.
XT41P    t4a    z4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT42P    t4x    c2     t4a    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT43N    t4x    z4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT44P    t4y    c2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT45N    t4y    t4x    t4b    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT46N    t4b    c2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT47P    z4     t4y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT48N    z4     t4y    t4c    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XT49N    t4c    c2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ TSPC toggle at 1.2 GHz: q4 settles 222 ps after c2 rises at ss, latches open at 417 ps, by simulation
XQ4N     q4     z4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 37.6 ps into 5 fF at wn 0.64, delay_inv tt
XQ4P     q4     z4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14  $ 37.6 ps into 5 fF at wn 0.64, delay_inv tt
XL4A1P   l4aa   q4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4A2P   a4     c2     l4aa   VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4A3N   a4     c2b    l4ab   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4A4N   l4ab   q4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4B1P   l4ba   z4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4B2P   b4     c2     l4ba   VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4B3N   b4     c2b    l4bb   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XL4B4N   l4bb   z4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ stack of two at wn 1.5 overdrives the wn 0.84 pair, by simulation
XY4AN    b4     a4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ averages the latch edges: c4 duty 50.6 to 50.8 %, by simulation
XY4AP    b4     a4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ averages the latch edges: c4 duty 50.6 to 50.8 %, by simulation
XY4BN    a4     b4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ averages the latch edges: c4 duty 50.6 to 50.8 %, by simulation
XY4BP    a4     b4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ averages the latch edges: c4 duty 50.6 to 50.8 %, by simulation
XC4N     c4     a4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 41.7 ps into 10 fF at wn 1, delay_inv tt
XC4P     c4     a4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 41.7 ps into 10 fF at wn 1, delay_inv tt
XC4BN    c4b    b4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 41.7 ps into 10 fF at wn 1, delay_inv tt
XC4BP    c4b    b4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 41.7 ps into 10 fF at wn 1, delay_inv tt

* reference
XF1N     frefb  FREF   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ cin 3.2 fF on the reference buffer, 37.6 ps into 5 fF at wn 0.64 scaled, delay_inv tt
XF1P     frefb  FREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ cin 3.2 fF on the reference buffer, 37.6 ps into 5 fF at wn 0.64 scaled, delay_inv tt
XF2N     frefx  frefb  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ cin 3.2 fF on the reference buffer, 37.6 ps into 5 fF at wn 0.64 scaled, delay_inv tt
XF2P     frefx  frefb  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ cin 3.2 fF on the reference buffer, 37.6 ps into 5 fF at wn 0.64 scaled, delay_inv tt

* select decode and interlock
* A channel's request reaches its synchroniser only while every other enable is low, so two
* clocks are never gated through at once.
XM1N     m1b    MODE1  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XM1P     m1b    MODE1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static select, 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XM0N     m0b    MODE0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XM0P     m0b    MODE0  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static select, 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XR1N0    r1_0   m0b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR1N1    r1_1   m1b    r1_0   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR1N2    r1b    EN     r1_1   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR1P0    r1b    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR1P1    r1b    m1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR1P2    r1b    m0b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR2N0    r2_0   MODE0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR2N1    r2_1   m1b    r2_0   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR2N2    r2b    EN     r2_1   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR2P0    r2b    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR2P1    r2b    m1b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR2P2    r2b    MODE0  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR4N0    r4_0   m0b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR4N1    r4_1   MODE1  r4_0   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR4N2    r4b    EN     r4_1   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XR4P0    r4b    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR4P1    r4b    MODE1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XR4P2    r4b    m0b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XRRN0    rr_0   MODE0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XRRN1    rr_1   MODE1  rr_0   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XRRN2    rrb    EN     rr_1   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static select, three-stack at wn 0.64, no timing path
XRRP0    rrb    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XRRP1    rrb    MODE1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XRRP2    rrb    MODE0  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static select, three-stack at wn 0.64, no timing path
XD1P0    d1_0   er     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1P1    d1_1   e4     d1_0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1P2    d1_2   e2     d1_1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1P3    d1     r1b    d1_2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1N0    d1     r1b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1N1    d1     e2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1N2    d1     e4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD1N3    d1     er     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2P0    d2_0   er     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2P1    d2_1   e4     d2_0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2P2    d2_2   e1     d2_1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2P3    d2     r2b    d2_2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2N0    d2     r2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2N1    d2     e1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2N2    d2     e4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD2N3    d2     er     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4P0    d4_0   er     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4P1    d4_1   e2     d4_0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4P2    d4_2   e1     d4_1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4P3    d4     r4b    d4_2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4N0    d4     r4b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4N1    d4     e1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4N2    d4     e2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XD4N3    d4     er     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRP0    dr_0   e4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRP1    dr_1   e2     dr_0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRP2    dr_2   e1     dr_1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRP3    dr     rrb    dr_2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRN0    dr     rrb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRN1    dr     e1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRN2    dr     e2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser
XDRN3    dr     e4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ interlock, four-stack at wp 1.0, sampled by the synchroniser

* enable synchronisers
* Each pair of flops runs on the rising edge of its clock's complement, so an enable changes only
* while its clock is low. Channel 1 has 208 ps for it, so its second flop and buffer are wider.
* No flop has a reset: after power-up a stray enable clears within two periods of its own clock.
XS1A1P   s1aa   d1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS1A2P   s1ax   ckbx   s1aa   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS1A3N   s1ax   d1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XS1A4P   s1ay   ckbx   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS1A5N   s1ay   s1ax   s1ab   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS1A6N   s1ab   ckbx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS1A7P   s1z    s1ay   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS1A8N   s1z    s1ay   s1ac   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS1A9N   s1ac   ckbx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS1N     s1     s1z    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XS1P     s1     s1z    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XS1B1P   s1ba   s1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B2P   s1bx   ckbx   s1ba   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B3N   s1bx   s1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B4P   s1by   ckbx   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B5N   s1by   s1bx   s1bb   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B6N   s1bb   ckbx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B7P   e1z    s1by   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B8N   e1z    s1by   s1bc   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XS1B9N   s1bc   ckbx   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ e1 settles 110 ps after ckbx rises at ss, 100 ps before ckx rises, by simulation
XE1N     e1     e1z    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ drives 9 fF, 32.8 ps into 10 fF at wn 1.5, delay_inv tt
XE1P     e1     e1z    VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives 9 fF, 32.8 ps into 10 fF at wn 1.5, delay_inv tt
XS2A1P   s2aa   d2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS2A2P   s2ax   c2b    s2aa   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS2A3N   s2ax   d2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XS2A4P   s2ay   c2b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2A5N   s2ay   s2ax   s2ab   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2A6N   s2ab   c2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2A7P   s2z    s2ay   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS2A8N   s2z    s2ay   s2ac   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2A9N   s2ac   c2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2N     s2     s2z    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XS2P     s2     s2z    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XS2B1P   s2ba   s2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS2B2P   s2bx   c2b    s2ba   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS2B3N   s2bx   s2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XS2B4P   s2by   c2b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2B5N   s2by   s2bx   s2bb   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2B6N   s2bb   c2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2B7P   e2z    s2by   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS2B8N   e2z    s2by   s2bc   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS2B9N   s2bc   c2b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XE2N     e2     e2z    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ drives 7 fF, 57 ps into 10 fF at wn 0.64, delay_inv tt
XE2P     e2     e2z    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14  $ drives 7 fF, 57 ps into 10 fF at wn 0.64, delay_inv tt
XS4A1P   s4aa   d4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS4A2P   s4ax   c4b    s4aa   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS4A3N   s4ax   d4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XS4A4P   s4ay   c4b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4A5N   s4ay   s4ax   s4ab   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4A6N   s4ab   c4b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4A7P   s4z    s4ay   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS4A8N   s4z    s4ay   s4ac   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4A9N   s4ac   c4b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4N     s4     s4z    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XS4P     s4     s4z    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XS4B1P   s4ba   s4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS4B2P   s4bx   c4b    s4ba   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS4B3N   s4bx   s4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XS4B4P   s4by   c4b    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4B5N   s4by   s4bx   s4bb   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4B6N   s4bb   c4b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4B7P   e4z    s4by   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XS4B8N   e4z    s4by   s4bc   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XS4B9N   s4bc   c4b    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XE4N     e4     e4z    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ drives 7 fF, 57 ps into 10 fF at wn 0.64, delay_inv tt
XE4P     e4     e4z    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14  $ drives 7 fF, 57 ps into 10 fF at wn 0.64, delay_inv tt
XSRA1P   sraa   dr     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XSRA2P   srax   frefb  sraa   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XSRA3N   srax   dr     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XSRA4P   sray   frefb  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRA5N   sray   srax   srab   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRA6N   srab   frefb  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRA7P   srz    sray   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XSRA8N   srz    sray   srac   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRA9N   srac   frefb  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRN     sr     srz    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XSRP     sr     srz    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 30.3 ps into 2 fF at wn 0.42, delay_inv tt
XSRB1P   srba   sr     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XSRB2P   srbx   frefb  srba   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XSRB3N   srbx   sr     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ synchroniser flop, minimum widths, by simulation
XSRB4P   srby   frefb  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRB5N   srby   srbx   srbb   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRB6N   srbb   frefb  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRB7P   erz    srby   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ synchroniser flop, minimum widths, by simulation
XSRB8N   erz    srby   srbc   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XSRB9N   srbc   frefb  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ synchroniser flop, minimum widths, by simulation
XERN     er     erz    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ drives 7 fF, 57 ps into 10 fF at wn 0.64, delay_inv tt
XERP     er     erz    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14  $ drives 7 fF, 57 ps into 10 fF at wn 0.64, delay_inv tt

* clock gates and output
XG1N0    g1_0   e1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two-stack at twice wn 1, 41.7 ps into 10 fF at wn 1, delay_inv tt
XG1N1    g1     ckx    g1_0   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two-stack at twice wn 1, 41.7 ps into 10 fF at wn 1, delay_inv tt
XG1P0    g1     ckx    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two-stack at twice wn 1, 41.7 ps into 10 fF at wn 1, delay_inv tt
XG1P1    g1     e1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two-stack at twice wn 1, 41.7 ps into 10 fF at wn 1, delay_inv tt
XG2N0    g2_0   e2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG2N1    g2     c2     g2_0   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG2P0    g2     c2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG2P1    g2     e2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG4N0    g4_0   e4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG4N1    g4     c4     g4_0   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG4P0    g4     c4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XG4P1    g4     e4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XGRN0    gr_0   er     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XGRN1    gr     frefx  gr_0   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XGRP0    gr     frefx  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
XGRP1    gr     er     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-stack at twice wn 0.5, 57 ps into 10 fF at wn 0.64, delay_inv tt
* The divided and reference clocks merge ahead of the last gate, so the 2.4 GHz path sees two stages.
XHN0     h_0    gr     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-stack at wn 1, 1.2 GHz at most, by simulation
XHN1     h_1    g4     h_0    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-stack at wn 1, 1.2 GHz at most, by simulation
XHN2     hb     g2     h_1    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-stack at wn 1, 1.2 GHz at most, by simulation
XHP0     hb     g2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-stack at wn 1, 1.2 GHz at most, by simulation
XHP1     hb     g4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-stack at wn 1, 1.2 GHz at most, by simulation
XHP2     hb     gr     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-stack at wn 1, 1.2 GHz at most, by simulation
XHN      h      hb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 37.6 ps into 5 fF at wn 0.64 scaled, delay_inv tt
XHP      h      hb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 37.6 ps into 5 fF at wn 0.64 scaled, delay_inv tt
XON0     o_0    h      VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives outdrv (5 fF) and wire, wp 3 centres the divide-by-1 duty between ss and ff, by simulation
XON1     OUT    g1     o_0    VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives outdrv (5 fF) and wire, wp 3 centres the divide-by-1 duty between ss and ff, by simulation
XOP0     OUT    g1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives outdrv (5 fF) and wire, wp 3 centres the divide-by-1 duty between ss and ff, by simulation
XOP1     OUT    h      VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives outdrv (5 fF) and wire, wp 3 centres the divide-by-1 duty between ss and ff, by simulation

* wire-load estimates
CW1    ck1b   VSS   1f
CW2    ckb1b  VSS   1f
CW3    ckx    VSS   4f
CW4    ckbx   VSS   4f
CW5    c2     VSS   2f
CW6    c2b    VSS   2f
CW7    c4     VSS   2f
CW8    c4b    VSS   2f
CW9    frefx  VSS   2f
CW10   e1     VSS   2f
CW11   g1     VSS   1f
CW12   OUT    VSS   3f

.ends outdiv
