* weydet detector pair: npn13G2 emitter-follower peak detectors
.subckt detpair BRF BTN VBN OUTRF OUTTN VDD VSS

* base bias, VB = VDD - 0.1 V
xrb VDD VB VSS rppd w=1u l=57u b=0 $ 15 kohm, 0.1 V at the sink's 6.6 uA with Vds near VDD
xmb VB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit, 5 uA at 0.15 V, about 6.6 uA here; the centre of the sink row
xcb VB VDD cap_cmim w=30u l=30u $ 1.35 pF to VDD, keeps VB on VDD during the bursts
xrbrf VB BRF VSS rppd w=0.5u l=19u b=0 $ 10 kohm, passes 2.4 GHz behind 120 fF
xrbtn VB BTN VSS rppd w=0.5u l=19u b=0 $ 10 kohm, as the RF side

* detectors
* Self-heating is off here. 15 uW lifts the junction by 0.2 K, and the model's
* thermal node is a known solver hazard at zero current and in the cold. The
* extracted pair carries no selft, so the signed-off runs keep the kit's
* self-heating, and the benches of the whole circuit start its thermal nodes at 0.
xqrf VDD BRF OUTRF VSS npn13G2 Nx=1 selft=0 $ one emitter, so both sides load the range nets alike
xqtn VDD BTN OUTTN VSS npn13G2 Nx=1 selft=0 $ one emitter, as the RF side

* hold capacitors, a cross-coupled quad of quarter units
xchrf1 OUTRF VSS cap_cmim w=9.08u l=9.08u $ a quarter of C_H 0.5 pF, tau 1.1 ns at 85 C with 15 uA
xchrf2 OUTRF VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H
xchrf3 OUTRF VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H
xchrf4 OUTRF VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H
xchtn1 OUTTN VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H, as the RF side
xchtn2 OUTTN VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H
xchtn3 OUTTN VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H
xchtn4 OUTTN VSS cap_cmim w=9.08u l=9.08u $ quarter of C_H
xchd1 VSS VSS cap_cmim w=9.08u l=9.08u $ end dummy, tied off
xchd2 VSS VSS cap_cmim w=9.08u l=9.08u $ end dummy, tied off
xchd3 VSS VSS cap_cmim w=9.08u l=9.08u $ end dummy, tied off
xchd4 VSS VSS cap_cmim w=9.08u l=9.08u $ end dummy, tied off

* emitter sinks, four units a side in ABBA
xmerf1 OUTRF VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA, four make 15 uA; 1.54u, as a 1.5u unit runs 2.5% short of the 2u reference fingers
xmerf2 OUTRF VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA
xmerf3 OUTRF VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA
xmerf4 OUTRF VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA
xmetn1 OUTTN VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA, as the RF side
xmetn2 OUTTN VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA
xmetn3 OUTTN VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA
xmetn4 OUTTN VBN VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ 3.75 uA
xmed1 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ end dummy, tied off
xmed2 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=2u ng=1 ad=0.52p as=0.52p pd=3.76u ps=3.76u $ end dummy, tied off

.ends
