* weydet 9-bit R-2R attenuator and RF series resistor
.subckt atten REFIN RFIN B0 B1 B2 B3 B4 B5 B6 B7 B8 VCM TONE RFM VDD VSS

* reference coupling and bias
* 41 pF keeps the divider against the switch junctions on REFC, which grow with
* the code as legs turn on, near 1%. The bias resistor is halved with it, so
* REFC still settles within the wake time.
XCAC0 REFIN REFC cap_cmim w=58u l=58u $ 8 x 5.1 pF
XCAC1 REFIN REFC cap_cmim w=58u l=58u
XCAC2 REFIN REFC cap_cmim w=58u l=58u
XCAC3 REFIN REFC cap_cmim w=58u l=58u
XCAC4 REFIN REFC cap_cmim w=58u l=58u
XCAC5 REFIN REFC cap_cmim w=58u l=58u
XCAC6 REFIN REFC cap_cmim w=58u l=58u
XCAC7 REFIN REFC cap_cmim w=58u l=58u
XRREF REFC VCM VSS rppd w=1u l=9.6u b=0 $ 2.5 kohm holds REFC at VCM while every leg is off, 100 ns with 41 pF
XCDEC0 VCM VSS cap_cmim w=58u l=58u $ local VCM decoupling, legs return 2.4 GHz current here
XCDEC1 VCM VSS cap_cmim w=58u l=58u

* ladder
* Units are rppd w=2u: 600 ohm at l=4.37u. A series element carries half a switch on-resistance
* more (617 ohm), so that R' = (2R + Ron)/2 and the ladder stays binary.
XRS8 TONE N7 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS7 N7 N6 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS6 N6 N5 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS5 N5 N4 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS4 N4 N3 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS3 N3 N2 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS2 N2 N1 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRS1 N1 N0 VSS rppd w=2u l=4.51u b=0 $ R + Ron/2
XRL0A N0 LM0 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL0B LM0 L0 VSS rppd w=2u l=4.37u b=0
XRL1A N1 LM1 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL1B LM1 L1 VSS rppd w=2u l=4.37u b=0
XRL2A N2 LM2 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL2B LM2 L2 VSS rppd w=2u l=4.37u b=0
XRL3A N3 LM3 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL3B LM3 L3 VSS rppd w=2u l=4.37u b=0
XRL4A N4 LM4 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL4B LM4 L4 VSS rppd w=2u l=4.37u b=0
XRL5A N5 LM5 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL5B LM5 L5 VSS rppd w=2u l=4.37u b=0
XRL6A N6 LM6 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL6B LM6 L6 VSS rppd w=2u l=4.37u b=0
XRL7A N7 LM7 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL7B LM7 L7 VSS rppd w=2u l=4.37u b=0
XRL8A TONE LM8 VSS rppd w=2u l=4.37u b=0 $ 2R leg, two units in series
XRL8B LM8 L8 VSS rppd w=2u l=4.37u b=0
XRTA N0 LMT VSS rppd w=2u l=4.37u b=0 $ 2R termination
XRTB LMT LT VSS rppd w=2u l=4.37u b=0
XMT LT VDD VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ always-on copy of a leg switch

