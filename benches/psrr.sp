psrr: 100 kHz ripple on the supply, input at its common mode
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp

* ripple raised over 4 us with a raised cosine, so the record can start at 12 us
.func envelope(t) {(t < 4e-6) ? 0.5*(1 - cos(pi*t/4e-6)) : 1}
Bdd vdd vss V = {vdd} + 0.05*envelope(time)*sin(2*pi*100e3*time)

* input held at mid-supply through the source resistors
Vsp src_p vss {vdd/2}
Vsn src_n vss {vdd/2}

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 22.1u 11.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
