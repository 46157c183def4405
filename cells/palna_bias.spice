* ----------------------------------------------------------------------------
* palna_bias.spice : bias mirrors, mode decode and supply decoupling
* ----------------------------------------------------------------------------
* Junctions: every diffusion strip is 0.29 um long and internal strips are
* shared. An even finger count gives the drain nf/2 strips and the source
* nf/2 + 1, and a perimeter counts the strip ends plus the outer edge of an
* end strip. Arrays and matched fingers carry their count in m and their
* mismatch area in mult, because mult alone scales only the mismatch.

.subckt palna_bias MODE IBIAS VB_LNA VCAS_LNA VB_PA VCAS_PA VDD VDDPA VSS VSSPA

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
XMINN      mode_bar MODE     VSS      VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMINP      mode_bar MODE     VDD      VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMTXN      tx_fast  mode_bar VSS      VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMTXP      tx_fast  mode_bar VDD      VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16

* ----------------------------------------------------------------------------
* Transmit delay
* ----------------------------------------------------------------------------
* A copy of the reference current discharges the ramp from VDD, so the delay
* follows C VDD / IBIAS and no resistor enters. The ramp returns to VDD at
* once in receive, so a short receive interval still restarts the full
* delay, and the copy stops drawing once the ramp reaches VSS.
XMRAMPRST  ramp     tx_fast  VDD      VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
* 4 / 0.15 um: one reference finger, 100 uA
XMRAMPSINK ramp     IBIAS    ramp_src VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMRAMPSW   ramp_src tx_fast  VSS      VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
* 16 / 14.2 um thin-oxide gate, about 2 pF: PA enable 23 to 29 ns after the
* edge once drawn. A MIM here spread the delay 1.4 to 1 over the corners.
XMCRAMP    VSS      ramp     VSS      VSS      sky130_fd_pr__nfet_01v8 w=16   l=14.2 nf=1  ad=4.64   as=4.64   pd=16.58  ps=16.58

* ramp detector, strong nfet: its threshold rises with VDD and offsets the
* faster ramp at the fast corners
XMDETN     delay    ramp     VSS      VSS      sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMDETP     delay    ramp     VDD      VDD      sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Receive release delay
* ----------------------------------------------------------------------------
* release_rc is charged at once in transmit and discharged through XRREL
* after the receive edge, so even a short transmit burst is followed by the
* whole delay.
XMRELUP    release_rc  mode_bar VDD   VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMRELDN    release_leg mode_bar VSS   VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
* 10 kohm with 0.5 pF: the gate shunt opens 8.7 ns (ff) to 18.6 ns
* (ss_cold) after the edge, 5.8 to 12.0 ns after the PA's cascode gate is
* below 0.3 V, and the carrier at the antenna is 40 dB down by then
XRREL      release_rc  release_leg VSS          sky130_fd_pr__res_high_po w=0.35 l=11
XCREL      release_rc  VSS                      sky130_fd_pr__cap_mim_m3_1 w=30 l=8.5

* two inverters square the slow edge
XMRELN1    release_bar release_rc VSS VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMRELP1    release_bar release_rc VDD VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMRELN2    tx_late  release_bar VSS   VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMRELP2    tx_late  release_bar VDD   VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Boost current
* ----------------------------------------------------------------------------
* A pfet mirror of two reference fingers, on from the transmit edge until
* the boost window closes, so that it has settled by the PA enable.
* 2 x 4 / 0.15 um: reference fingers, 100 uA after the PA enable
XMSENSE    sense_gate IBIAS  sense_src VSS     sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58   m=2 mult=2
XMSENSESW  sense_src sense_on VSS     VSS      sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=1  ad=2.32   as=2.32   pd=8.58   ps=8.58
* 4 x 8 / 0.25 um: the unit of the mirror, wide for headroom at ss_cold
XMSENSEP   sense_gate sense_gate VDD  VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.25 nf=1  ad=2.32   as=2.32   pd=8.58   ps=8.58   m=4 mult=4

* sense_on: tx_fast and not hold_end
XMSONP1    sense_stack mode_bar VDD   VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMSONP2    sense_on hold_end sense_stack VDD   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMSONN1    sense_on mode_bar VSS      VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMSONN2    sense_on hold_end VSS      VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Enable decode
* ----------------------------------------------------------------------------
* transmit enable: tx_fast and delay
XMTENP1    tx_enable_bar tx_fast VDD  VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMTENP2    tx_enable_bar delay VDD    VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMTENN1    tx_enable_bar tx_fast tx_stack VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMTENN2    tx_stack delay   VSS      VSS      sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMTEN      tx_enable tx_enable_bar VSS VSS     sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMTEP      tx_enable tx_enable_bar VDD VDD     sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16

* The receive enable waits for tx_late, a copy of the mode that falls a
* release delay after the receive edge, so the PA has stopped and its
* output has rung down before the LNA's gate shunt opens.
XMRENP1    rx_stack tx_fast VDD      VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMRENP2    rx_enable tx_late rx_stack VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMRENN1    rx_enable tx_fast VSS     VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMRENN2    rx_enable tx_late VSS     VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMREN      rx_enable_bar rx_enable VSS VSS     sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMREP      rx_enable_bar rx_enable VDD VDD     sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16

