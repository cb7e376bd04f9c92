* phases with CMP_EN marking every 4th PA_EN pulse, 10 MHz, 50% duty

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

* PA_EN from 50 ohm, 100 ps edges
VPA PASOURCE 0 pulse(0 {vdd} 20n 100p 100p 50n 100n)
RPA PASOURCE PA_EN 50

* CMP_EN marks the fourth pulse (320 ns to 370 ns)
VMARK MARKSOURCE 0 pwl(0 0 300n 0 300.1n {vdd} 390n {vdd} 390.1n 0)
RMARK MARKSOURCE MARKIN 50
XMARK CMP_EN MARKIN VDD VSS sg13g2_buf_1

* device under test
XPHASES PA_EN CMP_EN EN READY WIN BLANK HOLD HOLDB AZ AZB AZLATE AZLATEB STROBE VBP VDD VSS phases

* latch as the READY source, inputs 2 mV apart from 1 kohm
VLP LPSOURCE 0 0.352
VLN LNSOURCE 0 0.35
RLP LPSOURCE LATCHP 1k
RLN LNSOURCE LATCHN 1k
CLP LATCHP 0 0.25p
CLN LATCHN 0 0.25p
XLATCH LATCHP LATCHN STROBE EN CMP READY VDD VSS latch

* loads: two sample-and-hold switches, the comparator clamps, two base blanking switches and the ladder gate
CHOLD HOLD 0 30f
CHOLDB HOLDB 0 30f
CAZ AZ 0 30f
CAZB AZB 0 10f
CBLANK BLANK 0 30f
CWIN WIN 0 10f

* The operating point at ss_cold fails without a start near the bias levels.
.nodeset v(PA_EN)=0 v(HOLD)=0 v(READY)=0 v(IREF)=0.6 v(VBN)=0.45 v(VBP)=0.55

.control
save v(VDD) v(PA_EN) v(CMP_EN) v(WIN) v(BLANK) v(HOLD) v(AZ) v(STROBE) v(READY) v(CMP)
tran 20p 480n
let half = v(VDD)[0] / 2

* marked pulse: every edge measured from the falling or rising edge of PA_EN
meas tran t_w_s trig v(PA_EN) val=$&half rise=4 targ v(WIN) val=$&half rise=1
meas tran az_end_s trig v(PA_EN) val=$&half rise=4 targ v(AZ) val=$&half fall=1
meas tran hold_s trig v(PA_EN) val=$&half fall=4 targ v(HOLD) val=$&half rise=1
meas tran win_end_s trig v(PA_EN) val=$&half fall=4 targ v(WIN) val=$&half fall=1
meas tran strobe_s trig v(PA_EN) val=$&half fall=4 targ v(STROBE) val=$&half rise=1
meas tran ready_s trig v(PA_EN) val=$&half fall=4 targ v(READY) val=$&half rise=1
meas tran ready_high_s trig v(READY) val=$&half rise=1 targ v(READY) val=$&half fall=1
meas tran hold_end_s trig v(PA_EN) val=$&half fall=4 targ v(HOLD) val=$&half fall=1
meas tran az_on_s trig v(PA_EN) val=$&half fall=4 targ v(AZ) val=$&half rise=1
meas tran cmp_v find v(CMP) at=420n

* auto-zero glitch at the hold edge, 2 ns after the marked fall
meas tran fall_s when v(PA_EN)=$&half fall=4
let glitch_end = fall_s + 2n
meas tran az_glitch max v(AZ) from=$&fall_s to=$&glitch_end

* unmarked pulses: peak of each phase outside the marked pulse
meas tran win_unmarked max v(WIN) from=0 to=300n
meas tran hold_unmarked max v(HOLD) from=0 to=300n
meas tran strobe_unmarked max v(STROBE) from=0 to=300n
meas tran az_unmarked min v(AZ) from=5n to=300n
meas tran win_after max v(WIN) from=400n to=480n
meas tran az_after min v(AZ) from=400n to=480n

let window_5ns = (5n + hold_s - t_w_s) * 1e9
let t_w = t_w_s * 1e9
let az_end = az_end_s * 1e9
let hold_delay = hold_s * 1e9
let win_end = win_end_s * 1e9
let strobe_delay = strobe_s * 1e9
let ready_delay = ready_s * 1e9
let ready_high = ready_high_s * 1e9
let hold_end = hold_end_s * 1e9
let az_on = az_on_s * 1e9
* auto-zero time before the next pulse, were it marked too (50% duty)
let az_before_window = (50n - az_on_s + az_end_s) * 1e9
echo "t_w_ns = $&t_w"
echo "az_end_ns = $&az_end"
echo "hold_ns = $&hold_delay"
echo "win_end_ns = $&win_end"
echo "strobe_ns = $&strobe_delay"
echo "ready_ns = $&ready_delay"
echo "ready_high_ns = $&ready_high"
echo "hold_end_ns = $&hold_end"
echo "az_on_ns = $&az_on"
echo "az_before_window_ns = $&az_before_window"
echo "window_5ns_ns = $&window_5ns"
echo "cmp_v = $&cmp_v"
echo "az_glitch_v = $&az_glitch"
echo "win_unmarked_v = $&win_unmarked"
echo "hold_unmarked_v = $&hold_unmarked"
echo "strobe_unmarked_v = $&strobe_unmarked"
echo "az_unmarked_min_v = $&az_unmarked"
echo "win_after_v = $&win_after"
echo "az_after_min_v = $&az_after"
.endc
.end
