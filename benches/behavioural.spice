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

* code sums by linear transconductances into 1 ohm: an expression of the 65 code pins
* would be evaluated with its 65 derivatives at every iteration
Rcoarse ncoarse VSS 1
Gc0 VSS ncoarse C0 VSS {1/vdd}
Gc1 VSS ncoarse C1 VSS {2/vdd}
Gc2 VSS ncoarse C2 VSS {4/vdd}
Gc3 VSS ncoarse C3 VSS {8/vdd}
Gc4 VSS ncoarse C4 VSS {16/vdd}
Rfine nfine VSS 1
Gf0 VSS nfine F0 VSS {1/vdd}
Gf1 VSS nfine F1 VSS {2/vdd}
Gf2 VSS nfine F2 VSS {4/vdd}
Gf3 VSS nfine F3 VSS {8/vdd}
Gf4 VSS nfine F4 VSS {7/vdd}
Gf5 VSS nfine F5 VSS {1/vdd}
Gf6 VSS nfine F6 VSS {2/vdd}
Gf7 VSS nfine F7 VSS {4/vdd}
Gf8 VSS nfine F8 VSS {8/vdd}
Gf9 VSS nfine F9 VSS {7/vdd}
Gf10 VSS nfine F10 VSS {1/vdd}
Gf11 VSS nfine F11 VSS {2/vdd}
Gf12 VSS nfine F12 VSS {4/vdd}
Gf13 VSS nfine F13 VSS {8/vdd}
Gf14 VSS nfine F14 VSS {7/vdd}
Gf15 VSS nfine F15 VSS {1/vdd}
Gf16 VSS nfine F16 VSS {2/vdd}
Gf17 VSS nfine F17 VSS {4/vdd}
Gf18 VSS nfine F18 VSS {8/vdd}
Gf19 VSS nfine F19 VSS {7/vdd}
Gf20 VSS nfine F20 VSS {1/vdd}
Gf21 VSS nfine F21 VSS {2/vdd}
Gf22 VSS nfine F22 VSS {4/vdd}
Gf23 VSS nfine F23 VSS {8/vdd}
Gf24 VSS nfine F24 VSS {7/vdd}
Gf25 VSS nfine F25 VSS {1/vdd}
Gf26 VSS nfine F26 VSS {2/vdd}
Gf27 VSS nfine F27 VSS {4/vdd}
Gf28 VSS nfine F28 VSS {8/vdd}
Gf29 VSS nfine F29 VSS {7/vdd}
Gf30 VSS nfine F30 VSS {1/vdd}
Gf31 VSS nfine F31 VSS {2/vdd}
Gf32 VSS nfine F32 VSS {4/vdd}
Gf33 VSS nfine F33 VSS {8/vdd}
Gf34 VSS nfine F34 VSS {7/vdd}
Gf35 VSS nfine F35 VSS {1/vdd}
Gf36 VSS nfine F36 VSS {2/vdd}
Gf37 VSS nfine F37 VSS {4/vdd}
Gf38 VSS nfine F38 VSS {8/vdd}
Gf39 VSS nfine F39 VSS {7/vdd}
Gf40 VSS nfine F40 VSS {1/vdd}
Gf41 VSS nfine F41 VSS {2/vdd}
Gf42 VSS nfine F42 VSS {4/vdd}
Gf43 VSS nfine F43 VSS {8/vdd}
Gf44 VSS nfine F44 VSS {7/vdd}
Gf45 VSS nfine F45 VSS {1/vdd}
Gf46 VSS nfine F46 VSS {2/vdd}
Gf47 VSS nfine F47 VSS {4/vdd}
Gf48 VSS nfine F48 VSS {8/vdd}
Gf49 VSS nfine F49 VSS {7/vdd}
Gf50 VSS nfine F50 VSS {1/vdd}
Gf51 VSS nfine F51 VSS {2/vdd}
Gf52 VSS nfine F52 VSS {4/vdd}
Gf53 VSS nfine F53 VSS {8/vdd}
Gf54 VSS nfine F54 VSS {7/vdd}
Gf55 VSS nfine F55 VSS {1/vdd}
Gf56 VSS nfine F56 VSS {2/vdd}
Gf57 VSS nfine F57 VSS {4/vdd}
Gf58 VSS nfine F58 VSS {8/vdd}
Gf59 VSS nfine F59 VSS {7/vdd}

