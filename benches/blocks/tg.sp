tg: transmission gate settling biquad_lq's K5 capacitor to vcmo

.include $ROOT/benches/phase_load.sp

* resolve microvolts on the capacitor
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* supplies, references and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Xvcm vcmo vcmi vdd vss vcm_ref
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 50
Xclock clk p1 p1b p1e p2 p2b p2e vdd vss clock_gen
Xload p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss phase_load
Xload_lq p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss phase_load_lq

* first integrator output 0.3 V above vcmo, and the second virtual ground at vcmi
Bo1 o1_src 0 v = v(vdd)/2 + 0.3
Ro1 o1_src o1 100
Evg2 vg2_src 0 vcmi 0 1
Rvg2 vg2_src vg2 100

* K5 branch of one half, as in lq_core
Xk5_in k5 o1 p1 p1b vdd vss tg wn=2 wp=2
Xk5_cm k5 vcmo p2 p2b vdd vss tg wn=2 wp=2
Xsum2_vg sum2 vg2 p1e vdd vss nswitch wn=2
Xsum2_cm sum2 vcmi p2e vdd vss nswitch wn=2
XCk5_0 sum2 k5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk5_r sum2 k5 sky130_fd_pr__cap_mim_m3_1 w=11.573 l=3.028
Cw_k5 k5 vss 2f
Cw_sum2 sum2 vss 3f

.control
set num_threads=1
save v(k5) v(sum2) v(vcmo) v(vcmi) v(p2e) v(p2) v(vdd)
tran 0.1n 400n 0 0.2n

* charge error just before p2e starts to fall in the third period, against the 0.3 V it started from
* p2 rising kicks p2e about 2 mV below the supply, so its fall is found 20 mV down.
* The injection of the falling edge is the same in both halves, so it is left out.
let top = 0.9*v(vdd)[0]
let edge = v(vdd)[0] - 20m
meas tran rise2 when v(p2)=$&top rise=3
meas tran fall2 when v(p2e)=$&edge fall=1 td=$&rise2
let sample = fall2 - 0.5n
meas tran held find v(k5) at=$&sample
meas tran bottom find v(sum2) at=$&sample
meas tran ref_top find v(vcmo) at=$&sample
meas tran ref_bottom find v(vcmi) at=$&sample
let usable_ns = 1e9*(sample - rise2)
echo "p2 closed for $&usable_ns ns before p2e opens"
let tg_error_ppm = 1e6*abs((held - bottom) - (ref_top - ref_bottom))/0.3
print tg_error_ppm
.endc
.end
