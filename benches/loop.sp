* ============================================================================
* loop.sp   closed loop on transistors from a quarter-period error
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice
.include ../spice/mixbank.spice
.include ../spice/dllx4_core.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* tt start of the model bench: band 3, FB a quarter period late
.param fref=1e9 vstart=0.18 cycles=50 refhigh=1 armcycle=2 maxstep=2p
.param b0=1 b1=1 b2=0 b3=0
.param period={1/fref} edge=20p armed={armcycle*period+period/8}

* ----------------------------------------------------------------------------
* Reference and controls behind 1 kOhm
* ----------------------------------------------------------------------------
vdd    vdd    0    {vdd}
vss    vss    0    0
vref   refs   0    pulse({vdd*refhigh} {vdd*(1-refhigh)} {period/4} {edge} {edge} {period/2-edge} {period})
rref   refs   ref  1k
varm   arms   0    pwl(0 0 {armed} 0 {armed+edge} {vdd})
rarm   arms   arm  1k
vlow   low    0    0
vhigh  high   0    {vdd}
rpre   low    preset 1k
rcal   low    calsel 1k
rstep  low    step   1k
ren    high   en     1k
vband0 band0  0    {vdd*b0}
vband1 band1  0    {vdd*b1}
vband2 band2  0    {vdd*b2}
vband3 band3  0    {vdd*b3}

* ----------------------------------------------------------------------------
* Analog core and output load
* ----------------------------------------------------------------------------
xcore  ref calsel step arm preset en band0 band1 band2 band3
+      reft capt capc vbn vbp refb a6b fbb ck4 ck4b clkout vctrl vdd 0 dllx4_core
cload  clkout 0 {20f*cscale}

* ----------------------------------------------------------------------------
* Inputs of the top's other blocks
* ----------------------------------------------------------------------------
* Copies of the transistors of locksampler, clkdiv, capturepath and the second
* outbuf whose gates sit on REFB, FBB, A6B, REFT, CK4, CAPT, CAPC and CK4B, each
* drain on a net of its own. loop.py checks them against the netlists before
* a run. Copies of one kind on one net stand as one device of their summed
* fins, which keeps the gate load with fewer devices.
Nlocksampler_REFB_NRC1P_NRMP     locksampler_RC1_RDM     REFB   VDD VDD pmos_rvt  l=20n nfin=4 asej={(2 * 918e-18) + (2 * 918e-18)} adej={(2 * 918e-18) + (2 * 918e-18)} psej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)} pdej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)}
Nlocksampler_REFB_NRC1N_NRMN     locksampler_RC1_RDM     REFB   VSS VSS nmos_rvt  l=20n nfin=4 asej={(2 * 918e-18) + (2 * 918e-18)} adej={(2 * 918e-18) + (2 * 918e-18)} psej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)} pdej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)}
Nlocksampler_REFB_NRSP           locksampler_RDS         REFB   VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRSN           locksampler_RDS         REFB   VSS VSS nmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFMIP1_NLMIP1   locksampler_FMIPX_LMIPX FBB    VDD VDD pmos_rvt  l=20n nfin=4 asej={(2 * 918e-18) + (2 * 918e-18)} adej={(2 * 918e-18) + (2 * 918e-18)} psej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)} pdej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)}
Nlocksampler_FBB_NFMIN1_NLMIN1   locksampler_FMINX_LMINX FBB    VSS VSS nmos_rvt  l=20n nfin=4 asej={(2 * 918e-18) + (2 * 918e-18)} adej={(2 * 918e-18) + (2 * 918e-18)} psej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)} pdej={(2 * 27e-9 + 68e-9) + (2 * 27e-9 + 68e-9)}
Nlocksampler_FBB_NFD1P           locksampler_FD1         FBB    VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFD1N           locksampler_FD1         FBB    VSS VSS nmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_A6B_NHMIP1          locksampler_HMIPX       A6B    VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_A6B_NHMIN1          locksampler_HMINX       A6B    VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nclkdiv_REFT_NR1CBP              clkdiv_R1CKB            REFT   VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nclkdiv_REFT_NR1CBN              clkdiv_R1CKB            REFT   VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nclkdiv_CK4_NK1CBP               clkdiv_K1CKB            CK4    VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nclkdiv_CK4_NK1CBN               clkdiv_K1CKB            CK4    VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Noutbuf_CK4B_NP1                 outbuf_S1               CK4B   VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Noutbuf_CK4B_N1                  outbuf_S1               CK4B   VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Ncapturepath_CAPT_XC0_NPA   capturepath_CB    CAPT   VDD VDD pmos_slvt l=20n nfin=252 asej={252 * (1 * 918e-18)} adej={252 * (1 * 918e-18)} psej={252 * (1 * 27e-9 + 68e-9)} pdej={252 * (1 * 27e-9 + 68e-9)}
Ncapturepath_CAPT_XC0_NNA   capturepath_CB    CAPT   VSS VSS nmos_slvt l=20n nfin=168 asej={168 * (1 * 918e-18)} adej={168 * (1 * 918e-18)} psej={168 * (1 * 27e-9 + 68e-9)} pdej={168 * (1 * 27e-9 + 68e-9)}
Ncapturepath_CAPC_XC0_NPB   capturepath_CA    CAPC   VDD VDD pmos_slvt l=20n nfin=252 asej={252 * (1 * 918e-18)} adej={252 * (1 * 918e-18)} psej={252 * (1 * 27e-9 + 68e-9)} pdej={252 * (1 * 27e-9 + 68e-9)}
Ncapturepath_CAPC_XC0_NNB   capturepath_CA    CAPC   VSS VSS nmos_slvt l=20n nfin=168 asej={168 * (1 * 918e-18)} adej={168 * (1 * 918e-18)} psej={168 * (1 * 27e-9 + 68e-9)} pdej={168 * (1 * 27e-9 + 68e-9)}

