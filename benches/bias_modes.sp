bias_modes : palna_bias mode switching and mirror currents
* ----------------------------------------------------------------------------
* bias_modes.sp : palna_bias lines through receive, transmit, receive
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VSUPPLY    supply     0           {vdd}
LBOND      supply     bond_vdd    0.5n
RBOND      bond_vdd   vdd_rail    0.1
VSUPPLYPA  supply_pa  0           {vdd}
LBONDPA    supply_pa  bond_vddpa  0.5n
RBONDPA    bond_vddpa vddpa_rail  0.1

* cell supply currents
VMEASVDD   vdd_rail   vdd_pin     0
VMEASVDDPA vddpa_rail vddpa_pin   0

IREF       0          ibias_source 100u
RIBIAS     ibias_source ibias_pin 50

* receive, transmit from 50 ns, receive again from 250 ns
VMODE      mode_source 0          pulse(0 {vdd} 50n 1n 1n 199n 1u)
RMODE      mode_source mode_pin   50

XBIAS      mode_pin ibias_pin vb_lna vcas_lna vb_pa vcas_pa vdd_pin vddpa_pin 0 palna_bias

* ----------------------------------------------------------------------------
* Amplifier loads
* ----------------------------------------------------------------------------
* LNA input: 10 kohm gate resistor, 1.5 pF, 24 x 4 / 0.15 um device
XRLNAGATE  vb_lna     lna_gate    0       sky130_fd_pr__res_high_po w=0.35 l=9.1
XCLNAGATE  lna_gate   0                   sky130_fd_pr__cap_mim_m3_1 w=27 l=27.5
XMLNA      lna_drain  lna_gate 0 0        sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=6.96 ps=15.54
* 330 ohm puts the drain near 1 V, where the cascode leaves it
VMEASLNA   vdd_rail   lna_load    0
XRLNALOAD  lna_load   lna_drain           sky130_fd_pr__res_generic_po w=2 l=13.75

* PA input: 10 kohm gate resistor, 2 pF, 100 x 4 / 0.15 um device
XRPAGATE   vb_pa      pa_gate     0       sky130_fd_pr__res_high_po w=0.35 l=9.1
XCPAGATE   pa_gate    0                   sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 m=2
XMPA       pa_drain   pa_gate  0 0        sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.58
* 160 ohm puts the drain near 0.9 V
VMEASPA    vddpa_rail pa_load     0
XRPALOAD   pa_load    pa_drain            sky130_fd_pr__res_generic_po w=3 l=10

* cascode gates: 2 kohm series resistor into 2 pF bypass
XRLNACAS   vcas_lna   lna_cascode 0       sky130_fd_pr__res_high_po w=0.35 l=1.05
XCLNACAS   lna_cascode 0                  sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 m=2
XRPACAS    vcas_pa    pa_cascode  0       sky130_fd_pr__res_high_po w=0.35 l=1.05
XCPACAS    pa_cascode 0                   sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 m=2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Windows are indices of the 0.1 ns grid: transmit 2000 to 2500 (200 to
* 250 ns), receive 3600 to 4000 (360 to 400 ns). A line has settled once it
* stays within 2 % of its full step from its final value.
.control
save v(vb_lna) v(vcas_lna) v(vb_pa) v(vcas_pa) i(vmeasvdd) i(vmeasvddpa) i(vmeaslna) i(vmeaspa)
tran 0.1n 400n 0 0.1n
linearize
let rise_edge = 50.5e-9
let fall_edge = 250.5e-9

* settled currents, IBIAS counted in the overhead
let irx_overhead_ua = (mean(i(vmeasvdd)[3600,4000]) + mean(i(vmeasvddpa)[3600,4000]) + 100e-6) * 1e6
let ilna_rx_ma = mean(i(vmeaslna)[3600,4000]) * 1e3
let ipa_tx_ma = mean(i(vmeaspa)[2000,2500]) * 1e3
let ilna_tx_ua = mean(i(vmeaslna)[2000,2500]) * 1e6
let ipa_rx_ua = mean(i(vmeaspa)[3600,4000]) * 1e6
let vcas_lna_tx_v = mean(v(vcas_lna)[2000,2500])

* settling of every line on both edges
let settle_max_ns = 0
foreach line vb_lna vcas_lna vb_pa vcas_pa
  let final_tx = mean(v($line)[2000,2500])
  let final_rx = mean(v($line)[3600,4000])
  let band = 0.02 * abs(final_tx - final_rx)
  let outside = (abs(v($line) - final_tx) gt band) * (time ge rise_edge) * (time lt fall_edge)
  let settle_ns = (vecmax(time * outside) - rise_edge) * 1e9
  if settle_ns gt settle_max_ns
    let settle_max_ns = settle_ns
  end
  let outside = (abs(v($line) - final_rx) gt band) * (time ge fall_edge)
  let settle_ns = (vecmax(time * outside) - fall_edge) * 1e9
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
let vb_pa_tx = mean(v(vb_pa)[2000,2500])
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
let vb_lna_rx = mean(v(vb_lna)[3600,4000])
let outside = (abs(v(vb_lna) - vb_lna_rx) gt 0.02 * vb_lna_rx) * (time ge fall_edge)
let lna_on_ns = (vecmax(time * outside) - fall_edge) * 1e9

echo "irx_overhead_ua = $&irx_overhead_ua"
echo "ilna_rx_ma = $&ilna_rx_ma"
echo "ipa_tx_ma = $&ipa_tx_ma"
echo "ilna_tx_ua = $&ilna_tx_ua"
echo "ipa_rx_ua = $&ipa_rx_ua"
echo "vcas_lna_tx_v = $&vcas_lna_tx_v"
echo "lna_off_ns = $&lna_off_ns"
echo "pa_on_delay_ns = $&pa_on_delay_ns"
echo "pa_off_ns = $&pa_off_ns"
echo "lna_on_ns = $&lna_on_ns"
echo "settle_max_ns = $&settle_max_ns"
.endc

.end
