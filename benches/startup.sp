startup: supply ramp from zero until every OTA and the bias have settled
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_register.sp

Vdd vdd vss pwl(0 0 1u {vdd})
Vsp src_p vss pwl(0 0 1u {vdd/2})
Vsn src_n vss pwl(0 0 1u {vdd/2})

.control
set num_threads=1

* keep ngspice's default trtol of 7, as in every deck without the register
* Any XSPICE instance makes ngspice lower trtol to 1 for the whole circuit, which took 3.4 times the time
* points at the clock edges (design-failure note on the start-up run's time step).
set xtrtol=7

* build the register for d_cosim, in the run folder
shell iverilog -g2012 -o trim_reg.vvp $ROOT/rtl/trim_reg.sv

save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) v(xdut.vcmo) v(xdut.s1_p) v(xdut.s1_n) v(xdut.xhq.o1_p) v(xdut.xhq.o1_n)
+ v(xdut.hq_p) v(xdut.hq_n) v(xdut.xlq.o1_p) v(xdut.xlq.o1_n) v(outp) v(outn)
+ v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbt) v(xdut.vbcm)
* end 1 us past the 5 us limit, so that a settle time up to the limit is seen to hold
tran 100n 6.05u 50n 10n

* judge at the falling clk edges, where the ADC samples, not on the switching edges
linearize

* code that the register holds at the end, signed as the DAC reads it
let last = length(time) - 1
let magnitude = 8*(v(trim3)[last] gt 0.9) + 4*(v(trim2)[last] gt 0.9) + 2*(v(trim1)[last] gt 0.9) + (v(trim0)[last] gt 0.9)
let register_code = magnitude*(1 - 2*(v(trim4)[last] gt 0.9))
echo "register_code = $&register_code"

* worst common-mode error of the five OTAs
let vcmo = v(xdut.vcmo)
let e1 = abs((v(xdut.s1_p) + v(xdut.s1_n))/2 - vcmo)
let e2 = abs((v(xdut.xhq.o1_p) + v(xdut.xhq.o1_n))/2 - vcmo)
let e3 = abs((v(xdut.hq_p) + v(xdut.hq_n))/2 - vcmo)
let e4 = abs((v(xdut.xlq.o1_p) + v(xdut.xlq.o1_n))/2 - vcmo)
let e5 = abs((v(outp) + v(outn))/2 - vcmo)
let m12 = (e1 + e2 + abs(e1 - e2))/2
let m34 = (e3 + e4 + abs(e3 - e4))/2
let m345 = (m34 + e5 + abs(m34 - e5))/2
let cm_error = (m12 + m345 + abs(m12 - m345))/2

* worst bias error against the settled values, in units of the 2% window
let b1 = abs(v(xdut.vbn)/v(xdut.vbn)[last] - 1)
let b2 = abs(v(xdut.vbnc)/v(xdut.vbnc)[last] - 1)
let b3 = abs((v(vdd) - v(xdut.vbp))/(v(vdd)[last] - v(xdut.vbp)[last]) - 1)
let b4 = abs((v(vdd) - v(xdut.vbpc))/(v(vdd)[last] - v(xdut.vbpc)[last]) - 1)
let b5 = abs((v(vdd) - v(xdut.vbt))/(v(vdd)[last] - v(xdut.vbt)[last]) - 1)
let m1 = (b1 + b2 + abs(b1 - b2))/2
let m2 = (b3 + b4 + abs(b3 - b4))/2
let m3 = (m1 + m2 + abs(m1 - m2))/2
let bias_error = (m3 + b5 + abs(m3 - b5))/2

* settled only if both errors end inside their windows
let window = (cm_error/0.02 + bias_error/0.02 + abs(cm_error/0.02 - bias_error/0.02))/2
let final = window[last]
let cm_final = cm_error[last]
let bias_final = bias_error[last]
echo "at the end: common-mode error $&cm_final V, bias error $&bias_final"
if final < 1
  meas tran settle when window=1 cross=last
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
else
  * report the run length, a lower bound, when the window is still open at the end
  echo "startup did not settle within the run: window $&final at 6.05 us"
  echo "settle_us = 6.05"
end
.endc
.end
