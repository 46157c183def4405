.. ----------------------------------------------------------------------------
.. design_notes.rst : design failures met while building, with fixes
.. ----------------------------------------------------------------------------

PALNA front end design notes
============================

1. Failures and fixes
---------------------

Each failure below was seen in simulation while the first cut was built. The
table gives the block, what failed, its cause and the fix. Its figures come
from the schematic: block figures from the block benches (lna_on, lna_off,
pa_dc, pa_on, and the first cut's compression and bias benches, since
replaced by pa and bias) run by `python3 -m palna.spice benches/NAME.sp
--corner CORNER` on the cell as it stood at the time, and
front-end figures from `signoff sim signoff/palna.toml BENCH --corner CORNER`.
The corner is tt unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 28 28

   * - No.
     - Block
     - Failure
     - Cause
     - Fix
   * - D1
     - palna_lna
     - Gain near 6 dB and 21 % of the output noise from the 50 ohm load.
     - The drain was not resonated: its capacitance is far below the first
       estimate, so Z22 stayed at 25 - j85 ohm with L_LD = 10 nH.
     - L_LD = 16 nH and a 0.2 pF series output MIM.
   * - D2
     - palna_lna
     - Core NF 3.5 to 4.2 dB from a 150 to 250 ohm source.
     - With 0.44 pF of gate capacitance and L_S = 2 to 2.5 nH, Ropt at IN was
       only 40 to 56 ohm, and the gate resistance and coil losses weigh
       heavily against it.
     - Cex lowered to 0.26 pF and L_S to 1 nH: 2.79 dB from 200 ohm.
   * - D3
     - palna_lna
     - The off stack drew 60 to 100 uA in transmit.
     - L_S drove SRC about 0.3 V below ground on the positive gate swings and
       the input device's Cgd pumped the middle node down, so the cascode
       with 0.2 V on its gate conducted.
     - L_S = 1 nH and a 128 / 0.25 um cascode: 15.6 uA at 8 mA of drive.
   * - D4
     - palna_lna
     - Input current 8 % low.
     - The DC drop on the L_S coil's resistance degenerates the mirror output.
     - Smaller L_S and a wider cascode (2.27 mA at tt).
   * - D5
     - palna_pa
     - Idle current fell as the drive rose.
     - Carrier leaking back through the gate bias resistor was rectified by
       the reference diode.
     - VB bypassed by a MIM inside the PA.
   * - D6
     - palna_pa, palna_bias
     - MIM arrays gave one unit's capacitance.
     - The mult parameter of cap_mim_m3_1 scales only its mismatch.
     - Every array uses the instance multiplier m.
   * - D7
     - palna_pa
     - P1dB at the drain 4.6 dBm at tt and 2.7 dBm at ss_cold, far below the
       10 dBm target.
     - The g5v0d10v5 cascode needs about 1.15 V of Vgs at ss_cold, which
       leaves the input device 0.3 to 0.47 V of Vds, and the input device at
       25 uA/um compresses by itself in class AB.
     - Second PA cut, see D17 and D18.
   * - D8
     - palna_bias
     - Mirror pass switch of 34 to 280 kohm at ss_cold.
     - Body effect and the high thresholds at 1.62 V and -40 C leave no
       overdrive for a 0.9 V line.
     - 48 um nfet in an isolated p-well with its body on the line side.
   * - D9
     - palna_bias
     - Operating point NaN at ss_cold.
     - The kit's model returns NaN for a 0.42 / 20 um nfet with no drain bias.
     - MODE pull-down drawn 0.5 / 20 um, checked at all five corners.
   * - D10
     - palna_bias
     - LNA cascode line could not reach 0.2 V within 5 ns, then glitched to
       0 V and dipped 50 mV when the fast path let go.
     - 2 pF through 2 kohm needs under 100 ohm of drive; the two switches of
       the fast divider opened 100 ps apart and left their channel charge.
     - A strong divider only until the PA enable, nfet switches on one
       gate, and an opposite-phase dummy with 2 pF on the line.
   * - D11
     - palna_bias
     - PA enable delay spread 1.8 to 1 over corners, 102 ns settling at
       ss_cold.
     - RC corners, driver resistance and Schmitt threshold add up.
     - Wider ramp driver, smaller hysteresis, retuned ramp resistor: 20.9 to
       37.9 ns, 90 ns settling at ss_cold.
   * - D12
     - tx bench
     - Plateaus 30 dB below 8 dBm.
     - The drive amplitude used 0.4e-3 for 400 ohm times 1 mW.
     - Corrected; the bracketing check of the PAE interpolation caught it.
   * - D13
     - rx bench
     - Noise analysis returned no data.
     - A save list set before the noise analysis held only transient nodes.
     - The save list is set just before the transient.
   * - D14
     - front end
     - Receive S11 -6.7 dB at tt (limit -7 dB).
     - The inverter must present 150 to 250 ohm at N to hold the off-LNA
       gate swing, while Re(Zin) of the LNA at IN was only 54 ohm, so the LNA
       itself was mismatched with a reflection near 0.45.
     - Second LNA cut: L_S = 1.9 nH raises Re(Zin) to 96 ohm at IN (118 ohm at
       N with L_G's loss), matched within 0.20 to a 150 ohm source at every
       corner. Front-end S11 -12.0 dB at tt.
   * - D15
     - palna_lna
     - With L_S = 3 nH the off stack drew 257 uA at tt and the cascode Vgd
       reached 1.87 V.
     - The carrier across L_S pulled SRC 0.37 V below ground at the gate
       peaks, and the input device dragged MID with it.
     - Transmit hold switches on SRC and MID, driven from VCAS, and L_S held
       at 1.9 nH: at most 1.7 uA at 9 mA of drive.
   * - D16
     - palna_lna
     - LNA current 2.09 mA at ss_cold, 13 % low.
     - At L = 0.15 um the input device's current moves 1.3 mA a volt of drain,
       and at 1.62 V the cascode holds its drain below the reference's 0.9 V;
       the coil's DC resistance degenerates the mirror too.
     - Wide body-tied cascode with a gate clamp: 2.17 mA at ss_cold (the ss_cold
       margin stays thin).
   * - D17
     - palna_pa
     - Still compressed with a one-finger reference (P1dB 1.9 to 9 dBm).
     - At 25 uA/um the input device's gain falls as it cuts off.
     - A two-finger PA reference (12.5 uA/um) lets the gain expand against the
       cut-off: P1dB 11.3 dBm at ss_cold and 10.25 dBm at ss_hot. Three or four
       fingers over-expanded and lost 1.5 dB of gain.
   * - D18
     - palna_pa
     - ss_hot became the worst corner, then its gain fell to 14.5 dB.
     - The knee is higher when hot, and fT is lower at 12.5 uA/um.
     - 250 cascode fingers with a 3.75 nH L_D, a 21.6 pF cascode bypass, a
       63 ohm load and a lighter gate shunt: 15.5 dB at ss_hot.
   * - D19
     - tx bench
     - Off-LNA supply current read 65 to 260 uA.
     - The bench averaged the magnitude of the drain coil's current, which
       rectified the carrier in it.
     - The signed average is taken: 0.9 to 4.3 uA.
   * - D20
     - front end
     - Receive mu 0.94 to 0.97 from 5 to 20 GHz at every corner.
     - The LNA cascode's body, tied straight to MID, put its drain-to-well
       junction between DRN and MID; with the cascode's Cgs and L_LD this
       made a Colpitts-like negative conductance at the drain (-1.5 mS at
       12.6 GHz). Grounding the cascode gate ideally did not help, grounding
       MID did.
     - 153 ohm poly resistor from the cascode's well to MID (no DC current),
       a 1.5 kohm shunt at OUT for the remaining margin and the band below
       1 GHz, and the output MIM trimmed to 0.186 pF: receive mu at least
       1.036 at every corner.
   * - D21
     - rx bench
     - The NF post-processing rejected the noise data file.
     - The noise analysis runs at the carrier alone, so the file holds one
       row, and the reader asked for at least two.
     - The reader asks for one row, and the NF step checks that the row is
       at 2.44 GHz.
   * - D22
     - idle bench
     - ngspice found no top cell when the deck ran outside sign-off.
     - The block runner works in its own run folder, so the deck's
       project-relative include did not resolve.
     - The runner rewrites project-relative includes to the project root.

2. Failures and fixes of the drawn core
---------------------------------------

The failures below were met while the four blocks were written finger by
finger, drawn, extracted and re-simulated, and while the network was
optimised again on the drawn amplifiers. Block figures come from the block
benches (lna, pa, bias, network, lna_on, pa_on) by `signoff sim
signoff/palna_NAME.toml BENCH --corner CORNER` or `python3 -m palna.spice`,
front-end figures from `signoff sim signoff/palna.toml BENCH --corner
CORNER`. Each row says whether its figure is from the schematic or the
extracted layout; the corner is tt unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 28 28

   * - No.
     - Block
     - Failure
     - Cause
     - Fix
   * - D23
     - palna_lna
     - Written finger by finger, the LNA drew 2.09 mA at ss_cold and
       2.66 mA at ff_hot, outside 2.4 mA within 5 %.
     - MID followed the supply through the cascode, and the DC drop on L_S
       degenerates the mirror by about 8 %.
     - A stronger cascode-gate clamp (two 8 x 4 um diodes fed through
       4.8 kohm, MID near 0.7 V at every supply) and a 245 kohm lift into the
       gate bias: 2.31 to 2.50 mA at the five corners on the extraction.
   * - D24
     - palna_lna
     - Receive mu 0.977 at 20 GHz at ss_hot with the 40 fF DRN to MID
       estimate.
     - The coupling makes the cascode's drain conductance negative towards
       20 GHz, as in D20.
     - Output shunt lowered from 1.5 kohm to 690 ohm: mu 1.036 on the
       schematic with the estimate and 1.050 on the extraction, at ss_hot.
       A 200 ohm and 50 fF drain snubber reached 1.040 but cost 1.8 dB of
       gain.
   * - D25
     - palna_lna layout
     - li.3 and poly.9 errors at the lift resistor that moved with unrelated
       edits.
     - Magic loaded device cells left by an earlier run, and the generator
       drew over them.
     - Every device cell of a block is removed before its script runs.
   * - D26
     - palna_lna
     - Output tank at 2.20 GHz on the extraction with 16 nH (lna.gain_db
       12.7 dB at tt, 10.3 dB at ss_hot).
     - The drawn cascode adds drain capacitance, as design review R11
       expected, and the input resistance fell to about 80 ohm against a
       165 ohm source.
     - Smaller Cex, C_OUT of 8.3 um and L_LD of 15.4 nH: tank at 2.398 GHz
       at tt (1.7 % low), lna.gain_db at least 15.43 dB.
   * - D27
     - palna_pa
     - Transmit mu 0.994 at 5.9 GHz at ss_hot once the cascode was drawn.
     - 180 to 450 fF of drawn DRN to X coupling turns the cascode's drain
       conductance negative above 4 GHz (-1.8 mS at 13 GHz); about 150 fF of
       it comes from the kit's own contact strips.
     - Strips re-routed (X on metal3, DRN on metal2, offset contacts), and a
       0.15 pF and 100 ohm damping branch from DRN to VSS: drain conductance
       at least +1.1 mS from 3 to 20 GHz, at a cost of 0.2 dB of P1dB.
   * - D28
     - palna_pa
     - Gain 14.3 dB on the schematic fell to 12.65 dB at ss_hot on the
       extraction.
     - Gate and X parasitics of the drawn arrays.
     - Gate fed at both ends through poly bars and a metal1 loop (3.8 ohm),
       sources on a metal3 sheet, X on metal4 columns, XCDC's bottom plate
       moved to IN: 12.5 dB at ss_hot and 14.1 dB at tt. Not a locked row.
   * - D29
     - palna_pa layout
     - Tap distance (LU.2) with one cascode array of 50 fingers; IN, VB and
       SH open in LVS with one-row MIM arrays; the generator's own
       res_high_po_5p73 at l = 0.5 um failing DRC.
     - Rules of the kit that the generators do not keep by themselves.
     - Two cascode arrays of 25 fingers, the one-row arrays' top plates
       extended, the damping resistor drawn at l = 0.52 um.
   * - D30
     - palna_bias
     - VB_PA settled in 129 ns at ss_cold with the amplifiers' own bias
       networks as its load (the first cut's 79 ns came from a light stand-in).
     - The 100 uA reference alone charged about 8.7 pF on and behind VB_PA.
     - A boost window after the PA enable: a pfet mirror steps two reference
       fingers' current up 4 to 56 and charges VB_PA into 16 replica fingers,
       while the pass switch stays open so that the empty line cannot pull
       the reference node down. Settling 78.0 ns at ss_cold on the extraction.
   * - D31
     - palna_bias
     - A resistor-fed boost missed its target by 35 mV over the corners and
       pulled the reference node to 0.13 V; the boost mirror at L = 0.5 um
       went into triode at ss_cold, and at L = 0.15 um it doubled the ramp
       current at ff_hot (PA enable 8.6 ns).
     - A feed that did not track the reference, then too little headroom or
       too much channel-length modulation.
     - Boost fed from the reference current, mirror of wide L = 0.25 um units.
   * - D32
     - palna_bias
     - The PA enable delay spread 1.9 to 1 over the corners (20 ns at
       ff_cold, 38 ns at ss_hot), and 1.4 to 1 with a reference-current ramp
       into a MIM.
     - RC corners, driver resistance and the Schmitt threshold add up.
     - The ramp is precharged to VDD and discharged by a copy of a reference
       finger into a 16 / 14.2 um gate capacitor, with an nfet-strong
       detector: 23.1 to 28.3 ns on the extraction.
   * - D33
     - palna_bias
     - VCAS_LNA reached its transmit level in 8.5 ns at ss_hot, then held
       26 mV high with a 64 ns tail; VB_LNA dipped 33 mV at the PA enable;
       VCAS_PA settled in 96 ns.
     - The strong divider (100 ohm) was weak against the LNA's cascode feed,
       its window closed before the cascode gate arrived, the off switch of
       VB_LNA was small, and the PA cascode drivers were small.
     - A 40 ohm strong divider whose window lasts until the boost ends, 4 pF
       on the line, a 16 um off switch and 80 / 16 um PA cascode drivers:
       LNA lines off in 1.2 to 2.9 ns on the extraction.
   * - D34
     - palna_bias
     - On the first extraction the settling grew to 96.4 ns, the LNA lines
       took 6.2 ns and the PA enable 33.5 ns.
     - 50 to 170 fF of drawn wiring on the decode nets.
     - Logic drivers two to four times wider, hold RC and ramp capacitor
       tuned again on the extraction.
   * - D35
     - bias bench
     - The bench read the LNA current 12 % low (1.90 mA against 2.17 mA at
       ss_cold), and once left node P floating so that its operating point
       failed silently.
     - A 100 kohm DC return at N, and two capacitors in series at P.
     - A choke to ground at N as in the front end, and a DC path at P.
   * - D36
     - palna_net layout
     - Every MIM column was drawn on top of the last one, at the origin.
     - The kit's generators draw at the origin of the edit cell, whatever
       the box is.
     - Each device is drawn in a cell of its own and placed by its lower-left
       corner; the three other blocks do the same.
   * - D37
     - palna_net layout
     - LVS found the five pins on nets of their own, and the GDS held no
       via4.
     - Magic's contact area holds the cut and its enclosure, so a via4 drawn
       0.8 um square writes no cut.
     - via4 drawn 1.18 um square under a 1.6 um metal5 pin.
   * - D38
     - palna_net layout
     - Once C_A fell to 20 fF, A and GA were shorted and the pins broke the
       metal5 spacing.
     - The device cell of the earlier 0.1 pF C_A was loaded again, and a
       small MIM's two strips lie only w + 1.4 um apart.
     - Device cells removed before each run (as in D25); pads kept 3.4 um
       apart by metal4 jogs.
   * - D39
     - optimiser
     - With block data at ff_hot the stress constraint could not be met
       (1.82 V against 1.75 V at 9.5 dBm), and its penalty swamped the
       objective.
     - At 1.98 V the off cascode's gate-drain voltage is already 1.78 V of DC.
     - The slow and fast corners keep 0.1 V under the 1.98 V rating and tt
       keeps 1.75 V.
   * - D40
     - palna_bias
     - bias.settle_max_ns 130.7 ns at ss_hot once the drawn LNA loaded the
       lines (the limit is 100 ns); VCAS_LNA crept back for 100 ns after the
       strong divider let go.
     - The LNA's cascode gate feed had grown from 1.5 to 4.8 kohm for its
       clamp (D23), so its 4 pF still returned charge when the window closed,
       into the 18 kohm of the weak divider.
     - Weak divider ten times stronger (23 kohm over 2.7 kohm, 100 uA in
       transmit): 71.2 ns at ss_hot, LNA lines off in 2.3 ns.
   * - D41
     - tx bench
     - tx_compression_mismatch gave no value at tt, sample 2: the lowest of
       the four plateaus already gave 8.14 dBm.
     - Under mismatch the class-AB gain expanded by more than the 1.5 dB
       that the lowest plateau allowed below 8 dBm - G.
     - A fifth plateau at 8 dBm - G - 3 dB: ten samples from -1.27 to
       -0.46 dB at tt.

Two properties of Magic's extraction stand in every extracted figure and
were left as Magic gives them. It adds about 85 fF between the plates of
every 30 x 30 um MIM unit (4.7 %) on top of the kit's device, which looks
like the plate overlap counted twice. It also gives one of the LNA's
SRC-shorted dummy fingers the whole SRC diffusion (72.4 um^2), so SRC carries
about twice its drawn junction, which makes lna.gain_db about 0.15 dB
pessimistic.

The receive overhead of the bias block, counted at its pins with IBIAS and
the current that the LNA's cascode-gate clamp draws through VCAS_LNA, is
173 uA at tt and at most 248 uA at ff_hot (100 uA of it the reference and
141 uA the clamp), within the plan's 0.25 mA, from the bias bench on the
extracted blocks in the CI run of 2026-12-20.

3. The model
------------

The model (palna/model.py) cascades scikit-rf Networks of the blocks, each
taken at the corner from its own bench on the merged extractions, and carries
noise in chain correlation form. The elements and their sources are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Element
     - Network
     - Source
   * - LNA
     - two-port, IN to RFOUT, with Fmin, Rn and Yopt interpolated over the
       band
     - lna_on: S over 2.30 to 2.60 GHz from a copy with the DRN and LD
       route loads, Lane fits of six source points at 2.30, 2.44 and
       2.60 GHz
   * - PA
     - two-port, RFIN with L_PI to DRN
     - pa_on, bias feed and DC block ideal
   * - off PA
     - one-port at DRN
     - pa_off
   * - off LNA
     - one-port at IN, small signal; large-signal input impedance and device
       swings for the stress
     - lna_off
   * - network MIMs
     - five-port of the drawn palna_net closed by the plate resistances and
       reduced to a pi at P, A and N
     - net_y on the extraction
   * - coils
     - series R and L, R fixed at its 2.44 GHz value
     - models/palna_network.spice, models/coil.spice
   * - route loads
     - 30 fF at ANT, N, P, IN and RFOUT
     - palna_frontend
   * - amplifier
     - output amplitude against drive (Rapp form with a class-AB expansion
       term) and supply current against output
     - the 16 plateaus of the pa bench into the network's drain load

Passive elements and the off amplifiers carry the thermal noise of their
real part at the corner temperature. The P to N coupling of the network
(under 1 fF) is left out, and so is most of the package: of the model's
block benches only pa carries bonds (on VSS and VSSPA), while lna_on,
lna_off, pa_on, pa_off and net_y carry none, and the rx deck that the model
is compared with carries them all. The transmit curve takes the pa bench's drain load (the tt
termination) at every corner, and its PAE counts the PA supply and the
100 uA reference only, whereas the tx bench counts every supply.

The command bench `model` of palna.toml runs lna_on, lna_off, pa_on,
pa_off, pa and net_y, then the rx deck of the whole front end, at the run's
corner through signoff's header and netlist, and prints the difference of
the two receive NFs at 2.44 GHz. `make model` runs the same benches at the
five corners and at nine coil Q values (every coil of the benches and of the
network takes the Q, through coil_q of the coil model), with the rx and tx
decks for the transistor points, and writes the tables in build/model that
the datasheet plots; `make model-band`, `make model-compression` and
`make model-coil-q` run one part each.

The model's failures and their fixes are listed below; figures are from
`python3 -m palna.spice` or `make model` on the merged extractions, at tt
unless the row names another corner.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 28 28

   * - No.
     - Block
     - Failure
     - Cause
     - Fix
   * - D42
     - model, lna_on
     - The model's receive gain peaked at 2.54 GHz (17.4 dB) where the
       transistors' peaked at 2.40 GHz (16.7 dB), 2.9 dB apart at 2.30 GHz
       and 3.2 dB at 2.60 GHz; S11 was 2 to 3.6 dB apart above 2.45 GHz. The
       NF agreed within 0.14 dB.
     - lna_on has no route loads on DRN and LD. In the front end those
       40 fF pull the LNA's output tank about 6 % low.
     - A fourth copy in lna_on with the route loads gives the model's band
       S-parameters; the optimiser's copies are unchanged and the network
       rebuilt byte for byte. Gain now within 0.16 dB and S11 within 0.6 dB
       from 2.30 to 2.60 GHz.
   * - D43
     - pa_on
     - The coil-Q sweep stopped at ff_hot, Q = 7: "Timestep too small" at
       0.14 ps in the idle-current transient (Q of 6.9 and 7.1 ran).
     - The 20 ns transient only averaged a DC current, and its first step
       failed on this one set of values.
     - Idle current from the operating point: 4.961 mA at tt, the value the
       transient averaged.
   * - D44
     - rx bench
     - Once the noise ran over the model's band, `setplot noise1` found no
       plot.
     - After two ac analyses ngspice names the spectrum noise2.
     - The spectrum is taken as the plot before the integrated one
       (`setplot previous`). rx.nf_db at tt is unchanged at 4.220 dB.

The model's fault swaps the A and N pins of palna_net in the top cell. The
first slip tried, L_G given L_R's value in the top cell (6.1 instead of
11.8 nH), moved the transistors' NF by 0.41 dB at tt, within the row's
0.5 dB, so the agreement row does not catch it (`signoff sim
signoff/palna.toml model --corner tt` with the slip applied to the working
tree). The pin swap gave 0.45 to 0.90 dB over the five corners, three of them
outside the row, in the faults check of `signoff run signoff/palna.toml
--only faults` on 2026-12-21.

