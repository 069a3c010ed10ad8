* ---------------------------------------------------------------------------------------------
* saff.spice   PMOS-input StrongARM sampler with set-reset latch
* ---------------------------------------------------------------------------------------------

.subckt saff INP INN CK Q QB VDD VSS

* Clock
* CKB is low while CK is high and for the delay of CKL after it, so a decision near the
* threshold has the reference pulse plus about 0.2 ns to resolve.
XMCN1 CKB  CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37  as=0.37  pd=3.1  ps=3.1  $ 37 ps into 10 fF at wn 1.26, delay_inv tt; CK pin 6.4 fF with XML1, as the tdc pads assume
XMCN2 CKB  CKL  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37  as=0.37  pd=3.1  ps=3.1  $ as XMCN1
XMCP1 CKB  CK   SCK  VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73  as=0.73  pd=5.6  ps=5.6  $ stacked pair, twice wp 1.26
XMCP2 SCK  CKL  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73  as=0.73  pd=5.6  ps=5.6  $ stacked pair, twice wp 1.26
XMCDN CKD  CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 33 ps into 5 fF at wn 0.84, between wn 0.64 and 1 of delay_inv tt
XMCDP CKD  CKB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49  as=0.49  pd=3.94 ps=3.94 $ 33 ps into 5 fF at wn 0.84, between wn 0.64 and 1 of delay_inv tt

* Pulse stretch
XML1N L1   CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XML1P L1   CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XML2N L2   L1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XML2P L2   L1   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XML3N L3   L2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XML3P L3   L2   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XML4N CKL  L3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XML4P CKL  L3   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMLC1 VSS  L1   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 fF delay load, as the tdc retimer input dummy
XMLC2 VSS  L2   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 fF delay load, as the tdc retimer input dummy
XMLC3 VSS  L3   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 fF delay load, as the tdc retimer input dummy

* Input pair and tail
* At the tap crossing (0.69 V) a PMOS pair has 1.1 V of gate drive and runs in strong
* inversion, where an NMOS pair of the same gate area ran in weak inversion.
XMT   TAIL CKB  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drops 70 mV at 62 uA, tt
XMIP  DP   INP  TAIL VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ gm/ID 4.0 at 31 uA/um (VSG 1.1 V), pfet L 0.15, tt; 1.1 fF gate
XMIN  DN   INN  TAIL VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ gm/ID 4.0 at 31 uA/um (VSG 1.1 V), pfet L 0.15, tt; 1.1 fF gate
XMRT  TAIL CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ tail to VSS in reset, no memory of the last input

* Dummy input pair
* A copy of the input pair that conducts while the sampler resets, so each input carries
* one formed channel in either clock phase, and whose edges oppose the pair's kickback.
XMTD  TAILD CKD VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as XMT
XMDP  DDP  INP  TAILD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as XMIP
XMDN  DDN  INN  TAILD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as XMIN
XMRTD TAILD CKD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ as XMRT
XMRDD DDP  CKD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ as XMRDP
XMRDE DDN  CKD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ as XMRDN

* Regenerative latch
XMPP  OP   ON   DP   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the input device
XMPN  ON   OP   DN   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the input device
XMNP  OP   ON   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 42 ps into 10 fF at wn 1, delay_inv tt
XMNN  ON   OP   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 42 ps into 10 fF at wn 1, delay_inv tt

* Reset
XMRP  OP   CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ node to VSS with CKB; bench saff cycles every 1.25 ns
XMRN  ON   CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ node to VSS with CKB; bench saff cycles every 1.25 ns
XMRDP DP   CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ node to VSS with CKB; bench saff cycles every 1.25 ns
XMRDN DN   CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ node to VSS with CKB; bench saff cycles every 1.25 ns

* Delayed regeneration
* The input pair's current falls as its drains rise, and alone it left a 1 mV decision
* unresolved at the end of the pulse. This pair pulls the latch up from its own supply, and
* only after the input pair has set the latch nodes apart, so its mismatch is divided by
* that gain.
XMA1N A1   CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 36 ps into 3 fF at wn 0.42, between 2 and 5 fF of delay_inv tt
XMA1P A1   CKB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 36 ps into 3 fF at wn 0.42, between 2 and 5 fF of delay_inv tt
XMA2N A2   A1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 36 ps into 3 fF at wn 0.42, between 2 and 5 fF of delay_inv tt
XMA2P A2   A1   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 36 ps into 3 fF at wn 0.42, between 2 and 5 fF of delay_inv tt
XMA3N A3   A2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 36 ps into 3 fF at wn 0.42, between 2 and 5 fF of delay_inv tt
XMA3P A3   A2   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 36 ps into 3 fF at wn 0.42, between 2 and 5 fF of delay_inv tt
XMA4N CKBD A3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMA4P CKBD A3   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMAC1 VSS  A1   VSS  VSS sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 nf=1 ad=0.61  as=0.61  pd=4.78 ps=4.78 $ 3 fF delay load, 0.6 of the 5 fF load
XMAC2 VSS  A2   VSS  VSS sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 nf=1 ad=0.61  as=0.61  pd=4.78 ps=4.78 $ 3 fF delay load, 0.6 of the 5 fF load
XMAC3 VSS  A3   VSS  VSS sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 nf=1 ad=0.61  as=0.61  pd=4.78 ps=4.78 $ 3 fF delay load, 0.6 of the 5 fF load
XMAT  X    CKBD VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the latch pfets
XMAP  OP   ON   X    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the latch pfets
XMAN  ON   OP   X    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the latch pfets

* Isolation buffers
* The set-reset latch loads its inputs by its own state. Two stages keep that state out of
* the decision, which otherwise showed 0.45 ps of hysteresis.
XMBN1 ONB  ON   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBP1 ONB  ON   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBN2 S    ONB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XMBP2 S    ONB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XMBN3 OPB  OP   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBP3 OPB  OP   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBN4 R    OPB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XMBP4 R    OPB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt

* Set-reset latch
* The latch nodes rest low, so S and R are active high and the latch is of NOR gates.
XMQP1 Q    R    SQ   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49  as=0.49  pd=3.94 ps=3.94 $ stacked pair, twice wp 0.84
XMQP2 SQ   QB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49  as=0.49  pd=3.94 ps=3.94 $ stacked pair, twice wp 0.84
XMQN1 Q    R    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMQN2 Q    QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMXP1 QB   S    SQB  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49  as=0.49  pd=3.94 ps=3.94 $ stacked pair, twice wp 0.84
XMXP2 SQB  Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49  as=0.49  pd=3.94 ps=3.94 $ stacked pair, twice wp 0.84
XMXN1 QB   S    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMXN2 QB   Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt

* Wire-load estimates
CWOP  OP   VSS  0.5f
CWON  ON   VSS  0.5f
CWQ   Q    VSS  0.5f
CWQB  QB   VSS  0.5f

.ends saff
