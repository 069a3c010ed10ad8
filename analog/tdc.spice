* ---------------------------------------------------------------------------------------------
* tdc.spice   24 samplers on a balanced fref tree
* ---------------------------------------------------------------------------------------------

.subckt tdc TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 FREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10
+ Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 FL0 FL12 VDD VSS

* Wire loads assume every sampler pair beside its segment on a ring of 600 um a side. The
* leaf buffers sit in a cluster at the centre of each quadrant and reach their segments through
* 300 um routes of equal length.

* The halves and quarters are twice a leaf (treebuf2). A quarter drives five leaves, about 145 fF,
* and at a leaf's size it set most of the skew between the sampler leaves: 0.98 ps rms at ss with
* treebuf throughout, 0.53 ps with treebuf2, against the tree's share of 0.7 ps (bench tree).

* Root and halves
XROOT   FREF       ROOT       VDD VSS treebuf
XHALF0  ROOT       HALF0      VDD VSS treebuf2
XHALF1  ROOT       HALF1      VDD VSS treebuf2

* Quarters (segments 0-2, 3-5, 6-8, 9-11)
XQUART0 HALF0      QUARTER0   VDD VSS treebuf2
XQUART1 HALF0      QUARTER1   VDD VSS treebuf2
XQUART2 HALF1      QUARTER2   VDD VSS treebuf2
XQUART3 HALF1      QUARTER3   VDD VSS treebuf2

* Sampler leaves, one a segment, each clocking samplers s and s+12
XLEAF0  QUARTER0   CK0        VDD VSS treebuf
XLEAF1  QUARTER0   CK1        VDD VSS treebuf
XLEAF2  QUARTER0   CK2        VDD VSS treebuf
XLEAF3  QUARTER1   CK3        VDD VSS treebuf
XLEAF4  QUARTER1   CK4        VDD VSS treebuf
XLEAF5  QUARTER1   CK5        VDD VSS treebuf
XLEAF6  QUARTER2   CK6        VDD VSS treebuf
XLEAF7  QUARTER2   CK7        VDD VSS treebuf
XLEAF8  QUARTER2   CK8        VDD VSS treebuf
XLEAF9  QUARTER3   CK9        VDD VSS treebuf
XLEAF10 QUARTER3   CK10       VDD VSS treebuf
XLEAF11 QUARTER3   CK11       VDD VSS treebuf

* Retimer leaves at segment 0
XLEAFF0 QUARTER0   FL0        VDD VSS treebuf
XLEAFF12 QUARTER0  FL12       VDD VSS treebuf

* Dummy leaves
* Quarters 1 to 3 carry two dummy leaves each, loaded as the retimer leaves, so that every
* quarter drives the same load.
XLEAFD10 QUARTER1   DUMMY10    VDD VSS treebuf
XLEAFD11 QUARTER1   DUMMY11    VDD VSS treebuf
XLEAFD20 QUARTER2   DUMMY20    VDD VSS treebuf
XLEAFD21 QUARTER2   DUMMY21    VDD VSS treebuf
XLEAFD30 QUARTER3   DUMMY30    VDD VSS treebuf
XLEAFD31 QUARTER3   DUMMY31    VDD VSS treebuf

* Samplers
XSAFF0  TAP0  TAP12 CK0  Q0  QB0  VDD VSS saff
XSAFF1  TAP1  TAP13 CK1  Q1  QB1  VDD VSS saff
XSAFF2  TAP2  TAP14 CK2  Q2  QB2  VDD VSS saff
XSAFF3  TAP3  TAP15 CK3  Q3  QB3  VDD VSS saff
XSAFF4  TAP4  TAP16 CK4  Q4  QB4  VDD VSS saff
XSAFF5  TAP5  TAP17 CK5  Q5  QB5  VDD VSS saff
XSAFF6  TAP6  TAP18 CK6  Q6  QB6  VDD VSS saff
XSAFF7  TAP7  TAP19 CK7  Q7  QB7  VDD VSS saff
XSAFF8  TAP8  TAP20 CK8  Q8  QB8  VDD VSS saff
XSAFF9  TAP9  TAP21 CK9  Q9  QB9  VDD VSS saff
XSAFF10 TAP10 TAP22 CK10 Q10 QB10 VDD VSS saff
XSAFF11 TAP11 TAP23 CK11 Q11 QB11 VDD VSS saff
XSAFF12 TAP12 TAP0  CK0  Q12 QB12 VDD VSS saff
XSAFF13 TAP13 TAP1  CK1  Q13 QB13 VDD VSS saff
XSAFF14 TAP14 TAP2  CK2  Q14 QB14 VDD VSS saff
XSAFF15 TAP15 TAP3  CK3  Q15 QB15 VDD VSS saff
XSAFF16 TAP16 TAP4  CK4  Q16 QB16 VDD VSS saff
XSAFF17 TAP17 TAP5  CK5  Q17 QB17 VDD VSS saff
XSAFF18 TAP18 TAP6  CK6  Q18 QB18 VDD VSS saff
XSAFF19 TAP19 TAP7  CK7  Q19 QB19 VDD VSS saff
XSAFF20 TAP20 TAP8  CK8  Q20 QB20 VDD VSS saff
XSAFF21 TAP21 TAP9  CK9  Q21 QB21 VDD VSS saff
XSAFF22 TAP22 TAP10 CK10 Q22 QB22 VDD VSS saff
XSAFF23 TAP23 TAP11 CK11 Q23 QB23 VDD VSS saff

