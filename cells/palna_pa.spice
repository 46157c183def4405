* ----------------------------------------------------------------------------
* palna_pa.spice : class-AB cascode PA core
* ----------------------------------------------------------------------------
* Junction areas for an even finger count with the drains inside:
* AD = nf/2*wf*0.29, AS = (nf/2+1)*wf*0.29, PD = nf*(wf+0.29), PS = (nf+2)*(wf+0.29).

.subckt palna_pa IN G GATE DRN VB VCAS VSS

* ----------------------------------------------------------------------------
* Amplifying stack
* ----------------------------------------------------------------------------
* 100 x 4 um: 50 times the two-finger PA reference, 5 mA idle at 12.5 uA/um.
* The low density lets the gain expand against the cut-off and cancel the
* early compression of the velocity-saturated device.
XM1   X     GATE  VSS  VSS  sky130_fd_pr__nfet_01v8      w=400   l=0.15  nf=100  ad=58     as=59.16   pd=429     ps=437.58
* 250 x 10 um: 50 mA with a 0.39 V knee at ss_cold, 1.20 V on the gate.
* Its 1.1 pF drain needs only a 3.75 nH coil, which drops 0.09 V at 10 dBm.
XM2   DRN   CG    X    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2500  l=0.5   nf=250  ad=362.5  as=365.4   pd=2572.5  ps=2593.08

* ----------------------------------------------------------------------------
* Input match and gate bias
* ----------------------------------------------------------------------------
* 3.6 pF: DC block, 18 ohm at the carrier
XCDC  IN    G     sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=2
* 1.2 kohm with 1.8 pF: real part of the gate node, sets gain and match
XRSH  G     SH    VSS  sky130_fd_pr__res_high_po  w=1  l=2.5
XCSH  SH    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
* 2.3 kohm: bias feed, about 14 ns into the gate node capacitance
XRB   VB    G     VSS  sky130_fd_pr__res_high_po  w=1  l=6
* The bias line is bypassed here because carrier leaking through XRB is
* rectified by the reference diode and pulls the idle current down under drive.
XCVB  VB    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ----------------------------------------------------------------------------
* Cascode gate bypass
* ----------------------------------------------------------------------------
* 0.54 kohm: damps the VCAS line, 12 ns with the bypass
XRC   VCAS  CG    VSS  sky130_fd_pr__res_high_po  w=1  l=0.5
* 21.6 pF: the cascode gate must stay at RF ground against its own Cgs and
* Cgd, or the drain conductance rises and the gain falls by 0.5 dB.
XCC   CG    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=12

.ends palna_pa
