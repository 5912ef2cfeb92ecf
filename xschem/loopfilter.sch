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
C {pfet.sym} 0 0 0 0 {name=NPI model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PRESETB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRESET}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {local inverter for the gate} 90 -45 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=NNI model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=PRESETB}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=PRESET}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {local inverter for the gate} 610 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1040 0 0 0 {name=NNG model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=VCTRL}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=PRESET}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=VPRE}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {passes the low end of the window} 1130 -45 0 0 0.15 0.15 {}
C {pfet.sym} 1560 0 0 0 {name=NPG model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=VCTRL}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=PRESETB}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=VPRE}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VDD}
T {passes the high end of the window} 1650 -45 0 0 0.15 0.15 {}
C {capa.sym} 0 300 0 0 {name=CF value="\{480f*cscale\}"}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=VCTRL}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=VSS}
T {Cf = Kdl Icp / K for K 0.125 at 1 GHz. Icp 10 uA and the measured Kdl of about 6 ns/V at the tt lock point (band 3, VCTRL 0.33 V, 5.0 ns/V at VPRE) give 0.48 pF; the loop shrinks its error by 0.87 a cycle there} 40 255 0 0 0.15 0.15 {}
C {capa.sym} 0 600 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 570 0 1 {name=l19 lab=PRESETB}
C {lab_pin.sym} 0 630 0 1 {name=l20 lab=VSS}
T {wire load 0.15 fF times wire on every local net} -400 540 0 0 0.15 0.15 {}