* Retimer leaf pads, matching the load of two sampler clocks
XPAD0   VSS  FL0       VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ load pad; in pll_analog FL0 and FL12 reach the retimer 2.8 and 2.7 ps after CK, tt (sizing/recheck.py tdc)
XPAD12  VSS  FL12      VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ load pad; in pll_analog FL0 and FL12 reach the retimer 2.8 and 2.7 ps after CK, tt (sizing/recheck.py tdc)

* Dummy leaf loads, equal to a retimer leaf with its retimer
XPAD10  VSS  DUMMY10   VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ as the retimer leaf pad
XRET10  VSS  DUMMY10   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 5 fF retimer input dummy; in pll_analog it leads FL0 by 3.0 ps, tt (sizing/recheck.py tdc)
XPAD11  VSS  DUMMY11   VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ as the retimer leaf pad
XRET11  VSS  DUMMY11   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 5 fF retimer input dummy; in pll_analog it leads FL0 by 3.0 ps, tt (sizing/recheck.py tdc)
XPAD20  VSS  DUMMY20   VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ as the retimer leaf pad
XRET20  VSS  DUMMY20   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 5 fF retimer input dummy; in pll_analog it leads FL0 by 3.0 ps, tt (sizing/recheck.py tdc)
XPAD21  VSS  DUMMY21   VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ as the retimer leaf pad
XRET21  VSS  DUMMY21   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 5 fF retimer input dummy; in pll_analog it leads FL0 by 3.0 ps, tt (sizing/recheck.py tdc)
XPAD30  VSS  DUMMY30   VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ as the retimer leaf pad
XRET30  VSS  DUMMY30   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 5 fF retimer input dummy; in pll_analog it leads FL0 by 3.0 ps, tt (sizing/recheck.py tdc)
XPAD31  VSS  DUMMY31   VSS  VSS sky130_fd_pr__nfet_01v8 w=8.6  l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ as the retimer leaf pad
XRET31  VSS  DUMMY31   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 5 fF retimer input dummy; in pll_analog it leads FL0 by 3.0 ps, tt (sizing/recheck.py tdc)

* Wire-load estimates (met3 0.17 fF/um, met2 0.12 fF/um)
CWFREF    FREF       VSS  51f    $ trunk 300 um met3
CWROOT    ROOT       VSS  51f    $ 2 x 150 um met3
CWHALF0   HALF0      VSS  51f    $ 2 x 150 um met3
CWHALF1   HALF1      VSS  51f    $ 2 x 150 um met3
CWQUART0  QUARTER0   VSS  8.5f   $ 5 x 10 um met3 in the leaf cluster
CWQUART1  QUARTER1   VSS  8.5f   $ 5 x 10 um met3 in the leaf cluster
CWQUART2  QUARTER2   VSS  8.5f   $ 5 x 10 um met3 in the leaf cluster
CWQUART3  QUARTER3   VSS  8.5f   $ 5 x 10 um met3 in the leaf cluster
CWCK0     CK0        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK1     CK1        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK2     CK2        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK3     CK3        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK4     CK4        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK5     CK5        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK6     CK6        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK7     CK7        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK8     CK8        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK9     CK9        VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK10    CK10       VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWCK11    CK11       VSS  55.8f  $ 300 um met3 length matched, 2 x 20 um met2
CWFL0     FL0        VSS  53.4f  $ 300 um met3 length matched, 20 um met2
CWFL12    FL12       VSS  53.4f  $ 300 um met3 length matched, 20 um met2
CWDUMMY10 DUMMY10    VSS  53.4f  $ as the retimer leaf wire
CWDUMMY11 DUMMY11    VSS  53.4f  $ as the retimer leaf wire
CWDUMMY20 DUMMY20    VSS  53.4f  $ as the retimer leaf wire
CWDUMMY21 DUMMY21    VSS  53.4f  $ as the retimer leaf wire
CWDUMMY30 DUMMY30    VSS  53.4f  $ as the retimer leaf wire
CWDUMMY31 DUMMY31    VSS  53.4f  $ as the retimer leaf wire

.ends tdc
