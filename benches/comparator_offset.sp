* comparator_offset: S/H pair, comparator network, preamp, latch and phases, successive approximation of the differential step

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

* one marked PA_EN pulse of the 10 MHz, 50% duty train, from 50 ohm with 100 ps edges
VPA PASOURCE 0 pulse(0 {vdd} 5n 100p 100p 50n 200n)
RPA PASOURCE PA_EN 50
VMARK MARKSOURCE 0 {vdd}
RMARK MARKSOURCE MARKIN 50
XMARK CMP_EN MARKIN VDD VSS sg13g2_buf_1

* detector-like inputs
* Both inputs rest at 0.4 V and rise by 70 mV plus or minus half the step d
* (RF minus tone) from 3 ns after PA_EN, through 1.7 kohm into 0.5 pF (the
* detector's own hold capacitor). The control loop sets d with VSTEP.
VSTEP STEP 0 dc 0
VENVELOPE ENVELOPE 0 pulse(0 1 8n 1n 1n 50n 200n)
BRF RFSOURCE 0 V = 0.4 + v(ENVELOPE) * (70m + v(STEP) / 2)
BTN TNSOURCE 0 V = 0.4 + v(ENVELOPE) * (70m - v(STEP) / 2)
RRF RFSOURCE OUTRF 1.7k
RTN TNSOURCE OUTTN 1.7k
CRF OUTRF 0 0.5p
CTN OUTTN 0 0.5p

* comparator
XSHRF OUTRF SHRF HOLD HOLDB VBP VDD VSS sh
XSHTN OUTTN SHTN HOLD HOLDB VBP VDD VSS sh
XCMPNET SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB AZLATE AZLATEB VCMC VDD VSS cmpnet
XPREAMP PIP PIN POP PON VBP VDD VSS preamp
XLATCH LIP LIN STROBE EN CMP READY VDD VSS latch
XPHASES PA_EN CMP_EN EN READY WIN BLANK HOLD HOLDB AZ AZB AZLATE AZLATEB STROBE VBP VDD VSS phases

* loads: base blanking switches, the control's inputs, wires of the core
CBLANK BLANK 0 30f
CWIN WIN 0 10f
CCMP CMP 0 10f
CHOLD HOLD 0 20f
CHOLDB HOLDB 0 20f
CAZ AZ 0 20f
CAZB AZB 0 20f
CSTROBE STROBE 0 10f
CSHRF SHRF 0 10f
CSHTN SHTN 0 10f

.nodeset v(PA_EN)=0 v(HOLD)=0 v(READY)=0 v(IREF)=0.6 v(VBN)=0.45 v(VBP)=0.55

.control
save v(VDD) v(CMP) v(READY) v(LIP) v(LIN) v(STROBE)

* search
* Eight trials halve a bracket of +-6.4 mV down to 0.05 mV. Each trial starts
* from its own operating point, in auto-zero with both inputs at rest, and a
* run keeps its mismatch sample across the trials. The bracket's ends are
* never tried, so a trip point outside them leaves the post script an
* untried end and fails there.
let low = -6.4m
let high = 6.4m
let trial = 1
while trial <= 8
  let step = (low + high) / 2
  alter VSTEP dc = $&step
  tran 50p 75n
  let half = v(VDD)[0] / 2
  meas tran ready_max max v(READY) from=55n to=75n
  if ready_max < half
    echo "trial $&trial step_mv $&step undecided"
    break
  end
  meas tran ready_s when v(READY)=half rise=1 from=55n
  let read_s = ready_s + 1n
  meas tran cmp_v find v(CMP) at=$&read_s
  meas tran strobe_s when v(STROBE)=half rise=1 from=55n
  let before_s = strobe_s - 50p
  meas tran lip_v find v(LIP) at=$&before_s
  meas tran lin_v find v(LIN) at=$&before_s
  let step_mv = step * 1e3
  let ready_ns = (ready_s - 55.1n) * 1e9
  let latch_mv = (lip_v - lin_v) * 1e3
  if cmp_v > half
    let high = step
    echo "trial $&trial step_mv $&step_mv high ready_ns $&ready_ns latch_mv $&latch_mv"
  else
    let low = step
    echo "trial $&trial step_mv $&step_mv low ready_ns $&ready_ns latch_mv $&latch_mv"
  end
  let trial = trial + 1
end
.endc
.end
