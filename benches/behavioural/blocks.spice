* ============================================================================
* blocks.spice   behavioural stand-ins for closing the loop
* ============================================================================
* Bench-only models with the ports of the transistor cells. They let the loop
* deck close before each block exists in transistors, and are swapped out one
* at a time. Nothing in the product includes this file.

.param beh_vt     = 0.20
.param beh_gm     = 41.7u
.param beh_cnode  = 2f
.param beh_band   = 0.042
.param beh_soft   = 0.02

.func hi(x) {0.5*(1 + tanh((x - vdd/2)/beh_soft))}
.func lim(x) {tanh(max(x, 0)/0.03)}

* ----------------------------------------------------------------------------
* Reference split, CALSEL low only
* ----------------------------------------------------------------------------

.subckt refsplit_beh REF CALSEL STEP REFT REFC LINT LINC CAPTURE VDD VSS
bt  dt  VSS v = {vdd*hi(v(REF))}
bc  dc  VSS v = {vdd*(1 - hi(v(REF)))}
rt  dt  REFT 1k
rc  dc  REFC 1k
rlt dt  LINT 1k
rlc dc  LINC 1k
ct  REFT VSS 5f
cc  REFC VSS 5f
rcap CAPTURE VSS 10k
.ends

* ----------------------------------------------------------------------------
* Delay stage and line
* ----------------------------------------------------------------------------

.subckt delaystage_beh INA INB OUTA OUTB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS
.param code = 0
bcur  is VSS v = {beh_gm*beh_soft*ln(1 + exp((v(VBN) - beh_vt)/beh_soft))
+                / (1 + beh_band*(hi(v(BAND0)) + 2*hi(v(BAND1)) + 4*hi(v(BAND2)) + 8*hi(v(BAND3))))}
ba  VSS OUTA i = {v(is)*((1 - hi(v(INA)))*lim(vdd - v(OUTA)) - hi(v(INA))*lim(v(OUTA)))}
bb  VSS OUTB i = {v(is)*((1 - hi(v(INB)))*lim(vdd - v(OUTB)) - hi(v(INB))*lim(v(OUTB)))}
ca  OUTA VSS {beh_cnode}
cb  OUTB VSS {beh_cnode}
ra  OUTA VSS 1g
rb  OUTB VSS 1g
ris is VSS 1meg
.ends

.subckt delayline_beh LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+ A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 VDD VSS
x1 LINT LINC B1 A1 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x2 B1   A1   A2 B2 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x3 A2   B2   B3 A3 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x4 B3   A3   A4 B4 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x5 A4   B4   B5 A5 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x6 B5   A5   A6 B6 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x7 A6   B6   B7 A7 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x8 B7   A7   A8 B8 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
x9 A8   B8   D9A D9B VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage_beh
.ends

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.subckt replicabias_beh VCTRL EN VBN VBP VPRE VDD VSS
ebn VBN  VSS VCTRL VSS 1
ebp VBP  VSS vol = {vdd - v(VCTRL)}
epr VPRE VSS vol = {0.5*vdd}
.ends

* ----------------------------------------------------------------------------
* Phase detector, armed on a REF falling edge
* ----------------------------------------------------------------------------

.subckt pfd_beh REFT FB ARM UP UPB DN DNB VDD VSS
aadc  [REFT FB ARM] [dref dfb darm] beh_adc
ahi   one beh_one
alo   zero beh_zero
ainv  dref drefb beh_inv
aarm  darm drefb zero zero armq armqb beh_dff
aup   one dref zero rst upq upqb beh_dff
adn   one dfb zero rst dnq dnqb beh_dff
aboth [upq dnq] both beh_and
arst  [both armqb] rst beh_or
adac  [upq upqb dnq dnqb] [UP UPB DN DNB] beh_dac
.model beh_adc  adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = 1e-12 fall_delay = 1e-12)
.model beh_dac  dac_bridge(out_low = 0 out_high = 0.7 t_rise = 10e-12 t_fall = 10e-12)
.model beh_one  d_pullup
.model beh_zero d_pulldown
.model beh_inv  d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
.model beh_and  d_and(rise_delay = 30e-12 fall_delay = 1e-12)
.model beh_or   d_or(rise_delay = 1e-12 fall_delay = 1e-12)
.model beh_dff  d_dff(clk_delay = 5e-12 set_delay = 5e-12 reset_delay = 5e-12
+                       rise_delay = 1e-12 fall_delay = 1e-12)
.ends

* ----------------------------------------------------------------------------
* Charge pump and filter
* ----------------------------------------------------------------------------

.subckt chargepump_beh UP UPB DN DNB EN VCTRL VDD VSS
.param icp = 10u
rq VCTRL VSS 1g
bq VSS VCTRL i = {icp*hi(v(EN))*(hi(v(UP)) - hi(v(DN)))}
.ends

.subckt loopfilter_beh VCTRL PRESET VPRE VDD VSS
.param cf = 0.53p
cf  VCTRL VSS {cf*cscale}
bsw VPRE VCTRL i = {1m*hi(v(PRESET))*(v(VPRE) - v(VCTRL))}
.ends

* ----------------------------------------------------------------------------
* Mixer, combiner, buffer
* ----------------------------------------------------------------------------

.subckt phasemixer_beh A B Y VDD VSS
by dy VSS v = {vdd*hi(0.5*(v(A) + v(B)))}
ry dy Y 2k
cy Y VSS 2f
.ends

.subckt combiner_beh Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 CK4 CK4B VDD VSS
bs  ds VSS v = {vdd*(1 - (1 - hi(v(Y2))*(1 - hi(v(Y3))))*(1 - hi(v(Y4))*(1 - hi(v(Y5))))
+                      *(1 - hi(v(Y6))*(1 - hi(v(Y7))))*(1 - hi(v(Y8))*(1 - hi(v(Y1)))))}
rs  ds CK4 1k
bsb dsb VSS v = {vdd - v(ds)}
rsb dsb CK4B 1k
cs  CK4 VSS 2f
csb CK4B VSS 2f
.ends

.subckt outbuf_beh CK4 CLKOUT VDD VSS
bo do VSS v = {vdd*hi(v(CK4))}
ro do CLKOUT 300
.ends
