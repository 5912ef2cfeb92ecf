monitor filter operating points and flags, one monitor per case
* ============================================================================
* monitor_start.sp   operating points of every monitor case
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* ----------------------------------------------------------------------------
* Clock mean levels
* ----------------------------------------------------------------------------
* Each clock is replaced by its mean level over whole cycles of the probe, so
* that the dividers, the injection switches and the foot carry their own drops.
.param true_duty45       = 0.315   complement_duty45       = 0.385
.param true_duty49       = 0.343   complement_duty49       = 0.357
.param true_duty51       = 0.357   complement_duty51       = 0.343
.param true_duty55       = 0.385   complement_duty55       = 0.315
.param true_test0_duty47 = 0.3325  complement_test0_duty47 = 0.3675
.param true_test1_duty52 = 0.3675  complement_test1_duty52 = 0.3325
.param true_disabled     = 0.385   complement_disabled     = 0.315

* ----------------------------------------------------------------------------
* Monitors
* ----------------------------------------------------------------------------
vmon     vmon  0  {vdd}
vhigh    high  0  {vdd}
cw_vmon  vmon  0  {0.15f*wire*cscale}
cw_high  high  0  {0.15f*wire*cscale}

* duty45
xduty45 clkout_duty45 clkoutb_duty45 high 0 0 dutyhi_duty45 dutylo_duty45 vmon 0 dutymon
vclkout_duty45     clkout_duty45   0  {true_duty45}
vclkoutb_duty45    clkoutb_duty45  0  {complement_duty45}
cw_clkout_duty45   clkout_duty45   0  {0.15f*wire*cscale}
cw_clkoutb_duty45  clkoutb_duty45  0  {0.15f*wire*cscale}
cw_dutyhi_duty45   dutyhi_duty45   0  {0.15f*wire*cscale}
cw_dutylo_duty45   dutylo_duty45   0  {0.15f*wire*cscale}

* duty49
xduty49 clkout_duty49 clkoutb_duty49 high 0 0 dutyhi_duty49 dutylo_duty49 vmon 0 dutymon
vclkout_duty49     clkout_duty49   0  {true_duty49}
vclkoutb_duty49    clkoutb_duty49  0  {complement_duty49}
cw_clkout_duty49   clkout_duty49   0  {0.15f*wire*cscale}
cw_clkoutb_duty49  clkoutb_duty49  0  {0.15f*wire*cscale}
cw_dutyhi_duty49   dutyhi_duty49   0  {0.15f*wire*cscale}
cw_dutylo_duty49   dutylo_duty49   0  {0.15f*wire*cscale}

* duty51
xduty51 clkout_duty51 clkoutb_duty51 high 0 0 dutyhi_duty51 dutylo_duty51 vmon 0 dutymon
vclkout_duty51     clkout_duty51   0  {true_duty51}
vclkoutb_duty51    clkoutb_duty51  0  {complement_duty51}
cw_clkout_duty51   clkout_duty51   0  {0.15f*wire*cscale}
cw_clkoutb_duty51  clkoutb_duty51  0  {0.15f*wire*cscale}
cw_dutyhi_duty51   dutyhi_duty51   0  {0.15f*wire*cscale}
cw_dutylo_duty51   dutylo_duty51   0  {0.15f*wire*cscale}

* duty55
xduty55 clkout_duty55 clkoutb_duty55 high 0 0 dutyhi_duty55 dutylo_duty55 vmon 0 dutymon
vclkout_duty55     clkout_duty55   0  {true_duty55}
vclkoutb_duty55    clkoutb_duty55  0  {complement_duty55}
cw_clkout_duty55   clkout_duty55   0  {0.15f*wire*cscale}
cw_clkoutb_duty55  clkoutb_duty55  0  {0.15f*wire*cscale}
cw_dutyhi_duty55   dutyhi_duty55   0  {0.15f*wire*cscale}
cw_dutylo_duty55   dutylo_duty55   0  {0.15f*wire*cscale}

* test0_duty47
xtest0_duty47 clkout_test0_duty47 clkoutb_test0_duty47 high high 0 dutyhi_test0_duty47 dutylo_test0_duty47 vmon 0 dutymon
vclkout_test0_duty47     clkout_test0_duty47   0  {true_test0_duty47}
vclkoutb_test0_duty47    clkoutb_test0_duty47  0  {complement_test0_duty47}
cw_clkout_test0_duty47   clkout_test0_duty47   0  {0.15f*wire*cscale}
cw_clkoutb_test0_duty47  clkoutb_test0_duty47  0  {0.15f*wire*cscale}
cw_dutyhi_test0_duty47   dutyhi_test0_duty47   0  {0.15f*wire*cscale}
cw_dutylo_test0_duty47   dutylo_test0_duty47   0  {0.15f*wire*cscale}

