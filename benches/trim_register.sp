* trim register in Icarus, driving the trim DAC
* Storage offers code +5 with nv_valid high from power-up, and reset is released once the supply is up,
* so the register loads the code once, a few clk periods after the release.
Vrst_n rst_n vss pwl(0 0 1.5u 0 1.501u {vdd})
Vnv_valid nv_valid vss {vdd}
Vlogic_low logic_low vss 0
Vlogic_high logic_high vss {vdd}

* clk from the filter's own clock pin; tester pins idle
aregister_in [clk rst_n logic_low logic_low logic_low nv_valid logic_low logic_low logic_high logic_low logic_high]
+ [d_clk d_rst_n d_sclk d_sdi d_sle d_nv_valid d_nv4 d_nv3 d_nv2 d_nv1 d_nv0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

aregister [d_clk d_rst_n d_sclk d_sdi d_sle d_nv_valid d_nv4 d_nv3 d_nv2 d_nv1 d_nv0]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["trim_reg.vvp"]

aregister_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [trim4 trim3 trim2 trim1 trim0] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
