d_cosim across an ngspice reset
* clock edges at 50, 150, 250 ns ..., reset released at 121 ns, so the count is 3 at 420 ns
Vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
Vrst rst 0 pwl(0 0 120n 0 121n 1.8)
aadc [clk rst] [dclk drst] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9)
acount [dclk drst] [d2 d1 d0] counter
.model counter d_cosim simulation="ivlng" sim_args=["counter.vvp"]
adac [d2 d1 d0] [c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
R2 c2 0 1meg
R1 c1 0 1meg
R0 c0 0 1meg

.control
* first run
tran 1n 450n
meas tran first_bit2 find v(c2) at=420n
meas tran first_bit1 find v(c1) at=420n
meas tran first_bit0 find v(c0) at=420n

* second run of the same circuit after a reset
reset
tran 1n 450n
meas tran second_bit2 find v(c2) at=420n
meas tran second_bit1 find v(c1) at=420n
meas tran second_bit0 find v(c0) at=420n
.endc
.end
