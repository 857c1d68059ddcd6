ota_offset: input-referred offset of one OTA, held by a DC servo
* python3 -m filtertools.ota_offset runs it in a folder that holds header.spice (models at tt with
* mismatch, the seed, spice/bias.spice and spice/vcm_ref.spice) and ota_dut.spice (subcircuit ota, from
* the schematic or carved from the extracted biquad_hq).
.include header.spice
.include ota_dut.spice

* supply and reference current as the filter's fixture
Vss vss 0 0
Vdd vdd vss {vdd}
Iref vss iref 10u
Rref iref vss 10meg

* biases and references from the real blocks, the trim DAC's input diode on itrim
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
XMtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential servo: the inputs sit at vcmi and follow the output difference, so the output nulls the offset
Binp inp vss V = v(vcmi) - (v(outp) - v(outn)) / 2
Binn inn vss V = v(vcmi) + (v(outp) - v(outn)) / 2

* common-mode servo in place of the switched-capacitor CMFB
Bcmfb cmfb vss V = v(vbcm) + 10 * ((v(outp) + v(outn)) / 2 - v(vcmo))

Xota inp inn outp outn cmfb foldp foldn vbn vbnc vbp vbpc vbt vdd vss ota

.control
set num_threads=1
op
let offset_mv = 1000 * (v(inn) - v(inp))
let output_cm = (v(outp) + v(outn)) / 2
print offset_mv output_cm
.endc
.end
