bias : palna_bias lines loaded by both amplifiers through a mode sequence
* ----------------------------------------------------------------------------
* bias.sp : bias settling with the amplifiers as loads
* ----------------------------------------------------------------------------
* The amplifiers are the drawn ones, from the merged extractions that
* `make extract` writes.
.include build/merged/palna_lna.spice
.include build/merged/palna_pa.spice

.param f_carrier = 2.44e9
.param omega     = {2 * 3.14159265358979 * f_carrier}

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* Both amplifiers share the bias block's chip nets: vdd_rail, vddpa_rail, vss
* and vsspa, each reaching the board through its bonds.
vsup       vdd_pin    0          {vdd}
vsuppa     vddpa_pin  0          {vdd}
xbondvdd   vdd_pin    vdd_rail   palna_supply_bond
xbondpa    vddpa_pin  vddpa_rail palna_supply_bond
xbondvss1  vss                   palna_ground_bond
xbondvss2  vss                   palna_ground_bond
xbondpa1   vsspa                 palna_ground_bond
xbondpa2   vsspa                 palna_ground_bond

* supply currents of the bias cell and of each amplifier
vmeasvdd   vdd_rail   bias_vdd   0
vmeasvddpa vddpa_rail bias_vddpa 0
vmeaslna   vdd_rail   lna_vdd    0
vmeaspa    vddpa_rail pa_supply  0

iref       0          ibias_src  100u
rref       ibias_src  ibias      50

* receive, transmit from 50 to 350 ns, receive again
vmode      mode_src   0          pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)
rmode      mode_src   mode       50

xbias      mode ibias vb_lna vcas_lna vb_pa vcas_pa bias_vdd bias_vddpa vss vsspa palna_bias

* top-level routes of the four lines
cw_vbl     vb_lna     vss        10f
cw_vcl     vcas_lna   vss        10f
cw_vbp     vb_pa      vss        10f
cw_vcp     vcas_pa    vss        10f

* ----------------------------------------------------------------------------
* LNA with its coils and the network's source at N
* ----------------------------------------------------------------------------
xlna       lna_in lna_g lna_gate lna_src lna_mid lna_drn lna_ld lna_out vb_lna lna_vcas lna_vdd vss palna_lna
* the LNA's cascode gate clamp draws its current through the line
vmeascas   vcas_lna   lna_vcas   0
rg_lna     lna_g      lna_gate   {rg_lna}
cw_lnag    lna_gate   vss        30f
xl_g       n          lna_in     palna_coil l={l_g}
xl_s       lna_src    vss        palna_coil l={l_s}
xl_ld      lna_ld     lna_drn    palna_coil l={l_ld}
rout       lna_out    0          50

* z_n as a series R, C and L; the branch that does not apply is negligible.
rn_re      n          n_c        {z_n_re}
cn_x       n_c        n_l        {1 / (omega * max(-z_n_im, 1e-3))}
ln_x       n_l        0          {max(z_n_im, 1e-3) / omega}
* N returns to VSS through L_R and the antenna in the front end. A choke
* stands in for that path: 15 kohm at the carrier leaves z_n alone, and the
* input side of C_B recovers from a gate step within 20 ns, as it does there.
ln_dc      n          n_dc       1u
rn_dc      n_dc       0          50

* ----------------------------------------------------------------------------
* PA with its coils and the network's load at P
* ----------------------------------------------------------------------------
xpa        pa_in pa_g pa_gate p vb_pa vcas_pa pa_supply vss vsspa palna_pa
rg_pa      pa_g       pa_gate    {rg_pa}
cw_pag     pa_gate    vss        30f
rs         0          rfin       50
xl_pi      rfin       pa_in      palna_coil l={l_pi}
xl_d       pa_supply  p          palna_coil l={l_d}

* z_p as a series R, C and L; the capacitor also blocks the drain's DC.
rp_re      p          p_c        {z_p_re}
cp_x       p_c        p_l        {1 / (omega * max(-z_p_im, 1e-3))}
lp_x       p_l        0          {max(z_p_im, 1e-3) / omega}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Windows are indices of the 0.1 ns grid: transmit 2800 to 3500 (280 to
* 350 ns), receive 5800 to 6500 (580 to 650 ns). A line has settled once it
* stays within 2 % of its full step from its final value.
.control
set num_threads=1
save v(vb_lna) v(vcas_lna) v(vb_pa) v(vcas_pa) i(vmeasvdd) i(vmeasvddpa) i(vmeaslna) i(vmeaspa) i(vmeascas)
+ v(xpa.cg) v(xlna.transmit)
tran 0.1n 650n 0 0.1n
linearize
let rise_edge = 50.5e-9
let fall_edge = 350.5e-9

