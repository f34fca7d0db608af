* Edge skew of nand2_1, aoi21_1, mfa_1, ama1_1 and ama4_1 at 6 fF
*
* Each instance drives one arc in one sensitising side state, and has its own
* input sources. The switching input is a straight ramp from 0 to vdd in {ramp},
* 83.33 ps here (50 ps from 20 % to 80 %), rising at 0.2 ns and falling 1.3 ns after
* it reaches vdd. The range rows of the specification and wamul size set ramp and
* cload to other values with later .param cards. Delays are
* taken at vdd/2. tplh is the delay to the rising output and tphl to the falling
* one, whichever input edge causes it. An arc takes each edge at its slowest side
* state. Its skew is abs(tplh - tphl) over the mean of the two, in percent.
*
* nand2_1 and aoi21_1 are negative unate, so their output first falls and then
* rises. mfa_1 has one arc per input, output and sense. COUT follows each input
* where the other two differ. SUM follows the input where the other two are equal
* (positive sense) and opposes it where they differ (negative sense). Both outputs
* of every adder instance carry {cload}. ama1_1 and ama4_1 have only the arcs and
* senses that their truth tables give (ama4_1 has no B or CIN arc to COUT). The adder
* sections were written by benches/skew_sections.py.

.param vdd=1.8
.param ramp=83.333p
.param cload=6f

* supply
vsupply vpwr 0 {vdd}

* nand2_1, arc A, B = 1
vnand2_1_a_s1_a nand2_1_a_s1_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vnand2_1_a_s1_b nand2_1_a_s1_b 0 {vdd}
xnand2_1_a_s1 nand2_1_a_s1_a nand2_1_a_s1_b 0 0 vpwr vpwr nand2_1_a_s1_y nand2_1
cnand2_1_a_s1 nand2_1_a_s1_y 0 {cload}
.meas tran nand2_1_a_s1_tphl trig v(nand2_1_a_s1_a) val={vdd/2} rise=1 targ v(nand2_1_a_s1_y) val={vdd/2} fall=1
.meas tran nand2_1_a_s1_tplh trig v(nand2_1_a_s1_a) val={vdd/2} fall=1 targ v(nand2_1_a_s1_y) val={vdd/2} rise=1

* nand2_1, arc B, A = 1
vnand2_1_b_s1_a nand2_1_b_s1_a 0 {vdd}
vnand2_1_b_s1_b nand2_1_b_s1_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xnand2_1_b_s1 nand2_1_b_s1_a nand2_1_b_s1_b 0 0 vpwr vpwr nand2_1_b_s1_y nand2_1
cnand2_1_b_s1 nand2_1_b_s1_y 0 {cload}
.meas tran nand2_1_b_s1_tphl trig v(nand2_1_b_s1_b) val={vdd/2} rise=1 targ v(nand2_1_b_s1_y) val={vdd/2} fall=1
.meas tran nand2_1_b_s1_tplh trig v(nand2_1_b_s1_b) val={vdd/2} fall=1 targ v(nand2_1_b_s1_y) val={vdd/2} rise=1

* nand2_1 arcs and worst skew
.meas tran nand2_1_a_tphl param='nand2_1_a_s1_tphl'
.meas tran nand2_1_a_tplh param='nand2_1_a_s1_tplh'
.meas tran nand2_1_a_skew_pct param='200*abs(nand2_1_a_tplh-nand2_1_a_tphl)/(nand2_1_a_tplh+nand2_1_a_tphl)'
.meas tran nand2_1_b_tphl param='nand2_1_b_s1_tphl'
.meas tran nand2_1_b_tplh param='nand2_1_b_s1_tplh'
.meas tran nand2_1_b_skew_pct param='200*abs(nand2_1_b_tplh-nand2_1_b_tphl)/(nand2_1_b_tplh+nand2_1_b_tphl)'
.meas tran nand2_1_worst_pct param='max(nand2_1_a_skew_pct,nand2_1_b_skew_pct)'

* aoi21_1, arc A1, A2 = 1 and B1 = 0
vaoi21_1_a1_s10_a1 aoi21_1_a1_s10_a1 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vaoi21_1_a1_s10_a2 aoi21_1_a1_s10_a2 0 {vdd}
vaoi21_1_a1_s10_b1 aoi21_1_a1_s10_b1 0 0
xaoi21_1_a1_s10 aoi21_1_a1_s10_a1 aoi21_1_a1_s10_a2 aoi21_1_a1_s10_b1 0 0 vpwr vpwr aoi21_1_a1_s10_y aoi21_1
caoi21_1_a1_s10 aoi21_1_a1_s10_y 0 {cload}
.meas tran aoi21_1_a1_s10_tphl trig v(aoi21_1_a1_s10_a1) val={vdd/2} rise=1 targ v(aoi21_1_a1_s10_y) val={vdd/2} fall=1
.meas tran aoi21_1_a1_s10_tplh trig v(aoi21_1_a1_s10_a1) val={vdd/2} fall=1 targ v(aoi21_1_a1_s10_y) val={vdd/2} rise=1

* aoi21_1, arc A2, A1 = 1 and B1 = 0
vaoi21_1_a2_s10_a1 aoi21_1_a2_s10_a1 0 {vdd}
vaoi21_1_a2_s10_a2 aoi21_1_a2_s10_a2 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vaoi21_1_a2_s10_b1 aoi21_1_a2_s10_b1 0 0
xaoi21_1_a2_s10 aoi21_1_a2_s10_a1 aoi21_1_a2_s10_a2 aoi21_1_a2_s10_b1 0 0 vpwr vpwr aoi21_1_a2_s10_y aoi21_1
caoi21_1_a2_s10 aoi21_1_a2_s10_y 0 {cload}
.meas tran aoi21_1_a2_s10_tphl trig v(aoi21_1_a2_s10_a2) val={vdd/2} rise=1 targ v(aoi21_1_a2_s10_y) val={vdd/2} fall=1
.meas tran aoi21_1_a2_s10_tplh trig v(aoi21_1_a2_s10_a2) val={vdd/2} fall=1 targ v(aoi21_1_a2_s10_y) val={vdd/2} rise=1

* aoi21_1, arc B1, A1 = 0 and A2 = 0
vaoi21_1_b1_s00_a1 aoi21_1_b1_s00_a1 0 0
vaoi21_1_b1_s00_a2 aoi21_1_b1_s00_a2 0 0
vaoi21_1_b1_s00_b1 aoi21_1_b1_s00_b1 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xaoi21_1_b1_s00 aoi21_1_b1_s00_a1 aoi21_1_b1_s00_a2 aoi21_1_b1_s00_b1 0 0 vpwr vpwr aoi21_1_b1_s00_y aoi21_1
caoi21_1_b1_s00 aoi21_1_b1_s00_y 0 {cload}
.meas tran aoi21_1_b1_s00_tphl trig v(aoi21_1_b1_s00_b1) val={vdd/2} rise=1 targ v(aoi21_1_b1_s00_y) val={vdd/2} fall=1
.meas tran aoi21_1_b1_s00_tplh trig v(aoi21_1_b1_s00_b1) val={vdd/2} fall=1 targ v(aoi21_1_b1_s00_y) val={vdd/2} rise=1

* aoi21_1, arc B1, A1 = 0 and A2 = 1
vaoi21_1_b1_s01_a1 aoi21_1_b1_s01_a1 0 0
vaoi21_1_b1_s01_a2 aoi21_1_b1_s01_a2 0 {vdd}
vaoi21_1_b1_s01_b1 aoi21_1_b1_s01_b1 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xaoi21_1_b1_s01 aoi21_1_b1_s01_a1 aoi21_1_b1_s01_a2 aoi21_1_b1_s01_b1 0 0 vpwr vpwr aoi21_1_b1_s01_y aoi21_1
caoi21_1_b1_s01 aoi21_1_b1_s01_y 0 {cload}
.meas tran aoi21_1_b1_s01_tphl trig v(aoi21_1_b1_s01_b1) val={vdd/2} rise=1 targ v(aoi21_1_b1_s01_y) val={vdd/2} fall=1
.meas tran aoi21_1_b1_s01_tplh trig v(aoi21_1_b1_s01_b1) val={vdd/2} fall=1 targ v(aoi21_1_b1_s01_y) val={vdd/2} rise=1

* aoi21_1, arc B1, A1 = 1 and A2 = 0
vaoi21_1_b1_s10_a1 aoi21_1_b1_s10_a1 0 {vdd}
vaoi21_1_b1_s10_a2 aoi21_1_b1_s10_a2 0 0
vaoi21_1_b1_s10_b1 aoi21_1_b1_s10_b1 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xaoi21_1_b1_s10 aoi21_1_b1_s10_a1 aoi21_1_b1_s10_a2 aoi21_1_b1_s10_b1 0 0 vpwr vpwr aoi21_1_b1_s10_y aoi21_1
caoi21_1_b1_s10 aoi21_1_b1_s10_y 0 {cload}
.meas tran aoi21_1_b1_s10_tphl trig v(aoi21_1_b1_s10_b1) val={vdd/2} rise=1 targ v(aoi21_1_b1_s10_y) val={vdd/2} fall=1
.meas tran aoi21_1_b1_s10_tplh trig v(aoi21_1_b1_s10_b1) val={vdd/2} fall=1 targ v(aoi21_1_b1_s10_y) val={vdd/2} rise=1

