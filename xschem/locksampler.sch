v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {locksampler   step capture and lock window sampler} -400 -560 0 0 0.4 0.4 {}
T {Step tests: on the CAPTURE rising edge, one REF period after the step launch, FB (tap A8) goes to EARLY and A6 to HALFEARLY;} -400 -480 0 0 0.2 0.2 {}
T {both are held, static, until the next CAPTURE edge. A6 and not A4 is taken: in correct lock the A6 edge comes at 0.75 T,} -400 -450 0 0 0.2 0.2 {}
T {at a 2T harmonic lock at 1.5 T and at 3T at 2.25 T, so HALFEARLY refuses every harmonic with at least 0.25 T of margin;} -400 -420 0 0 0.2 0.2 {}
T {A4 would sit exactly on the CAPTURE edge at the 2T harmonic.} -400 -390 0 0 0.2 0.2 {}
T {Window: on every REFT rising edge flip-flop L samples FB on REFT delayed by w and flip-flop E samples FB delayed by w on REFT.} -400 -360 0 0 0.2 0.2 {}
T {INWIN = late sample 1 and early sample 0, so FB rising within +-w of REFT. Both w delays are two inverters of l 25n;} -400 -330 0 0 0.2 0.2 {}
T {both window clocks also pass two inverters that cancel the flip-flops' setup time, which centres the window on REFT.} -400 -300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -210 0 0 {name=p1 lab=REFT}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=CAPTURE}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=FB}
C {ipin.sym} -400 -90 0 0 {name=p4 lab=A6}
C {opin.sym} -400 -50 0 0 {name=p5 lab=EARLY}
C {opin.sym} -400 -10 0 0 {name=p6 lab=HALFEARLY}
C {opin.sym} -400 30 0 0 {name=p7 lab=INWIN}
C {iopin.sym} -400 70 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 110 0 0 {name=p9 lab=VSS}
T {step capture flip-flops, clocked by CAPTURE} -40 -330 0 0 0.25 0.25 {}
C {pfet.sym} 0 -210 0 0 {name=NCCBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -240 0 1 {name=l1 lab=CCKB}
C {lab_pin.sym} -20 -210 0 0 {name=l2 lab=CAPTURE}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -210 0 1 {name=l4 lab=VDD}
T {2 fins, clock complement} -60 -165 0 0 0.12 0.12 {}
C {nfet.sym} 340 -210 0 0 {name=NCCBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 -240 0 1 {name=l5 lab=CCKB}
C {lab_pin.sym} 320 -210 0 0 {name=l6 lab=CAPTURE}
C {lab_pin.sym} 360 -180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 -210 0 1 {name=l8 lab=VSS}
T {2 fins, clock complement} 280 -165 0 0 0.12 0.12 {}
C {pfet.sym} 680 -210 0 0 {name=NCCIP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 -240 0 1 {name=l9 lab=CCKI}
C {lab_pin.sym} 660 -210 0 0 {name=l10 lab=CCKB}
C {lab_pin.sym} 700 -180 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 700 -210 0 1 {name=l12 lab=VDD}
T {2 fins, true clock} 620 -165 0 0 0.12 0.12 {}
C {nfet.sym} 1020 -210 0 0 {name=NCCIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 -240 0 1 {name=l13 lab=CCKI}
C {lab_pin.sym} 1000 -210 0 0 {name=l14 lab=CCKB}
C {lab_pin.sym} 1040 -180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1040 -210 0 1 {name=l16 lab=VSS}
T {2 fins, true clock} 960 -165 0 0 0.12 0.12 {}
C {pfet.sym} 1360 -210 0 0 {name=NFMIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 -240 0 1 {name=l17 lab=FMIPX}
C {lab_pin.sym} 1340 -210 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 1380 -180 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1380 -210 0 1 {name=l20 lab=VDD}
T {2 fins, master input} 1300 -165 0 0 0.12 0.12 {}
C {pfet.sym} 0 -10 0 0 {name=NFMIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -40 0 1 {name=l21 lab=FM}
C {lab_pin.sym} -20 -10 0 0 {name=l22 lab=CCKI}
C {lab_pin.sym} 20 20 0 1 {name=l23 lab=FMIPX}
C {lab_pin.sym} 20 -10 0 1 {name=l24 lab=VDD}
T {2 fins, master input} -60 35 0 0 0.12 0.12 {}
C {nfet.sym} 340 -10 0 0 {name=NFMIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 -40 0 1 {name=l25 lab=FM}
C {lab_pin.sym} 320 -10 0 0 {name=l26 lab=CCKB}
C {lab_pin.sym} 360 20 0 1 {name=l27 lab=FMINX}
C {lab_pin.sym} 360 -10 0 1 {name=l28 lab=VSS}
T {2 fins, master input} 280 35 0 0 0.12 0.12 {}
C {nfet.sym} 680 -10 0 0 {name=NFMIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 -40 0 1 {name=l29 lab=FMINX}
C {lab_pin.sym} 660 -10 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 700 20 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 700 -10 0 1 {name=l32 lab=VSS}
T {2 fins, master input} 620 35 0 0 0.12 0.12 {}
C {pfet.sym} 1020 -10 0 0 {name=NFMBP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 -40 0 1 {name=l33 lab=FMB}
C {lab_pin.sym} 1000 -10 0 0 {name=l34 lab=FM}
C {lab_pin.sym} 1040 20 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1040 -10 0 1 {name=l36 lab=VDD}
T {keeper, minimum} 960 35 0 0 0.12 0.12 {}
C {nfet.sym} 1360 -10 0 0 {name=NFMBN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 -40 0 1 {name=l37 lab=FMB}
C {lab_pin.sym} 1340 -10 0 0 {name=l38 lab=FM}
C {lab_pin.sym} 1380 20 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1380 -10 0 1 {name=l40 lab=VSS}
T {keeper, minimum} 1300 35 0 0 0.12 0.12 {}
C {pfet.sym} 0 190 0 0 {name=NFMFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 160 0 1 {name=l41 lab=FMFPX}
C {lab_pin.sym} -20 190 0 0 {name=l42 lab=FMB}
C {lab_pin.sym} 20 220 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 190 0 1 {name=l44 lab=VDD}
T {feedback, minimum} -60 235 0 0 0.12 0.12 {}
C {pfet.sym} 340 190 0 0 {name=NFMFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 160 0 1 {name=l45 lab=FM}
C {lab_pin.sym} 320 190 0 0 {name=l46 lab=CCKB}
C {lab_pin.sym} 360 220 0 1 {name=l47 lab=FMFPX}
C {lab_pin.sym} 360 190 0 1 {name=l48 lab=VDD}
T {feedback, minimum} 280 235 0 0 0.12 0.12 {}
C {nfet.sym} 680 190 0 0 {name=NFMFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 160 0 1 {name=l49 lab=FM}
C {lab_pin.sym} 660 190 0 0 {name=l50 lab=CCKI}
C {lab_pin.sym} 700 220 0 1 {name=l51 lab=FMFNX}
C {lab_pin.sym} 700 190 0 1 {name=l52 lab=VSS}
T {feedback, minimum} 620 235 0 0 0.12 0.12 {}
C {nfet.sym} 1020 190 0 0 {name=NFMFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 160 0 1 {name=l53 lab=FMFNX}
C {lab_pin.sym} 1000 190 0 0 {name=l54 lab=FMB}
C {lab_pin.sym} 1040 220 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1040 190 0 1 {name=l56 lab=VSS}
T {feedback, minimum} 960 235 0 0 0.12 0.12 {}
C {pfet.sym} 1360 190 0 0 {name=NFSIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 160 0 1 {name=l57 lab=FSIPX}
C {lab_pin.sym} 1340 190 0 0 {name=l58 lab=FM}
C {lab_pin.sym} 1380 220 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1380 190 0 1 {name=l60 lab=VDD}
T {2 fins, slave input} 1300 235 0 0 0.12 0.12 {}
C {pfet.sym} 0 390 0 0 {name=NFSIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 360 0 1 {name=l61 lab=FS}
C {lab_pin.sym} -20 390 0 0 {name=l62 lab=CCKB}
C {lab_pin.sym} 20 420 0 1 {name=l63 lab=FSIPX}
C {lab_pin.sym} 20 390 0 1 {name=l64 lab=VDD}
T {2 fins, slave input} -60 435 0 0 0.12 0.12 {}
C {nfet.sym} 340 390 0 0 {name=NFSIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 360 0 1 {name=l65 lab=FS}
C {lab_pin.sym} 320 390 0 0 {name=l66 lab=CCKI}
C {lab_pin.sym} 360 420 0 1 {name=l67 lab=FSINX}
C {lab_pin.sym} 360 390 0 1 {name=l68 lab=VSS}
T {2 fins, slave input} 280 435 0 0 0.12 0.12 {}
C {nfet.sym} 680 390 0 0 {name=NFSIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 360 0 1 {name=l69 lab=FSINX}
C {lab_pin.sym} 660 390 0 0 {name=l70 lab=FM}
C {lab_pin.sym} 700 420 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 700 390 0 1 {name=l72 lab=VSS}
T {2 fins, slave input} 620 435 0 0 0.12 0.12 {}
C {pfet.sym} 1020 390 0 0 {name=NFSBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 360 0 1 {name=l73 lab=EARLYB}
C {lab_pin.sym} 1000 390 0 0 {name=l74 lab=FS}
C {lab_pin.sym} 1040 420 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1040 390 0 1 {name=l76 lab=VDD}
T {2 fins, drives QB and feedback} 960 435 0 0 0.12 0.12 {}
C {nfet.sym} 1360 390 0 0 {name=NFSBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 360 0 1 {name=l77 lab=EARLYB}
C {lab_pin.sym} 1340 390 0 0 {name=l78 lab=FS}
C {lab_pin.sym} 1380 420 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1380 390 0 1 {name=l80 lab=VSS}
T {2 fins, drives QB and feedback} 1300 435 0 0 0.12 0.12 {}
C {pfet.sym} 0 590 0 0 {name=NFSFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 560 0 1 {name=l81 lab=FSFPX}
C {lab_pin.sym} -20 590 0 0 {name=l82 lab=EARLYB}
C {lab_pin.sym} 20 620 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 590 0 1 {name=l84 lab=VDD}
T {feedback, minimum} -60 635 0 0 0.12 0.12 {}
C {pfet.sym} 340 590 0 0 {name=NFSFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 560 0 1 {name=l85 lab=FS}
C {lab_pin.sym} 320 590 0 0 {name=l86 lab=CCKI}
C {lab_pin.sym} 360 620 0 1 {name=l87 lab=FSFPX}
C {lab_pin.sym} 360 590 0 1 {name=l88 lab=VDD}
T {feedback, minimum} 280 635 0 0 0.12 0.12 {}
C {nfet.sym} 680 590 0 0 {name=NFSFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 560 0 1 {name=l89 lab=FS}
C {lab_pin.sym} 660 590 0 0 {name=l90 lab=CCKB}
C {lab_pin.sym} 700 620 0 1 {name=l91 lab=FSFNX}
C {lab_pin.sym} 700 590 0 1 {name=l92 lab=VSS}
T {feedback, minimum} 620 635 0 0 0.12 0.12 {}
C {nfet.sym} 1020 590 0 0 {name=NFSFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 560 0 1 {name=l93 lab=FSFNX}
C {lab_pin.sym} 1000 590 0 0 {name=l94 lab=EARLYB}
C {lab_pin.sym} 1040 620 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1040 590 0 1 {name=l96 lab=VSS}
T {feedback, minimum} 960 635 0 0 0.12 0.12 {}
C {pfet.sym} 1360 590 0 0 {name=NFQP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 560 0 1 {name=l97 lab=EARLY}
C {lab_pin.sym} 1340 590 0 0 {name=l98 lab=EARLYB}
C {lab_pin.sym} 1380 620 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1380 590 0 1 {name=l100 lab=VDD}
T {2 fins, output} 1300 635 0 0 0.12 0.12 {}
C {nfet.sym} 0 790 0 0 {name=NFQN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 760 0 1 {name=l101 lab=EARLY}
C {lab_pin.sym} -20 790 0 0 {name=l102 lab=EARLYB}
C {lab_pin.sym} 20 820 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 790 0 1 {name=l104 lab=VSS}
T {2 fins, output} -60 835 0 0 0.12 0.12 {}
C {pfet.sym} 340 790 0 0 {name=NHMIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 760 0 1 {name=l105 lab=HMIPX}
C {lab_pin.sym} 320 790 0 0 {name=l106 lab=A6}
C {lab_pin.sym} 360 820 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 360 790 0 1 {name=l108 lab=VDD}
T {2 fins, master input} 280 835 0 0 0.12 0.12 {}
C {pfet.sym} 680 790 0 0 {name=NHMIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 760 0 1 {name=l109 lab=HM}
C {lab_pin.sym} 660 790 0 0 {name=l110 lab=CCKI}
C {lab_pin.sym} 700 820 0 1 {name=l111 lab=HMIPX}
C {lab_pin.sym} 700 790 0 1 {name=l112 lab=VDD}
T {2 fins, master input} 620 835 0 0 0.12 0.12 {}
C {nfet.sym} 1020 790 0 0 {name=NHMIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 760 0 1 {name=l113 lab=HM}
C {lab_pin.sym} 1000 790 0 0 {name=l114 lab=CCKB}
C {lab_pin.sym} 1040 820 0 1 {name=l115 lab=HMINX}
C {lab_pin.sym} 1040 790 0 1 {name=l116 lab=VSS}
T {2 fins, master input} 960 835 0 0 0.12 0.12 {}
C {nfet.sym} 1360 790 0 0 {name=NHMIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 760 0 1 {name=l117 lab=HMINX}
C {lab_pin.sym} 1340 790 0 0 {name=l118 lab=A6}
C {lab_pin.sym} 1380 820 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1380 790 0 1 {name=l120 lab=VSS}
T {2 fins, master input} 1300 835 0 0 0.12 0.12 {}
C {pfet.sym} 0 990 0 0 {name=NHMBP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 960 0 1 {name=l121 lab=HMB}
C {lab_pin.sym} -20 990 0 0 {name=l122 lab=HM}
C {lab_pin.sym} 20 1020 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l124 lab=VDD}
T {keeper, minimum} -60 1035 0 0 0.12 0.12 {}
C {nfet.sym} 340 990 0 0 {name=NHMBN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 960 0 1 {name=l125 lab=HMB}
C {lab_pin.sym} 320 990 0 0 {name=l126 lab=HM}
C {lab_pin.sym} 360 1020 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 360 990 0 1 {name=l128 lab=VSS}
T {keeper, minimum} 280 1035 0 0 0.12 0.12 {}
C {pfet.sym} 680 990 0 0 {name=NHMFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 960 0 1 {name=l129 lab=HMFPX}
C {lab_pin.sym} 660 990 0 0 {name=l130 lab=HMB}
C {lab_pin.sym} 700 1020 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 700 990 0 1 {name=l132 lab=VDD}
T {feedback, minimum} 620 1035 0 0 0.12 0.12 {}
C {pfet.sym} 1020 990 0 0 {name=NHMFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 960 0 1 {name=l133 lab=HM}
C {lab_pin.sym} 1000 990 0 0 {name=l134 lab=CCKB}
C {lab_pin.sym} 1040 1020 0 1 {name=l135 lab=HMFPX}
C {lab_pin.sym} 1040 990 0 1 {name=l136 lab=VDD}
T {feedback, minimum} 960 1035 0 0 0.12 0.12 {}
C {nfet.sym} 1360 990 0 0 {name=NHMFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 960 0 1 {name=l137 lab=HM}
C {lab_pin.sym} 1340 990 0 0 {name=l138 lab=CCKI}
C {lab_pin.sym} 1380 1020 0 1 {name=l139 lab=HMFNX}
C {lab_pin.sym} 1380 990 0 1 {name=l140 lab=VSS}
T {feedback, minimum} 1300 1035 0 0 0.12 0.12 {}
C {nfet.sym} 0 1190 0 0 {name=NHMFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1160 0 1 {name=l141 lab=HMFNX}
C {lab_pin.sym} -20 1190 0 0 {name=l142 lab=HMB}
C {lab_pin.sym} 20 1220 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 1190 0 1 {name=l144 lab=VSS}
T {feedback, minimum} -60 1235 0 0 0.12 0.12 {}
C {pfet.sym} 340 1190 0 0 {name=NHSIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 1160 0 1 {name=l145 lab=HSIPX}
C {lab_pin.sym} 320 1190 0 0 {name=l146 lab=HM}
C {lab_pin.sym} 360 1220 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 360 1190 0 1 {name=l148 lab=VDD}
T {2 fins, slave input} 280 1235 0 0 0.12 0.12 {}
C {pfet.sym} 680 1190 0 0 {name=NHSIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 1160 0 1 {name=l149 lab=HS}
C {lab_pin.sym} 660 1190 0 0 {name=l150 lab=CCKB}
C {lab_pin.sym} 700 1220 0 1 {name=l151 lab=HSIPX}
C {lab_pin.sym} 700 1190 0 1 {name=l152 lab=VDD}
T {2 fins, slave input} 620 1235 0 0 0.12 0.12 {}
C {nfet.sym} 1020 1190 0 0 {name=NHSIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 1160 0 1 {name=l153 lab=HS}
C {lab_pin.sym} 1000 1190 0 0 {name=l154 lab=CCKI}
C {lab_pin.sym} 1040 1220 0 1 {name=l155 lab=HSINX}
C {lab_pin.sym} 1040 1190 0 1 {name=l156 lab=VSS}
T {2 fins, slave input} 960 1235 0 0 0.12 0.12 {}
C {nfet.sym} 1360 1190 0 0 {name=NHSIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 1160 0 1 {name=l157 lab=HSINX}
C {lab_pin.sym} 1340 1190 0 0 {name=l158 lab=HM}
C {lab_pin.sym} 1380 1220 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1380 1190 0 1 {name=l160 lab=VSS}
T {2 fins, slave input} 1300 1235 0 0 0.12 0.12 {}
C {pfet.sym} 0 1390 0 0 {name=NHSBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1360 0 1 {name=l161 lab=HALFEARLYB}
C {lab_pin.sym} -20 1390 0 0 {name=l162 lab=HS}
C {lab_pin.sym} 20 1420 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 1390 0 1 {name=l164 lab=VDD}
T {2 fins, drives QB and feedback} -60 1435 0 0 0.12 0.12 {}
C {nfet.sym} 340 1390 0 0 {name=NHSBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 1360 0 1 {name=l165 lab=HALFEARLYB}
C {lab_pin.sym} 320 1390 0 0 {name=l166 lab=HS}
C {lab_pin.sym} 360 1420 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 360 1390 0 1 {name=l168 lab=VSS}
T {2 fins, drives QB and feedback} 280 1435 0 0 0.12 0.12 {}
C {pfet.sym} 680 1390 0 0 {name=NHSFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 1360 0 1 {name=l169 lab=HSFPX}
C {lab_pin.sym} 660 1390 0 0 {name=l170 lab=HALFEARLYB}
C {lab_pin.sym} 700 1420 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 700 1390 0 1 {name=l172 lab=VDD}
T {feedback, minimum} 620 1435 0 0 0.12 0.12 {}
C {pfet.sym} 1020 1390 0 0 {name=NHSFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 1360 0 1 {name=l173 lab=HS}
C {lab_pin.sym} 1000 1390 0 0 {name=l174 lab=CCKI}
C {lab_pin.sym} 1040 1420 0 1 {name=l175 lab=HSFPX}
C {lab_pin.sym} 1040 1390 0 1 {name=l176 lab=VDD}
T {feedback, minimum} 960 1435 0 0 0.12 0.12 {}
C {nfet.sym} 1360 1390 0 0 {name=NHSFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 1360 0 1 {name=l177 lab=HS}
C {lab_pin.sym} 1340 1390 0 0 {name=l178 lab=CCKB}
C {lab_pin.sym} 1380 1420 0 1 {name=l179 lab=HSFNX}
C {lab_pin.sym} 1380 1390 0 1 {name=l180 lab=VSS}
T {feedback, minimum} 1300 1435 0 0 0.12 0.12 {}
C {nfet.sym} 0 1590 0 0 {name=NHSFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1560 0 1 {name=l181 lab=HSFNX}
C {lab_pin.sym} -20 1590 0 0 {name=l182 lab=HALFEARLYB}
C {lab_pin.sym} 20 1620 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 1590 0 1 {name=l184 lab=VSS}
T {feedback, minimum} -60 1635 0 0 0.12 0.12 {}
C {pfet.sym} 340 1590 0 0 {name=NHQP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 1560 0 1 {name=l185 lab=HALFEARLY}
C {lab_pin.sym} 320 1590 0 0 {name=l186 lab=HALFEARLYB}
C {lab_pin.sym} 360 1620 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 360 1590 0 1 {name=l188 lab=VDD}
T {2 fins, output} 280 1635 0 0 0.12 0.12 {}
C {nfet.sym} 680 1590 0 0 {name=NHQN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 1560 0 1 {name=l189 lab=HALFEARLY}
C {lab_pin.sym} 660 1590 0 0 {name=l190 lab=HALFEARLYB}
C {lab_pin.sym} 700 1620 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 700 1590 0 1 {name=l192 lab=VSS}
T {2 fins, output} 620 1635 0 0 0.12 0.12 {}
T {window delays: setup match on REFT, then w on REFT and on FB} -40 1750 0 0 0.25 0.25 {}
C {pfet.sym} 0 1870 0 0 {name=NRC1P model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1840 0 1 {name=l193 lab=RC1}
C {lab_pin.sym} -20 1870 0 0 {name=l194 lab=REFT}
C {lab_pin.sym} 20 1900 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 20 1870 0 1 {name=l196 lab=VDD}
T {2 fins, cancels the flip-flop setup time} -60 1915 0 0 0.12 0.12 {}
C {nfet.sym} 340 1870 0 0 {name=NRC1N model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 1840 0 1 {name=l197 lab=RC1}
C {lab_pin.sym} 320 1870 0 0 {name=l198 lab=REFT}
C {lab_pin.sym} 360 1900 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 360 1870 0 1 {name=l200 lab=VSS}
T {2 fins, cancels the flip-flop setup time} 280 1915 0 0 0.12 0.12 {}
C {pfet.sym} 680 1870 0 0 {name=NRC2P model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 1840 0 1 {name=l201 lab=REFTC}
C {lab_pin.sym} 660 1870 0 0 {name=l202 lab=RC1}
C {lab_pin.sym} 700 1900 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 700 1870 0 1 {name=l204 lab=VDD}
T {2 fins, cancels the flip-flop setup time} 620 1915 0 0 0.12 0.12 {}
C {nfet.sym} 1020 1870 0 0 {name=NRC2N model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 1840 0 1 {name=l205 lab=REFTC}
C {lab_pin.sym} 1000 1870 0 0 {name=l206 lab=RC1}
C {lab_pin.sym} 1040 1900 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1040 1870 0 1 {name=l208 lab=VSS}
T {2 fins, cancels the flip-flop setup time} 960 1915 0 0 0.12 0.12 {}
C {pfet.sym} 1360 1870 0 0 {name=NRD1P model=pmos_rvt l=25n nfin=1}
C {lab_pin.sym} 1380 1840 0 1 {name=l209 lab=RD1}
C {lab_pin.sym} 1340 1870 0 0 {name=l210 lab=REFTC}
C {lab_pin.sym} 1380 1900 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1380 1870 0 1 {name=l212 lab=VDD}
T {l 25n, two of them set w} 1300 1915 0 0 0.12 0.12 {}
C {nfet.sym} 0 2070 0 0 {name=NRD1N model=nmos_rvt l=25n nfin=1}
C {lab_pin.sym} 20 2040 0 1 {name=l213 lab=RD1}
C {lab_pin.sym} -20 2070 0 0 {name=l214 lab=REFTC}
C {lab_pin.sym} 20 2100 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 20 2070 0 1 {name=l216 lab=VSS}
T {l 25n, two of them set w} -60 2115 0 0 0.12 0.12 {}
C {pfet.sym} 340 2070 0 0 {name=NRD2P model=pmos_rvt l=25n nfin=1}
C {lab_pin.sym} 360 2040 0 1 {name=l217 lab=REFTD}
C {lab_pin.sym} 320 2070 0 0 {name=l218 lab=RD1}
C {lab_pin.sym} 360 2100 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 360 2070 0 1 {name=l220 lab=VDD}
T {l 25n, two of them set w} 280 2115 0 0 0.12 0.12 {}
C {nfet.sym} 680 2070 0 0 {name=NRD2N model=nmos_rvt l=25n nfin=1}
C {lab_pin.sym} 700 2040 0 1 {name=l221 lab=REFTD}
C {lab_pin.sym} 660 2070 0 0 {name=l222 lab=RD1}
C {lab_pin.sym} 700 2100 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 700 2070 0 1 {name=l224 lab=VSS}
T {l 25n, two of them set w} 620 2115 0 0 0.12 0.12 {}
C {pfet.sym} 1020 2070 0 0 {name=NFD1P model=pmos_rvt l=25n nfin=1}
C {lab_pin.sym} 1040 2040 0 1 {name=l225 lab=FD1}
C {lab_pin.sym} 1000 2070 0 0 {name=l226 lab=FB}
C {lab_pin.sym} 1040 2100 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1040 2070 0 1 {name=l228 lab=VDD}
T {l 25n, matches the REFT delay} 960 2115 0 0 0.12 0.12 {}
C {nfet.sym} 1360 2070 0 0 {name=NFD1N model=nmos_rvt l=25n nfin=1}
C {lab_pin.sym} 1380 2040 0 1 {name=l229 lab=FD1}
C {lab_pin.sym} 1340 2070 0 0 {name=l230 lab=FB}
C {lab_pin.sym} 1380 2100 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1380 2070 0 1 {name=l232 lab=VSS}
T {l 25n, matches the REFT delay} 1300 2115 0 0 0.12 0.12 {}
C {pfet.sym} 0 2270 0 0 {name=NFD2P model=pmos_rvt l=25n nfin=1}
C {lab_pin.sym} 20 2240 0 1 {name=l233 lab=FBD}
C {lab_pin.sym} -20 2270 0 0 {name=l234 lab=FD1}
C {lab_pin.sym} 20 2300 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 20 2270 0 1 {name=l236 lab=VDD}
T {l 25n, matches the REFT delay} -60 2315 0 0 0.12 0.12 {}
C {nfet.sym} 340 2270 0 0 {name=NFD2N model=nmos_rvt l=25n nfin=1}
C {lab_pin.sym} 360 2240 0 1 {name=l237 lab=FBD}
C {lab_pin.sym} 320 2270 0 0 {name=l238 lab=FD1}
C {lab_pin.sym} 360 2300 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 360 2270 0 1 {name=l240 lab=VSS}
T {l 25n, matches the REFT delay} 280 2315 0 0 0.12 0.12 {}
T {window flip-flops, clocked by REFT delayed} -40 2430 0 0 0.25 0.25 {}
C {pfet.sym} 0 2550 0 0 {name=NLCBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2520 0 1 {name=l241 lab=LCKB}
C {lab_pin.sym} -20 2550 0 0 {name=l242 lab=REFTD}
C {lab_pin.sym} 20 2580 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 20 2550 0 1 {name=l244 lab=VDD}
T {2 fins, clock complement} -60 2595 0 0 0.12 0.12 {}
C {nfet.sym} 340 2550 0 0 {name=NLCBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 2520 0 1 {name=l245 lab=LCKB}
C {lab_pin.sym} 320 2550 0 0 {name=l246 lab=REFTD}
C {lab_pin.sym} 360 2580 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 360 2550 0 1 {name=l248 lab=VSS}
T {2 fins, clock complement} 280 2595 0 0 0.12 0.12 {}
C {pfet.sym} 680 2550 0 0 {name=NLCIP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 2520 0 1 {name=l249 lab=LCKI}
C {lab_pin.sym} 660 2550 0 0 {name=l250 lab=LCKB}
C {lab_pin.sym} 700 2580 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 700 2550 0 1 {name=l252 lab=VDD}
T {2 fins, true clock} 620 2595 0 0 0.12 0.12 {}
C {nfet.sym} 1020 2550 0 0 {name=NLCIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 2520 0 1 {name=l253 lab=LCKI}
C {lab_pin.sym} 1000 2550 0 0 {name=l254 lab=LCKB}
C {lab_pin.sym} 1040 2580 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1040 2550 0 1 {name=l256 lab=VSS}
T {2 fins, true clock} 960 2595 0 0 0.12 0.12 {}
C {pfet.sym} 1360 2550 0 0 {name=NLMIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 2520 0 1 {name=l257 lab=LMIPX}
C {lab_pin.sym} 1340 2550 0 0 {name=l258 lab=FB}
C {lab_pin.sym} 1380 2580 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1380 2550 0 1 {name=l260 lab=VDD}
T {2 fins, master input} 1300 2595 0 0 0.12 0.12 {}
C {pfet.sym} 0 2750 0 0 {name=NLMIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2720 0 1 {name=l261 lab=LM}
C {lab_pin.sym} -20 2750 0 0 {name=l262 lab=LCKI}
C {lab_pin.sym} 20 2780 0 1 {name=l263 lab=LMIPX}
C {lab_pin.sym} 20 2750 0 1 {name=l264 lab=VDD}
T {2 fins, master input} -60 2795 0 0 0.12 0.12 {}
C {nfet.sym} 340 2750 0 0 {name=NLMIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 2720 0 1 {name=l265 lab=LM}
C {lab_pin.sym} 320 2750 0 0 {name=l266 lab=LCKB}
C {lab_pin.sym} 360 2780 0 1 {name=l267 lab=LMINX}
C {lab_pin.sym} 360 2750 0 1 {name=l268 lab=VSS}
T {2 fins, master input} 280 2795 0 0 0.12 0.12 {}
C {nfet.sym} 680 2750 0 0 {name=NLMIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 2720 0 1 {name=l269 lab=LMINX}
C {lab_pin.sym} 660 2750 0 0 {name=l270 lab=FB}
C {lab_pin.sym} 700 2780 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 700 2750 0 1 {name=l272 lab=VSS}
T {2 fins, master input} 620 2795 0 0 0.12 0.12 {}
C {pfet.sym} 1020 2750 0 0 {name=NLMBP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 2720 0 1 {name=l273 lab=LMB}
C {lab_pin.sym} 1000 2750 0 0 {name=l274 lab=LM}
C {lab_pin.sym} 1040 2780 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 1040 2750 0 1 {name=l276 lab=VDD}
T {keeper, minimum} 960 2795 0 0 0.12 0.12 {}
C {nfet.sym} 1360 2750 0 0 {name=NLMBN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 2720 0 1 {name=l277 lab=LMB}
C {lab_pin.sym} 1340 2750 0 0 {name=l278 lab=LM}
C {lab_pin.sym} 1380 2780 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1380 2750 0 1 {name=l280 lab=VSS}
T {keeper, minimum} 1300 2795 0 0 0.12 0.12 {}
C {pfet.sym} 0 2950 0 0 {name=NLMFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2920 0 1 {name=l281 lab=LMFPX}
C {lab_pin.sym} -20 2950 0 0 {name=l282 lab=LMB}
C {lab_pin.sym} 20 2980 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 20 2950 0 1 {name=l284 lab=VDD}
T {feedback, minimum} -60 2995 0 0 0.12 0.12 {}
C {pfet.sym} 340 2950 0 0 {name=NLMFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 2920 0 1 {name=l285 lab=LM}
C {lab_pin.sym} 320 2950 0 0 {name=l286 lab=LCKB}
C {lab_pin.sym} 360 2980 0 1 {name=l287 lab=LMFPX}
C {lab_pin.sym} 360 2950 0 1 {name=l288 lab=VDD}
T {feedback, minimum} 280 2995 0 0 0.12 0.12 {}
C {nfet.sym} 680 2950 0 0 {name=NLMFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 2920 0 1 {name=l289 lab=LM}
C {lab_pin.sym} 660 2950 0 0 {name=l290 lab=LCKI}
C {lab_pin.sym} 700 2980 0 1 {name=l291 lab=LMFNX}
C {lab_pin.sym} 700 2950 0 1 {name=l292 lab=VSS}
T {feedback, minimum} 620 2995 0 0 0.12 0.12 {}
C {nfet.sym} 1020 2950 0 0 {name=NLMFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 2920 0 1 {name=l293 lab=LMFNX}
C {lab_pin.sym} 1000 2950 0 0 {name=l294 lab=LMB}
C {lab_pin.sym} 1040 2980 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1040 2950 0 1 {name=l296 lab=VSS}
T {feedback, minimum} 960 2995 0 0 0.12 0.12 {}
C {pfet.sym} 1360 2950 0 0 {name=NLSIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 2920 0 1 {name=l297 lab=LSIPX}
C {lab_pin.sym} 1340 2950 0 0 {name=l298 lab=LM}
C {lab_pin.sym} 1380 2980 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 1380 2950 0 1 {name=l300 lab=VDD}
T {2 fins, slave input} 1300 2995 0 0 0.12 0.12 {}
C {pfet.sym} 0 3150 0 0 {name=NLSIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3120 0 1 {name=l301 lab=LS}
C {lab_pin.sym} -20 3150 0 0 {name=l302 lab=LCKB}
C {lab_pin.sym} 20 3180 0 1 {name=l303 lab=LSIPX}
C {lab_pin.sym} 20 3150 0 1 {name=l304 lab=VDD}
T {2 fins, slave input} -60 3195 0 0 0.12 0.12 {}
C {nfet.sym} 340 3150 0 0 {name=NLSIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 3120 0 1 {name=l305 lab=LS}
C {lab_pin.sym} 320 3150 0 0 {name=l306 lab=LCKI}
C {lab_pin.sym} 360 3180 0 1 {name=l307 lab=LSINX}
C {lab_pin.sym} 360 3150 0 1 {name=l308 lab=VSS}
T {2 fins, slave input} 280 3195 0 0 0.12 0.12 {}
C {nfet.sym} 680 3150 0 0 {name=NLSIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 3120 0 1 {name=l309 lab=LSINX}
C {lab_pin.sym} 660 3150 0 0 {name=l310 lab=LM}
C {lab_pin.sym} 700 3180 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 700 3150 0 1 {name=l312 lab=VSS}
T {2 fins, slave input} 620 3195 0 0 0.12 0.12 {}
C {pfet.sym} 1020 3150 0 0 {name=NLSBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 3120 0 1 {name=l313 lab=LATEB}
C {lab_pin.sym} 1000 3150 0 0 {name=l314 lab=LS}
C {lab_pin.sym} 1040 3180 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 1040 3150 0 1 {name=l316 lab=VDD}
T {2 fins, drives QB and feedback} 960 3195 0 0 0.12 0.12 {}
C {nfet.sym} 1360 3150 0 0 {name=NLSBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 3120 0 1 {name=l317 lab=LATEB}
C {lab_pin.sym} 1340 3150 0 0 {name=l318 lab=LS}
C {lab_pin.sym} 1380 3180 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1380 3150 0 1 {name=l320 lab=VSS}
T {2 fins, drives QB and feedback} 1300 3195 0 0 0.12 0.12 {}
C {pfet.sym} 0 3350 0 0 {name=NLSFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3320 0 1 {name=l321 lab=LSFPX}
C {lab_pin.sym} -20 3350 0 0 {name=l322 lab=LATEB}
C {lab_pin.sym} 20 3380 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 20 3350 0 1 {name=l324 lab=VDD}
T {feedback, minimum} -60 3395 0 0 0.12 0.12 {}
C {pfet.sym} 340 3350 0 0 {name=NLSFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 3320 0 1 {name=l325 lab=LS}
C {lab_pin.sym} 320 3350 0 0 {name=l326 lab=LCKI}
C {lab_pin.sym} 360 3380 0 1 {name=l327 lab=LSFPX}
C {lab_pin.sym} 360 3350 0 1 {name=l328 lab=VDD}
T {feedback, minimum} 280 3395 0 0 0.12 0.12 {}
C {nfet.sym} 680 3350 0 0 {name=NLSFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 3320 0 1 {name=l329 lab=LS}
C {lab_pin.sym} 660 3350 0 0 {name=l330 lab=LCKB}
C {lab_pin.sym} 700 3380 0 1 {name=l331 lab=LSFNX}
C {lab_pin.sym} 700 3350 0 1 {name=l332 lab=VSS}
T {feedback, minimum} 620 3395 0 0 0.12 0.12 {}
C {nfet.sym} 1020 3350 0 0 {name=NLSFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 3320 0 1 {name=l333 lab=LSFNX}
C {lab_pin.sym} 1000 3350 0 0 {name=l334 lab=LATEB}
C {lab_pin.sym} 1040 3380 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 1040 3350 0 1 {name=l336 lab=VSS}
T {feedback, minimum} 960 3395 0 0 0.12 0.12 {}
C {pfet.sym} 1360 3350 0 0 {name=NLQP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 3320 0 1 {name=l337 lab=LATE}
C {lab_pin.sym} 1340 3350 0 0 {name=l338 lab=LATEB}
C {lab_pin.sym} 1380 3380 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 1380 3350 0 1 {name=l340 lab=VDD}
T {2 fins, output} 1300 3395 0 0 0.12 0.12 {}
C {nfet.sym} 0 3550 0 0 {name=NLQN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3520 0 1 {name=l341 lab=LATE}
C {lab_pin.sym} -20 3550 0 0 {name=l342 lab=LATEB}
C {lab_pin.sym} 20 3580 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 20 3550 0 1 {name=l344 lab=VSS}
T {2 fins, output} -60 3595 0 0 0.12 0.12 {}
C {pfet.sym} 340 3550 0 0 {name=NECBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 3520 0 1 {name=l345 lab=ECKB}
C {lab_pin.sym} 320 3550 0 0 {name=l346 lab=REFTC}
C {lab_pin.sym} 360 3580 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 360 3550 0 1 {name=l348 lab=VDD}
T {2 fins, clock complement} 280 3595 0 0 0.12 0.12 {}
C {nfet.sym} 680 3550 0 0 {name=NECBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 3520 0 1 {name=l349 lab=ECKB}
C {lab_pin.sym} 660 3550 0 0 {name=l350 lab=REFTC}
C {lab_pin.sym} 700 3580 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 700 3550 0 1 {name=l352 lab=VSS}
T {2 fins, clock complement} 620 3595 0 0 0.12 0.12 {}
C {pfet.sym} 1020 3550 0 0 {name=NECIP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 3520 0 1 {name=l353 lab=ECKI}
C {lab_pin.sym} 1000 3550 0 0 {name=l354 lab=ECKB}
C {lab_pin.sym} 1040 3580 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 1040 3550 0 1 {name=l356 lab=VDD}
T {2 fins, true clock} 960 3595 0 0 0.12 0.12 {}
C {nfet.sym} 1360 3550 0 0 {name=NECIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 3520 0 1 {name=l357 lab=ECKI}
C {lab_pin.sym} 1340 3550 0 0 {name=l358 lab=ECKB}
C {lab_pin.sym} 1380 3580 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 1380 3550 0 1 {name=l360 lab=VSS}
T {2 fins, true clock} 1300 3595 0 0 0.12 0.12 {}
C {pfet.sym} 0 3750 0 0 {name=NEMIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3720 0 1 {name=l361 lab=EMIPX}
C {lab_pin.sym} -20 3750 0 0 {name=l362 lab=FBD}
C {lab_pin.sym} 20 3780 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 20 3750 0 1 {name=l364 lab=VDD}
T {2 fins, master input} -60 3795 0 0 0.12 0.12 {}
C {pfet.sym} 340 3750 0 0 {name=NEMIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 3720 0 1 {name=l365 lab=EM}
C {lab_pin.sym} 320 3750 0 0 {name=l366 lab=ECKI}
C {lab_pin.sym} 360 3780 0 1 {name=l367 lab=EMIPX}
C {lab_pin.sym} 360 3750 0 1 {name=l368 lab=VDD}
T {2 fins, master input} 280 3795 0 0 0.12 0.12 {}
C {nfet.sym} 680 3750 0 0 {name=NEMIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 3720 0 1 {name=l369 lab=EM}
C {lab_pin.sym} 660 3750 0 0 {name=l370 lab=ECKB}
C {lab_pin.sym} 700 3780 0 1 {name=l371 lab=EMINX}
C {lab_pin.sym} 700 3750 0 1 {name=l372 lab=VSS}
T {2 fins, master input} 620 3795 0 0 0.12 0.12 {}
C {nfet.sym} 1020 3750 0 0 {name=NEMIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 3720 0 1 {name=l373 lab=EMINX}
C {lab_pin.sym} 1000 3750 0 0 {name=l374 lab=FBD}
C {lab_pin.sym} 1040 3780 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 1040 3750 0 1 {name=l376 lab=VSS}
T {2 fins, master input} 960 3795 0 0 0.12 0.12 {}
C {pfet.sym} 1360 3750 0 0 {name=NEMBP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 3720 0 1 {name=l377 lab=EMB}
C {lab_pin.sym} 1340 3750 0 0 {name=l378 lab=EM}
C {lab_pin.sym} 1380 3780 0 1 {name=l379 lab=VDD}
C {lab_pin.sym} 1380 3750 0 1 {name=l380 lab=VDD}
T {keeper, minimum} 1300 3795 0 0 0.12 0.12 {}
C {nfet.sym} 0 3950 0 0 {name=NEMBN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3920 0 1 {name=l381 lab=EMB}
C {lab_pin.sym} -20 3950 0 0 {name=l382 lab=EM}
C {lab_pin.sym} 20 3980 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 20 3950 0 1 {name=l384 lab=VSS}
T {keeper, minimum} -60 3995 0 0 0.12 0.12 {}
C {pfet.sym} 340 3950 0 0 {name=NEMFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 3920 0 1 {name=l385 lab=EMFPX}
C {lab_pin.sym} 320 3950 0 0 {name=l386 lab=EMB}
C {lab_pin.sym} 360 3980 0 1 {name=l387 lab=VDD}
C {lab_pin.sym} 360 3950 0 1 {name=l388 lab=VDD}
T {feedback, minimum} 280 3995 0 0 0.12 0.12 {}
C {pfet.sym} 680 3950 0 0 {name=NEMFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 3920 0 1 {name=l389 lab=EM}
C {lab_pin.sym} 660 3950 0 0 {name=l390 lab=ECKB}
C {lab_pin.sym} 700 3980 0 1 {name=l391 lab=EMFPX}
C {lab_pin.sym} 700 3950 0 1 {name=l392 lab=VDD}
T {feedback, minimum} 620 3995 0 0 0.12 0.12 {}
C {nfet.sym} 1020 3950 0 0 {name=NEMFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 3920 0 1 {name=l393 lab=EM}
C {lab_pin.sym} 1000 3950 0 0 {name=l394 lab=ECKI}
C {lab_pin.sym} 1040 3980 0 1 {name=l395 lab=EMFNX}
C {lab_pin.sym} 1040 3950 0 1 {name=l396 lab=VSS}
T {feedback, minimum} 960 3995 0 0 0.12 0.12 {}
C {nfet.sym} 1360 3950 0 0 {name=NEMFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 3920 0 1 {name=l397 lab=EMFNX}
C {lab_pin.sym} 1340 3950 0 0 {name=l398 lab=EMB}
C {lab_pin.sym} 1380 3980 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 1380 3950 0 1 {name=l400 lab=VSS}
T {feedback, minimum} 1300 3995 0 0 0.12 0.12 {}
C {pfet.sym} 0 4150 0 0 {name=NESIP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4120 0 1 {name=l401 lab=ESIPX}
C {lab_pin.sym} -20 4150 0 0 {name=l402 lab=EM}
C {lab_pin.sym} 20 4180 0 1 {name=l403 lab=VDD}
C {lab_pin.sym} 20 4150 0 1 {name=l404 lab=VDD}
T {2 fins, slave input} -60 4195 0 0 0.12 0.12 {}
C {pfet.sym} 340 4150 0 0 {name=NESIP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 4120 0 1 {name=l405 lab=ES}
C {lab_pin.sym} 320 4150 0 0 {name=l406 lab=ECKB}
C {lab_pin.sym} 360 4180 0 1 {name=l407 lab=ESIPX}
C {lab_pin.sym} 360 4150 0 1 {name=l408 lab=VDD}
T {2 fins, slave input} 280 4195 0 0 0.12 0.12 {}
C {nfet.sym} 680 4150 0 0 {name=NESIN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 4120 0 1 {name=l409 lab=ES}
C {lab_pin.sym} 660 4150 0 0 {name=l410 lab=ECKI}
C {lab_pin.sym} 700 4180 0 1 {name=l411 lab=ESINX}
C {lab_pin.sym} 700 4150 0 1 {name=l412 lab=VSS}
T {2 fins, slave input} 620 4195 0 0 0.12 0.12 {}
C {nfet.sym} 1020 4150 0 0 {name=NESIN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 4120 0 1 {name=l413 lab=ESINX}
C {lab_pin.sym} 1000 4150 0 0 {name=l414 lab=EM}
C {lab_pin.sym} 1040 4180 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 1040 4150 0 1 {name=l416 lab=VSS}
T {2 fins, slave input} 960 4195 0 0 0.12 0.12 {}
C {pfet.sym} 1360 4150 0 0 {name=NESBP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 4120 0 1 {name=l417 lab=EARLYSB}
C {lab_pin.sym} 1340 4150 0 0 {name=l418 lab=ES}
C {lab_pin.sym} 1380 4180 0 1 {name=l419 lab=VDD}
C {lab_pin.sym} 1380 4150 0 1 {name=l420 lab=VDD}
T {2 fins, drives QB and feedback} 1300 4195 0 0 0.12 0.12 {}
C {nfet.sym} 0 4350 0 0 {name=NESBN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4320 0 1 {name=l421 lab=EARLYSB}
C {lab_pin.sym} -20 4350 0 0 {name=l422 lab=ES}
C {lab_pin.sym} 20 4380 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 20 4350 0 1 {name=l424 lab=VSS}
T {2 fins, drives QB and feedback} -60 4395 0 0 0.12 0.12 {}
C {pfet.sym} 340 4350 0 0 {name=NESFP1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 4320 0 1 {name=l425 lab=ESFPX}
C {lab_pin.sym} 320 4350 0 0 {name=l426 lab=EARLYSB}
C {lab_pin.sym} 360 4380 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 360 4350 0 1 {name=l428 lab=VDD}
T {feedback, minimum} 280 4395 0 0 0.12 0.12 {}
C {pfet.sym} 680 4350 0 0 {name=NESFP2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 4320 0 1 {name=l429 lab=ES}
C {lab_pin.sym} 660 4350 0 0 {name=l430 lab=ECKI}
C {lab_pin.sym} 700 4380 0 1 {name=l431 lab=ESFPX}
C {lab_pin.sym} 700 4350 0 1 {name=l432 lab=VDD}
T {feedback, minimum} 620 4395 0 0 0.12 0.12 {}
C {nfet.sym} 1020 4350 0 0 {name=NESFN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 4320 0 1 {name=l433 lab=ES}
C {lab_pin.sym} 1000 4350 0 0 {name=l434 lab=ECKB}
C {lab_pin.sym} 1040 4380 0 1 {name=l435 lab=ESFNX}
C {lab_pin.sym} 1040 4350 0 1 {name=l436 lab=VSS}
T {feedback, minimum} 960 4395 0 0 0.12 0.12 {}
C {nfet.sym} 1360 4350 0 0 {name=NESFN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1380 4320 0 1 {name=l437 lab=ESFNX}
C {lab_pin.sym} 1340 4350 0 0 {name=l438 lab=EARLYSB}
C {lab_pin.sym} 1380 4380 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 1380 4350 0 1 {name=l440 lab=VSS}
T {feedback, minimum} 1300 4395 0 0 0.12 0.12 {}
C {pfet.sym} 0 4550 0 0 {name=NEQP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4520 0 1 {name=l441 lab=EARLYS}
C {lab_pin.sym} -20 4550 0 0 {name=l442 lab=EARLYSB}
C {lab_pin.sym} 20 4580 0 1 {name=l443 lab=VDD}
C {lab_pin.sym} 20 4550 0 1 {name=l444 lab=VDD}
T {2 fins, output} -60 4595 0 0 0.12 0.12 {}
C {nfet.sym} 340 4550 0 0 {name=NEQN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 4520 0 1 {name=l445 lab=EARLYS}
C {lab_pin.sym} 320 4550 0 0 {name=l446 lab=EARLYSB}
C {lab_pin.sym} 360 4580 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 360 4550 0 1 {name=l448 lab=VSS}
T {2 fins, output} 280 4595 0 0 0.12 0.12 {}
T {INWIN = LATE and not EARLYS} -40 4710 0 0 0.25 0.25 {}
C {pfet.sym} 0 4830 0 0 {name=NWP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4800 0 1 {name=l449 lab=WX}
C {lab_pin.sym} -20 4830 0 0 {name=l450 lab=LATEB}
C {lab_pin.sym} 20 4860 0 1 {name=l451 lab=VDD}
C {lab_pin.sym} 20 4830 0 1 {name=l452 lab=VDD}
T {2 fins, stack of two} -60 4875 0 0 0.12 0.12 {}
C {pfet.sym} 340 4830 0 0 {name=NWP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 4800 0 1 {name=l453 lab=INWIN}
C {lab_pin.sym} 320 4830 0 0 {name=l454 lab=EARLYS}
C {lab_pin.sym} 360 4860 0 1 {name=l455 lab=WX}
C {lab_pin.sym} 360 4830 0 1 {name=l456 lab=VDD}
T {2 fins, stack of two} 280 4875 0 0 0.12 0.12 {}
C {nfet.sym} 680 4830 0 0 {name=NWN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 4800 0 1 {name=l457 lab=INWIN}
C {lab_pin.sym} 660 4830 0 0 {name=l458 lab=LATEB}
C {lab_pin.sym} 700 4860 0 1 {name=l459 lab=VSS}
C {lab_pin.sym} 700 4830 0 1 {name=l460 lab=VSS}
T {minimum} 620 4875 0 0 0.12 0.12 {}
C {nfet.sym} 1020 4830 0 0 {name=NWN2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 4800 0 1 {name=l461 lab=INWIN}
C {lab_pin.sym} 1000 4830 0 0 {name=l462 lab=EARLYS}
C {lab_pin.sym} 1040 4860 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 1040 4830 0 1 {name=l464 lab=VSS}
T {minimum} 960 4875 0 0 0.12 0.12 {}
T {wire load on every local net} -40 4990 0 0 0.25 0.25 {}
C {capa.sym} 0 5110 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5080 0 1 {name=l465 lab=CCKB}
C {lab_pin.sym} 0 5140 0 1 {name=l466 lab=VSS}
C {capa.sym} 200 5110 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5080 0 1 {name=l467 lab=CCKI}
C {lab_pin.sym} 200 5140 0 1 {name=l468 lab=VSS}
C {capa.sym} 400 5110 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5080 0 1 {name=l469 lab=EARLYB}
C {lab_pin.sym} 400 5140 0 1 {name=l470 lab=VSS}
C {capa.sym} 600 5110 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5080 0 1 {name=l471 lab=EARLYS}
C {lab_pin.sym} 600 5140 0 1 {name=l472 lab=VSS}
C {capa.sym} 800 5110 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5080 0 1 {name=l473 lab=EARLYSB}
C {lab_pin.sym} 800 5140 0 1 {name=l474 lab=VSS}
C {capa.sym} 1000 5110 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5080 0 1 {name=l475 lab=ECKB}
C {lab_pin.sym} 1000 5140 0 1 {name=l476 lab=VSS}
C {capa.sym} 1200 5110 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5080 0 1 {name=l477 lab=ECKI}
C {lab_pin.sym} 1200 5140 0 1 {name=l478 lab=VSS}
C {capa.sym} 1400 5110 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5080 0 1 {name=l479 lab=EM}
C {lab_pin.sym} 1400 5140 0 1 {name=l480 lab=VSS}
C {capa.sym} 0 5310 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5280 0 1 {name=l481 lab=EMB}
C {lab_pin.sym} 0 5340 0 1 {name=l482 lab=VSS}
C {capa.sym} 200 5310 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5280 0 1 {name=l483 lab=EMFNX}
C {lab_pin.sym} 200 5340 0 1 {name=l484 lab=VSS}
C {capa.sym} 400 5310 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5280 0 1 {name=l485 lab=EMFPX}
C {lab_pin.sym} 400 5340 0 1 {name=l486 lab=VSS}
C {capa.sym} 600 5310 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5280 0 1 {name=l487 lab=EMINX}
C {lab_pin.sym} 600 5340 0 1 {name=l488 lab=VSS}
C {capa.sym} 800 5310 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5280 0 1 {name=l489 lab=EMIPX}
C {lab_pin.sym} 800 5340 0 1 {name=l490 lab=VSS}
C {capa.sym} 1000 5310 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5280 0 1 {name=l491 lab=ES}
C {lab_pin.sym} 1000 5340 0 1 {name=l492 lab=VSS}
C {capa.sym} 1200 5310 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5280 0 1 {name=l493 lab=ESFNX}
C {lab_pin.sym} 1200 5340 0 1 {name=l494 lab=VSS}
C {capa.sym} 1400 5310 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5280 0 1 {name=l495 lab=ESFPX}
C {lab_pin.sym} 1400 5340 0 1 {name=l496 lab=VSS}
C {capa.sym} 0 5510 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5480 0 1 {name=l497 lab=ESINX}
C {lab_pin.sym} 0 5540 0 1 {name=l498 lab=VSS}
C {capa.sym} 200 5510 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5480 0 1 {name=l499 lab=ESIPX}
C {lab_pin.sym} 200 5540 0 1 {name=l500 lab=VSS}
C {capa.sym} 400 5510 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5480 0 1 {name=l501 lab=FBD}
C {lab_pin.sym} 400 5540 0 1 {name=l502 lab=VSS}
C {capa.sym} 600 5510 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5480 0 1 {name=l503 lab=FD1}
C {lab_pin.sym} 600 5540 0 1 {name=l504 lab=VSS}
C {capa.sym} 800 5510 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5480 0 1 {name=l505 lab=FM}
C {lab_pin.sym} 800 5540 0 1 {name=l506 lab=VSS}
C {capa.sym} 1000 5510 0 0 {name=CW22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5480 0 1 {name=l507 lab=FMB}
C {lab_pin.sym} 1000 5540 0 1 {name=l508 lab=VSS}
C {capa.sym} 1200 5510 0 0 {name=CW23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5480 0 1 {name=l509 lab=FMFNX}
C {lab_pin.sym} 1200 5540 0 1 {name=l510 lab=VSS}
C {capa.sym} 1400 5510 0 0 {name=CW24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5480 0 1 {name=l511 lab=FMFPX}
C {lab_pin.sym} 1400 5540 0 1 {name=l512 lab=VSS}
C {capa.sym} 0 5710 0 0 {name=CW25 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5680 0 1 {name=l513 lab=FMINX}
C {lab_pin.sym} 0 5740 0 1 {name=l514 lab=VSS}
C {capa.sym} 200 5710 0 0 {name=CW26 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5680 0 1 {name=l515 lab=FMIPX}
C {lab_pin.sym} 200 5740 0 1 {name=l516 lab=VSS}
C {capa.sym} 400 5710 0 0 {name=CW27 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5680 0 1 {name=l517 lab=FS}
C {lab_pin.sym} 400 5740 0 1 {name=l518 lab=VSS}
C {capa.sym} 600 5710 0 0 {name=CW28 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5680 0 1 {name=l519 lab=FSFNX}
C {lab_pin.sym} 600 5740 0 1 {name=l520 lab=VSS}
C {capa.sym} 800 5710 0 0 {name=CW29 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5680 0 1 {name=l521 lab=FSFPX}
C {lab_pin.sym} 800 5740 0 1 {name=l522 lab=VSS}
C {capa.sym} 1000 5710 0 0 {name=CW30 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5680 0 1 {name=l523 lab=FSINX}
C {lab_pin.sym} 1000 5740 0 1 {name=l524 lab=VSS}
C {capa.sym} 1200 5710 0 0 {name=CW31 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5680 0 1 {name=l525 lab=FSIPX}
C {lab_pin.sym} 1200 5740 0 1 {name=l526 lab=VSS}
C {capa.sym} 1400 5710 0 0 {name=CW32 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5680 0 1 {name=l527 lab=HALFEARLYB}
C {lab_pin.sym} 1400 5740 0 1 {name=l528 lab=VSS}
C {capa.sym} 0 5910 0 0 {name=CW33 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5880 0 1 {name=l529 lab=HM}
C {lab_pin.sym} 0 5940 0 1 {name=l530 lab=VSS}
C {capa.sym} 200 5910 0 0 {name=CW34 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 5880 0 1 {name=l531 lab=HMB}
C {lab_pin.sym} 200 5940 0 1 {name=l532 lab=VSS}
C {capa.sym} 400 5910 0 0 {name=CW35 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 5880 0 1 {name=l533 lab=HMFNX}
C {lab_pin.sym} 400 5940 0 1 {name=l534 lab=VSS}
C {capa.sym} 600 5910 0 0 {name=CW36 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 5880 0 1 {name=l535 lab=HMFPX}
C {lab_pin.sym} 600 5940 0 1 {name=l536 lab=VSS}
C {capa.sym} 800 5910 0 0 {name=CW37 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 5880 0 1 {name=l537 lab=HMINX}
C {lab_pin.sym} 800 5940 0 1 {name=l538 lab=VSS}
C {capa.sym} 1000 5910 0 0 {name=CW38 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 5880 0 1 {name=l539 lab=HMIPX}
C {lab_pin.sym} 1000 5940 0 1 {name=l540 lab=VSS}
C {capa.sym} 1200 5910 0 0 {name=CW39 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 5880 0 1 {name=l541 lab=HS}
C {lab_pin.sym} 1200 5940 0 1 {name=l542 lab=VSS}
C {capa.sym} 1400 5910 0 0 {name=CW40 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5880 0 1 {name=l543 lab=HSFNX}
C {lab_pin.sym} 1400 5940 0 1 {name=l544 lab=VSS}
C {capa.sym} 0 6110 0 0 {name=CW41 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 6080 0 1 {name=l545 lab=HSFPX}
C {lab_pin.sym} 0 6140 0 1 {name=l546 lab=VSS}
C {capa.sym} 200 6110 0 0 {name=CW42 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 6080 0 1 {name=l547 lab=HSINX}
C {lab_pin.sym} 200 6140 0 1 {name=l548 lab=VSS}
C {capa.sym} 400 6110 0 0 {name=CW43 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 6080 0 1 {name=l549 lab=HSIPX}
C {lab_pin.sym} 400 6140 0 1 {name=l550 lab=VSS}
C {capa.sym} 600 6110 0 0 {name=CW44 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 6080 0 1 {name=l551 lab=LATE}
C {lab_pin.sym} 600 6140 0 1 {name=l552 lab=VSS}
C {capa.sym} 800 6110 0 0 {name=CW45 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 6080 0 1 {name=l553 lab=LATEB}
C {lab_pin.sym} 800 6140 0 1 {name=l554 lab=VSS}
C {capa.sym} 1000 6110 0 0 {name=CW46 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 6080 0 1 {name=l555 lab=LCKB}
C {lab_pin.sym} 1000 6140 0 1 {name=l556 lab=VSS}
C {capa.sym} 1200 6110 0 0 {name=CW47 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 6080 0 1 {name=l557 lab=LCKI}
C {lab_pin.sym} 1200 6140 0 1 {name=l558 lab=VSS}
C {capa.sym} 1400 6110 0 0 {name=CW48 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 6080 0 1 {name=l559 lab=LM}
C {lab_pin.sym} 1400 6140 0 1 {name=l560 lab=VSS}
C {capa.sym} 0 6310 0 0 {name=CW49 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 6280 0 1 {name=l561 lab=LMB}
C {lab_pin.sym} 0 6340 0 1 {name=l562 lab=VSS}
C {capa.sym} 200 6310 0 0 {name=CW50 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 6280 0 1 {name=l563 lab=LMFNX}
C {lab_pin.sym} 200 6340 0 1 {name=l564 lab=VSS}
C {capa.sym} 400 6310 0 0 {name=CW51 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 6280 0 1 {name=l565 lab=LMFPX}
C {lab_pin.sym} 400 6340 0 1 {name=l566 lab=VSS}
C {capa.sym} 600 6310 0 0 {name=CW52 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 6280 0 1 {name=l567 lab=LMINX}
C {lab_pin.sym} 600 6340 0 1 {name=l568 lab=VSS}
C {capa.sym} 800 6310 0 0 {name=CW53 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 6280 0 1 {name=l569 lab=LMIPX}
C {lab_pin.sym} 800 6340 0 1 {name=l570 lab=VSS}
C {capa.sym} 1000 6310 0 0 {name=CW54 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 6280 0 1 {name=l571 lab=LS}
C {lab_pin.sym} 1000 6340 0 1 {name=l572 lab=VSS}
C {capa.sym} 1200 6310 0 0 {name=CW55 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 6280 0 1 {name=l573 lab=LSFNX}
C {lab_pin.sym} 1200 6340 0 1 {name=l574 lab=VSS}
C {capa.sym} 1400 6310 0 0 {name=CW56 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 6280 0 1 {name=l575 lab=LSFPX}
C {lab_pin.sym} 1400 6340 0 1 {name=l576 lab=VSS}
C {capa.sym} 0 6510 0 0 {name=CW57 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 6480 0 1 {name=l577 lab=LSINX}
C {lab_pin.sym} 0 6540 0 1 {name=l578 lab=VSS}
C {capa.sym} 200 6510 0 0 {name=CW58 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 6480 0 1 {name=l579 lab=LSIPX}
C {lab_pin.sym} 200 6540 0 1 {name=l580 lab=VSS}
C {capa.sym} 400 6510 0 0 {name=CW59 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 6480 0 1 {name=l581 lab=RC1}
C {lab_pin.sym} 400 6540 0 1 {name=l582 lab=VSS}
C {capa.sym} 600 6510 0 0 {name=CW60 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 6480 0 1 {name=l583 lab=RD1}
C {lab_pin.sym} 600 6540 0 1 {name=l584 lab=VSS}
C {capa.sym} 800 6510 0 0 {name=CW61 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 6480 0 1 {name=l585 lab=REFTC}
C {lab_pin.sym} 800 6540 0 1 {name=l586 lab=VSS}
C {capa.sym} 1000 6510 0 0 {name=CW62 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 6480 0 1 {name=l587 lab=REFTD}
C {lab_pin.sym} 1000 6540 0 1 {name=l588 lab=VSS}
C {capa.sym} 1200 6510 0 0 {name=CW63 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 6480 0 1 {name=l589 lab=WX}
C {lab_pin.sym} 1200 6540 0 1 {name=l590 lab=VSS}
