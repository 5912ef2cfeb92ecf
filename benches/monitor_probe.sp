monitor probe: outbuf pair into dutymon from rest
* ============================================================================
* monitor_probe.sp   output buffers' duty shift and first edges
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
* Every case starts its sources as this deck does, so the clocks' levels at
* t = 0 and their first edges carry over to the cases.
.param source_true=0.45 source_complement=0.55 test0=0 test1=0 enable=1
.param stop=2n solver=0
.param period=250p edge=10p source_r=300 clock_load=20f flag_load=1f maxstep=2p
.csparam solver={solver}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vmon    vmon    0  {vdd}
vbuf    vbuf    0  {vdd}
ven     en      0  {enable*vdd}
vtest0  test0   0  {test0*vdd}
vtest1  test1   0  {test1*vdd}

* ----------------------------------------------------------------------------
* CLKOUT and CLKOUTB from two output buffers
* ----------------------------------------------------------------------------
vtrue        true_source        0  PULSE(0 {vdd} 0 {edge} {edge} {source_true*period-edge} {period})
vcomplement  complement_source  0  PULSE({vdd} 0 0 {edge} {edge} {(1-source_complement)*period-edge} {period})
rtrue        true_source        ck4_true        {source_r}
rcomplement  complement_source  ck4_complement  {source_r}
xbuffer_true        ck4_true        clkout   vbuf 0 outbuf
xbuffer_complement  ck4_complement  clkoutb  vbuf 0 outbuf
cclkout   clkout   0  {clock_load}
cclkoutb  clkoutb  0  {clock_load}

* ----------------------------------------------------------------------------
* Monitor
* ----------------------------------------------------------------------------
xmonitor  clkout clkoutb en test0 test1 dutyhi dutylo vmon 0 dutymon
cdutyhi   dutyhi  0  {flag_load}
cdutylo   dutylo  0  {flag_load}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_true_source        true_source        0  {0.15f*wire*cscale}
cw_complement_source  complement_source  0  {0.15f*wire*cscale}
cw_ck4_true           ck4_true           0  {0.15f*wire*cscale}
cw_ck4_complement     ck4_complement     0  {0.15f*wire*cscale}
cw_clkout             clkout             0  {0.15f*wire*cscale}
cw_clkoutb            clkoutb            0  {0.15f*wire*cscale}
cw_en                 en                 0  {0.15f*wire*cscale}
cw_test0              test0              0  {0.15f*wire*cscale}
cw_test1              test1              0  {0.15f*wire*cscale}
cw_dutyhi             dutyhi             0  {0.15f*wire*cscale}
cw_dutylo             dutylo             0  {0.15f*wire*cscale}
cw_vmon               vmon               0  {0.15f*wire*cscale}
cw_vbuf               vbuf               0  {0.15f*wire*cscale}

.options method=trap
.tran 1p {stop} 0 {maxstep}

.control
if solver = 0
  option noopiter
end
if solver = 2
  option rshunt=1e12
end
set wr_singlescale
set wr_vecnames
run
wrdata monitor_probe.txt v(dutyhi) v(dutylo) v(clkout) v(clkoutb) i(vmon) v(xmonitor.tap_true) v(xmonitor.mean_complement) v(xmonitor.tap_complement) v(xmonitor.mean_true)
echo DECK DONE
.endc
.end
