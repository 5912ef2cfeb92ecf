tuning bias
* ============================================================================
* tuning_bias.sp   replica bias at VPRE and its rails over VCTRL
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

.param low=0.20 high=0.45 increment=0.025

.csparam low={low}
.csparam high={high}
.csparam increment={increment}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0
VCT VCTRL 0 0.3
XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias

* ICP held at VDD/2
VICP ICPS 0 {vdd/2}
RICP ICPS ICP {10*rscale}

* ----------------------------------------------------------------------------
* Rail copies
* ----------------------------------------------------------------------------
* A pull-down and a pull-up path of a stage, each output held at VDD/2, with
* the switches on.
VMN MN 0 {vdd/2}
VMP MP 0 {vdd/2}
NSN MN VDD SN VSS nmos_slvt l=20n nfin=4 asej={4 * 918e-18} adej={4 * 918e-18} psej={4 * 27e-9 + 68e-9} pdej={4 * 27e-9 + 68e-9}
NTN SN VBN VSS VSS nmos_slvt l=40n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
NSP MP VSS SP VDD pmos_slvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
NTP SP VBP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWVCTRL VCTRL VSS {0.15f*wire*cscale}
CWVBN   VBN   VSS {0.15f*wire*cscale}
CWVBP   VBP   VSS {0.15f*wire*cscale}
CWVPRE  VPRE  VSS {0.15f*wire*cscale}
CWICP   ICP   VSS {0.15f*wire*cscale}
CWICPS  ICPS  VSS {0.15f*wire*cscale}
CWMN    MN    VSS {0.15f*wire*cscale}
CWMP    MP    VSS {0.15f*wire*cscale}
CWSN    SN    VSS {0.15f*wire*cscale}
CWSP    SP    VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
op
let vpre_level = v(vpre)
echo VPRE_LEVEL $&vpre_level

alter VCT dc = $&vpre_level
op
let icp_at_vpre = -i(vicp)
let down_at_vpre = -i(vmn)
echo ICP_AT_VPRE $&icp_at_vpre
echo DOWN_AT_VPRE $&down_at_vpre

dc VCT $&low $&high $&increment
let mismatch = abs(i(vmp) + i(vmn)) / abs(i(vmn))
let worst = vecmax(mismatch)
echo MISMATCH $&worst
echo DECK DONE
.endc
.end