* aoi21_1 arcs and worst skew
.meas tran aoi21_1_a1_tphl param='aoi21_1_a1_s10_tphl'
.meas tran aoi21_1_a1_tplh param='aoi21_1_a1_s10_tplh'
.meas tran aoi21_1_a1_skew_pct param='200*abs(aoi21_1_a1_tplh-aoi21_1_a1_tphl)/(aoi21_1_a1_tplh+aoi21_1_a1_tphl)'
.meas tran aoi21_1_a2_tphl param='aoi21_1_a2_s10_tphl'
.meas tran aoi21_1_a2_tplh param='aoi21_1_a2_s10_tplh'
.meas tran aoi21_1_a2_skew_pct param='200*abs(aoi21_1_a2_tplh-aoi21_1_a2_tphl)/(aoi21_1_a2_tplh+aoi21_1_a2_tphl)'
.meas tran aoi21_1_b1_tphl param='max(max(aoi21_1_b1_s00_tphl,aoi21_1_b1_s01_tphl),aoi21_1_b1_s10_tphl)'
.meas tran aoi21_1_b1_tplh param='max(max(aoi21_1_b1_s00_tplh,aoi21_1_b1_s01_tplh),aoi21_1_b1_s10_tplh)'
.meas tran aoi21_1_b1_skew_pct param='200*abs(aoi21_1_b1_tplh-aoi21_1_b1_tphl)/(aoi21_1_b1_tplh+aoi21_1_b1_tphl)'
.meas tran aoi21_1_worst_pct param='max(max(aoi21_1_a1_skew_pct,aoi21_1_a2_skew_pct),aoi21_1_b1_skew_pct)'

* mfa_1, arc A to COUT, B = 0 and CIN = 1
vmfa_1_a_cout_s01_a mfa_1_a_cout_s01_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_a_cout_s01_b mfa_1_a_cout_s01_b 0 0
vmfa_1_a_cout_s01_cin mfa_1_a_cout_s01_cin 0 {vdd}
xmfa_1_a_cout_s01 mfa_1_a_cout_s01_a mfa_1_a_cout_s01_b mfa_1_a_cout_s01_cin 0 0 vpwr vpwr mfa_1_a_cout_s01_cout mfa_1_a_cout_s01_sum mfa_1
cmfa_1_a_cout_s01_cout mfa_1_a_cout_s01_cout 0 {cload}
cmfa_1_a_cout_s01_sum mfa_1_a_cout_s01_sum 0 {cload}
.meas tran mfa_1_a_cout_s01_tplh trig v(mfa_1_a_cout_s01_a) val={vdd/2} rise=1 targ v(mfa_1_a_cout_s01_cout) val={vdd/2} rise=1
.meas tran mfa_1_a_cout_s01_tphl trig v(mfa_1_a_cout_s01_a) val={vdd/2} fall=1 targ v(mfa_1_a_cout_s01_cout) val={vdd/2} fall=1

* mfa_1, arc A to COUT, B = 1 and CIN = 0
vmfa_1_a_cout_s10_a mfa_1_a_cout_s10_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_a_cout_s10_b mfa_1_a_cout_s10_b 0 {vdd}
vmfa_1_a_cout_s10_cin mfa_1_a_cout_s10_cin 0 0
xmfa_1_a_cout_s10 mfa_1_a_cout_s10_a mfa_1_a_cout_s10_b mfa_1_a_cout_s10_cin 0 0 vpwr vpwr mfa_1_a_cout_s10_cout mfa_1_a_cout_s10_sum mfa_1
cmfa_1_a_cout_s10_cout mfa_1_a_cout_s10_cout 0 {cload}
cmfa_1_a_cout_s10_sum mfa_1_a_cout_s10_sum 0 {cload}
.meas tran mfa_1_a_cout_s10_tplh trig v(mfa_1_a_cout_s10_a) val={vdd/2} rise=1 targ v(mfa_1_a_cout_s10_cout) val={vdd/2} rise=1
.meas tran mfa_1_a_cout_s10_tphl trig v(mfa_1_a_cout_s10_a) val={vdd/2} fall=1 targ v(mfa_1_a_cout_s10_cout) val={vdd/2} fall=1

* mfa_1, arc A to SUM positive sense, B = 0 and CIN = 0
vmfa_1_a_sum_pos_s00_a mfa_1_a_sum_pos_s00_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_a_sum_pos_s00_b mfa_1_a_sum_pos_s00_b 0 0
vmfa_1_a_sum_pos_s00_cin mfa_1_a_sum_pos_s00_cin 0 0
xmfa_1_a_sum_pos_s00 mfa_1_a_sum_pos_s00_a mfa_1_a_sum_pos_s00_b mfa_1_a_sum_pos_s00_cin 0 0 vpwr vpwr mfa_1_a_sum_pos_s00_cout mfa_1_a_sum_pos_s00_sum mfa_1
cmfa_1_a_sum_pos_s00_cout mfa_1_a_sum_pos_s00_cout 0 {cload}
cmfa_1_a_sum_pos_s00_sum mfa_1_a_sum_pos_s00_sum 0 {cload}
.meas tran mfa_1_a_sum_pos_s00_tplh trig v(mfa_1_a_sum_pos_s00_a) val={vdd/2} rise=1 targ v(mfa_1_a_sum_pos_s00_sum) val={vdd/2} rise=1
.meas tran mfa_1_a_sum_pos_s00_tphl trig v(mfa_1_a_sum_pos_s00_a) val={vdd/2} fall=1 targ v(mfa_1_a_sum_pos_s00_sum) val={vdd/2} fall=1

* mfa_1, arc A to SUM positive sense, B = 1 and CIN = 1
vmfa_1_a_sum_pos_s11_a mfa_1_a_sum_pos_s11_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_a_sum_pos_s11_b mfa_1_a_sum_pos_s11_b 0 {vdd}
vmfa_1_a_sum_pos_s11_cin mfa_1_a_sum_pos_s11_cin 0 {vdd}
xmfa_1_a_sum_pos_s11 mfa_1_a_sum_pos_s11_a mfa_1_a_sum_pos_s11_b mfa_1_a_sum_pos_s11_cin 0 0 vpwr vpwr mfa_1_a_sum_pos_s11_cout mfa_1_a_sum_pos_s11_sum mfa_1
cmfa_1_a_sum_pos_s11_cout mfa_1_a_sum_pos_s11_cout 0 {cload}
cmfa_1_a_sum_pos_s11_sum mfa_1_a_sum_pos_s11_sum 0 {cload}
.meas tran mfa_1_a_sum_pos_s11_tplh trig v(mfa_1_a_sum_pos_s11_a) val={vdd/2} rise=1 targ v(mfa_1_a_sum_pos_s11_sum) val={vdd/2} rise=1
.meas tran mfa_1_a_sum_pos_s11_tphl trig v(mfa_1_a_sum_pos_s11_a) val={vdd/2} fall=1 targ v(mfa_1_a_sum_pos_s11_sum) val={vdd/2} fall=1

* mfa_1, arc A to SUM negative sense, B = 0 and CIN = 1
vmfa_1_a_sum_neg_s01_a mfa_1_a_sum_neg_s01_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_a_sum_neg_s01_b mfa_1_a_sum_neg_s01_b 0 0
vmfa_1_a_sum_neg_s01_cin mfa_1_a_sum_neg_s01_cin 0 {vdd}
xmfa_1_a_sum_neg_s01 mfa_1_a_sum_neg_s01_a mfa_1_a_sum_neg_s01_b mfa_1_a_sum_neg_s01_cin 0 0 vpwr vpwr mfa_1_a_sum_neg_s01_cout mfa_1_a_sum_neg_s01_sum mfa_1
cmfa_1_a_sum_neg_s01_cout mfa_1_a_sum_neg_s01_cout 0 {cload}
cmfa_1_a_sum_neg_s01_sum mfa_1_a_sum_neg_s01_sum 0 {cload}
.meas tran mfa_1_a_sum_neg_s01_tphl trig v(mfa_1_a_sum_neg_s01_a) val={vdd/2} rise=1 targ v(mfa_1_a_sum_neg_s01_sum) val={vdd/2} fall=1
.meas tran mfa_1_a_sum_neg_s01_tplh trig v(mfa_1_a_sum_neg_s01_a) val={vdd/2} fall=1 targ v(mfa_1_a_sum_neg_s01_sum) val={vdd/2} rise=1

* mfa_1, arc A to SUM negative sense, B = 1 and CIN = 0
vmfa_1_a_sum_neg_s10_a mfa_1_a_sum_neg_s10_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_a_sum_neg_s10_b mfa_1_a_sum_neg_s10_b 0 {vdd}
vmfa_1_a_sum_neg_s10_cin mfa_1_a_sum_neg_s10_cin 0 0
xmfa_1_a_sum_neg_s10 mfa_1_a_sum_neg_s10_a mfa_1_a_sum_neg_s10_b mfa_1_a_sum_neg_s10_cin 0 0 vpwr vpwr mfa_1_a_sum_neg_s10_cout mfa_1_a_sum_neg_s10_sum mfa_1
cmfa_1_a_sum_neg_s10_cout mfa_1_a_sum_neg_s10_cout 0 {cload}
cmfa_1_a_sum_neg_s10_sum mfa_1_a_sum_neg_s10_sum 0 {cload}
.meas tran mfa_1_a_sum_neg_s10_tphl trig v(mfa_1_a_sum_neg_s10_a) val={vdd/2} rise=1 targ v(mfa_1_a_sum_neg_s10_sum) val={vdd/2} fall=1
.meas tran mfa_1_a_sum_neg_s10_tplh trig v(mfa_1_a_sum_neg_s10_a) val={vdd/2} fall=1 targ v(mfa_1_a_sum_neg_s10_sum) val={vdd/2} rise=1

