* ----------------------------------------------------------------------------
* palna_bias.spice : bias mirrors, mode decode and supply decoupling
* ----------------------------------------------------------------------------
* Junctions: every diffusion strip is 0.29 um long and internal strips are
* shared. An even finger count gives the drain nf/2 strips and the source
* nf/2 + 1, and a perimeter counts the strip ends plus the outer edge of an
* end strip. MIM arrays are multiplied with m, because the mult parameter of
* cap_mim_m3_1 scales only its mismatch and leaves one unit of capacitance.

.subckt palna_bias MODE IBIAS VB_LNA VCAS_LNA VB_PA VCAS_PA VDD VDDPA VSS

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* 4 / 0.15 um: one finger of both amplifier input devices, 100 uA
XMREF      IBIAS    IBIAS    VSS      VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMDUMMY1   VSS      VSS      VSS      VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMDUMMY2   VSS      VSS      VSS      VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* The PA mirror runs at half the LNA's density, so a second finger joins the
* reference while the PA is enabled: 100 uA in two fingers, 5 mA in the PA's
* 100. Its switch is in the isolated p-well like the pass switches below.
* 4 / 0.15 um: second reference finger, matched to XMREF
XMREFPA    ref_pa   IBIAS    VSS      VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
* 16 / 0.15 um: under 1 V of drop at 50 uA at ss_cold
XMREFSW    IBIAS    tx_enable ref_pa  ref_pa   sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16

* ----------------------------------------------------------------------------
* Mode input
* ----------------------------------------------------------------------------
* 0.5 / 20 um: 2 to 7 uA from a driven pin, holds a floating pin at receive.
* The kit's model returns NaN at 0.42 / 20 um with no drain bias at ss_cold.
XMPULL     MODE     VDD      VSS      VSS      sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1  ad=0.145  as=0.145  pd=1.08   ps=1.08

* input buffer
XMINN      mode_bar MODE     VSS      VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMINP      mode_bar MODE     VDD      VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMTXN      tx_fast  mode_bar VSS      VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMTXP      tx_fast  mode_bar VDD      VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Transmit delay
* ----------------------------------------------------------------------------
* The ramp charges through the resistor and discharges through XMRAMPN at
* once, so a short receive interval still restarts the full delay.
XMRAMPP    ramp_drive mode_bar VDD    VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMRAMPN    ramp     mode_bar VSS      VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
* 0.35 / 14.2 um, 15 kohm into 1.8 pF: PA enable 27 ns after the edge at tt, 21 ns at ff_hot
XRRAMP     ramp_drive ramp    VSS              sky130_fd_pr__res_high_po w=0.35 l=14.2
XCRAMP     ramp     VSS                        sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* schmitt trigger, narrow feedback devices for a small hysteresis
XMSCHP1    trigger_high ramp  VDD      VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMSCHP2    delay_bar ramp  trigger_high VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMSCHP3    VSS      delay_bar trigger_high VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.0    ps=1.0
XMSCHN1    trigger_low ramp   VSS      VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMSCHN2    delay_bar ramp  trigger_low VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMSCHN3    VDD      delay_bar trigger_low VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.0    ps=1.0
XMDLYN     delay    delay_bar VSS     VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMDLYP     delay    delay_bar VDD     VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Enable decode
* ----------------------------------------------------------------------------
* transmit enable: tx_fast and delay
XMTENP1    tx_enable_bar tx_fast VDD  VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMTENP2    tx_enable_bar delay VDD    VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMTENN1    tx_enable_bar tx_fast tx_stack VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMTENN2    tx_stack delay   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMTEN      tx_enable tx_enable_bar VSS VSS     sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMTEP      tx_enable tx_enable_bar VDD VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58

* The receive enable waits for tx_enable to fall, so the PA is released
* before the LNA lines return.
XMRENP1    rx_stack tx_fast VDD      VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMRENP2    rx_enable tx_enable rx_stack VDD    sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMRENN1    rx_enable tx_fast VSS     VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMRENN2    rx_enable tx_enable VSS   VSS      sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XMREN      rx_enable_bar rx_enable VSS VSS     sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMREP      rx_enable_bar rx_enable VDD VDD     sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* cascode pull window: tx_fast and not tx_enable
XMWINP1    window_bar tx_fast VDD     VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMWINP2    window_bar tx_enable_bar VDD VDD    sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMWINN1    window_bar tx_fast window_stack VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMWINN2    window_stack tx_enable_bar VSS VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
* 16 / 0.15 um: turns 40 um of switch gate off in about 100 ps
XMWIN      window   window_bar VSS    VSS      sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16
XMWIP      window   window_bar VDD    VDD      sky130_fd_pr__pfet_01v8 w=16   l=0.15 nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16

