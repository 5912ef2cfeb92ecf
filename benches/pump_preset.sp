* ============================================================================
* pump_preset.sp   loop filter preset to VPRE and its release
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

.param middle=0.325

vdd   vdd  0 {vdd}
vpre  vpre 0 {middle}
vps   ps   0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
xlf   vctrl ps vpre vdd 0 loopfilter

* wire load
cwvctrl vctrl 0 {0.15f*wire*cscale}
cwps    ps    0 {0.15f*wire*cscale}
cwvpre  vpre  0 {0.15f*wire*cscale}

.ic v(vctrl)=0
.options method=trap rshunt=1e10
.tran 5p 22n uic

.control
run
meas tran vset find v(vctrl) at=19.9n
meas tran vheld find v(vctrl) at=22n
echo PRESET $&vset $&vheld
echo DECK DONE
.endc
.end