* mfa_1, arc B to COUT, A = 0 and CIN = 1
vmfa_1_b_cout_s01_a mfa_1_b_cout_s01_a 0 0
vmfa_1_b_cout_s01_b mfa_1_b_cout_s01_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_b_cout_s01_cin mfa_1_b_cout_s01_cin 0 {vdd}
xmfa_1_b_cout_s01 mfa_1_b_cout_s01_a mfa_1_b_cout_s01_b mfa_1_b_cout_s01_cin 0 0 vpwr vpwr mfa_1_b_cout_s01_cout mfa_1_b_cout_s01_sum mfa_1
cmfa_1_b_cout_s01_cout mfa_1_b_cout_s01_cout 0 {cload}
cmfa_1_b_cout_s01_sum mfa_1_b_cout_s01_sum 0 {cload}
.meas tran mfa_1_b_cout_s01_tplh trig v(mfa_1_b_cout_s01_b) val={vdd/2} rise=1 targ v(mfa_1_b_cout_s01_cout) val={vdd/2} rise=1
.meas tran mfa_1_b_cout_s01_tphl trig v(mfa_1_b_cout_s01_b) val={vdd/2} fall=1 targ v(mfa_1_b_cout_s01_cout) val={vdd/2} fall=1

* mfa_1, arc B to COUT, A = 1 and CIN = 0
vmfa_1_b_cout_s10_a mfa_1_b_cout_s10_a 0 {vdd}
vmfa_1_b_cout_s10_b mfa_1_b_cout_s10_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_b_cout_s10_cin mfa_1_b_cout_s10_cin 0 0
xmfa_1_b_cout_s10 mfa_1_b_cout_s10_a mfa_1_b_cout_s10_b mfa_1_b_cout_s10_cin 0 0 vpwr vpwr mfa_1_b_cout_s10_cout mfa_1_b_cout_s10_sum mfa_1
cmfa_1_b_cout_s10_cout mfa_1_b_cout_s10_cout 0 {cload}
cmfa_1_b_cout_s10_sum mfa_1_b_cout_s10_sum 0 {cload}
.meas tran mfa_1_b_cout_s10_tplh trig v(mfa_1_b_cout_s10_b) val={vdd/2} rise=1 targ v(mfa_1_b_cout_s10_cout) val={vdd/2} rise=1
.meas tran mfa_1_b_cout_s10_tphl trig v(mfa_1_b_cout_s10_b) val={vdd/2} fall=1 targ v(mfa_1_b_cout_s10_cout) val={vdd/2} fall=1

* mfa_1, arc B to SUM positive sense, A = 0 and CIN = 0
vmfa_1_b_sum_pos_s00_a mfa_1_b_sum_pos_s00_a 0 0
vmfa_1_b_sum_pos_s00_b mfa_1_b_sum_pos_s00_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_b_sum_pos_s00_cin mfa_1_b_sum_pos_s00_cin 0 0
xmfa_1_b_sum_pos_s00 mfa_1_b_sum_pos_s00_a mfa_1_b_sum_pos_s00_b mfa_1_b_sum_pos_s00_cin 0 0 vpwr vpwr mfa_1_b_sum_pos_s00_cout mfa_1_b_sum_pos_s00_sum mfa_1
cmfa_1_b_sum_pos_s00_cout mfa_1_b_sum_pos_s00_cout 0 {cload}
cmfa_1_b_sum_pos_s00_sum mfa_1_b_sum_pos_s00_sum 0 {cload}
.meas tran mfa_1_b_sum_pos_s00_tplh trig v(mfa_1_b_sum_pos_s00_b) val={vdd/2} rise=1 targ v(mfa_1_b_sum_pos_s00_sum) val={vdd/2} rise=1
.meas tran mfa_1_b_sum_pos_s00_tphl trig v(mfa_1_b_sum_pos_s00_b) val={vdd/2} fall=1 targ v(mfa_1_b_sum_pos_s00_sum) val={vdd/2} fall=1

* mfa_1, arc B to SUM positive sense, A = 1 and CIN = 1
vmfa_1_b_sum_pos_s11_a mfa_1_b_sum_pos_s11_a 0 {vdd}
vmfa_1_b_sum_pos_s11_b mfa_1_b_sum_pos_s11_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_b_sum_pos_s11_cin mfa_1_b_sum_pos_s11_cin 0 {vdd}
xmfa_1_b_sum_pos_s11 mfa_1_b_sum_pos_s11_a mfa_1_b_sum_pos_s11_b mfa_1_b_sum_pos_s11_cin 0 0 vpwr vpwr mfa_1_b_sum_pos_s11_cout mfa_1_b_sum_pos_s11_sum mfa_1
cmfa_1_b_sum_pos_s11_cout mfa_1_b_sum_pos_s11_cout 0 {cload}
cmfa_1_b_sum_pos_s11_sum mfa_1_b_sum_pos_s11_sum 0 {cload}
.meas tran mfa_1_b_sum_pos_s11_tplh trig v(mfa_1_b_sum_pos_s11_b) val={vdd/2} rise=1 targ v(mfa_1_b_sum_pos_s11_sum) val={vdd/2} rise=1
.meas tran mfa_1_b_sum_pos_s11_tphl trig v(mfa_1_b_sum_pos_s11_b) val={vdd/2} fall=1 targ v(mfa_1_b_sum_pos_s11_sum) val={vdd/2} fall=1

* mfa_1, arc B to SUM negative sense, A = 0 and CIN = 1
vmfa_1_b_sum_neg_s01_a mfa_1_b_sum_neg_s01_a 0 0
vmfa_1_b_sum_neg_s01_b mfa_1_b_sum_neg_s01_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_b_sum_neg_s01_cin mfa_1_b_sum_neg_s01_cin 0 {vdd}
xmfa_1_b_sum_neg_s01 mfa_1_b_sum_neg_s01_a mfa_1_b_sum_neg_s01_b mfa_1_b_sum_neg_s01_cin 0 0 vpwr vpwr mfa_1_b_sum_neg_s01_cout mfa_1_b_sum_neg_s01_sum mfa_1
cmfa_1_b_sum_neg_s01_cout mfa_1_b_sum_neg_s01_cout 0 {cload}
cmfa_1_b_sum_neg_s01_sum mfa_1_b_sum_neg_s01_sum 0 {cload}
.meas tran mfa_1_b_sum_neg_s01_tphl trig v(mfa_1_b_sum_neg_s01_b) val={vdd/2} rise=1 targ v(mfa_1_b_sum_neg_s01_sum) val={vdd/2} fall=1
.meas tran mfa_1_b_sum_neg_s01_tplh trig v(mfa_1_b_sum_neg_s01_b) val={vdd/2} fall=1 targ v(mfa_1_b_sum_neg_s01_sum) val={vdd/2} rise=1

* mfa_1, arc B to SUM negative sense, A = 1 and CIN = 0
vmfa_1_b_sum_neg_s10_a mfa_1_b_sum_neg_s10_a 0 {vdd}
vmfa_1_b_sum_neg_s10_b mfa_1_b_sum_neg_s10_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vmfa_1_b_sum_neg_s10_cin mfa_1_b_sum_neg_s10_cin 0 0
xmfa_1_b_sum_neg_s10 mfa_1_b_sum_neg_s10_a mfa_1_b_sum_neg_s10_b mfa_1_b_sum_neg_s10_cin 0 0 vpwr vpwr mfa_1_b_sum_neg_s10_cout mfa_1_b_sum_neg_s10_sum mfa_1
cmfa_1_b_sum_neg_s10_cout mfa_1_b_sum_neg_s10_cout 0 {cload}
cmfa_1_b_sum_neg_s10_sum mfa_1_b_sum_neg_s10_sum 0 {cload}
.meas tran mfa_1_b_sum_neg_s10_tphl trig v(mfa_1_b_sum_neg_s10_b) val={vdd/2} rise=1 targ v(mfa_1_b_sum_neg_s10_sum) val={vdd/2} fall=1
.meas tran mfa_1_b_sum_neg_s10_tplh trig v(mfa_1_b_sum_neg_s10_b) val={vdd/2} fall=1 targ v(mfa_1_b_sum_neg_s10_sum) val={vdd/2} rise=1

* mfa_1, arc CIN to COUT, A = 0 and B = 1
vmfa_1_cin_cout_s01_a mfa_1_cin_cout_s01_a 0 0
vmfa_1_cin_cout_s01_b mfa_1_cin_cout_s01_b 0 {vdd}
vmfa_1_cin_cout_s01_cin mfa_1_cin_cout_s01_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xmfa_1_cin_cout_s01 mfa_1_cin_cout_s01_a mfa_1_cin_cout_s01_b mfa_1_cin_cout_s01_cin 0 0 vpwr vpwr mfa_1_cin_cout_s01_cout mfa_1_cin_cout_s01_sum mfa_1
cmfa_1_cin_cout_s01_cout mfa_1_cin_cout_s01_cout 0 {cload}
cmfa_1_cin_cout_s01_sum mfa_1_cin_cout_s01_sum 0 {cload}
.meas tran mfa_1_cin_cout_s01_tplh trig v(mfa_1_cin_cout_s01_cin) val={vdd/2} rise=1 targ v(mfa_1_cin_cout_s01_cout) val={vdd/2} rise=1
.meas tran mfa_1_cin_cout_s01_tphl trig v(mfa_1_cin_cout_s01_cin) val={vdd/2} fall=1 targ v(mfa_1_cin_cout_s01_cout) val={vdd/2} fall=1

