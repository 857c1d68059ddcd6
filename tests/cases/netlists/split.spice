* two-stage block for the split test
.subckt amp inp inn outp outn vbnc vbpc vdd vss
XMA outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=6 l=0.6
XMB outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=6 l=0.6
XMC srcp vbpc outp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XMD outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=6 l=0.6
XME outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XSW outp p1 k4p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XC1 outp inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xsub outp outn
+ vdd vss load
.ends amp
