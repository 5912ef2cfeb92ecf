* ============================================================================
* pump.sp   detector, charge pump and filter on a cycle schedule
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include pump_rail.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
.param period=1n first=0.6n cycles=27 maxstep=10p
.param top=0.45 upper=0.367 middle=0.325 lower=0.283 bottom=0.2
.param edge=20p half={period/2} armed={first+2.2*period}

* VCTRL steps, EN changes and ARM fall in the quiet part of a cycle
.func quiet(cycle) {first+(cycle-0.3)*period}

* One FB pulse, falling at the cycle's REF edge plus shift. It has no period,
* because a periodic source goes on placing breakpoints after its last pulse,
* which moved the charges of the FB-early cycles by 2 to 4 %.
.subckt cyclepulse TOP BOTTOM cycle=0 shift=0
vpulse TOP BOTTOM pulse(0 {-vdd} {first+cycle*period+shift} {edge} {edge} {half-edge})
.ends cyclepulse

* ----------------------------------------------------------------------------
* Supply, controls and VCTRL
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vss   vss   0 0
vlow  low   0 0

* armed after two cycles, disarmed and disabled together as the logic resets
varm  arms  0 pwl(0 0 {armed} 0 {armed+edge} {vdd} {quiet(25)} {vdd} {quiet(25)+edge} 0)
rarm  arms  arm 1k
ven   ens   0 pwl(0 {vdd} {quiet(25)} {vdd} {quiet(25)+edge} 0)
ren   ens   en  1k

* VCTRL only steps down, because the dummy buffer slews faster downwards.
* A bare source on the filter capacitor stalls the time step at an edge.
vhold held  0 pwl(0 {top} {quiet(3)} {top} {quiet(3)+100p} {upper} {quiet(5)} {upper} {quiet(5)+100p} {middle}
+                 {quiet(21)} {middle} {quiet(21)+100p} {lower} {quiet(23)} {lower} {quiet(23)+100p} {bottom})
rhold held  vctrl 10

* ----------------------------------------------------------------------------
* REFB and FBB from starved rails at VPRE
* ----------------------------------------------------------------------------
vref  refs  0 pulse({vdd} 0 {first} {edge} {edge} {half-edge} {period} {cycles})
xref  refs  refb vdd 0 stagerail
xfb   fbs   fbb  vdd 0 stagerail

* FB offset in each cycle. Each sign of offset follows the other, so that
* alternate pulses leave the dummy where it was, and each small offset follows
* a cycle at zero, because a starved rail's delay depends on where its
* previous edge fell.

* before arming, then the top level
xfb00 fbs  fb01 cyclepulse cycle=0  shift=100p
xfb01 fb01 fb02 cyclepulse cycle=1  shift=100p
xfb02 fb02 fb03 cyclepulse cycle=2  shift=0

* upper level
xfb03 fb03 fb04 cyclepulse cycle=3  shift=0
xfb04 fb04 fb05 cyclepulse cycle=4  shift=0

* middle level: small offsets, then large ones
xfb05 fb05 fb06 cyclepulse cycle=5  shift=0
xfb06 fb06 fb07 cyclepulse cycle=6  shift=0
xfb07 fb07 fb08 cyclepulse cycle=7  shift=0
xfb08 fb08 fb09 cyclepulse cycle=8  shift=-20p
xfb09 fb09 fb10 cyclepulse cycle=9  shift=0
xfb10 fb10 fb11 cyclepulse cycle=10 shift=20p
xfb11 fb11 fb12 cyclepulse cycle=11 shift=0
xfb12 fb12 fb13 cyclepulse cycle=12 shift=-5p
xfb13 fb13 fb14 cyclepulse cycle=13 shift=0
xfb14 fb14 fb15 cyclepulse cycle=14 shift=5p
xfb15 fb15 fb16 cyclepulse cycle=15 shift=0
xfb16 fb16 fb17 cyclepulse cycle=16 shift=0
xfb17 fb17 fb18 cyclepulse cycle=17 shift=120p
xfb18 fb18 fb19 cyclepulse cycle=18 shift=-120p
xfb19 fb19 fb20 cyclepulse cycle=19 shift=60p
xfb20 fb20 fb21 cyclepulse cycle=20 shift=-60p

