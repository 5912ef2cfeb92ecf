v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutymon   RC duty-cycle monitor, window comparator} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=CLKOUT}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=CLKOUTB}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=TEST0}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=TEST1}
C {opin.sym} -400 -600 0 0 {name=p6 lab=DUTYHI}
C {opin.sym} -400 -560 0 0 {name=p7 lab=DUTYLO}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=VSS}
T {averaging, ratio taps, self-test injection} -400 -380 0 0 0.25 0.25 {}
C {res.sym} -400 -280 0 0 {name=RMEANT value="\{250k*rscale\}"}
C {lab_pin.sym} -400 -310 0 1 {name=l1 lab=CLKOUT}
C {lab_pin.sym} -400 -250 0 1 {name=l2 lab=MEAN_TRUE}
T {R times C = 12.5 ns; 250k keeps the clock load negligible} -370 -290 0 0 0.15 0.15 {}
C {res.sym} -400 -120 0 0 {name=RMEANC value="\{250k*rscale\}"}
C {lab_pin.sym} -400 -150 0 1 {name=l3 lab=CLKOUTB}
C {lab_pin.sym} -400 -90 0 1 {name=l4 lab=MEAN_COMPLEMENT}
T {matches RMEANT} -370 -130 0 0 0.15 0.15 {}
C {capa.sym} -100 -280 0 0 {name=CMEANT value="\{50f*cscale\}"}
C {lab_pin.sym} -100 -310 0 1 {name=l5 lab=MEAN_TRUE}
C {lab_pin.sym} -100 -250 0 1 {name=l6 lab=VSS}
T {tau 10 ns with 250k||1M: flags settle within 50 ns at ss} -70 -290 0 0 0.15 0.15 {}
C {capa.sym} -100 -120 0 0 {name=CMEANC value="\{50f*cscale\}"}
C {lab_pin.sym} -100 -150 0 1 {name=l7 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} -100 -90 0 1 {name=l8 lab=VSS}
T {matches CMEANT} -70 -130 0 0 0.15 0.15 {}
C {res.sym} -400 40 0 0 {name=RTAPTU value="\{113.2k*rscale\}"}
C {lab_pin.sym} -400 10 0 1 {name=l9 lab=MEAN_TRUE}
C {lab_pin.sym} -400 70 0 1 {name=l10 lab=TAP_TRUE}
T {tap at 1-k = 0.8868 of the mean: trips at 1/(2-k) = 53 %} -370 30 0 0 0.15 0.15 {}
C {res.sym} -400 200 0 0 {name=RTAPTL value="\{886.8k*rscale\}"}
C {lab_pin.sym} -400 170 0 1 {name=l11 lab=TAP_TRUE}
C {lab_pin.sym} -400 230 0 1 {name=l12 lab=DIVIDER_FOOT}
T {divider 1M = 4 x RMEANT: inputs at 0.8 of the mean, 0.28 V} -370 190 0 0 0.15 0.15 {}
C {res.sym} -100 40 0 0 {name=RTAPCU value="\{113.2k*rscale\}"}
C {lab_pin.sym} -100 10 0 1 {name=l13 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} -100 70 0 1 {name=l14 lab=TAP_COMPLEMENT}
T {matches RTAPTU: trips at 47 %} -70 30 0 0 0.15 0.15 {}
C {res.sym} -100 200 0 0 {name=RTAPCL value="\{886.8k*rscale\}"}
C {lab_pin.sym} -100 170 0 1 {name=l15 lab=TAP_COMPLEMENT}
C {lab_pin.sym} -100 230 0 1 {name=l16 lab=DIVIDER_FOOT}
T {matches RTAPTL} -70 190 0 0 0.15 0.15 {}
C {res.sym} -400 360 0 0 {name=RINJH value="\{400k*rscale\}"}
C {lab_pin.sym} -400 330 0 1 {name=l17 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} -400 390 0 1 {name=l18 lab=INJECT_HIGH}
T {TEST0: 1M||400k scales the complement mean by 2/3, both trips move 10 % down} -370 350 0 0 0.15 0.15 {}
C {res.sym} -100 360 0 0 {name=RINJL value="\{400k*rscale\}"}
C {lab_pin.sym} -100 330 0 1 {name=l19 lab=MEAN_TRUE}
C {lab_pin.sym} -100 390 0 1 {name=l20 lab=INJECT_LOW}
T {TEST1: as RINJH on the true mean, trips move 10 % up} -70 350 0 0 0.15 0.15 {}
C {nfet.sym} -400 520 0 0 {name=NINJH model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -380 490 0 1 {name=l21 lab=INJECT_HIGH}
C {lab_pin.sym} -420 520 0 0 {name=l22 lab=TEST0}
C {lab_pin.sym} -380 550 0 1 {name=l23 lab=DIVIDER_FOOT}
C {lab_pin.sym} -380 520 0 1 {name=l24 lab=VSS}
T {2 fins: on-resistance 1 % of RINJH} -330 480 0 0 0.15 0.15 {}
C {nfet.sym} -100 520 0 0 {name=NINJL model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 490 0 1 {name=l25 lab=INJECT_LOW}
C {lab_pin.sym} -120 520 0 0 {name=l26 lab=TEST1}
C {lab_pin.sym} -80 550 0 1 {name=l27 lab=DIVIDER_FOOT}
C {lab_pin.sym} -80 520 0 1 {name=l28 lab=VSS}
T {as NINJH} -30 480 0 0 0.15 0.15 {}
C {nfet.sym} -400 680 0 0 {name=NFOOT model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -380 650 0 1 {name=l29 lab=DIVIDER_FOOT}
C {lab_pin.sym} -420 680 0 0 {name=l30 lab=EN}
C {lab_pin.sym} -380 710 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -380 680 0 1 {name=l32 lab=VSS}
T {4 fins, shared by both dividers so its drop is common; off with EN=0} -330 640 0 0 0.15 0.15 {}
T {bias and enable} 400 -380 0 0 0.25 0.25 {}
C {pfet.sym} 400 -280 0 0 {name=NPBIAS model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 420 -310 0 1 {name=l33 lab=PBIAS}
C {lab_pin.sym} 380 -280 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 420 -250 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 420 -280 0 1 {name=l36 lab=VDD}
T {reference diode; 60n like the mirrors it feeds} 470 -320 0 0 0.15 0.15 {}
C {res.sym} 420 -140 0 0 {name=RBIAS value="\{150k*rscale\}"}
C {lab_pin.sym} 420 -170 0 1 {name=l37 lab=PBIAS}
C {lab_pin.sym} 420 -110 0 1 {name=l38 lab=BIAS_FOOT}
T {(VDD - 0.37 V) / 150k = 2.2 uA at tt} 450 -150 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=NBIASEN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l39 lab=BIAS_FOOT}
C {lab_pin.sym} 380 0 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 420 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l42 lab=VSS}
T {reference switch; 1 fin is 1 % of RBIAS} 470 -40 0 0 0.15 0.15 {}
C {pfet.sym} 400 160 0 0 {name=NPBIASOFF model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 130 0 1 {name=l43 lab=PBIAS}
C {lab_pin.sym} 380 160 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 420 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 420 160 0 1 {name=l46 lab=VDD}
T {holds PBIAS at VDD with EN=0: every mirror off} 470 120 0 0 0.15 0.15 {}
C {pfet.sym} 400 320 0 0 {name=NPENB model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 290 0 1 {name=l47 lab=EN_B}
C {lab_pin.sym} 380 320 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 420 350 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 420 320 0 1 {name=l50 lab=VDD}
T {minimum inverter} 470 280 0 0 0.15 0.15 {}
C {nfet.sym} 400 480 0 0 {name=NENB model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 450 0 1 {name=l51 lab=EN_B}
C {lab_pin.sym} 380 480 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 420 510 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l54 lab=VSS}
T {minimum inverter} 470 440 0 0 0.15 0.15 {}
T {DUTYHI: scaled true mean against complement mean} 900 -380 0 0 0.25 0.25 {}
C {pfet.sym} 900 -280 0 0 {name=NHTAIL1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 920 -310 0 1 {name=l55 lab=HIGH_TAIL}
C {lab_pin.sym} 880 -280 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 920 -250 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 920 -280 0 1 {name=l58 lab=VDD}
T {tail 9 uA in two, 4 x reference} 970 -320 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -280 0 0 {name=NHTAIL2 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1220 -310 0 1 {name=l59 lab=HIGH_TAIL}
C {lab_pin.sym} 1180 -280 0 0 {name=l60 lab=PBIAS}
C {lab_pin.sym} 1220 -250 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 -280 0 1 {name=l62 lab=VDD}
T {as NHTAIL1} 1270 -320 0 0 0.15 0.15 {}
C {pfet.sym} 900 -120 0 0 {name=NHINP1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 920 -150 0 1 {name=l63 lab=HIGH_MIRROR}
C {lab_pin.sym} 880 -120 0 0 {name=l64 lab=TAP_TRUE}
C {lab_pin.sym} 920 -90 0 1 {name=l65 lab=HIGH_TAIL}
C {lab_pin.sym} 920 -120 0 1 {name=l66 lab=VDD}
T {eight of four 1-fin instances a side: 32 fins hold the pair's offset sigma to 0.28 % duty; slvt for the 0.28 V input level} 970 -160 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -120 0 0 {name=NHINP2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1220 -150 0 1 {name=l67 lab=HIGH_MIRROR}
C {lab_pin.sym} 1180 -120 0 0 {name=l68 lab=TAP_TRUE}
C {lab_pin.sym} 1220 -90 0 1 {name=l69 lab=HIGH_TAIL}
C {lab_pin.sym} 1220 -120 0 1 {name=l70 lab=VDD}
T {as NHINP1} 1270 -160 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -120 0 0 {name=NHINP3 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1520 -150 0 1 {name=l71 lab=HIGH_MIRROR}
C {lab_pin.sym} 1480 -120 0 0 {name=l72 lab=TAP_TRUE}
C {lab_pin.sym} 1520 -90 0 1 {name=l73 lab=HIGH_TAIL}
C {lab_pin.sym} 1520 -120 0 1 {name=l74 lab=VDD}
T {as NHINP1} 1570 -160 0 0 0.15 0.15 {}
C {pfet.sym} 1800 -120 0 0 {name=NHINP4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1820 -150 0 1 {name=l75 lab=HIGH_MIRROR}
C {lab_pin.sym} 1780 -120 0 0 {name=l76 lab=TAP_TRUE}
C {lab_pin.sym} 1820 -90 0 1 {name=l77 lab=HIGH_TAIL}
C {lab_pin.sym} 1820 -120 0 1 {name=l78 lab=VDD}
T {as NHINP1} 1870 -160 0 0 0.15 0.15 {}
C {pfet.sym} 2100 -120 0 0 {name=NHINP5 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2120 -150 0 1 {name=l79 lab=HIGH_MIRROR}
C {lab_pin.sym} 2080 -120 0 0 {name=l80 lab=TAP_TRUE}
C {lab_pin.sym} 2120 -90 0 1 {name=l81 lab=HIGH_TAIL}
C {lab_pin.sym} 2120 -120 0 1 {name=l82 lab=VDD}
T {as NHINP1} 2170 -160 0 0 0.15 0.15 {}
C {pfet.sym} 2400 -120 0 0 {name=NHINP6 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2420 -150 0 1 {name=l83 lab=HIGH_MIRROR}
C {lab_pin.sym} 2380 -120 0 0 {name=l84 lab=TAP_TRUE}
C {lab_pin.sym} 2420 -90 0 1 {name=l85 lab=HIGH_TAIL}
C {lab_pin.sym} 2420 -120 0 1 {name=l86 lab=VDD}
T {as NHINP1} 2470 -160 0 0 0.15 0.15 {}
C {pfet.sym} 2700 -120 0 0 {name=NHINP7 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2720 -150 0 1 {name=l87 lab=HIGH_MIRROR}
C {lab_pin.sym} 2680 -120 0 0 {name=l88 lab=TAP_TRUE}
C {lab_pin.sym} 2720 -90 0 1 {name=l89 lab=HIGH_TAIL}
C {lab_pin.sym} 2720 -120 0 1 {name=l90 lab=VDD}
T {as NHINP1} 2770 -160 0 0 0.15 0.15 {}
C {pfet.sym} 3000 -120 0 0 {name=NHINP8 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3020 -150 0 1 {name=l91 lab=HIGH_MIRROR}
C {lab_pin.sym} 2980 -120 0 0 {name=l92 lab=TAP_TRUE}
C {lab_pin.sym} 3020 -90 0 1 {name=l93 lab=HIGH_TAIL}
C {lab_pin.sym} 3020 -120 0 1 {name=l94 lab=VDD}
T {as NHINP1} 3070 -160 0 0 0.15 0.15 {}
C {pfet.sym} 900 40 0 0 {name=NHINM1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 920 10 0 1 {name=l95 lab=HIGH_STAGE1}
C {lab_pin.sym} 880 40 0 0 {name=l96 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 920 70 0 1 {name=l97 lab=HIGH_TAIL}
C {lab_pin.sym} 920 40 0 1 {name=l98 lab=VDD}
T {matches the plus side} 970 0 0 0 0.15 0.15 {}
C {pfet.sym} 1200 40 0 0 {name=NHINM2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1220 10 0 1 {name=l99 lab=HIGH_STAGE1}
C {lab_pin.sym} 1180 40 0 0 {name=l100 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 1220 70 0 1 {name=l101 lab=HIGH_TAIL}
C {lab_pin.sym} 1220 40 0 1 {name=l102 lab=VDD}
T {as NHINM1} 1270 0 0 0 0.15 0.15 {}
C {pfet.sym} 1500 40 0 0 {name=NHINM3 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1520 10 0 1 {name=l103 lab=HIGH_STAGE1}
C {lab_pin.sym} 1480 40 0 0 {name=l104 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 1520 70 0 1 {name=l105 lab=HIGH_TAIL}
C {lab_pin.sym} 1520 40 0 1 {name=l106 lab=VDD}
T {as NHINM1} 1570 0 0 0 0.15 0.15 {}
C {pfet.sym} 1800 40 0 0 {name=NHINM4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1820 10 0 1 {name=l107 lab=HIGH_STAGE1}
C {lab_pin.sym} 1780 40 0 0 {name=l108 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 1820 70 0 1 {name=l109 lab=HIGH_TAIL}
C {lab_pin.sym} 1820 40 0 1 {name=l110 lab=VDD}
T {as NHINM1} 1870 0 0 0 0.15 0.15 {}
C {pfet.sym} 2100 40 0 0 {name=NHINM5 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2120 10 0 1 {name=l111 lab=HIGH_STAGE1}
C {lab_pin.sym} 2080 40 0 0 {name=l112 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 2120 70 0 1 {name=l113 lab=HIGH_TAIL}
C {lab_pin.sym} 2120 40 0 1 {name=l114 lab=VDD}
T {as NHINM1} 2170 0 0 0 0.15 0.15 {}
C {pfet.sym} 2400 40 0 0 {name=NHINM6 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2420 10 0 1 {name=l115 lab=HIGH_STAGE1}
C {lab_pin.sym} 2380 40 0 0 {name=l116 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 2420 70 0 1 {name=l117 lab=HIGH_TAIL}
C {lab_pin.sym} 2420 40 0 1 {name=l118 lab=VDD}
T {as NHINM1} 2470 0 0 0 0.15 0.15 {}
C {pfet.sym} 2700 40 0 0 {name=NHINM7 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2720 10 0 1 {name=l119 lab=HIGH_STAGE1}
C {lab_pin.sym} 2680 40 0 0 {name=l120 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 2720 70 0 1 {name=l121 lab=HIGH_TAIL}
C {lab_pin.sym} 2720 40 0 1 {name=l122 lab=VDD}
T {as NHINM1} 2770 0 0 0 0.15 0.15 {}
C {pfet.sym} 3000 40 0 0 {name=NHINM8 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3020 10 0 1 {name=l123 lab=HIGH_STAGE1}
C {lab_pin.sym} 2980 40 0 0 {name=l124 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} 3020 70 0 1 {name=l125 lab=HIGH_TAIL}
C {lab_pin.sym} 3020 40 0 1 {name=l126 lab=VDD}
T {as NHINM1} 3070 0 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=NHLDD1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 920 170 0 1 {name=l127 lab=HIGH_MIRROR}
C {lab_pin.sym} 880 200 0 0 {name=l128 lab=HIGH_MIRROR}
C {lab_pin.sym} 920 230 0 1 {name=l129 lab=HIGH_MIRROR_FOOT}
C {lab_pin.sym} 920 200 0 1 {name=l130 lab=VSS}
T {load in four of four 1-fin instances, 0.28 uA/fin; slvt leaves the input pair its headroom at ss} 970 160 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=NHLDD2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1220 170 0 1 {name=l131 lab=HIGH_MIRROR}
C {lab_pin.sym} 1180 200 0 0 {name=l132 lab=HIGH_MIRROR}
C {lab_pin.sym} 1220 230 0 1 {name=l133 lab=HIGH_MIRROR_FOOT}
C {lab_pin.sym} 1220 200 0 1 {name=l134 lab=VSS}
T {as NHLDD1} 1270 160 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=NHLDD3 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1520 170 0 1 {name=l135 lab=HIGH_MIRROR}
C {lab_pin.sym} 1480 200 0 0 {name=l136 lab=HIGH_MIRROR}
C {lab_pin.sym} 1520 230 0 1 {name=l137 lab=HIGH_MIRROR_FOOT}
C {lab_pin.sym} 1520 200 0 1 {name=l138 lab=VSS}
T {as NHLDD1} 1570 160 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=NHLDD4 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1820 170 0 1 {name=l139 lab=HIGH_MIRROR}
C {lab_pin.sym} 1780 200 0 0 {name=l140 lab=HIGH_MIRROR}
C {lab_pin.sym} 1820 230 0 1 {name=l141 lab=HIGH_MIRROR_FOOT}
C {lab_pin.sym} 1820 200 0 1 {name=l142 lab=VSS}
T {as NHLDD1} 1870 160 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=NHLDM1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2120 170 0 1 {name=l143 lab=HIGH_STAGE1}
C {lab_pin.sym} 2080 200 0 0 {name=l144 lab=HIGH_MIRROR}
C {lab_pin.sym} 2120 230 0 1 {name=l145 lab=HIGH_STAGE1_FOOT}
C {lab_pin.sym} 2120 200 0 1 {name=l146 lab=VSS}
T {matches the diode side} 2170 160 0 0 0.15 0.15 {}
C {nfet.sym} 2400 200 0 0 {name=NHLDM2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2420 170 0 1 {name=l147 lab=HIGH_STAGE1}
C {lab_pin.sym} 2380 200 0 0 {name=l148 lab=HIGH_MIRROR}
C {lab_pin.sym} 2420 230 0 1 {name=l149 lab=HIGH_STAGE1_FOOT}
C {lab_pin.sym} 2420 200 0 1 {name=l150 lab=VSS}
T {as NHLDM1} 2470 160 0 0 0.15 0.15 {}
C {nfet.sym} 2700 200 0 0 {name=NHLDM3 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2720 170 0 1 {name=l151 lab=HIGH_STAGE1}
C {lab_pin.sym} 2680 200 0 0 {name=l152 lab=HIGH_MIRROR}
C {lab_pin.sym} 2720 230 0 1 {name=l153 lab=HIGH_STAGE1_FOOT}
C {lab_pin.sym} 2720 200 0 1 {name=l154 lab=VSS}
T {as NHLDM1} 2770 160 0 0 0.15 0.15 {}
C {nfet.sym} 3000 200 0 0 {name=NHLDM4 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3020 170 0 1 {name=l155 lab=HIGH_STAGE1}
C {lab_pin.sym} 2980 200 0 0 {name=l156 lab=HIGH_MIRROR}
C {lab_pin.sym} 3020 230 0 1 {name=l157 lab=HIGH_STAGE1_FOOT}
C {lab_pin.sym} 3020 200 0 1 {name=l158 lab=VSS}
T {as NHLDM1} 3070 160 0 0 0.15 0.15 {}
C {nfet.sym} 900 360 0 0 {name=NHGAIN1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 920 330 0 1 {name=l159 lab=HIGH_STAGE2}
C {lab_pin.sym} 880 360 0 0 {name=l160 lab=HIGH_STAGE1}
C {lab_pin.sym} 920 390 0 1 {name=l161 lab=HIGH_GAIN_FOOT}
C {lab_pin.sym} 920 360 0 1 {name=l162 lab=VSS}
T {the load's current density and foot drop: no systematic offset} 970 320 0 0 0.15 0.15 {}
C {nfet.sym} 1200 360 0 0 {name=NHGAIN2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1220 330 0 1 {name=l163 lab=HIGH_STAGE2}
C {lab_pin.sym} 1180 360 0 0 {name=l164 lab=HIGH_STAGE1}
C {lab_pin.sym} 1220 390 0 1 {name=l165 lab=HIGH_GAIN_FOOT}
C {lab_pin.sym} 1220 360 0 1 {name=l166 lab=VSS}
T {as NHGAIN1} 1270 320 0 0 0.15 0.15 {}
C {pfet.sym} 1500 360 0 0 {name=NHGAINLD model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1520 330 0 1 {name=l167 lab=HIGH_STAGE2}
C {lab_pin.sym} 1480 360 0 0 {name=l168 lab=PBIAS}
C {lab_pin.sym} 1520 390 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1520 360 0 1 {name=l170 lab=VDD}
T {2 uA source, one reference unit} 1570 320 0 0 0.15 0.15 {}
C {nfet.sym} 1800 360 0 0 {name=NHOFF1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 330 0 1 {name=l171 lab=HIGH_STAGE1}
C {lab_pin.sym} 1780 360 0 0 {name=l172 lab=EN_B}
C {lab_pin.sym} 1820 390 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1820 360 0 1 {name=l174 lab=VSS}
T {holds the gain stage off with EN=0} 1870 320 0 0 0.15 0.15 {}
C {pfet.sym} 2100 360 0 0 {name=NHOFF2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 330 0 1 {name=l175 lab=HIGH_STAGE2}
C {lab_pin.sym} 2080 360 0 0 {name=l176 lab=EN}
C {lab_pin.sym} 2120 390 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2120 360 0 1 {name=l178 lab=VDD}
T {output low with EN=0} 2170 320 0 0 0.15 0.15 {}
C {pfet.sym} 900 520 0 0 {name=NHOUTP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 490 0 1 {name=l179 lab=DUTYHI}
C {lab_pin.sym} 880 520 0 0 {name=l180 lab=HIGH_STAGE2}
C {lab_pin.sym} 920 550 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 920 520 0 1 {name=l182 lab=VDD}
T {2 fins drive the synchroniser input} 970 480 0 0 0.15 0.15 {}
C {nfet.sym} 1200 520 0 0 {name=NHOUTN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 490 0 1 {name=l183 lab=DUTYHI}
C {lab_pin.sym} 1180 520 0 0 {name=l184 lab=HIGH_STAGE2}
C {lab_pin.sym} 1220 550 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l186 lab=VSS}
T {matches the output PMOS} 1270 480 0 0 0.15 0.15 {}
C {nfet.sym} 1500 520 0 0 {name=NHTAILOFF model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 490 0 1 {name=l187 lab=HIGH_TAIL}
C {lab_pin.sym} 1480 520 0 0 {name=l188 lab=EN_B}
C {lab_pin.sym} 1520 550 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l190 lab=VSS}
T {holds the tail at VSS with EN=0: a leakage-only tail fails the operating point at -40 C} 1570 480 0 0 0.15 0.15 {}
C {res.sym} 920 680 0 0 {name=RHMIRROR value="\{20k*rscale\}"}
C {lab_pin.sym} 920 650 0 1 {name=l191 lab=HIGH_MIRROR_FOOT}
C {lab_pin.sym} 920 710 0 1 {name=l192 lab=VSS}
T {80 mV at 4 uA degenerates the load, a third of its offset share} 950 670 0 0 0.15 0.15 {}
C {res.sym} 1220 680 0 0 {name=RHSTAGE1 value="\{20k*rscale\}"}
C {lab_pin.sym} 1220 650 0 1 {name=l193 lab=HIGH_STAGE1_FOOT}
C {lab_pin.sym} 1220 710 0 1 {name=l194 lab=VSS}
T {matches RHMIRROR} 1250 670 0 0 0.15 0.15 {}
C {res.sym} 1520 680 0 0 {name=RHGAIN value="\{40k*rscale\}"}
C {lab_pin.sym} 1520 650 0 1 {name=l195 lab=HIGH_GAIN_FOOT}
C {lab_pin.sym} 1520 710 0 1 {name=l196 lab=VSS}
T {the load's foot drop at the gain stage's 2 uA} 1550 670 0 0 0.15 0.15 {}
T {DUTYLO: scaled complement mean against true mean} 3600 -380 0 0 0.25 0.25 {}
C {pfet.sym} 3600 -280 0 0 {name=NLTAIL1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 3620 -310 0 1 {name=l197 lab=LOW_TAIL}
C {lab_pin.sym} 3580 -280 0 0 {name=l198 lab=PBIAS}
C {lab_pin.sym} 3620 -250 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 3620 -280 0 1 {name=l200 lab=VDD}
T {tail 9 uA in two, 4 x reference} 3670 -320 0 0 0.15 0.15 {}
C {pfet.sym} 3900 -280 0 0 {name=NLTAIL2 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 3920 -310 0 1 {name=l201 lab=LOW_TAIL}
C {lab_pin.sym} 3880 -280 0 0 {name=l202 lab=PBIAS}
C {lab_pin.sym} 3920 -250 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 3920 -280 0 1 {name=l204 lab=VDD}
T {as NLTAIL1} 3970 -320 0 0 0.15 0.15 {}
C {pfet.sym} 3600 -120 0 0 {name=NLINP1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3620 -150 0 1 {name=l205 lab=LOW_MIRROR}
C {lab_pin.sym} 3580 -120 0 0 {name=l206 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 3620 -90 0 1 {name=l207 lab=LOW_TAIL}
C {lab_pin.sym} 3620 -120 0 1 {name=l208 lab=VDD}
T {eight of four 1-fin instances a side: 32 fins hold the pair's offset sigma to 0.28 % duty; slvt for the 0.28 V input level} 3670 -160 0 0 0.15 0.15 {}
C {pfet.sym} 3900 -120 0 0 {name=NLINP2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3920 -150 0 1 {name=l209 lab=LOW_MIRROR}
C {lab_pin.sym} 3880 -120 0 0 {name=l210 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 3920 -90 0 1 {name=l211 lab=LOW_TAIL}
C {lab_pin.sym} 3920 -120 0 1 {name=l212 lab=VDD}
T {as NLINP1} 3970 -160 0 0 0.15 0.15 {}
C {pfet.sym} 4200 -120 0 0 {name=NLINP3 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4220 -150 0 1 {name=l213 lab=LOW_MIRROR}
C {lab_pin.sym} 4180 -120 0 0 {name=l214 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 4220 -90 0 1 {name=l215 lab=LOW_TAIL}
C {lab_pin.sym} 4220 -120 0 1 {name=l216 lab=VDD}
T {as NLINP1} 4270 -160 0 0 0.15 0.15 {}
C {pfet.sym} 4500 -120 0 0 {name=NLINP4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4520 -150 0 1 {name=l217 lab=LOW_MIRROR}
C {lab_pin.sym} 4480 -120 0 0 {name=l218 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 4520 -90 0 1 {name=l219 lab=LOW_TAIL}
C {lab_pin.sym} 4520 -120 0 1 {name=l220 lab=VDD}
T {as NLINP1} 4570 -160 0 0 0.15 0.15 {}
C {pfet.sym} 4800 -120 0 0 {name=NLINP5 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4820 -150 0 1 {name=l221 lab=LOW_MIRROR}
C {lab_pin.sym} 4780 -120 0 0 {name=l222 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 4820 -90 0 1 {name=l223 lab=LOW_TAIL}
C {lab_pin.sym} 4820 -120 0 1 {name=l224 lab=VDD}
T {as NLINP1} 4870 -160 0 0 0.15 0.15 {}
C {pfet.sym} 5100 -120 0 0 {name=NLINP6 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5120 -150 0 1 {name=l225 lab=LOW_MIRROR}
C {lab_pin.sym} 5080 -120 0 0 {name=l226 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 5120 -90 0 1 {name=l227 lab=LOW_TAIL}
C {lab_pin.sym} 5120 -120 0 1 {name=l228 lab=VDD}
T {as NLINP1} 5170 -160 0 0 0.15 0.15 {}
C {pfet.sym} 5400 -120 0 0 {name=NLINP7 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5420 -150 0 1 {name=l229 lab=LOW_MIRROR}
C {lab_pin.sym} 5380 -120 0 0 {name=l230 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 5420 -90 0 1 {name=l231 lab=LOW_TAIL}
C {lab_pin.sym} 5420 -120 0 1 {name=l232 lab=VDD}
T {as NLINP1} 5470 -160 0 0 0.15 0.15 {}
C {pfet.sym} 5700 -120 0 0 {name=NLINP8 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5720 -150 0 1 {name=l233 lab=LOW_MIRROR}
C {lab_pin.sym} 5680 -120 0 0 {name=l234 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 5720 -90 0 1 {name=l235 lab=LOW_TAIL}
C {lab_pin.sym} 5720 -120 0 1 {name=l236 lab=VDD}
T {as NLINP1} 5770 -160 0 0 0.15 0.15 {}
C {pfet.sym} 3600 40 0 0 {name=NLINM1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3620 10 0 1 {name=l237 lab=LOW_STAGE1}
C {lab_pin.sym} 3580 40 0 0 {name=l238 lab=MEAN_TRUE}
C {lab_pin.sym} 3620 70 0 1 {name=l239 lab=LOW_TAIL}
C {lab_pin.sym} 3620 40 0 1 {name=l240 lab=VDD}
T {matches the plus side} 3670 0 0 0 0.15 0.15 {}
C {pfet.sym} 3900 40 0 0 {name=NLINM2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3920 10 0 1 {name=l241 lab=LOW_STAGE1}
C {lab_pin.sym} 3880 40 0 0 {name=l242 lab=MEAN_TRUE}
C {lab_pin.sym} 3920 70 0 1 {name=l243 lab=LOW_TAIL}
C {lab_pin.sym} 3920 40 0 1 {name=l244 lab=VDD}
T {as NLINM1} 3970 0 0 0 0.15 0.15 {}
C {pfet.sym} 4200 40 0 0 {name=NLINM3 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4220 10 0 1 {name=l245 lab=LOW_STAGE1}
C {lab_pin.sym} 4180 40 0 0 {name=l246 lab=MEAN_TRUE}
C {lab_pin.sym} 4220 70 0 1 {name=l247 lab=LOW_TAIL}
C {lab_pin.sym} 4220 40 0 1 {name=l248 lab=VDD}
T {as NLINM1} 4270 0 0 0 0.15 0.15 {}
C {pfet.sym} 4500 40 0 0 {name=NLINM4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4520 10 0 1 {name=l249 lab=LOW_STAGE1}
C {lab_pin.sym} 4480 40 0 0 {name=l250 lab=MEAN_TRUE}
C {lab_pin.sym} 4520 70 0 1 {name=l251 lab=LOW_TAIL}
C {lab_pin.sym} 4520 40 0 1 {name=l252 lab=VDD}
T {as NLINM1} 4570 0 0 0 0.15 0.15 {}
C {pfet.sym} 4800 40 0 0 {name=NLINM5 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4820 10 0 1 {name=l253 lab=LOW_STAGE1}
C {lab_pin.sym} 4780 40 0 0 {name=l254 lab=MEAN_TRUE}
C {lab_pin.sym} 4820 70 0 1 {name=l255 lab=LOW_TAIL}
C {lab_pin.sym} 4820 40 0 1 {name=l256 lab=VDD}
T {as NLINM1} 4870 0 0 0 0.15 0.15 {}
C {pfet.sym} 5100 40 0 0 {name=NLINM6 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5120 10 0 1 {name=l257 lab=LOW_STAGE1}
C {lab_pin.sym} 5080 40 0 0 {name=l258 lab=MEAN_TRUE}
C {lab_pin.sym} 5120 70 0 1 {name=l259 lab=LOW_TAIL}
C {lab_pin.sym} 5120 40 0 1 {name=l260 lab=VDD}
T {as NLINM1} 5170 0 0 0 0.15 0.15 {}
C {pfet.sym} 5400 40 0 0 {name=NLINM7 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5420 10 0 1 {name=l261 lab=LOW_STAGE1}
C {lab_pin.sym} 5380 40 0 0 {name=l262 lab=MEAN_TRUE}
C {lab_pin.sym} 5420 70 0 1 {name=l263 lab=LOW_TAIL}
C {lab_pin.sym} 5420 40 0 1 {name=l264 lab=VDD}
T {as NLINM1} 5470 0 0 0 0.15 0.15 {}
C {pfet.sym} 5700 40 0 0 {name=NLINM8 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5720 10 0 1 {name=l265 lab=LOW_STAGE1}
C {lab_pin.sym} 5680 40 0 0 {name=l266 lab=MEAN_TRUE}
C {lab_pin.sym} 5720 70 0 1 {name=l267 lab=LOW_TAIL}
C {lab_pin.sym} 5720 40 0 1 {name=l268 lab=VDD}
T {as NLINM1} 5770 0 0 0 0.15 0.15 {}
C {nfet.sym} 3600 200 0 0 {name=NLLDD1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3620 170 0 1 {name=l269 lab=LOW_MIRROR}
C {lab_pin.sym} 3580 200 0 0 {name=l270 lab=LOW_MIRROR}
C {lab_pin.sym} 3620 230 0 1 {name=l271 lab=LOW_MIRROR_FOOT}
C {lab_pin.sym} 3620 200 0 1 {name=l272 lab=VSS}
T {load in four of four 1-fin instances, 0.28 uA/fin; slvt leaves the input pair its headroom at ss} 3670 160 0 0 0.15 0.15 {}
C {nfet.sym} 3900 200 0 0 {name=NLLDD2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3920 170 0 1 {name=l273 lab=LOW_MIRROR}
C {lab_pin.sym} 3880 200 0 0 {name=l274 lab=LOW_MIRROR}
C {lab_pin.sym} 3920 230 0 1 {name=l275 lab=LOW_MIRROR_FOOT}
C {lab_pin.sym} 3920 200 0 1 {name=l276 lab=VSS}
T {as NLLDD1} 3970 160 0 0 0.15 0.15 {}
C {nfet.sym} 4200 200 0 0 {name=NLLDD3 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4220 170 0 1 {name=l277 lab=LOW_MIRROR}
C {lab_pin.sym} 4180 200 0 0 {name=l278 lab=LOW_MIRROR}
C {lab_pin.sym} 4220 230 0 1 {name=l279 lab=LOW_MIRROR_FOOT}
C {lab_pin.sym} 4220 200 0 1 {name=l280 lab=VSS}
T {as NLLDD1} 4270 160 0 0 0.15 0.15 {}
C {nfet.sym} 4500 200 0 0 {name=NLLDD4 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4520 170 0 1 {name=l281 lab=LOW_MIRROR}
C {lab_pin.sym} 4480 200 0 0 {name=l282 lab=LOW_MIRROR}
C {lab_pin.sym} 4520 230 0 1 {name=l283 lab=LOW_MIRROR_FOOT}
C {lab_pin.sym} 4520 200 0 1 {name=l284 lab=VSS}
T {as NLLDD1} 4570 160 0 0 0.15 0.15 {}
C {nfet.sym} 4800 200 0 0 {name=NLLDM1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 4820 170 0 1 {name=l285 lab=LOW_STAGE1}
C {lab_pin.sym} 4780 200 0 0 {name=l286 lab=LOW_MIRROR}
C {lab_pin.sym} 4820 230 0 1 {name=l287 lab=LOW_STAGE1_FOOT}
C {lab_pin.sym} 4820 200 0 1 {name=l288 lab=VSS}
T {matches the diode side} 4870 160 0 0 0.15 0.15 {}
C {nfet.sym} 5100 200 0 0 {name=NLLDM2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5120 170 0 1 {name=l289 lab=LOW_STAGE1}
C {lab_pin.sym} 5080 200 0 0 {name=l290 lab=LOW_MIRROR}
C {lab_pin.sym} 5120 230 0 1 {name=l291 lab=LOW_STAGE1_FOOT}
C {lab_pin.sym} 5120 200 0 1 {name=l292 lab=VSS}
T {as NLLDM1} 5170 160 0 0 0.15 0.15 {}
C {nfet.sym} 5400 200 0 0 {name=NLLDM3 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5420 170 0 1 {name=l293 lab=LOW_STAGE1}
C {lab_pin.sym} 5380 200 0 0 {name=l294 lab=LOW_MIRROR}
C {lab_pin.sym} 5420 230 0 1 {name=l295 lab=LOW_STAGE1_FOOT}
C {lab_pin.sym} 5420 200 0 1 {name=l296 lab=VSS}
T {as NLLDM1} 5470 160 0 0 0.15 0.15 {}
C {nfet.sym} 5700 200 0 0 {name=NLLDM4 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 5720 170 0 1 {name=l297 lab=LOW_STAGE1}
C {lab_pin.sym} 5680 200 0 0 {name=l298 lab=LOW_MIRROR}
C {lab_pin.sym} 5720 230 0 1 {name=l299 lab=LOW_STAGE1_FOOT}
C {lab_pin.sym} 5720 200 0 1 {name=l300 lab=VSS}
T {as NLLDM1} 5770 160 0 0 0.15 0.15 {}
C {nfet.sym} 3600 360 0 0 {name=NLGAIN1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3620 330 0 1 {name=l301 lab=LOW_STAGE2}
C {lab_pin.sym} 3580 360 0 0 {name=l302 lab=LOW_STAGE1}
C {lab_pin.sym} 3620 390 0 1 {name=l303 lab=LOW_GAIN_FOOT}
C {lab_pin.sym} 3620 360 0 1 {name=l304 lab=VSS}
T {the load's current density and foot drop: no systematic offset} 3670 320 0 0 0.15 0.15 {}
C {nfet.sym} 3900 360 0 0 {name=NLGAIN2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3920 330 0 1 {name=l305 lab=LOW_STAGE2}
C {lab_pin.sym} 3880 360 0 0 {name=l306 lab=LOW_STAGE1}
C {lab_pin.sym} 3920 390 0 1 {name=l307 lab=LOW_GAIN_FOOT}
C {lab_pin.sym} 3920 360 0 1 {name=l308 lab=VSS}
T {as NLGAIN1} 3970 320 0 0 0.15 0.15 {}
C {pfet.sym} 4200 360 0 0 {name=NLGAINLD model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 4220 330 0 1 {name=l309 lab=LOW_STAGE2}
C {lab_pin.sym} 4180 360 0 0 {name=l310 lab=PBIAS}
C {lab_pin.sym} 4220 390 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 4220 360 0 1 {name=l312 lab=VDD}
T {2 uA source, one reference unit} 4270 320 0 0 0.15 0.15 {}
C {nfet.sym} 4500 360 0 0 {name=NLOFF1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4520 330 0 1 {name=l313 lab=LOW_STAGE1}
C {lab_pin.sym} 4480 360 0 0 {name=l314 lab=EN_B}
C {lab_pin.sym} 4520 390 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 4520 360 0 1 {name=l316 lab=VSS}
T {holds the gain stage off with EN=0} 4570 320 0 0 0.15 0.15 {}
C {pfet.sym} 4800 360 0 0 {name=NLOFF2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4820 330 0 1 {name=l317 lab=LOW_STAGE2}
C {lab_pin.sym} 4780 360 0 0 {name=l318 lab=EN}
C {lab_pin.sym} 4820 390 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 4820 360 0 1 {name=l320 lab=VDD}
T {output low with EN=0} 4870 320 0 0 0.15 0.15 {}
C {pfet.sym} 3600 520 0 0 {name=NLOUTP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 490 0 1 {name=l321 lab=DUTYLO}
C {lab_pin.sym} 3580 520 0 0 {name=l322 lab=LOW_STAGE2}
C {lab_pin.sym} 3620 550 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 3620 520 0 1 {name=l324 lab=VDD}
T {2 fins drive the synchroniser input} 3670 480 0 0 0.15 0.15 {}
C {nfet.sym} 3900 520 0 0 {name=NLOUTN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3920 490 0 1 {name=l325 lab=DUTYLO}
C {lab_pin.sym} 3880 520 0 0 {name=l326 lab=LOW_STAGE2}
C {lab_pin.sym} 3920 550 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 3920 520 0 1 {name=l328 lab=VSS}
T {matches the output PMOS} 3970 480 0 0 0.15 0.15 {}
C {nfet.sym} 4200 520 0 0 {name=NLTAILOFF model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4220 490 0 1 {name=l329 lab=LOW_TAIL}
C {lab_pin.sym} 4180 520 0 0 {name=l330 lab=EN_B}
C {lab_pin.sym} 4220 550 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 4220 520 0 1 {name=l332 lab=VSS}
T {holds the tail at VSS with EN=0: a leakage-only tail fails the operating point at -40 C} 4270 480 0 0 0.15 0.15 {}
C {res.sym} 3620 680 0 0 {name=RLMIRROR value="\{20k*rscale\}"}
C {lab_pin.sym} 3620 650 0 1 {name=l333 lab=LOW_MIRROR_FOOT}
C {lab_pin.sym} 3620 710 0 1 {name=l334 lab=VSS}
T {80 mV at 4 uA degenerates the load, a third of its offset share} 3650 670 0 0 0.15 0.15 {}
C {res.sym} 3920 680 0 0 {name=RLSTAGE1 value="\{20k*rscale\}"}
C {lab_pin.sym} 3920 650 0 1 {name=l335 lab=LOW_STAGE1_FOOT}
C {lab_pin.sym} 3920 710 0 1 {name=l336 lab=VSS}
T {matches RLMIRROR} 3950 670 0 0 0.15 0.15 {}
C {res.sym} 4220 680 0 0 {name=RLGAIN value="\{40k*rscale\}"}
C {lab_pin.sym} 4220 650 0 1 {name=l337 lab=LOW_GAIN_FOOT}
C {lab_pin.sym} 4220 710 0 1 {name=l338 lab=VSS}
T {the load's foot drop at the gain stage's 2 uA} 4250 670 0 0 0.15 0.15 {}
T {wire load, every local net} -400 800 0 0 0.25 0.25 {}
C {capa.sym} -400 900 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -400 870 0 1 {name=l339 lab=MEAN_TRUE}
C {lab_pin.sym} -400 930 0 1 {name=l340 lab=VSS}
C {capa.sym} -200 900 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -200 870 0 1 {name=l341 lab=MEAN_COMPLEMENT}
C {lab_pin.sym} -200 930 0 1 {name=l342 lab=VSS}
C {capa.sym} 0 900 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 870 0 1 {name=l343 lab=TAP_TRUE}
C {lab_pin.sym} 0 930 0 1 {name=l344 lab=VSS}
C {capa.sym} 200 900 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 870 0 1 {name=l345 lab=TAP_COMPLEMENT}
C {lab_pin.sym} 200 930 0 1 {name=l346 lab=VSS}
C {capa.sym} 400 900 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 870 0 1 {name=l347 lab=DIVIDER_FOOT}
C {lab_pin.sym} 400 930 0 1 {name=l348 lab=VSS}
C {capa.sym} 600 900 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 870 0 1 {name=l349 lab=INJECT_HIGH}
C {lab_pin.sym} 600 930 0 1 {name=l350 lab=VSS}
C {capa.sym} 800 900 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 870 0 1 {name=l351 lab=INJECT_LOW}
C {lab_pin.sym} 800 930 0 1 {name=l352 lab=VSS}
C {capa.sym} 1000 900 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 870 0 1 {name=l353 lab=PBIAS}
C {lab_pin.sym} 1000 930 0 1 {name=l354 lab=VSS}
C {capa.sym} 1200 900 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 870 0 1 {name=l355 lab=BIAS_FOOT}
C {lab_pin.sym} 1200 930 0 1 {name=l356 lab=VSS}
C {capa.sym} -400 1060 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -400 1030 0 1 {name=l357 lab=EN_B}
C {lab_pin.sym} -400 1090 0 1 {name=l358 lab=VSS}
C {capa.sym} -200 1060 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -200 1030 0 1 {name=l359 lab=HIGH_TAIL}
C {lab_pin.sym} -200 1090 0 1 {name=l360 lab=VSS}
C {capa.sym} 0 1060 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1030 0 1 {name=l361 lab=HIGH_MIRROR}
C {lab_pin.sym} 0 1090 0 1 {name=l362 lab=VSS}
C {capa.sym} 200 1060 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 1030 0 1 {name=l363 lab=HIGH_STAGE1}
C {lab_pin.sym} 200 1090 0 1 {name=l364 lab=VSS}
C {capa.sym} 400 1060 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1030 0 1 {name=l365 lab=HIGH_STAGE2}
C {lab_pin.sym} 400 1090 0 1 {name=l366 lab=VSS}
C {capa.sym} 600 1060 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1030 0 1 {name=l367 lab=LOW_TAIL}
C {lab_pin.sym} 600 1090 0 1 {name=l368 lab=VSS}
C {capa.sym} 800 1060 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 1030 0 1 {name=l369 lab=LOW_MIRROR}
C {lab_pin.sym} 800 1090 0 1 {name=l370 lab=VSS}
C {capa.sym} 1000 1060 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 1030 0 1 {name=l371 lab=LOW_STAGE1}
C {lab_pin.sym} 1000 1090 0 1 {name=l372 lab=VSS}
C {capa.sym} 1200 1060 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1030 0 1 {name=l373 lab=LOW_STAGE2}
C {lab_pin.sym} 1200 1090 0 1 {name=l374 lab=VSS}
C {capa.sym} -400 1220 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -400 1190 0 1 {name=l375 lab=HIGH_MIRROR_FOOT}
C {lab_pin.sym} -400 1250 0 1 {name=l376 lab=VSS}
C {capa.sym} -200 1220 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -200 1190 0 1 {name=l377 lab=HIGH_STAGE1_FOOT}
C {lab_pin.sym} -200 1250 0 1 {name=l378 lab=VSS}
C {capa.sym} 0 1220 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1190 0 1 {name=l379 lab=HIGH_GAIN_FOOT}
C {lab_pin.sym} 0 1250 0 1 {name=l380 lab=VSS}
C {capa.sym} 200 1220 0 0 {name=CW22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 1190 0 1 {name=l381 lab=LOW_MIRROR_FOOT}
C {lab_pin.sym} 200 1250 0 1 {name=l382 lab=VSS}
C {capa.sym} 400 1220 0 0 {name=CW23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1190 0 1 {name=l383 lab=LOW_STAGE1_FOOT}
C {lab_pin.sym} 400 1250 0 1 {name=l384 lab=VSS}
C {capa.sym} 600 1220 0 0 {name=CW24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1190 0 1 {name=l385 lab=LOW_GAIN_FOOT}
C {lab_pin.sym} 600 1250 0 1 {name=l386 lab=VSS}
