* ----------------------------------------------------------------------------
* palna_pa.spice : class-AB cascode PA core
* ----------------------------------------------------------------------------
* The transistors are written one finger a instance, as the extraction sees
* them, with the count in m and the mismatch area in mult. Junction areas are
* the drawn strips shared between neighbouring fingers: the input row puts X
* on its 50 inner strips (0.33 x 4 um) and VSSPA on the rest, the cascode's
* two arrays of 25-finger rows put DRN and X on 130 strips each (0.29 x 10 um).

.subckt palna_pa IN G GATE DRN VB VCAS VDDPA VSS VSSPA

* Every AC return of the PA is on VSSPA, its own ground pins, to keep the
* drain current out of the VSS bonds. Bodies, taps and resistor bodies stay
* on VSS, the substrate.

* ----------------------------------------------------------------------------
* Amplifying stack
* ----------------------------------------------------------------------------
* 100 x 4 um: 50 times the two-finger PA reference, 5 mA idle at 12.5 uA/um.
* The low density lets the gain expand against the cut-off and cancel the
* early compression of the velocity-saturated device.
XM1   X     GATE  VSSPA  VSS  sky130_fd_pr__nfet_01v8      w=4   l=0.15  nf=1  m=100  mult=100  ad=0.66   as=0.66   pd=4.33   ps=4.33
* 250 x 10 um: 50 mA with a 0.39 V knee at ss_cold, 1.20 V on the gate
XM2   DRN   CG    X      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5   nf=1  m=250  mult=250  ad=1.508  as=1.508  pd=10.70  ps=10.70

* ----------------------------------------------------------------------------
* Input match and gate bias
* ----------------------------------------------------------------------------
* 3.6 pF: DC block, 18 ohm at the carrier. Its top plate is on G, so the
* bottom plate's substrate capacitance loads IN rather than the gate.
XCDC  G     IN     sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=2
* 1.2 kohm with 1.8 pF: real part of the gate node, sets gain and match
XRSH  G     SH    VSS    sky130_fd_pr__res_high_po_1p41  l=3.97
XCSH  SH    VSSPA  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
* 2.3 kohm: bias feed. With the bias line behind it the gate settles with a
* time constant of 21 ns at tt and 27 ns at ss, which the tx plateaus outlast.
XRB   VB    G     VSS    sky130_fd_pr__res_high_po_1p41  l=8.9
* The bias line is bypassed here because carrier leaking through XRB is
* rectified by the reference diode and pulls the idle current down under drive.
XCVB  VB    VSSPA  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
* Above 5 GHz L_PI and the plate parasitics at IN leave the input nearly
* lossless (|S11| 0.97 at 7 GHz), so the feedback through the ground bonds
* takes the transmit mu below 1. A high-pass load at IN absorbs there.
* 0.13 pF and 100 ohm: 2.6 mS at 7 GHz and 0.4 mS at the carrier, where it
* costs 1.9 dB of gain at ss_hot and no P1dB.
XCI   XI    IN     sky130_fd_pr__cap_mim_m3_1  w=8   l=8
XRI   XI    VSSPA  VSS    sky130_fd_pr__res_high_po_5p73  l=0.52

* ----------------------------------------------------------------------------
* Cascode gate bypass
* ----------------------------------------------------------------------------
* 0.54 kohm: damps the VCAS line, 12 ns with the bypass
XRC   VCAS  CG    VSS    sky130_fd_pr__res_high_po_1p41  l=1.15
* 21.6 pF: the cascode gate must stay at RF ground against its own Cgs and
* Cgd, or the drain conductance rises and the gain falls by 0.5 dB.
XCC   CT    VSSPA  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=12
* The bypass returns through the VSSPA bonds, which the drain current also
* crosses, so the cascode is a common-gate stage with an inductive gate and
* a negative drain conductance from 4 to 10 GHz (transmit mu 0.72 at
* 5.9 GHz, ff_cold, one VSSPA bond). A series resistor damps that loop.
* 3.4 ohm poly: each ohm more costs about 0.15 dB of P1dB at ss_hot.
XRCC  CG    CT     sky130_fd_pr__res_generic_po  w=14  l=1

