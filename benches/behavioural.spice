* ---------------------------------------------------------------------------------------------
* behavioural.spice   behavioural analog level for the loop settling run
* ---------------------------------------------------------------------------------------------
* Same ports as pll_analog. The oscillator is a phase integrator whose frequency follows the
* coarse and fine bits by a linear law (f_top at all banks off, kc per coarse LSB, kf per fine
* unit pair); its phase is held as the deviation from f_nom times time, so the integrator stays
* near zero and keeps its precision over a long run. The counters are ideal dividers. Every
* other block copies the structure of its transistor level, with the delays that the loop
* bench fits on the transistor deck at the same corner: t_ref from the reference pin to the
* sampler clock, t_ck0 and t_ck12 through the tap buffers, t_ret from a tap clock to a count
* capture clock, t_sync from CK0 to the synchroniser clock and t_ckr from that clock to CKR.

.subckt pll_behavioural REF_IN CLK_OUT CKR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23
+ CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7 CNT12_0 CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7
+ C0 C1 C2 C3 C4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19
+ F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39
+ F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59
+ EN AMP0 AMP1 AMP2 MODE1 MODE0 OUT_EN
+ VDD_RING VDD_BIAS VDD_TAP VDD_REF VDD_TDC VDD_CNT VDD_OUT VSS
+ f_top=2.672e9 kc=17e6 kf=125e3 f_nom=2.4e9 swing=0.6
+ t_ref=300p t_ck0=200p t_ck12=200p t_ret=80p t_sync=150p t_ckr=150p

* ---------------------------------------------------------------------------------------------
* Digital models
* ---------------------------------------------------------------------------------------------

* Equal thresholds: a gap between in_low and in_high gives an unknown state, and the 0-X-1
* pair then clocks a flip-flop twice. Every bridge and gate has its delay.
.model sense   adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model level   adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1p fall_delay=1p
.model drive   dac_bridge out_low=0 out_high='vdd' out_undef='vdd/2' input_load=1f t_rise=30p t_fall=30p
.model edge    dac_bridge out_low=0 out_high='vdd' out_undef='vdd/2' input_load=1f t_rise=1p t_fall=1p
.model flop    d_dff clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p
.model capture d_dff clk_delay={t_ret-1p} set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p
.model toggle  d_tff clk_delay=3p set_delay=3p reset_delay=3p ic=0 rise_delay=3p fall_delay=3p
.model flip    d_inverter rise_delay=1p fall_delay=1p
* Each fitted delay is shortened by the bridges, flops and output edges already in its path,
* so the node crosses at the time the transistor run measured.
.model late    d_buffer rise_delay={t_ref-2p} fall_delay={t_ref-2p}
.model late0   d_buffer rise_delay={t_ck0-1p} fall_delay={t_ck0-1p}
.model late12  d_buffer rise_delay={t_ck12-1p} fall_delay={t_ck12-1p}
.model latesy  d_buffer rise_delay={t_sync-6p} fall_delay={t_sync-6p}
.model lateckr d_buffer rise_delay={t_ckr-21p} fall_delay={t_ckr-21p}

* ---------------------------------------------------------------------------------------------
* Tuning law
* ---------------------------------------------------------------------------------------------

Bcoarse ncoarse VSS V = '(V(C0) + 2*V(C1) + 4*V(C2) + 8*V(C3) + 16*V(C4)) / vdd'
Bfine nfine VSS V = '(V(F0) + 2*V(F1) + 4*V(F2) + 8*V(F3) + 7*V(F4)
+ + V(F5) + 2*V(F6) + 4*V(F7) + 8*V(F8) + 7*V(F9)
+ + V(F10) + 2*V(F11) + 4*V(F12) + 8*V(F13) + 7*V(F14)
+ + V(F15) + 2*V(F16) + 4*V(F17) + 8*V(F18) + 7*V(F19)
+ + V(F20) + 2*V(F21) + 4*V(F22) + 8*V(F23) + 7*V(F24)
+ + V(F25) + 2*V(F26) + 4*V(F27) + 8*V(F28) + 7*V(F29)
+ + V(F30) + 2*V(F31) + 4*V(F32) + 8*V(F33) + 7*V(F34)
+ + V(F35) + 2*V(F36) + 4*V(F37) + 8*V(F38) + 7*V(F39)
+ + V(F40) + 2*V(F41) + 4*V(F42) + 8*V(F43) + 7*V(F44)
+ + V(F45) + 2*V(F46) + 4*V(F47) + 8*V(F48) + 7*V(F49)
+ + V(F50) + 2*V(F51) + 4*V(F52) + 8*V(F53) + 7*V(F54)
+ + V(F55) + 2*V(F56) + 4*V(F57) + 8*V(F58) + 7*V(F59)
+ ) / vdd'

