* ---------------------------------------------------------------------------------------------
* rtwo_bias.spice   ring header bias with amplitude trim
* ---------------------------------------------------------------------------------------------

.subckt rtwo_bias VDD VSS EN AMP0 AMP1 AMP2 VBP

* enable inverter
XMEN  enb     EN      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ logic inverter, no static current
XMEP  enb     EN      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic inverter, no static current

* reference core
XM1   ngate   ngate   VSS   VSS  sky130_fd_pr__nfet_01v8 w=5    l=0.5  nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ gm/ID 15.8 at 2.1 uA/um, nfet L 0.5, tt
XM2   pgate   ngate   rtop  VSS  sky130_fd_pr__nfet_01v8 w=20   l=0.5  nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74 $ gm/ID 19.9 at 0.53 uA/um, nfet L 0.5, tt; four times XM1
XR1   rtop    VSS     VSS        sky130_fd_pr__res_high_po w=1.41 l=24.5                                         $ 5.9 kohm sets 10.6 uA at tt
XM3   pgate   pgate   VDD   VDD  sky130_fd_pr__pfet_01v8 w=10   l=0.5  nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16 $ gm/ID 12.4 at 1.06 uA/um, pfet L 0.5, tt
XM4   ngate   pgate   VDD   VDD  sky130_fd_pr__pfet_01v8 w=10   l=0.5  nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16 $ gm/ID 12.4 at 1.06 uA/um, pfet L 0.5, tt

* start-up
* The core also rests at zero current. start rises through XMS1 and XMS3 pulls pgate down until
* XMS2 sees the core's own current and turns the kick off.
XMS1  start   enb     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1.4 uA pull-up at tt, 1.0 uA at ss
XMS2  start   ngate   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ sinks 8 uA at the core's gate voltage, six times XMS1
XMS3  pgate   start   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ kick current above the core's 10 uA
XMS4  start   enb     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds start low while disabled

* off state
XMD1  ngate   enb     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ switch, core and legs off
XMD2  pgate   EN      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ switch, core off
XMD3  VBP     EN      VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ VBP within 1 % of VDD 15 ns after EN falls, slow and cold

* trim legs, nominal AMP code 100
* Legs of 9 + 1, 2 and 4 units, so codes 000 to 111 give 9 to 16 units against 13 at 100
* (-31 % to +23 %).
XMT9  VBP     EN      leg9  VSS  sky130_fd_pr__nfet_01v8 w=9    l=0.15 nf=1 ad=2.61   as=2.61   pd=18.58 ps=18.58 $ switch, under 10 mV drop, scaled with its leg
XML9  leg9    ngate   VSS   VSS  sky130_fd_pr__nfet_01v8 w=45   l=0.5  nf=9 ad=7.25   as=7.25   pd=52.9  ps=52.9  $ nine units, a unit is XM1
XMT0  VBP     AMP0    leg0  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ switch, under 10 mV drop, scaled with its leg
XML0  leg0    ngate   VSS   VSS  sky130_fd_pr__nfet_01v8 w=5    l=0.5  nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ one unit
XMT1  VBP     AMP1    leg1  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ switch, under 10 mV drop, scaled with its leg
XML1  leg1    ngate   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16 $ two units
XMT2  VBP     AMP2    leg2  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ switch, under 10 mV drop, scaled with its leg
XML2  leg2    ngate   VSS   VSS  sky130_fd_pr__nfet_01v8 w=20   l=0.5  nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74 $ four units

* header replica
* Each header finger (5 um, L 0.15) mirrors one replica finger, so a header of two fingers carries
* half the replica current. XR2 lifts the replica's drain 0.4 V above its gate to match the header's
* lower drain-source voltage, because the short header has an intrinsic gain of only 8.
XMR   replica VBP     VDD   VDD  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74 $ gm/ID 8.4 at 7.3 uA/um, pfet L 0.15, tt; header fingers
XR2   replica VBP     VSS        sky130_fd_pr__res_high_po w=1.41 l=11                                           $ 2.8 kohm, 0.4 V at 145 uA
XC1   VBP     VDD                sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                            $ 2 pF to VDD against header gate kickback

* wire-load estimates
CW1   ngate   VSS     5f
CW2   pgate   VSS     5f
CW3   VBP     VSS     10f

.ends rtwo_bias
