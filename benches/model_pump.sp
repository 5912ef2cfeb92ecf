model pump currents
* ============================================================================
* model_pump.sp   pump currents over VCTRL and the filter node's capacitance
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

.param vhold=0.325
.csparam supply={vdd}

* supplies and controls
VDD  VDD    0 {vdd}
VEN  EN     0 {vdd}
VUP  UP     0 0
VUPB UPB    0 {vdd}
VDN  DN     0 0
VDNB DNB    0 {vdd}
VPS  PRESET 0 0

* VCTRL hold
* The choke holds VCTRL at DC only, so the AC source reads the node's admittance.
VHOLD HOLD  0     {vhold}
LHOLD HOLD  VCTRL 1e6
IAC   0     VCTRL DC 0 AC 1

* bias, pump and filter
XBIAS VCTRL EN VBN VBP VPRE ICP VDD 0 replicabias
XPUMP UP UPB DN DNB EN ICP VCTRL VDD 0 chargepump
XFILT VCTRL PRESET VPRE VDD 0 loopfilter

* wire load
CWEN     EN     0 {0.15f*wire*cscale}
CWICP    ICP    0 {0.15f*wire*cscale}
CWVBN    VBN    0 {0.15f*wire*cscale}
CWVBP    VBP    0 {0.15f*wire*cscale}
CWVPRE   VPRE   0 {0.15f*wire*cscale}
CWVCTRL  VCTRL  0 {0.15f*wire*cscale}
CWUP     UP     0 {0.15f*wire*cscale}
CWUPB    UPB    0 {0.15f*wire*cscale}
CWDN     DN     0 {0.15f*wire*cscale}
CWDNB    DNB    0 {0.15f*wire*cscale}
CWPRESET PRESET 0 {0.15f*wire*cscale}

.options rshunt=1e10

.control
set wr_singlescale
set wr_vecnames

* idle
dc vhold 0 $&supply 0.005
wrdata model_pump_idle.txt i(vhold)

* up
alter vup dc=$&supply
alter vupb dc=0
dc vhold 0 $&supply 0.005
wrdata model_pump_up.txt i(vhold)

* down
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
dc vhold 0 $&supply 0.005
wrdata model_pump_down.txt i(vhold)

* filter capacitance
alter vdn dc=0
alter vdnb dc=$&supply
ac lin 1 10meg 10meg
let capacitance = imag(1/v(vctrl))/(2*pi*real(frequency))
echo VCTRL_CAPACITANCE $&capacitance
echo DECK DONE
.endc
.end
