* Three-stage preamplifier: PMOS pairs on rppd loads
.subckt preamp INP INN OUTP OUTN VBP VDD VSS

* first stage
* The input pair's gate leakage charges PIP and PIN, which float through the hold,
* and moves the held level through the input capacitors. A 48u/0.5u pair broke
* droop at ff_hot (1.18 mV over 20 us), so the pair stays at 6 um2.
XTAIL1 TAIL1 VBP VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=12.2p ad=10.9p ps=78.1u pd=69.4u $ 16 bias units, 80 uA
XIN1P MIDN INP TAIL1 TAIL1 sg13_lv_pmos w=24u l=0.25u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u $ 6 um2, longer than minimum so the 70 mV common step moves the gain little
XIN1N MIDP INN TAIL1 TAIL1 sg13_lv_pmos w=24u l=0.25u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u $ matches XIN1P
XLOAD1P MIDP VSS VSS rppd w=1u l=28u $ 7.3 kohm: 40 uA sets the second stage's input near 0.3 V
XLOAD1N MIDN VSS VSS rppd w=1u l=28u $ matches XLOAD1P
CMIDP MIDP VSS 5f $ wire estimate
CMIDN MIDN VSS 5f $ wire estimate

* second stage
XTAIL2 TAIL2 VBP VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=12.2p ad=10.9p ps=78.1u pd=69.4u $ 16 bias units, 80 uA
XIN2P SECN MIDP TAIL2 TAIL2 sg13_lv_pmos w=12u l=0.2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ small, so the first stage's pole stays above 300 MHz
XIN2N SECP MIDN TAIL2 TAIL2 sg13_lv_pmos w=12u l=0.2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ matches XIN2P
XLOAD2P SECP VSS VSS rppd w=1u l=28u $ 7.3 kohm: the third stage's input near 0.3 V, as the second's
XLOAD2N SECN VSS VSS rppd w=1u l=28u $ matches XLOAD2P
CSECP SECP VSS 5f $ wire estimate
CSECN SECN VSS 5f $ wire estimate

* third stage
XTAIL3 TAIL3 VBP VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u $ 8 bias units, 40 uA
XIN3P OUTN SECP TAIL3 TAIL3 sg13_lv_pmos w=12u l=0.2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ as the second stage
XIN3N OUTP SECN TAIL3 TAIL3 sg13_lv_pmos w=12u l=0.2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ matches XIN3P
XLOAD3P OUTP VSS VSS rppd w=1u l=42u $ 11 kohm: output level near 0.45 V, drain headroom for the pair
XLOAD3N OUTN VSS VSS rppd w=1u l=42u $ matches XLOAD3P
COUTP OUTP VSS 5f $ wire estimate
COUTN OUTN VSS 5f $ wire estimate
.ends preamp
