.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their fixes
.. ----------------------------------------------------------------------------

PALNA front end design review
=============================

1. Findings
-----------

The plan was read by reviewers with no part in it, who worked concrete cases
through it by hand. Every finding below was fixed in the plan before design
started, and no requirement was eased. The table gives each failing case, its
severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Receive at any corner: the LNA gate saw the grounded antenna through
       L_R and L_G (60 to 90 ohm against a 10 to 20 kohm bias resistor), so it
       sat near 0 V and the LNA drew no current while DC power read low.
     - blocker
     - Series DC-block MIM C_B inside palna_lna with the bias resistor behind
       it, an optimiser variable with its plate resistance. Gate bias time
       constant at most 20 ns.
     - rx bench keeps ANT DC-returned through 50 ohm and prints rx.lna_ma, held
       to 2.4 mA within 10 % by a row of the project's configuration; the
       frontend bench reads receive gain 100 ns after MODE falls.
   * - R2
     - tt at 8 dBm: with only L_R and C_A, the receive resonance fixed the
       transmit reactance of the off-LNA branch, which shunted about 20 mS at
       the antenna (2.7 to 3.0 dB) and drove the gate to about 4 V.
     - blocker
     - Shunt MIM C_N at N, so that C_A, L_R and C_N form a lumped quarter-wave
       inverter. The optimiser compares this with the plain L-section and keeps
       a loss table for each.
     - The loss table of the network topologies (Losses of the network
       topologies, written by `make network`); the network bench, which holds
       the antenna at 9 dBm and prints the off-LNA branch's conductance, its
       share of the power and the gate voltages, with the stress held to
       1.98 V by rows of the project's configuration; the tx and rx benches.
   * - R3
     - ff_hot at 9 dBm: the off LNA's gate swung above threshold and, with the
       cascode gate at mid-rail, the stack conducted, with cascode Vgd of 2.0 to
       2.5 V.
     - blocker
     - LNA cascode gate held at about 0.2 V in transmit. The optimiser holds
       max(abs(Vgs), abs(Vgd)) of both LNA devices, DC included, to 1.75 V at
       9.5 dBm at both MIM corners, from a large-signal block bench.
     - tx bench prints tx.lna_vgs_peak_v, tx.lna_vgd_peak_v and tx.lna_ua at
       every corner; `make stress` runs it at 0.5 dB more drive at ff_hot and
       ff_cold (design notes, section 5.2).
   * - R4
     - ss_cold: the g5v0d10v5 cascode, sized at tt, saturated near 13 to 19 mA,
       and the plan's 80 to 100 ohm load left no room for its drain
       capacitance.
     - major
     - Load from the load line at ss_cold with the measured knee and the
       coil's DC drop (55 to 65 ohm); cascode sized at ss_cold; drain
       capacitance fed to the optimiser.
     - pa_dc block bench at ss_cold and the pa bench (pa.p1db_dbm) at every
       corner; tx bench at ss_cold and ss_hot; rx NF at ss_hot.
   * - R5
     - PAE and peak voltages read at 8.7 to 9 dBm, about 11 % high.
     - major
     - Stepped drive plateaus; compression and PAE interpolated to 8.0 dBm;
       peaks on the first plateau at or above 8.0 dBm.
     - tests/test_measure.py on synthetic plateaus in both drive orders.
   * - R6
     - ff_cold receive: the shared VDD bond closed a loop from the LNA output
       to the antenna through the off PA, with mu between 0.9 and 1.35.
     - major
     - Separate VDDPA pin and bond; damped decoupling of each rail; L_LD fed
       through its own RC branch; local cascode gate bypass.
     - stability bench at every corner in both modes; the undriven 200 ns
       transient in each mode at ff_cold by `make stress` (design notes,
       section 2).
   * - R7
     - ff_hot, burst on the mode edge: the PA switched on in under 1 ns while
       the LNA cascode line took up to 100 ns, so the input device saw about
       2.8 V of Vgd.
     - major
     - palna_bias orders the lines: LNA lines within 5 ns, PA enable at least
       20 ns later; PA released first on the receive edge.
     - frontend bench prints the peak Vgs and Vgd over the whole run, held to
       1.98 V by rows of the project's configuration.
   * - R8
     - After layout, flat extraction slows transients 10 to 15 times, beyond
       the CI budget.
     - major
     - Bench lengths set from extracted run times; frontend bench at most
       500 ns; the project's own extraction with merged fingers where needed.
     - Bench and CI times on the extracted blocks are in the design notes,
       section 6 (see R13).

