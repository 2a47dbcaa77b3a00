v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -180 0 0 {name=p4 lab=q}
T {TSPC TOGGLE} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=state}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=first_up}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {W=0.84: series pair, first rises within half a ck period} -30 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 440 -330 0 1 {name=l6 lab=first_up}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=first}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=vdd}
T {W=0.84: as M1, next to first to keep it isolated in the high phase} 390 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l9 lab=state}
C {lab_pin.sym} 860 -330 0 1 {name=l10 lab=first}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=vss}
T {W=0.42: minimum, one n against two series p} 810 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -300 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1280 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=second}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=vdd}
T {W=0.84: precharge within half a ck period at 1.6 GHz} 1230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l17 lab=first}
C {lab_pin.sym} 20 -160 0 1 {name=l18 lab=second}
C {lab_pin.sym} 20 -100 0 1 {name=l19 lab=second_down}
C {lab_pin.sym} 20 -130 0 1 {name=l20 lab=vss}
T {W=0.84: evaluation sets the top count rate} -30 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -130 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 440 -160 0 1 {name=l22 lab=second_down}
C {lab_pin.sym} 440 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 -130 0 1 {name=l24 lab=vss}
T {W=0.84: as M5} 390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -130 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l25 lab=second}
C {lab_pin.sym} 860 -160 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 860 -100 0 1 {name=l27 lab=state}
C {lab_pin.sym} 860 -130 0 1 {name=l28 lab=vdd}
T {W=0.84: drives the M1/M3 gates and the buffer} 810 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -130 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 1280 -160 0 1 {name=l30 lab=state}
C {lab_pin.sym} 1280 -100 0 1 {name=l31 lab=state_down}
C {lab_pin.sym} 1280 -130 0 1 {name=l32 lab=vss}
T {W=0.84: series pair, fall close to the M7 rise} 1230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l33 lab=second}
C {lab_pin.sym} 20 10 0 1 {name=l34 lab=state_down}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l36 lab=vss}
T {W=0.84: as M8} -30 80 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 0 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 310 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 310 0 0 {name=l37 lab=state}
C {lab_pin.sym} 20 280 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l39 lab=state_b}
C {lab_pin.sym} 20 310 0 1 {name=l40 lab=vdd}
T {W=1.0: light load on the dynamic state node} -30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 310 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 310 0 0 {name=l41 lab=state}
C {lab_pin.sym} 440 280 0 1 {name=l42 lab=state_b}
C {lab_pin.sym} 440 340 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 440 310 0 1 {name=l44 lab=vss}
T {W=0.5: half of M10} 390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 310 0 0 {name=M12 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l45 lab=state_b}
C {lab_pin.sym} 860 280 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 860 340 0 1 {name=l47 lab=q}
C {lab_pin.sym} 860 310 0 1 {name=l48 lab=vdd}
T {W=3.0: about 25 fF of clk in divm, rise near 110 ps} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 310 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 310 0 0 {name=l49 lab=state_b}
C {lab_pin.sym} 1280 280 0 1 {name=l50 lab=q}
C {lab_pin.sym} 1280 340 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1280 310 0 1 {name=l52 lab=vss}
T {W=1.5: half of M12} 1230 350 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 480 0 0 0.4 0.4 {}
C {capa.sym} 0 580 0 0 {name=Cw1 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 0 550 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 0 610 0 0 {name=l54 lab=vss}
C {capa.sym} 140 580 0 0 {name=Cw2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 140 550 0 0 {name=l55 lab=first}
C {lab_pin.sym} 140 610 0 0 {name=l56 lab=vss}
C {capa.sym} 280 580 0 0 {name=Cw3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 280 550 0 0 {name=l57 lab=second}
C {lab_pin.sym} 280 610 0 0 {name=l58 lab=vss}
C {capa.sym} 420 580 0 0 {name=Cw4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 420 550 0 0 {name=l59 lab=state}
C {lab_pin.sym} 420 610 0 0 {name=l60 lab=vss}
C {capa.sym} 560 580 0 0 {name=Cw5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 560 550 0 0 {name=l61 lab=state_b}
C {lab_pin.sym} 560 610 0 0 {name=l62 lab=vss}
