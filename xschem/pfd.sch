v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd   tri-state NAND phase-frequency detector} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=REFB}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=FBB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=ARM}
C {opin.sym} -400 -240 0 0 {name=p4 lab=UP}
C {opin.sym} -400 -200 0 0 {name=p5 lab=UPB}
C {opin.sym} -400 -160 0 0 {name=p6 lab=DN}
C {opin.sym} -400 -120 0 0 {name=p7 lab=DNB}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VSS}
T {input inverters: a rising REFB or FBB edge falls into the flip-flops} -40 120 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=NPIR model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=INR}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=REFB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {2 fins, a light load on the tap buffer} 60 155 0 0 0.15 0.15 {}
C {nfet.sym} 520 200 0 0 {name=NNIR model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=INR}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=REFB}
C {lab_pin.sym} 540 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VSS}
C {pfet.sym} 1040 200 0 0 {name=NPIF model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 170 0 1 {name=l9 lab=INF}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=FBB}
C {lab_pin.sym} 1060 230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l12 lab=VDD}
T {the same on FBB, so both inputs see alike} 1100 155 0 0 0.15 0.15 {}
C {nfet.sym} 1560 200 0 0 {name=NNIF model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=INF}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=FBB}
C {lab_pin.sym} 1580 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l16 lab=VSS}
C {nfet.sym} 0 400 0 0 {name=NNFM model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=ARM}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=FBB}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=ARM}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {1 fin each: FBB and INF carry the arm flip-flop's clock gates, as REFB and INR do} 60 355 0 0 0.15 0.15 {}
C {pfet.sym} 520 400 0 0 {name=NPFS model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 370 0 1 {name=l21 lab=ARM}
C {lab_pin.sym} 500 400 0 0 {name=l22 lab=FBB}
C {lab_pin.sym} 540 430 0 1 {name=l23 lab=ARM}
C {lab_pin.sym} 540 400 0 1 {name=l24 lab=VDD}
C {pfet.sym} 1040 400 0 0 {name=NPFM model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 370 0 1 {name=l25 lab=ARM}
C {lab_pin.sym} 1020 400 0 0 {name=l26 lab=INF}
C {lab_pin.sym} 1060 430 0 1 {name=l27 lab=ARM}
C {lab_pin.sym} 1060 400 0 1 {name=l28 lab=VDD}
C {nfet.sym} 1560 400 0 0 {name=NNFS model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 370 0 1 {name=l29 lab=ARM}
C {lab_pin.sym} 1540 400 0 0 {name=l30 lab=INF}
C {lab_pin.sym} 1580 430 0 1 {name=l31 lab=ARM}
C {lab_pin.sym} 1580 400 0 1 {name=l32 lab=VSS}
T {up flip-flop} -40 680 0 0 0.3 0.3 {}
C {pfet.sym} 0 760 0 0 {name=NPSU1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=SETU}
C {lab_pin.sym} -20 760 0 0 {name=l34 lab=INR}
C {lab_pin.sym} 20 790 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 760 0 1 {name=l36 lab=VDD}
T {set gate, minimum} 60 715 0 0 0.15 0.15 {}
C {pfet.sym} 520 760 0 0 {name=NPSU2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 730 0 1 {name=l37 lab=SETU}
C {lab_pin.sym} 500 760 0 0 {name=l38 lab=UPN}
C {lab_pin.sym} 540 790 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 540 760 0 1 {name=l40 lab=VDD}
C {nfet.sym} 1040 760 0 0 {name=NNSU1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 730 0 1 {name=l41 lab=SETU}
C {lab_pin.sym} 1020 760 0 0 {name=l42 lab=INR}
C {lab_pin.sym} 1060 790 0 1 {name=l43 lab=SUX1}
C {lab_pin.sym} 1060 760 0 1 {name=l44 lab=VSS}
C {nfet.sym} 1560 760 0 0 {name=NNSU2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 730 0 1 {name=l45 lab=SUX1}
C {lab_pin.sym} 1540 760 0 0 {name=l46 lab=UPN}
C {lab_pin.sym} 1580 790 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 760 0 1 {name=l48 lab=VSS}
C {pfet.sym} 0 960 0 0 {name=NPLU1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=LATU}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=SETU}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=VDD}
T {latch, minimum} 60 915 0 0 0.15 0.15 {}
C {pfet.sym} 520 960 0 0 {name=NPLU2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 930 0 1 {name=l53 lab=LATU}
C {lab_pin.sym} 500 960 0 0 {name=l54 lab=HOLDU}
C {lab_pin.sym} 540 990 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 540 960 0 1 {name=l56 lab=VDD}
C {nfet.sym} 1040 960 0 0 {name=NNLU1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 930 0 1 {name=l57 lab=LATU}
C {lab_pin.sym} 1020 960 0 0 {name=l58 lab=SETU}
C {lab_pin.sym} 1060 990 0 1 {name=l59 lab=LUX1}
C {lab_pin.sym} 1060 960 0 1 {name=l60 lab=VSS}
C {nfet.sym} 1560 960 0 0 {name=NNLU2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 930 0 1 {name=l61 lab=LUX1}
C {lab_pin.sym} 1540 960 0 0 {name=l62 lab=HOLDU}
C {lab_pin.sym} 1580 990 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 960 0 1 {name=l64 lab=VSS}
C {pfet.sym} 0 1160 0 0 {name=NPHU1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1130 0 1 {name=l65 lab=HOLDU}
C {lab_pin.sym} -20 1160 0 0 {name=l66 lab=LATU}
C {lab_pin.sym} 20 1190 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1160 0 1 {name=l68 lab=VDD}
T {latch, cleared by reset} 60 1115 0 0 0.15 0.15 {}
C {pfet.sym} 520 1160 0 0 {name=NPHU2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1130 0 1 {name=l69 lab=HOLDU}
C {lab_pin.sym} 500 1160 0 0 {name=l70 lab=RSTN}
C {lab_pin.sym} 540 1190 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 540 1160 0 1 {name=l72 lab=VDD}
C {nfet.sym} 1040 1160 0 0 {name=NNHU1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1130 0 1 {name=l73 lab=HOLDU}
C {lab_pin.sym} 1020 1160 0 0 {name=l74 lab=LATU}
C {lab_pin.sym} 1060 1190 0 1 {name=l75 lab=HUX1}
C {lab_pin.sym} 1060 1160 0 1 {name=l76 lab=VSS}
C {nfet.sym} 1560 1160 0 0 {name=NNHU2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1130 0 1 {name=l77 lab=HUX1}
C {lab_pin.sym} 1540 1160 0 0 {name=l78 lab=RSTN}
C {lab_pin.sym} 1580 1190 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1580 1160 0 1 {name=l80 lab=VSS}
C {pfet.sym} 0 1360 0 0 {name=NPOU1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=UPN}
C {lab_pin.sym} -20 1360 0 0 {name=l82 lab=SETU}
C {lab_pin.sym} 20 1390 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1360 0 1 {name=l84 lab=VDD}
T {output, 4 fins up and 3 in the stack: drives the output stages and the set gate} 60 1315 0 0 0.15 0.15 {}
C {pfet.sym} 520 1360 0 0 {name=NPOU2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 1330 0 1 {name=l85 lab=UPN}
C {lab_pin.sym} 500 1360 0 0 {name=l86 lab=LATU}
C {lab_pin.sym} 540 1390 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 540 1360 0 1 {name=l88 lab=VDD}
C {pfet.sym} 1040 1360 0 0 {name=NPOU3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 1330 0 1 {name=l89 lab=UPN}
C {lab_pin.sym} 1020 1360 0 0 {name=l90 lab=RSTN}
C {lab_pin.sym} 1060 1390 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 1360 0 1 {name=l92 lab=VDD}
C {nfet.sym} 1560 1360 0 0 {name=NNOU1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1580 1330 0 1 {name=l93 lab=UPN}
C {lab_pin.sym} 1540 1360 0 0 {name=l94 lab=SETU}
C {lab_pin.sym} 1580 1390 0 1 {name=l95 lab=OUX1}
C {lab_pin.sym} 1580 1360 0 1 {name=l96 lab=VSS}
C {nfet.sym} 0 1560 0 0 {name=NNOU2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=OUX1}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=LATU}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=OUX2}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VSS}
C {nfet.sym} 520 1560 0 0 {name=NNOU3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 1530 0 1 {name=l101 lab=OUX2}
C {lab_pin.sym} 500 1560 0 0 {name=l102 lab=RSTN}
C {lab_pin.sym} 540 1590 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 540 1560 0 1 {name=l104 lab=VSS}
T {down flip-flop, a copy of the up one} -40 1840 0 0 0.3 0.3 {}
C {pfet.sym} 0 1920 0 0 {name=NPSD1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1890 0 1 {name=l105 lab=SETD}
C {lab_pin.sym} -20 1920 0 0 {name=l106 lab=INF}
C {lab_pin.sym} 20 1950 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 20 1920 0 1 {name=l108 lab=VDD}
T {set gate, minimum} 60 1875 0 0 0.15 0.15 {}
C {pfet.sym} 520 1920 0 0 {name=NPSD2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1890 0 1 {name=l109 lab=SETD}
C {lab_pin.sym} 500 1920 0 0 {name=l110 lab=DNN}
C {lab_pin.sym} 540 1950 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 540 1920 0 1 {name=l112 lab=VDD}
C {nfet.sym} 1040 1920 0 0 {name=NNSD1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1890 0 1 {name=l113 lab=SETD}
C {lab_pin.sym} 1020 1920 0 0 {name=l114 lab=INF}
C {lab_pin.sym} 1060 1950 0 1 {name=l115 lab=SDX1}
C {lab_pin.sym} 1060 1920 0 1 {name=l116 lab=VSS}
C {nfet.sym} 1560 1920 0 0 {name=NNSD2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1890 0 1 {name=l117 lab=SDX1}
C {lab_pin.sym} 1540 1920 0 0 {name=l118 lab=DNN}
C {lab_pin.sym} 1580 1950 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1580 1920 0 1 {name=l120 lab=VSS}
C {pfet.sym} 0 2120 0 0 {name=NPLD1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2090 0 1 {name=l121 lab=LATD}
C {lab_pin.sym} -20 2120 0 0 {name=l122 lab=SETD}
C {lab_pin.sym} 20 2150 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 2120 0 1 {name=l124 lab=VDD}
T {latch, minimum} 60 2075 0 0 0.15 0.15 {}
C {pfet.sym} 520 2120 0 0 {name=NPLD2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 2090 0 1 {name=l125 lab=LATD}
C {lab_pin.sym} 500 2120 0 0 {name=l126 lab=HOLDD}
C {lab_pin.sym} 540 2150 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 540 2120 0 1 {name=l128 lab=VDD}
C {nfet.sym} 1040 2120 0 0 {name=NNLD1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 2090 0 1 {name=l129 lab=LATD}
C {lab_pin.sym} 1020 2120 0 0 {name=l130 lab=SETD}
C {lab_pin.sym} 1060 2150 0 1 {name=l131 lab=LDX1}
C {lab_pin.sym} 1060 2120 0 1 {name=l132 lab=VSS}
C {nfet.sym} 1560 2120 0 0 {name=NNLD2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 2090 0 1 {name=l133 lab=LDX1}
C {lab_pin.sym} 1540 2120 0 0 {name=l134 lab=HOLDD}
C {lab_pin.sym} 1580 2150 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 2120 0 1 {name=l136 lab=VSS}
C {pfet.sym} 0 2320 0 0 {name=NPHD1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2290 0 1 {name=l137 lab=HOLDD}
C {lab_pin.sym} -20 2320 0 0 {name=l138 lab=LATD}
C {lab_pin.sym} 20 2350 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 20 2320 0 1 {name=l140 lab=VDD}
T {latch, cleared by reset} 60 2275 0 0 0.15 0.15 {}
C {pfet.sym} 520 2320 0 0 {name=NPHD2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 2290 0 1 {name=l141 lab=HOLDD}
C {lab_pin.sym} 500 2320 0 0 {name=l142 lab=RSTN}
C {lab_pin.sym} 540 2350 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 540 2320 0 1 {name=l144 lab=VDD}
C {nfet.sym} 1040 2320 0 0 {name=NNHD1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 2290 0 1 {name=l145 lab=HOLDD}
C {lab_pin.sym} 1020 2320 0 0 {name=l146 lab=LATD}
C {lab_pin.sym} 1060 2350 0 1 {name=l147 lab=HDX1}
C {lab_pin.sym} 1060 2320 0 1 {name=l148 lab=VSS}
C {nfet.sym} 1560 2320 0 0 {name=NNHD2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 2290 0 1 {name=l149 lab=HDX1}
C {lab_pin.sym} 1540 2320 0 0 {name=l150 lab=RSTN}
C {lab_pin.sym} 1580 2350 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1580 2320 0 1 {name=l152 lab=VSS}
C {pfet.sym} 0 2520 0 0 {name=NPOD1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 2490 0 1 {name=l153 lab=DNN}
C {lab_pin.sym} -20 2520 0 0 {name=l154 lab=SETD}
C {lab_pin.sym} 20 2550 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 20 2520 0 1 {name=l156 lab=VDD}
T {output, 4 fins up and 3 in the stack: drives the output stages and the set gate} 60 2475 0 0 0.15 0.15 {}
C {pfet.sym} 520 2520 0 0 {name=NPOD2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 2490 0 1 {name=l157 lab=DNN}
C {lab_pin.sym} 500 2520 0 0 {name=l158 lab=LATD}
C {lab_pin.sym} 540 2550 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 540 2520 0 1 {name=l160 lab=VDD}
C {pfet.sym} 1040 2520 0 0 {name=NPOD3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 2490 0 1 {name=l161 lab=DNN}
C {lab_pin.sym} 1020 2520 0 0 {name=l162 lab=RSTN}
C {lab_pin.sym} 1060 2550 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1060 2520 0 1 {name=l164 lab=VDD}
C {nfet.sym} 1560 2520 0 0 {name=NNOD1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1580 2490 0 1 {name=l165 lab=DNN}
C {lab_pin.sym} 1540 2520 0 0 {name=l166 lab=SETD}
C {lab_pin.sym} 1580 2550 0 1 {name=l167 lab=ODX1}
C {lab_pin.sym} 1580 2520 0 1 {name=l168 lab=VSS}
C {nfet.sym} 0 2720 0 0 {name=NNOD2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 2690 0 1 {name=l169 lab=ODX1}
C {lab_pin.sym} -20 2720 0 0 {name=l170 lab=LATD}
C {lab_pin.sym} 20 2750 0 1 {name=l171 lab=ODX2}
C {lab_pin.sym} 20 2720 0 1 {name=l172 lab=VSS}
C {nfet.sym} 520 2720 0 0 {name=NNOD3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 2690 0 1 {name=l173 lab=ODX2}
C {lab_pin.sym} 500 2720 0 0 {name=l174 lab=RSTN}
C {lab_pin.sym} 540 2750 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 540 2720 0 1 {name=l176 lab=VSS}
T {reset path} -40 3000 0 0 0.3 0.3 {}
C {pfet.sym} 0 3080 0 0 {name=NPRS1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3050 0 1 {name=l177 lab=BOTH}
C {lab_pin.sym} -20 3080 0 0 {name=l178 lab=SETU}
C {lab_pin.sym} 20 3110 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 20 3080 0 1 {name=l180 lab=VDD}
T {both flip-flops set} 60 3035 0 0 0.15 0.15 {}
C {pfet.sym} 520 3080 0 0 {name=NPRS2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 3050 0 1 {name=l181 lab=BOTH}
C {lab_pin.sym} 500 3080 0 0 {name=l182 lab=LATU}
C {lab_pin.sym} 540 3110 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 540 3080 0 1 {name=l184 lab=VDD}
C {pfet.sym} 1040 3080 0 0 {name=NPRS3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 3050 0 1 {name=l185 lab=BOTH}
C {lab_pin.sym} 1020 3080 0 0 {name=l186 lab=SETD}
C {lab_pin.sym} 1060 3110 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1060 3080 0 1 {name=l188 lab=VDD}
C {pfet.sym} 1560 3080 0 0 {name=NPRS4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 3050 0 1 {name=l189 lab=BOTH}
C {lab_pin.sym} 1540 3080 0 0 {name=l190 lab=LATD}
C {lab_pin.sym} 1580 3110 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1580 3080 0 1 {name=l192 lab=VDD}
C {nfet.sym} 0 3280 0 0 {name=NNRS1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3250 0 1 {name=l193 lab=BOTH}
C {lab_pin.sym} -20 3280 0 0 {name=l194 lab=SETU}
C {lab_pin.sym} 20 3310 0 1 {name=l195 lab=RSX1}
C {lab_pin.sym} 20 3280 0 1 {name=l196 lab=VSS}
C {nfet.sym} 520 3280 0 0 {name=NNRS2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 3250 0 1 {name=l197 lab=RSX1}
C {lab_pin.sym} 500 3280 0 0 {name=l198 lab=LATU}
C {lab_pin.sym} 540 3310 0 1 {name=l199 lab=RSX2}
C {lab_pin.sym} 540 3280 0 1 {name=l200 lab=VSS}
C {nfet.sym} 1040 3280 0 0 {name=NNRS3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 3250 0 1 {name=l201 lab=RSX2}
C {lab_pin.sym} 1020 3280 0 0 {name=l202 lab=SETD}
C {lab_pin.sym} 1060 3310 0 1 {name=l203 lab=RSX3}
C {lab_pin.sym} 1060 3280 0 1 {name=l204 lab=VSS}
C {nfet.sym} 1560 3280 0 0 {name=NNRS4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 3250 0 1 {name=l205 lab=RSX3}
C {lab_pin.sym} 1540 3280 0 0 {name=l206 lab=LATD}
C {lab_pin.sym} 1580 3310 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1580 3280 0 1 {name=l208 lab=VSS}
C {pfet.sym} 0 3480 0 0 {name=NPRA1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3450 0 1 {name=l209 lab=RSTD}
C {lab_pin.sym} -20 3480 0 0 {name=l210 lab=BOTH}
C {lab_pin.sym} 20 3510 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 20 3480 0 1 {name=l212 lab=VDD}
T {1 fin: holds reset while disarmed and delays it, so UP and DN always pulse} 60 3435 0 0 0.15 0.15 {}
C {pfet.sym} 520 3480 0 0 {name=NPRA2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 3450 0 1 {name=l213 lab=RSTD}
C {lab_pin.sym} 500 3480 0 0 {name=l214 lab=ARMQ}
C {lab_pin.sym} 540 3510 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 540 3480 0 1 {name=l216 lab=VDD}
C {nfet.sym} 1040 3480 0 0 {name=NNRA1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 3450 0 1 {name=l217 lab=RSTD}
C {lab_pin.sym} 1020 3480 0 0 {name=l218 lab=BOTH}
C {lab_pin.sym} 1060 3510 0 1 {name=l219 lab=RAX1}
C {lab_pin.sym} 1060 3480 0 1 {name=l220 lab=VSS}
C {nfet.sym} 1560 3480 0 0 {name=NNRA2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 3450 0 1 {name=l221 lab=RAX1}
C {lab_pin.sym} 1540 3480 0 0 {name=l222 lab=ARMQ}
C {lab_pin.sym} 1580 3510 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1580 3480 0 1 {name=l224 lab=VSS}
C {pfet.sym} 0 3680 0 0 {name=NPRB model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3650 0 1 {name=l225 lab=RSTN}
C {lab_pin.sym} -20 3680 0 0 {name=l226 lab=RSTD}
C {lab_pin.sym} 20 3710 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 20 3680 0 1 {name=l228 lab=VDD}
T {drives the reset inputs of four gates} 60 3635 0 0 0.15 0.15 {}
C {nfet.sym} 520 3680 0 0 {name=NNRB model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 3650 0 1 {name=l229 lab=RSTN}
C {lab_pin.sym} 500 3680 0 0 {name=l230 lab=RSTD}
C {lab_pin.sym} 540 3710 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 540 3680 0 1 {name=l232 lab=VSS}
T {arm flip-flop: takes ARM on the REFB falling edge} -40 3960 0 0 0.3 0.3 {}
C {nfet.sym} 0 4040 0 0 {name=NNTM model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 4010 0 1 {name=l233 lab=ARM}
C {lab_pin.sym} -20 4040 0 0 {name=l234 lab=REFB}
C {lab_pin.sym} 20 4070 0 1 {name=l235 lab=ARMM}
C {lab_pin.sym} 20 4040 0 1 {name=l236 lab=VSS}
T {master, open while REFB is high} 60 3995 0 0 0.15 0.15 {}
C {pfet.sym} 520 4040 0 0 {name=NPTM model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 4010 0 1 {name=l237 lab=ARM}
C {lab_pin.sym} 500 4040 0 0 {name=l238 lab=INR}
C {lab_pin.sym} 540 4070 0 1 {name=l239 lab=ARMM}
C {lab_pin.sym} 540 4040 0 1 {name=l240 lab=VDD}
T {1 fin: ARM is static} 580 3995 0 0 0.15 0.15 {}
C {pfet.sym} 1040 4040 0 0 {name=NPAM model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 4010 0 1 {name=l241 lab=ARMMB}
C {lab_pin.sym} 1020 4040 0 0 {name=l242 lab=ARMM}
C {lab_pin.sym} 1060 4070 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1060 4040 0 1 {name=l244 lab=VDD}
T {minimum} 1100 3995 0 0 0.15 0.15 {}
C {nfet.sym} 1560 4040 0 0 {name=NNAM model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 4010 0 1 {name=l245 lab=ARMMB}
C {lab_pin.sym} 1540 4040 0 0 {name=l246 lab=ARMM}
C {lab_pin.sym} 1580 4070 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1580 4040 0 1 {name=l248 lab=VSS}
C {nfet.sym} 0 4240 0 0 {name=NNTS model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 4210 0 1 {name=l249 lab=ARMMB}
C {lab_pin.sym} -20 4240 0 0 {name=l250 lab=INR}
C {lab_pin.sym} 20 4270 0 1 {name=l251 lab=ARMS}
C {lab_pin.sym} 20 4240 0 1 {name=l252 lab=VSS}
T {slave, open while REFB is low} 60 4195 0 0 0.15 0.15 {}
C {pfet.sym} 520 4240 0 0 {name=NPTS model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 4210 0 1 {name=l253 lab=ARMMB}
C {lab_pin.sym} 500 4240 0 0 {name=l254 lab=REFB}
C {lab_pin.sym} 540 4270 0 1 {name=l255 lab=ARMS}
C {lab_pin.sym} 540 4240 0 1 {name=l256 lab=VDD}
T {1 fin} 580 4195 0 0 0.15 0.15 {}
C {pfet.sym} 1040 4240 0 0 {name=NPAS model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 4210 0 1 {name=l257 lab=ARMQ}
C {lab_pin.sym} 1020 4240 0 0 {name=l258 lab=ARMS}
C {lab_pin.sym} 1060 4270 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1060 4240 0 1 {name=l260 lab=VDD}
T {minimum} 1100 4195 0 0 0.15 0.15 {}
C {nfet.sym} 1560 4240 0 0 {name=NNAS model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 4210 0 1 {name=l261 lab=ARMQ}
C {lab_pin.sym} 1540 4240 0 0 {name=l262 lab=ARMS}
C {lab_pin.sym} 1580 4270 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1580 4240 0 1 {name=l264 lab=VSS}
C {pfet.sym} 2080 4240 0 0 {name=NPAR model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2100 4210 0 1 {name=l265 lab=ARMS}
C {lab_pin.sym} 2060 4240 0 0 {name=l266 lab=ARM}
C {lab_pin.sym} 2100 4270 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 2100 4240 0 1 {name=l268 lab=VDD}
T {1 fin: holds the slave disarmed while ARM is low. ARMS has no DC path while REFB rests, and at power-up it could read armed} 2140 4195 0 0 0.15 0.15 {}
T {outputs: two stages on every path, an inverter or a pass gate and then an inverter} -40 4520 0 0 0.3 0.3 {}
C {pfet.sym} 0 4600 0 0 {name=NPUI model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 4570 0 1 {name=l269 lab=UPI}
C {lab_pin.sym} -20 4600 0 0 {name=l270 lab=UPN}
C {lab_pin.sym} 20 4630 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 20 4600 0 1 {name=l272 lab=VDD}
T {3 fins up and 2 down at 26 nm: the slower pull-down ends the UPB pulse later and holds the balance point near zero} 60 4555 0 0 0.15 0.15 {}
C {nfet.sym} 520 4600 0 0 {name=NNUI model=nmos_rvt l=26n nfin=2}
C {lab_pin.sym} 540 4570 0 1 {name=l273 lab=UPI}
C {lab_pin.sym} 500 4600 0 0 {name=l274 lab=UPN}
C {lab_pin.sym} 540 4630 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 540 4600 0 1 {name=l276 lab=VSS}
C {nfet.sym} 1040 4600 0 0 {name=NNUT model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 4570 0 1 {name=l277 lab=UPT}
C {lab_pin.sym} 1020 4600 0 0 {name=l278 lab=VDD}
C {lab_pin.sym} 1060 4630 0 1 {name=l279 lab=UPN}
C {lab_pin.sym} 1060 4600 0 1 {name=l280 lab=VSS}
T {pass gate, 1 fin each: as slow as the inverter} 1100 4555 0 0 0.15 0.15 {}
C {pfet.sym} 1560 4600 0 0 {name=NPUT model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 4570 0 1 {name=l281 lab=UPT}
C {lab_pin.sym} 1540 4600 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 1580 4630 0 1 {name=l283 lab=UPN}
C {lab_pin.sym} 1580 4600 0 1 {name=l284 lab=VDD}
C {pfet.sym} 0 4800 0 0 {name=NPUB model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4770 0 1 {name=l285 lab=UPB}
C {lab_pin.sym} -20 4800 0 0 {name=l286 lab=UPI}
C {lab_pin.sym} 20 4830 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 20 4800 0 1 {name=l288 lab=VDD}
T {4 fins down and 2 up: UP and UPB cross low, so the PMOS pair makes before it breaks. The 4 fins hold the up/down skew within 1 ps behind the sharp tap-buffer edges} 60 4755 0 0 0.15 0.15 {}
C {nfet.sym} 520 4800 0 0 {name=NNUB model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 4770 0 1 {name=l289 lab=UPB}
C {lab_pin.sym} 500 4800 0 0 {name=l290 lab=UPI}
C {lab_pin.sym} 540 4830 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 540 4800 0 1 {name=l292 lab=VSS}
C {pfet.sym} 1040 4800 0 0 {name=NPUP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 4770 0 1 {name=l293 lab=UP}
C {lab_pin.sym} 1020 4800 0 0 {name=l294 lab=UPT}
C {lab_pin.sym} 1060 4830 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 1060 4800 0 1 {name=l296 lab=VDD}
C {nfet.sym} 1560 4800 0 0 {name=NNUP model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 4770 0 1 {name=l297 lab=UP}
C {lab_pin.sym} 1540 4800 0 0 {name=l298 lab=UPT}
C {lab_pin.sym} 1580 4830 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1580 4800 0 1 {name=l300 lab=VSS}
C {pfet.sym} 0 5000 0 0 {name=NPDI model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 4970 0 1 {name=l301 lab=DNI}
C {lab_pin.sym} -20 5000 0 0 {name=l302 lab=DNN}
C {lab_pin.sym} 20 5030 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 20 5000 0 1 {name=l304 lab=VDD}
T {as on the up side} 60 4955 0 0 0.15 0.15 {}
C {nfet.sym} 520 5000 0 0 {name=NNDI model=nmos_rvt l=26n nfin=2}
C {lab_pin.sym} 540 4970 0 1 {name=l305 lab=DNI}
C {lab_pin.sym} 500 5000 0 0 {name=l306 lab=DNN}
C {lab_pin.sym} 540 5030 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 540 5000 0 1 {name=l308 lab=VSS}
C {nfet.sym} 1040 5000 0 0 {name=NNDT model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 4970 0 1 {name=l309 lab=DNT}
C {lab_pin.sym} 1020 5000 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 1060 5030 0 1 {name=l311 lab=DNN}
C {lab_pin.sym} 1060 5000 0 1 {name=l312 lab=VSS}
C {pfet.sym} 1560 5000 0 0 {name=NPDT model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 4970 0 1 {name=l313 lab=DNT}
C {lab_pin.sym} 1540 5000 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 1580 5030 0 1 {name=l315 lab=DNN}
C {lab_pin.sym} 1580 5000 0 1 {name=l316 lab=VDD}
C {pfet.sym} 0 5200 0 0 {name=NPDN model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 5170 0 1 {name=l317 lab=DN}
C {lab_pin.sym} -20 5200 0 0 {name=l318 lab=DNT}
C {lab_pin.sym} 20 5230 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 20 5200 0 1 {name=l320 lab=VDD}
T {mirror of the up side, 4 fins up and 2 down: DN and DNB cross high, so the NMOS pair makes before it breaks} 60 5155 0 0 0.15 0.15 {}
C {nfet.sym} 520 5200 0 0 {name=NNDN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 5170 0 1 {name=l321 lab=DN}
C {lab_pin.sym} 500 5200 0 0 {name=l322 lab=DNT}
C {lab_pin.sym} 540 5230 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 540 5200 0 1 {name=l324 lab=VSS}
C {pfet.sym} 1040 5200 0 0 {name=NPDB model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 5170 0 1 {name=l325 lab=DNB}
C {lab_pin.sym} 1020 5200 0 0 {name=l326 lab=DNI}
C {lab_pin.sym} 1060 5230 0 1 {name=l327 lab=VDD}
C {lab_pin.sym} 1060 5200 0 1 {name=l328 lab=VDD}
C {nfet.sym} 1560 5200 0 0 {name=NNDB model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 5170 0 1 {name=l329 lab=DNB}
C {lab_pin.sym} 1540 5200 0 0 {name=l330 lab=DNI}
C {lab_pin.sym} 1580 5230 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1580 5200 0 1 {name=l332 lab=VSS}
T {wire load 0.15 fF times wire on every local net} -400 5480 0 0 0.15 0.15 {}
C {capa.sym} 0 5540 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5510 0 1 {name=l333 lab=INR}
C {lab_pin.sym} 0 5570 0 1 {name=l334 lab=VSS}
C {capa.sym} 200 5540 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5510 0 1 {name=l335 lab=INF}
C {lab_pin.sym} 200 5570 0 1 {name=l336 lab=VSS}
C {capa.sym} 400 5540 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5510 0 1 {name=l337 lab=SETU}
C {lab_pin.sym} 400 5570 0 1 {name=l338 lab=VSS}
C {capa.sym} 600 5540 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5510 0 1 {name=l339 lab=LATU}
C {lab_pin.sym} 600 5570 0 1 {name=l340 lab=VSS}
C {capa.sym} 800 5540 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5510 0 1 {name=l341 lab=HOLDU}
C {lab_pin.sym} 800 5570 0 1 {name=l342 lab=VSS}
C {capa.sym} 1000 5540 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5510 0 1 {name=l343 lab=UPN}
C {lab_pin.sym} 1000 5570 0 1 {name=l344 lab=VSS}
C {capa.sym} 1200 5540 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5510 0 1 {name=l345 lab=SETD}
C {lab_pin.sym} 1200 5570 0 1 {name=l346 lab=VSS}
C {capa.sym} 1400 5540 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5510 0 1 {name=l347 lab=LATD}
C {lab_pin.sym} 1400 5570 0 1 {name=l348 lab=VSS}
C {capa.sym} 0 5680 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5650 0 1 {name=l349 lab=HOLDD}
C {lab_pin.sym} 0 5710 0 1 {name=l350 lab=VSS}
C {capa.sym} 200 5680 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5650 0 1 {name=l351 lab=DNN}
C {lab_pin.sym} 200 5710 0 1 {name=l352 lab=VSS}
C {capa.sym} 400 5680 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5650 0 1 {name=l353 lab=BOTH}
C {lab_pin.sym} 400 5710 0 1 {name=l354 lab=VSS}
C {capa.sym} 600 5680 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5650 0 1 {name=l355 lab=RSTD}
C {lab_pin.sym} 600 5710 0 1 {name=l356 lab=VSS}
C {capa.sym} 800 5680 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5650 0 1 {name=l357 lab=RSTN}
C {lab_pin.sym} 800 5710 0 1 {name=l358 lab=VSS}
C {capa.sym} 1000 5680 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5650 0 1 {name=l359 lab=ARMM}
C {lab_pin.sym} 1000 5710 0 1 {name=l360 lab=VSS}
C {capa.sym} 1200 5680 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5650 0 1 {name=l361 lab=ARMMB}
C {lab_pin.sym} 1200 5710 0 1 {name=l362 lab=VSS}
C {capa.sym} 1400 5680 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5650 0 1 {name=l363 lab=ARMS}
C {lab_pin.sym} 1400 5710 0 1 {name=l364 lab=VSS}
C {capa.sym} 0 5820 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5790 0 1 {name=l365 lab=ARMQ}
C {lab_pin.sym} 0 5850 0 1 {name=l366 lab=VSS}
C {capa.sym} 200 5820 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5790 0 1 {name=l367 lab=SUX1}
C {lab_pin.sym} 200 5850 0 1 {name=l368 lab=VSS}
C {capa.sym} 400 5820 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5790 0 1 {name=l369 lab=LUX1}
C {lab_pin.sym} 400 5850 0 1 {name=l370 lab=VSS}
C {capa.sym} 600 5820 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5790 0 1 {name=l371 lab=HUX1}
C {lab_pin.sym} 600 5850 0 1 {name=l372 lab=VSS}
C {capa.sym} 800 5820 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5790 0 1 {name=l373 lab=OUX1}
C {lab_pin.sym} 800 5850 0 1 {name=l374 lab=VSS}
C {capa.sym} 1000 5820 0 0 {name=CW22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5790 0 1 {name=l375 lab=OUX2}
C {lab_pin.sym} 1000 5850 0 1 {name=l376 lab=VSS}
C {capa.sym} 1200 5820 0 0 {name=CW23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5790 0 1 {name=l377 lab=SDX1}
C {lab_pin.sym} 1200 5850 0 1 {name=l378 lab=VSS}
C {capa.sym} 1400 5820 0 0 {name=CW24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5790 0 1 {name=l379 lab=LDX1}
C {lab_pin.sym} 1400 5850 0 1 {name=l380 lab=VSS}
C {capa.sym} 0 5960 0 0 {name=CW25 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5930 0 1 {name=l381 lab=HDX1}
C {lab_pin.sym} 0 5990 0 1 {name=l382 lab=VSS}
C {capa.sym} 200 5960 0 0 {name=CW26 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5930 0 1 {name=l383 lab=ODX1}
C {lab_pin.sym} 200 5990 0 1 {name=l384 lab=VSS}
C {capa.sym} 400 5960 0 0 {name=CW27 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5930 0 1 {name=l385 lab=ODX2}
C {lab_pin.sym} 400 5990 0 1 {name=l386 lab=VSS}
C {capa.sym} 600 5960 0 0 {name=CW28 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5930 0 1 {name=l387 lab=RSX1}
C {lab_pin.sym} 600 5990 0 1 {name=l388 lab=VSS}
C {capa.sym} 800 5960 0 0 {name=CW29 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5930 0 1 {name=l389 lab=RSX2}
C {lab_pin.sym} 800 5990 0 1 {name=l390 lab=VSS}
C {capa.sym} 1000 5960 0 0 {name=CW30 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5930 0 1 {name=l391 lab=RSX3}
C {lab_pin.sym} 1000 5990 0 1 {name=l392 lab=VSS}
C {capa.sym} 1200 5960 0 0 {name=CW31 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5930 0 1 {name=l393 lab=RAX1}
C {lab_pin.sym} 1200 5990 0 1 {name=l394 lab=VSS}
C {capa.sym} 1400 5960 0 0 {name=CW32 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5930 0 1 {name=l395 lab=UPI}
C {lab_pin.sym} 1400 5990 0 1 {name=l396 lab=VSS}
C {capa.sym} 0 6100 0 0 {name=CW33 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 6070 0 1 {name=l397 lab=UPT}
C {lab_pin.sym} 0 6130 0 1 {name=l398 lab=VSS}
C {capa.sym} 200 6100 0 0 {name=CW34 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 6070 0 1 {name=l399 lab=DNI}
C {lab_pin.sym} 200 6130 0 1 {name=l400 lab=VSS}
C {capa.sym} 400 6100 0 0 {name=CW35 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 6070 0 1 {name=l401 lab=DNT}
C {lab_pin.sym} 400 6130 0 1 {name=l402 lab=VSS}