* mfa_1, arc CIN to COUT, A = 1 and B = 0
vmfa_1_cin_cout_s10_a mfa_1_cin_cout_s10_a 0 {vdd}
vmfa_1_cin_cout_s10_b mfa_1_cin_cout_s10_b 0 0
vmfa_1_cin_cout_s10_cin mfa_1_cin_cout_s10_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xmfa_1_cin_cout_s10 mfa_1_cin_cout_s10_a mfa_1_cin_cout_s10_b mfa_1_cin_cout_s10_cin 0 0 vpwr vpwr mfa_1_cin_cout_s10_cout mfa_1_cin_cout_s10_sum mfa_1
cmfa_1_cin_cout_s10_cout mfa_1_cin_cout_s10_cout 0 {cload}
cmfa_1_cin_cout_s10_sum mfa_1_cin_cout_s10_sum 0 {cload}
.meas tran mfa_1_cin_cout_s10_tplh trig v(mfa_1_cin_cout_s10_cin) val={vdd/2} rise=1 targ v(mfa_1_cin_cout_s10_cout) val={vdd/2} rise=1
.meas tran mfa_1_cin_cout_s10_tphl trig v(mfa_1_cin_cout_s10_cin) val={vdd/2} fall=1 targ v(mfa_1_cin_cout_s10_cout) val={vdd/2} fall=1

* mfa_1, arc CIN to SUM positive sense, A = 0 and B = 0
vmfa_1_cin_sum_pos_s00_a mfa_1_cin_sum_pos_s00_a 0 0
vmfa_1_cin_sum_pos_s00_b mfa_1_cin_sum_pos_s00_b 0 0
vmfa_1_cin_sum_pos_s00_cin mfa_1_cin_sum_pos_s00_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xmfa_1_cin_sum_pos_s00 mfa_1_cin_sum_pos_s00_a mfa_1_cin_sum_pos_s00_b mfa_1_cin_sum_pos_s00_cin 0 0 vpwr vpwr mfa_1_cin_sum_pos_s00_cout mfa_1_cin_sum_pos_s00_sum mfa_1
cmfa_1_cin_sum_pos_s00_cout mfa_1_cin_sum_pos_s00_cout 0 {cload}
cmfa_1_cin_sum_pos_s00_sum mfa_1_cin_sum_pos_s00_sum 0 {cload}
.meas tran mfa_1_cin_sum_pos_s00_tplh trig v(mfa_1_cin_sum_pos_s00_cin) val={vdd/2} rise=1 targ v(mfa_1_cin_sum_pos_s00_sum) val={vdd/2} rise=1
.meas tran mfa_1_cin_sum_pos_s00_tphl trig v(mfa_1_cin_sum_pos_s00_cin) val={vdd/2} fall=1 targ v(mfa_1_cin_sum_pos_s00_sum) val={vdd/2} fall=1

* mfa_1, arc CIN to SUM positive sense, A = 1 and B = 1
vmfa_1_cin_sum_pos_s11_a mfa_1_cin_sum_pos_s11_a 0 {vdd}
vmfa_1_cin_sum_pos_s11_b mfa_1_cin_sum_pos_s11_b 0 {vdd}
vmfa_1_cin_sum_pos_s11_cin mfa_1_cin_sum_pos_s11_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xmfa_1_cin_sum_pos_s11 mfa_1_cin_sum_pos_s11_a mfa_1_cin_sum_pos_s11_b mfa_1_cin_sum_pos_s11_cin 0 0 vpwr vpwr mfa_1_cin_sum_pos_s11_cout mfa_1_cin_sum_pos_s11_sum mfa_1
cmfa_1_cin_sum_pos_s11_cout mfa_1_cin_sum_pos_s11_cout 0 {cload}
cmfa_1_cin_sum_pos_s11_sum mfa_1_cin_sum_pos_s11_sum 0 {cload}
.meas tran mfa_1_cin_sum_pos_s11_tplh trig v(mfa_1_cin_sum_pos_s11_cin) val={vdd/2} rise=1 targ v(mfa_1_cin_sum_pos_s11_sum) val={vdd/2} rise=1
.meas tran mfa_1_cin_sum_pos_s11_tphl trig v(mfa_1_cin_sum_pos_s11_cin) val={vdd/2} fall=1 targ v(mfa_1_cin_sum_pos_s11_sum) val={vdd/2} fall=1

* mfa_1, arc CIN to SUM negative sense, A = 0 and B = 1
vmfa_1_cin_sum_neg_s01_a mfa_1_cin_sum_neg_s01_a 0 0
vmfa_1_cin_sum_neg_s01_b mfa_1_cin_sum_neg_s01_b 0 {vdd}
vmfa_1_cin_sum_neg_s01_cin mfa_1_cin_sum_neg_s01_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xmfa_1_cin_sum_neg_s01 mfa_1_cin_sum_neg_s01_a mfa_1_cin_sum_neg_s01_b mfa_1_cin_sum_neg_s01_cin 0 0 vpwr vpwr mfa_1_cin_sum_neg_s01_cout mfa_1_cin_sum_neg_s01_sum mfa_1
cmfa_1_cin_sum_neg_s01_cout mfa_1_cin_sum_neg_s01_cout 0 {cload}
cmfa_1_cin_sum_neg_s01_sum mfa_1_cin_sum_neg_s01_sum 0 {cload}
.meas tran mfa_1_cin_sum_neg_s01_tphl trig v(mfa_1_cin_sum_neg_s01_cin) val={vdd/2} rise=1 targ v(mfa_1_cin_sum_neg_s01_sum) val={vdd/2} fall=1
.meas tran mfa_1_cin_sum_neg_s01_tplh trig v(mfa_1_cin_sum_neg_s01_cin) val={vdd/2} fall=1 targ v(mfa_1_cin_sum_neg_s01_sum) val={vdd/2} rise=1

* mfa_1, arc CIN to SUM negative sense, A = 1 and B = 0
vmfa_1_cin_sum_neg_s10_a mfa_1_cin_sum_neg_s10_a 0 {vdd}
vmfa_1_cin_sum_neg_s10_b mfa_1_cin_sum_neg_s10_b 0 0
vmfa_1_cin_sum_neg_s10_cin mfa_1_cin_sum_neg_s10_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xmfa_1_cin_sum_neg_s10 mfa_1_cin_sum_neg_s10_a mfa_1_cin_sum_neg_s10_b mfa_1_cin_sum_neg_s10_cin 0 0 vpwr vpwr mfa_1_cin_sum_neg_s10_cout mfa_1_cin_sum_neg_s10_sum mfa_1
cmfa_1_cin_sum_neg_s10_cout mfa_1_cin_sum_neg_s10_cout 0 {cload}
cmfa_1_cin_sum_neg_s10_sum mfa_1_cin_sum_neg_s10_sum 0 {cload}
.meas tran mfa_1_cin_sum_neg_s10_tphl trig v(mfa_1_cin_sum_neg_s10_cin) val={vdd/2} rise=1 targ v(mfa_1_cin_sum_neg_s10_sum) val={vdd/2} fall=1
.meas tran mfa_1_cin_sum_neg_s10_tplh trig v(mfa_1_cin_sum_neg_s10_cin) val={vdd/2} fall=1 targ v(mfa_1_cin_sum_neg_s10_sum) val={vdd/2} rise=1