* test1_duty52
xtest1_duty52 clkout_test1_duty52 clkoutb_test1_duty52 high 0 high dutyhi_test1_duty52 dutylo_test1_duty52 vmon 0 dutymon
vclkout_test1_duty52     clkout_test1_duty52   0  {true_test1_duty52}
vclkoutb_test1_duty52    clkoutb_test1_duty52  0  {complement_test1_duty52}
cw_clkout_test1_duty52   clkout_test1_duty52   0  {0.15f*wire*cscale}
cw_clkoutb_test1_duty52  clkoutb_test1_duty52  0  {0.15f*wire*cscale}
cw_dutyhi_test1_duty52   dutyhi_test1_duty52   0  {0.15f*wire*cscale}
cw_dutylo_test1_duty52   dutylo_test1_duty52   0  {0.15f*wire*cscale}

* disabled
xdisabled clkout_disabled clkoutb_disabled 0 high 0 dutyhi_disabled dutylo_disabled vmon 0 dutymon
vclkout_disabled     clkout_disabled   0  {true_disabled}
vclkoutb_disabled    clkoutb_disabled  0  {complement_disabled}
cw_clkout_disabled   clkout_disabled   0  {0.15f*wire*cscale}
cw_clkoutb_disabled  clkoutb_disabled  0  {0.15f*wire*cscale}
cw_dutyhi_disabled   dutyhi_disabled   0  {0.15f*wire*cscale}
cw_dutylo_disabled   dutylo_disabled   0  {0.15f*wire*cscale}

.control
op
let start_level = v(xduty45.mean_true)
echo START duty45 mean_true $&start_level
let start_level = v(xduty45.mean_complement)
echo START duty45 mean_complement $&start_level
let flag_level = v(dutyhi_duty45)
echo FLAG duty45 dutyhi $&flag_level
let flag_level = v(dutylo_duty45)
echo FLAG duty45 dutylo $&flag_level
let start_level = v(xduty49.mean_true)
echo START duty49 mean_true $&start_level
let start_level = v(xduty49.mean_complement)
echo START duty49 mean_complement $&start_level
let flag_level = v(dutyhi_duty49)
echo FLAG duty49 dutyhi $&flag_level
let flag_level = v(dutylo_duty49)
echo FLAG duty49 dutylo $&flag_level
let start_level = v(xduty51.mean_true)
echo START duty51 mean_true $&start_level
let start_level = v(xduty51.mean_complement)
echo START duty51 mean_complement $&start_level
let flag_level = v(dutyhi_duty51)
echo FLAG duty51 dutyhi $&flag_level
let flag_level = v(dutylo_duty51)
echo FLAG duty51 dutylo $&flag_level
let start_level = v(xduty55.mean_true)
echo START duty55 mean_true $&start_level
let start_level = v(xduty55.mean_complement)
echo START duty55 mean_complement $&start_level
let flag_level = v(dutyhi_duty55)
echo FLAG duty55 dutyhi $&flag_level
let flag_level = v(dutylo_duty55)
echo FLAG duty55 dutylo $&flag_level
let start_level = v(xtest0_duty47.mean_true)
echo START test0_duty47 mean_true $&start_level
let start_level = v(xtest0_duty47.mean_complement)
echo START test0_duty47 mean_complement $&start_level
let flag_level = v(dutyhi_test0_duty47)
echo FLAG test0_duty47 dutyhi $&flag_level
let flag_level = v(dutylo_test0_duty47)
echo FLAG test0_duty47 dutylo $&flag_level
let start_level = v(xtest1_duty52.mean_true)
echo START test1_duty52 mean_true $&start_level
let start_level = v(xtest1_duty52.mean_complement)
echo START test1_duty52 mean_complement $&start_level
let flag_level = v(dutyhi_test1_duty52)
echo FLAG test1_duty52 dutyhi $&flag_level
let flag_level = v(dutylo_test1_duty52)
echo FLAG test1_duty52 dutylo $&flag_level
let start_level = v(xdisabled.mean_true)
echo START disabled mean_true $&start_level
let start_level = v(xdisabled.mean_complement)
echo START disabled mean_complement $&start_level
let flag_level = v(dutyhi_disabled)
echo FLAG disabled dutyhi $&flag_level
let flag_level = v(dutylo_disabled)
echo FLAG disabled dutylo $&flag_level
echo DECK DONE
.endc
.end
