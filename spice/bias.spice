* Cascode bias generator

.subckt bias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss

* reference input: the bench current enters one long NMOS diode, and the trim DAC's itrim and the
* bias reference below are both copies of it from devices of the same size, so itrim spreads by
* the mismatch of two 72 um2 devices rather than of two OTA-density sinks of 4.7 um2
XMRD iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L 0.5: gm/ID near 5, about 0.6% of current a sigma between two copies
XMRB pir iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy for the bias reference
XPRD pir pir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 144 um2, W/L 4 leaves the copy 0.4 V above its Vdsat at ss, -40 C, 1.62 V
XPRB ir pir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ sources the 10 uA reference into the cascode sink

* reference sink, cascode gate lifted by the resistor
XRN ir vbn vss sky130_fd_pr__res_high_po w=0.35 l=22 $ about 0.3 V of cascode margin at 10 uA
XMNC vbn ir nref vss sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ OTA NMOS cascode density
XMN nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4.71 l=1 ad=1.3659 as=1.3659 pd=10 ps=10 $ OTA vbn sink density

* PMOS reference, cascode gate lowered by the resistor
XMP pref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ OTA PMOS source density
XMPC vbp vbpc pref vdd sky130_fd_pr__pfet_01v8_lvt w=53.3 l=1 ad=15.457 as=15.457 pd=107.18 ps=107.18 $ OTA PMOS cascode density
XRP vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=26 $ sets the PMOS source drain near vdd - 0.3 V
XMNP1 vbpc ir np vss sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNP0 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4.71 l=1 ad=1.3659 as=1.3659 pd=10 ps=10

* tail gate
XMTD vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ OTA tail density
XMNT1 vbt ir nt vss sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNT0 nt vbn vss vss sky130_fd_pr__nfet_01v8 w=4.71 l=1 ad=1.3659 as=1.3659 pd=10 ps=10

* NMOS cascode gate, a copy of the reference that keeps the reference node ir off the OTA gate lines
XMPNC1 pnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPNC2 vbnc vbpc pnc vdd sky130_fd_pr__pfet_01v8_lvt w=53.3 l=1 ad=15.457 as=15.457 pd=107.18 ps=107.18
XRNC vbnc nncg vss sky130_fd_pr__res_high_po w=0.35 l=22
XMNCC nncg vbnc nnc vss sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNCS nnc nncg vss vss sky130_fd_pr__nfet_01v8 w=4.71 l=1 ad=1.3659 as=1.3659 pd=10 ps=10

* common-mode reference, a half-size replica of one OTA half
* vbcm settles where the cmfb device balances the folding node, so the output common mode needs no offset
* from the CMFB. The replica input device is diode connected to put the tail near its Vds in the OTA.
XMPCM1 pcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 uA, half the PMOS source
XMPCM2 vbcm vbpc pcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMCMC vbcm vbnc foldr vss sky130_fd_pr__nfet_01v8 w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the NMOS cascode
XMCMT tr vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 50 uA, half of one tail half
XMCMI foldr foldr tr vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.6 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of one input device
XMCMN foldr vbn vss vss sky130_fd_pr__nfet_01v8 w=24.45 l=1 ad=7.0905 as=7.0905 pd=49.48 ps=49.48 $ 55 uA, half the vbn sink
XMCM foldr vbcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, half the cmfb device

* trim DAC reference, the second copy of the reference diode
XMRT itrim iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ its drain sits within 0.2 V of the diode's, so l=12 needs no cascode

* decoupling of the shared gate lines
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCT vdd vbt sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCCM vbcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire loads
Cwnref nref vss 2f
Cwpref pref vss 2f
Cwnp np vss 2f
Cwnt nt vss 2f
Cwpnc pnc vss 2f
Cwnncg nncg vss 2f
Cwnnc nnc vss 2f
Cwpcm pcm vss 2f
Cwfoldr foldr vss 2f
Cwtr tr vss 2f
Cwpir pir vss 2f
Cwir ir vss 2f
Cwvbnc vbnc vss 5f
Cwvbpc vbpc vss 5f

.ends bias