* mfa_1 arcs and worst skew
.meas tran mfa_1_a_cout_tplh param='max(mfa_1_a_cout_s01_tplh,mfa_1_a_cout_s10_tplh)'
.meas tran mfa_1_a_cout_tphl param='max(mfa_1_a_cout_s01_tphl,mfa_1_a_cout_s10_tphl)'
.meas tran mfa_1_a_cout_skew_pct param='200*abs(mfa_1_a_cout_tplh-mfa_1_a_cout_tphl)/(mfa_1_a_cout_tplh+mfa_1_a_cout_tphl)'
.meas tran mfa_1_a_sum_pos_tplh param='max(mfa_1_a_sum_pos_s00_tplh,mfa_1_a_sum_pos_s11_tplh)'
.meas tran mfa_1_a_sum_pos_tphl param='max(mfa_1_a_sum_pos_s00_tphl,mfa_1_a_sum_pos_s11_tphl)'
.meas tran mfa_1_a_sum_pos_skew_pct param='200*abs(mfa_1_a_sum_pos_tplh-mfa_1_a_sum_pos_tphl)/(mfa_1_a_sum_pos_tplh+mfa_1_a_sum_pos_tphl)'
.meas tran mfa_1_a_sum_neg_tplh param='max(mfa_1_a_sum_neg_s01_tplh,mfa_1_a_sum_neg_s10_tplh)'
.meas tran mfa_1_a_sum_neg_tphl param='max(mfa_1_a_sum_neg_s01_tphl,mfa_1_a_sum_neg_s10_tphl)'
.meas tran mfa_1_a_sum_neg_skew_pct param='200*abs(mfa_1_a_sum_neg_tplh-mfa_1_a_sum_neg_tphl)/(mfa_1_a_sum_neg_tplh+mfa_1_a_sum_neg_tphl)'
.meas tran mfa_1_b_cout_tplh param='max(mfa_1_b_cout_s01_tplh,mfa_1_b_cout_s10_tplh)'
.meas tran mfa_1_b_cout_tphl param='max(mfa_1_b_cout_s01_tphl,mfa_1_b_cout_s10_tphl)'
.meas tran mfa_1_b_cout_skew_pct param='200*abs(mfa_1_b_cout_tplh-mfa_1_b_cout_tphl)/(mfa_1_b_cout_tplh+mfa_1_b_cout_tphl)'
.meas tran mfa_1_b_sum_pos_tplh param='max(mfa_1_b_sum_pos_s00_tplh,mfa_1_b_sum_pos_s11_tplh)'
.meas tran mfa_1_b_sum_pos_tphl param='max(mfa_1_b_sum_pos_s00_tphl,mfa_1_b_sum_pos_s11_tphl)'
.meas tran mfa_1_b_sum_pos_skew_pct param='200*abs(mfa_1_b_sum_pos_tplh-mfa_1_b_sum_pos_tphl)/(mfa_1_b_sum_pos_tplh+mfa_1_b_sum_pos_tphl)'
.meas tran mfa_1_b_sum_neg_tplh param='max(mfa_1_b_sum_neg_s01_tplh,mfa_1_b_sum_neg_s10_tplh)'
.meas tran mfa_1_b_sum_neg_tphl param='max(mfa_1_b_sum_neg_s01_tphl,mfa_1_b_sum_neg_s10_tphl)'
.meas tran mfa_1_b_sum_neg_skew_pct param='200*abs(mfa_1_b_sum_neg_tplh-mfa_1_b_sum_neg_tphl)/(mfa_1_b_sum_neg_tplh+mfa_1_b_sum_neg_tphl)'
.meas tran mfa_1_cin_cout_tplh param='max(mfa_1_cin_cout_s01_tplh,mfa_1_cin_cout_s10_tplh)'
.meas tran mfa_1_cin_cout_tphl param='max(mfa_1_cin_cout_s01_tphl,mfa_1_cin_cout_s10_tphl)'
.meas tran mfa_1_cin_cout_skew_pct param='200*abs(mfa_1_cin_cout_tplh-mfa_1_cin_cout_tphl)/(mfa_1_cin_cout_tplh+mfa_1_cin_cout_tphl)'
.meas tran mfa_1_cin_sum_pos_tplh param='max(mfa_1_cin_sum_pos_s00_tplh,mfa_1_cin_sum_pos_s11_tplh)'
.meas tran mfa_1_cin_sum_pos_tphl param='max(mfa_1_cin_sum_pos_s00_tphl,mfa_1_cin_sum_pos_s11_tphl)'
.meas tran mfa_1_cin_sum_pos_skew_pct param='200*abs(mfa_1_cin_sum_pos_tplh-mfa_1_cin_sum_pos_tphl)/(mfa_1_cin_sum_pos_tplh+mfa_1_cin_sum_pos_tphl)'
.meas tran mfa_1_cin_sum_neg_tplh param='max(mfa_1_cin_sum_neg_s01_tplh,mfa_1_cin_sum_neg_s10_tplh)'
.meas tran mfa_1_cin_sum_neg_tphl param='max(mfa_1_cin_sum_neg_s01_tphl,mfa_1_cin_sum_neg_s10_tphl)'
.meas tran mfa_1_cin_sum_neg_skew_pct param='200*abs(mfa_1_cin_sum_neg_tplh-mfa_1_cin_sum_neg_tphl)/(mfa_1_cin_sum_neg_tplh+mfa_1_cin_sum_neg_tphl)'
.meas tran mfa_1_worst_pct param='max(max(max(max(max(max(max(max(mfa_1_a_cout_skew_pct,mfa_1_a_sum_pos_skew_pct),mfa_1_a_sum_neg_skew_pct),mfa_1_b_cout_skew_pct),mfa_1_b_sum_pos_skew_pct),mfa_1_b_sum_neg_skew_pct),mfa_1_cin_cout_skew_pct),mfa_1_cin_sum_pos_skew_pct),mfa_1_cin_sum_neg_skew_pct)'

* ama1_1, arc A to COUT, B = 0 and CIN = 1
vama1_1_a_cout_s01_a ama1_1_a_cout_s01_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_a_cout_s01_b ama1_1_a_cout_s01_b 0 0
vama1_1_a_cout_s01_cin ama1_1_a_cout_s01_cin 0 {vdd}
xama1_1_a_cout_s01 ama1_1_a_cout_s01_a ama1_1_a_cout_s01_b ama1_1_a_cout_s01_cin 0 0 vpwr vpwr ama1_1_a_cout_s01_cout ama1_1_a_cout_s01_sum ama1_1
cama1_1_a_cout_s01_cout ama1_1_a_cout_s01_cout 0 {cload}
cama1_1_a_cout_s01_sum ama1_1_a_cout_s01_sum 0 {cload}
.meas tran ama1_1_a_cout_s01_tplh trig v(ama1_1_a_cout_s01_a) val={vdd/2} rise=1 targ v(ama1_1_a_cout_s01_cout) val={vdd/2} rise=1
.meas tran ama1_1_a_cout_s01_tphl trig v(ama1_1_a_cout_s01_a) val={vdd/2} fall=1 targ v(ama1_1_a_cout_s01_cout) val={vdd/2} fall=1

* ama1_1, arc A to SUM positive sense, B = 1 and CIN = 1
vama1_1_a_sum_pos_s11_a ama1_1_a_sum_pos_s11_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_a_sum_pos_s11_b ama1_1_a_sum_pos_s11_b 0 {vdd}
vama1_1_a_sum_pos_s11_cin ama1_1_a_sum_pos_s11_cin 0 {vdd}
xama1_1_a_sum_pos_s11 ama1_1_a_sum_pos_s11_a ama1_1_a_sum_pos_s11_b ama1_1_a_sum_pos_s11_cin 0 0 vpwr vpwr ama1_1_a_sum_pos_s11_cout ama1_1_a_sum_pos_s11_sum ama1_1
cama1_1_a_sum_pos_s11_cout ama1_1_a_sum_pos_s11_cout 0 {cload}
cama1_1_a_sum_pos_s11_sum ama1_1_a_sum_pos_s11_sum 0 {cload}
.meas tran ama1_1_a_sum_pos_s11_tplh trig v(ama1_1_a_sum_pos_s11_a) val={vdd/2} rise=1 targ v(ama1_1_a_sum_pos_s11_sum) val={vdd/2} rise=1
.meas tran ama1_1_a_sum_pos_s11_tphl trig v(ama1_1_a_sum_pos_s11_a) val={vdd/2} fall=1 targ v(ama1_1_a_sum_pos_s11_sum) val={vdd/2} fall=1

* ama1_1, arc A to SUM negative sense, B = 0 and CIN = 1
vama1_1_a_sum_neg_s01_a ama1_1_a_sum_neg_s01_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_a_sum_neg_s01_b ama1_1_a_sum_neg_s01_b 0 0
vama1_1_a_sum_neg_s01_cin ama1_1_a_sum_neg_s01_cin 0 {vdd}
xama1_1_a_sum_neg_s01 ama1_1_a_sum_neg_s01_a ama1_1_a_sum_neg_s01_b ama1_1_a_sum_neg_s01_cin 0 0 vpwr vpwr ama1_1_a_sum_neg_s01_cout ama1_1_a_sum_neg_s01_sum ama1_1
cama1_1_a_sum_neg_s01_cout ama1_1_a_sum_neg_s01_cout 0 {cload}
cama1_1_a_sum_neg_s01_sum ama1_1_a_sum_neg_s01_sum 0 {cload}
.meas tran ama1_1_a_sum_neg_s01_tphl trig v(ama1_1_a_sum_neg_s01_a) val={vdd/2} rise=1 targ v(ama1_1_a_sum_neg_s01_sum) val={vdd/2} fall=1
.meas tran ama1_1_a_sum_neg_s01_tplh trig v(ama1_1_a_sum_neg_s01_a) val={vdd/2} fall=1 targ v(ama1_1_a_sum_neg_s01_sum) val={vdd/2} rise=1

* ama1_1, arc B to COUT, A = 0 and CIN = 0
vama1_1_b_cout_s00_a ama1_1_b_cout_s00_a 0 0
vama1_1_b_cout_s00_b ama1_1_b_cout_s00_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_b_cout_s00_cin ama1_1_b_cout_s00_cin 0 0
xama1_1_b_cout_s00 ama1_1_b_cout_s00_a ama1_1_b_cout_s00_b ama1_1_b_cout_s00_cin 0 0 vpwr vpwr ama1_1_b_cout_s00_cout ama1_1_b_cout_s00_sum ama1_1
cama1_1_b_cout_s00_cout ama1_1_b_cout_s00_cout 0 {cload}
cama1_1_b_cout_s00_sum ama1_1_b_cout_s00_sum 0 {cload}
.meas tran ama1_1_b_cout_s00_tplh trig v(ama1_1_b_cout_s00_b) val={vdd/2} rise=1 targ v(ama1_1_b_cout_s00_cout) val={vdd/2} rise=1
.meas tran ama1_1_b_cout_s00_tphl trig v(ama1_1_b_cout_s00_b) val={vdd/2} fall=1 targ v(ama1_1_b_cout_s00_cout) val={vdd/2} fall=1

