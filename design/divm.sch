v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=m0}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=m1}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=m2}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=m3}
C {ipin.sym} -500 -20 0 0 {name=p8 lab=rst}
C {opin.sym} -500 20 0 0 {name=p9 lab=fb}
T {RESTART RETIMING} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=sync_u}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {W=0.42: minimum, a half period to settle} -30 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 440 -330 0 1 {name=l6 lab=sync_u}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=sync_a}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=vdd}
T {W=0.42: minimum, as M11} 390 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 860 -330 0 1 {name=l10 lab=sync_a}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=vss}
T {W=0.42: minimum, light load on rst} 810 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -300 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1280 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=sync_b}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=vdd}
T {W=0.42: minimum, rst moves once per hop} 1230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l17 lab=sync_a}
C {lab_pin.sym} 20 -160 0 1 {name=l18 lab=sync_b}
C {lab_pin.sym} 20 -100 0 1 {name=l19 lab=sync_e}
C {lab_pin.sym} 20 -130 0 1 {name=l20 lab=vss}
T {W=0.42: minimum, as M14} -30 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -130 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 440 -160 0 1 {name=l22 lab=sync_e}
C {lab_pin.sym} 440 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 -130 0 1 {name=l24 lab=vss}
T {W=0.42: minimum, small clk load} 390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -130 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l25 lab=sync_b}
C {lab_pin.sym} 860 -160 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 860 -100 0 1 {name=l27 lab=run}
C {lab_pin.sym} 860 -130 0 1 {name=l28 lab=vdd}
T {W=0.42: minimum, run drives two gates} 810 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -130 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1280 -160 0 1 {name=l30 lab=run}
C {lab_pin.sym} 1280 -100 0 1 {name=l31 lab=sync_o}
C {lab_pin.sym} 1280 -130 0 1 {name=l32 lab=vss}
T {W=0.42: minimum, small clk load} 1230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l33 lab=sync_b}
C {lab_pin.sym} 20 10 0 1 {name=l34 lab=sync_o}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l36 lab=vss}
T {W=0.42: minimum, as M18} -30 80 0 0 0.2 0.2 {}
T {PRESCALER STATE} 0 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 310 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 310 0 0 {name=l37 lab=main_n}
C {lab_pin.sym} 20 280 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l39 lab=main_u}
C {lab_pin.sym} 20 310 0 1 {name=l40 lab=vdd}
T {W=0.84: one of three parallel pull-ups} -30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 310 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 310 0 0 {name=l41 lab=swallow_n}
C {lab_pin.sym} 440 280 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l43 lab=main_u}
C {lab_pin.sym} 440 310 0 1 {name=l44 lab=vdd}
T {W=0.84: as M21} 390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 310 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l45 lab=run}
C {lab_pin.sym} 860 280 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 860 340 0 1 {name=l47 lab=main_u}
C {lab_pin.sym} 860 310 0 1 {name=l48 lab=vdd}
T {W=0.84: as M21} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 310 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 310 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 1280 280 0 1 {name=l50 lab=main_u}
C {lab_pin.sym} 1280 340 0 1 {name=l51 lab=main_a}
C {lab_pin.sym} 1280 310 0 1 {name=l52 lab=vdd}
T {W=0.84: clock gate, next to the output node} 1230 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l53 lab=main_n}
C {lab_pin.sym} 20 450 0 1 {name=l54 lab=main_a}
C {lab_pin.sym} 20 510 0 1 {name=l55 lab=main_d}
C {lab_pin.sym} 20 480 0 1 {name=l56 lab=vss}
T {W=0.84: stack of three, twice minimum} -30 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=M2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 480 0 0 {name=l57 lab=swallow_n}
C {lab_pin.sym} 440 450 0 1 {name=l58 lab=main_d}
C {lab_pin.sym} 440 510 0 1 {name=l59 lab=main_f}
C {lab_pin.sym} 440 480 0 1 {name=l60 lab=vss}
T {W=0.84: as M2A} 390 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=M2C L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 480 0 0 {name=l61 lab=run}
C {lab_pin.sym} 860 450 0 1 {name=l62 lab=main_f}
C {lab_pin.sym} 860 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l64 lab=vss}
T {W=0.84: as M2A} 810 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 480 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 1280 450 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1280 510 0 1 {name=l67 lab=main_b}
C {lab_pin.sym} 1280 480 0 1 {name=l68 lab=vdd}
T {W=0.84: precharge within half a clk period} 1230 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l69 lab=main_a}
C {lab_pin.sym} 20 620 0 1 {name=l70 lab=main_b}
C {lab_pin.sym} 20 680 0 1 {name=l71 lab=main_e}
C {lab_pin.sym} 20 650 0 1 {name=l72 lab=vss}
T {W=0.84: the 2/3 loop closes through here} -30 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 650 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 650 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 440 620 0 1 {name=l74 lab=main_e}
C {lab_pin.sym} 440 680 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 440 650 0 1 {name=l76 lab=vss}
T {W=0.84: as M25} 390 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 650 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 650 0 0 {name=l77 lab=main_b}
C {lab_pin.sym} 860 620 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 860 680 0 1 {name=l79 lab=main_n}
C {lab_pin.sym} 860 650 0 1 {name=l80 lab=vdd}
T {W=0.84: drives four gates and the main inverter} 810 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 650 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 650 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 1280 620 0 1 {name=l82 lab=main_n}
C {lab_pin.sym} 1280 680 0 1 {name=l83 lab=main_o}
C {lab_pin.sym} 1280 650 0 1 {name=l84 lab=vss}
T {W=0.84: series pair, fall close to the M27 rise} 1230 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l85 lab=main_b}
C {lab_pin.sym} 20 790 0 1 {name=l86 lab=main_o}
C {lab_pin.sym} 20 850 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l88 lab=vss}
T {W=0.84: as M28} -30 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 820 0 0 {name=M2D L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l89 lab=main_n}
C {lab_pin.sym} 440 790 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 440 850 0 1 {name=l91 lab=main}
C {lab_pin.sym} 440 820 0 1 {name=l92 lab=vdd}
T {W=0.84: light load on the dynamic main_n} 390 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 820 0 0 {name=M2E L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l93 lab=main_n}
C {lab_pin.sym} 860 790 0 1 {name=l94 lab=main}
C {lab_pin.sym} 860 850 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 860 820 0 1 {name=l96 lab=vss}
T {W=0.42: minimum, main drives two gates} 810 860 0 0 0.2 0.2 {}
T {SWALLOW STATE} 0 990 0 0 0.4 0.4 {}
T {A TSPC output that stays high across a clk edge dips by up to 0.6 V just after the edge.
swallow_n on the third input keeps that dip, inverted on main, from starting
a second swallow when mode falls late.} 1750 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1090 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1090 0 0 {name=l97 lab=main}
C {lab_pin.sym} 20 1060 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l99 lab=swallow_u}
C {lab_pin.sym} 20 1090 0 1 {name=l100 lab=vdd}
T {W=0.84: one of three parallel pull-ups} -30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1090 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1090 0 0 {name=l101 lab=mode}
C {lab_pin.sym} 440 1060 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 440 1120 0 1 {name=l103 lab=swallow_u}
C {lab_pin.sym} 440 1090 0 1 {name=l104 lab=vdd}
T {W=0.84: as M31} 390 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1090 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 0 {name=l105 lab=swallow_n}
C {lab_pin.sym} 860 1060 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 860 1120 0 1 {name=l107 lab=swallow_u}
C {lab_pin.sym} 860 1090 0 1 {name=l108 lab=vdd}
T {W=0.84: as M31} 810 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1090 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1090 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 1280 1060 0 1 {name=l110 lab=swallow_u}
C {lab_pin.sym} 1280 1120 0 1 {name=l111 lab=swallow_a}
C {lab_pin.sym} 1280 1090 0 1 {name=l112 lab=vdd}
T {W=0.84: clock gate, next to the output node} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M3A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l113 lab=main}
C {lab_pin.sym} 20 1230 0 1 {name=l114 lab=swallow_a}
C {lab_pin.sym} 20 1290 0 1 {name=l115 lab=swallow_d}
C {lab_pin.sym} 20 1260 0 1 {name=l116 lab=vss}
T {W=0.84: stack of three, twice minimum} -30 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1260 0 0 {name=M3B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1260 0 0 {name=l117 lab=mode}
C {lab_pin.sym} 440 1230 0 1 {name=l118 lab=swallow_d}
C {lab_pin.sym} 440 1290 0 1 {name=l119 lab=swallow_f}
C {lab_pin.sym} 440 1260 0 1 {name=l120 lab=vss}
T {W=0.84: as M3A} 390 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1260 0 0 {name=M3C L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1260 0 0 {name=l121 lab=swallow_n}
C {lab_pin.sym} 860 1230 0 1 {name=l122 lab=swallow_f}
C {lab_pin.sym} 860 1290 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 860 1260 0 1 {name=l124 lab=vss}
T {W=0.84: as M3A} 810 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1260 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1260 0 0 {name=l125 lab=clk}
C {lab_pin.sym} 1280 1230 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1280 1290 0 1 {name=l127 lab=swallow_b}
C {lab_pin.sym} 1280 1260 0 1 {name=l128 lab=vdd}
T {W=0.84: precharge within half a clk period} 1230 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1430 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1430 0 0 {name=l129 lab=swallow_a}
C {lab_pin.sym} 20 1400 0 1 {name=l130 lab=swallow_b}
C {lab_pin.sym} 20 1460 0 1 {name=l131 lab=swallow_e}
C {lab_pin.sym} 20 1430 0 1 {name=l132 lab=vss}
T {W=0.84: second flop of the 2/3 loop} -30 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1430 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1430 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 440 1400 0 1 {name=l134 lab=swallow_e}
C {lab_pin.sym} 440 1460 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 440 1430 0 1 {name=l136 lab=vss}
T {W=0.84: as M35} 390 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1430 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l137 lab=swallow_b}
C {lab_pin.sym} 860 1400 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 860 1460 0 1 {name=l139 lab=swallow_n}
C {lab_pin.sym} 860 1430 0 1 {name=l140 lab=vdd}
T {W=0.84: drives both NAND3 fronts} 810 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1430 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1430 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 1280 1400 0 1 {name=l142 lab=swallow_n}
C {lab_pin.sym} 1280 1460 0 1 {name=l143 lab=swallow_o}
C {lab_pin.sym} 1280 1430 0 1 {name=l144 lab=vss}
T {W=0.84: series pair, fall close to the M37 rise} 1230 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l145 lab=swallow_b}
C {lab_pin.sym} 20 1570 0 1 {name=l146 lab=swallow_o}
C {lab_pin.sym} 20 1630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l148 lab=vss}
T {W=0.84: as M38} -30 1640 0 0 0.2 0.2 {}
T {COUNTER CLOCK RETIMING} 0 1770 0 0 0.4 0.4 {}
T {prescaled is main one clk later. It is high for one clk period at a time, so it
never carries the dip, and count_clock gets no false edge.} 1750 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1870 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1870 0 0 {name=l149 lab=main_n}
C {lab_pin.sym} 20 1840 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l151 lab=retime_u}
C {lab_pin.sym} 20 1870 0 1 {name=l152 lab=vdd}
T {W=0.42: minimum, a half period to settle} -30 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1870 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l153 lab=clk}
C {lab_pin.sym} 440 1840 0 1 {name=l154 lab=retime_u}
C {lab_pin.sym} 440 1900 0 1 {name=l155 lab=retime_a}
C {lab_pin.sym} 440 1870 0 1 {name=l156 lab=vdd}
T {W=0.42: minimum, as M41} 390 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1870 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=l157 lab=main_n}
C {lab_pin.sym} 860 1840 0 1 {name=l158 lab=retime_a}
C {lab_pin.sym} 860 1900 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 860 1870 0 1 {name=l160 lab=vss}
T {W=0.42: minimum, light load on main_n} 810 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1870 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1870 0 0 {name=l161 lab=clk}
C {lab_pin.sym} 1280 1840 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1280 1900 0 1 {name=l163 lab=retime_b}
C {lab_pin.sym} 1280 1870 0 1 {name=l164 lab=vdd}
T {W=0.42: minimum, a full clk period to settle} 1230 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2040 0 0 {name=l165 lab=retime_a}
C {lab_pin.sym} 20 2010 0 1 {name=l166 lab=retime_b}
C {lab_pin.sym} 20 2070 0 1 {name=l167 lab=retime_e}
C {lab_pin.sym} 20 2040 0 1 {name=l168 lab=vss}
T {W=0.42: minimum, as M44} -30 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2040 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2040 0 0 {name=l169 lab=clk}
C {lab_pin.sym} 440 2010 0 1 {name=l170 lab=retime_e}
C {lab_pin.sym} 440 2070 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 440 2040 0 1 {name=l172 lab=vss}
T {W=0.42: minimum, small clk load} 390 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2040 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2040 0 0 {name=l173 lab=retime_b}
C {lab_pin.sym} 860 2010 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 860 2070 0 1 {name=l175 lab=prescaled}
C {lab_pin.sym} 860 2040 0 1 {name=l176 lab=vdd}
T {W=0.42: minimum, prescaled drives one buffer} 810 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2040 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2040 0 0 {name=l177 lab=clk}
C {lab_pin.sym} 1280 2010 0 1 {name=l178 lab=prescaled}
C {lab_pin.sym} 1280 2070 0 1 {name=l179 lab=retime_o}
C {lab_pin.sym} 1280 2040 0 1 {name=l180 lab=vss}
T {W=0.42: minimum, small clk load} 1230 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2210 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2210 0 0 {name=l181 lab=retime_b}
C {lab_pin.sym} 20 2180 0 1 {name=l182 lab=retime_o}
C {lab_pin.sym} 20 2240 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 2210 0 1 {name=l184 lab=vss}
T {W=0.42: minimum, as M48} -30 2250 0 0 0.2 0.2 {}
T {SWALLOW COUNTER} 0 2380 0 0 0.4 0.4 {}
T {load reloads B = M div 2, and mode stretches one prescaler cycle to three clk periods
when m0 is set, so fb rises once every 2B + m0 = M clk periods. While rst is high, fb
is low and the prescaler is held. After rst falls, fb first rises one clk-to-fb delay
after the (M+1)-th rising edge of clk.} 1200 2400 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 0 2530 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 2530 0 0 {name=l185 lab=prescaled}
C {lab_pin.sym} 40 2530 0 1 {name=l186 lab=count_clock}
T {drives five flop clocks} -60 2600 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 2530 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 2530 0 0 {name=l187 lab=rst}
C {lab_pin.sym} 340 2530 0 1 {name=l188 lab=rst_n}
C {sky130_stdcells/and2_1.sym} 600 2530 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 2510 0 0 {name=l189 lab=load}
C {lab_pin.sym} 540 2550 0 0 {name=l190 lab=m0}
C {lab_pin.sym} 660 2530 0 1 {name=l191 lab=mode}
C {sky130_stdcells/dfstp_1.sym} 0 2730 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 2710 0 0 {name=l192 lab=count_clock}
C {lab_pin.sym} -90 2730 0 0 {name=l193 lab=next0}
C {lab_pin.sym} -90 2750 0 0 {name=l194 lab=rst_n}
C {lab_pin.sym} 90 2710 0 1 {name=l195 lab=s0}
C {sky130_stdcells/dfrtp_1.sym} 400 2730 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 2710 0 0 {name=l196 lab=count_clock}
C {lab_pin.sym} 310 2730 0 0 {name=l197 lab=next1}
C {lab_pin.sym} 310 2750 0 0 {name=l198 lab=rst_n}
C {lab_pin.sym} 490 2710 0 1 {name=l199 lab=s1}
C {sky130_stdcells/dfrtp_1.sym} 800 2730 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 2710 0 0 {name=l200 lab=count_clock}
C {lab_pin.sym} 710 2730 0 0 {name=l201 lab=next2}
C {lab_pin.sym} 710 2750 0 0 {name=l202 lab=rst_n}
C {lab_pin.sym} 890 2710 0 1 {name=l203 lab=s2}
C {sky130_stdcells/dfstp_1.sym} 0 2930 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 2910 0 0 {name=l204 lab=count_clock}
C {lab_pin.sym} -90 2930 0 0 {name=l205 lab=load_next}
C {lab_pin.sym} -90 2950 0 0 {name=l206 lab=rst_n}
C {lab_pin.sym} 90 2910 0 1 {name=l207 lab=load}
C {sky130_stdcells/dfrtp_1.sym} 400 2930 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 2910 0 0 {name=l208 lab=count_clock}
C {lab_pin.sym} 310 2930 0 0 {name=l209 lab=load_next}
C {lab_pin.sym} 310 2950 0 0 {name=l210 lab=rst_n}
C {lab_pin.sym} 490 2910 0 1 {name=l211 lab=fb}
C {sky130_stdcells/nor3b_1.sym} 800 2930 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 2890 0 0 {name=l212 lab=s2}
C {lab_pin.sym} 740 2930 0 0 {name=l213 lab=s0}
C {lab_pin.sym} 740 2970 0 0 {name=l214 lab=s1}
C {lab_pin.sym} 860 2930 0 1 {name=l215 lab=load_next}
C {sky130_stdcells/inv_1.sym} 0 3130 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 3130 0 0 {name=l216 lab=s0}
C {lab_pin.sym} 40 3130 0 1 {name=l217 lab=down0}
C {sky130_stdcells/xnor2_1.sym} 300 3130 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 3110 0 0 {name=l218 lab=s1}
C {lab_pin.sym} 240 3150 0 0 {name=l219 lab=s0}
C {lab_pin.sym} 360 3130 0 1 {name=l220 lab=down1}
C {sky130_stdcells/nor2_1.sym} 600 3130 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 3110 0 0 {name=l221 lab=s1}
C {lab_pin.sym} 540 3150 0 0 {name=l222 lab=s0}
C {lab_pin.sym} 660 3130 0 1 {name=l223 lab=borrow}
C {sky130_stdcells/xor2_1.sym} 900 3130 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 3110 0 0 {name=l224 lab=s2}
C {lab_pin.sym} 840 3150 0 0 {name=l225 lab=borrow}
C {lab_pin.sym} 960 3130 0 1 {name=l226 lab=down2}
C {sky130_stdcells/mux2_1.sym} 0 3330 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 3310 0 0 {name=l227 lab=down0}
C {lab_pin.sym} -40 3350 0 0 {name=l228 lab=m1}
C {lab_pin.sym} -40 3390 0 0 {name=l229 lab=load}
C {lab_pin.sym} 40 3330 0 1 {name=l230 lab=next0}
C {sky130_stdcells/mux2_1.sym} 300 3330 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 3310 0 0 {name=l231 lab=down1}
C {lab_pin.sym} 260 3350 0 0 {name=l232 lab=m2}
C {lab_pin.sym} 260 3390 0 0 {name=l233 lab=load}
C {lab_pin.sym} 340 3330 0 1 {name=l234 lab=next1}
C {sky130_stdcells/mux2_1.sym} 600 3330 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 3310 0 0 {name=l235 lab=down2}
C {lab_pin.sym} 560 3350 0 0 {name=l236 lab=m3}
C {lab_pin.sym} 560 3390 0 0 {name=l237 lab=load}
C {lab_pin.sym} 640 3330 0 1 {name=l238 lab=next2}
T {WIRE LOADS} 0 3580 0 0 0.4 0.4 {}
C {capa.sym} 0 3680 0 0 {name=Cw1 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 0 3650 0 0 {name=l239 lab=clk}
C {lab_pin.sym} 0 3710 0 0 {name=l240 lab=vss}
C {capa.sym} 140 3680 0 0 {name=Cw2 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 140 3650 0 0 {name=l241 lab=rst}
C {lab_pin.sym} 140 3710 0 0 {name=l242 lab=vss}
C {capa.sym} 280 3680 0 0 {name=Cw3 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 280 3650 0 0 {name=l243 lab=run}
C {lab_pin.sym} 280 3710 0 0 {name=l244 lab=vss}
C {capa.sym} 420 3680 0 0 {name=Cw4 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 420 3650 0 0 {name=l245 lab=main_n}
C {lab_pin.sym} 420 3710 0 0 {name=l246 lab=vss}
C {capa.sym} 560 3680 0 0 {name=Cw5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 560 3650 0 0 {name=l247 lab=main}
C {lab_pin.sym} 560 3710 0 0 {name=l248 lab=vss}
C {capa.sym} 700 3680 0 0 {name=Cw6 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 700 3650 0 0 {name=l249 lab=swallow_n}
C {lab_pin.sym} 700 3710 0 0 {name=l250 lab=vss}
C {capa.sym} 840 3680 0 0 {name=Cw7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 840 3650 0 0 {name=l251 lab=prescaled}
C {lab_pin.sym} 840 3710 0 0 {name=l252 lab=vss}
C {capa.sym} 980 3680 0 0 {name=Cw8 m=1 value=4.5f lvs_ignore=open}
C {lab_pin.sym} 980 3650 0 0 {name=l253 lab=count_clock}
C {lab_pin.sym} 980 3710 0 0 {name=l254 lab=vss}
C {capa.sym} 1120 3680 0 0 {name=Cw9 m=1 value=4.5f lvs_ignore=open}
C {lab_pin.sym} 1120 3650 0 0 {name=l255 lab=rst_n}
C {lab_pin.sym} 1120 3710 0 0 {name=l256 lab=vss}
C {capa.sym} 1260 3680 0 0 {name=Cw10 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1260 3650 0 0 {name=l257 lab=mode}
C {lab_pin.sym} 1260 3710 0 0 {name=l258 lab=vss}
C {capa.sym} 1400 3680 0 0 {name=Cw11 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1400 3650 0 0 {name=l259 lab=load}
C {lab_pin.sym} 1400 3710 0 0 {name=l260 lab=vss}
C {capa.sym} 1540 3680 0 0 {name=Cw12 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 1540 3650 0 0 {name=l261 lab=load_next}
C {lab_pin.sym} 1540 3710 0 0 {name=l262 lab=vss}
C {capa.sym} 1680 3680 0 0 {name=Cw13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1680 3650 0 0 {name=l263 lab=s0}
C {lab_pin.sym} 1680 3710 0 0 {name=l264 lab=vss}
C {capa.sym} 1820 3680 0 0 {name=Cw14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1820 3650 0 0 {name=l265 lab=s1}
C {lab_pin.sym} 1820 3710 0 0 {name=l266 lab=vss}
C {capa.sym} 1960 3680 0 0 {name=Cw15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1960 3650 0 0 {name=l267 lab=s2}
C {lab_pin.sym} 1960 3710 0 0 {name=l268 lab=vss}
C {capa.sym} 2100 3680 0 0 {name=Cw16 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2100 3650 0 0 {name=l269 lab=down0}
C {lab_pin.sym} 2100 3710 0 0 {name=l270 lab=vss}
C {capa.sym} 2240 3680 0 0 {name=Cw17 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2240 3650 0 0 {name=l271 lab=down1}
C {lab_pin.sym} 2240 3710 0 0 {name=l272 lab=vss}
C {capa.sym} 2380 3680 0 0 {name=Cw18 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2380 3650 0 0 {name=l273 lab=down2}
C {lab_pin.sym} 2380 3710 0 0 {name=l274 lab=vss}
C {capa.sym} 0 3830 0 0 {name=Cw19 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 3800 0 0 {name=l275 lab=borrow}
C {lab_pin.sym} 0 3860 0 0 {name=l276 lab=vss}
C {capa.sym} 140 3830 0 0 {name=Cw20 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 140 3800 0 0 {name=l277 lab=next0}
C {lab_pin.sym} 140 3860 0 0 {name=l278 lab=vss}
C {capa.sym} 280 3830 0 0 {name=Cw21 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 280 3800 0 0 {name=l279 lab=next1}
C {lab_pin.sym} 280 3860 0 0 {name=l280 lab=vss}
C {capa.sym} 420 3830 0 0 {name=Cw22 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 420 3800 0 0 {name=l281 lab=next2}
C {lab_pin.sym} 420 3860 0 0 {name=l282 lab=vss}
C {capa.sym} 560 3830 0 0 {name=Cw23 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 560 3800 0 0 {name=l283 lab=m0}
C {lab_pin.sym} 560 3860 0 0 {name=l284 lab=vss}
C {capa.sym} 700 3830 0 0 {name=Cw24 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 700 3800 0 0 {name=l285 lab=m1}
C {lab_pin.sym} 700 3860 0 0 {name=l286 lab=vss}
C {capa.sym} 840 3830 0 0 {name=Cw25 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 840 3800 0 0 {name=l287 lab=m2}
C {lab_pin.sym} 840 3860 0 0 {name=l288 lab=vss}
C {capa.sym} 980 3830 0 0 {name=Cw26 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 980 3800 0 0 {name=l289 lab=m3}
C {lab_pin.sym} 980 3860 0 0 {name=l290 lab=vss}
C {capa.sym} 1120 3830 0 0 {name=Cw27 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1120 3800 0 0 {name=l291 lab=sync_a}
C {lab_pin.sym} 1120 3860 0 0 {name=l292 lab=vss}
C {capa.sym} 1260 3830 0 0 {name=Cw28 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1260 3800 0 0 {name=l293 lab=sync_b}
C {lab_pin.sym} 1260 3860 0 0 {name=l294 lab=vss}
C {capa.sym} 1400 3830 0 0 {name=Cw29 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1400 3800 0 0 {name=l295 lab=main_a}
C {lab_pin.sym} 1400 3860 0 0 {name=l296 lab=vss}
C {capa.sym} 1540 3830 0 0 {name=Cw30 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1540 3800 0 0 {name=l297 lab=main_b}
C {lab_pin.sym} 1540 3860 0 0 {name=l298 lab=vss}
C {capa.sym} 1680 3830 0 0 {name=Cw31 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1680 3800 0 0 {name=l299 lab=swallow_a}
C {lab_pin.sym} 1680 3860 0 0 {name=l300 lab=vss}
C {capa.sym} 1820 3830 0 0 {name=Cw32 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1820 3800 0 0 {name=l301 lab=swallow_b}
C {lab_pin.sym} 1820 3860 0 0 {name=l302 lab=vss}
C {capa.sym} 1960 3830 0 0 {name=Cw33 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1960 3800 0 0 {name=l303 lab=retime_a}
C {lab_pin.sym} 1960 3860 0 0 {name=l304 lab=vss}
C {capa.sym} 2100 3830 0 0 {name=Cw34 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2100 3800 0 0 {name=l305 lab=retime_b}
C {lab_pin.sym} 2100 3860 0 0 {name=l306 lab=vss}