* cascode pull window: tx_fast and not hold, so it outlasts the PA enable
* until the boost window closes
XMWINP1    window_bar tx_fast VDD     VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMWINP2    window_bar hold_bar VDD    VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMWINN1    window_bar tx_fast window_stack VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMWINN2    window_stack hold_bar VSS  VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
* 24 / 0.15 um: turns 112 um of switch gate off in about 100 ps
XMWIN      window   window_bar VSS    VSS      sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=2  ad=3.48   as=6.96   pd=0.58   ps=25.16
XMWIP      window   window_bar VDD    VDD      sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=2  ad=3.48   as=6.96   pd=0.58   ps=25.16

* ----------------------------------------------------------------------------
* Gate bias lines
* ----------------------------------------------------------------------------
* The pass switches sit in an isolated p-well (deep n-well at VDD) with the
* body on the line side. With the body at VSS they are nearly off at ss_cold,
* because the 0.9 V mirror voltage leaves them no gate overdrive.
* 48 / 0.15 um: about 1 kohm at ss_cold against the LNA's 6.2 kohm gate feed
XMLNAPASS  IBIAS    rx_enable VB_LNA  VB_LNA   sky130_fd_pr__nfet_01v8 w=48   l=0.15 nf=4  ad=6.96   as=10.44  pd=1.16   ps=25.74
* 16 / 0.15 um: holds the line within 10 mV while the LNA gate discharges
* through its 6.2 kohm feed and the reference node steps on the PA enable
XMLNAOFF   VB_LNA   rx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16
XMPAPASS   IBIAS    pass_pa   VB_PA   VB_PA    sky130_fd_pr__nfet_01v8 w=48   l=0.15 nf=4  ad=6.96   as=10.44  pd=1.16   ps=25.74
XMPAOFF    VB_PA    tx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* PA gate line boost
* ----------------------------------------------------------------------------
* The PA gate node holds about 8 pF behind its feed, far too much for the
* 100 uA reference alone. For a window after the PA enable, the boost mirror
* charges the line into 16 replica fingers of the reference, so the line
* sits near the reference voltage while the PA gate charges. The window is
* an RC of the same resistor and MIM kinds as the PA gate feed, so the two
* track. The pass switch stays open until the window closes, so the
* reference node is never pulled down by the empty line.
XMHOLDP    hold_drive tx_enable_bar VDD VDD    sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMHOLDN    hold     tx_enable_bar VSS   VSS    sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=1.58   ps=1.58
XRHOLD     hold_drive hold    VSS              sky130_fd_pr__res_high_po w=0.35 l=11
XCHOLD     hold     VSS                        sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* schmitt trigger: the slow hold edge would otherwise spread the gates below
* over several ns
XMSCHP1    trigger_high hold  VDD      VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMSCHP2    hold_bar hold  trigger_high VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMSCHP3    VSS      hold_bar trigger_high VDD   sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMSCHN1    trigger_low hold   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMSCHN2    hold_bar hold  trigger_low VSS       sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMSCHN3    VDD      hold_bar trigger_low VSS    sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMHLATEN   hold_late hold_bar VSS     VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMHLATEP   hold_late hold_bar VDD     VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMHBLATEN  hold_bar_late hold_late VSS VSS     sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMHBLATEP  hold_bar_late hold_late VDD VDD     sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMHENDN    hold_end hold_bar_late VSS VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMHENDP    hold_end hold_bar_late VDD VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* boost: tx_enable and not hold, two gates after the pass switch closes, so
* the replica absorbs the switch's channel charge. The feed opens before the
* replica lets go, so the line never sees the feed current alone.
XMBSTP1    boost_bar tx_enable VDD   VDD      sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMBSTP2    boost_bar hold_bar_late VDD VDD     sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMBSTN1    boost_bar tx_enable boost_stack VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMBSTN2    boost_stack hold_bar_late VSS VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMBSTINVN  boost    boost_bar VSS    VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58
XMBSTINVP  boost    boost_bar VDD    VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16

* PA pass switch: tx_enable and hold
XMPPSP1    pass_stack tx_enable_bar VDD VDD    sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMPPSP2    pass_pa  hold_bar pass_stack VDD    sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=0.58   ps=9.16
XMPPSN1    pass_pa  tx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58
XMPPSN2    pass_pa  hold_bar VSS     VSS      sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=2.58   ps=2.58

