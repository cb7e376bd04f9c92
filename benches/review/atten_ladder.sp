weydet attenuator: tone against code at 2.4 GHz, RF path alongside

.param code=161 hi=1

VDD vdd 0 {vdd}

* VCM from the bias block, decoupled
XBIAS iref en vbn vbp vcm vcmc vdd 0 bias
IIREF 0 iref 10u
RIREF iref 0 10meg
VEN en_src 0 {vdd}
REN en_src en_in 50
XEN en en_in vdd 0 sg13g2_buf_1

* reference from the host buffer and the RF from the board, same EMF and phase
VREF ref_src 0 SIN(0 {0.16*(1+hi)} 2.4e9 0 0 0)
RREF ref_src refin 10
VRF rf_src 0 SIN(0 {0.16*(1+hi)} 2.4e9 0 0 0)
RRF rf_src rfin 25

* code bits through kit buffers
.include ../code_bits.inc

XATT refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten

* next stages: range nets in the window, detector pair
VHI hi_src 0 {hi*vdd}
RHI hi_src hi_in 50
XHI hi_b hi_in vdd 0 sg13g2_buf_1
XRNRF rfm brf hi_b 0 vcm 0 rangenet
XRNTN tone btn hi_b 0 vcm 0 rangenet
XDET brf btn vbn outrf outtn vdd 0 detpair

.control
save v(tone) v(rfm) v(xatt.refc) v(ref_src) v(rf_src)
foreach c 511 384 256 161 128 64 16 1 0
  alterparam code = $c
  reset
  tran 2p 14n 10n
  echo "ladder code $c"
  fourier 2.4e9 v(tone) v(rfm) v(xatt.refc) v(ref_src) v(rf_src)
end
.endc
.end
