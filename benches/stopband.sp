stopband: 1.0 and 1.25 MHz with two more stopband tones
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp
.include $ROOT/benches/quiescent.sp

Vdd vdd vss {vdd}

* tones brought in over 4 us by the integral of a Blackman window, so that the onset rings biquad_hq's pole at
* about 520 kHz only a little; the record starts at 5 us, and the post fits what is left of that ring out with
* the tones (filtertools.modefit)
.func envelope(t) {(t < 4e-6) ? (0.42*t/4e-6 - 0.5*sin(2*pi*t/4e-6)/(2*pi) + 0.08*sin(4*pi*t/4e-6)/(4*pi))/0.42 : 1}

* 0.1 V peak differential a tone; 1.75 and 2.375 MHz take no second or third order product of the others
Bsp src_p vss V = {vdd/2} + 0.05*envelope(time)*(sin(2*pi*1.0e6*time) + sin(2*pi*1.25e6*time + 1.3) + sin(2*pi*1.75e6*time + 2.9) + sin(2*pi*2.375e6*time + 4.4))
Bsn src_n vss V = {vdd/2} - 0.05*envelope(time)*(sin(2*pi*1.0e6*time) + sin(2*pi*1.25e6*time + 1.3) + sin(2*pi*1.75e6*time + 2.9) + sin(2*pi*2.375e6*time + 4.4))

.control
set num_threads=1
* start from the quiescent filter (quiescent.sp): read the references and the bias here, then reset
op
let icvcmo = v(xdut.vcmo)
let icvcmi = v(xdut.vcmi)
let icvbcm = v(xdut.vbcm)
alterparam ic_vcmo = $&icvcmo
alterparam ic_vcmi = $&icvcmi
alterparam ic_vbcm = $&icvbcm
reset
save v(outp) v(outn)
tran 1n 13.1u 4.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
