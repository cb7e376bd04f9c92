* comparator_offset: S/H pair, comparator network, preamp, latch and phases, staircase of differential steps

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

* PA_EN at 10 MHz, 50% duty, from 50 ohm with 100 ps edges
VPA PASOURCE 0 pulse(0 {vdd} 50n 100p 100p 50n 100n)
RPA PASOURCE PA_EN 50

* every pulse marked
VMARK MARKSOURCE 0 {vdd}
RMARK MARKSOURCE MARKIN 50
XMARK CMP_EN MARKIN VDD VSS sg13g2_buf_1

* detector-like inputs
* Both inputs rest at 0.4 V and rise by 70 mV plus or minus half the step d
* from 3 ns after PA_EN, through 1.7 kohm into 0.5 pF (the detector's own
* hold capacitor). d climbs by 0.1 mV per comparison from -3 mV to +3 mV and
* changes 20 ns after each pulse, in the off-time.
VENVELOPE ENVELOPE 0 pulse(0 1 53n 1n 1n 50n 100n)
BSTAIR STAIR 0 V = -3m + 0.1m * floor((time - 20n) / 100n)
BRF RFSOURCE 0 V = 0.4 + v(ENVELOPE) * (70m + v(STAIR) / 2)
BTN TNSOURCE 0 V = 0.4 + v(ENVELOPE) * (70m - v(STAIR) / 2)
RRF RFSOURCE OUTRF 1.7k
RTN TNSOURCE OUTTN 1.7k
CRF OUTRF 0 0.5p
CTN OUTTN 0 0.5p

* comparator
XSHRF OUTRF SHRF HOLD HOLDB VBP VDD VSS sh
XSHTN OUTTN SHTN HOLD HOLDB VBP VDD VSS sh
XCMPNET SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB VCMC VDD VSS cmpnet
XPREAMP PIP PIN POP PON VBP VDD VSS preamp
XLATCH LIP LIN STROBE EN CMP READY VDD VSS latch
XPHASES PA_EN CMP_EN READY WIN BLANK HOLD HOLDB AZ AZB STROBE VBP VDD VSS phases

* loads: base blanking switches
CBLANK BLANK 0 30f
CWIN WIN 0 10f
CCMP CMP 0 10f

.nodeset v(PA_EN)=0 v(HOLD)=0 v(READY)=0 v(IREF)=0.6 v(VBN)=0.45 v(VBP)=0.55

.control
save v(CMP) v(READY) v(STAIR)
tran 50p 6.15u
wrdata comparator_offset.txt v(CMP) v(READY) v(STAIR)
.endc
.end