* ama1_1, arc B to COUT, A = 0 and CIN = 1
vama1_1_b_cout_s01_a ama1_1_b_cout_s01_a 0 0
vama1_1_b_cout_s01_b ama1_1_b_cout_s01_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_b_cout_s01_cin ama1_1_b_cout_s01_cin 0 {vdd}
xama1_1_b_cout_s01 ama1_1_b_cout_s01_a ama1_1_b_cout_s01_b ama1_1_b_cout_s01_cin 0 0 vpwr vpwr ama1_1_b_cout_s01_cout ama1_1_b_cout_s01_sum ama1_1
cama1_1_b_cout_s01_cout ama1_1_b_cout_s01_cout 0 {cload}
cama1_1_b_cout_s01_sum ama1_1_b_cout_s01_sum 0 {cload}
.meas tran ama1_1_b_cout_s01_tplh trig v(ama1_1_b_cout_s01_b) val={vdd/2} rise=1 targ v(ama1_1_b_cout_s01_cout) val={vdd/2} rise=1
.meas tran ama1_1_b_cout_s01_tphl trig v(ama1_1_b_cout_s01_b) val={vdd/2} fall=1 targ v(ama1_1_b_cout_s01_cout) val={vdd/2} fall=1

* ama1_1, arc B to COUT, A = 1 and CIN = 0
vama1_1_b_cout_s10_a ama1_1_b_cout_s10_a 0 {vdd}
vama1_1_b_cout_s10_b ama1_1_b_cout_s10_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_b_cout_s10_cin ama1_1_b_cout_s10_cin 0 0
xama1_1_b_cout_s10 ama1_1_b_cout_s10_a ama1_1_b_cout_s10_b ama1_1_b_cout_s10_cin 0 0 vpwr vpwr ama1_1_b_cout_s10_cout ama1_1_b_cout_s10_sum ama1_1
cama1_1_b_cout_s10_cout ama1_1_b_cout_s10_cout 0 {cload}
cama1_1_b_cout_s10_sum ama1_1_b_cout_s10_sum 0 {cload}
.meas tran ama1_1_b_cout_s10_tplh trig v(ama1_1_b_cout_s10_b) val={vdd/2} rise=1 targ v(ama1_1_b_cout_s10_cout) val={vdd/2} rise=1
.meas tran ama1_1_b_cout_s10_tphl trig v(ama1_1_b_cout_s10_b) val={vdd/2} fall=1 targ v(ama1_1_b_cout_s10_cout) val={vdd/2} fall=1

* ama1_1, arc B to SUM positive sense, A = 1 and CIN = 1
vama1_1_b_sum_pos_s11_a ama1_1_b_sum_pos_s11_a 0 {vdd}
vama1_1_b_sum_pos_s11_b ama1_1_b_sum_pos_s11_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_b_sum_pos_s11_cin ama1_1_b_sum_pos_s11_cin 0 {vdd}
xama1_1_b_sum_pos_s11 ama1_1_b_sum_pos_s11_a ama1_1_b_sum_pos_s11_b ama1_1_b_sum_pos_s11_cin 0 0 vpwr vpwr ama1_1_b_sum_pos_s11_cout ama1_1_b_sum_pos_s11_sum ama1_1
cama1_1_b_sum_pos_s11_cout ama1_1_b_sum_pos_s11_cout 0 {cload}
cama1_1_b_sum_pos_s11_sum ama1_1_b_sum_pos_s11_sum 0 {cload}
.meas tran ama1_1_b_sum_pos_s11_tplh trig v(ama1_1_b_sum_pos_s11_b) val={vdd/2} rise=1 targ v(ama1_1_b_sum_pos_s11_sum) val={vdd/2} rise=1
.meas tran ama1_1_b_sum_pos_s11_tphl trig v(ama1_1_b_sum_pos_s11_b) val={vdd/2} fall=1 targ v(ama1_1_b_sum_pos_s11_sum) val={vdd/2} fall=1

* ama1_1, arc B to SUM negative sense, A = 0 and CIN = 1
vama1_1_b_sum_neg_s01_a ama1_1_b_sum_neg_s01_a 0 0
vama1_1_b_sum_neg_s01_b ama1_1_b_sum_neg_s01_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama1_1_b_sum_neg_s01_cin ama1_1_b_sum_neg_s01_cin 0 {vdd}
xama1_1_b_sum_neg_s01 ama1_1_b_sum_neg_s01_a ama1_1_b_sum_neg_s01_b ama1_1_b_sum_neg_s01_cin 0 0 vpwr vpwr ama1_1_b_sum_neg_s01_cout ama1_1_b_sum_neg_s01_sum ama1_1
cama1_1_b_sum_neg_s01_cout ama1_1_b_sum_neg_s01_cout 0 {cload}
cama1_1_b_sum_neg_s01_sum ama1_1_b_sum_neg_s01_sum 0 {cload}
.meas tran ama1_1_b_sum_neg_s01_tphl trig v(ama1_1_b_sum_neg_s01_b) val={vdd/2} rise=1 targ v(ama1_1_b_sum_neg_s01_sum) val={vdd/2} fall=1
.meas tran ama1_1_b_sum_neg_s01_tplh trig v(ama1_1_b_sum_neg_s01_b) val={vdd/2} fall=1 targ v(ama1_1_b_sum_neg_s01_sum) val={vdd/2} rise=1

* ama1_1, arc CIN to COUT, A = 1 and B = 0
vama1_1_cin_cout_s10_a ama1_1_cin_cout_s10_a 0 {vdd}
vama1_1_cin_cout_s10_b ama1_1_cin_cout_s10_b 0 0
vama1_1_cin_cout_s10_cin ama1_1_cin_cout_s10_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xama1_1_cin_cout_s10 ama1_1_cin_cout_s10_a ama1_1_cin_cout_s10_b ama1_1_cin_cout_s10_cin 0 0 vpwr vpwr ama1_1_cin_cout_s10_cout ama1_1_cin_cout_s10_sum ama1_1
cama1_1_cin_cout_s10_cout ama1_1_cin_cout_s10_cout 0 {cload}
cama1_1_cin_cout_s10_sum ama1_1_cin_cout_s10_sum 0 {cload}
.meas tran ama1_1_cin_cout_s10_tplh trig v(ama1_1_cin_cout_s10_cin) val={vdd/2} rise=1 targ v(ama1_1_cin_cout_s10_cout) val={vdd/2} rise=1
.meas tran ama1_1_cin_cout_s10_tphl trig v(ama1_1_cin_cout_s10_cin) val={vdd/2} fall=1 targ v(ama1_1_cin_cout_s10_cout) val={vdd/2} fall=1

* ama1_1, arc CIN to SUM, A = 0 and B = 0
vama1_1_cin_sum_s00_a ama1_1_cin_sum_s00_a 0 0
vama1_1_cin_sum_s00_b ama1_1_cin_sum_s00_b 0 0
vama1_1_cin_sum_s00_cin ama1_1_cin_sum_s00_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xama1_1_cin_sum_s00 ama1_1_cin_sum_s00_a ama1_1_cin_sum_s00_b ama1_1_cin_sum_s00_cin 0 0 vpwr vpwr ama1_1_cin_sum_s00_cout ama1_1_cin_sum_s00_sum ama1_1
cama1_1_cin_sum_s00_cout ama1_1_cin_sum_s00_cout 0 {cload}
cama1_1_cin_sum_s00_sum ama1_1_cin_sum_s00_sum 0 {cload}
.meas tran ama1_1_cin_sum_s00_tplh trig v(ama1_1_cin_sum_s00_cin) val={vdd/2} rise=1 targ v(ama1_1_cin_sum_s00_sum) val={vdd/2} rise=1
.meas tran ama1_1_cin_sum_s00_tphl trig v(ama1_1_cin_sum_s00_cin) val={vdd/2} fall=1 targ v(ama1_1_cin_sum_s00_sum) val={vdd/2} fall=1

* ama1_1, arc CIN to SUM, A = 1 and B = 1
vama1_1_cin_sum_s11_a ama1_1_cin_sum_s11_a 0 {vdd}
vama1_1_cin_sum_s11_b ama1_1_cin_sum_s11_b 0 {vdd}
vama1_1_cin_sum_s11_cin ama1_1_cin_sum_s11_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xama1_1_cin_sum_s11 ama1_1_cin_sum_s11_a ama1_1_cin_sum_s11_b ama1_1_cin_sum_s11_cin 0 0 vpwr vpwr ama1_1_cin_sum_s11_cout ama1_1_cin_sum_s11_sum ama1_1
cama1_1_cin_sum_s11_cout ama1_1_cin_sum_s11_cout 0 {cload}
cama1_1_cin_sum_s11_sum ama1_1_cin_sum_s11_sum 0 {cload}
.meas tran ama1_1_cin_sum_s11_tplh trig v(ama1_1_cin_sum_s11_cin) val={vdd/2} rise=1 targ v(ama1_1_cin_sum_s11_sum) val={vdd/2} rise=1
.meas tran ama1_1_cin_sum_s11_tphl trig v(ama1_1_cin_sum_s11_cin) val={vdd/2} fall=1 targ v(ama1_1_cin_sum_s11_sum) val={vdd/2} fall=1

