* ---------------------------------------------------------------------------------------------
* outdrv.spice   clock output driver for 250 fF
* ---------------------------------------------------------------------------------------------

.subckt outdrv IN OUT VDD VSS

* inverter chain, fan-out 2.6 a stage
* Stages pair up so that their rise and fall differences cancel. wp near 2.5 wn centres the duty
* cycle between ss and ff.
XD1N     n1     IN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ cin 4.5 fF on outdiv, 41.7 ps into 10 fF at wn 1, delay_inv tt
XD1P     n1     IN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ cin 4.5 fF on outdiv, 41.7 ps into 10 fF at wn 1, delay_inv tt
XD2N     n2     n1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ fan-out 2.6, 23.4 ps into 10 fF at wn 3, delay_inv tt
XD2P     n2     n1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=7.8  l=0.15 nf=1 ad=2.262  as=2.262  pd=16.18 ps=16.18 $ fan-out 2.6, 23.4 ps into 10 fF at wn 3, delay_inv tt
XD3N     n3     n2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ fan-out 2.7, 27.3 ps into 20 fF at wn 4 scaled 2x, delay_inv tt
XD3P     n3     n2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74 $ fan-out 2.7, 27.3 ps into 20 fF at wn 4 scaled 2x, delay_inv tt
XD4N     OUT    n3     VSS    VSS  sky130_fd_pr__nfet_01v8 w=22   l=0.15 nf=4 ad=3.19   as=4.785  pd=23.16 ps=34.74 $ 250 fF: 45 ps tt, 56 ps ss at wn 4 into 50 fF scaled 5.5x, delay_inv
XD4P     OUT    n3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=55   l=0.15 nf=8 ad=7.975  as=9.969  pd=57.32 ps=71.65 $ 250 fF: 45 ps tt, 56 ps ss at wn 4 into 50 fF scaled 5.5x, delay_inv

* wire-load estimates
CW1    n1     VSS   1f
CW2    n2     VSS   2f
CW3    n3     VSS   3f
CW4    OUT    VSS   5f

.ends outdrv
