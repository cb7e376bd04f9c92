weydet attenuator: tone against code at 2.4 GHz, RF path alongside

.param code=161 hi=1
.param vdd_fixed={vdd}

VDD vdd 0 {vdd}

* VCM from the bias block, decoupled
XBIAS iref en vbn vbp vcm vcmc vdd 0 bias
IIREF iref_supply iref 10u
VIREF iref_supply 0 {vdd}
VEN en 0 {vdd}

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
XD0 b0 s0 vdd 0 sg13g2_buf_2
XD1 b1 s1 vdd 0 sg13g2_buf_2
XD2 b2 s2 vdd 0 sg13g2_buf_2
XD3 b3 s3 vdd 0 sg13g2_buf_2
XD4 b4 s4 vdd 0 sg13g2_buf_2
XD5 b5 s5 vdd 0 sg13g2_buf_2
XD6 b6 s6 vdd 0 sg13g2_buf_2
XD7 b7 s7 vdd 0 sg13g2_buf_2
XD8 b8 s8 vdd 0 sg13g2_buf_2

XATT refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten

* next stages: range nets in the window, detector pair
VHI hi_src 0 {hi*vdd}
XHI hi_b hi_src vdd 0 sg13g2_buf_1
XRNRF rfm brf hi_b 0 0 0 rangenet
XRNTN tone btn hi_b 0 vcm 0 rangenet
XDET brf btn vbn outrf outtn vdd 0 detpair

.control
save v(tone) v(rfm) v(xatt.refc)
foreach c 511 384 256 161 128 64 16 1 0
  alterparam code = $c
  reset
  tran 2p 14n 10n
  fourier 2.4e9 v(tone) v(rfm) v(xatt.refc)
end
.endc
.end
