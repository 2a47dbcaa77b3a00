v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 0 0 {name=p0 lab=vdd}
C {iopin.sym} -700 -660 0 0 {name=p1 lab=vss}
C {ipin.sym} -700 -620 0 0 {name=p2 lab=ck}
C {ipin.sym} -700 -580 0 0 {name=p3 lab=ref}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=bypass}
C {ipin.sym} -700 -460 0 0 {name=p6 lab=rst_n}
C {opin.sym} -700 -500 0 0 {name=p5 lab=clk_out}
T {REFERENCE SIDE} -400 -700 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -300 -600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -600 0 0 {name=l1 lab=bypass}
C {lab_pin.sym} -260 -600 0 1 {name=l2 lab=bypass_b}
C {sky130_stdcells/nor2_1.sym} -100 -600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -160 -620 0 0 {name=l3 lab=bypass_b}
C {lab_pin.sym} -160 -580 0 0 {name=l4 lab=ring_enable}
C {lab_pin.sym} -40 -600 0 1 {name=l5 lab=ref_request}
C {sky130_stdcells/dfbbn_1.sym} 150 -600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -630 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 60 -610 0 0 {name=l7 lab=ref_request}
C {lab_pin.sym} 60 -590 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 60 -570 0 0 {name=l128 lab=rst_n}
C {lab_pin.sym} 240 -630 0 1 {name=l9 lab=ref_enable}
C {lab_pin.sym} 240 -610 0 1 {name=l129 lab=ref_enable_b}
T {dfbbn: set by rst_n, since ref_enable = 1 selects ref. Q_N unused} 60 -540 0 0 0.15 0.15 {}
T {RING SIDE} -400 -400 0 0 0.4 0.4 {}
T {The enable that gates ck comes from a falling-edge TSPC flop (sampling on the rise of ck_b), because it must settle
within half a ck period and a kit flop takes about half a 1 GHz period at ss, 1.71 V, 125 C. Its output is the complement
of its input. Keepers on stage2 and on the output make it static when the ring stops.
A kit flop on the falling edge of ck resynchronizes ring_hold first, so the TSPC flop sees a settled input a whole period later.
Without it a toggle that landed on a ck edge left stage2 half evaluated for a cycle and put a 138 ps pulse on clk_out.} -400 -360 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_1.sym} -300 -250 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -360 -270 0 0 {name=l10 lab=bypass}
C {lab_pin.sym} -360 -230 0 0 {name=l11 lab=ref_enable}
C {lab_pin.sym} -240 -250 0 1 {name=l12 lab=ring_hold}
C {sky130_stdcells/dfrtn_1.sym} -300 -120 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -390 -140 0 0 {name=l13 lab=ck}
C {lab_pin.sym} -390 -120 0 0 {name=l14 lab=ring_hold_b}
C {lab_pin.sym} -390 -100 0 0 {name=l15 lab=rst_n}
C {lab_pin.sym} -210 -140 0 1 {name=l16 lab=ring_hold_sync_b}
T {dfrtn between two inverters, cleared by rst_n, so ring_hold_sync = 1 holds the ring off from reset.
It is clocked by ck at 1 GHz, where a set flop (dfbbn) switches 12 more devices in every ring deck.} -390 -60 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -550 -120 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -590 -120 0 0 {name=l140 lab=ring_hold}
C {lab_pin.sym} -510 -120 0 1 {name=l141 lab=ring_hold_b}
C {sky130_stdcells/inv_1.sym} -550 -40 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -590 -40 0 0 {name=l142 lab=ring_hold_sync_b}
C {lab_pin.sym} -510 -40 0 1 {name=l143 lab=ring_hold_sync}
C {sky130_stdcells/inv_1.sym} -300 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 0 0 0 {name=l17 lab=ck}
C {lab_pin.sym} -260 0 0 1 {name=l18 lab=ck_b}
C {sky130_stdcells/inv_1.sym} -300 100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 100 0 0 {name=l132 lab=rst_n}
C {lab_pin.sym} -260 100 0 1 {name=l133 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l19 lab=ring_hold_sync}
C {lab_pin.sym} 20 -230 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=stage1_mid}
C {lab_pin.sym} 20 -200 0 1 {name=l22 lab=vdd}
T {W=1: series pair, sets the stage1 rise} 45 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l23 lab=ck_b}
C {lab_pin.sym} 20 -130 0 1 {name=l24 lab=stage1_mid}
C {lab_pin.sym} 20 -70 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 20 -100 0 1 {name=l26 lab=vdd}
T {W=1: as M1} 45 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l27 lab=ring_hold_sync}
C {lab_pin.sym} 20 -30 0 1 {name=l28 lab=stage1}
C {lab_pin.sym} 20 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l30 lab=vss}
T {W=0.5: single device} 45 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -200 0 0 {name=l31 lab=ck_b}
C {lab_pin.sym} 270 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 270 -170 0 1 {name=l33 lab=stage2}
C {lab_pin.sym} 270 -200 0 1 {name=l34 lab=vdd}
T {W=1: precharge} 295 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -100 0 0 {name=l35 lab=stage1}
C {lab_pin.sym} 270 -130 0 1 {name=l36 lab=stage2}
C {lab_pin.sym} 270 -70 0 1 {name=l37 lab=stage2_mid}
C {lab_pin.sym} 270 -100 0 1 {name=l38 lab=vss}
T {W=1: evaluate stack} 295 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l39 lab=ck_b}
C {lab_pin.sym} 270 -30 0 1 {name=l40 lab=stage2_mid}
C {lab_pin.sym} 270 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l42 lab=vss}
T {W=1: as M5} 295 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -300 0 0 {name=l43 lab=ring_enable}
C {lab_pin.sym} 270 -330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 270 -270 0 1 {name=l45 lab=stage2}
C {lab_pin.sym} 270 -300 0 1 {name=l46 lab=vdd}
T {L=1: weak keeper, loses to M5 and M6} 295 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l47 lab=stage2}
C {lab_pin.sym} 520 -230 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l49 lab=ring_enable}
C {lab_pin.sym} 520 -200 0 1 {name=l50 lab=vdd}
T {W=2: drives the gating nand and the nor} 545 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l51 lab=ck_b}
C {lab_pin.sym} 520 -130 0 1 {name=l52 lab=ring_enable}
C {lab_pin.sym} 520 -70 0 1 {name=l53 lab=stage3_mid}
C {lab_pin.sym} 520 -100 0 1 {name=l54 lab=vss}
T {W=1.5: stack, equal edges with M8} 545 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l55 lab=stage2}
C {lab_pin.sym} 520 -30 0 1 {name=l56 lab=stage3_mid}
C {lab_pin.sym} 520 30 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l58 lab=vss}
T {W=1.5: as M9} 545 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -200 0 0 {name=l59 lab=ring_enable}
C {lab_pin.sym} 770 -230 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 770 -170 0 1 {name=l61 lab=ring_enable_b}
C {lab_pin.sym} 770 -200 0 1 {name=l62 lab=vdd}
T {W=0.84: small keeper inverter} 795 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -100 0 0 {name=l63 lab=ring_enable}
C {lab_pin.sym} 770 -130 0 1 {name=l64 lab=ring_enable_b}
C {lab_pin.sym} 770 -70 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 770 -100 0 1 {name=l66 lab=vss}
T {W=0.42: small keeper inverter} 795 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l67 lab=ring_enable_b}
C {lab_pin.sym} 1020 -230 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l69 lab=ring_enable}
C {lab_pin.sym} 1020 -200 0 1 {name=l70 lab=vdd}
T {L=1: weak, loses to stage 3} 1045 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l71 lab=ring_enable_b}
C {lab_pin.sym} 1020 -130 0 1 {name=l72 lab=ring_enable}
C {lab_pin.sym} 1020 -70 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l74 lab=vss}
T {L=1: weak, loses to stage 3} 1045 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l134 lab=reset}
C {lab_pin.sym} 1020 -30 0 1 {name=l135 lab=ring_enable}
C {lab_pin.sym} 1020 30 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l137 lab=vss}
T {W=1: clears ring_enable in reset, beats M8 until M7 lifts stage2} 1045 20 0 0 0.15 0.15 {}
T {MUX AND TAPER} -400 200 0 0 0.4 0.4 {}
T {Gating nand gates hold the idle clock off the output nand, so ref edges cannot move ck edges.
The last stage uses standard-threshold devices because the kit cells' high-threshold p side
cut the high time by 2 to 3.5% of a period into the spine.} -400 240 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -250 320 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -310 300 0 0 {name=l75 lab=ck}
C {lab_pin.sym} -310 340 0 0 {name=l76 lab=ring_enable}
C {lab_pin.sym} -190 320 0 1 {name=l77 lab=ring_gated_b}
C {sky130_stdcells/nand2_1.sym} -250 420 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -310 400 0 0 {name=l78 lab=ref}
C {lab_pin.sym} -310 440 0 0 {name=l79 lab=ref_enable}
C {lab_pin.sym} -190 420 0 1 {name=l80 lab=ref_gated_b}
C {sky130_stdcells/nand2_1.sym} -50 370 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -110 350 0 0 {name=l81 lab=ring_gated_b}
C {lab_pin.sym} -110 390 0 0 {name=l82 lab=ref_gated_b}
C {lab_pin.sym} 10 370 0 1 {name=l83 lab=mux}
C {sky130_stdcells/inv_4.sym} 150 370 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 370 0 0 {name=l84 lab=mux}
C {lab_pin.sym} 190 370 0 1 {name=l85 lab=taper}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=M15 L=0.15 W=14 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l86 lab=taper}
C {lab_pin.sym} 320 290 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 320 350 0 1 {name=l88 lab=clk_out}
C {lab_pin.sym} 320 320 0 1 {name=l89 lab=vdd}
T {W=14: against n W=8, duty 48.4 to 51.9% over corners} 345 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=M16 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 420 0 0 {name=l90 lab=taper}
C {lab_pin.sym} 320 390 0 1 {name=l91 lab=clk_out}
C {lab_pin.sym} 320 450 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 320 420 0 1 {name=l93 lab=vss}
T {W=8: 200 fF spine at fanout 4} 345 440 0 0 0.15 0.15 {}
T {WIRE LOADS} -400 500 0 0 0.4 0.4 {}
T {0.15 fF per um of estimated route, 1 fF at least} -400 540 0 0 0.15 0.15 {}
C {capa.sym} -400 620 0 0 {name=C1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} -400 590 0 0 {name=l94 lab=bypass_b}
C {lab_pin.sym} -400 650 0 0 {name=l95 lab=vss}
C {capa.sym} -340 620 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} -340 590 0 0 {name=l96 lab=ref_request}
C {lab_pin.sym} -340 650 0 0 {name=l97 lab=vss}
C {capa.sym} -280 620 0 0 {name=C3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} -280 590 0 0 {name=l98 lab=ref_enable}
C {lab_pin.sym} -280 650 0 0 {name=l99 lab=vss}
C {capa.sym} -220 620 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -220 590 0 0 {name=l100 lab=ring_hold}
C {lab_pin.sym} -220 650 0 0 {name=l101 lab=vss}
C {capa.sym} -160 620 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -160 590 0 0 {name=l102 lab=ring_hold_sync}
C {lab_pin.sym} -160 650 0 0 {name=l103 lab=vss}
C {capa.sym} -100 620 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -100 590 0 0 {name=l104 lab=ck_b}
C {lab_pin.sym} -100 650 0 0 {name=l105 lab=vss}
C {capa.sym} -40 620 0 0 {name=C7 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} -40 590 0 0 {name=l106 lab=ck}
C {lab_pin.sym} -40 650 0 0 {name=l107 lab=vss}
C {capa.sym} 20 620 0 0 {name=C8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 20 590 0 0 {name=l108 lab=stage1}
C {lab_pin.sym} 20 650 0 0 {name=l109 lab=vss}
C {capa.sym} 80 620 0 0 {name=C9 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 80 590 0 0 {name=l110 lab=stage2}
C {lab_pin.sym} 80 650 0 0 {name=l111 lab=vss}
C {capa.sym} 140 620 0 0 {name=C10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 140 590 0 0 {name=l112 lab=ring_enable_b}
C {lab_pin.sym} 140 650 0 0 {name=l113 lab=vss}
C {capa.sym} 200 620 0 0 {name=C11 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 200 590 0 0 {name=l114 lab=ring_enable}
C {lab_pin.sym} 200 650 0 0 {name=l115 lab=vss}
C {capa.sym} 260 620 0 0 {name=C12 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 260 590 0 0 {name=l116 lab=ref}
C {lab_pin.sym} 260 650 0 0 {name=l117 lab=vss}
C {capa.sym} 320 620 0 0 {name=C13 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 320 590 0 0 {name=l118 lab=ring_gated_b}
C {lab_pin.sym} 320 650 0 0 {name=l119 lab=vss}
C {capa.sym} 380 620 0 0 {name=C14 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 380 590 0 0 {name=l120 lab=ref_gated_b}
C {lab_pin.sym} 380 650 0 0 {name=l121 lab=vss}
C {capa.sym} 440 620 0 0 {name=C15 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 440 590 0 0 {name=l122 lab=mux}
C {lab_pin.sym} 440 650 0 0 {name=l123 lab=vss}
C {capa.sym} 500 620 0 0 {name=C16 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 590 0 0 {name=l124 lab=taper}
C {lab_pin.sym} 500 650 0 0 {name=l125 lab=vss}
C {capa.sym} 560 620 0 0 {name=C17 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 560 590 0 0 {name=l126 lab=clk_out}
C {lab_pin.sym} 560 650 0 0 {name=l127 lab=vss}
C {capa.sym} 620 620 0 0 {name=C18 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 620 590 0 0 {name=l138 lab=reset}
C {lab_pin.sym} 620 650 0 0 {name=l139 lab=vss}
C {capa.sym} 680 620 0 0 {name=C19 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 680 590 0 0 {name=l144 lab=ring_hold_b}
C {lab_pin.sym} 680 650 0 0 {name=l145 lab=vss}
C {capa.sym} 740 620 0 0 {name=C20 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 740 590 0 0 {name=l146 lab=ring_hold_sync_b}
C {lab_pin.sym} 740 650 0 0 {name=l147 lab=vss}
