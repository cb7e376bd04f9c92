* weydet range net: coupling cap, switched 2:1 shunt, blanking clamp
.subckt rangenet IN BASE HI BLANK REF VSS

* coupling
xcs IN BASE cap_cmim w=14u l=14u $ C_S 300 fF, so the base node costs 3% instead of 10%

* high range shunt
* R_P is of the ladder's rppd. At a slow corner the source's R C loses more in the
* high range, and R_P weakens the shunt by as much, so the 2:1 holds at every corner.
xcp BASE SHUNT cap_cmim w=12.75u l=12.75u $ C_P 250 fF, halves the base signal together with R_P
xrp SHUNT SHUNTR VSS rppd w=2u l=2.83u b=0 $ R_P 400 ohm
xmhi SHUNTR HIGATE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.1p as=1.5p pd=10.4u ps=14u $ 30 ohm, a tenth of C_P's reactance at 2.4 GHz

* blanking clamp
* REF is VCM on both paths, the DC level of the ladder output and of RFM. The
* clamp holds the driven side there, so C_S keeps its rest charge and no
* carrier phase is trapped at release.
xmbl IN BLGATE REF VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=5.8p as=7.4p pd=60u ps=80u $ 12 ohm near 0.19 V, so the tone left on the blanked side lifts its detector's rest by well under 0.1 mV

* gate filters
* Each switch gate sits behind its own RC, so the carrier that its overlap
* puts on the gate does not reach the other path through the shared BLANK and
* HI lines. The 0.2 ns release also spreads the clamp's turn-off over half a
* carrier period, which keeps the carrier phase at release out of the result.
xrbl BLANK BLGATE VSS rppd w=0.5u l=3.8u b=0 $ 2 kohm, 0.2 ns with the cap, alike on both paths
xcbl BLGATE VSS cap_cmim w=8u l=8u $ 100 fF, five times the clamp's overlap
xrhi HI HIGATE VSS rppd w=0.5u l=19u b=0 $ 10 kohm, HI is static
xchi HIGATE VSS cap_cmim w=6u l=6u $ 55 fF, ten times the shunt switch's overlap

* wire estimates
cwin IN VSS 4f $ input wire, wire estimate
cwsh SHUNT VSS 2f $ shunt node, wire estimate

.ends
