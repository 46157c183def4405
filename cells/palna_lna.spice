* ----------------------------------------------------------------------------
* palna_lna.spice : cascode LNA core, inductively degenerated
* ----------------------------------------------------------------------------
* Every transistor is written one finger an instance, with the finger count
* in m, as Magic extracts the drawn arrays. Junction areas are per finger: a
* strip between two gates is 0.33 um wide and shared by its two fingers, an
* end strip is 0.31 um wide and belongs to one finger.
* The top cell joins G to GATE through the gate-resistance estimate. MID is
* a pin only so that the top cell can hang the drain strip estimate on it.

.subckt palna_lna IN G GATE SRC MID DRN LD OUT VB VCAS VDD VSS

* ----------------------------------------------------------------------------
* Amplifier stack
* ----------------------------------------------------------------------------
* 24 x 4 um / 0.15 um: 2.4 mA as the 24x mirror of the 4 um reference finger
XM1      MID     GATE     SRC      VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=0.66   as=0.66   pd=4.33    ps=4.33   m=24  mult=24
* The input array's two edge dummies share its gate bars, with both strips on
* SRC. Each adds one finger's gate capacitance from GATE to SRC.
XMDUM    SRC     GATE     SRC      VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=1.24   as=0.66   pd=8.62    ps=4.33   m=2
* 64 x 4 um / 0.15 um in an isolated p-well with the body on MID, so that
* its Vgs carries no body effect.
* The input device's L of 0.15 um makes its current rise by about half per
* volt of drain, so MID sets the mirror accuracy.
XM2      DRN     CASG     MID      well     sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=0.66   as=0.678  pd=4.33    ps=4.464  m=64  mult=64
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
* 3 x 20 x 20 um, 2.4 pF: 27 ohm at the carrier in series with L_G. Its
* bottom plate is on IN, away from the gate.
XCB      G       IN       sky130_fd_pr__cap_mim_m3_1  w=20    l=20    mult=3  m=3
* 6.2 kohm: 17 ns with C_B and the gate in receive, 22 ns in transmit with C_SW
XRB      VB      G        VSS      sky130_fd_pr__res_high_po  w=0.69  l=12

* ----------------------------------------------------------------------------
* Transmit gate shunt
* ----------------------------------------------------------------------------
* In transmit the inverter drives the off branch (L_G, C_B and the gate) with
* about V_A / (omega L_R). Across the off gate's own 0.17 pF that current gave
* about 1.5 times the antenna swing, 2.5 V peak into a 3:1 VSWR antenna at tt.
* XMSW closes C_SW across the gate in transmit only, and the network is
* optimised with the off branch that results. The gate-source MIM that once
* set the off swing is gone, since in receive it only raised the NF.
* 20 x 20 um, 0.8 pF: five times the off gate, whose reactance in transmit
* falls from 375 to 63 ohm; the unit plate of C_B
XCSW     G       sw       sky130_fd_pr__cap_mim_m3_1  w=20    l=20
* 16 x 4 um / 0.15 um with its gate at 0.86 VDD: 14 ohm on at tt (21 ohm at
* ss_hot) against the 81 ohm of C_SW. In receive the branch adds about 65 fF
* to the gate, mostly the off drain.
XMSW     sw      transmit SRC      VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=0.66   as=0.733  pd=4.33    ps=4.866  m=16  mult=16

