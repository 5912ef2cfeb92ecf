* ============================================================================
* phases_chain.sp   reference to output: split, bias, line, mixers, buffers
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice
.include ../spice/mixbank.spice

.param period=1n duty=0.5 band=3 vctrl=0.2567 held=0
.param first=0.25 edge=15p stop={3.2*period} step=4p

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VSS   VSS  0 0
VDRV  VDRV 0 {vdd}
VLOW  LOW  0 0
VHIGH HIGH 0 {vdd}
RCAL  LOW  CALSEL 1k
RSTEP LOW  STEP   1k
REN   HIGH EN     1k
VCTL  VCTRL 0 {vctrl}

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* ----------------------------------------------------------------------------
* Reference behind two kit inverters
* ----------------------------------------------------------------------------
* With held=1 REF rises once and stays high, as the band calibration
* launches its step into a line at rest.
VREF  REFI 0 pulse(0 {vdd} {first*period} {edge} {edge}
+     {held ? 10*stop : duty*period - edge} {held ? 20*stop : period})
ND1P  REFM REFI VDRV VDRV pmos_rvt l=20n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}
ND1N  REFM REFI VSS  VSS  nmos_rvt l=20n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}
ND2P  REF  REFM VDRV VDRV pmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
ND2N  REF  REFM VSS  VSS  nmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
XSPLIT REF CALSEL STEP REFT LINT LINC CAPT CAPC VDD VSS refsplit
XBIAS  VCTRL EN VBN VBP VPRE ICP VDD VSS replicabias

* the charge pump takes ICP into a diode-connected mirror
NICP   ICP ICP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

XLINE  LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+      A0 A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 REFB A6B FBB VDD VSS delayline
XBANK  A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 CK4 CK4B CLKOUT VDD VSS mixbank
COUT   CLKOUT VSS {20f*cscale}

* CK4B drives the second buffer of the top, which feeds the duty monitor
XOUTB  CK4B CLKOUTB VDD VSS outbuf
COUTB  CLKOUTB VSS {20f*cscale}

