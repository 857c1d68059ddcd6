* filter testbench fixture

* ground, clock, reference current
Vss vss 0 0
Vclk clk_src vss pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 50
Iref vss iref 10u
Rref iref vss 10meg

* signal source impedance
Rinp src_p inp 100
Rinn src_n inn 100

* filter and the ADC input it drives
Xdut inp inn outp outn clk iref trim4 trim3 trim2 trim1 trim0 vdd vss elliptic_lowpass
XCadc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCadc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
