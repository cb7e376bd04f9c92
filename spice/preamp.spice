* Three-stage preamplifier: PMOS pairs on rppd loads
.subckt preamp INP INN OUTP OUTN VBP VDD VSS

* first stage
* The input pair's gate leakage charges PIP and PIN, which float through the hold,
* and moves the held level through the input capacitors. A 48u/0.5u pair broke
* droop at ff_hot (1.18 mV over 20 us), so the pair stays at 6 um2.
XTAIL1 TAIL1 VBP VDD VDD sg13_lv_pmos w=72u l=2u ng=18 as=13.6p ad=12.2p ps=86.8u pd=78.1u $ 18 bias units, 90 uA
XIN1P MIDN INP TAIL1 TAIL1 sg13_lv_pmos w=24u l=0.25u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u $ 6 um2: a 24u/0.13u pair was 7% faster but widened the trip point's spread over the mismatch samples
XIN1N MIDP INN TAIL1 TAIL1 sg13_lv_pmos w=24u l=0.25u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u $ matches XIN1P
XLOAD1P MIDP VSS VSS rppd w=0.5u l=11.7u $ 6.1 kohm: the second stage's input near 0.33 V, narrow for less capacitance
XLOAD1N MIDN VSS VSS rppd w=0.5u l=11.7u $ matches XLOAD1P
CMIDP MIDP VSS 5f $ wire estimate
CMIDN MIDN VSS 5f $ wire estimate

* second stage
XTAIL2 TAIL2 VBP VDD VDD sg13_lv_pmos w=72u l=2u ng=18 as=13.6p ad=12.2p ps=86.8u pd=78.1u $ 18 bias units, 90 uA
XIN2P SECN MIDP TAIL2 TAIL2 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u $ small, so the first stage's load stays light
XIN2N SECP MIDN TAIL2 TAIL2 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u $ matches XIN2P
XLOAD2P SECP VSS VSS rppd w=0.5u l=11.7u $ 6.1 kohm, as the first stage
XLOAD2N SECN VSS VSS rppd w=0.5u l=11.7u $ matches XLOAD2P
CSECP SECP VSS 5f $ wire estimate
CSECN SECN VSS 5f $ wire estimate

* third stage
* Its load and the offset capacitors set the slowest pole. The preamp settles
* between the input clamps' release and the output clamps', and the 74 fF
* offset capacitors do not shrink with the load, so this stage takes the
* largest share of the current.
XTAIL3 TAIL3 VBP VDD VDD sg13_lv_pmos w=120u l=2u ng=30 as=21.8p ad=20.4p ps=139u pd=130u $ 30 bias units, 150 uA
XIN3P OUTN SECP TAIL3 TAIL3 sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ moderate inversion at 75 uA
XIN3N OUTP SECN TAIL3 TAIL3 sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ matches XIN3P
XLOAD3P OUTP VSS VSS rppd w=0.5u l=7.35u $ 3.8 kohm: output level near 0.3 V
XLOAD3N OUTN VSS VSS rppd w=0.5u l=7.35u $ matches XLOAD3P
COUTP OUTP VSS 5f $ wire estimate
COUTN OUTN VSS 5f $ wire estimate
.ends preamp
