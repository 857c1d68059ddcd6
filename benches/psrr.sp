psrr: 100 kHz ripple on the supply, input at its common mode
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp

Vdd vdd vss dc {vdd} sin({vdd} 0.05 100e3)

* input held at mid-supply through the source resistors
Vsp src_p vss {vdd/2}
Vsn src_n vss {vdd/2}

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 30.1u 19.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
