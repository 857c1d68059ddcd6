* Transmission gate

.subckt tg a b g gb vdd vss wn=1 wp=1 l=0.15

* pass devices
* The pfet_01v8_lvt models start at 0.35 um, so the PMOS length never goes below that.
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={max(l,0.35)} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}


.ends tg
