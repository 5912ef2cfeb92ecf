* ============================================================================
* phases_bias.sp   replica bias level VPRE at mid-rail VCTRL
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VSS   VSS   0 0
VEN   EN    0 {vdd}
VCTL  VCTRL 0 {vdd/2}
XBIAS VCTRL EN VBN VBP VPRE ICP VDD VSS replicabias

* the charge pump takes ICP into a diode-connected mirror
NICP  ICP ICP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWVBN   VBN   VSS {0.15f*wire*cscale}
CWVBP   VBP   VSS {0.15f*wire*cscale}
CWVPRE  VPRE  VSS {0.15f*wire*cscale}
CWICP   ICP   VSS {0.15f*wire*cscale}
CWEN    EN    VSS {0.15f*wire*cscale}
CWVCTRL VCTRL VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options rshunt=1e10

.control
op
let vpre_level = v(vpre)
echo VPRE_LEVEL $&vpre_level
echo DECK DONE
.endc
.end
