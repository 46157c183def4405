* ----------------------------------------------------------------------------
* palna_pa.spice : class-AB cascode PA core
* ----------------------------------------------------------------------------
* Junction areas for an even finger count with the drains inside:
* AD = nf/2*wf*0.29, AS = (nf/2+1)*wf*0.29, PD = nf*(wf+0.29), PS = (nf+2)*(wf+0.29).

.subckt palna_pa IN G GATE DRN VB VCAS VSS

* ----------------------------------------------------------------------------
* Amplifying stack
* ----------------------------------------------------------------------------
* 50 x 4 um: 50 times the 4 um reference finger, 4.7 mA idle at tt
XM1   X     GATE  VSS  VSS  sky130_fd_pr__nfet_01v8      w=200   l=0.15  nf=50   ad=29     as=30.16   pd=214.5   ps=223.08
* 150 x 10 um: 36 mA with a 0.46 V knee at ss_cold, 1.35 V on the gate
XM2   DRN   CG    X    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1500  l=0.5   nf=150  ad=217.5  as=220.4   pd=1543.5  ps=1564.08

* ----------------------------------------------------------------------------
* Input match and gate bias
* ----------------------------------------------------------------------------
* 3.6 pF: DC block, 18 ohm at the carrier
XCDC  IN    G     sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=2
* 1.8 kohm with 1.8 pF: real part of the gate node, sets gain and match
XRSH  G     SH    VSS  sky130_fd_pr__res_high_po  w=1  l=4.5
XCSH  SH    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
* 0.1 pF: trims the gate susceptance to the L_PI coil
XCG   G     VSS   sky130_fd_pr__cap_mim_m3_1  w=7   l=7
* 2.3 kohm: bias feed, about 14 ns into the gate node capacitance
XRB   VB    G     VSS  sky130_fd_pr__res_high_po  w=1  l=6
* The bias line is bypassed here because carrier leaking through XRB is
* rectified by the reference diode and pulls the idle current down under drive.
XCVB  VB    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ----------------------------------------------------------------------------
* Cascode gate bypass
* ----------------------------------------------------------------------------
* 1 kohm: damps the VCAS line against its bond inductance
XRC   VCAS  CG    VSS  sky130_fd_pr__res_high_po  w=1  l=2
* 3.6 pF: holds the cascode gate at RF ground against its Cgd
XCC   CG    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=2

.ends palna_pa
