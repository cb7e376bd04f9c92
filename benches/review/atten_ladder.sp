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
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
VB0 s0 0 {vdd*bit(0)}
VB1 s1 0 {vdd*bit(1)}
VB2 s2 0 {vdd*bit(2)}
VB3 s3 0 {vdd*bit(3)}
VB4 s4 0 {vdd*bit(4)}
VB5 s5 0 {vdd*bit(5)}
VB6 s6 0 {vdd*bit(6)}
VB7 s7 0 {vdd*bit(7)}
VB8 s8 0 {vdd*bit(8)}
RB0 s0 bin0 50
XD0 b0 bin0 vdd 0 sg13g2_buf_2
RB1 s1 bin1 50
XD1 b1 bin1 vdd 0 sg13g2_buf_2
RB2 s2 bin2 50
XD2 b2 bin2 vdd 0 sg13g2_buf_2
RB3 s3 bin3 50
XD3 b3 bin3 vdd 0 sg13g2_buf_2
RB4 s4 bin4 50
XD4 b4 bin4 vdd 0 sg13g2_buf_2
RB5 s5 bin5 50
XD5 b5 bin5 vdd 0 sg13g2_buf_2
RB6 s6 bin6 50
XD6 b6 bin6 vdd 0 sg13g2_buf_2
RB7 s7 bin7 50
XD7 b7 bin7 vdd 0 sg13g2_buf_2
RB8 s8 bin8 50
XD8 b8 bin8 vdd 0 sg13g2_buf_2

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
