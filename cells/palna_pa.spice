* ----------------------------------------------------------------------------
* palna_pa.spice : class-AB cascode PA core
* ----------------------------------------------------------------------------
* Both devices are written one finger a instance, as the extraction sees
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
* 2.3 kohm: bias feed, about 14 ns into the gate node capacitance
XRB   VB    G     VSS    sky130_fd_pr__res_high_po_1p41  l=8.9
* The bias line is bypassed here because carrier leaking through XRB is
* rectified by the reference diode and pulls the idle current down under drive.
XCVB  VB    VSSPA  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ----------------------------------------------------------------------------
* Cascode gate bypass
* ----------------------------------------------------------------------------
* 0.54 kohm: damps the VCAS line, 12 ns with the bypass
XRC   VCAS  CG    VSS    sky130_fd_pr__res_high_po_1p41  l=1.15
* 21.6 pF: the cascode gate must stay at RF ground against its own Cgs and
* Cgd, or the drain conductance rises and the gain falls by 0.5 dB.
XCC   CG    VSSPA  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=12

* ----------------------------------------------------------------------------
* Drain damping
* ----------------------------------------------------------------------------
* The drawn cascode couples DRN to X through its diffusion contacts (about
* 0.18 pF), and with the source node's capacitance this makes the drain
* conductance negative from 4 GHz up (-1.8 mS at 13 GHz, ss_hot), enough to
* take the transmit mu below 1. The series RC restores it there.
* 0.15 pF and 100 ohm: +1.2 mS at 6 GHz, 0.5 mS at the carrier
XCD   DRN   DD     sky130_fd_pr__cap_mim_m3_1  w=8.4  l=8.4
XRD   DD    VSSPA  VSS    sky130_fd_pr__res_high_po_5p73  l=0.52

.ends palna_pa
