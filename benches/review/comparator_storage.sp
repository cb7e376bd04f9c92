* comparator_storage: S/H pair, comparator network, preamp, latch and phases, one marked pulse with the inputs at rest

* supply
VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0

* bias from 10 uA, enabled
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VENABLE ENSOURCE 0 {vdd}
RENABLE ENSOURCE ENIN 50
XENABLE EN ENIN VDD VSS sg13g2_buf_1
XBIAS IREF EN VBN VBP VCM VCMC VDD VSS bias

* one marked PA_EN pulse from 50 ohm with 100 ps edges
VPA PASOURCE 0 pulse(0 {vdd} 5n 100p 100p 50n 200n)
RPA PASOURCE PA_EN 50
VMARK MARKSOURCE 0 {vdd}
RMARK MARKSOURCE MARKIN 50
XMARK CMP_EN MARKIN VDD VSS sg13g2_buf_1

* detector outputs at rest
VREST REST 0 0.4
RRF REST OUTRF 1.7k
RTN REST OUTTN 1.7k
CRF OUTRF 0 0.5p
CTN OUTTN 0 0.5p

* comparator
XSHRF OUTRF SHRF HOLD HOLDB VBP VDD VSS sh
XSHTN OUTTN SHTN HOLD HOLDB VBP VDD VSS sh
XCMPNET SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB AZLATE AZLATEB VCMC VDD VSS cmpnet
XPREAMP PIP PIN POP PON VBP VDD VSS preamp
XLATCH LIP LIN STROBE EN CMP READY VDD VSS latch
XPHASES PA_EN CMP_EN EN READY WIN BLANK HOLD HOLDB AZ AZB AZLATE AZLATEB STROBE VBP VDD VSS phases

* replica for the preamp's step response
* A second comparator network, preamp and latch, with their own copies of AZ
* and AZLATE, take a differential step of about 0.5 mV, about 0.1 ns after
* their input clamps open. Three inverters from the copy of AZ make the edge,
* and a 2400:1 divider holds the step on SHRFCOPY, so the preamp settles to
* its full gain and the output clamps' release shows the share that is not
* stored.
XAZCOPY AZCOPY AZ VDD VSS sg13g2_buf_2
XAZBCOPY AZBCOPY AZCOPY VDD VSS sg13g2_inv_2
XAZLATECOPY AZLATECOPY AZLATE VDD VSS sg13g2_buf_2
XAZLATEBCOPY AZLATEBCOPY AZLATECOPY VDD VSS sg13g2_inv_2
XSTEP1 STEP1 AZCOPY VDD VSS sg13g2_inv_1
XSTEP2 STEP2 STEP1 VDD VSS sg13g2_inv_1
XSTEP3 STEP3 STEP2 VDD VSS sg13g2_inv_1
RSTEP STEP3 SHRFCOPY 120k
RSTEPRF REST SHRFCOPY 50
RSTEPTN REST SHTNCOPY 50
XCMPNETCOPY SHRFCOPY SHTNCOPY PIPCOPY PINCOPY POPCOPY PONCOPY LIPCOPY LINCOPY AZCOPY AZBCOPY AZLATECOPY AZLATEBCOPY VCMC VDD VSS cmpnet
XPREAMPCOPY PIPCOPY PINCOPY POPCOPY PONCOPY VBP VDD VSS preamp
XLATCHCOPY LIPCOPY LINCOPY STROBE EN CMPCOPY READYCOPY VDD VSS latch
CAZCOPY AZCOPY 0 20f
CAZLATECOPY AZLATECOPY 0 10f

* loads: base blanking switches, the control's inputs, wires of the core
CBLANK BLANK 0 30f
CWIN WIN 0 10f
CCMP CMP 0 10f
CHOLD HOLD 0 20f
CHOLDB HOLDB 0 20f
CAZ AZ 0 20f
CAZB AZB 0 20f
CAZLATE AZLATE 0 10f
CAZLATEB AZLATEB 0 10f
CSTROBE STROBE 0 10f
CSHRF SHRF 0 10f
CSHTN SHTN 0 10f

.nodeset v(PA_EN)=0 v(HOLD)=0 v(READY)=0 v(IREF)=0.6 v(VBN)=0.45 v(VBP)=0.55

* The operating point at ss_cold fails unless the hold flip-flop starts cleared.
.ic v(xphases.holdq)=0 v(xphases.xholdff.net5)=0

.control
save v(VDD) v(PA_EN) v(WIN) v(AZ) v(AZLATE) v(AZCOPY) v(AZLATECOPY) v(STEP3) v(SHRFCOPY) v(SHTNCOPY) v(POPCOPY) v(PONCOPY)
tran 5p 25n
let half = v(VDD)[0] / 2

* edges from the rising edge of PA_EN
meas tran pa_s when v(PA_EN)=$&half rise=1
meas tran az_s when v(AZ)=$&half fall=1
meas tran azlate_s when v(AZLATE)=$&half fall=1
meas tran win_s when v(WIN)=$&half rise=1

* replica: preamp output after the step, final value 15 ns after PA_EN
meas tran copy_az_s when v(AZCOPY)=$&half fall=1
meas tran copy_azlate_s when v(AZLATECOPY)=$&half fall=1
let out = v(POPCOPY) - v(PONCOPY)
let in = v(SHRFCOPY) - v(SHTNCOPY)
meas tran step_s when v(STEP3)=$&half rise=1
let before_s = step_s - 50p
let final_s = pa_s + 15n
meas tran out_before find out at=$&before_s
meas tran in_before find in at=$&before_s
meas tran in_final find in at=$&final_s
meas tran out_final find out at=$&final_s
meas tran out_late find out at=$&copy_azlate_s
let swing = out_final - out_before
let level = out_before + 0.632 * swing
if swing > 0
  meas tran tau_s when out=$&level rise=1 from=$&step_s
else
  meas tran tau_s when out=$&level fall=1 from=$&step_s
end

let az_ns = (az_s - pa_s) * 1e9
let azlate_ns = (azlate_s - pa_s) * 1e9
let t_w_ns = (win_s - pa_s) * 1e9
let delay_ns = (azlate_s - az_s) * 1e9
let tau_ns = (tau_s - step_s) * 1e9
let tau_ratio = delay_ns / tau_ns
let margin_ns = t_w_ns - azlate_ns
let step_after_az_ns = (step_s - copy_az_s) * 1e9
let unstored_pct = 100 * (out_final - out_late) / swing
* gain from the S/H outputs to the preamp outputs
let preamp_gain = swing / (in_final - in_before)
echo "az_ns = $&az_ns"
echo "azlate_ns = $&azlate_ns"
echo "t_w_ns = $&t_w_ns"
echo "delay_ns = $&delay_ns"
echo "tau_ns = $&tau_ns"
echo "tau_ratio = $&tau_ratio"
echo "margin_ns = $&margin_ns"
echo "step_after_az_ns = $&step_after_az_ns"
echo "unstored_pct = $&unstored_pct"
echo "preamp_gain = $&preamp_gain"
.endc
.end
