* ============================================================================
* pump_rail.sp   one starved line rail into a tap buffer
* ============================================================================

* A whole line stage driven from a sharp source gave tap-buffer edges of 30 to
* 100 ps, against 7 to 10 ps at REFB and FBB in the closed loop. One rail with
* the stage's devices into the buffer and a tap's load gives 6 to 12 ps. Each
* rail has a bias of its own, held at VPRE.
.subckt stagerail SOURCE OUT VDD VSS

* bias at VPRE
xbias  VPRE VDD VBN VBP VPRE VDD VDD VSS replicabias

* rail
rin    SOURCE IN 1k
nsp    P  VBP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}
nwp    T  IN  P   VDD pmos_slvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
nwn    T  IN  N   VSS nmos_slvt l=20n nfin=4 asej={4 * 918e-18} adej={4 * 918e-18} psej={4 * 27e-9 + 68e-9} pdej={4 * 27e-9 + 68e-9}
nsn    N  VBN VSS VSS nmos_slvt l=40n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}

* tap load and buffer
ctap   T  VSS {3f*cscale}
xbuf   T  OUT VDD VSS tapbuf

* wire load
cwp    P    VSS {0.15f*wire*cscale}
cwn    N    VSS {0.15f*wire*cscale}
cwt    T    VSS {0.15f*wire*cscale}
cwvbn  VBN  VSS {0.15f*wire*cscale}
cwvbp  VBP  VSS {0.15f*wire*cscale}
cwin   IN   VSS {0.15f*wire*cscale}
cwvpre VPRE VSS {0.15f*wire*cscale}

.ends stagerail