* phase deviation in cycles: dphi/dt = f - f_nom, held at zero during the operating point
Cphase dphi VSS 1p
Rphase dphi VSS 1e12
Bphase VSS dphi I = '(time > 0 ? 1p * (f_top - kc*V(ncoarse) - kf*V(nfine) - f_nom) : 0)'
Bfreq  nfreq VSS V = '(f_top - kc*V(ncoarse) - kf*V(nfine)) / 1e9'

* ---------------------------------------------------------------------------------------------
* Taps: tap j lags tap 0 by j/24 of a cycle
* ---------------------------------------------------------------------------------------------

Btap0 TAP0 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 0/24))'
Btap1 TAP1 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 1/24))'
Btap2 TAP2 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 2/24))'
Btap3 TAP3 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 3/24))'
Btap4 TAP4 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 4/24))'
Btap5 TAP5 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 5/24))'
Btap6 TAP6 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 6/24))'
Btap7 TAP7 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 7/24))'
Btap8 TAP8 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 8/24))'
Btap9 TAP9 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 9/24))'
Btap10 TAP10 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 10/24))'
Btap11 TAP11 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 11/24))'
Btap12 TAP12 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 12/24))'
Btap13 TAP13 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 13/24))'
Btap14 TAP14 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 14/24))'
Btap15 TAP15 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 15/24))'
Btap16 TAP16 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 16/24))'
Btap17 TAP17 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 17/24))'
Btap18 TAP18 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 18/24))'
Btap19 TAP19 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 19/24))'
Btap20 TAP20 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 20/24))'
Btap21 TAP21 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 21/24))'
Btap22 TAP22 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 22/24))'
Btap23 TAP23 VSS V = 'vdd/2 + swing*sin(2*pi*(f_nom*time + V(dphi) - 23/24))'

* ---------------------------------------------------------------------------------------------
* Reference, tree and samplers
* ---------------------------------------------------------------------------------------------

* The samplers decide on the sign of tap j - tap j+12 at the tree's leaf edge.
Cref REF_IN VSS 10f
aref  [REF_IN] [fref_raw] level
adly  fref_raw fref late
afl   [fref] [FL0] edge

asense0 [%vd(TAP0 TAP12)] [raw0] sense
asense1 [%vd(TAP1 TAP13)] [raw1] sense
asense2 [%vd(TAP2 TAP14)] [raw2] sense
asense3 [%vd(TAP3 TAP15)] [raw3] sense
asense4 [%vd(TAP4 TAP16)] [raw4] sense
asense5 [%vd(TAP5 TAP17)] [raw5] sense
asense6 [%vd(TAP6 TAP18)] [raw6] sense
asense7 [%vd(TAP7 TAP19)] [raw7] sense
asense8 [%vd(TAP8 TAP20)] [raw8] sense
asense9 [%vd(TAP9 TAP21)] [raw9] sense
asense10 [%vd(TAP10 TAP22)] [raw10] sense
asense11 [%vd(TAP11 TAP23)] [raw11] sense
asense12 [%vd(TAP12 TAP0)] [raw12] sense
asense13 [%vd(TAP13 TAP1)] [raw13] sense
asense14 [%vd(TAP14 TAP2)] [raw14] sense
asense15 [%vd(TAP15 TAP3)] [raw15] sense
asense16 [%vd(TAP16 TAP4)] [raw16] sense
asense17 [%vd(TAP17 TAP5)] [raw17] sense
asense18 [%vd(TAP18 TAP6)] [raw18] sense
asense19 [%vd(TAP19 TAP7)] [raw19] sense
asense20 [%vd(TAP20 TAP8)] [raw20] sense
asense21 [%vd(TAP21 TAP9)] [raw21] sense
asense22 [%vd(TAP22 TAP10)] [raw22] sense
asense23 [%vd(TAP23 TAP11)] [raw23] sense
asample0 raw0 fref null null bit0 bitb0 flop
asample1 raw1 fref null null bit1 bitb1 flop
asample2 raw2 fref null null bit2 bitb2 flop
asample3 raw3 fref null null bit3 bitb3 flop
asample4 raw4 fref null null bit4 bitb4 flop
asample5 raw5 fref null null bit5 bitb5 flop
asample6 raw6 fref null null bit6 bitb6 flop
asample7 raw7 fref null null bit7 bitb7 flop
asample8 raw8 fref null null bit8 bitb8 flop
asample9 raw9 fref null null bit9 bitb9 flop
asample10 raw10 fref null null bit10 bitb10 flop
asample11 raw11 fref null null bit11 bitb11 flop
asample12 raw12 fref null null bit12 bitb12 flop
asample13 raw13 fref null null bit13 bitb13 flop
asample14 raw14 fref null null bit14 bitb14 flop
asample15 raw15 fref null null bit15 bitb15 flop
asample16 raw16 fref null null bit16 bitb16 flop
asample17 raw17 fref null null bit17 bitb17 flop
asample18 raw18 fref null null bit18 bitb18 flop
asample19 raw19 fref null null bit19 bitb19 flop
asample20 raw20 fref null null bit20 bitb20 flop
asample21 raw21 fref null null bit21 bitb21 flop
asample22 raw22 fref null null bit22 bitb22 flop
asample23 raw23 fref null null bit23 bitb23 flop
aq [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19 bit20 bit21 bit22 bit23] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23] drive

