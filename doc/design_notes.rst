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
pa_dc, pa_on, pa_p1db, bias_modes) run by `python3 -m palna.spice
benches/NAME.sp --corner CORNER` on the cell as it stood at the time, and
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

2. Runs outside CI
------------------

The checks below are kept out of CI and are run by `make stress`. Their
figures come from the schematic, by `signoff sim` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Run
     - Corner
     - Result
   * - Undriven 200 ns transient in receive, kicked by 1 mA for 50 ps at
       ANT and RFIN
     - ff_cold
     - RFOUT swings 36.8 mV just after the kick and 1.1e-7 mV peak to peak
       over the last 100 ns: it rings down.
   * - The same in transmit
     - ff_cold
     - PA drain 8.3e-5 mV and ANT 2.4e-7 mV peak to peak over the last
       100 ns.
   * - Transmit stress at 0.5 dB more drive (top plateau 9.64 dBm out)
     - ff_hot
     - Off-LNA peak Vgs 1.56 V, Vgd 1.78 V, off-LNA supply current 4.3 uA.
   * - The same
     - ff_cold
     - Top plateau 9.57 dBm; peak Vgs 1.54 V, Vgd 1.78 V, 1.6 uA.

3. Run times
------------

Each bench was timed once at tt on the schematic netlists, by `signoff sim`
on an unloaded machine with 8 cores, one ngspice thread a run.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - Wall time (s)
   * - rx
     - 3.6
   * - tx
     - 17.9
   * - stability
     - 2.1
   * - network
     - 3.9
   * - frontend
     - 64.9

The whole of .ci/run, from a clean clone with an empty HOME and with the
Python environment installed from PyPI, took 4 min 43 s on 8 cores and
15.7 CPU minutes. The network rebuild takes about 1 min 45 s of it on one
core, and the sign-off run about 2 min spread over the cores.
Extraction will slow the transients, so the bench lengths are to be set again
from extracted run times when the blocks are drawn.
