* weydet code bits B0 to B8 from 50-ohm pads through kit buffers, set by .param code
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vb0 bpad0 0 {vdd*bit(0)}
vb1 bpad1 0 {vdd*bit(1)}
vb2 bpad2 0 {vdd*bit(2)}
vb3 bpad3 0 {vdd*bit(3)}
vb4 bpad4 0 {vdd*bit(4)}
vb5 bpad5 0 {vdd*bit(5)}
vb6 bpad6 0 {vdd*bit(6)}
vb7 bpad7 0 {vdd*bit(7)}
vb8 bpad8 0 {vdd*bit(8)}

rb0 bpad0 bin0 50
rb1 bpad1 bin1 50
rb2 bpad2 bin2 50
rb3 bpad3 bin3 50
rb4 bpad4 bin4 50
rb5 bpad5 bin5 50
rb6 bpad6 bin6 50
rb7 bpad7 bin7 50
rb8 bpad8 bin8 50

xbufb0 b0 bin0 vdd 0 sg13g2_buf_2
xbufb1 b1 bin1 vdd 0 sg13g2_buf_2
xbufb2 b2 bin2 vdd 0 sg13g2_buf_2
xbufb3 b3 bin3 vdd 0 sg13g2_buf_2
xbufb4 b4 bin4 vdd 0 sg13g2_buf_2
xbufb5 b5 bin5 vdd 0 sg13g2_buf_2
xbufb6 b6 bin6 vdd 0 sg13g2_buf_2
xbufb7 b7 bin7 vdd 0 sg13g2_buf_2
xbufb8 b8 bin8 vdd 0 sg13g2_buf_2
