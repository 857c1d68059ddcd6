* Folded-cascode OTA

.subckt ota inp inn outp outn cmfb trimp trimn vbn vbnc vbp vbpc vbt vdd vss

* tail
XMT tail vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 200 uA for the output OTA's settling on large steps, L=2 so it copies vbt without a cascode

* input pair
XM1 trimn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.6 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ 100 uA, gm near 1.1 mS at ss_hot for the output stage, L=0.6 for less gate capacitance than W=100 L=0.8
XM2 trimp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.6 ad=40.6 as=40.6 pd=280.58 ps=280.58

* folding sinks, a small part on cmfb
* The folding node sets the second pole, so the sinks are kept at L=1: the old W=160 L=4 sinks put 0.7 pF there.
* The cmfb devices are two fingers of 2 um, the width of the bias block's replica device. A single 4 um
* finger conducts about 10% more at the same gate voltage and put the output common mode about 8 mV low.
XMSP1 trimp vbn vss vss sky130_fd_pr__nfet_01v8 w=48.9 l=1 ad=14.181 as=14.181 pd=98.38 ps=98.38 $ 110 uA, W/L=49 keeps it saturated near 0.27 V
XMSP2 trimp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, short and small to keep the cmfb node light
XMSN1 trimn vbn vss vss sky130_fd_pr__nfet_01v8 w=48.9 l=1 ad=14.181 as=14.181 pd=98.38 ps=98.38
XMSN2 trimn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
XMCNP outp vbnc trimp vss sky130_fd_pr__nfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 30 uA, W=36 raises the folding node to keep the sinks saturated with resistors low; more W or L costs phase margin in section1
XMCNN outn vbnc trimn vss sky130_fd_pr__nfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58

* PMOS sources and cascodes
XMPP srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 30 uA, long for output resistance
XMPN srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMCPP outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 30 uA, wide for 0.2 V of headroom at the top of the swing at 1.62 V
XMCPN outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58


.ends ota
