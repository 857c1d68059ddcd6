psrr: 100 kHz ripple on the supply, input at its common mode
.include $ROOT/benches/sections.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_zero.sp
.include $ROOT/benches/quiescent.sp

Vdd vdd vss dc {vdd} sin({vdd} 0.05 100e3)

* input held at mid-supply through the source resistors
Vsp src_p vss {vdd/2}
Vsn src_n vss {vdd/2}

* From the quiescent filter the record starts at 12 us. In mismatch samples 1 and 2 at tt (scratch runs of the
* working tree after commit 820755d, recorded from 0 to 30 us) a record from 12 us read 0.42 and 0.19 dB above
* one from 20 us, while records from 14, 16, 18 and 20 us themselves spread over 1.07 and 0.19 dB
* (design-failure note on the cold-start ring).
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
tran 1n 22.1u 11.9u 10n
wrdata record.txt v(outp)-v(outn)
.endc
.end
