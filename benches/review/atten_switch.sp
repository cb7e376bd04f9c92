weydet ladder switch: on-resistance over the reference swing, plain and bootstrapped gate

.param swing=0
VDD vdd 0 {vdd}

* plain transmission gate, NMOS 20u and PMOS 8u, gate at VDD
VSP sp 0 {0.35+swing}
IP dp sp 10u
XNP dp vdd sp 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XPP dp 0 sp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u

* bootstrapped NMOS 40u, the gate at VDD plus 80% of the swing
VSB sb 0 {0.35+swing}
VGB gb 0 {vdd+0.8*swing}
IB db sb 10u
XNB db gb sb 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=48.5u pd=48.5u

.control
foreach level -0.32 -0.16 0 0.16 0.24 0.32
  alterparam swing = $level
  reset
  op
  let plain = (v(sp) - v(dp)) / 10u
  let boot = (v(sb) - v(db)) / 10u
  echo "switch at $level V: plain $&plain ohm, bootstrapped $&boot ohm"
end
.endc
.end