* ----------------------------------------------------------------------------
* Fast stop
* ----------------------------------------------------------------------------
* On the receive edge the cascode gate is pulled to VSSPA at once, so the PA
* stops before the LNA is released. Left to XRC and the bypass it fell with
* about 12.6 ns while the carrier still reached the antenna. XMSTOP's drain
* sits at VDDPA plus ripple in transmit with its gate at VSSPA, and the
* inverter swings a full VDDPA against VSSPA, so every device here is a
* g5v0d10v5.
* 10 / 0.5 um: empties XCSTOP after the PA enable. At 5 um the pulse after
* a 70 ns burst at ss_cold peaked at 1.23 V instead of 1.37 V. Against the
* pfet it stays weak, so the trip point is high and the pulse starts while
* VCAS is still falling.
XMSTOPN  stop  VCAS   VSSPA  VSS    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5  nf=1           ad=2.9    as=2.9    pd=20.58  ps=20.58
* 10 x 10 / 0.5 um: lifts XMSTOP's gate through XCSTOP in about 1 ns at
* ss_cold, where the thick-oxide pfet has little overdrive
XMSTOPP  stop  VCAS   VDDPA  VDDPA  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=0.5  nf=1  m=10  mult=10  ad=1.45   as=1.74   pd=10.29  ps=12.35

* XMSTOP's gate is coupled, not driven, so the switch is on for a pulse
* after the edge and off again in receive. A closed g5v0d10v5 switch shows
* negative thermal noise in the kit's model and made the receive NF read
* 0.013 dB low at ss_hot. Once XMSTOP opens, XRC holds CG at VCAS.
* 4 x 1.9 pF: about 0.85 of the edge reaches the gate
XCSTOP   stop_gate stop    sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=4
* about 4 kohm: the gate stays above 1 V for 14 to 16 ns after the edge
* and is below 0.4 V after 35 to 48 ns
XRSTOP   stop_gate VSSPA VSS  sky130_fd_pr__res_high_po_0p69  l=6
* 10 / 0.5 um: holds the gate at VSSPA in transmit. Without it the falling
* inverter output left the gate at -0.9 V, and a burst of 70 ns at ss_cold
* ended with a pulse of 0.89 V and the carrier 20 dB down only after 8.4 ns.
XMRESET  stop_gate VCAS VSSPA VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5  nf=1           ad=2.9    as=2.9    pd=20.58  ps=20.58
* 32 x 10 / 0.5 um: CG falls below 0.5 V 1.6 ns (ff_hot) to 3.9 ns
* (ss_cold) after VCAS, against the 21.6 pF bypass
XMSTOP   CG    stop_gate VSSPA VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5  nf=1  m=32  mult=32  ad=1.45   as=1.541  pd=10.29  ps=10.93

* ----------------------------------------------------------------------------
* Drain damping
* ----------------------------------------------------------------------------
* The drawn cascode couples DRN to X through its diffusion contacts (about
* 0.18 pF), and with the source node's capacitance this makes the drain
* conductance negative from 4 GHz up (-1.8 mS at 13 GHz, ss_hot). In the
* package the ground bonds add to it near 6 GHz. The series RC restores it.
* Its resistor is a switch gated by CG, so that the branch is there in
* transmit only: as a fixed resistor it loaded the antenna through the off
* PA and cost 0.8 dB of receive NF at ss_hot. Gated by VCAS it opened on the
* receive edge while the cascode still conducted, and that state has a
* transmit mu of 0.95 at ff_cold with one VSSPA bond lost. On CG it opens
* only with the cascode.
* 0.46 pF: 3 to 7 mS at 6.5 GHz and about 3 mS at the carrier in transmit
XCD   DRN   DD     sky130_fd_pr__cap_mim_m3_1  w=15  l=15
* 2 x 10 / 0.5 um: about 290 ohm at ss_hot and 120 ohm at ff_cold, so the
* damping is strongest at the fast corners, where the gain is highest and
* the P1dB margin widest
XSW   DD    CG     VSSPA  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5  nf=1  m=2  mult=2  ad=1.45  as=2.9   pd=10.29 ps=20.58

* ----------------------------------------------------------------------------
* Ground tie
* ----------------------------------------------------------------------------
* VSS and VSSPA reach the paddle through their own bonds, and the capacitance
* between the nets (junctions, plate parasitics) makes a loop that rings near
* 6 GHz and moves the devices' bodies against their sources. A resistor
* across the two nets damps it and lets the VSS bonds carry part of the PA's
* return. No DC current flows, since both nets sit at the paddle.
* 2 ohm poly: 1 to 5 ohm gave the same transmit mu within 0.01, and the
* loop is left undamped below 1 ohm.
XRSS  VSS   VSSPA  sky130_fd_pr__res_generic_po  w=24  l=1

.ends palna_pa