2. Second review of the plan
----------------------------

A second reading of the plan and the specification gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ss_hot at 85 C: with the 50 ohm source resistor at the circuit's
       temperature, a true 6.2 dB NF reads 5.5 dB, and a model referred to
       290 K disagrees by 0.7 dB.
     - major
     - The source and load resistors of every noise bench are silent
       (noisy=0) and F = 1 + inoise^2 / (4 k 290 K R), so NF refers to a 290 K
       source at every corner. The optimiser's correlation matrices use the
       same T0.
     - tests/test_noise.py (known density, 290 K reference); rx bench.
   * - S2
     - ff_cold with class-AB gain expansion: no plateau lies below 8 dBm, so an
       unbracketed interpolation returned the first plateau's PAE, up to 1.2
       points high.
     - major
     - A fourth plateau 1.5 dB below the first, and the measurement fails
       unless two plateaus bracket 8.0 dBm. Under mismatch the drawn PA
       expanded by more than that, so a fifth plateau now stands 3 dB below
       (design note D41).
     - tests/test_measure.py (unbracketed plateaus must fail); tx bench.

3. Review of the layout plan
----------------------------

The plan for drawing, extraction, the drawn blocks' rows and CI time was read
once more, by a reviewer with no part in it, from the specification, the
plan, the locked limits and the first-cut netlists, by hand arithmetic on the
kit's models and Magic's rules. R9 was then confirmed by probing the bias
lines in the typical frontend run. Every fix below is in the drawn core, and
no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - ss_cold: the bias settling row was measured on a light stand-in
       load. With the amplifiers' own bias networks (about 8.7 pF on and
       behind VB_PA) the 100 uA reference needed about 145 ns, and VB_PA took
       112 ns at tt inside the front end.
     - blocker
     - palna_bias charges VB_PA from a boost mirror of the reference during
       a window after the PA enable (design notes D30 to D34, D40).
     - bias.settle_max_ns at five corners on the extracted palna_bias, loaded
       by the extracted amplifiers (signoff/palna_bias.toml), with rows of the
       project for the LNA lines (5 ns) and the PA enable (20 ns); the
       frontend bench prints frontend.tx_turn_on_ns and
       frontend.rx_recovery_ns.
   * - R10
     - ss_cold: the kit scales its corner threshold shift by the instance
       width, so the 96 um XM1 carried 3 to 4 % more current than its 4 um
       fingers will once extracted, 2.09 mA against the 2.16 mA floor.
     - major
     - Every matched device written one finger a instance with m and mult;
       the LNA current re-centred (design note D23).
     - rx.lna_tran_ma held to 2.4 mA within 5 % at five corners on the
       extraction by rows of the project (signoff/palna.toml).
   * - R11
     - ss_hot: the drawn cascode detunes the 16 nH output tank by 6 to 7 %,
       and lna.gain_db falls below 15 dB.
     - major
     - C_OUT and L_LD re-centred on the extraction; inner and route wire
       factors in palna_frontend (design note D26).
     - lna.gain_db at five corners on the extraction, and the tank
       resonance that the lna bench prints (lna.tank_ghz, 2.397 GHz at tt).
   * - R12
     - ss_hot, receive, 5 to 20 GHz: drawn strip coupling from DRN to MID
       reopens the loop of D20, with mu falling to about 1.0.
     - major
     - A 40 fF DRN to MID estimate before drawing, the output shunt lowered,
       drain and source metal of the cascode kept apart (design note D24).
     - stability.rx_mu_min at least 1.03 at five corners on the extraction,
       by a row of the project (signoff/palna.toml).
   * - R13
     - CI on flat extractions would take 30 to 50 minutes on 8 cores and
       95 to 150 on 2, and a merged extraction for sign-off alone would leave
       the optimiser tuning on another netlist.
     - major
     - Sign-off and the optimiser simulate one merged extraction (`make
       extract`, palna/extraction.py); the optimiser's block benches run in
       parallel; the frontend sequence is 350 ns.
     - The rebuilt check of signoff/palna.toml; the CI times in the design
       notes, section 6.

