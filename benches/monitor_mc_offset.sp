monitor offset: one monitor on a swept clock level
* ============================================================================
* monitor_mc_offset.sp   comparator trip points of one monitor
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* ----------------------------------------------------------------------------
* Clock mean levels
* ----------------------------------------------------------------------------
* CLKOUT is swept over the mean levels of low to high duty, and CLKOUTB
* follows at the complement, as a complementary pair would. The monitor takes
* one seed's offsets by alter lines ahead of the sweep. The sweep aims the runs
* with both output buffers and gives each comparator's input difference at its
* trip; the flags of those runs bound where each trip lies.
.param low=0.44 high=0.56 step=0.25m

vmon      vmon     0  {vdd}
vhigh     high     0  {vdd}
vclkout   clkout   0  {0.5*vdd}
bclkoutb  clkoutb  0  V = {vdd} - v(clkout)

* ----------------------------------------------------------------------------
* Monitor
* ----------------------------------------------------------------------------
xmonitor  clkout clkoutb high 0 0 dutyhi dutylo vmon 0 dutymon

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_vmon     vmon     0  {0.15f*wire*cscale}
cw_high     high     0  {0.15f*wire*cscale}
cw_clkout   clkout   0  {0.15f*wire*cscale}
cw_clkoutb  clkoutb  0  {0.15f*wire*cscale}
cw_dutyhi   dutyhi   0  {0.15f*wire*cscale}
cw_dutylo   dutylo   0  {0.15f*wire*cscale}

.dc vclkout {low*vdd} {high*vdd} {step*vdd}

.control
run
set wr_singlescale
set wr_vecnames
wrdata monitor_mc_offset.txt v(clkout) v(dutyhi) v(dutylo) v(xmonitor.tap_true) v(xmonitor.mean_complement) v(xmonitor.tap_complement) v(xmonitor.mean_true)
echo DECK DONE
.endc
.end
