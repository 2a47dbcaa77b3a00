v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vc}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=v1}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
T {ZERO RESISTOR} -100 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} -50 -80 0 0 {name=R1 W=1.41 L=55.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -50 -110 0 0 {name=l1 lab=vc}
C {lab_pin.sym} -50 -50 0 0 {name=l2 lab=v1}
C {lab_pin.sym} -70 -80 0 1 {name=l3 lab=vss}
T {W=1.41 L=55.07: 12.96k at tt from an AC run of the kit model, heads included; 8% above 12k puts the zero lower under the crossover, which ff_cold's low R and C need for margin} -30 -120 0 0 0.2 0.2 {}
T {CAPACITORS} 150 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -80 0 0 {name=C1[15:0] W=28.63 L=28.63 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 -110 0 0 {name=l4 lab=v1}
C {lab_pin.sym} 150 -50 0 0 {name=l5 lab=vss}
T {16 plates of 1.657p: 26.5p} 170 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -80 0 0 {name=C2 W=24.0 L=24.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 0 {name=l6 lab=vc}
C {lab_pin.sym} 400 -50 0 0 {name=l7 lab=vss}
T {1.17p: with the 0.33 to 0.37p that the pump, DAC and ring put on vc, C1 is about 17.5 times the total. Nearer 16 thins the margin at ss_hot, whose high R and C bring the pole down towards the crossover} 420 -120 0 0 0.2 0.2 {}
T {WIRE LOADS} -100 60 0 0 0.5 0.5 {}
C {capa.sym} -50 150 0 0 {name=Cw1 m=1 value=22f lvs_ignore=open}
C {lab_pin.sym} -50 120 0 0 {name=l8 lab=v1}
C {lab_pin.sym} -50 180 0 0 {name=l9 lab=vss}
C {capa.sym} 50 150 0 0 {name=Cw2 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 50 120 0 0 {name=l10 lab=vc}
C {lab_pin.sym} 50 180 0 0 {name=l11 lab=vss}