* ama1_1 arcs and worst skew
.meas tran ama1_1_a_cout_tplh param='ama1_1_a_cout_s01_tplh'
.meas tran ama1_1_a_cout_tphl param='ama1_1_a_cout_s01_tphl'
.meas tran ama1_1_a_cout_skew_pct param='200*abs(ama1_1_a_cout_tplh-ama1_1_a_cout_tphl)/(ama1_1_a_cout_tplh+ama1_1_a_cout_tphl)'
.meas tran ama1_1_a_sum_pos_tplh param='ama1_1_a_sum_pos_s11_tplh'
.meas tran ama1_1_a_sum_pos_tphl param='ama1_1_a_sum_pos_s11_tphl'
.meas tran ama1_1_a_sum_pos_skew_pct param='200*abs(ama1_1_a_sum_pos_tplh-ama1_1_a_sum_pos_tphl)/(ama1_1_a_sum_pos_tplh+ama1_1_a_sum_pos_tphl)'
.meas tran ama1_1_a_sum_neg_tplh param='ama1_1_a_sum_neg_s01_tplh'
.meas tran ama1_1_a_sum_neg_tphl param='ama1_1_a_sum_neg_s01_tphl'
.meas tran ama1_1_a_sum_neg_skew_pct param='200*abs(ama1_1_a_sum_neg_tplh-ama1_1_a_sum_neg_tphl)/(ama1_1_a_sum_neg_tplh+ama1_1_a_sum_neg_tphl)'
.meas tran ama1_1_b_cout_tplh param='max(max(ama1_1_b_cout_s00_tplh,ama1_1_b_cout_s01_tplh),ama1_1_b_cout_s10_tplh)'
.meas tran ama1_1_b_cout_tphl param='max(max(ama1_1_b_cout_s00_tphl,ama1_1_b_cout_s01_tphl),ama1_1_b_cout_s10_tphl)'
.meas tran ama1_1_b_cout_skew_pct param='200*abs(ama1_1_b_cout_tplh-ama1_1_b_cout_tphl)/(ama1_1_b_cout_tplh+ama1_1_b_cout_tphl)'
.meas tran ama1_1_b_sum_pos_tplh param='ama1_1_b_sum_pos_s11_tplh'
.meas tran ama1_1_b_sum_pos_tphl param='ama1_1_b_sum_pos_s11_tphl'
.meas tran ama1_1_b_sum_pos_skew_pct param='200*abs(ama1_1_b_sum_pos_tplh-ama1_1_b_sum_pos_tphl)/(ama1_1_b_sum_pos_tplh+ama1_1_b_sum_pos_tphl)'
.meas tran ama1_1_b_sum_neg_tplh param='ama1_1_b_sum_neg_s01_tplh'
.meas tran ama1_1_b_sum_neg_tphl param='ama1_1_b_sum_neg_s01_tphl'
.meas tran ama1_1_b_sum_neg_skew_pct param='200*abs(ama1_1_b_sum_neg_tplh-ama1_1_b_sum_neg_tphl)/(ama1_1_b_sum_neg_tplh+ama1_1_b_sum_neg_tphl)'
.meas tran ama1_1_cin_cout_tplh param='ama1_1_cin_cout_s10_tplh'
.meas tran ama1_1_cin_cout_tphl param='ama1_1_cin_cout_s10_tphl'
.meas tran ama1_1_cin_cout_skew_pct param='200*abs(ama1_1_cin_cout_tplh-ama1_1_cin_cout_tphl)/(ama1_1_cin_cout_tplh+ama1_1_cin_cout_tphl)'
.meas tran ama1_1_cin_sum_tplh param='max(ama1_1_cin_sum_s00_tplh,ama1_1_cin_sum_s11_tplh)'
.meas tran ama1_1_cin_sum_tphl param='max(ama1_1_cin_sum_s00_tphl,ama1_1_cin_sum_s11_tphl)'
.meas tran ama1_1_cin_sum_skew_pct param='200*abs(ama1_1_cin_sum_tplh-ama1_1_cin_sum_tphl)/(ama1_1_cin_sum_tplh+ama1_1_cin_sum_tphl)'
.meas tran ama1_1_worst_pct param='max(max(max(max(max(max(max(ama1_1_a_cout_skew_pct,ama1_1_a_sum_pos_skew_pct),ama1_1_a_sum_neg_skew_pct),ama1_1_b_cout_skew_pct),ama1_1_b_sum_pos_skew_pct),ama1_1_b_sum_neg_skew_pct),ama1_1_cin_cout_skew_pct),ama1_1_cin_sum_skew_pct)'

* ama4_1, arc A to COUT, B = 0 and CIN = 0
vama4_1_a_cout_s00_a ama4_1_a_cout_s00_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama4_1_a_cout_s00_b ama4_1_a_cout_s00_b 0 0
vama4_1_a_cout_s00_cin ama4_1_a_cout_s00_cin 0 0
xama4_1_a_cout_s00 ama4_1_a_cout_s00_a ama4_1_a_cout_s00_b ama4_1_a_cout_s00_cin 0 0 vpwr vpwr ama4_1_a_cout_s00_cout ama4_1_a_cout_s00_sum ama4_1
cama4_1_a_cout_s00_cout ama4_1_a_cout_s00_cout 0 {cload}
cama4_1_a_cout_s00_sum ama4_1_a_cout_s00_sum 0 {cload}
.meas tran ama4_1_a_cout_s00_tplh trig v(ama4_1_a_cout_s00_a) val={vdd/2} rise=1 targ v(ama4_1_a_cout_s00_cout) val={vdd/2} rise=1
.meas tran ama4_1_a_cout_s00_tphl trig v(ama4_1_a_cout_s00_a) val={vdd/2} fall=1 targ v(ama4_1_a_cout_s00_cout) val={vdd/2} fall=1

* ama4_1, arc A to COUT, B = 0 and CIN = 1
vama4_1_a_cout_s01_a ama4_1_a_cout_s01_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama4_1_a_cout_s01_b ama4_1_a_cout_s01_b 0 0
vama4_1_a_cout_s01_cin ama4_1_a_cout_s01_cin 0 {vdd}
xama4_1_a_cout_s01 ama4_1_a_cout_s01_a ama4_1_a_cout_s01_b ama4_1_a_cout_s01_cin 0 0 vpwr vpwr ama4_1_a_cout_s01_cout ama4_1_a_cout_s01_sum ama4_1
cama4_1_a_cout_s01_cout ama4_1_a_cout_s01_cout 0 {cload}
cama4_1_a_cout_s01_sum ama4_1_a_cout_s01_sum 0 {cload}
.meas tran ama4_1_a_cout_s01_tplh trig v(ama4_1_a_cout_s01_a) val={vdd/2} rise=1 targ v(ama4_1_a_cout_s01_cout) val={vdd/2} rise=1
.meas tran ama4_1_a_cout_s01_tphl trig v(ama4_1_a_cout_s01_a) val={vdd/2} fall=1 targ v(ama4_1_a_cout_s01_cout) val={vdd/2} fall=1

* ama4_1, arc A to COUT, B = 1 and CIN = 0
vama4_1_a_cout_s10_a ama4_1_a_cout_s10_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama4_1_a_cout_s10_b ama4_1_a_cout_s10_b 0 {vdd}
vama4_1_a_cout_s10_cin ama4_1_a_cout_s10_cin 0 0
xama4_1_a_cout_s10 ama4_1_a_cout_s10_a ama4_1_a_cout_s10_b ama4_1_a_cout_s10_cin 0 0 vpwr vpwr ama4_1_a_cout_s10_cout ama4_1_a_cout_s10_sum ama4_1
cama4_1_a_cout_s10_cout ama4_1_a_cout_s10_cout 0 {cload}
cama4_1_a_cout_s10_sum ama4_1_a_cout_s10_sum 0 {cload}
.meas tran ama4_1_a_cout_s10_tplh trig v(ama4_1_a_cout_s10_a) val={vdd/2} rise=1 targ v(ama4_1_a_cout_s10_cout) val={vdd/2} rise=1
.meas tran ama4_1_a_cout_s10_tphl trig v(ama4_1_a_cout_s10_a) val={vdd/2} fall=1 targ v(ama4_1_a_cout_s10_cout) val={vdd/2} fall=1

* ama4_1, arc A to COUT, B = 1 and CIN = 1
vama4_1_a_cout_s11_a ama4_1_a_cout_s11_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama4_1_a_cout_s11_b ama4_1_a_cout_s11_b 0 {vdd}
vama4_1_a_cout_s11_cin ama4_1_a_cout_s11_cin 0 {vdd}
xama4_1_a_cout_s11 ama4_1_a_cout_s11_a ama4_1_a_cout_s11_b ama4_1_a_cout_s11_cin 0 0 vpwr vpwr ama4_1_a_cout_s11_cout ama4_1_a_cout_s11_sum ama4_1
cama4_1_a_cout_s11_cout ama4_1_a_cout_s11_cout 0 {cload}
cama4_1_a_cout_s11_sum ama4_1_a_cout_s11_sum 0 {cload}
.meas tran ama4_1_a_cout_s11_tplh trig v(ama4_1_a_cout_s11_a) val={vdd/2} rise=1 targ v(ama4_1_a_cout_s11_cout) val={vdd/2} rise=1
.meas tran ama4_1_a_cout_s11_tphl trig v(ama4_1_a_cout_s11_a) val={vdd/2} fall=1 targ v(ama4_1_a_cout_s11_cout) val={vdd/2} fall=1