* ----------------------------------------------------------------------------
* Wire load on the nets of this level
* ----------------------------------------------------------------------------
cwref   ref    0 {0.15f*wire*cscale}
cwarm   arm    0 {0.15f*wire*cscale}
cwpre   preset 0 {0.15f*wire*cscale}
cwcal   calsel 0 {0.15f*wire*cscale}
cwstep  step   0 {0.15f*wire*cscale}
cwen    en     0 {0.15f*wire*cscale}
cwb0    band0  0 {0.15f*wire*cscale}
cwb1    band1  0 {0.15f*wire*cscale}
cwb2    band2  0 {0.15f*wire*cscale}
cwb3    band3  0 {0.15f*wire*cscale}
cwreft  reft   0 {0.15f*wire*cscale}
cwcapt  capt   0 {0.15f*wire*cscale}
cwcapc  capc   0 {0.15f*wire*cscale}
cwvbn   vbn    0 {0.15f*wire*cscale}
cwvbp   vbp    0 {0.15f*wire*cscale}
cwrefb  refb   0 {0.15f*wire*cscale}
cwa6b   a6b    0 {0.15f*wire*cscale}
cwfbb   fbb    0 {0.15f*wire*cscale}
cwck4   ck4    0 {0.15f*wire*cscale}
cwck4b  ck4b   0 {0.15f*wire*cscale}
cwvctrl vctrl  0 {0.15f*wire*cscale}
cwout   clkout 0 {0.15f*wire*cscale}
CW_capturepath_CA    capturepath_CA    VSS {0.15f*wire*cscale}
CW_capturepath_CB    capturepath_CB    VSS {0.15f*wire*cscale}
CW_clkdiv_K1CKB            clkdiv_K1CKB            VSS {0.15f*wire*cscale}
CW_clkdiv_R1CKB            clkdiv_R1CKB            VSS {0.15f*wire*cscale}
CW_locksampler_FD1         locksampler_FD1         VSS {0.15f*wire*cscale}
CW_locksampler_FMINX_LMINX locksampler_FMINX_LMINX VSS {0.15f*wire*cscale}
CW_locksampler_FMIPX_LMIPX locksampler_FMIPX_LMIPX VSS {0.15f*wire*cscale}
CW_locksampler_HMINX       locksampler_HMINX       VSS {0.15f*wire*cscale}
CW_locksampler_HMIPX       locksampler_HMIPX       VSS {0.15f*wire*cscale}
CW_locksampler_RC1_RDM     locksampler_RC1_RDM     VSS {0.15f*wire*cscale}
CW_locksampler_RDS         locksampler_RDS         VSS {0.15f*wire*cscale}
CW_outbuf_S1               outbuf_S1               VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v(vctrl)={vstart}
* A floating node between two off fins has no DC path at -40 C, and rshunt
* gives it 0.07 nA at 0.7 V. The step is held to 2 ps. At 5 ps the solver
* crossed each REFB, FBB and switch-drive edge in two steps, and near lock the
* charge of a cycle moved with where the edges fell on that grid, so the loop
* crept to lock at ff; 2 ps reads the static error within 0.06 ps of 1 ps at
* 60 % of its CPU time. trtol=1 stays from the 5 ps step, where the default
* moved the lock point by 1 ps.
.options method=trap rshunt=1e10 trtol=1
.save v(refb) v(fbb) v(arm) v(vctrl) v(clkout) i(vdd)
+     v(xcore.xmix.y1) v(xcore.xmix.y2) v(xcore.xmix.y3) v(xcore.xmix.y4)
+     v(xcore.xmix.y5) v(xcore.xmix.y6) v(xcore.xmix.y7) v(xcore.xmix.y8)
.tran 1p {cycles*period} 0 {maxstep}

* The run goes to loop.raw as it is computed, so that its progress can be
* followed, and is loaded back for wrdata.
.control
set filetype=binary
run loop.raw
load loop.raw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(refb) v(fbb) v(arm) v(vctrl) v(clkout) i(vdd)
+ v(xcore.xmix.y1) v(xcore.xmix.y2) v(xcore.xmix.y3) v(xcore.xmix.y4)
+ v(xcore.xmix.y5) v(xcore.xmix.y6) v(xcore.xmix.y7) v(xcore.xmix.y8)
echo DECK DONE
.endc
.end