* phase deviation in cycles: dphi/dt = f - f_nom, held at zero during the operating point
Cphase dphi VSS 1p
Rphase dphi VSS 1e12
Bphase VSS dphi I = '(time > 0 ? 1p * (f_top - kc*V(ncoarse) - kf*V(nfine) - f_nom) : 0)'
Bfreq  nfreq VSS V = '(f_top - kc*V(ncoarse) - kf*V(nfine)) / 1e9'

* ---------------------------------------------------------------------------------------------
* Taps: tap j lags tap 0 by j/24 of a cycle
* ---------------------------------------------------------------------------------------------

* The samplers read tap j - tap j+12 only, so the level holds those twelve differences and
* builds taps 0 and 12 from the first.
Bdiff0 dtap0 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 0/24))'
Bdiff1 dtap1 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 1/24))'
Bdiff2 dtap2 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 2/24))'
Bdiff3 dtap3 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 3/24))'
Bdiff4 dtap4 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 4/24))'
Bdiff5 dtap5 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 5/24))'
Bdiff6 dtap6 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 6/24))'
Bdiff7 dtap7 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 7/24))'
Bdiff8 dtap8 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 8/24))'
Bdiff9 dtap9 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 9/24))'
Bdiff10 dtap10 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 10/24))'
Bdiff11 dtap11 VSS V = '2*swing*sin(2*pi*(f_nom*time + V(dphi) - 11/24))'
Vmid mid VSS {vdd/2}
Etap0 TAP0 mid dtap0 VSS 0.5
Etap12 TAP12 mid dtap0 VSS -0.5

* ---------------------------------------------------------------------------------------------
* Reference, tree and samplers
* ---------------------------------------------------------------------------------------------

* Sampler j decides on the sign of tap j - tap j+12 at the tree's leaf edge, and sampler j+12
* on the opposite sign, so one flop gives both bits.
Cref REF_IN VSS 10f
aref  [REF_IN] [fref_raw] level
adly  fref_raw fref late
afl   [fref] [FL0] edge

asense0 [dtap0] [raw0] sense
asense1 [dtap1] [raw1] sense
asense2 [dtap2] [raw2] sense
asense3 [dtap3] [raw3] sense
asense4 [dtap4] [raw4] sense
asense5 [dtap5] [raw5] sense
asense6 [dtap6] [raw6] sense
asense7 [dtap7] [raw7] sense
asense8 [dtap8] [raw8] sense
asense9 [dtap9] [raw9] sense
asense10 [dtap10] [raw10] sense
asense11 [dtap11] [raw11] sense
asample0 raw0 fref null null bit0 bit12 flop
asample1 raw1 fref null null bit1 bit13 flop
asample2 raw2 fref null null bit2 bit14 flop
asample3 raw3 fref null null bit3 bit15 flop
asample4 raw4 fref null null bit4 bit16 flop
asample5 raw5 fref null null bit5 bit17 flop
asample6 raw6 fref null null bit6 bit18 flop
asample7 raw7 fref null null bit7 bit19 flop
asample8 raw8 fref null null bit8 bit20 flop
asample9 raw9 fref null null bit9 bit21 flop
asample10 raw10 fref null null bit10 bit22 flop
asample11 raw11 fref null null bit11 bit23 flop
aq [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19 bit20 bit21 bit22 bit23] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23] drive

* ---------------------------------------------------------------------------------------------
* Tap buffers and retimer
* ---------------------------------------------------------------------------------------------

ack   [dtap0 %vd(VSS dtap0)] [tap0_sign tap12_sign] sense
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

* ---------------------------------------------------------------------------------------------
* Hybrid level: behavioural oscillator and counters, transistor TDC, tap buffers and retimer
* ---------------------------------------------------------------------------------------------
* The taps are ideal sines at the mid level and swing that the probe run measures on tap 0, so
* the samplers' kickback and load do not reach the oscillator. The tap clocks carry their wire
* loads only, not the counter's and the divider's inputs.

.subckt pll_hybrid REF_IN CLK_OUT CKR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23
+ CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7 CNT12_0 CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7
+ C0 C1 C2 C3 C4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19
+ F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39
+ F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59
+ EN AMP0 AMP1 AMP2 MODE1 MODE0 OUT_EN
+ VDD_RING VDD_BIAS VDD_TAP VDD_REF VDD_TDC VDD_CNT VDD_OUT VSS
+ f_top=2.672e9 kc=17e6 kf=125e3 f_nom=2.4e9 swing=0.6 tap_mid=0.9

.model level   adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1p fall_delay=1p
.model drive   dac_bridge out_low=0 out_high='vdd' out_undef='vdd/2' input_load=1f t_rise=30p t_fall=30p
.model flop    d_dff clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p
.model toggle  d_tff clk_delay=3p set_delay=3p reset_delay=3p ic=0 rise_delay=3p fall_delay=3p