* leg switches
* The reference switch is bootstrapped from its own leg node: CB carries the leg's swing onto the
* gate, so Vgs stays near VDD - VCM over the +-320 mV swing, where a plain gate dies above 0.5 V at
* ss and -40 C. An off gate is pulled down hard, because through the switch's gate-drain
* capacitance it would otherwise carry the reference into its leg and into VCM. RG is large because
* the legs only move between comparisons.
XMR0 REFC G0 L0 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB0 L0 G0 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG0 B0 G0 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP0 G0 BN0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV0 L0 BN0 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV0 BN0 B0 VDD VSS sg13g2_inv_2
XMR1 REFC G1 L1 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB1 L1 G1 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG1 B1 G1 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP1 G1 BN1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV1 L1 BN1 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV1 BN1 B1 VDD VSS sg13g2_inv_2
XMR2 REFC G2 L2 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB2 L2 G2 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG2 B2 G2 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP2 G2 BN2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV2 L2 BN2 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV2 BN2 B2 VDD VSS sg13g2_inv_2
XMR3 REFC G3 L3 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB3 L3 G3 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG3 B3 G3 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP3 G3 BN3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV3 L3 BN3 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV3 BN3 B3 VDD VSS sg13g2_inv_2
XMR4 REFC G4 L4 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB4 L4 G4 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG4 B4 G4 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP4 G4 BN4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV4 L4 BN4 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV4 BN4 B4 VDD VSS sg13g2_inv_2
XMR5 REFC G5 L5 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB5 L5 G5 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG5 B5 G5 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP5 G5 BN5 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV5 L5 BN5 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV5 BN5 B5 VDD VSS sg13g2_inv_2
XMR6 REFC G6 L6 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB6 L6 G6 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG6 B6 G6 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP6 G6 BN6 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV6 L6 BN6 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV6 BN6 B6 VDD VSS sg13g2_inv_2
XMR7 REFC G7 L7 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB7 L7 G7 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG7 B7 G7 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP7 G7 BN7 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV7 L7 BN7 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV7 BN7 B7 VDD VSS sg13g2_inv_2
XMR8 REFC G8 L8 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ 25 to 50 ohm at tt, 2 to 4% of 2R
XCB8 L8 G8 cap_cmim w=14u l=14u $ 300 fF against 100 fF of gate, 75% bootstrap
XRG8 B8 G8 VSS rppd w=0.5u l=38.6u b=0 $ 20 kohm, 6 ns to settle in the off-time
XMP8 G8 BN8 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u $ 40 ohm keeps an off gate quiet
XMV8 L8 BN8 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ same size as the reference switch
XINV8 BN8 B8 VDD VSS sg13g2_inv_2

* RF coupling, switch copy and series resistor
* RFIN is AC-coupled and rests on VCM like the ladder output, so both range net
* clamps hold their driven nodes at the same DC level and release alike. The
* ladder's output resistance is R + Ron/2, so the RF path carries two copies of
* the bootstrapped leg switch in parallel with the same gate drive. R_M then
* tracks the ladder over corners and over the swing.
XCACRF0 RFIN RFC cap_cmim w=58u l=58u $ 5.1 pF, 13 ohm in series at 2.4 GHz
XRRFB RFC VCM VSS rppd w=0.5u l=9.6u b=0 $ 5 kohm to VCM, 50 ns with the coupling cap
* The host's 10 ohm against the ladder's input puts REFC 1.7 to 4.7% low, depending on the
* code. XRSH takes the middle of that from the RF side through the board's 25 ohm, so the
* tone matches the RF within about 2% at every code instead of 0 to -4%.
XRSH RFC VCM VSS rppd w=2u l=9.5u b=0 $ 1.3 kohm, about 2% with 25 ohm
XMRF0 RFC GRF RFS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ copy of a leg switch
XMRF1 RFC GRF RFS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=48.5u ps=48.5u $ second copy, Ron/2 in all
XCBRF0 RFS GRF cap_cmim w=14u l=14u $ bootstrap as in a leg
XCBRF1 RFS GRF cap_cmim w=14u l=14u $ bootstrap as in a leg
XRGRF VDD GRF VSS rppd w=0.5u l=19u b=0 $ 10 kohm, half a leg's RG for two gates
XRM RFS RFM VSS rppd w=2u l=4.17u b=0 $ 575 ohm = R - 25 ohm of the board, same units as the ladder so the two track

* wire estimates
CWREFC REFC VSS 30f $ wire estimate
CWRFC RFC VSS 10f $ wire estimate
CWRFS RFS VSS 5f $ wire estimate
CWTONE TONE VSS 10f $ wire estimate
CWRFM RFM VSS 10f $ wire estimate, same run as TONE
CWN0 N0 VSS 3f $ wire estimate
CWN1 N1 VSS 3f $ wire estimate
CWN2 N2 VSS 3f $ wire estimate
CWN3 N3 VSS 3f $ wire estimate
CWN4 N4 VSS 3f $ wire estimate
CWN5 N5 VSS 3f $ wire estimate
CWN6 N6 VSS 3f $ wire estimate
CWN7 N7 VSS 3f $ wire estimate
.ends
