* ---------------------------------------------------------------------------------------------
* pll_analog.spice   analog level of tolringclock
* ---------------------------------------------------------------------------------------------
* Each block has its own supply pin so that a bench can read every block's current.

.subckt pll_analog REF_IN CLK_OUT CKR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ Q17 Q18 Q19 Q20 Q21 Q22 Q23 CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7 CNT12_0
+ CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 F7
+ F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54
+ F55 F56 F57 F58 F59 EN AMP0 AMP1 AMP2 MODE1 MODE0 OUT_EN
+ VDD_RING VDD_BIAS VDD_TAP VDD_REF VDD_TDC VDD_CNT VDD_OUT VSS

* ---------------------------------------------------------------------------------------------
* Oscillator
* ---------------------------------------------------------------------------------------------

xring TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 VDD_RING VSS VBP C0 C1 C2 C3 C4 F0 F1 F2 F3 F4
+ F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29
+ F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52
+ F53 F54 F55 F56 F57 F58 F59 rtwo_ring
xbias   VDD_BIAS VSS EN AMP0 AMP1 AMP2 VBP  rtwo_bias

* tap buffers on taps 0 and 12, matched loads on the rest
xbuf0   TAP0   TAP12  CK0   VDD_TAP VSS  tapbuf
xbuf12  TAP12  TAP0   CK12  VDD_TAP VSS  tapbuf
xload1   TAP1   VDD_TAP VSS  tapload
xload2   TAP2   VDD_TAP VSS  tapload
xload3   TAP3   VDD_TAP VSS  tapload
xload4   TAP4   VDD_TAP VSS  tapload
xload5   TAP5   VDD_TAP VSS  tapload
xload6   TAP6   VDD_TAP VSS  tapload
xload7   TAP7   VDD_TAP VSS  tapload
xload8   TAP8   VDD_TAP VSS  tapload
xload9   TAP9   VDD_TAP VSS  tapload
xload10  TAP10  VDD_TAP VSS  tapload
xload11  TAP11  VDD_TAP VSS  tapload
xload13  TAP13  VDD_TAP VSS  tapload
xload14  TAP14  VDD_TAP VSS  tapload
xload15  TAP15  VDD_TAP VSS  tapload
xload16  TAP16  VDD_TAP VSS  tapload
xload17  TAP17  VDD_TAP VSS  tapload
xload18  TAP18  VDD_TAP VSS  tapload
xload19  TAP19  VDD_TAP VSS  tapload
xload20  TAP20  VDD_TAP VSS  tapload
xload21  TAP21  VDD_TAP VSS  tapload
xload22  TAP22  VDD_TAP VSS  tapload
xload23  TAP23  VDD_TAP VSS  tapload

* ---------------------------------------------------------------------------------------------
* Reference and TDC
* ---------------------------------------------------------------------------------------------

xref    REF_IN FREF  VDD_REF VSS  refbuf
xtdc TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 FREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13
+ Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 FL0 FL12 VDD_TDC VSS tdc

* ---------------------------------------------------------------------------------------------
* Counter and retimer
* ---------------------------------------------------------------------------------------------

xret    FL0 FL12 CK0 CK12 CKR0 CKR12 CKR VDD_CNT VSS  retimer
xcnt CK0 CK12 CKR0 CKR12 CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7 CNT12_0 CNT12_1
+ CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7 VDD_CNT VSS counter

* ---------------------------------------------------------------------------------------------
* Output path
* ---------------------------------------------------------------------------------------------

xdiv    CK0 CK12 FREF MODE1 MODE0 OUT_EN DIVO VDD_OUT VSS  outdiv
xdrv    DIVO CLK_OUT VDD_OUT VSS  outdrv

* ---------------------------------------------------------------------------------------------
* Wire-load estimates between the blocks
* ---------------------------------------------------------------------------------------------

