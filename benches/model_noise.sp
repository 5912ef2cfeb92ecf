model stage noise
* ============================================================================
* model_noise.sp   stage output current noise and replica bias noise
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice

.param band=6 vctrl=0.29279 vbn=0.518151 vbp=0.181556
.csparam supply={vdd}

* ----------------------------------------------------------------------------
* Supplies, bias and band code
* ----------------------------------------------------------------------------
VDD VDD   0 {vdd}
VEN EN    0 {vdd}
VCT VCTRL 0 DC {vctrl} AC 1

* ICP is tied to VDD, as the diode of the pump's mirror would hold it.
XBIAS VCTRL EN VBN VBP VPRE ICP VDD 0 replicabias
VICP  VDD ICP 0

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* ----------------------------------------------------------------------------
* Line, the replica's load, held still
* ----------------------------------------------------------------------------
XLINE LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+     LA0 LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 LB1 LB2 LB3 LB4 LB5 LB6 LB7 LB8
+     LREFB LA6B LFBB VDD 0 delayline
VLINT LINT 0 0
VLINC LINC 0 {vdd}

* ----------------------------------------------------------------------------
* Stage under test
* ----------------------------------------------------------------------------
* Its bias comes from quiet sources at the replica's levels, so that its own
* noise and the bias's are read apart. The chokes hold both outputs mid-swing
* at DC only.
VQN  QVBN 0 {vbn}
VQP  QVBP 0 {vbp}
VINA INA  0 0
VINB INB  0 {vdd}
VMID MID  0 {vdd/2}
LHA  MID  OUTA 1e6
LHB  MID  OUTB 1e6
IINJ 0    OUTA DC 0 AC 1
XDUT INA INB OUTA OUTB QVBN QVBP BAND0 BAND1 BAND2 BAND3 VDD 0 delaystage

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWEN    EN    0 {0.15f*wire*cscale}
CWBAND0 BAND0 0 {0.15f*wire*cscale}
CWBAND1 BAND1 0 {0.15f*wire*cscale}
CWBAND2 BAND2 0 {0.15f*wire*cscale}
CWBAND3 BAND3 0 {0.15f*wire*cscale}
CWVBN   VBN   0 {0.15f*wire*cscale}
CWVBP   VBP   0 {0.15f*wire*cscale}
CWVPRE  VPRE  0 {0.15f*wire*cscale}
CWVCTRL VCTRL 0 {0.15f*wire*cscale}
CWQVBN  QVBN  0 {0.15f*wire*cscale}
CWQVBP  QVBP  0 {0.15f*wire*cscale}
CWINA   INA   0 {0.15f*wire*cscale}
CWINB   INB   0 {0.15f*wire*cscale}
CWOUTA  OUTA  0 {0.15f*wire*cscale}
CWOUTB  OUTB  0 {0.15f*wire*cscale}
CWLINT  LINT  0 {0.15f*wire*cscale}
CWLINC  LINC  0 {0.15f*wire*cscale}
CWLA0   LA0   0 {0.15f*wire*cscale}
CWLA1   LA1   0 {0.15f*wire*cscale}
CWLA2   LA2   0 {0.15f*wire*cscale}
CWLA3   LA3   0 {0.15f*wire*cscale}
CWLA4   LA4   0 {0.15f*wire*cscale}
CWLA5   LA5   0 {0.15f*wire*cscale}
CWLA6   LA6   0 {0.15f*wire*cscale}
CWLA7   LA7   0 {0.15f*wire*cscale}
CWLA8   LA8   0 {0.15f*wire*cscale}
CWLB1   LB1   0 {0.15f*wire*cscale}
CWLB2   LB2   0 {0.15f*wire*cscale}
CWLB3   LB3   0 {0.15f*wire*cscale}
CWLB4   LB4   0 {0.15f*wire*cscale}
CWLB5   LB5   0 {0.15f*wire*cscale}
CWLB6   LB6   0 {0.15f*wire*cscale}
CWLB7   LB7   0 {0.15f*wire*cscale}
CWLB8   LB8   0 {0.15f*wire*cscale}
CWLREFB LREFB 0 {0.15f*wire*cscale}
CWLA6B  LA6B  0 {0.15f*wire*cscale}
CWLFBB  LFBB  0 {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options rshunt=1e10

.control
set wr_singlescale
set wr_vecnames

* Each noise run leaves its spectra in plot noise1, noise3, ... and makes
* its integrated plot, the next one, current.
* rising output
noise v(outa) iinj dec 10 1meg 500meg
setplot noise1
wrdata model_noise_rise.txt onoise_spectrum inoise_spectrum

* falling output
alter vina dc=$&supply
alter vinb dc=0
noise v(outa) iinj dec 10 1meg 500meg
setplot noise3
wrdata model_noise_fall.txt onoise_spectrum inoise_spectrum

* bias rails from VCTRL
noise v(vbn) vct dec 10 1meg 500meg
setplot noise5
wrdata model_noise_biasn.txt onoise_spectrum inoise_spectrum
noise v(vbp) vct dec 10 1meg 500meg
setplot noise7
wrdata model_noise_biasp.txt onoise_spectrum inoise_spectrum

echo DECK DONE
.endc
.end
