.. ----------------------------------------------------------------------------
.. design_notes.rst : design failures met while building, with fixes
.. ----------------------------------------------------------------------------

PALNA front end design notes
============================

1. Failures and fixes
---------------------

Each failure below was seen in simulation while the first cut was built. The
table gives the block, what failed, its cause and the fix.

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
     - Open in the first cut (see section 2).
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
       gate swing, while Re(Zin) of the LNA at IN is only 54 ohm, so the LNA
       itself is mismatched with a reflection near 0.45.
     - Open in the first cut (see section 2).

2. Open items of the first cut
------------------------------

The transmit rows, the receive match at three corners, the LNA current at
ss_cold and the off-LNA supply current in transmit were missed in the first
sign-off run on the schematic. They stand in signoff/pending with their best
figures.