* ----------------------------------------------------------------------------
* Transmit hold
* ----------------------------------------------------------------------------
* XMHOLD and XMHOLDM ground SRC and MID while VCAS sits at 0.2 V. Without
* them the carrier across L_S drives SRC below ground at the gate peaks, the
* input device pulls MID down with it, and the cascode turns on (0.26 mA at
* tt with a 3 nH L_S). The inverter output is high only in transmit.
* The transmit level is 0.86 VDD from XRTXUP and XRTXDN, not VDD. At VDD
* the gate put 2.08 V across XMSW at ff_hot, whose drain swings 0.1 V below
* ground, and 1.99 V across both holds, which see VDD plus the ripple
* between VDD and VSS.
* 1 x 1 um / 0.15 um pull-down: no static current in receive
XMTXN    transmit  VCAS   VSS      VSS      sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
* 1 x 8 um / 0.15 um: about 0.5 kohm on, small against the divider, so the
* level stays within 0.85 to 0.86 VDD at every corner
XMTXP    lift      VCAS   VDD      VDD      sky130_fd_pr__pfet_01v8  w=8    l=0.15  nf=1   ad=2.32   as=2.32   pd=16.58   ps=16.58
* 3.4 and 23 kohm of one width: 70 uA at tt in transmit only, and 90 % of
* the level 4.1 to 5.4 ns after the VCAS edge into the three switch gates
XRTXUP   lift      transmit VSS      sky130_fd_pr__res_high_po  w=0.69  l=6
XRTXDN   transmit  VSS      VSS      sky130_fd_pr__res_high_po  w=0.69  l=47.73
* 64 x 5 um / 0.15 um: a few ohms against the 9 mA drive. In receive its
* 0.2 pF of drain sits across L_S and is part of the degeneration.
XMHOLD   SRC     transmit VSS      VSS      sky130_fd_pr__nfet_01v8  w=5    l=0.15  nf=1   ad=0.825  as=0.848  pd=5.33    ps=5.495  m=64  mult=64
* 4 x 2 um / 0.15 um: only the displacement current of Cgd
XMHOLDM  MID     transmit VSS      VSS      sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1   ad=0.33   as=0.475  pd=2.33    ps=3.475  m=4   mult=4

* ----------------------------------------------------------------------------
* Cascode gate bypass and clamp
* ----------------------------------------------------------------------------
* 4.8 kohm and 4 pF: 16 ohm at the carrier, 19 ns on a mode edge
XRCAS    VCAS    CASG     VSS      sky130_fd_pr__res_high_po  w=1.41  l=20
XCCAS    CASG    VSS      sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4  mult=4  m=4
* Two 8 x 4 um diodes hold CASG at about VB plus the cascode's Vgs, so MID,
* the input device's drain, stays near 0.7 V from 1.62 to 1.98 V of supply.
* They carry no current in transmit.
XMCLAMP1 CASG    CASG     clamp    VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=0.66   as=0.805  pd=4.33    ps=5.403  m=8
XMCLAMP2 clamp   clamp    VSS      VSS      sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1   ad=0.66   as=0.805  pd=4.33    ps=5.403  m=8
* About 2.3 uA from CASG through XRB sets the gate 13 mV above VB. This makes
* up for the DC drop on L_S and for MID sitting below VB, about 9 % of the
* current. In transmit it leaves the gate 5 mV above ground.
* 0.35 x 266.5 um poly in six folds, 245 kohm
XRLIFT   CASG    G        VSS      sky130_fd_pr__res_high_po  w=0.35  l=266.5

* ----------------------------------------------------------------------------
* Drain coil supply branch
* ----------------------------------------------------------------------------
* 10 ohm and 10.8 pF: damps the supply bond, 24 mV drop at 2.4 mA
XRLD     VDD     LD       sky130_fd_pr__res_generic_po  w=8    l=1.65
XCLD     LD      VSS      sky130_fd_pr__cap_mim_m3_1  w=30    l=30    mult=6  m=6

* ----------------------------------------------------------------------------
* Output match
* ----------------------------------------------------------------------------
* 7.85 x 7.85 um, 0.13 pF: steps 50 ohm up to the drain tank with L_LD =
* 15.4 nH. Sized on the extracted drain in its package, with the top level's
* route loads and the network's source at N: the tank sits at 2.393 GHz at
* tt, within 2 % of the carrier. A smaller plate trades ff_hot's receive
* gain for ss_hot's.
XCOUT    DRN     OUT      sky130_fd_pr__cap_mim_m3_1  w=7.85  l=7.85
* RFOUT needs some loss where XCOUT isolates it from the drain, below 1 GHz
* and above 10 GHz. With 40 fF between the cascode's drain and source strips
* the receive mu falls to 0.98 at 20 GHz (ss_hot) with 1.5 kohm here.
* 1.41 x 1.8 um poly, 690 ohm: receive mu at least 1.05 on the drawn cell,
* 0.3 dB of gain in band
XRSHUNT  OUT     VSS      VSS      sky130_fd_pr__res_high_po  w=1.41  l=1.8

.ends palna_lna
