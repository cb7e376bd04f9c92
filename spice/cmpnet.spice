* Comparator network: input and offset storage capacitors, auto-zero switches
.subckt cmpnet SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB AZLATE AZLATEB VCMC VDD VSS

* input capacitors
XINRF SHRF PIP cap_cmim w=18.2u l=18.2u $ 0.5 pF: small load on the follower, a few times the preamp input
XINTN SHTN PIN cap_cmim w=18.2u l=18.2u $ matches XINRF

* input clamps to VCMC
XCLAMPIP PIP AZ VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles 0.5 pF within 1 ns at 0.35 V
XCLAMPIN PIN AZ VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XCLAMPIP
XDUMMYIP PIP AZB PIP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of XCLAMPIP
XDUMMYIN PIN AZB PIN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of XCLAMPIN

* offset storage capacitors
XOSP POP LIP cap_cmim w=7u l=7u $ 74 fF: sets the preamp's output pole, kT/C 240 uV before the preamp gain
XOSN PON LIN cap_cmim w=7u l=7u $ matches XOSP

* output clamps to VCMC
* AZLATE comes from the phases block and falls with the window ramp's end, one
* gate ahead of WIN, about 2 ns after AZ releases the input clamps.
XCLAMPLP LIP AZLATE VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same switch as the input side
XCLAMPLN LIN AZLATE VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XCLAMPLP
XDUMMYLP LIP AZLATEB LIP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of XCLAMPLP
XDUMMYLN LIN AZLATEB LIN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of XCLAMPLN

CPIP PIP VSS 5f $ wire estimate
CPIN PIN VSS 5f $ wire estimate
CLIP LIP VSS 5f $ wire estimate
CLIN LIN VSS 5f $ wire estimate
.ends cmpnet
