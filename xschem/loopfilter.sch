v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopfilter   filter capacitor with preset switch} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=PRESET}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=VPRE}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
T {preset switch} -40 -40 0 0 0.3 0.3 {}
C {nfet.sym} 0 40 0 0 {name=NNP model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=PRESET}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VPRE}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VSS}
T {VPRE sits mid-window, where an NMOS alone has gate drive to spare. With the divider's 10.4 kOhm, 4 fins settle Cf to 2 mV within 26 ns at ss and keep the step on VCTRL at release under 0.3 mV} 60 -5 0 0 0.15 0.15 {}
T {passives} -40 320 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=CF value="\{270f*cscale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l5 lab=VCTRL}
C {lab_pin.sym} 0 430 0 1 {name=l6 lab=VSS}
T {Cf = Kdl Icp / K. With the keepers and the band set of the scaled line the highest K, at ff on the slow side of a band, is about 0.27 with 270 fF, which holds the highest bandwidth at ff near 41 MHz and the lowest at ss near 11.7 MHz} 40 355 0 0 0.15 0.15 {}
