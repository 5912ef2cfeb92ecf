* ============================================================================
* pump_match.sp   pump up and down currents with switches held
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* One pump steers up and down into VCTRL at once, the other up alone, so the
* first carries the difference and the second the up current.
.param bottom=0.2 top=0.45 increment=0.01 middle=0.325

* ----------------------------------------------------------------------------
* Supply, switch levels and VCTRL
* ----------------------------------------------------------------------------
vdd   vdd    0 {vdd}
ven   en     0 {vdd}
vhigh high   0 {vdd}
vlow  low    0 0
vc    vctrl  0 {middle}
vc2   vctrl2 vctrl 0

* ----------------------------------------------------------------------------
* Pumps, each with its bias
* ----------------------------------------------------------------------------
xbiasboth vctrl en vbnb vbpb vprebiasboth icpboth vdd 0 replicabias
xbiasup   vctrl en vbnu vbpu vprebiasup   icpup   vdd 0 replicabias
xpumpboth high low  high low  en icpboth vctrl  vdd 0 chargepump
xpumpup   high low  low  high en icpup   vctrl2 vdd 0 chargepump

* wire load on the nets between blocks
cwen      en           0 {0.15f*wire*cscale}
cwhigh    high         0 {0.15f*wire*cscale}
cwvctrl   vctrl        0 {0.15f*wire*cscale}
cwvbnb    vbnb         0 {0.15f*wire*cscale}
cwvbpb    vbpb         0 {0.15f*wire*cscale}
cwvpreb   vprebiasboth 0 {0.15f*wire*cscale}
cwicpb    icpboth      0 {0.15f*wire*cscale}
cwvbnu    vbnu         0 {0.15f*wire*cscale}
cwvbpu    vbpu         0 {0.15f*wire*cscale}
cwvpreu   vprebiasup   0 {0.15f*wire*cscale}
cwicpu    icpup        0 {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options rshunt=1e10
.dc vc {bottom} {top+1u} {increment}

.control
run
set wr_singlescale
set wr_vecnames
wrdata match.txt i(vc) i(vc2)
echo DECK DONE
.endc
.end
