network : off-LNA branch of the shared network at 9 dBm
* ----------------------------------------------------------------------------
* network.sp : off-LNA branch load and gate stress at 9 dBm
* ----------------------------------------------------------------------------
* The antenna node is held at the 0.891 V peak of 9 dBm in 50 ohm, so the
* current into L_R is what the off LNA draws in transmit there. The off LNA
* is the drawn one, from the merged extraction that `make extract` writes.
.include build/merged/palna_lna.spice

* ----------------------------------------------------------------------------
* Package
* ----------------------------------------------------------------------------
* The LNA's VDD and L_D's VDDPA each through a supply bond, VSS through two
* down-bonds. L_S and the plate resistances return to the chip's VSS, the
* sources and the RFOUT load to the board (node 0).
vsup     vdd_pin  0        {vdd}
xbvdd    vdd_pin  vdd      palna_supply_bond
xbvddpa  vdd_pin  vddpa    palna_supply_bond
xbvss1   vss               palna_ground_bond
xbvss2   vss               palna_ground_bond

vb       vb       0        0
vcas     vcas     0        0.2
vant     ant_src  0        dc 0 ac 1 sin(0 0.8913 2.44g)
vsense   ant_src  A        0

* ----------------------------------------------------------------------------
* Network and off LNA, as in the top cell
* ----------------------------------------------------------------------------
xnet     P A N ga gn            palna_net
rp_t     P        pd       {r_c_t}
xl_d     vddpa    pd       palna_coil l={l_d}
rp_a     ga       vss      {r_c_a}
rp_n     gn       vss      {r_c_n}
vbranch  A        ar       0
xl_r     ar       N        palna_coil l={l_r}
xl_g     N        lna_in   palna_coil l={l_g}
xlna     lna_in g gate src mid drn ld out vb vcas vdd vss  palna_lna
rg       g        gate     {rg_lna}
xl_s     src      vss      palna_coil l={l_s}
xl_ld    ld       drn      palna_coil l={l_ld}
rout     out      0        50

.control
set num_threads=1

* small signal
ac lin 1 2.44g 2.44g
let y_small = i(vbranch) / v(A)
let goff_small_ms = 1e3 * real(y_small)
echo "goff_small_ms = $&goff_small_ms"
destroy all

* large signal, last ten carrier periods of 20 ns
save v(A) i(vbranch) v(gate) v(src) v(mid) v(xlna.casg) v(drn)
tran 1p 20n 15n 1p
linearize
let count = floor(10 / 2.44e9 / 1e-12)
let last = length(time) - 1
let first = last - count + 1
let tw = time[first,last]
let cw = cos(2 * pi * 2.44e9 * tw)
let sw = sin(2 * pi * 2.44e9 * tw)
let vw = v(A)[first,last]
let iw = i(vbranch)[first,last]
let v_re = 2 * mean(vw * cw)
let v_im = -2 * mean(vw * sw)
let i_re = 2 * mean(iw * cw)
let i_im = -2 * mean(iw * sw)
let v_sq = v_re^2 + v_im^2
let goff_ms = 1e3 * (i_re * v_re + i_im * v_im) / v_sq
let boff_ms = 1e3 * (i_im * v_re - i_re * v_im) / v_sq
echo "goff_ms = $&goff_ms"
echo "boff_ms = $&boff_ms"

* share of the antenna power lost in the branch
let p_branch = mean(vw * iw)
let p_antenna = v_sq / 100
let branch_loss_db = 10 * log10(1 + p_branch / p_antenna)
echo "branch_loss_db = $&branch_loss_db"

* gate stress
let vgs1 = v(gate)[first,last] - v(src)[first,last]
let vgd1 = v(gate)[first,last] - v(mid)[first,last]
let vgs2 = v(xlna.casg)[first,last] - v(mid)[first,last]
let vgd2 = v(xlna.casg)[first,last] - v(drn)[first,last]
let vgs1_peak_v = vecmax(abs(vgs1))
let vgd1_peak_v = vecmax(abs(vgd1))
let vgs2_peak_v = vecmax(abs(vgs2))
let vgd2_peak_v = vecmax(abs(vgd2))
let vgs_peak_v = vgs1_peak_v
if vgs2_peak_v > vgs_peak_v
  let vgs_peak_v = vgs2_peak_v
end
let vgd_peak_v = vgd1_peak_v
if vgd2_peak_v > vgd_peak_v
  let vgd_peak_v = vgd2_peak_v
end
let stress_peak_v = vgs_peak_v
if vgd_peak_v > stress_peak_v
  let stress_peak_v = vgd_peak_v
end
echo "vgs_peak_v = $&vgs_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
echo "stress_peak_v = $&stress_peak_v"
.endc
.end
