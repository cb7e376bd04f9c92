* Regenerative latch with PMOS inputs, reset low, and a NAND output latch
.subckt latch INP INN STROBE EN CMP READY VDD VSS

* clock
XCLOCK STROBEB STROBE VDD VSS sg13g2_inv_2

* regenerative core
XTAIL TAIL STROBEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u ; strong tail, decision well under 1 ns
XINP SIDEN INP TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u ; area 8 um2 for an offset sigma near 1 mV
XINN SIDEP INN TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u ; matches XINP
XCROSSPN DECN DECP SIDEN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cross-coupled pair, PMOS half
XCROSSPP DECP DECN SIDEP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XCROSSPN
XCROSSNN DECN DECP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross-coupled pair, NMOS half
XCROSSNP DECP DECN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XCROSSNN

* reset to VSS while STROBE is low
XRESETSN SIDEN STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the pair's drains
XRESETSP SIDEP STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XRESETSN
XRESETDN DECN STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the outputs
XRESETDP DECP STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XRESETDN

* output latch
* DECP rises when INP is larger. Both inverters sit high in reset, so the
* NAND latch holds CMP until the next decision. EN low clears it, since a latch
* left balanced at power-up would hold every gate behind it between levels.
XSETB SETB DECP VDD VSS sg13g2_inv_1
XCLEARB CLEARB DECN VDD VSS sg13g2_inv_1
XHIGH HIGH SETB LOW VDD VSS sg13g2_nand2_1
XLOW LOW CLEARB HIGH EN VDD VSS sg13g2_nand3_1
XCMP CMP HIGH VDD VSS sg13g2_buf_2
XDECIDED DECIDED SETB CLEARB VDD VSS sg13g2_nand2_1
XREADY READY DECIDED VDD VSS sg13g2_buf_2
.ends latch
