* three fingers of one pfet, alternate fingers with drain and source exchanged, a shorted dummy,
* a lone nfet of another width, and wiring
.subckt pair vdd vss in out
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=2 l=0.5
X1 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=5.16 as=0.29 ps=2.58 w=2 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 out vss 5e-15
.ends
