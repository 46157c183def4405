* ----------------------------------------------------------------------------
* palna_lna.spice : cascode LNA core, inductively degenerated
* ----------------------------------------------------------------------------
* Junction areas follow one rule for nf fingers of width wf, with the source
* on both outer strips: ad = int((nf+1)/2)*wf*0.29, pd = 2*int((nf+1)/2)*(wf+0.29),
* as = int((nf+2)/2)*wf*0.29, ps = 2*int((nf+2)/2)*(wf+0.29).
* The top cell joins G to GATE through the gate-resistance estimate.

.subckt palna_lna IN G GATE SRC DRN LD OUT VB VCAS VDD VSS

* ----------------------------------------------------------------------------
* Amplifier stack
* ----------------------------------------------------------------------------
* 24 x 4 um / 0.15 um: 2.4 mA as the 24x mirror of the 4 um reference finger
XM1    MID   GATE  SRC  VSS  sky130_fd_pr__nfet_01v8  w=96   l=0.15  nf=24  ad=13.92  as=15.08  pd=102.96  ps=111.54
* 32 x 4 um / 0.25 um: the longer channel keeps the off stack under 50 uA
* when the gate swings in transmit, and the extra width restores headroom
XM2    DRN   CASG  MID  VSS  sky130_fd_pr__nfet_01v8  w=128  l=0.25  nf=32  ad=18.56  as=19.72  pd=136.64  ps=145.22

* ----------------------------------------------------------------------------
* Input DC block and gate bias
* ----------------------------------------------------------------------------
* 2 x 20 x 20 um, 1.6 pF: DC block, small reactance beside the gate
XCB    IN    G     sky130_fd_pr__cap_mim_m3_1  w=20    l=20    mult=2  m=2
* 11.5 x 11.5 um, 0.26 pF: gate capacitance near 0.34 pF with Cgs
XCEX   G     SRC   sky130_fd_pr__cap_mim_m3_1  w=11.5  l=11.5
* 7.5 kohm: 15 ns with C_B, Cex and Cgs
XRB    VB    G     VSS   sky130_fd_pr__res_high_po  w=0.69  l=14.8

* ----------------------------------------------------------------------------
* Cascode gate bypass
* ----------------------------------------------------------------------------
* 510 ohm and 4 pF: 16 ohm at the carrier, 2 ns on a mode edge
XRCAS  VCAS  CASG  VSS   sky130_fd_pr__res_high_po  w=1.41  l=1
XCCAS  CASG  VSS   sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4  mult=4  m=4

* ----------------------------------------------------------------------------
* Drain coil supply branch
* ----------------------------------------------------------------------------
* 10 ohm and 10.8 pF: damps the supply bond, 24 mV drop at 2.4 mA
XRLD   VDD   LD    sky130_fd_pr__res_generic_po  w=4.8  l=1
XCLD   LD    VSS   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    mult=6  m=6

* ----------------------------------------------------------------------------
* Output match
* ----------------------------------------------------------------------------
* 10 x 10 um, 0.2 pF: steps 50 ohm up to the drain tank with L_LD = 16 nH
XCOUT  DRN   OUT   sky130_fd_pr__cap_mim_m3_1  w=10    l=10

.ends palna_lna
