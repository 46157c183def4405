pa_on : PA on, small-signal gain, match and drain admittance
* ----------------------------------------------------------------------------
* pa_on.sp : PA small signal, match and drain admittance
* ----------------------------------------------------------------------------
.param w_c={2*3.14159265*2.44e9}
* network load at P: a series capacitor of at least 10 ohm and an inductor
.param x_blk={10 + max(0, -z_p_im)}
.param c_blk={1/(w_c*x_blk)}
.param l_blk={(z_p_im + x_blk)/w_c}
.csparam rl={z_p_re}

* ----------------------------------------------------------------------------
* Gain and match with L_D and the network load
* ----------------------------------------------------------------------------
* PA reference of two 4 um fingers at 100 uA
Ibias1  0       vb1     100u
XD1     vb1     vb1     0       0      sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
Vrf1    src1    0       dc 0 ac 1
Rsrc1   src1    rfin1   50
XLPI1   rfin1   in1     palna_coil l={l_pi}
XPA1    in1     g1      gate1   drn1   vb1  vcas1  vddpa1  0  0  palna_pa
RG1     g1      gate1   {rg_pa}
Vcas1   vcas1   0       {vdd}
Vddpa1  vddpa1  0       {vdd}
XLD1    vddpa1  drn1    palna_coil l={l_d}
Cblk1   drn1    mid1    {c_blk}
Lblk1   mid1    out1    {l_blk}
RL1     out1    0       {z_p_re}

* ----------------------------------------------------------------------------
* Drain admittance, ideal supply feed
* ----------------------------------------------------------------------------
Ibias2  0       vb2     100u
XD2     vb2     vb2     0       0      sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
Rsrc2   0       rfin2   50
XLPI2   rfin2   in2     palna_coil l={l_pi}
XPA2    in2     g2      gate2   drn2   vb2  vcas2  vddpa2  0  0  palna_pa
RG2     g2      gate2   {rg_pa}
Vcas2   vcas2   0       {vdd}
Vdrn2   drn2    0       dc {vdd} ac 1
Vddpa2  vddpa2  0       {vdd}

* ----------------------------------------------------------------------------
* Two-port RFIN to DRN, port 1 driven
* ----------------------------------------------------------------------------
Ibias3  0       vb3     100u
XD3     vb3     vb3     0       0      sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
Vp13    src3    0       dc 0 ac 1
Rp13    src3    p13     50
XLPI3   p13     in3     palna_coil l={l_pi}
XPA3    in3     g3      gate3   drn3   vb3  vcas3  feed3  0  0  palna_pa
RG3     g3      gate3   {rg_pa}
Vcas3   vcas3   0       {vdd}
Vfeed3  feed3   0       {vdd}
Lfeed3  feed3   drn3    1
Cblk3   drn3    p23     1
Rp23    p23     0       50

* ----------------------------------------------------------------------------
* Two-port RFIN to DRN, port 2 driven
* ----------------------------------------------------------------------------
Ibias4  0       vb4     100u
XD4     vb4     vb4     0       0      sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
Rp14    0       p14     50
XLPI4   p14     in4     palna_coil l={l_pi}
XPA4    in4     g4      gate4   drn4   vb4  vcas4  feed4  0  0  palna_pa
RG4     g4      gate4   {rg_pa}
Vcas4   vcas4   0       {vdd}
Vfeed4  feed4   0       {vdd}
Lfeed4  feed4   drn4    1
Cblk4   drn4    p24     1
Vp24    src4    0       dc 0 ac 1
Rp24    src4    p24     50

.control
save i(Vddpa1) rfin1 out1 i(Vdrn2) p13 p23 p14 p24

* idle current at the operating point
op
let iq = i(Vddpa1)
if iq >= 0
  echo "error: no idle current"
end
let iq_ma = -iq*1e3
echo "iq_ma = $&iq_ma"

* carrier figures
ac lin 1 2.44e9 2.44e9
let s11_db = db(2*v(rfin1) - 1)
let gain_db = db(v(out1)) + 10*log10(200/rl)
let ydrn = -i(Vdrn2)
let cd_ff = imag(ydrn)/(2*pi*2.44e9)*1e15
let gd_us = real(ydrn)*1e6
echo "s11_db = $&s11_db"
echo "gain_db = $&gain_db"
echo "cd_ff = $&cd_ff"
echo "gd_us = $&gd_us"

* two-port at the band edges and centre
set index = 1
foreach freq 2.40e9 2.44e9 2.4835e9
  ac lin 1 $freq $freq
  let s11 = 2*v(p13) - 1
  let s21 = 2*v(p23)
  let s12 = 2*v(p14)
  let s22 = 2*v(p24) - 1
  let s11_re = real(s11)
  let s11_im = imag(s11)
  let s21_re = real(s21)
  let s21_im = imag(s21)
  let s12_re = real(s12)
  let s12_im = imag(s12)
  let s22_re = real(s22)
  let s22_im = imag(s22)
  echo "s11_re_$index = $&s11_re"
  echo "s11_im_$index = $&s11_im"
  echo "s21_re_$index = $&s21_re"
  echo "s21_im_$index = $&s21_im"
  echo "s12_re_$index = $&s12_re"
  echo "s12_im_$index = $&s12_im"
  echo "s22_re_$index = $&s22_re"
  echo "s22_im_$index = $&s22_im"
  let next = $index + 1
  set index = "$&next"
end

* two-port over the model's band
set wr_singlescale
set wr_vecnames
ac lin 31 2.30e9 2.60e9
let s11 = 2*v(p13) - 1
let s21 = 2*v(p23)
let s12 = 2*v(p14)
let s22 = 2*v(p24) - 1
wrdata pa_s.data s11 s21 s12 s22
.endc
.end
