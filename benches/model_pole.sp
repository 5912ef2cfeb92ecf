model bias pole
* ============================================================================
* model_pole.sp   replica bias stepped on VCTRL with the line's gate load
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

.param vctrl=0.325 delta=5m edge=10p hold=3n step=4p stop=9n

* ----------------------------------------------------------------------------
* Supplies and VCTRL steps
* ----------------------------------------------------------------------------
* VCTRL rises by delta at one hold and falls back at two holds. VDD feeds
* the bias alone, so that its current is the bias's own.
VDD  VDD  0 {vdd}
VDDL VDDL 0 {vdd}
VSS  VSS  0 0
VCT VCTRL 0 pwl(0 {vctrl} {hold} {vctrl} {hold+edge} {vctrl+delta} {2*hold} {vctrl+delta}
+ {2*hold+edge} {vctrl})

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ICP goes into the charge pump's mirror
XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias
NICP  ICP ICP VDDL VDDL pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Line's gate load
* ----------------------------------------------------------------------------
* Stage 0, eight stages, the dummy stage and the capture copy hang on VBP and
* VBN. They are held still here, one rail high and one low, band 0, so
* that the bias alone moves.
XS0  VSS VDDL Q1A Q1B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS1  Q1A Q1B Q2A Q2B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS2  Q2A Q2B Q3A Q3B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS3  Q3A Q3B Q4A Q4B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS4  Q4A Q4B Q5A Q5B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS5  Q5A Q5B Q6A Q6B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS6  Q6A Q6B Q7A Q7B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS7  Q7A Q7B Q8A Q8B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS8  Q8A Q8B Q9A Q9B VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS9  Q9A Q9B QDA QDB VBN VBP VSS VSS VSS VSS VDDL VSS delaystage
XS10 VSS VDDL QCA QCB VBN VBP VSS VSS VSS VSS VDDL VSS delaystage

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWVCTRL VCTRL VSS {0.15f*wire*cscale}
CWVBN   VBN   VSS {0.15f*wire*cscale}
CWVBP   VBP   VSS {0.15f*wire*cscale}
CWVPRE  VPRE  VSS {0.15f*wire*cscale}
CWICP   ICP   VSS {0.15f*wire*cscale}
CWQ1A   Q1A   VSS {0.15f*wire*cscale}
CWQ1B   Q1B   VSS {0.15f*wire*cscale}
CWQ2A   Q2A   VSS {0.15f*wire*cscale}
CWQ2B   Q2B   VSS {0.15f*wire*cscale}
CWQ3A   Q3A   VSS {0.15f*wire*cscale}
CWQ3B   Q3B   VSS {0.15f*wire*cscale}
CWQ4A   Q4A   VSS {0.15f*wire*cscale}
CWQ4B   Q4B   VSS {0.15f*wire*cscale}
CWQ5A   Q5A   VSS {0.15f*wire*cscale}
CWQ5B   Q5B   VSS {0.15f*wire*cscale}
CWQ6A   Q6A   VSS {0.15f*wire*cscale}
CWQ6B   Q6B   VSS {0.15f*wire*cscale}
CWQ7A   Q7A   VSS {0.15f*wire*cscale}
CWQ7B   Q7B   VSS {0.15f*wire*cscale}
CWQ8A   Q8A   VSS {0.15f*wire*cscale}
CWQ8B   Q8B   VSS {0.15f*wire*cscale}
CWQ9A   Q9A   VSS {0.15f*wire*cscale}
CWQ9B   Q9B   VSS {0.15f*wire*cscale}
CWQDA   QDA   VSS {0.15f*wire*cscale}
CWQDB   QDB   VSS {0.15f*wire*cscale}
CWQCA   QCA   VSS {0.15f*wire*cscale}
CWQCB   QCB   VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options method=trap rshunt=1e10
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
let supply = -i(vdd)
wrdata model_pole.txt v(vctrl) v(vbn) v(vbp) supply
echo DECK DONE
.endc
.end
