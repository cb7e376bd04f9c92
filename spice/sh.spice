* Sample-and-hold: PMOS follower, transmission gate, hold capacitor
.subckt sh IN OUT HOLD HOLDB VBP VDD VSS

* follower
XSOURCE FOLLOW VBP VDD VDD sg13_lv_pmos w=136u l=2u ng=34 as=24.5p ad=23.1p ps=156u pd=148u $ 34 bias units (170 uA) slew C_SH and C_IN at 150 mV/ns
XFOLLOW VSS IN FOLLOW FOLLOW sg13_lv_pmos w=120u l=0.2u ng=30 as=21.8p ad=20.4p ps=139u pd=130u $ wide, own well: |Vgs| small enough for the source's headroom at ff_hot
CFOLLOW FOLLOW VSS 10f $ wire estimate

* switch and half-size dummies
XPASSP FOLLOW HOLD OUT VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries the track current near 0.9 V, tau about 1.5 ns with C_SH
XPASSN FOLLOW HOLDB OUT VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cancels part of the PMOS injection
XDUMMYP OUT HOLDB OUT VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of XPASSP
XDUMMYN OUT HOLD OUT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of XPASSN

* hold capacitor
XHOLD OUT VSS cap_cmim w=25.8u l=25.8u $ 1 pF: kT/C 64 uV
COUT OUT VSS 10f $ wire estimate
.ends sh
