v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopfilter   filter capacitor with buffered preset switch} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=PRESET}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=VPRE}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
T {preset buffer} 400 -560 0 0 0.3 0.3 {}
T {A unity-gain amplifier copies VPRE onto VB, so the 35 kOhm divider never has to recharge the filter. Its input pair is split 1 to 3 with the mirror, so it sinks three times its tail current when VCTRL comes from the top of the window.} 400 -530 0 0 0.15 0.15 {}
C {res.sym} 440 -420 0 0 {name=RBT value="\{15k*rscale\}"}
C {lab_pin.sym} 440 -450 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 -390 0 1 {name=l8 lab=BT}
T {tail, about 9 uA at tt, on with EN low as well} 480 -430 0 0 0.15 0.15 {}
C {pfet.sym} 420 -280 0 0 {name=NB1 model=pmos_slvt l=60n nfin=3}
C {lab_pin.sym} 440 -310 0 1 {name=l9 lab=BD}
C {lab_pin.sym} 400 -280 0 0 {name=l10 lab=VPRE}
C {lab_pin.sym} 440 -250 0 1 {name=l11 lab=BT}
C {lab_pin.sym} 440 -280 0 1 {name=l12 lab=VDD}
T {input from VPRE, 3 fins; 60 nm for the gain that keeps the offset under 0.5 mV} 480 -320 0 0 0.15 0.15 {}
C {pfet.sym} 820 -280 0 0 {name=NB2 model=pmos_slvt l=60n nfin=9}
C {lab_pin.sym} 840 -310 0 1 {name=l13 lab=VB}
C {lab_pin.sym} 800 -280 0 0 {name=l14 lab=VB}
C {lab_pin.sym} 840 -250 0 1 {name=l15 lab=BT}
C {lab_pin.sym} 840 -280 0 1 {name=l16 lab=VDD}
T {feedback side, 9 fins, three times NB1 to match the mirror ratio} 880 -320 0 0 0.15 0.15 {}
C {nfet.sym} 420 -120 0 0 {name=NB3 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 440 -150 0 1 {name=l17 lab=BD}
C {lab_pin.sym} 400 -120 0 0 {name=l18 lab=BD}
C {lab_pin.sym} 440 -90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 -120 0 1 {name=l20 lab=VSS}
T {mirror diode, 1 fin; low threshold puts BD within 20 mV of VPRE at every corner, so both mirror drains sit alike} 480 -160 0 0 0.15 0.15 {}
C {nfet.sym} 820 -120 0 0 {name=NB4 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 840 -150 0 1 {name=l21 lab=VB}
C {lab_pin.sym} 800 -120 0 0 {name=l22 lab=BD}
C {lab_pin.sym} 840 -90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 840 -120 0 1 {name=l24 lab=VSS}
T {mirror output, 3 fins: sinks up to three times the tail} 880 -160 0 0 0.15 0.15 {}
C {capa.sym} 1140 -120 0 0 {name=CB value="\{10f*cscale\}"}
C {lab_pin.sym} 1140 -150 0 1 {name=l25 lab=VB}
C {lab_pin.sym} 1140 -90 0 1 {name=l26 lab=VSS}
T {phase margin with the switch open, where a 10 mV step overshot 9 to 17 % without it} 1180 -160 0 0 0.15 0.15 {}
T {preset switch} -40 -40 0 0 0.3 0.3 {}
C {nfet.sym} 0 40 0 0 {name=NNP model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=PRESET}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VB}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VSS}
T {VPRE sits mid-window, where an NMOS alone has gate drive to spare. 4 fins keep the step on VCTRL at release under 0.3 mV} 60 -5 0 0 0.15 0.15 {}
T {passives} -40 320 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=CF value="\{250f*cscale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l5 lab=VCTRL}
C {lab_pin.sym} 0 430 0 1 {name=l6 lab=VSS}
T {Cf = Kdl Icp / K. The tt lock point at 1 GHz (band 3, VCTRL 0.28 V) has Kdl of 1.7 ns/V and 20 uA of pump current, so 250 fF gives K of about 0.14; the loop run settles at 0.85 a cycle} 40 355 0 0 0.15 0.15 {}
T {wire load, 0.15 fF on each local net} 400 240 0 0 0.15 0.15 {}
C {capa.sym} 400 300 0 0 {name=CWBT value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 270 0 1 {name=l27 lab=BT}
C {lab_pin.sym} 400 330 0 1 {name=l28 lab=VSS}
C {capa.sym} 520 300 0 0 {name=CWBD value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=BD}
C {lab_pin.sym} 520 330 0 1 {name=l30 lab=VSS}
C {capa.sym} 640 300 0 0 {name=CWVB value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VB}
C {lab_pin.sym} 640 330 0 1 {name=l32 lab=VSS}