* tuning law
* code sums by linear transconductances into 1 ohm: an expression of the 65 code pins
* would be evaluated with its 65 derivatives at every iteration
Rcoarse ncoarse VSS 1
Gc0 VSS ncoarse C0 VSS {1/vdd}
Gc1 VSS ncoarse C1 VSS {2/vdd}
Gc2 VSS ncoarse C2 VSS {4/vdd}
Gc3 VSS ncoarse C3 VSS {8/vdd}
Gc4 VSS ncoarse C4 VSS {16/vdd}
Rfine nfine VSS 1
Gf0 VSS nfine F0 VSS {1/vdd}
Gf1 VSS nfine F1 VSS {2/vdd}
Gf2 VSS nfine F2 VSS {4/vdd}
Gf3 VSS nfine F3 VSS {8/vdd}
Gf4 VSS nfine F4 VSS {7/vdd}
Gf5 VSS nfine F5 VSS {1/vdd}
Gf6 VSS nfine F6 VSS {2/vdd}
Gf7 VSS nfine F7 VSS {4/vdd}
Gf8 VSS nfine F8 VSS {8/vdd}
Gf9 VSS nfine F9 VSS {7/vdd}
Gf10 VSS nfine F10 VSS {1/vdd}
Gf11 VSS nfine F11 VSS {2/vdd}
Gf12 VSS nfine F12 VSS {4/vdd}
Gf13 VSS nfine F13 VSS {8/vdd}
Gf14 VSS nfine F14 VSS {7/vdd}
Gf15 VSS nfine F15 VSS {1/vdd}
Gf16 VSS nfine F16 VSS {2/vdd}
Gf17 VSS nfine F17 VSS {4/vdd}
Gf18 VSS nfine F18 VSS {8/vdd}
Gf19 VSS nfine F19 VSS {7/vdd}
Gf20 VSS nfine F20 VSS {1/vdd}
Gf21 VSS nfine F21 VSS {2/vdd}
Gf22 VSS nfine F22 VSS {4/vdd}
Gf23 VSS nfine F23 VSS {8/vdd}
Gf24 VSS nfine F24 VSS {7/vdd}
Gf25 VSS nfine F25 VSS {1/vdd}
Gf26 VSS nfine F26 VSS {2/vdd}
Gf27 VSS nfine F27 VSS {4/vdd}
Gf28 VSS nfine F28 VSS {8/vdd}
Gf29 VSS nfine F29 VSS {7/vdd}
Gf30 VSS nfine F30 VSS {1/vdd}
Gf31 VSS nfine F31 VSS {2/vdd}
Gf32 VSS nfine F32 VSS {4/vdd}
Gf33 VSS nfine F33 VSS {8/vdd}
Gf34 VSS nfine F34 VSS {7/vdd}
Gf35 VSS nfine F35 VSS {1/vdd}
Gf36 VSS nfine F36 VSS {2/vdd}
Gf37 VSS nfine F37 VSS {4/vdd}
Gf38 VSS nfine F38 VSS {8/vdd}
Gf39 VSS nfine F39 VSS {7/vdd}
Gf40 VSS nfine F40 VSS {1/vdd}
Gf41 VSS nfine F41 VSS {2/vdd}
Gf42 VSS nfine F42 VSS {4/vdd}
Gf43 VSS nfine F43 VSS {8/vdd}
Gf44 VSS nfine F44 VSS {7/vdd}
Gf45 VSS nfine F45 VSS {1/vdd}
Gf46 VSS nfine F46 VSS {2/vdd}
Gf47 VSS nfine F47 VSS {4/vdd}
Gf48 VSS nfine F48 VSS {8/vdd}
Gf49 VSS nfine F49 VSS {7/vdd}
Gf50 VSS nfine F50 VSS {1/vdd}
Gf51 VSS nfine F51 VSS {2/vdd}
Gf52 VSS nfine F52 VSS {4/vdd}
Gf53 VSS nfine F53 VSS {8/vdd}
Gf54 VSS nfine F54 VSS {7/vdd}
Gf55 VSS nfine F55 VSS {1/vdd}
Gf56 VSS nfine F56 VSS {2/vdd}
Gf57 VSS nfine F57 VSS {4/vdd}
Gf58 VSS nfine F58 VSS {8/vdd}
Gf59 VSS nfine F59 VSS {7/vdd}

