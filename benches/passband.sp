passband: four equal tones through the whole filter
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp

Vdd vdd vss {vdd}

* 0.1 V peak differential a tone, spread phases to keep the crest low
Bsp src_p vss V = {vdd/2} + 0.05*(sin(2*pi*125e3*time) + sin(2*pi*250e3*time + 1.3) + sin(2*pi*375e3*time + 2.9) + sin(2*pi*500e3*time + 4.4))
Bsn src_n vss V = {vdd/2} - 0.05*(sin(2*pi*125e3*time) + sin(2*pi*250e3*time + 1.3) + sin(2*pi*375e3*time + 2.9) + sin(2*pi*500e3*time + 4.4))

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 30.1u 21.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
