* trim register in Icarus, driving the trim DAC, with every input on a source that the trim bench sets
* The tester writes a code on sclk and sdi, sign bit first, and moves it to the outputs when sle rises; storage
* offers nv_code with nv_valid (parameters nv_valid and nv4 to nv0, 0 or 1, which the bench sets before its run).
* Reset is released at 0.3 us, after the quiescent start, so the register loads nv_code once in the first
* clk periods when nv_valid is high, and holds code 0 otherwise.
.param nv_valid = 0 nv4 = 0 nv3 = 0 nv2 = 0 nv1 = 0 nv0 = 0
Vrst_n rst_n vss pwl(0 0 0.3u 0 0.301u {vdd})
Vsclk sclk vss 0
Vsdi sdi vss 0
Vsle sle vss 0
Vnv_valid nv_valid vss {nv_valid*vdd}
Vnv4 nv4 vss {nv4*vdd}
Vnv3 nv3 vss {nv3*vdd}
Vnv2 nv2 vss {nv2*vdd}
Vnv1 nv1 vss {nv1*vdd}
Vnv0 nv0 vss {nv0*vdd}

* clk from the filter's own clock pin; inputs read at half the starting supply
aregister_in [clk rst_n sclk sdi sle nv_valid nv4 nv3 nv2 nv1 nv0]
+ [d_clk d_rst_n d_sclk d_sdi d_sle d_nv_valid d_nv4 d_nv3 d_nv2 d_nv1 d_nv0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

aregister [d_clk d_rst_n d_sclk d_sdi d_sle d_nv_valid d_nv4 d_nv3 d_nv2 d_nv1 d_nv0]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["trim_reg.vvp"]

* outputs at the supply, which the trim sample moves mid-run: a unit level scaled by vdd
aregister_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [unit4 unit3 unit2 unit1 unit0] to_unit
.model to_unit dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
Btrim4 trim4 vss V = v(unit4)*v(vdd)
Btrim3 trim3 vss V = v(unit3)*v(vdd)
Btrim2 trim2 vss V = v(unit2)*v(vdd)
Btrim1 trim1 vss V = v(unit1)*v(vdd)
Btrim0 trim0 vss V = v(unit0)*v(vdd)
