* Two-phase non-overlapping clock generator

.subckt clock_gen clk p1 p1b p1e p2 p2b p2e vdd vss

* input buffer
XMI0N clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0P clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 start gate
* It waits for p2b, which releases last with p2, so every phase 2 line is off first.
XM1SA start1 clkd stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1SB stack1 p2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1SC start1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1SD start1 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 non-overlap delay
* Long channels set 1.8 ns of non-overlap at ff_cold and about 4 ns at ss_cold.
XM1D1N slow1a start1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1D1P slow1a start1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D2N slow1b slow1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1D2P slow1b slow1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D3N slow1c slow1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1D3P slow1c slow1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 early driver, 0.85 ns edges into 0.17 pF at ss_cold
* A phase line carries about 0.15 pF with its wiring, so larger drivers only sharpen the edges at ff_cold.
XM1E1N early1 slow1c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1E1P early1 slow1c vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1E2N p1e early1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1E2P p1e early1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* phase 1 late delay, 0.7 ns behind p1e at tt
XM1L1N late1a slow1c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1L1P late1a slow1c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1L2N late1b late1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1L2P late1b late1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 late drivers, 0.7 ns edges into 0.2 pF at ss_cold
* The p1b path has one stage more, so its first inverter is wide and the p1 predriver is the weaker one.
* That keeps p1b within 0.1 ns of p1.
XM1P1N drive1 late1b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM1P1P drive1 late1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1P2N p1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P2P p1 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1B1N invert1 late1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1B1P invert1 late1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1B2N driveb1 invert1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B2P driveb1 invert1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM1B3N p1b driveb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B3P p1b driveb1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* phase 2 start gate
XM2SA start2 clkb stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2SB stack2 p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2SC start2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2SD start2 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 non-overlap delay
XM2D1N slow2a start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2D1P slow2a start2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2D2N slow2b slow2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2D2P slow2b slow2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2D3N slow2c slow2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2D3P slow2c slow2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 early driver, 0.85 ns edges into 0.17 pF at ss_cold
XM2E1N early2 slow2c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2E1P early2 slow2c vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2E2N p2e early2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2E2P p2e early2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* phase 2 late delay, 0.7 ns behind p2e at tt
XM2L1N late2a slow2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2L1P late2a slow2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2L2N late2b late2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2L2P late2b late2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 late drivers, 0.7 ns edges into 0.2 pF at ss_cold
XM2P1N drive2 late2b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM2P1P drive2 late2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2P2N p2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P2P p2 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2B1N invert2 late2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2B1P invert2 late2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2B2N driveb2 invert2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B2P driveb2 invert2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2B3N p2b driveb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B3P p2b driveb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
Cwclkb clkb vss 2f
Cwclkd clkd vss 2f
Cwstart1 start1 vss 2f
Cwslow1a slow1a vss 2f
Cwslow1b slow1b vss 2f
Cwslow1c slow1c vss 3f
Cwearly1 early1 vss 3f
Cwlate1a late1a vss 2f
Cwlate1b late1b vss 3f
Cwdrive1 drive1 vss 3f
Cwinvert1 invert1 vss 2f
Cwdriveb1 driveb1 vss 3f
Cwstart2 start2 vss 2f
Cwslow2a slow2a vss 2f
Cwslow2b slow2b vss 2f
Cwslow2c slow2c vss 3f
Cwearly2 early2 vss 3f
Cwlate2a late2a vss 2f
Cwlate2b late2b vss 3f
Cwdrive2 drive2 vss 3f
Cwinvert2 invert2 vss 2f
Cwdriveb2 driveb2 vss 3f

.ends clock_gen
