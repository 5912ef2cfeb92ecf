* unknown_device.sp   a device line of no known kind
.subckt buffer IN OUT VDD VSS
NP1 MID IN  VDD VDD pmos_rvt l=20n nfin=2
NN1 MID IN  VSS VSS nmos_rvt l=20n nfin=2
NP2 OUT MID VDD VDD pmos_rvt l=20n nfin=2
NN2 OUT MID VSS VSS nmos_rvt l=20n nfin=2
CWMID MID VSS {0.15f*wire*cscale}
.ends buffer

.subckt pair IN OUT VDD VSS
X1 IN  HALF VDD VSS buffer
X2 HALF OUT VDD VSS buffer
CWHALF HALF VSS {0.15f*wire*cscale}
.ends pair

vdd   vdd  0 0.7
vss   vss  0 0
vin   ins  0 pulse(0 0.7 10p 5p 5p 100p 200p)
rin   ins  in 1k
xpair in out vdd vss pair
vprobe out outp 0
cload outp 0 2f
zload outp 0 2f
cwin  in   0 {0.15f*wire*cscale}
cwout outp 0 {0.15f*wire*cscale}

.control
run
.endc
.end
