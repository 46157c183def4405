.. ----------------------------------------------------------------------------
.. datasheet.rst : datasheet of the maeve-duplex PALNA front end
.. ----------------------------------------------------------------------------

maeve-duplex PALNA front end
============================

1. Description
--------------

maeve-duplex is a switchless transmit/receive front end for a 2.4 GHz radio on
SKY130. A cascode class-AB PA and an inductively degenerated cascode LNA share
one 50 ohm antenna pin through a single lumped network of MIM capacitors and
Q = 10 coils, and no T/R switch is placed in either RF path. In transmit a
switch in the off LNA closes a MIM across its gate, so that the gate does not
carry the off branch's resonant current, and the quarter-wave inverter C_A,
L_R, C_N turns that branch into a high impedance at the antenna. In receive the
inverter presents the LNA with its noise source resistance while the off PA
loads the antenna. The network values come from a loss-aware optimiser that
writes the transducer gain of each mode through its ABCD matrix, with coil and
MIM loss as functions of value (Abdomerovic, Silicon-Based PALNA
Transmit/Receive Circuits for Integrated Millimeter Wave Phased Arrays,
section 5.2).

The MODE pin selects the mode. The bias block collapses the bias of whichever
amplifier is off, in a fixed order, so that its off-state impedance is the one
the network was optimised for. The LNA, the PA, the bias block and the network
MIMs are drawn in Magic from the kit's device generators. The coils are lumped
models at the top level and are not drawn.

::

                             VDDPA                          VDD
                               |                             |
                              L_D                           L_LD
                               |                             |
  RFIN -- L_PI -- palna_pa --- P                             |
                     |         |                             |
                   VSSPA      C_T                            |
                               |                             |
  ANT -------------------------A---- L_R ---- N -- L_G -- palna_lna -- RFOUT
                               |              |              |
                              C_A            C_N            L_S
                               |              |              |
                              VSS            VSS            VSS

  MODE, IBIAS -- palna_bias -- gate and cascode bias of both amplifiers

2. Pins
-------

The top cell, palna_frontend, has the pins below.

======  =============  =====================================================
Pin     Kind           Level and load
======  =============  =====================================================
ANT     RF, both ways  50 ohm antenna, DC-returned to the board ground
RFIN    RF input       transmit drive from a 50 ohm source
RFOUT   RF output      receive output into 50 ohm
MODE    CMOS input     high transmits, low receives, floating selects receive
IBIAS   bias input     reference current into the pin
VDD     supply         LNA and bias block
VDDPA   supply         PA, at the voltage of VDD on its own pin and bond
VSS     ground         LNA, bias and network returns, substrate taps
VSSPA   ground         every AC ground of the PA and the VDDPA decoupling
======  =============  =====================================================

3. Operating conditions
-----------------------

The front end works from a single supply of 1.62 to 1.98 V, applied to VDD and
VDDPA together, over -40 to 85 C. VDDPA has its own pin and bond, because a
shared supply bond closes a loop from the LNA output to the antenna through the
off PA. Both amplifiers are biased by mirrors of the current into IBIAS, which
must be 100 uA. The RF ports are specified for 50 ohm at 2.44 GHz, and the
receive band is 2.40 to 2.4835 GHz. The testbenches drive MODE through 50 ohm
with 1 ns edges and keep ANT DC-returned to the board ground.

Every figure of this datasheet is simulated in the package below, with each
bond its own element and every RF source and load on the board ground. The
PA's AC grounds return on VSSPA, so that its drain current stays out of the
VSS bonds that the LNA's degeneration shares. The two ground nets are joined
on the die by a 2 ohm tie, which damps their ringing through the bonds near
6 GHz. The RF pins are bonded by the chip that places the front end.

======  ====  =======================================================
Pin     Pads  Each bond
======  ====  =======================================================
VDD     1     0.5 nH and 0.1 ohm
VDDPA   1     0.5 nH and 0.1 ohm
VSS     2     down-bond to the exposed paddle, 0.25 nH and 0.05 ohm
VSSPA   2     down-bond to the exposed paddle, 0.25 nH and 0.05 ohm
======  ====  =======================================================

The transmit mu stays at least 1 with one bond of either ground net lost
(0.25 nH a net), as the ground sweep of the design notes (section 5.3)
shows.

