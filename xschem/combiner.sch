v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {combiner   rising-edge phase combiner, 4x output} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=Y1}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=Y2}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=Y3}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=Y4}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=Y5}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=Y6}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=Y7}
C {ipin.sym} -400 -180 0 0 {name=p8 lab=Y8}
C {opin.sym} -400 -140 0 0 {name=p9 lab=CK4}
C {opin.sym} -400 -100 0 0 {name=p10 lab=CK4B}
C {iopin.sym} -400 -60 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p12 lab=VSS}
T {Phase k is active from Yk rising to Yk+1 rising (Yk high, Yk+1 low); one phase is active at any time, so CK4 and CK4B are always driven} -400 -300 0 0 0.2 0.2 {}
T {CK4: even phases pull up (PMOS on YkB, Yk+1), odd phases pull down (NMOS on Yk, Yk+1B); CK4B the reverse} -400 -260 0 0 0.2 0.2 {}
T {Every Y drives one inverter, one NMOS and one PMOS gate; every YkB one PMOS and one NMOS gate} -400 -220 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NPI1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y1B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=Y1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: YkB ready before the stacks need it} 60 -45 0 0 0.15 0.15 {}
C {nfet.sym} 0 120 0 0 {name=NI1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=Y1B}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=Y1}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {2 fins, equal to NPI1} 60 75 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=NPI2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=Y2B}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=Y2}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
T {copy of NPI1} 360 -45 0 0 0.15 0.15 {}
C {nfet.sym} 300 120 0 0 {name=NI2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 90 0 1 {name=l13 lab=Y2B}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=Y2}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=VSS}
T {copy of NI1} 360 75 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NPI3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=Y3B}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=Y3}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
T {copy of NPI1} 660 -45 0 0 0.15 0.15 {}
C {nfet.sym} 600 120 0 0 {name=NI3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 90 0 1 {name=l21 lab=Y3B}
C {lab_pin.sym} 580 120 0 0 {name=l22 lab=Y3}
C {lab_pin.sym} 620 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=VSS}
T {copy of NI1} 660 75 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=NPI4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=Y4B}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=Y4}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VDD}
T {copy of NPI1} 960 -45 0 0 0.15 0.15 {}
C {nfet.sym} 900 120 0 0 {name=NI4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 90 0 1 {name=l29 lab=Y4B}
C {lab_pin.sym} 880 120 0 0 {name=l30 lab=Y4}
C {lab_pin.sym} 920 150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l32 lab=VSS}
T {copy of NI1} 960 75 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NPI5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=Y5B}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=Y5}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VDD}
T {copy of NPI1} 1260 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1200 120 0 0 {name=NI5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 90 0 1 {name=l37 lab=Y5B}
C {lab_pin.sym} 1180 120 0 0 {name=l38 lab=Y5}
C {lab_pin.sym} 1220 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=VSS}
T {copy of NI1} 1260 75 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=NPI6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l41 lab=Y6B}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=Y6}
C {lab_pin.sym} 1520 30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=VDD}
T {copy of NPI1} 1560 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 120 0 0 {name=NI6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 90 0 1 {name=l45 lab=Y6B}
C {lab_pin.sym} 1480 120 0 0 {name=l46 lab=Y6}
C {lab_pin.sym} 1520 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 120 0 1 {name=l48 lab=VSS}
T {copy of NI1} 1560 75 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=NPI7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=Y7B}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=Y7}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=VDD}
T {copy of NPI1} 1860 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1800 120 0 0 {name=NI7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 90 0 1 {name=l53 lab=Y7B}
C {lab_pin.sym} 1780 120 0 0 {name=l54 lab=Y7}
C {lab_pin.sym} 1820 150 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 120 0 1 {name=l56 lab=VSS}
T {copy of NI1} 1860 75 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=NPI8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=Y8B}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=Y8}
C {lab_pin.sym} 2120 30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=VDD}
T {copy of NPI1} 2160 -45 0 0 0.15 0.15 {}
C {nfet.sym} 2100 120 0 0 {name=NI8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 90 0 1 {name=l61 lab=Y8B}
C {lab_pin.sym} 2080 120 0 0 {name=l62 lab=Y8}
C {lab_pin.sym} 2120 150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 120 0 1 {name=l64 lab=VSS}
T {copy of NI1} 2160 75 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NPS1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=CK4B}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=Y1B}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=P1}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
T {as NPS2, reset of CK4B} 60 355 0 0 0.15 0.15 {}
C {pfet.sym} 0 520 0 0 {name=NPE1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 490 0 1 {name=l69 lab=P1}
C {lab_pin.sym} -20 520 0 0 {name=l70 lab=Y2}
C {lab_pin.sym} 20 550 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l72 lab=VDD}
T {as NPE2} 60 475 0 0 0.15 0.15 {}
C {nfet.sym} 0 680 0 0 {name=NS1 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 20 650 0 1 {name=l73 lab=CK4}
C {lab_pin.sym} -20 680 0 0 {name=l74 lab=Y1}
C {lab_pin.sym} 20 710 0 1 {name=l75 lab=M1}
C {lab_pin.sym} 20 680 0 1 {name=l76 lab=VSS}
T {2 fins at 22n: the direct path is one inverter shorter than the set path; the cross pair takes most of that, the length the rest} 60 635 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=NE1 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=M1}
C {lab_pin.sym} -20 800 0 0 {name=l78 lab=Y2B}
C {lab_pin.sym} 20 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=VSS}
T {as NS1, 22n} 60 755 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=NPS2 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 370 0 1 {name=l81 lab=CK4}
C {lab_pin.sym} 380 400 0 0 {name=l82 lab=Y2B}
C {lab_pin.sym} 420 430 0 1 {name=l83 lab=P2}
C {lab_pin.sym} 420 400 0 1 {name=l84 lab=VDD}
T {set trigger: turns on one inverter after Yk; 3 fins} 460 355 0 0 0.15 0.15 {}
C {pfet.sym} 400 520 0 0 {name=NPE2 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 490 0 1 {name=l85 lab=P2}
C {lab_pin.sym} 380 520 0 0 {name=l86 lab=Y3}
C {lab_pin.sym} 420 550 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l88 lab=VDD}
T {enable, off while Yk+1 is high; 3 fins} 460 475 0 0 0.15 0.15 {}
C {nfet.sym} 400 680 0 0 {name=NS2 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 420 650 0 1 {name=l89 lab=CK4B}
C {lab_pin.sym} 380 680 0 0 {name=l90 lab=Y2}
C {lab_pin.sym} 420 710 0 1 {name=l91 lab=M2}
C {lab_pin.sym} 420 680 0 1 {name=l92 lab=VSS}
T {as NS1, set of CK4B} 460 635 0 0 0.15 0.15 {}
C {nfet.sym} 400 800 0 0 {name=NE2 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 420 770 0 1 {name=l93 lab=M2}
C {lab_pin.sym} 380 800 0 0 {name=l94 lab=Y3B}
C {lab_pin.sym} 420 830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l96 lab=VSS}
T {as NE1} 460 755 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=NPS3 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 370 0 1 {name=l97 lab=CK4B}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=Y3B}
C {lab_pin.sym} 820 430 0 1 {name=l99 lab=P3}
C {lab_pin.sym} 820 400 0 1 {name=l100 lab=VDD}
T {as NPS2, reset of CK4B} 860 355 0 0 0.15 0.15 {}
C {pfet.sym} 800 520 0 0 {name=NPE3 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 490 0 1 {name=l101 lab=P3}
C {lab_pin.sym} 780 520 0 0 {name=l102 lab=Y4}
C {lab_pin.sym} 820 550 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l104 lab=VDD}
T {as NPE2} 860 475 0 0 0.15 0.15 {}
C {nfet.sym} 800 680 0 0 {name=NS3 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 820 650 0 1 {name=l105 lab=CK4}
C {lab_pin.sym} 780 680 0 0 {name=l106 lab=Y3}
C {lab_pin.sym} 820 710 0 1 {name=l107 lab=M3}
C {lab_pin.sym} 820 680 0 1 {name=l108 lab=VSS}
T {as NS1, reset of CK4} 860 635 0 0 0.15 0.15 {}
C {nfet.sym} 800 800 0 0 {name=NE3 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 820 770 0 1 {name=l109 lab=M3}
C {lab_pin.sym} 780 800 0 0 {name=l110 lab=Y4B}
C {lab_pin.sym} 820 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l112 lab=VSS}
T {as NE1} 860 755 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=NPS4 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 370 0 1 {name=l113 lab=CK4}
C {lab_pin.sym} 1180 400 0 0 {name=l114 lab=Y4B}
C {lab_pin.sym} 1220 430 0 1 {name=l115 lab=P4}
C {lab_pin.sym} 1220 400 0 1 {name=l116 lab=VDD}
T {as NPS2, set of CK4} 1260 355 0 0 0.15 0.15 {}
C {pfet.sym} 1200 520 0 0 {name=NPE4 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 490 0 1 {name=l117 lab=P4}
C {lab_pin.sym} 1180 520 0 0 {name=l118 lab=Y5}
C {lab_pin.sym} 1220 550 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l120 lab=VDD}
T {as NPE2} 1260 475 0 0 0.15 0.15 {}
C {nfet.sym} 1200 680 0 0 {name=NS4 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 1220 650 0 1 {name=l121 lab=CK4B}
C {lab_pin.sym} 1180 680 0 0 {name=l122 lab=Y4}
C {lab_pin.sym} 1220 710 0 1 {name=l123 lab=M4}
C {lab_pin.sym} 1220 680 0 1 {name=l124 lab=VSS}
T {as NS1, set of CK4B} 1260 635 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=NE4 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 1220 770 0 1 {name=l125 lab=M4}
C {lab_pin.sym} 1180 800 0 0 {name=l126 lab=Y5B}
C {lab_pin.sym} 1220 830 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l128 lab=VSS}
T {as NE1} 1260 755 0 0 0.15 0.15 {}
C {pfet.sym} 1600 400 0 0 {name=NPS5 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 370 0 1 {name=l129 lab=CK4B}
C {lab_pin.sym} 1580 400 0 0 {name=l130 lab=Y5B}
C {lab_pin.sym} 1620 430 0 1 {name=l131 lab=P5}
C {lab_pin.sym} 1620 400 0 1 {name=l132 lab=VDD}
T {as NPS2, reset of CK4B} 1660 355 0 0 0.15 0.15 {}
C {pfet.sym} 1600 520 0 0 {name=NPE5 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 490 0 1 {name=l133 lab=P5}
C {lab_pin.sym} 1580 520 0 0 {name=l134 lab=Y6}
C {lab_pin.sym} 1620 550 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1620 520 0 1 {name=l136 lab=VDD}
T {as NPE2} 1660 475 0 0 0.15 0.15 {}
C {nfet.sym} 1600 680 0 0 {name=NS5 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 1620 650 0 1 {name=l137 lab=CK4}
C {lab_pin.sym} 1580 680 0 0 {name=l138 lab=Y5}
C {lab_pin.sym} 1620 710 0 1 {name=l139 lab=M5}
C {lab_pin.sym} 1620 680 0 1 {name=l140 lab=VSS}
T {as NS1, reset of CK4} 1660 635 0 0 0.15 0.15 {}
C {nfet.sym} 1600 800 0 0 {name=NE5 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 1620 770 0 1 {name=l141 lab=M5}
C {lab_pin.sym} 1580 800 0 0 {name=l142 lab=Y6B}
C {lab_pin.sym} 1620 830 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l144 lab=VSS}
T {as NE1} 1660 755 0 0 0.15 0.15 {}
C {pfet.sym} 2000 400 0 0 {name=NPS6 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2020 370 0 1 {name=l145 lab=CK4}
C {lab_pin.sym} 1980 400 0 0 {name=l146 lab=Y6B}
C {lab_pin.sym} 2020 430 0 1 {name=l147 lab=P6}
C {lab_pin.sym} 2020 400 0 1 {name=l148 lab=VDD}
T {as NPS2, set of CK4} 2060 355 0 0 0.15 0.15 {}
C {pfet.sym} 2000 520 0 0 {name=NPE6 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2020 490 0 1 {name=l149 lab=P6}
C {lab_pin.sym} 1980 520 0 0 {name=l150 lab=Y7}
C {lab_pin.sym} 2020 550 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2020 520 0 1 {name=l152 lab=VDD}
T {as NPE2} 2060 475 0 0 0.15 0.15 {}
C {nfet.sym} 2000 680 0 0 {name=NS6 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 2020 650 0 1 {name=l153 lab=CK4B}
C {lab_pin.sym} 1980 680 0 0 {name=l154 lab=Y6}
C {lab_pin.sym} 2020 710 0 1 {name=l155 lab=M6}
C {lab_pin.sym} 2020 680 0 1 {name=l156 lab=VSS}
T {as NS1, set of CK4B} 2060 635 0 0 0.15 0.15 {}
C {nfet.sym} 2000 800 0 0 {name=NE6 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 2020 770 0 1 {name=l157 lab=M6}
C {lab_pin.sym} 1980 800 0 0 {name=l158 lab=Y7B}
C {lab_pin.sym} 2020 830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l160 lab=VSS}
T {as NE1} 2060 755 0 0 0.15 0.15 {}
C {pfet.sym} 2400 400 0 0 {name=NPS7 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2420 370 0 1 {name=l161 lab=CK4B}
C {lab_pin.sym} 2380 400 0 0 {name=l162 lab=Y7B}
C {lab_pin.sym} 2420 430 0 1 {name=l163 lab=P7}
C {lab_pin.sym} 2420 400 0 1 {name=l164 lab=VDD}
T {as NPS2, reset of CK4B} 2460 355 0 0 0.15 0.15 {}
C {pfet.sym} 2400 520 0 0 {name=NPE7 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2420 490 0 1 {name=l165 lab=P7}
C {lab_pin.sym} 2380 520 0 0 {name=l166 lab=Y8}
C {lab_pin.sym} 2420 550 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2420 520 0 1 {name=l168 lab=VDD}
T {as NPE2} 2460 475 0 0 0.15 0.15 {}
C {nfet.sym} 2400 680 0 0 {name=NS7 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 2420 650 0 1 {name=l169 lab=CK4}
C {lab_pin.sym} 2380 680 0 0 {name=l170 lab=Y7}
C {lab_pin.sym} 2420 710 0 1 {name=l171 lab=M7}
C {lab_pin.sym} 2420 680 0 1 {name=l172 lab=VSS}
T {as NS1, reset of CK4} 2460 635 0 0 0.15 0.15 {}
C {nfet.sym} 2400 800 0 0 {name=NE7 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 2420 770 0 1 {name=l173 lab=M7}
C {lab_pin.sym} 2380 800 0 0 {name=l174 lab=Y8B}
C {lab_pin.sym} 2420 830 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l176 lab=VSS}
T {as NE1} 2460 755 0 0 0.15 0.15 {}
C {pfet.sym} 2800 400 0 0 {name=NPS8 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2820 370 0 1 {name=l177 lab=CK4}
C {lab_pin.sym} 2780 400 0 0 {name=l178 lab=Y8B}
C {lab_pin.sym} 2820 430 0 1 {name=l179 lab=P8}
C {lab_pin.sym} 2820 400 0 1 {name=l180 lab=VDD}
T {as NPS2, set of CK4} 2860 355 0 0 0.15 0.15 {}
C {pfet.sym} 2800 520 0 0 {name=NPE8 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2820 490 0 1 {name=l181 lab=P8}
C {lab_pin.sym} 2780 520 0 0 {name=l182 lab=Y1}
C {lab_pin.sym} 2820 550 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 2820 520 0 1 {name=l184 lab=VDD}
T {as NPE2} 2860 475 0 0 0.15 0.15 {}
C {nfet.sym} 2800 680 0 0 {name=NS8 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 2820 650 0 1 {name=l185 lab=CK4B}
C {lab_pin.sym} 2780 680 0 0 {name=l186 lab=Y8}
C {lab_pin.sym} 2820 710 0 1 {name=l187 lab=M8}
C {lab_pin.sym} 2820 680 0 1 {name=l188 lab=VSS}
T {as NS1, set of CK4B} 2860 635 0 0 0.15 0.15 {}
C {nfet.sym} 2800 800 0 0 {name=NE8 model=nmos_rvt l=22n nfin=2}
C {lab_pin.sym} 2820 770 0 1 {name=l189 lab=M8}
C {lab_pin.sym} 2780 800 0 0 {name=l190 lab=Y1B}
C {lab_pin.sym} 2820 830 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=l192 lab=VSS}
T {as NE1} 2860 755 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 970 0 1 {name=l193 lab=Y1B}
C {lab_pin.sym} 0 1030 0 1 {name=l194 lab=VSS}
C {capa.sym} 150 1000 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 150 970 0 1 {name=l195 lab=Y2B}
C {lab_pin.sym} 150 1030 0 1 {name=l196 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 300 970 0 1 {name=l197 lab=Y3B}
C {lab_pin.sym} 300 1030 0 1 {name=l198 lab=VSS}
C {capa.sym} 450 1000 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 450 970 0 1 {name=l199 lab=Y4B}
C {lab_pin.sym} 450 1030 0 1 {name=l200 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 970 0 1 {name=l201 lab=Y5B}
C {lab_pin.sym} 600 1030 0 1 {name=l202 lab=VSS}
C {capa.sym} 750 1000 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 750 970 0 1 {name=l203 lab=Y6B}
C {lab_pin.sym} 750 1030 0 1 {name=l204 lab=VSS}
C {capa.sym} 900 1000 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 900 970 0 1 {name=l205 lab=Y7B}
C {lab_pin.sym} 900 1030 0 1 {name=l206 lab=VSS}
C {capa.sym} 1050 1000 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1050 970 0 1 {name=l207 lab=Y8B}
C {lab_pin.sym} 1050 1030 0 1 {name=l208 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 970 0 1 {name=l209 lab=P1}
C {lab_pin.sym} 1200 1030 0 1 {name=l210 lab=VSS}
C {capa.sym} 1350 1000 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1350 970 0 1 {name=l211 lab=P2}
C {lab_pin.sym} 1350 1030 0 1 {name=l212 lab=VSS}
C {capa.sym} 1500 1000 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1500 970 0 1 {name=l213 lab=P3}
C {lab_pin.sym} 1500 1030 0 1 {name=l214 lab=VSS}
C {capa.sym} 1650 1000 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1650 970 0 1 {name=l215 lab=P4}
C {lab_pin.sym} 1650 1030 0 1 {name=l216 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l217 lab=P5}
C {lab_pin.sym} 0 1230 0 1 {name=l218 lab=VSS}
C {capa.sym} 150 1200 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 150 1170 0 1 {name=l219 lab=P6}
C {lab_pin.sym} 150 1230 0 1 {name=l220 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 300 1170 0 1 {name=l221 lab=P7}
C {lab_pin.sym} 300 1230 0 1 {name=l222 lab=VSS}
C {capa.sym} 450 1200 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 450 1170 0 1 {name=l223 lab=P8}
C {lab_pin.sym} 450 1230 0 1 {name=l224 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1170 0 1 {name=l225 lab=M1}
C {lab_pin.sym} 600 1230 0 1 {name=l226 lab=VSS}
C {capa.sym} 750 1200 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 750 1170 0 1 {name=l227 lab=M2}
C {lab_pin.sym} 750 1230 0 1 {name=l228 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 900 1170 0 1 {name=l229 lab=M3}
C {lab_pin.sym} 900 1230 0 1 {name=l230 lab=VSS}
C {capa.sym} 1050 1200 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1050 1170 0 1 {name=l231 lab=M4}
C {lab_pin.sym} 1050 1230 0 1 {name=l232 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1170 0 1 {name=l233 lab=M5}
C {lab_pin.sym} 1200 1230 0 1 {name=l234 lab=VSS}
C {capa.sym} 1350 1200 0 0 {name=CW22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1350 1170 0 1 {name=l235 lab=M6}
C {lab_pin.sym} 1350 1230 0 1 {name=l236 lab=VSS}
C {capa.sym} 1500 1200 0 0 {name=CW23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1500 1170 0 1 {name=l237 lab=M7}
C {lab_pin.sym} 1500 1230 0 1 {name=l238 lab=VSS}
C {capa.sym} 1650 1200 0 0 {name=CW24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1650 1170 0 1 {name=l239 lab=M8}
C {lab_pin.sym} 1650 1230 0 1 {name=l240 lab=VSS}
T {Cross pair} -400 1350 0 0 0.2 0.2 {}
T {Each output edge comes from its own stack and, through the cross pair, from the opposite output's edge of the other kind, so CK4 rises and falls on a mix of the set and reset paths alike. The mix narrows the drift of the two paths' gap with the PMOS to NMOS strength and with the wire loads.} -400 1380 0 0 0.2 0.2 {}
C {pfet.sym} 0 1500 0 0 {name=NXP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l241 lab=CK4}
C {lab_pin.sym} -20 1500 0 0 {name=l242 lab=CK4B}
C {lab_pin.sym} 20 1530 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l244 lab=VDD}
T {1 fin: each stack overturns it alone; a 2-fin pair left the chain's operating point unsolved at ss} 60 1455 0 0 0.15 0.15 {}
C {nfet.sym} 0 1620 0 0 {name=NXN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1590 0 1 {name=l245 lab=CK4}
C {lab_pin.sym} -20 1620 0 0 {name=l246 lab=CK4B}
C {lab_pin.sym} 20 1650 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 20 1620 0 1 {name=l248 lab=VSS}
T {1 fin, equal to NXP1} 60 1575 0 0 0.15 0.15 {}
C {pfet.sym} 400 1500 0 0 {name=NXP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1470 0 1 {name=l249 lab=CK4B}
C {lab_pin.sym} 380 1500 0 0 {name=l250 lab=CK4}
C {lab_pin.sym} 420 1530 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 420 1500 0 1 {name=l252 lab=VDD}
T {copy of NXP1} 460 1455 0 0 0.15 0.15 {}
C {nfet.sym} 400 1620 0 0 {name=NXN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1590 0 1 {name=l253 lab=CK4B}
C {lab_pin.sym} 380 1620 0 0 {name=l254 lab=CK4}
C {lab_pin.sym} 420 1650 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 420 1620 0 1 {name=l256 lab=VSS}
T {copy of NXN1} 460 1575 0 0 0.15 0.15 {}
