* NMOS switch

.subckt nswitch a b g vdd vss wn=1 l=0.15

* pass device
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}


.ends nswitch