Every table of this datasheet holds the five corners below, which are those
of the locked limits of the front end. Resistors and capacitors of the kit
move with the process.

.. include:: datasheet_tables.rst
   :start-after: .. begin [corners]
   :end-before: .. end [corners]

4. Electrical characteristics
-----------------------------

4.1 Runs
~~~~~~~~

The tables of this datasheet and its plots in section 9 are written by
`make datasheet` (palna/datasheet.py), which simulates nothing. It reads the
sign-off runs of `make signoff` and the outputs of `make model` listed below.
The run column of every later table names one of them, and the verdict is the
last line of that sign-off run.

.. include:: datasheet_tables.rst
   :start-after: .. begin [runs]
   :end-before: .. end [runs]

4.2 Front end
~~~~~~~~~~~~~

The table below holds every row of the specification and the project's own
rows for the whole front end, from the sign-off run of palna on the merged
extraction of the four drawn blocks with the coils and route estimates of the
top cell. Min and max are taken over the five corners and typ is the tt value.
A mismatch row gives the least and greatest of its samples, with their mean as
typ, and its worst sample. Worst at names the corner or sample with the least
margin to the limit. A row run at several settings of a deck parameter (the
vswr rows, at two antenna phases) gives the worst setting at tt as typ. A
stretch row is printed with its result and gates nothing. The six rows on
the bias block's release delay are missed at ff and stand in
signoff/pending, so the palna run ends SIGNOFF OPEN (section 4.5). The descriptions
of the two locked stability rows name the first sweep of 0.05 to 20 GHz. The
stability bench now sweeps 0.05 to 40 GHz in the package, which covers it. Noise figures come from .noise with the source referred to 290 K.

.. include:: datasheet_tables.rst
   :start-after: .. begin [characteristics]
   :end-before: .. end [characteristics]

4.3 Drawn blocks
~~~~~~~~~~~~~~~~

Each drawn block also signs off alone, on its own extraction with DRC and LVS,
against the rows below at the five corners. Each bench loads its block with the
next stage.

.. include:: datasheet_tables.rst
   :start-after: .. begin [blocks]
   :end-before: .. end [blocks]

4.4 Antenna mismatch
~~~~~~~~~~~~~~~~~~~~

The front end withstands a 3:1 VSWR antenna at any phase in transmit, at the
drive that gives 8 dBm into 50 ohm and at 1 dB more, with every device of the
off LNA and of the PA inside its rating. The vswr rows of section 4.2 hold
this at 0 and 45 degrees at the five corners. `make stress` runs all eight
phases, and the table below gives the worst of its 40 runs of 2026-12-21 on
the extracted layout. The design notes (section 5.4) give every phase. The
off-LNA pair is XM1 and XM2, and the PA switches are the g5v0d10v5 stop
switch, its drivers and the drain damping switch.

===============================  ======  ====================  ======
Peak voltage                     Worst   At                    Limit
===============================  ======  ====================  ======
Off-LNA pair gate-source         0.84 V  ff_cold, 45 degrees   1.98 V
Off-LNA pair gate-drain          1.83 V  ff_hot, 315 degrees   1.98 V
Any LNA device, gate-source      1.76 V  ff_cold, 180 degrees  1.98 V
Any LNA device, gate-drain       1.83 V  ff_hot, 45 degrees    1.98 V
PA input device drain-source     1.25 V  ff_hot, 0 degrees     1.98 V
PA input device gate-drain       1.18 V  ss_hot, 45 degrees    1.98 V
PA cascode drain-source          2.35 V  ss_cold, 45 degrees   10.5 V
PA cascode gate-source           1.48 V  tt, 45 degrees        5.0 V
PA cascode gate-drain            1.40 V  tt, 45 degrees        5.0 V
PA switches gate-source          2.12 V  ff_hot, 45 degrees    5.0 V
PA switches gate-drain           2.77 V  ff_cold, 0 degrees    5.0 V
===============================  ======  ====================  ======

4.5 Device stress
~~~~~~~~~~~~~~~~~

