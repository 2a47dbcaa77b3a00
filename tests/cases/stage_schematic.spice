* three-stage starved ring as xschem writes it, one device a transistor, with a cell before it
.subckt div2 vdd vss ck q
XM1 q ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM2 q ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends
.subckt ring vdd vss vc band0 band1 iring ck
*.PININFO vdd:B vss:B vc:I band0:I band1:I iring:I ck:O
XMn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=20 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=54 nf=6 mult=1 m=1
XMps0 ps0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30.86 nf=3 mult=1 m=1
XMpi0 n1 n0 ps0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=3 mult=1 m=1
XMni0 n1 n0 ns0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.5 nf=2 mult=1 m=1
XMns0 ns0 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=11.6 nf=3 mult=1 m=1
XMps1 ps1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30.86 nf=3 mult=1 m=1
XMpi1 n2 n1 ps1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=3 mult=1 m=1
XMni1 n2 n1 ns1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.5 nf=2 mult=1 m=1
XMns1 ns1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=11.6 nf=3 mult=1 m=1
XMps2 ps2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30.86 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMpi2 n0 n2 ps2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=3 mult=1 m=1
XMni2 n0 n2 ns2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.5 nf=2 mult=1 m=1
XMns2 ns2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=11.6 nf=3 mult=1 m=1
XMo1p ckb n0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMo1n ckb n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
Cps2 ps2 vss 4f m=1
Cns2 ns2 vss 4f m=1
XCl0 n0 vss sky130_fd_pr__cap_mim_m3_1 W=2.41 L=2.41 MF=1 m=1
XRflt fixg iring vss sky130_fd_pr__res_xhigh_po_0p35 L=90 mult=1 m=1
.ends
