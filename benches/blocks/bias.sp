bias: every bias output over the supply range

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vss iref 10u
Rref iref vss 10meg

* bias block with the trim DAC on itrim at code zero
Xdut iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Vsense itrim itrim_dac 0
Xtrim vss vss vss vss vss itrim_dac trimp trimn vdd vss trim_dac
Rtrimp trimp vss 100k
Rtrimn trimn vss 100k

.control
set num_threads=1
save v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbt) v(vbcm) i(vsense)
dc vdd 1.62 1.98 0.01

* NMOS gates from vss, PMOS gates from vdd, each against its value at 1.8 V
let mid = 18
let worst = 0
let gate = v(vbn)
let change = 100*abs(gate/gate[mid] - 1)
let vbn_pct = maximum(change)
let gate = v(vbnc)
let change = 100*abs(gate/gate[mid] - 1)
let vbnc_pct = maximum(change)
let gate = v(vbcm)
let change = 100*abs(gate/gate[mid] - 1)
let vbcm_pct = maximum(change)
let gate = v(vdd) - v(vbp)
let change = 100*abs(gate/gate[mid] - 1)
let vbp_pct = maximum(change)
let gate = v(vdd) - v(vbpc)
let change = 100*abs(gate/gate[mid] - 1)
let vbpc_pct = maximum(change)
let gate = v(vdd) - v(vbt)
let change = 100*abs(gate/gate[mid] - 1)
let vbt_pct = maximum(change)
let gate = i(vsense)
let change = 100*abs(gate/gate[mid] - 1)
let itrim_pct = maximum(change)
echo "change from 1.8 V over 1.62 to 1.98 V, in percent"
echo "  vbn $&vbn_pct, vbnc $&vbnc_pct, vbcm $&vbcm_pct, vbp $&vbp_pct, vbpc $&vbpc_pct, vbt $&vbt_pct, itrim $&itrim_pct"
let at_mid_vbn = v(vbn)[mid]
let at_mid_itrim = 1e6*i(vsense)[mid]
echo "at 1.8 V: vbn $&at_mid_vbn V, itrim $&at_mid_itrim uA"
let m1 = (vbn_pct + vbnc_pct + abs(vbn_pct - vbnc_pct))/2
let m2 = (vbp_pct + vbpc_pct + abs(vbp_pct - vbpc_pct))/2
let m3 = (vbt_pct + vbcm_pct + abs(vbt_pct - vbcm_pct))/2
let m4 = (m1 + m2 + abs(m1 - m2))/2
let m5 = (m3 + itrim_pct + abs(m3 - itrim_pct))/2
let bias_change_pct = (m4 + m5 + abs(m4 - m5))/2
print bias_change_pct
.endc
.end