Every device of palna_lna, the PA's input device, cascode and switches, and
the devices of the bias block's receive release delay are probed in the tx,
vswr and frontend benches. The table below gives the
largest peak of each over those runs of the sign-off run on the extracted
layout at the five corners,
with the vswr bench at 0 and 45 degrees, the frontend carrier from 30 ns
before the transmit edge to 100 ns after the receive edge (and ending on the
edge for the recovery row), and the tx mismatch samples. The gate voltages
are held to the rating in the last column by the rows of section 4.2. Those
of the bias block's release delay, logic on VDD, stand above 1.98 V at ff
and are listed as unmet: they carry the die supply, which ripples above the
1.98 V pin in transmit, and overshoot the rails on fast edges. The other
devices of the bias block are not held to 1.98 V, and its transmit hold
driver XMHOLDP fails that limit: its gate-drain voltage exceeds 1.98 V
briefly at every transmit edge at every corner, tt included, because the
drawn weak_leg route couples its drain below VSS. Vds is recorded and not held. Above
1.98 V it belongs to an off device standing at VDD plus ripple: the LNA
cascode in transmit and the transmit pull-up XMTXP in receive.

===========================  =======  ========================  =======  ========================  =======  =======
Device                       Vgs      At                        Vgd      At                        Vds      Gate
===========================  =======  ========================  =======  ========================  =======  =======
XM1, LNA input               0.92 V   frontend, ss_cold         0.84 V   vswr, ff_cold, 45 deg     0.88 V   1.98 V
XMDUM, input dummies         0.92 V   frontend, ss_cold         0.92 V   frontend, ss_cold         0.00 V   1.98 V
XM2, LNA cascode             0.87 V   frontend, ss_cold         1.82 V   vswr, ff_hot, 0 deg       2.03 V   1.98 V
XMSW, gate shunt switch      1.71 V   vswr, ff_hot, 45 deg      1.83 V   vswr, ff_hot, 45 deg      0.74 V   1.98 V
XMTXN, transmit inverter     1.97 V   frontend, ff_cold         1.97 V   frontend, ff_cold         1.73 V   1.98 V
XMTXP, transmit pull-up      1.80 V   frontend, ff_cold         1.97 V   frontend, ff_cold         2.00 V   1.98 V
XMHOLD, source hold          1.73 V   vswr, ff_hot, 45 deg      1.71 V   vswr, ff_hot, 45 deg      0.04 V   1.98 V
XMHOLDM, MID hold            1.73 V   vswr, ff_hot, 45 deg      1.72 V   vswr, ff_hot, 45 deg      0.88 V   1.98 V
XMCLAMP1, cascode clamp      0.81 V   frontend, ss_cold         0.00 V   vswr, ss_cold, 45 deg     0.81 V   1.98 V
XMCLAMP2, cascode clamp      0.70 V   frontend, ss_cold         0.00 V   vswr, ss_cold, 45 deg     0.70 V   1.98 V
XM1, PA input                1.36 V   frontend, ss_hot          1.30 V   frontend, ss_hot          1.25 V   1.98 V
XM2, PA cascode              1.48 V   vswr, tt, 45 deg          1.99 V   frontend, ff_cold         2.35 V   5.0 V
XMSTOP, PA stop switch       1.72 V   frontend, ff_cold         2.09 V   vswr, ff_hot, 45 deg      2.12 V   5.0 V
XMSTOPN, stop inverter       2.03 V   vswr, ff_hot, 45 deg      2.05 V   vswr, ff_hot, 0 deg       2.06 V   5.0 V
XMSTOPP, stop inverter       1.98 V   frontend, ff_hot          2.05 V   vswr, ff_hot, 0 deg       2.08 V   5.0 V
XMRESET, stop gate reset     2.03 V   vswr, ff_hot, 45 deg      2.24 V   frontend, ff_hot          1.72 V   5.0 V
XSW, drain damping switch    2.12 V   vswr, ff_hot, 45 deg      2.77 V   vswr, ff_cold, 0 deg      2.01 V   5.0 V
XMRELUP, release pull-up     2.00 V   frontend, ff_hot          2.00 V   frontend, ff_cold         1.98 V   1.98 V
XMRELDN, release pull-down   2.00 V   frontend, ff_cold         2.00 V   frontend, ff_cold         1.99 V   1.98 V
XMRELN1, release inverter    1.99 V   frontend, ff_cold         1.99 V   frontend, ff_cold         2.02 V   1.98 V
XMRELP1, release inverter    1.98 V   frontend, ff_cold         1.99 V   frontend, ff_cold         2.00 V   1.98 V
XMRELN2, release inverter    2.02 V   frontend, ff_cold         2.06 V   frontend, ff_hot          2.03 V   1.98 V
XMRELP2, release inverter    2.00 V   frontend, ff_hot          2.06 V   frontend, ff_hot          2.02 V   1.98 V
XMRENN2, receive enable      2.03 V   frontend, ff_cold         2.04 V   frontend, ff_hot          1.99 V   1.98 V
XMRENP2, receive enable      2.00 V   frontend, ff_cold         2.04 V   frontend, ff_hot          2.04 V   1.98 V
===========================  =======  ========================  =======  ========================  =======  =======

