* ============================================================================
* pump_preset.sp   filter preset from a far VCTRL to VPRE
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* VCTRL starts at level, PRESET rises at close and falls at release
.param level=0.6 close=2n release=60n stop=64n maxstep=20p edge=20p

* ----------------------------------------------------------------------------
* Supplies and search-time controls
* ----------------------------------------------------------------------------
vdd    vdd    0    {vdd}
vlow   low    0    0

* pump off and detector disarmed, as through the band search
rarm   low    arm    1k
ren    low    en     1k
rrefb  low    refb   1k
rfbb   low    fbb    1k

* ----------------------------------------------------------------------------
* PRESET from the logic's output cell
* ----------------------------------------------------------------------------
* A logic-level edge behind 1 kOhm into the 2-fin and 6-fin inverters that
* drive every control of the logic (the fins of the kit's BUFx2).
vpres  pres   0    pwl(0 0 {close} 0 {close+edge} {vdd} {release} {vdd} {release+edge} 0)
rpres  pres   presi 1k
ndap   presm  presi vdd vdd pmos_rvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
ndan   presm  presi 0   0   nmos_rvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
ndbp   preset presm vdd vdd pmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
ndbn   preset presm 0   0   nmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Every block on VCTRL: bias, detector, pump and filter
* ----------------------------------------------------------------------------
* The bias stays enabled, as in the analog top, while the pump's EN is low.
xbias  vctrl vdd vbn vbp vpre icp vdd 0 replicabias
xpfd   refb fbb arm up upb dn dnb vdd 0 pfd
xpump  up upb dn dnb en icp vctrl vdd 0 chargepump
xfilt  vctrl preset vpre vdd 0 loopfilter

* ----------------------------------------------------------------------------
* Line's bias load and wire load
* ----------------------------------------------------------------------------
* the starving devices of the line's ten stages and the capture path's two
nlinen  0      vbn 0   0   nmos_slvt l=40n nfin=24 asej={24 * 918e-18} adej={24 * 918e-18} psej={24 * 27e-9 + 68e-9} pdej={24 * 27e-9 + 68e-9}
nlinep  vdd    vbp vdd vdd pmos_slvt l=40n nfin=36 asej={36 * 918e-18} adej={36 * 918e-18} psej={36 * 27e-9 + 68e-9} pdej={36 * 27e-9 + 68e-9}
cwvctrl vctrl  0   {0.15f*wire*cscale}
cwpres  pres   0   {0.15f*wire*cscale}
cwpresi presi  0   {0.15f*wire*cscale}
cwpresm presm  0   {0.15f*wire*cscale}
cwpre   preset 0   {0.15f*wire*cscale}
cwarm   arm    0   {0.15f*wire*cscale}
cwen    en     0   {0.15f*wire*cscale}
cwrefb  refb   0   {0.15f*wire*cscale}
cwfbb   fbb    0   {0.15f*wire*cscale}
cwvbn   vbn    0   {0.15f*wire*cscale}
cwvbp   vbp    0   {0.15f*wire*cscale}
cwvpre  vpre   0   {0.15f*wire*cscale}
cwicp   icp    0   {0.15f*wire*cscale}
cwup    up     0   {0.15f*wire*cscale}
cwupb   upb    0   {0.15f*wire*cscale}
cwdn    dn     0   {0.15f*wire*cscale}
cwdnb   dnb    0   {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v(vctrl)={level}
.options method=trap rshunt=1e10
.tran 5p {stop} 0 {maxstep}

.control
save v(vctrl) v(vpre) v(preset) v(vbn) @r.xbias.rp1[i]
run
set wr_singlescale
set wr_vecnames
wrdata pump_preset.txt v(vctrl) v(vpre) v(preset) v(vbn) @r.xbias.rp1[i]
echo DECK DONE
.endc
.end
