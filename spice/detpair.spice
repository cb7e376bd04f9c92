* weydet detector pair: npn13G2 emitter-follower peak detectors
.subckt detpair BRF BTN VBN OUTRF OUTTN VDD VSS

* base bias, VB = VDD - 0.1 V
xrb VDD VB VSS rppd w=1u l=57u b=0
* 15 kohm, 0.1 V at the unit sink's 6.6 uA with Vds near VDD
xmb VB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.48p as=0.48p pd=4.96u ps=4.96u
* unit, 5 uA at 0.15 V, about 6.6 uA here
xcb VB VDD cap_cmim w=30u l=30u
* 1.35 pF to VDD, keeps VB on VDD during the bursts
xrbrf VB BRF VSS rppd w=0.5u l=19u b=0
* 10 kohm, passes 2.4 GHz behind 120 fF
xrbtn VB BTN VSS rppd w=0.5u l=19u b=0
* 10 kohm, as the RF side

* RF detector
* Self-heating is off. 15 uW lifts the junction by 0.2 K, and the model's
* thermal node is a known solver hazard at zero current and in the cold.
xqrf VDD BRF OUTRF VSS npn13G2 Nx=1 selft=0
* one emitter, so both sides load the range nets alike
xchrf OUTRF VSS cap_cmim w=18.2u l=18.2u
* C_H 0.5 pF, tau 1.1 ns at 85 C with 15 uA
xmerf OUTRF VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=12.96u ps=12.96u
* three units, 15 uA

* tone detector
xqtn VDD BTN OUTTN VSS npn13G2 Nx=1 selft=0
* one emitter, as the RF side
xchtn OUTTN VSS cap_cmim w=18.2u l=18.2u
* C_H 0.5 pF
xmetn OUTTN VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=12.96u ps=12.96u
* three units, 15 uA

* wire estimates
cwbrf BRF VSS 3f
* base wire, wire estimate
cwbtn BTN VSS 3f
* base wire, wire estimate
cworf OUTRF VSS 5f
* emitter to follower, wire estimate
cwotn OUTTN VSS 5f
* emitter to follower, wire estimate

.ends
