lna_off : palna_lna in transmit, off-state impedance and device stress
* ----------------------------------------------------------------------------
* lna_off.sp : palna_lna transmit bench, off impedance and stress
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* L_S, L_LD and the gate resistance rg_lna come from the amplifiers' coil
* file.
.param l_g     = 14.5n
.param ioff    = 8m
.param fc      = 2.44e9

* ----------------------------------------------------------------------------
* LNA held off
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vb      vb     0      0
vcas    vcas   0      0.2
xlna    in g gate src mid drn ld out vb vcas vdd 0  palna_lna
rgate   g      gate   {rg_lna}
xls     src    0      palna_coil  l={l_s}
xlld    ld     drn    palna_coil  l={l_ld}
rload   out    0      50

* ----------------------------------------------------------------------------
* Drive into N
* ----------------------------------------------------------------------------
* The 20 kohm return only gives the drive a DC path. vsense measures the
* current that really enters N, and the same current enters IN through L_G.
idrive  0      feed   dc 0 ac 1 sin(0 {ioff} {fc})
rreturn feed   0      20k
vsense  feed   n      0
xlg     n      in     palna_coil  l={l_g}

.control
set noaskquit

* ----------------------------------------------------------------------------
* Small-signal impedance
* ----------------------------------------------------------------------------
ac lin 1 2.44e9 2.44e9
let zoff = v(in)/i(vsense)
let zoff_re = real(zoff)
let zoff_im = imag(zoff)
let zoffn = v(n)/i(vsense)
let zoffn_re = real(zoffn)
let zoffn_im = imag(zoffn)
echo "zoff_re = $&zoff_re"
echo "zoff_im = $&zoff_im"
echo "zoffn_re = $&zoffn_re"
echo "zoffn_im = $&zoffn_im"
destroy all

* over the model's band
set wr_singlescale
set wr_vecnames
ac lin 31 2.30e9 2.60e9
let zoff = v(in)/i(vsense)
wrdata lna_zoff.data zoff
destroy all

* ----------------------------------------------------------------------------
* Large-signal drive
* ----------------------------------------------------------------------------
save v(in) i(vsense) v(gate) v(src) v(mid) v(xlna.casg) v(drn) i(vdd)
+ v(xlna.transmit) v(xlna.sw)
tran 1p 20n 15n 1p
linearize

* window of ten carrier cycles at the end of the run
let period = 1/2.44e9
let count = floor(10*period/1e-12)
let last = length(time) - 1
let first = last - count + 1
let tw = time[first,last]
let vw = v(in)[first,last]
let iw = i(vsense)[first,last]
let cw = cos(2*pi*2.44e9*tw)
let sw = sin(2*pi*2.44e9*tw)

* carrier phasors of V(IN) and of the current into IN
let v_re = 2*mean(vw*cw)
let v_im = -2*mean(vw*sw)
let i_re = 2*mean(iw*cw)
let i_im = -2*mean(iw*sw)
let i_sq = i_re^2 + i_im^2
let zls_re = (v_re*i_re + v_im*i_im)/i_sq
let zls_im = (v_im*i_re - v_re*i_im)/i_sq
let vin_pk = sqrt(v_re^2 + v_im^2)
echo "zls_re = $&zls_re"
echo "zls_im = $&zls_im"
echo "vin_pk = $&vin_pk"

* device voltages
let vgs1 = v(gate)[first,last] - v(src)[first,last]
let vgd1 = v(gate)[first,last] - v(mid)[first,last]
let vgs2 = v(xlna.casg)[first,last] - v(mid)[first,last]
let vgd2 = v(xlna.casg)[first,last] - v(drn)[first,last]
let vgs1_max = vecmax(vgs1)
let vgs1_min = vecmin(vgs1)
let vgd1_max = vecmax(vgd1)
let vgd1_min = vecmin(vgd1)
let vgs2_max = vecmax(vgs2)
let vgs2_min = vecmin(vgs2)
let vgd2_max = vecmax(vgd2)
let vgd2_min = vecmin(vgd2)
echo "vgs1_max = $&vgs1_max"
echo "vgs1_min = $&vgs1_min"
echo "vgd1_max = $&vgd1_max"
echo "vgd1_min = $&vgd1_min"
echo "vgs2_max = $&vgs2_max"
echo "vgs2_min = $&vgs2_min"
echo "vgd2_max = $&vgd2_max"
echo "vgd2_min = $&vgd2_min"

* gate shunt switch and holds at the transmit level, where the switch's
* Vgs is also the Vgd of XMHOLD
let level = v(xlna.transmit)[first,last]
let vgs_sw = level - v(src)[first,last]
let vgd_sw = level - v(xlna.sw)[first,last]
let vgd_holdm = level - v(mid)[first,last]
let level_max = vecmax(level)
let vgs_sw_max = vecmax(vgs_sw)
let vgs_sw_min = vecmin(vgs_sw)
let vgd_sw_max = vecmax(vgd_sw)
let vgd_sw_min = vecmin(vgd_sw)
let vgd_holdm_max = vecmax(vgd_holdm)
let vgd_holdm_min = vecmin(vgd_holdm)
echo "level_max = $&level_max"
echo "vgs_sw_max = $&vgs_sw_max"
echo "vgs_sw_min = $&vgs_sw_min"
echo "vgd_sw_max = $&vgd_sw_max"
echo "vgd_sw_min = $&vgd_sw_min"
echo "vgd_holdm_max = $&vgd_holdm_max"
echo "vgd_holdm_min = $&vgd_holdm_min"

* supply current
let idd_off_ua = -1e6*mean(i(vdd)[first,last])
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
