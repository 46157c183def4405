* ----------------------------------------------------------------------------
* palna_pa.spice : class-AB cascode PA core
* ----------------------------------------------------------------------------
* The transistors are written one finger a instance, as the extraction sees
* them, with the count in m and the mismatch area in mult. Junction areas are
* the drawn strips shared between neighbouring fingers: the input row puts X
* on its 50 inner strips (0.33 x 4 um) and VSSPA on the rest, the cascode's
* two arrays of 25-finger rows put DRN and X on 130 strips each (0.29 x 10 um).

.subckt palna_pa IN G GATE DRN VB VCAS VSS VSSPA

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
* Drain damping
* ----------------------------------------------------------------------------
* The drawn cascode couples DRN to X through its diffusion contacts (about
* 0.18 pF), and with the source node's capacitance this makes the drain
* conductance negative from 4 GHz up (-1.8 mS at 13 GHz, ss_hot). In the
* package the ground bonds add to it near 6 GHz. The series RC restores it.
* Its resistor is a switch gated by VCAS, so that the branch is there in
* transmit only: as a fixed resistor it loaded the antenna through the off
* PA and cost 0.8 dB of receive NF at ss_hot.
* 0.46 pF: 3 to 7 mS at 6.5 GHz and about 3 mS at the carrier in transmit
XCD   DRN   DD     sky130_fd_pr__cap_mim_m3_1  w=15  l=15
* 2 x 10 / 0.5 um: about 290 ohm at ss_hot and 120 ohm at ff_cold, so the
* damping is strongest at the fast corners, where the gain is highest and
* the P1dB margin widest
XSW   DD    VCAS   VSSPA  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5  nf=1  m=2  mult=2  ad=1.45  as=2.9   pd=10.29 ps=20.58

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
