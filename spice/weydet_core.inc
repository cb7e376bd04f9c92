* weydet analog core

.subckt weydet_core RFIN REFIN IREF PA_EN EN HI CMP_EN B0 B1 B2 B3 B4 B5 B6 B7 B8
+ CMP READY VDD VSS

* bias
xbias IREF EN VBN VBP VCM VCMC VDD VSS bias

* tone and RF source resistors
xatten REFIN RFIN B0 B1 B2 B3 B4 B5 B6 B7 B8 VCM TONE RFM VDD VSS atten

* range nets, both driven nodes clamped to VCM, their common DC level
xrange_rf RFM BRF HI BLANK VCM VSS rangenet
xrange_tn TONE BTN HI BLANK VCM VSS rangenet

* detector pair
xdet BRF BTN VBN OUTRF OUTTN VDD VSS detpair

* sample-and-holds
xsh_rf OUTRF SHRF HOLD HOLDB VBP VDD VSS sh
xsh_tn OUTTN SHTN HOLD HOLDB VBP VDD VSS sh

* comparator
xcmpnet SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB AZLATE AZLATEB VCMC VDD VSS cmpnet
xpreamp PIP PIN POP PON VBP VDD VSS preamp
xlatch LIP LIN STROBE EN CMP READY VDD VSS latch

* phases
xphases PA_EN CMP_EN EN READY WIN BLANK HOLD HOLDB AZ AZB AZLATE AZLATEB STROBE VBP VDD VSS phases

* wire estimates between blocks
cw_brf BRF VSS 2f
cw_btn BTN VSS 2f
cw_outrf OUTRF VSS 5f
cw_outtn OUTTN VSS 5f
cw_shrf SHRF VSS 10f
cw_shtn SHTN VSS 10f
cw_blank BLANK VSS 20f
cw_hold HOLD VSS 20f
cw_holdb HOLDB VSS 20f
cw_az AZ VSS 20f
cw_azb AZB VSS 20f
cw_azlate AZLATE VSS 10f
cw_azlateb AZLATEB VSS 10f
cw_strobe STROBE VSS 10f
cw_vbn VBN VSS 30f
cw_vbp VBP VSS 30f

.ends weydet_core