5. Switching times
------------------

5.1 Mode change
~~~~~~~~~~~~~~~

The front end is driven through a whole mode sequence in one transient:
receive, MODE high for 160 ns, then receive again, with the transmit carrier
at the drive of the tx bench's top plateau (8 dBm - G + 1 dB available, G the
bench's own .ac gain) from 30 ns before the transmit edge to 100 ns after the
receive edge. Transmit turn-on is the time from the MODE edge to the carrier
at ANT within 1 dB of its amplitude in the burst's last 5 ns, which follow
the PA enable by more than three PA bias time constants. Receive recovery is
the time from the falling MODE edge to the receive tone at RFOUT within 1 dB
of its final amplitude. It is taken from a second run in which the carrier
ends on the receive edge, because the carrier's leak through the off PA
reaches RFOUT at the tone's frequency. Both are given below.

.. include:: datasheet_tables.rst
   :start-after: .. begin [switching]
   :end-before: .. end [switching]

The carrier may overlap either MODE edge. From 30 ns before the transmit
edge to 100 ns after the receive edge every device of the off LNA, the PA's
input device and the PA's switches stay inside their ratings at the five
corners (the mode_edge rows of section 4.2), and `make stress` shows the
same with the carrier ending 0, 10 and 30 ns after the receive edge (design
notes, section 5.6).

5.2 Decode order
~~~~~~~~~~~~~~~~

The mode decode in palna_bias sets the bias lines as in the table below. Every
collapsed node is pulled to its level by a switch in the bias block, and no
switch is placed in an RF path.

===========================  =================  ==================================
Node                         Receive (MODE 0)   Transmit (MODE 1)
===========================  =================  ==================================
LNA input gate               mirror bias        0 V
LNA cascode gate             VDD                about 0.2 V, below threshold
PA input gate                0 V                mirror bias, class AB
PA cascode gate              0 V                VDDPA
Mirrors                      LNA on, PA off     PA on, LNA off
===========================  =================  ==================================

On a transmit edge the LNA lines move first and the PA enable follows through
an RC delay of kit parts, so that the PA never drives an LNA that is still
biased. On a receive edge the PA stops first: a switch inside palna_pa pulls
its cascode gate to VSSPA, and the bias block holds the LNA's gate shunt
closed and its lines at their transmit levels for a release delay, until the
carrier at the antenna is 40 dB down. The bias block's own sign-off run
times this order on its extraction, loaded by the amplifiers' bias networks,
as given below (bias_pa_stop to the cascode gate below 0.3 V, and
bias_receive_order from there to the LNA's gate shunt opening).

.. include:: datasheet_tables.rst
   :start-after: .. begin [decode]
   :end-before: .. end [decode]

6. Power
--------

Receive DC power, most of it LNA current, is set by the specification at the
typical corner only. In transmit the LNA is off,
and the PA's efficiency is given as PAE at 8 dBm at the antenna, with the
network loss and the off LNA included. The table below gives these rows of the
palna sign-off run at each corner.

.. include:: datasheet_tables.rst
   :start-after: .. begin [power]
   :end-before: .. end [power]

7. Area
-------

The table below gives the area of each drawn block as reported by its own
sign-off run. The coils are lumped models outside the drawn core, so neither
they nor the routes between the blocks are counted.

.. include:: datasheet_tables.rst
   :start-after: .. begin [area]
   :end-before: .. end [area]

8. Mismatch
-----------

The mismatch rows run the front end at tt with random mismatch of the bias
mirrors, one fixed seed a sample, and every sample must meet the limit. The
table below gives each row's samples with their spread (sigma is the sample
standard deviation) and the same figure without mismatch at tt.

