* ---------------------------------------------------------------------------------------------
* saff.spice   StrongARM sampler with NAND set-reset latch
* ---------------------------------------------------------------------------------------------

.subckt saff INP INN CK Q QB VDD VSS

* Input pair and tail
XMIP  DP   INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ gm/ID 8.4 at 0.9 V, nfet L 0.15, tt; offset 9 mV rms
XMIN  DN   INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ gm/ID 8.4 at 0.9 V, nfet L 0.15, tt; offset 9 mV rms
XMT   TAIL CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as one input device, nfet L 0.15, tt

* Regeneration paths
* A tap swing of 0.7 V turns one input device off for half a DCO period, so each latch side
* keeps its own clocked path to VSS. Without it the latch stalled for up to 300 ps.
XMGP  DP   CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of an input device, tau 31 ps, tt
XMGN  DN   CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of an input device, tau 31 ps, tt

* Regenerative latch
XMNP  OP   ON   DP   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 42 ps into 10 fF at wn 1, delay_inv tt
XMNN  ON   OP   DN   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 42 ps into 10 fF at wn 1, delay_inv tt
XMPP  OP   ON   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the NMOS, restores the high side
XMPN  ON   OP   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to the NMOS, restores the high side

* Precharge
XMRP  OP   CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch node back to 90 % in 190 ps, tt
XMRN  ON   CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch node back to 90 % in 190 ps, tt
XMRDP DP   CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch node back to 90 % in 190 ps, tt
XMRDN DN   CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch node back to 90 % in 190 ps, tt

* Isolation buffers
* The set-reset latch loads its inputs by its own state. Buffering both latch outputs keeps that
* state out of the decision, which otherwise showed 0.45 ps of hysteresis.
XMBP1 OPB  OP   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBN1 OPB  OP   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBP2 SB   OPB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XMBN2 SB   OPB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XMBP3 ONB  ON   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBN3 ONB  ON   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 30 ps into 2 fF at wn 0.42, delay_inv tt
XMBP4 RB   ONB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ 49 ps into 5 fF at wn 0.42, delay_inv tt
XMBN4 RB   ONB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ 49 ps into 5 fF at wn 0.42, delay_inv tt

* Set-reset latch
XMQP1 Q    SB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ clk-to-Q 192 ps rise, 229 ps fall into inv_1, tt
XMQP2 Q    QB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ clk-to-Q 192 ps rise, 229 ps fall into inv_1, tt
XMQN1 Q    SB   SQ   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ stacked pair, twice wn 0.42
XMQN2 SQ   QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ stacked pair, twice wn 0.42
XMXP1 QB   RB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ clk-to-Q 192 ps rise, 229 ps fall into inv_1, tt
XMXP2 QB   Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ clk-to-Q 192 ps rise, 229 ps fall into inv_1, tt
XMXN1 QB   RB   SQB  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ stacked pair, twice wn 0.42
XMXN2 SQB  Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24  as=0.24  pd=2.26 ps=2.26 $ stacked pair, twice wn 0.42

* Wire-load estimates
CWOP  OP   VSS  0.5f
CWON  ON   VSS  0.5f
CWQ   Q    VSS  0.5f
CWQB  QB   VSS  0.5f

.ends saff
