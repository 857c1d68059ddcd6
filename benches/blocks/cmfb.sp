cmfb: biquad_lq's output common mode after a common-mode step

.include $ROOT/spice/biquad_lq.spice
.include $ROOT/benches/phase_load.sp

* resolve a fraction of a millivolt of common mode
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vss iref 10u
Rref iref vss 10meg
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
Xtrim vss vss vss vss vss itrim trimn trimp vdd vss trim_dac

* clock and the phase lines of the other sections
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 50
Xclock clk p1 p1b p1e p2 p2b p2e vdd vss clock_gen
Xload p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss phase_load

* quiet input at mid-supply
Bsrc_p src_p 0 v = v(vdd)/2
Bsrc_n src_n 0 v = v(vdd)/2
Rsrc_p src_p in_p 100
Rsrc_n src_n in_n 100
Cw_in_p in_p vss 10f
Cw_in_n in_n vss 10f

* section under test and the ADC input
Xlq in_p in_n outp outn trimp trimn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss biquad_lq
XCadc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCadc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* start from the quiescent section with both OTA outputs 100 mV above vcmo
* The virtual grounds start at vcmi and the control nodes at vbcm, so only the sense capacitors carry the
* step and the CMFBs alone take it back. The control block reads the references at the corner first.
.param ic_vcmo = 0.9 ic_vcmi = 0.45 ic_vbcm = 0.76
.ic v(outp)={ic_vcmo + 0.1} v(outn)={ic_vcmo + 0.1} v(xlq.o1_p)={ic_vcmo + 0.1} v(xlq.o1_n)={ic_vcmo + 0.1}
.ic v(xlq.cmfb1)={ic_vbcm} v(xlq.cmfb2)={ic_vbcm}
.ic v(xlq.vg1_p)={ic_vcmi} v(xlq.vg1_n)={ic_vcmi} v(xlq.vg2_p)={ic_vcmi} v(xlq.vg2_n)={ic_vcmi}

.control
set num_threads=1
op
let icvcmo = v(vcmo)
let icvcmi = v(vcmi)
let icvbcm = v(vbcm)
alterparam ic_vcmo = $&icvcmo
alterparam ic_vcmi = $&icvcmi
alterparam ic_vbcm = $&icvbcm
reset
save v(outp) v(outn) v(xlq.o1_p) v(xlq.o1_n) v(vcmo) v(vbcm) v(xlq.cmfb1) v(xlq.cmfb2)
tran 10n 2.05u 0 10n

* common-mode errors at the last falling clk edge, where the ADC samples, and one period before
let error_out = 1000*((v(outp) + v(outn))/2 - v(vcmo))
let error_first = 1000*((v(xlq.o1_p) + v(xlq.o1_n))/2 - v(vcmo))
let control_out = 1000*(v(xlq.cmfb2) - v(vbcm))
let control_first = 1000*(v(xlq.cmfb1) - v(vbcm))
meas tran out_end find error_out at=2.05u
meas tran out_before find error_out at=1.95u
meas tran first_end find error_first at=2.05u
meas tran first_before find error_first at=1.95u
meas tran cmfb_out find control_out at=2.05u
meas tran cmfb_first find control_first at=2.05u
echo "output OTA: $&out_end mV at 2.05 us, $&out_before mV at 1.95 us, cmfb less vbcm $&cmfb_out mV"
echo "first OTA: $&first_end mV at 2.05 us, $&first_before mV at 1.95 us, cmfb less vbcm $&cmfb_first mV"

* worst of the two outputs
let cm_error_mv = (abs(out_end) + abs(first_end) + abs(abs(out_end) - abs(first_end)))/2
print cm_error_mv
.endc
.end