cwck0   CK0    VSS  10f  $ wire-load estimate, tap buffer to counter, retimer and divider, about 100 um of met2
cwck12  CK12   VSS  10f  $ wire-load estimate, tap buffer to counter, retimer and divider, about 100 um of met2
cwfref  FREF   VSS  15f  $ wire-load estimate, input buffer to tree root and divider bypass, about 150 um of met2
cwfl0   FL0    VSS  5f   $ wire-load estimate, tree leaf to retimer, about 50 um of met2
cwfl12  FL12   VSS  5f   $ wire-load estimate, tree leaf to retimer, about 50 um of met2
cwckr0  CKR0   VSS  3f   $ wire-load estimate, retimer to counter, about 30 um of met2
cwckr12 CKR12  VSS  3f   $ wire-load estimate, retimer to counter, about 30 um of met2
cwvbp   VBP    VSS  30f  $ wire-load estimate, bias to the twelve segment headers, about 300 um of met3
cwdivo  DIVO   VSS  5f   $ wire-load estimate, divider to driver, about 50 um of met2
cwq0    Q0     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq1    Q1     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq2    Q2     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq3    Q3     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq4    Q4     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq5    Q5     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq6    Q6     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq7    Q7     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq8    Q8     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq9    Q9     VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq10   Q10    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq11   Q11    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq12   Q12    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq13   Q13    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq14   Q14    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq15   Q15    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq16   Q16    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq17   Q17    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq18   Q18    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq19   Q19    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq20   Q20    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq21   Q21    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq22   Q22    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwq23   Q23    VSS  10f  $ wire-load estimate, sampler to logic, about 100 um of met2
cwcnt0_0 CNT0_0 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_1 CNT0_1 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_2 CNT0_2 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_3 CNT0_3 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_4 CNT0_4 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_5 CNT0_5 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_6 CNT0_6 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt0_7 CNT0_7 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_0 CNT12_0 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_1 CNT12_1 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_2 CNT12_2 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_3 CNT12_3 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_4 CNT12_4 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_5 CNT12_5 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_6 CNT12_6 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwcnt12_7 CNT12_7 VSS  10f  $ wire-load estimate, count to logic, about 100 um of met2
cwc0     C0     VSS  20f  $ wire-load estimate, logic to the ring's coarse spine, about 200 um of met2
cwc1     C1     VSS  20f  $ wire-load estimate, logic to the ring's coarse spine, about 200 um of met2
cwc2     C2     VSS  20f  $ wire-load estimate, logic to the ring's coarse spine, about 200 um of met2
cwc3     C3     VSS  20f  $ wire-load estimate, logic to the ring's coarse spine, about 200 um of met2
cwc4     C4     VSS  20f  $ wire-load estimate, logic to the ring's coarse spine, about 200 um of met2
cwf0     F0     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf1     F1     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf2     F2     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf3     F3     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf4     F4     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf5     F5     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf6     F6     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf7     F7     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf8     F8     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf9     F9     VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf10    F10    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf11    F11    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf12    F12    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf13    F13    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf14    F14    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf15    F15    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf16    F16    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf17    F17    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf18    F18    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf19    F19    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf20    F20    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf21    F21    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf22    F22    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf23    F23    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf24    F24    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf25    F25    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf26    F26    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf27    F27    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf28    F28    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf29    F29    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf30    F30    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf31    F31    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf32    F32    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf33    F33    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf34    F34    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf35    F35    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf36    F36    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf37    F37    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf38    F38    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf39    F39    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf40    F40    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf41    F41    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf42    F42    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf43    F43    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf44    F44    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf45    F45    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf46    F46    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf47    F47    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf48    F48    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf49    F49    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf50    F50    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf51    F51    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf52    F52    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf53    F53    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf54    F54    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf55    F55    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf56    F56    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf57    F57    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf58    F58    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
cwf59    F59    VSS  20f  $ wire-load estimate, logic to one segment, about 200 um of met2
.ends pll_analog
