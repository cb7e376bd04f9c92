* Phase generator: window, hold, strobe and auto-zero from PA_EN
.subckt phases PA_EN CMP_EN EN READY WIN BLANK HOLD HOLDB AZ AZB AZLATE AZLATEB STROBE VBP VDD VSS

* input
XPA PA PA_EN VDD VSS sg13g2_buf_2

* window delay
* The ramp current mirrors the host's IREF through the bias block's PMOS
* reference, whose low Vds gives the ramp 46 to 53 uA rather than 40 uA, least
* at ss and -40 C. The sense stage's weak NMOS puts its threshold near
* VDD - |Vtp|, which is lowest there too, so the ramp ends earlier where the
* current and the gates are slow.
XRAMPSRC RAMP VBP VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u $ 8 bias units, sunk by XRAMPCLR between pulses
XRAMPCLR RAMP PAB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the ramp within 25 mV of VSS against 53 uA
XRAMPCAP RAMP VSS cap_cmim w=7.6u l=7.6u $ 88 fF, sets t_W near 2.1 ns at ff, 85 C, 1.14 V and bcs passives
CRAMP RAMP VSS 5f $ wire estimate
XSENSEP RAMPB RAMP VDD VDD sg13_lv_pmos w=4.48u l=0.13u as=1.52p ad=1.52p ps=9.64u pd=9.64u $ strong, its Vt sets the threshold
XSENSEN RAMPB RAMP VSS VSS sg13_lv_nmos w=0.42u l=0.5u as=0.14p ad=0.14p ps=1.52u pd=1.52u $ weak and long: threshold 0.70 V at ss_cold, 0.79 V at ff, 85 C and 1.14 V
* AZEND falls only when the buffered copy of RAMPB has risen too, so at the hold
* edge it falls after HOLD has risen. Its rise at the window opening is not delayed.
XRAMPBD RAMPBD RAMPB VDD VSS sg13g2_buf_1
XAZEND AZEND RAMPB RAMPBD VDD VSS sg13g2_nand2_1
XWOPEN WOPEN AZEND VDD VSS sg13g2_buf_1

* hold
XCLOCK PAB PA VDD VSS sg13g2_inv_1
XHOLDFF HOLDQ HOLDQB PAB CMP_EN RESETB VDD VSS sg13g2_dfrbp_1
XHOLD HOLD HOLDQ VDD VSS sg13g2_buf_4
XHOLDB HOLDB HOLD VDD VSS sg13g2_inv_4

* release after READY
* The flip-flop is cleared 3 ns after READY rises, so READY stays high at
* least 2 ns before the strobe falls and resets the latch.
XRDRIVE RDRIVE READY VDD VSS sg13g2_buf_1
XRRES RDRIVE RRC VSS rppd w=0.5u l=34u b=0 $ 18 kohm with XRCAP: RC 3.6 ns
XRCAP RRC VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF
XCLEAR CLEARB RRC EN VDD VSS sg13g2_nor2b_1

* idle clear
* The flip-flop is also cleared while EN is low, and once PA_EN has been low for
* 26 to 40 ns, long after any READY. Cleared through READY alone, it has no
* defined state at a DC operating point (the solver found it set with the latch
* balanced and READY low), and a READY that never came would hold it set.
XIDLEDRV IDLEDRV PA VDD VSS sg13g2_inv_1
XIDLERES IDLEDRV IDLE VSS rppd w=0.5u l=283u b=0 $ 150 kohm with XIDLECAP: RC 45 ns, so the clear lands inside the 50 ns low time at 10 MHz
XIDLECAP IDLE VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF
XIDLEDIS IDLE PA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties XIDLECAP within 1 ns of PA_EN rising
XIDLECLR RESETB IDLE CLEARB VDD VSS sg13g2_nor2b_1

* strobe after the preamp settles
XSDRIVE SDRIVE HOLD VDD VSS sg13g2_buf_1
XSRES SDRIVE SRC VSS rppd w=0.5u l=34u b=0 $ 18 kohm with XSCAP: RC 5.4 ns, strobe 4 ns after hold
XSCAP SRC VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF
XSDELAYED SDELAYED SRC VDD VSS sg13g2_buf_1
XSTROBE STROBE HOLD SDELAYED VDD VSS sg13g2_and2_2

* window and blanking
XWIN WIN WOPEN CMP_EN HOLDB VDD VSS sg13g2_and3_2
XBLANK BLANK WIN VDD VSS sg13g2_inv_2

* auto-zero: from the end of the hold until the next marked pulse rises
* AZ ends at the rising edge of PA_EN, so the comparator network has the whole
* window delay to store the input clamps' release on its offset capacitors.
* At the hold edge AZEND keeps AZSTART high until HOLD has risen, and AZ
* still moves by 14 to 19 mV, coupled from HOLD.
XAZSTART AZSTART PA AZEND VDD VSS sg13g2_or2_1
XAZ AZ AZSTART CMP_EN HOLD VDD VSS sg13g2_a21oi_2
XAZB AZB AZ VDD VSS sg13g2_inv_2

* late auto-zero for the comparator's output clamps
* AZLATE falls as AZEND rises, one buffer and the window gate ahead of WIN, so
* the offset capacitors get nearly the whole window delay after AZ to store the
* input clamps' release. An RC delay after AZ spread 1.7 times over the corners
* against the ramp's 1.2, so the delay is taken from the ramp.
XAZLATE AZLATE AZEND CMP_EN HOLD VDD VSS sg13g2_a21oi_1
XAZLATEB AZLATEB AZLATE VDD VSS sg13g2_inv_1

.ends phases