* 56 x 8 / 0.25 um: 1.4 mA at tt, above the 0.8 mA of the reference density
* in the replica, because at ss_cold the mirror loses a third of it
XMBSTSRC   boost_drain sense_gate VDD VDD      sky130_fd_pr__pfet_01v8 w=8    l=0.25 nf=1  ad=2.32   as=2.32   pd=8.58   ps=8.58   m=56 mult=56
* 32 / 0.15 um: under 0.1 V of drop at 1.4 mA
XMBSTFEED  VB_PA    boost_bar boost_drain VDD  sky130_fd_pr__pfet_01v8 w=32   l=0.15 nf=4  ad=4.64   as=6.96   pd=1.16   ps=17.74
* 16 x 4 / 0.15 um: the reference finger, diode on the line
XMREPLICA  VB_PA    VB_PA    replica_src VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58   m=16 mult=16
* 32 / 0.15 um: about 10 mV of source drop
XMREPSW    replica_src boost VSS    VSS      sky130_fd_pr__nfet_01v8 w=32   l=0.15 nf=4  ad=4.64   as=6.96   pd=1.16   ps=17.74

* ----------------------------------------------------------------------------
* LNA cascode line
* ----------------------------------------------------------------------------
* 20 / 0.15 um: about 100 ohm against the 2 kohm cascode gate resistor
XMLNACAS   VCAS_LNA rx_enable_bar VDD VDD      sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=4  ad=2.9    as=4.35   pd=1.16   ps=11.74

* weak divider, 0.2 V in transmit at 100 uA
* 23 kohm over 2.7 kohm, ends included, and its switch: 1/9 of VDD. Its
* 2.6 kohm holds the line once the strong divider lets go, while the cascode
* gate still returns charge through its 4.8 kohm feed; at 18 kohm that tail
* took 131 ns at ss_hot.
XRCASUP    VDD      VCAS_LNA VSS               sky130_fd_pr__res_high_po w=0.35 l=22
XRCASDOWN  VCAS_LNA weak_leg VSS               sky130_fd_pr__res_high_po w=0.35 l=1.75
XMCASWEAK  weak_leg rx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=4.58   ps=4.58

* The strong divider (about 40 ohm, 4.6 mA) is on only during the pull
* window. It holds the line within 50 mV of the weak divider's level while
* the cascode gate discharges through its 4.8 kohm feed.
* 2.6 / 17.7 um poly: 330 ohm, with its 17 ohm switch 8 times the lower leg
XRSTRONGUP VDD      strong_up                  sky130_fd_pr__res_generic_po w=2.6 l=17.7
XMSTRONGUP strong_up window VCAS_LNA  VSS      sky130_fd_pr__nfet_01v8 w=48   l=0.15 nf=4  ad=6.96   as=10.44  pd=1.16   ps=25.74
XMSTRONGDN VCAS_LNA window strong_down VSS     sky130_fd_pr__nfet_01v8 w=64   l=0.15 nf=4  ad=9.28   as=13.92  pd=1.16   ps=33.74
* 11 / 7.1 um poly: 31 ohm, with its 13 ohm switch 44 ohm
XRSTRONGDN strong_down VSS                     sky130_fd_pr__res_generic_po w=11 l=7.1

* The dummy takes back the channel charge that the two switches leave on the
* line when the window closes. Without it the line drops by about 50 mV and
* creeps back through the weak divider.
XMLATEN    window_late_bar window VSS VSS      sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=2  ad=1.74   as=3.48   pd=0.58   ps=13.16
XMLATEP    window_late_bar window VDD VDD      sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=2  ad=3.48   as=6.96   pd=0.58   ps=25.16
* 56 / 0.15 um: half the channel area of the two switches
XMDUMMYCAS VCAS_LNA window_late_bar VCAS_LNA VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=4  ad=8.12   as=12.18  pd=1.16   ps=29.74
* 5 x 1 pF: smooths the skew between the switches and their dummy. With
* 4 pF the line dipped 52 mV below its level when the window closed at
* ff_cold, past the 50 mV of the LNA-off row.
XCCASLNA   VCAS_LNA VSS                        sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=5 mult=5

* ----------------------------------------------------------------------------
* PA cascode line
* ----------------------------------------------------------------------------
* 80 / 0.15 um: about 30 ohm from VDDPA against the 0.54 kohm feed
XMPACASP   VCAS_PA  tx_enable_bar VDDPA VDDPA  sky130_fd_pr__pfet_01v8 w=80   l=0.15 nf=8  ad=11.6   as=14.5   pd=2.32   ps=22.9
* 16 / 0.15 um: about 60 ohm to VSS
XMPACASN   VCAS_PA  tx_enable_bar VSS VSS      sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 32 x 1.8 pF = 58 pF (52 pF at cap low) in series with 2.4 ohm: about the
* 2.9 ohm characteristic impedance with the 0.5 nH bond, so the rail is damped.
* The VDDPA array returns to VSSPA, so that the PA's supply current closes its
* loop on the PA's own ground.
XRDAMPVDD  VDD      vdd_damp                   sky130_fd_pr__res_generic_po w=20 l=1
XCDECVDD   vdd_damp VSS                        sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32 mult=32
XRDAMPPA   VDDPA    vddpa_damp                 sky130_fd_pr__res_generic_po w=20 l=1
XCDECPA    vddpa_damp VSSPA                    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32 mult=32

.ends palna_bias
