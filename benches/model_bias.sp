model bias point
* ============================================================================
* model_bias.sp   replica bias levels at one VCTRL
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

.param vctrl=0.325

* supplies
VDD VDD   0 {vdd}
VEN EN    0 {vdd}
VCT VCTRL 0 {vctrl}

* replica bias
* ICP is tied to VDD, as the diode of the pump's mirror would hold it.
XBIAS VCTRL EN VBN VBP VPRE ICP VDD 0 replicabias
VICP  VDD ICP 0

* wire load
CWEN    EN    0 {0.15f*wire*cscale}
CWVBN   VBN   0 {0.15f*wire*cscale}
CWVBP   VBP   0 {0.15f*wire*cscale}
CWVPRE  VPRE  0 {0.15f*wire*cscale}
CWVCTRL VCTRL 0 {0.15f*wire*cscale}

.options rshunt=1e10

.control
op
let vpre_level = v(vpre)
let vbn_level  = v(vbn)
let vbp_level  = v(vbp)
echo VPRE_LEVEL $&vpre_level
echo VBN_LEVEL $&vbn_level
echo VBP_LEVEL $&vbp_level
echo DECK DONE
.endc
.end
