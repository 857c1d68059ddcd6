thd: 100 kHz at 0.8 Vpp differential output
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp

Vdd vdd vss {vdd}

* 0.4 V peak differential, less the 0.07 dB the filter loses at 100 kHz
Bsp src_p vss V = {vdd/2} + 0.2035*sin(2*pi*100e3*time)
Bsn src_n vss V = {vdd/2} - 0.2035*sin(2*pi*100e3*time)

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 35.1u 24.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