* ----------------------------------------------------------------------------
* Inputs of the top's other blocks
* ----------------------------------------------------------------------------
* Copies of the transistors of pfd, locksampler and clkdiv whose gates sit on
* REFB, FBB, A6B and CK4, each drain on a net of its own. phases.py checks
* them against the cells' netlists before a run.
Npfd_REFB_NPIR          pfd_INR           REFB VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Npfd_REFB_NNIR          pfd_INR           REFB VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Npfd_REFB_NNTM          pfd_ARM           REFB VSS VSS nmos_rvt  l=20n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}
Npfd_REFB_NPTS          pfd_ARMMB         REFB VDD VDD pmos_rvt  l=20n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}
Npfd_FBB_NPIF           pfd_INF           FBB  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Npfd_FBB_NNIF           pfd_INF           FBB  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Npfd_FBB_NNFM           pfd_ARM           FBB  VSS VSS nmos_rvt  l=20n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}
Npfd_FBB_NPFS           pfd_ARM           FBB  VDD VDD pmos_rvt  l=20n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRC1P locksampler_RC1   REFB VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRC1N locksampler_RC1   REFB VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRMP  locksampler_RDM   REFB VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRMN  locksampler_RDM   REFB VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRSP  locksampler_RDS   REFB VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_REFB_NRSN  locksampler_RDS   REFB VSS VSS nmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFMIP1 locksampler_FMIPX FBB  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFMIN1 locksampler_FMINX FBB  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFD1P  locksampler_FD1   FBB  VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NFD1N  locksampler_FD1   FBB  VSS VSS nmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NLMIP1 locksampler_LMIPX FBB  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_FBB_NLMIN1 locksampler_LMINX FBB  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_A6B_NHMIP1 locksampler_HMIPX A6B  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nlocksampler_A6B_NHMIN1 locksampler_HMINX A6B  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nclkdiv_CK4_NK1CBP      clkdiv_K1CKB      CK4  VDD VDD pmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
Nclkdiv_CK4_NK1CBN      clkdiv_K1CKB      CK4  VSS VSS nmos_rvt  l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* The line and the mixer bank load their inner nets, this level their ports.
CW_REF               REF               VSS {0.15f*wire*cscale}
CW_REFM              REFM              VSS {0.15f*wire*cscale}
CW_REFT              REFT              VSS {0.15f*wire*cscale}
CW_CAPC              CAPC              VSS {0.15f*wire*cscale}
CW_CAPT              CAPT              VSS {0.15f*wire*cscale}
CW_CALSEL            CALSEL            VSS {0.15f*wire*cscale}
CW_STEP              STEP              VSS {0.15f*wire*cscale}
CW_EN                EN                VSS {0.15f*wire*cscale}
CW_VPRE              VPRE              VSS {0.15f*wire*cscale}
CW_ICP               ICP               VSS {0.15f*wire*cscale}
CW_CK4               CK4               VSS {0.15f*wire*cscale}
CW_CK4B              CK4B              VSS {0.15f*wire*cscale}
CW_CLKOUT            CLKOUT            VSS {0.15f*wire*cscale}
CW_CLKOUTB           CLKOUTB           VSS {0.15f*wire*cscale}
CW_REFI              REFI              VSS {0.15f*wire*cscale}
CW_VCTRL             VCTRL             VSS {0.15f*wire*cscale}
CW_LINT              LINT              VSS {0.15f*wire*cscale}
CW_LINC              LINC              VSS {0.15f*wire*cscale}
CW_VBN               VBN               VSS {0.15f*wire*cscale}
CW_VBP               VBP               VSS {0.15f*wire*cscale}
CW_BAND0             BAND0             VSS {0.15f*wire*cscale}
CW_BAND1             BAND1             VSS {0.15f*wire*cscale}
CW_BAND2             BAND2             VSS {0.15f*wire*cscale}
CW_BAND3             BAND3             VSS {0.15f*wire*cscale}
CW_A0                A0                VSS {0.15f*wire*cscale}
CW_A1                A1                VSS {0.15f*wire*cscale}
CW_A2                A2                VSS {0.15f*wire*cscale}
CW_A3                A3                VSS {0.15f*wire*cscale}
CW_A4                A4                VSS {0.15f*wire*cscale}
CW_A5                A5                VSS {0.15f*wire*cscale}
CW_A6                A6                VSS {0.15f*wire*cscale}
CW_A7                A7                VSS {0.15f*wire*cscale}
CW_A8                A8                VSS {0.15f*wire*cscale}
CW_B1                B1                VSS {0.15f*wire*cscale}
CW_B2                B2                VSS {0.15f*wire*cscale}
CW_B3                B3                VSS {0.15f*wire*cscale}
CW_B4                B4                VSS {0.15f*wire*cscale}
CW_B5                B5                VSS {0.15f*wire*cscale}
CW_B6                B6                VSS {0.15f*wire*cscale}
CW_B7                B7                VSS {0.15f*wire*cscale}
CW_B8                B8                VSS {0.15f*wire*cscale}
CW_REFB              REFB              VSS {0.15f*wire*cscale}
CW_A6B               A6B               VSS {0.15f*wire*cscale}
CW_FBB               FBB               VSS {0.15f*wire*cscale}
CW_clkdiv_K1CKB      clkdiv_K1CKB      VSS {0.15f*wire*cscale}
CW_locksampler_FD1   locksampler_FD1   VSS {0.15f*wire*cscale}
CW_locksampler_FMINX locksampler_FMINX VSS {0.15f*wire*cscale}
CW_locksampler_FMIPX locksampler_FMIPX VSS {0.15f*wire*cscale}
CW_locksampler_HMINX locksampler_HMINX VSS {0.15f*wire*cscale}
CW_locksampler_HMIPX locksampler_HMIPX VSS {0.15f*wire*cscale}
CW_locksampler_LMINX locksampler_LMINX VSS {0.15f*wire*cscale}
CW_locksampler_LMIPX locksampler_LMIPX VSS {0.15f*wire*cscale}
CW_locksampler_RC1   locksampler_RC1   VSS {0.15f*wire*cscale}
CW_locksampler_RDM   locksampler_RDM   VSS {0.15f*wire*cscale}
CW_locksampler_RDS   locksampler_RDS   VSS {0.15f*wire*cscale}
CW_pfd_ARM           pfd_ARM           VSS {0.15f*wire*cscale}
CW_pfd_ARMMB         pfd_ARMMB         VSS {0.15f*wire*cscale}
CW_pfd_INF           pfd_INF           VSS {0.15f*wire*cscale}
CW_pfd_INR           pfd_INR           VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The operating point of the whole chain does not converge without a start
* for both line inputs. REF is low at time 0, so LINT is low and LINC high.
.options method=trap rshunt=1e10
.ic v(lint)=0 v(linc)={vdd}
.tran {step/2} {stop} 0 {step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata phases_chain.txt v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8)
+ v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8)
+ v(xbank.y1) v(xbank.y2) v(xbank.y3) v(xbank.y4) v(xbank.y5) v(xbank.y6) v(xbank.y7) v(xbank.y8)
+ v(ck4) v(clkout)
echo DECK DONE
.endc
.end
