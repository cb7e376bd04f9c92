* droop: S/H held 20 us at 85 C, loaded by the comparator network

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

* detector-like input
* A 110 mV burst from 0.4 V through 1.7 kohm into 0.5 pF. The hold starts at
* 100 ns and the input returns to rest 20 ns later, so the open switch sees the
* whole step for the 20 us.
VIN INSOURCE 0 pwl(0 0.4 50n 0.4 51n 0.51 120n 0.51 121n 0.4)
RIN INSOURCE OUTRF 1.7k
CIN OUTRF 0 0.5p
RINTN INSOURCE OUTTN 1.7k
CINTN OUTTN 0 0.5p

* HOLD from 100 ns to 20.3 us, auto-zero until 90 ns, strobe low
VHOLD HOLDSOURCE 0 pwl(0 0 100n 0 100.1n {vdd} 20.3u {vdd} 20.3001u 0)
RHOLD HOLDSOURCE HOLDIN 50
XHOLD HOLD HOLDIN VDD VSS sg13g2_buf_4
XHOLDB HOLDB HOLD VDD VSS sg13g2_inv_4
VAZ AZSOURCE 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)
RAZ AZSOURCE AZIN 50
XAZ AZ AZIN VDD VSS sg13g2_buf_1
XAZB AZB AZ VDD VSS sg13g2_inv_1
VAZLATE AZLATESOURCE 0 pwl(0 {vdd} 92n {vdd} 92.1n 0)
RAZLATE AZLATESOURCE AZLATEIN 50
XAZLATE AZLATE AZLATEIN VDD VSS sg13g2_buf_1
XAZLATEB AZLATEB AZLATE VDD VSS sg13g2_inv_1
VSTROBE STROBE 0 0

* sample-and-holds and their comparator load
XSHRF OUTRF SHRF HOLD HOLDB VBP VDD VSS sh
XSHTN OUTTN SHTN HOLD HOLDB VBP VDD VSS sh
XCMPNET SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB AZLATE AZLATEB VCMC VDD VSS cmpnet
XPREAMP PIP PIN POP PON VBP VDD VSS preamp
XLATCH LIP LIN STROBE EN CMP READY VDD VSS latch

.nodeset v(IREF)=0.6 v(VBN)=0.45 v(VBP)=0.55

.control
save v(SHRF) v(OUTRF)
tran 1n 20.25u 0 20n
meas tran start find v(SHRF) at=200n
meas tran end find v(SHRF) at=20.2u
meas tran held find v(SHRF) at=110n
meas tran rest find v(SHRF) at=45n
let droop = (end - start) * 1000
let step = (held - rest) * 1000
echo "droop_mv = $&droop"
echo "held_step_mv = $&step"
.endc
.end
