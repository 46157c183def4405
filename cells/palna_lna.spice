* ----------------------------------------------------------------------------
* palna_lna.spice : cascode LNA core, inductively degenerated
* ----------------------------------------------------------------------------
* Junction areas follow one rule for nf fingers of width wf, with the source
* on both outer strips: ad = int((nf+1)/2)*wf*0.29, pd = 2*int((nf+1)/2)*(wf+0.29),
* as = int((nf+2)/2)*wf*0.29, ps = 2*int((nf+2)/2)*(wf+0.29).
* The top cell joins G to GATE through the gate-resistance estimate. MID is
* a pin only so that the top cell can hang the drain strip estimate on it.

.subckt palna_lna IN G GATE SRC MID DRN LD OUT VB VCAS VDD VSS

* ----------------------------------------------------------------------------
* Amplifier stack
* ----------------------------------------------------------------------------
* 24 x 4 um / 0.15 um: 2.4 mA as the 24x mirror of the 4 um reference finger
XM1      MID     GATE     SRC      VSS      sky130_fd_pr__nfet_01v8  w=96   l=0.15  nf=24  ad=13.92  as=15.08  pd=102.96  ps=111.54
* 64 x 4 um / 0.15 um in an isolated p-well with the body on MID. Without the
* body effect its Vgs leaves the input device about 0.8 V of drain at ss_cold
* and 1.62 V, close to the reference's own 0.9 V.
* The input device's L of 0.15 um makes its current rise by about half per
* volt of drain, so MID sets the mirror accuracy.
XM2      DRN     CASG     MID      well     sky130_fd_pr__nfet_01v8  w=256  l=0.15  nf=64  ad=37.12  as=38.28  pd=274.56  ps=283.14
* The p-well reaches MID through a resistor. A direct tie puts the drain
* junction of XM2 from DRN to MID, where with Cgs of XM2 it closes a Colpitts
* divider around the common-gate device. The drain conductance is then
* negative from the band up (-1.5 mS at 12.6 GHz, tt). The resistor damps
* that path and carries no DC.
* 1 x 3 um poly, 150 ohm: damps the loop above 5 GHz and still ties the well in band
XRWELL   well     MID      sky130_fd_pr__res_generic_po  w=1     l=3

* ----------------------------------------------------------------------------
* Input DC block and gate bias
* ----------------------------------------------------------------------------
* 3 x 20 x 20 um, 2.4 pF: keeps L_G at 14.5 nH
XCB      IN      G        sky130_fd_pr__cap_mim_m3_1  w=20    l=20    mult=3  m=3
* 11 x 11 um, 0.24 pF: the off gate swing is set by Cex and Cgs
XCEX     G       SRC      sky130_fd_pr__cap_mim_m3_1  w=11    l=11
* 6.2 kohm: 17 ns with C_B, Cex and Cgs
XRB      VB      G        VSS      sky130_fd_pr__res_high_po  w=0.69  l=12

* ----------------------------------------------------------------------------
* Transmit hold
* ----------------------------------------------------------------------------
* XMHOLD and XMHOLDM ground SRC and MID while VCAS sits at 0.2 V. Without
* them the carrier across L_S drives SRC below ground at the gate peaks, the
* input device pulls MID down with it, and the cascode turns on (0.26 mA at
* tt with a 3 nH L_S). The inverter output is high only in transmit.
* 1 x 2 um / 0.15 um inverter: no static current at either VCAS level
XMTXN    transmit  VCAS   VSS      VSS      sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMTXP    transmit  VCAS   VDD      VDD      sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
* 64 x 5 um / 0.15 um: a few ohms against the 9 mA drive. In receive its
* 0.2 pF of drain sits across L_S and is part of the degeneration.
XMHOLD   SRC     transmit VSS      VSS      sky130_fd_pr__nfet_01v8  w=320  l=0.15  nf=64  ad=46.4   as=47.85  pd=338.56  ps=349.14
* 4 x 2 um / 0.15 um: only the displacement current of Cgd
XMHOLDM  MID     transmit VSS      VSS      sky130_fd_pr__nfet_01v8  w=8    l=0.15  nf=4   ad=1.16   as=1.74   pd=9.16    ps=13.74

* ----------------------------------------------------------------------------
* Cascode gate bypass and clamp
* ----------------------------------------------------------------------------
* 1.5 kohm and 4 pF: 16 ohm at the carrier, 6 ns on a mode edge
XRCAS    VCAS    CASG     VSS      sky130_fd_pr__res_high_po  w=1.41  l=5.3
XCCAS    CASG    VSS      sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4  mult=4  m=4
* Two reference-sized diodes hold CASG near 1.7 V at the fast corners, so the
* input device's drain does not follow a 1.98 V supply (165 uA from VCAS at
* ff_hot, 70 uA at tt). They carry no current in transmit.
XMCLAMP1 CASG    CASG     clamp    VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XMCLAMP2 clamp   clamp    VSS      VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Drain coil supply branch
* ----------------------------------------------------------------------------
* 10 ohm and 10.8 pF: damps the supply bond, 24 mV drop at 2.4 mA
XRLD     VDD     LD       sky130_fd_pr__res_generic_po  w=4.8  l=1
XCLD     LD      VSS      sky130_fd_pr__cap_mim_m3_1  w=30    l=30    mult=6  m=6

* ----------------------------------------------------------------------------
* Output match
* ----------------------------------------------------------------------------
* 9.5 x 9.5 um, 0.186 pF: steps 50 ohm up to the drain tank with L_LD = 16 nH.
* The well resistor adds about 10 fF at the drain, taken off here.
XCOUT    DRN     OUT      sky130_fd_pr__cap_mim_m3_1  w=9.5   l=9.5
* RFOUT needs some loss where XCOUT isolates it from the drain, below 1 GHz
* and above 10 GHz, to keep the receive mu above 1 with margin.
* 1.41 x 5.3 um poly, 1.5 kohm: 0.15 dB of gain in band
XRSHUNT  OUT     VSS      VSS      sky130_fd_pr__res_high_po  w=1.41  l=5.3

.ends palna_lna
