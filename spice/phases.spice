* Phase generator: window, hold, strobe and auto-zero from PA_EN
.subckt phases PA_EN CMP_EN READY WIN BLANK HOLD HOLDB AZ AZB STROBE VBP VDD VSS

* input
XPA PA PA_EN VDD VSS sg13g2_buf_2

* window delay
* A bias current ramps a capacitor up to an inverter's threshold. The current
* is mirrored from IREF and the threshold follows VDD, so t_W spreads by about
* 1.4x from ss_cold to ff_hot, where an rppd-cmim delay spreads by 1.6x or
* more. Auto-zero ends one buffer delay before the window opens.
XRAMPSRC RAMP VBP VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u $ 8 bias units, 40 uA, sunk by XRAMPCLR between pulses
XRAMPCLR RAMP PAB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the ramp within 50 mV of VSS at 40 uA
XRAMPCAP RAMP VSS cap_cmim w=9.2u l=9.2u $ 0.13 pF: 40 uA reaches VDD/2 in 1.9 ns
CRAMP RAMP VSS 5f $ wire estimate
XRAMPSENSE RAMPB RAMP VDD VSS sg13g2_inv_4
XAZEND AZEND RAMPB VDD VSS sg13g2_inv_1
XWOPEN WOPEN AZEND VDD VSS sg13g2_buf_1

* hold
XCLOCK PAB PA VDD VSS sg13g2_inv_1
XHOLDFF HOLDQ HOLDQB PAB CMP_EN CLEARB VDD VSS sg13g2_dfrbp_1
XHOLD HOLD HOLDQ VDD VSS sg13g2_buf_4
XHOLDB HOLDB HOLD VDD VSS sg13g2_inv_4

* release after READY
* The flip-flop is cleared 3 ns after READY rises, so READY stays high at
* least 2 ns before the strobe falls and resets the latch.
XRDRIVE RDRIVE READY VDD VSS sg13g2_buf_1
XRRES RDRIVE RRC VSS rppd w=0.5u l=34u b=0 $ 18 kohm with XRCAP: RC 3.6 ns
XRCAP RRC VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF
XCLEAR CLEARB RRC VDD VSS sg13g2_inv_1

* strobe after the preamp settles
XSDRIVE SDRIVE HOLD VDD VSS sg13g2_buf_1
XSRES SDRIVE SRC VSS rppd w=0.5u l=34u b=0 $ 18 kohm with XSCAP: RC 5.4 ns, strobe 4 ns after hold
XSCAP SRC VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF
XSDELAYED SDELAYED SRC VDD VSS sg13g2_buf_1
XSTROBE STROBE HOLD SDELAYED VDD VSS sg13g2_and2_2

* window and blanking
XWIN WIN WOPEN CMP_EN HOLDB VDD VSS sg13g2_and3_2
XBLANK BLANK WIN VDD VSS sg13g2_inv_2

* auto-zero: from the end of the hold until the window delay of the next marked pulse
* At the hold edge AZEND falls 10 to 20 ps ahead of HOLD, so AZ stays near 10 mV
* only while both edges are fast. One more buffer on HOLD lifts AZ to 0.17 V there.
XAZ AZ AZEND CMP_EN HOLD VDD VSS sg13g2_a21oi_2
XAZB AZB AZ VDD VSS sg13g2_inv_2

.ends phases