* ---------------------------------------------------------------------------------------------
* Tap buffers and retimer
* ---------------------------------------------------------------------------------------------

ack   [%vd(TAP0 TAP12) %vd(TAP12 TAP0)] [tap0_sign tap12_sign] sense
ack0  tap0_sign  ck0  late0
ack12 tap12_sign ck12 late12

* count capture clocks: fref twice on the opposite tap's clock
aret0a  fref  ck12 null null r0a   r0ab   flop
aret0b  r0a   ck12 null null ckr0  ckr0b  capture
aret12a fref  ck0  null null r12a  r12ab  flop
aret12b r12a  ck0  null null ckr12 ckr12b capture

* synchroniser clock, a Johnson divider by four on CK0
adiv0   divn1 ck0  null null div0  div0b  flop
adiv1   div0  ck0  null null div1  div1b  flop
adivn   div1  divn1 flip
async   div1  sync latesy

* logic clock, three flops on the synchroniser clock
as1     fref  sync null null s1    s1b    flop
as2     s1    sync null null s2    s2b    flop
as3     s2    sync null null s3    s3b    flop
ackr    s3    ckr_late lateckr
ackrout [ckr_late] [CKR] drive

* ---------------------------------------------------------------------------------------------
* Ripple counters and captures
* ---------------------------------------------------------------------------------------------

ahigh one_src logic_one
.model logic_one d_pullup load=1f
ac0t0 one_src ck0 null null c0q0 c0n0 toggle
ac0t1 one_src c0n0 null null c0q1 c0n1 toggle
ac0t2 one_src c0n1 null null c0q2 c0n2 toggle
ac0t3 one_src c0n2 null null c0q3 c0n3 toggle
ac0t4 one_src c0n3 null null c0q4 c0n4 toggle
ac0t5 one_src c0n4 null null c0q5 c0n5 toggle
ac0t6 one_src c0n5 null null c0q6 c0n6 toggle
ac0t7 one_src c0n6 null null c0q7 c0n7 toggle
ac0k0 c0q0 ckr0 null null c0k0 c0kb0 flop
ac0k1 c0q1 ckr0 null null c0k1 c0kb1 flop
ac0k2 c0q2 ckr0 null null c0k2 c0kb2 flop
ac0k3 c0q3 ckr0 null null c0k3 c0kb3 flop
ac0k4 c0q4 ckr0 null null c0k4 c0kb4 flop
ac0k5 c0q5 ckr0 null null c0k5 c0kb5 flop
ac0k6 c0q6 ckr0 null null c0k6 c0kb6 flop
ac0k7 c0q7 ckr0 null null c0k7 c0kb7 flop
ac12t0 one_src ck12 null null c12q0 c12n0 toggle
ac12t1 one_src c12n0 null null c12q1 c12n1 toggle
ac12t2 one_src c12n1 null null c12q2 c12n2 toggle
ac12t3 one_src c12n2 null null c12q3 c12n3 toggle
ac12t4 one_src c12n3 null null c12q4 c12n4 toggle
ac12t5 one_src c12n4 null null c12q5 c12n5 toggle
ac12t6 one_src c12n5 null null c12q6 c12n6 toggle
ac12t7 one_src c12n6 null null c12q7 c12n7 toggle
ac12k0 c12q0 ckr12 null null c12k0 c12kb0 flop
ac12k1 c12q1 ckr12 null null c12k1 c12kb1 flop
ac12k2 c12q2 ckr12 null null c12k2 c12kb2 flop
ac12k3 c12q3 ckr12 null null c12k3 c12kb3 flop
ac12k4 c12q4 ckr12 null null c12k4 c12kb4 flop
ac12k5 c12q5 ckr12 null null c12k5 c12kb5 flop
ac12k6 c12q6 ckr12 null null c12k6 c12kb6 flop
ac12k7 c12q7 ckr12 null null c12k7 c12kb7 flop
acnt0 [c0k0 c0k1 c0k2 c0k3 c0k4 c0k5 c0k6 c0k7] [CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7] drive
acnt12 [c12k0 c12k1 c12k2 c12k3 c12k4 c12k5 c12k6 c12k7] [CNT12_0 CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7] drive

* ---------------------------------------------------------------------------------------------
* Output at divide by 1
* ---------------------------------------------------------------------------------------------

aout [ck0] [CLK_OUT] drive

.ends pll_behavioural