.. include:: datasheet_tables.rst
   :start-after: .. begin [mismatch]
   :end-before: .. end [mismatch]

9. Model
--------

9.1 Description
~~~~~~~~~~~~~~~

The model is a scikit-rf cascade of the blocks' S-parameters and noise, run by
`make model`. It takes its parameters at each corner from the block benches on
the same extracted netlists and model cards that sign-off simulates, and the
drawn network's MIMs from the extraction of palna_net. It gives the band
sweeps, the transmit compression curve from a fitted amplifier model with the
network's loss, and the sensitivity to coil Q, for which every block bench is
run again with the Q given to every coil of the benches and of the network.
Every curve in 9.3 is a model result unless its legend says otherwise. The
model's elements and what it leaves out are listed in the design notes,
section 3.

9.2 Agreement
~~~~~~~~~~~~~

The model must predict the receive NF within the limit of the model_nf row
(section 4.2) at every corner. The table below compares it with the whole
front end's own .noise run on the extracted layout, both from `make model`.

.. include:: datasheet_tables.rst
   :start-after: .. begin [agreement]
   :end-before: .. end [agreement]

9.3 Curves
~~~~~~~~~~

Each plot shows the five corners. Lines are model results from `make model`.
Points, where shown, are transistor results on the extracted layout, carried
in the same output files of `make model`. The plots are drawn from those files
by `make datasheet` (palna/datasheet.py).

.. figure:: plots/datasheet_rx_band.png

   Receive NF and gain against frequency. Lines: model. Points: the front
   end's own .noise and .ac on the extracted layout.

.. figure:: plots/datasheet_rx_s11.png

   Receive S11 against frequency. Lines: model. Points: the front end's own .ac
   on the extracted layout.

.. figure:: plots/datasheet_tx_band.png

   Transmit small-signal gain and antenna match against frequency, model only.

.. figure:: plots/datasheet_tx_power.png

   Transmit output power and PAE at the antenna against the available drive at
   RFIN. Lines: model, the fitted amplifier cascaded with the network's loss.
   Points: the drive plateaus of the tx bench on the extracted layout.

.. figure:: plots/datasheet_coil_q.png

   Receive NF and gain, transmit PAE and off-LNA stress against coil Q, model
   only.

10. Plots
---------

10.1 Drawn blocks
~~~~~~~~~~~~~~~~~

The pictures below are the GDS of each block as drawn by `make layout`,
plotted by `make plots`.

.. figure:: plots/layout_palna_lna.png

   palna_lna, the cascode LNA core.

.. figure:: plots/layout_palna_pa.png

   palna_pa, the cascode class-AB PA core.

.. figure:: plots/layout_palna_bias.png

   palna_bias, the bias reference, mirrors and mode decode.

.. figure:: plots/layout_palna_net.png

   palna_net, the network MIMs C_T, C_A and C_N.

10.2 Stability
~~~~~~~~~~~~~~

The stability rows (section 4.2) hold mu of the receive two-port, ANT to
RFOUT, and of the transmit two-port, RFIN to ANT, in the package from 0.05 to
40 GHz. The coil model is an inductance with a series resistance and has no
self-resonance, so the sweep above the band tests the amplifiers, the bonds
and the drawn parasitics, not the coils. The first plot compares both modes
with and without the package at ff_cold, the corner of the lowest transmit
mu in the ground sweep.

.. figure:: plots/stability_mu.png

   Receive and transmit mu against frequency at ff_cold, in the package and
   with every bond set to zero, from two runs of the stability bench on the
   extracted layout, plotted by doc/plots/stability_mu.py.

Where S12 S21 vanishes, at both ends of the sweep, the transmit mu reaches
the bound ``1/|S22|`` of the antenna port, as the plot below shows.

.. figure:: plots/tx_mu.png

   Transmit mu, ``1/|S22|`` and ``|S12 S21|`` against frequency at the five corners,
   from the stability bench on the extracted layout
   (`signoff sim signoff/palna.toml stability`), plotted by doc/plots/tx_mu.py.
