* three fingers of one device, one turned round, a shorted dummy and a capacitor
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=10 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=7 pd=16 as=11 ps=20 w=10 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.6
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 a g 1.5f
.ends pair
