ota_settling: biquad_lq output OTA settling in its own network

.include $ROOT/spice/biquad_lq.spice
.include $ROOT/benches/phase_load.sp

* settle the measured differences to a few microvolts
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vss iref 10u
Rref iref vss 10meg
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
Xtrim vss vss vss vss vss itrim trimn trimp vdd vss trim_dac

* clock, 10 MHz to start, then 1 us periods
* Long phases let each phase 1 settle fully, so its end value is the reference for the value 40 ns in.
Vfast fast 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Vslow slow 0 pulse(0 {vdd} 4u 1n 1n 499n 1u)
Bclk clk_src 0 v = time < 3.99u ? v(fast) : v(slow)
Rclk clk_src clk 50
Xclock clk p1 p1b p1e p2 p2b p2e vdd vss clock_gen
Xload p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss phase_load

* input step of 0.8 V differential in a long phase 2
Vstep step 0 pwl(0 -0.4 4.6u -0.4 4.601u 0.4)
Bsrc_p src_p 0 v = v(vdd)/2 + v(step)/2
Bsrc_n src_n 0 v = v(vdd)/2 - v(step)/2
Rsrc_p src_p in_p 100
Rsrc_n src_n in_n 100
Cw_in_p in_p vss 10f
Cw_in_n in_n vss 10f

* section under test
Xlq in_p in_n outp outn trimp trimn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss biquad_lq

* ADC input, 1 pF a side: the output OTA's load
XCadc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCadc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

Bdiff out_diff 0 v = v(outp) - v(outn)

.control
set num_threads=1
save v(out_diff) v(p1e) v(vdd) v(outp) v(outn)
tran 0.2n 10.55u 0 0.5n

* error 40 ns into each of five long phases 1 after the step, against the end of that phase
let half = v(vdd)[0]/2
let worst = 0
foreach start 5.9u 6.9u 7.9u 8.9u 9.9u
  meas tran begin when v(p1e)=$&half rise=1 td=$start
  let before = begin - 1n
  let early = begin + 40n
  let late = begin + 440n
  meas tran v_before find v(out_diff) at=$&before
  meas tran v_early find v(out_diff) at=$&early
  meas tran v_late find v(out_diff) at=$&late
  let error_ppm = 1e6*abs(v_early - v_late)/abs(v_late - v_before)
  let step_mv = 1000*(v_late - v_before)
  echo "phase 1 from $&begin s: step $&step_mv mV, error $&error_ppm ppm"
  let worst = (worst + error_ppm + abs(worst - error_ppm))/2
end
let settle_error_ppm = worst
print settle_error_ppm
.endc
.end
