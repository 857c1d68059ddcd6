stopband: 1.0 and 1.25 MHz with two more stopband tones
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp

Vdd vdd vss {vdd}

* 0.1 V peak differential a tone; 1.75 and 2.375 MHz take no second or third order product of the others
Bsp src_p vss V = {vdd/2} + 0.05*(sin(2*pi*1.0e6*time) + sin(2*pi*1.25e6*time + 1.3) + sin(2*pi*1.75e6*time + 2.9) + sin(2*pi*2.375e6*time + 4.4))
Bsn src_n vss V = {vdd/2} - 0.05*(sin(2*pi*1.0e6*time) + sin(2*pi*1.25e6*time + 1.3) + sin(2*pi*1.75e6*time + 2.9) + sin(2*pi*2.375e6*time + 4.4))

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 30.1u 21.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
