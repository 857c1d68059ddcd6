thd: 100 kHz at 0.8 Vpp differential output
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp

Vdd vdd vss {vdd}

* tone raised over 10 us by the integral of a Hann window, so the record can start at 16 us
.func envelope(t) {(t < 10e-6) ? t/10e-6 - sin(2*pi*t/10e-6)/(2*pi) : 1}

* 0.4 V peak differential, less the 0.07 dB the filter loses at 100 kHz
Bsp src_p vss V = {vdd/2} + 0.2035*envelope(time)*sin(2*pi*100e3*time)
Bsn src_n vss V = {vdd/2} - 0.2035*envelope(time)*sin(2*pi*100e3*time)

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 26.1u 15.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
