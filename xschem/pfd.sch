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
C {pfet.sym} 0 200 0 0 {name=NPIR model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=INR}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=REFB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {3 fins against 2 on FBB: sets the charge-balance point on the crossings} 60 155 0 0 0.15 0.15 {}
C {nfet.sym} 520 200 0 0 {name=NNIR model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=INR}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=REFB}
C {lab_pin.sym} 540 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VSS}
C {pfet.sym} 1040 200 0 0 {name=NPIF model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 170 0 1 {name=l9 lab=INF}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=FBB}
C {lab_pin.sym} 1060 230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l12 lab=VDD}
T {2 fins, a light load on the tap buffer} 1100 155 0 0 0.15 0.15 {}
C {nfet.sym} 1560 200 0 0 {name=NNIF model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=INF}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=FBB}
C {lab_pin.sym} 1580 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l16 lab=VSS}
T {up flip-flop} -40 480 0 0 0.3 0.3 {}
C {pfet.sym} 0 560 0 0 {name=NPSU1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=SETU}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=INR}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {set gate, minimum} 60 515 0 0 0.15 0.15 {}
C {pfet.sym} 520 560 0 0 {name=NPSU2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 530 0 1 {name=l21 lab=SETU}
C {lab_pin.sym} 500 560 0 0 {name=l22 lab=UPB}
C {lab_pin.sym} 540 590 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 540 560 0 1 {name=l24 lab=VDD}
C {nfet.sym} 1040 560 0 0 {name=NNSU1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 530 0 1 {name=l25 lab=SETU}
C {lab_pin.sym} 1020 560 0 0 {name=l26 lab=INR}
C {lab_pin.sym} 1060 590 0 1 {name=l27 lab=SUX1}
C {lab_pin.sym} 1060 560 0 1 {name=l28 lab=VSS}
C {nfet.sym} 1560 560 0 0 {name=NNSU2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 530 0 1 {name=l29 lab=SUX1}
C {lab_pin.sym} 1540 560 0 0 {name=l30 lab=UPB}
C {lab_pin.sym} 1580 590 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 560 0 1 {name=l32 lab=VSS}
C {pfet.sym} 0 760 0 0 {name=NPLU1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=LATU}
C {lab_pin.sym} -20 760 0 0 {name=l34 lab=SETU}
C {lab_pin.sym} 20 790 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 760 0 1 {name=l36 lab=VDD}
T {latch, minimum} 60 715 0 0 0.15 0.15 {}
C {pfet.sym} 520 760 0 0 {name=NPLU2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 730 0 1 {name=l37 lab=LATU}
C {lab_pin.sym} 500 760 0 0 {name=l38 lab=HOLDU}
C {lab_pin.sym} 540 790 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 540 760 0 1 {name=l40 lab=VDD}
C {nfet.sym} 1040 760 0 0 {name=NNLU1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 730 0 1 {name=l41 lab=LATU}
C {lab_pin.sym} 1020 760 0 0 {name=l42 lab=SETU}
C {lab_pin.sym} 1060 790 0 1 {name=l43 lab=LUX1}
C {lab_pin.sym} 1060 760 0 1 {name=l44 lab=VSS}
C {nfet.sym} 1560 760 0 0 {name=NNLU2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 730 0 1 {name=l45 lab=LUX1}
C {lab_pin.sym} 1540 760 0 0 {name=l46 lab=HOLDU}
C {lab_pin.sym} 1580 790 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 760 0 1 {name=l48 lab=VSS}
C {pfet.sym} 0 960 0 0 {name=NPHU1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=HOLDU}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=LATU}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=VDD}
T {latch, cleared by reset} 60 915 0 0 0.15 0.15 {}
C {pfet.sym} 520 960 0 0 {name=NPHU2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 930 0 1 {name=l53 lab=HOLDU}
C {lab_pin.sym} 500 960 0 0 {name=l54 lab=RSTN}
C {lab_pin.sym} 540 990 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 540 960 0 1 {name=l56 lab=VDD}
C {nfet.sym} 1040 960 0 0 {name=NNHU1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 930 0 1 {name=l57 lab=HOLDU}
C {lab_pin.sym} 1020 960 0 0 {name=l58 lab=LATU}
C {lab_pin.sym} 1060 990 0 1 {name=l59 lab=HUX1}
C {lab_pin.sym} 1060 960 0 1 {name=l60 lab=VSS}
C {nfet.sym} 1560 960 0 0 {name=NNHU2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 930 0 1 {name=l61 lab=HUX1}
C {lab_pin.sym} 1540 960 0 0 {name=l62 lab=RSTN}
C {lab_pin.sym} 1580 990 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 960 0 1 {name=l64 lab=VSS}
C {pfet.sym} 0 1160 0 0 {name=NPOU1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1130 0 1 {name=l65 lab=UPB}
C {lab_pin.sym} -20 1160 0 0 {name=l66 lab=SETU}
C {lab_pin.sym} 20 1190 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1160 0 1 {name=l68 lab=VDD}
T {output, 4 fins up and 3 in the stack: drives the switch and sharpens UPB} 60 1115 0 0 0.15 0.15 {}
C {pfet.sym} 520 1160 0 0 {name=NPOU2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 1130 0 1 {name=l69 lab=UPB}
C {lab_pin.sym} 500 1160 0 0 {name=l70 lab=LATU}
C {lab_pin.sym} 540 1190 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 540 1160 0 1 {name=l72 lab=VDD}
C {pfet.sym} 1040 1160 0 0 {name=NPOU3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 1130 0 1 {name=l73 lab=UPB}
C {lab_pin.sym} 1020 1160 0 0 {name=l74 lab=RSTN}
C {lab_pin.sym} 1060 1190 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 1160 0 1 {name=l76 lab=VDD}
C {nfet.sym} 1560 1160 0 0 {name=NNOU1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1580 1130 0 1 {name=l77 lab=UPB}
C {lab_pin.sym} 1540 1160 0 0 {name=l78 lab=SETU}
C {lab_pin.sym} 1580 1190 0 1 {name=l79 lab=OUX1}
C {lab_pin.sym} 1580 1160 0 1 {name=l80 lab=VSS}
C {nfet.sym} 0 1360 0 0 {name=NNOU2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=OUX1}
C {lab_pin.sym} -20 1360 0 0 {name=l82 lab=LATU}
C {lab_pin.sym} 20 1390 0 1 {name=l83 lab=OUX2}
C {lab_pin.sym} 20 1360 0 1 {name=l84 lab=VSS}
C {nfet.sym} 520 1360 0 0 {name=NNOU3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 1330 0 1 {name=l85 lab=OUX2}
C {lab_pin.sym} 500 1360 0 0 {name=l86 lab=RSTN}
C {lab_pin.sym} 540 1390 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 540 1360 0 1 {name=l88 lab=VSS}
T {down flip-flop} -40 1640 0 0 0.3 0.3 {}
C {pfet.sym} 0 1720 0 0 {name=NPSD1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1690 0 1 {name=l89 lab=SETD}
C {lab_pin.sym} -20 1720 0 0 {name=l90 lab=INF}
C {lab_pin.sym} 20 1750 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 1720 0 1 {name=l92 lab=VDD}
T {set gate, minimum} 60 1675 0 0 0.15 0.15 {}
C {pfet.sym} 520 1720 0 0 {name=NPSD2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1690 0 1 {name=l93 lab=SETD}
C {lab_pin.sym} 500 1720 0 0 {name=l94 lab=DNBI}
C {lab_pin.sym} 540 1750 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 540 1720 0 1 {name=l96 lab=VDD}
C {nfet.sym} 1040 1720 0 0 {name=NNSD1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1690 0 1 {name=l97 lab=SETD}
C {lab_pin.sym} 1020 1720 0 0 {name=l98 lab=INF}
C {lab_pin.sym} 1060 1750 0 1 {name=l99 lab=SDX1}
C {lab_pin.sym} 1060 1720 0 1 {name=l100 lab=VSS}
C {nfet.sym} 1560 1720 0 0 {name=NNSD2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1690 0 1 {name=l101 lab=SDX1}
C {lab_pin.sym} 1540 1720 0 0 {name=l102 lab=DNBI}
C {lab_pin.sym} 1580 1750 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1580 1720 0 1 {name=l104 lab=VSS}
C {pfet.sym} 0 1920 0 0 {name=NPLD1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1890 0 1 {name=l105 lab=LATD}
C {lab_pin.sym} -20 1920 0 0 {name=l106 lab=SETD}
C {lab_pin.sym} 20 1950 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 20 1920 0 1 {name=l108 lab=VDD}
T {latch, minimum} 60 1875 0 0 0.15 0.15 {}
C {pfet.sym} 520 1920 0 0 {name=NPLD2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1890 0 1 {name=l109 lab=LATD}
C {lab_pin.sym} 500 1920 0 0 {name=l110 lab=HOLDD}
C {lab_pin.sym} 540 1950 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 540 1920 0 1 {name=l112 lab=VDD}
C {nfet.sym} 1040 1920 0 0 {name=NNLD1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1890 0 1 {name=l113 lab=LATD}
C {lab_pin.sym} 1020 1920 0 0 {name=l114 lab=SETD}
C {lab_pin.sym} 1060 1950 0 1 {name=l115 lab=LDX1}
C {lab_pin.sym} 1060 1920 0 1 {name=l116 lab=VSS}
C {nfet.sym} 1560 1920 0 0 {name=NNLD2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1890 0 1 {name=l117 lab=LDX1}
C {lab_pin.sym} 1540 1920 0 0 {name=l118 lab=HOLDD}
C {lab_pin.sym} 1580 1950 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1580 1920 0 1 {name=l120 lab=VSS}
C {pfet.sym} 0 2120 0 0 {name=NPHD1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2090 0 1 {name=l121 lab=HOLDD}
C {lab_pin.sym} -20 2120 0 0 {name=l122 lab=LATD}
C {lab_pin.sym} 20 2150 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 2120 0 1 {name=l124 lab=VDD}
T {latch, cleared by reset} 60 2075 0 0 0.15 0.15 {}
C {pfet.sym} 520 2120 0 0 {name=NPHD2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 2090 0 1 {name=l125 lab=HOLDD}
C {lab_pin.sym} 500 2120 0 0 {name=l126 lab=RSTN}
C {lab_pin.sym} 540 2150 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 540 2120 0 1 {name=l128 lab=VDD}
C {nfet.sym} 1040 2120 0 0 {name=NNHD1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 2090 0 1 {name=l129 lab=HOLDD}
C {lab_pin.sym} 1020 2120 0 0 {name=l130 lab=LATD}
C {lab_pin.sym} 1060 2150 0 1 {name=l131 lab=HDX1}
C {lab_pin.sym} 1060 2120 0 1 {name=l132 lab=VSS}
C {nfet.sym} 1560 2120 0 0 {name=NNHD2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 2090 0 1 {name=l133 lab=HDX1}
C {lab_pin.sym} 1540 2120 0 0 {name=l134 lab=RSTN}
C {lab_pin.sym} 1580 2150 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 2120 0 1 {name=l136 lab=VSS}
C {pfet.sym} 0 2320 0 0 {name=NPOD1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 2290 0 1 {name=l137 lab=DNBI}
C {lab_pin.sym} -20 2320 0 0 {name=l138 lab=SETD}
C {lab_pin.sym} 20 2350 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 20 2320 0 1 {name=l140 lab=VDD}
T {output, sized as on the up side} 60 2275 0 0 0.15 0.15 {}
C {pfet.sym} 520 2320 0 0 {name=NPOD2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 2290 0 1 {name=l141 lab=DNBI}
C {lab_pin.sym} 500 2320 0 0 {name=l142 lab=LATD}
C {lab_pin.sym} 540 2350 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 540 2320 0 1 {name=l144 lab=VDD}
C {pfet.sym} 1040 2320 0 0 {name=NPOD3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 2290 0 1 {name=l145 lab=DNBI}
C {lab_pin.sym} 1020 2320 0 0 {name=l146 lab=RSTN}
C {lab_pin.sym} 1060 2350 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1060 2320 0 1 {name=l148 lab=VDD}
C {nfet.sym} 1560 2320 0 0 {name=NNOD1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1580 2290 0 1 {name=l149 lab=DNBI}
C {lab_pin.sym} 1540 2320 0 0 {name=l150 lab=SETD}
C {lab_pin.sym} 1580 2350 0 1 {name=l151 lab=ODX1}
C {lab_pin.sym} 1580 2320 0 1 {name=l152 lab=VSS}
C {nfet.sym} 0 2520 0 0 {name=NNOD2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 2490 0 1 {name=l153 lab=ODX1}
C {lab_pin.sym} -20 2520 0 0 {name=l154 lab=LATD}
C {lab_pin.sym} 20 2550 0 1 {name=l155 lab=ODX2}
C {lab_pin.sym} 20 2520 0 1 {name=l156 lab=VSS}
C {nfet.sym} 520 2520 0 0 {name=NNOD3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 2490 0 1 {name=l157 lab=ODX2}
C {lab_pin.sym} 500 2520 0 0 {name=l158 lab=RSTN}
C {lab_pin.sym} 540 2550 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 540 2520 0 1 {name=l160 lab=VSS}
T {reset path} -40 2800 0 0 0.3 0.3 {}
C {pfet.sym} 0 2880 0 0 {name=NPRS1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2850 0 1 {name=l161 lab=BOTH}
C {lab_pin.sym} -20 2880 0 0 {name=l162 lab=SETU}
C {lab_pin.sym} 20 2910 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 2880 0 1 {name=l164 lab=VDD}
T {both flip-flops set} 60 2835 0 0 0.15 0.15 {}
C {pfet.sym} 520 2880 0 0 {name=NPRS2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 2850 0 1 {name=l165 lab=BOTH}
C {lab_pin.sym} 500 2880 0 0 {name=l166 lab=LATU}
C {lab_pin.sym} 540 2910 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 540 2880 0 1 {name=l168 lab=VDD}
C {pfet.sym} 1040 2880 0 0 {name=NPRS3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 2850 0 1 {name=l169 lab=BOTH}
C {lab_pin.sym} 1020 2880 0 0 {name=l170 lab=SETD}
C {lab_pin.sym} 1060 2910 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1060 2880 0 1 {name=l172 lab=VDD}
C {pfet.sym} 1560 2880 0 0 {name=NPRS4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 2850 0 1 {name=l173 lab=BOTH}
C {lab_pin.sym} 1540 2880 0 0 {name=l174 lab=LATD}
C {lab_pin.sym} 1580 2910 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1580 2880 0 1 {name=l176 lab=VDD}
C {nfet.sym} 0 3080 0 0 {name=NNRS1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3050 0 1 {name=l177 lab=BOTH}
C {lab_pin.sym} -20 3080 0 0 {name=l178 lab=SETU}
C {lab_pin.sym} 20 3110 0 1 {name=l179 lab=RSX1}
C {lab_pin.sym} 20 3080 0 1 {name=l180 lab=VSS}
C {nfet.sym} 520 3080 0 0 {name=NNRS2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 3050 0 1 {name=l181 lab=RSX1}
C {lab_pin.sym} 500 3080 0 0 {name=l182 lab=LATU}
C {lab_pin.sym} 540 3110 0 1 {name=l183 lab=RSX2}
C {lab_pin.sym} 540 3080 0 1 {name=l184 lab=VSS}
C {nfet.sym} 1040 3080 0 0 {name=NNRS3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 3050 0 1 {name=l185 lab=RSX2}
C {lab_pin.sym} 1020 3080 0 0 {name=l186 lab=SETD}
C {lab_pin.sym} 1060 3110 0 1 {name=l187 lab=RSX3}
C {lab_pin.sym} 1060 3080 0 1 {name=l188 lab=VSS}
C {nfet.sym} 1560 3080 0 0 {name=NNRS4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 3050 0 1 {name=l189 lab=RSX3}
C {lab_pin.sym} 1540 3080 0 0 {name=l190 lab=LATD}
C {lab_pin.sym} 1580 3110 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1580 3080 0 1 {name=l192 lab=VSS}
C {pfet.sym} 0 3280 0 0 {name=NPRA1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3250 0 1 {name=l193 lab=RSTD}
C {lab_pin.sym} -20 3280 0 0 {name=l194 lab=BOTH}
C {lab_pin.sym} 20 3310 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 20 3280 0 1 {name=l196 lab=VDD}
T {1 fin: holds reset while disarmed and delays it, so UP and DN always pulse} 60 3235 0 0 0.15 0.15 {}
C {pfet.sym} 520 3280 0 0 {name=NPRA2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 3250 0 1 {name=l197 lab=RSTD}
C {lab_pin.sym} 500 3280 0 0 {name=l198 lab=ARMQ}
C {lab_pin.sym} 540 3310 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 540 3280 0 1 {name=l200 lab=VDD}
C {nfet.sym} 1040 3280 0 0 {name=NNRA1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 3250 0 1 {name=l201 lab=RSTD}
C {lab_pin.sym} 1020 3280 0 0 {name=l202 lab=BOTH}
C {lab_pin.sym} 1060 3310 0 1 {name=l203 lab=RAX1}
C {lab_pin.sym} 1060 3280 0 1 {name=l204 lab=VSS}
C {nfet.sym} 1560 3280 0 0 {name=NNRA2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 3250 0 1 {name=l205 lab=RAX1}
C {lab_pin.sym} 1540 3280 0 0 {name=l206 lab=ARMQ}
C {lab_pin.sym} 1580 3310 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1580 3280 0 1 {name=l208 lab=VSS}
C {pfet.sym} 0 3480 0 0 {name=NPRB model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3450 0 1 {name=l209 lab=RSTN}
C {lab_pin.sym} -20 3480 0 0 {name=l210 lab=RSTD}
C {lab_pin.sym} 20 3510 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 20 3480 0 1 {name=l212 lab=VDD}
T {drives the reset inputs of four gates} 60 3435 0 0 0.15 0.15 {}
C {nfet.sym} 520 3480 0 0 {name=NNRB model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 3450 0 1 {name=l213 lab=RSTN}
C {lab_pin.sym} 500 3480 0 0 {name=l214 lab=RSTD}
C {lab_pin.sym} 540 3510 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 540 3480 0 1 {name=l216 lab=VSS}
T {arm flip-flop: takes ARM on the REFB falling edge} -40 3760 0 0 0.3 0.3 {}
C {nfet.sym} 0 3840 0 0 {name=NNTM model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3810 0 1 {name=l217 lab=ARM}
C {lab_pin.sym} -20 3840 0 0 {name=l218 lab=REFB}
C {lab_pin.sym} 20 3870 0 1 {name=l219 lab=ARMM}
C {lab_pin.sym} 20 3840 0 1 {name=l220 lab=VSS}
T {master, open while REFB is high} 60 3795 0 0 0.15 0.15 {}
C {pfet.sym} 520 3840 0 0 {name=NPTM model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 3810 0 1 {name=l221 lab=ARM}
C {lab_pin.sym} 500 3840 0 0 {name=l222 lab=INR}
C {lab_pin.sym} 540 3870 0 1 {name=l223 lab=ARMM}
C {lab_pin.sym} 540 3840 0 1 {name=l224 lab=VDD}
T {1 fin: ARM is static} 580 3795 0 0 0.15 0.15 {}
C {pfet.sym} 1040 3840 0 0 {name=NPAM model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 3810 0 1 {name=l225 lab=ARMMB}
C {lab_pin.sym} 1020 3840 0 0 {name=l226 lab=ARMM}
C {lab_pin.sym} 1060 3870 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1060 3840 0 1 {name=l228 lab=VDD}
T {minimum} 1100 3795 0 0 0.15 0.15 {}
C {nfet.sym} 1560 3840 0 0 {name=NNAM model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 3810 0 1 {name=l229 lab=ARMMB}
C {lab_pin.sym} 1540 3840 0 0 {name=l230 lab=ARMM}
C {lab_pin.sym} 1580 3870 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1580 3840 0 1 {name=l232 lab=VSS}
C {nfet.sym} 0 4040 0 0 {name=NNTS model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 4010 0 1 {name=l233 lab=ARMMB}
C {lab_pin.sym} -20 4040 0 0 {name=l234 lab=INR}
C {lab_pin.sym} 20 4070 0 1 {name=l235 lab=ARMS}
C {lab_pin.sym} 20 4040 0 1 {name=l236 lab=VSS}
T {slave, open while REFB is low} 60 3995 0 0 0.15 0.15 {}
C {pfet.sym} 520 4040 0 0 {name=NPTS model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 4010 0 1 {name=l237 lab=ARMMB}
C {lab_pin.sym} 500 4040 0 0 {name=l238 lab=REFB}
C {lab_pin.sym} 540 4070 0 1 {name=l239 lab=ARMS}
C {lab_pin.sym} 540 4040 0 1 {name=l240 lab=VDD}
T {1 fin} 580 3995 0 0 0.15 0.15 {}
C {pfet.sym} 1040 4040 0 0 {name=NPAS model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 4010 0 1 {name=l241 lab=ARMQ}
C {lab_pin.sym} 1020 4040 0 0 {name=l242 lab=ARMS}
C {lab_pin.sym} 1060 4070 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1060 4040 0 1 {name=l244 lab=VDD}
T {minimum} 1100 3995 0 0 0.15 0.15 {}
C {nfet.sym} 1560 4040 0 0 {name=NNAS model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 4010 0 1 {name=l245 lab=ARMQ}
C {lab_pin.sym} 1540 4040 0 0 {name=l246 lab=ARMS}
C {lab_pin.sym} 1580 4070 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1580 4040 0 1 {name=l248 lab=VSS}
C {pfet.sym} 2080 4040 0 0 {name=NPAR model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2100 4010 0 1 {name=l333 lab=ARMS}
C {lab_pin.sym} 2060 4040 0 0 {name=l334 lab=ARM}
C {lab_pin.sym} 2100 4070 0 1 {name=l335 lab=VDD}
C {lab_pin.sym} 2100 4040 0 1 {name=l336 lab=VDD}
T {1 fin: holds the slave disarmed while ARM is low. ARMS has no DC path while REFB rests, and at power-up it could read armed} 2140 3995 0 0 0.15 0.15 {}
T {outputs: each pump switch pair makes before it breaks} -40 4320 0 0 0.3 0.3 {}
C {pfet.sym} 0 4400 0 0 {name=NPUP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4370 0 1 {name=l249 lab=UP}
C {lab_pin.sym} -20 4400 0 0 {name=l250 lab=UPB}
C {lab_pin.sym} 20 4430 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 20 4400 0 1 {name=l252 lab=VDD}
T {UP opens the dummy switch a gate after UPB closes the VCTRL switch} 60 4355 0 0 0.15 0.15 {}
C {nfet.sym} 520 4400 0 0 {name=NNUP model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 4370 0 1 {name=l253 lab=UP}
C {lab_pin.sym} 500 4400 0 0 {name=l254 lab=UPB}
C {lab_pin.sym} 540 4430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 540 4400 0 1 {name=l256 lab=VSS}
C {pfet.sym} 1040 4400 0 0 {name=NPDN model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 4370 0 1 {name=l257 lab=DN}
C {lab_pin.sym} 1020 4400 0 0 {name=l258 lab=DNBI}
C {lab_pin.sym} 1060 4430 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1060 4400 0 1 {name=l260 lab=VDD}
T {DN closes the VCTRL switch} 1100 4355 0 0 0.15 0.15 {}
C {nfet.sym} 1560 4400 0 0 {name=NNDN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 4370 0 1 {name=l261 lab=DN}
C {lab_pin.sym} 1540 4400 0 0 {name=l262 lab=DNBI}
C {lab_pin.sym} 1580 4430 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1580 4400 0 1 {name=l264 lab=VSS}
C {pfet.sym} 0 4600 0 0 {name=NPDB model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4570 0 1 {name=l265 lab=DNB}
C {lab_pin.sym} -20 4600 0 0 {name=l266 lab=DN}
C {lab_pin.sym} 20 4630 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 20 4600 0 1 {name=l268 lab=VDD}
T {DNB opens the dummy switch a gate later, as on the up side} 60 4555 0 0 0.15 0.15 {}
C {nfet.sym} 520 4600 0 0 {name=NNDB model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 4570 0 1 {name=l269 lab=DNB}
C {lab_pin.sym} 500 4600 0 0 {name=l270 lab=DN}
C {lab_pin.sym} 540 4630 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 540 4600 0 1 {name=l272 lab=VSS}
T {wire load 0.15 fF times wire on every local net} -400 4900 0 0 0.15 0.15 {}
C {capa.sym} 0 4960 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 4930 0 1 {name=l273 lab=INR}
C {lab_pin.sym} 0 4990 0 1 {name=l274 lab=VSS}
C {capa.sym} 200 4960 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 4930 0 1 {name=l275 lab=INF}
C {lab_pin.sym} 200 4990 0 1 {name=l276 lab=VSS}
C {capa.sym} 400 4960 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 4930 0 1 {name=l277 lab=SETU}
C {lab_pin.sym} 400 4990 0 1 {name=l278 lab=VSS}
C {capa.sym} 600 4960 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 4930 0 1 {name=l279 lab=LATU}
C {lab_pin.sym} 600 4990 0 1 {name=l280 lab=VSS}
C {capa.sym} 800 4960 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 4930 0 1 {name=l281 lab=HOLDU}
C {lab_pin.sym} 800 4990 0 1 {name=l282 lab=VSS}
C {capa.sym} 1000 4960 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 4930 0 1 {name=l283 lab=SETD}
C {lab_pin.sym} 1000 4990 0 1 {name=l284 lab=VSS}
C {capa.sym} 1200 4960 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 4930 0 1 {name=l285 lab=LATD}
C {lab_pin.sym} 1200 4990 0 1 {name=l286 lab=VSS}
C {capa.sym} 1400 4960 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4930 0 1 {name=l287 lab=HOLDD}
C {lab_pin.sym} 1400 4990 0 1 {name=l288 lab=VSS}
C {capa.sym} 0 5100 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5070 0 1 {name=l289 lab=DNBI}
C {lab_pin.sym} 0 5130 0 1 {name=l290 lab=VSS}
C {capa.sym} 200 5100 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5070 0 1 {name=l291 lab=BOTH}
C {lab_pin.sym} 200 5130 0 1 {name=l292 lab=VSS}
C {capa.sym} 400 5100 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5070 0 1 {name=l293 lab=RSTD}
C {lab_pin.sym} 400 5130 0 1 {name=l294 lab=VSS}
C {capa.sym} 600 5100 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5070 0 1 {name=l295 lab=RSTN}
C {lab_pin.sym} 600 5130 0 1 {name=l296 lab=VSS}
C {capa.sym} 800 5100 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5070 0 1 {name=l297 lab=ARMM}
C {lab_pin.sym} 800 5130 0 1 {name=l298 lab=VSS}
C {capa.sym} 1000 5100 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5070 0 1 {name=l299 lab=ARMMB}
C {lab_pin.sym} 1000 5130 0 1 {name=l300 lab=VSS}
C {capa.sym} 1200 5100 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5070 0 1 {name=l301 lab=ARMS}
C {lab_pin.sym} 1200 5130 0 1 {name=l302 lab=VSS}
C {capa.sym} 1400 5100 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5070 0 1 {name=l303 lab=ARMQ}
C {lab_pin.sym} 1400 5130 0 1 {name=l304 lab=VSS}
C {capa.sym} 0 5240 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5210 0 1 {name=l305 lab=SUX1}
C {lab_pin.sym} 0 5270 0 1 {name=l306 lab=VSS}
C {capa.sym} 200 5240 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5210 0 1 {name=l307 lab=LUX1}
C {lab_pin.sym} 200 5270 0 1 {name=l308 lab=VSS}
C {capa.sym} 400 5240 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5210 0 1 {name=l309 lab=HUX1}
C {lab_pin.sym} 400 5270 0 1 {name=l310 lab=VSS}
C {capa.sym} 600 5240 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5210 0 1 {name=l311 lab=OUX1}
C {lab_pin.sym} 600 5270 0 1 {name=l312 lab=VSS}
C {capa.sym} 800 5240 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5210 0 1 {name=l313 lab=OUX2}
C {lab_pin.sym} 800 5270 0 1 {name=l314 lab=VSS}
C {capa.sym} 1000 5240 0 0 {name=CW22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5210 0 1 {name=l315 lab=SDX1}
C {lab_pin.sym} 1000 5270 0 1 {name=l316 lab=VSS}
C {capa.sym} 1200 5240 0 0 {name=CW23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5210 0 1 {name=l317 lab=LDX1}
C {lab_pin.sym} 1200 5270 0 1 {name=l318 lab=VSS}
C {capa.sym} 1400 5240 0 0 {name=CW24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5210 0 1 {name=l319 lab=HDX1}
C {lab_pin.sym} 1400 5270 0 1 {name=l320 lab=VSS}
C {capa.sym} 0 5380 0 0 {name=CW25 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5350 0 1 {name=l321 lab=ODX1}
C {lab_pin.sym} 0 5410 0 1 {name=l322 lab=VSS}
C {capa.sym} 200 5380 0 0 {name=CW26 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5350 0 1 {name=l323 lab=ODX2}
C {lab_pin.sym} 200 5410 0 1 {name=l324 lab=VSS}
C {capa.sym} 400 5380 0 0 {name=CW27 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5350 0 1 {name=l325 lab=RSX1}
C {lab_pin.sym} 400 5410 0 1 {name=l326 lab=VSS}
C {capa.sym} 600 5380 0 0 {name=CW28 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5350 0 1 {name=l327 lab=RSX2}
C {lab_pin.sym} 600 5410 0 1 {name=l328 lab=VSS}
C {capa.sym} 800 5380 0 0 {name=CW29 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5350 0 1 {name=l329 lab=RSX3}
C {lab_pin.sym} 800 5410 0 1 {name=l330 lab=VSS}
C {capa.sym} 1000 5380 0 0 {name=CW30 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5350 0 1 {name=l331 lab=RAX1}
C {lab_pin.sym} 1000 5410 0 1 {name=l332 lab=VSS}
