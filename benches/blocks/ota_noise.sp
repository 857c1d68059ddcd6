ota_noise: OTA noise in a closed capacitive loop
* python3 -m filtertools.noise runs it in a folder that holds header.spice: models at tt, spice/bias.spice,
* spice/vcm_ref.spice and spice/ota.spice, and the loop's capacitors of one half (cf, cin, cload in F).
.include header.spice

* supply and references as the filter's fixture
Vss vss 0 0
Vdd vdd vss {vdd}
Iref vss iref 10u
Rref iref vss 10meg
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
XMtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* probe in series with one OTA input, the noise input source
Vprobe vg_n pin_n dc 0 ac 1

* feedback and input capacitors of each half
* Every capacitor has a noiseless conductance of 1e3 times its value across it, so the virtual grounds
* find their DC level and the loop keeps its capacitive ratio down to about 160 Hz.
Cf_p outp vg_p {cf}
Cf_n outn vg_n {cf}
Gf_p outp vg_p outp vg_p {1e3*cf}
Gf_n outn vg_n outn vg_n {1e3*cf}
Cin_p vg_p vcmi {cin}
Cin_n vg_n vcmi {cin}
Gin_p vg_p vcmi vg_p vcmi {1e3*cin}
Gin_n vg_n vcmi vg_n vcmi {1e3*cin}

* load of each output
Cl_p outp vss {cload}
Cl_n outn vss {cload}

* common-mode servo in place of the switched-capacitor CMFB
Bcmfb cmfb vss V = v(vbcm) + 10 * ((v(outp) + v(outn)) / 2 - v(vcmo))

Xota pin_n vg_p outp outn cmfb foldp foldn vbn vbnc vbp vbpc vbt vdd vss ota
Cw_foldp foldp vss 5f
Cw_foldn foldn vss 5f

.control
set num_threads=1
op
let output_cm = (v(outp) + v(outn)) / 2
let output_diff = v(outp) - v(outn)
print output_cm output_diff

* spectrum, then every device's share
noise v(outp,outn) vprobe dec 40 1k 20G 1
setplot noise1
wrdata ota_noise.txt onoise_spectrum inoise_spectrum
setplot noise2
print all
.endc
.end
