* Two-stage preamplifier: PMOS pairs on rppd loads
.subckt preamp INP INN OUTP OUTN VBP VDD VSS

* first stage
XTAIL1 TAIL1 VBP VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=12.2p ad=10.9p ps=78.1u pd=69.4u ; 16 bias units, 80 uA
XIN1P MIDN INP TAIL1 TAIL1 sg13_lv_pmos w=24u l=0.2u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u ; weak inversion for gm/I near 20 at the 0.35 V input level
XIN1N MIDP INN TAIL1 TAIL1 sg13_lv_pmos w=24u l=0.2u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u ; matches XIN1P
XLOAD1P MIDP VSS VSS rppd w=1u l=28u ; 7.3 kohm: 40 uA sets the second stage's input near 0.3 V
XLOAD1N MIDN VSS VSS rppd w=1u l=28u ; matches XLOAD1P
CMIDP MIDP VSS 5f ; wire estimate
CMIDN MIDN VSS 5f ; wire estimate

* second stage
XTAIL2 TAIL2 VBP VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=12.2p ad=10.9p ps=78.1u pd=69.4u ; 16 bias units, 80 uA
XIN2P OUTN MIDP TAIL2 TAIL2 sg13_lv_pmos w=12u l=0.2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; small, so the first stage's pole stays above 300 MHz
XIN2N OUTP MIDN TAIL2 TAIL2 sg13_lv_pmos w=12u l=0.2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; matches XIN2P
XLOAD2P OUTP VSS VSS rppd w=1u l=42u ; 11 kohm: output level near 0.45 V, drain headroom for the pair
XLOAD2N OUTN VSS VSS rppd w=1u l=42u ; matches XLOAD2P
COUTP OUTP VSS 5f ; wire estimate
COUTN OUTN VSS 5f ; wire estimate
.ends preamp
