v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refsplit   reference split, line input and calibration step} -400 -560 0 0 0.4 0.4 {}
T {LINC is the launch gate's own output, so it leads LINT by one inverter (6 to 11 ps); the phase mixers average the two lines.} -400 -480 0 0 0.2 0.2 {}
T {The launch flip-flop is the line driver: a transmission-gate master (STEP to MSTEP, open while REF is low) and a} -400 -450 0 0 0.2 0.2 {}
T {slave of two clocked gates on LINC. With CALSEL low they make LINC = not REF, so a step and a REF edge take the same path through equal devices.} -400 -420 0 0 0.2 0.2 {}
T {CAPTURE: one pass device (ONCE to CAPT, open while REF is low) and a NAND of REF and CAPT, which falls one REF edge after the launch through a gate equal to LINC's.} -400 -390 0 0 0.2 0.2 {}
T {A latch sets DONE as CAPTURE falls and clears it while LINT is low, and ONCE = LINT and not DONE, so CAPTURE falls once a launch and the sampler keeps its first sample.} -400 -375 0 0 0.2 0.2 {}
T {The pass devices leave nodes that only off devices reach; decks need rshunt (1e10 works) for the operating point at ss and ff.} -400 -360 0 0 0.2 0.2 {}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -230 0 0 {name=p2 lab=CALSEL}
C {ipin.sym} -400 -190 0 0 {name=p3 lab=STEP}
C {opin.sym} -400 -150 0 0 {name=p4 lab=REFT}
C {opin.sym} -400 -110 0 0 {name=p5 lab=REFC}
C {opin.sym} -400 -70 0 0 {name=p6 lab=LINT}
C {opin.sym} -400 -30 0 0 {name=p7 lab=LINC}
C {opin.sym} -400 10 0 0 {name=p8 lab=CAPTURE}
C {iopin.sym} -400 50 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p10 lab=VSS}
T {clock complement and mode} -40 -390 0 0 0.25 0.25 {}
C {pfet.sym} 0 -270 0 0 {name=NXP[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 -270 0 0 {name=l2 lab=REFI}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=VDD}
T {3 fins, sets X to match the launch gate} -60 -225 0 0 0.12 0.12 {}
C {nfet.sym} 340 -270 0 0 {name=NXN[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 -300 0 1 {name=l5 lab=X}
C {lab_pin.sym} 320 -270 0 0 {name=l6 lab=REFI}
C {lab_pin.sym} 360 -240 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 -270 0 1 {name=l8 lab=VSS}
T {3 fins, sets X to match the launch gate} 280 -225 0 0 0.12 0.12 {}
C {pfet.sym} 680 -270 0 0 {name=NCBP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 -300 0 1 {name=l9 lab=CALB}
C {lab_pin.sym} 660 -270 0 0 {name=l10 lab=CALSEL}
C {lab_pin.sym} 700 -240 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 700 -270 0 1 {name=l12 lab=VDD}
T {static mode, minimum} 620 -225 0 0 0.12 0.12 {}
C {nfet.sym} 1020 -270 0 0 {name=NCBN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 -300 0 1 {name=l13 lab=CALB}
C {lab_pin.sym} 1000 -270 0 0 {name=l14 lab=CALSEL}
C {lab_pin.sym} 1040 -240 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1040 -270 0 1 {name=l16 lab=VSS}
T {static mode, minimum} 960 -225 0 0 0.12 0.12 {}
T {step master, open while REF is low} -40 -110 0 0 0.25 0.25 {}
C {nfet.sym} 0 10 0 0 {name=NMN[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -20 0 1 {name=l17 lab=MSTEP}
C {lab_pin.sym} -20 10 0 0 {name=l18 lab=X}
C {lab_pin.sym} 20 40 0 1 {name=l19 lab=STEPI}
C {lab_pin.sym} 20 10 0 1 {name=l20 lab=VSS}
T {pass device, minimum} -60 55 0 0 0.12 0.12 {}
C {pfet.sym} 340 10 0 0 {name=NMP[41:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 -20 0 1 {name=l21 lab=MSTEP}
C {lab_pin.sym} 320 10 0 0 {name=l22 lab=REFI}
C {lab_pin.sym} 360 40 0 1 {name=l23 lab=STEPI}
C {lab_pin.sym} 360 10 0 1 {name=l24 lab=VDD}
T {pass device, minimum} 280 55 0 0 0.12 0.12 {}
T {launch gate, REF high: LINC = not (MSTEP or CALB)} -40 170 0 0 0.25 0.25 {}
C {nfet.sym} 0 290 0 0 {name=NAN1[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=LINC}
C {lab_pin.sym} -20 290 0 0 {name=l26 lab=REFI}
C {lab_pin.sym} 20 320 0 1 {name=l27 lab=A1}
C {lab_pin.sym} 20 290 0 1 {name=l28 lab=VSS}
T {4 fins, stack of two, edge timed by REF} -60 335 0 0 0.12 0.12 {}
C {nfet.sym} 340 290 0 0 {name=NAN2[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 260 0 1 {name=l29 lab=A1}
C {lab_pin.sym} 320 290 0 0 {name=l30 lab=MSTEP}
C {lab_pin.sym} 360 320 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 360 290 0 1 {name=l32 lab=VSS}
T {4 fins, same as NAN3 so launch equals normal edge} 280 335 0 0 0.12 0.12 {}
C {nfet.sym} 680 290 0 0 {name=NAN3[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 260 0 1 {name=l33 lab=A1}
C {lab_pin.sym} 660 290 0 0 {name=l34 lab=CALB}
C {lab_pin.sym} 700 320 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 700 290 0 1 {name=l36 lab=VSS}
T {4 fins, same as NAN2} 620 335 0 0 0.12 0.12 {}
C {pfet.sym} 1020 290 0 0 {name=NAP1[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 260 0 1 {name=l37 lab=LINC}
C {lab_pin.sym} 1000 290 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1040 320 0 1 {name=l39 lab=A2}
C {lab_pin.sym} 1040 290 0 1 {name=l40 lab=VDD}
T {flush only, not timing} 960 335 0 0 0.12 0.12 {}
C {pfet.sym} 1360 290 0 0 {name=NAP2[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 260 0 1 {name=l41 lab=A2}
C {lab_pin.sym} 1340 290 0 0 {name=l42 lab=CALB}
C {lab_pin.sym} 1380 320 0 1 {name=l43 lab=A3}
C {lab_pin.sym} 1380 290 0 1 {name=l44 lab=VDD}
T {flush only, not timing} 1300 335 0 0 0.12 0.12 {}
C {pfet.sym} 0 490 0 0 {name=NAP3[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 460 0 1 {name=l45 lab=A3}
C {lab_pin.sym} -20 490 0 0 {name=l46 lab=MSTEP}
C {lab_pin.sym} 20 520 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=VDD}
T {flush only, not timing} -60 535 0 0 0.12 0.12 {}
T {hold gate, REF low: LINC = not (LINT and CALSEL)} -40 650 0 0 0.25 0.25 {}
C {pfet.sym} 0 770 0 0 {name=NBP1[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 740 0 1 {name=l49 lab=LINC}
C {lab_pin.sym} -20 770 0 0 {name=l50 lab=REFI}
C {lab_pin.sym} 20 800 0 1 {name=l51 lab=B1}
C {lab_pin.sym} 20 770 0 1 {name=l52 lab=VDD}
T {4 fins, stack of two, edge timed by REF} -60 815 0 0 0.12 0.12 {}
C {pfet.sym} 340 770 0 0 {name=NBP2[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 740 0 1 {name=l53 lab=B1}
C {lab_pin.sym} 320 770 0 0 {name=l54 lab=LINT}
C {lab_pin.sym} 360 800 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 360 770 0 1 {name=l56 lab=VDD}
T {4 fins, same as NBP3} 280 815 0 0 0.12 0.12 {}
C {pfet.sym} 680 770 0 0 {name=NBP3[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 740 0 1 {name=l57 lab=B1}
C {lab_pin.sym} 660 770 0 0 {name=l58 lab=CALSEL}
C {lab_pin.sym} 700 800 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 700 770 0 1 {name=l60 lab=VDD}
T {4 fins, carries the normal falling edge} 620 815 0 0 0.12 0.12 {}
C {nfet.sym} 1020 770 0 0 {name=NBN1[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 740 0 1 {name=l61 lab=LINC}
C {lab_pin.sym} 1000 770 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1040 800 0 1 {name=l63 lab=B2}
C {lab_pin.sym} 1040 770 0 1 {name=l64 lab=VSS}
T {hold only, minimum} 960 815 0 0 0.12 0.12 {}
C {nfet.sym} 1360 770 0 0 {name=NBN2[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 740 0 1 {name=l65 lab=B2}
C {lab_pin.sym} 1340 770 0 0 {name=l66 lab=LINT}
C {lab_pin.sym} 1380 800 0 1 {name=l67 lab=B3}
C {lab_pin.sym} 1380 770 0 1 {name=l68 lab=VSS}
T {hold only, minimum} 1300 815 0 0 0.12 0.12 {}
C {nfet.sym} 0 970 0 0 {name=NBN3[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 940 0 1 {name=l69 lab=B3}
C {lab_pin.sym} -20 970 0 0 {name=l70 lab=CALSEL}
C {lab_pin.sym} 20 1000 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 970 0 1 {name=l72 lab=VSS}
T {hold only, minimum} -60 1015 0 0 0.12 0.12 {}
T {line and reference outputs} -40 1130 0 0 0.25 0.25 {}
C {pfet.sym} 0 1250 0 0 {name=NLP[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1220 0 1 {name=l73 lab=LINT}
C {lab_pin.sym} -20 1250 0 0 {name=l74 lab=LINC}
C {lab_pin.sym} 20 1280 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l76 lab=VDD}
T {3 fins, drives the true line input} -60 1295 0 0 0.12 0.12 {}
C {nfet.sym} 340 1250 0 0 {name=NLN[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 1220 0 1 {name=l77 lab=LINT}
C {lab_pin.sym} 320 1250 0 0 {name=l78 lab=LINC}
C {lab_pin.sym} 360 1280 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 360 1250 0 1 {name=l80 lab=VSS}
T {3 fins, drives the true line input} 280 1295 0 0 0.12 0.12 {}
C {pfet.sym} 680 1250 0 0 {name=NTP model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 700 1220 0 1 {name=l81 lab=REFT}
C {lab_pin.sym} 660 1250 0 0 {name=l82 lab=X}
C {lab_pin.sym} 700 1280 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 700 1250 0 1 {name=l84 lab=VDD}
T {3 fins, matches NLP for REFT to LINT} 620 1295 0 0 0.12 0.12 {}
C {nfet.sym} 1020 1250 0 0 {name=NTN model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1040 1220 0 1 {name=l85 lab=REFT}
C {lab_pin.sym} 1000 1250 0 0 {name=l86 lab=X}
C {lab_pin.sym} 1040 1280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1040 1250 0 1 {name=l88 lab=VSS}
T {3 fins, matches NLN} 960 1295 0 0 0.12 0.12 {}
C {nfet.sym} 1360 1250 0 0 {name=NCN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 1220 0 1 {name=l89 lab=REFC}
C {lab_pin.sym} 1340 1250 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1380 1280 0 1 {name=l91 lab=X}
C {lab_pin.sym} 1380 1250 0 1 {name=l92 lab=VSS}
T {always on, delay equals the REFT inverter} 1300 1295 0 0 0.12 0.12 {}
C {pfet.sym} 0 1450 0 0 {name=NCP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1420 0 1 {name=l93 lab=REFC}
C {lab_pin.sym} -20 1450 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 20 1480 0 1 {name=l95 lab=X}
C {lab_pin.sym} 20 1450 0 1 {name=l96 lab=VDD}
T {always on, delay equals the REFT inverter} -60 1495 0 0 0.12 0.12 {}
T {capture flip-flop} -40 1610 0 0 0.25 0.25 {}
C {pfet.sym} 0 1730 0 0 {name=NKP[41:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1700 0 1 {name=l97 lab=CAPT}
C {lab_pin.sym} -20 1730 0 0 {name=l98 lab=REFI}
C {lab_pin.sym} 20 1760 0 1 {name=l99 lab=ONCE}
C {lab_pin.sym} 20 1730 0 1 {name=l100 lab=VDD}
T {pass, shuts as REF rises, ahead of LINT} -60 1775 0 0 0.12 0.12 {}
C {pfet.sym} 340 1730 0 0 {name=NSP1[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 1700 0 1 {name=l101 lab=CAPTURE}
C {lab_pin.sym} 320 1730 0 0 {name=l102 lab=REFI}
C {lab_pin.sym} 360 1760 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 360 1730 0 1 {name=l104 lab=VDD}
T {precharge while REF is low, not timed} 280 1775 0 0 0.12 0.12 {}
C {pfet.sym} 680 1730 0 0 {name=NSP2[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 1700 0 1 {name=l105 lab=CAPTURE}
C {lab_pin.sym} 660 1730 0 0 {name=l106 lab=CAPT}
C {lab_pin.sym} 700 1760 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 700 1730 0 1 {name=l108 lab=VDD}
T {holds CAPTURE high while REF is high and the line was not launched} 620 1775 0 0 0.12 0.12 {}
C {nfet.sym} 1020 1730 0 0 {name=NSN1[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 1700 0 1 {name=l109 lab=CAPTURE}
C {lab_pin.sym} 1000 1730 0 0 {name=l110 lab=REFI}
C {lab_pin.sym} 1040 1760 0 1 {name=l111 lab=S2}
C {lab_pin.sym} 1040 1730 0 1 {name=l112 lab=VSS}
T {4 fins, stack of two like NAN1 and NAN2, so CAPTURE falls as LINC does} 960 1775 0 0 0.12 0.12 {}
C {nfet.sym} 1360 1730 0 0 {name=NSN2[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 1700 0 1 {name=l113 lab=S2}
C {lab_pin.sym} 1340 1730 0 0 {name=l114 lab=CAPT}
C {lab_pin.sym} 1380 1760 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1380 1730 0 1 {name=l116 lab=VSS}
T {4 fins, as NSN1} 1300 1775 0 0 0.12 0.12 {}
T {capture once: DONE latch and ONCE gate} -40 1850 0 0 0.25 0.25 {}
C {pfet.sym} 0 1960 0 0 {name=NDP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1930 0 1 {name=l141 lab=DONE}
C {lab_pin.sym} -20 1960 0 0 {name=l142 lab=CAPTURE}
C {lab_pin.sym} 20 1990 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 20 1960 0 1 {name=l144 lab=VDD}
T {minimum, sets DONE on the first capture} -60 2005 0 0 0.12 0.12 {}
C {pfet.sym} 340 1960 0 0 {name=NDP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 1930 0 1 {name=l145 lab=DONE}
C {lab_pin.sym} 320 1960 0 0 {name=l146 lab=DONEB}
C {lab_pin.sym} 360 1990 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 360 1960 0 1 {name=l148 lab=VDD}
T {minimum} 280 2005 0 0 0.12 0.12 {}
C {nfet.sym} 680 1960 0 0 {name=NDN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 1930 0 1 {name=l149 lab=DONE}
C {lab_pin.sym} 660 1960 0 0 {name=l150 lab=CAPTURE}
C {lab_pin.sym} 700 1990 0 1 {name=l151 lab=D1}
C {lab_pin.sym} 700 1960 0 1 {name=l152 lab=VSS}
T {minimum} 620 2005 0 0 0.12 0.12 {}
C {nfet.sym} 1020 1960 0 0 {name=NDN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 1930 0 1 {name=l153 lab=D1}
C {lab_pin.sym} 1000 1960 0 0 {name=l154 lab=DONEB}
C {lab_pin.sym} 1040 1990 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1040 1960 0 1 {name=l156 lab=VSS}
T {minimum} 960 2005 0 0 0.12 0.12 {}
C {pfet.sym} 1360 1960 0 0 {name=NEP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 1930 0 1 {name=l157 lab=DONEB}
C {lab_pin.sym} 1340 1960 0 0 {name=l158 lab=LINT}
C {lab_pin.sym} 1380 1990 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1380 1960 0 1 {name=l160 lab=VDD}
T {minimum, clears DONE while LINT is low} 1300 2005 0 0 0.12 0.12 {}
C {pfet.sym} 1700 1960 0 0 {name=NEP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1720 1930 0 1 {name=l161 lab=DONEB}
C {lab_pin.sym} 1680 1960 0 0 {name=l162 lab=DONE}
C {lab_pin.sym} 1720 1990 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1720 1960 0 1 {name=l164 lab=VDD}
T {minimum} 1640 2005 0 0 0.12 0.12 {}
C {nfet.sym} 2040 1960 0 0 {name=NEN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2060 1930 0 1 {name=l165 lab=DONEB}
C {lab_pin.sym} 2020 1960 0 0 {name=l166 lab=LINT}
C {lab_pin.sym} 2060 1990 0 1 {name=l167 lab=E1}
C {lab_pin.sym} 2060 1960 0 1 {name=l168 lab=VSS}
T {minimum} 1980 2005 0 0 0.12 0.12 {}
C {nfet.sym} 2380 1960 0 0 {name=NEN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2400 1930 0 1 {name=l169 lab=E1}
C {lab_pin.sym} 2360 1960 0 0 {name=l170 lab=DONE}
C {lab_pin.sym} 2400 1990 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2400 1960 0 1 {name=l172 lab=VSS}
T {minimum} 2320 2005 0 0 0.12 0.12 {}
C {pfet.sym} 2720 1960 0 0 {name=NOP1[41:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2740 1930 0 1 {name=l173 lab=O1}
C {lab_pin.sym} 2700 1960 0 0 {name=l174 lab=LINC}
C {lab_pin.sym} 2740 1990 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2740 1960 0 1 {name=l176 lab=VDD}
T {minimum, ONCE is off the timed path} 2660 2005 0 0 0.12 0.12 {}
C {pfet.sym} 3060 1960 0 0 {name=NOP2[41:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3080 1930 0 1 {name=l177 lab=ONCE}
C {lab_pin.sym} 3040 1960 0 0 {name=l178 lab=DONE}
C {lab_pin.sym} 3080 1990 0 1 {name=l179 lab=O1}
C {lab_pin.sym} 3080 1960 0 1 {name=l180 lab=VDD}
T {minimum} 3000 2005 0 0 0.12 0.12 {}
C {nfet.sym} 3400 1960 0 0 {name=NON1[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3420 1930 0 1 {name=l181 lab=ONCE}
C {lab_pin.sym} 3380 1960 0 0 {name=l182 lab=LINC}
C {lab_pin.sym} 3420 1990 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3420 1960 0 1 {name=l184 lab=VSS}
T {minimum} 3340 2005 0 0 0.12 0.12 {}
C {nfet.sym} 3740 1960 0 0 {name=NON2[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3760 1930 0 1 {name=l185 lab=ONCE}
C {lab_pin.sym} 3720 1960 0 0 {name=l186 lab=DONE}
C {lab_pin.sym} 3760 1990 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3760 1960 0 1 {name=l188 lab=VSS}
T {minimum} 3680 2005 0 0 0.12 0.12 {}
T {wire load on every local net} -40 2090 0 0 0.25 0.25 {}
C {capa.sym} 0 2210 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2180 0 1 {name=l117 lab=A1}
C {lab_pin.sym} 0 2240 0 1 {name=l118 lab=VSS}
C {capa.sym} 200 2210 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 2180 0 1 {name=l119 lab=A2}
C {lab_pin.sym} 200 2240 0 1 {name=l120 lab=VSS}
C {capa.sym} 400 2210 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2180 0 1 {name=l121 lab=A3}
C {lab_pin.sym} 400 2240 0 1 {name=l122 lab=VSS}
C {capa.sym} 600 2210 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 2180 0 1 {name=l123 lab=B1}
C {lab_pin.sym} 600 2240 0 1 {name=l124 lab=VSS}
C {capa.sym} 800 2210 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 2180 0 1 {name=l125 lab=B2}
C {lab_pin.sym} 800 2240 0 1 {name=l126 lab=VSS}
C {capa.sym} 1000 2210 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 2180 0 1 {name=l127 lab=B3}
C {lab_pin.sym} 1000 2240 0 1 {name=l128 lab=VSS}
C {capa.sym} 1200 2210 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 2180 0 1 {name=l129 lab=CALB}
C {lab_pin.sym} 1200 2240 0 1 {name=l130 lab=VSS}
C {capa.sym} 1400 2210 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 2180 0 1 {name=l131 lab=CAPT}
C {lab_pin.sym} 1400 2240 0 1 {name=l132 lab=VSS}
C {capa.sym} 0 2410 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2380 0 1 {name=l133 lab=MSTEP}
C {lab_pin.sym} 0 2440 0 1 {name=l134 lab=VSS}
C {capa.sym} 400 2410 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2380 0 1 {name=l137 lab=S2}
C {lab_pin.sym} 400 2440 0 1 {name=l138 lab=VSS}
C {capa.sym} 600 2410 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 2380 0 1 {name=l139 lab=X}
C {lab_pin.sym} 600 2440 0 1 {name=l140 lab=VSS}
C {capa.sym} 800 2410 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 2380 0 1 {name=l189 lab=DONE}
C {lab_pin.sym} 800 2440 0 1 {name=l190 lab=VSS}
C {capa.sym} 1000 2410 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 2380 0 1 {name=l191 lab=DONEB}
C {lab_pin.sym} 1000 2440 0 1 {name=l192 lab=VSS}
C {capa.sym} 1200 2410 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 2380 0 1 {name=l193 lab=D1}
C {lab_pin.sym} 1200 2440 0 1 {name=l194 lab=VSS}
C {capa.sym} 1400 2410 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 2380 0 1 {name=l195 lab=E1}
C {lab_pin.sym} 1400 2440 0 1 {name=l196 lab=VSS}
C {capa.sym} 0 2610 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2580 0 1 {name=l197 lab=O1}
C {lab_pin.sym} 0 2640 0 1 {name=l198 lab=VSS}
C {capa.sym} 200 2610 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 2580 0 1 {name=l199 lab=ONCE}
C {lab_pin.sym} 200 2640 0 1 {name=l200 lab=VSS}
T {REF taper: each inverter about four times the last, so the IP pin sees two fins} 0 2800 0 0 0.2 0.2 {}
C {pfet.sym} 0 2900 0 0 {name=NT1P[1:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2870 0 1 {name=l300 lab=R1}
C {lab_pin.sym} -20 2900 0 0 {name=l301 lab=REF}
C {lab_pin.sym} 20 2930 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 20 2900 0 1 {name=l303 lab=VDD}
C {nfet.sym} 0 3040 0 0 {name=NT1N[1:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3010 0 1 {name=l304 lab=R1}
C {lab_pin.sym} -20 3040 0 0 {name=l305 lab=REF}
C {lab_pin.sym} 20 3070 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 20 3040 0 1 {name=l307 lab=VSS}
C {pfet.sym} 340 2900 0 0 {name=NT2P[5:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 2870 0 1 {name=l308 lab=R2}
C {lab_pin.sym} 320 2900 0 0 {name=l309 lab=R1}
C {lab_pin.sym} 360 2930 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 360 2900 0 1 {name=l311 lab=VDD}
C {nfet.sym} 340 3040 0 0 {name=NT2N[5:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 3010 0 1 {name=l312 lab=R2}
C {lab_pin.sym} 320 3040 0 0 {name=l313 lab=R1}
C {lab_pin.sym} 360 3070 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 360 3040 0 1 {name=l315 lab=VSS}
C {pfet.sym} 680 2900 0 0 {name=NT3P[17:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 2870 0 1 {name=l316 lab=R3}
C {lab_pin.sym} 660 2900 0 0 {name=l317 lab=R2}
C {lab_pin.sym} 700 2930 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 700 2900 0 1 {name=l319 lab=VDD}
C {nfet.sym} 680 3040 0 0 {name=NT3N[17:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 3010 0 1 {name=l320 lab=R3}
C {lab_pin.sym} 660 3040 0 0 {name=l321 lab=R2}
C {lab_pin.sym} 700 3070 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 700 3040 0 1 {name=l323 lab=VSS}
C {pfet.sym} 1020 2900 0 0 {name=NT4P[53:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 2870 0 1 {name=l324 lab=REFI}
C {lab_pin.sym} 1000 2900 0 0 {name=l325 lab=R3}
C {lab_pin.sym} 1040 2930 0 1 {name=l326 lab=VDD}
C {lab_pin.sym} 1040 2900 0 1 {name=l327 lab=VDD}
C {nfet.sym} 1020 3040 0 0 {name=NT4N[53:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 3010 0 1 {name=l328 lab=REFI}
C {lab_pin.sym} 1000 3040 0 0 {name=l329 lab=R3}
C {lab_pin.sym} 1040 3070 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 1040 3040 0 1 {name=l331 lab=VSS}
T {STEP taper} 0 3200 0 0 0.2 0.2 {}
C {pfet.sym} 0 3300 0 0 {name=NU1P[1:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3270 0 1 {name=l332 lab=S1}
C {lab_pin.sym} -20 3300 0 0 {name=l333 lab=STEP}
C {lab_pin.sym} 20 3330 0 1 {name=l334 lab=VDD}
C {lab_pin.sym} 20 3300 0 1 {name=l335 lab=VDD}
C {nfet.sym} 0 3440 0 0 {name=NU1N[1:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3410 0 1 {name=l336 lab=S1}
C {lab_pin.sym} -20 3440 0 0 {name=l337 lab=STEP}
C {lab_pin.sym} 20 3470 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 20 3440 0 1 {name=l339 lab=VSS}
C {pfet.sym} 340 3300 0 0 {name=NU2P[7:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 3270 0 1 {name=l340 lab=STEPI}
C {lab_pin.sym} 320 3300 0 0 {name=l341 lab=S1}
C {lab_pin.sym} 360 3330 0 1 {name=l342 lab=VDD}
C {lab_pin.sym} 360 3300 0 1 {name=l343 lab=VDD}
C {nfet.sym} 340 3440 0 0 {name=NU2N[7:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 3410 0 1 {name=l344 lab=STEPI}
C {lab_pin.sym} 320 3440 0 0 {name=l345 lab=S1}
C {lab_pin.sym} 360 3470 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 360 3440 0 1 {name=l347 lab=VSS}
C {capa.sym} 0 3600 0 0 {name=CWT0 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 3570 0 1 {name=l348 lab=R1}
C {lab_pin.sym} 0 3630 0 1 {name=l349 lab=VSS}
C {capa.sym} 200 3600 0 0 {name=CWT1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 3570 0 1 {name=l350 lab=R2}
C {lab_pin.sym} 200 3630 0 1 {name=l351 lab=VSS}
C {capa.sym} 400 3600 0 0 {name=CWT2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 3570 0 1 {name=l352 lab=R3}
C {lab_pin.sym} 400 3630 0 1 {name=l353 lab=VSS}
C {capa.sym} 600 3600 0 0 {name=CWT3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 3570 0 1 {name=l354 lab=REFI}
C {lab_pin.sym} 600 3630 0 1 {name=l355 lab=VSS}
C {capa.sym} 800 3600 0 0 {name=CWT4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 3570 0 1 {name=l356 lab=S1}
C {lab_pin.sym} 800 3630 0 1 {name=l357 lab=VSS}
C {capa.sym} 1000 3600 0 0 {name=CWT5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 3570 0 1 {name=l358 lab=STEPI}
C {lab_pin.sym} 1000 3630 0 1 {name=l359 lab=VSS}
