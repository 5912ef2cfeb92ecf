v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refsplit   reference split, line inputs and calibration step} -400 -640 0 0 0.4 0.4 {}
T {LINT and LINC each leave a launch gate and one inverter. The two gates are duals, clocked by CKT and CKC, so a REF edge} -400 -560 0 0 0.2 0.2 {}
T {reaches both line inputs through the same number and kind of stages. CKC is one inverter from R2 and CKT two, and their sizes} -400 -530 0 0 0.2 0.2 {}
T {set the two clocks on the same edge. With CALSEL high a REF rise launches the step (MSTEP) into both lines, MSTEP low flushes them} -400 -500 0 0 0.2 0.2 {}
T {at once, and otherwise a small keeper from each line input holds its gate.} -400 -470 0 0 0.2 0.2 {}
T {CALSEL and STEP pass transmission-gate latches open while REF is low, so a mode change moves the line only at a REF edge.} -400 -440 0 0 0.2 0.2 {}
T {The capture gates copy the launch gates, so CAPT and CAPC leave one REF edge after the launch as LINT and LINC leave the launch.} -400 -410 0 0 0.2 0.2 {}
T {A latch sets DONE as the capture gate fires and clears it while LINT is low, and ONCE = LINT and not DONE, so the capture fires once a launch.} -400 -380 0 0 0.2 0.2 {}
T {MSTEP and CAPL are held by charge while REF is high. Decks need rshunt for the operating point at ss and ff (1e10, and 1e9 in the calibration-step deck at ff).} -400 -350 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=CALSEL}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=STEP}
C {opin.sym} -400 -180 0 0 {name=p4 lab=REFT}
C {opin.sym} -400 -140 0 0 {name=p5 lab=LINT}
C {opin.sym} -400 -100 0 0 {name=p6 lab=LINC}
C {opin.sym} -400 -60 0 0 {name=p7 lab=CAPT}
C {opin.sym} -400 -20 0 0 {name=p8 lab=CAPC}
C {iopin.sym} -400 20 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p10 lab=VSS}
T {REF taper and clock pair} 160 -300 0 0 0.25 0.25 {}
C {pfet.sym} 200 -180 0 0 {name=NT1P[2:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 -210 0 1 {name=l1 lab=R1}
C {lab_pin.sym} 180 -180 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 220 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -180 0 1 {name=l4 lab=VDD}
T {3 fins, the whole load on the REF pin} 140 -135 0 0 0.12 0.12 {}
C {nfet.sym} 540 -180 0 0 {name=NT1N[2:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 -210 0 1 {name=l5 lab=R1}
C {lab_pin.sym} 520 -180 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 560 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 560 -180 0 1 {name=l8 lab=VSS}
T {3 fins, as NT1P} 480 -135 0 0 0.12 0.12 {}
C {pfet.sym} 880 -180 0 0 {name=NT2P[11:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 -210 0 1 {name=l9 lab=R2}
C {lab_pin.sym} 860 -180 0 0 {name=l10 lab=R1}
C {lab_pin.sym} 900 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 900 -180 0 1 {name=l12 lab=VDD}
T {12 fins, about four times NT1} 820 -135 0 0 0.12 0.12 {}
C {nfet.sym} 1220 -180 0 0 {name=NT2N[11:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 -210 0 1 {name=l13 lab=R2}
C {lab_pin.sym} 1200 -180 0 0 {name=l14 lab=R1}
C {lab_pin.sym} 1240 -150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1240 -180 0 1 {name=l16 lab=VSS}
T {12 fins, as NT2P} 1160 -135 0 0 0.12 0.12 {}
C {pfet.sym} 1560 -180 0 0 {name=NT3P[23:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 -210 0 1 {name=l17 lab=R3}
C {lab_pin.sym} 1540 -180 0 0 {name=l18 lab=R2}
C {lab_pin.sym} 1580 -150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1580 -180 0 1 {name=l20 lab=VDD}
T {24 fins, the extra inverter of the CKT side} 1500 -135 0 0 0.12 0.12 {}
C {nfet.sym} 1900 -180 0 0 {name=NT3N[23:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 -210 0 1 {name=l21 lab=R3}
C {lab_pin.sym} 1880 -180 0 0 {name=l22 lab=R2}
C {lab_pin.sym} 1920 -150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 -180 0 1 {name=l24 lab=VSS}
T {24 fins, as NT3P} 1840 -135 0 0 0.12 0.12 {}
C {pfet.sym} 200 20 0 0 {name=NT4P[71:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 -10 0 1 {name=l25 lab=CKT}
C {lab_pin.sym} 180 20 0 0 {name=l26 lab=R3}
C {lab_pin.sym} 220 50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 20 0 1 {name=l28 lab=VDD}
T {72 fins, drives about 700 fins of gate} 140 65 0 0 0.12 0.12 {}
C {nfet.sym} 540 20 0 0 {name=NT4N[71:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 -10 0 1 {name=l29 lab=CKT}
C {lab_pin.sym} 520 20 0 0 {name=l30 lab=R3}
C {lab_pin.sym} 560 50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 560 20 0 1 {name=l32 lab=VSS}
T {72 fins, as NT4P} 480 65 0 0 0.12 0.12 {}
C {pfet.sym} 880 20 0 0 {name=NC4P[31:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 -10 0 1 {name=l33 lab=CKC}
C {lab_pin.sym} 860 20 0 0 {name=l34 lab=R2}
C {lab_pin.sym} 900 50 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 900 20 0 1 {name=l36 lab=VDD}
T {32 fins, CKC rises as CKT falls, one stage against two} 820 65 0 0 0.12 0.12 {}
C {nfet.sym} 1220 20 0 0 {name=NC4N[32:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 -10 0 1 {name=l37 lab=CKC}
C {lab_pin.sym} 1200 20 0 0 {name=l38 lab=R2}
C {lab_pin.sym} 1240 50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1240 20 0 1 {name=l40 lab=VSS}
T {33 fins, CKC falls as CKT rises} 1160 65 0 0 0.12 0.12 {}
T {mode latch, open while REF is low} 160 300 0 0 0.25 0.25 {}
C {nfet.sym} 200 420 0 0 {name=NLN[1:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 390 0 1 {name=l41 lab=CALM}
C {lab_pin.sym} 180 420 0 0 {name=l42 lab=CKC}
C {lab_pin.sym} 220 450 0 1 {name=l43 lab=CALSEL}
C {lab_pin.sym} 220 420 0 1 {name=l44 lab=VSS}
T {2 fins, sets CALM through the input's own drive} 140 465 0 0 0.12 0.12 {}
C {pfet.sym} 540 420 0 0 {name=NLP[1:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 390 0 1 {name=l45 lab=CALM}
C {lab_pin.sym} 520 420 0 0 {name=l46 lab=CKT}
C {lab_pin.sym} 560 450 0 1 {name=l47 lab=CALSEL}
C {lab_pin.sym} 560 420 0 1 {name=l48 lab=VDD}
T {2 fins, as NLN, passes the high level} 480 465 0 0 0.12 0.12 {}
C {pfet.sym} 880 420 0 0 {name=NCBP[11:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 390 0 1 {name=l49 lab=CALB}
C {lab_pin.sym} 860 420 0 0 {name=l50 lab=CALM}
C {lab_pin.sym} 900 450 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 900 420 0 1 {name=l52 lab=VDD}
T {12 fins, static mode into about 420 fins} 820 465 0 0 0.12 0.12 {}
C {nfet.sym} 1220 420 0 0 {name=NCBN[11:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 390 0 1 {name=l53 lab=CALB}
C {lab_pin.sym} 1200 420 0 0 {name=l54 lab=CALM}
C {lab_pin.sym} 1240 450 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1240 420 0 1 {name=l56 lab=VSS}
T {12 fins, as NCBP} 1160 465 0 0 0.12 0.12 {}
C {pfet.sym} 1560 420 0 0 {name=NKLP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 390 0 1 {name=l57 lab=CALM}
C {lab_pin.sym} 1540 420 0 0 {name=l58 lab=CALB}
C {lab_pin.sym} 1580 450 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 420 0 1 {name=l60 lab=VDD}
T {1 fin keeper, yields to the latch gate} 1500 465 0 0 0.12 0.12 {}
C {nfet.sym} 1900 420 0 0 {name=NKLN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 390 0 1 {name=l61 lab=CALM}
C {lab_pin.sym} 1880 420 0 0 {name=l62 lab=CALB}
C {lab_pin.sym} 1920 450 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1920 420 0 1 {name=l64 lab=VSS}
T {1 fin keeper, as NKLP} 1840 465 0 0 0.12 0.12 {}
T {step taper and master, open while REF is low} 160 700 0 0 0.25 0.25 {}
C {pfet.sym} 200 820 0 0 {name=NU1P[2:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 790 0 1 {name=l65 lab=S1}
C {lab_pin.sym} 180 820 0 0 {name=l66 lab=STEP}
C {lab_pin.sym} 220 850 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 820 0 1 {name=l68 lab=VDD}
T {3 fins, the whole load on the STEP pin} 140 865 0 0 0.12 0.12 {}
C {nfet.sym} 540 820 0 0 {name=NU1N[2:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 790 0 1 {name=l69 lab=S1}
C {lab_pin.sym} 520 820 0 0 {name=l70 lab=STEP}
C {lab_pin.sym} 560 850 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 560 820 0 1 {name=l72 lab=VSS}
T {3 fins, as NU1P} 480 865 0 0 0.12 0.12 {}
C {pfet.sym} 880 820 0 0 {name=NU2P[11:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 790 0 1 {name=l73 lab=STEPI}
C {lab_pin.sym} 860 820 0 0 {name=l74 lab=S1}
C {lab_pin.sym} 900 850 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 900 820 0 1 {name=l76 lab=VDD}
T {12 fins, about four times NU1} 820 865 0 0 0.12 0.12 {}
C {nfet.sym} 1220 820 0 0 {name=NU2N[11:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 790 0 1 {name=l77 lab=STEPI}
C {lab_pin.sym} 1200 820 0 0 {name=l78 lab=S1}
C {lab_pin.sym} 1240 850 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1240 820 0 1 {name=l80 lab=VSS}
T {12 fins, as NU2P} 1160 865 0 0 0.12 0.12 {}
C {nfet.sym} 1560 820 0 0 {name=NMN[11:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 790 0 1 {name=l81 lab=MSTEP}
C {lab_pin.sym} 1540 820 0 0 {name=l82 lab=CKC}
C {lab_pin.sym} 1580 850 0 1 {name=l83 lab=STEPI}
C {lab_pin.sym} 1580 820 0 1 {name=l84 lab=VSS}
T {12 fins, sets MSTEP within 0.15 T of the launch at ss} 1500 865 0 0 0.12 0.12 {}
C {pfet.sym} 1900 820 0 0 {name=NMP[11:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 790 0 1 {name=l85 lab=MSTEP}
C {lab_pin.sym} 1880 820 0 0 {name=l86 lab=CKT}
C {lab_pin.sym} 1920 850 0 1 {name=l87 lab=STEPI}
C {lab_pin.sym} 1920 820 0 1 {name=l88 lab=VDD}
T {12 fins, as NMN, passes the high level} 1840 865 0 0 0.12 0.12 {}
C {pfet.sym} 200 1020 0 0 {name=NMBP[31:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 990 0 1 {name=l89 lab=MSTEPB}
C {lab_pin.sym} 180 1020 0 0 {name=l90 lab=MSTEP}
C {lab_pin.sym} 220 1050 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 220 1020 0 1 {name=l92 lab=VDD}
T {32 fins, the step into the CKC gate} 140 1065 0 0 0.12 0.12 {}
C {nfet.sym} 540 1020 0 0 {name=NMBN[31:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 990 0 1 {name=l93 lab=MSTEPB}
C {lab_pin.sym} 520 1020 0 0 {name=l94 lab=MSTEP}
C {lab_pin.sym} 560 1050 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 560 1020 0 1 {name=l96 lab=VSS}
T {32 fins, as NMBP} 480 1065 0 0 0.12 0.12 {}
T {CKT launch gate: GT = not CKT; in calibration GT falls as CKT rises with MSTEP high, rises with MSTEP low, else held} 160 1300 0 0 0.25 0.25 {}
C {nfet.sym} 200 1420 0 0 {name=NTA1[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1390 0 1 {name=l97 lab=GT}
C {lab_pin.sym} 180 1420 0 0 {name=l98 lab=CKT}
C {lab_pin.sym} 220 1450 0 1 {name=l99 lab=TA1}
C {lab_pin.sym} 220 1420 0 1 {name=l100 lab=VSS}
T {4 fins, stack of two, edge timed by CKT} 140 1465 0 0 0.12 0.12 {}
C {nfet.sym} 540 1420 0 0 {name=NTA2[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 1390 0 1 {name=l101 lab=TA1}
C {lab_pin.sym} 520 1420 0 0 {name=l102 lab=MSTEP}
C {lab_pin.sym} 560 1450 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 560 1420 0 1 {name=l104 lab=VSS}
T {4 fins, equal to NTA3, so a launch and a clocked edge match} 480 1465 0 0 0.12 0.12 {}
C {nfet.sym} 880 1420 0 0 {name=NTA3[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 1390 0 1 {name=l105 lab=TA1}
C {lab_pin.sym} 860 1420 0 0 {name=l106 lab=CALB}
C {lab_pin.sym} 900 1450 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 900 1420 0 1 {name=l108 lab=VSS}
T {4 fins, carries the clocked falling edge} 820 1465 0 0 0.12 0.12 {}
C {pfet.sym} 1220 1420 0 0 {name=NTB1[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 1390 0 1 {name=l109 lab=GT}
C {lab_pin.sym} 1200 1420 0 0 {name=l110 lab=CKT}
C {lab_pin.sym} 1240 1450 0 1 {name=l111 lab=TB1}
C {lab_pin.sym} 1240 1420 0 1 {name=l112 lab=VDD}
T {4 fins, stack of two, edge timed by CKT} 1160 1465 0 0 0.12 0.12 {}
C {pfet.sym} 1560 1420 0 0 {name=NTB3[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 1390 0 1 {name=l113 lab=TB1}
C {lab_pin.sym} 1540 1420 0 0 {name=l114 lab=CALM}
C {lab_pin.sym} 1580 1450 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1580 1420 0 1 {name=l116 lab=VDD}
T {4 fins, carries the clocked rising edge} 1500 1465 0 0 0.12 0.12 {}
C {pfet.sym} 1900 1420 0 0 {name=NTF2[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 1390 0 1 {name=l117 lab=GT}
C {lab_pin.sym} 1880 1420 0 0 {name=l118 lab=CALB}
C {lab_pin.sym} 1920 1450 0 1 {name=l119 lab=TF1}
C {lab_pin.sym} 1920 1420 0 1 {name=l120 lab=VDD}
T {2 fins, flush only, not timed} 1840 1465 0 0 0.12 0.12 {}
C {pfet.sym} 200 1620 0 0 {name=NTF3[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1590 0 1 {name=l121 lab=TF1}
C {lab_pin.sym} 180 1620 0 0 {name=l122 lab=MSTEP}
C {lab_pin.sym} 220 1650 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 220 1620 0 1 {name=l124 lab=VDD}
T {2 fins, flush only} 140 1665 0 0 0.12 0.12 {}
C {pfet.sym} 540 1620 0 0 {name=NTKP[1:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 1590 0 1 {name=l125 lab=GT}
C {lab_pin.sym} 520 1620 0 0 {name=l126 lab=LINT}
C {lab_pin.sym} 560 1650 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 560 1620 0 1 {name=l128 lab=VDD}
T {2 fins, keeper: holds GT while REF is low in calibration} 480 1665 0 0 0.12 0.12 {}
C {nfet.sym} 880 1620 0 0 {name=NTKN[1:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 1590 0 1 {name=l129 lab=GT}
C {lab_pin.sym} 860 1620 0 0 {name=l130 lab=LINT}
C {lab_pin.sym} 900 1650 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 900 1620 0 1 {name=l132 lab=VSS}
T {2 fins, as NTKP, about 1 % of the gate's drive} 820 1665 0 0 0.12 0.12 {}
C {pfet.sym} 1220 1620 0 0 {name=NTLP[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 1590 0 1 {name=l133 lab=LINT}
C {lab_pin.sym} 1200 1620 0 0 {name=l134 lab=GT}
C {lab_pin.sym} 1240 1650 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1240 1620 0 1 {name=l136 lab=VDD}
T {4 fins, drives stage 0 with the edge of its own stages} 1160 1665 0 0 0.12 0.12 {}
C {nfet.sym} 1560 1620 0 0 {name=NTLN[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 1590 0 1 {name=l137 lab=LINT}
C {lab_pin.sym} 1540 1620 0 0 {name=l138 lab=GT}
C {lab_pin.sym} 1580 1650 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1580 1620 0 1 {name=l140 lab=VSS}
T {4 fins, as NTLP} 1500 1665 0 0 0.12 0.12 {}
T {CKC launch gate, the dual: GC = not CKC; in calibration GC rises as CKC falls with MSTEP high, falls with MSTEP low, else held} 160 1900 0 0 0.25 0.25 {}
C {pfet.sym} 200 2020 0 0 {name=NCA1[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1990 0 1 {name=l141 lab=GC}
C {lab_pin.sym} 180 2020 0 0 {name=l142 lab=CKC}
C {lab_pin.sym} 220 2050 0 1 {name=l143 lab=CA1}
C {lab_pin.sym} 220 2020 0 1 {name=l144 lab=VDD}
T {4 fins, stack of two, edge timed by CKC} 140 2065 0 0 0.12 0.12 {}
C {pfet.sym} 540 2020 0 0 {name=NCA2[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 1990 0 1 {name=l145 lab=CA1}
C {lab_pin.sym} 520 2020 0 0 {name=l146 lab=MSTEPB}
C {lab_pin.sym} 560 2050 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 560 2020 0 1 {name=l148 lab=VDD}
T {4 fins, equal to NCA3} 480 2065 0 0 0.12 0.12 {}
C {pfet.sym} 880 2020 0 0 {name=NCA3[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 1990 0 1 {name=l149 lab=CA1}
C {lab_pin.sym} 860 2020 0 0 {name=l150 lab=CALM}
C {lab_pin.sym} 900 2050 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 900 2020 0 1 {name=l152 lab=VDD}
T {4 fins, carries the clocked rising edge} 820 2065 0 0 0.12 0.12 {}
C {nfet.sym} 1220 2020 0 0 {name=NCB1[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 1990 0 1 {name=l153 lab=GC}
C {lab_pin.sym} 1200 2020 0 0 {name=l154 lab=CKC}
C {lab_pin.sym} 1240 2050 0 1 {name=l155 lab=CB1}
C {lab_pin.sym} 1240 2020 0 1 {name=l156 lab=VSS}
T {4 fins, stack of two, edge timed by CKC} 1160 2065 0 0 0.12 0.12 {}
C {nfet.sym} 1560 2020 0 0 {name=NCB3[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 1990 0 1 {name=l157 lab=CB1}
C {lab_pin.sym} 1540 2020 0 0 {name=l158 lab=CALB}
C {lab_pin.sym} 1580 2050 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1580 2020 0 1 {name=l160 lab=VSS}
T {4 fins, carries the clocked falling edge} 1500 2065 0 0 0.12 0.12 {}
C {nfet.sym} 1900 2020 0 0 {name=NCF2[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 1990 0 1 {name=l161 lab=GC}
C {lab_pin.sym} 1880 2020 0 0 {name=l162 lab=CALM}
C {lab_pin.sym} 1920 2050 0 1 {name=l163 lab=CF1}
C {lab_pin.sym} 1920 2020 0 1 {name=l164 lab=VSS}
T {2 fins, flush only, not timed} 1840 2065 0 0 0.12 0.12 {}
C {nfet.sym} 200 2220 0 0 {name=NCF3[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 2190 0 1 {name=l165 lab=CF1}
C {lab_pin.sym} 180 2220 0 0 {name=l166 lab=MSTEPB}
C {lab_pin.sym} 220 2250 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 220 2220 0 1 {name=l168 lab=VSS}
T {2 fins, flush only} 140 2265 0 0 0.12 0.12 {}
C {pfet.sym} 540 2220 0 0 {name=NCKP[1:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 2190 0 1 {name=l169 lab=GC}
C {lab_pin.sym} 520 2220 0 0 {name=l170 lab=LINC}
C {lab_pin.sym} 560 2250 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 560 2220 0 1 {name=l172 lab=VDD}
T {2 fins, keeper, as NTKP} 480 2265 0 0 0.12 0.12 {}
C {nfet.sym} 880 2220 0 0 {name=NCKN[1:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 2190 0 1 {name=l173 lab=GC}
C {lab_pin.sym} 860 2220 0 0 {name=l174 lab=LINC}
C {lab_pin.sym} 900 2250 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 900 2220 0 1 {name=l176 lab=VSS}
T {2 fins, as NCKP} 820 2265 0 0 0.12 0.12 {}
C {pfet.sym} 1220 2220 0 0 {name=NCLP[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 2190 0 1 {name=l177 lab=LINC}
C {lab_pin.sym} 1200 2220 0 0 {name=l178 lab=GC}
C {lab_pin.sym} 1240 2250 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1240 2220 0 1 {name=l180 lab=VDD}
T {4 fins, as NTLP} 1160 2265 0 0 0.12 0.12 {}
C {nfet.sym} 1560 2220 0 0 {name=NCLN[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 2190 0 1 {name=l181 lab=LINC}
C {lab_pin.sym} 1540 2220 0 0 {name=l182 lab=GC}
C {lab_pin.sym} 1580 2250 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1580 2220 0 1 {name=l184 lab=VSS}
T {4 fins, as NTLN} 1500 2265 0 0 0.12 0.12 {}
T {divider clock} 160 2500 0 0 0.25 0.25 {}
C {pfet.sym} 200 2620 0 0 {name=NRTP[2:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 2590 0 1 {name=l185 lab=REFT}
C {lab_pin.sym} 180 2620 0 0 {name=l186 lab=CKC}
C {lab_pin.sym} 220 2650 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 220 2620 0 1 {name=l188 lab=VDD}
T {3 fins, the divider's 2-fin clock inverter} 140 2665 0 0 0.12 0.12 {}
C {nfet.sym} 540 2620 0 0 {name=NRTN[2:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 2590 0 1 {name=l189 lab=REFT}
C {lab_pin.sym} 520 2620 0 0 {name=l190 lab=CKC}
C {lab_pin.sym} 560 2650 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 560 2620 0 1 {name=l192 lab=VSS}
T {3 fins, as NRTP} 480 2665 0 0 0.12 0.12 {}
T {capture once: ONCE gate and DONE latch} 160 2900 0 0 0.25 0.25 {}
C {pfet.sym} 200 3020 0 0 {name=NOP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 2990 0 1 {name=l193 lab=O1}
C {lab_pin.sym} 180 3020 0 0 {name=l194 lab=LINC}
C {lab_pin.sym} 220 3050 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 220 3020 0 1 {name=l196 lab=VDD}
T {minimum, as NEP1 on LINT, off the timed path} 140 3065 0 0 0.12 0.12 {}
C {pfet.sym} 540 3020 0 0 {name=NOP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 2990 0 1 {name=l197 lab=ONCE}
C {lab_pin.sym} 520 3020 0 0 {name=l198 lab=DONE}
C {lab_pin.sym} 560 3050 0 1 {name=l199 lab=O1}
C {lab_pin.sym} 560 3020 0 1 {name=l200 lab=VDD}
T {minimum} 480 3065 0 0 0.12 0.12 {}
C {nfet.sym} 880 3020 0 0 {name=NON1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 2990 0 1 {name=l201 lab=ONCE}
C {lab_pin.sym} 860 3020 0 0 {name=l202 lab=LINC}
C {lab_pin.sym} 900 3050 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 900 3020 0 1 {name=l204 lab=VSS}
T {minimum, as NEN1 on LINT} 820 3065 0 0 0.12 0.12 {}
C {nfet.sym} 1220 3020 0 0 {name=NON2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 2990 0 1 {name=l205 lab=ONCE}
C {lab_pin.sym} 1200 3020 0 0 {name=l206 lab=DONE}
C {lab_pin.sym} 1240 3050 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1240 3020 0 1 {name=l208 lab=VSS}
T {minimum} 1160 3065 0 0 0.12 0.12 {}
C {pfet.sym} 1560 3020 0 0 {name=NDP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 2990 0 1 {name=l209 lab=DONE}
C {lab_pin.sym} 1540 3020 0 0 {name=l210 lab=GK}
C {lab_pin.sym} 1580 3050 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1580 3020 0 1 {name=l212 lab=VDD}
T {minimum, sets DONE as the capture gate fires} 1500 3065 0 0 0.12 0.12 {}
C {pfet.sym} 1900 3020 0 0 {name=NDP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 2990 0 1 {name=l213 lab=DONE}
C {lab_pin.sym} 1880 3020 0 0 {name=l214 lab=DONEB}
C {lab_pin.sym} 1920 3050 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1920 3020 0 1 {name=l216 lab=VDD}
T {minimum} 1840 3065 0 0 0.12 0.12 {}
C {nfet.sym} 200 3220 0 0 {name=NDN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 3190 0 1 {name=l217 lab=DONE}
C {lab_pin.sym} 180 3220 0 0 {name=l218 lab=GK}
C {lab_pin.sym} 220 3250 0 1 {name=l219 lab=D1}
C {lab_pin.sym} 220 3220 0 1 {name=l220 lab=VSS}
T {minimum} 140 3265 0 0 0.12 0.12 {}
C {nfet.sym} 540 3220 0 0 {name=NDN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 3190 0 1 {name=l221 lab=D1}
C {lab_pin.sym} 520 3220 0 0 {name=l222 lab=DONEB}
C {lab_pin.sym} 560 3250 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 560 3220 0 1 {name=l224 lab=VSS}
T {minimum} 480 3265 0 0 0.12 0.12 {}
C {pfet.sym} 880 3220 0 0 {name=NEP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 3190 0 1 {name=l225 lab=DONEB}
C {lab_pin.sym} 860 3220 0 0 {name=l226 lab=LINT}
C {lab_pin.sym} 900 3250 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 900 3220 0 1 {name=l228 lab=VDD}
T {minimum, clears DONE while LINT is low} 820 3265 0 0 0.12 0.12 {}
C {pfet.sym} 1220 3220 0 0 {name=NEP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 3190 0 1 {name=l229 lab=DONEB}
C {lab_pin.sym} 1200 3220 0 0 {name=l230 lab=DONE}
C {lab_pin.sym} 1240 3250 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1240 3220 0 1 {name=l232 lab=VDD}
T {minimum} 1160 3265 0 0 0.12 0.12 {}
C {nfet.sym} 1560 3220 0 0 {name=NEN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 3190 0 1 {name=l233 lab=DONEB}
C {lab_pin.sym} 1540 3220 0 0 {name=l234 lab=LINT}
C {lab_pin.sym} 1580 3250 0 1 {name=l235 lab=E1}
C {lab_pin.sym} 1580 3220 0 1 {name=l236 lab=VSS}
T {minimum} 1500 3265 0 0 0.12 0.12 {}
C {nfet.sym} 1900 3220 0 0 {name=NEN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 3190 0 1 {name=l237 lab=E1}
C {lab_pin.sym} 1880 3220 0 0 {name=l238 lab=DONE}
C {lab_pin.sym} 1920 3250 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1920 3220 0 1 {name=l240 lab=VSS}
T {minimum} 1840 3265 0 0 0.12 0.12 {}
T {capture sample, open while REF is low} 160 3500 0 0 0.25 0.25 {}
C {nfet.sym} 200 3620 0 0 {name=NSN[1:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 3590 0 1 {name=l241 lab=CAPL}
C {lab_pin.sym} 180 3620 0 0 {name=l242 lab=CKC}
C {lab_pin.sym} 220 3650 0 1 {name=l243 lab=ONCE}
C {lab_pin.sym} 220 3620 0 1 {name=l244 lab=VSS}
T {2 fins, full levels onto one small gate} 140 3665 0 0 0.12 0.12 {}
C {pfet.sym} 540 3620 0 0 {name=NSP[1:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 3590 0 1 {name=l245 lab=CAPL}
C {lab_pin.sym} 520 3620 0 0 {name=l246 lab=CKT}
C {lab_pin.sym} 560 3650 0 1 {name=l247 lab=ONCE}
C {lab_pin.sym} 560 3620 0 1 {name=l248 lab=VDD}
T {2 fins, as NSN, passes the high level} 480 3665 0 0 0.12 0.12 {}
C {pfet.sym} 880 3620 0 0 {name=NSBP[7:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 3590 0 1 {name=l249 lab=CAPSB}
C {lab_pin.sym} 860 3620 0 0 {name=l250 lab=CAPL}
C {lab_pin.sym} 900 3650 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 900 3620 0 1 {name=l252 lab=VDD}
T {8 fins, CAPSB settles within the low half of REF at ss} 820 3665 0 0 0.12 0.12 {}
C {nfet.sym} 1220 3620 0 0 {name=NSBN[7:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 3590 0 1 {name=l253 lab=CAPSB}
C {lab_pin.sym} 1200 3620 0 0 {name=l254 lab=CAPL}
C {lab_pin.sym} 1240 3650 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1240 3620 0 1 {name=l256 lab=VSS}
T {8 fins, as NSBP} 1160 3665 0 0 0.12 0.12 {}
C {pfet.sym} 1560 3620 0 0 {name=NSCP[15:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 3590 0 1 {name=l257 lab=CAPS}
C {lab_pin.sym} 1540 3620 0 0 {name=l258 lab=CAPSB}
C {lab_pin.sym} 1580 3650 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1580 3620 0 1 {name=l260 lab=VDD}
T {16 fins, CAPS into about 250 fins} 1500 3665 0 0 0.12 0.12 {}
C {nfet.sym} 1900 3620 0 0 {name=NSCN[15:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 3590 0 1 {name=l261 lab=CAPS}
C {lab_pin.sym} 1880 3620 0 0 {name=l262 lab=CAPSB}
C {lab_pin.sym} 1920 3650 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1920 3620 0 1 {name=l264 lab=VSS}
T {16 fins, as NSCP} 1840 3665 0 0 0.12 0.12 {}
T {capture gates, copies of the launch gates in calibration} 160 3900 0 0 0.25 0.25 {}
C {nfet.sym} 200 4020 0 0 {name=NKA1[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 3990 0 1 {name=l265 lab=GK}
C {lab_pin.sym} 180 4020 0 0 {name=l266 lab=CKT}
C {lab_pin.sym} 220 4050 0 1 {name=l267 lab=KA1}
C {lab_pin.sym} 220 4020 0 1 {name=l268 lab=VSS}
T {4 fins, as NTA1} 140 4065 0 0 0.12 0.12 {}
C {nfet.sym} 540 4020 0 0 {name=NKA2[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 3990 0 1 {name=l269 lab=KA1}
C {lab_pin.sym} 520 4020 0 0 {name=l270 lab=CAPS}
C {lab_pin.sym} 560 4050 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 560 4020 0 1 {name=l272 lab=VSS}
T {4 fins, as NTA2} 480 4065 0 0 0.12 0.12 {}
C {nfet.sym} 880 4020 0 0 {name=NKE model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 3990 0 1 {name=l273 lab=KA1}
C {lab_pin.sym} 860 4020 0 0 {name=l274 lab=CKC}
C {lab_pin.sym} 900 4050 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 900 4020 0 1 {name=l276 lab=VSS}
T {1 fin, holds KA1 while REF is low, which the operating point at ff needs} 820 4065 0 0 0.12 0.12 {}
C {pfet.sym} 1220 4020 0 0 {name=NKB1[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 3990 0 1 {name=l277 lab=GK}
C {lab_pin.sym} 1200 4020 0 0 {name=l278 lab=CKT}
C {lab_pin.sym} 1240 4050 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 1240 4020 0 1 {name=l280 lab=VDD}
T {4 fins, as NTB1, restores GK while REF is low} 1160 4065 0 0 0.12 0.12 {}
C {pfet.sym} 1560 4020 0 0 {name=NKB2[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 3990 0 1 {name=l281 lab=GK}
C {lab_pin.sym} 1540 4020 0 0 {name=l282 lab=CAPS}
C {lab_pin.sym} 1580 4050 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1580 4020 0 1 {name=l284 lab=VDD}
T {2 fins, as NTF2, holds GK high when not armed} 1500 4065 0 0 0.12 0.12 {}
C {pfet.sym} 1900 4020 0 0 {name=NKTP[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 3990 0 1 {name=l285 lab=CAPT}
C {lab_pin.sym} 1880 4020 0 0 {name=l286 lab=GK}
C {lab_pin.sym} 1920 4050 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 1920 4020 0 1 {name=l288 lab=VDD}
T {4 fins, as NTLP} 1840 4065 0 0 0.12 0.12 {}
C {nfet.sym} 200 4220 0 0 {name=NKTN[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 4190 0 1 {name=l289 lab=CAPT}
C {lab_pin.sym} 180 4220 0 0 {name=l290 lab=GK}
C {lab_pin.sym} 220 4250 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 220 4220 0 1 {name=l292 lab=VSS}
T {4 fins, as NTLN} 140 4265 0 0 0.12 0.12 {}
C {pfet.sym} 540 4220 0 0 {name=NKC1[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 4190 0 1 {name=l293 lab=GKC}
C {lab_pin.sym} 520 4220 0 0 {name=l294 lab=CKC}
C {lab_pin.sym} 560 4250 0 1 {name=l295 lab=KC1}
C {lab_pin.sym} 560 4220 0 1 {name=l296 lab=VDD}
T {4 fins, as NCA1} 480 4265 0 0 0.12 0.12 {}
C {pfet.sym} 880 4220 0 0 {name=NKC2[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 4190 0 1 {name=l297 lab=KC1}
C {lab_pin.sym} 860 4220 0 0 {name=l298 lab=CAPSB}
C {lab_pin.sym} 900 4250 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 900 4220 0 1 {name=l300 lab=VDD}
T {4 fins, as NCA2} 820 4265 0 0 0.12 0.12 {}
C {pfet.sym} 1220 4220 0 0 {name=NKF model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 4190 0 1 {name=l301 lab=KC1}
C {lab_pin.sym} 1200 4220 0 0 {name=l302 lab=CKT}
C {lab_pin.sym} 1240 4250 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 1240 4220 0 1 {name=l304 lab=VDD}
T {1 fin, holds KC1 while REF is low, as NKE} 1160 4265 0 0 0.12 0.12 {}
C {nfet.sym} 1560 4220 0 0 {name=NKD1[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 4190 0 1 {name=l305 lab=GKC}
C {lab_pin.sym} 1540 4220 0 0 {name=l306 lab=CKC}
C {lab_pin.sym} 1580 4250 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1580 4220 0 1 {name=l308 lab=VSS}
T {4 fins, as NCB1, restores GKC while REF is low} 1500 4265 0 0 0.12 0.12 {}
C {nfet.sym} 1900 4220 0 0 {name=NKD2[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1920 4190 0 1 {name=l309 lab=GKC}
C {lab_pin.sym} 1880 4220 0 0 {name=l310 lab=CAPSB}
C {lab_pin.sym} 1920 4250 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1920 4220 0 1 {name=l312 lab=VSS}
T {2 fins, as NCF2, holds GKC low when not armed} 1840 4265 0 0 0.12 0.12 {}
C {pfet.sym} 200 4420 0 0 {name=NKCP[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 4390 0 1 {name=l313 lab=CAPC}
C {lab_pin.sym} 180 4420 0 0 {name=l314 lab=GKC}
C {lab_pin.sym} 220 4450 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 220 4420 0 1 {name=l316 lab=VDD}
T {4 fins, as NCLP} 140 4465 0 0 0.12 0.12 {}
C {nfet.sym} 540 4420 0 0 {name=NKCN[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 4390 0 1 {name=l317 lab=CAPC}
C {lab_pin.sym} 520 4420 0 0 {name=l318 lab=GKC}
C {lab_pin.sym} 560 4450 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 560 4420 0 1 {name=l320 lab=VSS}
T {4 fins, as NCLN} 480 4465 0 0 0.12 0.12 {}
T {wire load on every local net} 160 4700 0 0 0.25 0.25 {}
C {capa.sym} 200 4820 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 4790 0 1 {name=l321 lab=R1}
C {lab_pin.sym} 200 4850 0 1 {name=l322 lab=VSS}
C {capa.sym} 400 4820 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 4790 0 1 {name=l323 lab=R2}
C {lab_pin.sym} 400 4850 0 1 {name=l324 lab=VSS}
C {capa.sym} 600 4820 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 4790 0 1 {name=l325 lab=R3}
C {lab_pin.sym} 600 4850 0 1 {name=l326 lab=VSS}
C {capa.sym} 800 4820 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 4790 0 1 {name=l327 lab=CKT}
C {lab_pin.sym} 800 4850 0 1 {name=l328 lab=VSS}
C {capa.sym} 1000 4820 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 4790 0 1 {name=l329 lab=CKC}
C {lab_pin.sym} 1000 4850 0 1 {name=l330 lab=VSS}
C {capa.sym} 1200 4820 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 4790 0 1 {name=l331 lab=CALM}
C {lab_pin.sym} 1200 4850 0 1 {name=l332 lab=VSS}
C {capa.sym} 1400 4820 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4790 0 1 {name=l333 lab=CALB}
C {lab_pin.sym} 1400 4850 0 1 {name=l334 lab=VSS}
C {capa.sym} 1600 4820 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1600 4790 0 1 {name=l335 lab=S1}
C {lab_pin.sym} 1600 4850 0 1 {name=l336 lab=VSS}
C {capa.sym} 1800 4820 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1800 4790 0 1 {name=l337 lab=STEPI}
C {lab_pin.sym} 1800 4850 0 1 {name=l338 lab=VSS}
C {capa.sym} 2000 4820 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2000 4790 0 1 {name=l339 lab=MSTEP}
C {lab_pin.sym} 2000 4850 0 1 {name=l340 lab=VSS}
C {capa.sym} 200 5020 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 4990 0 1 {name=l341 lab=MSTEPB}
C {lab_pin.sym} 200 5050 0 1 {name=l342 lab=VSS}
C {capa.sym} 400 5020 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 4990 0 1 {name=l343 lab=GT}
C {lab_pin.sym} 400 5050 0 1 {name=l344 lab=VSS}
C {capa.sym} 600 5020 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 4990 0 1 {name=l345 lab=TA1}
C {lab_pin.sym} 600 5050 0 1 {name=l346 lab=VSS}
C {capa.sym} 800 5020 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 4990 0 1 {name=l347 lab=TB1}
C {lab_pin.sym} 800 5050 0 1 {name=l348 lab=VSS}
C {capa.sym} 1000 5020 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 4990 0 1 {name=l349 lab=TF1}
C {lab_pin.sym} 1000 5050 0 1 {name=l350 lab=VSS}
C {capa.sym} 1200 5020 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 4990 0 1 {name=l351 lab=GC}
C {lab_pin.sym} 1200 5050 0 1 {name=l352 lab=VSS}
C {capa.sym} 1400 5020 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4990 0 1 {name=l353 lab=CA1}
C {lab_pin.sym} 1400 5050 0 1 {name=l354 lab=VSS}
C {capa.sym} 1600 5020 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1600 4990 0 1 {name=l355 lab=CB1}
C {lab_pin.sym} 1600 5050 0 1 {name=l356 lab=VSS}
C {capa.sym} 1800 5020 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1800 4990 0 1 {name=l357 lab=CF1}
C {lab_pin.sym} 1800 5050 0 1 {name=l358 lab=VSS}
C {capa.sym} 2000 5020 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2000 4990 0 1 {name=l359 lab=O1}
C {lab_pin.sym} 2000 5050 0 1 {name=l360 lab=VSS}
C {capa.sym} 200 5220 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5190 0 1 {name=l361 lab=ONCE}
C {lab_pin.sym} 200 5250 0 1 {name=l362 lab=VSS}
C {capa.sym} 400 5220 0 0 {name=CW22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5190 0 1 {name=l363 lab=DONE}
C {lab_pin.sym} 400 5250 0 1 {name=l364 lab=VSS}
C {capa.sym} 600 5220 0 0 {name=CW23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5190 0 1 {name=l365 lab=DONEB}
C {lab_pin.sym} 600 5250 0 1 {name=l366 lab=VSS}
C {capa.sym} 800 5220 0 0 {name=CW24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5190 0 1 {name=l367 lab=D1}
C {lab_pin.sym} 800 5250 0 1 {name=l368 lab=VSS}
C {capa.sym} 1000 5220 0 0 {name=CW25 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5190 0 1 {name=l369 lab=E1}
C {lab_pin.sym} 1000 5250 0 1 {name=l370 lab=VSS}
C {capa.sym} 1200 5220 0 0 {name=CW26 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5190 0 1 {name=l371 lab=CAPL}
C {lab_pin.sym} 1200 5250 0 1 {name=l372 lab=VSS}
C {capa.sym} 1400 5220 0 0 {name=CW27 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5190 0 1 {name=l373 lab=CAPS}
C {lab_pin.sym} 1400 5250 0 1 {name=l374 lab=VSS}
C {capa.sym} 1600 5220 0 0 {name=CW28 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1600 5190 0 1 {name=l375 lab=CAPSB}
C {lab_pin.sym} 1600 5250 0 1 {name=l376 lab=VSS}
C {capa.sym} 1800 5220 0 0 {name=CW29 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1800 5190 0 1 {name=l377 lab=GK}
C {lab_pin.sym} 1800 5250 0 1 {name=l378 lab=VSS}
C {capa.sym} 2000 5220 0 0 {name=CW30 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2000 5190 0 1 {name=l379 lab=KA1}
C {lab_pin.sym} 2000 5250 0 1 {name=l380 lab=VSS}
C {capa.sym} 200 5420 0 0 {name=CW31 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5390 0 1 {name=l381 lab=GKC}
C {lab_pin.sym} 200 5450 0 1 {name=l382 lab=VSS}
C {capa.sym} 400 5420 0 0 {name=CW32 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5390 0 1 {name=l383 lab=KC1}
C {lab_pin.sym} 400 5450 0 1 {name=l384 lab=VSS}
