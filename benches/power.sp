power: mean supply power with the clock running
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp

Vdd vdd vss {vdd}
Vsp src_p vss {vdd/2}
Vsn src_n vss {vdd/2}

.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 5u 0 10n
let supply_power = -i(vdd) * v(vdd)
meas tran mean_power avg supply_power from=3u to=5u
let power_mw = mean_power * 1e3
echo "power_mw = $&power_mw"
.endc
.end