4. Failures and fixes in the package
------------------------------------

The failures below were met while the front end was put in its package
(architecture section 2 bonds on every supply and ground pin, the PA's AC
grounds on VSSPA) and made to withstand a 3:1 VSWR antenna. Every figure is
from the merged extraction of the drawn blocks, by `signoff sim
signoff/CONFIG.toml BENCH --corner CORNER` on 2026-12-21, at tt unless the
row names another corner. Where a row says "copy", the figure came from the
same deck and netlist run by `python3 -m palna.spice` with one value changed.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 28 28

   * - No.
     - Block
     - Failure
     - Cause
     - Fix
   * - D45
     - palna_pa
     - In the package the transmit mu fell to 0.855 at 6.67 GHz at ff_cold,
       and to 0.719 at 5.94 GHz with one VSSPA bond lost (stability bench).
     - The cascode-gate bypass and the input device's source return through
       the VSSPA bonds, which the drain current also crosses, so the cascode
       is a common-gate stage with an inductive gate. The input is nearly
       lossless above 5 GHz, and VSS and VSSPA ring against each other
       through their bonds near 6 GHz.
     - 3.4 ohm in series with the cascode-gate bypass, the drain damping
       branch raised to 0.46 pF, a 0.13 pF and 100 ohm high-pass load at IN,
       and a 2 ohm tie from VSS to VSSPA: transmit mu at least 1.015 at the
       five corners and 1.0156 with one bond of either net lost (ff_cold).
   * - D46
     - palna_pa
     - With the 0.46 pF damping branch on a fixed 71 ohm resistor the receive
       NF at ss_hot rose from 5.23 to 6.06 dB (rx bench).
     - In receive the off PA's drain loads the antenna through C_T, and the
       branch was there in both modes.
     - The branch resistor is a two-finger g5v0d10v5 switch gated by VCAS,
       so the branch is there in transmit only: NF 5.15 dB at ss_hot on the
       LNA of that time.
   * - D47
     - palna_pa
     - Damping by resistors alone left pa.p1db_dbm at 10.005 dBm at ss_hot
       (pa bench) for a transmit mu of 1.004 with one bond lost.
     - Every damping element at the drain or the cascode gate costs output
       power at the slowest corner.
     - Part of the damping moved to the input (the high-pass load, which
       costs gain but no P1dB) and to the switched drain branch: 10.50 dBm.
   * - D48
     - palna_pa
     - A 0.9 pF drain branch through a four-finger switch gave a transmit PAE
       of 14.98 % at ff_hot (tx bench, copy).
     - The branch draws about 6 mS at the carrier in transmit.
     - 0.46 pF through two fingers: 16.1 % on the network and plateaus of
       that time, 16.9 % in the final design.
   * - D49
     - palna_pa layout
     - met2.3b and m2.3ab errors beside the source strap once the input
       row's tap ring left it for its own VSS pin.
     - The 3.8 um tall tap strip counted as wide metal, 0.2 um from the
       strap.
     - The strip drawn 2.8 um tall.
   * - D50
     - front end
     - Receive mu 1.029 at 39.7 GHz at ss_cold over the wider sweep in the
       package (stability bench), under the project's 1.03.
     - The sweep now ends at 40 GHz, and mu still falls there. The two
       ground nets ringing through their bonds took the rest.
     - The ground tie of D45: 1.033, and 1.036 in the final design.
   * - D51
     - palna_lna
     - Into a 3:1 VSWR antenna at 45 degrees the off input device's peak Vgs
       reached 2.54 V (vswr bench, VSS bonds only).
     - The off branch resonates on the gate's own 0.17 pF and Cex, and the
       branch current of about V_A / (omega L_R) drives the gate to 1.57
       times the antenna voltage.
     - XMSW (12 x 4 um) closes C_SW (0.8 pF) across the gate in transmit
       only, Cex is removed and the network is optimised again with the new
       off branch: 0.784 V at tt and 0.831 V at worst over eight phases and
       five corners. The receive NF fell from 4.22 to 3.40 dB, because the
       inverter no longer has to hold the gate swing down.
   * - D52
     - palna_lna
     - The output tank fell from 2.397 to 2.361 GHz (3.2 % low) once the
       network's source at N moved and the lna bench was packaged.
     - The drain sees the input network through the cascode, and the ground
       bonds sit in the tank's return.
     - C_OUT 7.85 um: 2.393 GHz.
   * - D53
     - frontend bench
     - The transmit burst read 0.089 dB (tt) and 0.375 dB (ss_cold) below
       tx.pout_dbm at the same drive.
     - Its 140 ns burst ends before the PA bias has settled under drive, with
       a time constant of 21 ns at tt and 27 ns at ss.
     - The burst length is a deck parameter. With 440 ns the two agree within
       0.001 dB (section 5.5). CI keeps the 140 ns burst, which only times
       the mode edges and reads the receive gain after it.
   * - D54
     - frontend bench
     - `signoff sim ... --at drive_dbm=` was refused ("never uses
       {drive_dbm}").
     - The deck used drive_dbm only inside another .param.
     - The drive amplitude is written with drive_dbm in the source itself.

The ground tie of D45 lets the VSS bonds carry about 40 % of the PA's
return current at the carrier, estimated from the bond impedances. In
transmit the LNA is off, and the tx and vswr rows hold its device voltages
with the tie in place. The high-pass load at IN costs 1.9 dB of PA gain at
ss_hot, which raises the drive for 8 dBm and is counted in the PAE.

5. Runs outside CI
------------------

The checks below are kept out of CI. All of them simulate the drawn blocks
from their merged extractions.

5.1 Crossings
~~~~~~~~~~~~~

The five corners move process, supply, temperature and the passives
together, so each block's own bench was run at the three crossings of the
ranges by `make crossings` (`python3 -m palna.crossings`), with the block
benches in the package. The table below gives its output of 2026-12-21 on
the final design against the locked row of each block.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16

   * - Figure
     - ss, 85 C, 1.62 V, R and C low
     - ff, 85 C, 1.62 V, R and C low
     - ff, -40 C, 1.98 V, R and C high
     - Limit
   * - lna.gain_db
     - 21.80
     - 18.48
     - 19.90
     - at least 15
   * - pa.p1db_dbm
     - 10.58
     - 11.62
     - 13.90
     - at least 10
   * - bias.settle_max_ns
     - 56.5
     - 49.6
     - 62.9
     - at most 100
   * - network.stress_peak_v
     - 1.499
     - 1.493
     - 1.825
     - at most 1.98

Every block works and meets its row at the crossings, so no crossing was
added as a row. The PA's P1dB has 0.58 dB of margin at ss, 85 C with R and
C low, after the damping of D45 to D47. In the first run of the drawn core,
before the weak divider of D40, the bias settling read 97.9 and 97.8 ns at
the two crossings with R and C low, where the LNA's cascode gate was still
returning charge when the strong divider let go.

5.2 Ring-down and transmit stress
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make stress` runs the undriven front end in each mode and the transmit
bench at 0.5 dB more drive, by `signoff sim` at the corner named, in the
package. The table below gives its run of 2026-12-21 on the final design.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Run
     - Corner
     - Result
   * - Undriven 200 ns transient in receive, kicked by 1 mA for 50 ps at
       ANT and RFIN
     - ff_cold
     - RFOUT swings 34.7 mV just after the kick and 7.4e-8 mV peak to peak
       over the last 100 ns: it rings down.
   * - The same in transmit
     - ff_cold
     - PA drain 1.0e-4 mV and ANT 1.0e-6 mV peak to peak over the last
       100 ns.
   * - Transmit stress at 0.5 dB more drive (top plateau 9.76 dBm out)
     - ff_hot
     - Off-LNA peak Vgs 0.47 V, Vgd 1.80 V, off-LNA supply current 2.3 uA.
   * - The same
     - ff_cold
     - Top plateau 9.63 dBm; peak Vgs 0.46 V, Vgd 1.79 V, 1.0 uA.

5.3 Ground inductance
~~~~~~~~~~~~~~~~~~~~~

`make stress` sweeps the bond inductance of each ground net in the stability
bench at ff_cold and ff_hot, one net at a time with the other at its two
nominal bonds (0.125 nH a net). The transmit mu must stay at least 1 up to
0.25 nH a net, where one of the net's two bonds is lost. The table below
gives the transmit mu and the frequency of its minimum in the run of
2026-12-21. Up to 0.375 nH the minimum is the passive floor 1/|S22| at the
low end of the sweep; above it a minimum near 5 to 7.5 GHz takes over. The
receive mu stays between 1.049 and 1.068 at every step, lowest at 39.7 GHz.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Net inductance (nH)
     - ff_cold, VSS swept
     - ff_cold, VSSPA swept
     - ff_hot, VSS swept
     - ff_hot, VSSPA swept
   * - 0
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.0625
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.125
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.1875
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.25
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.3125
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.375
     - 1.0157 at 0.05 GHz
     - 1.0157 at 0.05 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.4375
     - 1.0154 at 7.48 GHz
     - 1.0132 at 5.30 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz
   * - 0.5
     - 1.0139 at 7.48 GHz
     - 1.0109 at 5.30 GHz
     - 1.0152 at 0.05 GHz
     - 1.0152 at 0.05 GHz

5.4 Antenna mismatch
~~~~~~~~~~~~~~~~~~~~

The vswr bench drives the front end in transmit at the tx bench's drive for
8 dBm into 50 ohm and 1 dB more, each for 88 ns, into a 3:1 VSWR antenna
(|Gamma| of 0.5) realised at the carrier as a resistor in parallel with an
inductor or a capacitor. `make stress` runs all eight phases at the five
corners (40 runs), and CI runs 0 and 45 degrees. The table below gives the
worst of the five corners at each phase, from the run of 2026-12-21 on the
final design with the fast stop and the lowered transmit level (`signoff sim
signoff/palna.toml vswr --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0
--at vswr_phase_deg=0,45,90,135,180,225,270,315`). The off-LNA pair is XM1
and XM2. Every LNA device covers each thin-oxide device of palna_lna, and the
PA switches are the g5v0d10v5 stop switch, its drivers and XSW, held like
the cascode to the 5.0 V gate of their name. The pair's Vgd
is mostly the DC between VDD and the cascode gate (1.78 V at ff) and peaks
at 315 degrees. Every figure is inside its rating at every phase and corner.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 9 9 12

   * - Peak (V)
     - 0 deg
     - 45 deg
     - 90 deg
     - 135 deg
     - 180 deg
     - 225 deg
     - 270 deg
     - 315 deg
     - Limit
   * - Off-LNA pair Vgs
     - 0.783
     - 0.842
     - 0.674
     - 0.379
     - 0.244
     - 0.346
     - 0.530
     - 0.689
     - 1.98
   * - Off-LNA pair Vgd
     - 1.825
     - 1.809
     - 1.774
     - 1.786
     - 1.797
     - 1.808
     - 1.819
     - 1.826
     - 1.98
   * - Every LNA device Vgs
     - 1.763
     - 1.762
     - 1.763
     - 1.764
     - 1.764
     - 1.764
     - 1.764
     - 1.764
     - 1.98
   * - Every LNA device Vgd
     - 1.825
     - 1.834
     - 1.812
     - 1.786
     - 1.797
     - 1.808
     - 1.819
     - 1.826
     - 1.98
   * - PA input Vds
     - 1.246
     - 1.234
     - 1.172
     - 1.128
     - 1.162
     - 1.189
     - 1.216
     - 1.237
     - 1.98
   * - PA input Vgd
     - 1.147
     - 1.184
     - 1.156
     - 1.123
     - 1.103
     - 1.097
     - 1.104
     - 1.121
     - 1.98
   * - PA cascode Vds
     - 2.175
     - 2.345
     - 2.198
     - 1.605
     - 1.329
     - 1.582
     - 1.868
     - 2.026
     - 10.5
   * - PA cascode Vgs
     - 1.465
     - 1.484
     - 1.390
     - 1.346
     - 1.336
     - 1.327
     - 1.324
     - 1.380
     - 5
   * - PA cascode Vgd
     - 1.372
     - 1.399
     - 1.178
     - 0.875
     - 0.705
     - 0.889
     - 1.112
     - 1.270
     - 5
   * - PA switches Vgs
     - 2.097
     - 2.116
     - 2.098
     - 2.055
     - 2.020
     - 2.032
     - 2.052
     - 2.073
     - 5
   * - PA switches Vgd
     - 2.769
     - 2.623
     - 2.428
     - 2.364
     - 2.334
     - 2.464
     - 2.606
     - 2.722
     - 5

5.5 Transmit plateaus against a settled burst
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tx bench's plateaus last 88 ns, over three times the PA gate bias time
constant. That constant was taken on the extracted front end in transmit
from an .ac current into the PA gate node (20.8 ns at tt, 26.7 ns at
ss_cold, 27.0 ns at ss_hot) and checked by an exponential fit to the
period-averaged gate voltage after a drive step. The frontend bench was run
once with a 440 ns burst at the drive of the tx bench's top plateau
(8 dBm - G + 1 dB, G from the tx run), by `signoff sim signoff/palna.toml
frontend --corner C --at drive_dbm=D --at burst_ns=440` on 2026-12-21. The
table below compares the two.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 16

   * - Corner
     - Drive (dBm)
     - tx.pout_dbm (dBm)
     - frontend.tx_pout_dbm (dBm)
     - Difference (dB)
   * - tt
     - -1.669
     - 10.101
     - 10.101
     - 0.000
   * - ss_cold
     - -1.428
     - 9.929
     - 9.930
     - 0.001

On the final design the 12 ns plateaus of before would have read the
compression at ss_cold as -1.28 dB and the PAE as 22.90 %, against -1.32 dB
and 22.81 % with 88 ns (tx bench on a copy with the old plateaus).

The frontend bench of CI now drives the same top-plateau drive for 160 ns of
MODE (the carrier starting 30 ns earlier) and takes the settled amplitude
from the burst's last 5 ns. In the clean-clone run of 2026-12-21 on the
final design it read 10.057 dBm at tt and 9.830 dBm at ss_cold, against
tx.pout_dbm of 10.052 and 9.867 dBm at the same drive (the same .ac gain,
10.660 and 10.405 dB): 0.004 dB over and 0.037 dB under. frontend_turn_on
is timed against that amplitude.

5.6 Carrier across the mode edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frontend bench's carrier, at the drive of the tx bench's top plateau,
starts 30 ns before the transmit edge, and `make stress` ends it 0, 10 and
30 ns after the receive edge at the five corners (15 runs, `signoff sim
signoff/palna.toml frontend --corner tt,ss_hot,ss_cold,ff_hot,ff_cold
--samples 0 --at carrier_lead_ns=30 --at carrier_lag_ns=0,10,30` on
2026-12-21, extracted layout of the final design). CI runs the same with the
carrier ending 100 ns after the edge. The table below gives the worst of the
three endings at each corner. Every figure of the table is inside its
rating in every run. These runs came before the bias block's release delay
was probed (D68). The largest LNA figures at ff are the inverter XMTXN and XMTXP in
receive, whose gate sits at VDD (VCAS_LNA) with the source at VSS, so they
read the die supply less its drop.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 12

   * - Peak (V)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Limit
   * - LNA devices, Vgs
     - 1.791
     - 1.615
     - 1.619
     - 1.962
     - 1.966
     - 1.98
   * - LNA devices, Vgd
     - 1.792
     - 1.618
     - 1.622
     - 1.965
     - 1.968
     - 1.98
   * - PA input, Vgs
     - 1.242
     - 1.359
     - 1.315
     - 1.134
     - 1.071
     - 1.98
   * - PA input, Vgd
     - 1.195
     - 1.300
     - 1.244
     - 1.085
     - 1.032
     - 1.98
   * - PA switches, Vgs
     - 1.880
     - 1.701
     - 1.696
     - 2.055
     - 2.043
     - 5.0
   * - PA switches, Vgd
     - 2.461
     - 2.185
     - 2.196
     - 2.590
     - 2.537
     - 5.0

The receive gain after the carrier was at least 16.02 dB (ff_hot) and the
recovery from the receive edge the same in each run as in CI's row with the
carrier ending on the edge (86.9 ns at ss_cold, the slowest). The LNA's
cascode Vgd, which reached 2.58 V at ff_hot with a late carrier before the
fast stop, is at most 1.803 V.

The receive edge was also run at ff_cold with each VSSPA bond at 0.5 nH (one
of the pair lost) and the carrier ending on the edge and 100 ns after it
(`signoff sim signoff/palna.toml frontend --corner ff_cold --samples 0 --at
l_vsspa_bond=0.5n --at carrier_lag_ns=0,100`). The bench reads the largest
tone at ANT from 4 to 20 GHz, off the carrier's harmonics, in windows of ten
carrier periods from 1 ns after the carrier ends. With the carrier ending on
the edge it is 0.35 mV in the first window, while the PA stops, and
0.03 uV at the end of the run; with the carrier ending 100 ns later it is
9.1 uV falling to 0.03 uV. Nothing grows above 4 GHz. In that call the
command line replaced the recovery row's own setting, so its row read
102.46 ns with the 100 ns carrier, which times the carrier itself (D66).
Among the 15 runs above, the tone rose from its first window by up to 11 dB
(to 29 uV at ff_cold with the carrier ending 10 ns after the edge), 20 to
30 ns after the carrier ended, while the LNA's lines settled, and it then
fell by 60 dB to the end of the run.

6. Run times
------------

Each bench was timed once at tt by `signoff sim signoff/CONFIG.toml BENCH
--corner tt --samples 0 -j 1` on an otherwise idle machine with 8 cores, one
ngspice thread a run. The table below gives the ngspice run on the merged
extractions of the drawn blocks, next to the first cut's schematic time and
the times that the flat extraction (one device a finger) gave while the
blocks were drawn. The whole call adds about 20 s of Magic extraction and
comparison to each.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 20

   * - Bench
     - Merged extraction (s)
     - Schematic, first cut (s)
     - Flat extraction (s)
   * - rx
     - 3.2
     - 3.6
     - 17 (PA flat, ss_hot)
   * - tx (five plateaus of 12 ns)
     - 48.2
     - 17.9 (four plateaus)
     - 117 (PA flat, ss_hot)
   * - tx (five plateaus of 88 ns, package)
     - 173 to 189, shared machine
     -
     -
   * - vswr (two plateaus of 88 ns, package)
     - 75 to 82, shared machine
     -
     -
   * - stability
     - 1.2
     - 2.1
     - 11 (PA flat)
   * - network
     - 2.2
     - 3.9
     -
   * - frontend (350 ns)
     - 99.0
     - 64.9 (450 ns)
     - 326 (PA flat, 450 ns), 272 (bias flat, 450 ns)
   * - lna
     - 0.4
     -
     -
   * - pa
     - 1.5
     -
     - 147 (28 plateaus), 76 (16 plateaus)
   * - bias
     - 14.0
     -
     -
   * - network (palna_net)
     - 3.3
     -
     -
   * - model (command bench)
     - 33
     -
     -

The tx and vswr times of the package were taken while other simulations
shared the machine, so they are an upper bound of an idle run.

The whole of .ci/run, from a clean clone beside a copy of the shared folder,
with an empty HOME and the Python environment installed from PyPI, took
11 min 2 s on 8 cores on 2026-12-20, with every block drawn. The set-up, unit
tests, layout and extraction took 1 min 50 s, the network rebuild (block
benches at three corners, the optimiser on eight workers) 1 min 36 s, the
sign-off run of palna.toml 4 min 50 s (its rows 242 s and the mode-swap fault
46 s), and the four block configurations 2 min 44 s together, of which the
bias block's DRC took 89 s on one core.

With the model bench (five corners) and its fault, the switching-time rows
and the datasheet's tests, .ci/run from a clean clone in the same way took
12 min 10 s on 8 cores on 2026-12-21. The sign-off run of palna.toml spent
305 s on its rows and 54 s on its two faults, and ended SIGNOFF PASS, as did
the four block configurations.

The same run on 2 cores (taskset -c 0,1) of the commit that added the 8-core
figure of 2026-12-20 took 19 min 51 s: set-up to extraction 1 min 20 s, the network rebuild
2 min 52 s, the sign-off run of palna.toml 12 min 40 s and the four block
configurations 2 min 59 s. Both runs of 2026-12-20 ended with SIGNOFF OPEN
for palna.toml (model_nf had no bench yet) and SIGNOFF PASS for each drawn
block. The 2-core run was not repeated with the model.

With the package, the 88 ns tx plateaus and the vswr rows, .ci/run (now
`make tt` and then `make test`) from a clean clone beside the shared folder,
with an empty HOME, took 21 min 13 s on 8 cores on 2026-12-21 (commit
da61c03). The sign-off run of palna.toml spent 684 s on its rows and 32 s on
its two faults, and every configuration ended SIGNOFF PASS.

The same run on 2 cores (taskset -c 0,1) of commit e34440a, which differs
from da61c03 in documents only, took 54 min 44 s: set-up and extraction
1 min, `make tt` 6 min 40 s (its tx run 4 min 30 s), the unit tests and the
network rebuild 1 min 54 s, the sign-off run of palna.toml 43 min 37 s (rows
2561 s, faults 55 s) and the four block configurations 1 min 32 s. Every
configuration ended SIGNOFF PASS.

With the mode-edge work (device probes in tx, vswr and frontend, a frontend
carrier across both edges with a second run a corner for the recovery row,
and the tx and vswr step at 5 ps), `.ci/run` builds the layout and its
extraction and then runs `make tt` beside `make test`, and the drawn blocks'
configurations run side by side once palna's has ended. From a clean clone
beside the shared folder, with an empty HOME, it took 18 min 56 s on 8 cores
on 2026-12-21 (commit 100f7d1): set-up 51 s, layout and extraction 40 s,
`make tt` 4 min 14 s alongside the unit tests (60 s) and the network rebuild,
the sign-off run of palna.toml 13 min 43 s (rows 777 s, faults 45 s) and the
four block configurations 73 s. Every configuration ended SIGNOFF PASS. The
same design, with the configurations one after another and `make tt` before
`make test`, took 21 min 22 s.

The same commit on 2 cores (taskset -c 0,1) took 55 min 30 s, while a
run of a later commit held the other six cores for its first 41 minutes:
set-up 45 s, layout and extraction 38 s, `make tt` 7 min 42 s alongside the
unit tests and the network rebuild, the sign-off run of palna.toml 44 min
18 s (rows 2569 s, faults 88 s) and the four block configurations 2 min
32 s, every configuration SIGNOFF PASS. Its decks' analysis CPU time summed
to 5589 s.

That later commit (b81872a), which adds the probes of the bias block's
release delay and their six rows, took 23 min 55 s on the six cores left
(taskset -c 2-7). Its palna run ended SIGNOFF OPEN with only those rows
open, as signoff/pending lists them, and the four blocks SIGNOFF PASS.
Commit d389abd, which differs from it in documents only, took 19 min 50 s
on all 8 cores with the same verdicts and the same values.csv files.

The decks print ngspice's own analysis CPU time (`rusage time`). Summed by
bench over that run, with eight runs sharing the machine, it is given in the
table below. The model and network benches print none, and are left out.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20

   * - Bench
     - Runs
     - ngspice CPU (s)
   * - tx (rows)
     - 15
     - 3019
   * - frontend (rows)
     - 10
     - 1504
   * - vswr (rows)
     - 10
     - 761
   * - rx (rows)
     - 25
     - 122
   * - stability (rows)
     - 5
     - 3
   * - tx, frontend, rx, stability (`make tt`)
     - 5
     - 550
   * - all
     - 70
     - 5961


The tx and vswr transients once ran at a 2 ps step. Their step is now a deck
parameter (step_ps, 5 ps), set by the convergence check below: the tx bench
at 2 ps and at 5 ps at tt and ss_cold, by `signoff sim signoff/palna.toml tx
--corner C --samples 0 -j 1` with and without `--at step_ps=2` on
2026-12-21, on the design before the fast stop and the lowered transmit
level. The allowance was 0.05 dB and 0.2
points of PAE. The plateau timing stays at 88 ns a plateau with its figures
from the last 4.8 ns, as architecture section 6 requires. CPU time is that
of each ngspice run on a machine shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, 2 ps
     - tt, 5 ps
     - ss_cold, 2 ps
     - ss_cold, 5 ps
   * - tx.pout_dbm
     - 10.1012
     - 10.0882
     - 9.9291
     - 9.9168
   * - tx.compression_db
     - -1.1174
     - -1.1039
     - -1.3182
     - -1.2984
   * - tx.pae_pct
     - 19.5965
     - 19.5774
     - 22.8067
     - 22.7844
   * - LNA pair Vgs / Vgd (V)
     - 0.4392 / 1.6315
     - 0.4383 / 1.6314
     - 0.4012 / 1.4639
     - 0.4003 / 1.4638
   * - Every LNA device Vgs / Vgd (V)
     - 1.8098 / 1.8993
     - 1.8098 / 1.8992
     - 1.6294 / 1.7219
     - 1.6294 / 1.7218
   * - ngspice CPU (s)
     - 334.7
     - 138.0
     - 290.7
     - 124.5

The largest moves are 0.020 dB (compression at ss_cold) and 0.022 points of
PAE, for about 41 % of the CPU time.

7. Failures and fixes at the mode edges
---------------------------------------

The failures below were met while the front end was made safe across its
MODE edges: the PA stopped before the LNA returns, every thin-oxide device
of palna_lna held inside 1.98 V, and the carrier free to overlap either
edge. Every figure is from the merged extraction of the drawn blocks in the
package, by `signoff sim signoff/CONFIG.toml BENCH --corner CORNER` on
2026-12-21, unless the row says "copy" (the same deck on an edited merged
netlist through `python3 -m palna.spice`, not a figure of record) or names
a scratch deck (a copy of a committed bench with the change the row gives).

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 28 28

   * - No.
     - Block
     - Failure
     - Cause
     - Fix
   * - D55
     - front end
     - With the carrier at the top plateau's drive lasting 10 or 30 ns past
       the fall of MODE, the LNA's cascode saw Vgd -2.58 V and Vds 2.73 V at
       ff_hot (scratch frontend deck).
     - The receive enable followed the transmit enable by one gate, so the
       gate shunt opened within a few ns while the PA's cascode gate fell
       through its 0.54 kohm feed and 21.6 pF bypass with 12.6 ns. The
       antenna still swung 1.1 V when the LNA returned.
     - A fast stop in palna_pa (XMSTOP, 32 x 10 / 0.5 um g5v0d10v5, on the
       cascode gate) and a release delay in palna_bias (XRREL and XCREL,
       10 kohm and 0.5 pF, squared by two inverters into the receive
       enable). The carrier is 20 dB down 2.57 ns (ff_hot) to 4.59 ns
       (ss_cold) after MODE, against 6.93 to 8.74 ns before, and the gate
       shunt opens 5.8 to 12.0 ns after the cascode gate is below 0.3 V
       (bias bench).
   * - D56
     - palna_pa
     - With XSW off and the PA biased, the transmit mu was 0.946 at
       4.72 GHz at ff_cold with one VSSPA bond lost, and stayed below 1 for
       every cascode gate level down to about 1.25 V (scratch stability
       deck with VCAS and the cascode gate held at fixed levels).
     - XSW's gate was VCAS, which the bias block pulls down at once on the
       receive edge, while the cascode conducted for another 12 ns.
     - XSW's gate on the cascode gate, so the damping branch lasts exactly
       as long as the cascode conducts: transmit mu at least 1.0157 at
       every level from 0 to 1.98 V, nominal bonds and one bond lost. It
       costs 0.037 dB of P1dB at ss_hot (10.458 dBm, pa bench).
   * - D57
     - palna_pa
     - A first stop with a 2 x 10 um pfet inverter and a 16-finger switch
       took 5.04 ns to bring the carrier 20 dB down at ss_cold (copy).
     - The thick-oxide pfet has under 0.7 V of overdrive at 1.62 V.
     - Ten pfet fingers and 32 switch fingers: 3.67 ns (copy), 4.59 ns in
       the final design with its gate coupling.
   * - D58
     - palna_pa
     - With XMSTOP driven straight from the inverter, the receive NF at
       ss_hot read 3.981 dB, against 3.998 dB with the switch removed and
       3.994 dB with a 30 ohm resistor in its place (rx bench, copies).
     - A closed g5v0d10v5 switch has negative thermal noise in the kit's
       model (Tool notes for this machine, section 3).
     - XMSTOP's gate is coupled through XCSTOP (7.6 pF) with XRSTOP
       (about 4 kohm) to VSSPA, so the switch closes for a pulse of 14 to
       16 ns above 1 V after the edge and is open in steady receive, where
       XRC holds the cascode gate at VCAS: 3.9935 dB.
   * - D59
     - palna_pa
     - With the coupled gate alone, a 70 ns burst at ss_cold ended with a
       pulse of only 0.89 V and 8.37 ns to 20 dB down.
     - The inverter's falling edge at the transmit edge left the coupled
       gate at -0.9 V, and XRSTOP had not recharged it.
     - XMRESET (10 / 0.5 um g5v0d10v5, gate on VCAS) holds the gate at
       VSSPA in transmit.
   * - D60
     - palna_pa
     - With a 5 um XMSTOPN the pulse after a 70 ns burst peaked at 1.19 to
       1.23 V, and `stop` had only fallen to 0.17 V at the receive edge.
     - The 7.6 pF coupling MIM is a heavy load for the inverter's
       pull-down.
     - 10 um: the pulse peaks at 1.37 V at ss_cold and the stop takes
       4.23 ns after a 70 ns burst.
   * - D61
     - palna_pa layout
     - Magic's rules flagged via4 over the coupling MIM's contacts ("Can't
       overlap those layers").
     - via4 may not sit on the MIM contact.
     - The top plates are joined on metal5 through metal4 tabs beyond the
       plates' upper edge.
   * - D62
     - palna_lna
     - In transmit at ff_hot XMSW's Vgd peaked at 2.08 V, and 2.14 V into
       a 3:1 VSWR antenna at 45 degrees; XMHOLD and XMHOLDM reached 1.99 V
       (tx and vswr scratch decks with every device probed).
     - Every gate on `transmit` sat at VDD while its drain or source sat
       near VSS, and VDD and VSS ripple against each other in transmit,
       so at 1.98 V there was no room at all.
     - The `transmit` node is driven to 0.86 VDD by XMTXP (now 8 um) into a
       divider, XRTXUP (3.35 kohm) over XRTXDN (23.0 kohm), which draws
       current only while VCAS_LNA is low, and XMSW has 16 fingers (14 ohm
       at tt, 21 ohm at ss_hot). Worst device 1.832 V (XMSW Vgd, vswr
       45 degrees, ff_hot). The options are compared in the table below.
   * - D63
     - palna_lna
     - A divider of 1.41 x 4 um over 0.69 x 24 um set 0.857 to 0.878 VDD
       over the corners and drew about 150 uA (copy).
     - The 2 um pull-up's on-resistance was comparable to the upper
       resistor.
     - An 8 um pull-up and twice the resistance: 0.851 to 0.859 VDD.
   * - D64
     - palna_lna
     - With both resistors 0.69 um wide the level came out at 0.84 VDD.
     - Each resistor carries its end resistance (525 ohm at tt) once, not
       in proportion to its length.
     - XRTXDN drawn as a 6 um snake of eight folds (47.73 um).
   * - D65
     - frontend bench
     - A 122 ns burst read over its last 10 ns ended 0.274 dB below
       tx.pout_dbm at ss_cold (9.643 against 9.917 dBm).
     - The PA starts from off and VB_PA settles inside palna_bias too, so
       three gate time constants after the enable were not enough (R32
       again).
     - A 160 ns burst read over its last 5 ns: 0.038 dB short at ss_cold,
       0.004 dB over at tt.
   * - D66
     - frontend bench
     - With the carrier lasting 100 ns past the receive edge,
       frontend_recovery read 102.46 ns at tt.
     - The carrier leaks through the off PA to RFOUT at the receive tone's
       frequency and lifts its amplitude by several dB until it ends, so
       the row timed the carrier itself.
     - frontend_recovery runs with the carrier ending on the edge
       (carrier_lag_ns = 0, one more frontend run a corner); the stress
       rows keep the 100 ns lag.
   * - D67
     - palna_bias
     - bias_lna_off read 44.5 ns at ff_cold against 5 ns once the release
       delay was drawn (signoff run of palna_bias).
     - When the strong divider's window closed, the LNA cascode line dipped
       52 mV below its transmit level, past the row's 50 mV band. The dip
       was just under the band before and moved with the new routing.
     - A fifth 1 pF unit on the line (XCCASLNA): 40 mV, and the row reads
       1.3 ns at ff_cold.
   * - D68
     - palna_bias
     - Once probed, the receive release delay (XMRELUP to XMRELP2) and the
       receive-enable gates that it drives (XMRENN2, XMRENP2) read up to
       1.983 V in transmit at ff (tx and vswr benches) and 2.057 V across
       XMRELN2 and XMRELP2 at a mode edge at ff_hot (frontend bench),
       against 1.98 V (clean-clone run of 2026-12-21).
     - These are logic gates on VDD. At ff the supply pin is at 1.98 V, the
       die supply ripples up to 1.983 V in transmit and 1.996 V when the
       strong divider lets go, and at a fast edge release_bar rose 36 mV
       above VDD while tx_late fell 44 mV below VSS for under 1 ns. The
       other devices of palna_bias are not held to 1.98 V by any row, and
       one of them fails for another cause: the transmit hold driver
       XMHOLDP exceeds 1.98 V gate-drain briefly at every transmit edge at
       every corner, tt included, because the drawn route of weak_leg
       couples its drain, hold_drive, below VSS while its gate is still at
       VDD.
     - None yet, for either. The rows stay in signoff/pending with these
       figures. Slower logic edges would take off the overshoot, but not
       the die supply's own ripple above the pin.
The table below compares the ways of keeping the gate shunt inside 1.98 V,
with the receive figures at tt and ss_hot, the transmit PAE at ff_hot and
the worst thin-oxide device left, each on the network of that time. Option
A is a figure of record on the extracted layout; A12, B and C are copies.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 12 12 22

   * - Option
     - NF tt / ss_hot (dB)
     - S11 tt (dB)
     - PAE ff_hot
     - Area
     - Worst device left
   * - Gate at VDD, 12 fingers (before)
     - 3.399 / 3.997
     - -9.83
     - 16.90 %
     -
     - XMSW Vgd 2.081 V, holds 1.992 V
   * - A: 0.86 VDD, 16 fingers (drawn)
     - 3.429 / 4.046
     - -9.39
     - 16.87 %
     - +157 um2
     - XMSW Vgd 1.832 V
   * - A12: 0.86 VDD, 12 fingers
     - 3.404 / 4.004
     - -9.78
     - 16.78 %
     - +145 um2
     - XMSW Vgd 1.811 V
   * - B: g5v0d10v5 switch, 24 x 10 / 0.5 um, gate at VDD
     - 3.848 / 4.666
     - -6.95
     - 16.91 %
     - switch 264 against 44 um2
     - holds 2.004 V
   * - C: 24 fingers, gate at VDD
     - 3.485 / 4.139
     - -8.75
     - 17.08 %
     - about +34 um2
     - XMSW Vgd 2.032 V, holds 1.992 V

A return for C_SW on a bypassed node above ground was not simulated. Like B
and C it leaves the hold devices at VDD plus ripple. Option A's four extra
fingers over A12 cost 0.025 dB (tt) and 0.042 dB (ss_hot) of NF and gain
0.1 point of PAE, which has the smaller margin. The divider draws 67 uA at
tt and 84 uA at ff_hot from VDD whenever VCAS_LNA is low, over the 50 uA
that the architecture budgets for the off LNA in transmit. That is at most
0.17 mW against about 30 mW of transmit DC power, and the PAE counts it.
The row tx_lna_current measures the drain branch only and does not see it.
The sleep state, not built yet, must switch the divider off.