* ----------------------------------------------------------------------------
* Gate bias lines
* ----------------------------------------------------------------------------
* The pass switches sit in an isolated p-well (deep n-well at VDD) with the
* body on the line side. With the body at VSS they are nearly off at ss_cold,
* because the 0.9 V mirror voltage leaves them no gate overdrive.
* 48 / 0.15 um: about 1 kohm at ss_cold against the 10 kohm amplifier resistor
XMLNAPASS  IBIAS    rx_enable VB_LNA  VB_LNA   sky130_fd_pr__nfet_01v8 w=48   l=0.15 nf=4  ad=6.96   as=10.44  pd=1.16   ps=27.74
* 4 / 0.15 um: holds the line below 20 mV while the amplifier node discharges
XMLNAOFF   VB_LNA   rx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMPAPASS   IBIAS    tx_enable VB_PA   VB_PA    sky130_fd_pr__nfet_01v8 w=48   l=0.15 nf=4  ad=6.96   as=10.44  pd=1.16   ps=27.74
XMPAOFF    VB_PA    tx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* LNA cascode line
* ----------------------------------------------------------------------------
* 20 / 0.15 um: about 100 ohm against the 2 kohm cascode gate resistor
XMLNACAS   VCAS_LNA rx_enable_bar VDD VDD      sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=4  ad=2.9    as=4.35   pd=1.16   ps=11.74

* weak divider, 0.2 V in transmit at 10 uA
* 160 kohm over 20 kohm and a 200 ohm switch: 1/9 of VDD
XRCASUP    VDD      VCAS_LNA VSS               sky130_fd_pr__res_high_po w=0.35 l=160
XRCASDOWN  VCAS_LNA weak_leg VSS               sky130_fd_pr__res_high_po w=0.35 l=19
XMCASWEAK  weak_leg rx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* The strong divider (about 100 ohm, 1.8 mA) is on only until the PA enable.
* It holds the line within 50 mV of 0.2 V while the amplifier node discharges.
* 1 / 17.7 um poly: 850 ohm, with its 51 ohm switch 8 times the lower leg
XRSTRONGUP VDD      strong_up                  sky130_fd_pr__res_generic_po w=1 l=17.7
XMSTRONGUP strong_up window VCAS_LNA  VSS      sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=4  ad=2.32   as=3.48   pd=1.16   ps=9.74
XMSTRONGDN VCAS_LNA window strong_down VSS     sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=4  ad=3.48   as=5.22   pd=1.16   ps=13.74
* 4 / 7.1 um poly: 85 ohm, with its 34 ohm switch 119 ohm
XRSTRONGDN strong_down VSS                     sky130_fd_pr__res_generic_po w=4 l=7.1

* The dummy takes back the channel charge that the two switches leave on the
* line when the window closes. Without it the line drops by about 50 mV and
* creeps back through the 18 kohm divider for over 100 ns.
XMLATEN    window_late_bar window VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMLATEP    window_late_bar window VDD VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1  ad=2.32   as=2.32   pd=8.58   ps=8.58
* 20 / 0.15 um: half the channel area of the two switches
XMDUMMYCAS VCAS_LNA window_late_bar VCAS_LNA VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  ad=2.9    as=4.35   pd=1.16   ps=11.74
* 2 x 1 pF: smooths the skew between the switches and their dummy
XCCASLNA   VCAS_LNA VSS                        sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2

* ----------------------------------------------------------------------------
* PA cascode line
* ----------------------------------------------------------------------------
* 20 / 0.15 um: about 100 ohm from VDDPA in transmit
XMPACASP   VCAS_PA  tx_enable_bar VDDPA VDDPA  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=4  ad=2.9    as=4.35   pd=1.16   ps=11.74
XMPACASN   VCAS_PA  tx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 32 x 1.8 pF = 58 pF (52 pF at cap low) in series with 2.4 ohm: about the
* 2.9 ohm characteristic impedance with the 0.5 nH bond, so the rail is damped
XRDAMPVDD  VDD      vdd_damp                   sky130_fd_pr__res_generic_po w=20 l=1
XCDECVDD   vdd_damp VSS                        sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32
XRDAMPPA   VDDPA    vddpa_damp                 sky130_fd_pr__res_generic_po w=20 l=1
XCDECPA    vddpa_damp VSS                      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32

.ends palna_bias
