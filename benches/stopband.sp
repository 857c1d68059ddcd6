stopband: 1.0 and 1.25 MHz with two more stopband tones
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp

Vdd vdd vss {vdd}

* tones raised over 10 us by the integral of a Hann window
* The smooth start leaves the high-Q pole nearly unexcited, so the record can start at 15 us.
.func envelope(t) {(t < 10e-6) ? t/10e-6 - sin(2*pi*t/10e-6)/(2*pi) : 1}

* 0.1 V peak differential a tone; 1.75 and 2.375 MHz take no second or third order product of the others
Bsp src_p vss V = {vdd/2} + 0.05*envelope(time)*(sin(2*pi*1.0e6*time) + sin(2*pi*1.25e6*time + 1.3) + sin(2*pi*1.75e6*time + 2.9) + sin(2*pi*2.375e6*time + 4.4))
Bsn src_n vss V = {vdd/2} - 0.05*envelope(time)*(sin(2*pi*1.0e6*time) + sin(2*pi*1.25e6*time + 1.3) + sin(2*pi*1.75e6*time + 2.9) + sin(2*pi*2.375e6*time + 4.4))

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 23.1u 14.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