* lower level and bottom
xfb21 fb21 fb22 cyclepulse cycle=21 shift=0
xfb22 fb22 fb23 cyclepulse cycle=22 shift=0
xfb23 fb23 fb24 cyclepulse cycle=23 shift=0
xfb24 fb24 fb25 cyclepulse cycle=24 shift=0

* disabled and disarmed
xfb25 fb25 fb26 cyclepulse cycle=25 shift=100p
xfb26 fb26 fb27 cyclepulse cycle=26 shift=100p
vfbhigh fb27 0 {vdd}

* ----------------------------------------------------------------------------
* Detector, pump and filter
* ----------------------------------------------------------------------------
* the pump's bias follows VCTRL
xbias vctrl en vbnp vbpp vpre icpb vdd 0 replicabias
vicp  icpb  icp 0
xpfd  refb fbb arm up upb dn dnb vdd 0 pfd
xcp   up upb dn dnb en icp vctrl vdd 0 chargepump
xlf   vctrl low vpre vdd 0 loopfilter

* ----------------------------------------------------------------------------
* Inputs of the lock sampler
* ----------------------------------------------------------------------------
* Copies of the transistors of locksampler whose gates sit on REFB and FBB in
* the top, each drain on a net of its own. pump.py checks them against the
* netlist before a run.
Nlocksampler_REFB_NRC1P locksampler_RC1   REFB VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRC1N locksampler_RC1   REFB VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRMP  locksampler_RDM   REFB VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRMN  locksampler_RDM   REFB VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRSP  locksampler_RDS   REFB VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRSN  locksampler_RDS   REFB VSS VSS nmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFMIP1 locksampler_FMIPX FBB  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFMIN1 locksampler_FMINX FBB  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFD1P  locksampler_FD1   FBB  VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFD1N  locksampler_FD1   FBB  VSS VSS nmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NLMIP1 locksampler_LMIPX FBB  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NLMIN1 locksampler_LMINX FBB  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}

* wire load on the nets between blocks
cwup   up    0 {0.15f*wire*cscale}
cwupb  upb   0 {0.15f*wire*cscale}
cwdn   dn    0 {0.15f*wire*cscale}
cwdnb  dnb   0 {0.15f*wire*cscale}
cwrefb refb  0 {0.15f*wire*cscale}
cwfbb  fbb   0 {0.15f*wire*cscale}
cwicp  icp   0 {0.15f*wire*cscale}
cwvbnp vbnp  0 {0.15f*wire*cscale}
cwvbpp vbpp  0 {0.15f*wire*cscale}
cwvpre vpre  0 {0.15f*wire*cscale}
cwctrl vctrl 0 {0.15f*wire*cscale}
cwarm  arm   0 {0.15f*wire*cscale}
cwen   en    0 {0.15f*wire*cscale}
CW_locksampler_FD1   locksampler_FD1   VSS {0.15f*wire*cscale}
CW_locksampler_FMINX locksampler_FMINX VSS {0.15f*wire*cscale}
CW_locksampler_FMIPX locksampler_FMIPX VSS {0.15f*wire*cscale}
CW_locksampler_LMINX locksampler_LMINX VSS {0.15f*wire*cscale}
CW_locksampler_LMIPX locksampler_LMIPX VSS {0.15f*wire*cscale}
CW_locksampler_RC1   locksampler_RC1   VSS {0.15f*wire*cscale}
CW_locksampler_RDM   locksampler_RDM   VSS {0.15f*wire*cscale}
CW_locksampler_RDS   locksampler_RDS   VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A floating node between two off fins has no DC path at -40 C, and rshunt
* gives it 0.07 nA at 0.7 V.
.options method=trap rshunt=1e10
.tran 1p {first+cycles*period} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt i(vhold) i(vicp) v(refb) v(fbb) v(up) v(upb) v(dn) v(dnb)
echo DECK DONE
.endc
.end
