* a ring whose stage-2 p inverter fingers lead to two different nodes, so the starver is not known
.subckt ring vdd vss vc band0 band1 iring ck
X0 a_1052_210# pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.29 l=1
X1 a_1100_210# pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.29 l=1
X3 n0 n2 a_1052_210# vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X4 a_1100_210# n2 n0 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X6 n0 n2 ns2 vss sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.15
X8 ns2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.87 l=0.3
.ends