* phase deviation in cycles: dphi/dt = f - f_nom, held at zero during the operating point
Cphase dphi VSS 1p
Rphase dphi VSS 1e12
Bphase VSS dphi I = '(time > 0 ? 1p * (f_top - kc*V(ncoarse) - kf*V(nfine) - f_nom) : 0)'
Bfreq  nfreq VSS V = '(f_top - kc*V(ncoarse) - kf*V(nfine)) / 1e9'


* taps
Btap0 TAP0 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 0/24))'
Btap1 TAP1 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 1/24))'
Btap2 TAP2 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 2/24))'
Btap3 TAP3 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 3/24))'
Btap4 TAP4 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 4/24))'
Btap5 TAP5 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 5/24))'
Btap6 TAP6 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 6/24))'
Btap7 TAP7 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 7/24))'
Btap8 TAP8 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 8/24))'
Btap9 TAP9 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 9/24))'
Btap10 TAP10 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 10/24))'
Btap11 TAP11 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 11/24))'
Btap12 TAP12 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 12/24))'
Btap13 TAP13 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 13/24))'
Btap14 TAP14 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 14/24))'
Btap15 TAP15 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 15/24))'
Btap16 TAP16 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 16/24))'
Btap17 TAP17 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 17/24))'
Btap18 TAP18 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 18/24))'
Btap19 TAP19 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 19/24))'
Btap20 TAP20 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 20/24))'
Btap21 TAP21 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 21/24))'
Btap22 TAP22 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 22/24))'
Btap23 TAP23 VSS V = 'tap_mid + swing*sin(2*pi*(f_nom*time + V(dphi) - 23/24))'

* reference, tree and samplers
xref    REF_IN FREF  VDD_REF VSS  refbuf
xtdc TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 FREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13
+ Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 FL0 FL12 VDD_TDC VSS tdc

* tap buffers and matched loads
xbuf0   TAP0   TAP12  CK0   VDD_TAP VSS  tapbuf
xbuf12  TAP12  TAP0   CK12  VDD_TAP VSS  tapbuf
xload1 TAP1 VDD_TAP VSS tapload
xload2 TAP2 VDD_TAP VSS tapload
xload3 TAP3 VDD_TAP VSS tapload
xload4 TAP4 VDD_TAP VSS tapload
xload5 TAP5 VDD_TAP VSS tapload
xload6 TAP6 VDD_TAP VSS tapload
xload7 TAP7 VDD_TAP VSS tapload
xload8 TAP8 VDD_TAP VSS tapload
xload9 TAP9 VDD_TAP VSS tapload
xload10 TAP10 VDD_TAP VSS tapload
xload11 TAP11 VDD_TAP VSS tapload
xload13 TAP13 VDD_TAP VSS tapload
xload14 TAP14 VDD_TAP VSS tapload
xload15 TAP15 VDD_TAP VSS tapload
xload16 TAP16 VDD_TAP VSS tapload
xload17 TAP17 VDD_TAP VSS tapload
xload18 TAP18 VDD_TAP VSS tapload
xload19 TAP19 VDD_TAP VSS tapload
xload20 TAP20 VDD_TAP VSS tapload
xload21 TAP21 VDD_TAP VSS tapload
xload22 TAP22 VDD_TAP VSS tapload
xload23 TAP23 VDD_TAP VSS tapload

* retimer and logic clock
xret    FL0 FL12 CK0 CK12 CKR0 CKR12 CKR VDD_CNT VSS  retimer
ackd    [CK0 CK12 CKR0 CKR12] [ck0_d ck12_d ckr0_d ckr12_d] level

