* the same ring flat as an extraction writes it: fingers split, devices numbered, inner nets unnamed
.subckt ring vdd vss vc band0 band1 iring ck
X0 a_1052_210# pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=2.9 ps=21.2 w=10.29 l=1
X1 vdd pbias a_1052_210# vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=21.2 as=1.5 ps=10.6 w=10.29 l=1
X2 a_1052_210# pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=2.9 ps=21.2 w=10.29 l=1
X3 n0 n2 a_1052_210# vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.6 as=1.4 ps=10.6 w=10 l=0.35
X4 a_1052_210# n2 n0 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.6 as=1.4 ps=10.6 w=10 l=0.35
X5 n0 n2 a_1052_210# vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.6 as=1.4 ps=10.6 w=10 l=0.35
X6 n0 n2 ns2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.3 as=0.8 ps=6.3 w=5.75 l=0.15
X7 ns2 n2 n0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.3 as=0.8 ps=6.3 w=5.75 l=0.15
X8 ns2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.4 as=0.6 ps=4.4 w=3.87 l=0.3
X9 vss nbias ns2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.4 as=0.6 ps=4.4 w=3.87 l=0.3
X10 ns2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.4 as=0.6 ps=4.4 w=3.87 l=0.3
X11 n2 n1 a_640_210# vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.6 as=1.4 ps=10.6 w=10 l=0.35
X12 a_640_210# pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=2.9 ps=21.2 w=10.29 l=1
X13 n2 n1 a_640_90# vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.3 as=0.8 ps=6.3 w=5.75 l=0.15
X14 a_640_90# nbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.4 as=0.6 ps=4.4 w=3.87 l=0.3
X15 n1 n0 ps0 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.6 as=1.4 ps=10.6 w=10 l=0.35
X16 ps0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=2.9 ps=21.2 w=10.29 l=1
X17 ckb n0 vdd vdd sky130_fd_pr__pfet_01v8 ad = 0.3 pd = 2.6 as = 0.3 ps = 2.6 w = 2 l = 0.15
X18 ckb n0 vss vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=1 l=0.15
X19 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=9.2 as=1.3 ps=9.2 w=9 l=1
X20 n0 vss sky130_fd_pr__cap_mim_m3_1 l=2.41 w=2.41
C0 n0 vss 1.32f
C1 a_1052_210# vss 0.91f
C2 ns2 n2 0.12f
.ends
