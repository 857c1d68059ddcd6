passband: four equal tones through the whole filter
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp
.include $ROOT/benches/quiescent.sp

Vdd vdd vss {vdd}

* 0.1 V peak differential a tone, spread phases to keep the crest low
Bsp src_p vss V = {vdd/2} + 0.05*(sin(2*pi*125e3*time) + sin(2*pi*250e3*time + 1.3) + sin(2*pi*375e3*time + 2.9) + sin(2*pi*500e3*time + 4.4))
Bsn src_n vss V = {vdd/2} - 0.05*(sin(2*pi*125e3*time) + sin(2*pi*250e3*time + 1.3) + sin(2*pi*375e3*time + 2.9) + sin(2*pi*500e3*time + 4.4))

* The tones switch on at time zero and ring biquad_hq's pole (radius about 0.968 a clock period at about
* 520 kHz). The record starts at 6 us, before that ring has gone, and the post fits the ring out with the tones
* (filtertools.modefit); see the design-failure note on the passband record's length.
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
tran 1n 14.1u 5.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