4. Review of the drawn and modelled front end
---------------------------------------------

The signed-off front end was read and run by two reviewers with no part in
it, one on the circuits, benches, extraction and layout, one on the model,
the datasheet and the sign-off. A further reading of the revised plan added
R25. The findings fixed so far are below. R15, R17, R18, R21, R23, R24 and
R26 to R28 (mirror matching, the model's transmit path and tests, sleep with
IBIAS open, the drawn top level and the load-pull) are not built yet and
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - ff_cold, transmit: with one 0.25 nH down-bond on VSS the transmit mu
       fell to 0.78 at 5.6 GHz, and every bench tied VSS straight to the
       bench ground.
     - major
     - The bonds of every supply and ground pin in every bench, one element
       a bond (models/package.spice), the PA's AC grounds on VSSPA and the
       transmit path damped near 6 GHz (design notes D45 to D50).
     - stability.tx_mu_min and rx_mu_min with the package at five corners;
       the ground inductance sweep of `make stress` (design notes, section
       5.3).
   * - R16
     - tt, 3:1 VSWR antenna at 45 degrees, drive for 8 dBm plus 1 dB: the off
       input device's peak Vgs reached 2.50 V, and four of eight phases
       exceeded 1.98 V.
     - major
     - A 0.8 pF MIM switched across the off LNA's gate in transmit, the
       gate-source MIM removed and the network optimised again (design note
       D51).
     - The vswr bench's project rows (off-LNA and PA device peaks) at 0 and
       45 degrees at five corners; all eight phases in `make stress` (design
       notes, section 5.4).
   * - R19
     - ss_cold: the tx plateaus settled for 7 ns against a PA bias time
       constant of about 14 ns, so compression and PAE at 8 dBm read up to
       0.4 dB optimistic.
     - major
     - The bias time constant measured on the extraction (21 ns at tt, 27 ns
       at ss); every tx and vswr plateau lasts 88 ns.
     - tests/test_benches.py (windows against three time constants);
       tx.pout_dbm against a 440 ns frontend burst at the same drive, within
       0.001 dB at tt and ss_cold (design notes, section 5.5).
   * - R20
     - Every corner: the receive mu was lowest at the last point of its
       0.05 to 20 GHz sweep and still falling.
     - minor
     - The stability sweep runs to 40 GHz. The datasheet states that the
       coil model has no self-resonance.
     - stability rows over 0.05 to 40 GHz at five corners.
   * - R22
     - palna.toml set as_printed on compression_db with no reason, and the
       README gave 13.68 dB where the run gave 13.6746 dB.
     - minor
     - A comment at each as_printed names its reason (the pa bench's gain
       expansion for compression_db); README figures are rounded once from
       values.csv.
     - Read again at this review.
   * - R25
     - ff_cold, VSSPA on two 0.25 nH bonds: with only the PA's source on
       VSSPA the drain current returned through both ground nets in series,
       the ground sweep had no pass criterion, and both grounds tapped the
       substrate, which Magic shorts.
     - major
     - Every AC ground of the PA on VSSPA (source, input return, bias and
       cascode-gate bypasses, drain damping, VDDPA decoupling), the PA's
       substrate taps on VSS, damping near 6 GHz, and transmit mu of at
       least 1 up to 0.25 nH a net as the sweep's criterion.
     - LVS of palna_pa and palna_bias with VSS and VSSPA apart; the sweep of
       `make stress` (design notes, section 5.3).

