* weydet bias: cascoded mirrors from IREF, common-mode levels
.subckt bias IREF EN VBN VBP VCM VCMC VDD VSS

* enable
xinv ENB EN VDD VSS sg13g2_inv_1

* NMOS reference, low-voltage cascode
* The 15 kohm drop sets the cascode gate, so the mirror devices sit at Vds = 0.15 V.
xrn IREF VBN VSS rppd w=1u l=57u b=0 $ 15 kohm at 10 uA
xmnc0 VBN IREF NS0 VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.96p as=0.96p pd=8.96u ps=8.96u $ two units, 10 uA
xmn0 NS0 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.96p as=0.96p pd=8.96u ps=8.96u $ two units, 10 uA

* PMOS reference fed by four NMOS units
* Four units give the slew to pull the PMOS gate line (a few pF of follower
* gates) down from VDD within the wake time.
xmn1 NS1 VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4 ad=1.92p as=1.92p pd=16.96u ps=16.96u $ four units, 20 uA
xmnc1 VBPC IREF NS1 VSS sg13_lv_nmos w=8u l=2u ng=4 ad=1.92p as=1.92p pd=16.96u ps=16.96u $ four units, cascode
xrp VBP VBPC VSS rppd w=1u l=29u b=0 $ 7.5 kohm at 20 uA, 0.15 V for the PMOS cascode
xmpc0 VBP VBPC PS0 VDD sg13_lv_pmos w=16u l=2u ng=4 ad=3.84p as=3.84p pd=32.96u ps=32.96u $ four units, cascode
xmp0 PS0 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ad=3.84p as=3.84p pd=32.96u ps=32.96u $ four units, 20 uA

* VCM: 60 uA into 3.2 kohm
xmp1 PS1 VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=12 ad=11.52p as=11.52p pd=97.92u ps=97.92u $ twelve units, 60 uA, so VCM and the coupling caps behind it settle within the wake time
xmpc1 VCM VBPC PS1 VDD sg13_lv_pmos w=48u l=2u ng=12 ad=11.52p as=11.52p pd=97.92u ps=97.92u $ twelve units, cascode
xrcm VCM VSS VSS rppd w=1u l=12u b=0 $ 3.2 kohm, 0.19 V at 60 uA: low, so the NMOS switches and clamps keep their overdrive at 1.14 V and -40 C
xccm VCM VSS cap_cmim w=45u l=45u $ 3 pF here, the ladder adds 10 pF at its legs

* VCMC: 10 uA into 35 kohm
xmp2 PS2 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.92p as=1.92p pd=16.96u ps=16.96u $ two units, 10 uA
xmpc2 VCMC VBPC PS2 VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.92p as=1.92p pd=16.96u ps=16.96u $ two units, cascode
xrcmc VCMC VSS VSS rppd w=1u l=134u b=0 $ 35 kohm, 0.35 V at 10 uA
xccmc VCMC VSS cap_cmim w=57u l=57u $ 4.9 pF, 0.17 us with the resistor

* gate line decoupling
xcbn VBN VSS cap_cmim w=20u l=20u $ 0.6 pF against drain coupling from the emitter sinks
xcbp VDD VBP cap_cmim w=20u l=20u $ 0.6 pF, referred to VDD

* power-down clamps
* VBN is clamped rather than cut, so the host's 10 uA keeps a path through the
* 15 kohm and the clamp and IREF stays near 0.15 V in sleep.
xmsn VBN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.48p as=0.48p pd=4.96u ps=4.96u $ holds VBN to VSS, 10 uA at a few mV
xmsp VBP EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.48p as=0.48p pd=4.96u ps=4.96u $ holds VBP to VDD
xmsc VCM ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.96u ps=2.96u $ empties the VCM cap on sleep
xmscc VCMC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.96u ps=2.96u $ empties the VCMC cap on sleep

.ends
