* elliptic switched-capacitor low-pass filter
.subckt elliptic_lowpass inp inn outp outn clk iref trim4 trim3 trim2 trim1 trim0 vdd vss

* references and clocks
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
Xclock clk p1 p1b p1e p2 p2b p2e vdd vss clock_gen

* signal path
Xaa inp inn aa_p aa_n vss antialias
Xs1 aa_p aa_n s1_p s1_n p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss section1
Xhq s1_p s1_n hq_p hq_n p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss biquad_hq
Xlq hq_p hq_n outp outn trimp trimn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss biquad_lq

* offset trim into the first integrator of biquad_lq
* The outputs are crossed because current into that OTA's outp folding node lowers the filter output, and a
* set sign bit must lower it.
Xtrim trim4 trim3 trim2 trim1 trim0 itrim trimn trimp vdd vss trim_dac

* wire loads of the long runs
* Each phase line runs about 1 mm between the sections and their CMFBs.
Cw_p1 p1 vss 80f
Cw_p1b p1b vss 80f
Cw_p1e p1e vss 80f
Cw_p2 p2 vss 80f
Cw_p2b p2b vss 80f
Cw_p2e p2e vss 80f
Cw_s1p s1_p vss 10f
Cw_s1n s1_n vss 10f
Cw_hqp hq_p vss 10f
Cw_hqn hq_n vss 10f
Cw_vcmo vcmo vss 20f
Cw_vcmi vcmi vss 20f
.ends elliptic_lowpass