5. Review of the mode edges
---------------------------

The signed-off front end in its package was run again with more probes, the
carrier overlapping both MODE edges and every device of palna_lna measured.
The table below gives what was found and how each finding was fixed. The
probes that came with the fix of R29 found the bias block's release delay,
logic on VDD, above 1.98 V at ff (design note D68), and R33 is still open.
No fix has been tried for either; both stand in the pending row on the
release delay.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - ff_hot, the carrier at the top tx plateau's drive lasting 10 or 30 ns
       past the fall of MODE: the LNA's cascode saw Vgd -2.58 V and Vds
       2.73 V, its input device Vgs 1.43 V. The receive enable followed the
       transmit enable by one gate, while the PA's cascode gate fell with
       12.6 ns and its input gate with 13 to 27 ns.
     - blocker
     - The PA stops first: a g5v0d10v5 switch inside palna_pa pulls the
       cascode gate to VSSPA on the receive edge (XMSTOP, driven from VCAS
       through an inverter and a coupling MIM). palna_bias opens the LNA's
       gate shunt and returns its lines only after a release delay
       (XRREL, XCREL). The PA's new devices are thick oxide and are held to
       the 5.0 V gate of their name.
     - bias_pa_stop and bias_receive_order of palna_bias at five corners;
       the frontend rows on every LNA device, the PA input device, the PA's
       switches and the bias block's release delay, with the carrier 30 ns before the transmit edge and
       100 ns past the receive edge; `make stress` with the carrier ending
       0, 10 and 30 ns after the receive edge (design notes, section 5.6).
   * - R30
     - ff_hot, matched antenna, top plateau: XMSW's gate at VDD with its
       drain 0.1 V below ground gave Vgd 2.08 V, and 2.14 V into a 3:1 VSWR
       antenna at 45 degrees; XMHOLDM reached 2.00 V. Only XM1 and XM2 were
       probed.
     - major
     - The gate shunt and hold devices are driven to 0.86 VDD by a divider
       that draws current in transmit only, and XMSW has 16 fingers (design
       note D62 gives the options and their cost).
     - tx, vswr (0 and 45 degrees) and frontend rows on every thin-oxide
       device of palna_lna at five corners.
   * - R31
     - ff_cold, every receive edge: XSW's gate fell with VCAS while the
       cascode still conducted, a state with transmit mu 0.972 (0.946 with
       one VSSPA bond lost).
     - major
     - XSW's gate is on the cascode gate, so the damping branch stays while
       the cascode conducts, and the fast stop ends that state within a few
       ns.
     - Transmit mu at least 1.0157 at every cascode gate level from 0 to
       1.98 V with nominal bonds and one VSSPA bond lost (design note D56);
       the frontend run at ff_cold with one VSSPA bond lost in `make
       stress`, whose antenna shows no tone above 4 GHz that grows (design
       notes, section 5.6).
   * - R32
     - ss_cold: frontend_turn_on was timed against the mean of the 140 ns
       burst's last 49 ns, 0.375 dB below the settled output.
     - minor
     - A 160 ns burst whose final 5 ns window follows the PA enable by more
       than three bias time constants.
     - frontend_turn_on at five corners; the burst's output against
       tx.pout_dbm at the same drive at ss_cold (design note D65).
   * - R33
     - Every transmit edge, every corner: XMHOLDP's gate-drain voltage
       exceeds 1.98 V, the drawn weak_leg route coupling hold_drive below
       VSS.
     - major
     - None yet (design note D68).
     - No row; the pending row on the bias release delay.