* ama4_1, arc A to SUM, B = 0 and CIN = 1
vama4_1_a_sum_s01_a ama4_1_a_sum_s01_a 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama4_1_a_sum_s01_b ama4_1_a_sum_s01_b 0 0
vama4_1_a_sum_s01_cin ama4_1_a_sum_s01_cin 0 {vdd}
xama4_1_a_sum_s01 ama4_1_a_sum_s01_a ama4_1_a_sum_s01_b ama4_1_a_sum_s01_cin 0 0 vpwr vpwr ama4_1_a_sum_s01_cout ama4_1_a_sum_s01_sum ama4_1
cama4_1_a_sum_s01_cout ama4_1_a_sum_s01_cout 0 {cload}
cama4_1_a_sum_s01_sum ama4_1_a_sum_s01_sum 0 {cload}
.meas tran ama4_1_a_sum_s01_tphl trig v(ama4_1_a_sum_s01_a) val={vdd/2} rise=1 targ v(ama4_1_a_sum_s01_sum) val={vdd/2} fall=1
.meas tran ama4_1_a_sum_s01_tplh trig v(ama4_1_a_sum_s01_a) val={vdd/2} fall=1 targ v(ama4_1_a_sum_s01_sum) val={vdd/2} rise=1

* ama4_1, arc B to SUM, A = 1 and CIN = 1
vama4_1_b_sum_s11_a ama4_1_b_sum_s11_a 0 {vdd}
vama4_1_b_sum_s11_b ama4_1_b_sum_s11_b 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
vama4_1_b_sum_s11_cin ama4_1_b_sum_s11_cin 0 {vdd}
xama4_1_b_sum_s11 ama4_1_b_sum_s11_a ama4_1_b_sum_s11_b ama4_1_b_sum_s11_cin 0 0 vpwr vpwr ama4_1_b_sum_s11_cout ama4_1_b_sum_s11_sum ama4_1
cama4_1_b_sum_s11_cout ama4_1_b_sum_s11_cout 0 {cload}
cama4_1_b_sum_s11_sum ama4_1_b_sum_s11_sum 0 {cload}
.meas tran ama4_1_b_sum_s11_tplh trig v(ama4_1_b_sum_s11_b) val={vdd/2} rise=1 targ v(ama4_1_b_sum_s11_sum) val={vdd/2} rise=1
.meas tran ama4_1_b_sum_s11_tphl trig v(ama4_1_b_sum_s11_b) val={vdd/2} fall=1 targ v(ama4_1_b_sum_s11_sum) val={vdd/2} fall=1

* ama4_1, arc CIN to SUM, A = 0 and B = 0
vama4_1_cin_sum_s00_a ama4_1_cin_sum_s00_a 0 0
vama4_1_cin_sum_s00_b ama4_1_cin_sum_s00_b 0 0
vama4_1_cin_sum_s00_cin ama4_1_cin_sum_s00_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xama4_1_cin_sum_s00 ama4_1_cin_sum_s00_a ama4_1_cin_sum_s00_b ama4_1_cin_sum_s00_cin 0 0 vpwr vpwr ama4_1_cin_sum_s00_cout ama4_1_cin_sum_s00_sum ama4_1
cama4_1_cin_sum_s00_cout ama4_1_cin_sum_s00_cout 0 {cload}
cama4_1_cin_sum_s00_sum ama4_1_cin_sum_s00_sum 0 {cload}
.meas tran ama4_1_cin_sum_s00_tplh trig v(ama4_1_cin_sum_s00_cin) val={vdd/2} rise=1 targ v(ama4_1_cin_sum_s00_sum) val={vdd/2} rise=1
.meas tran ama4_1_cin_sum_s00_tphl trig v(ama4_1_cin_sum_s00_cin) val={vdd/2} fall=1 targ v(ama4_1_cin_sum_s00_sum) val={vdd/2} fall=1

* ama4_1, arc CIN to SUM, A = 0 and B = 1
vama4_1_cin_sum_s01_a ama4_1_cin_sum_s01_a 0 0
vama4_1_cin_sum_s01_b ama4_1_cin_sum_s01_b 0 {vdd}
vama4_1_cin_sum_s01_cin ama4_1_cin_sum_s01_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xama4_1_cin_sum_s01 ama4_1_cin_sum_s01_a ama4_1_cin_sum_s01_b ama4_1_cin_sum_s01_cin 0 0 vpwr vpwr ama4_1_cin_sum_s01_cout ama4_1_cin_sum_s01_sum ama4_1
cama4_1_cin_sum_s01_cout ama4_1_cin_sum_s01_cout 0 {cload}
cama4_1_cin_sum_s01_sum ama4_1_cin_sum_s01_sum 0 {cload}
.meas tran ama4_1_cin_sum_s01_tplh trig v(ama4_1_cin_sum_s01_cin) val={vdd/2} rise=1 targ v(ama4_1_cin_sum_s01_sum) val={vdd/2} rise=1
.meas tran ama4_1_cin_sum_s01_tphl trig v(ama4_1_cin_sum_s01_cin) val={vdd/2} fall=1 targ v(ama4_1_cin_sum_s01_sum) val={vdd/2} fall=1

* ama4_1, arc CIN to SUM, A = 1 and B = 1
vama4_1_cin_sum_s11_a ama4_1_cin_sum_s11_a 0 {vdd}
vama4_1_cin_sum_s11_b ama4_1_cin_sum_s11_b 0 {vdd}
vama4_1_cin_sum_s11_cin ama4_1_cin_sum_s11_cin 0 pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)
xama4_1_cin_sum_s11 ama4_1_cin_sum_s11_a ama4_1_cin_sum_s11_b ama4_1_cin_sum_s11_cin 0 0 vpwr vpwr ama4_1_cin_sum_s11_cout ama4_1_cin_sum_s11_sum ama4_1
cama4_1_cin_sum_s11_cout ama4_1_cin_sum_s11_cout 0 {cload}
cama4_1_cin_sum_s11_sum ama4_1_cin_sum_s11_sum 0 {cload}
.meas tran ama4_1_cin_sum_s11_tplh trig v(ama4_1_cin_sum_s11_cin) val={vdd/2} rise=1 targ v(ama4_1_cin_sum_s11_sum) val={vdd/2} rise=1
.meas tran ama4_1_cin_sum_s11_tphl trig v(ama4_1_cin_sum_s11_cin) val={vdd/2} fall=1 targ v(ama4_1_cin_sum_s11_sum) val={vdd/2} fall=1

* ama4_1 arcs and worst skew
.meas tran ama4_1_a_cout_tplh param='max(max(max(ama4_1_a_cout_s00_tplh,ama4_1_a_cout_s01_tplh),ama4_1_a_cout_s10_tplh),ama4_1_a_cout_s11_tplh)'
.meas tran ama4_1_a_cout_tphl param='max(max(max(ama4_1_a_cout_s00_tphl,ama4_1_a_cout_s01_tphl),ama4_1_a_cout_s10_tphl),ama4_1_a_cout_s11_tphl)'
.meas tran ama4_1_a_cout_skew_pct param='200*abs(ama4_1_a_cout_tplh-ama4_1_a_cout_tphl)/(ama4_1_a_cout_tplh+ama4_1_a_cout_tphl)'
.meas tran ama4_1_a_sum_tplh param='ama4_1_a_sum_s01_tplh'
.meas tran ama4_1_a_sum_tphl param='ama4_1_a_sum_s01_tphl'
.meas tran ama4_1_a_sum_skew_pct param='200*abs(ama4_1_a_sum_tplh-ama4_1_a_sum_tphl)/(ama4_1_a_sum_tplh+ama4_1_a_sum_tphl)'
.meas tran ama4_1_b_sum_tplh param='ama4_1_b_sum_s11_tplh'
.meas tran ama4_1_b_sum_tphl param='ama4_1_b_sum_s11_tphl'
.meas tran ama4_1_b_sum_skew_pct param='200*abs(ama4_1_b_sum_tplh-ama4_1_b_sum_tphl)/(ama4_1_b_sum_tplh+ama4_1_b_sum_tphl)'
.meas tran ama4_1_cin_sum_tplh param='max(max(ama4_1_cin_sum_s00_tplh,ama4_1_cin_sum_s01_tplh),ama4_1_cin_sum_s11_tplh)'
.meas tran ama4_1_cin_sum_tphl param='max(max(ama4_1_cin_sum_s00_tphl,ama4_1_cin_sum_s01_tphl),ama4_1_cin_sum_s11_tphl)'
.meas tran ama4_1_cin_sum_skew_pct param='200*abs(ama4_1_cin_sum_tplh-ama4_1_cin_sum_tphl)/(ama4_1_cin_sum_tplh+ama4_1_cin_sum_tphl)'
.meas tran ama4_1_worst_pct param='max(max(max(ama4_1_a_cout_skew_pct,ama4_1_a_sum_skew_pct),ama4_1_b_sum_skew_pct),ama4_1_cin_sum_skew_pct)'

.tran 1p 2.8n
.end
