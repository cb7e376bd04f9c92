* Regenerative latch with PMOS inputs on a biased tail, reset low, and a NAND output latch
.subckt latch INP INN STROBE EN CMP READY VDD VSS

* clock
XCLOCK STROBEB STROBE VDD VSS sg13g2_inv_2

* tail bias, off when EN is low
XBIASDIODE LBIAS LBIAS VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, 10 uA
XBIASRES LBIAS LBIASR VSS rppd w=0.5u l=135u b=0 $ 70 kohm: about 10 uA at 1.2 V
XBIASEN LBIASR EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts the bias in sleep

* regenerative core
* The tail is a current source that stays on through reset, so TAIL does not
* jump at the strobe. A switched tail lifted both inputs by 0.35 V through the
* input pair, pushed the preamp's output stage out of its linear range, and
* turned its stored offset into about 60% of an uncancelled error.
XTAIL TAIL LBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u $ four units, 40 uA, sunk by the reset devices between decisions
XINP SIDEN INP TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u $ 8 um2, offset sigma near 1.1 mV
XINN SIDEP INN TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u $ matches XINP
XCROSSPN DECN DECP SIDEN VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 2 um2 and long, 1.6 mV sigma and little beta error from dl
XCROSSPP DECP DECN SIDEP VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ matches XCROSSPN
XCROSSNN DECN DECP VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 2 um2, 3.9 mV sigma against 15 mV at 1u/0.13u
XCROSSNP DECP DECN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ matches XCROSSNN

* reset to VSS while STROBE is low
XRESETSN SIDEN STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the pair's drains and sinks its 20 uA
XRESETSP SIDEP STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XRESETSN
XRESETDN DECN STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the outputs
XRESETDP DECP STROBEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XRESETDN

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