* settled currents, IBIAS counted in the overhead and the LNA clamp left out
let icas_rx_ua = mean(i(vmeascas)[5800,6500]) * 1e6
let irx_overhead_ua = (mean(i(vmeasvdd)[5800,6500]) + mean(i(vmeasvddpa)[5800,6500]) + 100e-6) * 1e6 - icas_rx_ua
let itx_overhead_ua = (mean(i(vmeasvdd)[2800,3500]) + mean(i(vmeasvddpa)[2800,3500]) + 100e-6 - mean(i(vmeascas)[2800,3500])) * 1e6
let ilna_rx_ma = mean(i(vmeaslna)[5800,6500]) * 1e3
let ipa_tx_ma = mean(i(vmeaspa)[2800,3500]) * 1e3
let ilna_tx_ua = mean(i(vmeaslna)[2800,3500]) * 1e6
let ipa_rx_ua = mean(i(vmeaspa)[5800,6500]) * 1e6
let vcas_lna_tx_v = mean(v(vcas_lna)[2800,3500])

* settling of every line on both edges
let settle_max_ns = 0
foreach line vb_lna vcas_lna vb_pa vcas_pa
  let final_tx = mean(v($line)[2800,3500])
  let final_rx = mean(v($line)[5800,6500])
  let band = 0.02 * abs(final_tx - final_rx)
  let outside = (abs(v($line) - final_tx) gt band) * (time ge rise_edge) * (time lt fall_edge)
  let settle_ns = (vecmax(time * outside) - rise_edge) * 1e9
  echo "settle_tx_$line = $&settle_ns"
  if settle_ns gt settle_max_ns
    let settle_max_ns = settle_ns
  end
  let outside = (abs(v($line) - final_rx) gt band) * (time ge fall_edge)
  let settle_ns = (vecmax(time * outside) - fall_edge) * 1e9
  echo "settle_rx_$line = $&settle_ns"
  if settle_ns gt settle_max_ns
    let settle_max_ns = settle_ns
  end
end

* LNA lines off on the transmit edge
let outside = (v(vb_lna) gt 0.05) * (time ge rise_edge) * (time lt fall_edge)
let vb_off_ns = (vecmax(time * outside) - rise_edge) * 1e9
let outside = (abs(v(vcas_lna) - vcas_lna_tx_v) gt 0.05) * (time ge rise_edge) * (time lt fall_edge)
let cas_off_ns = (vecmax(time * outside) - rise_edge) * 1e9
let lna_off_ns = vb_off_ns
if cas_off_ns gt lna_off_ns
  let lna_off_ns = cas_off_ns
end

* PA enable delay
* The last sample below half level marks the enable, and a line that never
* passes 0.3 V reads as the whole burst.
let vb_pa_tx = mean(v(vb_pa)[2800,3500])
let half_level = 0.5 * vb_pa_tx
if half_level lt 0.3
  let half_level = 0.3
end
let below = (v(vb_pa) le half_level) * (time ge rise_edge) * (time lt fall_edge)
let pa_on_delay_ns = (vecmax(time * below) - rise_edge) * 1e9
if pa_on_delay_ns lt 0
  let pa_on_delay_ns = 0
end

* PA off and LNA back on the receive edge
let outside = (v(vb_pa) gt 0.05) * (time ge fall_edge)
let pa_off_ns = (vecmax(time * outside) - fall_edge) * 1e9
let vb_lna_rx = mean(v(vb_lna)[5800,6500])
let outside = (abs(v(vb_lna) - vb_lna_rx) gt 0.02 * vb_lna_rx) * (time ge fall_edge)
let lna_on_ns = (vecmax(time * outside) - fall_edge) * 1e9

* Receive edge order: the PA's cascode gate below 0.3 V, where the
* g5v0d10v5 cascode is off at every corner, and the LNA's gate shunt open
* (its transmit line below half its level)
let outside = (v(xpa.cg) gt 0.3) * (time ge fall_edge)
let pa_stop_ns = (vecmax(time * outside) - fall_edge) * 1e9
let transmit_level = mean(v(xlna.transmit)[2800,3500])
let inside = (v(xlna.transmit) gt 0.5 * transmit_level) * (time ge fall_edge)
let lna_release_ns = (vecmax(time * inside) - fall_edge) * 1e9
let release_margin_ns = lna_release_ns - pa_stop_ns

echo "irx_overhead_ua = $&irx_overhead_ua"
echo "icas_rx_ua = $&icas_rx_ua"
echo "itx_overhead_ua = $&itx_overhead_ua"
echo "ilna_rx_ma = $&ilna_rx_ma"
echo "ipa_tx_ma = $&ipa_tx_ma"
echo "ilna_tx_ua = $&ilna_tx_ua"
echo "ipa_rx_ua = $&ipa_rx_ua"
echo "vcas_lna_tx_v = $&vcas_lna_tx_v"
echo "vb_lna_off_ns = $&vb_off_ns"
echo "vcas_lna_off_ns = $&cas_off_ns"
echo "lna_off_ns = $&lna_off_ns"
echo "pa_on_delay_ns = $&pa_on_delay_ns"
echo "pa_off_ns = $&pa_off_ns"
echo "lna_on_ns = $&lna_on_ns"
echo "pa_stop_ns = $&pa_stop_ns"
echo "lna_release_ns = $&lna_release_ns"
echo "release_margin_ns = $&release_margin_ns"
echo "settle_max_ns = $&settle_max_ns"
.endc

.end