* ripple counters and captures
ahigh one_src logic_one
.model logic_one d_pullup load=1f
ac0t0 one_src ck0_d null null c0q0 c0n0 toggle
ac0t1 one_src c0n0 null null c0q1 c0n1 toggle
ac0t2 one_src c0n1 null null c0q2 c0n2 toggle
ac0t3 one_src c0n2 null null c0q3 c0n3 toggle
ac0t4 one_src c0n3 null null c0q4 c0n4 toggle
ac0t5 one_src c0n4 null null c0q5 c0n5 toggle
ac0t6 one_src c0n5 null null c0q6 c0n6 toggle
ac0t7 one_src c0n6 null null c0q7 c0n7 toggle
ac0k0 c0q0 ckr0_d null null c0k0 c0kb0 flop
ac0k1 c0q1 ckr0_d null null c0k1 c0kb1 flop
ac0k2 c0q2 ckr0_d null null c0k2 c0kb2 flop
ac0k3 c0q3 ckr0_d null null c0k3 c0kb3 flop
ac0k4 c0q4 ckr0_d null null c0k4 c0kb4 flop
ac0k5 c0q5 ckr0_d null null c0k5 c0kb5 flop
ac0k6 c0q6 ckr0_d null null c0k6 c0kb6 flop
ac0k7 c0q7 ckr0_d null null c0k7 c0kb7 flop
ac12t0 one_src ck12_d null null c12q0 c12n0 toggle
ac12t1 one_src c12n0 null null c12q1 c12n1 toggle
ac12t2 one_src c12n1 null null c12q2 c12n2 toggle
ac12t3 one_src c12n2 null null c12q3 c12n3 toggle
ac12t4 one_src c12n3 null null c12q4 c12n4 toggle
ac12t5 one_src c12n4 null null c12q5 c12n5 toggle
ac12t6 one_src c12n5 null null c12q6 c12n6 toggle
ac12t7 one_src c12n6 null null c12q7 c12n7 toggle
ac12k0 c12q0 ckr12_d null null c12k0 c12kb0 flop
ac12k1 c12q1 ckr12_d null null c12k1 c12kb1 flop
ac12k2 c12q2 ckr12_d null null c12k2 c12kb2 flop
ac12k3 c12q3 ckr12_d null null c12k3 c12kb3 flop
ac12k4 c12q4 ckr12_d null null c12k4 c12kb4 flop
ac12k5 c12q5 ckr12_d null null c12k5 c12kb5 flop
ac12k6 c12q6 ckr12_d null null c12k6 c12kb6 flop
ac12k7 c12q7 ckr12_d null null c12k7 c12kb7 flop
acnt0 [c0k0 c0k1 c0k2 c0k3 c0k4 c0k5 c0k6 c0k7] [CNT0_0 CNT0_1 CNT0_2 CNT0_3 CNT0_4 CNT0_5 CNT0_6 CNT0_7] drive
acnt12 [c12k0 c12k1 c12k2 c12k3 c12k4 c12k5 c12k6 c12k7] [CNT12_0 CNT12_1 CNT12_2 CNT12_3 CNT12_4 CNT12_5 CNT12_6 CNT12_7] drive


* output at divide by 1
aout [ck0_d] [CLK_OUT] drive

* wire loads
cwck0   CK0    VSS  10f  $ wire load as in pll_analog
cwck12  CK12   VSS  10f  $ wire load as in pll_analog
cwfref  FREF   VSS  15f  $ wire load as in pll_analog
cwfl0   FL0    VSS  5f   $ wire load as in pll_analog
cwfl12  FL12   VSS  5f   $ wire load as in pll_analog
cwckr0  CKR0   VSS  3f   $ wire load as in pll_analog
cwckr12 CKR12  VSS  3f   $ wire load as in pll_analog
cwq0    Q0     VSS  10f  $ wire load as in pll_analog
cwq1    Q1     VSS  10f  $ wire load as in pll_analog
cwq2    Q2     VSS  10f  $ wire load as in pll_analog
cwq3    Q3     VSS  10f  $ wire load as in pll_analog
cwq4    Q4     VSS  10f  $ wire load as in pll_analog
cwq5    Q5     VSS  10f  $ wire load as in pll_analog
cwq6    Q6     VSS  10f  $ wire load as in pll_analog
cwq7    Q7     VSS  10f  $ wire load as in pll_analog
cwq8    Q8     VSS  10f  $ wire load as in pll_analog
cwq9    Q9     VSS  10f  $ wire load as in pll_analog
cwq10    Q10     VSS  10f  $ wire load as in pll_analog
cwq11    Q11     VSS  10f  $ wire load as in pll_analog
cwq12    Q12     VSS  10f  $ wire load as in pll_analog
cwq13    Q13     VSS  10f  $ wire load as in pll_analog
cwq14    Q14     VSS  10f  $ wire load as in pll_analog
cwq15    Q15     VSS  10f  $ wire load as in pll_analog
cwq16    Q16     VSS  10f  $ wire load as in pll_analog
cwq17    Q17     VSS  10f  $ wire load as in pll_analog
cwq18    Q18     VSS  10f  $ wire load as in pll_analog
cwq19    Q19     VSS  10f  $ wire load as in pll_analog
cwq20    Q20     VSS  10f  $ wire load as in pll_analog
cwq21    Q21     VSS  10f  $ wire load as in pll_analog
cwq22    Q22     VSS  10f  $ wire load as in pll_analog
cwq23    Q23     VSS  10f  $ wire load as in pll_analog
.ends pll_hybrid
